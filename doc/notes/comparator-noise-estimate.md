# comparator: noise estimate near its budget

Devices are silent in a transient run, so the comparator noise that the calibration sees was never part of the top bench. The comparator_noise bench estimates it from .noise in two parts and adds them in power.

| Part | Method |
|---|---|
| Integration window | one strobe with 1 mV at the input, from cmp at mid-supply until a and b have fallen 0.4 V, where the latch PMOS turn on |
| Input pair | one 40/0.5 µm device at the gate and source voltages of the middle of that window, drain current read by a noiseless transresistance, white density at 1 to 100 MHz, two devices, noise bandwidth 1/(2 window) |
| Input network | .noise from the bench input to g1 - g2 in reset (500 Ω output model, swap gates, 0.38 pF gate capacitors), integrated to the same bandwidth |

The latch devices and the flicker noise are left out. The latch adds noise only after the decision has been set by the integration, and 1/f noise is negligible within a 0.2 to 0.3 ns window.

| Corner | Window (ps) | Input pair (µV) | Input network (µV) | Total (µV rms) |
|---|---|---|---|---|
| tt | 191 | 273 | 139 | 306 |
| ss_hot | 288 | 265 | 166 | 313 |
| ss_cold | 324 | 183 | 134 | 227 |

The estimate meets the 0.3 mV budget at ss_cold and misses it by 2% at tt and 4% at ss_hot (comparator_noise, schematic). It is an allowance beside the calibrated offset, since one decision at the last trial code can move the final code by one step when the residue is within about one noise sigma of a threshold. A longer integration window (a smaller tail device, or more capacitance on x1 and x2) would lower the pair's share, at the cost of decision time, which has ample margin (1.13 ns at ss_cold against the 100 ns hold).
