# comparator: an offset that the swap did not cancel

## What failed

Mismatch sample 11 of the top bench went from 0.165 mV before calibration to 0.807 mV after, sample 15 from −0.134 to 0.413 mV and sample 7 from −0.271 to 0.259 mV, while sample 16 went from −3.005 to 0.080 mV (clean-clone CI run of commit 7da3dc6, logic gates in Icarus). The two views of the logic also took sample 11's first direct decision differently.

## How it was traced

All 16 samples were run again at tt with the comparator's decision, clock and latch nodes, the trim code, half and swap saved (top, signoff sim at tt, 16 samples, extracted switch core, logic gates in Icarus, a scratch copy of the deck with more saved nodes). No decision was slow and no held output was unsettled. In every search strobe of every sample the StrongARM nodes split by half the supply within 0.37 to 0.76 ns, and the held output 0.2 ns before a strobe at a given code differed from the one at the same code in the other pass by 6.5 µV at most.

Each pass keeps a trial code when the held output lies above a threshold of its own, so the trials bracket that threshold within one trim step. The swapped pass's threshold is the comparator offset seen through one pair of swap switches, and the direct pass's is the negative of the offset seen through the other pair. Their mean is what the calibration leaves, and it is zero only when the offset does not depend on the swap.

| Sample | Before (mV) | Swapped and direct codes | Mean of the two thresholds (mV) | After (mV) |
|---|---|---|---|---|
| 7 | −0.271 | 27, 36 | −0.30 to +0.20 | 0.259 |
| 11 | +0.165 | 35, 32 | −0.82 to −0.34 | 0.807 |
| 15 | −0.134 | 30, 32 | +0.12 to +0.61 | 0.413 |
| 16 | −3.005 | 27, 24 | −0.11 to +0.38 | 0.080 |

Sample 7 is the rounding of the mean (doc/notes/cal_sar-mean-half-step.md): its passes sum to 63, and the trim 31.5 that their mean asks for leaves −0.03 mV. Samples 11 and 15 carry a comparator offset that differs between the swapped and direct states by about 1 mV, which the swap cannot cancel, and samples 5, 10 and 12 carry a smaller one. The first direct decision of sample 11 is taken at a held output of +0.396 mV, within about 10 µV of that pass's threshold, which is why the two logic views, whose edges reach the analog side at different times, can take it either way. Either outcome is a correct search, and the two end one code apart.

## Cause

At each strobe the tail of the StrongARM pulls both gates down through the input pair's gate capacitance. The 0.38 pF capacitors on g1 and g2 supply most of that charge, but the 4/0.13 and 8/0.13 µm swap switches recharged the gates within a fraction of a nanosecond, during the decision. The swapped and direct states route g1 and g2 through different switch devices, so the mismatch of their on-resistances gave each state its own differential error. The comparator bench under mismatch shows it directly as a difference between the offset read direct and the offset read swapped. Half that difference is what the calibration leaves, and it was 0.25 mV rms over seeds 1 to 7 (largest 0.48 mV).

## Fix

The eight swap switches are now 0.5 µm long at the same widths. Their higher on-resistance leaves the kickback of the decision to the capacitors, so the switches' mismatch hardly reaches it, and their larger area lowers that mismatch as well. The gates still follow the held output between strobes, which have 100 ns of hold before them.

| Comparator bench under mismatch, seeds 1 to 7 | 0.13 µm switches | 0.5 µm switches |
|---|---|---|
| half the difference of the direct and swapped offsets, rms (mV) | 0.248 | 0.060 |
| the same, largest (mV) | 0.48 | 0.12 |

With the new switches the comparator bench at tt gives offsets of −0.257 mV direct and swapped, decide_ns = 0.671, swap_ok = 1, kick_diff_mv = 1.86 and kick_cm_mv = 14.3. In the top bench, sample 11 now calibrates to 0.069 mV.

The mismatch figures come from the comparator bench at tt with two scratch mismatch rows on its offsets (signoff sim, schematic, ramp step 0.08 mV), and the nominal ones from the comparator bench at tt (signoff sim, schematic). Sample 11 of the top bench with the new switches and the mean kept to half a step gives passes at 34 and 31 and a trim of 32.5 (top, signoff sim deck of sample 11 rerun in a scratch folder at tt, extracted switch core, logic gates in Icarus).
