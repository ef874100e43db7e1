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

* pixel column
Rcolumn vsrc vin 2k
Ccolumn vin 0 2p

Xdut avdd dvdd 0 vin clk iref vcm test_en out flag agr_top

* next stage: switch closes as hold begins (p2 rising) and opens at CLK rising
* Closing it on CLK falling would dump the previous sample onto OUT while the
* reset switch is still closed. It opens as CLK passes 75 % of DVDD, just after
* OUT is read at 50 %, so its own charge injection stays out of the reading.
Bnext next_gate 0 V = v(xdut.p2) * 0.5 * (1 - tanh((v(clk) - 0.75 * {dvdd}) / (0.03 * {dvdd})))
Bnextb next_gateb 0 V = v(avdd) - v(next_gate)
Xnext out next_gate next_gateb next_plate avdd 0 agr_next_stage
