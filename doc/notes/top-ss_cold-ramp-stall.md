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

In the clean-clone CI run of commit efcf3f3, with the 1 ns largest step, top ran at every corner (ss_cold included) and mismatch sample 7 gave 0.118 mV, but mismatch sample 12 stopped at 1.401 µs with "timestep too small" and no node named. At 2 ns the same sample had run to the end (0.0174 mV). Both stalls of top_mc come some nanoseconds after a rising clock edge, where the comparator strobes and its latch resolves, so the trouble is more likely in that edge, with its new dummy inverter and equalizer, than in the step. The stall of sample 12 came from the comparator's set-reset latch, set and reset at once in a slow decision, and is mended there (note: comparator, set-reset latch set and reset at once in a slow decision).

## A ramp stall at tt after the comparator change

With the comparator's skewed readout, top_mc at tt ran 15 of its 16 samples to the end, sample 12 included (0.225 mV), and sample 2 stopped at 0.323 µs with "timestep too small" and no node named (top_mc, signoff sim, run build/runs/top_mc_d, extracted switch core, logic gates in Icarus). At that time the supply is at 0.77 V and clock_gen's delay chain answers the falling clock edge of 0.3 µs. Its RC node rc8 and the flip clock fck moved by 0.35 V and 0.23 V in the last 0.55 ns step, and no shorter step converged. The comparator is idle there.

Scratch copies of the run folder, run with ngspice alone to 0.4 µs, gave these results.

| Variant | Result |
|---|---|
| as in the bench | stops at 0.323 µs |
| reltol 1e-4 | passes |
| largest step 0.5 ns | passes |
| without KLU | passes |

Every change to the tolerances passes this point, so the stall is a draw of the step sequence and not a fault of the circuit. The whole sample at reltol 1e-4 gave an offset of 0.287 mV after calibration and −0.471 mV before it, with 24 calibration cycles (scratch, same netlist). It took 530 CPU seconds against about 240 s at reltol 1e-3. At that cost for all 16 samples CI would pass its 60 minutes, so the bench keeps reltol 1e-3, and a sample that stops stays without a figure in the sign-off run and in signoff/pending.

A rerun of a stopped sample inside the same deck was tried in a scratch copy (a second transient after reset, at reltol 1e-4). Its step sequence left that of a direct run at reltol 1e-4 after 21 steps, and its outputs differed by 8 mV at 1.19 µs, in calibration. A second transient is not the same simulation as a first one (the cause was not traced, and the logic in Icarus is one candidate), so the bench does not rerun.

With the power-down changes and the switch core's J clamp in the W well, the netlists changed again and top_mc ran all 16 samples at tt to the end, the largest offset 0.199 mV at sample 2 (top_mc, signoff sim, run build/runs/top_mc_m1). The stall of sample 2 was a draw of that earlier netlist.

## Half the step for top

On the same netlists top at tt, with the logic's gates on transistors, stopped at 5.201 µs with "timestep too small" at xb.inp, 1 ns after a rising clock edge (top, signoff sim, run build/runs/top_tt_m1), while ss_hot, ss_cold and ff_cold ran to the end. Without KLU the run at tt stopped at the same time and node, and the run at ff_cold stopped at 2.805 µs, also at xb.inp just after a rising edge (runs build/runs/top_CORNER_nk). With a largest step of 0.5 ns all four corners ran to the end (runs build/runs/top_CORNER_h). Offset, hold error and power moved by less than 0.003 mV, 0.003 mV and 0.0001 mW against the runs at 1 ns that finished. A scratch copy of the tt run took 24% more CPU time at 0.5 ns than at 1 ns to 5.4 µs, so top now takes the 0.5 ns step, and top_mc, whose 16 samples all ran at 1 ns on these netlists, keeps it.
