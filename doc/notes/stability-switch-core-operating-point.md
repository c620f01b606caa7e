# Stability bench: the switch core in the hold loop

The stability bench now hangs the extracted switch core, off, on the top plates xp and xn, with its inputs at 0.6 V through the 200 Ω sources (switched_hold_network in benches/fixture.spice). Its phases are tied to the rails at their hold levels after branch A served. The other benches that include the fixture get the same networks as before.

## What failed

The first cut tied only the phases. At tt the operating point put both sampling switch gates at 1.144 V, so the switches were on, and the loop gain read 1 dB with a 1.3 kHz crossing. With noiseless 1 GΩ bench paths holding each gate g at 0.4 V and each q at 0.1 V, tt gave 81.77° and 90.48°, but at ss_cold every Newton, gmin and source-stepping attempt failed and the transient operating point left both outputs at 0.996 V with the common-mode loop railed (dm_loop_db = −9.35). Node sets on the outputs and summing nodes, a larger gmin and more stepping did not converge either. A 1 TΩ shunt on every node then converged at ss_cold, but with both gates at 1.08 V, so the switches were on again and the loop gain read 12.8 dB.

## Cause

An operating point cannot hold the charge that the kicks leave on the core's floating nodes. At −40 C their only DC path is junction leakage, so the matrix is close to singular, and whatever the solver lands on sets the transfer gates p and the tie gates j, and through them the sampling switch gates.

## Fix

Noiseless 1 GΩ bench paths set the hold levels of the node table on every kicked node that reaches a gate: g at 0.4 V, q at 0.1 V, and p and j at vdd. The deck keeps the 1 TΩ shunts (`.option rshunt=1e12`), which let dynamic gmin stepping converge at every corner. The deck prints the switch gate voltages of its operating point, which read 0.22 to 0.34 V, and stops with an error and no figure if either is above 0.5 V.

| Corner | dm_pm_deg | cm_pm_deg | dm_loop_db | Switch gates (V) |
|---|---|---|---|---|
| tt | 81.75 | 90.45 | 71.72 | 0.223 |
| ss_hot | 81.22 | 90.13 | 68.56 | 0.225 |
| ss_cold | 72.21 | 90.12 | 74.44 | 0.341 |
| ff_cold | 81.18 | 90.66 | 74.86 | 0.239 |

Without the switch core the same bench gave 81.79° and 90.47° at tt and 72.95° and 90.05° at ss_cold, so the core's wiring and off devices cost at most 0.74° of differential phase margin. Every figure is from `signoff sim signoff/bistane.toml stability`, extracted switch core, other blocks from their schematics, with the phases tied at their hold levels in place of clock_gen.

The planted fault of the folding cascodes (7 µm long) still fails the row with the new bench: dm_pm_deg = 53.35 at tt (stability, signoff sim at tt with the fault's patch applied to a working copy, extracted switch core).
