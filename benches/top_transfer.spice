agrtrackhold macro transfer, nine-level staircase
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice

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
.csparam avdd_half={vdd/2}
.csparam avdd_low={vdd*0.1}
.csparam dvdd_half={dvdd/2}

* The phases are read on agr_top's own nets, which keep their names in the
* flat extracted macro, in the fourth period. A 1 ns step limit moved them by
* 1 ps and the error by 0.4 uV against 0.2 ns at tt, in 60 % of the time.
.control
set num_threads=1
save clk dvdd vsrc out xdut.p1 xdut.p1a xdut.p2
tran 0.2n 2010n 0 1n

let failures = 0
let unset = 1e30

* edge times in the fourth period
let t_clk_next = unset
meas tran t_clk_next when v(clk)=$&dvdd_half rise=1 td=750n
let t_clk_fall = unset
meas tran t_clk_fall when v(clk)=$&dvdd_half fall=1 td=650n
let t_p2_fall = unset
meas tran t_p2_fall when v(xdut.p2)=$&avdd_half fall=1 td=550n
let t_p2_rise = unset
meas tran t_p2_rise when v(xdut.p2)=$&avdd_half rise=1 td=650n
let t_p2_next = unset
meas tran t_p2_next when v(xdut.p2)=$&avdd_half fall=1 td=750n
let t_p1_rise = unset
meas tran t_p1_rise when v(xdut.p1)=$&avdd_half rise=1 td=550n
let t_p1_fall = unset
meas tran t_p1_fall when v(xdut.p1)=$&avdd_half fall=1 td=650n
let t_p1a_rise = unset
meas tran t_p1a_rise when v(xdut.p1a)=$&avdd_half rise=1 td=550n
let t_p1a_fall = unset
meas tran t_p1a_fall when v(xdut.p1a)=$&avdd_half fall=1 td=650n

* strict gaps, 10 % of the falling phase against 10 % of the rising one
let t10_p1_fall = unset
meas tran t10_p1_fall when v(xdut.p1)=$&avdd_low fall=1 td=650n
let t10_p2_rise = unset
meas tran t10_p2_rise when v(xdut.p2)=$&avdd_low rise=1 td=650n
let t10_p2_fall = unset
meas tran t10_p2_fall when v(xdut.p2)=$&avdd_low fall=1 td=550n
let t10_p1_rise = unset
meas tran t10_p1_rise when v(xdut.p1)=$&avdd_low rise=1 td=550n
let t10_p1a_rise = unset
meas tran t10_p1a_rise when v(xdut.p1a)=$&avdd_low rise=1 td=550n

foreach name t_clk_next t_clk_fall t_p2_fall t_p2_rise t_p2_next t_p1_rise t_p1_fall t_p1a_rise t_p1a_fall t10_p1_fall t10_p2_rise t10_p2_fall t10_p1_rise t10_p1a_rise
  let value = $name
  if value > 1e29
    echo "measure failed: $name"
    let failures = failures + 1
  end
end

if failures > 0
  echo "measure_failures = $&failures"
  quit 1
end

let ns = 1e9
let clk_fall_to_p2_rise_ns = (t_p2_rise - t_clk_fall) * ns
let clk_rise_to_p2_fall_ns = (t_p2_next - t_clk_next) * ns
let p1a_advance_ns = (t_p1_fall - t_p1a_fall) * ns
let gap_p1_p2_ns = (t_p2_rise - t_p1_fall) * ns
let gap_p2_p1_ns = (t_p1_rise - t_p2_fall) * ns
let gap_p2_p1a_ns = (t_p1a_rise - t_p2_fall) * ns
let min_gap_ns = gap_p1_p2_ns
if gap_p2_p1_ns < min_gap_ns
  let min_gap_ns = gap_p2_p1_ns
end
if gap_p2_p1a_ns < min_gap_ns
  let min_gap_ns = gap_p2_p1a_ns
end
let gap10_p1_p2_ns = (t10_p2_rise - t10_p1_fall) * ns
let gap10_p2_p1_ns = (t10_p1_rise - t10_p2_fall) * ns
let gap10_p2_p1a_ns = (t10_p1a_rise - t10_p2_fall) * ns
let min_gap10_ns = gap10_p1_p2_ns
if gap10_p2_p1_ns < min_gap10_ns
  let min_gap10_ns = gap10_p2_p1_ns
end
if gap10_p2_p1a_ns < min_gap10_ns
  let min_gap10_ns = gap10_p2_p1a_ns
end

foreach name clk_fall_to_p2_rise_ns clk_rise_to_p2_fall_ns p1a_advance_ns gap_p1_p2_ns gap_p2_p1_ns gap_p2_p1a_ns min_gap_ns gap10_p1_p2_ns gap10_p2_p1_ns gap10_p2_p1a_ns min_gap10_ns
  let value = $name
  echo "$name = $&value"
end

set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk dvdd vsrc out
.endc
.end
