* supplies ramped from zero, each with a sine of amplitude avdd_ripple or
* dvdd_ripple at ripple_hz in series; the deck sets all three
Vavdd avdd_ramp 0 PWL(0 0 20n {vdd})
Vavdd_ripple avdd avdd_ramp SIN(0 {avdd_ripple} {ripple_hz})
Vdvdd dvdd_ramp 0 PWL(0 0 20n {dvdd})
Vdvdd_ripple dvdd dvdd_ramp SIN(0 {dvdd_ripple} {ripple_hz})
