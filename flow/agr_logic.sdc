set clk_period 200.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk test_en}]
set_load 0.01 [all_outputs]

# The registers switch on the falling edge, and the clock generator takes
# stretch through a latch that is open while clk is low, so the outputs
# are due before the next rising edge.
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# test_en is asynchronous and only resets the registers, and its release
# is resynchronised, so it keeps a recovery bound against the falling edge
# and no removal check.
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk -clock_fall [get_ports test_en]
set_false_path -hold -from [get_ports test_en]
