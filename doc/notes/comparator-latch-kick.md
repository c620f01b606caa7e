# comparator: q pushed below ground when the latch flips

## What failed

In the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_tt_a8) q fell to −0.156 V at 2800.67 ns, in a calibration decision that flips the set-reset latch. The cross-coupled PMOS xm32 then saw 1.356 V gate to source, the largest pair of the IP's own devices at tt once sc_cmfb was mended. At ff_cold the same device reaches 1.482 V (run build/work/stress_ff_cold_a8). The precharged nodes a and b also rise to 1.265 V when cmp rises, because the precharge PMOS turn off into them, and xm13 and xm15 see 1.332 V gate to drain (3100.71 and 3500.71 ns).

## Cause

The writer on qb (xm34, 1 µm) pulls qb from VDD to 0 in about 60 ps. qb is the drain of the keeper inverter xm32 and xm35, whose gate is q, and q is held only by the 0.3 µm keepers xm16 and xm19 while the writer on q (xm18) is still off. The gate-drain charge of xm32 and xm35 pushes q down before xm16 can pull it up. qb has the output inverter as extra load and q has none, so the kick is one-sided.

## Status

Not mended. A load on q equal to the output inverter on qb (a dummy inverter of the same size), or slower writers, would reduce the kick. Either must be checked against the comparator's decision time and offset, which the comparator bench reads at tt and ss_cold.
