* agr_sampler_fd
.subckt agr_sampler_fd avdd vss vin out x p1 p1b p1a p1ab p2 p2b

* s1 input switch, vin to bottom plate, as in agr_sampler
XM1N vin p1 b_nmos vss sg13_hv_nmos w=16u l=0.45u ng=4   ; the sizes of agr_sampler's s1, whose H2 and H3 they balance
XR1N b_nmos b vss rppd w=2u l=1u b=0                     ; 164 ohm, as agr_sampler
XM1P vin p1b b avdd sg13_hv_pmos w=35u l=0.4u ng=8       ; as agr_sampler

* s2 flip switch, bottom plate to out
XM2N b p2 out vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P b p2b out avdd sg13_hv_pmos w=40u l=0.4u ng=8

* s3 reset switch, out to top plate
* Its supply-dependent charge lands on both amplifier inputs alike, so it is
* common mode here and needs no replica.
XM3N out p1a x vss sg13_hv_nmos w=2u l=0.45u ng=2
XM3P out p1ab x avdd sg13_hv_pmos w=9u l=0.4u ng=2

* sampling capacitor, top plate on x
XCS x b cap_cmim w=25.8u l=25.8u

* wire loads, from the drawn agr_sampler's extraction without the replica
* x carries the VSS shield over its plate (15 fF). Its couplings to b and out
* are kept apart, because they add to Cs and make a gain error.
Cw_b b vss 19.7f
Cw_x x vss 15.9f
Cw_out out vss 11.8f
Cw_vin vin vss 6.0f
Cw_xb x b 2.8f
Cw_xout x out 0.9f
Cw_bout b out 4.3f
Cw_p1 p1 vss 3.7f
Cw_p1b p1b vss 7.6f
Cw_p1a p1a vss 4.7f
Cw_p1ab p1ab vss 4.9f
Cw_p2 p2 vss 7.0f
Cw_p2b p2b vss 9.4f
.ends agr_sampler_fd
