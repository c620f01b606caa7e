# Noise bench: track part taken across Cs alone

## What failed

The track part of the noise estimate was the noise of (xp − sp) − (xn − sn), the voltage across the sampling capacitors. In hold the summing node is a virtual ground, so the held output follows the whole charge isolated on the summing node at the sampling instant, Cs·(xp − sp) − Cp·sp per side, where Cp is every other capacitance on that node (input pair, trim DAC, bottom-plate switch, wiring). The term −(Cp/Cs)·sp was missing.

## Fix

The bench now takes the track sample as (xp − sp) − (Cp/Cs)·sp per side. Cp/Cs is not assumed. A third copy of the path network is set to the state just after the sampling instant (bottom-plate switches open, flip switches still open), its top plates are driven differentially at 1 MHz, and the ratio is read as v(xp, xn)/v(sp, sn) − 1. The bench stops without a noise figure if the ratio falls outside 0.02 to 1.

## Result

| Corner | Cp/Cs | track (µV) | hold (µV) | total (µV) |
|---|---|---|---|---|
| tt | 0.261 | 71.7 | 97.4 | 121.0 |
| ss_hot | 0.240 | 75.9 | 107.9 | 131.9 |

Figures from the noise bench on the schematic (signoff sim, runs build/work/hold-2 and hold-3), an estimate from .noise. The earlier bench gave 63.7 µV for the track part and 125.3 µV in total at ss_hot, so the row was missed at ss_hot, not met.
