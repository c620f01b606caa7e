# sc_cmfb: keepers on the logic stack nodes

## Change

Every inner node of a PMOS series stack in the sc_cmfb logic has a 0.5 µm NMOS keeper to vss, in the same way as clock_gen (clock_gen-stack-nodes.md). A node is held low whenever any device between it and vdd is off, so it is tied to a rail in every input state, pd high included, and can no longer float at VDD and be kicked past it.

| Node | Gate | Keepers | Gated by |
|---|---|---|---|
| n12 | trk0 NOR | MN12k | phi_b |
| n13 | trk_n NOR | MN13k | trk0 |
| n18 | rdy latch | MN18k | pd |
| n19 | rdy latch | MN19k | trk0 |
| n15a | hld NOR | MN15ka | phi |
| n15b | hld NOR | MN15ba, MN15bb | phi, phi_bn |
| n15c | hld NOR | MN15ca, MN15cb, MN15cc | phi, phi_bn, trk |

The logic function and the stack order are those of the first landing.

## Result

Stress bench on the schematic netlists, signoff sim, one corner a run.

| Corner | Run | vmax_v | own_vmax_v | fwd_max_v | Worst own device |
|---|---|---|---|---|---|
| tt, before | build/work/stress_tt_base | 1.4723 | 1.4723 | 0.4347 | sc_cmfb xmp12b (ds, n12) |
| tt, after | build/work/stress_tt_keep | 1.4093 | 1.3836 | 0.3694 | sc_cmfb xmn15cb (gd, phi_bn) |
| ss_cold, before | clean-clone CI run | 1.438 | 1.438 | 0.557 | sc_cmfb xmp12b (ds, n12) |
| ss_cold, after | build/work/stress_ss_cold_keep | 1.3020 | 1.2915 | 0.5298 | sc_cmfb xmn15cb (gs, phi_bn) |

Before the change the worst forward bias at tt was n15a above the well of xmp15b (0.4347 V at 5603.6 ns). After it the worst forward bias is in switch_core (x52, 0.3694 V at 371.6 ns, supply ramp), and the largest of sc_cmfb is 0.183 V (xmp11). At tt the kit flip-flop (1.4093 V) again sets vmax_v. At ss_cold the stress_own row is met (1.2915 V), and the worst forward bias is the switch core J clamp during the supply ramp (x91, 0.5298 V at 569.4 ns), as in attempt 3. The figures before the change at ss_cold are those of the clean-clone CI run, which gave 1.356 V at ss_hot. ss_hot and ff_cold have not been rerun with the keepers.

The hold loop is unchanged. dm_pm_deg is 81.79° at tt and 72.95° at ss_cold, cm_pm_deg 90.47° and 90.05° (build/work/stability_tt_keep, build/work/stability_ss_cold_keep), and settle_err_mv is 0.0123 mV at tt and 0.0095 mV at ss_cold (build/work/settle_tt_keep, build/work/settle_ss_cold_keep).

## What remains

The stack nodes now stay within the rails, but the keepers make n15a, n15b and n15c swing between 0 and VDD on every clock edge, and the gate-source capacitance of the 4 µm hold NOR devices couples that swing into the weak inner drives. With phi at the rail, n15a rises when phi falls at the end of track while phi_bn is still at VDD, and lifts phi_bn to 1.383 V at 1700.46 ns (tt). At the start of track n15a falls before phi_bn rises and pushes it to −0.171 V at 1203.56 ns. trk reaches 1.3236 V at 1500.56 ns in the same way through n15b and n15c. n12 is still kicked to 1.339 V (xmn12k, 4300.46 ns) before its keeper turns on, because phi_b and phi_n rise within a few tens of picoseconds of each other.

The next step is to put phi_bn at the rail of the hold NOR, so that n15a moves only with phi_bn's own edges and opposes them, and to stiffen the phi_bn and trk inverters against the coupled charge. The trk0 NOR needs its two edges sequenced, or a gate without a series stack on phi_b and phi_n.
