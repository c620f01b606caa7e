# Attempts at the stress row

The stress row of the specification holds every terminal pair of every device, kit cells included, to 1.32 V at every corner. The runs below are the stress bench on the schematic netlists (signoff sim, one corner a run). vmax_v is the row's figure, own_vmax_v leaves the kit standard cells out, and flop_vmax_v is the kit flip-flop alone.

| Attempt | Change | Corner | vmax_v | own_vmax_v | flop_vmax_v | fwd_max_v | Worst device |
|---|---|---|---|---|---|---|---|
| 1 | first landing | tt | 1.475 | | 1.41 | 0.845 | sc_cmfb xmp12b (ds) |
| 2 | flip-flop pins (stress-flop-wiring.md), inputs and bias current within the supply, new release order with the J clamp gated by Q, Q tie well selector, clock_gen stack keepers | tt | 1.4746 | | 1.4092 | 0.4388 | sc_cmfb xmp12b (ds) |
| 2 | same | ss_cold | 1.4397 | 1.4397 | 1.302 | 0.4600 | sc_cmfb xmp12b (ds) |
| 2 | same | ff_cold | 1.6339 | 1.6339 | 1.5526 | 0.9631 | switch_core xmrel_n (gd) |
| 3 | J clamp gated by G again | tt | 1.4746 | 1.4746 | 1.4092 | 0.6894 | sc_cmfb xmp12b (ds) |
| 3 | same | ff_cold | 1.5950 | 1.5950 | 1.5526 | 0.8897 | sc_cmfb xmp12b (ds) |
| 3 | same | ss_cold | 1.4397 | 1.4397 | 1.302 | 0.5544 | sc_cmfb xmp12b (ds) |
| 3 | same | ss_hot | 1.3574 | 1.3574 | 1.269 | 0.4604 | sc_cmfb xmp12b (ds) |
| 4 | gate selector and J clamp gated by G made 0.3 µm by 2 µm (switch_core-boost-race.md) | ff_cold | 1.5950 | 1.5950 | 1.5526 | 0.4718 | sc_cmfb xmp12b (ds) |
| 4 | same | tt | 1.4746 | 1.4746 | 1.4092 | 0.4384 | sc_cmfb xmp12b (ds) |
| 5 | keepers on every inner stack node of the sc_cmfb logic (sc_cmfb-stack-keepers.md) | tt | 1.4093 | 1.3836 | 1.4093 | 0.3694 | sc_cmfb xmn15cb (gd, phi_bn) |
| 5 | same | ss_cold | 1.3020 | 1.2915 | 1.302 | 0.5298 | sc_cmfb xmn15cb (gs, phi_bn) |
| 5 | same, clean-clone CI run of commit 6a579a1 with the extracted switch core | tt | 1.4093 | 1.3836 | 1.4093 | 0.3694 | kit flip-flop xp11 (ds); own: sc_cmfb xmn15cb (gd) |
| 5 | same | ss_hot | 1.2690 | 1.2597 | 1.2690 | 0.3766 | kit flip-flop xn5 (ds) |
| 5 | same | ss_cold | 1.3020 | 1.2915 | 1.3020 | 0.5298 | kit flip-flop xn10 (ds); forward: switch core J clamp in the supply ramp |
| 5 | same | ff_cold | 1.5525 | 1.5106 | 1.5525 | 0.3797 | kit flip-flop xn5 (ds); own: sc_cmfb xmp11 (ds) |
| 6 | sc_cmfb hold NOR reordered to trk, phi_bn, phi, rdy_n with its keepers regated, and a gate load on n12 | tt | 1.4093 | 1.3564 | 1.4093 | 0.3694 | own: comparator xm32 (gs); sc_cmfb xmp19b (ds, 1.3252) |
| 7 | attempt 6, and select cleared by pd in clock_gen (switch_core-power-up-recharge.md) | ss_cold | 1.3020 | 1.2590 | 1.3020 | 0.4496 | own: switch_core x77 (ds); forward: switch core J clamp x91 in the supply ramp |
| 8 | attempt 7, and a 3 × 3 µm cap_cmim on trk0 | tt | 1.4093 | 1.3564 | 1.4093 | 0.3605 | own: comparator xm32 (gs); sc_cmfb xmn15ba (gd, 1.3214) |
| 8 | same | ff_cold | 1.5525 | 1.4824 | 1.5525 | 0.3404 | kit flip-flop xn5 (ds); own: comparator xm32 (gs) |
| 9 | attempt 8, with the rdy_n input of the hold NOR removed and a gate load on n15b (sc_cmfb-hold-nor-order.md) | tt | 1.4093 | 1.3564 | 1.4093 | 0.3605 | kit flip-flop xp11 (ds); own: comparator xm32 (gs); forward: ota_fc xmp15p at 7 µs |
| 9 | same | ss_hot | 1.2690 | 1.2242 | 1.2690 | 0.3714 | kit flip-flop xn5 (ds); own: switch_core x77 (ds); forward: ota_fc xmp15p at 7 µs |
| 9 | same | ss_cold | 1.3020 | 1.2589 | 1.3020 | 0.4496 | kit flip-flop xn10 (ds); own: switch_core x77 (ds); forward: switch core J clamp x91 in the supply ramp |
| 9 | same | ff_cold | 1.5525 | 1.4824 | 1.5525 | 0.3404 | kit flip-flop xn5 (ds); own: comparator xm32 (gs); forward: ota_fc xmp15p at 7 µs |
| 10 | attempt 9, with a dummy inverter on the comparator's q, a 0.3 µm equalizer between a and b during reset, and the reset PMOS of a and b narrowed to 0.5 µm | tt | 1.4093 | 1.3430 | 1.4093 | 0.3605 | kit flip-flop xp11 (ds); own: switch_core x56 (sb); comparator xm37 (gs, 1.3016) |
| 11 | attempt 10 with the reset PMOS of a and b kept at 1 µm | tt | 1.4093 | 1.3432 | 1.4093 | 0.3605 | kit flip-flop xp11 (ds); own: switch_core x56 (sb); comparator xm37 (gs, 1.3027) |
| 11 | same | ss_cold | 1.3020 | 1.2590 | 1.3020 | 0.4496 | kit flip-flop xn10 (ds); own: switch_core x77 (ds); comparator xm37 (ds, 1.2236) |
| 11 | same | ss_hot | 1.2690 | 1.2243 | 1.2690 | 0.3713 | kit flip-flop xn5 (ds); own: switch_core x77 (ds) |
| 11 | same | ff_cold | 1.5525 | 1.4673 | 1.5525 | 0.3407 | kit flip-flop xn5 (ds); own: switch_core x77 (ds); comparator xm32 (ds, 1.4340) |
| 12 | attempt 11, with the switch core's x_b buses dropped on metal2 and a vdd shield between the x and x_b buses | tt | 1.4093 | 1.3138 | 1.4093 | 0.3605 | kit flip-flop xp11 (ds); own: clock_gen xmupan1 (db); switch_core x165 (ds, 1.2951) |
| 12 | same | ss_cold | 1.3020 | 1.2236 | 1.3020 | 0.4494 | kit flip-flop xn10 (ds); own: comparator xm37 (ds); switch_core x97 (ds, 1.2074); forward: switch core J clamp x91 in the supply ramp |
| 12 | same | ss_hot | 1.2690 | 1.2037 | 1.2690 | 0.3713 | kit flip-flop xn5 (ds); own: trim_dac xmj4 (db); switch_core x165 (ds, 1.1781); forward: ota_fc xmp15p at 7 µs |
| 12 | same | ff_cold | 1.5525 | 1.4564 | 1.5525 | 0.3406 | kit flip-flop xn5 (ds); own: bias_gen xmp1 (sb); switch_core x165 (ds, 1.4165) |
| 13 | attempt 12, with each J clamp of the switch core in the W well and a 0.6/2 µm capacitor from W to vdd in each branch | ss_cold | 1.3020 | 1.2231 | 1.3020 | 0.4228 | kit flip-flop xn10 (ds); own: comparator xm37 (ds); forward: ota_fc xmp15p at 7 µs; switch core x10 (db, 0.3416) |
| 13 | same | tt | 1.4093 | 1.3138 | 1.4093 | 0.3605 | kit flip-flop xp11 (ds); own: clock_gen xmupan1 (db); forward: ota_fc xmp15p at 7 µs |
| 13 | same | ss_hot | 1.2690 | 1.2036 | 1.2690 | 0.3713 | kit flip-flop xn5 (ds); own: trim_dac xmj4 (db); forward: ota_fc xmp15p at 7 µs |
| 13 | same | ff_cold | 1.5525 | 1.4564 | 1.5525 | 0.3406 | kit flip-flop xn5 (ds); own: bias_gen xmp1 (sb); forward: ota_fc xmp15p at 7 µs |
| 14 | attempt 13, with the comparator's skewed readout and pd emptying ota_fc's cascode gates, holding flip open and closing the calibration short | tt | 1.4093 | 1.3137 | 1.4093 | 0.3068 | kit flip-flop; own: clock_gen xmupan1 (db); forward: ota_fc xmn28m at 7 µs |
| 14 | same | ss_cold | 1.3020 | 1.2071 | 1.3020 | 0.3923 | kit flip-flop; own: switch_core x98 (ds); forward: clock_gen xmc0bp at 7 µs |
| 14 | same | ss_hot | 1.2690 | 1.1781 | 1.2690 | 0.3595 | kit flip-flop; own: switch_core x167 (ds); forward: clock_gen xmdl2bp at 7 µs |
| 14 | same | ff_cold | 1.5525 | 1.4557 | 1.5525 | 0.3326 | kit flip-flop xn5 (ds); own: clock_gen xmupan1 (db); forward: switch_core x201 (sb) |

