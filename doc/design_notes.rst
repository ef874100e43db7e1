Design notes
============

Each entry records a failure met while the circuit was brought up, its cause
and the fix that was made. Figures are on schematic transistors unless an entry
names the drawn core. Unless an entry names the CI run, its figures come from
single-corner runs of the named bench (``signoff sim``) on the circuit as it
stood before and after the fix.

Next stage connected before the sample was taken
------------------------------------------------

The first transfer run at tt, with the next stage's switch closing on the
falling edge of CLK, gave errors up to 298 mV. The switch closed about 1.5 ns
before p1a fell, while S3 still held the amplifier in its reset loop, so the
1 pF carrying the previous sample was shared onto OUT and X. The loop had no
time to recover before p1a froze X about 0.4 V away from VCM. The bench's next
stage now closes when p2 rises. Integrators must connect the next stage no
earlier than the start of hold, and the datasheet will state it.

Next stage opened before OUT was read
-------------------------------------

With the next stage opening on a gate drive that followed CLK linearly, the
NMOS half turned off at about 40 % of the CLK edge, before the 50 % read
point. Its channel charge kicked OUT just as it was read, and the transfer
bench showed a 9 % gain error (98 mV at VCM + 0.8 V) that was not in the
circuit. The next stage now opens as CLK passes 75 % of DVDD, after the read.
The transfer bench at tt then gave 5.8 mV, a flat pedestal.

Two thresholds on the logic's input bridge
------------------------------------------

With separate low and high thresholds on the adc_bridge, every falling CLK
edge reached Icarus as 1, x, 0, which is two negedge events, and the stretch
counter advanced twice a clock (STRETCH 5000 ns wide). The bridge now has one
threshold at DVDD/2.

Advance of p1a at the fast cold crossing
----------------------------------------

An advance made of inverters alone gave 1.42 ns at ff, 0 C, against the
1.5 ns floor, because inverter delay shrinks with process and temperature
together. Most of the advance now comes from an rppd and cap_cmim RC, which
moves far less. The phases bench gave 1.70 ns at that crossing and 2.78 ns at
ss_hot, so about 0.2 ns of margin is left at each end.

Tail cascode of the amplifier
-----------------------------

A cascoded tail went into triode at ss_hot with the input common mode at
1.5 V. The tail is a plain long device (28/2 um) for output resistance.

Power figure without a rising edge
----------------------------------

The power measurement first asked for a rising CLK edge after the last
sample of its window, which the deck does not simulate, and failed. The
window is now set by falling edges alone, and its test uses a record that
ends the same way.

Pedestal of the reset switch
----------------------------

With S3 sized as 10 um NMOS and 20 um PMOS, the transfer bench showed a flat
error that followed the corner: -5.7 mV at tt, -2.6 mV at ss_cold and
-10.1 mV at ff_hot, where the function row was missed. The error is the
charge that S3 leaves on the top plate when p1a falls, divided by Cs. The
PMOS half released more charge than the NMOS half, and a wider PMOS made it
worse (-24.8 mV at ff_hot with 30 um). The NMOS was widened so that the two
halves cancel. Single-corner transfer runs (``signoff sim`` of the transfer
bench) with 18 um and 24 um NMOS overshot to +6.4 mV and +21.3 mV at ff_hot.
With 14 um the CI run of commit 95f2567 gave worst errors of 0.67 mV at tt,
1.09 mV at ss_cold, 0.36 mV at ss_hot and 3.03 mV at ff_hot.

Floating plate of the next stage in the small-signal decks
----------------------------------------------------------

The loop and noise decks hold the next stage's switch open in track, which
left its capacitor plate without a DC path. The operating point then failed
to converge and ngspice fell back to a transient operating point without
saying so in the figures. The plate now returns to VCM through 1 GOhm with
its noise off.

Feedback factor of the noise estimate
-------------------------------------

The noise deck first scaled the sampled track noise by an assumed feedback
factor of 0.9. The deck now measures it with an AC probe at the amplifier
output in hold (0.935 at tt and 0.928 at ff_hot in single-corner noise runs),
which lowered the noise figure by about 3 uV at every corner. The CI run of
commit 95f2567 gave 247.6 uV at ff_hot and 246.0 uV at ss_hot, under 1 % from
the 250 uV limit, so the hold noise (about 200 uV of it) is the figure to
improve first.

Clock generator delays
----------------------

OUT is read at the rising edge of CLK at the pin, so the delays from the pin
to the phases decide both the settling time and the read window. The phases
bench of the CI run of commit 95f2567, with the real sampler as load, gave:

=========  ==============  ==============  ========  =========  ========
Corner     CLK fall to p2  CLK rise to p2  p1a       p2 high    smallest
           rise (ns)       fall (ns)       advance   (ns)       gap (ns)
                                           (ns)
=========  ==============  ==============  ========  =========  ========
tt         5.65            1.75            2.11      96.1       1.80
ss_cold    6.80            2.32            2.47      95.5       2.01
ss_hot     7.94            2.64            2.75      94.7       2.54
ff_hot     5.22            1.54            1.88      96.3       1.82
=========  ==============  ==============  ========  =========  ========

The read window at ff_hot (1.54 ns against at least 1 ns) and the advance at
ss_hot (2.75 ns against at most 3 ns) have the least margin.

Stale switch copy in the phases bench
-------------------------------------

The phases bench first loaded the clock generator with its own copy of the
switch devices. When S3's NMOS went from 10 to 14 um the copy still held
10 um, so p1a was timed against a lighter load than the real one. The bench
now instantiates agr_sampler itself with every node at VCM, and the next
stage's switch and capacitor are likewise one subcircuit shared by the
fixture and the small-signal decks.

Noise factor of the amplifier
-----------------------------

The block_ota_noise bench at ss_hot gave a noise factor of 4.25 (total output
noise over the channel noise of the input pair, spot at 10 MHz) against the
3 that the noise budget allows, and 4.20 at ff_hot. A run at ss_hot that
printed every device's share showed that the folding sources carry
39 % of the output noise, the mirror 25 % and the pair 35 %, of which 12 % is
its gate-induced and flicker noise. Counted against all of the pair's own
noise the factor is 2.87. The estimate from transconductances alone (2.53)
misses the excess thermal noise of the hv devices at the low gm/Id of the
folding sources and mirror. Their Vdsat cannot grow without losing swing at
VCM + 0.8 V and AVDD 3.0 V. No fix has been made yet. Degenerating the folding
sources and the mirror with rppd resistors is the first candidate, because a
resistor adds less noise current than a transistor for the same voltage drop.

Metal1 area at the gate contacts
--------------------------------

The first DRC run of the drawn core (``signoff run
signoff/agrtrackhold_core.toml --only drc,lvs,pex``) gave 96 M1.d errors, one
at every gate finger. The Metal1 pad under each gate contact and its Via1 was
0.21 by 0.29 um, the least that encloses the via, which is 0.061 um2 against
the 0.09 um2 minimum. The pads are now 0.24 by 0.38 um. Beside the kit's
shortest hv gate (0.45 um) that still leaves 0.21 um to the next drain strip,
against the 0.18 um Metal1 space.

Drawn core
----------

layout/agr_core.py draws agr_core, with the low-noise amplifier, in 158.5 by
181.2 um (agr_core.area_um2 of 28707 um2), more than four times the first
drawing. The devices of the amplifier grew, and the rppd resistors and the
1 pF load need room of their own. The resistors sit over the substrate in a
section below the NMOS section. Each is drawn as an even number of straight
segments in series, so that both of its ends face the routing band (XRP3 as
16 segments of 14.875 um, XRF1 as 2 of 11.9 um), and the replicas of XRF1 sit
in its row in the same orientation. The MIM capacitor sits right of the
trunks, and its top plate reaches the out trunk on TopMetal1. The extraction
holds 1300 fF of wiring capacitance (agr_core.wiring_fF). Both figures were
printed by ``signoff run signoff/agrtrackhold_core.toml --only drc,lvs,pex
-v``, which found no DRC violation and matched 35 devices and 6 ports.

Most of the wiring capacitance lies on the supplies and the bias lines.
Counting coupling to every other net in build/extracted/agr_core.spice, the
folding nodes carry 69 fF (fold_d) and 81 fF (fold_o), the mirror gate 65 fF,
OUT 75 fF, the pair's drains 38 and 33 fF and its gates 33 fF (inp) and
30 fF (inn). Most of it lies inside the devices, between the source and
drain strips and the gate fingers beside them. fold_o couples 22 fF to OUT,
mostly within XMC2, which is twice XMC1, and this sets the difference between
the two folding nodes. Every sensitive net keeps an empty track on either side
in the bands and among the trunks, which took 8 to 10 fF off each folding
node, the mirror gate and OUT against a first cut without them. The project's
rule script (``python3 layout/rule_figures.py build/layout/agr_core.gds --cell
agr_core``) gives an LU.b distance of 13.6 um and no wide-line spacing
violation.

The hold-loop bench on the extracted core (``signoff sim
signoff/agrtrackhold_core.toml core_loop --corner tt``) gave a worst phase
margin of 82.0 deg against 81.0 deg on the schematic (``--schematic``), and
83.3 against 82.1 deg at ff_hot. The extracted core crosses over about 1 %
lower (56.3 against 57.0 MHz at tt). The whole run of the core configuration
gave 81.8 deg at ss_cold as its worst corner. In the chain at ff_hot
(``signoff sim signoff/agrtrackhold.toml loop --corner ff_hot`` and ``noise``),
the hold margin is 72.2 deg and the track margin 65.0 deg, against 72.3 and
65.3 deg on the schematic, and the output noise is 152.3 uV against 154.5 uV.

block_ota_noise probes the pair, the folding sources and the mirror by device
name, and the extracted netlist renumbers every device, so on the main
configuration the bench stops at ngspice errors and ota_noise_factor is not
measured. The spot-noise contributions of the same deck on the extracted core
at ff_hot, summed over the 56 extracted fingers of the pair, give a noise
factor of 2.77 against 2.88 on the schematic. The total noise at OUT is 0.4 %
lower and the pair's share of it 1.6 % higher when every finger is a device of
its own. The bench now finds the pair by its nodes (Noise factor on the
extracted core).

Noise redesign of the amplifier (DR-14)
---------------------------------------

The noise factor of 4.25 came from the folding sources and the mirror, whose
noise current grows with the current they carry and shrinks only with the
voltage they may drop. The pair is now in weak inversion, and its channel
noise is then set by its current alone: pairs of 160/0.45 and 240/0.45 gave
3.01 and 3.02 at ff_hot against 2.96 for 120/0.6, and only lowered the
feedback factor (0.84 and 0.79). What lowers the factor is a larger drop
across the folding sources and the mirror, and rppd degeneration takes that
drop with less noise than a transistor. The rppd model makes thermal noise in
.noise: 10 kohm gave 12.80 nV/rtHz at 27 C against 12.87 from 4kTR, and
block_ota_noise now prints the resistors' share (resistors_over_pair, 0.98
at ss_hot).

The attempts, in single-corner runs of the benches on a copy:

- 1 pF of cap_cmim at OUT alone gave 158.8 uV at ss_hot (noise bench), but
  left the factor at 4.25, and 0.5 pF already missed the 60 ns settling
  stretch at ss_hot (1.05 mV) at the old 68 uA tail.
- Degenerated folding sources and mirror with the pair 60/0.45 at a 80 uA tail
  gave 3.00 at ss_hot and 3.14 at ff_hot, and 62.8 dB of gain at VCM + 0.8 V
  at ss_hot (block_ota_ac): the pair's 16 uS output conductance now loaded the
  folding node. Cascodes on the pair, gate on AVDD, gave 69 to 73 dB.
