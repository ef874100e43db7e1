agrtrackhold_fd droop, 50-clock stretched hold
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)

* test enable low for three clocks after power-up, then raised in mid-hold
Vten ten_src 0 PWL(0 0 650n 0 650.5n {dvdd})

* both ends of the range, so each open reset switch sees 0.8 V across it
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2+0.8})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2-0.8})

.options method=gear reltol=1e-4
.control
save clk dvdd outp outn xdut.p2 avdd
tran 0.5n 12400n 0 2n
let vdd = v(avdd)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata droop.txt vdd dvdd p2 clk outp outn
.endc
.end
