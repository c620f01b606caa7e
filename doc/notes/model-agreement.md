# Model: SFDR 4.8 dB above the transistors at tt

## What failed

The model bench at tt (signoff sim, run build/work/model-tt, extracted switch core) gave 89.79 dB on the model against 84.95 dB on the same 64-sample record on transistors, 4.84 dB apart against the 3 dB that model_agreement allows.

The two spectra differ in kind. The transistor record carries odd harmonics only, HD3 at −84.9 dBc, HD5 at −92.0 and HD7 at −92.8, with every even harmonic below −130 dBc. The model's largest spur is HD2 at −89.8 dBc, and its HD3 is at −108.9 dBc.

The clean-clone CI run of commit 58ed7ca gave the same figures at tt, met the row at ss_hot (85.68 against 83.82 dB, 1.86 dB apart) and missed it at ss_cold (94.57 against 77.99 dB) and ff_cold (96.11 against 88.54 dB). The gap is widest where the transistors are worst, so the missing mechanism grows at the slow cold corner.

## Cause

The model's HD2 comes from the gain table. The static deck's secant gain is 5,170 at +0.5 V and 10,815 at −0.5 V, and the difference is even in the output. Removing the gain table takes the model to 118.8 dB, and removing the injection table or flattening the on-resistance tables moves it by less than 0.4 dB (scratch runs of the model on the same parameters).

The transistors' odd harmonics are not in any table. The static transfer at seven dc levels, read 80 ns into hold like the record, has a third-order part near −109 dBc, so the hold side as measured at dc does not make them. The on-resistance of both switches rises almost linearly from 12.2 Ω at 0.35 V to 14.7 Ω at 0.85 V, and the p and n tables agree within 0.05 Ω, so the linear part cancels in the difference and the curvature is too small for −85 dBc. The missing mechanism is therefore dynamic: it depends on the input moving during track or on the previous sample, which near Nyquist has the opposite sign.

## Attempts

1. The model as first built: on-resistance over the input on the extracted core, bottom-plate resistance and sampling capacitance, static transfer with the amplifier's gain over its output and the injection over the input, settling at 80 ns. 89.79 dB against 84.95 dB.
2. The top-plate junctions and wiring of th_core, measured in the bottom deck at eleven levels (140.5 to 144.4 fF), added to the track network. 89.79 dB, unchanged, because their 3% variation is nearly linear and cancels in the difference.

The next candidates are the switch core's own junctions on the top plates, which the bottom deck leaves out, and a memory of the previous sample through the gain-boost doublet. Either needs a block run with a moving input, which has not been built. The row stays in signoff/pending with its figure.
