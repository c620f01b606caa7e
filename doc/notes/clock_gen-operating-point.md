# Operating point failed at ss_cold

## What failed

`signoff sim signoff/bistane.toml clock_gen --corner ss_cold` stopped with "Transient op failed, timestep too small" after dynamic gmin and source stepping both failed, so no figure was printed. The same deck passed at tt.

## Cause

The kicked nodes of switch_core (P, R and Q of each branch) have no DC path, and the three flip-flops of clock_gen have two stable states. At ss and -40 C the Newton iteration found no operating point.

## Fix

Both block benches now ramp vdd from 0 over 50 ns and start the transient with uic. This is also the power-up case with every boost capacitor empty. The measurements start after the third clock period, and the bench converges at every corner.
