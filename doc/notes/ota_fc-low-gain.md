# ota_fc: first cut short of the gain budget

## What failed

The first sizing (sinks 26/0.5 µm per half, NMOS cascodes 24/0.3 µm, booster pairs at L = 0.3 µm) gave 63.3 dB at the centre and 55.1 dB at ±0.25 V per side in the ota_ac bench at tt (scratch deck), against 66 and 60 dB required at the slow corners. The same run drew 382 µA in ota_fc, above the 340 µA budget.

## Cause

The NMOS side set the output resistance. The sinks run at only 0.17 to 0.21 V of drain voltage, so their short channels left about 6 kΩ at the folding node, the cascodes reached a gm/gds of 16, and the NMOS cascode boosters added only 22 dB because their input pair sat at 0.16 V of drain voltage. The PMOS side was about twenty times stiffer. At the swing ends the cascode next to the rail limits the gain instead, so the folding-node reference of 0.21 V also cost gain at 0.30 V output.

## Fix

The sinks went to L = 1 µm, the NMOS cascodes to 30/0.7 µm and the PMOS cascodes to 80/0.5 µm. The NMOS booster pair is narrow and long (2/4 µm) behind a wide level-shift follower, which lowers the pair's source and gives it about 0.25 V of drain voltage. The folding-node reference was lowered to 0.15 V. The schematic now gives 69.2 dB at the centre and 64.4 dB at ±0.25 V at ss_hot with 270 µA (ota_ac, signoff sim).
