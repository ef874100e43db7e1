agrtrackhold power, full-scale sine
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrc vsrc 0 SIN({vdd/2} 0.8 546.875k)

.options method=gear reltol=1e-4
.control
save clk dvdd avdd vavdd#branch vdvdd#branch
tran 0.2n 2310n 0 1n
let vdd = v(avdd)
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata power.txt clk dvdd vdd i_avdd i_dvdd
.endc
.end
