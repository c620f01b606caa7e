# Model: SFDR above the transistors

## What failed

The model bench at tt (signoff sim, run build/work/model-tt, extracted switch core) gave 89.79 dB on the model against 84.95 dB on the same 64-sample record on transistors, 4.84 dB apart against the 3 dB that model_agreement allows.

The two spectra differ in kind. The transistor record carries odd harmonics only, HD3 at −84.9 dBc, HD5 at −92.0 and HD7 at −92.8, with every even harmonic below −130 dBc. The model's largest spur is HD2 at −89.8 dBc, and its HD3 is at −108.9 dBc.

The clean-clone CI run of commit 58ed7ca gave the same figures at tt, met the row at ss_hot (85.68 against 83.82 dB, 1.86 dB apart) and missed it at ss_cold (94.57 against 77.99 dB) and ff_cold (96.11 against 88.54 dB). The gap is widest where the transistors are worst, so the missing mechanism grows at the slow cold corner.

## Cause

The model's HD2 comes from the gain table. The static deck's secant gain is 5,170 at +0.5 V and 10,815 at −0.5 V, and the difference is even in the output. Removing the gain table takes the model to 118.8 dB, and removing the injection table or flattening the on-resistance tables moves it by less than 0.4 dB (scratch runs of the model on the same parameters). The even part was later traced to the static deck itself, whose reads carried the hold feedthrough of the next level (note "Model: static deck read the next step's feedthrough"), and is gone in the fourth attempt.

The transistors' odd harmonics are not in any table. The static transfer at seven dc levels, read 80 ns into hold like the record, has a third-order part near −109 dBc, so the hold side as measured at dc does not make them. The on-resistance of both switches rises almost linearly from 12.2 Ω at 0.35 V to 14.7 Ω at 0.85 V, and the p and n tables agree within 0.05 Ω, so the linear part cancels in the difference and the curvature is too small for −85 dBc. The missing mechanism is therefore dynamic: it depends on the input moving during track or on the previous sample, which near Nyquist has the opposite sign.

## Attempts

1. The model as first built: on-resistance over the input on the extracted core, bottom-plate resistance and sampling capacitance, static transfer with the amplifier's gain over its output and the injection over the input, settling at 80 ns. 89.79 dB against 84.95 dB.
2. The top-plate junctions and wiring of th_core, measured in the bottom deck at eleven levels (140.5 to 144.4 fF), added to the track network. 89.79 dB, unchanged, because their 3% variation is nearly linear and cancels in the difference.

3. The switch core's input capacitance beyond Cs, one table while the input rises and one while it falls, from a new block run (benches/model/input.sp in its first form: the extracted switch core alone with ideal phases and ideal 2.03 pF loads, driven by the sfdr bench's sine through 200 Ω, current and slope at each of 64 reads). In the model that current moves the input that each top plate follows through the source. The results are below.

4. The static deck with its levels between zero reads, the input tables from ramps with clock_gen's phases, and the measured input capacitance used whole. The results are in the section on the fourth attempt.
5. The lagging node in the switch core modelled as a node with its own time constant, reset below the input at the start of every track, with the input capacitance taken over that node's level from ramps at two slopes. The results are in the section on the fifth attempt, and the code went back to the fourth.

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

## The fourth attempt

Three changes, each made before any agreement figure was read:

1. The static deck sets each level 5 ns into its own track and holds it through its read, with a zero read between levels. The gain is a cubic fit of the summing-node error over the output through all levels, and the offset is the mean of the zero reads, whose spread is the table's stated error (note "Model: static deck read the next step's feedthrough").
2. The input deck (benches/model/input.sp) no longer uses a sine or ideal phases. The switch core is driven by clock_gen, both from the netlist, with its sampling capacitors to ground through ammeters. In each track the input ramps at 4 mV/ns from 65 ns on, and the current that the switch core keeps (the source current less the capacitor current) is read 99 ns into the track, 34 ns into the ramp and before the bottom plates open. Nine levels from 0.40 to 0.80 V are reached rising and nine falling, on both sides, and the p and n reads of a level and direction are averaged. Every read is on a ramp of the same slope, so no read is cut. The slope is that of a full-scale input near Nyquist, rounded.
3. The model took the top-plate junctions of th_core off the input capacitance before computing the current that moves the input. The input deck holds no th_core, so nothing was there to take off, and the model now uses the measured capacitance whole.

