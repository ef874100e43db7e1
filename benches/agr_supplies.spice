* supplies, ramped from zero
Vavdd avdd 0 PWL(0 0 20n {vdd})
Vdvdd dvdd 0 PWL(0 0 20n {dvdd})
