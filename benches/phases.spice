agr_clockgen phase timing

.options method=gear reltol=1e-4
.csparam avdd_half={vdd/2}
.csparam avdd_low={vdd*0.1}
.csparam avdd_high={vdd*0.9}
.csparam dvdd_half={dvdd/2}

* supplies
* The block's own supplies are kept apart from the bench buffers and the load
* bulks so that its currents are read alone.
Vavdd avdd 0 PWL(0 0 20n {vdd})
Vdvdd dvdd 0 PWL(0 0 20n {dvdd})
Vdvdd_bench dvdd_bench 0 PWL(0 0 20n {dvdd})
Vavdd_load avdd_load 0 PWL(0 0 20n {vdd})
Vvcm vcm 0 PWL(0 0 20n {vdd/2})

* clock and stretch through kit buffers
* clk rises at 100 ns + k * 200 ns. stretch rises while clk is low and falls
* in the middle of a track half, three tracks later.
Vclk_source clk_source 0 PULSE(0 {dvdd} 99.75n 0.5n 0.5n 99.5n 200n)
Xclk_buffer clk clk_source dvdd_bench 0 sg13g2_buf_1
Vstretch_source stretch_source 0 PWL(0 0 1050n 0 1050.5n {dvdd} 1550n {dvdd} 1550.5n 0)
Xstretch_buffer stretch stretch_source dvdd_bench 0 sg13g2_buf_1

Xclock avdd dvdd 0 clk stretch p1 p1b p1a p1ab p2 p2b agr_clockgen

* switch gates as loads
* The sampler's nodes all sit at VCM, where its switches spend their time.
Xload avdd_load 0 vcm vcm vcm vcm vcm p1 p1b p1a p1ab p2 p2b agr_sampler
* drawn wiring of the macro, x, out and the other signal lines on vcm
Xwiring 0 p1 p1b p1a p1ab p2 p2b vcm vcm vcm vcm vcm vcm clk stretch agr_top_wiring

.save clk p1 p1b p1a p1ab p2 p2b xclock.ls_hold xclock.ls_track
+ i(Vavdd) i(Vdvdd)

.control
* the edges set the step; a 200 ps ceiling moved no figure by more than 6 ps
tran 20p 1850n 0 1n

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
meas tran t_p2_fall when v(p2)=$&avdd_half fall=1 td=650n
let t_p2_rise = unset
meas tran t_p2_rise when v(p2)=$&avdd_half rise=1 td=750n
let t_p2_next = unset
meas tran t_p2_next when v(p2)=$&avdd_half fall=1 td=850n
let t_p1_rise = unset
meas tran t_p1_rise when v(p1)=$&avdd_half rise=1 td=650n
let t_p1_fall = unset
meas tran t_p1_fall when v(p1)=$&avdd_half fall=1 td=750n
let t_p1a_rise = unset
meas tran t_p1a_rise when v(p1a)=$&avdd_half rise=1 td=650n
let t_p1a_fall = unset
meas tran t_p1a_fall when v(p1a)=$&avdd_half fall=1 td=750n
let t_p1b_fall = unset
meas tran t_p1b_fall when v(p1b)=$&avdd_half fall=1 td=650n
let t_p1b_rise = unset
meas tran t_p1b_rise when v(p1b)=$&avdd_half rise=1 td=750n
let t_p1ab_rise = unset
meas tran t_p1ab_rise when v(p1ab)=$&avdd_half rise=1 td=750n
let t_p2b_fall = unset
meas tran t_p2b_fall when v(p2b)=$&avdd_half fall=1 td=750n
let t_hold_fall = unset
meas tran t_hold_fall when v(xclock.ls_hold)=$&avdd_half fall=1 td=650n
let t_track_fall = unset
meas tran t_track_fall when v(xclock.ls_track)=$&avdd_half fall=1 td=750n
let t_hold_rise = unset
meas tran t_hold_rise when v(xclock.ls_hold)=$&avdd_half rise=1 td=750n

* strict gaps, 10 % of the falling phase against 10 % of the rising one
let t10_p1_fall = unset
meas tran t10_p1_fall when v(p1)=$&avdd_low fall=1 td=750n
let t10_p2_rise = unset
meas tran t10_p2_rise when v(p2)=$&avdd_low rise=1 td=750n
let t10_p2_fall = unset
meas tran t10_p2_fall when v(p2)=$&avdd_low fall=1 td=650n
let t10_p1_rise = unset
meas tran t10_p1_rise when v(p1)=$&avdd_low rise=1 td=650n
let t10_p1a_rise = unset
meas tran t10_p1a_rise when v(p1a)=$&avdd_low rise=1 td=650n

