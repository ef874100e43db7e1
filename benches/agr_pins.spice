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
