# agrtrackhold

agrtrackhold is a 5 MS/s sample-and-hold for IHP SG13G2 that sits in front of
the 10-bit column ADC of an image sensor. It samples the pixel column VIN onto a
1 pF MIM capacitor and holds it on OUT for the next stage. The amplifier is
auto-zeroed while the input is tracked, and the capacitor is flipped around it
for the hold, so the amplifier's offset and low-frequency noise cancel and the
held output equals the sampled input with a feedback factor close to one. The
top plate is frozen on the advanced phase p1a before the input switch opens, so
the charge that the input switch releases goes to the column and not into the
sample (bottom-plate sampling).

The analog part runs from AVDD (3.0 to 3.6 V) on sg13_hv devices. CLK and
TEST_EN are 1.2 V logic on DVDD (1.08 to 1.32 V). The IP is specified from 0 to
85 C.

## Block diagram

```

                 p1              p2
   VIN ──o──[S1]──┬──[S2]────────────┬───────────── OUT ──► next stage, 1 pF
                  │ b                │
                 ═╪═ Cs 1 pF         │
                  │ x       p1a      │
                  ├────────[S3]──────┤
                  │                  │
                  │  ┌────────────┐  │
                  └──┤ -          │  │
       VCM ─────────┤ +   OTA     ├──┘
                     └─────┬──────┘
                           │ bias
       IREF ──────── wide-swing cascode mirror

   CLK ─► latch gate ─► level shifter 1.2 V to 3.3 V ─► non-overlap ─► p1, p1a, p2
   TEST_EN ─► test logic (50-clock hold stretch, FLAG) ─┘
```

In track (CLK high) S1 and S3 are closed, the amplifier sits in unity feedback
and Cs charges to VIN minus the amplifier's input. S3 opens first (p1a falls),
then S1. In hold (CLK low after p2 rises) S2 joins the bottom plate to OUT. OUT
is valid from 80 ns after p2 rises until the rising edge of CLK at the pin,
which is where the next stage should sample it. p2 falls at least 2.4 ns after
that edge at every corner and crossing, so the next stage's sampling edge may
lag CLK by up to that hold time. The next stage must connect its capacitor no
earlier than the start of hold.

## Blocks

| Block | File | Contents |
|---|---|---|
| agr_top | spice/agr_top.spice | top level with the pins below |
| agr_core | spice/agr_core.spice, layout/agr_core.py | agr_bias and agr_ota, drawn by a klayout.db script on the kit's PCells |
| agr_bias | spice/agr_bias.spice | wide-swing cascode current mirror from IREF |
| agr_ota | spice/agr_ota.spice | single-ended folded cascode, cascoded NMOS input pair, rppd-degenerated folding sources and mirror, compensated by its load |
| agr_sampler | spice/agr_sampler.spice | S1, S2 and S3 as transmission gates, Cs on cap_cmim |
| agr_clockgen | spice/agr_clockgen.spice | latch gate on DVDD, cross-coupled level shifter, non-overlap, p1a advance, drivers |
| agr_logic | rtl/agr_logic.sv | test logic: armed TEST_EN edge, 50-clock stretch, FLAG |

## Pins

| Pin | Domain | Direction | Use |
|---|---|---|---|
| AVDD, DVDD, VSS |  | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, one ground |
| VIN | AVDD | in | VCM ± 0.8 V from the pixel column |
| VCM | AVDD | in | AVDD/2, drives only the amplifier's non-inverting gate |
| IREF | AVDD | in | 10 uA into the bias diode |
| CLK, TEST_EN | DVDD | in | CLK high tracks, CLK low holds. TEST_EN must be low for one clock after power-up |
| OUT | AVDD | out | drives 1 pF, valid from 80 ns after p2 rises to the rising edge of CLK |
| FLAG | DVDD | out | high once a stretched hold has ended |

## Results

The figures below come from the CI run of commit 9cfabd9 on 2026-12-25
(`bash .ci/run` on a fresh clone with an empty HOME, 40 min on eight cores),
which ended SIGNOFF OPEN for signoff/agrtrackhold.toml and SIGNOFF PASS for
signoff/agrtrackhold_core.toml. In the chain benches the core (agr_bias and
agr_ota) is the netlist extracted from its drawn layout with wiring
capacitance, and the sampler and the clock generator are schematic
transistors with estimated wire loads (source "extracted core"). Rows on the
sampler or clock generator alone say "schematic", rows on the core alone
"extracted". The worst corner is named, and the other corners follow.

