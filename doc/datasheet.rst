Bistane track-and-hold
======================

Bistane is a differential flip-around track-and-hold for IHP SG13G2 on the 1.2 V sg13_lv
devices. It samples a 1.0 Vppd input at 5 MS/s onto 2.0 pF MIM capacitors through two
bootstrapped NMOS switches and holds the sample on the outputs of a gain-boosted folded-cascode
amplifier, which drives the 2 pF sampling capacitors of a 12-bit column converter. After reset a
successive-approximation loop trims the offset through a 6-bit charge-injection DAC, reading the
held output with a StrongARM comparator.

Each sampling switch is boosted to vin + k·VDD by a two-branch, cross-clocked charge pump that
keeps every device within the supply (doc/bootstrap.rst). The branches serve alternate samples, so
each boost capacitor recharges over a whole period while the other serves.

Block diagram
-------------

::

               vref ─► ref_div ─► vcmi, vcmo, dac_lo, dac_hi
              ibias ─► bias_gen ─► amplifier and comparator biases
    clk, pd, cal_en ─► clock_gen ─► phases

    inp ─► switch_core ─xp─┤Cs├─sp─┬─► ota_fc ──┬─► outp ─┬─ 2 pF
    inn ─►  (2 switches) ─xn─┤Cs├─sn─┤   +sc_cmfb  ├─► outn ─┴─ 2 pF
           th_core: Cs, bottom-plate, flip, output-short and calibration switches
           trim_dac ─► sp, sn          comparator ◄─ outp, outn
           cal_sar (kit standard cells) ◄─► comparator, trim_dac, clock_gen ─► cal_done

The switch core is drawn and every bench simulates its extracted layout. The other blocks are
simulated from their schematics. cal_sar is SystemVerilog, synthesized to kit standard cells.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - inp, inn
     - input
     - differential input, 0.6 V common mode, tracked while clk is high
   * - outp, outn
     - output
     - held differential value at 0.55 V common mode
   * - clk
     - input
     - 5 MHz, 50% duty, high = track, the falling edge samples
   * - rst_n
     - input
     - active low, asynchronous. Calibration starts when it is released.
   * - pd
     - input
     - active high power-down: bias off, switches released, outputs pulled to vss, top plates
       held on vref with the hold phase suppressed, calibration held in reset
   * - vref
     - input
     - 0.6 V reference
   * - ibias
     - input
     - 10 µA bias current sunk into the IP
   * - cal_done
     - output
     - high once calibration has finished, until the next reset or pd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - −40 to 85 C
   * - Sample rate
     - 5 MS/s (clk 5 MHz, 50% duty)
   * - Input
     - 1.0 Vppd differential at 0.6 V common mode, 0.35 to 0.85 V per side, from 200 Ω per side
   * - Reference vref
     - 0.6 V, decoupled on chip
   * - Bias ibias
     - 10 µA sunk into the IP
   * - Load
     - 2 pF per side to vss, connected from the start of hold with no differential charge on it
   * - Input, reference and bias pins
     - between vss and vdd at all times, also while vdd ramps up or down

Usage rules
-----------

The IP is powered up and down in this order:

1. vdd ramps up with pd high. inp, inn, vref and ibias follow the supply and never exceed vdd.
2. clk runs. pd and rst_n can be released on the same edge. pd acts only at a hold boundary, and
   the bias, common mode and boost nodes settle within 10 cycles of its release.
3. Calibration runs from the later of the rst_n and pd releases, and cal_done rises 24 cycles after
   it. The offset is trimmed from then on.
4. Before vdd is removed, pd must be high over at least one falling edge of clk, so that no boost
   capacitor is left charged. vdd then ramps down with the inputs following it.

Every input, ibias included, reaches PMOS diffusions in wells on vdd, which would be forward-biased
if the input led the supply. The n-well to substrate diode of each boosted well reaches
vin + k·VDD. It is no device terminal pair and is not counted by the device voltage scan.

