agrtrackhold noise, .noise estimate of the track sample and the hold phase
.include benches/agr_next_stage.spice
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref 10u
Rref avdd iref 10Meg
Cref avdd iref 0.5p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k noisy=0

* the column's own noise belongs to the pixel, not to the sample-and-hold
Vsrc vsrc 0 {vdd/2} ac 1
Rcolumn vsrc vin 2k noisy=0
Ccolumn vin 0 2p

* track to start with
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1a p1a 0 {vdd}
Vp1ab p1ab 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Xsampler avdd 0 vin vcm out x xr p1 p1b p1a p1ab p2 p2b agr_sampler
Xcore avdd 0 iref xr x amp agr_core

* feedback factor probe at the amplifier output, off during .noise
Vprobe out amp dc 0 ac 0

* dc paths at x and xr for the hold phase, open at every analysed frequency
Vhold out fixture dc 0
Lfixture fixture x 1G
Lfixture_xr vcm xr 1G

Btrack track_sample 0 V = v(x) - v(xsampler.b) - v(xr)

Vnext next_gate 0 0
Vnextb next_gateb 0 {vdd}
Xnext out next_gate next_gateb next_plate avdd 0 agr_next_stage

* the next stage's plate floats when its switch is open, so it gets a dc path
Rnext_rest next_plate vcm_src 1G noisy=0

.control
op
let supply = v(avdd)
set supply_volts = $&supply

* p1a freezes the noise across cs and on the replica plate xr, and the hold
* loop returns x to xr, so their difference is what stays on the sample
noise v(track_sample) vsrc dec 20 10k 10G
let track = onoise_total
set track_run = $curplot

* hold, flip switch and next stage closed
alter vp1 dc = 0
alter vp1b dc = $supply_volts
alter vp1a dc = 0
alter vp1ab dc = $supply_volts
alter vp2 dc = $supply_volts
alter vp2b dc = 0
alter vnext dc = $supply_volts
alter vnextb dc = 0
* one summary point keeps every device's spectrum, so the shares can be read
noise v(out) vsrc dec 20 10k 10G 1
let hold = onoise_total
set hold_run = $curplot

* shares of the hold noise at out, from the spectra: the next stage (its
* switch and the series resistance of its capacitor), the reference's
* 10 Mohm, and the rest, the sampler and agr_core, whose drawn devices carry
* the names of the extraction
setplot previous
let spectrum = onoise_spectrum^2
let next = onoise_n.xnext.xmn.nsg13_hv_nmos^2 + onoise_n.xnext.xmp.nsg13_hv_pmos^2
let next = next + onoise_r.xnext.xc.r1^2
let fixture = onoise_rref^2
let all_power = integ(spectrum)
let next_power = integ(next)
let ip_power = all_power - next_power - integ(fixture)
let last = length(all_power) - 1
let next_fraction = next_power[last] / all_power[last]
let ip_fraction = ip_power[last] / all_power[last]
set spectrum_run = $curplot

* sampled charge reaches out scaled by 1/beta, beta = Cs/(Cs + Cx) read in hold
alter vsrc acmag = 0
alter vprobe acmag = 1
ac lin 1 1Meg 1Meg
let beta = mag(v(x) / v(out))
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