- Its settling at ss_hot had a 0.2 mV tail at 60 ns with a 40 ns time
  constant. Slewing kicked the cascode gates vbpc and vbnc, which recovered
  through 10 uA diodes; with both gates buffered by ideal sources the error
  was 0.005 mV. Those two branches now run at 40 uA.
- A mirror drop of 0.28 V (mirror 64/0.45) gave a -61 mV overshoot and 2.68 mV
  at 60 ns at ss_hot (settling bench): when the pair is fully steered the
  mirror's diode side carries the whole folding current, its resistor drop
  pushes XMM1 into triode and the mirror node swings by 1 V. 0.15 V settled
  (0.027 mV) but gave 3.15 at ff_hot. The mirror now drops 0.21 V at ss_hot
  over a small, more strongly inverted transistor (14/0.45).
- The diode-side cascode XMC1 is half of XMC2, which raised the hold margin at
  ff_hot by 2.3 degrees (loop bench). The folding drop is 0.34 V at ss_hot, as
  much as 68 dB at VCM + 0.8 V and AVDD 3.0 allows.
- The first version settled the bias in 175.5 ns at ff_hot (startup bench),
  against 200: the vbp stack at 10 uA charged the folding source gates slowly.
  It runs at 40 uA too and settles in 109.8 ns.

The final amplifier (tail 80 uA, folding sources 100 uA, 1 pF at OUT) gave
noise factors of 2.745 at ss_hot and 2.879 at ff_hot (block_ota_noise), and
output noise of 130.6, 117.5, 136.3 and 154.1 uV at tt, ss_cold, ss_hot and
ff_hot (noise bench), where the next stage's switch now adds 31 to 36 uV
instead of 83 to 99. At ff_hot the resistors' drop is 18 % lower (bcs), so the
factor there is the one with the least margin. Power is 1.20 mW at tt. The
larger top-plate and output capacitance moved the pedestal: the transfer bench
gives 3.2 to 3.9 mV, from 0.36 to 3.03 mV in the CI run of efd449b, and the
offset mean is 3.44 mV with a sigma of 0.088 mV (30 samples at tt), which the
offset bench now names as printed. noise_factor_gm no longer estimates the
factor, because a degenerated source's gm is not its noise.

THD at ss_cold (thd bench) is -67.17 dBc, with H2 at -68.8 and H3 at
-74.7 dBc, against -67.27 dBc for the old amplifier rerun on this machine
(-67.3 in the CI run). The 0.1 dB did not follow the load capacitance
(-67.19 dBc with 0.5 pF at OUT, -67.15 dBc with 1.5 pF), and the open-loop
gain at ss_cold rose from 71.2 and 71.9 dB to 73.8 and 74.1 dB at
VCM - 0.8 V and VCM + 0.8 V (block_ota_ac), so the switches still set it
(DR-15).

THD contributors at ss_cold
---------------------------

The CI run of commit efd449b gave -67.3 dBc at ss_cold (H2 -68.9 dBc,
H3 -74.7 dBc). The figure was split by single-corner runs of the thd bench at
ss_cold on a scratch copy, in which the contributors were replaced one at a
time in the order of the table below by diagnostic stand-ins. The amplifier
became a linear transconductor (0.4 mS, 100 dB of gain), S3, S1 and S2 became
conductances switched by their phases, and the column source became 1 ohm in
place of 2 kOhm. Each row is the difference of the harmonic phasors between
two successive runs, so the rows add as phasors and not in dB. None of the
stand-ins is in the product.

====================================================  =========  ======  ======
Contributor                                           THD (dBc)  H2      H3
====================================================  =========  ======  ======
amplifier, gain against output level and slewing      -93.1      -102.9  -95.7
S3 pedestal                                           -86.3      -94.2   -88.5
capacitance of S1 and S2 on VIN and B through 2 kOhm  -70.4      -73.4   -75.7
S1 resistance against input level                     -75.9      -76.4   -92.0
S2 resistance                                         -122       -141    -129
all stand-ins in place (numerical floor)              -122.6     -130.3  -126.8
====================================================  =========  ======  ======

Incomplete settling is not a contributor. Reading OUT 10, 20 and 40 ns before
the rising edge of CLK moved THD by at most 0.02 dB. Removing the junction
area and perimeter of S1 and S2 changed the result by a phasor of -99 dBc,
so the capacitance term is the channel and overlap capacitance of S1, which
comes and goes as each half of the gate turns on and off over the range. The
two switch terms are lags that follow the input slope (their harmonics sit
near 90 degrees from the static terms), and they added in H2 because both
made the lag longer at the top of the range. The PMOS, with 1.8 times the
gate area of the NMOS, put more channel capacitance there, and the resistance
peaked at 1.9 V. Only the first row belongs to the amplifier, and it holds
for the amplifier as it stood before the noise redesign. The S3 row also depends on the amplifier
through its output node in track, where part of the charge of S3 goes.

Input switch and the column
---------------------------

Making S1 twice as wide (60 and 120 um) gave -63.5 dBc at ss_cold, and half as
wide (15 and 30 um) gave -71.9 dBc at tt and -67.1 dBc at ss_cold, because the
capacitance and resistance terms trade against each other. A track bench on a
scratch copy (column source, S1 closed, S2 open, Cs on an ideal top plate, no
clock) gave -67.15 dBc at ss_cold against -67.17 dBc for the thd bench with
the amplifier and S3 replaced, and runs in seconds, so the switch sizes were
swept on it at the four corners. S2 from 20 and 40 um down to 10 and 20 um
moved THD by less than 0.1 dB, so S2 was left alone. With a small NMOS and a
PMOS about five times as wide, the capacitance lag is longest at the top of
the range and the resistance lag at the bottom, and their H2 cancel. Below
6 um the NMOS could no longer carry the low end (-62.5 dBc at ss_hot with
4 um). The best worst-corner figure of the grid was 7 and 35 um, -71.1 dBc at
ss_cold and -71.0 dBc at ss_hot. H3 from the resistance peak in mid-range,
where both halves are weak at AVDD 3.0 V, is what is left.

The thd bench with 7 and 35 um and the clock generator unchanged gave
-69.4 dBc at ss_cold and -69.3 dBc at ss_hot, short of the track bench by a
static H2. The transfer bench at ss_cold showed a pedestal that followed the
S1 resistance, with a curvature of -0.44 mV/V2 (-75 dBc of H2), against
-0.01 mV/V2 with the old switch. When S3 opens on a 0.3 ns edge its charge
divides between X and OUT, and the X side reaches the column only through
S1, so a larger and signal-dependent S1 resistance bends the pedestal.
Replacing S3 by a switched conductance removed the term. With 10 and 45 um,
which stays near the 300 ohm of the plan's switch budget, the curvature was
-0.36 mV/V2 and the track bench gave -69.6 dBc at ss_cold. The drivers that
open S3 (XMPAN, XMPABP) were made twice as long, so that p1a falls in 0.5 to
0.75 ns and p1ab rises in 0.8 to 1.1 ns. The curvature at ss_cold fell to
-0.18 mV/V2. Four times as long gave +0.11 mV/V2 but raised the pedestal to
3.2 mV at ss_cold, so twice was kept. The slower p1a edge cost 0.26 ns of
advance at ff_hot and 0.33 ns at ss_hot, which was returned by lengthening the
advance resistor from 35 to 40 um. The p1 and p1b drivers were scaled to the lighter gates (XMP1N and
XMP1P halved, XMP1BN and XMP1BP two thirds).

S1 became 7 um (NMOS) and 35 um (PMOS) at minimum length, 238 to 416 ohm over
0.7 to 2.3 V at ss_cold (its NMOS leg was changed again for THD near half the
rate, in the section of that name). That is above the 300 ohm of the plan's switch
budget, which held the resistance term apart from the capacitance term. No
other row depends on it, because the 2 kOhm column sets the track time
constant. Single-corner signoff sim runs of the thd bench then gave:

=========  ==============  ======
Corner     THD before      THD after
           (CI efd449b)
=========  ==============  =============
tt         -69.5 dBc       -76.2 dBc
ss_cold    -67.3 dBc       -70.8 dBc
ss_hot     -67.7 dBc       -70.7 dBc
ff_hot     -73.1 dBc       -80.2 dBc
=========  ==============  =============

At ss_cold the same stand-ins now give -74.3 dBc for the capacitance term,
-74.8 dBc for the S1 resistance, whose H2 opposes that of the capacitance,
and -81.8 dBc for the amplifier and S3 together. The transfer bench gave
1.59 mV at tt and 0.54 mV at ff_hot (0.67 mV and 3.03 mV before), because
the slower S3 edges also changed the balance of its two halves.

Read window
-----------

The next stage samples OUT between the rising edge of CLK at the pin and the
fall of p2, so this window is its hold time in the datasheet. Four more
sg13g2_dlygate4sd3_1 cells ahead of the level shifter (six in all) delay both
edges of the track request alike, so the track and hold widths and the gaps
hardly move. Each cell adds about 0.3 ns at ff_hot and 0.5 ns at ss_hot, and
the limit is CLK falling to p2 rising at ss_hot, now 10.3 ns against 12 ns.
An rppd and cap_cmim delay in place of the cells spread as widely over the
corners (2.4 ns more window at ff_hot, 4.1 ns at ss_hot), so the cells were
kept. The
phases bench (single-corner signoff sim runs) gave, before and after the
change:

=========  ===========  ===========  ===========  ===========  ========  ========
Corner     CLK rise to  CLK rise to  CLK fall to  CLK fall to  advance   smallest
           p2 fall,     p2 fall,     p2 rise,     p2 rise,     after     gap
           before (ns)  after (ns)   before (ns)  after (ns)   (ns)      after (ns)
=========  ===========  ===========  ===========  ===========  ========  ========
tt         1.75         3.12         5.65         7.25         2.08      1.83
ss_cold    2.32         4.15         6.80         8.97         2.48      2.04
ss_hot     2.64         4.71         7.94         10.34        2.67      2.58
ff_hot     1.54         2.74         5.22         6.58         1.79      1.85
=========  ===========  ===========  ===========  ===========  ========  ========

After the change p2 is high for at least 94.4 ns (ss_hot) and p1a for at
least 97.2 ns (ss_hot). The hold time to state is 2.7 ns, at ff_hot. The added
cells run on DVDD, and every added or changed device in the AVDD domain is at
least 0.6 um (NMOS) or 0.5 um (PMOS) long.
=======
Spacing of the rppd segments
----------------------------

A test cell of two rppd PCells whose 2 um segments were placed at a 2.6 um
pitch (SegmentSpacing) gave pSD.b, EXTB.b, EXTB.c and Sal.b errors in the
kit's deck, because the SalBlock, pSD and EXTBlock that the PCell draws around
each segment were then closer than 0.42, 0.31 and 0.31 um. The segments are
now at a 2.9 um pitch. The KLayout PCell draws EXTBlock itself, so the layer that Magic
leaves out of rppd need not be added to this GDS.

Substrate ties beside the tall mirror row
-----------------------------------------

Once the empty tracks around the sensitive nets had made the NMOS band 27 um
tall, the rule script gave an LU.b distance of 20.05 um against 20 um. The
point lay inside the 24 um fingers of XMK1 and XMK2, 20.05 um from both the
rail strip below their row and the single tie strip in the middle of the band.
Every band now has a tie strip along each edge, which gives 13.6 um.

Rule bench without the netlist
------------------------------

The first whole run of the core configuration refused both rule rows because
"the command of bench rules never read $SIGNOFF_NETLIST, so its figures are
not this circuit's". The rule script read only the GDS. It now takes the
netlist (``--netlist $SIGNOFF_NETLIST``) and stops unless every port of the
cell's subcircuit is labelled in the layout's top cell.

