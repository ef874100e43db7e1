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

* integrated from 10 kHz, below which the auto-zero removes the noise
noise v(out) vcm dec 20 1e4 1e9
setplot noise2
let hold_noise_uv = onoise_total*1e6
echo "hold_noise_uv = $&hold_noise_uv"

* spot noise at 10 MHz, above the pair's flicker corner and inside the loop
* bandwidth. Every contribution goes to spot.txt, where the post script finds
* the pair and the rppd resistors by their nodes, because an extracted core
* renumbers its devices.
noise v(out) vcm dec 1 1e7 1e7 1
setplot noise3
let input_noise_nv = inoise_spectrum*1e9
echo "input_noise_nv = $&input_noise_nv"
print all > spot.txt
.endc
.end
