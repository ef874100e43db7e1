agr_core noise in the hold loop

* supplies and reference
Vavdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
Cref avdd iref 0.5p

* common mode straight from the source, so that only the core's own noise is counted
Vcm inp 0 dc {vdd/2} ac 1

* hold loop, Cs flipped around the OTA
Xcore avdd 0 iref inp x out agr_core
XCs out x cap_cmim w=25.82u l=25.82u
Cx x 0 80f
XCl out 0 cap_cmim w=25.82u l=25.82u
Cw_out out 0 100f

* X has no dc path in hold. Lfix with Vfix closes the loop at dc only and
* holds OUT at VCM; 1 GH is open over the analysed band.
Lfix out fix 1G
Vfix fix x dc 0

.control
op
let gm_input = @n.xcore.xota.xm2.nsg13_hv_nmos[gm]
let gm_fold = @n.xcore.xota.xmf2.nsg13_hv_pmos[gm]
let gm_mirror = @n.xcore.xota.xmm2.nsg13_hv_nmos[gm]
let noise_factor_gm = 1 + (gm_fold + gm_mirror)/gm_input
echo "noise_factor_gm = $&noise_factor_gm"

* integrated from 10 kHz, below which the auto-zero removes the noise
noise v(out) vcm dec 20 1e4 1e9
setplot noise2
let hold_noise_uv = onoise_total*1e6
echo "hold_noise_uv = $&hold_noise_uv"

* spot noise at 10 MHz, above the pair's flicker corner and inside the loop
* bandwidth: total output noise over the channel noise of the pair alone
noise v(out) vcm dec 1 1e7 1e7 1
setplot noise3
let pair = onoise_n.xcore.xota.xm1.nsg13_hv_nmos_idid^2 + onoise_n.xcore.xota.xm2.nsg13_hv_nmos_idid^2
let noise_factor = onoise_spectrum^2/pair
let pair_all = onoise_n.xcore.xota.xm1.nsg13_hv_nmos^2 + onoise_n.xcore.xota.xm2.nsg13_hv_nmos^2
let noise_factor_pair_all = onoise_spectrum^2/pair_all
let input_noise_nv = inoise_spectrum*1e9
* the rppd degeneration of the folding sources and the mirror must show its
* thermal noise here; a silent resistor model would flatter noise_factor
let resistors = onoise_n.xcore.xota.xrf1.nr1^2 + onoise_n.xcore.xota.xrf2.nr1^2
let resistors = resistors + onoise_n.xcore.xota.xrm1.nr1^2 + onoise_n.xcore.xota.xrm2.nr1^2
let degeneration_over_pair = resistors/pair

echo "noise_factor = $&noise_factor"
echo "noise_factor_pair_all = $&noise_factor_pair_all"
echo "input_noise_nv = $&input_noise_nv"
echo "degeneration_over_pair = $&degeneration_over_pair"
.endc
.end