Noise factor on the extracted core
----------------------------------

block_ota_noise named the pair and the resistors by their schematic paths, so
on the extracted core, whose devices are renumbered, ngspice stopped and
ota_noise_factor was not measured. The bench now writes every contribution of
its spot analysis to a file, and measure/agr_noise.py takes as the pair every
MOS device of the core whose gate is on its inp or inn port, and as resistors
every rppd of the core. On the schematic it gives the figures of the old deck
(2.879 at ff_hot). On the extracted core (``signoff sim
signoff/agrtrackhold.toml block_ota_noise``) it finds the 56 fingers of the
pair and gives 2.63 at ss_hot and 2.77 at ff_hot.

Device voltages in the clock generator
--------------------------------------

The first stress run at ff_hot (``signoff sim signoff/agrtrackhold.toml stress
--corner ff_hot``, schematic) gave a largest \|VGS\| of 4.19 V, \|VGD\| of 4.20 V
and \|VDS\| of 4.29 V, and nodes 0.69 V below VSS and 0.57 V above AVDD, all in
the clock generator. Two mechanisms were found on a scratch copy of the phases
bench.

- The shifter node whose NMOS turns off floats until the opposite side has
  fallen far enough to turn its PMOS on. The channel charge of the 12 um NMOS
  and the gate charge of the cross-coupled PMOS then pushed it 0.6 V below
  ground. Halving the NMOS changed nothing, because its drain is most of the
  node. The NMOS gates now come through 10 kOhm of rppd, so the channel charge
  drains through the channel as it turns off, a half-size dummy on each node
  takes back the charge as the opposite input rises, and the cross-coupled
  PMOS are 0.3/0.6 um in place of 1/2 um at the same strength. The shifter
  nodes stay within 0.10 V of the rails.
- The gap feedback used inverters of 1.5 and 2.5 um channel length as
  delays. Their gate capacitance, half the channel in triode, coupled each
  edge of the phase pins and of the following NOR gates onto their weakly
  driven outputs, which swung 0.7 V beyond the rails. A current-starved
  inverter moved the problem onto its inner node. The delay is now an rc of
  13 kOhm of rppd and 100 fF of cap_cmim between two short inverters, and the
  outputs stay within 0.24 V. The inverter after the advance rc was doubled
  for the same reason.

The gate resistors add latency, so one of the six delay cells was removed.
The phases bench then gave a read window of 2.76 ns at ff_hot and 3.22, 4.31
and 4.74 ns at tt, ss_cold and ss_hot, and CLK falling to p2 rising of at
most 10.48 ns (ss_hot). The stress run now gives 3.70 V (\|VGS\|), 3.71 V
(\|VGD\|) and 3.77 V (\|VDS\|), nodes at most 0.13 V above AVDD and 0.19 V below
VSS, and no junction forward-biased by more than 0.19 V. The lowest nodes are
inside the kit's delay cells on DVDD.

The three device-voltage rows still miss the 3.6 V of the top of the supply
range by 0.10 to 0.17 V. What is left is the ordinary overshoot of a CMOS
stage: as an input edge arrives, it couples through the gate-drain
capacitance onto the output before the output turns, by about that
capacitance over the load, 3 to 5 % of 3.6 V. A third attempt gave the S3
drivers short channels with rppd in their sources, to slow the p1a and p1ab
edges without long gates, and made it worse (3.80 V of \|VDS\| and a node
0.28 V below VSS), so it was not kept. Keeping every node of a 3.6 V clock
path inside the rails would need edges far slower than the 1 ns that the
switches are timed with. The rows stay on the pending list with these
figures, and the datasheet will state them. No hv device shorter than the kit's rated
lengths sees more than 2.95 V, under the 3.3 V rating.

Range crossings
---------------

The shortest bench of each block was run once at the crossings that the
ranges allow, by ``make crossings`` (configuration
crossings/agrtrackhold_crossings.toml, outside CI) on commit a4f9099, with the
extracted core. ss_cold_3v6 is ss at 0 C with AVDD 3.6 V and DVDD 1.08 V,
ff_hot_3v0 ff at 85 C with AVDD 3.0 V and DVDD 1.32 V, ff_cold_3v6 ff at 0 C
with 3.6 and 1.32 V, ss_hot_bcs ss at 85 C and 3.0 and 1.08 V with the fast
resistors and capacitors, and ff_cold_wcs ff at 0 C and 3.6 and 1.32 V with
the slow ones. Every row held, so no crossing became a row of the project's
configuration.

=====================  ===========  ==========  ===========  ==========  ===========
Figure                 ss_cold_3v6  ff_hot_3v0  ff_cold_3v6  ss_hot_bcs  ff_cold_wcs
=====================  ===========  ==========  ===========  ==========  ===========
transfer error (mV)    4.02         3.05        3.65         3.96        3.08
hold margin (deg)      71.6         72.7        69.2         73.3        70.7
track margin (deg)     65.4         66.0        61.0         66.4        64.3
bias start-up (ns)     103.2        104.9       95.9         104.8       103.2
CLK fall to p2 (ns)    9.19         6.88        5.75         9.28        6.81
read window (ns)       4.35         2.82        2.40         4.65        2.47
p2 high (ns)           95.2         95.9        96.7         95.4        95.7
p1a high (ns)          97.7         97.8        98.3         97.5        97.9
p1a advance (ns)       2.31         1.83        1.64         1.93        2.23
smallest gap (ns)      2.21         1.97        1.55         2.29        1.94
stretch clocks         50           50          50           50          50
=====================  ===========  ==========  ===========  ==========  ===========

The advance at ff_cold_3v6 (1.64 ns against at least 1.5 ns) has the least
margin, as it had before the changes of this round (1.68 ns in a first
crossing run on the circuit of the CI run of efd449b). The read window, the
next stage's hold time, is smallest at ff_cold_3v6 (2.40 ns), below the
2.76 ns of ff_hot.

With the sampler drawn and the replica in it, ``make crossings`` was run
again on commit 29a8af1, and every row held:

=====================  ===========  ==========  ===========  ==========  ===========
Figure                 ss_cold_3v6  ff_hot_3v0  ff_cold_3v6  ss_hot_bcs  ff_cold_wcs
=====================  ===========  ==========  ===========  ==========  ===========
transfer error (mV)    2.46         2.85        2.97         2.76        2.47
hold margin (deg)      73.4         74.5        71.5         74.9        72.7
track margin (deg)     65.1         65.5        61.2         65.4        64.4
bias start-up (ns)     103.2        104.9       96.2         105.1       103.5
CLK fall to p2 (ns)    9.21         6.91        5.77         9.32        6.82
read window (ns)       4.36         2.83        2.41         4.67        2.48
p2 high (ns)           95.2         95.9        96.7         95.4        95.7
p1a high (ns)          97.7         97.8        98.3         97.5        97.9
p1a advance (ns)       2.29         1.80        1.62         1.89        2.21
smallest gap (ns)      2.22         1.98        1.56         2.30        1.95
stretch clocks         50           50          50           50          50
=====================  ===========  ==========  ===========  ==========  ===========

Offset over 300 mismatch samples
--------------------------------

``make mismatch`` on commit 623b5a3 ran the offset bench at tt with 300
mismatch samples on schematic transistors, as the specification states the
offset, in 33 minutes on eight cores. The offset including the pedestal had a
mean of 3.34 mV and a sigma of 0.074 mV, against the 4 mV limit on sigma. The
largest sample was 3.56 mV (sample 40). The 30 samples of the CI run of
commit 9cfabd9, with the extracted core, gave a mean of 3.41 mV and a sigma
of 0.062 mV. The mean is the pedestal of S3. It rose from -0.55 mV in the CI
run of efd449b when the larger capacitance on X and OUT of the low-noise
amplifier changed how S3's charge divides, and it lies well inside the
transfer row. Sigma stays far below the plan's 1 mV, because the amplifier's
offset is auto-zeroed and only S3's mismatch remains.

With the replica in the sampler, ``make mismatch`` on commit d381c74 gave a
mean of 0.59 mV, a sigma of 0.095 mV and a largest sample of 0.80 mV. S3's
pedestal now cancels against S4's, so the mean fell from 3.34 mV, and the
sigma is set by the two switches' mismatch. The sampler's schematic has no
wire loads since it was drawn, so this run carries none on the sampler.

Slew rate of the hold loop
--------------------------

The first slew deck put a 1.6 V step in series with the amplifier output and
took the largest slope of the output. It printed 6.3 and 13.8 V/ns, which are
the step itself coupled through Cs, not the amplifier, and the run took 8
minutes on 0.05 ns steps. Measured instead between 25 % and 75 % of each
transition, the series step gave no transition to measure, because the ideal
source moved the output node at once and left the amplifier only the small
share of its own capacitance. The deck now steps X through a second 1 pF, so
the loop must swing OUT by 1.6 V, and reads the slope between 25 % and 75 %.
It gave 26.4 V/us rising and 25.8 V/us falling at tt on the extracted core in
20 s, about 40 uA into 1.5 pF. The second capacitor lowers the feedback
factor to about one half, which slows the linear tail but not the slewing
part, where the output current is at its limit.

Lookups and strings in the model under Icarus
---------------------------------------------

The first model passed its tables to a lookup function as unpacked array
arguments and parsed its parameter file with a case statement on strings.
Icarus 13 rejects array arguments to functions, and its case on a string
compared the wrong operand widths at run time, so no table was loaded. The
tables are now rows of one flat array indexed by quantity, and the records are
told apart by string equality. A first lookup by linear search ran the 64
sample record in 45 s. The tables now lie on an even grid, which the model
checks as it loads them, so the lookup is one division. With the steps ten
times longer while S1 is open and the loop solved by its exact exponential,
the record takes 9 s.

Real-number model at the typical corner
---------------------------------------

The model (model/agr_top_model.sv) integrates the column, the input switch and
Cs on two nodes in track, with the switch's conductance, its channel
capacitance on each side and its series capacitance taken against input level
from the model_switch deck. The series capacitance comes out negative (-2 to
-14 fF), which is the first term of the channel's distributed RC and not an
error. The sample is the bottom-plate voltage as p1a falls. In hold the
output moves to the sample plus the pedestal, less the static loop error,
at the loop's crossover frequency, limited by the slew rate.

``make model-parameters`` on commit b15db8d ran the model bench at tt
(extracted core). It gave a crossover of 43.8 MHz, a loop gain of 73.2 to
76.7 dB over the output range, 26.4 and 25.8 V/us of slew, 177 to 327 ohm of
switch resistance from 0.65 to 2.65 V (327 ohm at 1.25 V, where both halves are
weak), a pedestal of 3.35 to 3.60 mV, a noise of 128.3 uV and a droop of
-1.1 uV over 10 us. With noise and droop off, the model's THD was
-76.12 dBc against -75.99 dBc for the transistors in the same bench, an error
of 0.14 dB against the specification's 3 dB. A run of the model at half its
time step (0.025 ns) on the same parameters with a flat pedestal moved the
THD by 0.002 dB. With the pedestal held flat at 3.4 mV the model gave
-76.67 dBc, so the pedestal's shape is worth about 0.5 dB at this corner and
the switch's two lag terms carry the rest, as the THD split at ss_cold found.

The planted fault s1_pmos_gate_on_p1 ties the PMOS of S1 to p1 in place of
p1b. The model_switch deck on that netlist at tt gave 201 ohm at 2.45 V
before and 1.68 Mohm after, so the fault shows in the model's switch
resistance at the top of the range as well as in the function_tt row that
catches it. The transfer bench at tt on a patched copy of commit 45e1719 gave
a worst error of 73.6 mV against the row's 10 mV.

Test logic around the model
---------------------------

