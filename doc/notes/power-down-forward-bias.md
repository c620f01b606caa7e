# Power-down: summing node below ground and floating nodes above a falling supply

## What failed

In the stress bench at ss_cold (signoff sim, schematic netlists with the extracted switch core, run build/runs/stress_ssc_cmp) three of the IP's own junctions came within reach of the 0.4 V forward-bias limit, besides the J clamp of the switch core in the supply ramp:

| Device | Junction | Forward bias | Time |
|---|---|---|---|
| ota_fc xmp15p | drain gnp to the well on vdd | 0.423 V | end of the ramp-down, 7 µs |
| th_core xm13 | sp to the substrate | 0.418 V | first hold after pd rises, 5.604 µs |
| clock_gen xmc0bp | drain to the well on vdd | 0.393 V | end of the ramp-down, 7 µs |

## Cause

While pd is high, ota_fc pulls its outputs to ground and its bias is off, but clock_gen keeps running the track and hold phases. At the first hold after pd, flip connects the top plates xp and xn, still at the input level, to the grounded outputs, while the summing nodes float. sp is pushed down by the top plate's step, from 0.31 V to −0.42 V, and held there by the junctions of xm13 and xm1 until the next track.

The nMOS cascode gates gnp and gnm of ota_fc carry CBp, CBm and the wide cascode gates. With the bias off nothing discharges them, so they stay near 0.45 V while the supply falls to 0, and the drain of the booster's load xmp15p ends 0.42 V above its well.

## Fix

- ota_fc: a 1/0.5 µm nMOS on gnp and on gnm, gated by pd, empties the cascode gates while pd is high.
- clock_gen: pd holds flip open (a series pMOS at the rail of the flip NOR, a parallel nMOS and a keeper on the new inner node), so no hold connects the top plates to the grounded outputs.
- clock_gen: pd closes the calibration short (the same three devices in the cal NAND), so the top plates sit on vref in power-down and follow it down in the ramp-down. Without it the top plates float at the last input level, and a first run with flip alone held open moved the largest forward bias to th_core xm4 (xp above its well, 0.448 V at 7 µs, run build/runs/stress_ssc_pd).

The pd pMOS of the flip NOR is 8 µm wide, so the flip edge moves by less than 30 ps. The largest dead time of clock_gen at ss_cold is 1.878 ns against 1.85 ns before (clock_gen bench, signoff sim, schematic, run build/runs/clk_pd8_ssc), within the 2 ns limit, and 1.113 ns at tt (build/runs/clk_pd2_tt). The sampling edge is unchanged (sample_delay_ns 0.2157 at tt).

## Result

Stress bench at ss_cold, largest forward bias of each block, before the change (run build/runs/stress_ssc_cmp) and after it with the J clamp change of the switch core merged (build/runs/stress_ss_cold_m1), both on the schematic netlists with the extracted switch core:

| Block | Before | After |
|---|---|---|
| ota_fc | 0.423 V (xmp15p, 7 µs) | 0.358 V (xmp12p, 7 µs) |
| th_core | 0.418 V (xm13, 5.604 µs) | 0.202 V (xm6, 7 µs) |
| clock_gen | 0.393 V (xmc0bp, 7 µs) | 0.392 V (xmc0bp, 7 µs) |
| switch_core | 0.450 V (x91, 528 ns) | 0.338 V (x10, 490 ns) |

stress_forward is then met at every corner (0.392 V at ss_cold). Before the switch core's change was merged, this change alone raised the J clamp's forward bias from 0.450 to 0.470 V (build/runs/stress_ssc_pd2), because xp now rises with vref in the ramp.

The first version of the calibration short left cal_0, the inner node of the cal NAND's nMOS stack, floating at ground in pd. The falling c3 kicked it to −0.14 V, and xmcaln1 saw 1.346 V drain to source at tt (build/runs/stress_tt_pd2). A 0.5 µm keeper gated by pd now holds cal_0 at ground. Start-up after pd takes 6 cycles at tt and 7 at ss_cold (startup bench, signoff sim, runs build/runs/startup_tt_pd2 and build/runs/startup_ssc_pd2, before the keeper and the switch core change).
