agrtrackhold_fd transfer and settling, differential staircase from power-up, then 3.2 V steps
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

* twelve normal periods for the warm-up and the staircase, then two samples
* held for 700 ns and longer, the first 3.2 V below the last step and the second 3.2 V above it
Vclk clk_src 0 PWL(0 0 0.5n {dvdd} 100n {dvdd} 100.5n 0 200n 0 200.5n {dvdd} 300n {dvdd}
+ 300.5n 0 400n 0 400.5n {dvdd} 500n {dvdd} 500.5n 0 600n 0 600.5n {dvdd} 700n {dvdd}
+ 700.5n 0 800n 0 800.5n {dvdd} 900n {dvdd} 900.5n 0 1000n 0 1000.5n {dvdd} 1100n {dvdd}
+ 1100.5n 0 1200n 0 1200.5n {dvdd} 1300n {dvdd} 1300.5n 0 1400n 0 1400.5n {dvdd}
+ 1500n {dvdd} 1500.5n 0 1600n 0 1600.5n {dvdd} 1700n {dvdd} 1700.5n 0 1800n 0 1800.5n {dvdd}
+ 1900n {dvdd} 1900.5n 0 2000n 0 2000.5n {dvdd} 2100n {dvdd} 2100.5n 0 2200n 0 2200.5n {dvdd}
+ 2300n {dvdd} 2300.5n 0 3000n 0 3000.5n {dvdd} 3100n {dvdd} 3100.5n 0)
Vten ten_src 0 0

* staircase from -1.6 V to +1.6 V about VCM, changing in mid-hold before
* samples 2 to 10, then -1.6 V and +1.6 V for the long holds
* The columns step back at 2850 ns, after the first long hold is read 500 ns
* in, because the edge kicks the outputs through S1.
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2}
+ 350n {vdd/2} 351n {vdd/2-0.8} 550n {vdd/2-0.8} 551n {vdd/2-0.6}
+ 750n {vdd/2-0.6} 751n {vdd/2-0.4} 950n {vdd/2-0.4} 951n {vdd/2-0.2}
+ 1150n {vdd/2-0.2} 1151n {vdd/2} 1350n {vdd/2} 1351n {vdd/2+0.2}
+ 1550n {vdd/2+0.2} 1551n {vdd/2+0.4} 1750n {vdd/2+0.4} 1751n {vdd/2+0.6}
+ 1950n {vdd/2+0.6} 1951n {vdd/2+0.8} 2150n {vdd/2+0.8} 2151n {vdd/2-0.8}
+ 2850n {vdd/2-0.8} 2851n {vdd/2+0.8})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2}
+ 350n {vdd/2} 351n {vdd/2+0.8} 550n {vdd/2+0.8} 551n {vdd/2+0.6}
+ 750n {vdd/2+0.6} 751n {vdd/2+0.4} 950n {vdd/2+0.4} 951n {vdd/2+0.2}
+ 1150n {vdd/2+0.2} 1151n {vdd/2} 1350n {vdd/2} 1351n {vdd/2-0.2}
+ 1550n {vdd/2-0.2} 1551n {vdd/2-0.4} 1750n {vdd/2-0.4} 1751n {vdd/2-0.6}
+ 1950n {vdd/2-0.6} 1951n {vdd/2-0.8} 2150n {vdd/2-0.8} 2151n {vdd/2+0.8}
+ 2850n {vdd/2+0.8} 2851n {vdd/2-0.8})

* held samples from the first give the common mode's start-up
.options method=gear reltol=1e-4
.control
save clk dvdd avdd xdut.p2 vsrcp vsrcn vcm outp outn vavdd#branch vdvdd#branch
tran 0.2n 3760n
let vdd = v(avdd)
let p2 = v(xdut.p2)
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk dvdd vdd p2 vsrcp vsrcn vcm outp outn i_avdd i_dvdd
.endc
.end