### Static table in both orders

The same sweep was run once more with the levels in the opposite order (scratch deck, not in CI, ngspice at tt with the header and extracted netlist of the model bench run below). Held output less input, µV:

| Level, V | Forward | Opposite order |
|---|---|---|
| +0.5 | −131.9 | −131.8 |
| +0.333 | −63.5 | −63.5 |
| +0.167 | −31.7 | −31.7 |
| −0.167 | +54.5 | +54.5 |
| −0.333 | +86.7 | +86.7 |
| −0.5 | +154.8 | +154.7 |
| zero reads | +11.18 to +11.46 | +11.22 to +11.43 |

The stated error is 0.28 µV forward and 0.21 µV in the opposite order, and the levels are resolved to 0.1 µV. The tables agree within it: the injection entries differ by 0.09 µV at most and the gain entries by 0.03% (5,217 to 6,301 V/V forward). Even and odd parts no longer mix: the held outputs at ±0.5 V differ in magnitude by 0.2 µV, offset removed, against 62 µV before. A third scratch run with each level set 10 ns before its own track, after the read of the one before, moved no entry by more than 0.5 µV.

At ss_cold the same pair (the opposite order as a scratch run with the header and netlist of the ss_cold run below) gives every level read within 0.2 µV and the injection entries within 0.24 µV. The zero reads there spread over 16 µV, the stated error at that corner, but each follows the level read before it in both orders (21.8 and 21.7 µV after +0.5 V, 37.8 µV after −0.5 V in both), so the spread is memory of the previous sample and not drift.

### Input tables

At tt the input draws more while it rises through 0.45 to 0.55 V than while it falls there (model bench at tt below, extracted switch core). Capacitance beyond the sampling capacitor, fF:

| Level, V | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 |
|---|---|---|---|---|---|---|---|---|---|
| rising | 274 | 315 | 385 | 347 | 303 | 302 | 302 | 301 | 300 |
| falling | 280 | 288 | 295 | 299 | 300 | 300 | 299 | 299 | 299 |

The p and n sides agree within 3 fF at every level and direction. The current left at the end of a track after a step is below 1 nA at tt (scratch step deck, same switch core and clock_gen), so what the input draws at the start of track does not reach the sample. The difference between rising and falling is drawn while the input moves, and the model carries it as these two tables.

### Results

Model bench, `signoff sim signoff/bistane.toml model --corner CORNER`, schematic netlists with the extracted switch core, transistor record at reltol 1e-3:

| Corner | Model, dB | Transistors, dB | sfdr_delta_db |
|---|---|---|---|
| tt | 86.27 | 84.95 | 1.32, met |
| ss_hot | 89.85 | 83.82 | 6.03, missed |
| ss_cold | 83.68 | 77.99 | 5.70, missed |
| ff_cold | 89.57 | 88.54 | 1.02, met |

The row is met at tt and ff_cold and missed at the slow corners. At tt the model's HD2 is now −128 dBc, and its HD3 is −86.3 against −84.9 dBc on transistors. At ss_hot and ss_cold the model's HD3 is 5.7 to 6.0 dB below the transistors' (−89.8 against −83.8 and −83.7 against −78.0 dBc).

The validation record at tt, 13/64 fs and 0.5 Vppd, from which no parameter is taken, gives 104.55 dB on the model against 111.93 dB on transistors, 7.38 dB apart. The model's HD3 there is −104.5 dBc and its HD5 −108.7, against −111.9 and −144.7 dBc.

## The fifth attempt