The logic bench (benches/agr_logic_tb.sv) drives agr_logic inside the model
and checks every clock period of the model's phases against the delays of the
parameter file to within 1 ps, and stretch and FLAG against the sequence that
the logic must follow. Eight aborts of a stretch are placed, among them 1 ns
and 50 ns into a CLK-high half and on the first and last stretched clocks. On
commit b19cbbb the logic bench at tt, with the phase timing of the phases deck
of that run, gave no failed check, and the reset test no unknown output. The
planted fault stretch_count_from_one loads the counter with one on the
arming edge and gave 29 failed checks, among them a stretch of 49 clocks.
Further slips tried on scratch copies and not kept as faults gave 20 to 1275
failed checks (FLAG set as the stretch rises, arming one clock early, a
synchronous reset, p1a falling after p1 in the model), and 107 unknown
outputs in the reset test with FLAG left out of the reset.

The model's clock generator moves the phases only on CLK edges, so it cannot
shorten a track pulse even without its latch. A copy of the model without
the latch gave no failed check. The full-width checks therefore test the
logic's sequence, and the latch itself is judged on transistors by the phases
bench (stretch dropped in mid-track) and the phases_cosim bench.

Phases through the d_cosim logic
--------------------------------

The phases_cosim deck runs one 50-clock stretch of the transistor clock
generator, driven by agr_logic through d_cosim, and its post script runs the
model on the same CLK and TEST_EN with the delays that the deck measured in
its normal periods. ngspice's measure keeps seven digits, which is 10 ps at
11 us, so the long spans are taken from the ideal clock source's edges on
its 100 ns grid, and only the short delays after them are measured. On
commit e30c5ef at tt the deck gave a p2 high time of 10095.729 ns across
the stretch (50 clock periods), 0.0007 ns longer than the model, and FLAG
rose 0.011 ns before the model's, because the transistor FLAG buffer crosses
half of DVDD about 11 ps before STRETCH does, while the model changes both on
one event. The run took 13 minutes on a loaded machine.

Stock flow of the test logic
----------------------------

flow/agr_logic_flow.sh takes agr_logic through OpenROAD-flow-scripts on
sg13g2_stdcell with the slow and fast Liberty corners as CORNERS and a 5 %
derate in the SDC, then times the routed result one corner at a time. The
first core area was too narrow for the platform's TopMetal power stripes,
which need about 54 um, so the die is 120 by 120 um. The 11 registers are
clocked on the falling edge of CLK and the outputs have 40 ns of output delay
against its rising edge, since the clock generator's latch closes there. On
commit b19cbbb the worst setup slack was 59.05 ns at the slow corner, the
worst hold slack 0.127 ns at the fast corner (FLAG's register feeding back to
itself), and the router left no violation. The flow took 146 s. The flow's
LVS step is not run, as it fails as installed, and the slacks use the flow's
one typical extraction at both corners.

THD at half the time steps
--------------------------

The thd_half_step deck is the thd deck with the maximum step halved to
0.5 ns, reltol 5e-5 and vntol 0.5 uV. ``signoff sim`` of it at tt on commit
014158f (extracted core) gave -75.992 dBc, against -75.986 dBc for the thd
deck in the model bench run of b15db8d, so the transistor THD that the model
is held to moves by 0.006 dB with the time step.

Long records of the model
-------------------------

``make spectrum`` and ``make static`` run the model from the parameter files
that ``make model-parameters`` kept (commit b15db8d). At tt, 4096 coherent
samples at bin 449 (548 kHz) with noise on gave a THD of -76.16 dBc, an SFDR
of 77.8 dB (H3) and an SNDR of 71.25 dB, the last set by the 128 uV of hold
noise. The static sweep over 1024 levels from VCM - 0.8 V to VCM + 0.8 V with
noise off gave a worst error of 3.70 mV, a mean of 3.46 mV, a gain error of
-370 ppm and a worst departure from the best straight line of 0.061 mV. The
static error is the pedestal table of the transfer bench, nine levels, with
the loop error, so its shape between those levels is a straight-line
interpolation and finer structure is not in the model.

The same runs at ss_hot, the worst THD corner, on the parameters of the
model bench there (commit b15db8d) gave -70.64 dBc of THD, 71.7 dB of SFDR
and 68.48 dB of SNDR, and a worst static error of 3.30 mV with 0.086 mV of
departure from the best straight line. The model bench at ss_hot gave
-70.71 dBc for the model against -70.83 dBc for the transistors, 0.12 dB
apart, with 547 ohm of S1 resistance at 1.2 V and 66.4 dB of least loop gain.

THD runs past their time-out
----------------------------

The CI run of commit 3b53e87 ended SIGNOFF FAIL because none of the four THD
runs on the extracted core had finished after the bench's 30 minutes. Model
and half-step runs had been started beside it on the same eight cores. The
THD bench now has 60 minutes and the model bench, which runs the thd deck
again, 90. In the CI run of e46ed00 each THD run took about 45 minutes and
the whole run 102 minutes, with a release run at the lowest priority beside
it for its last 45 minutes.

Release runs
------------

``signoff run --release`` on signoff/agrtrackhold_core.toml, in a fresh
clone of commit e46ed00 with an empty HOME, ended SIGNOFF PASS. The same on
signoff/agrtrackhold.toml, started on that commit beside the CI run, was
cut off by the end of its session before its verdict. It was run again on
its own in a fresh clone of commit 4d81653 with an empty HOME: 85 minutes,
SIGNOFF OPEN with the three device-voltage rows as the only open items,
faults 3 of 3 caught, and each of its 179 figures equal to the CI run of
e46ed00. Of the 85 minutes, about 40 went to the four THD runs and about 40
to the model bench, whose own transistor THD ran on one core with the other
seven idle once the other benches had ended.

Supply rejection
----------------

The supply_avdd and supply_dvdd decks put 50 mV on one supply at 3/16 of the
sample rate, hold the column at VCM with VCM clean, and read 16 samples at
the rising edge of CLK after three warm-up periods. The rejection is the
ripple on the pin over its image on the held samples, both taken at bin 3
of the 16 samples. Every figure below is from a single-corner ``signoff sim``
run at tt unless a corner is named, on scratch copies of the work between
commits 3f866ee and 632ff99, each with the circuit its row describes. The
first row is commit 59c9e4b itself, and the last the circuit of commit
632ff99 and of the CI runs. The splits ran on scratch copies in which
agr_top fed one block, or one driver of the clock generator, from the
rippling supply and the rest from a clean copy of it.

================================================  ==========  ========
Circuit                                           Held (mV)   dB
================================================  ==========  ========
commit 59c9e4b, schematic sampler, Magic's core   1.44        30.8
replica of S3 and Cs, schematic sampler           0.385       42.3
the same, sampler drawn                           0.509       39.8
and 1 pF on VCM at the replica                    0.198       48.1
and the pair's wiring drawn alike in the core     0.157       50.1
S3 and replica as 7u NMOS and 30u PMOS            0.059       58.5
================================================  ==========  ========

The first split, with the replica on the schematic sampler, gave 0.284 mV
through the clock generator's supply, 0.088 mV through the core, 0.077 mV
through the sampler's wells and 0.015 mV through the reference current's
source. The replica had removed most of S3's charge, but the two halves
still split it unequally as p1a fell. The far side of S3 is OUT, held by the
amplifier and its 1 pF, while the far side of the replica was VCM behind
the bench's 1 kOhm. A 1 pF cap_cmim on VCM at the replica took the clock
generator's share from 0.28 to 0.115 mV on the drawn sampler. Half or four
times that capacitor gave 0.161 and 0.093 mV.

The core's share was found by an .ac of the hold loop with the source on
the core's supply alone (benches of this kind were run on scratch copies and
are not kept). The extracted core gave -51.5 dB at OUT against -64.5 dB for
its schematic, and removing the extraction's capacitors group by group
pointed to the inputs. inp had 13.15 fF to the pair's drains and inn
10.01 fF. The drains follow AVDD, because the pair's cascodes have their
gates on AVDD, and in hold both inputs float on 1 pF, so only the difference
reaches OUT. The inputs now take the tracks nearest the pair between a vss
bus and a vss shield, and both buses span the whole pair (commit 7c7f6d0).
The difference fell to 0.025 fF, the .ac to -65.5 dB and the core's share to
0.028 mV.

Splitting the clock generator's share by driver, with 1 pF on VCM, gave
0.122 mV from the p1a driver, 0.047 mV from the p1ab driver and 0.069 mV
from the rest. The NMOS half of S3 and of its replica takes a channel
charge that follows p1a's high level, which is AVDD. Trials with both pairs
resized, on the drawn sampler:

=====================  ===========  ====================================
S3 and replica         1 pF on VCM  dB at tt (other corners)
=====================  ===========  ====================================
14u NMOS, 20u PMOS     yes          50.1
4u NMOS, 40u PMOS      yes          53.5
4u NMOS, 40u PMOS      no           47.3
7u NMOS, 30u PMOS      no           54.7 (ss_cold 59.3, ss_hot 57.8,
                                    ff_hot 49.3)
7u NMOS, 30u PMOS      yes          58.5 (ss_cold 60.0, ss_hot 58.5,
                                    ff_hot 56.0)
=====================  ===========  ====================================

The last is kept. With it the transfer error at tt is 2.6 mV, a gain error
of -0.27 % (the model's static sweep, +2.6 mV at VCM - 0.8 V to -1.6 mV at
VCM + 0.8 V), against 0.56 mV and nearly flat with the first replica. The
larger PMOS's charge divides between X and OUT through S1, whose resistance
follows the input, and the replica's against a fixed VCM. THD at tt is -78.4 dBc and at ss_hot -71.3 dBc on a
scratch copy of this circuit, against -76.0 and -70.8 dBc before.
DVDD ripple reaches the held samples at -98.4 dB at tt.

Supply ripple near half the rate
--------------------------------

The supply_avdd_nyquist deck runs the AVDD ripple at 7/16 of the rate
(2.1875 MHz), where the held samples showed 0.145 mV at tt (50.8 dB) and
0.167 mV at ff_hot (49.5 dB) (DR-27). The path was split on scratch copies of
the deck at tt and ff_hot. Each share is the image at bin 7 on the held
samples, with its phase against the ripple at the read instant, so the shares
add as phasors to the whole.

A ripple gated by p2 showed that the image comes from hold. Ripple in hold only
gave 0.200 mV at tt (0.224 mV at ff_hot), and ripple in track only 0.069 mV
(0.079 mV), 150 deg away in phase, so it takes part of the hold share back. An .ac of the hold loop with the source
on AVDD gave the same 0.20 mV at tt: -48.1 dB at 2.1875 MHz and -55.9 dB at
937.5 kHz (-47.1 and -54.9 dB at ff_hot), 104 deg ahead of the ripple. The
phase and the slope of about 20 dB a decade mark currents into OUT from nodes that
follow AVDD, which the hold loop turns into a voltage through its flat
closed-loop output impedance. The .ac by group at tt gave -58.1 dB through the
core, -61.6 dB through S2's NMOS gate on p2, -62.5 dB through the switches'
wells, -61.5 dB through the reference current's source, and -66.7 and
-70.6 dB through the next stage's gate and well. In the core, XMC2 couples OUT
to vbpc, which follows AVDD, by twice the overlap by which XMC1 couples the
mirror.

The split by supply, with one block on the rippling AVDD and the rest on a
clean copy, in mV at bin 7 and degrees against the ripple:

=============================  ==============  ==============
Fed from the rippling AVDD     tt              ff_hot
=============================  ==============  ==============
clock generator                0.046 at 63     0.054 at 68
core                           0.085 at 145    0.094 at 145
sampler wells                  0.044 at 55     0.043 at 62
reference current's source     0.052 at -139   0.056 at -136
next stage of the bench        0.037 at 97     0.043 at 96
everything (the bench itself)  0.145 at 118    0.167 at 119
=============================  ==============  ==============

