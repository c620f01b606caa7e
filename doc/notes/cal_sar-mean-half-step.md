# cal_sar: the rounded mean biased the calibrated offset

## What failed

The 10,000-draw calibration on the model (`make calibration`) gave a mean calibrated offset of −0.120 mV, with σ 0.264 mV and a largest magnitude of 0.970 mV. A search that returns the nearest code in each pass should leave no mean.

## Cause

The logic applied floor((a + b + 1)/2), where a and b are the codes of the swapped and direct passes. The comparator offset (σ 1.56 mV, about three trim steps) puts the two passes several codes apart, so their sum is odd in about half the draws, and each odd sum was rounded up by half a step. A code half a step high in half the draws leaves the trim a quarter step high on average, which is −0.25 × 0.494 = −0.124 mV at the output. Without noise or step errors, 500 draws gave −0.132 mV with the old logic and −0.002 mV with the mean kept to half a step.

## Fix

The trim DAC already has a half-step control for the search. cal_sar now keeps the low bit of the sum in a flop of its own (odd), written with the mean, and half stays high after calibration when the sum was odd. The applied trim is then code − 0.5 step, which is the mean of the two passes exactly. odd is low before the last step and rises only with done, so half still does not glitch, and cal_done still rises at cycle 24.

The logic bench now checks the trim position (code less half a step when half is high) against the true crossing, and gains cases in which the passes end three codes apart and a sweep of the hold offset over one step with a comparator offset of 1.3 steps. The old logic fails 18 of the 118 checks, among them a mean trim error of +0.30 steps over the sweep against 0.00 with the fix.

## Figures

The calibration bench on the model, 10,000 draws with the figures of the Makefile (hold-path offset σ 1.31 mV, comparator offset σ 1.56 mV, comparator noise 306 µV rms, sampled noise 107.9 µV rms, trim step 0.494 mV with 2% step spread):

| Logic | Comparator noise (µV rms) | Mean (mV) | σ (mV) | Largest (mV) |
|---|---|---|---|---|
| rounded mean | 306 | −0.120 | 0.264 | 0.970 |
| mean to half a step | 306 | +0.004 | 0.232 | 0.837 |
| mean to half a step | 304 | +0.003 | 0.231 | 0.837 |
| mean to half a step | 150 | +0.001 | 0.163 | 0.590 |
| mean to half a step | 0 | +0.001 | 0.126 | 0.456 |

The row at 304 µV is `make calibration` as committed, with the comparator_noise estimate at tt for the comparator with 0.5 µm swap switches (doc/notes/comparator-swap-dependent-offset.md). The comparator offset σ is still that of the 16-seed run with the old switches. The model has no offset that differs between the swapped and direct states. The two lowest rows are what-if runs of the model with a quieter comparator, which the circuit does not have. With about 0.3 mV of comparator noise the largest draw stays at 0.84 mV, because a decision near a threshold can still go the wrong way at any bit.
