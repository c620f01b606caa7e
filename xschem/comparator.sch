v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 700 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 100 0 0 {name=p4 lab=inn}
C {ipin.sym} -1100 -500 0 0 {name=p5 lab=swap}
C {ipin.sym} -1100 500 0 0 {name=p6 lab=cmp}
C {opin.sym} 1200 0 0 0 {name=p7 lab=out}
T {input swap} -900 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -520 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -520 0 0 {name=l1 lab=swap}
C {lab_pin.sym} -880 -550 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -880 -490 0 1 {name=l3 lab=swapb}
C {lab_pin.sym} -880 -520 0 1 {name=l4 lab=vdd}
T {swap inverter} -840 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -420 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -420 0 0 {name=l5 lab=swap}
C {lab_pin.sym} -880 -450 0 1 {name=l6 lab=swapb}
C {lab_pin.sym} -880 -390 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -880 -420 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -320 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -320 0 0 {name=l9 lab=swapb}
C {lab_pin.sym} -680 -350 0 1 {name=l10 lab=inp}
C {lab_pin.sym} -680 -290 0 1 {name=l11 lab=g1}
C {lab_pin.sym} -680 -320 0 1 {name=l12 lab=vss}
T {direct, static so small} -640 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -320 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 -320 0 0 {name=l13 lab=swap}
C {lab_pin.sym} -600 -350 0 1 {name=l14 lab=g1}
C {lab_pin.sym} -600 -290 0 1 {name=l15 lab=inp}
C {lab_pin.sym} -600 -320 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -180 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -180 0 0 {name=l17 lab=swap}
C {lab_pin.sym} -680 -210 0 1 {name=l18 lab=inn}
C {lab_pin.sym} -680 -150 0 1 {name=l19 lab=g1}
C {lab_pin.sym} -680 -180 0 1 {name=l20 lab=vss}
T {crossed} -640 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -180 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 -180 0 0 {name=l21 lab=swapb}
C {lab_pin.sym} -600 -210 0 1 {name=l22 lab=g1}
C {lab_pin.sym} -600 -150 0 1 {name=l23 lab=inn}
C {lab_pin.sym} -600 -180 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 20 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 20 0 0 {name=l25 lab=swapb}
C {lab_pin.sym} -680 -10 0 1 {name=l26 lab=inn}
C {lab_pin.sym} -680 50 0 1 {name=l27 lab=g2}
C {lab_pin.sym} -680 20 0 1 {name=l28 lab=vss}
T {direct} -640 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 20 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 20 0 0 {name=l29 lab=swap}
C {lab_pin.sym} -600 -10 0 1 {name=l30 lab=g2}
C {lab_pin.sym} -600 50 0 1 {name=l31 lab=inn}
C {lab_pin.sym} -600 20 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 160 0 0 {name=l33 lab=swap}
C {lab_pin.sym} -680 130 0 1 {name=l34 lab=inp}
C {lab_pin.sym} -680 190 0 1 {name=l35 lab=g2}
C {lab_pin.sym} -680 160 0 1 {name=l36 lab=vss}
T {crossed} -640 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 160 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 160 0 0 {name=l37 lab=swapb}
C {lab_pin.sym} -600 130 0 1 {name=l38 lab=g2}
C {lab_pin.sym} -600 190 0 1 {name=l39 lab=inp}
C {lab_pin.sym} -600 160 0 1 {name=l40 lab=vdd}
T {strongarm, cmp high evaluates} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l41 lab=cmp}
C {lab_pin.sym} -280 -530 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -280 -470 0 1 {name=l43 lab=a}
C {lab_pin.sym} -280 -500 0 1 {name=l44 lab=vdd}
T {reset} -240 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -500 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -500 0 0 {name=l45 lab=b}
C {lab_pin.sym} -130 -530 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -130 -470 0 1 {name=l47 lab=a}
C {lab_pin.sym} -130 -500 0 1 {name=l48 lab=vdd}
T {latch pmos} -90 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -500 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 -500 0 0 {name=l49 lab=a}
C {lab_pin.sym} 70 -530 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 70 -470 0 1 {name=l51 lab=b}
C {lab_pin.sym} 70 -500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l53 lab=cmp}
C {lab_pin.sym} 220 -530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l55 lab=b}
C {lab_pin.sym} 220 -500 0 1 {name=l56 lab=vdd}
T {reset} 260 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 -300 0 0 {name=l57 lab=b}
C {lab_pin.sym} -130 -330 0 1 {name=l58 lab=a}
C {lab_pin.sym} -130 -270 0 1 {name=l59 lab=x1}
C {lab_pin.sym} -130 -300 0 1 {name=l60 lab=vss}
T {latch nmos} -90 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 30 -300 0 0 {name=l61 lab=a}
C {lab_pin.sym} 70 -330 0 1 {name=l62 lab=b}
C {lab_pin.sym} 70 -270 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 70 -300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l65 lab=cmp}
C {lab_pin.sym} -280 -230 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -280 -170 0 1 {name=l67 lab=x1}
C {lab_pin.sym} -280 -200 0 1 {name=l68 lab=vdd}
T {reset} -240 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l69 lab=cmp}
C {lab_pin.sym} 220 -230 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 220 -200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -50 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 -50 0 0 {name=l73 lab=g1}
C {lab_pin.sym} -130 -80 0 1 {name=l74 lab=x1}
C {lab_pin.sym} -130 -20 0 1 {name=l75 lab=tail}
C {lab_pin.sym} -130 -50 0 1 {name=l76 lab=vss}
T {pair, wl 10 um2 for 1.7 mV sigma} -90 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -50 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 30 -50 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 70 -80 0 1 {name=l78 lab=x2}
C {lab_pin.sym} 70 -20 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 70 -50 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 200 0 0 {name=l81 lab=cmp}
C {lab_pin.sym} -30 170 0 1 {name=l82 lab=tail}
C {lab_pin.sym} -30 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -30 200 0 1 {name=l84 lab=vss}
T {tail switch} 10 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -300 80 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -300 50 0 1 {name=l85 lab=x1}
C {lab_pin.sym} -300 110 0 1 {name=l86 lab=vss}
T {wire} -260 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 80 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l87 lab=x2}
C {lab_pin.sym} 200 110 0 1 {name=l88 lab=vss}
T {sr latch and output} 500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l89 lab=a}
C {lab_pin.sym} 520 -330 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l91 lab=q}
C {lab_pin.sym} 520 -300 0 1 {name=l92 lab=vdd}
T {nand a, qb} 560 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 620 -330 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l95 lab=q}
C {lab_pin.sym} 620 -300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -190 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -190 0 0 {name=l97 lab=a}
C {lab_pin.sym} 520 -220 0 1 {name=l98 lab=q}
C {lab_pin.sym} 520 -160 0 1 {name=l99 lab=sq}
C {lab_pin.sym} 520 -190 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 520 -130 0 1 {name=l102 lab=sq}
C {lab_pin.sym} 520 -70 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l105 lab=b}
C {lab_pin.sym} 520 70 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 520 100 0 1 {name=l108 lab=vdd}
T {nand b, q} 560 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l109 lab=q}
C {lab_pin.sym} 620 70 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 620 100 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 210 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l113 lab=b}
C {lab_pin.sym} 520 180 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 520 240 0 1 {name=l115 lab=sqb}
C {lab_pin.sym} 520 210 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l117 lab=q}
C {lab_pin.sym} 520 270 0 1 {name=l118 lab=sqb}
C {lab_pin.sym} 520 330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -50 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 920 -80 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 920 -20 0 1 {name=l123 lab=out}
C {lab_pin.sym} 920 -50 0 1 {name=l124 lab=vdd}
T {output buffer} 960 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 920 20 0 1 {name=l126 lab=out}
C {lab_pin.sym} 920 80 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 50 0 1 {name=l128 lab=vss}
