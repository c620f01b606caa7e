# Noise bench: summing nodes at the wrong operating point

The first hold-noise run put the summing nodes at 0.87 V instead of about 0.25 V, and the operating point needed source stepping (noise, tt, schematic, signoff sim). The noise it gave was meaningless.

In hold the summing nodes and the CMFB control node have no DC path, so the bench sets them through noiseless bench resistors. At 1 TΩ those paths were weaker than the leakage of the open bottom-plate switches and than gmin, so the leakage decided the voltage. At 1 GΩ the paths win, the summing nodes sit within 20 mV of 0.25 V, and the corner of each path lies near 80 Hz, below the 1 kHz start of the noise integral.
