# comparator: mismatch offset far above the budget

## What failed

A scratch Monte Carlo of the comparator at tt (mos_tt_mismatch, seeds 1 to 11, a slow direct ramp of ±8 to ±20 mV, scratch deck) gave an offset spread of 6.5 mV rms, with samples at -12.7 and +12.5 mV, against a budget of 2 mV. The input pair (20/0.5 µm each) accounts for only 1.7 mV, and a 10 mV threshold shift on the latch NMOS moved the offset by only 3.6 mV.

## Cause

Two effects added up. The common-mode kickback at the start of evaluation, when the tail node falls and pulls both gates down through Cgs, flowed through the swap transmission gates (1/2 µm), and their on-resistance mismatch turned it into a differential error of several millivolts at the instant of decision. Widening the latch devices alone left the worst sample unchanged at -12.7 mV, which pointed at the input side. The latch NMOS at the minimum length added the rest, through threshold and length mismatch.

## Fix

Each comparator gate node now has a 0.38 pF cap_cmim to vss, so the kickback charge comes from that capacitor during the decision instead of through the switch, and the swap gates were widened to 4/8 µm to recharge it within a few nanoseconds. The latch devices went to L = 0.3 µm (NMOS 4 µm, PMOS 3 µm) and the input pair to 40/0.5 µm. Seeds 1 to 16 now give a standard deviation of 1.56 mV with the largest sample at -3.1 mV (scratch deck, ramp step 0.4 mV), and the comparator bench gives decide_ns = 0.63 at tt and 1.05 at ss_cold (schematic, signoff sim). The decision got faster, from 1.77 ns at ss_cold, because the gates no longer sag during evaluation.
