# comparator: set-reset latch set and reset at once in a slow decision

## What failed

Mismatch sample 12 of top_mc stopped with "timestep too small" at 1.40076 µs, 0.76 ns after a rising clock edge, in the clean-clone CI runs of commits efcf3f3 and da373ae (logic gates in Icarus, extracted switch core). The simulator named no node. A scratch copy of that run folder, run with ngspice alone, stopped at the same point. Without KLU it stopped there too, while the trapezoidal method and the default trtol each ran past it, so the step control alone was not the cause.

## Cause

The saved nodes of the scratch copy show a slow decision. At the strobe of 1.4 µs the held input lies close to the comparator's threshold, a and b of the StrongARM latch fall together and split late, and both readout inverters see their inputs low at once. sa rose to 0.72 V and sb to 0.60 V together, which sets and resets the output latch at the same time. Its two writers then fight, and the stall comes in that fight.

The readout inverters (0.5/0.13 µm PMOS, 0.3/0.13 µm NMOS) tripped at 0.55 to 0.67 V over the corners, in a DC sweep of the inverter alone (scratch, schematic devices). The latch's metastable point, where a and b pass together while they split, lies at 0.43 to 0.57 V. An inverter that trips above the metastable point raises its output while a and b are still both near it, so a slow decision reaches the set-reset latch as set and reset together.

## Fix

The readout inverters are skewed to trip well below the metastable point. Their PMOS is 0.3/1 µm and their NMOS 4/0.13 µm, which trips at 0.28 to 0.48 V, so the output of only the losing side rises, and only after a and b have split. A 10 fF cap_cmim (2.6 × 2.6 µm) on sa and on sb holds each against the kick of a and b through the wide NMOS gate. Without them sa reached 1.344 V at tt in the slow-decision deck, above the overstress limit.

## Result

A comparator deck with a ramp from −2 to +1 mV over 6 µs and a strobe every 20 ns (scratch, schematic) gives the lower of sa and sb at each strobe. Before the change it reached 1.18 V at tt, 0.54 V at ss, −40 C and 1.29 V at ff, −40 C. After it the lower of the two stays within 8.4 mV at tt, ss −40 C, ff −40 C and ss 85 C. sa stays between −0.06 V and 1.27 V at tt (1.39 V at ff, −40 C, 1.32 V).

A scratch copy of the stalled sample 12 with the skewed inverters ran to the end (offset 0.225 mV, offset before calibration −0.030 mV, 24 calibration cycles).

The comparator bench at tt was run on the schematic before and after the change, and after it at ss_cold (signoff sim, runs build/runs/cmp_d_tt and build/runs/cmp_d_ssc, the run before as a scratch copy of the same deck with the old inverters). comparator_noise was run after the change at tt and ss_hot (build/runs/cmpn_d_tt, build/runs/cmpn_d_ssh). The split of a and b comes from the comparator deck with a and b saved (scratch), at 1 mV overdrive.

| Figure | tt before | tt after | ss_cold after |
|---|---|---|---|
| offset_mv, direct and swapped | −0.2575 | 0.0688 | 0.0731 |
| a and b apart by half the supply, after the strobe | 0.50 ns | 0.55 ns | 0.77 ns |
| decide_ns, strobe to out | 0.680 | 2.170 | 3.166 |
| kick_diff_mv | 1.845 | 1.853 | 1.902 |
| power_uw | 1.840 | 2.080 | 1.473 |
| noise_uv | 302.7 | 290.5 | |

The noise before is the figure of the note comparator: latch and precharged nodes kicked past the rails. The noise at ss_hot after the change is 291.7 µV. The offset without mismatch moves by 0.33 mV, which the two calibration passes cancel as they cancel any offset of the comparator.

In the stress bench at tt the comparator's largest pair is now 1.2795 V (xm5, source to bulk), against 1.303 V before (stress, signoff sim, run build/runs/stress_tt_cmp, schematic netlists with the extracted switch core). The row's figure at tt is unchanged, on the switch core.

The readout now takes about 1.5 ns longer. The decision itself is made at a and b, which split 0.55 ns after the strobe at tt and 0.77 ns at ss_cold, before the flip switches open (2.47 and 4.22 ns), and the logic reads the comparator at the falling clock edge 100 ns later.
