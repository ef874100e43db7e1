agrtrackhold_fd supply rejection, 50 mV on AVDD at 3/16 and at 7/16 and on DVDD at 5/16 of the sample rate
.include spice/agr_top_fd.spice
.include benches/agr_logic.spice
.include benches/agr_fixture_fd.spice
.model agr_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/agr_logic.vvp"] delay=200p

* supplies ramped from zero, with three ripple tones
* The tones share one run, each in its own bin of the 16 held samples. Their
* sums, differences and second harmonics fall in other bins, and only third
* order products, of a response already 60 dB down, fold onto another tone's bin.
Vavdd avdd_ramp 0 PWL(0 0 20n {vdd})
Vavdd_ripple avdd_low avdd_ramp SIN(0 50m 937.5k)
Vavdd_ripple_high avdd avdd_low SIN(0 50m 2.1875meg)
Vdvdd dvdd_ramp 0 PWL(0 0 20n {dvdd})
Vdvdd_ripple dvdd dvdd_ramp SIN(0 50m 1.5625meg)

Vclk clk_src 0 PULSE(0 {dvdd} 0 0.5n 0.5n 99.5n 200n)
Vten ten_src 0 0
Vsrcp vsrcp 0 PWL(0 0 20n {vdd/2})
Vsrcn vsrcn 0 PWL(0 0 20n {vdd/2})

* two warm-up periods, for the precharge to end, then 16 held samples
.options method=gear reltol=1e-4
.control
save clk dvdd avdd outp outn
tran 0.2n 3610n 0 1n
let vdd = v(avdd)
set wr_singlescale
set wr_vecnames
wrdata supply.txt clk dvdd vdd outp outn
.endc
.end
