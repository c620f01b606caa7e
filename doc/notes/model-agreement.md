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
6. The lagging node modelled as a capacitor charged from the switch gate through its pMOS, with its current over the gate's rise above vdd and the node's lag from a block deck of the idle branch alone, its starting level and the gate's level read in the input deck, and the static deck at eight levels 0.125 V apart. The results are in the section on the sixth attempt, and the code stays at the sixth.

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

## The sixth attempt

### The idle node

The node found in the fifth attempt is pb_p (pa_p when branch a is idle), the gate of the idle branch's switch pMOS. It is charged from the switch gate g_p through a pMOS whose gate sits on the idle top plate at vdd, so its current depends on how far g_p rises above vdd and on how far the node lags behind g_p. The model carries that node on each side as a capacitor, stepped with the input as follows:

1. At the start of track the node takes the level that the input deck shows once the gate has risen (the kick table, over the input level).
2. It holds that level until the gate has risen, a time read in the same deck (the kick time).
3. From then on the lag behind the gate relaxes through the charging current's secant conductance over the node's whole capacitance, while the gate moves with the input. The gate's level above vdd is a table over the input, read in the input deck with the kick.
4. The input supplies what the node's capacitance to every node but the gate and well takes, that capacitance times the node's slope, and that current moves the input behind the source like the rest of the switch core's input current.

The charging current and the capacitances come from benches/model/idle.sp, the extracted switch core alone with static phases (branch a tracking, branch b idle). The gate is forced at vdd plus 0.1 to 1.1 V in steps of 50 mV, the idle top plate at vdd, and the node at 16 lags from −0.32 to +0.64 V below the gate. The well is held on the gate. The current into the node is read in a dc sweep a lag, and the capacitances at 1 MHz and 5 mV of lag, 56.9 fF to every node and 51.4 fF to every node but the gate and well at tt. A scratch run of the same deck at lags of 80, 160 and 320 mV moved no capacitance by more than 0.2%.

The input deck (benches/model/input.sp) keeps its 18 reads at 4 mV/ns and adds, in each track, the time at which both gates come within 20 mV of their level 40 ns into track. The latest of those times is the kick time (10.8 ns at tt, 16.3 ns at ss_hot, 19.3 ns at ss_cold, 7.6 ns at ff_cold), and the gate and both branches' p nodes are read at it, with the input still flat. The idle branch's node is the higher of the two, by 0.4 V at least. The input tables are the deck's reads less what the model's node draws at each read, computed with the same stepping as th_model.sv in steps of 0.25 ns.

Two first forms were replaced on block data alone, before the model bench ran. In the first, the idle deck held the well at the node's level, which forward biases the source junction of the charging pMOS. Its current was then 4 to 5 times the rate at which the node rises in the input deck (1.6 mV/ns at 0.414 V and 20 ns into track at tt, against about 7 mV/ns). In the input deck the well overshoots the gate as it rises and then sits above it, by up to 110 mV at 0.26 V input and by less than 15 mV from 0.41 V up, where the node charges, so the well is held on the gate. In the second, the node started from vdd raised by capacitive coupling from a gate rising from ground, with the gate a fixed boost above the input. That puts the node about 0.21 V above vdd at 0.414 V, where the input deck shows 0.115 V, and the gate follows the input with a gain of about 0.94 and not one. Both are now read in the input deck.

### Check against the input deck

The input deck was rerun at tt, ss_hot and ss_cold with the p side's inner nodes saved (scratch, the kit's corner libraries with the model bench's netlists). The model's node, stepped from the bench's own tables over the deck's input, follows the switch core's node to within 25 mV at every time and level at tt and ss_hot. At ss_cold it runs up to 100 mV behind. The idle node above vdd, V, switch core against model:

| Corner, track | At the kick | 40 ns | 65 ns | 90 ns | 99 ns |
|---|---|---|---|---|---|
| tt, 0.414 V rising to 0.548 V | 0.114 / 0.115 | 0.162 / 0.174 | 0.203 / 0.220 | 0.348 / 0.372 | 0.443 / 0.451 |
| tt, 0.464 V rising to 0.598 V | 0.124 / 0.125 | 0.278 / 0.300 | 0.365 / 0.379 | 0.467 / 0.468 | 0.503 / 0.504 |
| tt, 0.536 V falling to 0.402 V | 0.157 / 0.159 | 0.445 / 0.451 | 0.445 / 0.452 | 0.377 / 0.382 | 0.356 / 0.358 |
| ss_hot, 0.414 V rising to 0.548 V | 0.091 / 0.093 | 0.124 / 0.130 | 0.159 / 0.169 | 0.278 / 0.298 | 0.386 / 0.405 |
| ss_cold, 0.564 V rising to 0.698 V | 0.090 / 0.090 | 0.172 / 0.146 | 0.253 / 0.210 | 0.520 / 0.501 | 0.615 / 0.617 |
| ss_cold, 0.586 V falling to 0.452 V | 0.093 / 0.093 | 0.228 / 0.172 | 0.355 / 0.259 | 0.387 / 0.290 | 0.385 / 0.289 |

