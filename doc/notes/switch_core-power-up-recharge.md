# switch_core: J clamp forward-biased on the supply ramp at ss_cold

## What failed

In the stress bench at ss_cold (signoff sim, schematic netlists with the extracted switch core, run build/work/stress_ss_cold_base) the J clamps of all four branches were forward-biased while vdd ramped up with pd high. The worst was the p-side branch B clamp (x91, J above the T well by 0.530 V at 569.4 ns, vdd at 0.615 V). At tt the same clamps reach 0.369 V at 371.6 ns. The limit is 0.4 V.

## Cause

During the ramp both Cb are empty. When the logic starts to work (about 480 ns at ss_cold), the pull-down of each bottom plate turns on and drags T, which floats with B on the empty Cb, down to 0. The K drivers wake 10 ns later and take K to vdd, and J follows K through Cj with its ratio of about 0.7. T stays at 0 because the recharge PMOS is off. Its gate R rides on KR through Cr, and KR follows select, which clock_gen leaves at about 0.3 V until vdd reaches 0.6 V at ss_cold, although the node table has select, KR and R at 0 during power-up. Only when select resolves (565 ns) is R kicked down and T charged. The forward bias is the time between the K drivers waking and the recharge turning on, so ss_cold, where select resolves last, is the worst corner.

## Fix

clock_gen clears select_a and select_b while pd is high, each through a 1 µm NMOS gated by pd in series with a 0.5 × 64 µm rppd resistor (about 33 kΩ). In weak inversion the NMOS, with the full vdd on its gate, wins over the select driver, so select follows pd down as soon as pd itself is defined (about 480 ns at ss_cold). At full vdd the resistor limits the pull to about 40 µA against the select driver, which only happens between a rise of pd and the next latch of en, so the mode change still acts at a hold boundary.

## Result

Stress bench at ss_cold, same netlists (run build/work/stress_ss_cold_a7): select now resolves at 485 ns, R is kicked down at 500 ns and T starts to charge, and the worst J clamp falls from 0.530 V to 0.450 V (x91, 527.9 ns). The row is still missed.

At tt the worst J clamp falls from 0.369 V to 0.321 V (x52, 385.6 ns, run build/work/stress_tt_a9). The phases of clock_gen are unchanged (clock_gen bench at tt, schematic, build/work/clock_gen_tt_a9: dead_min_ns 0.813, dead_max_ns 1.095, flip_delay_ns 2.467), and startup still takes 6 cycles at tt and 8 at ss_cold (startup, schematic netlists with the extracted switch core, build/work/startup_tt_a9 and build/work/startup_ss_cold_a9).

## J clamp well and W capacitor

At ss_cold the recharge PMOS (2 µm, Vsg about 0.5 V) charges the 2.4 pF Cb at about 2 V/µs, and it only starts after the K drivers have lifted J, so J stood 0.449 V above the T well of its clamp (x91, 527.8 ns, stress bench, run build/runs/stress_ss_cold_a12). The n-well W of each branch floats in the same ramp, because both selectors that tie it to T and G are off while T and G are near 0. When the bottom plate is pulled down at about 485 ns, T falls to 0 and takes W with it, and the vdd diffusion of the recharge PMOS stood 0.432 V above W (x10 and x58, 492.6 ns).

Each J clamp now has its well on W instead of T. W is at least T whenever the selectors conduct, so the clamp's junctions are never more forward-biased than before, and on the ramp W stays well above T. A 0.6/2 µm PMOS with its gate on vdd and its source, drain and well on W is added to each branch. On the ramp W is below its gate, so the device is in accumulation and holds W near vdd. In the layout the clamp moves from the T well into the W well above the selectors, next to the new capacitor, and the T well keeps only the R tie.

Stress bench at ss_cold, schematic netlists with the extracted switch core (run build/runs/stress_ss_cold_a13): the J clamps are no longer forward-biased, and the switch core's largest forward bias falls from 0.449 to 0.342 V (x10, the recharge PMOS's vdd diffusion into W, 492.6 ns). stress_forward at ss_cold is now 0.423 V, set outside the switch core by ota_fc's xmp15p at the end of the ramp-down (7 µs), with th_core's xm1 and xm13 next at 0.418 V (5604.5 ns). Both were already there before the change, hidden behind the J clamp. At every corner no block's largest pair rose by more than 0.1 mV, and fwd_max_v at tt, ss_hot and ff_cold is unchanged (runs build/runs/stress_CORNER_a13).

DRC and LVS pass, and the switch core configuration passes as a whole (signoff run, build/runs/switch_core_a13). The capacitor costs a little boost, because it is inverted while W is boosted:

| Corner | Ron (Ω) | Ron spread (Ω) | Largest G (V) | Spread in attempt 12 (Ω) |
|---|---|---|---|---|
| tt | 14.76 | 2.46 | 1.946 | 2.38 |
| ss_hot | 21.93 | 4.45 | 1.841 | 4.33 |
| ss_cold | 20.00 | 4.80 | 1.852 | 4.71 |
| ff_cold | 11.17 | 1.52 | 2.047 | 1.46 |

At the crossings of the ranges, outside the lock, the spread grows by 0.04 to 0.15 Ω (switch_ron, signoff sim, runs build/runs/switch_ron_CROSSING_a13, against attempt 12 rebuilt in a scratch copy). Note that ss devices with bcs passives leave 0.13 Ω of margin.

| Crossing | Ron (Ω) | Ron spread (Ω) | Spread in attempt 12 (Ω) |
|---|---|---|---|
| ss, 1.32 V, -40 C | 11.67 | 1.81 | 1.77 |
| ff, 1.08 V, 85 C | 19.05 | 3.32 | 3.17 |
| ss devices, bcs passives | 22.70 | 4.87 | 4.73 |
| ff devices, wcs passives | 10.93 | 1.40 | 1.36 |

Startup still takes 6 cycles at tt and 8 at ss_cold (startup, schematic netlists with the extracted switch core, build/runs/startup_tt_a13 and build/runs/startup_ss_cold_a13).

## Variants compared

These ran in a scratch deck, the stress deck at ss_cold cut at 800 ns with the extracted core edited by hand, and in the switch_ron deck of the switch core configuration with the same core.

| Variant | J above W or T (V) | vdd above W (V) | Ron spread at ss_cold (Ω) | Result |
|---|---|---|---|---|
| before the change | 0.449 (T) | 0.432 | 4.715 | stress missed |
| clamp well on W | 0.273 | 0.421 | 4.645 | stress missed |
| clamp well on W, 1 µm PMOS from vdd to W gated by T | 0.000 | 0.310 | 8.71 at tt | Ron 21.1 Ω at tt |
| clamp well on W, 2/2 µm capacitor | 0.136 | 0.252 | 5.139 | ron_spread missed |
| clamp well on W, 1/2 µm capacitor | 0.189 | 0.315 | 4.888 | met, 0.11 Ω of margin |
| clamp well on W, 0.6/2 µm capacitor (kept) | 0.217 | 0.351 | 4.785 | met |

The PMOS gated by T fails in track, because the idle branch's W follows G up to about 1.9 V while its T stays at vdd. That device then conducts from W to vdd and drains G through the idle branch's selector, and G droops by 0.12 V over one track at tt. The capacitor loads G through both branches' W in track, where it is inverted, so its size is a trade between the forward bias on the ramp and the Ron spread at ss_cold. The 0.6/2 µm device keeps about 0.05 V of margin on the first and 0.2 Ω on the second.
