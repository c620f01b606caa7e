# Whole circuit: no operating point

The first top run at tt stopped before its transient with "Transient op failed, timestep too small" and NaN on the calibration-mode nets of clock_gen (top, schematic, signoff sim). The same happened for every mismatch sample.

The kick and boost nodes of the switch core are tied to the rest only through capacitors, and the flip-flops of clock_gen and cal_sar are bistable, so the operating point has no unique solution. The settle bench had converged at tt only because its clock started low with no calibration logic, and it failed at the slow corners with the final amplifier.

Every transient bench now starts from zero with uic and ramps vdd and vref over 0.5 to 1 µs with pd high, as the datasheet requires at power-up. That is also the start a real part sees, with empty boost capacitors.
