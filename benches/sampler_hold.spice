agrtrackhold sampler hold droop, the drawn sampler alone
* supplies and common mode
Vavdd avdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* track until 200 ns, then p1a opens, p1 opens and p2 closes, 2 ns edges
Vp1a p1a 0 PWL(0 {vdd} 200n {vdd} 202n 0)
Vp1ab p1ab 0 PWL(0 0 200n 0 202n {vdd})
Vp1 p1 0 PWL(0 {vdd} 210n {vdd} 212n 0)
Vp1b p1b 0 PWL(0 0 210n 0 212n {vdd})
Vp2 p2 0 PWL(0 0 230n 0 232n {vdd})
Vp2b p2b 0 PWL(0 {vdd} 230n {vdd} 232n 0)

* one sampler a level. OUT stands in for the amplifier: at VCM in track, so S3
* sets x to VCM, then at the sampled level before S2 closes, so b does not move.
Vin_mid vin_mid 0 {vdd/2}
Vout_mid out_mid 0 {vdd/2}
Xmid avdd 0 vin_mid vcm out_mid x_mid xr_mid p1 p1b p1a p1ab p2 p2b agr_sampler

Vin_high vin_high 0 {vdd/2+0.8}
Vout_high out_high 0 PWL(0 {vdd/2} 215n {vdd/2} 225n {vdd/2+0.8})
Xhigh avdd 0 vin_high vcm out_high x_high xr_high p1 p1b p1a p1ab p2 p2b agr_sampler

Vin_low vin_low 0 {vdd/2-0.8}
Vout_low out_low 0 PWL(0 {vdd/2} 215n {vdd/2} 225n {vdd/2-0.8})
Xlow avdd 0 vin_low vcm out_low x_low xr_low p1 p1b p1a p1ab p2 p2b agr_sampler

.options method=gear reltol=1e-4
.control
set num_threads=1
save x_mid xr_mid x_high xr_high x_low xr_low
tran 1n 10.3u 0 10n

* x - xr from 300 ns, once S2 has settled, over the 10 us hold. Each measure
* starts from a value it cannot print, so one that fails is seen.
let droop = vector(3)
let index = 0
let failed = 0
foreach level mid high low
  let held = v(x_$level) - v(xr_$level)
  let x_xr_start_v_$level = 1e3
  meas tran x_xr_start_v_$level find held at=300n
  let change = abs(held - x_xr_start_v_$level)
  let x_xr_change_v_$level = -1
  meas tran x_xr_change_v_$level max change from=300n to=10.3u
  if x_xr_start_v_$level ge 1e3
    let failed = 1
  end
  if x_xr_change_v_$level lt 0
    let failed = 1
  end
  let droop[index] = 1000 * x_xr_change_v_$level
  let index = index + 1
end

if failed
  echo "sampler_hold: a measure failed"
else
  let droop_mid = droop[0]
  let droop_high = droop[1]
  let droop_low = droop[2]
  let droop_worst = vecmax(droop)
  echo "droop_mid_mv = $&droop_mid"
  echo "droop_high_mv = $&droop_high"
  echo "droop_low_mv = $&droop_low"
  echo "droop_mv = $&droop_worst"
end
.endc
.end
