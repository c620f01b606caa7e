# Model: SFDR above the transistors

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

3. The switch core's input capacitance beyond Cs, one table while the input rises and one while it falls, from a new block run (benches/model/input.sp: the extracted switch core alone with ideal phases and ideal 2.03 pF loads, driven by the sfdr bench's sine through 200 Ω, current and slope at each of 64 reads). In the model that current moves the input that each top plate follows through the source. The results are below.

## The third attempt

The record was read against the model sample by sample at tt (the model bench's run folder of a signoff sim run, scratch analysis). The transistor samples minus their best-fitting sine did not follow a polynomial of the input. They depended on the direction of the input: with the input rising, a dip of up to −77 µV sat between about −0.3 and −0.05 V differential, and with it falling the same dip appeared mirrored. The dip stayed the same from 60 to 95 ns into hold, so the charge was fixed in track.

The extracted switch core alone with ideal phases (scratch deck, then benches/model/input.sp) showed the same dip at its input node, behind the 200 Ω source: while an input rises through 0.46 to 0.55 V, the switch core draws up to 0.39 µA more than while it falls there. As a capacitance beyond the 2.03 pF load, that is 230 to 418 fF rising against 256 to 328 fF falling at tt. Its record alone has HD3 −88.1, HD5 −91.6 and HD7 −93.6 dBc, against −84.9, −92.0 and −92.8 dBc for the whole hold path.

The model bench of the clean-clone CI run of commit e4fd270 gave, model against transistors (extracted core):

| Corner | Before (58ed7ca) | With the input tables (e4fd270) | sfdr_delta_db |
|---|---|---|---|
| tt | 89.79 against 84.95 | 89.74 against 84.95 | 4.80, missed |
| ss_hot | 85.68 against 83.82 | 86.85 against 83.82 | 3.03, missed |
| ss_cold | 94.57 against 77.99 | 79.69 against 77.99 | 1.70, met |
| ff_cold | 96.11 against 88.54 | 90.65 against 88.54 | 2.11, met |

The tables take the model to the transistors' odd harmonics at the cold corners, where they had been missing by 16.6 and 7.6 dB. At tt the model's largest spur is still HD2 (−89.8 dBc) from the static table, and its HD3 is −90.9 dBc against −84.9 on transistors. ss_hot misses by 0.03 dB.

The reads kept for a capacitance are those whose slope is at least 0.3 of the steepest. Offline runs of the model on the block logs of the same CI run with 0.1 and 0.05 in its place gave 4.30 and 3.95 dB at tt, 3.84 dB at ss_hot with both, and took the cold corners further off (2.16 and 2.36 dB at ss_cold, 2.68 and 2.38 dB at ff_cold), so 0.3 stays.

## What is left

- The static deck's held outputs at ±0.5 V have an even part of −31 µV (0.499856 against 0.499918 V, offset removed), which the model turns into HD2 at −89.8 dBc. The transistor records have no even harmonic above −130 dBc. The stretched hold at +0.5 V reads 0.499868 V, so the first read is not left over from start-up. Its cause was not found.
- Part of the transistors' HD3 at tt comes from elsewhere in the path: the switch core alone gives −88.1 dBc and the whole path −84.9, and the model with the input tables −90.9.

The row stays in signoff/pending with its figures and these three recorded attempts.
