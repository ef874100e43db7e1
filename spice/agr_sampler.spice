* agr_sampler
.subckt agr_sampler avdd vss vin vcm out x xr p1 p1b p1a p1ab p2 p2b

* s1 input switch, vin to bottom plate
* The 2 kohm column sees the channel capacitance of s1, and b lags the column
* through its resistance. The two distortions cancel in H2 with an nmos leg
* weaker than the pmos. The resistance peaks where the nmos fades and the pmos
* has not yet turned on, which sets H3 near half the rate. A wide nmos behind
* a resistor keeps the leg as weak at the low end while its own share of the
* peak is small. 273 to 415 ohm over 0.7 to 2.3 V at ss_hot.
XM1N vin p1 b_nmos vss sg13_hv_nmos w=16u l=0.45u ng=4   ; wide, so the resistance peak is small; 4u fingers stay within s2's row
XR1N b_nmos b vss rppd w=2u l=1u b=0                     ; 164 ohm (151 to 177), sets the lag at the low end, where the nmos alone conducts
XM1P vin p1b b avdd sg13_hv_pmos w=35u l=0.4u ng=8       ; channel capacitance that balances the nmos leg in H2

* s2 flip switch, bottom plate to out
* 94 to 270 ohm at ss_cold, under the 500 ohm budget
XM2N b p2 out vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P b p2b out avdd sg13_hv_pmos w=40u l=0.4u ng=8

* s3 reset switch, out to top plate
* Only sees VCM. The nmos channel charge follows AVDD as p1a falls, so the
* nmos is the smaller half and the pmos carries the conductance. Their source
* and drain fingers couple out to x, a gain error, so 2u and 9u are as narrow
* as the track loop's margin allows (56 deg at ss_cold on the schematic).
XM3N out p1a x vss sg13_hv_nmos w=2u l=0.45u ng=2
XM3P out p1ab x avdd sg13_hv_pmos w=9u l=0.4u ng=2

* sampling capacitor, 25.8 um square for 1 pF
* top plate (PLUS) on x because its parasitic lowers the feedback factor
XCS x b cap_cmim w=25.8u l=25.8u

* replica of s3 and cs on the amplifier's other input
* The nmos charge of s3 follows AVDD at the sampling instant, and the pmos
* well and overlap tie x to AVDD through the hold. The same devices on an equal
* capacitor put the same step on xr, so it cancels at the amplifier's input.
XM4N vcm p1a xr vss sg13_hv_nmos w=2u l=0.45u ng=2
XM4P vcm p1ab xr avdd sg13_hv_pmos w=9u l=0.4u ng=2
XCR xr vss cap_cmim w=25.8u l=25.8u

* vcm decoupling at the replica
* The amplifier's output holds the far side of s3 as p1a falls, so the far
* side of the replica needs a capacitor too, or the two charges split apart.
XCV vcm vss cap_cmim w=25.8u l=25.8u
.ends agr_sampler
