agr_core phase margin in the hold loop, the drawn core alone
.include benches/agr_next_stage.spice

* supplies, reference and common mode
Vavdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm 0 {vdd/2}
Rcm vcm inp 1k

* hold loop, Cs flipped around the core and the next stage on OUT
Xcore avdd 0 iref inp inn out agr_core
XCs out fb cap_cmim w=25.8u l=25.8u
Cx fb 0 20f
Vnext next_gate 0 {vdd}
Vnextb next_gateb 0 0
Xnext out next_gate next_gateb next_plate avdd 0 agr_next_stage
Rnext_rest next_plate vcm 1G noisy=0

* X has no dc path in hold. Lfix with Vfix closes the loop at dc only and
* sets OUT to the level under test; 1 GH is open over the analysed band.
Lfix out fix 1G
Vfix fix fb dc 0

* loop broken by voltage injection at the inverting gate, a high-impedance node
Vinj fb inn dc 0 ac 1

.control
op
let supply = v(avdd)
set supply_volts = $&supply

* every printed hold_pm_deg is judged, so the worst level sets the row; the
* next stage may connect at any time in hold, so its switch open is a case too
foreach next 1 0
  if $next = 0
    alter vnext dc = 0
    alter vnextb dc = $supply_volts
  end
foreach level 0 0.8 -0.8
  alter vfix dc = $level
  ac dec 40 1k 10G
  let loop = -v(fb)/v(inn)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain find mag at=1k
  meas ac crossover when mag=0
  meas ac lag find phase when mag=0
  let margin = 180 + lag
  let mhz = crossover/1e6
  echo "hold_next_stage_closed = $next"
  echo "hold_out_offset_v = $level"
  echo "hold_loop_gain_db = $&gain"
  echo "hold_ugf_mhz = $&mhz"
  echo "hold_pm_deg = $&margin"
end
end
.endc
.end
