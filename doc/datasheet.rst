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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - −40 to 85 C
   * - Sample rate
     - 5 MS/s (clk 5 MHz, 50% duty)
   * - Input
     - 1.0 Vppd differential at 0.6 V common mode, 0.35 to 0.85 V per side
   * - Reference vref
     - 0.6 V, decoupled on chip
   * - Bias ibias
     - 10 µA sunk into the IP
   * - Input and bias pins
     - between vss and vdd at all times, also while vdd ramps up or down

Ports
-----

.. list-table::
   :header-rows: 1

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
     - held differential value at 0.55 V common mode. The converter's 2 pF per side must be
       connected from the start of hold, and its sampling switch must open between 80 ns into
       hold and clk↑.
   * - clk
     - input
     - 5 MHz, high = track, the falling edge samples
   * - rst_n
     - input
     - active low, asynchronous. Calibration starts when it is released.
   * - pd
     - input
     - active high power-down: bias off, switches released, outputs pulled to vss, calibration
       held in reset
   * - vref
     - input
     - 0.6 V reference
   * - ibias
     - input
     - 10 µA bias current sunk into the IP
   * - cal_done
     - output
     - high once calibration has finished, until the next reset or pd

No input, ibias included, may be driven above vdd, also while the supply ramps up or down.
Each input reaches PMOS diffusions in wells on vdd, which would otherwise be forward-biased.
Before vdd is removed, pd must be high for one falling edge of clk, so that no boost capacitor is
left charged. The n-well to substrate diode of each boosted well reaches vin + k·VDD. It is no
device terminal pair and is not counted by the device voltage scan.

Operation
---------

While clk is high the serving branch lifts the switch gate to vin + k·VDD and the top plates
follow the input, while the bottom-plate switches tie the summing nodes to vcmi (0.30 V). At the
falling edge the bottom-plate switches open first, which fixes the sampled charge independently
of the input. The input switches then open, the flip switches connect each capacitor's top plate to
the amplifier output of its side, and the trim DAC steps once. The output is valid 80 ns after the
falling edge until the next rising edge.

Calibration
-----------

