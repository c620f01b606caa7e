# ota_fc: hold noise above budget once the summing-node charge was counted

## What failed

With the whole summing-node charge in the noise bench, the estimate at ss_hot was 131.9 µV against the 130 µV row and the 120 µV budget (noise, ss_hot, schematic, run build/work/hold-2). The sp-sn short in th_core brought the track part from 75.9 to 67.9 µV, which left 127.5 µV with 108.0 µV in hold (run build/work/hold-5). The track part is now close to the kT/C of 2 pF, so only the hold part could come down without a larger Cs, which would also shrink the trim DAC step referred to the input.

## Attempts

All at ss_hot on the schematic (noise bench, signoff sim, run folder build/work/hold-6 reused per variant).

| Input pair (µm, L 0.3 µm) | Output capacitors (µm a side) | Cp/Cs | hold (µV) | total (µV) | settle_err_mv |
|---|---|---|---|---|---|
| 144 | 17.7 | 0.243 | 108.0 | 127.5 | 0.018 (first landing) |
| 112 | 17.7 | 0.217 | 109.7 | 128.7 | not run |
| 96 | 17.7 | 0.204 | 111.1 | 129.7 | not run |
| 112 | 22 | 0.217 | 101.1 | 121.5 | not run |
| 144 | 26 | 0.243 | 92.4 | 114.7 | 0.231 (run hold-7) |
| 144 | 23 | 0.243 | 97.7 | 119.0 | 0.068 (run hold-8) |

A smaller input pair raised β but its own noise rose faster. Capacitance between the outputs narrows the hold bandwidth for the differential mode only, at the cost of settling.

## Fix

The two capacitors between op and om went from 17.7 to 23 µm a side (about 1.6 pF in all). The estimate is 107.8 µV at tt and 119.0 µV at ss_hot (runs build/work/hold-31 and hold-32), and settling at ss_hot is 0.068 mV at 80 ns against 0.25 mV (run hold-8). The ota_ac bench, with its ideal common-mode servo, gives 71.8 dB at the centre and 65.5 dB at ±0.25 V per side at ss_hot, 78.2 and 76.4 dB at ss_cold, and 301 to 327 µA over the corners.
