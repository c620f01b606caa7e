# sc_cmfb: hold NOR order and loads on the logic nodes

## What failed

With the stack keepers of sc_cmfb-stack-keepers.md, the stress bench at tt (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_tt_base) still put 1.384 V between phi_bn and n15c (xmn15cb, gate to drain, 1700.46 ns). phi_bn was pushed to −0.171 V at the start of track (xmp11, 1.371 V at 1203.56 ns), n12 reached 1.339 V (xmn12k, 4300.46 ns) and trk fell below ground (xmp14, 1.331 V at 1403.63 ns). The limit is 1.32 V.

## Cause

The hold NOR had phi at the rail, then phi_bn, trk and rdy_n. phi falls one inverter delay before phi_bn, so at the end of track n15a rose from 0 to VDD while phi_bn was still high, and the 4 µm device above it coupled that swing into phi_bn, which only a 1 µm inverter holds. At the start of track phi rises first and n15a fell under a phi_bn that was still low. In both cases an inner node moved under a gate that was not moving.

The other excursions are turn-off kicks. When the rail device of a stack turns off with a fast gate edge while the device below it is off too, the inner node floats at VDD and takes the gate-drain and channel charge before its keeper pulls it down. In the trk0 NOR, phi_b and phi_n rise together and lift n12. At the start of track, trk0 is pushed below ground by the falling phi_b and phi_n, and its rise then lifts n13 and n19 through their rail devices. The rdy_n input of the hold NOR added a 4 µm device that is always on in normal operation, so every fall of hld was coupled into rdy_n.

## Fix

| Change | Node | Reason |
|---|---|---|
| hold NOR reordered to trk, phi_bn, phi from the rail | n15a, n15b | trk falls last and rises last, so an inner node moves only with the gate of the device above it, and never under a static gate |
| keepers regated, trk for n15a, trk and phi_bn for n15b | n15a, n15b | each is still held low while a device between it and vdd is off |
| rdy_n input, its NMOS and the n15c keepers removed | rdy_n, hld | trk is high whenever rdy_n is, so hld = NOR(trk, phi_bn, phi) is the same function, and rdy_n no longer carries the swing of hld |
| 1 × 1 µm NMOS gate load on n12 (MN12cap) | n12 | takes the turn-off charge of MP12a and MP12b |
| 1 × 1 µm NMOS gate load on n15b (MN15bcap) | n15b | n15b floats at VDD for one inverter delay between the turn-off of MP15c (phi) and MP15b (phi_bn) |
| 3 × 3 µm cap_cmim on trk0 (C12) | trk0 | halves its undershoot and slows its edges, so they kick n13, n19 and trk_n less |

The NMOS loads are in inversion while the node is at VDD, which is when the kick arrives. At pd entry hld now falls through trk, two gate delays after rdy_n rises, which the refresh does not notice.

## Result

Stress bench, schematic netlists with the extracted switch core, signoff sim, one corner a run. The sc_cmfb figure is the largest pair of its devices.

| Corner | Run | sc_cmfb before | sc_cmfb after | Worst sc_cmfb device after |
|---|---|---|---|---|
| tt | build/work/stress_tt_base, build/work/stress_tt_a9 | 1.3836 | 1.3027 | xmn15ba (gd, n15b against trk, 1603.62 ns) |
| ss_cold | build/work/stress_ss_cold_base, build/work/stress_ss_cold_a9 | 1.2915 | 1.2010 | xmp12a (ds, n12, 1605.89 ns) |
| ss_hot | build/work/stress_ss_hot_a9 | not recorded | 1.1747 | xmn15ba (gd, 5205.62 ns) |
| ff_cold | clean-clone CI run of commit 6a579a1, build/work/stress_ff_cold_a9 | 1.5106 | 1.4307 | xmn15ba (gd, 2802.51 ns) |

The intermediate runs are in doc/notes/stress-attempts.md (attempts 6, 8 and 9).

The hold loop and the refresh are unchanged. The stability bench, whose track network is the fixture's schematic NMOS with an ideal gate source instead of the switch core, gives dm_pm_deg 81.79° at tt and 72.95° at ss_cold and cm_pm_deg 90.46° and 90.05° (runs build/work/stability_tt_a9 and build/work/stability_ss_cold_a9). On the schematic netlists with the extracted switch core, settle_err_mv is 0.0123 mV at tt (build/work/settle_tt_a9), and startup takes 6 cycles at tt and 8 at ss_cold (build/work/startup_tt_a9, build/work/startup_ss_cold_a9). All are signoff sim runs.

## What remains

A pd entry during hold raises trk while phi_bn is low, and n15a and n15b then fall under a low phi_bn. The stress bench enters pd in track, so this case is not simulated.
