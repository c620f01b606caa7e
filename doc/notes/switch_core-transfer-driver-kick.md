# switch_core: transfer drivers kicked above the supply

## What failed

In the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_tt_a8) xa and xb, the buffered transfer phases that drive the K drivers of both switches, rise to 1.343 V when transfer falls at the end of track (2503.25 ns for xa, 1503.25 and 3903.25 ns for xb). The NMOS of the last driver stage then sees 1.343 V drain to source (x77 for xa, x56 and x113 for xb), and the K driver NMOS sees 1.334 V gate to source (x100, x114). Once the comparator's latch was mended they were the largest pairs of the IP's own devices at tt, 1.3432 V source to bulk on x56 at 1503.26 ns (run build/work/stress_tt_a11, same netlists).

## Cause

xa_b and xb_b rise in about 100 ps at the end of track, and xa and xb cross half the supply about 95 ps after them. In the drawn core each x bus ran on metal3 beside its x_b bus, 0.9 µm apart from the drivers to the axis, with the x drop on metal4 next to the x_b drop. The extracted core had 14.1 fF between xa and xa_b (and between xb and xb_b) against 30.8 fF of wiring on xa, so the x_b edge lifted x by about 0.14 V before the 2 µm NMOS of the last stage pulled it down. The gate-drain overlap of the last inverter adds to this, in the same way as the edges in the note "Stress scan: overshoot above the rails at clock edges".

## Fix

The x_b bus of each quadrant drops on metal2 instead of metal4, and a 0.3 µm vdd shield on metal3 runs between the x and x_b buses from the drop to the axis, tied down to the vdd rail of the driver row. The coupling between xa and xa_b falls to 2.9 fF, and the wiring on xa rises to 42.1 fF. No device was changed.

## Result

DRC (the kit's KLayout deck) and LVS pass (signoff run of the switch core configuration, drc and lvs only). In the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/runs/stress_tt_a12) xa and xb peak at 1.234 V, and the largest pair of the last driver stage falls from 1.3432 to 1.2337 V. The switch core's largest pair at tt is now 1.2951 V (x165, drain to source, on the up driver), and stress_own at tt is 1.3138 V, set by clock_gen's up NAND (xmupan1, drain to bulk).

The boost timing is unchanged within 11 ps. In a scratch deck of the extracted core with ideal phases at tt the x_b edges move by 7 to 11 ps, the K edges by 8 to 10 ps and the rise of G to 1.2 V by less than 1 ps, and G peaks at the same 1.560 V. switch_ron at tt gives the same Ron as before the change (14.68 Ω, spread 2.38 Ω, G at most 1.950 V, run build/runs/switch_ron_tt_a12). The switch core configuration passes as a whole (signoff run, build/runs/switch_core_a12):

| Corner | Ron (Ω) | Ron spread (Ω) | Largest G (V) |
|---|---|---|---|
| tt | 14.68 | 2.38 | 1.950 |
| ss_hot | 21.81 | 4.33 | 1.844 |
| ss_cold | 19.92 | 4.71 | 1.854 |
| ff_cold | 11.11 | 1.46 | 2.052 |
