# switch_core: transfer drivers kicked above the supply

## What failed

In the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_tt_a8) xa and xb, the buffered transfer phases that drive the K drivers of both switches, rise to 1.343 V when transfer falls at the end of track (2503.25 ns for xa, 1503.25 and 3903.25 ns for xb). The NMOS of the last driver stage then sees 1.343 V drain to source (x77 for xa, x56 and x113 for xb), and the K driver NMOS sees 1.334 V gate to source (x100, x114). Since the comparator's latch was mended they are the largest pairs of the IP's own devices at tt, 1.3432 V source to bulk on x56 at 1503.26 ns (run build/work/stress_tt_a11, same netlists).

## Cause

xa_b and xb_b rise in about 100 ps. Their edge couples through the gate-drain overlap of the last driver inverter (4 µm and 2 µm) into xa and xb before the 2 µm NMOS has pulled them down, in the same way as the edges described in stress-edge-overshoot.md.

## Status

Not mended. It needs a slower first stage (Mdxa1, Mdxb1) or a stronger pull-down in the last stage, drawn in layout/switch_core.tcl and xschem/switch_core.sch together, with DRC, LVS and the ron rows rerun. Note that xa_b and xb_b also drive the branches in every quadrant, so a slower first stage moves their edges too and must be checked against the boost timing.
