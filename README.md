# Bistane

Bistane is a self-calibrating, differential, bootstrapped track-and-hold IP for IHP SG13G2 on the
1.2 V sg13_lv devices (1.08 to 1.32 V, −40 to 85 C). It samples a 1.0 Vppd input at 5 MS/s for the
12-bit column converter of a sensor-interface chip, which it drives with the held value through
2 pF per side. Each NMOS sampling switch is boosted to vin + k·VDD by a two-branch, cross-clocked
charge pump whose node table keeps every device within the supply. After reset, a
successive-approximation loop trims the offset through a 6-bit charge-injection DAC, with the
comparator's own offset cancelled by a swapped and a direct pass, each searching for the nearest
code. The datasheet is doc/datasheet.rst.

```
            vref ─► ref_div ─► vcmi, vcmo, dac_lo, dac_hi
           ibias ─► bias_gen ─► amplifier and comparator biases
 clk, pd, cal_en ─► clock_gen ─► phases (doc/bootstrap.rst)

 inp ─► switch_core ─xp─┤Cs├─sp─┬─► ota_fc ─┬─► outp ─┬─ 2 pF
 inn ─►  (2 switches) ─xn─┤Cs├─sn─┤   +sc_cmfb ├─► outn ─┴─ 2 pF
        th_core: Cs, bottom-plate, flip, output-short and calibration switches
        trim_dac ─► sp, sn          comparator ◄─ outp, outn
        cal_sar (SystemVerilog, kit cells) ◄─► comparator, trim_dac, clock_gen ─► cal_done
```

## Results

Each row below gives its worst figure over the corners and samples it holds at, from the sign-off
run of CI on a clean clone of commit da373ae. The switch core is simulated from its extracted layout
(capacitance only) and every other block from its schematic. The top bench runs the whole circuit
on transistors, the calibration logic's synthesised gates included, at every corner. The top_mc
bench runs the same circuit with those gates in Icarus inside ngspice for the 16 mismatch samples,
and fails if the logic ever drives an unknown output. The sfdr rows read the 64-sample record on
transistors that the model bench runs at each corner, and the model rows compare the real-number
model with that record. Logic and flow rows come from Icarus and OpenROAD.

Where a bench carries a stand-in, the row says so beside its figure: the noise estimate uses a
schematic switch with an ideal gate source in track and no switch core in hold, the stability
bench holds the extracted switch core off with its phases and gates tied to their hold levels,
and ron and ron_spread drive the extracted core with ideal phases in place of clock_gen. The offset
and hold-error reads run at reltol 1e-3, and a pair of top runs at tt at reltol 1e-3 and 1e-4
(logic gates in Icarus, the earlier 2 ns largest step, doc/notes/top-reltol-bound.md) differs by
0.013 mV in offset and 0.012 mV in hold error. No pair has been run at the 1 ns step of today. Every corner, the margins and the source of each figure are in the datasheet, whose
tables are written by `make plots` with meas/datasheet.py (`--summary` prints this table). An unmet
row stays in signoff/pending with its reason.

