# Dead time above 2 ns at ss_cold

## What failed

With a delay stage of rppd 0.5 x 6.5 um into a 13 x 13 um cap_cmim, the clock_gen bench gave dead times of 0.93 to 1.29 ns at tt but 1.41 to 2.11 ns at ss_cold (signoff sim, clock_gen bench), above the 2 ns limit.

## Cause

Only part of each step is the RC stage. The rest is the gate path from the taps to each output (a NAND alone for release, a NAND and an inverter for kick and transfer), and that part slows by about 1.7 times from tt to ss_cold while the RC term barely moves.

## Fix

The resistor was shortened to 4.8 um, which moves every step by the same amount. The bench now gives 1.18 to 1.93 ns at ss_cold and 0.56 to 0.77 ns at ff_cold. The margin is small at both ends, so equalizing the output gate paths would be the next step if the loads change.
