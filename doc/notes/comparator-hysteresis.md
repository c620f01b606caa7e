# comparator: hysteresis from the SR latch load

## What failed

The first comparator drove the NAND SR latch straight from the StrongARM drains a and b. In the comparator bench at tt (schematic, signoff sim) the slow ramp flipped the output at +3.74 mV direct and +3.68 mV swapped, and with ±1 mV strobes the output never rose, so decide_ns could not be measured and swap_ok read 0. The core is symmetric, so an offset of that size pointed to a memory effect rather than to an offset.

## Cause

Each drain drove one NAND input, and the gate capacitance of that input depends on the state of the latch. With out low, the NAND on a has its output low and its NMOS stack conducting, so a carried more inversion charge than b. The loaded node fell more slowly, which favoured the previous decision by several millivolts.

## Fix

A small inverter now buffers each drain (sa, sb) into a NOR SR latch. During reset both drains sit at VDD, so both buffers are in the same state whatever the latch holds, and a and b see equal loads. After the change the bench at tt gave offset_mv = 0.063 (the ramp step is 0.08 mV), decide_ns = 0.62 and swap_ok = 1.
