known single-pole loop for the Tian loop-gain lines of the loop bench
* 1 mS into 1 Meg and 1 pF, 2 kOhm out to a 2 pF load and a 1/2 divider
Gamp 0 o 0 fb 1m
Ro o 0 1Meg
Co o 0 1p
Rs o a 2k
Vinject b a dc 0 ac 0
Iinject 0 b dc 0 ac 0
Cl b 0 2p
R1 b fb 10k
R2 fb 0 10k
.control
define tian(v1, i1, v2, i2) -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 1k 10G
set voltage_run = $curplot
let v1 = v(b)
let i1 = i(vinject)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10G
let loop = tian({$voltage_run}.v1, {$voltage_run}.i1, v(b), i(vinject))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain find mag at=1k
meas ac crossover when mag=0
meas ac lag find phase when mag=0
echo "gain_db = $&gain"
echo "crossover_hz = $&crossover"
echo "lag_deg = $&lag"
.endc
.end
