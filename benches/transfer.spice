agrtrackhold transfer, nine-level staircase
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

* clock, tracking in the first half of each 200 ns period
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* staircase from VCM - 0.8 V to VCM + 0.8 V, changing in mid-hold before samples 1 to 9
Vsrc vsrc 0 PWL(0 0 20n {vdd/2}
+ 150n {vdd/2} 151n {vdd/2-0.8} 350n {vdd/2-0.8} 351n {vdd/2-0.6}
+ 550n {vdd/2-0.6} 551n {vdd/2-0.4} 750n {vdd/2-0.4} 751n {vdd/2-0.2}
+ 950n {vdd/2-0.2} 951n {vdd/2} 1150n {vdd/2} 1151n {vdd/2+0.2}
+ 1350n {vdd/2+0.2} 1351n {vdd/2+0.4} 1550n {vdd/2+0.4} 1551n {vdd/2+0.6}
+ 1750n {vdd/2+0.6} 1751n {vdd/2+0.8})

.options method=gear reltol=1e-4
.control
save clk dvdd vsrc out
tran 0.2n 2010n
set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk dvdd vsrc out
.endc
.end
