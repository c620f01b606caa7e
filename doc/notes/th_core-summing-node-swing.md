# th_core: summing nodes swing in track

## What failed

The sfdr bench gave 68.5 dB at ss_cold, with H3 at bin 29 (−68.5 dBc) from the front end. In track the sampling capacitors carry the input current, Cs·dv/dt, into the bottom-plate switches. Each switch (2/0.13 µm, two fingers) measured 1.72 kΩ at 0.31 V and ss_cold (scratch deck), so the summing nodes swung with the signal. A 3 µs scratch copy of the sfdr deck at ss_cold gave sp − sn = ±24 to ±28 mV at the sampling instants, against the 4 mV differential swing that the SFDR budget allows. The switch resistance moves with that swing, so the charge taken at the sampling instant carries its third harmonic (about −75 dBc of the signal).

## Fix

An NMOS of 8/0.13 µm (two fingers, gate on bp) ties sp to sn in track. The input current is differential, so it flows through this device, and the common mode is still set by the two bottom-plate switches. It measured 0.32 kΩ at ss_cold, which takes the differential resistance from 3.4 kΩ to 0.30 kΩ. The same scratch deck now gives sp − sn = ±2.1 to ±2.8 mV at the sampling instants. The device opens on bp with the bottom-plate switches, its charge goes to both summing nodes alike, and it adds a few femtofarads to each summing node (Cp/Cs rose from 0.240 to 0.243 at ss_hot in the noise bench).

## Result

The sfdr bench gives 79.8 dB at ss_cold and 87.7 dB at ss_hot (schematic, signoff sim, runs build/work/hold-20 and hold-23), against 68.5 and 74.4 dB before. Both runs carried trial orderings of the sc_cmfb logic stacks that were later withdrawn. Those gates switch the common-mode refresh only, and the differential path was the same as in the committed schematic.
