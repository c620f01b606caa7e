tech unlock *

# drawing helpers: every length in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}
# a stack of vias from layer a to layer b (1 = metal1 ... 5 = metal5, 6 = TopMetal1), square of side s centred at x y
proc vias {x y a b {s 0.4}} {
    set h [expr {$s / 2.0}]
    set cut {1 via1 2 via2 3 via3 4 via4 5 via5}
    for {set k $a} {$k < $b} {incr k} {
        rect [dict get $cut $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
# a device of the kit drawn into its own cell NAME, placed with its centre at x y
proc dev {parent name type params x y {orient 0}} {
    load $name
    box 0um 0um 0um 0um
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    save $name
    load $parent
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0
}

# boost capacitors of one side: eight 20 um units, a and b in a checkerboard about one centroid
proc draw_sc_caps {} {
    load sc_caps_unit
    box 0um 0um 0um 0um
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 20 l 20}]
    save sc_caps_unit
    load sc_caps

    # column centres either side of the channel, row pitch 23 um
    set rows {34.5 11.5 -11.5 -34.5}
    set pattern {{b a} {a b} {b a} {a b}}
    set track [dict create ta -2.25 ba -0.75 bb 0.75 tb 2.25]

    foreach y $rows branches $pattern {
        foreach x {-15.6 15.6} branch $branches {
            box ${x}um ${y}um ${x}um ${y}um
            getcell sc_caps_unit child 0 0
            set side [expr {$x < 0 ? -1 : 1}]
            set edge [expr {$x < 0 ? -5.5 : 5.5}]

            # top plate: topmetal1 tab, topvia1 beside the track, metal5 pad, via4 onto the track
            set tx [dict get $track t$branch]
            set ty [expr {$y + ($side < 0 ? 6 : 2)}]
            set vx [expr {$tx + $side * 1.3}]
            rect metal6 [expr {min($x, $vx - 0.82)}] [expr {$ty - 0.9}] [expr {max($x, $vx + 0.82)}] [expr {$ty + 0.9}]
            rect via5 [expr {$vx - 0.31}] [expr {$ty - 0.31}] [expr {$vx + 0.31}] [expr {$ty + 0.31}]
            rect metal5 [expr {min($tx, $vx) - 0.4}] [expr {$ty - 0.4}] [expr {max($tx, $vx) + 0.4}] [expr {$ty + 0.4}]
            vias $tx $ty 4 5

            # bottom plate: metal5 tab onto the track
            set bx [dict get $track b$branch]
            set by [expr {$y + ($side < 0 ? -2 : -6)}]
            rect metal5 [expr {min($edge, $bx - 0.4)}] [expr {$by - 1}] [expr {max($edge, $bx + 0.4)}] [expr {$by + 1}]
            vias $bx $by 4 5
        }
    }

    # metal4 tracks, branch a leaves south and branch b north
    foreach net {ta ba} {
        set x [dict get $track $net]
        rect metal4 [expr {$x - 0.5}] -48 [expr {$x + 0.5}] 41
        pin $net metal4 [expr {$x - 0.5}] -48 [expr {$x + 0.5}] -47
    }
    foreach net {tb bb} {
        set x [dict get $track $net]
        rect metal4 [expr {$x - 0.5}] -41 [expr {$x + 0.5}] 48
        pin $net metal4 [expr {$x - 0.5}] 47 [expr {$x + 0.5}] 48
    }
}

proc draw_sc_branch {} {
    set cell sc_branch
    load $cell
    set bare {viasrc 0 viadrn 0 viagate 0}
    set gate_top [dict merge $bare {topc 1 botc 0}]
    set gate_bottom [dict merge $bare {topc 0 botc 1}]

    # nmos drivers
    dev $cell sc_branch_mkna sg13_lv_nmos [dict merge $gate_bottom {w 2 l 0.13}] 2.3 2.505
    dev $cell sc_branch_mtna sg13_lv_nmos [dict merge $gate_bottom {w 6 l 0.13}] 4.3 4.505
    dev $cell sc_branch_mda sg13_lv_nmos [dict merge $gate_bottom {w 3 l 0.13}] 7.3 3.005

    # pmos drivers in the vdd well
    # the kit procedure takes w per finger, so mtpa (12 um, two fingers) is 6 um
    dev $cell sc_branch_mkua sg13_lv_pmos [dict merge $gate_top {w 2 l 0.13}] 2.3 11.495
    dev $cell sc_branch_mkpa sg13_lv_pmos [dict merge $gate_top {w 4 l 0.13}] 3.8 12.495
    dev $cell sc_branch_mtpa sg13_lv_pmos [dict merge $gate_top {w 6 l 0.13 nf 2}] 5.8 13.495
    rect nwell 0.3 10.09 7.0 16.71
    rect nsd 0.55 10.4 0.85 12.4
    rect nsc 0.62 10.47 0.78 12.33

    # floating w well
    dev $cell sc_branch_mra sg13_lv_pmos [dict merge $gate_top {w 2 l 0.13}] 2.0 22.095
    dev $cell sc_branch_mxa sg13_lv_pmos [dict merge $gate_top {w 4 l 0.13}] 3.3 23.095
    dev $cell sc_branch_mspa sg13_lv_pmos [dict merge $gate_top {w 0.3 l 2}] 5.4 21.245
    dev $cell sc_branch_msga sg13_lv_pmos [dict merge $gate_top {w 1 l 0.13}] 7.6 21.595
    dev $cell sc_branch_mwga sg13_lv_pmos [dict merge $gate_top {w 0.5 l 0.13}] 8.9 21.345
    dev $cell sc_branch_mwpa sg13_lv_pmos [dict merge $gate_top {w 0.5 l 0.13}] 10.2 21.345
    dev $cell sc_branch_mwta sg13_lv_pmos [dict merge $gate_top {w 0.5 l 0.13}] 11.5 21.345
    # the j clamp sits in the w well, because k lifts j on the supply ramp while t is held at 0
    dev $cell sc_branch_mjca sg13_lv_pmos [dict merge $gate_top {w 0.3 l 2}] 8.2 23.1
    dev $cell sc_branch_mwca sg13_lv_pmos [dict merge $gate_top {w 0.6 l 2}] 8.2 24.3
    rect nwell 1.2 20.69 13.0 25.31
    rect nsd 12.45 21.0 12.75 22.0
    rect nsc 12.52 21.07 12.68 21.93

    # t well
    dev $cell sc_branch_mrta sg13_lv_pmos [dict merge $gate_bottom {w 2 l 0.13}] 10.6 11.505
    rect nwell 9.0 10.2 13.6 14.7
    rect nsd 9.4 10.6 9.7 14.0
    rect nsc 9.47 10.67 9.63 13.93
    rect metal1 9.42 10.62 9.68 13.98

    # substrate tap
    rect psd 9.45 1.6 9.75 4.6
    rect psc 9.52 1.67 9.68 4.53
    rect metal1 9.47 1.62 9.73 4.58

    # boost capacitors
    dev $cell sc_branch_cka cap_cmim {w 5.5 l 5.5} 4.25 23.85
    # cj grown from 3 to 4.5 um for the 8 fF that the wiring adds to j
    dev $cell sc_branch_cja cap_cmim {w 4.5 l 4.5} 11.1 23.6
    dev $cell sc_branch_cra cap_cmim {w 3.5 l 3.5} 11.35 4.35

    # south pins and nmos gates
    foreach {name x} {x 2.3 u 4.3 dn 7.3} {
        rect metal1 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] 1.46
        vias $x 0.35 1 2 0.36
        pin $name metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6
    }
    pin x_b metal2 3.05 0 3.55 0.6
    pin u_b metal2 5.55 0 6.05 0.6
    pin kr metal2 8.05 0 8.55 0.6

    # vss tap and pin
    rect metal1 7.425 2.0 9.73 2.3
    rect metal1 9.45 0.1 9.75 1.62
    rect metal1 9.1 0.1 10.1 0.6
    rect via1 9.17 0.17 10.03 0.53
    pin vss metal2 9.0 0 10.2 0.6

    # vdd rail up the west side
    rect metal1 0.3 0.1 1.1 20.6
    rect via1 0.27 0.17 1.13 0.53
    pin vdd metal2 0.1 0 1.3 0.6
    rect metal1 1.0 11.0 2.175 11.4
    rect metal1 1.0 20.3 1.875 20.6
    rect metal1 1.615 20.3 1.875 21.2

    # driver channel: in, b, k
    # stub vias are 0.36 um to clear the neighbouring strip, and the tracks
    # are as wide as the vias to avoid notches between them
    foreach {x y1 y2 yv} {
        2.045 3.4 9.68 9.5
        2.555 3.4 9.08 8.9
        4.045 7.4 8.48 8.3
        4.555 7.4 9.08 8.9
        7.045 4.4 9.08 8.9
        2.555 9.32 10.6 9.5
        3.545 9.32 10.6 9.5
        4.055 8.72 10.6 8.9
        5.29 8.72 10.6 8.9
        5.8 8.12 10.6 8.3
        6.31 8.72 10.6 8.9
    } {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        vias $x $yv 1 2 0.36
    }
    rect via1 1.865 9.32 2.735 9.68
    rect via1 3.875 8.72 4.735 9.08
    rect metal2 0 8.12 5.98 8.48
    pin in metal2 0 8.05 0.6 8.55
    rect metal2 2.375 8.72 14.0 9.08
    pin b metal2 13.4 8.5 14.0 9.08
    rect metal2 1.865 9.32 13.85 9.68

    # pmos gates drop on metal3 to their pins
    rect metal1 2.17 12.54 2.43 13.0
    vias 2.3 13.0 1 3
    vias 2.3 0.35 2 3
    rect metal3 2.15 0.15 2.45 13.2
    rect metal1 3.67 14.54 3.93 15.0
    vias 3.8 15.0 1 3
    vias 3.3 0.35 2 3
    rect metal3 3.15 0.15 3.45 15.2
    rect metal3 3.15 14.8 4.0 15.2
    rect metal1 5.415 16.54 6.185 16.7
    rect metal1 5.6 16.54 6.0 16.95
    vias 5.8 16.95 1 3
    vias 5.8 0.35 2 3
    rect metal3 5.65 0.15 5.95 17.15

    # w row channel: j, g, w, t
    foreach {x y1 yv} {
        2.255 19.62 19.8
        3.045 19.62 19.8
        4.21 19.62 19.8
        10.455 19.62 19.8
        11.755 19.62 19.8
        3.555 18.42 18.6
        7.855 18.42 18.6
        8.645 18.42 18.6
        9.155 19.02 19.2
        9.945 19.02 19.2
        11.245 19.02 19.2
        12.6 19.02 19.2
    } {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] 21.2
        vias $x $yv 1 2 0.36
    }
    rect metal1 12.47 21.0 12.73 21.98
    rect metal2 0 17.82 10.7 18.18
    pin j metal2 0 17.75 0.6 18.25
    rect metal2 3.375 18.42 12.38 18.78
    rect metal2 8.975 19.02 12.78 19.38
    rect metal2 2.075 19.62 14.0 19.98
    pin t metal2 13.4 19.55 14.0 20.05

    # p between mspa and msga
    rect metal1 6.46 20.25 7.475 20.65
    rect metal1 6.46 20.3 6.72 21.2
    rect metal1 7.215 20.3 7.475 21.2
    vias 6.97 20.45 1 3

    # t well wiring
    rect metal1 10.47 9.32 10.73 10.46
    vias 10.6 9.5 1 2 0.36
    rect metal1 10.725 12.4 11.3 12.8
    vias 11.1 12.6 1 3
    rect metal1 12.91 11.02 13.78 11.38
    rect metal1 13.47 11.02 13.73 19.98
    vias 13.6 19.8 1 2 0.36
    rect metal2 9.37 11.02 13.27 11.38
    foreach x {9.55 10.345 13.09} {
        vias $x 11.2 1 2 0.36
    }

    # t gates of msga and mwga
    rect metal1 7.47 22.14 7.73 22.7
    rect metal1 7.47 22.4 9.03 22.7
    rect metal1 8.77 21.64 9.03 22.7
    vias 8.25 22.55 1 3
    vias 8.25 19.8 2 3
    rect metal3 8.1 19.6 8.4 22.75

    # j clamp and w capacitor above the w row
    rect metal1 6.88 22.4 7.73 22.7
    rect metal1 6.88 22.4 7.14 23.085
    rect metal1 5.27 23.295 7.3 23.455
    vias 9.44 22.9 1 2 0.36
    rect metal2 9.26 22.72 10.68 23.08
    vias 10.5 22.9 2 3 0.36
    rect metal3 10.35 19.9 10.65 23.08
    vias 7.01 24.2 1 2 0.36
    vias 9.39 24.2 1 2 0.36
    rect metal2 6.83 24.02 12.78 24.38
    rect metal1 12.47 21.9 12.73 24.38
    vias 12.6 24.2 1 2 0.36
    rect metal1 8.02 24.645 8.38 25.35
    vias 8.2 25.17 1 2 0.36
    rect metal2 0.52 24.99 8.38 25.35
    rect metal1 0.3 20.5 1.1 25.35
    vias 0.7 25.17 1 2 0.36

    # gate channel: p, g, r
    foreach {x y1 y2 yv} {
        2.0 23.14 27.28 27.1
        3.3 25.14 26.08 25.9
        5.4 21.44 26.68 26.5
        10.2 21.64 26.68 26.5
        11.5 21.64 26.08 25.9
    } {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        vias $x $yv 1 2 0.36
    }
    rect metal2 3.12 25.72 11.68 26.08
    rect metal2 0 26.32 10.38 26.68
    pin g metal2 0 26.25 0.6 26.75
    rect metal2 1.82 26.92 11.3 27.28

    # channel links
    vias 4.7 18.6 2 3
    vias 4.7 26.5 2 3
    rect metal3 4.55 18.4 4.85 26.7
    vias 6.97 25.9 2 3
    rect metal3 6.82 20.25 7.12 26.1
    vias 10.5 18.0 2 3
    rect metal3 10.35 17.8 10.65 20.01
    vias 11.1 27.1 2 3
    rect metal3 10.95 7.19 11.25 27.3
    vias 13.65 9.5 2 3
    rect metal3 13.5 9.3 13.8 21.7

    # top plates are reached through topmetal1 tabs 1.64 um wide, the minimum,
    # with each topvia1 on a 0.62 um metal5 pad clear of the bottom plate
    rect metal3 5.7 19.61 7.17 20.01
    rect metal3 6.82 19.61 7.12 20.65
    foreach x {5.9 10.5} {
        vias $x 19.81 3 5
        vias $x 19.81 5 6 0.62
        rect metal6 [expr {$x - 0.82}] 18.99 [expr {$x + 0.82}] 22.1
    }
    vias 11.1 7.39 3 5
    vias 11.1 7.39 5 6 0.62
    rect metal6 10.28 5.5 11.92 8.21

    # bottom plates
    rect metal5 7.6 22.5 9.0 23.5
    # via4 kept 0.81 um from the mim edge (magic MIM.i)
    rect metal5 13.2 19.8 14.0 20.9
    vias 13.65 20.1 3 5
    rect metal5 12.9 1.0 13.6 2.1
    vias 13.25 1.35 3 5
    rect metal3 8.15 0.85 13.45 1.15
    vias 8.3 0.35 2 3
    rect metal3 8.15 0.15 8.45 1.15
}

