# comparator: set-reset latch node above the supply

## What failed

The stress scan at tt (stress, schematic, first landing) found nqb at 1.398 V, the node between the two series PMOS of the NOR that makes qb in the comparator's set-reset latch.

## Cause

qb was NOR(sa, q), with the q device at vdd and the sa device at the output. When a decision flips the latch, sa rises and turns its PMOS off first, qb falls, and q then rises and turns off the PMOS at vdd. nqb is left floating at the supply, and q rising couples into it through that device's gate-drain overlap. Reordering the stack moves the hazard to repeated decisions, when sa rises with q already high and nqb again floating at the supply.

## Fix

The latch has no series stack now. Two cross-coupled inverters keep the state, and an NMOS writer on each side, driven by sa or sb, pulls qb or q low. The keeper PMOS are 0.3/0.3 µm against 1/0.13 µm writers, so a writer wins by about 20 to 1, and every latch node is driven by an inverter or a writer at all times. The sa and sb buffers still load a and b equally. In the comparator bench the decision time went from 0.63 to 0.67 ns at tt and the offset read 0.26 mV at tt and 0.015 mV at ss_cold, identical direct and swapped, so it is cancelled by the swap (comparator, schematic, runs at tt and ss_cold).
