agr_logic smoke test, one 50-clock stretch

.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p
.include $ROOT/benches/agr_logic.spice

vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* clk and test_en from kit buffers
vclk clk_in 0 pulse(0 {dvdd} 100n 0.5n 0.5n 99.5n 200n)
vtest test_en_in 0 pwl(0 0 750n 0 750.5n {dvdd})
xclk clk clk_in dvdd 0 sg13g2_buf_1
xtest test_en test_en_in dvdd 0 sg13g2_buf_1

xlogic dvdd 0 clk test_en stretch flag agr_logic

.control
save v(dvdd) v(clk) v(stretch) v(flag)
tran 0.5n 13u

let half = v(dvdd)[length(v(dvdd)) - 1] / 2
meas tran stretch_rise when v(stretch)=$&half rise=1
meas tran stretch_fall when v(stretch)=$&half fall=1
meas tran flag_rise when v(flag)=$&half rise=1

* clk falls seen by the counter while stretch is high
let clk_falls_in_stretch = 0
let edge = 1
while edge <= 60
  meas tran clk_fall when v(clk)=$&half fall=$&edge
  if clk_fall gt stretch_rise
    if clk_fall lt stretch_fall
      let clk_falls_in_stretch = clk_falls_in_stretch + 1
    end
  end
  let edge = edge + 1
end

let stretch_rise_ns = stretch_rise * 1e9
let stretch_high_ns = (stretch_fall - stretch_rise) * 1e9
let flag_rise_ns = flag_rise * 1e9
echo "stretch_rise_ns = $&stretch_rise_ns"
echo "stretch_high_ns = $&stretch_high_ns"
echo "flag_rise_ns = $&flag_rise_ns"
echo "clk_falls_in_stretch = $&clk_falls_in_stretch"
.endc

.end
