agrtrackhold stress, device voltages and node excursions
.include spice/agr_top.spice
.include benches/agr_logic.spice
.include benches/agr_supplies.spice
.include benches/agr_fixture.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0

* full-scale steps every sample, the column ramping up with the supplies
Vsrc vsrc 0 PWL(0 0 20n {vdd/2-0.8} 150n {vdd/2-0.8} 151n {vdd/2+0.8}
+ 350n {vdd/2+0.8} 351n {vdd/2-0.8} 550n {vdd/2-0.8} 551n {vdd/2+0.8}
+ 750n {vdd/2+0.8} 751n {vdd/2-0.8} 950n {vdd/2-0.8} 951n {vdd/2+0.8})

.options method=gear reltol=1e-4
.control
save all
tran 0.1n 1010n 0 0.2n
write stress.raw
.endc
.end
