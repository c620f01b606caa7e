from schematic import Sheet

UNIT = "1.32e-6"

s = Sheet("trim_dac")
for i, net in enumerate(["vdd", "vss", "sp", "sn"]):
    s.port("io", net, (-400, -1200 + 50 * i))
for i in range(6):
    s.port("in", f"c{i}", (-400, -1000 + 50 * i))
for i, net in enumerate(["dacs", "dac_lo", "dac_hi"]):
    s.port("in", net, (-400, -700 + 50 * i))

# gate widths per bit: hi nmos, hi pmos, lo nmos, lo pmos
widths = {5: ("2u", "4u", "1u", "1u"), 4: ("1u", "2u", "0.5u", "0.5u")}


def driver(column, x, bit, code, plate):
    sel, selb, mid = f"sel{column}", f"selb{column}", f"na{column}"
    hn, hp, ln, lp = widths.get(bit, ("0.5u", "1u", "0.5u", "0.5u"))
    edge = bit in (0, 5)
    s.text(f"{'sn' if column == 'n' else 'sp'} bit {bit}", (x - 20, -1000))

    # nand of code bit and dacs, then its inverse
    s.pmos(f"MA{column}", (x, -900), selb, "dacs", "vdd", w="0.5u", note="nand2" if bit == 0 else None)
    s.pmos(f"MB{column}", (x + 80, -900), selb, code, "vdd", w="0.5u")
    s.nmos(f"MC{column}", (x, -790), selb, code, mid, w="0.6u")
    s.nmos(f"MD{column}", (x, -700), mid, "dacs", "vss", w="0.6u")
    s.pmos(f"ME{column}", (x, -580), sel, selb, "vdd", w="0.6u", note="inverter" if bit == 0 else None)
    s.nmos(f"MF{column}", (x, -480), sel, selb, "vss", w="0.3u")

    # transmission gates to the plate
    s.nmos(f"MG{column}", (x, -360), "dac_hi", sel, plate, w=hn, note="hi gate, scaled with weight" if edge else None)
    s.pmos(f"MH{column}", (x + 80, -360), "dac_hi", selb, plate, w=hp)
    s.nmos(f"MI{column}", (x, -240), plate, selb, "dac_lo", w=ln, note="lo gate, nmos does most" if edge else None)
    s.pmos(f"MJ{column}", (x + 80, -240), plate, sel, "dac_lo", w=lp)


def units(prefix, x0, count, node, plate, columns=8):
    for k in range(count):
        row, col = divmod(k, columns)
        s.cmim(f"C{prefix}_{k}", (x0 + 80 * col, -60 + 90 * row), node, plate, UNIT)


# binary array on sp
x = 0
for bit in range(6):
    columns = 8 if bit == 5 else 4
    driver(str(bit), x, bit, f"c{bit}", f"p{bit}")
    units(f"p{bit}", x, 2 ** bit, "sp", f"p{bit}", columns)
    x += max(240, 80 * min(columns, 2 ** bit) + 80)

# fixed array on sn
driver("n", x + 100, 5, "vdd", "q5")
units("n5", x + 100, 32, "sn", "q5")
units("n0", x + 820, 31, "sn", "dac_lo")
s.text("unit 1.32 um square, 2.8 fF, 63 per node, sn fixed at 32", (0, 400))
s.text("rest of sn array, parked at dac_lo", (x + 820, -120), 0.2)

s.cpara("C_sp", (-200, -200), "sp", "10f", note="array wire")
s.cpara("C_sn", (-200, -60), "sn", "10f", note="array wire")

s.write()
