agrtrackhold macro transfer, nine-level staircase
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice

* clock, tracking in the first half of each 200 ns period
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* staircase from VCM - 0.8 V to VCM + 0.8 V, changing in mid-hold before samples 3 to 11
Vsrc vsrc 0 PWL(0 0 20n {vdd/2}
+ 550n {vdd/2} 551n {vdd/2-0.8} 750n {vdd/2-0.8} 751n {vdd/2-0.6}
+ 950n {vdd/2-0.6} 951n {vdd/2-0.4} 1150n {vdd/2-0.4} 1151n {vdd/2-0.2}
+ 1350n {vdd/2-0.2} 1351n {vdd/2} 1550n {vdd/2} 1551n {vdd/2+0.2}
+ 1750n {vdd/2+0.2} 1751n {vdd/2+0.4} 1950n {vdd/2+0.4} 1951n {vdd/2+0.6}
+ 2150n {vdd/2+0.6} 2151n {vdd/2+0.8})

.options method=gear reltol=1e-4
.control
set num_threads=1
save clk dvdd vsrc out
tran 0.2n 2410n
set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk dvdd vsrc out
.endc
.end