| Row | Limit | Worst | Corner | Other corners | Source |
|---|---|---|---|---|---|
| transfer error, typical | at most 10 mV | 3.70 mV | tt | | extracted core |
| transfer error | at most 10 mV | 3.74 mV | ss_cold | tt 3.70, ss_hot 3.30, ff_hot 3.17 | extracted core |
| settling error at 80 ns | at most 0.5 mV | 0.0075 mV | ss_hot | tt 0.0038, ss_cold 0.0055, ff_hot 0.0048 | extracted core |
| settling error at 60 ns (stretch) | at most 0.5 mV | 0.133 mV | ss_hot | tt 0.022, ss_cold 0.045, ff_hot 0.016 | extracted core |
| THD, 1.6 Vpp | at most -60 dBc (stretch -66) | -70.8 dBc | ss_hot | tt -76.0, ss_cold -70.9, ff_hot -78.5 | extracted core |
| hold phase margin, worst of three output levels | at least 60 deg | 71.8 deg | tt | ss_cold 72.2, ss_hot 74.8, ff_hot 72.2 | extracted core |
| hold phase margin of the core alone | at least 60 deg | 81.8 deg | ss_cold | tt 82.0, ss_hot 84.8, ff_hot 83.3 | extracted |
| track phase margin | at least 45 deg | 65.2 deg | tt | ss_cold 65.8, ss_hot 69.4, ff_hot 65.6 | extracted core |
| bias start-up | at most 200 ns | 111.4 ns | ss_hot | tt 102.0, ss_cold 101.5, ff_hot 106.5 | extracted core |
| offset, sigma of 30 mismatch samples | at most 4 mV | 0.062 mV | tt | mean 3.41 mV | extracted core |
| droop over a 10 us stretched hold | at most 1 mV | 0.078 mV | ff_hot | | extracted core |
| output noise (.noise estimate) | at most 250 uV | 152.3 uV | ff_hot | tt 128.3, ss_cold 114.8, ss_hot 133.9 | extracted core |
| amplifier noise factor (own row) | at most 3 | 2.77 | ff_hot | ss_hot 2.63 | extracted |
| power | at most 2.1 mW | 1.22 mW | tt | | extracted core |
| CLK falling to p2 rising | at most 12 ns | 10.48 ns | ss_hot | tt 7.50, ss_cold 9.45, ff_hot 6.53 | schematic |
| CLK rising to p2 falling (read window) | at least 1 ns | 2.76 ns | ff_hot | tt 3.22, ss_cold 4.31, ss_hot 4.74 | schematic |
| p2 high time | at least 92 ns | 94.3 ns | ss_hot | tt 95.7, ss_cold 94.9, ff_hot 96.2 | schematic |
| p1a high time | at least 93 ns | 97.1 ns | ss_hot | tt 97.8, ss_cold 97.5, ff_hot 98.1 | schematic |
| p1a advance on p1 | 1.5 to 3 ns | 1.75 ns | ff_hot | tt 2.03, ss_cold 2.40, ss_hot 2.58 | schematic |
| smallest non-overlap gap | at least 1 ns | 1.77 ns | ff_hot | tt 1.99, ss_cold 2.39, ss_hot 2.73 | schematic |
| smallest gap, 30 mismatch samples | at least 1 ns | 1.98 ns | tt | | schematic |
| p1a advance, 30 mismatch samples | 1.5 to 3 ns | 2.00 to 2.06 ns | tt | | schematic |
| read window, 30 mismatch samples | at least 1 ns | 3.20 ns | tt | | schematic |
| largest \|VGS\|, missed | at most 3.6 V | 3.70 V | ff_hot | | extracted core |
| largest \|VGD\|, missed | at most 3.6 V | 3.71 V | ff_hot | | extracted core |
| largest \|VDS\|, missed | at most 3.6 V | 3.77 V | ff_hot | | extracted core |
| node above AVDD | at most 0.3 V | 0.12 V | ff_hot | | extracted core |
| node below VSS, junction forward bias | at most 0.3 V | 0.19 V | ff_hot | | extracted core |
| LU.b tie distance (own script) | at most 20 um | 13.6 um | | | layout |
| spaces beside wide lines (own script) | 0 violations | 0 | | | layout |

