* supplies ramped from zero, each with a sine of amplitude avdd_ripple or
* dvdd_ripple at 3/16 of the 5 MHz sample rate in series
Vavdd avdd_ramp 0 PWL(0 0 20n {vdd})
Vavdd_ripple avdd avdd_ramp SIN(0 {avdd_ripple} 937.5k)
Vdvdd dvdd_ramp 0 PWL(0 0 20n {dvdd})
Vdvdd_ripple dvdd dvdd_ramp SIN(0 {dvdd_ripple} 937.5k)
