agrtrackhold
============

agrtrackhold is a 5 MS/s flip-around sample-and-hold for IHP SG13G2, placed in
front of the 10-bit column ADC of an image sensor. It samples the pixel column
(VIN) passively onto a 1 pF MIM capacitor with bottom-plate sampling and, in
hold, flips the capacitor around a single-ended folded-cascode amplifier that
drives the next stage's 1 pF sampling capacitor on OUT. The amplifier is reset
into unity feedback while the input is tracked, so its offset and
low-frequency noise cancel in the held sample. Its other input sits on a
replica of the reset switch and the capacitor, so the charge that the reset
switch leaves behind, and the part of it that follows AVDD, cancels too. The
input range is VCM ± 0.8 V (1.6 Vpp single-ended).

The analog part runs from AVDD (3.0 to 3.6 V) on sg13_hv devices. CLK and
TEST_EN are 1.2 V logic on DVDD (1.08 to 1.32 V). The IP is specified from
0 to 85 C.

Pins
----

======== ====== ========= ====================================================
Pin      Domain Direction Description
======== ====== ========= ====================================================
AVDD            supply    3.0 to 3.6 V, amplifier, bias, switches and drivers
DVDD            supply    1.08 to 1.32 V, clock input, test logic, latch gate
VSS             supply    common ground
VIN      AVDD   in        pixel column, VCM - 0.8 V to VCM + 0.8 V
VCM      AVDD   in        AVDD/2, into the replica switch and 1 pF inside the IP
IREF     AVDD   in        10 uA reference current into the bias diode
CLK      DVDD   in        5 MHz, high tracks, low holds
TEST_EN  DVDD   in        stretched-hold test, low for one clock after power-up
OUT      AVDD   out       held sample, drives the next stage's 1 pF
FLAG     DVDD   out       high once a stretched hold has ended
======== ====== ========= ====================================================

Operation
---------

While CLK is high the input switch S1 and the reset switch S3 are closed. The
amplifier sits in unity feedback, its inverting input X settles at VCM plus its
offset, and the bottom plate of Cs follows VIN through S1 and the column. As
CLK falls, p1a opens S3 first, which freezes the charge on X, and p1 opens S1
after the p1a advance given under Timing. p2 then closes S2 and joins the bottom plate to OUT, so OUT
settles to the sampled VIN. The offset stored on X is subtracted. S4, a copy
of S3 on the same phases, opens at the same instant and leaves the same charge
on the amplifier's non-inverting input xr, which sits on its own 1 pF (Cr),
so the pedestal of S3 cancels to the two switches' difference. The mean
offset with the pedestal is 0.20 mV at the typical corner (offset bench, 30
samples, drawn blocks extracted, CI run of dbeb3bd). A 1 pF capacitor on VCM beside S4 gives S4's far side the
capacitance that OUT gives S3, so both split their charge alike.

The clock phases come from CLK through a latch on DVDD, one level shifter to
AVDD and non-overlap logic whose gaps are read back from the phase pins, so the
gaps hold whatever the load. The level shifter and the drivers see the full
AVDD.

Timing
~~~~~~

All times are taken from CLK at the pin at 50 % of DVDD. OUT is valid from
80 ns after p2 rises until the next rising edge of CLK, where the next stage
samples it. p2 falls after that edge by the read window below, which is the
hold time that the next stage's sampling edge may use after CLK rises. The next
stage must connect its capacitor no earlier than the start of hold (p2
rising), because connecting it during track would dump the previous sample
onto OUT while S3 is still closed. It may connect at any time after that,
because the hold loop keeps its phase margin on the amplifier's own 1.7 pF
load alone.

======================================= =========== ======= ======= ======= =======
Interval (ns)                           Limit       tt      ss_cold ss_hot  ff_hot
======================================= =========== ======= ======= ======= =======
CLK falling to p2 rising                at most 12  8.14    10.40   11.50   7.02
read window, CLK rising to p2 falling   at least 1  3.58    4.95    5.37    2.99
p2 high time                            at least 92 95.5    94.6    93.9    96.0
p1a high time                           at least 93 97.3    96.8    96.3    97.5
p1a advance on p1                       1.5 to 3    2.18    2.55    2.80    1.94
smallest non-overlap gap                at least 1  2.32    2.78    3.20    2.07
======================================= =========== ======= ======= ======= =======

