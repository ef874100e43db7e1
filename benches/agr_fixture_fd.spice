.include benches/agr_next_stage.spice

.include benches/agr_pins.spice

* two pixel columns
Rcolumnp vsrcp vinp 2k
Ccolumnp vinp 0 2p
Rcolumnn vsrcn vinn 2k
Ccolumnn vinn 0 2p

Xdut avdd dvdd 0 vinp vinn clk iref vcm test_en outp outn flag agr_top_fd

* next stages, switched as in agr_fixture.spice: closed from p2 rising until
* CLK rising has passed 75 % of DVDD, just after the outputs are read
Bnext next_gate 0 V = v(xdut.p2) * 0.5 * (1 - tanh((v(clk) - 0.75 * {dvdd}) / (0.03 * {dvdd})))
Bnextb next_gateb 0 V = v(avdd) - v(next_gate)
Xnextp outp next_gate next_gateb next_platep avdd 0 agr_next_stage
Xnextn outn next_gate next_gateb next_platen avdd 0 agr_next_stage
