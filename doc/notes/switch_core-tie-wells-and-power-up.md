# Recharge-gate tie well and power-up kicks

## What failed

The first stress scan (scratch deck at ff_cold and tt, every device terminal pair over power-up, vin 0.85 V on the p side, calibration entry and exit, pd and supply ramp-down) found two faults in switch_core. The PMOS that ties R to T had its well on W = max(T, G), so while the other branch served, its R diffusion (about 0.23 V) sat 1.76 V below the well. In the first cycle after power-up, the branch-select and mode flip-flops came up serving, so a branch with an empty Cb was used, and the later kicks left R at -0.49 V and Q at -0.36 V (1.8 V across the recharge PMOS).

## Cause

R never rises above T, so the tie needs no boosted well, and W was the wrong choice. The flip-flops have no defined state before their first clock, and the R and Q kicks assume that the node starts at VDD.

## Fix

The R tie PMOS now has its well on T. The slave node of the mode flip-flops in clock_gen carries a 3 x 3 um cap_cmim to vdd, so they power up with en and cal low, and pd must be high at power-up. The rerun shows neither fault.
