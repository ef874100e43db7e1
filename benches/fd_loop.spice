agrtrackhold_fd loop, differential and common-mode phase margins by Tian's injection at the outputs
.include benches/agr_next_stage.spice
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* phases held static, hold to start with
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp1ab p1ab 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vnext next_gate 0 {vdd}
Vnextb next_gateb 0 0

* differential loop, on the core as drawn
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k
Vsrcp vsrcp 0 {vdd/2}
Rcolumnp vsrcp vinp 2k
Ccolumnp vinp 0 2p
Vsrcn vsrcn 0 {vdd/2}
Rcolumnn vsrcn vinn 2k
Ccolumnn vinn 0 2p
Xsampler_a avdd 0 vinp outp xa p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xsampler_b avdd 0 vinn outn xb p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xcore avdd 0 iref vcm xb xa ampp ampn p1 p2 agr_core_fd
Xnextp outp next_gate next_gateb next_plate_p avdd 0 agr_next_stage
Xnextn outn next_gate next_gateb next_plate_n avdd 0 agr_next_stage
Rnext_rest_p next_plate_p vcm_src 1G noisy=0
Rnext_rest_n next_plate_n vcm_src 1G noisy=0

* antiphase injection at both outputs
Vinjectp outp ampp dc 0 ac 0
Vinjectn outn ampn dc 0 ac 0 180
Iinjectp 0 outp dc 0 ac 0
Iinjectn 0 outn dc 0 ac 0 180

* x nodes have no dc path in hold, so each gets one that is open at every
* analysed frequency; vhold sets the outputs to vcm +- vhold
Vholdp outp fixture_p dc 0
Lfixture_p fixture_p xa 1G
Vholdn outn fixture_n dc 0
Lfixture_n fixture_n xb 1G

* cmfb has no dc path either: a copy of the refresh at dc only, set to
* vcm - vbs once vbs is known
Rmid_p outp mid 10G
Rmid_n outn mid 10G
Lmid mid mid_l 1G
Vshift mid_l xcore.cmfb dc 0

* common-mode loop, on a copy of the core broken between the amplifier and
* the common-mode feedback, whose sense capacitors sit inside agr_core_fd
Iref_c avdd iref_c 10u
Rref_c avdd iref_c 10Meg
Cref_c avdd iref_c 0.5p
Vcm_c vcm_src_c 0 {vdd/2}
Rcm_c vcm_src_c vcm_c 1k
Vsrcp_c vsrcp_c 0 {vdd/2}
Rcolumnp_c vsrcp_c vinp_c 2k
Ccolumnp_c vinp_c 0 2p
Vsrcn_c vsrcn_c 0 {vdd/2}
Rcolumnn_c vsrcn_c vinn_c 2k
Ccolumnn_c vinn_c 0 2p
Xsampler_ac avdd 0 vinp_c outp_c xa_c p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xsampler_bc avdd 0 vinn_c outn_c xb_c p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xbias_c avdd 0 iref_c vbn_c vbnc_c vbp_c vbpc_c agr_bias
Xsink_c avdd 0 vbn_c vbnc_c vbp_c vbpc_c vbs_c agr_sink_bias
Xota_c avdd 0 xb_c xa_c ampp_c ampn_c vbn_c vbnc_c vbp_c vbpc_c cmfb_c agr_ota_fd
Xcmfb_c avdd 0 outp_c outn_c vcm_c vbs_c cmfb_c p1 p2 agr_cmfb
Xnextp_c outp_c next_gate next_gateb next_plate_pc avdd 0 agr_next_stage
Xnextn_c outn_c next_gate next_gateb next_plate_nc avdd 0 agr_next_stage
Rnext_rest_pc next_plate_pc vcm_src_c 1G noisy=0
Rnext_rest_nc next_plate_nc vcm_src_c 1G noisy=0

* in-phase injection at both amplifier outputs
Vinjectp_c outp_c ampp_c dc 0 ac 0
Vinjectn_c outn_c ampn_c dc 0 ac 0
Iinjectp_c 0 outp_c dc 0 ac 0
Iinjectn_c 0 outn_c dc 0 ac 0

Vholdp_c outp_c fixture_pc dc 0
Lfixture_pc fixture_pc xa_c 1G
Vholdn_c outn_c fixture_nc dc 0
Lfixture_nc fixture_nc xb_c 1G
Rmid_pc outp_c mid_c 10G
Rmid_nc outn_c mid_c 10G
Lmid_c mid_c mid_lc 1G
Vshift_c mid_lc cmfb_c dc 0

