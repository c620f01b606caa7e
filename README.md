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
run of CI on a clean clone of commit 1e8fa15, which gave every figure of the earlier run of commit
d846eb3 unchanged. The switch core is simulated from its extracted layout (capacitance only) and
every other block from its schematic. The top bench runs the whole circuit on transistors, the
calibration logic's synthesised gates included, at every corner. The top_mc bench runs the same
circuit with those gates in Icarus inside ngspice for the 16 mismatch samples, and fails if the
logic ever drives an unknown output. The sfdr rows read the 64-sample record on transistors that the
model bench runs at each corner, and the model rows compare the real-number model with that record.
Logic and flow rows come from Icarus and OpenROAD.

Where a bench carries a stand-in, the row says so beside its figure: the noise estimate uses a
schematic switch with an ideal gate source in track and no switch core in hold, the stability
bench holds the extracted switch core off with its phases and gates tied to their hold levels,
and ron and ron_spread drive the extracted core with ideal phases in place of clock_gen. The offset
and hold-error reads run at reltol 1e-3. A pair of top runs at tt at reltol 1e-3 and 1e-4, on
today's top deck (gates on transistors, 0.5 ns largest step), differs by 0.014 mV in offset and
0.013 mV in hold error; an earlier pair with the gates in Icarus and a 2 ns largest step differs by
0.013 and 0.012 mV (doc/notes/top-reltol-bound.md). No pair has been run with top_mc's deck (gates
in Icarus, 1 ns largest step). Every corner, the margins and the source of each figure are in
the datasheet, whose tables are written by `make plots` with meas/datasheet.py (`--summary` prints
this table). An unmet row stays in signoff/pending with its reason. signoff says "on the schematic"
for every row of this configuration, whose benches all simulate the extracted switch core.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| SFDR, fin = 31/64 fs, 1.0 Vppd, 64 held samples, transistors with the extracted switch core (`sfdr`) | ≥ 64 dB | 77.42 dB | ss_cold | met |
| input-referred offset after calibration, magnitude (read at reltol 1e-3, 0.014 mV from reltol 1e-4 in a pair of top runs at tt) (`offset`) | ≤ 1 mV | 0.03518 mV | ss_hot | met |
| input-referred offset after calibration, every one of 16 mismatch samples (calibration logic's gates in Icarus, read at reltol 1e-3 with a 1 ns largest step, 0.013 mV from reltol 1e-4 in a pair of runs at tt with a 2 ns largest step) (`offset_mismatch`) | ≤ 1 mV | 0.1989 mV | tt sample 2 | met |
| hold output error 80 ns after a 1.0 V differential step (th_path alone, without the load of bistane's comparator on outp and outn, which lengthens the settling) (`settling`) | ≤ 0.25 mV | 0.07732 mV | ss_hot | met |
| integrated differential output noise, 1 kHz to 1 GHz, track and hold combined (estimate) (in track a schematic 60/0.13 µm NMOS with an ideal gate source at vdd + 0.9·vin stands in for each input switch, and no switch core sits on the top plates in hold) (`noise`) | ≤ 130 µV | 119 µV | ss_hot | met |
| clock cycles from reset release to calibration done, whole circuit on transistors (`cal_cycles`) | ≤ 40 cycles | 24 cycles | tt | met |
| power from every supply and reference, 5 MS/s, whole circuit on transistors (`power`) | ≤ 1 mW | 0.4586 mW | tt | met |
| largest gate-source, gate-drain, drain-source or junction-to-bulk voltage of any device (`stress`) | ≤ 1.32 V | 1.552 V | ff_cold | unmet |
| held output against a DC differential input after calibration, whole circuit (read at reltol 1e-3, 0.014 mV from reltol 1e-4 in a pair of top runs at tt) (`function_tt`) | ≤ 2 mV | 0.1474 mV | tt | met |
| held output against a DC differential input after calibration, whole circuit (read at reltol 1e-3, 0.014 mV from reltol 1e-4 in a pair of top runs at tt) (`function`) | ≤ 2 mV | 0.1474 mV | tt | met |
| phase margin of the differential loop in hold, with the 2 pF load (extracted switch core off on the top plates, its phases and gates tied to their hold levels) (`dm_stability`) | ≥ 60° | 72.22° | ss_cold | met |
| phase margin of the common-mode feedback loop in hold (extracted switch core off on the top plates, its phases and gates tied to their hold levels) (`cm_stability`) | ≥ 45° | 90.12° | ss_cold | met |
| clock cycles from power-down release until bias, common mode and boost nodes have settled (`startup`) | ≤ 10 cycles | 7 cycles | ss_cold | met |
| SFDR of the real-number model against the transistors, same corner, magnitude of the difference (`model_agreement`) | ≤ 3 dB | 5.775 dB | ss_hot | unmet |
| failed checks of the self-checking calibration-logic bench (`logic_bench`) | ≤ 0 | 0 | tt | met |
| unknown output bits after reset (`logic_reset`) | ≤ 0 | 0 | tt | met |
| routing, DRC and antenna violations of the calibration logic (`flow_violations`) | ≤ 0 | 0 | tt | met |
| worst setup slack, slow and fast corners, 5% derate (`flow_setup`) | ≥ 0 ns | 58.74 ns | tt | met |
| worst hold slack, slow and fast corners, 5% derate (`flow_hold`) | ≥ 0 ns | 0.0924 ns | tt | met |
| input-referred offset before calibration, signed (read at reltol 1e-3, 0.014 mV from reltol 1e-4 in a pair of top runs at tt) (`offset_precal`) | none | 0.03644 mV | ss_cold | stretch, printed |
| spread of the offset before calibration over 16 mismatch samples (calibration logic's gates in Icarus) (`offset_precal_sigma`) | none | 1.202 mV | tt, sigma of 16 samples | stretch, printed |
| SFDR at the slow corners, stretch (`sfdr_slow_70`) | ≥ 70 dB | 77.42 dB | ss_cold | stretch, met |
| SNDR over a 4096-point record on the model, stretch (`sndr_model`) | ≥ 66 dB | 69.17 dB | ss_cold | stretch, met |
| largest forward bias of any source or drain junction to its bulk, every time point (`stress_forward`) | ≤ 0.4 V | 0.3923 V | ss_cold | met |
| largest terminal-pair voltage of the IP's own devices, kit standard cells left out, every time point (`stress_own`) | ≤ 1.32 V | 1.314 V | tt | met |
| largest terminal-pair voltage of the IP's own devices above the supply, kit standard cells left out (`stress_own_fast`) | ≤ 0 V | 0.1357 V | ff_cold | stretch, unmet |
| SFDR of the real-number model against the transistors at 13/64 fs and 0.5 Vppd, magnitude of the difference (`model_validation`) | ≤ 3 dB | 6.67 dB | tt | unmet |
| largest on-resistance of either input switch in track, 0.35 to 0.85 V per side, extracted core, ideal phases in place of clock_gen (`ron`) | ≤ 60 Ω | 21.93 Ω | ss_hot | met |
| on-resistance spread of either input switch over 0.35 to 0.85 V per side, extracted core, ideal phases in place of clock_gen (`ron_spread`) | ≤ 5 Ω | 4.799 Ω | ss_cold | met |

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
closes with SIGNOFF PASS and signoff/bistane.toml with SIGNOFF OPEN in the run above, its open items
the three rows listed in signoff/pending (stress, model_agreement and model_validation).

## Run time

The clean-clone CI run of commit 1e8fa15 took 63.3 minutes (3,795 s) on 8 cores with nothing else
running, over the 60 minutes of the project's rule by 3.3 minutes, within its hard limit of 120,
and over the 30 minutes that the specification aims at. Its bistane.toml spec step took 3,490 s.
That commit changes only documents, a test and the datasheet generator's text, so the benches were
those of commit d846eb3, whose clean-clone runs took 55.2 and 58.2 minutes (spec step 3,224 s in
the second), and a run of commit 6ee005b took 59.3 minutes. The spread between runs of the same
benches is about 8 minutes, so CI needs time taken out of its benches to stay within 60. The
sign-off run starts the four model benches and the four top runs first, and each model bench runs
two or three ngspice processes of its own, so the load stands above the 8 cores for the first half
of the run.

| Record | Figure | Run |
|---|---|---|
| CI wall time, `bash .ci/run` in a fresh clone on 8 cores, nothing else running | 63.3 min (3,795 s); bistane.toml spec 3,490 s | clean-clone run of commit 1e8fa15 |
| model bench, one corner, extracted core | 46.5 ngspice CPU minutes at tt with the validation record (13.1 of them), 32.4 to 34.6 at the other corners | clean-clone run of commit d846eb3 |
| top run, logic gates on transistors, one ngspice thread, reltol 1e-3, largest step 0.5 ns | 27.1 to 28.8 minutes wall a corner under the load above; 25.7 minutes wall alone at tt at reltol 1e-4 | clean-clone run of commit d846eb3; the 1e-4 run in a scratch copy of that commit (doc/notes/top-reltol-bound.md) |
| top_mc run, logic gates in Icarus, reltol 1e-3, largest step 1 ns | 4.7 to 5.2 minutes wall a sample in the CI run; not timed as CPU | clean-clone run of commit d846eb3 |
| settle, startup and stress runs at tt, extracted core | 5.0, 7.7 and 9.5 CPU minutes | `signoff sim signoff/bistane.toml BENCH --corner tt`, seven runs at once, commit 3a2e8c6 |
| noise, stability, logic and flow benches | not timed one by one | |

On a machine with fewer cores the run takes longer: the benches add up to about seven CPU hours,
an estimate from the run times above.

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