* edges at the switch gates, 10 to 90 %
let edge_p1_rise = unset
meas tran edge_p1_rise trig v(p1) val=$&avdd_low rise=1 td=650n targ v(p1) val=$&avdd_high rise=1 td=650n
let edge_p1_fall = unset
meas tran edge_p1_fall trig v(p1) val=$&avdd_high fall=1 td=750n targ v(p1) val=$&avdd_low fall=1 td=750n
let edge_p1b_fall = unset
meas tran edge_p1b_fall trig v(p1b) val=$&avdd_high fall=1 td=650n targ v(p1b) val=$&avdd_low fall=1 td=650n
let edge_p1b_rise = unset
meas tran edge_p1b_rise trig v(p1b) val=$&avdd_low rise=1 td=750n targ v(p1b) val=$&avdd_high rise=1 td=750n
let edge_p1a_rise = unset
meas tran edge_p1a_rise trig v(p1a) val=$&avdd_low rise=1 td=650n targ v(p1a) val=$&avdd_high rise=1 td=650n
let edge_p1a_fall = unset
meas tran edge_p1a_fall trig v(p1a) val=$&avdd_high fall=1 td=750n targ v(p1a) val=$&avdd_low fall=1 td=750n
let edge_p1ab_fall = unset
meas tran edge_p1ab_fall trig v(p1ab) val=$&avdd_high fall=1 td=650n targ v(p1ab) val=$&avdd_low fall=1 td=650n
let edge_p1ab_rise = unset
meas tran edge_p1ab_rise trig v(p1ab) val=$&avdd_low rise=1 td=750n targ v(p1ab) val=$&avdd_high rise=1 td=750n
let edge_p2_fall = unset
meas tran edge_p2_fall trig v(p2) val=$&avdd_high fall=1 td=650n targ v(p2) val=$&avdd_low fall=1 td=650n
let edge_p2_rise = unset
meas tran edge_p2_rise trig v(p2) val=$&avdd_low rise=1 td=750n targ v(p2) val=$&avdd_high rise=1 td=750n
let edge_p2b_rise = unset
meas tran edge_p2b_rise trig v(p2b) val=$&avdd_low rise=1 td=650n targ v(p2b) val=$&avdd_high rise=1 td=650n
let edge_p2b_fall = unset
meas tran edge_p2b_fall trig v(p2b) val=$&avdd_high fall=1 td=750n targ v(p2b) val=$&avdd_low fall=1 td=750n

* supply currents over one whole period
let avdd_mean = unset
meas tran avdd_mean avg i(Vavdd) from=700n to=900n
let dvdd_mean = unset
meas tran dvdd_mean avg i(Vdvdd) from=700n to=900n

* stretch: tracks at 1100 to 1500 ns held off, the one at 1700 ns full
let p1_stretch_max = unset
meas tran p1_stretch_max max v(p1) from=1050n to=1690n
let p1a_stretch_max = unset
meas tran p1a_stretch_max max v(p1a) from=1050n to=1690n
let p2_stretch_min = unset
meas tran p2_stretch_min min v(p2) from=1050n to=1690n
let t_after_rise = unset
meas tran t_after_rise when v(p1a)=$&avdd_half rise=1 td=1690n
let t_after_fall = unset
meas tran t_after_fall when v(p1a)=$&avdd_half fall=1 td=1690n

foreach name t_clk_rise t_clk_fall t_clk_next t_p2_fall t_p2_rise t_p2_next t_p1_rise t_p1_fall t_p1a_rise t_p1a_fall t_p1b_fall t_p1b_rise t_p1ab_rise t_p2b_fall t_hold_fall t_track_fall t_hold_rise t10_p1_fall t10_p2_rise t10_p2_fall t10_p1_rise t10_p1a_rise edge_p1_rise edge_p1_fall edge_p1b_fall edge_p1b_rise edge_p1a_rise edge_p1a_fall edge_p1ab_fall edge_p1ab_rise edge_p2_fall edge_p2_rise edge_p2b_rise edge_p2b_fall avdd_mean dvdd_mean p1_stretch_max p1a_stretch_max p2_stretch_min t_after_rise t_after_fall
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
let shifter_slow_edge_ns = (t_hold_rise - t_track_fall) * ns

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

let clock_avdd_ua = -avdd_mean * 1e6
let clock_dvdd_ua = -dvdd_mean * 1e6
let stretch_p1_max_v = p1_stretch_max
let stretch_p1a_max_v = p1a_stretch_max
let stretch_p2_min_v = p2_stretch_min
let stretch_after_p1a_high_ns = (t_after_fall - t_after_rise) * ns

foreach name clk_fall_to_p2_rise_ns clk_rise_to_p2_fall_ns p2_high_ns p1a_high_ns p1a_advance_ns gap_p1_p2_ns gap_p2_p1_ns gap_p2_p1a_ns min_gap_ns gap10_p1_p2_ns gap10_p2_p1_ns gap10_p2_p1a_ns min_gap10_ns shifter_duty_ns shifter_slow_edge_ns skew_p1_ns skew_p1a_ns skew_p2_ns edge_max_ns clock_avdd_ua clock_dvdd_ua stretch_p1_max_v stretch_p1a_max_v stretch_p2_min_v stretch_after_p1a_high_ns
  let value = $name
  echo "$name = $&value"
end
.endc

.end
