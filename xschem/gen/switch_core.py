from schematic import Grid, Sheet

s = Sheet("switch_core")
ports = [("io", "vdd"), ("io", "vss"), ("in", "inp"), ("in", "inn"), ("io", "xp"), ("io", "xn"),
         ("in", "release"), ("in", "kick"), ("in", "transfer_a"), ("in", "transfer_b"),
         ("in", "down_a"), ("in", "down_b"), ("in", "up_a"), ("in", "up_b"),
         ("in", "select_a"), ("in", "select_b")]
s.port_column(ports, (-600, -400), 40)

s.text("last clock drivers", (-300, -600), 0.4)
g = Grid(-300, -480, 260, 170, rows=8)
for phase, short in [("release", "rel"), ("kick", "kq"), ("select_a", "kra"), ("select_b", "krb"),
                     ("down_a", "dna"), ("down_b", "dnb")]:
    first = short == "rel"
    s.inverter(g, f"d{short}1", phase, f"{short}_i", "1u", "2u", note="small first stage" if first else None)
    s.inverter(g, f"d{short}2", f"{short}_i", short, "4u", "8u", note="drives both switches" if first else None)
for phase, short in [("transfer_a", "xa"), ("transfer_b", "xb"), ("up_a", "ua"), ("up_b", "ub")]:
    s.inverter(g, f"d{short}1", phase, f"{short}_b", "2u", "4u")
    s.inverter(g, f"d{short}2", f"{short}_b", short, "2u", "4u",
               note="complements for tgates" if short == "xa" else None)

# two bootstrapped switches, each with branches a and b
for side, vin, x, y0 in [("p", "inp", "xp", 0), ("n", "inn", "xn", 2200)]:
    gate, q, m = f"g_{side}", f"q_{side}", f"m_{side}"
    s.text(f"switch {side}", (900, y0 - 160), 0.4)
    g = Grid(900, y0, 280, 220, rows=9)

    # sampling switch and release
    s.nmos(f"Msw_{side}", g, vin, gate, x, w="60u", ng=12, note="ron about 20 ohm at ss_cold")
    s.pmos(f"Mrel_{side}", g, m, q, gate, b=gate, w="2u", note="releases g, precharges g to vdd")
    s.pmos(f"Mqa_{side}", g, q, f"ja_{side}", gate, b=gate, w="2u", note="q follows g while a serves")
    s.pmos(f"Mqb_{side}", g, q, f"jb_{side}", gate, b=gate, w="2u")
    s.cmim(f"Cq_{side}", g, q, "kq", "5e-6", note="leaves q near 0.1 v")
    s.pmos(f"Mm_{side}p", g, m, "rel", "vdd", w="4u")
    s.nmos(f"Mm_{side}n", g, m, "rel", "vss", w="4u")
    s.cpara(f"Cwg_{side}", g, gate, "5f", note="wire load")

    for branch in "ab":
        g.column()
        t, b, p, w, r, k, j = (f"{n}{branch}_{side}" for n in "tbpwrkj")
        s.text(f"branch {branch}", (900 + g.col * 280, y0 - 110), 0.4)
        s.cmim(f"Cb{branch}_{side}", g, t, b, "40e-6", note="k about 0.9")
        s.pmos(f"Mx{branch}_{side}", g, gate, p, t, b=w, w="4u", note="transfer, sg rides on cb")
        s.pmos(f"Msp{branch}_{side}", g, p, gate, t, b=w, w="1u", note="gate to max(t, g)")
        s.pmos(f"Msg{branch}_{side}", g, p, t, gate, b=w, w="1u")
        s.pmos(f"Mwp{branch}_{side}", g, w, gate, t, b=w, w="0.5u", note="well to max(t, g)")
        s.pmos(f"Mwg{branch}_{side}", g, w, t, gate, b=w, w="0.5u")
        s.pmos(f"Mwt{branch}_{side}", g, w, p, t, b=w, w="0.5u", note="well to t while serving")
        s.pmos(f"Mr{branch}_{side}", g, t, r, "vdd", b=w, w="2u", note="recharge over a whole period")
        s.pmos(f"Mrt{branch}_{side}", g, r, k, t, b=t, w="2u", note="recharge gate follows t, well on t")
        g.column()
        s.cmim(f"Cr{branch}_{side}", g, r, f"kr{branch}", "3.5e-6", note="leaves r near 0.2 v")
        s.cmim(f"Ck{branch}_{side}", g, p, k, "5.5e-6", note="small, so an idle p follows g")
        s.cmim(f"Cj{branch}_{side}", g, j, k, "3e-6", note="kick ratio about 0.7")
        s.pmos(f"Mjc{branch}_{side}", g, j, gate, t, b=t, w="0.5u", note="q tie gate to t while released")
        s.pmos(f"Mku{branch}_{side}", g, k, f"x{branch}", "vdd", w="2u", note="k to vdd while idle")
        s.nmos(f"Mkn{branch}_{side}", g, k, f"x{branch}", b, w="2u", note="k to bottom plate")
        s.pmos(f"Mkp{branch}_{side}", g, b, f"x{branch}_b", k, w="4u")
        s.nmos(f"Md{branch}_{side}", g, b, f"dn{branch}", "vss", w="3u", note="pull-down, no faster than g follows")
        s.nmos(f"Mtn{branch}_{side}", g, vin, f"u{branch}", b, w="6u", note="private tgate, 0.85 v at ss_cold")
        s.pmos(f"Mtp{branch}_{side}", g, b, f"u{branch}_b", vin, w="12u", ng=2)
        s.cpara(f"Cwt{branch}_{side}", g, t, "3f", note="wire load")

s.write()
