agrtrackhold_fd noise, .noise estimate of the differential track sample and the hold phase
.include benches/agr_next_stage.spice
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k noisy=0

* the columns' own noise belongs to the pixels
Vsrcp vsrcp 0 {vdd/2} ac 1
Rcolumnp vsrcp vinp 2k noisy=0
Ccolumnp vinp 0 2p
Vsrcn vsrcn 0 {vdd/2}
Rcolumnn vsrcn vinn 2k noisy=0
Ccolumnn vinn 0 2p

* track to start with
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1a p1a 0 {vdd}
Vp1ab p1ab 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Xsampler_a avdd 0 vinp outp xa p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xsampler_b avdd 0 vinn outn xb p1 p1b p1a p1ab p2 p2b agr_sampler_fd
Xcore avdd 0 iref vcm xb xa ampp ampn p1 p2 agr_core_fd

* feedback factor probe at the outputs, off during .noise
Vprobep outp ampp dc 0 ac 0
Vproben outn ampn dc 0 ac 0 180

* dc paths at the x nodes for the hold phase, open at every analysed frequency
Lfixture_p outp xa 1G
Lfixture_n outn xb 1G

* dc-only path for cmfb, a noiseless copy of the refresh, set to vcm - vbs
Rmid_p outp mid 10G noisy=0
Rmid_n outn mid 10G noisy=0
Lmid mid mid_l 1G
Vshift mid_l xcore.cmfb dc 0

* each cs keeps x - b at the end of track, and the hold loop makes xa = xb
Btrack track_sample 0 V = v(xa) - v(xsampler_a.b) - v(xb) + v(xsampler_b.b)

Vnext next_gate 0 0
Vnextb next_gateb 0 {vdd}
Xnextp outp next_gate next_gateb next_plate_p avdd 0 agr_next_stage
Xnextn outn next_gate next_gateb next_plate_n avdd 0 agr_next_stage
Rnext_rest_p next_plate_p vcm_src 1G noisy=0
Rnext_rest_n next_plate_n vcm_src 1G noisy=0

.control
op
let supply = v(avdd)
set supply_volts = $&supply
let shift = v(vcm) - v(xcore.vbs)
alter vshift dc = $&shift
op
let cm_error = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "track_cm_error_mv = $&cm_error"

noise v(track_sample) vsrcp dec 20 10k 10G
let track = onoise_total
set track_run = $curplot

* hold, flip switches and next stages closed
alter vp1 dc = 0
alter vp1b dc = $supply_volts
alter vp1a dc = 0
alter vp1ab dc = $supply_volts
alter vp2 dc = $supply_volts
alter vp2b dc = 0
alter vnext dc = $supply_volts
alter vnextb dc = 0
op
let cm_error = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "hold_cm_error_mv = $&cm_error"
* one summary point keeps every device's spectrum, so the shares can be read
noise v(outp, outn) vsrcp dec 20 10k 10G 1
let hold = onoise_total
set hold_run = $curplot

* shares of the hold noise: the next stages (switches and the series
* resistance of their capacitors), the reference's 10 Mohm, and the rest
setplot previous
let spectrum = onoise_spectrum^2
let next = onoise_n.xnextp.xmn.nsg13_hv_nmos^2 + onoise_n.xnextp.xmp.nsg13_hv_pmos^2
let next = next + onoise_n.xnextn.xmn.nsg13_hv_nmos^2 + onoise_n.xnextn.xmp.nsg13_hv_pmos^2
let next = next + onoise_r.xnextp.xc.r1^2 + onoise_r.xnextn.xc.r1^2
let fixture = onoise_rref^2
let all_power = integ(spectrum)
let next_power = integ(next)
let ip_power = all_power - next_power - integ(fixture)
let last = length(all_power) - 1
let next_fraction = next_power[last] / all_power[last]
let ip_fraction = ip_power[last] / all_power[last]
set spectrum_run = $curplot

* sampled charge reaches the outputs scaled by 1/beta, read in hold
alter vsrcp acmag = 0
alter vprobep acmag = 1
alter vproben acmag = 1
ac lin 1 1Meg 1Meg
let beta = mag((v(xa) - v(xb)) / (v(outp) - v(outn)))
let sampled = 1e6 * {$track_run}.track / beta
let held = 1e6 * {$hold_run}.hold
let total = sqrt(sampled^2 + held^2)
echo "feedback_factor = $&beta"
echo "track_sampled_uv = $&sampled"
let next_share = held * sqrt({$spectrum_run}.next_fraction)
let ip_share = held * sqrt({$spectrum_run}.ip_fraction)
echo "hold_uv = $&held"
echo "hold_ip_uv = $&ip_share"
echo "hold_next_stage_uv = $&next_share"
echo "output_noise_uv = $&total"
.endc
.end
