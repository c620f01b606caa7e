# Top bench: stall in the supply ramp at ss_cold after a logic change

## What failed

With the first netlist of the one-bit-a-cycle search (137 kit cells), the top bench at ss_cold stopped at 0.273 µs with "timestep too small" at xb.inp, before pd and rst_n were released (top, signoff sim, run build/work/top_ss_cold_onebit). The previous netlist (131 cells) ran through the same ramp at ss_cold (run build/work/top_ss_cold_base), and the new one ran at tt and ss_hot.

## Cause

At 0.273 µs the supply is at 0.59 V, about the threshold of the slow devices at -40 C, and the logic wakes up. In a scratch copy of the deck with every node saved, the clock nodes of 17 kit flip-flops and the hold-phase nets of sc_cmfb moved by about 0.22 V in one 2 ns step, and from the next point no step down to 2.5e-21 s converged. The stall is numerical, because the same logic function with another gate mapping passes. Scratch copies of the deck, run to 0.7 µs, gave these results.

| Variant | Result |
|---|---|
| as in the bench | stops at 0.273 µs (xb.inp) |
| itl4 = 100 | stops at 0.273 µs (xb.inp) |
| without KLU | stops at 0.273 µs (xb.vref) |
| rshunt = 1e12 | stops at 0.273 µs (xb.inp) |
| largest step 1 ns | passes (102 CPU seconds) |

## Fix

decide in cal_sar now decodes the search state in full (count equal to 10) instead of from two count bits. The logic is the same in every reachable state, and Yosys maps it to 136 cells, with which the ss_cold run passes the ramp and completes (run build/work/top_ss_cold_onebit_v2). A largest step of 1 ns would also pass, but it halves the step over the whole record of every top run, so the bench keeps 2 ns.

The ramp stays sensitive to the gate mapping, as mismatch sample 8 at tt already showed (doc/notes/top-cpu-time.md). A later change to cal_sar must be followed by a top run at ss_cold.

## Again after the half-step mean

The half-step mean added a flip-flop to cal_sar (140 cells), and no top run at ss_cold followed it. In the clean-clone CI run of commit 3906943 the top bench at ss_cold stopped at 0.285 µs with "timestep too small" at xb.inp, in the same place as before, and mismatch sample 7 of top_mc (gates in Icarus) stopped at 3.207 µs, on the comparator strobe at a rising clock edge, with no node named. Both voided their rows (offset, cal_cycles and function at ss_cold, offset_mismatch at sample 7).

Scratch copies of both run folders, run with ngspice alone, stopped at the same points with the 2 ns largest step, and both ran past them (to 0.8 µs and to 3.4 µs) with a largest step of 1 ns. Another gate mapping would again be a draw, and the stall of sample 7 is not in the ramp, so both top decks now take a 1 ns largest step. This costs CPU time in every top run, which the README's run-time table records.

## The step moves the stall

In the clean-clone CI run of commit efcf3f3, with the 1 ns largest step, top ran at every corner (ss_cold included) and mismatch sample 7 gave 0.118 mV, but mismatch sample 12 stopped at 1.401 µs with "timestep too small" and no node named. At 2 ns the same sample had run to the end (0.0174 mV). Both stalls of top_mc come some nanoseconds after a rising clock edge, where the comparator strobes and its latch resolves, so the trouble is more likely in that edge, with its new dummy inverter and equalizer, than in the step. The cause has not been found. The offset_mismatch row has no figure at sample 12 and is listed in signoff/pending.
