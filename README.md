# Bistane

Bistane is a self-calibrating, differential, bootstrapped track-and-hold IP for IHP SG13G2 on the
1.2 V sg13_lv devices (1.08 to 1.32 V, −40 to 85 C). It samples a 1.0 Vppd input at 5 MS/s for the
12-bit column converter of a sensor-interface chip, which it drives with the held value through
2 pF per side. Each NMOS sampling switch is boosted to vin + k·VDD by a two-branch, cross-clocked
charge pump whose node table keeps every device within the supply (the device voltage scan still
finds edge excursions, listed as open). After reset, a successive-approximation
loop trims the offset through a 6-bit charge-injection DAC, with the comparator's own offset
cancelled by a swapped and a direct pass, each searching for the nearest code.

```
            vref ─► ref_div ─► vcmi, vcmo, dac_lo, dac_hi
           ibias ─► bias_gen ─► amplifier and comparator biases
 clk, pd, cal_en ─► clock_gen ─► phases (doc/bootstrap.rst)

 inp ─200Ω─► switch_core ─xp─┤Cs├─sp─┬─► ota_fc ─┬─► outp ─┬─ 2 pF
 inn ─200Ω─►  (2 switches) ─xn─┤Cs├─sn─┤   +sc_cmfb ├─► outn ─┴─ 2 pF
              th_core: Cs, bottom-plate, flip, output-short and calibration switches
              trim_dac ─► sp, sn          comparator ◄─ outp, outn
              cal_sar (SystemVerilog, kit cells) ◄─► comparator, trim_dac, clock_gen ─► cal_done
```

The datasheet is doc/datasheet.rst, the bootstrap phases and node voltages are in doc/bootstrap.rst,
and the review of the plan is doc/design_review.rst. Design failures met along the way are kept in
doc/notes/, one note each with its cause and fix.

## Results

Every figure below comes from the sign-off run of CI on a clean clone of commit 6a579a1 (`bash .ci/run`, which runs `signoff run` on signoff/bistane.toml and signoff/switch_core.toml), on the bench in the last column, in ngspice. The switch core is simulated from its extracted layout (capacitance only). Every other block is simulated from its schematic (xschem leaves netlisted with estimated wire loads and junction areas, hand-written SPICE above them), which signoff therefore reports as a schematic figure. No figure comes from the model, which is not built yet. Limits are the specification's, and an unmet row stays in signoff/pending with its reason. Noise is an estimate from .noise in track and in hold, combined.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| SFDR, 31/64 fs, 1.0 Vppd, 64 held samples, extracted switch core | ≥ 64 dB | 85.0 | 84.0 | 78.0 | 88.6 | sfdr |
| SFDR at the slow corners (stretch) | ≥ 70 dB | | 84.0 | 78.0 | | sfdr |
| settling error 80 ns after a 1.0 V step | ≤ 0.25 mV | 0.012 | 0.075 | 0.0095 | 0.0024 | settle |
| noise, 1 kHz to 1 GHz, track and hold (estimate from .noise) | ≤ 130 µV | 107.9 | 119.0 | | | noise |
| differential loop phase margin in hold | ≥ 60° | 81.8 | 81.3 | 72.9 | 81.2 | stability |
| common-mode loop phase margin in hold | ≥ 45° | 90.5 | 90.2 | 90.1 | 90.7 | stability |
| cycles from pd release until ready | ≤ 10 | 6 | 6 | 8 | 6 | startup |
| largest device voltage, kit cells included (unmet) | ≤ 1.32 V | 1.409 | 1.269 | 1.302 | 1.553 | stress |
| largest device voltage of the IP's own devices (project row, unmet at tt) | ≤ 1.32 V | 1.384 | 1.260 | 1.291 | | stress |
| own devices above the supply (printed) | | | | | 0.191 | stress |
| largest junction forward bias (project row, unmet at ss_cold) | ≤ 0.4 V | 0.369 | 0.377 | 0.530 | 0.380 | stress |
| input-referred offset after calibration | ≤ 1.0 mV | 0.024 | 0.036 | 0.035 | 0.0035 | top |
| offset after calibration, largest of 16 mismatch samples at tt | ≤ 1.0 mV | 0.414 (sample 15) | | | | top |
| offset before calibration, σ of the 16 samples (printed) | | 1.31 | | | | top |
| clock cycles from reset release to cal_done | ≤ 40 | 24 | 24 | 24 | 24 | top |
| held output against a ±0.45 V DC input after calibration | ≤ 2.0 mV | 0.149 | 0.122 | 0.123 | 0.090 | top |
| power from vdd and vref at 5 MS/s | ≤ 1.0 mW | 0.458 | | | | top |
| calibration logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic (Icarus) |
| logic flow: route violations, worst setup and hold slack (slow and fast, 5% derate) | 0, ≥ 0, ≥ 0 | 0, 58.74 ns, 0.101 ns | | | | flow (OpenROAD) |
| switch on-resistance, either switch, 0.35 to 0.85 V, extracted core alone | ≤ 60 Ω | 14.68 | 21.80 | 19.92 | 11.11 | switch_ron (switch_core.toml) |
| its spread over the input range | ≤ 5 Ω | 2.38 | 4.33 | 4.71 | 1.46 | switch_ron (switch_core.toml) |