The drawn core measures 158.5 by 181.2 um (28707 um2) and is clean in the
kit's DRC deck, matches its schematic in Magic and netgen LVS, and has
1300 fF of extracted wiring capacitance. The three device-voltage rows miss
the 3.6 V at the top of the supply range by 0.10 to 0.17 V. What is left is
the overshoot of ordinary CMOS stages in the clock generator, and three
recorded attempts show it out of reach (design notes, Device voltages in
the clock generator). No hv device shorter
than the kit's rated lengths sees more than 2.95 V, under its 3.3 V rating.
These three rows stay on the pending list. Not yet built, and so not measured:
the real-number model and its THD comparison, the test logic's
self-checking bench, reset test and flow, the model and logic faults, the
phases run through d_cosim, and the datasheet. Each is on the pending list.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the
design machine, which the project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Two configurations are
judged. signoff/agrtrackhold.toml (kind models) runs every chain and block
bench at every corner that its row names, with the drawn core extracted.
signoff/agrtrackhold_core.toml (kind analog) holds the drawn core to the kit's
DRC deck, to Magic and netgen LVS, to its own hold-loop bench on the
extraction, and to the project's own measure of two layout rules. SIGNOFF
OPEN means that every item that failed is on the pending list,
signoff/pending, which the test command prints. Each row there gives its
figure and the reason it is open, and keys without a colon name the parts that
are not built yet.

## Set-up and use

The design machine needs ngspice 45 or later with its d_cosim code model and
the ivlng library (the test logic runs in the analog benches through Icarus),
Icarus Verilog 13, KLayout (the layout script runs in `klayout -zz`), GNU
make, python3, the `signoff` command and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. The Python packages in requirements.txt (numpy,
matplotlib, klayout) are installed by both commands below.

The main job builds the test logic, runs the whole chain at the typical
corner on the transfer bench and plots the held output into
doc/held_output.png.

    make main

The tests run the measurement code's own tests, draw the core, run both
configurations with every bench at every corner of its row and the planted
faults, and print the pending list.

    bash .ci/run

`make check` runs the same tests without installing anything. A whole run
takes about 40 minutes on eight cores, most of it the four THD runs on the
extracted core.

| Target | Does |
|---|---|
| `make layout` | draws build/layout/agr_core.gds from layout/agr_core.py |
| `make layout-plot` | plots the GDS into doc/agr_core_layout.png |
| `make crossings` | runs each block's shortest bench at the range crossings (crossings/agrtrackhold_crossings.toml), outside CI |
| `make mismatch` | runs 300 mismatch samples of the offset bench at tt and prints their mean, sigma and largest sample, outside CI |

## Benches

Every bench is a plain ngspice deck in benches/. The chain benches load the
top level from a fixture with supplies ramped from zero, the kit's logic
buffers on CLK and TEST_EN, a 2 kOhm and 2 pF column as the source, and the
next stage's 1 pF behind a transmission gate that closes as hold begins and
opens after CLK rises. OUT is read at the rising edge of CLK at the pin.
measure/agr_measure.py reduces the transient records that a deck cannot
reduce itself (THD of 64 coherent samples with harmonics 2 to 9, the worst
settling error of both step directions, start-up, power).

| Bench | Figures |
|---|---|
| transfer | max_error_mv over a 9-level staircase |
| settling | error_80ns_mv, error_60ns_mv |
| thd | thd_dbc |
| loop | hold_pm_deg at three output levels, track_pm_deg (Tian probe) |
| startup | bias_settle_ns |
| offset | offset_mv over 30 mismatch samples |
| droop | droop_mv over a 10 us stretched hold |
| noise | output_noise_uv (.noise of the track sample and the hold phase), with the shares track_sampled_uv, hold_uv and, within hold_uv, hold_core_uv, hold_next_stage_uv and hold_sampler_uv |
| power | total_mw |
| phases | clock-phase delays, widths, gaps and the p1a advance |
| block_ota_noise | noise_factor of the amplifier in its hold loop, the pair found by its nodes so that the extraction is measured too |
| stress | largest device voltages and node excursions of the IP at ff_hot, from power-up with full-scale steps |
| core_loop | hold_pm_deg of the drawn core alone (core configuration) |
| rules | LU.b tie distance and spaces beside wide lines, measured on the GDS (core configuration) |
| block_ota_ac, block_bias_startup | open-loop gain and start-up of the core alone, run by hand |
| logic_smoke, logic_abort | the test logic alone through d_cosim, run by hand |

The documentation holds the design review of the plan, with each failing case
and the bench that covers it, and the design notes, with each failure met
during design and its cause and fix.
