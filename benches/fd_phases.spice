agr_top_fd phase timing, both samplers and the common-mode feedback on the lines
.include spice/agr_top_fd.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p
.include $ROOT/benches/agr_logic.spice

.options method=gear reltol=1e-4
.csparam avdd_half={vdd/2}
.csparam avdd_low={vdd*0.1}
.csparam avdd_high={vdd*0.9}
.csparam dvdd_half={dvdd/2}

* clk rising at 100 ns + k * 200 ns, both columns at VCM
Vclk clk_src 0 PULSE(0 {dvdd} 99.75n 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2})

.control
set num_threads=1
save clk xdut.p1 xdut.p1b xdut.p1a xdut.p1ab xdut.p2 xdut.p2b xdut.xclock.ls_hold xdut.xclock.ls_track
* the edges set the step, as in the single-ended phases bench
tran 20p 950n 0 1n

let failures = 0
let unset = 1e30

* edge times in the fourth period
let t_clk_rise = unset
meas tran t_clk_rise when v(clk)=$&dvdd_half rise=1 td=650n
let t_clk_fall = unset
meas tran t_clk_fall when v(clk)=$&dvdd_half fall=1 td=750n
let t_clk_next = unset
meas tran t_clk_next when v(clk)=$&dvdd_half rise=1 td=850n
let t_p2_fall = unset
meas tran t_p2_fall when v(xdut.p2)=$&avdd_half fall=1 td=650n
let t_p2_rise = unset
meas tran t_p2_rise when v(xdut.p2)=$&avdd_half rise=1 td=750n
let t_p2_next = unset
meas tran t_p2_next when v(xdut.p2)=$&avdd_half fall=1 td=850n
let t_p1_rise = unset
meas tran t_p1_rise when v(xdut.p1)=$&avdd_half rise=1 td=650n
let t_p1_fall = unset
meas tran t_p1_fall when v(xdut.p1)=$&avdd_half fall=1 td=750n
let t_p1a_rise = unset
meas tran t_p1a_rise when v(xdut.p1a)=$&avdd_half rise=1 td=650n
let t_p1a_fall = unset
meas tran t_p1a_fall when v(xdut.p1a)=$&avdd_half fall=1 td=750n
let t_p1b_rise = unset
meas tran t_p1b_rise when v(xdut.p1b)=$&avdd_half rise=1 td=750n
let t_p1ab_rise = unset
meas tran t_p1ab_rise when v(xdut.p1ab)=$&avdd_half rise=1 td=750n
let t_p2b_fall = unset
meas tran t_p2b_fall when v(xdut.p2b)=$&avdd_half fall=1 td=750n
let t_hold_fall = unset
meas tran t_hold_fall when v(xdut.xclock.ls_hold)=$&avdd_half fall=1 td=650n
let t_track_fall = unset
meas tran t_track_fall when v(xdut.xclock.ls_track)=$&avdd_half fall=1 td=750n

* strict gaps, 10 % of the falling phase against 10 % of the rising one
let t10_p1_fall = unset
meas tran t10_p1_fall when v(xdut.p1)=$&avdd_low fall=1 td=750n
let t10_p2_rise = unset
meas tran t10_p2_rise when v(xdut.p2)=$&avdd_low rise=1 td=750n
let t10_p2_fall = unset
meas tran t10_p2_fall when v(xdut.p2)=$&avdd_low fall=1 td=650n
let t10_p1_rise = unset
meas tran t10_p1_rise when v(xdut.p1)=$&avdd_low rise=1 td=650n
let t10_p1a_rise = unset
meas tran t10_p1a_rise when v(xdut.p1a)=$&avdd_low rise=1 td=650n

