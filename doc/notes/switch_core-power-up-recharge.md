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

## What remains

At ss_cold the recharge PMOS (2 µm, Vsg about 0.5 V) charges the 2.4 pF Cb at about 2 V/µs, and it only starts after the K drivers have lifted J. The n-well W of each branch lags vdd in the same ramp, and the vdd diffusion of the recharge PMOS is forward-biased into it by 0.428 V (x10 and x58, 491.6 ns), also above the limit and unchanged by this fix. Both need T and W to follow vdd from the start of the ramp, which is a change inside the drawn core: for example a K driver that waits for the recharge, a J clamp in the W well instead of the T well it shares with the R tie, or a recharge device that conducts at lower vdd. None has been simulated.
