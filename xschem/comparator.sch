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
T {swap inverter} -870 -585 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -550 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -920 -520 0 0 {name=l2 lab=swap}
C {lab_pin.sym} -880 -490 0 1 {name=l3 lab=swapb}
C {lab_pin.sym} -880 -520 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -420 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -450 0 1 {name=l5 lab=swapb}
C {lab_pin.sym} -920 -420 0 0 {name=l6 lab=swap}
C {lab_pin.sym} -880 -390 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -880 -420 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -320 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um long, so the decision's kickback comes from C3 and C4, not through mismatched switches} -670 -385 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 -350 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -720 -320 0 0 {name=l10 lab=swapb}
C {lab_pin.sym} -680 -290 0 1 {name=l11 lab=g1}
C {lab_pin.sym} -680 -320 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -320 0 0 {name=M23 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -350 0 1 {name=l13 lab=g1}
C {lab_pin.sym} -640 -320 0 0 {name=l14 lab=swap}
C {lab_pin.sym} -600 -290 0 1 {name=l15 lab=inp}
C {lab_pin.sym} -600 -320 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -180 0 0 {name=M24 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {crossed} -670 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 -210 0 1 {name=l17 lab=inn}
C {lab_pin.sym} -720 -180 0 0 {name=l18 lab=swap}
C {lab_pin.sym} -680 -150 0 1 {name=l19 lab=g1}
C {lab_pin.sym} -680 -180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -180 0 0 {name=M25 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -210 0 1 {name=l21 lab=g1}
C {lab_pin.sym} -640 -180 0 0 {name=l22 lab=swapb}
C {lab_pin.sym} -600 -150 0 1 {name=l23 lab=inn}
C {lab_pin.sym} -600 -180 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 20 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {direct} -670 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 -10 0 1 {name=l25 lab=inn}
C {lab_pin.sym} -720 20 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} -680 50 0 1 {name=l27 lab=g2}
C {lab_pin.sym} -680 20 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 20 0 0 {name=M27 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -10 0 1 {name=l29 lab=g2}
C {lab_pin.sym} -640 20 0 0 {name=l30 lab=swap}
C {lab_pin.sym} -600 50 0 1 {name=l31 lab=inn}
C {lab_pin.sym} -600 20 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {crossed} -670 95 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 130 0 1 {name=l33 lab=inp}
C {lab_pin.sym} -720 160 0 0 {name=l34 lab=swap}
C {lab_pin.sym} -680 190 0 1 {name=l35 lab=g2}
C {lab_pin.sym} -680 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 160 0 0 {name=M29 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 130 0 1 {name=l37 lab=g2}
C {lab_pin.sym} -640 160 0 0 {name=l38 lab=swapb}
C {lab_pin.sym} -600 190 0 1 {name=l39 lab=inp}
C {lab_pin.sym} -600 160 0 1 {name=l40 lab=vdd}
T {strongarm, cmp high evaluates} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} -270 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l42 lab=cmp}
C {lab_pin.sym} -280 -470 0 1 {name=l43 lab=a}
C {lab_pin.sym} -280 -500 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -500 0 0 {name=M6 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos, l 0.3 for matching} -120 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 -530 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -170 -500 0 0 {name=l46 lab=b}
C {lab_pin.sym} -130 -470 0 1 {name=l47 lab=a}
C {lab_pin.sym} -130 -500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -500 0 0 {name=M7 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 30 -500 0 0 {name=l50 lab=a}
C {lab_pin.sym} 70 -470 0 1 {name=l51 lab=b}
C {lab_pin.sym} 70 -500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 230 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l54 lab=cmp}
C {lab_pin.sym} 220 -470 0 1 {name=l55 lab=b}
C {lab_pin.sym} 220 -500 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -300 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos, l 0.3 for matching} -120 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 -330 0 1 {name=l57 lab=a}
C {lab_pin.sym} -170 -300 0 0 {name=l58 lab=b}
C {lab_pin.sym} -130 -270 0 1 {name=l59 lab=x1}
C {lab_pin.sym} -130 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -300 0 0 {name=M5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -330 0 1 {name=l61 lab=b}
C {lab_pin.sym} 30 -300 0 0 {name=l62 lab=a}
C {lab_pin.sym} 70 -270 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 70 -300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} -270 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -320 -200 0 0 {name=l66 lab=cmp}
C {lab_pin.sym} -280 -170 0 1 {name=l67 lab=x1}
C {lab_pin.sym} -280 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l70 lab=cmp}
C {lab_pin.sym} 220 -170 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 220 -200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -50 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, 20 um2 each for 1.2 mV sigma} -120 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 -80 0 1 {name=l73 lab=x1}
C {lab_pin.sym} -170 -50 0 0 {name=l74 lab=g1}
C {lab_pin.sym} -130 -20 0 1 {name=l75 lab=tail}
C {lab_pin.sym} -130 -50 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -50 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -80 0 1 {name=l77 lab=x2}
C {lab_pin.sym} 30 -50 0 0 {name=l78 lab=g2}
C {lab_pin.sym} 70 -20 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 70 -50 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch} -20 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -30 170 0 1 {name=l81 lab=tail}
C {lab_pin.sym} -70 200 0 0 {name=l82 lab=cmp}
C {lab_pin.sym} -30 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -30 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 80 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire} -270 15 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 50 0 1 {name=l85 lab=x1}
C {lab_pin.sym} -300 110 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -450 -320 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {0.38 pF, kickback charge comes from here} -420 -385 0 0 0.2 0.2 {}
C {lab_pin.sym} -450 -350 0 1 {name=l87 lab=g1}
C {lab_pin.sym} -450 -290 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -450 20 0 0 {name=C4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 -10 0 1 {name=l89 lab=g2}
C {lab_pin.sym} -450 50 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 80 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l91 lab=x2}
C {lab_pin.sym} 200 110 0 1 {name=l92 lab=vss}
T {buffers, set-reset latch and output} 400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal loads on a, b. skewed to trip near 0.38 V, below the latch's metastable point near 0.5 V, so a slow decision never raises sa and sb together} 430 -395 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -360 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 380 -330 0 0 {name=l94 lab=a}
C {lab_pin.sym} 420 -300 0 1 {name=l95 lab=sa}
C {lab_pin.sym} 420 -330 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -230 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -260 0 1 {name=l97 lab=sa}
C {lab_pin.sym} 380 -230 0 0 {name=l98 lab=a}
C {lab_pin.sym} 420 -200 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 420 -230 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 130 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 380 130 0 0 {name=l102 lab=b}
C {lab_pin.sym} 420 160 0 1 {name=l103 lab=sb}
C {lab_pin.sym} 420 130 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 230 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l105 lab=sb}
C {lab_pin.sym} 380 230 0 0 {name=l106 lab=b}
C {lab_pin.sym} 420 260 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=M16 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper q, weak so a writer wins 20 to 1} 680 -465 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -430 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 630 -400 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 670 -370 0 1 {name=l111 lab=q}
C {lab_pin.sym} 670 -400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -190 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {writer sb, no series stack to float} 540 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -220 0 1 {name=l117 lab=q}
C {lab_pin.sym} 630 -190 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 670 -160 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 670 -190 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -190 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -220 0 1 {name=l121 lab=q}
C {lab_pin.sym} 730 -190 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 770 -160 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 770 -190 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 60 0 0 {name=M32 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper qb} 680 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 630 60 0 0 {name=l126 lab=q}
C {lab_pin.sym} 670 90 0 1 {name=l127 lab=qb}
C {lab_pin.sym} 670 60 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 270 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {writer sa} 540 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 240 0 1 {name=l133 lab=qb}
C {lab_pin.sym} 630 270 0 0 {name=l134 lab=sa}
C {lab_pin.sym} 670 300 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 670 270 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 270 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 240 0 1 {name=l137 lab=qb}
C {lab_pin.sym} 730 270 0 0 {name=l138 lab=q}
C {lab_pin.sym} 770 300 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 770 270 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer} 1030 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -80 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 980 -50 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 1020 -20 0 1 {name=l143 lab=out}
C {lab_pin.sym} 1020 -50 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l145 lab=out}
C {lab_pin.sym} 980 50 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 1020 80 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -500 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset equalizer, holds a down while b precharges} 380 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 -530 0 1 {name=l149 lab=b}
C {lab_pin.sym} 330 -500 0 0 {name=l150 lab=cmp}
C {lab_pin.sym} 370 -470 0 1 {name=l151 lab=a}
C {lab_pin.sym} 370 -500 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy load on q, as the output buffer on qb} 1030 -415 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -380 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 980 -350 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1020 -320 0 1 {name=l155 lab=qload}
C {lab_pin.sym} 1020 -350 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l157 lab=qload}
C {lab_pin.sym} 980 -250 0 0 {name=l158 lab=q}
C {lab_pin.sym} 1020 -220 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -170 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {10 fF holds sa against the kick of a through the wide nmos} 180 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -200 0 1 {name=l161 lab=sa}
C {lab_pin.sym} 300 -140 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 290 0 0 {name=C6 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 260 0 1 {name=l163 lab=sb}
C {lab_pin.sym} 300 320 0 1 {name=l164 lab=vss}
