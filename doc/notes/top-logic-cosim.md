# Top bench: the logic's gates in Icarus

The clean-clone CI run of commit 58ed7ca took 105 minutes on 8 cores, and CI on a later machine did not finish within its 120. The 20 top runs (four corners and 16 mismatch samples) took about 18 CPU minutes each, and most of that went to the synthesised calibration logic at transistor level: the hold path alone, in the sfdr deck, costs about 8 CPU seconds a cycle, and the whole circuit cost about 21.

## Fix

The top bench now runs the logic's synthesised gates (the same cells as build/cal_sar.spice, written by the same Yosys run as build/cal_sar_gates.v) on the kit's Verilog cell models, in Icarus inside ngspice through d_cosim (benches/cal_sar_cosim.spice and benches/cal_sar_cosim.v). Every analog block stays transistors, the switch core extracted as before. Each of the logic's ten outputs leaves through a kit sg13g2_buf_1 on vdd, so the trim DAC switches, the swap and the other loads are charged from the supply and every level follows vdd during the ramp. The inputs are read at half the supply of the corner. The logic is held in reset through the supply ramp, so it sees no clock edge until the supply is up.

Two things failed on the way:
- A d_cosim device makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), a tighter time-step control than every other bench runs. The deck sets `xtrtol=7`, which keeps the default.
- The first cut took each input as a fraction of the supply through a B source (v(clk)/max(vdd, 0.1)), so that its threshold followed the ramp. At ss_hot that run stopped at 320 ns, during the supply ramp, with "timestep too small" and no node named (top, signoff sim, no mismatch). Fixed thresholds at half the corner's supply ran to the end.

## Figures

Runs are `signoff sim signoff/bistane.toml top --corner CORNER --samples 0` of the same working tree, one ngspice thread each, seven runs at once on an 8-core machine. CPU is the user time of the command.

| Corner | Logic | offset_mv | cal_cycles | hold_err_mv | power_mw | CPU minutes |
|---|---|---|---|---|---|---|
| tt | transistors | 0.02434 | 24 | 0.1494 | 0.4583 | 11.3 |
| tt | gates in Icarus | 0.02401 | 24 | 0.1491 | 0.4557 | 3.7 |
| ss_hot | gates in Icarus | 0.03553 | 24 | 0.1228 | 0.4019 | 3.6 |
| ss_cold | gates in Icarus | 0.03530 | 24 | 0.1235 | 0.3837 | 3.9 |
| ff_cold | gates in Icarus | 0.00115 | 24 | 0.0906 | 0.5106 | 3.9 |

The clean-clone CI run of 58ed7ca, with the logic on transistors, gave an offset of 0.0359 mV at ss_hot, 0.0349 at ss_cold and 0.0035 at ff_cold.

## What the bench no longer holds

- The logic gates' own switching power. At tt the two runs differ by 2.6 µW (0.4583 against 0.4557 mW), 0.6% of the figure. The power row is judged on the figure without it, and the datasheet says so.
- The gates' delays. The Icarus run has zero delay, and the outputs change 150 ps after the clock edge (d_cosim delay) plus the buffer. The logic's timing is signed off by the flow bench at its slow and fast corners.
- Stress inside the logic's cells. The stress bench runs the kit flip-flop that makes cal_en at transistor level, as before.

## Mismatch samples

The 16 mismatch samples at tt with the logic in Icarus (top, signoff sim, 16 samples) give the same offsets before calibration as the clean-clone CI run of 58ed7ca to within 3.1 µV, and the same calibrated offsets to within 3.3 µV, except two samples that end one trim step apart: sample 8 gives 0.079 mV against 0.409 mV (the magnitudes of offsets of opposite sign, 0.488 mV apart), and sample 11 gives 0.807 mV against 0.309 mV. Sample 11 was run again with the logic on transistors (the same deck with build/cal_sar.spice in place of the Icarus logic, one ngspice run in a scratch folder) and gave code 33 where the Icarus run gives code 34. The swapped pass ends at code 35 in both. The direct pass takes its first decision, at code 32, the other way: the transistor run goes down (16, then 24, 28, 30, 31) and the Icarus run goes up (48, then 40, 36, 34, 33). Sample 8 was not rerun. At that first trial the held output is the offset before calibration, 0.165 mV, to which the comparator adds its own offset; why the two runs decide differently there was not traced further. Both results meet the 1 mV limit. The search has no redundancy, so a first decision taken the other way costs a trim step, as the 10,000-draw calibration on the model also shows (largest magnitude 0.970 mV).

With 50 ps output edges, mismatch sample 2 stopped at 411 ns, in the supply ramp, with "timestep too small" and no node named. The logic's outputs do not change then. Output edges of 0.5 ns (dac_bridge t_rise and t_fall), which the kit buffers sharpen, or a d_cosim delay of 1 ns, each ran past that point; the bench takes the 0.5 ns edges and keeps the 150 ps delay. All 20 runs then completed.

## Two whole-circuit benches

Calibration is judged on the whole circuit on transistors, and the power row counts every gate, so the logic went back to transistors in the corner runs. There are now two decks around one stimulus (benches/top_circuit.spice):

| Bench | Logic | Runs | Rows |
|---|---|---|---|
| top | synthesised gates on transistors (build/cal_sar.spice) | four corners | offset, cal_cycles, function_tt, function, power, offset_precal |
| top_mc | the same gates in Icarus through d_cosim | 16 mismatch samples at tt | offset_mismatch, offset_precal_sigma |

The mismatch spread lies in the analog blocks, and the 16 samples on transistor logic would cost about 3 CPU hours, so top_mc keeps the gates in Icarus.

The Icarus view has one hazard that the transistor view does not: an unknown logic output leaves the dac_bridge at 0.5 and reaches the analog side, through the supply-scaled B source and its kit buffer, as half the supply, which the analog blocks take as some valid level. The wrapper (benches/cal_sar_cosim.v) therefore drives one more output bit, high while any other output is unknown. Its own bridge writes it to a node that top_mc saves, and the post (`meas.post top --unknown`) fails the run if the flag is ever high.

A scratch copy of the tt run with the D input of the code0 flip-flop tied to an unknown value (gates netlist patched in the run folder only, the same deck otherwise) stopped in the post with "the logic drives an unknown output at 900.87 ns". The unpatched run keeps the flag at 0 V throughout.

| Run | Logic | offset_mv | cal_cycles | hold_err_mv | power_mw |
|---|---|---|---|---|---|
| top, signoff sim at tt | transistors | 0.02434 | 24 | 0.1494 | 0.4583 |
| top_mc, signoff sim at tt, no mismatch | gates in Icarus | 0.02404 | 24 | 0.1491 | 0.4557 |

Both runs simulate the extracted switch core and every other analog block from its schematic. The transistor run took about 12 minutes on one ngspice thread, with seven other simulations on the machine.
