agr_logic abort test, test_en falling in mid-stretch

.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p
.include $ROOT/benches/agr_logic.spice

vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* test_en falls 1 ns and 50 ns into a clk-high half, then stays high for a full stretch
vclk clk_in 0 pulse(0 {dvdd} 100n 0.5n 0.5n 99.5n 200n)
vtest test_en_in 0 pwl(0 0 750n 0 750.5n {dvdd}
+ 5101n {dvdd} 5101.5n 0 5750n 0 5750.5n {dvdd}
+ 8150n {dvdd} 8150.5n 0 8750n 0 8750.5n {dvdd})
xclk clk clk_in dvdd 0 sg13g2_buf_1
xtest test_en test_en_in dvdd 0 sg13g2_buf_1

xlogic dvdd 0 clk test_en stretch flag agr_logic

.control
save v(dvdd) v(clk) v(test_en) v(stretch) v(flag)
tran 0.5n 20u

let half = v(dvdd)[length(v(dvdd)) - 1] / 2
meas tran clk_high_first when v(clk)=$&half rise=26
meas tran clk_high_second when v(clk)=$&half rise=41
meas tran test_fall_first when v(test_en)=$&half fall=1
meas tran test_fall_second when v(test_en)=$&half fall=2
meas tran stretch_fall_first when v(stretch)=$&half fall=1
meas tran stretch_fall_second when v(stretch)=$&half fall=2
meas tran stretch_rise_last when v(stretch)=$&half rise=3
meas tran stretch_fall_last when v(stretch)=$&half fall=3
meas tran flag_rise when v(flag)=$&half rise=1
meas tran flag_abort_max max v(flag) from=1u to=stretch_rise_last

let abort_first_into_high_ns = (test_fall_first - clk_high_first) * 1e9
let abort_second_into_high_ns = (test_fall_second - clk_high_second) * 1e9
let abort_first_delay_ns = (stretch_fall_first - test_fall_first) * 1e9
let abort_second_delay_ns = (stretch_fall_second - test_fall_second) * 1e9
let flag_abort_high = flag_abort_max gt half
let last_high_ns = (stretch_fall_last - stretch_rise_last) * 1e9
let flag_delay_ns = (flag_rise - stretch_fall_last) * 1e9
echo "abort_first_into_high_ns = $&abort_first_into_high_ns"
echo "abort_second_into_high_ns = $&abort_second_into_high_ns"
echo "abort_first_delay_ns = $&abort_first_delay_ns"
echo "abort_second_delay_ns = $&abort_second_delay_ns"
echo "flag_abort_high = $&flag_abort_high"
echo "last_high_ns = $&last_high_ns"
echo "flag_delay_ns = $&flag_delay_ns"
.endc

.end
