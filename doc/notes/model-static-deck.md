# Model: static deck read the next step's feedthrough

## What failed

The held outputs of the model's static deck (benches/model/static.sp) at +0.5 and −0.5 V differential differed in magnitude by 62 µV (0.499856 against 0.499918 V, offset removed), and the secant gains at the two ends by a factor of two (5,170 against 10,815). The model turned that even part into an HD2 of −89.8 dBc that the transistor record does not have (model bench at tt, clean-clone CI run of commit 3a2e8c6, extracted switch core).

## Cause

Each level was set 50 ns into the hold before its own track, which is 30 ns before the read of the level before it. Every read therefore carried the hold feedthrough of the next step, and the steps differed in size and sign (−0.167 V before most reads, +1.0 V before the read at −0.5 V).

The deck also printed each held output with `echo`, which gives six significant digits, so the outputs at ±0.5 V were resolved to 1 µV only.

## Fix

Each level is now set 5 ns into its own track and held through its read, and the six levels are read between zero reads, so a step never lands in the hold before a read. The offset is the mean of the seven zero reads, and their spread is the stated error of the table. The gain is a cubic fit of the summing-node error over the output, through every level at once, in place of a secant at each level. Each held output is printed as its error against the input, resolved to 0.1 µV at ±0.5 V by the seven digits that `meas` keeps.

The held outputs of the fixed deck are in the model agreement note, attempt 4, with a run of the same sweep in the opposite order.
