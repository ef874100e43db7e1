agr_clockgen phase timing across one stretch from the test logic

.options method=gear reltol=1e-4
.csparam avdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}

.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p
.include $ROOT/benches/agr_logic.spice

* supplies
Vavdd avdd 0 PWL(0 0 20n {vdd})
Vdvdd dvdd 0 PWL(0 0 20n {dvdd})
Vdvdd_bench dvdd_bench 0 PWL(0 0 20n {dvdd})
Vavdd_load avdd_load 0 PWL(0 0 20n {vdd})
Vvcm vcm 0 PWL(0 0 20n {vdd/2})

* clock and test_en through kit buffers
* clk rises at 100 ns + k * 200 ns. test_en is low for two clocks and rises
* in a clk high half, so the stretch holds off the tracks at 1100 ns to
* 10900 ns, and the one at 11100 ns is full again.
Vclk_source clk_source 0 PULSE(0 {dvdd} 99.75n 0.5n 0.5n 99.5n 200n)
Xclk_buffer clk clk_source dvdd_bench 0 sg13g2_buf_1
Vtest_source test_source 0 PWL(0 0 450n 0 450.5n {dvdd})
Xtest_buffer test_en test_source dvdd_bench 0 sg13g2_buf_1

Xlogic dvdd 0 clk test_en stretch flag agr_logic
Xclock avdd dvdd 0 clk stretch p1 p1b p1a p1ab p2 p2b agr_clockgen

* switch gates as loads, the sampler's nodes at VCM
Xload avdd_load 0 vcm vcm vcm vcm vcm p1 p1b p1a p1ab p2 p2b agr_sampler
* drawn wiring of the macro, x, out and the other signal lines on vcm
Xwiring 0 p1 p1b p1a p1ab p2 p2b vcm vcm vcm vcm vcm vcm clk stretch agr_top_wiring

.save clk_source clk stretch flag p1 p1a p2

.control
set num_threads=1
tran 20p 11260n 0 200p

let failures = 0
let unset = 1e30

* a normal period, clk rising at 700 ns
let t_clk_rise = unset
meas tran t_clk_rise when v(clk)=$&dvdd_half rise=1 td=650n
let t_clk_fall = unset
meas tran t_clk_fall when v(clk)=$&dvdd_half fall=1 td=750n
let t_p2_fall = unset
meas tran t_p2_fall when v(p2)=$&avdd_half fall=1 td=650n
let t_p1_rise = unset
meas tran t_p1_rise when v(p1)=$&avdd_half rise=1 td=650n
let t_p1a_rise = unset
meas tran t_p1a_rise when v(p1a)=$&avdd_half rise=1 td=650n
let t_p1a_fall = unset
meas tran t_p1a_fall when v(p1a)=$&avdd_half fall=1 td=750n
let t_p1_fall = unset
meas tran t_p1_fall when v(p1)=$&avdd_half fall=1 td=750n
let t_p2_rise = unset
meas tran t_p2_rise when v(p2)=$&avdd_half rise=1 td=750n

* the stretch and the hold that it holds
let t_stretch_rise = unset
meas tran t_stretch_rise when v(stretch)=$&dvdd_half rise=1
let t_stretch_fall = unset
meas tran t_stretch_fall when v(stretch)=$&dvdd_half fall=1
let t_hold_end = unset
meas tran t_hold_end when v(p2)=$&avdd_half fall=1 td=1050n

foreach name t_clk_rise t_clk_fall t_p2_fall t_p1_rise t_p1a_rise t_p1a_fall t_p1_fall t_p2_rise t_stretch_rise t_stretch_fall t_hold_end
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