These are the drawn clock generator extracted, with the drawn sampler's
switch gates and the macro's phase lines as load (phases bench, CI run of
dbeb3bd). On the whole extracted macro the advance is 1.96 to 2.84 ns, the
smallest gap 2.07 ns and the read window 3.02 ns at least (staircase bench
of the macro configuration, which reads the phases at VCM - 0.4 V, CI run of
dbeb3bd). At the range crossings the least
margins are at ff, 0 C and 3.6 V, where the read window falls to 2.62 ns,
the advance to 1.77 ns and the smallest gap to 1.80 ns, and the hold starts
10.30 ns after CLK falls at ss, 85 C with the passives at their best case
(``make crossings`` on commit 34e1597, the circuits of dbeb3bd). Over 30
mismatch samples at the typical corner the smallest gap stays at or above
2.31 ns, the advance within 2.17 to 2.21 ns and the read window at or above
3.55 ns.

Stretched hold
~~~~~~~~~~~~~~

For a droop measurement the test logic holds one sample for 50 clocks. A
rising edge of TEST_EN, synchronised to CLK, arms one stretch. STRETCH rises on
the third falling edge of CLK after TEST_EN rises and holds p2 for 50 periods
(10.1 us), and FLAG rises as the stretch ends. TEST_EN low resets the logic and clears FLAG. A
change of STRETCH reaches the clock generator through a latch that is open only
while CLK is low, so TEST_EN falling during a stretch ends it at the next
rising edge of CLK and never shortens a track pulse. TEST_EN held high arms no
second stretch. A new stretch needs TEST_EN low and high again.

Supplies and power
------------------

The IP draws 1.39 mW from both supplies at the typical corner with CLK
running (power bench, CI run of dbeb3bd), against the specification's
2.1 mW. The device-voltage rows at the top of the supply range are listed
under Unmet rows below. No hv device shorter than the kit's rated lengths
sees more than 3.20 V (stress bench, CI run of dbeb3bd). The level shifter,
non-overlap gates and drivers see the full AVDD between gate and source,
which is above the kit's 3.3 V rating for AVDD above 3.3 V.

Supply rejection
~~~~~~~~~~~~~~~~

Ripple on a supply reaches every column at the same instant, so it shows as
row banding. The rejection below is 50 mV of ripple on one supply over its
image on 16 held samples read at the rising edge of CLK, with VIN at VCM and
VCM clean, the drawn blocks extracted. The rows at 3/16 and 7/16 of the
sample rate are the supply_avdd, supply_avdd_nyquist and supply_dvdd benches
of the CI run of dbeb3bd. The row at 1/16 is the supply_avdd_low bench, run by
hand at each corner on commit 34e1597 (the circuits of dbeb3bd).
On the whole extracted macro the AVDD rejection at 3/16 and ff_hot is
58.7 dB (CI run of dbeb3bd).

=============================== =========== ======= ======= ======= =======
Rejection (dB)                  Own row     tt      ss_cold ss_hot  ff_hot
=============================== =========== ======= ======= ======= =======
AVDD, 1/16 (312.5 kHz)                      67.2    67.4    66.8    66.7
AVDD, 3/16 (937.5 kHz)          at least 50 59.1    59.4    58.9    58.6
AVDD, 7/16 (2.1875 MHz)         at least 50 62.0    61.8    66.5    62.7
DVDD, 3/16 (937.5 kHz)          at least 60 93.7    96.2    96.3    97.6
=============================== =========== ======= ======= ======= =======

