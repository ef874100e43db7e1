agr_core open-loop gain, hold loop and track loop

* supplies, reference and common mode
Vavdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
Cref avdd iref 0.5p
Vcm vcm 0 {vdd/2}
Rcm vcm inp 1k

* hold loop, Cs flipped around the OTA
Xcore avdd 0 iref inp inn out agr_core
XCs out fb cap_cmim w=25.82u l=25.82u
Cx fb 0 80f
XCl out 0 cap_cmim w=25.82u l=25.82u
Cw_out out 0 100f

* X has no dc path in hold. Lfix with Vfix closes the loop at dc only and
* sets OUT to the level under test. 1 GH is open from 10 kHz up, and at the
* 1 Hz gain point it is still far above the output resistance of the OTA.
Lfix out fix 1G
Vfix fix fb dc 0

* loop broken by voltage injection at the inverting gate
Vinj fb inn dc 0 ac 1

* track loop, unity gain through S3 onto the top plate
Xtrack avdd 0 iref_t inp_t inn_t out_t agr_core
Iref_t avdd iref_t 10u
Rref_t avdd iref_t 10meg
Cref_t avdd iref_t 0.5p
Rcm_t vcm inp_t 1k
XCl_t out_t 0 cap_cmim w=25.82u l=25.82u
Cw_out_t out_t 0 300f
* S3 at its 500 ohm budget
Rs3 out_t x_t 500
XCs_t x_t 0 cap_cmim w=25.82u l=25.82u
Cx_t x_t 0 80f
Vinj_t x_t inn_t dc 0 ac 0

.control
let gain = vector(3)
let ugf = vector(3)
let pm = vector(3)
let gm = vector(3)
let index = 0
foreach level -0.8 0 0.8
  alter vfix dc = $level
  op
  let gm[index] = @n.xcore.xota.xm2.nsg13_hv_nmos[gm]*1e3

  ac lin 1 1 1
  let gain[index] = db(v(out)/v(inn))

  ac dec 50 1e4 1e10
  let loop = -v(fb)/v(inn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_x find loop_phase at=crossover
  let ugf[index] = crossover/1e6
  let pm[index] = 180 + phase_x
  let index = index + 1
end

let gain_lo_db = gain[0]
let gain_vcm_db = gain[1]
let gain_hi_db = gain[2]
let gain_min_db = vecmin(gain)
let hold_ugf_mhz = vecmin(ugf)
let hold_ugf_max_mhz = vecmax(ugf)
let hold_pm_deg = vecmin(pm)
let gm_input_ms = gm[1]
echo "gain_lo_db = $&gain_lo_db"
echo "gain_vcm_db = $&gain_vcm_db"
echo "gain_hi_db = $&gain_hi_db"
echo "gain_min_db = $&gain_min_db"
echo "hold_ugf_mhz = $&hold_ugf_mhz"
echo "hold_ugf_max_mhz = $&hold_ugf_max_mhz"
echo "hold_pm_deg = $&hold_pm_deg"
echo "gm_input_ms = $&gm_input_ms"

alter vinj ac = 0
alter vinj_t ac = 1
ac dec 50 1e4 1e10
let track = -v(x_t)/v(inn_t)
let track_db = db(track)
let track_phase = 180/pi*cph(track)
meas ac track_x when track_db=0
meas ac track_phase_x find track_phase at=track_x
let track_ugf_mhz = track_x/1e6
let track_pm_deg = 180 + track_phase_x

echo "track_ugf_mhz = $&track_ugf_mhz"
echo "track_pm_deg = $&track_pm_deg"
.endc
.end
