agrtrackhold model parameters, slew rate of the hold loop
.include benches/agr_next_stage.spice
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k
Vsrc vsrc 0 {vdd/2}
Rcolumn vsrc vin 2k
Ccolumn vin 0 2p

* phases held static, hold to start with
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp1ab p1ab 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Xsampler avdd 0 vin vcm out x xr p1 p1b p1a p1ab p2 p2b agr_sampler
Xcore avdd 0 iref xr x amp agr_core

* a 1.6 V step into x through a copy of Cs, which the loop must take back
* by moving out across the range
Vstep step 0 PULSE(0 1.6 10n 0.5n 0.5n 70n 200n)
Cstep step x 1p
Vwire amp out 0

* x and xr have no dc path in hold; the inductors are open over the run
Vhold out fixture dc 0.8
Lfixture fixture x 1G
Lfixture_xr vcm xr 1G

* next stage, connected in hold
Vnext next_gate 0 {vdd}
Vnextb next_gateb 0 0
Xnext out next_gate next_gateb next_plate avdd 0 agr_next_stage
Rnext_rest next_plate vcm_src 1G noisy=0

.options method=gear
.control
tran 0.1n 150n 0 0.2n

* slope between 25 % and 75 % of each transition of out
meas tran high find v(out) at=9n
meas tran low find v(out) at=79n
let quarter = high - 0.25 * (high - low)
let three_quarters = high - 0.75 * (high - low)
meas tran fall_first when v(out)=$&quarter fall=1 td=12n
meas tran fall_last when v(out)=$&three_quarters fall=1 td=12n
meas tran rise_first when v(out)=$&three_quarters rise=1 td=82n
meas tran rise_last when v(out)=$&quarter rise=1 td=82n
let slew_fall = 0.5 * (high - low) / (fall_last - fall_first)
let slew_rise = 0.5 * (high - low) / (rise_last - rise_first)
echo "slew_rise $&slew_rise"
echo "slew_fall $&slew_fall"
.endc
.end
