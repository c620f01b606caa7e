# Stress scan: overshoot above the rails at clock edges

The first stress run on the hold path found drain-source voltages of 1.40 to 1.475 V at tt with VDD steady at 1.2 V (stress, schematic, signoff sim). The worst devices were PMOS switches in sc_cmfb (1.475 V at clk↓ + 0.6 ns), the plate drivers of trim_dac (1.425 V at clk↑ + 1.5 ns, when dacs falls), an NMOS inside the kit flip-flop that makes cal_en (1.41 V) and a device in the comparator (1.40 V). The limit is 1.32 V at every corner.

Each is a small gate or switch whose input moves in about 100 ps. The gate-drain capacitance couples the edge into a lightly loaded output or stack node, which is lifted above VDD or pushed below ground for a fraction of a nanosecond before the device conducts. This is review finding R8, and the kit cells show it by their own construction.

Not mended yet. The fix is to slow the edges into these gates (smaller last drivers in clock_gen, the DAC gating and the CMFB gate drivers) and to load their outputs so that the coupled charge is small, then rerun the scan at ff_cold. Whatever the kit flip-flop keeps by its own construction stays as an unmet figure.