Mismatch sample 12 of top_mc stopped with "timestep too small" in that run, and meas/datasheet.py and
meas/plots.py stop on its missing figure, as they must on a missing input. The table below is
therefore signoff's own spec/table.md of the run, copied unchanged. The datasheet's spectrum and
settling plots come from that run, and its generated result tables and offset plot are still those
of the clean-clone CI run of commit 3a2e8c6. signoff says
"on the schematic" for every row of this configuration, whose benches all simulate the extracted
switch core. signoff/switch_core.toml closed SIGNOFF PASS in the same run (ron and ron_spread met).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, fin = 31/64 fs, 1.0 Vppd, 64 held samples, transistors with the extracted switch core | at least 64 | 77.82 | dB | ss_cold | 77.82 | 88.474 | met on the schematic |
| input-referred offset after calibration, magnitude | at most 1 | 0.035148 | mV | ss_hot | 0.0038947 | 0.035148 | met on the schematic |
| input-referred offset after calibration, every one of 16 mismatch samples | at most 1 |  | mV |  |  |  | not measured |
| hold output error 80 ns after a 1.0 V differential step | at most 0.25 | 0.074661 | mV | ss_hot | 0.0023912 | 0.074661 | met on the schematic |
| integrated differential output noise, 1 kHz to 1 GHz, track and hold combined (estimate) | at most 130 | 119.03 | uV | ss_hot | 107.85 | 119.03 | met on the schematic |
| clock cycles from reset release to calibration done, whole circuit on transistors | at most 40 | 24 | cycles | tt | 24 | 24 | met on the schematic |
| power from every supply and reference, 5 MS/s, whole circuit on transistors | at most 1 | 0.45859 | mW | tt | 0.45859 | 0.45859 | met on the schematic |
| largest gate-source, gate-drain, drain-source or junction-to-bulk voltage of any device | at most 1.32 | 1.5525 | V | ff_cold | 1.269 | 1.5525 | missed on the schematic |
| held output against a DC differential input after calibration, whole circuit | at most 2 | 0.1472 | mV | tt | 0.1472 | 0.1472 | met on the schematic |
| held output against a DC differential input after calibration, whole circuit | at most 2 | 0.1472 | mV | tt | 0.08834 | 0.1472 | met on the schematic |
| phase margin of the differential loop in hold, with the 2 pF load | at least 60 | 72.212 | deg | ss_cold | 72.212 | 81.745 | met on the schematic |
| phase margin of the common-mode feedback loop in hold | at least 45 | 90.117 | deg | ss_cold | 90.117 | 90.661 | met on the schematic |
| clock cycles from power-down release until bias, common mode and boost nodes have settled | at most 10 | 8 | cycles | ss_cold | 6 | 8 | met on the schematic |
| SFDR of the real-number model against the transistors, same corner, magnitude of the difference | at most 3 | 6.0214 | dB | ss_hot | 1.0804 | 6.0214 | missed on the schematic |
| failed checks of the self-checking calibration-logic bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| unknown output bits after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the calibration logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 58.739 | ns | tt | 58.739 | 58.739 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0924 | ns | tt | 0.0924 | 0.0924 | met |
| input-referred offset before calibration, signed | no limit | 0.0088788 | mV | tt | -0.010402 | 0.035738 | measured on the schematic (stretch) |
| spread of the offset before calibration over 16 mismatch samples | no limit |  | mV |  |  |  | not measured (stretch) |
| SFDR at the slow corners, stretch | at least 70 | 77.82 | dB | ss_cold | 77.82 | 83.817 | met on the schematic (stretch) |
| SNDR over a 4096-point record on the model, stretch | at least 66 | 69.344 | dB | ss_hot | 69.344 | 71.012 | met on the schematic (stretch) |
| largest forward bias of any source or drain junction to its bulk, every time point | at most 0.4 | 0.44961 | V | ss_cold | 0.34065 | 0.44961 | missed on the schematic |
| largest terminal-pair voltage of the IP's own devices, kit standard cells left out, every time point | at most 1.32 | 1.3432 | V | tt | 1.2243 | 1.3432 | missed on the schematic |
| largest terminal-pair voltage of the IP's own devices above the supply, kit standard cells left out | at most 0 | 0.14732 | V | ff_cold | 0.14732 | 0.14732 | missed on the schematic (stretch) |
| SFDR of the real-number model against the transistors at 13/64 fs and 0.5 Vppd, magnitude of the difference | at most 3 | 8.2745 | dB | tt | 8.2745 | 8.2745 | missed on the schematic |

## Use

`bash .ci/run` is what CI runs on a clean clone. `make test` does the same in the worktree: it builds
the netlists, the calibration logic and the switch-core layout, runs the measurement tests (pytest)
and the logic test (Icarus), then `signoff run` on each configuration in signoff/, and prints the
open items of signoff/pending. Its sign-off run lands in build/signoff/, and `make plots` draws the
datasheet's plots and writes its result tables from there (`make plots SPEC=DIR RUN="..."` reads
another run's spec folder).