In attempt 5 the sc_cmfb stack nodes stay within the rails, and its largest pair at tt is the inverter output phi_bn, lifted to 1.383 V by the swing of the kept node n15a. The first runs of attempt 5 are build/work/stress_tt_keep and build/work/stress_ss_cold_keep. In the CI run the row is met at ss_hot and ss_cold. At tt and ff_cold the kit flip-flop gives the largest pair, and the IP's own devices still exceed the limit there too (1.384 V and 1.511 V, both in sc_cmfb).

Attempts 6 to 9 were run on the schematic netlists with the extracted switch core, as in the CI run of attempt 5, in the runs build/work/stress_CORNER_a6 to build/work/stress_CORNER_a9 (the attempt 7 run at ss_cold is build/work/stress_ss_cold_a7). They move the largest pair of sc_cmfb at tt from 1.3836 V to 1.3027 V, and at ff_cold from 1.5106 V to 1.4307 V (sc_cmfb-hold-nor-order.md). stress_own at tt is now set by two other blocks, the comparator's latch (xm32, 1.3564 V, comparator-latch-kick.md) and the transfer drivers of the switch core (x56 and x77, 1.3431 V, switch_core-transfer-driver-kick.md). Neither is mended, so the row is still missed at tt. Clearing select during pd lowers the largest forward bias of the J clamps from 0.5298 V to 0.4496 V at ss_cold and from 0.3694 V to 0.3208 V at tt, but stress_forward is still missed at ss_cold. At ss_cold the recharge PMOS also has its vdd diffusion 0.428 V above the lagging W well (x10, x58, 491.6 ns), and ota_fc's xmp15p sees 0.423 V at the end of the ramp-down (7 µs), so three separate causes exceed 0.4 V there. At tt and ss_cold, where runs before the change exist, no block's largest pair rose by more than 0.2 mV, and at ss_hot and ff_cold own_vmax_v fell from the CI run's 1.2597 and 1.5106 V to 1.2242 and 1.4824 V. vmax_v is unchanged at every corner.

