# sc_cmfb: loop bench stuck at its initial time point

## What failed

The first ota_cmfb deck gave the floating cmfb and summing nodes their DC level through 1 MH inductors from a bench common-mode servo. The operating point then latched with the servo output at 13.8 V and ibias at 6.6 V, so the loop gains were near zero, and once the servo was bounded the transient stopped with "Timestep too small; initial timepoint" at the probe branch (tt, scratch deck).

## Cause

An unbounded servo gain of 20 admits a second DC solution with the sinks driven far beyond the rails. The 1 MH inductors leave an ill-conditioned matrix at the first time step, and smaller inductors pulled the common mode by several millivolts during the transient.

## Fix

The servo is limited with a tanh to ±0.2 V around vbn, node sets start it at the expected levels, and the DC paths are 1 GΩ resistors on the network side of each probe. Their time constant is about a millisecond, so they are negligible both at the loop crossovers and over the 2.2 µs transient.
