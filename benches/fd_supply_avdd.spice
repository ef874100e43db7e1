agrtrackhold_fd supply rejection, 50 mV on AVDD at 3/16 of the sample rate
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies_ripple.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p
.param avdd_ripple = 50m
.param dvdd_ripple = 0
.param ripple_hz = 937.5k

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2})

* two warm-up periods, for the precharge to end, then 16 held samples over
* three ripple cycles
.options method=gear reltol=1e-4
.control
save clk dvdd avdd outp outn
tran 0.2n 3610n 0 1n
let vdd = v(avdd)
set wr_singlescale
set wr_vecnames
wrdata supply.txt clk dvdd vdd outp outn
.endc
.end