proc draw_sc_qsw {} {
    load sc_qsw
    set width 13.0
    set height 38.4
    set mid [expr {$height / 2.0}]
    set tie_y [expr {$mid + 8.0}]
    set cap_y [expr {$tie_y + 6.6}]
    set inverter_y 4.5
    set edge_via_x [expr {$width - 0.3}]

    # sampling switch
    set switch_x 4.8
    dev sc_qsw sc_qsw_msw sg13_lv_nmos {w 5 nf 12 conn_gates 1 viasrc 0 viadrn 0 viagate 0} $switch_x $mid

    # in and out combs, one via column per finger so every finger sees the same strap resistance
    for {set k 0} {$k <= 12} {incr k} {
        set fx [expr {$switch_x - 3.06 + 0.51 * $k}]
        for {set j -4} {$j <= 4} {incr j} {
            vias $fx [expr {$mid + 0.55 * $j}] 1 2 0.2
        }
        if {$k % 2 == 0} {
            rect metal2 [expr {$fx - 0.13}] [expr {$mid - 2.35}] [expr {$fx + 0.13}] [expr {$mid + 3.2}]
        } else {
            rect metal2 [expr {$fx - 0.13}] [expr {$mid - 3.2}] [expr {$fx + 0.13}] [expr {$mid + 2.35}]
        }
    }

    # straps are 1.2 um wide to keep the signal path low-resistance
    rect metal2 0 [expr {$mid + 3.2}] $width [expr {$mid + 4.4}]
    rect metal2 0 [expr {$mid - 4.4}] 8.1 [expr {$mid - 3.2}]
    pin in metal2 0 [expr {$mid + 3.5}] 0.6 [expr {$mid + 4.1}]
    pin out metal2 0 [expr {$mid - 4.1}] 0.6 [expr {$mid - 3.5}]
    pin in metal2 [expr {$width - 0.6}] [expr {$mid + 3.5}] $width [expr {$mid + 4.1}]

    # body tap
    rect psd 0.3 [expr {$mid - 2.5}] 0.8 [expr {$mid + 2.5}]
    rect psc 0.41 [expr {$mid - 2.4}] 0.69 [expr {$mid + 2.4}]
    rect metal1 0.3 0 0.8 [expr {$mid + 2.5}]

    # gate spine
    foreach side {-1 1} {
        set by [expr {$mid + 2.72 * $side}]
        rect metal1 7.5 [expr {$by - 0.08}] 9.15 [expr {$by + 0.08}]
    }
    rect metal1 8.85 [expr {$mid - 2.8}] 9.15 [expr {$tie_y - 2.25}]
    vias 9.0 $mid 1 2 0.2
    rect metal2 8.9 [expr {$mid - 0.15}] $width [expr {$mid + 0.15}]
    pin g metal2 [expr {$width - 0.6}] [expr {$mid - 0.25}] $width [expr {$mid + 0.25}]

    # release inverter
    dev sc_qsw sc_qsw_mmn sg13_lv_nmos {w 4 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0} 8.8 [expr {$inverter_y - 0.095}]
    dev sc_qsw sc_qsw_mmp sg13_lv_pmos {w 4 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0} 11.2 [expr {$inverter_y - 0.095}]
    rect metal1 0 0 9.3 1.0
    rect psd 0.3 0.3 9.0 0.7
    rect psc 0.4 0.42 8.9 0.58
    rect nwell 10.3 0 $width [expr {$inverter_y + 2.4}]
    rect metal1 10.6 0 $width 1.0
    rect nsd 10.9 0.3 [expr {$width - 0.3}] 0.7
    rect nsc 11.0 0.42 [expr {$width - 0.4}] 0.58
    rect metal1 7.9 [expr {$inverter_y - 0.13}] 8.675 [expr {$inverter_y + 0.13}]
    rect metal1 7.9 0.9 8.2 [expr {$inverter_y + 0.13}]
    rect metal1 11.325 [expr {$inverter_y - 0.13}] 12.2 [expr {$inverter_y + 0.13}]
    rect metal1 11.9 0.9 12.2 [expr {$inverter_y + 0.13}]
    rect metal1 8.67 [expr {$inverter_y - 2.30}] 11.33 [expr {$inverter_y - 2.14}]
    rect metal1 9.85 [expr {$inverter_y - 2.37}] 10.15 [expr {$inverter_y - 2.07}]
    vias 10.0 [expr {$inverter_y - 2.22}] 1 2 0.2
    rect metal2 9.85 0 10.15 [expr {$inverter_y - 2.07}]
    pin rel metal2 9.75 0 10.25 0.6
    rect metal1 8.925 [expr {$inverter_y - 0.13}] 11.075 [expr {$inverter_y + 0.13}]
    rect metal1 9.85 $inverter_y 10.15 $tie_y
    foreach px {2.0 11.8} {
        foreach dx {0.25 0.75} {
            foreach dy {0.25 0.75} {
                vias [expr {$px + $dx}] $dy 1 2 0.2
            }
        }
    }
    pin vss metal2 2.0 0 3.0 1.0
    pin vdd metal2 11.8 0 12.8 1.0

    # q tie devices in the wq well, release device in its own g well
    dev sc_qsw sc_qsw_mwqq sg13_lv_pmos {w 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0} 2.0 [expr {$tie_y - 0.095}]
    dev sc_qsw sc_qsw_mwqg sg13_lv_pmos {w 0.5 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} 3.5 [expr {$tie_y + 0.095}]
    dev sc_qsw sc_qsw_mqa sg13_lv_pmos {w 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0} 5.0 [expr {$tie_y - 0.095}]
    dev sc_qsw sc_qsw_mqb sg13_lv_pmos {w 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0} 6.5 [expr {$tie_y - 0.095}]
    dev sc_qsw sc_qsw_mrel sg13_lv_pmos {w 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} 10.255 [expr {$tie_y + 0.095}]
    rect nwell 0.2 [expr {$tie_y - 1.9}] 7.3 [expr {$tie_y + 1.6}]
    rect nsd 0.5 [expr {$tie_y - 1.5}] 0.9 [expr {$tie_y + 0.4}]
    rect nsc 0.61 [expr {$tie_y - 1.4}] 0.79 [expr {$tie_y + 0.3}]
    rect metal1 0.56 [expr {$tie_y - 1.45}] 0.84 [expr {$tie_y + 0.35}]
    rect nwell 9.45 [expr {$tie_y - 1.6}] 12.1 [expr {$tie_y + 1.6}]
    rect nsd 11.3 [expr {$tie_y - 1.2}] 11.7 [expr {$tie_y + 1.2}]
    rect nsc 11.41 [expr {$tie_y - 1.1}] 11.59 [expr {$tie_y + 1.1}]

    # wq tie
    rect metal1 0.5 [expr {$tie_y - 0.13}] 1.875 [expr {$tie_y + 0.13}]
    rect metal1 3.115 [expr {$tie_y - 1.33}] 3.375 $tie_y
    rect metal1 0.5 [expr {$tie_y - 1.33}] 3.375 [expr {$tie_y - 1.07}]

    # g bus
    rect metal2 1.8 [expr {$tie_y - 2.6}] 11.7 [expr {$tie_y - 2.2}]
    vias 9.0 [expr {$tie_y - 2.4}] 1 2 0.2
    rect metal1 1.85 [expr {$tie_y - 0.75}] 2.15 [expr {$tie_y - 0.39}]
    vias 2.0 [expr {$tie_y - 0.6}] 1 2 0.2
    rect metal2 1.87 [expr {$tie_y - 2.6}] 2.13 [expr {$tie_y - 0.45}]
    foreach fx {3.755 5.255 6.755 10.51} {
        vias $fx $tie_y 1 2 0.2
        rect metal2 [expr {$fx - 0.13}] [expr {$tie_y - 2.6}] [expr {$fx + 0.13}] [expr {$tie_y + 0.15}]
    }
    rect metal1 11.35 [expr {$tie_y - 2.55}] 11.65 [expr {$tie_y + 1.15}]
    vias 11.5 [expr {$tie_y - 2.4}] 1 2 0.2

    # q bus
    rect metal2 2.1 [expr {$tie_y + 2.2}] 10.5 [expr {$tie_y + 2.6}]
    foreach fx {2.255 4.745 6.245} {
        vias $fx $tie_y 1 2 0.2
        rect metal2 [expr {$fx - 0.13}] [expr {$tie_y - 0.15}] [expr {$fx + 0.13}] [expr {$tie_y + 2.6}]
    }
    foreach {fx fy} [list 3.5 [expr {$tie_y + 0.6}] 10.255 [expr {$tie_y + 1.4}]] {
        rect metal1 [expr {$fx - 0.15}] [expr {$fy - 0.15}] [expr {$fx + 0.15}] [expr {$fy + 0.15}]
        vias $fx $fy 1 2 0.2
        rect metal2 [expr {$fx - 0.13}] [expr {$fy - 0.15}] [expr {$fx + 0.13}] [expr {$tie_y + 2.6}]
    }

    # ja and jb cross the switch on metal3
    foreach {gx px py} [list 5.0 4.6 [expr {$mid - 1.5}] 6.5 6.1 [expr {$mid + 1.5}]] {
        rect metal1 [expr {$px - 0.15}] [expr {$tie_y - 1.55}] [expr {$gx + 0.13}] [expr {$tie_y - 1.14}]
        vias $px [expr {$tie_y - 1.4}] 1 3 0.2
        rect metal2 [expr {$px - 0.2}] [expr {$tie_y - 1.6}] [expr {$px + 0.2}] [expr {$tie_y - 1.2}]
        rect metal3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$tie_y - 1.25}]
        rect metal3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$width - 0.15}] [expr {$py + 0.15}]
        vias $edge_via_x $py 2 3 0.2
    }
    pin ja metal2 [expr {$width - 0.6}] [expr {$mid - 1.75}] $width [expr {$mid - 1.25}]
    pin jb metal2 [expr {$width - 0.6}] [expr {$mid + 1.25}] $width [expr {$mid + 1.75}]

    # q tie capacitor
    dev sc_qsw sc_qsw_cq cap_cmim {w 5 l 5} 5.0 $cap_y

    # top plate down to the q bus
    set qy [expr {$tie_y + 2.4}]
    vias 5.0 $qy 2 5 0.4
    vias 5.0 $qy 5 6 0.7
    rect metal2 4.7 [expr {$qy - 0.3}] 5.3 [expr {$qy + 0.3}]
    rect metal3 4.7 [expr {$qy - 0.3}] 5.3 [expr {$qy + 0.3}]
    rect metal4 4.7 [expr {$qy - 0.3}] 5.3 [expr {$qy + 0.3}]
    rect metal5 4.4 [expr {$qy - 0.6}] 5.6 [expr {$qy + 0.6}]
    rect metal6 4.18 [expr {$qy - 0.82}] 5.82 $cap_y

    # bottom plate up to kq
    set ky [expr {$height - 0.4}]
    rect metal5 4.4 [expr {$cap_y + 3.0}] 5.6 $height
    vias 5.0 $ky 2 5 0.4
    rect metal3 4.7 [expr {$ky - 0.3}] 5.3 [expr {$ky + 0.3}]
    rect metal4 4.7 [expr {$ky - 0.3}] 5.3 [expr {$ky + 0.3}]
    pin kq metal2 4.7 [expr {$height - 0.7}] 5.3 $height
}

