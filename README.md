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

Every figure below comes from the schematic (xschem leaves netlisted with estimated wire loads and junction areas, hand-written SPICE above them) in ngspice, from the sign-off run of CI on a clean clone of commit e1c86b4, whose circuit and benches this commit keeps (`bash .ci/run`, which runs `signoff run signoff/bistane.toml`), on the bench in the last column. No figure comes from an extracted layout or from the model, which are not built yet. Limits are the specification's, and an unmet row stays in signoff/pending with its reason. Noise is an estimate from .noise in track and in hold, combined.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| SFDR, 31/64 fs, 1.0 Vppd, 64 held samples | ≥ 64 dB | 85.6 | 86.5 | 80.5 | 88.6 | sfdr |
| SFDR at the slow corners (stretch) | ≥ 70 dB | | 86.5 | 80.5 | | sfdr |
| settling error 80 ns after a 1.0 V step | ≤ 0.25 mV | 0.011 | 0.072 | 0.0086 | 0.0021 | settle |
| noise, 1 kHz to 1 GHz, track and hold (estimate from .noise) | ≤ 130 µV | 107.9 | 119.0 | | | noise |
| differential loop phase margin in hold | ≥ 60° | 81.8 | 81.3 | 72.9 | 81.2 | stability |
| common-mode loop phase margin in hold | ≥ 45° | 90.5 | 90.2 | 90.1 | 90.7 | stability |
| cycles from pd release until ready | ≤ 10 | 6 | 6 | 8 | 6 | startup |
| largest device voltage, kit cells included (unmet) | ≤ 1.32 V | 1.472 | 1.356 | 1.438 | 1.592 | stress |
| largest device voltage of the IP's own devices (project row, unmet) | ≤ 1.32 V | 1.472 | 1.356 | 1.438 | | stress |
| own devices above the supply (printed) | | | | | 0.272 | stress |
| largest junction forward bias (project row, unmet) | ≤ 0.4 V | 0.435 | 0.400 | 0.557 | 0.465 | stress |
| input-referred offset after calibration | ≤ 1.0 mV | 0.025 | 0.035 | 0.034 | 0.0020 | top |
| offset after calibration, largest of 16 mismatch samples at tt | ≤ 1.0 mV | 0.392 (sample 3) | | | | top |
| offset before calibration, σ of the 16 samples (printed) | | 1.85 | | | | top |
| clock cycles from reset release to cal_done | ≤ 40 | 36 | 36 | 36 | 36 | top |
| held output against a ±0.45 V DC input after calibration | ≤ 2.0 mV | 0.145 | 0.121 | 0.121 | 0.082 | top |
| power from vdd and vref at 5 MS/s | ≤ 1.0 mW | 0.456 | | | | top |
| calibration logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic (Icarus) |
| logic flow: route violations, worst setup and hold slack (slow and fast, 5% derate) | 0, ≥ 0, ≥ 0 | 0, 58.61 ns, 0.099 ns | | | | flow (OpenROAD) |

### Blocks against their budgets

Each block was run alone with `signoff sim signoff/bistane.toml BENCH --corner CORNER` on the schematic. The crossings of the ranges are in the datasheet (`make -j8 crossings`).

| Block | Budget | Figure | Bench |
|---|---|---|---|
| switch_core | Ron ≤ 60 Ω, ΔRon ≤ 5 Ω over 0.35 to 0.85 V | 19.05 Ω and 4.16 Ω at ss_cold (largest gate 1.88 V), 14.2 Ω and 2.11 Ω at tt before the last resize of the gate selectors | switch_ron |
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
| CI wall time, `bash .ci/run` in a fresh clone on 8 cores, nothing else running | 95.7 min (5,744 s), over the 60 minutes aimed at | clean-clone run of commit e1c86b4, whose circuit and benches this commit keeps unchanged |
| top run, one ngspice thread, reltol 1e-3 | about 24 CPU minutes at every corner (1,448 s at ff_cold, 1,456 s at ss_cold) | `signoff sim signoff/bistane.toml top --corner CORNER` |
| largest terminal-pair voltage inside the kit flip-flop | 1.41 V at tt, 1.55 V at ff_cold | stress |

## Use

`make` builds the netlists and the calibration logic, runs the whole circuit at typical and prints
its figures. `make -j8 crossings` runs each block's bench at the crossings of the ranges, outside CI. `make test` does what CI does: it builds everything from source, runs the measurement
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
