Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
They worked concrete cases through it at the worst corner and reported faults that they could show.
A second reading of the plan added cases S1 to S3. Every case below has its fix in the design or
in the datasheet, or is listed as open in ``signoff/pending``. R8 is still open, and S2 is mended
for the release PMOS but its row is still missed elsewhere.

The last column names the bench and the run that covers each case. The CI run is the sign-off run
of CI on a clean clone of commit 6a579a1, which runs signoff/bistane.toml with the extracted switch
core and every other block from its schematic, and signoff/switch_core.toml on the extracted core
alone. A signoff sim run is a block bench run alone on its schematic outside CI. A case that no run
or test covers says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Branch B serves at ff_cold with vin = 0.85 V, so G = 2.05 V. The idle branch A transfer PMOS
       has its gate at T_A = 1.32 V and conducts G back into T_A. No static well tie works.
     - blocker
     - The idle branch's transfer gate and n-well are pulled to max(T, G) by a cross-coupled
       selector pair.
     - ``stress`` at ff_cold with 0.85 V on the idle branch's turn, CI run. The worst pairs
       printed there lie in the kit flip-flop and sc_cmfb, none in the switch core. ``switch_ron``
       at every corner, CI run of switch_core.toml
   * - R2
     - A single PMOS releasing G to vss sees G = vin + k·VDD (2.05 V at ff_cold) while off.
     - blocker
     - G is released through a PMOS to a middle node M, held at VDD while G is boosted, then an
       NMOS to vss. The PMOS gate is tied to G while boosted and kicked below it to release.
     - ``stress`` at every corner, CI run
   * - R3
     - A kicked level-shifter output floats at the level it had when kicked, so the transfer gate
       sees 2.05 V and the recharge gate 1.44 V at 1.32 V.
     - blocker
     - The transfer gate rides on its own bottom plate. The recharge gate is reset to VDD and then
       kicked, so its on-level is 0 V.
     - ``stress`` at every corner, CI run
   * - R4
     - A 5/10 µm transmission gate measured 13.8 kΩ at 0.55 V, ss_cold and 1.08 V. In the hold
       loop this puts a pole near the crossover.
     - major
     - The flip switches are 40/80 µm transmission gates (1.76 kΩ at ss_cold, 88 Ω at tt). The
       calibration short is 12/24 µm (2.8 kΩ at ss_cold, under the 7 kΩ that settles 0.05 mV).
     - ``stability`` (72.9° at ss_cold) and ``settle`` at every corner, CI run
   * - R5
     - With pd and rst_n released on one edge, the swapped pass could decide its MSB before the
       circuit has started. pd asserted mid-calibration could run the codes to a rail.
     - major
     - cal_sar is held in reset while pd is high and waits 10 cycles from the later release.
     - ``top`` releases pd and rst_n on one edge at every corner, CI run. ``logic`` (Icarus) covers
       pd mid-calibration and both release orders, CI run
   * - R6
     - cal_en changes inside the f1 window, so f2 can lift T under a released G (1.65 V on the
       transfer PMOS). rst_n or pd between f1 and f2 does the same.
     - major
     - pd and cal_en reach the switches only through clock_gen, retimed into hold, and gate f1,
       f2 and e1 together.
     - ``stress`` with calibration entry, an rst_n abort in track, re-entry and exit, CI run. pd is
       entered once, in the middle of track. pd entry at each of the other phases is not covered
   * - R7
     - Clock stopped high and VDD ramped to 0 leaves 2.05 V on the boost capacitor across the
       recharge PMOS.
     - minor
     - The datasheet requires pd high for one falling clock edge before vdd is removed.
     - ``stress`` with a supply ramp-down after pd, at every corner, CI run
   * - R8
     - At 1.32 V every rail-to-rail device sits at the limit, and a fast edge lifts a kit cell's
       output or a node inside a kit flip-flop above VDD.
     - major
     - The stress scan counts every excursion at every time point, kit cells included, with no
       filter, and prints the worst pair inside a kit flip-flop on its own. Still open: at tt the
       scan finds 1.41 V inside the kit flip-flop and up to 1.475 V in the CMFB switches at clock
       edges. The row is unmet and listed.
     - ``stress`` at every corner (flop_vmax_v printed), CI run. Open: the row is unmet and listed
       in ``signoff/pending``
   * - R9
     - A top run with about 2,000 PSP devices may take 10 to 20 minutes, which puts CI past its
       aim.
     - major
     - The top bench is held to 44 cycles. The first top run did not finish in 30 CPU minutes, so
       the logic was trimmed from 1,560 to 1,196 devices, and the stress bench moved to the hold
       path with a kit flip-flop making cal_en (doc/notes/top-cpu-time.md). The top bench now runs
       the logic's synthesised gates in Icarus through d_cosim, with every analog block on
       transistors, at about 4 CPU minutes a run (doc/notes/top-logic-cosim.md).
     - CPU time of ``top`` at each corner, signoff sim runs, recorded in the README. No check gates
       it
   * - R10
     - β is about 0.80 and the load at ss about 3.0 pF, so τ is 6.3 ns. The SFDR contributions
       in phase give −68.9 dBc, not 70 dB.
     - minor
     - Budgets redone with β = 0.80, 3.0 pF and 85 C.
     - ``settle``, ``noise`` and ``sfdr`` at ss_hot and ss_cold, CI run
   * - R11
     - A plain folded cascode reaches only 49 to 52 dB at ss_hot.
     - major
     - Gain-boosted cascodes are the baseline. Gain is recorded at ss_hot and ss_cold.
     - ``ota_ac`` at ss_hot and ss_cold, signoff sim, schematic (outside CI). ``top`` function rows
       and ``sfdr`` at every corner, CI run
   * - R12
     - Events bundled in one step have no order and can strand G at 2.05 V, crowbar the boost
       capacitor or short the input to ground.
     - major
     - Each event is split into ordered steps with dead times (doc/bootstrap.rst).
     - ``clock_gen`` dead times at tt, ss_cold and ff_cold, signoff sim, schematic (outside CI).
       ``stress`` at every corner, CI run
   * - R13
     - The comparator strobe and the opening of the flip switches both happen at clk↑, so the
       comparator integrates a collapsing input.
     - medium
     - The flip switches open 2.47 ns after clk↑ at tt (4.22 ns at ss_cold), after the
       comparator's latch has decided at 1 mV (its nodes a and b half the supply apart 0.55 ns
       after the strobe at tt, 0.77 ns at ss_cold). Its skewed readout takes the output to
       2.17 ns (3.17 ns at ss_cold), and the logic reads it at clk↓.
     - ``clock_gen`` (flip_delay_ns) and ``comparator`` (decide_ns), signoff sim, schematic
       (outside CI). ``top`` offset at every corner, CI run
   * - R14
     - The swapped pass runs to code 0 or 63 unless the FSM inverts its decisions.
     - medium
     - The swapped pass inverts each decision.
     - ``logic`` (Icarus, both passes) and ``top`` offset at every corner, CI run
   * - R15
     - No device drives a branch's bottom plate to vin without shorting the input or passing too
       little at 0.85 V.
     - medium
     - Each branch has its own transmission gate to vin, sized for 0.85 V at ss_cold.
     - ``sfdr`` and ``stress`` at ss_cold, CI run
   * - S1
     - The sfdr row is defined on the extracted switch core, but the bench runs the schematic, so
       a layout that adds capacitance to G and T would pass unseen.
     - major
     - The switch core is drawn in Magic and has its layout key in signoff/bistane.toml, so every
       bench simulates its extracted netlist (capacitance only) with the other blocks from their
       schematics.
     - every transistor bench of the CI run, whose netlists name the switch core as extracted by
       Magic. ``sfdr`` at every corner, CI run
   * - S2
     - Node M rising when the release ends forward-biases the well of the G-release PMOS (p+ at
       1.32 V, well at 0.45 V) every cycle, and a voltage-only stress row passes it.
     - major
     - The case held (0.845 V at tt). M now rises only after the kick and the transfer have lifted
       G (C7), and the release PMOS stays at 0.29 V or less. The scan reports the largest forward
       bias of any source or drain junction, held to 0.4 V by the project's own row
       ``stress_forward``, which is still missed elsewhere (sc_cmfb, J clamps at power-up).
     - ``stress``, row ``stress_forward``, CI run. Open: unmet at ss_cold (0.530 V on a J clamp
       during the supply ramp) and listed in ``signoff/pending``
   * - S3
     - A converter that connects its 2 pF only at 80 ns into hold pulls the output back and
       leaves 20 ns to settle again.
     - major
     - The datasheet requires the converter's capacitors to be connected from the start of hold
       and its sampling switch to open between 80 ns into hold and clk↑.
     - not covered by a bench. Every bench keeps the 2 pF load connected through the whole hold,
       and none models a converter that connects late. The rule is in the datasheet