### The lagging node

The switch core's input deck at tt was rerun with the inner nodes of the p side saved (scratch run, header and netlist of a model bench run at tt, extracted switch core). In every track the branch that is not boosting has its p node (pa_p or pb_p) and its well (wa_p or wb_p) pulled up towards the switch gate g_p. The path is a pMOS whose gate sits on that branch's top plate at vdd (Msga_p, Msgb_p for the p nodes), so it conducts only as far as g_p rises above vdd, and its conductance depends strongly on the input level. In the hold before, both nodes are pulled back to vdd. In the track of cycle 9, with the input flat at 0.414 V and then rising at 4 mV/ns from 65 ns, pb_p is 134 mV below g_p at 65 ns, 109 mV below at 85 ns and 15 mV below at 99 ns. It catches up while g_p passes about 1.60 V, which is an input near 0.49 V, and the charge it takes through the coupling capacitor Ckb_p and the gate of Mxb_p comes from the boost capacitor and so from the input. That is the rising excess of the input tables. A falling input passes the same levels with the node already caught up, so it draws no burst.

### Model

The model carries one such node a side. Its level follows the input with a time constant, and it starts every track a fixed step below the input, as the circuit starts it from vdd. The input capacitance beyond the sampling capacitor is drawn at the rate of that node, c times its slope, with one table over the node's level while it rises and another while it falls, and the current moves the input behind the source as before.

The input deck (benches/model/input.sp) keeps its 18 reads at 4 mV/ns, read 34 ns into each ramp and 99 ns into the track, and adds the same nine levels rising and falling at 1 mV/ns, each ramp starting 15 ns into the track and read 84 ns in, so 99 ns into the track as well. For a time constant and a reset step, the node's level and slope at each read follow in closed form from a flat input, the ramp and the step. The time constant (0.5 to 40 ns in steps of 0.25 ns) and the step (0 to 0.8 V in steps of 20 mV) are those that bring the rising tables of both slopes closest, as the mean square difference on the 1 mV/ns levels that the 4 mV/ns table spans. Each table is then the mean of both slopes' tables on the 1 mV/ns levels. These rules were fixed before any agreement figure was read, and the fit runs inside the model bench at every corner.

### Injection table at the validation amplitude

The static transfer was read at eight levels within the validation amplitude, ±0.0625 to ±0.25 V differential, each between zero reads like the static deck (benches/model/static_small.sp, a check deck that the model bench does not run, at tt with the header and netlist of a model bench run at tt, schematic hold path with the extracted switch core). Its zero reads spread over 0.21 µV and give an offset of 11.34 µV, against 11.33 µV in the static table. Held output less input, offset removed, and what the model's static tables give less that, µV:

| Level, V | +0.25 | +0.1875 | +0.125 | +0.0625 | −0.0625 | −0.125 | −0.1875 | −0.25 |
|---|---|---|---|---|---|---|---|---|
| transistors | −65.34 | −48.54 | −32.14 | −16.01 | +16.07 | +32.26 | +48.76 | +65.66 |
| linear table, model less transistors | −7.05 | −1.81 | −0.02 | −0.06 | +0.05 | +0.02 | +1.83 | +7.01 |
| cubic fit, model less transistors | −8.40 | −7.50 | −5.49 | −2.94 | +2.81 | +5.41 | +7.50 | +8.48 |

The transistors are straight over ±0.25 V to within a third-order part near −117 dBc at that amplitude. The linear table is exact up to ±0.167 V and 7 µV off at ±0.25 V, and a third-order fit of that error gives about −102 dBc, close to the model's HD3 in the validation record. A cubic fit through the seven static levels is worse at every level (6.43 against 3.63 µV rms), so the linear table stays. The cause is the spacing of the static levels and not the interpolation: the injection is −8.8 µV at +0.167 V and −1.7 µV at +0.333 V, while the held output on transistors stays on a straight line through zero out to ±0.25 V. More levels in the static deck would remove this, at about twice the static deck's run time.

