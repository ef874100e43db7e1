agrtrackhold thd, 64 coherent samples at 31/64 of 5 MS/s
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* 1.6 Vpp at 2.421875 MHz, 31 cycles in 64 samples
Vsrc vsrc 0 SIN({vdd/2} 0.8 2.421875meg)

* one warm-up period, then 64 held samples
.options method=gear reltol=1e-4 vntol=1u
.control
save clk dvdd out
tran 0.2n 13010n 0 1n
set wr_singlescale
set wr_vecnames
wrdata thd.txt clk dvdd out
.endc
.end
