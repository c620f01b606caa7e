from schematic import Sheet

SIZES = {
    "tail": dict(w="184u", l="0.5u", ng=16),
    "pair": dict(w="144u", l="0.3u", ng=18),
    "top": dict(w="92u", l="0.5u", ng=8),
    "pcascode": dict(w="80u", l="0.5u", ng=8),
    "ncascode": dict(w="60u", l="0.7u", ng=8),
    "sink": dict(w="116u", l="1u", ng=12),
    "off": dict(w="1u", l="0.13u"),
    "nfollower": dict(w="24u", l="0.3u", ng=4),
    "nfollower_bias": dict(w="5u", l="0.5u"),
    "nbooster_load": dict(w="2u", l="2u"),
    "nbooster_pair": dict(w="8u", l="2u"),
    "nbooster_tail": dict(w="6.4u", l="1u"),
    "pfollower": dict(w="4u", l="0.3u"),
    "pfollower_bias": dict(w="3.2u", l="1u"),
    "pbooster_tail": dict(w="6u", l="0.5u"),
    "pbooster_pair": dict(w="8u", l="1u"),
    "pbooster_load": dict(w="2u", l="1u"),
}

s = Sheet("ota_fc")
ports = [("io", "vdd"), ("io", "vss"), ("in", "ip"), ("in", "im"), ("out", "op"), ("out", "om"),
         ("in", "cmfb"), ("in", "pd"), ("in", "vbp"), ("in", "vbn"), ("in", "vxr"), ("in", "vyr")]
s.port_column(ports, (-2800, -600), 60)

# main amplifier
x = 1000
s.text("main amplifier", (x - 400, -650))
s.pmos("MP0", (x + 200, -500), "tail", "vbp", "vdd", "vdd", **SIZES["tail"], note="tail, 2x output branch")
s.pmos("MP1", (x, -300), "xm", "ip", "tail", "tail", **SIZES["pair"], note="input pair, gm/id near 20 for noise")
s.pmos("MP2", (x + 400, -300), "xp", "im", "tail", "tail", **SIZES["pair"], note="matched to MP1")
for side, column in [("p", x - 400), ("m", x + 800)]:
    out = "o" + side
    s.pmos(f"MP3{side}", (column, -500), f"y{side}", "vbp", "vdd", "vdd", **SIZES["top"],
           note="top source, 0.16 v from booster")
    s.pmos(f"MP4{side}", (column, -300), out, f"gp{side}", f"y{side}", "vdd", **SIZES["pcascode"],
           note="boosted pmos cascode")
    s.nmos(f"MN4{side}", (column, 0), out, f"gn{side}", f"x{side}", "vss", **SIZES["ncascode"],
           note="boosted nmos cascode, wide for swing")
    s.nmos(f"MN1{side}", (column, 300), f"x{side}", "cmfb", "vss", "vss", **SIZES["sink"],
           note="sink, whole width on cmfb, width sets cm balance")
    s.nmos(f"MN0{side}", (column + 200, 0), out, "pd", "vss", "vss", **SIZES["off"], note="pd pull-down")
s.nmos("MN5", (x + 600, 300), "cmfb", "pd", "vss", "vss", **SIZES["off"],
       note="pd clamp, keeps cmfb from going negative")

# nmos cascode boosters
x = 2400
s.text("nmos cascode boosters", (x, -650))
s.pmos("MP10", (x, -500), "fr", "vbp", "vdd", "vdd", **SIZES["nfollower_bias"], note="follower bias")
s.pmos("MP11", (x, -300), "vss", "vxr", "fr", "fr", **SIZES["nfollower"], note="reference follower")
for i, side in enumerate("pm"):
    column = x + 300 + 900 * i
    s.pmos(f"MP12{side}", (column, -500), f"f{side}", "vbp", "vdd", "vdd", **SIZES["nfollower_bias"],
           note="follower bias")
    s.pmos(f"MP13{side}", (column, -300), "vss", f"x{side}", f"f{side}", f"f{side}", **SIZES["nfollower"],
           note="level shift x up by vsg")
    s.pmos(f"MP14{side}", (column + 300, -500), f"dn{side}", f"dn{side}", "vdd", "vdd", **SIZES["nbooster_load"],
           note="long load, low gm for noise")
    s.pmos(f"MP15{side}", (column + 600, -500), f"gn{side}", f"dn{side}", "vdd", "vdd", **SIZES["nbooster_load"],
           note="long load, matched to the diode")
    s.nmos(f"MN16{side}", (column + 300, -100), f"dn{side}", "fr", f"tn{side}", "vss", **SIZES["nbooster_pair"],
           note="wide pair, low booster noise")
    s.nmos(f"MN17{side}", (column + 600, -100), f"gn{side}", f"f{side}", f"tn{side}", "vss",
           **SIZES["nbooster_pair"], note="wide pair, low booster noise")
    s.nmos(f"MN18{side}", (column + 450, 200), f"tn{side}", "vbn", "vss", "vss", **SIZES["nbooster_tail"],
           note="booster tail, slews cb")

# pmos cascode boosters
x = -2400
s.text("pmos cascode boosters", (x, -650))
s.nmos("MN20", (x, -300), "vdd", "vyr", "hr", "vss", **SIZES["pfollower"], note="reference follower")
s.nmos("MN21", (x, 200), "hr", "vbn", "vss", "vss", **SIZES["pfollower_bias"], note="follower bias")
for i, side in enumerate("pm"):
    column = x + 300 + 900 * i
    s.nmos(f"MN22{side}", (column, -300), "vdd", f"y{side}", f"h{side}", "vss", **SIZES["pfollower"],
           note="level shift y down by vgs")
    s.nmos(f"MN23{side}", (column, 200), f"h{side}", "vbn", "vss", "vss", **SIZES["pfollower_bias"],
           note="follower bias")
    s.pmos(f"MP24{side}", (column + 450, -500), f"tp{side}", "vbp", "vdd", "vdd", **SIZES["pbooster_tail"],
           note="booster tail")
    s.pmos(f"MP25{side}", (column + 300, -200), f"dp{side}", "hr", f"tp{side}", f"tp{side}",
           **SIZES["pbooster_pair"], note="booster pair")
    s.pmos(f"MP26{side}", (column + 600, -200), f"gp{side}", f"h{side}", f"tp{side}", f"tp{side}",
           **SIZES["pbooster_pair"], note="matched pair")
    s.nmos(f"MN27{side}", (column + 300, 200), f"dp{side}", f"dp{side}", "vss", "vss", **SIZES["pbooster_load"],
           note="mirror load")
    s.nmos(f"MN28{side}", (column + 600, 200), f"gp{side}", f"dp{side}", "vss", "vss", **SIZES["pbooster_load"],
           note="matched to the diode")

# booster and output capacitors
s.cmim("CBp", (3450, 250), "gnp", "vss", "14e-6", note="limits booster noise bandwidth")
s.cmim("CBm", (4350, 250), "gnm", "vss", "14e-6", note="limits booster noise bandwidth")
s.cmim("CD1", (2200, -250), "op", "om", "17.7e-6", note="dm load for hold noise, no cm load")
s.cmim("CD2", (2200, -50), "om", "op", "17.7e-6", note="mirrored plates keep the sides equal")

s.write()