### Results

Model bench, `signoff sim signoff/bistane.toml model --corner CORNER`, run folders build/runs/a5-CORNER, schematic netlists with the extracted switch core. The fit gave a time constant of 11 ns at tt and a reset step of zero. Its rising tables on the node's level still differ between the slopes: the 4 mV/ns table peaks at 403 fF at 0.456 V and the 1 mV/ns table at 432 fF at 0.439 V, 33 fF rms apart over the levels they share. The zero step follows from the time constant, since a step set at the start of a track has decayed by e^−9 at the read 99 ns later, so the fit cannot see it.

| Corner | Model, dB | Transistors, dB | sfdr_delta_db | Fourth attempt |
|---|---|---|---|---|
| tt | 86.99 | 84.95 | 2.05, met | 1.32 |
| ss_hot | 90.67 | 83.82 | 6.85, missed | 6.03 |
| ss_cold | 82.18 | 77.99 | 4.20, missed | 5.70 |
| ff_cold | not run | | | 1.02 |

At tt the model's HD3 is −87.0 dBc against −84.9 on transistors, and its HD5 and HD7 are −97.4 and −97.2 against −92.0 and −92.8 dBc. The validation record at tt gives 104.23 dB on the model against 111.93 dB on transistors, 7.69 dB apart against 7.38 in the fourth attempt. Its HD3 is −104.2 dBc, set by the injection table as above, and its HD5 falls from −108.7 to −120.4 dBc.

The fit gave 13.5 ns at ss_hot and 14.5 ns at ss_cold, each with a zero step. At ss_cold the model's HD3 rises from −83.7 to −82.2 dBc against −78.0 on transistors, and the gap closes by 1.5 dB. At ss_hot it falls from −89.8 to −90.7 dBc against −83.8, and the gap opens by 0.8 dB. The rising table peaks at 0.486 V on the node's level at ss_hot (483 fF) and at 0.585 V at ss_cold (600 fF), about 60 mV below the fourth attempt's peaks on the input's level (0.55 and 0.65 V). Why the same shift helps at one slow corner and hurts at the other was not found.

The bench at tt took 17.5 minutes wall and 43.0 CPU minutes, of which the input deck took 7.3. ff_cold was not run, because the two slow corners took the four ngspice processes allowed until the end of the time set for this attempt.

### Outcome

The validation record at tt is 0.31 dB further off than in the fourth attempt, so the code is back at the fourth attempt (the input deck at one slope, the model without the node). The node is the right one, but a single time constant does not describe it. Its conductance is that of a pMOS driven by how far g_p rises above vdd, so it is slow at low inputs and fast once the input passes about 0.5 V at tt. A linear lag fitted to two slopes puts the peak of the rising charge between the two, and leaves the tables 33 fF apart. Modelling the node as a capacitor charged through that pMOS, with its current over g_p less vdd and its own level from a block deck, would keep the level dependence that the lag loses.

## What is left

- The node found in the fifth attempt needs its own conductance over the switch gate's rise above vdd in place of one time constant, from a block deck of the idle branch alone, before its rising charge can be put at the right level for every slope.
- At the slow corners the model's HD3 stays 4.2 dB (ss_cold) and 6.9 dB (ss_hot) below the transistors' with the node, and 5.7 and 6.0 dB without it. Nothing here shows the row out of reach there, but a model of the node with one time constant does not reach it, and the level dependence of its conductance is the part left out.
- At the validation tone the model's HD3 comes from the spacing of the static levels, as the check deck above shows. The static deck needs levels near ±0.25 V, or a spacing of about 0.083 V, which roughly doubles its run time.
- At ss_cold the zero reads depend on the level read before them, from 21.8 µV after +0.5 V to 37.8 µV after −0.5 V. Adding that as a term in the previous sample moves the model at ss_cold by 0.2 dB (scratch, same parameters), so it is not the missing part there.

The row stays in signoff/pending with these five recorded attempts.
