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
which is where the next stage must sample it. The next stage must connect its
capacitor no earlier than the start of hold.

## Blocks

| Block | File | Contents |
|---|---|---|
| agr_top | spice/agr_top.spice | top level with the pins below |
| agr_core | spice/agr_core.spice | agr_bias and agr_ota |
| agr_bias | spice/agr_bias.spice | wide-swing cascode current mirror from IREF |
| agr_ota | spice/agr_ota.spice | single-ended folded cascode, NMOS input pair, compensated by its load |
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

All figures are on schematic transistors (no layout is drawn yet) and come
from the CI run of commit efd449b on 2026-12-25 (`bash .ci/run` on a fresh
clone, 505 s on eight cores), which ended SIGNOFF OPEN. The worst corner is
named, and the other corners follow.

| Row | Limit | Worst | Corner | Other corners | Source |
|---|---|---|---|---|---|
| transfer error, typical | at most 10 mV | 0.67 mV | tt | | schematic |
| transfer error | at most 10 mV | 3.03 mV | ff_hot | tt 0.67, ss_cold 1.09, ss_hot 0.36 | schematic |
| settling error at 80 ns | at most 0.5 mV | 0.026 mV | ss_hot | tt 0.014, ss_cold 0.015, ff_hot 0.015 | schematic |
| settling error at 60 ns (stretch) | at most 0.5 mV | 0.114 mV | ss_hot | tt 0.055, ss_cold 0.062, ff_hot 0.061 | schematic |
| THD, 1.6 Vpp | at most -60 dBc (stretch -66) | -67.3 dBc | ss_cold | tt -69.5, ss_hot -67.7, ff_hot -73.1 | schematic |
| hold phase margin, worst of three output levels | at least 60 deg | 75.3 deg | ff_hot | tt 76.7, ss_cold 78.2, ss_hot 79.4 | schematic |
| track phase margin | at least 45 deg | 71.0 deg | ff_hot | tt 72.6, ss_cold 74.8, ss_hot 77.2 | schematic |
| bias start-up | at most 200 ns | 114.0 ns | ff_hot | tt 101.9, ss_cold 97.0, ss_hot 113.7 | schematic |
| offset, sigma of 30 mismatch samples | at most 4 mV | 0.171 mV | tt | mean -0.55 mV | schematic |
| droop over a 10 us stretched hold | at most 1 mV | 0.076 mV | ff_hot | | schematic |
| output noise | at most 250 uV | 247.6 uV | ff_hot | tt 220.7, ss_cold 210.9, ss_hot 246.0 | schematic |
| amplifier noise factor (own row), missed | at most 3 | 4.25 | ss_hot | ff_hot 4.20 | schematic |
| power | at most 2.1 mW | 0.80 mW | tt | | schematic |
| CLK falling to p2 rising | at most 12 ns | 7.94 ns | ss_hot | tt 5.65, ss_cold 6.80, ff_hot 5.22 | schematic |
| CLK rising to p2 falling | at least 1 ns | 1.54 ns | ff_hot | tt 1.75, ss_cold 2.32, ss_hot 2.64 | schematic |
| p2 high time | at least 92 ns | 94.7 ns | ss_hot | tt 96.1, ss_cold 95.5, ff_hot 96.3 | schematic |
| p1a high time | at least 93 ns | 96.9 ns | ss_hot | tt 97.8, ss_cold 97.5, ff_hot 97.8 | schematic |
| p1a advance on p1 | 1.5 to 3 ns | 2.75 ns | ss_hot | tt 2.11, ss_cold 2.47, ff_hot 1.88 | schematic |
| smallest non-overlap gap | at least 1 ns | 1.80 ns | tt | ss_cold 2.01, ss_hot 2.54, ff_hot 1.82 | schematic |

The noise figure is met with under 1 % of margin at ff_hot and ss_hot, and the
amplifier's noise factor misses the 3 that the noise budget assumes, so it is
on the pending list. Not yet built, and so not measured: the real-number model
and its THD comparison, the test logic's self-checking bench, reset test and
flow, the drawn core and its extraction, the gate-source stress run at ff_hot
and the range crossings. Each is on the pending list.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the
design machine, which the project needs and does not contain. It reads
signoff/agrtrackhold.toml, runs every bench at every corner that its row
names, and ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item that failed is on the pending list,
signoff/pending, which the test command prints. Each row there gives its
figure and the reason it is open, and keys without a colon name the parts that
are not built yet.

## Set-up and use

The design machine needs ngspice 45 or later with its d_cosim code model and
the ivlng library (the test logic runs in the analog benches through Icarus),
Icarus Verilog 13, GNU make, python3, the `signoff` command and the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The Python packages in
requirements.txt (numpy, matplotlib) are installed by both commands below.

The main job builds the test logic, runs the whole chain at the typical
corner on the transfer bench and plots the held output into
doc/held_output.png.

    make main

The tests run the measurement code's own tests, every bench of the
configuration at every corner of its row, the planted fault, and print the
pending list.

    bash .ci/run

`make check` runs the same tests without installing anything. A whole run
takes about nine minutes on eight cores.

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
| block_ota_noise | noise_factor of the amplifier in its hold loop |
| block_ota_ac, block_bias_startup | open-loop gain and start-up of the core alone, run by hand |
| logic_smoke, logic_abort | the test logic alone through d_cosim, run by hand |

The documentation holds the design review of the plan, with each failing case
and the bench that covers it, and the design notes, with each failure met
during design and its cause and fix.
