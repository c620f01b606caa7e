# switch_core: boost lost after a mode change at ff_cold

## What failed

In the stress bench at ff_cold (schematic, signoff sim), the p-side switch was not boosted in the first track after each mode change (pd release, calibration entry and exit). G peaked at 1.44 V, 0.74 V and 0.77 V in the tracks starting at 1.4, 2.4 and 3.6 µs instead of about 2 V, and M rose over G with 0.890 V of forward bias on the release PMOS (xmrel_p, drain to well, 2404.66 ns). The same run had the J clamps forward-biased up to 0.743 V.

## Cause

While the switch stays released, G decays to about 0.15 V. At the start of track the serving branch's kick lowers P and J through Ck and Cj, but the gate selector (T to P) and the J clamp (T to J) are both gated by G and see about 1.2 V of Vsg at ff_cold. With 1 µm and 0.5 µm at minimum length they pulled P and J back to T faster than the kick lowered them, so the transfer PMOS never turned on.

## Fix

The two devices gated by G in every branch (Msp and Mjc) are now 0.3 µm wide and 2 µm long. They only have to hold an idle P or J at T, which takes leakage currents over a whole period, so the kick wins the race whatever G was left at. The cross-coupled partner gated by T, which lifts an idle P to a boosted G, keeps its 1 µm.

## Result

Schematic, signoff sim, before (attempt 3 of doc/notes/stress-attempts.md) and after:

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| stress | ff_cold | fwd_max_v | 0.890 | 0.472 |
| stress | ff_cold | vmax_v, own_vmax_v | 1.595 | 1.595 |
| stress | ff_cold | switch_core largest forward bias | 0.890 (xmrel_p) | 0.403 (xmjcb_n, supply ramp) |
| stress | ff_cold | switch_core largest pair | 1.489 (xmqb_p gd) | 1.434 (xmqa_p gd) |
| stress | ff_cold | G peak, first tracks after a mode change (p side) | 1.44, 0.74, 0.77 | 1.94, 1.89, 1.76 |
| stress | tt | fwd_max_v | 0.689 | 0.438 |
| stress | tt | vmax_v, own_vmax_v | 1.475 | 1.475 |
| stress | tt | switch_core largest forward bias | 0.689 (xmjca_p) | 0.389 (xmjcb_n, supply ramp) |
| stress | tt | switch_core largest pair | 1.353 (xmqa_n gd) | 1.276 (xmqa_p gd) |
| switch_ron | ss_cold | ron_max_ohm | 19.10 | 19.05 |
| switch_ron | ss_cold | ron_delta_ohm | 4.24 | 4.16 |
| switch_ron | ss_cold | g_max_v | 1.877 | 1.878 |

The remaining fwd_max_v at both corners is sc_cmfb xmp15c (source to well), outside the switch. The weaker J clamp also eased the J overshoot at the end of track. At tt the Q tie now stays at 1.276 V, and the largest forward bias of the J clamps (0.38 V) comes from the supply ramp with Cb empty. At ff_cold the Q tie still sees 1.434 V gate to drain at the kick down, and the J clamps reach 0.403 V forward on the supply ramp and 0.395 V at the end of track.
