agrtrackhold
============

agrtrackhold is a 5 MS/s flip-around sample-and-hold for IHP SG13G2, placed in
front of the 10-bit column ADC of an image sensor. It samples the pixel column
(VIN) passively onto a 1 pF MIM capacitor with bottom-plate sampling and, in
hold, flips the capacitor around a single-ended folded-cascode amplifier that
drives the next stage's 1 pF sampling capacitor on OUT. The amplifier is reset
into unity feedback while the input is tracked, so its offset and
low-frequency noise cancel in the held sample. The input range is VCM ± 0.8 V
(1.6 Vpp single-ended).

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
VCM      AVDD   in        AVDD/2, drives the amplifier's non-inverting gate only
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
about 2 ns later. p2 then closes S2 and joins the bottom plate to OUT, so OUT
settles to the sampled VIN. The offset stored on X is subtracted, and what
remains is the pedestal of S3, 3.35 to 3.60 mV over the input range at the
typical corner (model parameters below).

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
onto OUT while S3 is still closed.

======================================= =========== ======= ======= ======= =======
Interval (ns)                           Limit       tt      ss_cold ss_hot  ff_hot
======================================= =========== ======= ======= ======= =======
CLK falling to p2 rising                at most 12  7.50    9.45    10.48   6.53
read window, CLK rising to p2 falling   at least 1  3.22    4.31    4.74    2.76
p2 high time                            at least 92 95.7    94.9    94.3    96.2
p1a high time                           at least 93 97.8    97.5    97.1    98.1
p1a advance on p1                       1.5 to 3    2.03    2.40    2.58    1.75
smallest non-overlap gap                at least 1  1.99    2.39    2.73    1.77
======================================= =========== ======= ======= ======= =======

These are schematic transistors of the clock generator with the sampler's
switch gates as load (phases bench, CI run of e46ed00). At the range crossings
(ff at 0 C and 3.6 V) the read window falls to 2.40 ns and the advance to
1.64 ns (crossings run of a4f9099). Over 30 mismatch samples at the typical
corner the smallest gap stays at or above 1.98 ns, the advance within 2.00 to
2.06 ns and the read window at or above 3.20 ns.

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

The IP draws 1.22 mW from both supplies at the typical corner with CLK
running (power bench, CI run of e46ed00), against the specification's 2.1 mW.
The device-voltage rows at the top of the supply range are listed under Unmet
rows below. No hv device shorter than the kit's rated lengths sees more than
2.95 V. The level shifter, non-overlap gates and drivers see the full AVDD
between gate and source, which is above the kit's 3.3 V rating for AVDD above
3.3 V.

Performance
-----------

