# ota_fc: hold-mode output noise above the budget

The first cut gave noise_hold_uv = 187 at tt and 230 at ss_hot (noise, schematic, signoff sim), against about 110 µV for the hold part at both corners. A per-device breakdown of the noise bench (scratch deck) put 47% of the power in the NMOS cascode boosters. The input pair, the top PMOS sources and the sinks contributed about 50 µV per device each, and flicker noise below 1 MHz contributed 7%.

## Attempt 1

A 25/25 µm cap_cmim (about 0.95 pF) was placed at each NMOS booster output, a 0.5 pF capacitor between op and om, and the input pair was widened to 96/0.3 µm. The tail was raised to 200 µm and the top sources cut to 60 µm, so that the sources carry less current than the input devices. The noise bench gave 98.8 µV at tt and 111.1 µV at ss_hot, and ota_ac met every row, but ota_cmfb gave settle_err_mv = 5.3 at tt and 8.2 at ss_hot with cm_err_mv = 18 and 21 (scratch deck). The same changes without the booster capacitor settled to 0.02 mV but gave 146 µV at tt.

## Attempt 2

The NMOS boosters were made quieter and faster instead: pair 8/2 µm, loads 2/2 µm and the booster tail doubled to 6.4 µm (7 µA), with booster capacitors of 8 to 14 µm (0.1 to 0.3 pF). With the 60 µm sources kept and a 128/0.3 µm input pair, 14 µm booster capacitors with a 25 µm capacitor between the outputs gave 104.4 µV at ss_hot (noise, scratch deck) but 2.9 mV of settling error and 29 mV of CM error (ota_cmfb, ss_hot, scratch deck). With 8 µm booster capacitors the settling error was still 0.82 mV and the CM error 21 mV.

## Attempt 3

The source and tail currents were returned to the first-cut ratio, the folding node was raised from 0.15 to 0.17 V (R1 64 µm) and the PMOS source drain voltage from 0.14 to 0.16 V (R2 66 µm), and the NMOS cascodes went to 60/0.7 µm so the swing gain holds. The input pair was 128/0.3 µm, the booster capacitors 14 µm and the output capacitor 22 µm. This gave 100.7 µV at tt and 111.3 µV at ss_hot (noise, scratch deck), with settle_err_mv = 0.055 and cm_err_mv = 1.7 at ss_hot (ota_cmfb, scratch deck). A 25 µm output capacitor or 18 µm booster capacitors at the same currents settled to only 1.0 and 0.27 mV at ss_hot.

## Attempt 4

Tail, sources and sinks were scaled up by 15% (184, 92 and 116 µm), the input pair went to 144/0.3 µm and the output capacitance to about 0.95 pF, split into two 17.7 µm capacitors with opposite plates on op and om. The sink width was trimmed from 124 to 116 µm, because the raised folding node had shifted the CM balance and cm_err_mv had risen to 5.6 at tt (scratch deck). The noise bench gives 97.4 µV at tt and 107.9 µV at ss_hot for the hold part, and 114.5 and 125.3 µV with the track part (schematic, signoff sim). The other rows stay met at every corner (ota_ac, ota_cmfb and stability, schematic, signoff sim), with ota_ua = 327 at ff_cold as the closest margin.

## Cause

The booster input noise turns into output current through the conductance of the folding node. The sinks run at the edge of saturation, so that conductance is about 120 µS, and booster noise passed in full up to the closed-loop bandwidth. The first-cut booster had loads with the same gm as its pair and only 1.3 µA per device, which gives an estimated input noise near 58 nV/√Hz. A large capacitor at the booster output cuts this noise, but the booster then slews too slowly when the cascode cuts off during a large hold step. With sources weaker than the input devices, the rising output slews more slowly than the falling one, so the output common mode drops and the slow CM loop cannot restore it within 80 ns.

## Fix

The NMOS boosters have a wider pair, 2 µm long loads and a 7 µA tail, and 0.3 pF at each output, which leaves enough slew current. A more positive folding node lowers the sink conductance. The input pair runs near gm/ID = 20 and the capacitance between the outputs loads only the differential mode. The source currents stay at least equal to the input device currents, so the slew remains symmetric. The remaining hold noise at ss_hot is 28% input pair, 23% sources, 23% sinks, 17% boosters and 7% the th_core flip switches.