XCM, 100 fF from the mirror to AVDD, gives the mirror the coupling to AVDD that
OUT has in hold. A current into the mirror's diode is mirrored out of OUT, so
the two cancel. On copies of the merged netlists at tt, 100 fF gave 64.8 dB,
150 fF 61.3 dB, and 50 fF from vbpc to the mirror with 1 pF from vbp to AVDD
55.6 dB. The next stage of the bench takes part in the balance, so a next
stage with less coupling to AVDD leaves up to its share, about 0.04 mV.

=============================  ======  =======  ======  ======
AVDD rejection (dB)            tt      ss_cold  ss_hot  ff_hot
=============================  ======  =======  ======  ======
7/16 of the rate, before       50.8                     49.5
7/16 of the rate, with XCM     65.4    70.1     71.9    61.4
3/16 of the rate, before       58.8    59.3     58.1    58.0
3/16 of the rate, with XCM     60.0    60.3     59.5    59.3
=============================  ======  =======  ======  ======

The capacitor lowers the mirror pole. The hold margin fell by about 4 deg
(69.7 deg at tt and ss_cold) and the track margin to 51.8 deg at ss_cold
against 55.6 deg. The transfer error (1.13 mV at tt, 0.95 mV at ss_hot), THD
(-78.1 dBc at tt, -71.2 dBc at ss_hot), noise (144.0 uV at tt, 169.9 uV at
ff_hot) and power (1.23 mW) are as before, and the settling error at ss_hot is
0.0065 mV at 80 ns and 0.109 mV at 60 ns (``signoff sim`` runs on the extracted
core with XCM).

The input switch was changed afterwards for THD near half the rate (next
section). With both changes the CI run of 7dddd79 gave 58.3, 58.6, 58.0 and
57.7 dB at 3/16 and 61.6, 62.5, 68.1 and 60.3 dB at 7/16 (tt, ss_cold,
ss_hot, ff_hot), and the supply_avdd_low deck 66.5, 66.8, 66.0 and 65.9 dB
at 1/16 (single-corner runs on commit a9b5307). The new switch took 1.3 to
1.7 dB back at 3/16 and 1 to 7.6 dB at 7/16. Its share was not split. The
rows of 50 dB hold with 7.7 dB of margin or more, but the 60 dB that a
catalogue part gives is reached at 1/16 and 7/16 only, not at 3/16. XCM at
70 and 130 fF (scratch copies of the circuits of 7dddd79, ff_hot and tt)
left 3/16 within 0.2 dB (57.5 and 57.7 dB at ff_hot) while 7/16 moved to
56.2 and 61.1 dB at ff_hot and 58.1 and 59.6 dB at tt, so 100 fF was kept,
and what is left at 3/16 does not come through the path that XCM cancels.

THD near half the rate
----------------------

The thd_nyquist deck is the thd deck with the input at 31/64 of the rate
(2.42 MHz). On the circuit of commit 2161166 it gave -58.41 dBc at ss_hot and
-59.63 dBc at ss_cold (single-corner ``signoff sim`` runs), against -60 dBc
(DR-26). The model with the ss_hot parameters of the same circuit gave
-58.68 dBc, so it carried the split. Each of its terms was switched off in
turn on a copy of the parameter file (a table held at its value at VCM, the
slew and unity frequency made very large), and each share below is the
difference of the harmonic phasors between successive rows, so the rows add
as phasors.

============================================  =========  ======  ======
Term at 31/64, ss_hot                         THD (dBc)  H2      H3
============================================  =========  ======  ======
S1 conductance against input level            -57.9      -60.7   -62.8
channel capacitance of S1 on the VIN side     -71.2      -72.8   -78.2
channel capacitance of S1 on the B side       -69.4      -70.8   -76.6
loop gain against output level                -80.2      -95.1   -81.2
pedestal against sampled level                -78.9      -89.6   -79.6
series capacitance, slew, unity frequency     below -137
============================================  =========  ======  ======

A transistor run with S1 replaced by a fixed 462 ohm conductance, its
capacitances kept (a scratch configuration with a schematic sampler), gave
-64.79 dBc, a share of -58.1 dBc for the switch's resistance, as the model
had it. The resistance of S1 peaks at 547 ohm near 1.2 V at ss_hot, where
the NMOS fades and the PMOS is not yet fully on, against 273 to 376 ohm at
the ends of the range. The lag through it grows with the input frequency, and
its peak in mid-range gives H3.

A track bench (column, S1 closed, Cs on an ideal top plate, on the merged
netlist) reproduced the thd_nyquist deck within 0.2 dB and ran in 25 s. A
grid of 45 size pairs, NMOS 7 to 28 um and PMOS 15 to 60 um, reached at best
-59.5 dBc at the worse of ss_hot and ss_cold (9 um and 50 um). A wider NMOS
lowers the peak and H3, but it also takes the low end of the range from the
PMOS's channel capacitance, whose lag balanced it in H2 (Input switch and the
column). S1's NMOS is now 16 um in four fingers behind a 2 by 1 um rppd of
164 ohm (151 to 177 ohm over the corners), with the PMOS left at 35 um. The
wide NMOS keeps the mid-range peak low, and the resistor keeps the low-end
lag that balances the PMOS in H2. The switch stays a transmission gate, with
its NMOS leg degenerated. Over 0.7 to 2.3 V it is 273 to 415 ohm at ss_hot.
The resistor is drawn above the NMOS's source bar inside the sampler's
outline, and the lines to the macro keep their places.

===========================  ======  =======  ======  ======
THD (dBc)                    tt      ss_cold  ss_hot  ff_hot
===========================  ======  =======  ======  ======
31/64, before                         -59.63  -58.41
31/64, NMOS 16 um and rppd   -68.07  -64.08   -63.75  -68.77
7/64, before                 -78.1   -72.4    -71.2   -78.4
7/64, NMOS 16 um and rppd    -79.90  -76.95   -76.72  -78.73
===========================  ======  =======  ======  ======

The rows before are the runs above at 31/64 and the CI run of 8a5df76 at
7/64, and the rows after single-corner ``signoff sim`` runs on commit
eeee0c1. The transfer error there was 1.15 mV at tt and 1.41 mV at ff_hot.
The p1 line carries twice the NMOS gate, and the p1a advance at ss_hot rose
from 2.74 to 2.80 ns against the 3 ns limit.

p1a advance with the replica on its line
----------------------------------------

The first replica copied S3's 14u NMOS, so p1a carried twice its load and
fell later. The p1a advance at ff_hot went from 1.75 ns (CI run of e46ed00)
to 1.57 ns (phases bench at ff_hot on a scratch copy with that replica)
against the 1.5 ns floor. With both NMOS halves at 7u the p1a line carries
what it did before the replica, and the advance at ff_hot is 1.73 ns (CI run
of 29a8af1). The p1ab line now carries 60u of PMOS gate and rises in 1.3 to
1.8 ns between 10 and 90 %, its 90 % point still 0.65 ns or more before p1
falls (phases bench at tt, ss_hot and ff_hot on a scratch copy of the circuit
of commit 632ff99).

Drawn sampler
-------------

layout/agr_sampler.py draws S1 and S2 in a row at the south edge, Cs above
them with its bottom plate on Metal5, S3 above Cs, a middle band with the
p1a, p1ab, OUT and VCM lines, and the replica S4 and Cr as the mirror image of
S3 and Cs about that band, with Cv north of Cr. X and xr reach their top
plates on TopMetal1, and no phase line runs beside either. On commit 1a3e015
the extraction gave 11.62 fF on X and 11.82 fF on xr from the wiring, each
phase line coupling to X and to xr alike within 0.02 fF, and the cell is 32 by
118 um. The drawn sampler alone holds X against xr within 0.34 uV over 10 us
at ff_hot (sampler_hold bench, extracted, CI run of 29a8af1), which is the
simulator's resolution rather than leakage: a 100 GOhm resistor from X to
ground in a scratch copy of commit 3749f96 read 0.133 mV at ss_cold, as it
should. The bench therefore lists droop_mv as printed.

A VSS shield on TopMetal2 covers the three plates and the X and xr straps
(DR-31). It is one sheet 29.9 um wide, under the 30 um above which the kit
asks for slits (Slt.c), centred on the plates and running from 2 um above the
south edge to the north edge, with tabs over the X and xr straps out to the
east edge. The tabs and the two via stacks that tie the sheet to the vss strap
are mirrored about the middle band. The shield adds 10.50 fF from X to VSS and
10.35 fF from xr to VSS and leaves every other coupling of X and xr as it was.
The 0.15 fF between the two comes from Cv's top plate beside Cr, which takes
part of xr's fringe field, as a floating TopMetal1 piece below Cs in a scratch
copy showed by cutting X's share by 0.68 fF. X and xr now carry 22.12 and
22.17 fF of wiring, and the cell 145.1 fF against 110.4 fF before
(agr_sampler.wiring_fF, Magic's extraction of commit f92c778).

The layout left VCM with 4.2 fF to p1ab, where OUT has 2.1 fF, because the
VCM bus runs beside the p1ab bus on its way to the west pin. It is part of
what the supply figures above already contain.

Noise shares of the drawn blocks
--------------------------------

The noise deck split the hold noise into the next stage, the sampler and the
core by device name. The extracted sampler's devices carry the names that
its merged netlist gives them, so the deck now prints the next stage's share
(hold_next_stage_uv) and the rest together as hold_ip_uv. The track sample
is now the noise across Cs less the noise on xr, which the hold loop returns
X to, so the replica's own kT/C is counted. At tt the noise went from 128.3
to 140.3 uV and at ff_hot from 152.3 to 165.4 uV (``signoff sim`` of the
noise bench on commit 632ff99).

Column step read as the settled value
-------------------------------------

The first CI run with the drawn sampler (commit 710cc56) failed the settling
row at ff_hot with 0.503 mV and gave 0.21 to 0.50 mV at every corner, against
0.008 mV before. OUT itself settled as before. The bench takes the value
500 ns into the long hold as the final one, and the column stepped back to
VCM - 0.8 V at that very moment (1600 ns), ready for the next sample. In the
drawn sampler the drain and source strips of S1 couple VIN to the bottom
plate by 2.5 fF, which a schematic does not carry, and the 1.6 V edge kicked
OUT by -0.58 mV at tt, decaying with about 5 ns and gone within 30 ns. The
final value was read 7 ns after the edge. The column now steps back at
1700 ns, after that read and still 400 ns before the next track phase. The
settling errors at 80 ns are then 0.0031, 0.0052, 0.0078 and 0.0025 mV at
tt, ss_cold, ss_hot and ff_hot (``signoff sim`` of the settling bench on
commit f549f0e). An integrator whose column moves during
hold should let it settle 30 ns before CLK rises.

Droop below the bench's unit check
----------------------------------

The same CI run read 0.00098 mV of droop over the 10 us stretched hold at
ff_hot, against 0.078 mV before the replica, because the leakage of S4 onto
xr now cancels most of that of S3 onto X. signoff took so small a figure
for a misprinted unit and failed the row, so the droop bench lists droop_mv
as printed.

CI time
-------

Before this change CI took 73 minutes on eight cores, about 240 CPU-minutes
in the review's own run, on Magic's netlist of the core with every finger a
device (285 MOS against 26 in the schematic). Each drawn block is now
simulated on the netlist that layout/merge_fingers.py makes from
``signoff extract``'s: parallel fingers with the same nets, model and length
become one device with w, ng and the junction areas and perimeters summed,
and every capacitor is kept. The core comes to 26 devices and the sampler to
11, and signoff matches that netlist to the schematic by LVS and checks that
it holds Magic's capacitance (1306 fF of 1306 fF for the core).

The split below is the CI run of commit 29a8af1, from the start and end of
every run folder of the main configuration. Each run is one ngspice process
on one core, and at most eight ran at once, so a run's minutes are close to
its CPU minutes. Processes of scratch runs started by hand ran beside it at
the lowest priority.

=====================  ====  ============  ==============================
Bench                  Runs  Run-minutes   Started (min into the run)
=====================  ====  ============  ==============================
thd                    4     37.6          1.0 to 1.3
offset                 30    19.9          2.1 to 6.8
model                  1     16.6          7.2
phases                 34    16.2          12.5 to 16
supply_avdd            4     11.9          8.9 to 9.9
supply_dvdd            4     10.7          9.9 to 12.5
transfer               4     7.7           0
settling               4     4.4           0
planted faults         3     4.1           17.1
droop                  1     3.1           6.8
phases_cosim           1     2.1           13.0
power                  1     1.8           7.0
the rest               22    3.3
=====================  ====  ============  ==============================

The whole CI run took 20 minutes on eight cores, of which the main
configuration took 19.5 and the core and sampler configurations 20 seconds
each, and 132 CPU-minutes by bash's times at the end of .ci/run. On two cores
that is about 66 minutes of simulation, inside CI's 120-minute limit. The
first CI run on the drawn sampler (commit 710cc56) split alike, 136
run-minutes in the main configuration.

The model bench's runs are its own folders (the thd deck, the droop deck and
its block benches) on three workers. Of the main configuration's 138
run-minutes the four THD runs take 38. signoff starts the runs in the order
of the specification's rows, those of the locked limits file first and then
the project's own, and each row's corners in turn: a scratch configuration
whose benches were listed in one order and whose rows named them in
another ran them in the rows' order, and so did its run folders here. The
model row comes after the 30 offset samples in the locked file, so the model
bench starts 7.2 minutes in. Its own THD and droop runs now each get a
worker beside its block benches, and it ended at 17 minutes, with the rest
of the configuration. The phase decks run at a 200 ps maximum step
(50 ps before): at tt with 30 mismatch samples every phase figure moved by
2 ps at most, and the runs took half the time. The offset deck reads two
held samples after its three warm-up periods instead of four.