proc draw_sc_drv {} {
    load sc_drv
    set height 10.5
    set width 29.5
    set nmos_bottom 1.5
    set pmos_top 9.0
    set link_y 4.2
    set well_bottom 4.2
    set pitch 2.6

    # name, input, output, inner output pin, finger widths p1 n1 p2 n2
    # every device is split in two fingers so the widest pmos fits the row height
    set buffers {
        x  in_x  x  x_b 2 1 2 1
        u  in_u  u  u_b 2 1 2 1
        dn in_dn dn ""  1 0.5 4 2
        kr in_kr kr ""  1 0.5 4 2
        r  in_r  r  ""  1 0.5 4 2
    }

    # rails and taps
    rect metal1 0 0 $width 1.0
    rect metal1 0 [expr {$height - 1.0}] $width $height
    rect psd 0.3 0.3 [expr {$width - 0.3}] 0.7
    rect psc 0.4 0.42 [expr {$width - 0.4}] 0.58
    rect nwell 0 $well_bottom $width $height
    rect nsd 0.3 [expr {$height - 0.7}] [expr {$width - 0.3}] [expr {$height - 0.3}]
    rect nsc 0.4 [expr {$height - 0.58}] [expr {$width - 0.4}] [expr {$height - 0.42}]

    set x 2.0
    foreach {name input output inner p1 n1 p2 n2} $buffers {
        set x2 $x
        set x1 [expr {$x + $pitch}]

        foreach stage {1 2} xc [list $x1 $x2] wp [list $p1 $p2] wn [list $n1 $n2] {
            set n_center [expr {$nmos_bottom + $wn / 2.0 + 0.095}]
            set p_center [expr {$pmos_top - $wp / 2.0 - 0.095}]
            dev sc_drv sc_drv_m${name}${stage}n sg13_lv_nmos \
                [list w $wn nf 2 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0] $xc $n_center
            dev sc_drv sc_drv_m${name}${stage}p sg13_lv_pmos \
                [list w $wp nf 2 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0] $xc $p_center

            # sources to the rails
            set n_middle [expr {$nmos_bottom + $wn / 2.0}]
            set p_middle [expr {$pmos_top - $wp / 2.0}]
            foreach dx {-0.51 0.51} {
                set source_x [expr {$xc + $dx}]
                rect metal1 [expr {$source_x - 0.13}] 0.9 [expr {$source_x + 0.13}] $n_middle
                rect metal1 [expr {$source_x - 0.13}] $p_middle [expr {$source_x + 0.13}] [expr {$height - 0.9}]
            }

            # gate bars joined east of the drains
            set n_bar [expr {$nmos_bottom + $wn + 0.22}]
            set p_bar [expr {$pmos_top - $wp - 0.22}]
            rect metal1 [expr {$xc - 0.51}] [expr {$n_bar - 0.08}] [expr {$xc + 0.73}] [expr {$n_bar + 0.08}]
            rect metal1 [expr {$xc - 0.51}] [expr {$p_bar - 0.08}] [expr {$xc + 0.73}] [expr {$p_bar + 0.08}]
            rect metal1 [expr {$xc + 0.47}] $n_bar [expr {$xc + 0.73}] $p_bar

            # drain strap
            vias $xc $n_middle 1 2 0.2
            vias $xc $p_middle 1 2 0.2
            if {$stage == 2 || $inner ne ""} {
                set top $height
            } else {
                set top [expr {$p_middle + 0.15}]
            }
            rect metal2 [expr {$xc - 0.15}] [expr {$n_middle - 0.15}] [expr {$xc + 0.15}] $top
        }

        # stage 1 drives stage 2
        vias $x1 $link_y 1 2 0.2
        rect metal1 [expr {$x2 + 0.6}] [expr {$link_y - 0.11}] [expr {$x1 + 0.15}] [expr {$link_y + 0.11}]

        # input
        set ix [expr {$x1 + 0.6}]
        vias $ix $link_y 1 2 0.2
        rect metal2 [expr {$ix - 0.15}] 0 [expr {$ix + 0.15}] [expr {$link_y + 0.15}]
        pin $input metal2 [expr {$ix - 0.25}] 0 [expr {$ix + 0.25}] 0.6

        # outputs
        pin $output metal2 [expr {$x2 - 0.25}] [expr {$height - 0.6}] [expr {$x2 + 0.25}] $height
        if {$inner ne ""} {
            pin $inner metal2 [expr {$x1 - 0.25}] [expr {$height - 0.6}] [expr {$x1 + 0.25}] $height
        }

        set x [expr {$x1 + 3.0}]
    }

    # supply pins on both ends
    foreach px [list 0 [expr {$width - 1.0}]] {
        foreach dx {0.25 0.75} {
            foreach dy {0.25 0.75} {
                vias [expr {$px + $dx}] $dy 1 2 0.2
                vias [expr {$px + $dx}] [expr {$height - 1.0 + $dy}] 1 2 0.2
            }
        }
        pin vss metal2 $px 0 [expr {$px + 1.0}] 1.0
        pin vdd metal2 $px [expr {$height - 1.0}] [expr {$px + 1.0}] $height
    }
}

