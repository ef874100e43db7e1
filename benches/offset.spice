agrtrackhold offset, input at VCM
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrc vsrc 0 PWL(0 0 20n {vdd/2})

* the bias is up by 112 ns at every corner, so the sample taken at the second
* CLK falling edge is settled (within 0.4 uV of the later ones in every
* sample of a 30-sample run)
.options method=gear reltol=1e-4
.control
save clk dvdd vsrc out
tran 0.2n 410n 0 1n
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk dvdd vsrc out
.endc
.end
