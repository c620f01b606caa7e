# trim_dac: select stack driven past the supply

## What failed

The stress scan at tt (stress, schematic, first landing) found 1.423 V drain-source on device MC of a bit stage. Each bit selected its plate with a NAND of the code bit (MC, at the output) over dacs (MD, at vss), and with the bit low the inner node na fell to -0.22 V when dacs fell at clk rising.

## Cause

With the bit low, MC is off and MD holds na at vss. When dacs falls, MD turns off as well, and its gate-drain overlap pulls the floating na below ground, so MC sees the supply plus that excursion.

Swapping the two devices, so that dacs drives the output device, only moves the hazard. In calibration the code changes at clk falling while dacs is still low, so the output device is already off when the bit falls, and na is then kicked below ground by the bit device. A scratch scan of the trim_dac bench, which steps a new code in every period, showed both orders (table below, every device of the block at every time point, tt). The half-step stage added for calibration showed it in the stress bench too: half follows cal_en there, cal_en is dropped by rst_n in track, and MCh reached 1.40 V drain-source (stress at tt, schematic, run with the swapped stack).

## Fix

Every stage now has no series stack. A transmission gate passes dacs to sel while the bit is high, and an NMOS holds sel at vss while the bit is low, so every node of the stage is driven at all times. selb is an inverter of sel. The plate switches and the arrays are unchanged, and the trim_dac bench gives the same figures as before (lsb_mv 0.494, dnl_max_lsb 2e-5, half_lsb -0.4996 at tt).

| Stage | Inner node | Worst device voltage, trim_dac bench scan | Worst in the stress bench |
|---|---|---|---|
| NAND, bit at the output (first landing) | -0.17 to 1.07 V | 1.375 V drain-source, MC | 1.423 V, MC |
| NAND, dacs at the output | -0.24 to 1.02 V | 1.441 V drain-source, MC | 1.402 V, MCh |
| Pass gate and pull-down | none | 1.370 V gate-source, MDh | 1.316 V, MJ4 |

The pass-gate stage leaves no floating node. What the block bench still shows is edge overshoot: its code and half edges come from small bench inverters with 80 ps inputs, which lift cb by up to 0.1 V at the rising bit, while six pass gates switching at once pull the weakly driven bench dacs 80 mV below ground. In the stress bench, where dacs comes from the clock generator, every trim_dac device stays within 1.32 V at tt.
