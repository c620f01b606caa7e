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
and a 6-bit search direct, two cycles a bit, and applies the rounded average of the two codes.
During both searches the trim DAC holds the trim half a step low (cal_sar's half output), so each
search returns the nearest code rather than its floor.
cal_done rises 36 cycles after the release.

Results
-------

All figures come from the schematic in ngspice (xschem leaves with estimated wire loads and junction
areas, hand-written SPICE above them), run by the sign-off tool on the benches named in the last
column. No figure comes from an extracted layout or from the real-number model, which are not built
yet. Noise is an estimate from .noise in track and in hold, combined, because ngspice has no
periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - SFDR, 31/64 fs, 1.0 Vppd, 64 held samples (dB)
     - ≥ 64
     - 86.6
     - 74.4
     - 68.5
     - 92.8
     - sfdr
   * - SNDR of the same record (dB)
     -
     - 84.7
     - 74.0
     - 68.0
     - 88.8
     - sfdr
   * - settling error 80 ns after a 1.0 V step (mV)
     - ≤ 0.25
     - 0.0022
     - 0.018
     - 0.0022
     - 0.0022
     - settle
   * - output noise, 1 kHz to 1 GHz, estimate (µV rms)
     - ≤ 130
     - 114.5
     - 125.3
     - 120.3
     - 105.0
     - noise
   * - phase margin, differential / common mode (°)
     - ≥ 60 / 45
     - 81.5 / 90.5
     - 81.1 / 90.2
     - 70.8 / 90.0
     - 80.9 / 90.7
     - stability
   * - cycles from pd release until ready
     - ≤ 10
     - 6
     - 6
     - 8
     - 6
     - startup
   * - offset after calibration (mV)
     - ≤ 1.0
     - 0.49
     - 0.48
     - 0.0002
     - 0.49
     - top
   * - clock cycles from reset release to cal_done
     - ≤ 40
     - 36
     - 36
     - 36
     - 36
     - top
   * - held output against ±0.45 V DC after calibration (mV)
     - ≤ 2.0
     - 0.59
     - 0.68
     - 0.076
     - 0.57
     - top
   * - power from vdd and vref at 5 MS/s (mW)
     - ≤ 1.0
     - 0.456
     -
     -
     -
     - top

Over 16 mismatch samples at tt the offset before calibration spreads by 0.99 mV (σ, 15 samples, from
−2.53 to +1.13 mV) and the offset after calibration stays at or below 0.65 mV. Sample 8 stopped in the
simulator and is listed as failed.

The device voltage scan is not met yet: at tt it finds 1.475 V at clock edges and 0.845 V of
junction forward bias in the switch core's release device. Both are listed as open items.

.. image:: sfdr_spectrum.png

.. image:: settling.png

