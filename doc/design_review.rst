Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked through by hand
calculation. Severity is the reviewers' own. The last column names the bench or
run of this project that covers the finding, and says plainly where nothing
covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In the hold-phase .ac and .noise decks the top plate X has no DC path,
       so a few fA of leakage rails OUT and the margin is computed on a dead
       amplifier.
     - high
     - The hold decks tie OUT to X through a 1 GH inductor in series with a DC
       source that sets OUT at VCM and at VCM ± 0.8 V.
     - loop bench (three output levels, every corner) and noise bench
   * - DR-2
     - The noise budget counted the input pair only. With the folding sources
       and mirror the noise factor is 4 to 5.4 and the total reaches the
       250 uV limit.
     - high
     - Noise factor at most 3 at ss_hot, with the largest Vdsat the headroom
       allows on the folding sources and the mirror.
     - block_ota_noise bench at ss_hot and ff_hot, as the own row
       ota_noise_factor, and the noise bench at every corner. With rppd
       degeneration of the folding sources and the mirror the factor is 2.83
       at ss_hot and 2.95 at ff_hot, and the noise row is at most 156 uV
       (CI run of dbeb3bd; design notes, noise redesign).
   * - DR-3
     - Four THD contributors at -70 dBc add to about -62 dBc, because gain and
       settling errors add in amplitude.
     - medium
     - Each contributor held to -74 dBc, -66 dBc in all.
     - thd bench at every corner. The contributors at ss_cold were split by
       single-corner runs (design notes, THD contributors at ss_cold); the
       model that will report them at every corner is not built yet.
   * - DR-4
     - OUT read after S2 opens carries the signal-dependent channel charge of
       S2, near -48 dBc of THD.
     - medium
     - OUT is valid until the rising edge of CLK at the pin, and the benches
       read it there. p2 falls after that edge at every corner.
     - transfer and thd benches read at the CLK pin. Clock generator delays
       from the phases bench at every corner are in the design notes.
   * - DR-5
     - TEST_EN falling mid-stretch resets the stretch at once and cuts a track
       pulse short.
     - medium
     - STRETCH enters the clock generator through a latch that is transparent
       only while CLK is low. A stretch is armed only by a synchronised
       rising edge of TEST_EN, and counter states of 50 and above are idle.
     - logic_abort bench at tt on the logic alone: with TEST_EN falling 1 ns
       and 50 ns into CLK high, STRETCH fell 0.43 ns and 0.41 ns later, FLAG
       stayed low and the next stretch lasted 10000 ns. The phases bench
       drops STRETCH in a track half, behind the latch, and p1a stayed high
       for 96.9 ns or more at every corner. The logic bench around the model
       (row logic_bench) aborts a stretch at eight points, 1 ns and 50 ns
       into CLK high among them, and checks every track pulse for full
       width.
   * - DR-6
     - At AVDD 3.6 V the shifter, non-overlap gates and drivers exceed the
       3.3 V gate rating of short hv devices.
     - medium
     - Every device that can see full AVDD from gate to source is at least
       0.6 um (NMOS) or 0.5 um (PMOS) long. Above 3.3 V the kit's rating is
       exceeded, and the datasheet will say so.
     - stress bench at ff_hot, own rows on the largest |VGS|, |VGD| and
       |VDS| and on node excursions beyond the rails. No hv device shorter
       than the rated lengths sees more than 3.3 V. The rows at 3.6 V are
       missed by 0.10 to 0.17 V and stay on the pending list (design notes,
       device voltages in the clock generator).
   * - DR-7
     - Equal tail and folding currents let a fully steered pair empty a
       cascode during the flip.
     - medium
     - Tail 68 uA, folding sources 85 uA (80 and 100 uA since the noise
       redesign).
     - settling bench in both directions at every corner
   * - DR-8
     - Model THD compared with its noise on leaks noise into the harmonic
       bins.
     - medium
     - The model's THD is compared with noise and droop off.
     - model_thd row at tt. The thd deck at half its time steps and
       tolerances (thd_half_step bench), run once at tt, is recorded in the
       design notes.
   * - DR-9
     - One long hold cannot serve as the settling reference of both step
       directions.
     - medium
     - Each stepped sample has its own 1 us hold.
     - settling bench, worst of the two directions
   * - DR-10
     - At ss_hot the track reset needs about 98 ns against a 96 ns p1a
       window.
     - low
     - p1a high for at least 93 ns, track crossover at least 17 MHz at
       ss_hot.
     - phases bench (p1a high time), loop bench (track crossover), settling
       and thd at ss_hot
   * - DR-11
     - The droop budget was off by a factor of 1000.
     - low
     - 10 pA into X at ff_hot, against the 100 pA that the 1 mV limit
       allows.
     - droop bench at ff_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A load that stays connected and is reset to VCM in every track phase
       hides the step of up to 1.6 V that a real next stage makes by charge
       sharing, so the settling bench passes while the circuit in use misses.
     - high
     - Every transient bench drives the next stage's 1 pF through a kit
       transmission gate that opens at the rising edge of CLK and closes as
       hold begins, so the capacitor keeps the previous sample.
     - settling, thd, transfer and every other transient bench
   * - DR-13
     - No transistor bench measured the clock phases, so an overlap of p1 and
       p2 at ff_hot would join OUT to the pixel column unseen.
     - medium
     - A phases bench with the switch gates as load reports the smallest
       gaps, the p1a advance and the CLK to p2 delays at every corner, as
       rows of the project's configuration.
     - phases bench at every corner. The phases_cosim bench runs one stretch
       through the d_cosim logic at tt, and its rows cosim_stretch_p2 and
       cosim_flag_delay compare the stretch with the model's.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The noise figure was within 1 % of 250 uV at ss_hot and ff_hot, with
       a noise factor of 4.25, and the capacitance that drawing adds at X and
       OUT would have pushed it over.
     - high
     - Pair in weak inversion and cascoded, folding sources and mirror
       degenerated with rppd, 1.7 pF at OUT. At most 156 uV at every corner
       on the extracted core (CI run of dbeb3bd).
     - noise bench at every corner on the extracted core, printing its
       shares; ota_noise_factor row at ss_hot and ff_hot, now measured on
       the extracted core with the pair found by its nodes.
   * - DR-15
     - THD at ss_cold was 1.3 dB inside the -66 dBc stretch row, and resizing
       S1 alone moved it both ways.
     - medium
     - The THD was split into its contributors at ss_cold. S1's channel
       capacitance on the 2 kOhm column and its resistance now cancel in H2
       (7 and 35 um), and S3 opens on slower edges.
     - thd and thd_stretch rows at every corner on the extracted core; the
       split table in the design notes (THD contributors at ss_cold). The
       model's track carries both switch terms against input level, and its
       THD is held to the transistors' by the model_thd row.
   * - DR-16
     - The README gave the droop interval as 1 us.
     - low
     - Corrected to 10 us.
     - the README's bench table
   * - DR-17
     - The next stage had 1.54 ns between CLK rising and p2 falling at
       ff_hot in which to sample.
     - low
     - One more level of latency ahead of the level shifter. The window is
       recorded at every corner and crossing and becomes the next stage's
       hold time.
     - phase_read_window row at every corner and
       phase_read_window_mismatch over 30 samples at tt; the crossing run
       (design notes, range crossings).


