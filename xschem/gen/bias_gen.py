from schematic import Sheet

SIZES = {
    "switch": dict(w="1u", l="0.13u"),
    "switch_p": dict(w="4u", l="0.13u"),
    "inverter_n": dict(w="0.5u", l="0.13u"),
    "inverter_p": dict(w="1u", l="0.13u"),
    "ndiode": dict(w="8u", l="1u"),
    "pdiode": dict(w="13u", l="0.5u"),
    "nleg": dict(w="8u", l="1u"),
    "pleg": dict(w="6u", l="0.5u"),
    "nleg_y": dict(w="3.2u", l="1u"),
}

s = Sheet("bias_gen")
ports = [("io", "vdd"), ("io", "vss"), ("in", "ibias"), ("in", "pd"),
         ("out", "vbp"), ("out", "vbn"), ("out", "vxr"), ("out", "vyr")]
s.port_column(ports, (-1200, -400), 60)

s.text("power-down", (-800, -450))
s.pmos("MP0", (-800, -300), "pdb", "pd", "vdd", "vdd", **SIZES["inverter_p"], note="pd inverter, minimum")
s.nmos("MN0", (-800, 0), "pdb", "pd", "vss", "vss", **SIZES["inverter_n"], note="pd inverter, minimum")

s.text("input diode", (-400, -450))
s.pmos("MP1", (-400, -200), "vbc", "pd", "ibias", "vdd", **SIZES["switch_p"],
       note="series switch, pmos keeps ibias low")
s.nmos("MN10", (0, -200), "vbc", "vbc", "vbn", "vss", **SIZES["ndiode"], note="level for the leg cascode")
s.nmos("MN2", (-400, 100), "ibias", "pd", "vss", "vss", **SIZES["switch"], note="dumps ibias in pd")
s.nmos("MN3", (0, 100), "vbn", "vbn", "vss", "vss", **SIZES["ndiode"], note="density of the ota sinks")
s.nmos("MN4", (200, 100), "vbn", "pd", "vss", "vss", **SIZES["switch"], note="pd clamp")

s.text("pmos bias", (500, -450))
s.pmos("MP5", (500, -300), "vbp", "vbp", "vdd", "vdd", **SIZES["pdiode"], note="density of the ota sources")
s.pmos("MP6", (700, -300), "vbp", "pdb", "vdd", "vdd", **SIZES["switch"], note="pd clamp")
s.nmos("MN11", (500, -50), "vbp", "vbc", "n7", "vss", **SIZES["ndiode"], note="copy of MN10, holds MN7 at vbn")
s.nmos("MN7", (500, 150), "n7", "vbn", "vss", "vss", **SIZES["nleg"], note="10 ua")

s.text("cascode references", (1000, -450))
s.pmos("MP8", (1000, -300), "vxr", "vbp", "vdd", "vdd", **SIZES["pleg"], note="5 ua")
s.rppd("R1", (1000, 100), "vxr", "vss", "0.5u", "64u", note="sink vds near 0.17 v")
s.rppd("R2", (1400, -300), "vdd", "vyr", "0.5u", "66u", note="source vsd near 0.16 v")
s.nmos("MN9", (1380, 100), "vyr", "vbn", "vss", "vss", **SIZES["nleg_y"], note="5 ua")

s.write()