Each figure is the worst over the corners that its row names. The source is
"extracted" where the drawn core (agr_bias and agr_ota) is simulated as its
extracted netlist with wiring capacitance, and the sampler and clock generator
as schematic transistors with estimated wire loads. "Schematic" is schematic
transistors throughout, "model" the real-number model, "layout" a measure on
the drawn GDS, and "flow" the routed test logic. The corners are tt (3.3 V,
27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C),
with the passives at their matching extremes.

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
     - 3.70 mV at tt
     -
     - extracted
     - CI e46ed00
   * - transfer error
     - ≤ 10 mV
     - 3.74 mV at ss_cold
     - tt 3.70, ss_hot 3.30, ff_hot 3.17
     - extracted
     - CI e46ed00
   * - hold settling error 80 ns after a 1.6 V step
     - ≤ 0.5 mV
     - 0.0075 mV at ss_hot
     - tt 0.0038, ss_cold 0.0055, ff_hot 0.0048
     - extracted
     - CI e46ed00
   * - settling error at 60 ns (stretch row)
     - ≤ 0.5 mV
     - 0.133 mV at ss_hot
     - tt 0.022, ss_cold 0.045, ff_hot 0.016
     - extracted
     - CI e46ed00
   * - THD, 1.6 Vpp at 7/64 of 5 MS/s, 64 samples
     - ≤ -60 dBc (stretch -66)
     - -70.8 dBc at ss_hot
     - tt -76.0, ss_cold -70.9, ff_hot -78.5
     - extracted
     - CI e46ed00
   * - hold-loop phase margin, three output levels
     - ≥ 60 deg
     - 71.8 deg at tt
     - ss_cold 72.2, ss_hot 74.8, ff_hot 72.2
     - extracted
     - CI e46ed00
   * - hold-loop phase margin, core alone
     - ≥ 60 deg
     - 81.8 deg at ss_cold
     - tt 82.0, ss_hot 84.8, ff_hot 83.3
     - extracted
     - CI e46ed00
   * - track-loop phase margin
     - ≥ 45 deg
     - 65.2 deg at tt
     - ss_cold 65.8, ss_hot 69.4, ff_hot 65.6
     - extracted
     - CI e46ed00
   * - bias start-up to 1 %
     - ≤ 200 ns
     - 111.4 ns at ss_hot
     - tt 102.0, ss_cold 101.5, ff_hot 106.5
     - extracted
     - CI e46ed00
   * - offset incl. pedestal, sigma of 30 samples
     - ≤ 4 mV
     - 0.062 mV at tt
     - mean 3.41 mV
     - extracted
     - CI e46ed00
   * - offset incl. pedestal, sigma of 300 samples
     - ≤ 4 mV
     - 0.074 mV at tt
     - mean 3.34, largest 3.56 mV
     - schematic
     - make mismatch 623b5a3
   * - droop over a 10 us stretched hold
     - ≤ 1 mV
     - 0.078 mV at ff_hot
     -
     - extracted
     - CI e46ed00
   * - output noise, a .noise estimate
     - ≤ 250 uV
     - 152.3 uV at ff_hot
     - tt 128.3, ss_cold 114.8, ss_hot 133.9
     - extracted
     - CI e46ed00
   * - amplifier noise factor (own row)
     - ≤ 3
     - 2.77 at ff_hot
     - ss_hot 2.63
     - extracted
     - CI e46ed00
   * - power from both supplies
     - ≤ 2.1 mW
     - 1.22 mW at tt
     -
     - extracted
     - CI e46ed00
   * - largest \|VGS\| of any device
     - ≤ 3.6 V
     - 3.70 V at ff_hot (unmet)
     -
     - extracted
     - CI e46ed00
   * - largest \|VGD\| of any device
     - ≤ 3.6 V
     - 3.71 V at ff_hot (unmet)
     -
     - extracted
     - CI e46ed00
   * - largest \|VDS\| of any device
     - ≤ 3.6 V
     - 3.77 V at ff_hot (unmet)
     -
     - extracted
     - CI e46ed00
   * - node above AVDD
     - ≤ 0.3 V
     - 0.12 V at ff_hot
     -
     - extracted
     - CI e46ed00
   * - node below VSS, junction forward bias
     - ≤ 0.3 V
     - 0.19 V at ff_hot
     -
     - extracted
     - CI e46ed00
   * - model THD against the transistors'
     - ≤ 3 dB
     - 0.14 dB at tt
     - model -76.12, transistors -75.99 dBc
     - model and extracted
     - make model-parameters b15db8d
   * - stretch p2 time, transistors minus model
     - ±0.5 ns (own row)
     - 0.0007 ns at tt
     -
     - schematic and model
     - CI e46ed00
   * - FLAG delay, transistors minus model
     - ±0.5 ns (own row)
     - -0.011 ns at tt
     -
     - schematic and model
     - CI e46ed00
   * - test logic bench, failed checks
     - 0
     - 0
     -
     - model
     - CI e46ed00
   * - outputs unknown after reset, Icarus
     - 0
     - 0
     -
     - RTL
     - CI e46ed00
   * - setup slack, slow and fast Liberty, 5 % derate
     - ≥ 0 ns
     - 59.05 ns
     -
     - flow
     - CI e46ed00
   * - hold slack, slow and fast Liberty, 5 % derate
     - ≥ 0 ns
     - 0.127 ns (fast)
     - slow 0.370
     - flow
     - CI e46ed00
   * - routing violations
     - 0
     - 0
     -
     - flow
     - CI e46ed00
   * - LU.b tie distance (own script)
     - ≤ 20 um
     - 13.6 um
     -
     - layout
     - CI e46ed00
   * - spaces beside wide lines below the rule (own script)
     - 0
     - 0
     -
     - layout
     - CI e46ed00

