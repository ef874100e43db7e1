agrtrackhold_fd offset, both inputs at VCM
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2})

* one sample, taken at the second CLK falling edge, after the precharge has
* ended at tt
.options method=gear reltol=1e-4
.control
save clk dvdd vsrcp vsrcn outp outn
tran 0.2n 410n 0 1n
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk dvdd vsrcp vsrcn outp outn
.endc
.end