Calibration starts from the later of rst_n↑ and pd↓. The input switches stay released and a
switch pair ties both top plates to vref in track, so the circuit samples zero. The logic waits
10 cycles, then runs a 6-bit search with the comparator inputs swapped (each decision inverted)
and a 6-bit search direct, one bit a cycle, and applies the rounded average of the two codes.
The comparator fires at the rising edge on the hold set up by the trial code of the falling edge
before, and the next trial code is registered at the following falling edge.
During both searches the trim DAC holds the trim half a step low (cal_sar's half output), so each
search returns the nearest code rather than its floor.
cal_done rises 24 cycles after the release.

Results
-------

All figures come from the sign-off run of CI on a clean clone of commit 6a579a1, on the benches
named in the last column, in ngspice. The switch core is simulated from its extracted layout
(capacitance only) and every other block from its schematic (xschem leaves with estimated wire
loads and junction areas, hand-written SPICE above them). No figure comes from the real-number
model, which is not built yet. Noise is an estimate from .noise in track and in hold, combined,
because ngspice has no periodic noise analysis. The ideal phases and loads of the switch_ron
bench stand in for clock_gen and the sampling capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - SFDR, 31/64 fs, 1.0 Vppd, 64 held samples, extracted switch core
     - ≥ 64 dB
     - 85.0
     - 84.0
     - 78.0
     - 88.6
     - sfdr
   * - SFDR at the slow corners (stretch)
     - ≥ 70 dB
     -
     - 84.0
     - 78.0
     -
     - sfdr
   * - settling error 80 ns after a 1.0 V step
     - ≤ 0.25 mV
     - 0.012
     - 0.075
     - 0.0095
     - 0.0024
     - settle
   * - noise, 1 kHz to 1 GHz, track and hold (estimate from .noise)
     - ≤ 130 µV
     - 107.9
     - 119.0
     -
     -
     - noise
   * - differential loop phase margin in hold
     - ≥ 60°
     - 81.8
     - 81.3
     - 72.9
     - 81.2
     - stability
   * - common-mode loop phase margin in hold
     - ≥ 45°
     - 90.5
     - 90.2
     - 90.1
     - 90.7
     - stability
   * - cycles from pd release until ready
     - ≤ 10
     - 6
     - 6
     - 8
     - 6
     - startup
   * - largest device voltage, kit cells included (unmet)
     - ≤ 1.32 V
     - 1.409
     - 1.269
     - 1.302
     - 1.553
     - stress
   * - largest device voltage of the IP's own devices (project row, unmet at tt)
     - ≤ 1.32 V
     - 1.384
     - 1.260
     - 1.291
     -
     - stress
   * - own devices above the supply (printed)
     -
     -
     -
     -
     - 0.191
     - stress
   * - largest junction forward bias (project row, unmet at ss_cold)
     - ≤ 0.4 V
     - 0.369
     - 0.377
     - 0.530
     - 0.380
     - stress
   * - input-referred offset after calibration
     - ≤ 1.0 mV
     - 0.024
     - 0.036
     - 0.035
     - 0.0035
     - top
   * - offset after calibration, largest of 16 mismatch samples at tt
     - ≤ 1.0 mV
     - 0.414 (sample 15)
     -
     -
     -
     - top
   * - offset before calibration, σ of the 16 samples (printed)
     -
     - 1.31
     -
     -
     -
     - top
   * - clock cycles from reset release to cal_done
     - ≤ 40
     - 24
     - 24
     - 24
     - 24
     - top
   * - held output against a ±0.45 V DC input after calibration
     - ≤ 2.0 mV
     - 0.149
     - 0.122
     - 0.123
     - 0.090
     - top
   * - power from vdd and vref at 5 MS/s
     - ≤ 1.0 mW
     - 0.458
     -
     -
     -
     - top
   * - calibration logic: failed checks, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     -
     - logic (Icarus)
   * - logic flow: route violations, worst setup and hold slack (slow and fast, 5% derate)
     - 0, ≥ 0, ≥ 0
     - 0, 58.74 ns, 0.101 ns
     -
     -
     -
     - flow (OpenROAD)
   * - switch on-resistance, either switch, 0.35 to 0.85 V, extracted core alone
     - ≤ 60 Ω
     - 14.68
     - 21.80
     - 19.92
     - 11.11
     - switch_ron (switch_core.toml)
   * - its spread over the input range
     - ≤ 5 Ω
     - 2.38
     - 4.33
     - 4.71
     - 1.46
     - switch_ron (switch_core.toml)

Over 16 mismatch samples at tt the offset before calibration spreads by 1.31 mV (σ, from −3.00 to
+2.13 mV, every sample at least 0.05 mV away from the nominal 0.009 mV), and the offset after
calibration stays at or below 0.414 mV. The comparator's input-referred noise, which devices
silent in transient do not show, is estimated at 306 µV rms at tt from .noise (comparator_noise,
schematic) and is not in these figures.

The device voltage scan is not met. The kit flip-flop that makes cal_en reaches 1.41 V inside at tt
and 1.55 V at ff_cold by its own construction. The IP's own worst pair is 1.384 V at tt, on the hold
NOR of sc_cmfb, whose new keepers couple the full swing of their nodes into the weak phase drives
(doc/notes/sc_cmfb-stack-keepers.md). The largest forward bias, 0.530 V at ss_cold, is a J clamp
of the switch core during the supply ramp with the boost capacitors empty. All three are listed as
open items.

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
   * - comparator offset without mismatch, decision time (mV, ns, comparator)
     -
     - −1.54, 0.78
     - 0.063, 0.66
     - −0.096, 1.06
     - −0.42, 0.46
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

The spectrum below is that of the held samples at ss_cold, the worst corner, and the settling plot
shows both full steps at tt. Both come from the clean-clone CI run of commit 6a579a1 with the
extracted switch core (``make plots`` draws them again from signoff sim runs).

.. image:: sfdr_spectrum.png

.. image:: settling.png

Layout
------

The switch core is drawn in Magic (layout/switch_core.tcl, ``make layout``) and occupies
29,747 µm² (197 × 151 µm). The two switches are mirror images about the vertical axis, and
the two branches of each switch mirror images about the horizontal axis. The 16 boost-capacitor
units form a 4 × 4 array in the middle, with the A and B units of each side in a checkerboard
about one centroid. The last clock drivers lie in one row on the south edge (A phases and
release) and one on the north edge (B phases and kick). The core passes the kit's DRC deck and
LVS against its schematic, and its extracted netlist (capacitance only, 949 fF of wiring) is the
one that every bench simulates. The other blocks are not drawn yet and are simulated from their
schematics. doc/bootstrap.rst describes the floorplan and its matching.

.. image:: switch_core_layout.png

