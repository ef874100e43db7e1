.include benches/agr_next_stage.spice

* clock and test enable pins, driven by kit buffers
Xclkdrv clk clk_src dvdd 0 sg13g2_buf_1
Xtendrv test_en ten_src dvdd 0 sg13g2_buf_1

* reference current with its source impedance
Iref avdd iref PWL(0 0 20n 10u)
Rref avdd iref 10Meg
Cref avdd iref 0.5p

* common mode
Vcm vcm_src 0 PWL(0 0 20n {vdd/2})
Rcm vcm_src vcm 1k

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