Merged and per-finger netlists
------------------------------

``make compare-extraction`` runs the main benches at tt on Magic's netlists
of the drawn core and sampler (the extracted keys blanked with -D) and on the
merged ones. The runs were made on commit 710cc56, whose circuit the later
commits of this round keep, and the settling rows with the deck of commit
f549f0e:

==============================  ============  ============
Figure at tt                    Magic's       merged
==============================  ============  ============
transfer error (mV)             2.604         2.595
settling error at 80 ns (mV)    0.00310       0.00310
settling error at 60 ns (mV)    0.0217        0.0217
THD (dBc)                       -78.354       -78.372
offset sigma, 30 samples (mV)   0.070         0.105
offset mean (mV)                0.507         0.499
transfer run, wall (s)          276           121
==============================  ============  ============

The two transfer runs ran side by side on an otherwise lightly loaded
machine, and their CPU time equals their wall time within 2 s. The other
runs of the comparison ran at the lowest priority beside CI runs, so their
times are not compared. Each finger of Magic's netlist draws its own
mismatch from its own size, and a merged device one draw from the total, so
with mismatch that scales with area both netlists carry the same sigma. The two 30-sample estimates differ by
more than their 13 % standard error would suggest, and the merged netlist
gives the larger one, so CI judges the offset on the more pessimistic
figure. Why they differ was not looked into further.

Model decks and the case of their paths
---------------------------------------

ngspice lowercases d_cosim's sim_args, so the model bench's absolute path to
the logic's vvp named no file in a checkout whose path holds a capital
letter, and ngspice then waited without end (DR-29). The model's decks now
name the logic as agr_logic.vvp, a link in each deck's run folder, where
ngspice is started. Before ngspice starts, model/agr_model.py refuses any
sim_args path that would not exist once lowercased, and while it runs the
log is read every two seconds, so a run whose log shows "Unable to open
input file" or the co-simulator's mismatched port counts is stopped and
fails with that line. The model bench at tt then ran from a clone of commit
252ff0c under /work/scratch/CapCheck/Agr_Clone in 7.7 minutes (11.3
CPU-minutes) and printed a model THD of -78.374 dBc against -78.376 dBc on
the transistors (``signoff sim signoff/agrtrackhold.toml model --corner tt``,
core and sampler extracted, clock generator schematic).

Drawn clock generator
---------------------

layout/agr_clockgen.py places the kit's nine standard cells from the kit's
GDS on one DVDD row at the north edge and draws the AVDD part on the kit's
PCells in three sections of NMOS and PMOS rows: the drivers and the p1 and p2
gates at the south, by the sampler's p1 and p2 inputs, then the advance delay
and the gap feedback with their rppd and cap_cmim pairs beside the gates they
time, and the level shifter, the p1a gate and its drivers at the north. The
shifter's east half is the west half mirrored about the feed from the
standard cells, and its two nodes extract at 15.5 and 15.4 fF. The phases
leave on Metal3 at the east edge, p1b, p1, p2 and p2b low and p1a and p1ab
41 um higher. The cell is 53.6 by 73.0 um and signs off alone in
signoff/agrtrackhold_clockgen.toml (clockgen_phases bench, the drawn block
with the sampler's switch gates as load).

The drawn block's own wiring, 10 to 17 fF on the weakly driven inner nodes
(hold, track, extend_n, gate1, the feedback outputs and the shifter nodes),
slowed the advance path and the hold start. With the schematic's sizes the
main configuration's phases bench gave a p1a advance of 3.08 ns and 12.39 ns
from CLK falling to p2 rising at ss_hot, against 3 ns and 12 ns (first cut of
the layout, phases bench at ss_hot, ff_hot and tt). The advance resistor XRD
went from 40 to 34 um (21 to 18 kOhm) and one of the five latency cells came
out. The phases bench then gave an advance of 1.85 to 2.73 ns, 11.48 ns to
the hold start at ss_hot and a read window of 2.98 ns at ff_hot, with the
drawn phase lines of the macro on the bench (commit 1050e78, ss_hot and
ff_hot).

The macro
---------

layout/agr_top.py places the four blocks west to east in the order of the
signal: the routed logic, the clock generator, the sampler and the core, with
a 10 um gap for the phase lines and a 16 um channel for X, xr and OUT. The
core sits so that its input pair is level with the sampler's middle band, and
X comes up and xr down to it over equal runs: TopMetal1 from the sampler's
edge under the sampler's VSS sheet, which goes on over them, Metal5 in the
channel between VSS Metal5 lines, and Metal4 into the core between the
core's own VSS lines, which run on through the channel. OUT leaves the
sampler at its south end and crosses the core on TopMetal2 to the load
capacitor's top plate, well away from the pair. The phase lines cross the gap
on Metal3 and never enter the sampler's area. VSS and AVDD are two TopMetal2
rings, 4.8 um wide, around every block. The logic's VDD ring is DVDD and
reaches the clock generator's row on TopMetal2.

Every pin is on metal at the macro's edge: VIN, IREF, FLAG, DVDD, AVDD and
VSS on the south edge, CLK and VCM on the north edge, TEST_EN on the west
edge and OUT on the east edge. layout/write_lef.py writes the LEF from the
GDS, with every routing layer from Metal1 to TopMetal2 obstructed over the
whole macro except each pin and its spacing.

The wiring between the blocks is the subcircuit agr_top_wiring
(spice/agr_top_wiring.spice) in the main configuration, each net's load being
its capacitance in the macro's extraction less that of the blocks' own
extractions (commit 6104fa5): 2.1, 2.1, 2.4, 2.7, 2.1 and 1.8 fF on p1, p1b,
p1a, p1ab, p2 and p2b, 9.0 fF on X, 8.9 fF on xr, 17.1 fF on OUT, 8.0 fF on
VCM, 7.0 fF on IREF, 5.4 fF on VIN, 20 fF on CLK and 7.0 fF on STRETCH. The
schematic that the macro's layout is matched against takes
spice/agr_top_wiring_drawn.spice, an empty agr_top_wiring, because its
extraction carries the drawn wiring.

Range crossings on the drawn clock generator
--------------------------------------------

``make crossings`` on commit 9574dcc, with the clock generator drawn and the
macro's wiring loads in place, ended SIGNOFF PASS. The least margins were at
ff, 0 C, 3.6 V: read window 2.62 ns, p1a advance 1.72 ns, smallest gap
1.79 ns, transfer error 3.37 mV, hold margin 71.7 deg and track margin
61.4 deg, and the hold started at most 10.29 ns after CLK falls (ss, 85 C,
the passives at their best case). On commit 8a5df76, with S3 narrowed, it
ended SIGNOFF PASS again: read window 2.62 ns, advance 1.72 ns, gap 1.79 ns,
transfer error 1.39 mV, hold margin 71.6 deg and track margin 55.0 deg at
ff, 0 C, 3.6 V, and the hold start at most 10.21 ns. Its first run, on
commit 628618a, could not simulate the phases bench, whose deck placed a
phase-line subcircuit that the configuration's netlist left out, and the
wiring became one subcircuit.

Loose metal in the extractions
------------------------------

The first transients on the extracted macro did not finish: top_phases had
run 7 CPU-minutes of its 1 us at every corner when it was stopped. Magic ties
every piece of metal with no device on it to ground through 1e15 Ohm
(Rfloat), and the logic's fill cells carry 1739 of them with 7632
capacitors. The same deck over 200 ns took 34 s with those nets taken out of
the netlist, and had not finished after 25 CPU-minutes with them (scratch
copies of the top_phases deck at tt). layout/merge_fingers.py now takes each
such net out by series combination: a net that joins the others only through
capacitors leaves, between each pair of its neighbours, the product of its
two capacitors over its total, which keeps the charges that the others see.
The macro's merged netlist drops 473 fF that way, the core's 136 fF (38
poly pieces beside its resistors) and the clock generator's 15 fF.

Coupling of X to OUT
--------------------

The first coupling print of the macro gave 2.39 fF from X to OUT, against
the 1 fF of the own row top_coupling_x_out. The sampler's own extraction
carried 2.37 fF of it and the macro's wiring 0.015 fF
(build/extracted/agr_sampler.spice and agr_top.spice, commit 6104fa5). S3
joins OUT to X, and its source and drain fingers face each other across
every gate, 37 um of Metal1 at the kit's contacted pitch for 7 um of NMOS and
30 um of PMOS, whatever the number of fingers. A scratch copy of the
sampler's flattened GDS with S3's Metal1 and contacts cut out, extracted by
Magic with signoff's own script, left 0.17 fF, so S3's fingers carried
2.20 fF. In hold that capacitance charges to OUT minus VCM from Cs, a gain
error of 0.24 %, most of the -0.27 % that the held output showed.

The fingers' share scales with S3's total width. With S3 and its replica at
3u and 10u on the schematic the track margin was 59.2 deg at its worst
corner (ss_cold), at 2u and 9u 56.0 deg, against 45 deg (loop bench at the
four corners, scratch copies of commit 34adc08), so the 300 MHz track pole
that had set 7u and 30u was far more than the loop needed. S3 and S4 are now
2u and 9u, each with two fingers. The sampler then couples X to OUT by
0.87 fF and the macro by 0.88 fF. The lighter p1a and p1ab lines switch in
0.28 to 0.41 ns and 0.55 to 0.77 ns in place of 0.55 to 0.8 ns and 1.3 to
1.8 ns, which moved the advance up to 2.85 ns at ss_hot, so the advance
resistor XRD went from 34 to 32 um (phases bench at the four corners on the
commit before 8a5df76). In the CI run of 8a5df76 the worst transfer error
fell from 3.48 to 1.39 mV, the offset's mean from 0.92 to 0.17 mV and its
sigma from 0.076 to 0.033 mV, THD at ss_hot moved from -71.0 to -71.2 dBc,
the track margin is 55.6 deg at ss_cold and the noise 170.5 uV at ff_hot
against 166.1 uV. The faster edges raised the junction forward bias at
ff_hot from 0.19 to 0.25 V against 0.3 V, and the largest drain-source
voltage of the pending row from 3.79 to 3.85 V. The coupling of X and xr to
the phase lines, the clock generator's AVDD nets and AVDD matches within
0.20 fF, the largest difference being on AVDD.

CI time with the macro
----------------------

The macro's configuration runs the staircase at four corners and the AVDD
ripple at ff_hot on the whole extraction with the test logic as
transistors, about three times the cost of the same decks on the main
configuration's netlists. The staircase reads the phase figures in its own
run, so no separate phases run of the macro is made, and it steps at most
1 ns, which moved its figures by 1 ps and 0.4 uV at tt against 0.2 ns and
took 356 s against about 600 s (scratch runs of the tt deck). make signoff
now starts the five configurations side by side, so the macro's long runs
overlap the main configuration's instead of following it.

The CI run of commit cf64014 took 22 minutes on eight cores and 152
CPU-minutes (bash's times of .ci/run's children), and that of 943d08e, with
the same figures, 24 minutes and 167 CPU-minutes. The CI run of 8a5df76,
with S3 narrowed, took 24 minutes and 164 CPU-minutes, and its thd run at tt
8.5 CPU-minutes, read from the process while it ran, and that of 12eda73,
with the same figures, 25 minutes and 173 CPU-minutes, its thd run at tt
8.6 CPU-minutes. The four runs spread from 152 to 173 CPU-minutes while the
thd run at tt stayed within 1 %, so the spread is in the runs that share the
cores, and the 180-minute budget has about 7 minutes of room. The table gives each
bench's run-minutes from the run folders of the CI run of cf64014, which
exceed its CPU-minutes because up to 13 runs shared the eight cores in the
first 17 minutes.

=====================  ====  ============  ==============================
Bench                  Runs  Run-minutes   Started (min into the run)
=====================  ====  ============  ==============================
top_transfer (macro)   4     45.8          1.8
thd                    4     44.9          3.6
offset                 30    27.0          5.1
model                  1     22.5          12.3
top_supply_avdd        1     15.2          1.8
phases                 34    13.6          16.7
transfer               4     12.7          1.7
supply_avdd            4     9.7           13.9
supply_dvdd            4     8.5           15.1
settling               4     7.9           1.7
clockgen_phases        4     2.6           1.5
the rest               31    15.0
=====================  ====  ============  ==============================

The thd run at tt, the reference for other machines, took 11.3 minutes of
wall time in the run of cf64014 and 8.2 minutes with cores to spare
(``signoff sim`` of thd at tt on commit 628618a, beside at most six other
runs on the eight cores). On two cores the 164 CPU-minutes of 8a5df76 are
about 82 minutes of simulation, inside CI's 120-minute limit.

CI time with the rows near half the rate
----------------------------------------

The thd_nyquist row at two corners and the AVDD ripple at 7/16 at four add
about 15 and 8 CPU-minutes (7.2 minutes for a thd run and 2.0 minutes for a
ripple run at tt, each a single ``signoff sim`` run on the circuits of commit
acd475b), where
the CI runs before this change had about 7 minutes of room. The decks were
shortened where a run showed that no figure moves:

- The offset deck reads one sample at the second falling edge of CLK
  instead of two at the fourth and fifth, and ends at 410 ns instead of
  1010 ns. The bias is up by 112 ns at every corner. Read both ways from the
  waveforms of the 30 offset runs of the CI run of acd475b, the samples
  differ by at most 0.34 uV, and from those of 7dddd79 one sample against
  two by at most 0.37 uV, with the sigma 0.03504 against 0.03506 mV. A run
  at tt takes 21 CPU-seconds against 28 at 610 ns.
- The supply and THD decks read from the second falling edge of CLK instead
  of the fourth or fifth, 400 and 600 ns shorter. Read both ways from the
  CI run of acd475b, the rejection at 3/16 on both supplies moved by at most
  0.01 dB and THD at 7/64 by at most 0.0005 dB at every corner.
- The phases deck steps at most 1 ns instead of 200 ps. At ss_hot on commit
  acd475b the run took 14.5 CPU-seconds instead of 22.1, and no figure moved
  by more than 6 ps (p1a high time), the hold start by 2 ps and the gap by
  1.4 ps.

A ceiling of 2 ns on the thd deck's step saved nothing (431 and 432
CPU-seconds at tt, THD 0.006 dB apart), so it was not taken. An offset run
at tt spent 75 % of its time in the device models, and 2106 of its 7511 time
points were rejected, so the time goes into the edges of each period, which
no deck setting shortens without moving the figures.