What the node leaves in the input tables at tt, capacitance beyond the sampling capacitor, fF:

| Level, V | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 |
|---|---|---|---|---|---|---|---|---|---|
| rising, fourth attempt | 274 | 315 | 385 | 347 | 303 | 302 | 302 | 301 | 300 |
| rising, less the node | 251 | 251 | 237 | 274 | 263 | 260 | 258 | 257 | 255 |
| falling, less the node | 247 | 250 | 253 | 256 | 262 | 259 | 257 | 256 | 254 |

At tt the model's node runs up to 25 mV ahead of the switch core's between 0.41 and 0.50 V, and that leaves the step from 237 to 274 fF in the rising table. At ss_hot the tables less the node lie between 251 and 269 fF. At ss_cold, where the node lags, they range from 204 to 300 fF rising and from 231 to 286 fF falling, between 0.50 and 0.65 V.

### Static levels

The static deck (benches/model/static.sp) reads eight levels 0.125 V apart, ±0.125 to ±0.5 V differential, each between zero reads, 17 reads in all. To keep the deck at 5.8 µs, the first read is taken after 8 cycles at zero input in place of 12. A scratch run of the same levels after 12 cycles (6.6 µs, tt, header and netlists of the model bench at tt) gives every level within 0.5 µV of the deck (the largest at +0.5 V, the first level) and zero reads from 10.75 to 12.14 µV, against 10.11 to 12.15 µV in the deck. The stated error of the static table at tt is therefore 2.0 µV, against 0.28 µV before, and the first zero read is still settling. At ss_cold it is 17.2 µV, against 16 µV before.

### Rules

The idle deck with the well on the gate, the kick and gate tables, the node held until the gate has risen, the input tables less the node's draw and the static levels were fixed on the block decks and the scratch checks named here before any agreement figure was read. The kick was then read at a fixed 12 ns. With that rule the model bench at tt (build/runs/a6a-tt) gave 85.11 dB against 84.98 dB and a validation difference of 9.16 dB, and its run at ss_hot (build/runs/a6a-ss_hot) stopped on the idle deck's log (below). Its blocks at ss_hot, evaluated offline, gave 89.52 against 83.82 dB, and showed the gate still 43 mV below vdd at 12 ns and the kick table flat at the node's level before the rise. The kick time was made a read on that block data, which a fixed time cannot serve at every corner, so that change came after agreement figures had been read. The log reader and the range of the gate's level were changed with it, so that the blocks at ss_hot could be read. No other rule was changed after the figures.

ngspice reports "gmin stepping failed" before it moves on to source stepping, and the idle deck's operating points at ss_hot need it. The log reader now passes those two warnings and still stops on any other failure, including a failed source stepping. At ff_cold the source stepping failed as well (build/runs/a6-ff_cold), because nodes of the switch core that the static phases leave floating came out in either of two states, so the idle deck's shunt on every node went from 1 TΩ to 100 GΩ. That moves no current in the deck at tt by more than 0.1 nA, and the model at tt by less than 0.01 dB on both records (scratch, the other blocks of the run at tt). The runs at tt, ss_hot and ss_cold below were made with 1 TΩ.

### Results

Model bench, `signoff sim signoff/bistane.toml model --corner CORNER`, run folders build/runs/a6-CORNER (build/runs/a6-ff_cold2 at ff_cold), the model against the schematic netlists with the extracted switch core, transistor record at reltol 1e-3:

| Corner | Model, dB | Transistors, dB | sfdr_delta_db | Fourth attempt | Bench CPU, min | Bench wall, min |
|---|---|---|---|---|---|---|
| tt | 85.18 | 84.98 | 0.20, met | 1.32 | 29.9 | 14.4 |
| ss_hot | 89.20 | 83.82 | 5.38, missed | 6.03 | 24.0 | 16.3 |
| ss_cold | 82.19 | 77.82 | 4.37, missed | 5.70 | 22.6 | 14.4 |
| ff_cold | 87.61 | 88.47 | 0.87, met | 1.02 | 16.5 | 11.4 |

