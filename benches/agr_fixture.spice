.include benches/agr_next_stage.spice

.include benches/agr_pins.spice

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