Attempts 10 and 11 mend the comparator (note: comparator, latch and precharged nodes kicked past the rails), in the runs build/work/stress_tt_a10 and build/work/stress_CORNER_a11 (stress bench, signoff sim, schematic netlists with the extracted switch core). The comparator's largest pair falls from 1.3564 to 1.3027 V at tt, from 1.2400 to 1.2236 V at ss_cold and from 1.4824 to 1.4340 V at ff_cold, so it is within the limit at tt and ss_cold. The row is met at ss_hot (1.2243 V) and ss_cold (1.2590 V). stress_own at tt is now set by the switch core's transfer drivers alone (x56, 1.3432 V, note: switch_core, transfer drivers kicked above the supply), which are not mended, so the row is still missed at tt. Against attempt 9, the largest pair of a block other than the comparator rose by at most 0.4 mV (sc_cmfb at ss_cold, 1.2010 to 1.2014 V), and fwd_max_v rose by 0.2 mV at ff_cold (0.3404 to 0.3407 V). own_over_v fell from 0.1624 to 0.1473 V at ff_cold.

Attempt 12 changes only the drawn switch core (note: switch_core, transfer drivers kicked above the supply), in the runs build/runs/stress_CORNER_a12 (stress bench, signoff sim, schematic netlists with the extracted switch core). The last stage of the transfer drivers falls from 1.3432 to 1.2337 V at tt, and stress_own is met at tt at 1.3138 V, now set by clock_gen's up NAND (xmupan1, drain to bulk, the upper stack node in the table below). The switch core's largest pair is now on its up drivers (x165 and x97, 1.2951 V at tt and 1.4165 V at ff_cold). own_vmax_v falls at every corner, from 1.2590 to 1.2236 V at ss_cold, from 1.2243 to 1.2037 V at ss_hot and from 1.4673 to 1.4564 V at ff_cold, where the row is still missed. vmax_v is unchanged at every corner, and fwd_max_v moves by 0.2 mV at most (0.4496 to 0.4494 V at ss_cold, where stress_forward is still missed).

