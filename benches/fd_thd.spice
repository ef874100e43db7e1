agrtrackhold_fd thd and power, 64 coherent samples at 7/64 of 5 MS/s
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* 3.2 Vpp differential at 546.875 kHz, seven cycles in 64 samples
Vsrcp vsrcp 0 SIN({vdd/2} 0.8 546.875k)
Vsrcn vsrcn 0 SIN({vdd/2} -0.8 546.875k)

* two warm-up periods, for the precharge to end, then 64 held samples; the
* supply currents give the power
.options method=gear reltol=1e-4 vntol=1u
.control
save clk dvdd avdd outp outn vavdd#branch vdvdd#branch
tran 0.2n 13210n 0 1n
let vdd = v(avdd)
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata thd.txt clk dvdd vdd outp outn i_avdd i_dvdd
.endc
.end
