# Top bench: the tolerance cannot be tightened after calibration

The top bench runs at reltol 1e-3 to keep a run near 20 CPU minutes, and that tolerance is about one trim step on the held output. The plan was to tighten it only for the calibrated reads, by stopping the transient at cal_done, setting `option reltol=1e-4` and resuming.

A scratch deck (a diode clipping a 10 MHz sine through an RC, ngspice-45) showed that the new tolerance never takes effect. From 1e-3 to 1e-5 at the stop, the run kept 161 time points, the count of a whole run at 1e-3 (160), against 1,113 for a whole run at 1e-5. The reverse change, 1e-5 to 1e-3, kept 1,112. The transient copies its tolerances from the options once, when the analysis starts, and resume continues with the copy.

The calibrated reads therefore cannot get their own tolerance within one run, and the top bench keeps one reltol for the whole record.