At tt the model's harmonics are HD3 −85.2, HD5 −96.1 and HD7 −94.4 dBc against −85.0, −92.1 and −92.8 dBc on transistors. The bench wall time is that of its command in the run folder, and the whole `signoff sim` took 17.8 minutes at tt and 18.5 at ss_hot. The first run at tt (build/runs/a6a-tt) took 36.5 CPU minutes for the same decks on a busier machine. The idle deck adds 0.2 to 0.3 CPU minutes at every corner, and the static deck costs what it did. The fifth attempt's bench took 43.0 CPU minutes at tt.

The validation record at tt, 13/64 fs and 0.5 Vppd, gives 103.88 dB on the model against 112.79 dB on transistors, 8.90 dB apart, against 7.38 dB in the fourth attempt's run and 8.27 dB in the clean-clone CI run of commit da373ae. The model's HD3 there is −103.9 dBc against −112.8 dBc. With static levels at ±0.125 and ±0.25 V the static table no longer limits that record, and its HD3 now comes from the rising input table. The same model with both input tables replaced by their mean gives −113.6 dBc (scratch, same parameters). The step between 0.50 and 0.55 V in the rising table is the node model's own error at 4 mV/ns, and at the validation tone's 0.8 mV/ns it acts as a capacitance that changes with the level.

### At the slow corners

Both slow corners come closer than in the fourth attempt, by 0.65 dB at ss_hot and 1.33 dB at ss_cold, and both still miss. At ss_hot the node is reproduced in the input deck as at tt, and the tables less the node are flat to within 9 fF, yet the model's HD3 is −90.7 dBc against −83.8 on transistors. The static transfer alone (the same model with the input tables, the node, the on-resistance and the top plate set to zero) gives −88.5 dBc at ss_hot. What the track part of the model adds to it is 4.7 dB smaller than what the transistors need and 14° off in phase. At ss_cold it is 3.4 dB smaller and 28° off, and at tt the same comparison agrees to within 0.3 dB and 0°. Replacing the linear interpolation of the injection table by a monotone cubic or a spline moves the model's HD3 at ss_hot by less than 0.1 dB, so the static knee between 0.375 and 0.5 V is not the cause. The transistor samples at ss_hot less their fitted sine dip to −93 µV near −0.08 V differential, where the model's dip to −55 µV.

Two parts are therefore still missing at the slow corners. At ss_cold the node itself is too slow in the model, by up to 100 mV in the input deck, and the idle deck holds the well on the gate, while the well there moves from 55 mV below the gate to 47 mV above it. At ss_hot the node is right in the input deck, so the missing part depends on what the record does and the input deck does not. In the record the input moves through the whole track, through the gate's rise (16 ns at ss_hot) and through the kick, while the input deck holds it flat until 65 ns into track.

### Outcome

The sixth attempt meets the row at tt and ff_cold by a wider margin than the fourth (0.20 against 1.32 dB, 0.87 against 1.02 dB) and closes the gap at ss_hot and ss_cold by 0.65 and 1.33 dB, but both slow corners still miss. Its validation difference at tt is worse, 8.90 dB against 7.38 dB in the fourth attempt's run and 8.27 dB in the CI run. The code stays at the sixth attempt, because model_agreement improves at every corner and the validation's HD3 now comes from a known error of the node model, where in the fourth attempt it came from the spacing of the static levels.

## What is left

- At ss_cold the well's own level is needed in the idle deck, as a second node charged from the gate or as a third axis of the current table, before the node can follow the switch core's there.
- At ss_hot the model's HD3 stays below the transistors' (−90.7 against −83.8 dBc) although the node is reproduced in the input deck there. A block deck whose input moves through the whole track, from before the gate's rise, and whose reads show the node and the input current at several times into track, would show whether the kick and the hold until the gate has risen still hold for a moving input. Nothing here shows the row out of reach at the slow corners, but no model built on the present block decks has reached it in six attempts.
- At the validation tone the model's HD3 now comes from the step that the node model's timing error leaves in the rising input table. The node runs up to 25 mV ahead of the switch core's between 0.41 and 0.50 V at tt. Its charging current is read with the well held exactly on the gate, and the capacitance does not depend on the lag, so the well's own level is the part of the circuit not yet in the idle deck here too.
- The static deck's first zero read is still settling after 8 cycles at tt, which sets the stated error at 2.0 µV. A shorter record elsewhere would pay for the 4 cycles it needs.
- At ss_cold the zero reads depend on the level read before them, from 21.8 µV after +0.5 V to 37.8 µV after −0.5 V in the fourth attempt. Adding that as a term in the previous sample moves the model at ss_cold by 0.2 dB (scratch, same parameters), so it is not the missing part there.

The row stays in signoff/pending with these six recorded attempts.
