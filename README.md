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

RESULTS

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
| xschem/ | leaf schematics, written by the generators in xschem/gen (`make schematics`) |
| spice/ | th_path.spice (hold path) and bistane.spice (whole circuit) |
| rtl/ | cal_sar.sv and its synthesis script |
| benches/ | system benches and block benches (ngspice), the stress bench driver |
| meas/, tests/ | measurements in Python with their tests, logic test, test cases |
| flow/ | OpenROAD flow of the calibration logic |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | datasheet, bootstrap phases, design review, notes, plots |