The CI run of 7dddd79, with both rows and the shorter decks, took 26 minutes
on eight cores and 175 CPU-minutes (bash's times of .ci/run's children), and
its thd run at tt 7.8 CPU-minutes, read from the process while it ran, a
ratio of 22.4. That of 33ae321, with the offset deck at 410 ns, took 25
minutes and 182 CPU-minutes, its thd run at tt 8.6 CPU-minutes (ratio 21.3),
so the machine ran about 10 % slower and the 180-minute budget was passed.
Every figure of the two runs was equal but the offset's (sigma 0.03504
against 0.03506 mV).

The transfer decks of the main and macro configurations (and the crossings)
now read the staircase from the second falling edge of CLK, 400 ns shorter,
with the levels moved 400 ns earlier. At the four corners on commit 89c8956
(``signoff sim``) the transfer error moved by at most 0.15 uV on the main
configuration and 6 uV on the macro. The macro's phase figures are still
read in the fourth period, where the staircase now holds VCM - 0.4 V instead
of VCM - 0.8 V, and they moved with the input level: the advance at ss_hot
from 2.87 to 2.84 ns, the read window at ff_hot from 3.03 to 3.02 ns, the
smallest gap by 4 ps. The phase timing of the macro therefore depends on the
input level by some tens of picoseconds, which its single-level rows do not
bound.

The CI run of 8d27535, with the shorter transfer decks, ended as the runs
before with every figure equal but the transfer error (0.15 uV), the model's
THD difference (0.256 against 0.254 dB, through the pedestal table read from
the shorter staircase) and the macro's phase figures above. It took 36
minutes on eight cores and 231 CPU-minutes, and its thd run at tt 10.3
CPU-minutes (ratio 22.4). The host took 23 % of the CPU time from the
machine while it ran (the steal column of /proc/stat over 10 s at minute
30), against 2 % once it had ended, so both limits were passed on a slower
machine with the work of the run of 7dddd79 in thd units. The table gives
each bench's run-minutes from its run folders, which exceed its CPU-minutes
because up to 10 runs shared the eight cores.

=====================  ====  ============  ==============================
Bench                  Runs  Run-minutes   Started (min into the run)
=====================  ====  ============  ==============================
thd                    4     62.5          4.1
top_transfer (macro)   4     49.2          2.0
thd_nyquist            2     29.2          15.0
model                  1     25.5          11.1
offset                 30    20.9          5.7
top_supply_avdd        1     18.8          2.0
phases                 34    18.1          27.3
supply_dvdd            4     16.8          23.7
supply_avdd_nyquist    4     16.2          20.3
supply_avdd            4     15.8          16.6
transfer               4     14.2          1.9
settling               4     9.7           1.9
the rest               34    28.0
=====================  ====  ============  ==============================

The CI run of c21d9b8 (the model's two readers of a thd record made one,
every figure equal to the run of 8d27535) ran while the host took under 1 %
of the CPU: 20.5 minutes on eight cores and 144 CPU-minutes, its thd run at
tt 7.1 CPU-minutes (ratio 20.3).

