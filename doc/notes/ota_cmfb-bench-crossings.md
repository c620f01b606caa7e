# ota_cmfb bench: no figure at two crossings

## What failed

At the crossings of the ranges (make crossings, schematic) the ota_cmfb block bench gave no stability figure at two of the four cases. At ff, 1.08 V and 85 C with bcs passives, both loop-gain measures reported that the loop gain never crosses 0 dB inside 100 kHz to 3 GHz. The transient figures of the same run were normal (settling 0.110 mV, common-mode error 4.30 mV). At ss, 1.32 V and −40 C with wcs passives, the operating point of the transient failed with "timestep too small", and every later figure was void.

## Cause

Not found yet. The bench closes the common-mode loop with an ideal servo through 1 GΩ beside sc_cmfb, and its probe formulas read the first ac run by name, so a failed or shifted operating point voids them. The system stability bench, which has no ideal servo, runs at both crossings and meets both rows (80.5° and 90.9° at the first, 82.3° and 89.8° at the second, stability, signoff sim, schematic).

## Fix

None yet. The case is listed in signoff/pending.