proc place {cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# one quadrant's wiring is written for the p side below the axis (sx = sy = 1)
# and mirrored into the other three
proc qrect {layer x1 y1 x2 y2} {
    upvar sx sx sy sy
    rect $layer [expr {min($sx * $x1, $sx * $x2)}] [expr {min($sy * $y1, $sy * $y2)}] \
        [expr {max($sx * $x1, $sx * $x2)}] [expr {max($sy * $y1, $sy * $y2)}]
}
proc qvias {x y a b {s 0.4}} {
    upvar sx sx sy sy
    vias [expr {$sx * $x}] [expr {$sy * $y}] $a $b $s
}
# a wire of width w from x1 y1 to x2 y2, horizontal or vertical
proc qwire {layer w x1 y1 x2 y2} {
    upvar sx sx sy sy
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        qrect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        qrect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc draw_switch_core {} {
    draw_sc_caps
    draw_sc_branch
    draw_sc_qsw
    draw_sc_drv
    load switch_core

    # floorplan of the p side below the axis; the other three quadrants are its mirror images
    set caps_x 27.2
    set branch_x -74.0
    set branch_y -28.3
    set qsw_x -93.0
    set qsw_y -19.2
    set drv_x -14.75
    set drv_y -75.5

    place sc_caps [expr {-$caps_x}] 0
    place sc_caps $caps_x 0 h
    place sc_branch $branch_x $branch_y
    place sc_branch $branch_x [expr {-$branch_y}] v
    place sc_branch [expr {-$branch_x}] $branch_y h
    place sc_branch [expr {-$branch_x}] [expr {-$branch_y}] 180
    place sc_qsw $qsw_x $qsw_y
    place sc_qsw [expr {-$qsw_x}] $qsw_y h
    place sc_drv $drv_x $drv_y
    place sc_drv $drv_x [expr {-$drv_y}] v

    foreach sx {1 -1} {
        foreach sy {1 -1} {
            quadrant $sx $sy
        }
        side $sx
    }
    foreach sy {1 -1} {
        drivers $sy
    }
    ports
}

# boost capacitor to branch: metal4 track out of the array, metal3 jog, metal4 spine, metal2 into the pin
proc quadrant {sx sy} {
    # the array's tracks for branch b sit 4.5 um (t) and 1.5 um (b) nearer the axis than
    # those for branch a, about 0.5 fF more on 2.4 pF
    set tracks [expr {$sy > 0 ? {-29.45 -27.95} : {-24.95 -26.45}}]
    foreach track $tracks {jog spine pin} {-50.0 -58.5 -8.5 -51.5 -56.5 -19.51} {
        qwire metal4 1.0 $track -47.5 $track $jog
        qvias $track $jog 3 4
        qwire metal3 0.6 $track $jog $spine $jog
        qvias $spine $jog 3 4
        qwire metal4 1.0 $spine $jog $spine $pin
        qvias $spine $pin 2 4
        qwire metal2 0.5 $spine $pin -60.3 $pin
    }

    # clock buses: metal2 out of each branch pin, metal4 down to its metal3 bus, bus to the axis
    set r_x [expr {$sy > 0 ? -83.0 : -88.0}]
    foreach {net x y} [list x -71.7 -63.0 x_b -70.7 -61.5 u -69.7 -60.0 u_b -68.2 -58.5 \
            dn -66.7 -57.0 kr -65.7 -55.5 r $r_x -54.0] {
        set top [expr {$net eq "r" ? -19.2 : -28.3}]
        if {$net eq "x_b"} {
            # x_b drops on metal2, a layer apart from the x drop on metal4 beside it
            qwire metal2 0.5 $x $top $x $y
            qvias $x $y 2 3
        } else {
            qwire metal2 0.5 $x $top $x [expr {$top - 0.8}]
            qvias $x [expr {$top - 0.8}] 2 4
            qwire metal4 0.4 $x [expr {$top - 0.8}] $x $y
            qvias $x $y 3 4
        }
        qwire metal3 0.6 $x $y 0 $y
    }

    # vdd shield between the x and x_b buses, which coupled 14 fF side by side, so that
    # x_b rising at the end of track lifted x 0.14 V above vdd before x fell
    qwire metal3 0.3 -71.2 -62.25 0 -62.25
    qvias -40.0 -62.25 3 4 0.2
    qwire metal4 0.4 -40.0 -62.25 -40.0 -65.5
    qvias -40.0 -65.5 1 4 0.6

    # supplies: metal4 from each pin down to the metal1 rails of the driver row
    foreach {x top rail} {-73.3 -28.3 -65.5 -64.4 -28.3 -75.0 -80.7 -19.2 -65.5 -90.5 -19.2 -75.0} {
        qwire metal2 1.0 $x $top $x [expr {$top - 0.8}]
        qvias $x [expr {$top - 0.8}] 2 4 0.6
        qwire metal4 1.0 $x [expr {$top - 0.8}] $x $rail
        qvias $x $rail 1 4 0.6
    }
    qrect metal1 -98.5 -66.0 0 -65.0
    qrect metal1 -96.5 -75.5 0 -74.5
    qwire metal4 1.0 -98.0 -65.5 -98.0 0
    qvias -98.0 -65.5 1 4 0.6
    qwire metal4 1.0 -96.0 -75.0 -96.0 0
    qvias -96.0 -75.0 1 4 0.6

    # switch to branch: j and g on metal4 spines, stubs on metal2
    qwire metal2 0.5 -80.0 -1.5 -79.0 -1.5
    qvias -79.0 -1.5 2 4
    qwire metal4 0.5 -79.0 -1.5 -79.0 -10.3
    qvias -79.0 -10.3 2 4
    qwire metal2 0.5 -79.0 -10.3 -73.7 -10.3
    qwire metal2 0.5 -80.0 0 -77.5 0
    qvias -77.5 0 2 4
    qwire metal4 0.5 -77.5 0 -77.5 -1.8
    qvias -77.5 -1.8 2 4
    qwire metal2 0.5 -77.5 -1.8 -73.7 -1.8
    qwire metal4 0.5 -76.0 0 -76.0 -20.0
    qvias -76.0 -20.0 2 4
    qwire metal2 0.5 -76.0 -20.0 -73.7 -20.0
}

# the input's tap into the switch cell sits above the axis on both sides
proc side {sx} {
    set sy 1
    qwire metal2 0.5 -80.0 3.8 -76.0 3.8
    qvias -76.0 3.8 2 4
}

# driver outputs up to their buses; the north row is the mirror image
proc drivers {sy} {
    set sx 1
    foreach {x y} {-12.75 -63.0 -10.15 -61.5 -7.15 -60.0 -4.55 -58.5 -1.55 -57.0 4.05 -55.5 9.65 -54.0} {
        qwire metal2 0.5 $x -65.0 $x -64.3
        qvias $x -64.3 2 4
        qwire metal4 0.4 $x -64.3 $x $y
        qvias $x $y 3 4
    }
}

proc ports {} {
    pin vdd metal4 -98.5 -10.0 -97.5 10.0
    pin vss metal4 -96.5 -10.0 -95.5 10.0
    pin inp metal2 -93.0 3.5 -92.4 4.1
    pin xp metal2 -93.0 -4.1 -92.4 -3.5
    pin inn metal2 92.4 3.5 93.0 4.1
    pin xn metal2 92.4 -4.1 93.0 -3.5
    foreach {name x} {transfer_a -9.55 up_a -3.95 down_a 1.65 select_a 7.25 release 12.85} {
        pin $name metal2 [expr {$x - 0.25}] -75.5 [expr {$x + 0.25}] -74.9
    }
    foreach {name x} {transfer_b -9.55 up_b -3.95 down_b 1.65 select_b 7.25 kick 12.85} {
        pin $name metal2 [expr {$x - 0.25}] 74.9 [expr {$x + 0.25}] 75.5
    }
}

draw_switch_core
select top cell
expand
gds write switch_core.gds
quit -noprompt
