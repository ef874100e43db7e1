.subckt agr_logic dvdd vss clk test_en stretch flag

* bridge levels are taken against node 0, so vss must be ground
* The input threshold is a single level at dvdd/2. Any band between in_low and
* in_high turns a falling clk into 1 -> x -> 0, which Icarus takes as two
* negedge events, so the counter would advance twice a clock.
.model agr_logic_in adc_bridge (in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=1p fall_delay=1p)
.model agr_logic_out dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)

* vectors follow the module's port order, inputs then outputs
ainput [clk test_en] [clk_d test_en_d] agr_logic_in
alogic [clk_d test_en_d] [stretch_d flag_d] agr_logic_cosim
aoutput [stretch_d flag_d] [stretch_o flag_o] agr_logic_out

* kit drivers on the pins
xstretch stretch stretch_o dvdd vss sg13g2_buf_1
xflag flag flag_o dvdd vss sg13g2_buf_1

.ends
