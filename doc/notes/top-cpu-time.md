# Top bench: CPU time

The first whole-circuit run at tt did not finish within 30 CPU minutes (top, signoff sim), and the stress bench on the whole circuit did not either. CI runs the top bench at four corners and 16 mismatch samples, so that cost does not fit its time.

Device evaluation took 85 of 102 s in the first 0.6 µs of the top run (about 12 ms per Newton iteration over some 2,200 PSP devices), and about 1,560 of those devices were the synthesised calibration logic. A looser reltol saved about a quarter and the KLU solver about an eighth on the same slice, which is not enough.

The logic was trimmed first, as the plan requires. The stress bench now runs the hold path and the comparator with a kit flip-flop that makes cal_en as the logic does (set at clk↑, reset at once by rst_n), which keeps the calibration entry, the asynchronous abort in track and the exit, and the kit flip-flop at ff_cold.

The trim brought the logic from 1,560 to 1,196 devices but cut its CPU time by only 12%, because most time steps sit on the clock edges of the flip-flops. The top bench was therefore also shortened to 44 cycles (release right after the supply ramp, one hold at each DC level) and given the KLU solver and reltol 1e-3, which brought a run at tt to about 20 minutes on a loaded machine. At 1.32 V (ff_cold) the run then stopped halfway through calibration with "timestep too small" at the input node, so that corner keeps reltol 1e-4. Mismatch sample 8 at tt stopped the same way. Its row is listed as failed in signoff/pending rather than run at the tighter tolerance for every sample, because reltol 1e-4 for all 20 top runs would take CI past its time limit.

## Runs with the half-step search

| Corner | reltol | CPU minutes | Run |
|---|---|---|---|
| tt | 1e-3 | 23.1 | top, signoff sim, no mismatch |
| ss_hot | 1e-3 | 21.4 | top, signoff sim, no mismatch |
| ff_cold | 1e-4 | 51.2 | top, signoff sim, no mismatch |
| ss_cold | 1e-3 | 0.9 | top, signoff sim, no mismatch, stopped at 0.363 µs with timestep too small at xb.inp |

The machine was shared with other simulations during these runs. The fast corner at reltol 1e-4 costs more than two runs at 1e-3, so the four corners and 16 samples still take about 8 CPU hours, or about 60 minutes on 8 cores for the top bench alone.

## Input ahead of the supply

The stalls with "timestep too small" at the input node (ff_cold at reltol 1e-3, mismatch sample 8, and ss_cold after the half-step search) all came during the supply ramp, while the bench drove the input at 0.6 V with vdd still below it. The input-side PMOS diffusions of the bottom-plate transmission gates were then forward-biased into their vdd wells. With the input ramped together with the supply, as the datasheet now requires, the top bench ran to the end at reltol 1e-3 at ss_cold (1,456 CPU seconds, offset 0.034 mV) and at ff_cold (1,448 CPU seconds, offset 0.0018 mV), on the schematic (top, signoff sim, no mismatch). The fast corner no longer needs reltol 1e-4, which had cost 51 CPU minutes a run.

## Logic in Icarus

The top bench now runs the logic's synthesised gates in Icarus through d_cosim, with every analog block on transistors, and a run at tt takes about 4 CPU minutes instead of 11 on the same machine (doc/notes/top-logic-cosim.md).
