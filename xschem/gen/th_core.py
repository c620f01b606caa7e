from schematic import Sheet

s = Sheet("th_core")
ports = [("io", "vdd"), ("io", "vss"), ("io", "xp"), ("io", "xn"), ("io", "sp"), ("io", "sn"),
         ("out", "op"), ("out", "om"), ("in", "vcmi"), ("in", "vref"), ("in", "bp"), ("in", "flip"),
         ("in", "flip_b"), ("in", "ors"), ("in", "ors_b"), ("in", "cal"), ("in", "cal_b")]
s.port_column(ports, (-600, -400), 20)

s.text("sampling capacitors", (0, -480))
s.cmim("C1", (0, -400), "sp", "xp", "36.4e-6", note="2.0 pf, top plate on the summing node")
s.cmim("C2", (0, -250), "sn", "xn", "36.4e-6", note="2.0 pf, matched to c1")

s.text("bottom-plate switches", (300, -480))
s.nmos("M1", (300, -400), "sp", "bp", "vcmi", w="2e-6", l="0.13e-6", ng=2, note="sets the sampling instant, 0.3 kohm")
s.nmos("M2", (300, -250), "sn", "bp", "vcmi", w="2e-6", l="0.13e-6", ng=2, note="matched to m1")

s.text("flip switches", (650, -480))
s.nmos("M3", (650, -400), "xp", "flip", "op", w="40e-6", l="0.13e-6", ng=8, note="under 2.5 kohm at 0.55 v, ss_cold")
s.pmos("M4", (950, -400), "xp", "flip_b", "op", w="80e-6", l="0.13e-6", ng=16, note="equal share near mid-rail")
s.nmos("M5", (650, -250), "xn", "flip", "om", w="40e-6", l="0.13e-6", ng=8)
s.pmos("M6", (950, -250), "xn", "flip_b", "om", w="80e-6", l="0.13e-6", ng=16)

s.text("output short in track", (650, -100))
s.nmos("M7", (650, 0), "op", "ors", "om", w="4e-6", l="0.13e-6", note="only equalizes, tens of kohm is enough")
s.pmos("M8", (950, 0), "op", "ors_b", "om", w="8e-6", l="0.13e-6", ng=2)

s.text("calibration short to vref", (0, -100))
s.nmos("M9", (0, 0), "xp", "cal", "vref", w="12e-6", l="0.13e-6", ng=4, note="under 7 kohm, 0.05 mv in track")
s.pmos("M10", (300, 0), "xp", "cal_b", "vref", w="24e-6", l="0.13e-6", ng=6)
s.nmos("M11", (0, 150), "xn", "cal", "vref", w="12e-6", l="0.13e-6", ng=4)
s.pmos("M12", (300, 150), "xn", "cal_b", "vref", w="24e-6", l="0.13e-6", ng=6)

s.text("wire loads", (0, 300))
s.cpara("C3", (0, 380), "sp", "30f", note="summing node wiring")
s.cpara("C4", (150, 380), "sn", "30f")
s.cpara("C5", (300, 380), "xp", "60f", note="mim bottom plate and wiring")
s.cpara("C6", (450, 380), "xn", "60f")
s.cpara("C7", (600, 380), "op", "40f")
s.cpara("C8", (750, 380), "om", "40f")

s.write()
