# sc_cmfb: hold common mode pulled low at every track-to-hold edge

## What failed

In the ota_cmfb bench at tt (scratch deck) the output common mode sat at vcmo within 0.1 mV during track but dropped by 10.6 mV at every track-to-hold edge, giving cm_err_mv = 10.6 against the 10 mV budget. Replacing the cmfb-side transmission gate by an NMOS with a half-width dummy only brought the step down to 4.4 mV.

## Cause

The phases come from an inverter chain, so phi_b rises before phi falls and both are high for a few tens of picoseconds. During that overlap the refresh capacitor is connected to cmfb and vbn, and to the output and vcmo, at the same time. The CM loop holds the cmfb node, so the charge moved in that window lands on the 0.1 pF sense capacitor and shifts the output.

## Fix

sc_cmfb derives its own track and hold gates with NOR gates, so that a switch pair closes only after the other pair has opened, whatever the overlap of phi and phi_b. The switches on the 0.3 V side are NMOS only, with a half-width dummy on the cmfb node, since a PMOS there never conducts but still couples its gate edge. The hold error is now 1.5 mV at tt (ota_cmfb, scratch deck).
