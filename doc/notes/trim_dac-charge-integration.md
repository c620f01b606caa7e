# trim_dac: charge read-out error in the bench

## What failed

The first trim_dac bench integrated i(vsp) and i(vsn) with meas integ over the dacs-high window. At tt (schematic, signoff sim) it reported dnl_max_lsb = 0.55 and a residual of 0.65 LSB at code 32, and the fixed sn charge drifted by about 1% from code to code, although the sn array never changes.

## Cause

The arrays are linear capacitors and every plate settles well inside the window, so the scatter came from the read-out. meas integ applies the trapezoidal rule to the stored points of a current made of sub-nanosecond spikes, which does not match the gear integration the simulator used for the capacitor charge.

## Fix

Each source current is now mirrored by a CCCS onto a 1 pF bench capacitor, so the simulator integrates the charge with its own method, and the bench reads the capacitor voltage at both ends of the window. The 1 TΩ bleed across the meter keeps the operating point defined. With this read-out the same arrays give dnl_max_lsb = 2e-5 and exactly zero at code 32.
