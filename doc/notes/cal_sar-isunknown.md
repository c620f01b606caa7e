# cal_sar: false X reports from $isunknown in Icarus

## What failed

The first version of the logic test checked the outputs with $isunknown({code, swap, cal_en, cal_done}) on every clock edge and reported 808 unknown samples, although every output printed as a known value at the same instants.

## Cause

Icarus Verilog 13.0 returns 1 from $isunknown when its argument is a concatenation, even when every bit is 0 or 1. The same call on a single vector works.

## Fix

The test reduces the outputs with XOR and compares the result with 1'bx using ===, which is X exactly when some bit is X or Z. A reset value forced to X in a scratch copy of the RTL is caught by the new check.
