# comparator: latch and precharged nodes kicked past the rails

## What failed

In the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_tt_a9) q fell to −0.156 V at 2800.67 ns, in a calibration decision that flips the set-reset latch. The keeper PMOS xm32 then saw 1.356 V gate to source, the largest pair of the IP's own devices at tt once sc_cmfb was mended. At ff_cold the same device reaches 1.482 V (run build/work/stress_ff_cold_a8). In the same tt run the precharged nodes a and b reached 1.332 V at the start of reset (3100.70 ns for a, 3300.70 ns for b), and 1.265 V when cmp rises, so the buffer NMOS xm13 and xm15 saw 1.332 V gate to drain.

## Cause

The writer on qb (xm34, 1 µm) pulls qb from VDD to 0 in about 60 ps. q is held only by the 0.3 µm keepers xm16 and xm19 while its own writer is off, and the gate-drain charge of the keepers on both sides pushes q down before xm16 can pull it up. qb carries the output buffer as extra load and q carried none, so the kick was one-sided.

When cmp falls, the node that lost the decision is pulled from ground to VDD in about 0.3 ns. Its edge couples into the other drain through the gates of the cross-coupled pair (xm4 and xm6 for a), and that drain is held at VDD only through the 1 µm reset PMOS, so it rises 0.13 V above the supply.

## Fix

- A dummy inverter (xm37, xm38) of the output buffer's size loads q, so both latch nodes carry the same capacitance.
- A 0.3/0.13 µm PMOS (xm36) joins a and b while cmp is low. It pulls the held drain towards the rising one, so the coupled charge is shared between them.

The equalizer is kept small because its gate overlap adds to the kick from cmp at the start of evaluation. In a deck that replays the comparator's inputs from the run above (build/work/latch, schematic), a 1 µm equalizer left a and b at 1.313 V, against 1.279 V for 0.3 µm. Narrowing the reset PMOS to 0.5 µm lowered the peaks further but shortened the integration window, and the comparator_noise estimate rose from 304.0 to 305.3 µV at tt (signoff sim, schematic, run build/work/cmpn_tt_after), so the reset PMOS stay at 1 µm.

## Result

| Figure | Before (stress_tt_a9) | After (stress_tt_a11) |
|---|---|---|
| q, lowest | −0.156 V | −0.103 V |
| a and b, highest | 1.332 V | 1.283 V |
| largest pair of the comparator | 1.356 V (xm32, gs) | 1.303 V (xm37, gs) |

Both runs are the stress bench at tt on the schematic netlists with the extracted switch core (signoff sim). The comparator bench and comparator_noise at tt (signoff sim, schematic) read as follows before the change (runs build/work/cmp_tt_before, build/work/cmpn_tt_before) and after it (build/work/cmp_tt_final, build/work/cmpn_tt_final).

| Figure | Before | After |
|---|---|---|
| offset_mv, direct and swapped | −0.2575 | −0.2575 |
| decide_ns | 0.671 | 0.680 |
| kick_diff_mv | 1.862 | 1.845 |
| power_uw | 1.814 | 1.840 |
| noise_uv | 304.0 | 302.7 |

At ss_cold after the change the comparator bench read offset_mv = 0.0647 direct and swapped and decide_ns = 1.069 (run build/work/cmp_ss_cold_final).

q still dips 0.1 V below ground at tt because the writer's edge is fast. A slower writer would take the rest, at the cost of decision time.