Fourth review
-------------

The fourth review read the project after the specification was met with the
core drawn. DR-22 to DR-25 concern the fully differential follow-on and are
listed under Differential follow-on. DR-26, THD against input frequency, is
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - 50 mV on AVDD at 3/16 of the sample rate left 1.44 mV on the held
       samples at tt (-30.8 dB), near one code of the ADC, and every column
       sees it at once.
     - high
     - Supply-rejection benches with the ripple on AVDD and on DVDD, own rows
       of at least 50 dB and 60 dB at every corner. The paths were split
       before the fix (design notes, Supply rejection).
     - supply_rejection_avdd and supply_rejection_dvdd rows at every corner,
       with the sampler and core drawn and extracted.
   * - DR-19
     - CI took 43 to 73 minutes and about 240 CPU-minutes, because Magic's
       netlist of the core carries every finger (285 MOS against 27).
     - medium
     - Drawn blocks are simulated on a merged netlist (layout/merge_fingers.py
       through the cells' extracted key). The merged and per-finger
       netlists were compared once at tt.
     - CI time and CPU time printed by every CI run; the comparison and the
       time split in the design notes (CI time).
   * - DR-20
     - The sampler's plates and the phase lines ran on wire-load estimates.
     - medium
     - The sampler is drawn (layout/agr_sampler.py) and judged alone in
       signoff/agrtrackhold_sampler.toml; the chain rows run on it. The clock
       generator and the macro come next and stand on the pending list.
     - sampler_droop at every corner; the chain rows on the drawn sampler;
       the clock generator and the macro drawn and judged in their own
       configurations (DR-30).
   * - DR-21
     - S3's NMOS charge follows AVDD at the sampling instant, and the rest of
       the ripple came through the amplifier.
     - high
     - A replica of S3 on its own 1 pF puts the same charge on the
       amplifier's non-inverting input, with 1 pF on VCM at the replica. The
       amplifier's share was unequal wiring between the inputs and the pair's
       drains in the drawn core, now drawn alike.
     - supply rows; the split by block and by phase driver in the design
       notes.
   * - DR-26
     - With the input at 31/64 of the rate THD was -58.4 dBc at ss_hot and
       -59.6 dBc at ss_cold on the drawn blocks, against -60 dBc. The
       specification judges 7/64 only, but a multiplexed column ADC sees
       content near half the rate.
     - medium
     - The split at 31/64 put the largest share on S1's resistance, which
       peaks in mid-range where neither half is fully on. S1's NMOS is now
       16 um behind a 164 ohm rppd, which keeps the low-end lag that
       balances the PMOS's channel capacitance in H2.
     - thd_nyquist row (31/64, ss_hot and ss_cold); make thd-sweep (the
       model over input frequency with each corner's parameters and the
       transistors at 7/64 and 31/64 at every corner), plotted in the
       datasheet; the split in the design notes (THD near half the rate).


Fifth review
------------

The fifth review read the landed sampler and the plan of the macro against
each other. DR-27, the supply rejection at 7/16 of the rate, is built. DR-28,
DR-33 and DR-34 concern the fully differential follow-on and are listed under
Differential follow-on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - 50 mV on AVDD at 7/16 of the rate gave 50.8 dB at tt and 49.5 dB at
       ff_hot, against the 50 dB that the project's row held at 3/16 only.
     - medium
     - The split at 7/16 put the image in hold, as currents into OUT from
       nodes that follow AVDD, turned into a voltage by the hold loop. A
       100 fF capacitor from the amplifier's mirror to AVDD gives the mirror
       the same coupling, so the mirrored current cancels at OUT.
     - supply_rejection_avdd_nyquist row (7/16) beside supply_rejection_avdd
       (3/16) at every corner; the rejection at 1/16, 3/16 and 7/16 in the
       datasheet; the split in the design notes (Supply ripple near half the
       rate).
   * - DR-29
     - In a checkout whose path holds a capital letter the model bench gave
       d_cosim an absolute path, which ngspice lowercases. Icarus found no
       file and ngspice waited with no CPU time until the bench's time-out.
     - high
     - The model's decks name the logic by a link in their run folder, where
       ngspice starts. The deck writer refuses a sim_args path that would not
       exist once lowercased, and a run whose log shows the file missing or
       the co-simulator's port counts mismatched is stopped and fails.
     - unit tests of the deck writer and the log check (model/test_agr_model.py,
       Decks); one model run at tt from a clone under a folder with capital
       letters (design notes, Model decks and the case of their paths).
   * - DR-30
     - Once the clock generator is drawn, the lines from it to the sampler,
       and X and xr from the sampler to the core, belong to agr_top, which
       only the staircase judged. Some 40 fF above the estimate would take
       the 0.12 ns of p1a advance left at ff, 0 C, 3.6 V.
     - high
     - The wiring between the blocks is a subcircuit of its own,
       agr_top_wiring, sized from the macro's extraction, under every chain
       and phases bench of the main configuration. The macro's configuration
       reads the phases on its own extraction at every corner, runs the AVDD
       ripple bench at ff_hot and prints the coupling of X and xr to every
       other net.
     - top_phase_advance, top_phase_gap, top_phase_read_window at every
       corner, top_supply_rejection_avdd at ff_hot and
       top_coupling_mismatch (signoff/agrtrackhold_top.toml).
   * - DR-31
     - Phase lines routed over the sampler could only cross Cr or Cv, about
       3 fF each, and a LEF written from the drawn shapes left the plates
       open to the chip's routes and power grid.
     - high
     - A VSS sheet on TopMetal2 covers the three plates and the X and xr
       straps alike, and the macro carries it on over the straps to the
       channel. The phase lines stay west of the sampler. The LEF obstructs
       every routing layer over the whole macro, pins aside.
     - sampler configuration (signoff PASS with the shield); the lef check
       of the macro configuration; the coupling print (p1 to p2b on X and
       xr alike within 0.02 fF).
   * - DR-32
     - S3 shorts X to OUT in track, so capacitance between them is a gain
       error of 0.8 mV per fF at the ends of the range, and converging routes
       could reach 9 fF.
     - medium
     - X and xr run from the sampler to the core as a pair between VSS
       shields, and OUT leaves the sampler at its far end and crosses to the
       core on TopMetal2, so the top level adds 0.015 fF. S3's own source and
       drain fingers carried 2.37 fF, so S3 and its replica were narrowed
       from 7u and 30u to 2u and 9u, which the track loop's margin allows.
     - top_coupling_x_out (0.88 fF), the transfer rows and
       track_phase_margin (design notes, Coupling of X to OUT).


Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A-1
     - Before the next stage connects, the hold loop had 56.3 deg at tt and
       54.2 deg at ff, 0 C, 3.6 V.
     - medium
     - Load 1.7 pF, tail and folding currents scaled by 1.25.
     - loop deck with the next stage open and closed, every corner and
       crossing.


Differential follow-on
----------------------

The findings on the follow-on from the fourth and fifth reviews are
built on schematic transistors and judged in signoff/agrtrackhold_fd.toml.
The follow-on's own supply rows run the ripple at 3/16 and 7/16 of the rate,
as DR-27 asks, and under mismatch, which sets the figure there. The row at
7/16 is open (design notes, AVDD ripple on the differential output).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - The sense capacitors of the common-mode feedback start empty and cmfb
       has no DC path, so a refresh alone needs 15 to 23 clocks to bring the
       output common mode within 10 mV of VCM.
     - high
     - agr_cmfb precharges each sense capacitor to VCM minus the sinks' bias
       through transmission gates, released by a one-shot from an rhigh and
       a 1 pF cap_cmim on the AVDD ramp. The refresh capacitors were raised
       from 25 to 60 fF, because the sinks' gates add about 60 fF to cmfb
       (design notes, Common-mode start-up).
     - cm_startup row at every corner (clocks from the supply ramp until
       every later held sample is within 10 mV of VCM, at most 5)
   * - DR-23
     - With both sinks set by cmfb, a fully steered pair leaves each output
       half the tail, so the plan's 68 uA tail slews 0.8 V in hold in 26 ns.
     - high
     - agr_ota_fd runs a 160 uA tail and 185 uA folding sources behind
       1.7 kOhm rppd, so each output slews with 80 uA.
     - settling and settling_stretch rows at every corner
   * - DR-24
     - In the hold-phase .ac and .noise decks cmfb touches only capacitors
       and open switches, so its operating point is undefined.
     - medium
     - fd_loop and fd_noise give cmfb the DC-only path of the refresh:
       10 GOhm from each output to a midpoint and 1 GH in series with a
       source of VCM minus the sinks' bias from there to cmfb. The deck
       prints the output common mode at its operating point.
     - output_common_mode_op row at every corner, beside phase_margin and
       cm_phase_margin
   * - DR-25
     - The differential configuration would add 60 to 120 CPU-minutes to CI.
     - medium
     - The benches read from the third sample, once the precharge has
       ended. Several figures share one transient (staircase, settling,
       common mode and power; three ripple tones in one deck). CI runs THD
       at ss_hot and the ripple at tt over three mismatch samples, and
       ``make fd-corners`` runs the rest.
     - CI time in the closing note of each issue; the split in the design
       notes (CI time with the differential follow-on)
   * - DR-28
     - Two agr_sampler as they stand would bring two replicas of S3, 4 pF
       doing nothing and a floating input.
     - medium
     - The follow-on has its own sampler file, agr_sampler_fd, with S1, S2,
       S3 and Cs at the signed-off sizes and no replica.
     - the phase and function rows of the differential configuration;
       tests/test_fd_netlist.py reads agr_top_fd and its blocks for any
       device terminal that reaches no other device or port
   * - DR-33
     - A driver stage added after the clock generator's outputs would put
       its delay outside the phase read-back.
     - medium
     - agr_clockgen_fd is a copy of agr_clockgen with its p1, p1b, p2 and
       p2b drivers and the gates ahead of them doubled, and the advance
       resistor re-centred (32 to 35 um).
     - phase rows of the differential configuration at every corner
   * - DR-34
     - agr_bias gives no bias for the sinks, which carry the folding current
       less half the tail.
     - medium
     - agr_sink_bias is a quarter-scale replica of one sink behind a vbnc
       cascode, fed by a copy of the folding source less a copy of half the
       tail, with its own port vbs.
     - output_common_mode and output_common_mode_op rows at every corner
