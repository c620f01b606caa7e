from schematic import Grid, Sheet


def flop(grid, name, d, q, qb):
    # static master-slave, positive edge of fck
    s.tgate(grid, name + "m", d, name + "_m1", "fck_b", "fck")
    s.inverter(grid, name + "ma", name + "_m1", name + "_m2")
    s.inverter(grid, name + "mb", name + "_m2", name + "_m3", "0.5u", "0.5u")
    s.tgate(grid, name + "mf", name + "_m3", name + "_m1", "fck", "fck_b")
    s.tgate(grid, name + "s", name + "_m2", name + "_s1", "fck", "fck_b")
    s.inverter(grid, name + "sa", name + "_s1", q)
    s.inverter(grid, name + "sb", q, name + "_s3", "0.5u", "0.5u")
    s.tgate(grid, name + "sf", name + "_s3", name + "_s1", "fck_b", "fck")
    s.inverter(grid, name + "q", q, qb)


s = Sheet("clock_gen")
ports = [("io", "vdd"), ("io", "vss"), ("in", "clk"), ("in", "pd"), ("in", "cal_en"),
         ("out", "bp"), ("out", "bp_b"), ("out", "flip"), ("out", "flip_b"), ("out", "ors"), ("out", "ors_b"),
         ("out", "cal"), ("out", "cal_b"), ("out", "dacs"), ("out", "cmp"),
         ("out", "release"), ("out", "kick"), ("out", "transfer_a"), ("out", "transfer_b"),
         ("out", "down_a"), ("out", "down_b"), ("out", "up_a"), ("out", "up_b"),
         ("out", "select_a"), ("out", "select_b")]
s.port_column(ports, (-600, -400), 40)

s.text("delay line, one stage per dead time", (-300, -360), 0.4)
g = Grid(-300, -240, 260, 170, rows=6)
s.inverter(g, "c0a", "clk", "clk_b", "1u", "2u", note="clk from a kit buffer")
s.inverter(g, "c0b", "clk_b", "c0", "2u", "4u")
for k in range(1, 9):
    g.column()
    s.rppd(f"Rd{k}", g, f"c{k - 1}", f"rc{k}", "0.5e-6", "4.8e-6", note="rc sets the dead time" if k == 1 else None)
    s.cmim(f"Cd{k}", g, f"rc{k}", "vss", "13e-6")
    s.inverter(g, f"dl{k}a", f"rc{k}", f"c{k}_b", "0.5u", "1u")
    s.inverter(g, f"dl{k}b", f"c{k}_b", f"c{k}", "1u", "2u")

s.text("modes and branch toggle, latched at c7 falling", (-300, 860), 0.4)
g = Grid(-300, 980, 260, 170, rows=8)
s.inverter(g, "fck1", "c7", "fck", "1u", "2u", note="flops clock at c7 falling")
s.inverter(g, "fck2", "fck", "fck_b", "1u", "2u")
s.inverter(g, "ncal", "cal_en", "cal_en_b")
s.nor(g, "Nen", ["pd", "cal_en"], "en_d")
s.nor(g, "Ncal", ["pd", "cal_en_b"], "cal_d")
for name, d, q, qb in [("Fen", "en_d", "en", "en_b"), ("Fcal", "cal_d", "calm", "calm_b"),
                       ("Fsel", "sel_b", "sel", "sel_b")]:
    g.column()
    flop(g, name, d, q, qb)
    if name != "Fsel":
        s.cmim("Cpu" + name[1:], g, "vdd", name + "_s1", "3e-6",
               note="powers up low, so no branch serves before the first latch")

s.text("branch phases", (-300, 2460), 0.4)
g = Grid(-300, 2580, 260, 170, rows=8)
for branch, select in [("a", "sel"), ("b", "sel_b")]:
    s.nand(g, "Sel" + branch, [select, "en"], f"select_{branch}_b")
    s.inverter(g, f"sel{branch}o", f"select_{branch}_b", f"select_{branch}", "2u", "4u")
    s.nand(g, "Xf" + branch, ["c6", "c3", f"select_{branch}"], f"transfer_{branch}_b")
    s.inverter(g, f"xf{branch}o", f"transfer_{branch}_b", f"transfer_{branch}", "2u", "4u")
    s.nand(g, "Dn" + branch, ["c7", "c2", f"select_{branch}"], f"down_{branch}", "2u", "2u")
    s.nand(g, "Up" + branch, ["c8", "c1", f"select_{branch}"], f"up_{branch}_b")
    s.inverter(g, f"up{branch}o", f"up_{branch}_b", f"up_{branch}", "2u", "4u")
    g.column()
s.nand(g, "Rel", ["c4", "en"], "release", "2u", "2u")
s.nand(g, "Kq", ["c5", "en"], "kick_b")
s.inverter(g, "kqo", "kick_b", "kick", "2u", "4u")

# converter phases
s.text("track and hold phases", (-300, 4160), 0.4)
g = Grid(-300, 4280, 260, 170, rows=6)
for name, inputs in [("bp", ["c3", "c0"]), ("ors", ["c3", "c1"]), ("cal", ["c3", "c1", "calm"])]:
    s.nand(g, name.capitalize(), inputs, name + "_i")
    wn, wp = ("6u", "12u") if name == "cal" else ("2u", "4u")
    s.inverter(g, name + "o", name + "_i", name, wn, wp, note="drives the cal short pair" if name == "cal" else None)
    s.inverter(g, name + "c", name, name + "_b", wn, wp)
    g.column()
s.nor(g, "Flip", ["c2", "c6"], "flip_n")
s.inverter(g, "flipi", "flip_n", "flip_i", "2u", "4u")
s.inverter(g, "flipo", "flip_i", "flip", "8u", "16u", note="flip tgates are 40/80 um")
s.inverter(g, "flipc", "flip", "flip_b", "8u", "16u")
g.column()
s.nor(g, "Dacs", ["c1", "c7"], "dacs_n")
s.inverter(g, "dacsi", "dacs_n", "dacs_i")
s.inverter(g, "dacso", "dacs_i", "dacs", "2u", "4u")
g.column()
s.nand(g, "Cmp", ["c0", "calm"], "cmp_b")
s.inverter(g, "cmpo", "cmp_b", "cmp", "2u", "4u")

s.write()
