# ota_fc: hold step too slow once the noise was cut

## What failed

With 25/25 µm capacitors at the NMOS booster outputs and top sources of 60 µm against a 200 µm tail, ota_cmfb gave settle_err_mv = 5.3 at tt and 8.2 at ss_hot, with cm_err_mv = 18 and 21 (scratch deck). With 8/8 µm booster capacitors the error was still 4.4 mV at tt, and its waveform showed the folding node on the rising side jump from 0.14 to 0.5 V, the booster output pulled down to 0.16 V, and the rising output overshoot to 0.92 V before it settled.

## Cause

During a large step one input device takes the whole tail, which exceeds the sink current, so the NMOS cascode cuts off and its booster saturates. At 1.3 µA per booster device the loaded booster output then needs tens of nanoseconds to return. Sources weaker than the input devices also made the rising output slew at about half the rate of the falling one, which pulled the output common mode down by several tens of millivolts.

## Fix

The booster capacitor is limited to 14/14 µm (0.3 pF) and the booster tail carries 7 µA. The top sources carry at least the input device current again (92 µm against a 184 µm tail), so both outputs slew alike. ota_cmfb now gives settle_err_mv between 0.003 and 0.042 and cm_err_mv between 0.19 and 2.6 over the four corners (schematic, signoff sim).
