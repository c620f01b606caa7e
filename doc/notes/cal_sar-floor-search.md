# cal_sar: each pass returned the floor of the offset

## What failed

With no mismatch the offset before calibration was 0.0002 mV, yet the calibrated offset came out at 0.49 mV, one whole trim step, at tt, ss_hot and ff_cold (top, schematic, first landing). Only ss_cold landed on code 32.

## Cause

The comparator reads the held output at integer trial codes, so a successive-approximation pass keeps a trial bit whenever the offset lies above that code and returns floor(x), where x is the offset in steps above code 0. The rounded mean of two floors keeps the bias of half a step, and the residue spans -0.5 to +1 step. An offset a hair above zero, as the nominal circuit has, sits right at a decision threshold.

## Fix

The trim carries a half-step offset while both passes search, so each comparison is made against code - 0.5 and each pass returns the nearest code. cal_sar drives a new output, half, high from the first trial of the swapped pass to the end of the direct pass and low in the wait and after cal_done, so the offset read before calibration and the trim applied after it are untouched. It is decoded from the count flops and changes on clk falling together with code. The trim DAC steps one extra unit onto sp and 1.5 units onto sn while half is high (the 1.5-unit capacitor is 1.32 by 2.005 µm, sized with the perimeter term of the kit's capacitor model), which sits half a step against the code.

| Check | Result |
|---|---|
| trim_dac bench at tt, half_lsb (schematic) | -0.4995 |
| trim_dac bench at tt, cap_sp_ff and cap_sn_ff | 190.8 and 192.2 fF |
| Logic test, make logic | 32 passed, 0 failed |
| Logic test with half tied low in a scratch copy | 6 failed, among them the new cases at 0.8, 0.7 and -0.3 steps |
| top, no mismatch, offset_mv at tt, ss_hot and ff_cold (schematic) | 0.019, 0.021 and 0.018, against 0.49 each before |
| top, no mismatch, offset_precal_mv at tt, ss_hot and ff_cold | 0.019, 0.020 and 0.017 |
| top at tt, held output step when half rises at code 32 | +0.247 mV |

With no comparator offset the residue now spans ±0.5 step. When the comparator offset splits the two passes onto neighbouring codes, the rounded mean still leaves up to one step, which the logic test allows for those cases.
