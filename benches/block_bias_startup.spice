agr_core bias start-up from a supply ramp

* supply, reference and common mode ramp together from zero in 20 ns
Vavdd avdd 0 pwl(0 0 20n {vdd})
Iref avdd iref pwl(0 0 20n 10u)
Rref avdd iref 10meg
Cref avdd iref 0.5p
Vcm vcm 0 pwl(0 0 20n {vdd/2})
Rcm vcm inp 1k

* OTA in unity gain driving the track load
Xcore avdd 0 iref inp out out agr_core
XCl out 0 cap_cmim w=25.82u l=25.82u
XCs out 0 cap_cmim w=25.82u l=25.82u
Cw_out out 0 400f

.options method=gear reltol=1e-4
.control
save v(xcore.vbn) v(xcore.vbnc) v(xcore.vbp) v(xcore.vbpc) v(out)
tran 0.1n 1u 0 1n
let settle = vector(4)
let index = 0
foreach node vbn vbnc vbp vbpc
  let wave = v(xcore.$node)
  let final = wave[length(wave)-1]
  let error = abs(wave - final)/final
  meas tran t_$node when error=0.01 fall=last
  let settle[index] = t_$node
  let index = index + 1
end
let bias_settle_ns = vecmax(settle)*1e9
let out_final = v(out)[length(v(out))-1]
echo "bias_settle_ns = $&bias_settle_ns"
echo "out_final_v = $&out_final"
.endc
.end