* stretch edges against the clk source edge before each
* meas keeps seven digits, 10 ps at 11 us, so long spans are taken between
* edges of the clk source, which lie on a 100 ns grid, and only the short
* delays after them are measured.
let td_start = t_stretch_rise - 50n
let td_end = t_stretch_fall - 50n
let td_release = t_hold_end - 50n
let td_held = t_stretch_rise + 50n
let source_start = unset
meas tran source_start when v(clk_source)=$&dvdd_half fall=1 td=$&td_start
let source_end = unset
meas tran source_end when v(clk_source)=$&dvdd_half fall=1 td=$&td_end
let source_release = unset
meas tran source_release when v(clk_source)=$&dvdd_half rise=1 td=$&td_release
let stretch_rise_delay = unset
meas tran stretch_rise_delay trig v(clk_source) val=$&dvdd_half fall=1 td=$&td_start
+ targ v(stretch) val=$&dvdd_half rise=1 td=$&td_start
let hold_start_delay = unset
meas tran hold_start_delay trig v(clk_source) val=$&dvdd_half fall=1 td=$&td_start
+ targ v(p2) val=$&avdd_half rise=1 td=$&td_start
let stretch_fall_delay = unset
meas tran stretch_fall_delay trig v(clk_source) val=$&dvdd_half fall=1 td=$&td_end
+ targ v(stretch) val=$&dvdd_half fall=1 td=$&td_end
let flag_rise_delay = unset
meas tran flag_rise_delay trig v(clk_source) val=$&dvdd_half fall=1 td=$&td_end
+ targ v(flag) val=$&dvdd_half rise=1 td=$&td_end
let release_delay = unset
meas tran release_delay trig v(clk_source) val=$&dvdd_half rise=1 td=$&td_release
+ targ v(p2) val=$&avdd_half fall=1 td=$&td_release
let p1a_after_high = unset
meas tran p1a_after_high trig v(p1a) val=$&avdd_half rise=1 td=$&td_release
+ targ v(p1a) val=$&avdd_half fall=1 td=$&td_release
let p1a_stretch_max = unset
meas tran p1a_stretch_max max v(p1a) from=$&td_held to=$&td_release

foreach name source_start source_end source_release stretch_rise_delay hold_start_delay stretch_fall_delay flag_rise_delay release_delay p1a_after_high p1a_stretch_max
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

* clk rising edges held off, every one in the stretched hold but the last
let stretch_clocks = -1
let edge = 1
while edge <= 56
  let t_edge = unset
  meas tran t_edge when v(clk)=$&dvdd_half rise=$&edge
  if t_edge > t_stretch_rise
    if t_edge < t_hold_end
      let stretch_clocks = stretch_clocks + 1
    end
  end
  let edge = edge + 1
end

let ns = 1e9
let grid = 100n
let start_to_end = floor((source_end - source_start) / grid + 0.5) * grid
let start_to_release = floor((source_release - source_start) / grid + 0.5) * grid
let clk_high_ns = (t_clk_fall - t_clk_rise) * ns
let clk_rise_to_p2_fall_ns = (t_p2_fall - t_clk_rise) * ns
let clk_fall_to_p2_rise_ns = (t_p2_rise - t_clk_fall) * ns
let p2_fall_to_p1_rise_ns = (t_p1_rise - t_p2_fall) * ns
let p2_fall_to_p1a_rise_ns = (t_p1a_rise - t_p2_fall) * ns
let clk_fall_to_p1a_fall_ns = (t_p1a_fall - t_clk_fall) * ns
let clk_fall_to_p1_fall_ns = (t_p1_fall - t_clk_fall) * ns
let p1a_advance_ns = (t_p1_fall - t_p1a_fall) * ns
let stretch_rise_ns = (floor(source_start / grid + 0.5) * grid + stretch_rise_delay) * ns
let stretch_high_ns = (start_to_end + stretch_fall_delay - stretch_rise_delay) * ns
let stretch_p2_high_ns = (start_to_release + release_delay - hold_start_delay) * ns
let stretch_p1a_max_v = p1a_stretch_max
let stretch_after_p1a_high_ns = p1a_after_high * ns
let flag_delay_ns = (flag_rise_delay - stretch_fall_delay) * ns

* print rather than echo, for ps on a 10 us figure
set numdgt=10
foreach name clk_high_ns clk_rise_to_p2_fall_ns clk_fall_to_p2_rise_ns p2_fall_to_p1_rise_ns p2_fall_to_p1a_rise_ns clk_fall_to_p1a_fall_ns clk_fall_to_p1_fall_ns p1a_advance_ns stretch_rise_ns stretch_high_ns stretch_p2_high_ns stretch_clocks stretch_p1a_max_v stretch_after_p1a_high_ns flag_delay_ns
  print $name
end
.endc

.end