The converter must connect its 2 pF per side from the start of hold, and its sampling switch must
open between 80 ns into hold and the next rising edge of clk. Its capacitors must carry no
differential charge when they connect, for example shorted together or reset to a common level
while clk is high. A load that still holds its previous sample fails the settling row at ss_hot. A
load connected only at 80 ns pulls the output back and leaves too little time to settle again.
Every bench keeps the 2 pF connected through track and hold, where the output short clears it.

Operation
---------

While clk is high the serving branch lifts the switch gate to vin + k·VDD and the top plates
follow the input, while the bottom-plate switches tie the summing nodes to vcmi (0.30 V). At the
falling edge the bottom-plate switches open first, which fixes the sampled charge independently
of the input. The input switches then open, the flip switches connect each capacitor's top plate to
the amplifier output of its side, and the trim DAC steps once. The output is valid 80 ns after the
falling edge until the next rising edge.

clock_gen derives every phase from clk through one tapped delay line, so each step follows the one
before it by one stage. A stage, and so each dead time, is 0.81 to 1.10 ns at tt, 1.27 to 1.85 ns
at ss_cold and 0.59 to 0.76 ns at ff_cold (clock_gen bench, schematic, signoff sim). The phases of
the switch core and their node voltages are in doc/bootstrap.rst.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Edge
     - Delay
     - Action
   * - clk↑
     - 1 stage
     - trim DAC step ends
   * -
     - 2 stages
     - flip switches open, at least 1.5 ns after clk↑ (2.47 ns at tt, 4.22 ns at ss_cold, clock_gen
       bench, schematic), after the comparator has decided in calibration
   * -
     - 3 stages
     - bottom-plate, output-short and calibration switches close
   * -
     - 4 to 6 stages
     - release gate kicked up, serving branch connects its boost capacitor to the gate, middle
       node of the release to vdd
   * -
     - 7 to 8 stages
     - serving branch bottom plate to vin, so the gate reaches vin + k·VDD and the input is tracked
   * - clk↓
     - 0
     - bottom-plate switches open (sampling instant)
   * -
     - 1 to 3 stages
     - bottom plate released from vin, output and calibration shorts open, transfer off
   * -
     - 4 to 5 stages
     - gate returns to vdd and is released, input switches open
   * -
     - 6 stages
     - flip switches close, hold starts
   * -
     - 7 stages
     - trim DAC steps, branch select and modes latched
   * -
     - 80 ns
     - output settled, the converter may open its sampling switch from here until clk↑

Calibration
-----------

