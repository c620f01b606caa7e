# Top bench: numerical bound of the reads at reltol 1e-3

The top bench runs at reltol 1e-3 to keep a run near 4 CPU minutes, and its reads (offset before and after calibration, hold error) are far below the tolerance applied to the node voltages. One pair of runs bounds their numerical error: the same deck at tt, no mismatch, once at reltol 1e-3 and once at 1e-4, with everything else equal (top, signoff sim at tt with a scratch copy of the deck that saves the comparator and trim nodes, extracted switch core, logic gates in Icarus, the calibration logic with the half-step mean and the comparator with 0.5 µm swap switches).

| Figure | reltol 1e-3 | reltol 1e-4 | Difference |
|---|---|---|---|
| offset_precal_mv | 0.00884 | 0.00025 | 0.0086 |
| offset_mv | 0.02401 | 0.01131 | 0.0127 |
| hold_err_mv | 0.1476 | 0.1353 | 0.0124 |
| power_mw | 0.45567 | 0.45577 | 0.0001 |
| cal_cycles | 24 | 24 | 0 |
| swapped and direct codes, trim | 32, 32, 32 | 32, 32, 32 | none |

The held output at each of the twelve trials differs by at most 1.0 µV between the two runs, and both take the same decisions. In the wait the comparator is strobed too, with its decisions unused, and there the held output of the two runs differs by up to 9.9 µV while it is still settling near zero. The reads of the held output therefore carry a numerical error of about 0.013 mV at reltol 1e-3, which is 1.3% of the 1 mV offset limit and 5% of the 0.25 mV settling limit. The 1e-4 run took about 11 minutes and the 1e-3 run about 4 (one ngspice thread each on a shared machine).

## Second pair: today's top bench

The pair above ran before the top bench put the logic's gates on transistors and before its largest step went to 0.5 ns. A second pair bounds today's deck: the top run at tt of the clean-clone CI run of commit d846eb3 at reltol 1e-3, and a scratch copy of that commit in which only the reltol of benches/top.sp is set to 1e-4 (`signoff sim signoff/bistane.toml top --corner tt`, build/runs/top_reltol4 of that copy). Both use the extracted switch core, the logic's gates on transistors and the 0.5 ns largest step.

| Figure | reltol 1e-3 | reltol 1e-4 | Difference |
|---|---|---|---|
| offset_precal_mv | 0.00928 | 0.00098 | 0.0083 |
| offset_mv | 0.02588 | 0.01185 | 0.0140 |
| hold_err_mv | 0.1474 | 0.1344 | 0.0130 |
| power_mw | 0.45861 | 0.45867 | 0.0001 |
| cal_cycles | 24 | 24 | 0 |

The bound of the top bench's reads is therefore about 0.014 mV, 1.4% of the 1 mV offset limit. The 1e-4 run took 25.7 minutes wall alone on the machine; the 1e-3 run took 27.8 minutes beside the rest of CI, so the two times do not compare. top_mc runs with a 1 ns largest step and its gates in Icarus, and no pair has been run with its deck; the first pair, with the gates in Icarus and a 2 ns step, is the nearest bound for it.
