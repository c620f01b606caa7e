from schematic import Sheet

s = Sheet("ref_div")
s.port("io", "vdd", (-600, -850))
s.port("io", "vss", (-600, 900))
s.port("in", "vref", (-600, -700))
s.port("in", "pd", (-600, -650))
for i, net in enumerate(["vcmi", "vcmo", "dac_lo", "dac_hi"]):
    s.port("out", net, (700, -700 + 50 * i))

# resistor string and its foot switch
nodes = ["vref", "vcmo", "n1", "n2", "n3", "n4", "vcmi", "dac_lo", "n5", "n6", "n7", "n8", "bot"]
notes = {0: "12 equal units, 0.6 V / 75k", 1: "five units, vcmo to vcmi", 6: "one unit, vcmi to dac_lo",
         7: "five units to the switch"}
for i in range(12):
    s.rppd(f"R{i + 1}", (0, -640 + 110 * i), nodes[i], nodes[i + 1], "0.5e-6", "11.9e-6", note=notes.get(i))
s.nmos("M1", (-20, 730), "bot", "pdb", "vss", w="4u", ng=2, note="off in pd, wide for low ron")

s.pmos("M2", (-400, -450), "pdb", "pd", "vdd", w="0.5u", note="pd inverter")
s.nmos("M3", (-400, -350), "pdb", "pd", "vss", w="0.3u")

# reservoirs
s.rppd("R13", (250, -640), "vref", "dac_hi", "0.5e-6", "0.5e-6", note="no dc current, isolates the dac kick")
s.cmim("C1", (250, -480), "dac_hi", "vss", "57.5e-6", note="5 pF, dac step charge")
s.cmim("C2", (450, -480), "vcmo", "vss", "36e-6", note="2 pF, cmfb refresh")
s.cmim("C3", (250, -200), "vcmi", "vss", "57.5e-6", note="10 pF, bottom plates each track,")
s.cmim("C4", (450, -200), "vcmi", "vss", "57.5e-6", note="smaller to settle within startup")
s.cmim("C5", (250, 100), "dac_lo", "vss", "57.5e-6", note="5 pF, dac return charge")

s.write()
