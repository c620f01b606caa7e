# sc_cmfb: cmfb and the refresh plates below ground after power-down

## What failed

A scratch start-up deck (ota_cmfb with pd high for 300 ns, then released) showed the cmfb node at -0.19 to -0.23 V during pd and the refresh capacitor plate on the cmfb side at -0.17 to -0.23 V just after the release, at every corner. With the track switch gate at VDD that puts up to VDD + 0.23 V across its gate and source. A first attempt, which cascoded the vbp leg of bias_gen from a vbp mirror, also showed that bias_gen stayed dead after pd (see bias_gen-supply-sensitivity.md).

## Cause

pd pulls both outputs to vss and turns vbn off, so the refresh keeps charging the capacitors to 0 - vcmo = -0.55 V, and the sense capacitors then hold cmfb below ground. After the release the first track phase connects a capacitor charged to -0.55 V between an output that is still near 0 V and the cmfb node.

## Fix

ota_fc clamps cmfb to vss while pd is high, so the sense capacitors hold no charge. sc_cmfb takes pd as an extra port after vbn. While pd is high, and until the first track phase after its release, the refresh capacitor stays across the sense capacitor and is not recharged, so by the time it is first charged to vbn - vcmo the outputs are up. The lowest plate voltage is now -8 mV and cmfb stays above -5 mV at every corner. Start-up to within 10 mV of vcmo takes about 1.3 µs after pd falls (scratch deck, track reset of the summing nodes included).
