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
                  ┌──┤ +   OTA     ├──┘
                  │  └─────┬──────┘
                  │ xr     │ bias
                 ═╪═ Cr    │
                  │ 1 pF   │
            p1a   │       IREF ─── wide-swing cascode mirror
   VCM ──┬──[S4]──┘
        ═╪═ Cv 1 pF

   CLK ─► latch gate ─► level shifter 1.2 V to 3.3 V ─► non-overlap ─► p1, p1a, p2
   TEST_EN ─► test logic (50-clock hold stretch, FLAG) ─┘
```

In track (CLK high) S1 and S3 are closed, the amplifier sits in unity feedback
and Cs charges to VIN minus the amplifier's input. S3 opens first (p1a falls),
then S1. S4, a copy of S3 on p1a, holds the non-inverting input xr at VCM on
its own 1 pF Cr, so the charge that S3 leaves on X, and its share that follows
AVDD, lands on xr too and cancels. Cv, 1 pF on VCM beside S4, gives S4's far
side the capacitance that OUT gives S3. In hold (CLK low after p2 rises) S2
joins the bottom plate to OUT. OUT is valid from 80 ns after p2 rises until
the rising edge of CLK at the pin, which is where the next stage should
sample it. p2 falls at least 2.6 ns after that edge at every corner and
crossing (drawn clock generator, phases bench of the CI run of dbeb3bd and
`make crossings` on commit 34e1597, the same circuits), so the next stage's
sampling edge may lag CLK by up to that hold time. The next stage must
connect its capacitor no earlier than the start of hold, and may connect it
at any time after: the hold loop keeps its phase margin with the
amplifier's own 1.7 pF load alone.

## Blocks

| Block | File | Contents |
|---|---|---|
| agr_top | spice/agr_top.spice, layout/agr_top.py | top level with the pins below, assembled from the drawn blocks and the routed test logic into one macro with its LEF (layout/write_lef.py) |
| agr_top_wiring | spice/agr_top_wiring.spice | the wiring between the blocks as loads sized from the macro's extraction, for the main configuration (empty in spice/agr_top_wiring_drawn.spice, for the macro's own) |
| agr_core | spice/agr_core.spice, layout/agr_core.py | agr_bias and agr_ota, drawn by a klayout.db script on the kit's PCells |
| agr_bias | spice/agr_bias.spice | wide-swing cascode current mirror from IREF |
| agr_ota | spice/agr_ota.spice | single-ended folded cascode, cascoded NMOS input pair, rppd-degenerated folding sources and mirror, compensated by its load (1.7 pF of its own plus the next stage's 1 pF), with 100 fF from the mirror to AVDD that cancels the output's AVDD coupling in hold |
| agr_sampler | spice/agr_sampler.spice, layout/agr_sampler.py | S1, S2, S3 and the replica S4 as transmission gates (S1's NMOS leg behind an rppd), Cs, Cr and Cv on cap_cmim, drawn by a klayout.db script on the kit's PCells |
| agr_clockgen | spice/agr_clockgen.spice, layout/agr_clockgen.py | latch gate on DVDD, cross-coupled level shifter, non-overlap, p1a advance, drivers, drawn on the kit's standard cells and PCells |
| agr_logic | rtl/agr_logic.sv, flow/ | test logic: armed TEST_EN edge, 50-clock stretch, FLAG, routed by the stock OpenROAD flow |
| agr_top_model | model/agr_top_model.sv | real-number model of agr_top for chip-level simulation, with agr_logic inside |

The fully differential follow-on, agrtrackhold_fd, exists on schematic
transistors only, with agr_bias and agr_logic shared:

| Block | File | Contents |
|---|---|---|
| agr_top_fd | spice/agr_top_fd.spice | top level with VINP, VINN, OUTP and OUTN: two samplers, agr_core_fd, agr_clockgen_fd, agr_logic and the estimated wiring (spice/agr_top_fd_wiring.spice) |
| agr_core_fd | spice/agr_core_fd.spice | agr_bias, agr_sink_bias, agr_ota_fd and agr_cmfb |
| agr_ota_fd | spice/agr_ota_fd.spice | folded cascode of agr_ota with two cascoded sinks on cmfb in place of the mirror, 160 uA tail, 185 uA folding sources |
| agr_cmfb | spice/agr_cmfb.spice | switched-capacitor common-mode feedback, 100 fF sense and 60 fF refresh capacitors, power-up precharge from an RC one-shot |
| agr_sink_bias | spice/agr_sink_bias.spice | quarter-scale replica of a sink carrying the folding current less half the tail, the refresh reference vbs |
| agr_sampler_fd | spice/agr_sampler_fd.spice | S1, S2, S3 and Cs at the sizes of agr_sampler, no replica |
| agr_clockgen_fd | spice/agr_clockgen_fd.spice | agr_clockgen with its p1, p1b, p2 and p2b drivers doubled and the advance re-centred, with wire loads from the drawn clock generator |

## Pins

| Pin | Domain | Direction | Use |
|---|---|---|---|
| AVDD, DVDD, VSS |  | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, one ground |
| VIN | AVDD | in | VCM ± 0.8 V from the pixel column |
| VCM | AVDD | in | AVDD/2, loaded by 1 pF and the replica switch; its ripple reaches OUT at unity |
| IREF | AVDD | in | 10 uA into the bias diode |
| CLK, TEST_EN | DVDD | in | CLK high tracks, CLK low holds. TEST_EN must be low for one clock after power-up |
| OUT | AVDD | out | drives 1 pF, valid from 80 ns after p2 rises to the rising edge of CLK |
| FLAG | DVDD | out | high once a stretched hold has ended |

## Results

The table follows the datasheet, with the same sources and runs.
"Extracted" is the chain with the drawn core (agr_bias and agr_ota), the
drawn sampler and the drawn clock generator as their extracted netlists with
wiring capacitance, and the wiring between them as loads sized from the
macro's extraction. "Macro" is the whole drawn macro extracted, test logic
included as kit standard cells. "CI dbeb3bd" is the CI run of that commit
(`bash .ci/run` on a fresh clone with an empty HOME, 31 min and 227
CPU-minutes on eight cores), which ended SIGNOFF OPEN for
signoff/agrtrackhold.toml with only the three device-voltage rows open, and
SIGNOFF PASS for the core, sampler, clock generator and macro
configurations. The worst corner is named, and the other corners follow.
The hold phase margin is the worst of three output levels, with the next
stage's switch open (the amplifier's own load alone) and closed.

| Row | Limit | Worst | Other corners | Source | Run |
|---|---|---|---|---|---|
| transfer error, typical | at most 10 mV | 1.23 mV at tt |  | extracted | CI dbeb3bd |
| transfer error | at most 10 mV | 1.52 mV at ff_hot | tt 1.23, ss_cold 1.02, ss_hot 1.01 | extracted | CI dbeb3bd |
| transfer error of the macro | at most 10 mV | 1.56 mV at ff_hot | tt 1.27, ss_cold 1.05, ss_hot 1.04 | macro | CI dbeb3bd |
| settling error at 80 ns | at most 0.5 mV | 0.0152 mV at ss_hot | tt 0.0056, ss_cold 0.0100, ff_hot 0.0044 | extracted | CI dbeb3bd |
| settling error at 60 ns (stretch) | at most 0.5 mV | 0.179 mV at ss_cold | tt 0.052, ss_hot 0.083, ff_hot 0.032 | extracted | CI dbeb3bd |
| THD, 1.6 Vpp at 7/64 of the rate | at most -60 dBc (stretch -66) | -76.7 dBc at ss_hot | tt -79.7, ss_cold -77.0, ff_hot -78.3 | extracted | CI dbeb3bd |
| THD, 1.6 Vpp at 31/64 of the rate (own row) | at most -60 dBc | -64.0 dBc at ss_hot | ss_cold -64.3 | extracted | CI dbeb3bd |
| hold phase margin, three output levels, next stage open and closed | at least 60 deg | 64.5 deg at ss_cold, next stage open | tt 64.7, ss_hot 67.3, ff_hot 65.9; closed 73.4 to 75.5 | extracted | CI dbeb3bd |
| hold phase margin, core alone, next stage open and closed | at least 60 deg | 71.1 deg at ss_cold, next stage open | tt 71.3, ss_hot 74.4, ff_hot 72.8; closed 81.0 to 83.7 | extracted | CI dbeb3bd |
| track phase margin | at least 45 deg | 54.9 deg at ss_cold | tt 57.2, ss_hot 57.7, ff_hot 59.1 | extracted | CI dbeb3bd |
| bias start-up | at most 200 ns | 111.8 ns at ss_hot | tt 102.2, ss_cold 101.7, ff_hot 106.5 | extracted | CI dbeb3bd |
| offset, sigma of 30 samples | at most 4 mV | 0.035 mV at tt | mean 0.20 mV | extracted | CI dbeb3bd |
| offset, sigma of 300 samples | at most 4 mV | 0.095 mV at tt | mean 0.59, largest 0.80 mV, S3 at 7u and 30u, clock generator schematic | schematic | make mismatch d381c74 |
| droop over a 10 us stretched hold | at most 1 mV | 0.0018 mV at ff_hot |  | extracted | CI dbeb3bd |
| droop of the drawn sampler alone | at most 1 mV | 0.00006 mV at tt | ss_cold 0.00006, ss_hot 0.00006, ff_hot 0.00004 | extracted | CI dbeb3bd |
| output noise (.noise estimate) | at most 250 uV | 156.2 uV at ff_hot | tt 132.3, ss_cold 119.3, ss_hot 139.2 | extracted | CI dbeb3bd |
| amplifier noise factor (own row) | at most 3 | 2.95 at ff_hot | ss_hot 2.83 | extracted | CI dbeb3bd |
| power | at most 2.1 mW | 1.39 mW at tt |  | extracted | CI dbeb3bd |
| AVDD ripple rejection at 3/16 of the rate (own row) | at least 50 dB | 58.6 dB at ff_hot | tt 59.1, ss_cold 59.4, ss_hot 58.9 | extracted | CI dbeb3bd |
| AVDD ripple rejection at 7/16 of the rate (own row) | at least 50 dB | 61.8 dB at ss_cold | tt 62.0, ss_hot 66.5, ff_hot 62.7 | extracted | CI dbeb3bd |
| AVDD ripple rejection of the macro at 3/16 (own row) | at least 50 dB | 58.7 dB at ff_hot |  | macro | CI dbeb3bd |
| DVDD ripple rejection (own row) | at least 60 dB | 93.7 dB at tt | ss_cold 96.2, ss_hot 96.3, ff_hot 97.6 | extracted | CI dbeb3bd |
| CLK falling to p2 rising | at most 12 ns | 11.50 ns at ss_hot | tt 8.14, ss_cold 10.40, ff_hot 7.02 | extracted | CI dbeb3bd |
| read window, CLK rising to p2 falling | at least 1 ns | 2.99 ns at ff_hot | tt 3.58, ss_cold 4.95, ss_hot 5.37 | extracted | CI dbeb3bd |
| read window of the macro (own row) | at least 1 ns | 3.02 ns at ff_hot | tt 3.61, ss_cold 4.99, ss_hot 5.42 | macro | CI dbeb3bd |
| p2 high time | at least 92 ns | 93.88 ns at ss_hot | tt 95.46, ss_cold 94.57, ff_hot 95.97 | extracted | CI dbeb3bd |
| p1a high time | at least 93 ns | 96.26 ns at ss_hot | tt 97.31, ss_cold 96.84, ff_hot 97.47 | extracted | CI dbeb3bd |
| p1a advance on p1 | 1.5 to 3 ns | 1.94 ns at ff_hot, 2.80 ns at ss_hot | tt 2.18, ss_cold 2.55 | extracted | CI dbeb3bd |
| p1a advance of the macro (own row) | 1.5 to 3 ns | 1.96 ns at ff_hot, 2.84 ns at ss_hot | tt 2.21, ss_cold 2.58 | macro | CI dbeb3bd |
| smallest non-overlap gap | at least 1 ns | 2.07 ns at ff_hot | tt 2.32, ss_cold 2.78, ss_hot 3.20 | extracted | CI dbeb3bd |
| smallest gap of the macro (own row) | at least 1 ns | 2.07 ns at ff_hot | tt 2.33, ss_cold 2.79, ss_hot 3.20 | macro | CI dbeb3bd |
| smallest gap of the drawn clock generator alone | at least 1 ns | 2.04 ns at ff_hot | tt 2.29, ss_cold 2.74, ss_hot 3.14 | extracted | CI dbeb3bd |
| phases, 30 mismatch samples at tt | as above | gap 2.31, advance 2.17 to 2.21, read window 3.55 ns |  | extracted | CI dbeb3bd |
| largest \|VGS\|, unmet | at most 3.6 V | 3.73 V at ff_hot |  | extracted | CI dbeb3bd |
| largest \|VGD\|, unmet | at most 3.6 V | 3.73 V at ff_hot |  | extracted | CI dbeb3bd |
| largest \|VDS\|, unmet | at most 3.6 V | 3.85 V at ff_hot |  | extracted | CI dbeb3bd |
| node above AVDD | at most 0.3 V | 0.16 V at ff_hot |  | extracted | CI dbeb3bd |
| node below VSS, junction forward bias | at most 0.3 V | 0.25 V at ff_hot |  | extracted | CI dbeb3bd |
| X to OUT in the macro (own row) | at most 1 fF | 0.89 fF |  | macro | CI dbeb3bd |
| X against xr on the AVDD lines (own row) | at most 0.5 fF | 0.21 fF, on AVDD |  | macro | CI dbeb3bd |
| model THD against the transistors' | at most 3 dB | 0.26 dB at tt | model -79.97, transistors -79.71 dBc | model and extracted | CI dbeb3bd |
| stretch p2 time, transistors minus model (own row) | within 0.5 ns | 0.00002 ns at tt |  | extracted and model | CI dbeb3bd |
| FLAG delay, transistors minus model (own row) | within 0.5 ns | -0.032 ns at tt |  | extracted and model | CI dbeb3bd |
| test logic bench, failed checks | 0 | 0 |  | model | CI dbeb3bd |
| outputs unknown after reset in Icarus | 0 | 0 |  | RTL | CI dbeb3bd |
| setup slack, slow and fast Liberty with 5 % derate | at least 0 ns | 59.05 ns |  | flow | CI dbeb3bd |
| hold slack, slow and fast Liberty with 5 % derate | at least 0 ns | 0.127 ns |  | flow | CI dbeb3bd |
| routing violations | 0 | 0 |  | flow | CI dbeb3bd |
| LU.b tie distance (own script) | at most 20 um | 13.6 um (core, macro) | sampler 10.5, clock generator 4.3 | layout | CI dbeb3bd |
| spaces beside wide lines (own script) | 0 violations | 0 in every drawn block and the macro |  | layout | CI dbeb3bd |

The model's long records were run by `make spectrum` and `make static` on
the parameter files of `make thd-sweep` of commit 34e1597. At tt, 4096
coherent samples with noise on gave -79.78 dBc of THD, 84.1 dB of SFDR and
71.91 dB of SNDR, and 1024 static levels with noise off a worst error of
1.23 mV, a gain error of -0.12 % and 0.046 mV of departure from the best
straight line. At ss_hot, the worst THD corner, they gave -76.50 dBc of THD,
77.4 dB of SFDR, 70.85 dB of SNDR, and a worst static error of 1.01 mV with
0.066 mV of departure. The same target plots THD against input frequency up
to 31/64 of the rate at every corner (doc/thd_frequency.png): at 31/64 the
transistors give -68.2, -64.3, -64.0 and -68.8 dBc at tt, ss_cold, ss_hot and
ff_hot, and the model is within 0.5 dB of them there and at 7/64. The range
crossings (`make crossings` on commit 34e1597) ended SIGNOFF PASS, with the
least hold margin 62.7 deg at ff, 0 C, 3.6 V with the next stage open.

The drawn core measures 175.8 by 184.5 um (32443 um2), the sampler 32.0 by
117.0 um (3745 um2), the clock generator 53.6 by 73.0 um (3914 um2) and the
macro 452.7 by 221.7 um (100363 um2). Each is clean in the kit's DRC deck and
matches its schematic in Magic and netgen LVS, with 1223, 137, 267 and
2469 fF of extracted wiring capacitance in the netlists that are simulated
(drc, lvs and pex checks of the CI run of dbeb3bd).
The three device-voltage rows miss the 3.6 V at the top of the supply range
by 0.13 to 0.25 V. What is left is the overshoot of ordinary CMOS stages in
the clock generator, and three recorded attempts show it out of reach
(design notes, Device voltages in the clock generator). No hv device shorter
than the kit's rated lengths sees more than 3.20 V, under its 3.3 V rating.
These three rows stay on the pending list.

### Differential follow-on

The rows of signoff/agrtrackhold_fd.toml apply the single-ended limits to
OUTP - OUTN, on schematic transistors with wire-load estimates from the drawn
single-ended blocks. "Run 4e3d0bb" is `signoff run
signoff/agrtrackhold_fd.toml` on that commit, whose circuits, decks and rows
are those of CI, and "fd-corners" and "fd-crossings" are `make fd-corners`
and `make fd-crossings` on the same circuits (datasheet, Fully differential
follow-on).

| Row | Limit | Worst | Other corners | Run |
|---|---|---|---|---|
| transfer error, 9 levels over ± 1.6 V | at most 10 mV | 2.20 mV at ff_hot | tt 1.91, ss_cold 1.71, ss_hot 1.75 | 4e3d0bb |
| settling error at 80 ns | at most 0.5 mV | 0.0073 mV at ss_hot | tt 0.0030, ss_cold 0.0063, ff_hot 0.0022 | 4e3d0bb |
| settling error at 60 ns (stretch) | at most 0.5 mV | 0.155 mV at ss_hot | tt 0.019, ss_cold 0.050, ff_hot 0.0071 | 4e3d0bb |
| THD, 3.2 Vpp at 7/64 (ss_hot in CI) | at most -60 dBc (stretch -66) | -76.1 dBc at ss_hot | tt -80.8, ss_cold -76.4, ff_hot -85.3 | 4e3d0bb, fd-corners |
| hold margin, differential and common mode | at least 60 deg | 80.1 and 87.7 deg at ff_hot | tt 80.7 and 88.3, ss_cold 81.5 and 88.8, ss_hot 82.5 and 88.7 | 4e3d0bb |
| track margin, differential and common mode | at least 45 deg | 56.7 and 95.4 deg at ss_cold | tt 59.7 and 94.0, ss_hot 58.2 and 95.6, ff_hot 61.6 and 93.0 | 4e3d0bb |
| output common mode over the staircase | within 50 mV | 13.4 mV at ss_cold | tt 1.6, ss_hot 10.3, ff_hot -5.5 | 4e3d0bb |
| output common mode at the hold operating point | within 50 mV | 4.58 mV at ss_cold | tt 0.28, ss_hot 4.22, ff_hot -2.98 | 4e3d0bb |
| bias start-up | at most 200 ns | 151.7 ns at ss_hot | tt 138.0, ss_cold 144.4, ff_hot 136.6 | 4e3d0bb |
| common mode within 10 mV from the supply ramp | at most 5 clocks | 4 at ss_cold and ss_hot | tt 1, ff_hot 1 | 4e3d0bb |
| offset, sigma of 30 samples | at most 4 mV | 0.040 mV at tt | mean -0.007 mV | 4e3d0bb |
| droop over a 10 us stretched hold | at most 1 mV | 0.0004 mV at ff_hot |  | 4e3d0bb |
| noise (.noise estimate) | at most 250 uV | 178.5 uV at ff_hot | tt 152.2, ss_cold 137.7, ss_hot 158.4 | 4e3d0bb |
| power over the staircase | at most 2.1 mW | 1.97 mW at tt |  | 4e3d0bb |
| AVDD ripple rejection at 3/16, three mismatch samples at tt | at least 60 dB | 66.5 dB | 89.5, 69.5 | 4e3d0bb |
| AVDD ripple rejection at 7/16, three mismatch samples at tt, unmet | at least 60 dB | 55.3 dB | 68.8, 60.9 | 4e3d0bb |
| DVDD ripple rejection at 5/16, three mismatch samples at tt | at least 60 dB | 95.9 dB | 97.3, 127.7 | 4e3d0bb |
| CLK falling to p2 rising | at most 12 ns | 11.49 ns at ss_hot | tt 8.18, ss_cold 10.33, ff_hot 7.12 | 4e3d0bb |
| read window, CLK rising to p2 falling | at least 1 ns | 3.27 ns at ff_hot | tt 3.81, ss_cold 5.11, ss_hot 5.63 | 4e3d0bb |
| p2 high, p1a high | at least 92 and 93 ns | 94.15 and 95.69 ns at ss_hot | | 4e3d0bb |
| p1a advance on p1 | 1.5 to 3 ns | 1.95 ns at ff_hot, 2.86 ns at ss_hot | tt 2.22, ss_cold 2.61 | 4e3d0bb |
| smallest non-overlap gap | at least 1 ns | 2.13 ns at ff_hot | tt 2.38, ss_cold 2.83, ss_hot 3.26 | 4e3d0bb |

Without mismatch the supply ripple cancels to over 90 dB at every corner
(fd-corners). Under mismatch the worst of three samples at 7/16 of the rate
is 54.4 dB at ff_hot and 55.2 to 55.9 dB at the other corners
(fd-corners), so that row stays open on the pending list (design notes, AVDD
ripple on the differential output). At the five range crossings
(fd-crossings) the transfer error is at most 2.21 mV, the settling error at
80 ns at most 0.0047 mV and the output common mode within 6.6 mV of VCM.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the
design machine, which the project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Six configurations are
judged. signoff/agrtrackhold.toml (kind models) runs every chain and block
bench at every corner that its row names, with the drawn core, sampler and
clock generator extracted and the wiring between them as loads sized from the
macro's extraction. signoff/agrtrackhold_core.toml,
signoff/agrtrackhold_sampler.toml and signoff/agrtrackhold_clockgen.toml
(kind analog) hold each drawn block to the kit's DRC deck, to Magic and netgen
LVS, to its own bench on the extraction (the core's hold loop, the sampler's
droop, the clock generator's gaps), and to the project's own measure of two
layout rules. signoff/agrtrackhold_top.toml (kind analog) holds the whole
macro, test logic included as kit standard cells, to the same checks and to
its LEF, runs the staircase with the phase timing at every corner and the
AVDD ripple at ff_hot on its extraction, and prints the coupling of X and xr
to every other net. signoff/agrtrackhold_fd.toml (kind models) runs the
differential follow-on on schematic transistors, with its own rows at the
single-ended limits. Each drawn block
is simulated on a netlist in which layout/merge_fingers.py has merged Magic's
parallel fingers into one device each, every capacitor kept, and signoff
matches that netlist to the schematic and checks its capacitance. SIGNOFF
OPEN means that every item that failed is on the pending list,
signoff/pending, which the test command prints. Each row there gives its
figure and the reason it is open, and keys without a colon name the parts that
are not built yet.

## Set-up and use

The design machine needs ngspice 45 or later with its d_cosim code model and
the ivlng library (the test logic runs in the analog benches through Icarus),
Icarus Verilog 13, KLayout (the layout script runs in `klayout -zz`), GNU
make, python3, the `signoff` command and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. The flow of the test logic needs OpenROAD, Yosys
with its slang front end, and OpenROAD-flow-scripts in `$FLOW_HOME`. The Python packages in requirements.txt (numpy,
matplotlib, klayout) are installed by both commands below.

The main job builds the test logic, draws and extracts the blocks, runs the
whole chain at the typical corner on the transfer bench and plots the held
output into build/held_output.png. `make held-plot` copies that plot over
the committed doc/held_output.png.

    make main

The tests run the measurement code's own tests, route the test logic, draw
the blocks and the macro, write its LEF, and run the five configurations side
by side, each with every bench at every corner of its rows and its planted
faults, then print each configuration's log and the pending list.

    bash .ci/run

`make check` runs the same tests without installing anything. The CI run
of dbeb3bd took 31 minutes and 227 CPU-minutes on eight cores, which .ci/run
prints at its end, with the host taking at most 1.5 % of the CPU time. Its
thd run at tt took 9.0 CPU-minutes, so CI took 25.1 times the CPU of that
run, against 25.0 in the CI run of 61d1807 (28 minutes and 207
CPU-minutes): the work is the same, and the machine ran about 9 % slower.
Both exceed the project's budget of 180 CPU-minutes, and the run of
dbeb3bd exceeds its 30 minutes too. The design notes give the split (CI time with the
differential follow-on). The main configuration's THD runs and model bench
and the macro's staircase and ripple runs, side by side, set the length.

| Target | Does |
|---|---|
| `make layout` | draws build/layout/agr_core.gds, agr_sampler.gds and agr_clockgen.gds from their scripts in layout/ |
| `make macro` | routes the test logic, draws build/layout/agr_top.gds from layout/agr_top.py, writes build/lef/agr_top.lef and extracts the macro |
| `make extracted` | extracts each drawn block with `signoff extract` and merges its fingers into build/extracted/CELL_merged.spice |
| `make layout-plot` | plots each GDS into doc/CELL_layout.png |
| `make held-plot` | runs `make main` and copies its plot over doc/held_output.png |
| `make compare-extraction` | runs transfer, settling, thd and the 30-sample offset at tt on Magic's netlists and on the merged ones, and prints each run's figures and time |
| `make crossings` | runs each block's shortest bench at the range crossings (crossings/agrtrackhold_crossings.toml), outside CI |
| `make mismatch` | runs 300 mismatch samples of the offset bench at tt and prints their mean, sigma and largest sample, outside CI |
| `make flow` | takes agr_logic through the stock OpenROAD flow into build/flow and prints its slacks and routing violations |
| `make logic` | routes agr_logic through the same flow once and writes its netlist in kit standard cells, build/logic/agr_logic.cdl, with OpenROAD's write_cdl in the port order of agr_top |
| `make model-parameters` | runs the model bench at tt and ss_hot and keeps each corner's parameter file in build/model/ (make thd-sweep leaves every corner's in build/sweep/) |
| `make spectrum` | 4096 coherent samples of the model with noise on, at tt (plotted into doc/model_spectrum.png) and ss_hot |
| `make thd-sweep` | runs the model bench and the thd_nyquist deck at every corner, then the model over the odd bins of a 64-point record with each corner's parameters; writes build/sweep/thd_sweep.txt and plots doc/thd_frequency.png, outside CI |
| `make static` | static transfer of the model over 1024 levels with noise off, at tt (plotted into doc/model_static.png) and ss_hot |
| `make fd-corners` | runs the follow-on's THD and nominal supply ripple at every corner, the ripple over eight mismatch samples and the phases over 30 at tt, outside CI |
| `make fd-crossings` | runs the follow-on's staircase, settling and common mode at the range crossings (crossings/agrtrackhold_fd_crossings.toml), outside CI |

layout/write_lef.py writes a macro's LEF 5.8 view from its GDS, for example
`python3 layout/write_lef.py build/layout/agr_top.gds --cell agr_top --out build/lef/agr_top.lef`.
Each pin is the shape on its layer's pin purpose under the label, or the metal
under the label where no pin shape is drawn. The directions and uses of
agr_top's pins come from a table in the script, and `--pin NAME=DIRECTION[:USE]`
gives or overrides them. Every routing layer from Metal1 to TopMetal2 is
obstructed over the whole cell, so that no route or power grid of the chip
crosses the plates (DR-31). Each pin is cut out of the obstruction on its own
layer together with the wide-line space around it. The cell's lower-left
corner must be at 0,0, or `--shift` moves it there and the GDS must then be
placed moved alike. A pin whose cut-out reaches no edge of the cell is
reported, because no route can reach it. In the sampler these are avdd and
vss, whose straps lie 0.3 and 0.4 um inside its edges.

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
| thd_nyquist | thd_dbc with the input at 31/64 of the rate (2.42 MHz), at ss_hot and ss_cold |
| loop | hold_pm_deg at three output levels with the next stage's switch closed and open, track_pm_deg (Tian probe) |
| startup | bias_settle_ns |
| offset | offset_mv over 30 mismatch samples |
| droop | droop_mv over a 10 us stretched hold |
| noise | output_noise_uv (.noise of the track sample and the hold phase), with the shares track_sampled_uv, hold_uv and, within hold_uv, hold_next_stage_uv and hold_ip_uv (sampler and core) |
| power | total_mw |
| supply_avdd, supply_dvdd | rejection_db of 50 mV on one supply at 3/16 of the sample rate, over its image on 16 held samples, VCM clean |
| supply_avdd_nyquist | rejection_db of 50 mV on AVDD at 7/16 of the sample rate |
| supply_avdd_low | rejection_db of 50 mV on AVDD at 1/16 of the sample rate, run by hand for the datasheet |
| phases | clock-phase delays, widths, gaps and the p1a advance |
| block_ota_noise | noise_factor of the amplifier in its hold loop, the pair found by its nodes so that the extraction is measured too |
| stress | largest device voltages and node excursions of the IP at ff_hot, from power-up with full-scale steps |
| core_loop | hold_pm_deg of the drawn core alone, next stage closed and open (core configuration) |
| sampler_hold | droop_mv, the drift of X against xr over a 10 us hold from the drawn sampler's leakage, OUT at VCM and VCM ± 0.8 V (sampler configuration) |
| clockgen_phases | the drawn clock generator alone with the sampler's switch gates as load: min_gap_ns and the other phase figures (clock generator configuration) |
| top_transfer | the nine-level staircase on the whole extracted macro, test logic as transistors: max_error_mv, and the phase figures on the drawn lines (macro configuration) |
| top_supply_avdd | the AVDD ripple bench on the whole extracted macro (macro configuration) |
| coupling | command (measure/agr_coupling.py): capacitance of X and xr to every other net of the macro's extraction, x_out_ff and xr_x_mismatch_ff over the phase lines, the clock generator's AVDD nets and AVDD (macro configuration) |
| rules | LU.b tie distance and spaces beside wide lines, measured on the GDS (every drawn configuration) |
| model | command (model/agr_model.py): runs model_switch, model_loop, model_slew, phases, transfer, noise and droop for the model's parameters, then the model and the thd deck, and prints thd_error_db beside both THDs |
| model_switch | S1's conductance and channel capacitances against input level (two ac runs a level), for the model |
| model_loop | hold-loop gain and crossover against output level, for the model |
| model_slew | slew rate of the hold loop between 25 % and 75 % of a 1.6 V swing, for the model |
| logic | command: the phases deck for the phase timing, then the self-checking bench of agr_logic around the model (failures) and the Icarus reset test (reset_unknowns) |
| phases_cosim | one stretch of the transistor clock generator through the d_cosim logic, its timing against the model's (stretch_p2_error_ns, flag_delay_error_ns) |
| flow | command: the stock OpenROAD flow of agr_logic (setup_slack_ns, hold_slack_ns, route_violations) |
| thd_half_step | the thd deck at half its time steps and tolerances, run by hand |
| block_ota_ac, block_bias_startup | open-loop gain and start-up of the core alone, run by hand |
| logic_smoke, logic_abort | the test logic alone through d_cosim, run by hand |

The follow-on's benches (signoff/agrtrackhold_fd.toml) use
benches/agr_fixture_fd.spice, with two columns and two next stages, and read
OUTP - OUTN from the third sample, once the common-mode precharge has ended.

| Bench | Figures |
|---|---|
| fd_transfer | max_error_mv over a 9-level differential staircase, cm_error_mv, cm_settle_clocks, error_80ns_mv and error_60ns_mv of two 3.2 V steps, total_mw |
| fd_thd | thd_dbc at 3.2 Vpp, 7/64 of the rate |
| fd_loop | hold_pm_deg, cm_hold_pm_deg and hold_cm_error_mv at three output levels, track_pm_deg, cm_track_pm_deg (Tian probe, cmfb on a DC-only path in hold) |
| fd_noise | output_noise_uv of OUTP - OUTN (.noise of the track sample and the hold phase) |
| fd_startup | bias_settle_ns of agr_bias's lines and vbs, clock held high |
| fd_offset | offset_mv over 30 mismatch samples |
| fd_droop | droop_mv over a 10 us stretched hold |
| fd_supply | rejection_db, avdd_nyquist_rejection_db and dvdd_rejection_db of 50 mV on AVDD at 3/16 and 7/16 and on DVDD at 5/16 of the rate, in one run |
| fd_phases | clock-phase delays, widths, gaps and the p1a advance with both samplers on the lines |

The documentation holds the design review of the plan, with each failing case
and the bench that covers it, and the design notes, with each failure met
during design and its cause and fix.
