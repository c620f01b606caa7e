from schematic import Sheet

SIZES = {
    "sense": "7e-6",
    "refresh": "10e-6",
    "switch_n": dict(w="0.5u", l="0.13u"),
    "switch_p": dict(w="1u", l="0.13u"),
    "dummy": dict(w="0.25u", l="0.13u"),
    "gate_n": dict(w="0.5u", l="0.13u"),
    "gate_p": dict(w="1u", l="0.13u"),
    "stack_2": dict(w="2u", l="0.13u"),
    "stack_4": dict(w="4u", l="0.13u"),
}

s = Sheet("sc_cmfb")
ports = [("io", "vdd"), ("io", "vss"), ("in", "op"), ("in", "om"), ("in", "vcmo"), ("out", "cmfb"),
         ("in", "phi"), ("in", "phi_b"), ("in", "vbn"), ("in", "pd")]
s.port_column(ports, (-2400, -300), 60)


def inverter(name, a, y, x, top):
    s.pmos(f"MP{name}", (x, top), y, a, "vdd", "vdd", **SIZES["gate_p"], note="minimum logic")
    s.nmos(f"MN{name}", (x, top + 200), y, a, "vss", "vss", **SIZES["gate_n"])


def nor(name, a, b, y, x, top):
    s.pmos(f"MP{name}a", (x, top - 100), f"n{name}", a, "vdd", "vdd", **SIZES["stack_2"], note="series pair, 2x")
    s.pmos(f"MP{name}b", (x, top + 100), y, b, f"n{name}", "vdd", **SIZES["stack_2"])
    s.nmos(f"MN{name}a", (x, top + 350), y, a, "vss", "vss", **SIZES["gate_n"], note="minimum logic")
    s.nmos(f"MN{name}b", (x + 200, top + 350), y, b, "vss", "vss", **SIZES["gate_n"])


def nor4(name, inputs, y, x, top):
    above = "vdd"
    for k, (letter, a) in enumerate(zip("abcd", inputs)):
        node = y if k == len(inputs) - 1 else f"n{name}{letter}"
        s.pmos(f"MP{name}{letter}", (x, top - 300 + 200 * k), node, a, above, "vdd", **SIZES["stack_4"],
               note=None if k else "series stack, 4x")
        s.nmos(f"MN{name}{letter}", (x + 200 * k, top + 650), y, a, "vss", "vss", **SIZES["gate_n"],
               note=None if k else "minimum logic")
        above = node


# break-before-make phases
# track and hold never overlap, and after pd the refresh cap stays across the sense cap until the first track
s.text("break-before-make phases", (-2600, -2650))
inverter("10", "phi", "phi_n", -2600, -1300)
inverter("11", "phi_b", "phi_bn", -2400, -1300)
nor("12", "phi_b", "phi_n", "trk0", -2100, -1300)
nor("13", "trk0", "rdy_n", "trk_n", -1700, -1300)
inverter("14", "trk_n", "trk", -1300, -1300)
inverter("17", "trk", "trk_b", -1100, -1300)
nor("18", "pd", "rdy_n", "rdy", -800, -2300)
nor("19", "trk0", "rdy", "rdy_n", -400, -2300)
nor4("15", ["phi", "phi_bn", "trk", "rdy_n"], "hld", -800, -1300)
inverter("16", "hld", "hld_b", 200, -1300)

# switched-capacitor sense, one copy per output
for i, side in enumerate("pm"):
    out = "o" + side
    top = 800 * i
    s.text(f"{out} side", (-600, top - 250))
    s.cmim(f"C1{side}", (600, top), "cmfb", out, SIZES["sense"], note="sense cap, hold load")
    s.cmim(f"C2{side}", (0, top), f"a{side}", f"b{side}", SIZES["refresh"], note="2x sense cap, start within 10 cycles")

    # track
    s.nmos(f"MN1{side}", (-400, top - 150), f"a{side}", "trk", "cmfb", "vss", **SIZES["switch_n"],
           note="nmos only, pmos would be off at 0.3 v")
    s.nmos(f"MN5{side}", (-200, top - 150), "cmfb", "trk_b", "cmfb", "vss", **SIZES["dummy"],
           note="dummy, cancels injection")
    s.nmos(f"MN2{side}", (-400, top + 150), f"b{side}", "trk", out, "vss", **SIZES["switch_n"],
           note="minimum, small charge")
    s.pmos(f"MP2{side}", (-200, top + 150), f"b{side}", "trk_b", out, "vdd", **SIZES["switch_p"],
           note="2x nmos, 0.55 v side")

    # hold, refresh to vbn minus vcmo
    s.nmos(f"MN3{side}", (250, top - 300), f"a{side}", "hld", "vbn", "vss", **SIZES["switch_n"],
           note="minimum, small charge")
    s.nmos(f"MN4{side}", (250, top + 300), f"b{side}", "hld", "vcmo", "vss", **SIZES["switch_n"],
           note="minimum, small charge")
    s.pmos(f"MP4{side}", (450, top + 300), f"b{side}", "hld_b", "vcmo", "vdd", **SIZES["switch_p"],
           note="2x nmos, 0.55 v side")

s.write()
