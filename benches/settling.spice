agrtrackhold settling, 1.6 V steps in both directions
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

* five normal periods, then two samples each held for 1 us
Vclk clk_src 0 PWL(0 0 0.5n {dvdd} 100n {dvdd} 100.5n 0
+ 200n 0 200.5n {dvdd} 300n {dvdd} 300.5n 0 400n 0 400.5n {dvdd} 500n {dvdd} 500.5n 0
+ 600n 0 600.5n {dvdd} 700n {dvdd} 700.5n 0 800n 0 800.5n {dvdd} 900n {dvdd} 900.5n 0
+ 1000n 0 1000.5n {dvdd} 1100n {dvdd} 1100.5n 0 2100n 0 2100.5n {dvdd} 2200n {dvdd} 2200.5n 0)
Vten ten_src 0 0

* low samples up to 900 ns, a high one at 1100 ns, then low again at 2200 ns
* The column steps back at 1700 ns, after the final value of the high sample
* is read at 500 ns into its hold, because its edge kicks OUT through S1's
* drain to source coupling for about 30 ns.
Vsrc vsrc 0 PWL(0 0 20n {vdd/2-0.8} 950n {vdd/2-0.8} 951n {vdd/2+0.8} 1700n {vdd/2+0.8} 1701n {vdd/2-0.8})

.options method=gear reltol=1e-4
.control
save out xdut.p2 avdd
tran 0.2n 3250n 0 0.5n
let vdd = v(avdd)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata settling.txt vdd p2 out
.endc
.end
