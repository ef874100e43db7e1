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

RESULTS_TABLE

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
takes about TIME_MINUTES minutes on eight cores.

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
| droop | droop_mv over a 1 us stretched hold |
| noise | output_noise_uv (.noise of the track sample and the hold phase) |
| power | total_mw |
| phases | clock-phase delays, widths, gaps and the p1a advance |

The documentation holds the design review of the plan, with each failing case
and the bench that covers it, and the design notes, with each failure met
during design and its cause and fix.