Review of the first landing
---------------------------

The circuit of the first landing was reviewed at the schematic by reviewers who read its netlists
and benches and ran short cut-down decks at one corner each, one on the bootstrapped switch and the
overstress scan, one on the hold path's figures. The SFDR spectra of the sign-off run were also
recomputed from its records. Each case was reproduced with the shortest bench before it was mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The noise bench took the charge across Cs alone, while the held output follows the whole
       summing-node charge, which adds −(Cp/Cs)·v(sp). The estimate at ss_hot was 132.3 µV
       against 130 µV.
     - major
     - The bench now takes the track sample as (xp − sp) − (Cp/Cs)·sp per side, with Cp/Cs
       read from the circuit at the sampling instant (0.243 at ss_hot). The hold part was
       band-limited by larger capacitors between the amplifier outputs (23 µm a side), and the
       sp to sn short of C2 lowered the track part. The estimate is 107.8 µV at tt and 119.0 µV
       at ss_hot.
     - ``noise`` at tt and ss_hot, CI run
   * - C2
     - SFDR at ss_cold was 68.5 dB, H3 at −68.5 dBc, because the 2 µm bottom-plate switches let
       sp − sn swing 27.8 mV in track.
     - major
     - An 8/0.13 µm NMOS ties sp to sn in track (0.32 kΩ at ss_cold), so sp − sn swings
       2.1 to 2.8 mV at the sampling instant instead of 24 to 28 mV.
     - ``sfdr`` at every corner and ``sfdr_slow_70`` at ss_hot and ss_cold, CI run
   * - C3
     - Each search pass returned the floor of the offset, and the rounded mean of two floors kept
       the bias, so the calibrated offset was one whole step (0.49 mV) with no mismatch.
     - major
     - cal_sar drives a new output, half, high through both search passes, and the trim DAC
       then holds the trim half a step low, so each pass returns the nearest code. With no
       mismatch the calibrated offset fell from 0.49 mV to about 0.02 mV.
     - ``logic`` (Icarus, nearest-code cases) and ``top`` offset at every corner, CI run
   * - C4
     - The offset margin was not shown: mismatch sample 8 gave no figure, the top bench read the
       offset at reltol 1e-3, the comparator noise was never estimated, and two samples carried
       almost no mismatch into the pre-calibration offset.
     - major
     - Sample 8 stalled, as ss_cold later did, while the input led the supply ramp and
       forward-biased the input-side PMOS wells. The benches now ramp the input with the supply
       (C8). ngspice keeps the tolerance that a transient starts with, so the reads cannot be
       tightened after cal_done within one run. The comparator noise is estimated from .noise by
       the comparator_noise bench. In the clean-clone CI run every one of the 16 samples carries its
       mismatch (samples 1 and 3 give −0.64 and +0.58 mV before calibration in the run of commit 6a579a1).
     - ``top`` with 16 mismatch samples at tt, CI run. ``comparator_noise``, signoff sim, schematic
       (outside CI), unmet against its budget and listed. The calibrated reads at reltol 1e-4 are
       not covered, because the top bench runs at reltol 1e-3
   * - C5
     - The stress bench wired the kit flip-flop against its pin order and drove it from ideal
       edges, so the calibration re-entry and exit never happened.
     - major
     - The flip-flop is wired in the cell's pin order, and its data, clock and reset come
       through kit buffers. Calibration entry, abort, re-entry and exit now happen in the run.
     - ``stress`` at every corner, CI run
   * - C6
     - Series-stack nodes floated at a rail and were kicked past it: sc_cmfb (1.478 V), the trim
       DAC (−0.22 V inside, 1.423 V drain-source), the comparator's SR latch (1.398 V) and
       clock_gen's mode gates at ff_cold (up to 1.596 V).
     - major
     - The trim DAC select stages and the comparator latch were redrawn without series
       stacks, and clock_gen's mode gates got keepers on their inner stack nodes. sc_cmfb's
       stacks are not mended: two stack orders were tried and both still overshoot
       (doc/notes/sc_cmfb-stack-overshoot.md).
     - ``stress`` at every corner, CI run. Open: sc_cmfb's stacks still overshoot, so
       ``stress_own`` is unmet at tt and listed
   * - C7
     - At the start of track M rose before G had reached k·VDD, forward-biasing the release PMOS
       by 0.845 V at tt. At the end of track the transfer edge lifted the floating G to 1.39 V.
     - major
     - clock_gen now orders the start of track as kick↑, transfer↑, release↓ and the end as
       transfer↓, kick↓, release↑. The release PMOS's forward bias fell to 0.29 V at tt, but the
       Q-tie gate J is left above VDD after transfer↓, and at ff_cold the first track after a
       mode change is not boosted. Both are open (doc/bootstrap.rst).
     - ``stress`` (row ``stress_forward``), CI run, and ``switch_ron``, CI run of switch_core.toml.
       Open: J above VDD after transfer↓
   * - C8
     - The bottom-plate transmission gate's PMOS was forward-biased about 0.8 V when the input
       was driven before the supply, and bias_gen's xmp1 at the end of the ramp-down.
     - medium
     - The datasheet requires every input, ibias included, to stay between vss and vdd, also
       while the supply ramps, and every bench ramps its inputs with the supply. The bench bias
       source has 0.1 V of compliance. A well on max(vdd, vin) was not chosen because it would
       float on a device that carries the signal.
     - ``stress`` with supply ramp-up and ramp-down at every corner, CI run
   * - C9
     - At ff_cold VDD equals the 1.32 V limit, so any overshoot fails, and the kit flip-flop
       reaches 1.41 V inside at tt by its own construction.
     - major
     - The project adds stress_own (the IP's own devices within 1.32 V at tt, ss_hot and
       ss_cold) and prints the largest excursion beyond the rails at ff_cold. The locked row
       stays unmet, with its attempts in doc/notes/stress-attempts.md.
     - ``stress`` at every corner, rows ``stress``, ``stress_own`` and ``stress_own_fast``, CI run.
       Open: all three rows are unmet and listed
   * - C10
     - One clean-clone CI run took 63 minutes before the tighter offset reads, the extracted
       core, the model and the faults were added.
     - major
     - The stalls that forced reltol 1e-4 at ff_cold came from inputs driven ahead of the
       supply (C8), so every top run now uses reltol 1e-3 (about 24 CPU minutes each, against 51
       at 1e-4). The search now decides one bit a cycle, so cal_done rises at cycle 24 and each
       top run takes about 19 CPU minutes. The extracted switch core nearly doubles the sfdr
       runs (about 46 CPU minutes each), which are listed first so that they start first. The
       clean-clone run took 95.6 minutes, over the 60 aimed at, and stays open in
       signoff/pending. The measured wall time is in the README.
     - CI wall time of the CI run (95.6 minutes), recorded in the README. Open: over the 60 minutes
       aimed at and listed. No check gates it
   * - C11
     - The schematics were written by a program and edited only through its tables.
     - medium
     - The generators were removed. The .sch files are the sources, with each size's reason
       beside its device. switch_core.sch shows the two switches side by side, each branch
       grouped as boost capacitor, charge path, level shifters and gate transfer, in the order
       of the thesis's figures, and the clock drivers as one group.
     - ``make netlist``, and DRC, LVS and the planted layout fault of signoff/switch_core.toml, CI
       run (SIGNOFF PASS)
   * - C12
     - ota_ac and ota_cmfb use an ideal common-mode servo, and the noise bench a VCVS for the
       boosted gate.
     - minor
     - Each of these benches says beside its figure which ideal element stands in, and the
       datasheet takes its figures from the system benches.
     - not covered by a check. Each of ``ota_ac``, ``ota_cmfb`` and ``noise`` says beside its
       figure which ideal element stands in, and the datasheet's results come from the system
       benches