The two on-resistance rows are the plan's budget for the switch core, judged by signoff/switch_core.toml together with the core's DRC, LVS, extraction and its planted layout fault. That configuration closes with SIGNOFF PASS. The whole IP closes with SIGNOFF OPEN, every failing item being listed in signoff/pending.

### Blocks against their budgets

Each block was run alone with `signoff sim signoff/bistane.toml BENCH --corner CORNER` on the schematic. The crossings of the ranges are in the datasheet (`make -j8 crossings`).

| Block | Budget | Figure | Bench |
|---|---|---|---|
| switch_core | Ron ≤ 60 Ω, ΔRon ≤ 5 Ω over 0.35 to 0.85 V | 19.92 Ω and 4.71 Ω at ss_cold, 14.68 Ω and 2.38 Ω at tt, on the extracted core with ideal phases (largest gate 2.052 V at ff_cold) | switch_ron (switch_core.toml) |
| clock_gen | dead times 0.5 to 2 ns | 0.81 to 1.10 ns at tt, 1.27 to 1.85 ns at ss_cold, 0.59 to 0.76 ns at ff_cold | clock_gen |
| th_core | flip switch ≤ 2.5 kΩ at 0.55 V and ss_cold, calibration short ≤ 7 kΩ | 1.76 kΩ and 2.8 kΩ at ss_cold (scratch deck of the two transmission gates); sp to sn short in track 0.32 kΩ at ss_cold | none |
| ota_fc | gm ≥ 0.6 mS, A ≥ 66 dB at the centre and ≥ 60 dB at ±0.25 V per side at the slow corners, ≤ 340 µA | 1.49 mS; 71.8 and 65.5 dB at ss_hot, 78.2 and 76.4 dB at ss_cold; 322 µA at tt (ideal common-mode servo in the bench) | ota_ac |
| sc_cmfb | CM error ≤ 10 mV | 0.19 mV at tt, 80 ns into hold (ideal servo beside it in the bench) | ota_cmfb |
| bias_gen | ≤ 50 µA with ibias | 29.4 µA | ota_ac |
| ref_div | ≤ 10 µA | 8.06 µA (vcmi 0.300 V, vcmo 0.549 V) | ref_div |
| trim_dac | LSB 0.5 mV, span ±16 mV, ≤ 0.25 pF a node | 0.494 mV, half step −0.4996 LSB, 190.8 fF on sp and 192.2 fF on sn at tt | trim_dac |
| comparator | offset σ ≤ 2 mV, noise ≤ 0.3 mV rms | −0.257 mV without mismatch, the same swapped, decision 0.67 ns at tt; noise 306 µV at tt and 313 µV at ss_hot (estimate from .noise, unmet) | comparator, comparator_noise |
| cal_sar | cal_done at cycle 24 | cycle 24 | logic |

### Run records

| Record | Figure | Run |
|---|---|---|
| CI wall time, `bash .ci/run` in a fresh clone on 8 cores, nothing else running | 95.6 min (5,735 s), over the 60 minutes aimed at | clean-clone run of commit 6a579a1 |
| top run, one ngspice thread, reltol 1e-3, one bit a cycle | 18.6 CPU minutes at tt, 17.7 at ss_hot, 20.6 at ss_cold, 20.5 at ff_cold (schematic switch core) | `signoff sim signoff/bistane.toml top --corner CORNER`, doc/notes/cal_sar-one-bit-a-cycle.md |
| sfdr run on the extracted switch core | about 46 CPU minutes at tt, against about 25 on the schematic | `signoff sim signoff/bistane.toml sfdr --corner tt` |
| settle, startup and stress runs on the extracted switch core | about 5 to 16 CPU minutes each | clean-clone run of commit 6a579a1, process times seen during the run |
| noise, stability, logic and flow benches | not timed one by one in this run | clean-clone run of commit 6a579a1 |
| switch_core.toml, every check | about 3 minutes on 8 cores, switch_ron about 2.5 CPU minutes a corner | `signoff run signoff/switch_core.toml` |
| largest terminal-pair voltage inside the kit flip-flop | 1.41 V at tt, 1.55 V at ff_cold | stress |

## Use

`make` builds the netlists, the calibration logic and the switch-core layout, runs the whole circuit at typical and prints
its figures. `make -j8 crossings` runs each block's bench at the crossings of the ranges, outside CI. `make plots` draws the datasheet's plots again from fresh signoff sim runs (matplotlib, and the klayout module of $PYTHON_EXE for the layout image). `make test` does what CI does: it builds everything from source, runs the measurement
tests (pytest) and the logic test (Icarus), then `signoff run` on each configuration in signoff/, and
prints the open items of signoff/pending.

The project needs the `signoff` sign-off tool, ngspice, xschem, Magic, Yosys (with read_slang), Icarus
Verilog and the IHP SG13G2 PDK under PDK_ROOT. `signoff run` closes with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending
with its reason. Those items are not signed off.

| Folder | Content |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | th_path.spice (hold path) and bistane.spice (whole circuit) |
| layout/ | switch_core.tcl, the Magic script of the drawn switch core |
| rtl/ | cal_sar.sv and its synthesis script |
| benches/ | system benches and block benches (ngspice), the stress bench driver |
| meas/, tests/ | measurements in Python with their tests, logic test, test cases |
| flow/ | OpenROAD flow of the calibration logic |
| signoff/ | sign-off configurations (bistane.toml for the whole IP, switch_core.toml for the drawn core), locked limits, open items |
| doc/ | datasheet, bootstrap phases, design review, notes, plots |
