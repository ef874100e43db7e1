agrtrackhold loop, hold and track phase margin by Tian's injection at the OTA output
.include benches/agr_next_stage.spice
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k
Vsrc vsrc 0 {vdd/2}
Rcolumn vsrc vin 2k
Ccolumn vin 0 2p

* phases held static, hold to start with
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp1ab p1ab 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Xsampler avdd 0 vin vcm out x xr p1 p1b p1a p1ab p2 p2b agr_sampler
Xcore avdd 0 iref xr x amp agr_core

* loop break at the amplifier output
Vinject out amp dc 0 ac 0
Iinject 0 out dc 0 ac 0

* x and xr have no dc path in hold, so each gets one that is open at every
* analysed frequency (1 GH is 6 Gohm at 1 kHz); vhold sets out to vcm + vhold
Vhold out fixture dc 0
Lfixture fixture x 1G
Lfixture_xr vcm xr 1G

* next stage, connected in hold
Vnext next_gate 0 {vdd}
Vnextb next_gateb 0 0
Xnext out next_gate next_gateb next_plate avdd 0 agr_next_stage

* the next stage's plate floats when its switch is open, so it gets a dc path
Rnext_rest next_plate vcm_src 1G noisy=0

.control
define tian(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
op
let supply = v(avdd)
set supply_volts = $&supply

* hold at vcm, vcm + 0.8 V and vcm - 0.8 V, with the next stage's switch
* closed and open: the next stage may connect at any time in hold, and until
* it does the loop is compensated by the amplifier's own load alone
foreach next 1 0
  if $next = 0
    alter vnext dc = 0
    alter vnextb dc = $supply_volts
  end
foreach level 0 0.8 -0.8
  alter vhold dc = $level
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1k 10G
  set voltage_run = $curplot
  let v1 = v(out)
  let i1 = i(vinject)
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 10G
  let loop = tian({$voltage_run}.v1, {$voltage_run}.i1, v(out), i(vinject))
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

* track: reset switch and input switch closed, flip switch and next stage open
alter vhold dc = 0
alter vp1 dc = $supply_volts
alter vp1b dc = 0
alter vp1a dc = $supply_volts
alter vp1ab dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply_volts
alter vnext dc = 0
alter vnextb dc = $supply_volts
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 1k 10G
set voltage_run = $curplot
let v1 = v(out)
let i1 = i(vinject)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10G
let loop = tian({$voltage_run}.v1, {$voltage_run}.i1, v(out), i(vinject))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when mag=0
meas ac lag find phase when mag=0
let margin = 180 + lag
let mhz = crossover/1e6
echo "track_ugf_mhz = $&mhz"
echo "track_pm_deg = $&margin"
.endc
.end
