agrtrackhold_fd startup, supplies and reference current ramped from zero in 20 ns
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

* clock held high, so the amplifier sits in its reset loop
* With the clock running the bias nodes are kicked every period, by more
* than 1 % on vbs, so the start-up has a deck of its own.
Vclk clk_src 0 PWL(0 0 20n {dvdd})
Vten ten_src 0 0
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2})

.options method=gear reltol=1e-4
.control
save avdd xdut.xcore.vbn xdut.xcore.vbnc xdut.xcore.vbp xdut.xcore.vbpc xdut.xcore.vbs
tran 0.1n 1000n 0 0.5n
let vdd = v(avdd)
let vbn = v(xdut.xcore.vbn)
let vbnc = v(xdut.xcore.vbnc)
let vbp = v(xdut.xcore.vbp)
let vbpc = v(xdut.xcore.vbpc)
let vbs = v(xdut.xcore.vbs)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd vbn vbnc vbp vbpc vbs
.endc
.end