In hold the amplifier's output carries currents from nodes that follow AVDD
(its own cascode bias, the flip switch's gate, the switches' wells, the next
stage's switch), and the hold loop turns them into a voltage that rises with
the ripple frequency. A 100 fF capacitor from the amplifier's mirror to AVDD
cancels them. The next stage of the benches (a 1 pF capacitor behind an hv
transmission gate) takes part in that balance. A next stage with no coupling
to AVDD leaves about 0.04 mV of its share at 7/16, which alone is 62 dB.

VCM is an input, and ripple on it reaches OUT at unity. It must be as quiet
as the signal it is compared with. IREF's source impedance matters too: the
benches drive IREF from AVDD through 10 MOhm and 0.5 pF.

Macro
-----

agr_top is delivered as one macro of 452.7 by 221.7 um (100 363 um2) whose
blocks are drawn on the kit's PCells and standard cells: the routed test
logic, the clock generator, the sampler under its VSS shield and the core,
west to east, inside a VSS ring and an AVDD ring on TopMetal2 (4.8 um each).
Every pin is on metal at the macro's edge. Coordinates are from the macro's
lower-left corner, which is its origin.

======== ====== ========== ==================== =====================================
Pin      Edge   Layer      Position (um)        Note
======== ====== ========== ==================== =====================================
AVDD     south  TopMetal2  x 58.6 to 68.6       the AVDD ring, 10 um wide at the edge
VSS      south  TopMetal1  x 40.6 to 50.6       tied to the VSS ring by TopVia2
DVDD     south  TopMetal1  x 19.86 to 24.86     the test logic's VDD ring
VIN      south  Metal2     x 217.04             0.3 um
FLAG     south  Metal2     x 140.1              0.4 um
IREF     south  Metal5     x 253.24             0.4 um
CLK      north  Metal2     x 73.8               0.4 um
VCM      north  Metal2     x 208.74             0.4 um
TEST_EN  west   Metal3     y 91.26              0.4 um
OUT      east   TopMetal1  y 110.17             2 um, from the load capacitor's plate
======== ====== ========== ==================== =====================================

The LEF view obstructs every routing layer from Metal1 to TopMetal2 over the
whole macro, each pin aside with its spacing, so no route or power grid of
the chip may cross the sampling capacitors. The chip's own metal fill must
keep out of the macro too.

The wiring between the blocks is judged on the macro's extraction. The
sampler's top plate X and the replica's xr run to the core as a pair between
VSS shields. X couples 0.89 fF to OUT, nearly all of it the reset switch
S3's own source and drain fingers, and the macro's wiring 0.015 fF. In hold
that capacitance is a gain error of about 0.09 %. X's and xr's couplings to
the phase lines, the clock generator's AVDD nets and AVDD agree within
0.21 fF (coupling bench, layout/merge_fingers.py's netlist of the macro,
CI run of dbeb3bd).

The views delivered are the SPICE netlist of each block (spice/), the GDS
of each block and of the macro as drawn by the scripts in layout/ from
source, the macro's LEF written from its GDS by layout/write_lef.py, the
routed test logic's netlist in kit standard cells (``make logic``) and the
SystemVerilog model (model/agr_top_model.sv). No GDS or LEF is kept in the
repository: ``make macro`` builds them.

Performance
-----------

Each figure is the worst over the corners that its row names. The source is
"extracted" where the drawn core (agr_bias and agr_ota), the drawn sampler
and the drawn clock generator are simulated as their extracted netlists with
wiring capacitance (parallel fingers merged, every capacitor kept, loose
metal taken out in series), with the wiring between them as loads sized from
the macro's extraction. "Macro" is the whole macro extracted, its test logic
as kit standard cells. "Schematic" is schematic transistors
throughout, "model" the real-number model, "layout" a measure on the drawn
GDS, and "flow" the routed test logic. The corners are tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with the
passives at their matching extremes.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 22 10 14

   * - Figure
     - Limit
     - Worst
     - Other corners
     - Source
     - Run
   * - transfer error, typical corner
     - ≤ 10 mV
     - 1.23 mV at tt
     -
     - extracted
     - CI dbeb3bd
   * - transfer error
     - ≤ 10 mV
     - 1.52 mV at ff_hot
     - tt 1.23, ss_cold 1.02, ss_hot 1.01
     - extracted
     - CI dbeb3bd
   * - transfer error of the whole macro
     - ≤ 10 mV
     - 1.56 mV at ff_hot
     - tt 1.27, ss_cold 1.05, ss_hot 1.04
     - macro
     - CI dbeb3bd
   * - hold settling error 80 ns after a 1.6 V step
     - ≤ 0.5 mV
     - 0.0152 mV at ss_hot
     - tt 0.0056, ss_cold 0.0100, ff_hot 0.0044
     - extracted
     - CI dbeb3bd
   * - settling error at 60 ns (stretch row)
     - ≤ 0.5 mV
     - 0.179 mV at ss_cold
     - tt 0.052, ss_hot 0.083, ff_hot 0.032
     - extracted
     - CI dbeb3bd
   * - THD, 1.6 Vpp at 7/64 of 5 MS/s, 64 samples
     - ≤ -60 dBc (stretch -66)
     - -76.7 dBc at ss_hot
     - tt -79.7, ss_cold -77.0, ff_hot -78.3
     - extracted
     - CI dbeb3bd
   * - THD, 1.6 Vpp at 31/64 of 5 MS/s, 64 samples (own row)
     - ≤ -60 dBc
     - -64.0 dBc at ss_hot
     - ss_cold -64.3
     - extracted
     - CI dbeb3bd
   * - hold-loop phase margin, three output levels, next stage open and closed
     - ≥ 60 deg
     - 64.5 deg at ss_cold, next stage open
     - tt 64.7, ss_hot 67.3, ff_hot 65.9; next stage closed 73.4 to 75.5
     - extracted
     - CI dbeb3bd
   * - hold-loop phase margin, core alone, next stage open and closed
     - ≥ 60 deg
     - 71.1 deg at ss_cold, next stage open
     - tt 71.3, ss_hot 74.4, ff_hot 72.8; next stage closed 81.0 to 83.7
     - extracted
     - CI dbeb3bd
   * - track-loop phase margin
     - ≥ 45 deg
     - 54.9 deg at ss_cold
     - tt 57.2, ss_hot 57.7, ff_hot 59.1
     - extracted
     - CI dbeb3bd
   * - bias start-up to 1 %
     - ≤ 200 ns
     - 111.8 ns at ss_hot
     - tt 102.2, ss_cold 101.7, ff_hot 106.5
     - extracted
     - CI dbeb3bd
   * - offset incl. pedestal, sigma of 30 samples
     - ≤ 4 mV
     - 0.035 mV at tt
     - mean 0.20 mV
     - extracted
     - CI dbeb3bd
   * - droop over a 10 us stretched hold
     - ≤ 1 mV
     - 0.0018 mV at ff_hot
     -
     - extracted
     - CI dbeb3bd
   * - droop of the drawn sampler alone over 10 us
     - ≤ 1 mV
     - 0.00006 mV at tt
     - ss_cold 0.00006, ss_hot 0.00006, ff_hot 0.00004
     - extracted
     - CI dbeb3bd
   * - output noise, a .noise estimate
     - ≤ 250 uV
     - 156.2 uV at ff_hot
     - tt 132.3, ss_cold 119.3, ss_hot 139.2
     - extracted
     - CI dbeb3bd
   * - amplifier noise factor (own row)
     - ≤ 3
     - 2.95 at ff_hot
     - ss_hot 2.83
     - extracted
     - CI dbeb3bd
   * - power from both supplies
     - ≤ 2.1 mW
     - 1.39 mW at tt
     -
     - extracted
     - CI dbeb3bd
   * - AVDD ripple rejection at 3/16 of the rate (own row)
     - ≥ 50 dB
     - 58.6 dB at ff_hot
     - tt 59.1, ss_cold 59.4, ss_hot 58.9
     - extracted
     - CI dbeb3bd
   * - AVDD ripple rejection at 7/16 of the rate (own row)
     - ≥ 50 dB
     - 61.8 dB at ss_cold
     - tt 62.0, ss_hot 66.5, ff_hot 62.7
     - extracted
     - CI dbeb3bd
   * - AVDD ripple rejection of the whole macro at 3/16 (own row)
     - ≥ 50 dB
     - 58.7 dB at ff_hot
     -
     - macro
     - CI dbeb3bd
   * - DVDD ripple rejection (own row)
     - ≥ 60 dB
     - 93.7 dB at tt
     - ss_cold 96.2, ss_hot 96.3, ff_hot 97.6
     - extracted
     - CI dbeb3bd
   * - largest \|VGS\| of any device
     - ≤ 3.6 V
     - 3.73 V at ff_hot (unmet)
     -
     - extracted
     - CI dbeb3bd
   * - largest \|VGD\| of any device
     - ≤ 3.6 V
     - 3.73 V at ff_hot (unmet)
     -
     - extracted
     - CI dbeb3bd
   * - largest \|VDS\| of any device
     - ≤ 3.6 V
     - 3.85 V at ff_hot (unmet)
     -
     - extracted
     - CI dbeb3bd
   * - node above AVDD
     - ≤ 0.3 V
     - 0.16 V at ff_hot
     -
     - extracted
     - CI dbeb3bd
   * - node below VSS, junction forward bias
     - ≤ 0.3 V
     - 0.25 V at ff_hot
     -
     - extracted
     - CI dbeb3bd
   * - capacitance from X to OUT in the macro (own row)
     - ≤ 1 fF
     - 0.89 fF
     -
     - macro
     - CI dbeb3bd
   * - X against xr on the phase lines and AVDD (own row)
     - ≤ 0.5 fF
     - 0.21 fF, on AVDD
     -
     - macro
     - CI dbeb3bd
   * - model THD against the transistors'
     - ≤ 3 dB
     - 0.26 dB at tt
     - model -79.97, transistors -79.71 dBc
     - model and extracted
     - CI dbeb3bd
   * - stretch p2 time, transistors minus model
     - ±0.5 ns (own row)
     - 0.00002 ns at tt
     -
     - extracted and model
     - CI dbeb3bd
   * - FLAG delay, transistors minus model
     - ±0.5 ns (own row)
     - -0.032 ns at tt
     -
     - extracted and model
     - CI dbeb3bd
   * - test logic bench, failed checks
     - 0
     - 0
     -
     - model
     - CI dbeb3bd
   * - outputs unknown after reset, Icarus
     - 0
     - 0
     -
     - RTL
     - CI dbeb3bd
   * - setup slack, slow and fast Liberty, 5 % derate
     - ≥ 0 ns
     - 59.05 ns
     -
     - flow
     - CI dbeb3bd
   * - hold slack, slow and fast Liberty, 5 % derate
     - ≥ 0 ns
     - 0.127 ns
     -
     - flow
     - CI dbeb3bd
   * - routing violations
     - 0
     - 0
     -
     - flow
     - CI dbeb3bd
   * - LU.b tie distance (own script)
     - ≤ 20 um
     - 13.6 um (core, macro)
     - sampler 10.5, clock generator 4.3
     - layout
     - CI dbeb3bd
   * - spaces beside wide lines below the rule (own script)
     - 0
     - 0 in every drawn block
     - macro 0
     - layout
     - CI dbeb3bd

The runs are the CI run of commit dbeb3bd (``bash .ci/run`` on a fresh clone
with an empty HOME) and the long runs of the make targets named below. The
phase timing is in the table under Timing. Rows from the model are the
model's figures with its parameters from the block benches at the same
corner, never a transistor figure. Over 300 mismatch samples at tt on
schematic transistors (``make mismatch`` on commit d381c74, with S3 at 7u
and 30u, before the clock generator was drawn and the sampler shielded) the
offset with the pedestal had a mean of 0.59 mV, a sigma of 0.095 mV and a
largest sample of 0.80 mV. Over 30 samples the mean offset at tt was 0.50 mV
in the CI run of 29a8af1, 0.92 mV once the clock generator was drawn and the
sampler shielded (CI run of cf64014), 0.17 mV with the narrower S3 and
replica (CI run of 8a5df76), 0.17 mV with the wider input switch (CI run of
7dddd79), and is 0.20 mV with the amplifier of this release, whose load and
currents were raised for the hold loop before the next stage connects (CI
run of dbeb3bd).

THD against input frequency
---------------------------

THD rises with the input frequency, because the lag of the bottom plate
behind the column through S1 grows with it and S1's resistance changes over
the range. The curves are the model at each corner's parameters, 64 coherent
samples at 1.6 Vpp on the odd bins up to 31/64 of the rate, and the circles
the transistors with the drawn blocks extracted at 7/64 (thd deck) and 31/64
(thd_nyquist deck), all from ``make thd-sweep`` on commit 34e1597. The model
stays within 0.5 dB of the transistors at both frequencies and every corner.
The thd_nyquist row holds 31/64 at ss_hot and ss_cold, the corners with the
least margin.

.. figure:: thd_frequency.png

   THD against input frequency at every corner (``make thd-sweep`` on commit
   34e1597).

=========================  =======  =======  =======  =======  ===========
THD (dBc), input           tt       ss_cold  ss_hot   ff_hot   Source
=========================  =======  =======  =======  =======  ===========
1/64 (78 kHz)              -85.66   -90.17   -86.05   -81.51   model
7/64 (547 kHz)             -79.97   -76.99   -76.46   -78.77   model
7/64 (547 kHz)             -79.71   -76.97   -76.72   -78.28   transistors
15/64 (1.17 MHz)           -74.39   -70.56   -70.25   -74.46   model
23/64 (1.80 MHz)           -70.98   -67.00   -66.74   -71.31   model
27/64 (2.11 MHz)           -69.70   -65.70   -65.44   -70.05   model
31/64 (2.42 MHz)           -68.60   -64.59   -64.34   -68.96   model
31/64 (2.42 MHz)           -68.25   -64.29   -64.02   -68.80   transistors
=========================  =======  =======  =======  =======  ===========

Model
-----

model/agr_top_model.sv is a real-number SystemVerilog model of agr_top for
chip-level simulation. Its analog pins are real, VIN is the column's
open-circuit voltage behind the column's 2 kOhm and 2 pF, IREF is a current
and OUT a voltage. It contains agr_logic itself. In track it integrates the
column, S1 and Cs with S1's conductance and channel capacitances against
input level. It samples the bottom plate as p1a falls, adds the pedestal
against level and the static loop error, and settles OUT at the loop's
crossover frequency within the slew rate. Droop and the seeded hold noise are
switched on by the plusargs +agr_droop=1 and +agr_noise=1. Its parameters
are taken by the model bench from block benches at one corner and written to
a file that the plusarg +agr_parameters names.

============================== ============ ============ ============ ============
Model parameter or figure      tt           ss_cold      ss_hot       ff_hot
============================== ============ ============ ============ ============
hold-loop crossover            38.4 MHz     37.2 MHz     30.6 MHz     37.1 MHz
least loop gain over the range 71.1 dB      69.3 dB      64.4 dB      69.2 dB
slew rate, rising              27.1 V/us    24.5 V/us    24.5 V/us    30.2 V/us
slew rate, falling             26.2 V/us    23.3 V/us    23.8 V/us    29.4 V/us
largest S1 resistance          304 ohm      354 ohm      415 ohm      285 ohm
mean pedestal                  0.25 mV      0.15 mV      0.15 mV      0.36 mV
hold noise (.noise estimate)   132.3 uV     119.3 uV     139.2 uV     156.2 uV
droop over 10 us               -0.0009 mV   -0.0019 mV   -0.0024 mV   -0.0018 mV
model THD, 64 samples          -79.97 dBc   -76.99 dBc   -76.46 dBc   -78.77 dBc
transistor THD, same bench     -79.71 dBc   -76.97 dBc   -76.72 dBc   -78.28 dBc
THD difference (3 dB at tt)    0.26 dB      0.02 dB      0.26 dB      0.50 dB
============================== ============ ============ ============ ============

Each column is the model bench at its corner with every block drawn and
extracted, run by ``make thd-sweep`` on commit 34e1597, whose parameter files
also carry the sweep under THD against input frequency. The model bench of
the CI run of dbeb3bd gave the same figures at tt: -79.97 dBc
for the model and -79.71 dBc for the transistors.
The THD comparison runs with noise and droop off. The long records below
were run by ``make spectrum`` and ``make static`` on the tt and ss_hot
parameter files of the same runs.

=================================== ================ ================
Model record                        tt               ss_hot
=================================== ================ ================
THD, 4096 samples, noise on         -79.78 dBc       -76.50 dBc
SFDR                                84.1 dB          77.4 dB
SNDR                                71.91 dB         70.85 dB
worst static error, 1024 levels     1.23 mV          1.01 mV
gain error                          -0.12 %          -0.11 %
departure from the best line        0.046 mV         0.066 mV
=================================== ================ ================

With S3 at 7u and 30u the held output carried a gain error of about
-0.27 %: the pedestal ran from +2.6 mV at VCM - 0.8 V to -1.6 mV at
VCM + 0.8 V at the typical corner (29a8af1). Its fingers coupled X to OUT by
2.37 fF, which by Cs/(Cs + Cxo) gives -0.24 % alone. With S3 and its replica
at 2u and 9u that coupling is 0.87 fF, and the worst transfer error fell
from 3.48 to 1.39 mV (CI runs of cf64014 and 8a5df76). What remains is
alike in every column, and the column ADC's gain calibration takes it up.

Curves
------

.. figure:: held_output.png

   Held output over a nine-level staircase at the typical corner (transfer
   bench, drawn blocks extracted, ``make held-plot`` on commit 34e1597).

.. figure:: settling.png

   Hold settling after a 1.6 V step in both directions at the typical corner
   (settling bench, drawn blocks extracted, ``make settling-plot`` on commit
   34e1597: 0.0056 mV at 80 ns, 0.052 mV at 60 ns).

.. figure:: model_spectrum.png

   Spectrum of 4096 coherent samples of the model at the typical corner, noise
   on (``make spectrum`` on the parameters of ``make thd-sweep`` on commit
   34e1597).

.. figure:: model_static.png

   Static transfer error of the model over 1024 levels at the typical corner,
   noise off (``make static`` on the parameters of ``make thd-sweep`` on
   commit 34e1597).

.. figure:: agr_core_layout.png

   Drawn core, 175.8 by 184.5 um, with the mirror's 100 fF capacitor to AVDD
   above the 1.7 pF load capacitor (``make layout-plot`` on commit 34e1597).

.. figure:: agr_sampler_layout.png

   Drawn sampler, 32.0 by 117.0 um: S1 with the rppd of its NMOS leg and S2
   at the bottom, Cs, S3, the phase band, the replica S4, Cr and Cv, under a
   VSS shield on TopMetal2 (``make layout-plot`` on commit 7dddd79).

.. figure:: agr_clockgen_layout.png

   Drawn clock generator, 53.6 by 73.0 um: the standard cells on their DVDD
   row at the top, the level shifter and p1a drivers, the advance delay and
   gap feedback with their RC pairs, and the p1 and p2 drivers at the bottom,
   by the phase pins on the east edge (``make layout-plot`` on commit
   8a5df76).

.. figure:: agr_top_layout.png

   The macro, 452.7 by 221.7 um: the routed test logic, the clock generator,
   the sampler and the core, west to east, inside the VSS and AVDD rings
   (``make layout-plot`` on commit 34e1597).

Fully differential follow-on
----------------------------

agrtrackhold_fd doubles the swing to 3.2 Vpp differential (VINP and VINN
each VCM ± 0.8 V in antiphase) for a differential column ADC. It exists on
schematic transistors only; its core is not drawn. Each input has a sampler
(agr_sampler_fd) with S1, S2, S3 and Cs at the sizes of agr_sampler and no
replica of S3, since S3's charge, and its share that follows AVDD, lands on
both amplifier inputs alike and is common mode. Sampler a takes VINP with
its top plate on the amplifier's inverting input and drives OUTP. Sampler b
takes VINN with its top plate on the non-inverting input and drives OUTN.
The flip-around, the bottom-plate sampling and the auto-zero work as in the
single-ended IP.

The amplifier (agr_ota_fd) is the folded cascode of agr_ota with the NMOS
mirror replaced by two cascoded sinks whose gates are cmfb. Its tail is
160 uA and each folding source 185 uA, so each output slews with 80 uA when
the pair is fully steered. Switched-capacitor common-mode feedback
(agr_cmfb) senses the outputs on 100 fF each, and two 60 fF capacitors,
charged to VCM minus the sinks' bias in track, are joined across the sense
capacitors in hold. The sinks' bias (vbs) comes from a quarter-scale replica
sink that carries the folding current less half the tail (agr_sink_bias). At
power-up a one-shot from an rhigh and a 1 pF cap_cmim holds the outputs at
VCM and cmfb at vbs until 160 ns (ff_hot) to 380 ns (ss_cold) after the
supply ramp, so the common mode starts within a few millivolts of its final
value. agr_clockgen_fd is the clock generator with its p1, p1b, p2 and p2b
drivers doubled for two samplers and the common-mode feedback, and its
advance delay re-centred.

======== ====== ========= ====================================================
Pin      Domain Direction Description
======== ====== ========= ====================================================
AVDD            supply    3.0 to 3.6 V
DVDD            supply    1.08 to 1.32 V
VSS             supply    common ground
VINP     AVDD   in        column, VCM ± 0.8 V
VINN     AVDD   in        column, VCM ± 0.8 V in antiphase to VINP
VCM      AVDD   in        AVDD/2, reference of the common-mode feedback and
                          its precharge
IREF     AVDD   in        10 uA reference current into the bias diode
CLK      DVDD   in        5 MHz, high tracks, low holds
TEST_EN  DVDD   in        stretched-hold test, low for one clock after power-up
OUTP     AVDD   out       held sample, drives the next stage's 1 pF
OUTN     AVDD   out       held sample, drives the next stage's 1 pF
FLAG     DVDD   out       high once a stretched hold has ended
======== ====== ========= ====================================================

The rows apply the limits of the single-ended specification to OUTP - OUTN.
Every figure is on schematic transistors with wire-load estimates from the
drawn single-ended blocks. "Run 4e3d0bb" is ``signoff run
signoff/agrtrackhold_fd.toml`` on that commit, whose circuits, decks and rows
are those of CI. "fd-corners" is ``make fd-corners`` on the same circuits.

=================================  ============  ==========  ==========  ==========  ==========  ==============
Figure                             Limit         tt          ss_cold     ss_hot      ff_hot      Run
=================================  ============  ==========  ==========  ==========  ==========  ==============
transfer error, 9 levels ± 1.6 V   10 mV         1.91        1.71        1.75        2.20        4e3d0bb
settling error at 80 ns (mV)       0.5           0.0030      0.0063      0.0073      0.0022      4e3d0bb
settling error at 60 ns (mV)       0.5 stretch   0.019       0.050       0.155       0.0071      4e3d0bb
THD at 3.2 Vpp, 7/64 (dBc)         -60 (-66)     -80.82      -76.40      -76.11      -85.28      4e3d0bb, fd-corners
hold margin, differential (deg)    60            80.7        81.5        82.5        80.1        4e3d0bb
hold margin, common mode (deg)     60            88.3        88.8        88.7        87.7        4e3d0bb
track margin, differential (deg)   45            59.7        56.7        58.2        61.6        4e3d0bb
track margin, common mode (deg)    45            94.0        95.4        95.6        93.0        4e3d0bb
output common mode, staircase      ± 50 mV       1.6         13.4        10.3        -5.5        4e3d0bb
output common mode, hold .op       ± 50 mV       0.28        4.58        4.22        -2.98       4e3d0bb
bias start-up (ns)                 200           138.0       144.4       151.7       136.6       4e3d0bb
common mode within 10 mV (clocks)  5             1           4           4           1           4e3d0bb
noise, .noise estimate (uV)        250           152.2       137.7       158.4       178.5       4e3d0bb
=================================  ============  ==========  ==========  ==========  ==========  ==============

The output common mode on the staircase is the worst read from the third
sample on, so at ss_cold and ss_hot it includes the samples before the
common mode has settled. At tt the offset over 30 mismatch samples has a
sigma of 0.040 mV and a mean of -0.007 mV (limit 4 mV), the power over the
staircase is 1.97 mW (limit 2.1 mW), and at ff_hot the droop over a 10 us
stretched hold is 0.0004 mV (limit 1 mV), all in run 4e3d0bb. The phase rows
hold at every corner with both samplers and the common-mode feedback on the
lines: CLK falling to p2 rising at most 11.49 ns (ss_hot), read window at
least 3.27 ns (ff_hot), p2 high at least 94.15 ns, p1a high at least
95.69 ns, advance 1.95 to 2.86 ns and smallest gap at least 2.13 ns. Over
30 mismatch samples at tt (fd-corners) the advance is 2.19 to 2.25 ns, the
smallest gap at least 2.36 ns and the read window at least 3.77 ns.

Supply ripple of 50 mV reaches the two outputs alike, so without mismatch it
cancels: 98.5 to 100.6 dB with AVDD rippling at 3/16 of the rate, 90.7 to
92.4 dB at 7/16 and 115.3 to 127.1 dB with DVDD rippling at 5/16, over the
four corners (fd-corners, one run with the three tones). Mismatch sets the
figure, and CI judges it at tt over three samples. The worst of three
samples at each corner (fd-corners) is in the table, against at least
60 dB. Over eight samples at tt the rejection at 7/16 is 55.3 to 75.3 dB,
with two samples under 60 dB (55.3 and 57.4), and at 3/16 66.5 to 89.5 dB.
The row at 7/16 is unmet.

=============================  ==========  ==========  ==========  ==========
Worst of three samples (dB)    tt          ss_cold     ss_hot      ff_hot
=============================  ==========  ==========  ==========  ==========
AVDD at 3/16                   66.5        66.9        66.3        65.6
AVDD at 7/16                   55.3        55.9        55.2        54.4
DVDD at 5/16                   95.9        92.5        91.7        102.2
=============================  ==========  ==========  ==========  ==========

The range crossings (fd-crossings) hold the staircase, the settling and the
common mode: transfer error at most 2.21 mV (ff, 0 C, 3.6 V), settling error
at 80 ns at most 0.0047 mV (ss, 0 C, 3.6 V), output common mode within
6.6 mV of VCM and within 10 mV from the first clock at all five crossings.

Against the single-ended IP the follow-on has twice the signal for 1.14 to
1.15 times its noise voltage at each corner, so 4.8 to 4.9 dB more
signal-to-noise with the same sampling capacitors (the single-ended figures
are on the drawn blocks with the 1.7 pF amplifier load, the follow-on's on
schematics with 1 pF on each output), and its even harmonics
cancel. It takes 1.97 mW against
1.39 mW, needs two columns and a differential next stage, and holds its
common mode to VCM, so the next stage must accept VCM ± 15 mV on its inputs
while the common mode starts and a few millivolts after.

Unmet rows and runs not made
----------------------------

The three device-voltage rows are unmet: the largest gate-source,
gate-drain and drain-source voltages at ff_hot (3.6 V) are 3.73, 3.73 and
3.85 V against 3.6 V (CI run of dbeb3bd). The excess is the overshoot of the CMOS stages of the
clock generator, and three recorded attempts showed it out of reach. The
level shifter, non-overlap gates and drivers therefore run above the kit's
3.3 V rating whenever AVDD is above 3.3 V.

The following were not run or not built. The noise is a .noise estimate,
because ngspice has no periodic noise analysis. The supply rejection was
simulated with VIN at VCM only, at 1/16, 3/16 and 7/16 of the sample rate,
and on the whole macro at 3/16 and ff_hot only. THD at 31/64 is a row at
ss_hot and ss_cold, and was run at tt and ff_hot by ``make thd-sweep`` only.
The model's parameters are taken at tt in CI and at every corner by
``make thd-sweep``, and its spectra and static sweep were run at tt and
ss_hot. The 300-sample offset run predates the drawn clock generator and
both changes of this release. The flow's slacks use its one
typical extraction at both Liberty corners, and its LVS step was not run.
The phases run through the d_cosim logic and the logic's benches were run at
tt only. The macro's own rows run on its extraction with the test logic as
transistors, while the main configuration's rows run on the drawn blocks
with the wiring between them as sized loads. ``signoff run --release`` was
not run on this circuit.

In the differential follow-on the AVDD ripple rejection at 7/16 of the
rate is unmet under mismatch: 54.4 to 55.9 dB on the worst of three samples
at each corner against at least 60 dB, after three recorded attempts (design
notes, AVDD ripple on the differential output). Its core is not drawn, and
every figure of the follow-on is on schematic transistors with wire-load
estimates. CI runs its THD at ss_hot only and its supply ripple at tt over
three mismatch samples. The other corners, the nominal ripple and the
phases over 30 mismatch samples were run by ``make fd-corners``, and the
range crossings on the staircase deck only, by ``make fd-crossings``. There
is no model of the follow-on, and its noise is a .noise estimate.
