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
remains is the pedestal of S3, about 3.4 mV at the typical corner, which is
the same for every sample to within 0.4 mV over the range.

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

=================================== ======== ======== ======== ======== ========
Interval                            Limit    tt       ss_cold  ss_hot   ff_hot
=================================== ======== ======== ======== ======== ========
CLK falling to p2 rising            ≤ 12 ns  7.50     9.45     10.48    6.53
read window, CLK rising to p2       ≥ 1 ns   3.22     4.31     4.74     2.76
falling (next stage's hold time)
p2 high time                        ≥ 92 ns  95.7     94.9     94.3     96.2
p1a high time                       ≥ 93 ns  97.8     97.5     97.1     98.1
p1a advance on p1                   1.5 to 3 2.03     2.40     2.58     1.75
smallest non-overlap gap            ≥ 1 ns   1.99     2.39     2.73     1.77
=================================== ======== ======== ======== ======== ========

These are schematic transistors of the clock generator with the sampler's
switch gates as load (phases bench, CI run of RUN_CI). At the range crossings
(ff at 0 C and 3.6 V) the read window falls to 2.40 ns and the advance to
1.64 ns (crossings run of a4f9099). Over 30 mismatch samples at the typical
corner the smallest gap stays at or above 1.98 ns, the advance within 2.00 to
2.06 ns and the read window at or above 3.20 ns.

Stretched hold
~~~~~~~~~~~~~~

For a droop measurement the test logic holds one sample for 50 clocks. A
rising edge of TEST_EN, synchronised to CLK, arms one stretch. STRETCH rises on
the next falling edge of CLK and holds p2 for 50 periods (10.1 us), and FLAG
rises as the stretch ends. TEST_EN low resets the logic and clears FLAG. A
change of STRETCH reaches the clock generator through a latch that is open only
while CLK is low, so TEST_EN falling during a stretch ends it at the next
rising edge of CLK and never shortens a track pulse. TEST_EN held high arms no
second stretch. A new stretch needs TEST_EN low and high again.

Supplies and power
------------------

The IP draws 1.22 mW from both supplies at the typical corner with CLK
running (power bench, CI run of RUN_CI), against the specification's 2.1 mW.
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

FIGURE_TABLE

Curves
------

.. figure:: held_output.png

   Held output over a nine-level staircase at the typical corner (transfer
   bench, schematic transistors, `make main`).

.. figure:: settling.png

   Hold settling after a 1.6 V step in both directions at the typical corner
   (settling bench, extracted core, CI run of RUN_CI).

.. figure:: model_spectrum.png

   Spectrum of 4096 coherent samples of the model at the typical corner, noise
   on (`make spectrum`, SPECTRUM_RUN).

.. figure:: model_static.png

   Static transfer error of the model over 1024 levels at the typical corner,
   noise off (`make static`, STATIC_RUN).

.. figure:: agr_core_layout.png

   Drawn core, 158.5 by 181.2 um (`make layout-plot`).

Unmet rows and runs not made
----------------------------

UNMET