The runs are the CI run of commit e46ed00 (``bash .ci/run`` on a fresh clone),
single-corner ``signoff sim`` runs on the commits named, and the long runs of
the make targets. The phase timing is in the table under Timing. Rows from the
model are the model's figures with its parameters from the block benches at
the same corner, never a transistor figure.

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

=================================== ================ ================
Model parameter or figure           tt               ss_hot
=================================== ================ ================
hold-loop crossover                 43.8 MHz         34.6 MHz
least loop gain over the range      73.2 dB          66.4 dB
slew rate, rising and falling       26.4, 25.8 V/us  24.0, 23.4 V/us
largest S1 resistance               327 ohm          547 ohm
mean pedestal                       3.45 mV          3.07 mV
hold noise (.noise estimate)        128.3 uV         133.9 uV
droop over 10 us                    -0.001 mV        -0.026 mV
model THD, 64 samples               -76.12 dBc       -70.71 dBc
transistor THD, same bench          -75.99 dBc       -70.83 dBc
THD difference (limit 3 dB at tt)   0.14 dB          0.12 dB
=================================== ================ ================

The parameters come from ``make model-parameters`` on commit b15db8d, with
the core extracted. The THD comparison runs with noise and droop off. The
long records below were run on those parameter files.

=================================== ================ ================
Model record                        tt               ss_hot
=================================== ================ ================
THD, 4096 samples, noise on         -76.16 dBc       -70.64 dBc
SFDR                                77.8 dB          71.7 dB
SNDR                                71.25 dB         68.48 dB
worst static error, 1024 levels     3.70 mV          3.30 mV
departure from the best line        0.061 mV         0.086 mV
=================================== ================ ================

Curves
------

.. figure:: held_output.png

   Held output over a nine-level staircase at the typical corner (transfer
   bench, extracted core, ``make main`` on commit 3cb012e).

.. figure:: settling.png

   Hold settling after a 1.6 V step in both directions at the typical corner
   (settling bench, extracted core, ``make settling-plot`` on commit 3950eaa).

.. figure:: model_spectrum.png

   Spectrum of 4096 coherent samples of the model at the typical corner, noise
   on (``make spectrum`` on the parameters of commit b15db8d).

.. figure:: model_static.png

   Static transfer error of the model over 1024 levels at the typical corner,
   noise off (``make static`` on the parameters of commit b15db8d).

.. figure:: agr_core_layout.png

   Drawn core, 158.5 by 181.2 um (``make layout-plot``).

Unmet rows and runs not made
----------------------------

The three device-voltage rows are unmet: the largest gate-source,
gate-drain and drain-source voltages at ff_hot (3.6 V) are 3.70, 3.71 and
3.77 V against 3.6 V. The excess is the overshoot of the CMOS stages of the
clock generator, and three recorded attempts showed it out of reach. The
level shifter, non-overlap gates and drivers therefore run above the kit's
3.3 V rating whenever AVDD is above 3.3 V.

The following were not run or not built. The sampler and the clock
generator are not drawn, so their figures are schematic with estimated wire
loads. Supply rejection was not simulated. The noise is a .noise estimate,
because ngspice has no periodic noise analysis. The model's parameters were
taken at tt and ss_hot only, and its spectra and static sweep were run there
only. The flow's slacks use its one typical extraction at both Liberty
corners, and its LVS step was not run. The phases run through the d_cosim
logic and the logic's benches were run at tt only. ``signoff run --release``
ended SIGNOFF PASS on the core configuration (commit e46ed00, fresh clone,
empty HOME). On the main configuration (commit 4d81653, fresh clone, empty
HOME, 85 min with nothing beside it) it ended SIGNOFF OPEN with the three
device-voltage rows above as its only open items, 32 of 35 rows met and the
three planted faults caught; each of its 179 figures equals the one in the
CI run of e46ed00.
