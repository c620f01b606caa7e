# cal_sar: logic netlist trimmed for transistor-level runs

## What failed

The top bench simulates build/cal_sar.spice at transistor level with the analog blocks, and it took more than 30 CPU minutes at tt. The logic was 1,560 of its roughly 2,200 MOS devices: 27 sg13g2_dfrbpq_1 flip-flops (864 devices) and 129 gates. Every flip-flop switches its internal clock nodes on both clk edges, so the flip-flops also set most of the time steps.

## Cause

The code seen by the DAC was held in six negative-edge flip-flops of its own, next to a six-bit SAR result register, and a six-bit state counter stepped through every cycle of both passes. Each negative-edge flip-flop got its own clock inverter from dfflibmap (18 inverters), and abc mapped for delay.

## Fix

The state machine now runs on clk falling and samples comp there. The comparator latch holds its decision from clk rising to the next strobe, so comp is stable at clk falling. The code flip-flops are the SAR register itself, so they still change on clk falling only. Each bit still takes two cycles, and the decision registered at the falling edge that ends the bit is the one of the second strobe on the same trial code (the first strobe's decision was registered before). The trial bit is the lowest set bit of code, which removes the bit counter from the state. The state is a four-bit count (ten wait cycles, the two cycles of a bit, last, done) and one flag for the direct pass, which also drives swap. cal_done stays a rising-edge flip-flop, so cal_en and cal_done move at rising edge 36 exactly as before. swap now falls on the falling edge that starts the direct pass, together with the first direct trial code, instead of on the rising edge before it. The synthesis script merges the clock inverters into one and maps with an area script.

| Figure | Before | After |
|---|---|---|
| MOS devices in build/cal_sar.spice | 1,560 | 1,196 |
| sg13g2_dfrbpq_1 | 27 | 20 |
| Gates | 129 | 107 |
| Icarus test (make logic) | 22 passed, 0 failed | 22 passed, 0 failed |
| ORFS flow, route violations | not run | 0 |
| ORFS flow, setup and hold slack (ns) | not run | 58.81 and 0.090 |
| Logic alone at transistor level, tt, 9.4 us (CPU s) | 511 | 451 |
| cal_done at transistor level, tt (rising edge) | 36 | 36 |

The CPU time falls less than the device count, because the clock still reaches every flip-flop on both edges and most of the time steps sit on those edges. The transistor-level run drives comp from a source that changes 1 ns after clk rises, as the comparator latch does.
