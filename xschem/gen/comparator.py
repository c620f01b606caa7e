from schematic import Sheet

s = Sheet("comparator")
for kind, net, at in [("io", "vdd", (-1100, -700)), ("io", "vss", (-1100, 700)),
                      ("in", "inp", (-1100, -300)), ("in", "inn", (-1100, 100)),
                      ("in", "swap", (-1100, -500)), ("in", "cmp", (-1100, 500)),
                      ("out", "out", (1200, 0))]:
    s.port(kind, net, at)

s.text("input swap", (-900, -640))
s.pmos("M20", (-900, -520), "swapb", "swap", "vdd", w="0.5u", note="swap inverter")
s.nmos("M21", (-900, -420), "swapb", "swap", "vss", w="0.3u")
s.nmos("M22", (-700, -320), "inp", "swapb", "g1", w="4u", note="wide, kickback current crosses it")
s.pmos("M23", (-620, -320), "inp", "swap", "g1", w="8u")
s.nmos("M24", (-700, -180), "inn", "swap", "g1", w="4u", note="crossed")
s.pmos("M25", (-620, -180), "inn", "swapb", "g1", w="8u")
s.nmos("M26", (-700, 20), "inn", "swapb", "g2", w="4u", note="direct")
s.pmos("M27", (-620, 20), "inn", "swap", "g2", w="8u")
s.nmos("M28", (-700, 160), "inp", "swap", "g2", w="4u", note="crossed")
s.pmos("M29", (-620, 160), "inp", "swapb", "g2", w="8u")

s.text("strongarm, cmp high evaluates", (-300, -640))
s.pmos("M8", (-300, -500), "a", "cmp", "vdd", w="1u", note="reset")
s.pmos("M6", (-150, -500), "a", "b", "vdd", w="3u", l="0.3u", note="latch pmos, l 0.3 for matching")
s.pmos("M7", (50, -500), "b", "a", "vdd", w="3u", l="0.3u")
s.pmos("M9", (200, -500), "b", "cmp", "vdd", w="1u", note="reset")
s.nmos("M4", (-150, -300), "a", "b", "x1", w="4u", l="0.3u", note="latch nmos, l 0.3 for matching")
s.nmos("M5", (50, -300), "b", "a", "x2", w="4u", l="0.3u")
s.pmos("M10", (-300, -200), "x1", "cmp", "vdd", w="1u", note="reset")
s.pmos("M11", (200, -200), "x2", "cmp", "vdd", w="1u")
s.nmos("M2", (-150, -50), "x1", "g1", "tail", w="40u", l="0.5u", ng=8, note="pair, 20 um2 each for 1.2 mV sigma")
s.nmos("M3", (50, -50), "x2", "g2", "tail", w="40u", l="0.5u", ng=8)
s.nmos("M1", (-50, 200), "tail", "cmp", "vss", w="4u", ng=2, note="tail switch")
s.cpara("C1", (-300, 80), "x1", "2f", note="wire")
s.cmim("C3", (-450, -320), "g1", "vss", "16e-6", note="0.38 pF, kickback charge comes from here")
s.cmim("C4", (-450, 20), "g2", "vss", "16e-6")
s.cpara("C2", (200, 80), "x2", "2f")

# buffers keep the latch state off a and b, which otherwise showed 3.7 mV of hysteresis
s.text("buffers, sr latch and output", (400, -640))
s.pmos("M12", (400, -330), "sa", "a", "vdd", w="0.5u", note="equal loads on a, b")
s.nmos("M13", (400, -230), "sa", "a", "vss", w="0.3u")
s.pmos("M14", (400, 130), "sb", "b", "vdd", w="0.5u")
s.nmos("M15", (400, 230), "sb", "b", "vss", w="0.3u")
s.pmos("M16", (650, -400), "nq", "qb", "vdd", w="1u", note="nor sb, qb")
s.pmos("M17", (650, -300), "q", "sb", "nq", w="1u")
s.nmos("M18", (650, -190), "q", "sb", "vss", w="0.5u")
s.nmos("M19", (750, -190), "q", "qb", "vss", w="0.5u")
s.pmos("M32", (650, 60), "nqb", "q", "vdd", w="1u", note="nor sa, q")
s.pmos("M33", (650, 160), "qb", "sa", "nqb", w="1u")
s.nmos("M34", (650, 270), "qb", "sa", "vss", w="0.5u")
s.nmos("M35", (750, 270), "qb", "q", "vss", w="0.5u")
s.pmos("M30", (1000, -50), "out", "qb", "vdd", w="1u", note="output buffer")
s.nmos("M31", (1000, 50), "out", "qb", "vss", w="0.5u")

s.write()