The main configuration's planted faults start only after its last bench, 33
minutes in, so its runs set the length. Seven runs of the thd deck (four
corners, two at 31/64 and the model bench's own at tt) take a third of the
CPU time. The model bench's transistor THD repeats the thd bench at tt, but
signoff runs each bench on its own, so neither can take the other's
waveforms.


Differential follow-on
----------------------

agrtrackhold_fd was built on schematic transistors and is judged in
signoff/agrtrackhold_fd.toml. Its blocks are agr_ota_fd, agr_cmfb,
agr_sink_bias, agr_sampler_fd and agr_clockgen_fd, with agr_bias, agr_logic
and the fixtures of the single-ended IP reused as they are. The notes below
cover what failed on the way. Figures of circuits that were not kept come
from ``signoff sim`` runs of the working copy, by hand, on schematic
transistors at the corner named, and were not kept either. Figures of the
final circuits name their run.

Common-mode start-up
~~~~~~~~~~~~~~~~~~~~

The first cut of agr_cmfb had 2 um precharge gates, 0.5 um on cmfb and
refresh capacitors of a quarter of the sense capacitors (25 fF). At ff_hot
the one-shot ended 157 ns after the ramp, while the outputs still sagged
37 mV under VCM against the weak gates, and the refresh then closed the
error by only 12 % a clock, because the sinks' gates add about 60 fF to
cmfb. The output common mode was 47 mV low at the first read and 13 mV low
ten clocks later, so the common-mode start-up row failed at ff_hot. At tt the
worst read was -10.5 mV.

The precharge gates are now 8 and 16 um (2 um on cmfb), which holds the
outputs within 5 mV of VCM while the bias settles, and the refresh
capacitors are 60 fF. Two other variants were run at the four corners on
the staircase deck and not kept. A one-shot 27 % longer ended at 478 ns at
ss_cold, in the middle of the first samples, and PMOS precharge gates as
narrow as the NMOS with a half-size dummy on cmfb left -31 mV at tt and
-17 mV at ff_hot after release. The one-shot now ends between 160 ns
(ff_hot) and 380 ns (ss_cold) after the ramp, so every transient deck of the
configuration reads from the third sample, 200 ns later than the
single-ended decks. The offset deck reads the second sample at tt, where
the one-shot ends at 259 ns, before it.

On the final circuits the common mode is within 10 mV of VCM from the
first clock at tt and ff_hot and from the fourth at ss_cold and ss_hot
(signoff run of 53b3f14), against at most five.

Charge of the refresh switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transmission gates on the output side switched on the same phase as
the NMOS on cmfb, the hold common mode sat 8 to 16 mV low at tt, depending on
the level, because the gates' level-dependent charge was drawn off cmfb through
the refresh capacitor. The gates on the output side now take their phases
from two inverters off p1 and p2, so they open after the NMOS on cmfb, and
the switches are 0.3 um wide. The clock generator's p1b and p2b lead p1 and
p2 by a stage and cannot give that order, so agr_cmfb takes p1 and p2 only.

Bias lines kicked by the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock running at tt, vbs moved by 50 mV as the refresh switches took
their charge, vbn by 14 mV as the doubled tail was kicked at the start of
hold, and vbpc by 15 mV through the wider cascodes. vbs now carries 0.5 pF,
and the tail and cascode gates are fed through 20 and 10 kOhm. Filter
capacitors on those gates as well made the bias start-up 191 ns, so only the
resistors stayed (tt). An eighth-scale replica of the sink, which would have
saved 76 uW, let vbs settle too slowly for the precharge (-17.5 mV at
release, six clocks, at tt), so it stays at a quarter.

The bias start-up is read from a deck with the clock held high (fd_startup),
because with the clock running vbs moves by some 10 % and vbn by 2 % every
period, and a settling figure to 1 % means nothing there.

Clock path for two samplers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without its wiring the schematic of the single-ended clock generator gives
an advance of 1.89 ns and a hold start of 6.73 ns at tt, against 2.18 and
8.14 ns drawn. agr_clockgen_fd therefore carries lumped loads from the drawn
clock generator's extraction, with which the single-ended schematic comes
within 0.05 ns of its extraction at tt. Doubling the last drivers alone left
the gates ahead of them driving twice the load, and ss_hot reached an
advance of 2.95 ns and a hold start of 11.78 ns. Those gates were doubled
too, and the advance resistor re-centred from 32 to 35 um. On the final
circuits the advance is 1.95 to 2.86 ns and the hold start at most 11.49 ns
over the four corners (CI run of 2d58744). The first
agr_sampler_fd carried 5 fF on X where the drawn sampler has 15.9 fF under
its VSS shield, and no phase-line loads, and was corrected from the drawn
sampler's extraction less the replica's share.

Planted fault
~~~~~~~~~~~~~

The fault cmfb_sense_on_one_output puts both sense capacitors on OUTP. It
was first aimed at function_tt and escaped it: the staircase still held
within 9.5 mV at tt, because the loop holds OUTP near VCM and the
differential loop still settles, while the outputs' common mode moved
0.47 V. It is aimed at output_common_mode_tt, the common-mode row at tt
beside function_tt, so that the fault reruns one staircase instead of four.

AVDD ripple on the differential output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch the two halves are alike and the ripple cancels, to 98.4
to 100.6 dB at 3/16 and 90.7 to 92.4 dB at 7/16 of the rate over the four
corners (signoff run of 53b3f14). Mismatch sets the figure. Over eight
samples at tt the rejection was 66.5 to 89.5 dB at 3/16 and 55.3 to 75.3 dB
at 7/16, with two samples under 60 dB (55.3 and 57.4), and the worst of
three samples at 7/16 is 54.4 to 55.9 dB at every corner (make fd-corners on
the circuits of 53b3f14). In hold the ripple at 7/16 leaves
13.5 mV of common mode on the held samples, and mismatch turns 0.6 % of it
differential on the worst sample (0.086 mV).

One run split it. Without the 0.5 pF from AVDD to the IREF pin that the
fixture gives the reference source, the worst sample rose from 55.3 to
64.4 dB and the second from 68.8 to 85.2 dB, so most of the ripple reaches
the bias lines through the reference current. Three attempts were run on
the first two samples at tt and none was kept:

1. A capacitor from vbs to cmfb, so that the sinks follow the ripple that
   the replica sink sees (200 and 500 fF): 55.2 and 55.1 dB on the worst
   sample, no change.
2. The tail gate fed through 185 kOhm of rhigh instead of 20 kOhm of rppd:
   55.4 and 63.4 dB on the two samples.
3. The same with 0.5 pF from the tail gate to VSS: 73.1 and 55.4 dB. The new
   device moves every later mismatch draw, so the samples are not the same
   circuits as before, and the worst of two is no better.

Two more runs narrowed it without mending it. With a deliberate 1 %
difference in one device of agr_ota_fd and no mismatch otherwise, the
rejection at 7/16 fell from 91.7 to 65.8 dB for the folding-source resistor
XRF2, to 75.3 dB for the input device XM2, to 85.5 dB for the sink XMM2,
and stayed near 90 dB for the folding source XMF2, the cascode XMC2 and the
load capacitor XCO2. Folding-source resistors of 16 times the area
(8 by 51.4 um) then gave 55.7 to 77.0 dB over the eight samples, against
55.3 to 75.3 dB, no gain. Turning off the mismatch of one block at a time
(mm_ok=0) gave 82.7 to 84.5 dB on two samples with agr_ota_fd ideal, 78.5
to 82.3 dB with both samplers ideal, and 62.0 to 72.8 dB with any other
block ideal. The kit's draws move when a device's mismatch is turned off,
so these are other samples, not the same ones, but both the amplifier and
the samplers turn the common-mode ripple differential. The samplers' share
is likely S3's charge, which follows AVDD at the sampling instant and is
common mode only to the match of the two S3.

The row supply_rejection_avdd_nyquist therefore stays open on the pending
list. The three
tones of the CI deck (AVDD at 3/16 and 7/16, DVDD at 5/16) gave the same
figures as separate runs of one tone each on the same samples, within
0.1 dB.

CI time with the differential follow-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole run of the configuration, with every row at every corner,
the phases over 30 mismatch samples and separate ripple decks, took 77
CPU-minutes (signoff run of 53b3f14, 11.4 minutes on eight cores). Its
runs took, in run-minutes: THD at four corners 27.4, phases 16.0, ripple
15.6, offset 7.1, staircase 6.9, the rest 5.1. With the single-ended configurations at about 144 CPU-minutes, CI
would have passed 220. The configuration in CI therefore runs THD at ss_hot,
which held the least margin, the phases at the four corners without the
mismatch samples, and one ripple deck with three tones at tt over three
mismatch samples, which is where the figure is set. ``make fd-corners``
runs the rest: THD and the nominal ripple at every corner, the ripple over
eight samples and the phases over 30. The planted fault reruns the
staircase at tt only.

The CI run of 2d58744 then took 29 minutes on eight cores and 209
CPU-minutes (206.0 user and 2.7 system), with the host taking under 0.2 % of
the CPU time. Its thd run at tt took 8.2 CPU-minutes (ratio 25.5), against
7.1 in the run of c21d9b8, because up to twice as many runs as cores now
shared the machine for 26 minutes. The run folders give 405 run-minutes:
210.8 for the main configuration, 109.8 for the differential one, 79.9 for
the macro and 4.5 for the three drawn blocks. By that share the
differential configuration took about 57 CPU-minutes: offset over 30
samples 26.8 run-minutes, staircase 26.0, THD at ss_hot 18.3, ripple over
three samples 17.6, droop 7.2, phases 6.5, the rest 7.4. The 30 minutes
hold, and the 180 CPU-minutes do not. Each row left in CI is one that the
configuration needs at the corner where it is judged, and the single-ended
configurations alone take about 150 of the 180 CPU-minutes, so the budget
cannot hold both unless the follow-on moves out of CI or its offset, its
staircase at four corners or its THD row is run elsewhere.

The CI run of 61d1807, with the fixtures' pin drivers in one shared file and
every figure equal to the run of 2d58744, took 28 minutes (27.4 minutes from
the first run folder's deck to the last run's log) and 207 CPU-minutes
(204.7 user and 2.7 system), its thd run at tt 8.3 CPU-minutes (ratio 25.0).
The run folders give 401.8 run-minutes, 107.7 of them for the differential
configuration.

Hold loop before the next stage connects
----------------------------------------

The amplifier is compensated by its load, and the next stage may connect its
capacitor at any time from p2 rising. Until it does, the hold loop sees the
amplifier's own load capacitor alone. The loop decks closed the next stage's
switch in every hold case, so that state was never run. With the switch
open and the amplifier's own 1 pF, the loop deck on the extracted core gave
56.3 deg at tt and 54.2 deg at ff, 0 C, 3.6 V (``signoff sim`` of the main
and crossings configurations on commit ccac9c8), against 60 deg. The loop
and core_loop decks now print hold_pm_deg at each output level with the next
stage's switch closed and open, and the phase rows judge both.

The change was chosen by ``signoff sim`` runs of the loop deck (worst output
level, next stage open, in deg) and the settling deck at ss_cold on scratch
copies. The first three rows are the extracted core with only the load
capacitor's size changed in its netlist, the others the core as schematic,
with the sampler and the clock generator extracted throughout.

==========================================  =====  =======  ======  ======  ==========  ===========
Change                                      tt     ss_cold  ss_hot  ff_hot  ff, 0 C,    settling at
                                                                            3.6 V       60 ns (mV)
==========================================  =====  =======  ======  ======  ==========  ===========
none                                        56.3   56.4     59.5    57.5    54.2        0.058
load 1.5 pF                                 63.3   63.2     66.0    64.5    61.5        1.39
load 1.7 pF                                 65.5   65.3     68.0    66.6    63.7        3.0
mirror's 100 fF to AVDD removed             60.3   60.5     64.0    61.3    57.6
XMK1 and XMK2 at 102.4/0.8 um               59.8   59.8     62.5    60.9    58.1
XMC1 at half width                          57.4   57.4     60.8    58.7    55.1
load 1.3 pF, XMK1 and XMK2 at 128/1 um      63.2   63.1     65.8    64.2    61.4        0.28
load 1.5 pF, currents x 1.25                62.2   62.2     65.3    63.5    60.0        0.091
load 1.5 pF, currents x 1.25, XMK at l=1    64.3   64.3     66.9    65.4    62.4        0.091
load 1.7 pF, currents x 1.25, XMK at l=1    66.3   66.2     68.8    67.4    64.5        0.15
load 1.7 pF, currents x 1.25 (kept)         64.5   64.4     67.3    65.7    62.3        0.15
==========================================  =====  =======  ======  ======  ==========  ===========

A larger load alone meets the margin but slows the slewing with the next
stage connected (27.7 V/us at 1 pF and 23.2 V/us at 1.5 pF on the rising
step at ss_cold, read from the settling deck), so the 60 ns settling of the
stretch row was missed at ss_cold and ss_hot. The mirror's
capacitor is what holds the AVDD rejection at 7/16, and the shorter mirror
cascodes cost up to 4 dB of loop gain. The load is now 1.7 pF, and the tail
(100 uA), the folding sources (125 uA) and the mirror (75 uA) are scaled by
1.25 with their degeneration resistors, so the slewing on the larger load
keeps its speed and the bias branches stay as they were. At ss_hot the
scratch copy gave THD -76.7 dBc at 7/64 and -64.0 dBc at 31/64 against
-76.7 and -63.8 dBc before, and at ff_hot 58.6 dB of AVDD rejection at 3/16
against 57.6 dB and a noise factor of 2.96 against 2.89. The power at tt
rose from 1.23 to 1.39 mW.

The core is redrawn with the wider folding sources, tail and mirror, the
wider rppd and the larger capacitor. The rppd segments keep 0.9 um apart at
either width. The wider rows moved the core's input buses 9.5 um east and
its load capacitor's plate, whose places the macro script had typed in, so
the first macro would have left the buses short of the channel's lines. The
macro now takes the input pair's height, the start of the input buses and
the load capacitor's plate from the core's GDS, and the
wiring loads on x, xr and out follow its new extraction (9.8, 9.7 and
17.8 fF). With the core extracted, the range crossings gave 62.7 deg at
ff, 0 C, 3.6 V (``make crossings`` on commit 34e1597), and the loop deck
64.5 deg at ss_cold with the next stage open and 73.4 deg with it closed
(CI run of dbeb3bd). In that run the settling error at 60 ns was 0.179 mV at
ss_cold, the noise factor 2.95 at ff_hot, the power 1.39 mW at tt and the
AVDD rejection at least 58.6 dB at 3/16 and 61.8 dB at 7/16.

The CI run of dbeb3bd took 31 minutes on eight cores (31.5 minutes from
.ci/run's start to its end) and 227 CPU-minutes (223.4 user and 3.3 system),
with the host taking at most 1.5 % of the CPU time (/proc/stat every
minute). Its thd run at tt took 9.0 CPU-minutes, read from the process while
it ran, a ratio of 25.1 against 25.0 in the run of 61d1807, so the work is
the same and the machine ran about 9 % slower. The run folders give 446
run-minutes: 227.7 for the main configuration, 120.2 for the differential
one, 94.0 for the macro and 4.5 for the three drawn blocks.