Attempt 13 moves each J clamp of the switch core into the W well and adds a capacitor from W to vdd in each branch (note: switch_core, J clamp forward-biased on the supply ramp at ss_cold), in the runs build/runs/stress_CORNER_a13 (stress bench, signoff sim, schematic netlists with the extracted switch core). The switch core's largest forward bias at ss_cold falls from 0.4494 to 0.3416 V (x10, the recharge PMOS's vdd diffusion into W), and at tt and ss_hot from 0.3235 and 0.3466 V to 0.2937 V. stress_forward at ss_cold is still missed, at 0.4228 V, now set by ota_fc's xmp15p at the end of the ramp-down, with th_core's xm1 and xm13 next at 0.4179 V (5604.5 ns), both unchanged by the attempt. Against attempt 12 no block's largest pair rose by more than 0.1 mV at any corner, and vmax_v, own_vmax_v at tt and ff_cold, and fwd_max_v at tt, ss_hot and ff_cold are unchanged. Five variants of the change were first compared in scratch decks, listed in the same note.

Attempt 14 adds two changes outside the switch core (notes: comparator, set-reset latch set and reset at once in a slow decision, and power-down, summing node below ground and floating nodes above a falling supply), in the runs build/runs/stress_CORNER_m1 (stress bench, signoff sim, schematic netlists with the extracted switch core). stress_forward is met at every corner, 0.3923 V at ss_cold, now on clock_gen's xmc0bp at the end of the ramp-down. ota_fc's largest forward bias at ss_cold falls from 0.4228 to 0.3577 V and th_core's from 0.4179 to 0.2018 V. stress_own at tt stays at 1.3137 V on clock_gen's up NAND, and the comparator's largest pair at tt falls from 1.3027 to 1.2796 V. A first version of the calibration short left the inner node cal_0 of the cal NAND floating in pd, and its kick below ground put 1.346 V across xmcaln1 at tt (run build/runs/stress_tt_pd2). A pd keeper on cal_0 removed it (build/runs/stress_tt_pd3, 1.3432 V then set by the switch core before attempt 13 was merged). Both margins are small, 6 mV for stress_own at tt and 8 mV for stress_forward at ss_cold.

Attempt 1 is the figure of the first landing's run. Its flip-flop was wired out of pin order, so the calibration re-entry and exit were not simulated. The own_vmax_v figure of attempt 2 at tt was not printed, because the bench gained it during that run.

## What stands in the way

The kit flip-flop sg13g2_dfrbpq_1 reaches 1.41 V inside at tt (xp11, drain to source, at the calibration exit) and 1.55 V at ff_cold by its own construction. At ff_cold the supply itself is 1.32 V, so any edge that lifts a node above the rail or below ground fails the row there. Neither can be mended in the design, so the row is expected to stay unmet.

Among the IP's own devices, the largest pairs at tt came from sc_cmfb (xmp12b, 1.4746 V, before attempt 5), trim_dac (xmc0 to xmc4, 1.4267 V) and the comparator (xm33, 1.3998 V), which are outside the switch and clock blocks. Within the switch core and clock_gen, attempt 4 leaves:

| Device | Pair | tt | ff_cold | Time | Cause |
|---|---|---|---|---|---|
| switch_core xmqa_p (Q tie) | gd | 1.276 V | 1.434 V | kick down, clk falling + 3.5 ns | J is kicked above VDD when the transfer turns off and is held there until G is released, while Q falls to 0.1 V |
| switch_core xmtpa_p, xmkpa_p (K drivers) | db | 1.267 V | 1.406 V | clk rising + 4 to 8.6 ns | start of track, not yet analysed (1.333 V at tt and 1.442 V at ff_cold in attempt 3) |
| clock_gen xmupan1 (up NAND, upper stack node) | db | 1.313 V | 1.456 V | clk falling + 0.9 ns | the upper stack node floats above VDD while select is low and is kicked further by c8 |
| bias_gen xmp1 | sb | 1.295 V | 1.478 V | pd release, 1.25 us | ibias is pushed below ground when pd falls |
| switch_core xmjcb_n, xmjca_n (J clamp) | db forward | 0.389 V | 0.403 V | 0.35 to 0.57 us (0.554 V at ss_cold, attempt 3) | supply ramp with Cb empty, K and J follow vdd faster than T |

At ss_cold and ss_hot the switch core and clock_gen stay within 1.25 V, and every track is boosted. The J clamp's forward bias at the end of track is 0.46 V at ss_hot.
