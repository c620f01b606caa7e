Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
They worked concrete cases through it at the worst corner and reported faults that they could show.
A second reading of the plan added cases S1 to S3. Every case below has its fix in the design or
in the datasheet, or is listed as open in ``signoff/pending``. R8 and S2 are still open.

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
     - ``stress`` at ff_cold (input 0.85 V on the idle turn), ``switch_ron``
   * - R2
     - A single PMOS releasing G to vss sees G = vin + k·VDD (2.05 V at ff_cold) while off.
     - blocker
     - G is released through a PMOS to a middle node M, held at VDD while G is boosted, then an
       NMOS to vss. The PMOS gate is tied to G while boosted and kicked below it to release.
     - ``stress``, every corner
   * - R3
     - A kicked level-shifter output floats at the level it had when kicked, so the transfer gate
       sees 2.05 V and the recharge gate 1.44 V at 1.32 V.
     - blocker
     - The transfer gate rides on its own bottom plate. The recharge gate is reset to VDD and then
       kicked, so its on-level is 0 V.
     - ``stress``, every corner
   * - R4
     - A 5/10 µm transmission gate measured 13.8 kΩ at 0.55 V, ss_cold and 1.08 V. In the hold
       loop this puts a pole near the crossover.
     - major
     - The flip switches are 40/80 µm transmission gates (1.76 kΩ at ss_cold, 88 Ω at tt). The
       calibration short is 12/24 µm (2.8 kΩ at ss_cold, under the 7 kΩ that settles 0.05 mV).
     - ``stability`` and ``settle`` at ss_cold
   * - R5
     - With pd and rst_n released on one edge, the swapped pass could decide its MSB before the
       circuit has started. pd asserted mid-calibration could run the codes to a rail.
     - major
     - cal_sar is held in reset while pd is high and waits 10 cycles from the later release.
     - ``top`` (release on one edge), ``make logic`` (pd mid-calibration)
   * - R6
     - cal_en changes inside the f1 window, so f2 can lift T under a released G (1.65 V on the
       transfer PMOS). rst_n or pd between f1 and f2 does the same.
     - major
     - pd and cal_en reach the switches only through clock_gen, retimed into hold, and gate f1,
       f2 and e1 together.
     - ``stress`` with calibration entry, exit and a reset inside calibration
   * - R7
     - Clock stopped high and VDD ramped to 0 leaves 2.05 V on the boost capacitor across the
       recharge PMOS.
     - minor
     - The datasheet requires pd high for one falling clock edge before vdd is removed.
     - ``stress`` with a supply ramp-down after pd
   * - R8
     - At 1.32 V every rail-to-rail device sits at the limit, and a fast edge lifts a kit cell's
       output or a node inside a kit flip-flop above VDD.
     - major
     - The stress scan counts every excursion at every time point, kit cells included, with no
       filter, and prints the worst pair inside a kit flip-flop on its own. Still open: at tt the
       scan finds 1.41 V inside the kit flip-flop and up to 1.475 V in the CMFB switches at clock
       edges. The row is unmet and listed.
     - ``stress`` (flop_vmax_v), ``signoff/pending``
   * - R9
     - A top run with about 2,000 PSP devices may take 10 to 20 minutes, which puts CI past its
       aim.
     - major
     - The top bench is held to 44 cycles. The first top run did not finish in 30 CPU minutes, so
       the logic was trimmed from 1,560 to 1,196 devices, and the stress bench moved to the hold
       path with a kit flip-flop making cal_en (doc/notes/top-cpu-time.md).
     - CPU time of ``top`` at tt, recorded in the README
   * - R10
     - β is about 0.80 and the load at ss about 3.0 pF, so τ is 6.3 ns. The SFDR contributions
       in phase give −68.9 dBc, not 70 dB.
     - minor
     - Budgets redone with β = 0.80, 3.0 pF and 85 C.
     - ``settle``, ``noise`` and ``sfdr`` at the slow corners
   * - R11
     - A plain folded cascode reaches only 49 to 52 dB at ss_hot.
     - major
     - Gain-boosted cascodes are the baseline. Gain is recorded at ss_hot and ss_cold.
     - ``ota_ac`` at both slow corners, ``top`` function rows
   * - R12
     - Events bundled in one step have no order and can strand G at 2.05 V, crowbar the boost
       capacitor or short the input to ground.
     - major
     - Each event is split into ordered steps with dead times (doc/bootstrap.rst).
     - ``clock_gen`` dead times, ``stress``
   * - R13
     - The comparator strobe and the opening of the flip switches both happen at clk↑, so the
       comparator integrates a collapsing input.
     - medium
     - The flip switches open 2.47 ns after clk↑ at tt (4.22 ns at ss_cold), after the
       comparator's 0.63 ns decision (1.05 ns at ss_cold).
     - ``clock_gen`` (flip_delay_ns), ``comparator`` (decide_ns), ``top`` offset
   * - R14
     - The swapped pass runs to code 0 or 63 unless the FSM inverts its decisions.
     - medium
     - The swapped pass inverts each decision.
     - ``make logic``, ``top`` offset
   * - R15
     - No device drives a branch's bottom plate to vin without shorting the input or passing too
       little at 0.85 V.
     - medium
     - Each branch has its own transmission gate to vin, sized for 0.85 V at ss_cold.
     - ``sfdr`` and ``stress`` at ss_cold
   * - S1
     - The sfdr row is defined on the extracted switch core, but the bench runs the schematic, so
       a layout that adds capacitance to G and T would pass unseen.
     - major
     - Not built yet. The switch core is not drawn, so the sfdr figure is the schematic's. The
       layout stays open in ``signoff/pending`` until the drawn switch core gets its layout key,
       which makes the sign-off simulate its extracted netlist in the ``sfdr`` deck.
     - ``switch_core-layout`` in ``signoff/pending``
   * - S2
     - Node M rising when the release ends forward-biases the well of the G-release PMOS (p+ at
       1.32 V, well at 0.45 V) every cycle, and a voltage-only stress row passes it.
     - major
     - Still open. The case holds: the stress scan measures 0.845 V of forward bias on the release
       PMOS about 4.6 ns after clk↑ at tt. The scan now reports the largest forward bias of any
       source or drain junction, held to 0.4 V by the project's own row ``stress_forward``, which
       is unmet and listed until M is made to rise after G reaches k·VDD.
     - ``stress``, row ``stress_forward``
   * - S3
     - A converter that connects its 2 pF only at 80 ns into hold pulls the output back and
       leaves 20 ns to settle again.
     - major
     - The datasheet requires the converter's capacitors to be connected from the start of hold
       and its sampling switch to open between 80 ns into hold and clk↑.
     - every bench keeps the 2 pF load connected
