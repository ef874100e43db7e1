* agr_top_fd
.subckt agr_top_fd avdd dvdd vss vinp vinn clk iref vcm test_en outp outn flag

* test logic
Xlogic dvdd vss clk test_en stretch flag agr_logic

* phases for both samplers and the common-mode feedback
Xclock avdd dvdd vss clk stretch p1 p1b p1a p1ab p2 p2b agr_clockgen_fd

* samplers, top plate of a on the inverting input
Xsampler_a avdd vss vinp outp xa p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xsampler_b avdd vss vinn outn xb p1 p1b p1a p1ab p2 p2b agr_sampler_fd

* amplifier, common-mode feedback and bias
Xcore avdd vss iref vcm xb xa outp outn p1 p2 agr_core_fd

* wiring between the blocks
Xwiring vss p1 p1b p1a p1ab p2 p2b xa xb outp outn vcm iref vinp vinn clk stretch agr_top_fd_wiring
.ends agr_top_fd