* edges at the switch gates, 10 to 90 %
let edge_p1_rise = unset
meas tran edge_p1_rise trig v(xdut.p1) val=$&avdd_low rise=1 td=650n targ v(xdut.p1) val=$&avdd_high rise=1 td=650n
let edge_p1_fall = unset
meas tran edge_p1_fall trig v(xdut.p1) val=$&avdd_high fall=1 td=750n targ v(xdut.p1) val=$&avdd_low fall=1 td=750n
let edge_p1b_fall = unset
meas tran edge_p1b_fall trig v(xdut.p1b) val=$&avdd_high fall=1 td=650n targ v(xdut.p1b) val=$&avdd_low fall=1 td=650n
let edge_p1b_rise = unset
meas tran edge_p1b_rise trig v(xdut.p1b) val=$&avdd_low rise=1 td=750n targ v(xdut.p1b) val=$&avdd_high rise=1 td=750n
let edge_p1a_rise = unset
meas tran edge_p1a_rise trig v(xdut.p1a) val=$&avdd_low rise=1 td=650n targ v(xdut.p1a) val=$&avdd_high rise=1 td=650n
let edge_p1a_fall = unset
meas tran edge_p1a_fall trig v(xdut.p1a) val=$&avdd_high fall=1 td=750n targ v(xdut.p1a) val=$&avdd_low fall=1 td=750n
let edge_p1ab_fall = unset
meas tran edge_p1ab_fall trig v(xdut.p1ab) val=$&avdd_high fall=1 td=650n targ v(xdut.p1ab) val=$&avdd_low fall=1 td=650n
let edge_p1ab_rise = unset
meas tran edge_p1ab_rise trig v(xdut.p1ab) val=$&avdd_low rise=1 td=750n targ v(xdut.p1ab) val=$&avdd_high rise=1 td=750n
let edge_p2_fall = unset
meas tran edge_p2_fall trig v(xdut.p2) val=$&avdd_high fall=1 td=650n targ v(xdut.p2) val=$&avdd_low fall=1 td=650n
let edge_p2_rise = unset
meas tran edge_p2_rise trig v(xdut.p2) val=$&avdd_low rise=1 td=750n targ v(xdut.p2) val=$&avdd_high rise=1 td=750n
let edge_p2b_rise = unset
meas tran edge_p2b_rise trig v(xdut.p2b) val=$&avdd_low rise=1 td=650n targ v(xdut.p2b) val=$&avdd_high rise=1 td=650n
let edge_p2b_fall = unset
meas tran edge_p2b_fall trig v(xdut.p2b) val=$&avdd_high fall=1 td=750n targ v(xdut.p2b) val=$&avdd_low fall=1 td=750n

foreach name t_clk_rise t_clk_fall t_clk_next t_p2_fall t_p2_rise t_p2_next t_p1_rise t_p1_fall t_p1a_rise t_p1a_fall t_p1b_rise t_p1ab_rise t_p2b_fall t_hold_fall t_track_fall t10_p1_fall t10_p2_rise t10_p2_fall t10_p1_rise t10_p1a_rise edge_p1_rise edge_p1_fall edge_p1b_fall edge_p1b_rise edge_p1a_rise edge_p1a_fall edge_p1ab_fall edge_p1ab_rise edge_p2_fall edge_p2_rise edge_p2b_rise edge_p2b_fall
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
let p2_high_ns = (t_p2_next - t_p2_rise) * ns
let p1a_high_ns = (t_p1a_fall - t_p1a_rise) * ns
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

* shifter duty error, taken on the two falling edges that set the phases
let shifter_duty_ns = ((t_track_fall - t_hold_fall) - (t_clk_fall - t_clk_rise)) * ns

* complement skews, positive when the complement leads
let skew_p1_ns = (t_p1_fall - t_p1b_rise) * ns
let skew_p1a_ns = (t_p1a_fall - t_p1ab_rise) * ns
let skew_p2_ns = (t_p2_rise - t_p2b_fall) * ns

let edges = vector(12)
let edges[0] = edge_p1_rise
let edges[1] = edge_p1_fall
let edges[2] = edge_p1b_fall
let edges[3] = edge_p1b_rise
let edges[4] = edge_p1a_rise
let edges[5] = edge_p1a_fall
let edges[6] = edge_p1ab_fall
let edges[7] = edge_p1ab_rise
let edges[8] = edge_p2_fall
let edges[9] = edge_p2_rise
let edges[10] = edge_p2b_rise
let edges[11] = edge_p2b_fall
let edge_max_ns = vecmax(edges) * ns
let edge_p1a_fall_ns = edge_p1a_fall * ns
let edge_p1ab_rise_ns = edge_p1ab_rise * ns

foreach name clk_fall_to_p2_rise_ns clk_rise_to_p2_fall_ns p2_high_ns p1a_high_ns p1a_advance_ns gap_p1_p2_ns gap_p2_p1_ns gap_p2_p1a_ns min_gap_ns gap10_p1_p2_ns gap10_p2_p1_ns gap10_p2_p1a_ns min_gap10_ns shifter_duty_ns skew_p1_ns skew_p1a_ns skew_p2_ns edge_max_ns edge_p1a_fall_ns edge_p1ab_rise_ns
  let value = $name
  echo "$name = $&value"
end
.endc

.end