`make` builds everything and runs the whole circuit on transistors at typical. `make -j8 crossings` runs each
block's bench at the crossings of the ranges, and `make calibration` runs 10,000 calibrations of
the logic on the model, both outside CI.

The project needs the `signoff` sign-off tool, ngspice, xschem, Magic, Yosys (with read_slang), Icarus
Verilog and the IHP SG13G2 PDK under PDK_ROOT, and matplotlib for the plots. The last line of
`signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason, and those items are not signed off. signoff/switch_core.toml
closes with SIGNOFF PASS and signoff/bistane.toml with SIGNOFF OPEN in the run above.

## Run time

The clean-clone CI run of commit da373ae took 51.3 minutes (3,075 s) on 8 cores with nothing
else running, within the 60 minutes of the project's rule and over the 30 minutes that the
specification aims at. The sign-off run now starts the four model benches first, beside the deck
benches, and each of them runs two or three ngspice processes of its own. The two clean-clone runs
before it did not end green: the one of commit 3906943 (2,510 s) closed SIGNOFF FAIL because
the top bench at ss_cold and mismatch sample 7 stopped with "timestep too small" at a 2 ns
largest step, and the one of commit efcf3f3, at a 1 ns step, was stopped after 42 minutes once
mismatch sample 12 had stopped the same way (doc/notes/top-ss_cold-ramp-stall.md).

| Record | Figure | Run |
|---|---|---|
| CI wall time, `bash .ci/run` in a fresh clone on 8 cores, nothing else running | 51.3 min (3,075 s); bistane.toml spec 2,808 s | clean-clone run of commit da373ae |
| top run, logic gates on transistors, one ngspice thread, reltol 1e-3, largest step 1 ns | 22 to 25 minutes wall a corner, beside the model benches' own processes on 8 cores; not timed as CPU | clean-clone run of commit da373ae |
| top_mc run, logic gates in Icarus, same settings | about 4 minutes wall a sample, eight samples at once; not timed as CPU | clean-clone run of commit da373ae |
| model bench, one corner, extracted core | 15.1 min wall and 36.3 ngspice CPU minutes at tt with the validation record, 14.3 to 16.4 min wall and 24 to 26 CPU minutes at the other corners | `signoff sim signoff/bistane.toml model --corner CORNER`, one or two benches at once |
| settle, startup and stress runs at tt, extracted core | 5.0, 7.7 and 9.5 CPU minutes | `signoff sim signoff/bistane.toml BENCH --corner tt`, seven runs at once, commit 3a2e8c6 |
| noise, stability, logic and flow benches | not timed one by one | |

On a machine with fewer cores the run takes longer: the benches add up to about six to seven CPU
hours, an estimate from the run times above.

## Folders

The bootstrap phases and node voltages are in doc/bootstrap.rst, the review of the plan with the
run that covers each finding in doc/design_review.rst, and the design failures met along the way in
doc/notes/, one note each with its cause and fix.

| Folder | Content |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | th_path.spice (hold path) and bistane.spice (whole circuit) |
| layout/ | switch_core.tcl, the Magic script of the drawn switch core |
| rtl/ | cal_sar.sv and its synthesis script |
| model/ | th_model.sv, the real-number model of the hold path, trim DAC and comparator, with its record and calibration testbenches |
| benches/ | system benches and block benches (ngspice), the stress and model bench drivers, the model's parameter decks |
| meas/, tests/ | measurements in Python with their tests, logic test, test cases |
| flow/ | OpenROAD flow of the calibration logic |
| signoff/ | sign-off configurations (bistane.toml for the whole IP, switch_core.toml for the drawn core), locked limits, open items |
| doc/ | datasheet, bootstrap phases, design review, notes, plots |
