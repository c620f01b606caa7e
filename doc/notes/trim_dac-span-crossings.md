# trim_dac: span below budget with bcs passives

## What failed

At the crossings with the passives on their bcs corner (ff, 1.08 V, 85 C, and ss, 1.08 V, 85 C), the trim_dac bench gave a step of 0.449 mV and a span of −14.4 to +13.9 mV, against 0.5 mV and ±16 mV (make crossings, trim_dac, schematic). With wcs passives the step is 0.540 mV and the span −17.3 to +16.7 mV.

## Cause

Not analysed yet. The step moves by about ±10% with the passive corner alone, so the MIM units and whatever sets the input-referred step do not track each other.

## Fix

None yet. The span still covers the 14 mV that four sigma of the offsets need, but with no margin. The case is listed in signoff/pending.
