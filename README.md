# Bistane

Bistane is a self-calibrating, differential, bootstrapped track-and-hold IP for IHP SG13G2 on the
1.2 V sg13_lv devices (1.08 to 1.32 V, −40 to 85 C). It samples a 1.0 Vppd input at 5 MS/s for the
12-bit column converter of a sensor-interface chip, which it drives with the held value through
2 pF per side. Each NMOS sampling switch is boosted to vin + k·VDD by a two-branch, cross-clocked
charge pump in which no device ever sees more than the supply. After reset, a successive-approximation
loop trims the offset through a 6-bit charge-injection DAC, with the comparator's own offset
cancelled by a swapped and a direct pass.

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

Every figure below comes from the schematic (xschem leaves netlisted with estimated wire loads and junction areas, hand-written SPICE above them) in ngspice, from the bench in the last column run by the sign-off tool at each corner (`signoff sim signoff/bistane.toml BENCH --corner CORNER`, or the sign-off run of CI on a clean clone for sfdr). The circuit is that of this commit. No figure comes from an extracted layout or from the model, which are not built yet. Limits are the specification's. An unmet row stays in signoff/pending with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| SFDR, 31/64 fs, 1.0 Vppd, 64 held samples | ≥ 64 dB | 86.6 | 74.4 | 68.5 | 92.8 | sfdr |
| settling error 80 ns after a 1.0 V step | ≤ 0.25 mV | 0.0022 | 0.018 | 0.0022 | 0.0022 | settle |
| noise, 1 kHz to 1 GHz, track and hold (estimate from .noise) | ≤ 130 µV | 114.5 | 125.3 | 120.3 | 105.0 | noise |
| differential loop phase margin in hold | ≥ 60° | 81.5 | 81.1 | 70.8 | 80.9 | stability |
| common-mode loop phase margin in hold | ≥ 45° | 90.5 | 90.2 | 90.0 | 90.7 | stability |
| cycles from pd release until ready | ≤ 10 | 6 | 6 | 8 | 6 | startup |
| largest device voltage (unmet) | ≤ 1.32 V | 1.475 | | | | stress |
| largest junction forward bias (unmet, project row) | ≤ 0.4 V | 0.845 | | | | stress |
| input-referred offset after calibration | ≤ 1.0 mV | 0.49 | 0.48 | 0.0002 | 0.49 | top |
| offset after calibration, largest of 16 mismatch samples at tt | ≤ 1.0 mV | 0.65, in 15 samples; sample 8 stopped with "timestep too small" and is listed as failed | | | | top |
| offset before calibration, spread of the mismatch samples (stretch, printed) | | 0.99 mV over 15 samples (−2.53 to +1.13 mV) | | | | top |
| clock cycles from reset release to cal_done | ≤ 40 | 36 | 36 | 36 | 36 | top |
| held output against a ±0.45 V DC input after calibration | ≤ 2.0 mV | 0.59 | 0.68 | 0.076 | 0.57 | top |
| power from vdd and vref at 5 MS/s | ≤ 1.0 mW | 0.456 | | | | top |
| calibration logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic (Icarus) |
| logic flow: route violations, worst setup and hold slack (slow and fast, 5% derate) | 0, ≥ 0, ≥ 0 | 0, 59.08 ns, 0.097 ns | | | | flow (OpenROAD) |

### Blocks against their budgets

Each block was run alone at tt with `signoff sim signoff/bistane.toml BENCH --corner tt` on the schematic, except where the table says otherwise.

| Block | Budget | Figure at tt | Bench |
|---|---|---|---|
| switch_core | Ron ≤ 60 Ω, ΔRon ≤ 5 Ω over 0.35 to 0.85 V | 13.5 Ω, 1.97 Ω (largest gate 2.01 V) | switch_ron |
| clock_gen | dead times 0.5 to 2 ns | 0.76 to 1.14 ns, flip opens 2.47 ns after clk↑ | clock_gen |
| th_core | flip switch ≤ 2.5 kΩ at 0.55 V and ss_cold, calibration short ≤ 7 kΩ | 1.76 kΩ and 2.8 kΩ at ss_cold, 88 Ω and 370 Ω at tt (scratch ngspice deck of the two transmission gates) | none |
| ota_fc | gm ≥ 0.6 mS, A ≥ 66 dB at the centre and ≥ 60 dB at ±0.25 V per side at the slow corners, ≤ 340 µA | 1.49 mS, 75.6 dB and 73.8 dB, 322 µA | ota_ac |
| sc_cmfb | CM error ≤ 10 mV | 0.19 mV, 80 ns into hold | ota_cmfb |
| bias_gen | ≤ 50 µA with ibias | 29.4 µA | ota_ac |
| ref_div | ≤ 10 µA | 8.06 µA (vcmi 0.300 V, vcmo 0.549 V) | ref_div |
| trim_dac | LSB 0.5 mV, span ±16 mV, ≤ 0.25 pF a node | 0.494 mV, −15.8 to +15.3 mV, 188 fF | trim_dac |
| comparator | offset σ ≤ 2 mV, noise ≤ 0.3 mV | −0.10 mV without mismatch, decision 0.63 ns at 1 mV; σ 1.56 mV over 16 mismatch samples (scratch deck); noise not measured | comparator |
| cal_sar | cal_done at cycle 36 | cycle 36 (Icarus, and a transistor-level run of the netlist in a scratch deck) | logic |

The amplifier's gain over the output swing (review finding R11) is 71.8 dB at the centre and 65.5 dB at ±0.25 V per side at ss_hot, and 78.2 dB and 76.4 dB at ss_cold (ota_ac at each corner).

### Run records

| Record | Figure | Run |
|---|---|---|
| wall time of one top run at tt, one ngspice thread, eleven runs sharing 8 cores | 19.9 min (CPU time not logged separately) | `signoff sim signoff/bistane.toml top --corner tt` |
| CI wall time, `bash .ci/run` in a fresh clone on 8 cores | not measured: the one clean-clone run was stopped after its first wave, when the top runs at reltol 1e-4 passed 28 minutes each (doc/notes/top-cpu-time.md); the estimate for this commit is about 80 minutes | none |
| largest terminal-pair voltage inside a kit flip-flop (review finding R8) | 1.41 V at tt; ff_cold not run in this session, CI prints it (flop_vmax_v) | stress |
| logic netlist after trimming (review finding R9) | 1,196 MOS devices in 20 flip-flops and 107 gates, from 1,560 | `make synth` |
| logic flow: route violations, setup and hold slack | 0, 58.81 ns, 0.090 ns | `bash flow/run.sh` |


## Use

`make` builds the netlists and the calibration logic, runs the whole circuit at typical and prints
its figures. `make test` does what CI does: it builds everything from source, runs the measurement
tests (pytest) and the logic test (Icarus), then `signoff run` on each configuration in signoff/, and
prints the open items of signoff/pending.

The project needs the `signoff` sign-off tool, ngspice, xschem, Yosys (with read_slang), Icarus
Verilog and the IHP SG13G2 PDK under PDK_ROOT. `signoff run` closes with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending
with its reason. Those items are not signed off.

| Folder | Content |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | th_path.spice (hold path) and bistane.spice (whole circuit) |
| rtl/ | cal_sar.sv and its synthesis script |
| benches/ | system benches and block benches (ngspice), the stress bench driver |
| meas/, tests/ | measurements in Python with their tests, logic test, test cases |
| flow/ | OpenROAD flow of the calibration logic |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | datasheet, bootstrap phases, design review, notes, plots |
