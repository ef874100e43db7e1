agrtrackhold model parameters, input switch and bottom plate against input level
.include spice/agr_sampler.spice

* track phase held static: s1 and s3 closed, s2 open
Vavdd avdd 0 {vdd}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1a p1a 0 {vdd}
Vp1ab p1ab 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

* the amplifier holds out, and x through s3, at vcm
Vout out 0 {vdd/2}
Vcm vcm 0 {vdd/2}
Vx x 0 dc {vdd/2} ac 0
Vin vin 0 dc {vdd/2} ac 0
Xsampler avdd 0 vin vcm out x xr p1 p1b p1a p1ab p2 p2b agr_sampler

.control
* Two ac runs a level, one driving vin and one driving x. With the bottom
* plate b read inside the sampler, they give the admittances of s1 (series),
* of the vin side, and of b to ground and to x.
let omega = 2 * pi * 1e6
let middle = @vavdd[dc] / 2
let step = 0.1
let index = 0
while index <= 20
  let level = middle - 1.0 + step * index
  alter vin dc = $&level
  alter vin acmag = 1
  alter vx acmag = 0
  ac lin 1 1meg 1meg
  set vin_run = $curplot
  let b_vin = v(xsampler.b)
  let current_vin = -i(vin)
  alter vin acmag = 0
  alter vx acmag = 1
  ac lin 1 1meg 1meg
  let b_x = v(xsampler.b)
  let current_vin_x = -i(vin)
  let series = -current_vin_x / b_x
  let bottom_total = series * (1 - {$vin_run}.b_vin) / {$vin_run}.b_vin
  let shunt_vin = {$vin_run}.current_vin - series * (1 - {$vin_run}.b_vin)
  let g = real(series)
  let c_series = imag(series) / omega
  let c_in = imag(shunt_vin) / omega
  let c_bottom = imag(bottom_total) / omega
  echo "switch $&level $&g $&c_in $&c_bottom $&c_series"
  let index = index + 1
  destroy all
end
.endc
.end
