# switch_core: inputs driven before the supply

## What failed

The bottom-plate transmission gate PMOS of each branch (source on inp or inn, well on vdd) was forward-biased by 0.81 V at power-up and 0.78 V at the end of the ramp-down in the stress scan, because the bench drove the full-scale input while vdd was still near 0. The K drivers of the same branch followed (0.77 V). At ss_cold, bias_gen's xmp1 had its source 0.79 V above its well at 7.0 us, with vdd at 0.

## Cause

Every PMOS diffusion that reaches an input pin sits in a well on vdd, so any input above vdd forward-biases it. The bench's bias current source was ideal and kept forcing 10 uA into ibias with vdd at 0. Once pd had collapsed with the supply, the only path left for that current was the source-to-well diode of xmp1.

## Fix

An input, ibias included, must never be driven above vdd, also while vdd ramps up or down. This is the usual absolute maximum rule for a CMOS input, and it needs no extra devices. The alternative, a well on max(vdd, vin) for the transmission gate PMOS, would leave that well floating between two nodes while the gate carries the signal in track. Its threshold and junction capacitance would then move with the input on the bottom plate, and every other diffusion on the input would still need the same treatment.

The stress bench scales the input sine with the supply, the switch_ron and clock_gen benches ramp their inputs with the supply, and the bias current source of the bench surroundings has 0.1 V of compliance, so it cannot lift ibias above vdd. The datasheet needs the rule as a limit.
