agrtrackhold thd at half the time steps, 64 coherent samples at 7/64 of 5 MS/s
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* 1.6 Vpp at 546.875 kHz, seven cycles in 64 samples
Vsrc vsrc 0 SIN({vdd/2} 0.8 546.875k)

* one warm-up period, then 64 held samples
.options method=gear reltol=5e-5 vntol=0.5u
.control
save clk dvdd out
tran 0.1n 13010n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata thd.txt clk dvdd out
.endc
.end