.control
define tian(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
op
let supply = v(avdd)
set supply_volts = $&supply
let shift = v(vcm) - v(xcore.vbs)
alter vshift dc = $&shift
let shift_c = v(vcm_c) - v(vbs_c)
alter vshift_c dc = $&shift_c

* hold at vcm and vcm +- 0.8 V on each output; every printed line is judged
foreach level 0 0.8 -0.8
  alter vholdp dc = $level
  alter vholdp_c dc = $level
  let opposite = -$level
  alter vholdn dc = $&opposite
  alter vholdn_c dc = $&opposite
  op
  let cm_error = 1000*((v(outp) + v(outn))/2 - v(vcm))
  echo "hold_out_offset_v = $level"
  echo "hold_cm_error_mv = $&cm_error"

  alter vinjectp acmag = 1
  alter vinjectn acmag = 1
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  alter vinjectp_c acmag = 1
  alter vinjectn_c acmag = 1
  alter iinjectp_c acmag = 0
  alter iinjectn_c acmag = 0
  ac dec 40 1k 10G
  set voltage_run = $curplot
  let v1 = (v(outp) - v(outn))/2
  let i1 = (i(vinjectp) - i(vinjectn))/2
  let v1_c = (v(outp_c) + v(outn_c))/2
  let i1_c = (i(vinjectp_c) + i(vinjectn_c))/2
  alter vinjectp acmag = 0
  alter vinjectn acmag = 0
  alter iinjectp acmag = 1
  alter iinjectn acmag = 1
  alter vinjectp_c acmag = 0
  alter vinjectn_c acmag = 0
  alter iinjectp_c acmag = 1
  alter iinjectn_c acmag = 1
  ac dec 40 1k 10G
  let loop = tian({$voltage_run}.v1, {$voltage_run}.i1, (v(outp) - v(outn))/2, (i(vinjectp) - i(vinjectn))/2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain find mag at=1k
  meas ac crossover when mag=0
  meas ac lag find phase when mag=0
  let margin = 180 + lag
  let mhz = crossover/1e6
  let loop_c = tian({$voltage_run}.v1_c, {$voltage_run}.i1_c, (v(outp_c) + v(outn_c))/2, (i(vinjectp_c) + i(vinjectn_c))/2)
  let mag_c = db(loop_c)
  let phase_c = 180/pi*cph(loop_c)
  meas ac gain_c find mag_c at=1k
  meas ac crossover_c when mag_c=0
  meas ac lag_c find phase_c when mag_c=0
  let margin_c = 180 + lag_c
  let mhz_c = crossover_c/1e6
  echo "hold_loop_gain_db = $&gain"
  echo "hold_ugf_mhz = $&mhz"
  echo "hold_pm_deg = $&margin"
  echo "cm_hold_loop_gain_db = $&gain_c"
  echo "cm_hold_ugf_mhz = $&mhz_c"
  echo "cm_hold_pm_deg = $&margin_c"
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  alter iinjectp_c acmag = 0
  alter iinjectn_c acmag = 0
end

* track: reset and input switches closed, flip switch and next stage open
alter vholdp dc = 0
alter vholdn dc = 0
alter vholdp_c dc = 0
alter vholdn_c dc = 0
alter vp1 dc = $supply_volts
alter vp1b dc = 0
alter vp1a dc = $supply_volts
alter vp1ab dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply_volts
alter vnext dc = 0
alter vnextb dc = $supply_volts
alter vinjectp acmag = 1
alter vinjectn acmag = 1
alter vinjectp_c acmag = 1
alter vinjectn_c acmag = 1
ac dec 40 1k 10G
set voltage_run = $curplot
let v1 = (v(outp) - v(outn))/2
let i1 = (i(vinjectp) - i(vinjectn))/2
let v1_c = (v(outp_c) + v(outn_c))/2
let i1_c = (i(vinjectp_c) + i(vinjectn_c))/2
alter vinjectp acmag = 0
alter vinjectn acmag = 0
alter vinjectp_c acmag = 0
alter vinjectn_c acmag = 0
alter iinjectp acmag = 1
alter iinjectn acmag = 1
alter iinjectp_c acmag = 1
alter iinjectn_c acmag = 1
ac dec 40 1k 10G
let loop = tian({$voltage_run}.v1, {$voltage_run}.i1, (v(outp) - v(outn))/2, (i(vinjectp) - i(vinjectn))/2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when mag=0
meas ac lag find phase when mag=0
let margin = 180 + lag
let mhz = crossover/1e6
let loop_c = tian({$voltage_run}.v1_c, {$voltage_run}.i1_c, (v(outp_c) + v(outn_c))/2, (i(vinjectp_c) + i(vinjectn_c))/2)
let mag_c = db(loop_c)
let phase_c = 180/pi*cph(loop_c)
meas ac crossover_c when mag_c=0
meas ac lag_c find phase_c when mag_c=0
let margin_c = 180 + lag_c
let mhz_c = crossover_c/1e6
echo "track_ugf_mhz = $&mhz"
echo "track_pm_deg = $&margin"
echo "cm_track_ugf_mhz = $&mhz_c"
echo "cm_track_pm_deg = $&margin_c"
.endc
.end