Calibration starts from the later of rst_n↑ and pd↓. The input switches stay released and a
switch pair ties both top plates to vref in track, so the circuit samples zero. The logic waits
10 cycles, then runs a 6-bit search with the comparator inputs swapped (each decision inverted)
and a 6-bit search direct, one bit a cycle, and applies the mean of the two codes to half a step.
When their sum is odd the code is rounded up and half stays high after calibration, which takes
the trim back down by half a step.
The comparator fires at the rising edge on the hold set up by the trial code of the falling edge
before, and the next trial code is registered at the following falling edge.
During both searches the trim DAC holds the trim half a step low (cal_sar's half output), so each
search returns the nearest code rather than its floor.
cal_done rises 24 cycles after the release. The held output of the wait cycles is the offset
before calibration given in the results.

The comparator's input-referred noise, which devices silent in transient do not show, is
estimated at 290.5 µV rms at tt and 291.7 µV at ss_hot from .noise (comparator_noise bench,
schematic, signoff sim, runs build/runs/cmpn_d_tt and build/runs/cmpn_d_ssh, with the skewed
readout inverters), within its 0.3 mV budget, and it is not in the offset figures above.

.. include:: results.rst

Open rows
---------

The device voltage scan takes, for every MOS device of the IP and of the kit cells in the
circuit, the largest magnitude over every time point of its gate-source, gate-drain,
drain-source, source-to-bulk and drain-to-bulk voltages. Gate-to-bulk is not among the pairs
scanned, and resistors and MIM capacitors are not scanned. Forward bias is taken from the
source-to-bulk and drain-to-bulk pairs alone, signed by the device's polarity. The locked row,
every device included, is out of reach: the kit flip-flop sg13g2_dfrbpq_1 that makes cal_en
lifts its inner nodes past the rails by its own construction, to 1.409 V at tt and 1.553 V at ff_cold alone, and at ff_cold the
supply itself equals the 1.32 V limit. The IP's own devices are held by the project's rows.
In the clean-clone CI run of commit d846eb3 (extracted switch core) stress_own is met at tt
(1.314 V, on clock_gen's up NAND), ss_hot (1.178 V) and ss_cold (1.207 V). At ff_cold, where the
supply equals the limit, the IP's own devices reach 1.456 V and stand 0.136 V above the supply
(stress_own_fast, printed). stress_forward is met at every corner, at most 0.392 V at ss_cold, on
clock_gen at the end of the ramp-down. The margins at tt and ss_cold are small (6 and 8 mV). The
attempts are in doc/notes/stress-attempts.md, and every unmet row is listed in signoff/pending.

The model rows are in the Model section below.

Spectrum and settling
---------------------

The spectrum below is that of the held samples at ss_cold, the worst SFDR corner, and the settling
plot shows both full steps at tt on th_path alone. Both, the generated result tables and the offset
plot come from the clean-clone CI run of commit 1e8fa15 with the extracted switch core
(``make plots``), and the spectrum is that of the transistor record that the model bench runs. The
other sections cite the clean-clone CI run of commit d846eb3, which gave the same figures and the
same three plots to the byte.

.. image:: sfdr_spectrum.png

.. image:: settling.png

Power
-----

The top bench measures the whole IP at tt, 1.2 V and 5 MS/s, from vdd and vref over four cycles
after calibration, with every block on transistors, the calibration logic's gates included. It
gives 0.4586 mW against the 1.0 mW limit in the clean-clone CI run of commit d846eb3 (extracted switch core). No bench
measures power by block in the whole circuit. The block figures below are estimates from each
block's own bench at tt, run alone on its schematic with signoff sim, and they are not a breakdown
of the measured figure.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Block
     - Current
     - Power (estimate)
     - Source
   * - ota_fc with its gain boosters
     - 322 µA from vdd
     - 0.39 mW
     - ota_ac bench, ideal common-mode servo in place of sc_cmfb
   * - bias_gen
     - 29.4 µA, ibias included
     - 0.035 mW
     - ota_ac bench
   * - ref_div
     - 8.06 µA from vref
     - 0.005 mW
     - ref_div bench
   * - clock_gen and the switch core's pumps
     - 20 µA from vdd
     - 0.025 mW
     - scratch run at tt without the th_core gate loads

The comparator is clocked only during calibration, and the calibration logic is idle after
cal_done. Neither has a power estimate of its own.

Model
-----

The real-number SystemVerilog model (model/th_model.sv) follows the hold path sample by sample.
In track each sampling capacitor charges through the 200 Ω source, its switch and the bottom-plate
switches, with the top-plate junctions on the switch side. The time constant is taken from the
measured tables at the input of each moment and integrated exactly over each step of the input.
Each switch input also draws a current c·dv/dt beyond its sampling capacitor, with one measured
capacitance while the input rises and another while it falls. Through the source that current
moves the input that the top plate follows. The capacitance is that of the whole switch input,
since the input deck measures it without th_core.
At the falling edge of clk the bottom plates fix the charge, and the injection measured at that
differential input and a seeded kT/C draw are added. In hold the flip-around gain is applied with
the amplifier's gain at its own output and the feedback factor of the summing node, then the
offset, the trim DAC's level for the code 10 ns into hold and the fraction of the step still left
80 ns into hold. The trim DAC is a sum of unit steps about code 32, each with its own error, and
half lowers it by half a step. The comparator adds its offset and a seeded noise draw at each
rising edge and swaps its inputs while swap is high.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Block run (benches/model/, benches/)
     - Content
   * - on-resistance over the input
     - ron.sp
     - extracted switch core with ideal phases, 100 µA probe at eleven levels per side
   * - bottom-plate resistance, Cs, top-plate junctions
     - bottom.sp
     - th_core in track, .op and .ac at eleven levels
   * - input capacitance beyond Cs, rising and falling
     - input.sp
     - extracted switch core driven by clock_gen, cap_cmim loads, input ramps at 4 mV/ns through
       200 Ω read 99 ns into track at nine levels from 0.40 to 0.80 V, rising and falling
   * - offset, gain over the swing, injection, settling
     - static.sp
     - th_path, six levels from −0.5 to +0.5 V between seven zero reads, each set 5 ns into its own
       track and read 80 ns into hold, gain fitted over all levels, one hold stretched
   * - feedback factor, sampled noise
     - noise.sp
     - the noise bench's cp/cs and its track and hold estimate
   * - trim step
     - blocks/trim_dac.sp
     - the trim_dac block bench
   * - comparator offset and noise
     - blocks/comparator.sp, blocks/comparator_noise.sp
     - offset at the corner, noise estimate from .noise

None of these decks is driven by the judged record. The model bench (``model`` in
signoff/bistane.toml) runs them through the sign-off header and netlist at each corner, two
ngspice processes at a time, writes params.json into its run folder, runs the model in Icarus on
the 64-sample record at 31/64 fs without noise (the transistor transient is noiseless) and on a
4096-point record at 2039/4096 fs with noise, and runs the 64-sample record on transistors
(benches/sfdr.sp). The sfdr and sfdr_slow_70 rows read that transistor record. At tt it also runs
a validation record at 13/64 fs and 0.5 Vppd on both, a tone and amplitude from which no
parameter is taken. It prints sfdr_model_db, sfdr_transistor_db, sfdr_delta_db, amplitude_v,
sndr_4096_db and, at tt, validation_delta_db. A record whose held amplitude is more than 5% off
its input, or whose largest bin is not the signal, fails, and so does a missing or garbled block
result or a missing model parameter.

In the clean-clone CI run of commit d846eb3 the model bench gave, model against transistors: 84.50
against 84.30 dB at tt, 88.95 against 83.18 dB at ss_hot, 80.91 against 77.42 dB at ss_cold and
86.49 against 87.19 dB at ff_cold. model_agreement is met at tt (0.20 dB) and ff_cold (0.70 dB)
and missed at ss_hot (5.78 dB) and ss_cold (3.49 dB), where the model's HD3 stays below the
transistors'. The validation record at tt gives 104.91 against 111.58 dB and misses by 6.67 dB.
sndr_4096_db is 70.10, 69.29, 69.17 and 70.90 dB (model). The model carries the idle branch's p
node as a capacitor charged through its pMOS, from a block deck of the idle branch alone. Six
attempts and what is left are in doc/notes/model-agreement.md: at ss_cold the node's well is not
yet in the idle deck, and at ss_hot the input deck holds its input flat through the gate's rise,
which the record does not.

The planted fault of the boost capacitors (each unit drawn 6 µm a side in schematic and layout)
raises the on-resistance table of the extracted core at tt from 12.2 to 14.7 Ω to 40 to 1,244 Ω
over the input, and the model's SFDR at tt from 89.8 to 47.6 dB with every other parameter of the
tt run kept (scratch run of the ron deck on the faulted extracted core of the fault's own sign-off
run, then the model). In the sign-off run the fault is caught by the ron row of
signoff/switch_core.toml.

Calibration over 10,000 draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make calibration`` runs cal_sar on the model 10,000 times outside CI, each part with its own
draw of the hold-path offset (σ 1.20 mV, the 16 mismatch samples of top_mc in the clean-clone CI
run of commit d846eb3), the comparator offset (σ 1.56 mV, its 16-seed mismatch run in
doc/notes/comparator-mismatch-offset.md, with the earlier 0.13 µm swap switches), a trim step of
0.494 mV (trim_dac, tt) with each unit step off by a drawn error of σ 2%, the comparator noise of
290.5 µV rms (comparator_noise bench after the readout change) and the sampled noise of 107.8 µV
rms (noise bench of the same CI run), all at tt. The other model parameters are those of a tt run
of the model bench (tests/cases/model_tt.args, sixth model attempt). The 2% step spread is
assumed, because no mismatch run of the trim DAC exists, and the comparator's offset spread has
not been rerun with the 0.5 µm swap switches. Every draw is written to build/model/calibration.txt.
The table below comes from a run of ``make calibration`` with these figures (DRAW_FIGURES in the
Makefile), made after the CI run of commit d846eb3.

.. list-table::
   :header-rows: 1

   * - Calibrated offset over 10,000 draws (model)
     - Value
   * - mean
     - +0.0027 mV
   * - σ
     - 0.225 mV
   * - largest magnitude
     - 0.829 mV
   * - draws beyond 1 mV
     - 0

The logic before the half-step mean gave a mean of −0.120 mV, σ 0.264 mV and a largest magnitude
of 0.970 mV, with the figures of that time (hold-path σ 1.31 mV, comparator noise 304 µV). It rounded the mean of the two codes up whenever their sum was odd,
which happens in about half the parts because the comparator's offset spans several trim steps,
and so moved the trim by a quarter of a step on average (doc/notes/cal_sar-mean-half-step.md).

Blocks against their budgets
----------------------------

Each block was run alone at tt and the corners named, with ``signoff sim signoff/bistane.toml BENCH
--corner CORNER`` on its schematic, outside the sign-off run. The switch core row comes from the
extracted core in the sign-off run of its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 12 28 42 18

   * - Block
     - Budget
     - Figure
     - Bench
   * - switch_core
     - Ron ≤ 60 Ω, ΔRon ≤ 5 Ω over 0.35 to 0.85 V
     - 20.00 Ω and 4.80 Ω at ss_cold, 21.93 Ω at ss_hot, 14.76 Ω at tt, extracted core with ideal phases (largest gate 2.047 V at ff_cold)
     - switch_ron (switch_core.toml, clean-clone CI run of commit d846eb3)
   * - clock_gen
     - dead times 0.5 to 2 ns
     - 0.81 to 1.10 ns at tt, 1.27 to 1.85 ns at ss_cold, 0.59 to 0.76 ns at ff_cold
     - clock_gen
   * - th_core
     - flip switch ≤ 2.5 kΩ at 0.55 V and ss_cold, calibration short ≤ 7 kΩ
     - 1.76 kΩ and 2.8 kΩ at ss_cold (scratch deck of the two transmission gates), sp to sn short in track 0.32 kΩ at ss_cold
     - none
   * - ota_fc
     - gm ≥ 0.6 mS, A ≥ 66 dB at the centre and ≥ 60 dB at ±0.25 V per side at the slow corners, ≤ 340 µA
     - 1.49 mS, 71.8 and 65.5 dB at ss_hot, 78.2 and 76.4 dB at ss_cold, 322 µA at tt (ideal common-mode servo in the bench)
     - ota_ac
   * - sc_cmfb
     - CM error ≤ 10 mV
     - 0.19 mV at tt, 80 ns into hold (ideal servo beside it in the bench)
     - ota_cmfb
   * - bias_gen
     - ≤ 50 µA with ibias
     - 29.4 µA
     - ota_ac
   * - ref_div
     - ≤ 10 µA
     - 8.06 µA (vcmi 0.300 V, vcmo 0.549 V)
     - ref_div
   * - trim_dac
     - LSB 0.5 mV, span ±16 mV, ≤ 0.25 pF a node
     - 0.494 mV, half step −0.4996 LSB, 190.8 fF on sp and 192.2 fF on sn at tt
     - trim_dac
   * - comparator
     - offset σ ≤ 2 mV, noise ≤ 0.3 mV rms
     - 0.0688 mV without mismatch, the same swapped, output 2.17 ns after the strobe at tt and 3.17 ns at ss_cold (latch decided by 0.55 and 0.77 ns), noise 290.5 µV at tt and 291.7 µV at ss_hot (estimate from .noise)
     - comparator, comparator_noise
   * - cal_sar
     - cal_done at cycle 24
     - cycle 24
     - logic (Icarus)

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the ranges (``make -j8
crossings``, schematic, signoff sim): fast devices at the low supply and hot, slow devices at the
high supply and cold, and the MOS devices with the passives on the opposite corner.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Budget
     - ff, 1.08 V, 85 C, passives bcs
     - ss, 1.32 V, −40 C, passives wcs
     - ss, 1.08 V, 85 C, passives bcs
     - ff, 1.32 V, −40 C, passives wcs
   * - switch Ron, ΔRon over 0.35 to 0.85 V (Ω, switch_ron)
     - ≤ 60, ≤ 5
     - 18.2, 2.74
     - 11.3, 1.59
     - 21.4, 4.01
     - 10.7, 1.22
   * - dead times (ns, clock_gen)
     - 0.5 to 2
     - 0.71 to 0.99
     - 0.93 to 1.21
     - 0.93 to 1.47
     - 0.80 to 0.99
   * - amplifier gain at the centre, at ±0.25 V per side (dB, ota_ac)
     - ≥ 66, ≥ 60
     - 70.2, 65.9
     - 79.2, 78.2
     - 69.3, 65.9
     - 79.2, 77.3
   * - amplifier and bias current (µA, ota_ac)
     - ≤ 340, ≤ 50
     - 327.7, 29.6
     - 314.2, 29.1
     - 312.8, 29.1
     - 329.2, 29.8
   * - phase margin DM / CM (°, ota_cmfb)
     - ≥ 60 / 45
     - no figure
     - no figure
     - 80.5 / 88.7
     - 82.8 / 88.3
   * - common-mode error (mV, ota_cmfb)
     - ≤ 10
     - 4.30
     - no figure
     - 9.23
     - 1.40
   * - comparator offset without mismatch, strobe to output (mV, ns, comparator, rerun with the skewed readout)
     -
     - 0.069, 2.26
     - 0.068, 1.98
     - 0.074, 3.39
     - 0.066, 1.45
   * - trim step, span (mV, trim_dac)
     - 0.5, ±16
     - 0.449, −14.4 to +13.9
     - 0.540, −17.3 to +16.7
     - 0.449, −14.4 to +13.9
     - 0.540, −17.3 to +16.7
   * - reference divider current (µA, ref_div)
     - ≤ 10
     - 8.84
     - 7.41
     - 8.83
     - 7.41

The ota_cmfb block bench gave no figure at two crossings. At the fast, low-supply, hot crossing its
loop-gain probes found no unity crossing, and at the slow, high-supply, cold crossing its operating
point failed. The bench closes the loop with an ideal common-mode servo beside sc_cmfb. The system
stability bench at the same two crossings gives 80.5° / 90.9° and 82.3° / 89.8° (stability, signoff
sim), so both loops are stable there. The trim step moves with the passive corner. With bcs passives
the span narrows to about ±14 mV, which is at the 4σ range that the trim must cover and below the
±16 mV budget. Its cause has not been analysed yet. Both are listed in signoff/pending.

Layout
------

The switch core is drawn in Magic (layout/switch_core.tcl, ``make layout``) and occupies
29,747 µm² (197 × 151 µm). The two switches are mirror images about the vertical axis, and
the two branches of each switch mirror images about the horizontal axis. The 16 boost-capacitor
units form a 4 × 4 array in the middle, with the A and B units of each side in a checkerboard
about one centroid. The last clock drivers lie in one row on the south edge (A phases and
release) and one on the north edge (B phases and kick). The core passes the kit's DRC deck and
LVS against its schematic, and its extracted netlist (capacitance only, 1027 fF of wiring) is the
one that every bench simulates. The other blocks are not drawn yet and are simulated from their
schematics. doc/bootstrap.rst describes the floorplan and its matching.

.. image:: switch_core_layout.png

