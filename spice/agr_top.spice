* agr_top
.subckt agr_top avdd dvdd vss vin clk iref vcm test_en out flag

* test logic
Xlogic dvdd vss clk test_en stretch flag agr_logic

* phases
Xclock avdd dvdd vss clk stretch p1 p1b p1a p1ab p2 p2b agr_clockgen

* switches and sampling capacitor
Xsampler avdd vss vin vcm out x xr p1 p1b p1a p1ab p2 p2b agr_sampler

* amplifier and bias
Xcore avdd vss iref xr x out agr_core

* wiring between the blocks
Xwiring vss p1 p1b p1a p1ab p2 p2b x xr out vcm iref vin clk stretch agr_top_wiring
.ends agr_top