The review of the first landing also noted that a difference in k or timing between the branches A
and B of one switch puts a spur at fs/2 − fin. Their boost capacitors share one centroid in the
layout and their wiring to G is mirrored (doc/bootstrap.rst). The ``sfdr`` bench covers it on the
extracted core at every corner in the CI run, and no bench measures the spur on its own.

Review of the second and third landings
---------------------------------------

The drawn switch core, the corners and mismatch, the model, the faults and the datasheet were
reviewed by reading their netlists, decks, extracted netlist, notes and model, with one short
stand-in run of the kit flip-flop alone. Each case was reproduced with the shortest bench before
it was mended. The CI run in the last column is the sign-off run of CI on a clean clone of commit
d846eb3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The static model deck set each level 50 ns into the hold before its own track, so every
       read carried the hold feedthrough of the next step. The model showed an HD2 of −89.8 dBc
       that the transistor record does not have.
     - major
     - Each level is set 5 ns into its own track and held through its read, six levels between
       seven zero reads, and the gain is fitted over all levels. The spread of the zero reads is
       printed as the table's error (0.28 µV at tt). The same sweep in the opposite order gives
       the same table within that error, and the model's HD2 at tt is now −128 dBc.
     - ``model`` at every corner, CI run; the reverse sweep is a scratch run at tt and ss_cold
       (doc/notes/model-agreement.md, doc/notes/model-static-deck.md)
   * - D2
     - The input-capacitance tables came from a deck driven by the judged 31/64 fs sine, and the
       slope cut was kept after trying others against the agreement figure.
     - major
     - The input deck now drives the switch core from clock_gen with input ramps at fixed slopes
       and reads the current that the input keeps drawing, rising and falling, with no cut. At
       tt the model bench also runs a validation record at 13/64 fs and 0.5 Vppd, from which no
       parameter is taken. The input's extra charge while rising comes from the idle branch's p node,
       which lags the input. The sixth attempt carries it as a capacitor charged through its pMOS,
       from a block deck of the idle branch alone, and meets the row at tt (0.20 dB) and ff_cold
       (0.70 dB) (doc/notes/model-agreement.md).
     - ``model`` at every corner, rows ``model_agreement`` and ``model_validation``, CI run.
       Open: model_agreement at ss_hot and ss_cold and model_validation at tt are unmet and listed
   * - D3
     - The top bench ran the logic's gates in Icarus while the specification judges calibration
       on the whole circuit on transistors, the power row missed the gates' switching, and an
       unknown logic output reached the analog side as half the supply.
     - major
     - ``top`` runs every block on transistors, the synthesised gates included, at every corner.
       ``top_mc`` runs the same stimulus with the gates in Icarus for the 16 mismatch samples.
       Its logic wrapper drives a flag while any output is unknown, and the post fails the run
       when the flag is ever high. A scratch run with one flip-flop's D input tied unknown
       stopped at 900.87 ns with that error.
     - ``top`` at every corner and ``top_mc`` over 16 samples, CI run; the unknown flag by
       tests/test_post.py and the scratch run in doc/notes/top-logic-cosim.md
   * - D4
     - The locked stress row is out of reach with kit cells. The IP's own devices reached
       1.384 V at tt (sc_cmfb's hold NOR) and 0.530 V of forward bias at ss_cold (a J clamp in
       the supply ramp).
     - major
     - sc_cmfb's hold NOR was reordered and no longer takes rdy_n, so sc_cmfb stays within
       1.303 V at tt. The comparator latch gained a dummy inverter on q and a small equalizer
       between its precharged nodes. The switch core's x_b buses were moved a layer away from
       the x buses behind a vdd shield, so its transfer drivers stay within the supply, and
       stress_own is met at tt (1.314 V, on clock_gen's up NAND). clock_gen pulls both select
       lines low while pd is high, and each J clamp sits in the W well with a capacitor from W
       to vdd, so the switch core's forward bias in the supply ramp is 0.338 V at ss_cold. pd
       also empties ota_fc's cascode gates, holds flip open and ties the top plates to vref, so
       no summing node or top plate is forward-biased at pd or in the ramp-down, and
       stress_forward is met at every corner (0.392 V at ss_cold). The datasheet names the pairs
       scanned (gs, gd, ds, sb, db) and says that gate-to-bulk is not among them.
     - ``stress`` at every corner, rows ``stress_own`` and ``stress_forward``, CI run, and
       attempts 6 to 14 in doc/notes/stress-attempts.md. The margins are small (6 mV and 8 mV)
   * - D5
     - The 10,000-draw calibration had a mean of −0.120 mV. Mismatch sample 11 went from 0.165 mV
       before calibration to 0.807 mV after, and the two logic views took its first decision
       differently. The top reads at reltol 1e-3 had no measured bound.
     - medium
     - The mean was the rounding of the two codes' mean, up by half a step whenever their sum is
       odd. cal_sar now keeps the half step with its half output after calibration, and the
       10,000 draws give +0.003 mV (+0.0027 mV in a rerun after the comparator's readout
       change). Sample 11's comparator had an offset of its own in each
       swap state, because the strobe's kickback crossed the swap gates. The swap gates are now
       0.5 µm long. A pair of top runs at tt, reltol 1e-3 and 1e-4, differs by 0.013 mV in
       offset and 0.012 mV in hold error with the gates in Icarus and a 2 ns step, and a second
       pair on today's deck (gates on transistors, 0.5 ns step) by 0.014 and 0.013 mV, which is
       stated beside the offset figures. Sample 11
       still ends half a step apart between the two logic views, because its last swapped
       decision falls on the threshold (−1.065 against −1.075 mV held). Sample 12 stopped
       with 'timestep too small' after a strobe, because a slow decision raised both inputs of
       the comparator's set-reset latch at once. Its readout inverters now trip below the latch's
       metastable point (doc/notes/comparator-latch-set-and-reset.md).
     - ``logic`` (cases that fail on the rounded mean), ``top_mc`` over 16 samples, CI run;
       ``make calibration`` outside CI; the reltol pair in doc/notes/top-reltol-bound.md
   * - D6
     - The noise and stability benches used the fixture's track network with an ideal gate
       source and no switch core in the hold loop, ron used ideal phases, and the README said
       that every bench simulates the extracted core.
     - medium
     - The stability bench now carries the extracted switch core, off, on xp and xn, its phases
       and gates tied to their hold levels (81.75° and 90.45° at tt). Each stand-in is named
       beside its figure in the README, the datasheet, the bench and the about text of the
       project's rows.
     - ``stability`` at every corner and the planted folding-cascode fault, CI run
   * - D7
     - The extracted core has 19.4 fF of wiring from inp to xp across each sampling switch, and
       branch B couples 0.63 fF to kq where branch A does not. Hold feedthrough is not a
       datasheet figure.
     - medium
     - Not mended here. The feedthrough bench and the layout change are open.
     - not covered. Open in signoff/pending (switch_core-feedthrough)
   * - D8
     - th_model.sv fell back to defaults when a parameter was missing, and meas.spectrum returned
       a negative SFDR when the largest bin was not the signal.
     - minor
     - The model stops with an error naming the missing parameter or table, and the spectrum
       raises when a spur exceeds the signal. Each has a test that fails on the old behaviour.
     - tests/test_model_params.py and tests/test_spectrum.py, CI run
   * - D9
     - A converter holding its last sample misses settling at ss_hot, and the settling figures
       omit the comparator's load.
     - medium
     - The datasheet requires a load with no differential charge and names th_path alone beside
       the figures.
     - not covered or rerun
