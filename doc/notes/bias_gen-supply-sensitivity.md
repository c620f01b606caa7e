# bias_gen: common-mode balance moving with the supply

## What failed

With sc_cmfb refreshed from vbn, the output common mode settles where the cmfb voltage needed by the sinks differs from vbn. The probe deck (ota_fc with bias_gen and a bench CM loop) gave this difference as -1.1, +2.1 and +4.8 mV at tt for VDD of 1.08, 1.2 and 1.32 V, and between -3.0 and +6.1 mV over the corners, so that the CM error came within about 1 mV of the 10 mV budget at ff_cold.

## Cause

The NMOS leg that feeds the PMOS bias diode had VDD - vbp across it while the vbn diode it copies sits at about 0.3 V, so the PMOS currents rose 14% from 1.08 to 1.32 V and the sinks could not follow at the same gate voltage.

## Fix

The leg is cascoded by a device whose gate sits one gate-source voltage above vbn, taken from a matched diode stacked on the input diode, so the leg transistor works at exactly vbn. The input series switch became a PMOS to keep ibias low enough (0.63 to 0.79 V) with the stack. A first version biased the cascode gate from a vbp mirror and had a second, zero-current state that it kept after pd, so the stack was moved into the ibias path, which needs no start-up. The spread of the CM balance is now -1.7 to -4.4 mV over the corners and 1.4 mV over the supply at tt, and the measured CM error is at most 1.7 mV (ota_cmfb, signoff sim).
