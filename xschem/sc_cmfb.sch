v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2400 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -2400 -180 0 0 {name=p3 lab=op}
C {ipin.sym} -2400 -120 0 0 {name=p4 lab=om}
C {ipin.sym} -2400 -60 0 0 {name=p5 lab=vcmo}
C {opin.sym} -2400 0 0 0 {name=p6 lab=cmfb}
C {ipin.sym} -2400 60 0 0 {name=p7 lab=phi}
C {ipin.sym} -2400 120 0 0 {name=p8 lab=phi_b}
C {ipin.sym} -2400 180 0 0 {name=p9 lab=vbn}
C {ipin.sym} -2400 240 0 0 {name=p10 lab=pd}
T {break-before-make phases} -2600 -2650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2600 -1300 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -2570 -1365 0 0 0.2 0.2 {}
C {lab_pin.sym} -2580 -1330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -2620 -1300 0 0 {name=l2 lab=phi}
C {lab_pin.sym} -2580 -1270 0 1 {name=l3 lab=phi_n}
C {lab_pin.sym} -2580 -1300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -1100 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2580 -1130 0 1 {name=l5 lab=phi_n}
C {lab_pin.sym} -2620 -1100 0 0 {name=l6 lab=phi}
C {lab_pin.sym} -2580 -1070 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -2580 -1100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -1300 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -2370 -1365 0 0 0.2 0.2 {}
C {lab_pin.sym} -2380 -1330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -2420 -1300 0 0 {name=l10 lab=phi_b}
C {lab_pin.sym} -2380 -1270 0 1 {name=l11 lab=phi_bn}
C {lab_pin.sym} -2380 -1300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -1100 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 -1130 0 1 {name=l13 lab=phi_bn}
C {lab_pin.sym} -2420 -1100 0 0 {name=l14 lab=phi_b}
C {lab_pin.sym} -2380 -1070 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -2380 -1100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -1400 0 0 {name=MP12a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} -2070 -1465 0 0 0.2 0.2 {}
C {lab_pin.sym} -2080 -1430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -2120 -1400 0 0 {name=l18 lab=phi_b}
C {lab_pin.sym} -2080 -1370 0 1 {name=l19 lab=n12}
C {lab_pin.sym} -2080 -1400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -1200 0 0 {name=MP12b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2080 -1230 0 1 {name=l21 lab=n12}
C {lab_pin.sym} -2120 -1200 0 0 {name=l22 lab=phi_n}
C {lab_pin.sym} -2080 -1170 0 1 {name=l23 lab=trk0}
C {lab_pin.sym} -2080 -1200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -950 0 0 {name=MN12a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} -2070 -1015 0 0 0.2 0.2 {}
C {lab_pin.sym} -2080 -980 0 1 {name=l25 lab=trk0}
C {lab_pin.sym} -2120 -950 0 0 {name=l26 lab=phi_b}
C {lab_pin.sym} -2080 -920 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -2080 -950 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -950 0 0 {name=MN12b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1880 -980 0 1 {name=l29 lab=trk0}
C {lab_pin.sym} -1920 -950 0 0 {name=l30 lab=phi_n}
C {lab_pin.sym} -1880 -920 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -1880 -950 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -1400 0 0 {name=MP13a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} -1670 -1465 0 0 0.2 0.2 {}
C {lab_pin.sym} -1680 -1430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -1720 -1400 0 0 {name=l34 lab=trk0}
C {lab_pin.sym} -1680 -1370 0 1 {name=l35 lab=n13}
C {lab_pin.sym} -1680 -1400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -1200 0 0 {name=MP13b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1680 -1230 0 1 {name=l37 lab=n13}
C {lab_pin.sym} -1720 -1200 0 0 {name=l38 lab=rdy_n}
C {lab_pin.sym} -1680 -1170 0 1 {name=l39 lab=trk_n}
C {lab_pin.sym} -1680 -1200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -950 0 0 {name=MN13a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} -1670 -1015 0 0 0.2 0.2 {}
C {lab_pin.sym} -1680 -980 0 1 {name=l41 lab=trk_n}
C {lab_pin.sym} -1720 -950 0 0 {name=l42 lab=trk0}
C {lab_pin.sym} -1680 -920 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -1680 -950 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -950 0 0 {name=MN13b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -980 0 1 {name=l45 lab=trk_n}
C {lab_pin.sym} -1520 -950 0 0 {name=l46 lab=rdy_n}
C {lab_pin.sym} -1480 -920 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -1480 -950 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -1300 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -1270 -1365 0 0 0.2 0.2 {}
C {lab_pin.sym} -1280 -1330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -1320 -1300 0 0 {name=l50 lab=trk_n}
C {lab_pin.sym} -1280 -1270 0 1 {name=l51 lab=trk}
C {lab_pin.sym} -1280 -1300 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -1100 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -1130 0 1 {name=l53 lab=trk}
C {lab_pin.sym} -1320 -1100 0 0 {name=l54 lab=trk_n}
C {lab_pin.sym} -1280 -1070 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -1280 -1100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -1300 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -1070 -1365 0 0 0.2 0.2 {}
C {lab_pin.sym} -1080 -1330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -1120 -1300 0 0 {name=l58 lab=trk}
C {lab_pin.sym} -1080 -1270 0 1 {name=l59 lab=trk_b}
C {lab_pin.sym} -1080 -1300 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -1100 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -1130 0 1 {name=l61 lab=trk_b}
C {lab_pin.sym} -1120 -1100 0 0 {name=l62 lab=trk}
C {lab_pin.sym} -1080 -1070 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -1080 -1100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -2400 0 0 {name=MP18a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} -770 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -2430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -820 -2400 0 0 {name=l66 lab=pd}
C {lab_pin.sym} -780 -2370 0 1 {name=l67 lab=n18}
C {lab_pin.sym} -780 -2400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -2200 0 0 {name=MP18b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -2230 0 1 {name=l69 lab=n18}
C {lab_pin.sym} -820 -2200 0 0 {name=l70 lab=rdy_n}
C {lab_pin.sym} -780 -2170 0 1 {name=l71 lab=rdy}
C {lab_pin.sym} -780 -2200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -1950 0 0 {name=MN18a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} -770 -2015 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -1980 0 1 {name=l73 lab=rdy}
C {lab_pin.sym} -820 -1950 0 0 {name=l74 lab=pd}
C {lab_pin.sym} -780 -1920 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -780 -1950 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -1950 0 0 {name=MN18b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -1980 0 1 {name=l77 lab=rdy}
C {lab_pin.sym} -620 -1950 0 0 {name=l78 lab=rdy_n}
C {lab_pin.sym} -580 -1920 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -580 -1950 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -2400 0 0 {name=MP19a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x} -370 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -2430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -420 -2400 0 0 {name=l82 lab=trk0}
C {lab_pin.sym} -380 -2370 0 1 {name=l83 lab=n19}
C {lab_pin.sym} -380 -2400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -2200 0 0 {name=MP19b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -2230 0 1 {name=l85 lab=n19}
C {lab_pin.sym} -420 -2200 0 0 {name=l86 lab=rdy}
C {lab_pin.sym} -380 -2170 0 1 {name=l87 lab=rdy_n}
C {lab_pin.sym} -380 -2200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1950 0 0 {name=MN19a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} -370 -2015 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -1980 0 1 {name=l89 lab=rdy_n}
C {lab_pin.sym} -420 -1950 0 0 {name=l90 lab=trk0}
C {lab_pin.sym} -380 -1920 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -380 -1950 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1950 0 0 {name=MN19b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -1980 0 1 {name=l93 lab=rdy_n}
C {lab_pin.sym} -220 -1950 0 0 {name=l94 lab=rdy}
C {lab_pin.sym} -180 -1920 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -180 -1950 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1600 0 0 {name=MP15a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series stack, 4x, the last input to fall (trk) at the rail so no inner node rises under a high gate, no rdy_n input since trk is high whenever rdy_n is} -770 -1665 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -1630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -820 -1600 0 0 {name=l98 lab=trk}
C {lab_pin.sym} -780 -1570 0 1 {name=l99 lab=n15a}
C {lab_pin.sym} -780 -1600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -650 0 0 {name=MN15a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} -770 -715 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -680 0 1 {name=l101 lab=hld}
C {lab_pin.sym} -820 -650 0 0 {name=l102 lab=phi}
C {lab_pin.sym} -780 -620 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -780 -650 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1400 0 0 {name=MP15b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1430 0 1 {name=l105 lab=n15a}
C {lab_pin.sym} -820 -1400 0 0 {name=l106 lab=phi_bn}
C {lab_pin.sym} -780 -1370 0 1 {name=l107 lab=n15b}
C {lab_pin.sym} -780 -1400 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -650 0 0 {name=MN15b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -680 0 1 {name=l109 lab=hld}
C {lab_pin.sym} -620 -650 0 0 {name=l110 lab=phi_bn}
C {lab_pin.sym} -580 -620 0 1 {name=l111 lab=vss}
C {lab_pin.sym} -580 -650 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1200 0 0 {name=MP15c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1230 0 1 {name=l113 lab=n15b}
C {lab_pin.sym} -820 -1200 0 0 {name=l114 lab=phi}
C {lab_pin.sym} -780 -1170 0 1 {name=l115 lab=hld}
C {lab_pin.sym} -780 -1200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -650 0 0 {name=MN15c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -680 0 1 {name=l117 lab=hld}
C {lab_pin.sym} -420 -650 0 0 {name=l118 lab=trk}
C {lab_pin.sym} -380 -620 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -380 -650 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1300 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 230 -1365 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -1330 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 180 -1300 0 0 {name=l130 lab=hld}
C {lab_pin.sym} 220 -1270 0 1 {name=l131 lab=hld_b}
C {lab_pin.sym} 220 -1300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l133 lab=hld_b}
C {lab_pin.sym} 180 -1100 0 0 {name=l134 lab=hld}
C {lab_pin.sym} 220 -1070 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 220 -1100 0 1 {name=l136 lab=vss}
T {stack keepers} 800 -2650 0 0 0.3 0.3 {}
T {each inner node is held low while a device between it and vdd is off} 800 -2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -2400 0 0 {name=MN12k l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP12a off} 830 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -2430 0 1 {name=l201 lab=n12}
C {lab_pin.sym} 780 -2400 0 0 {name=l202 lab=phi_b}
C {lab_pin.sym} 820 -2370 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 820 -2400 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -2400 0 0 {name=MN13k l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP13a off} 1130 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -2430 0 1 {name=l205 lab=n13}
C {lab_pin.sym} 1080 -2400 0 0 {name=l206 lab=trk0}
C {lab_pin.sym} 1120 -2370 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1120 -2400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -2400 0 0 {name=MN18k l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP18a off in pd} 1430 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -2430 0 1 {name=l209 lab=n18}
C {lab_pin.sym} 1380 -2400 0 0 {name=l210 lab=pd}
C {lab_pin.sym} 1420 -2370 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1420 -2400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -2400 0 0 {name=MN19k l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP19a off} 1730 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -2430 0 1 {name=l213 lab=n19}
C {lab_pin.sym} 1680 -2400 0 0 {name=l214 lab=trk0}
C {lab_pin.sym} 1720 -2370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1720 -2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -2000 0 0 {name=MN15ka l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP15a off} 830 -2065 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -2030 0 1 {name=l217 lab=n15a}
C {lab_pin.sym} 780 -2000 0 0 {name=l218 lab=trk}
C {lab_pin.sym} 820 -1970 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 820 -2000 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -2000 0 0 {name=MN15ba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP15a off} 1130 -2065 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -2030 0 1 {name=l221 lab=n15b}
C {lab_pin.sym} 1080 -2000 0 0 {name=l222 lab=trk}
C {lab_pin.sym} 1120 -1970 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1120 -2000 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -2000 0 0 {name=MN15bb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper, MP15b off} 1430 -2065 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -2030 0 1 {name=l225 lab=n15b}
C {lab_pin.sym} 1380 -2000 0 0 {name=l226 lab=phi_bn}
C {lab_pin.sym} 1420 -1970 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1420 -2000 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -2400 0 0 {name=MN12cap l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 x 1 um gate load on n12, absorbs the turn-off charge of MP12a and MP12b, which rise together} 2030 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -2430 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1980 -2400 0 0 {name=l242 lab=n12}
C {lab_pin.sym} 2020 -2370 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2020 -2400 0 1 {name=l244 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -2400 0 0 {name=C12 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {3 x 3 um on trk0, slows its edges so that they kick n13, n19 and trk_n less} 2330 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -2430 0 1 {name=l245 lab=trk0}
C {lab_pin.sym} 2300 -2370 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -2400 0 0 {name=MN15bcap l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 x 1 um gate load on n15b, which floats high for one inverter delay between the turn-off of MP15c and MP15b} 2630 -2465 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2580 -2400 0 0 {name=l248 lab=n15b}
C {lab_pin.sym} 2620 -2370 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2620 -2400 0 1 {name=l250 lab=vss}
T {op side} -600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1p model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {sense cap, hold load} 630 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l137 lab=cmfb}
C {lab_pin.sym} 600 30 0 1 {name=l138 lab=op}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {2x sense cap, start within 10 cycles} 30 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l139 lab=ap}
C {lab_pin.sym} 0 30 0 1 {name=l140 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MN1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos only, pmos would be off at 0.3 v} -370 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -180 0 1 {name=l141 lab=ap}
C {lab_pin.sym} -420 -150 0 0 {name=l142 lab=trk}
C {lab_pin.sym} -380 -120 0 1 {name=l143 lab=cmfb}
C {lab_pin.sym} -380 -150 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MN5p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, cancels injection} -170 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -180 0 1 {name=l145 lab=cmfb}
C {lab_pin.sym} -220 -150 0 0 {name=l146 lab=trk_b}
C {lab_pin.sym} -180 -120 0 1 {name=l147 lab=cmfb}
C {lab_pin.sym} -180 -150 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MN2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} -370 85 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 120 0 1 {name=l149 lab=bp}
C {lab_pin.sym} -420 150 0 0 {name=l150 lab=trk}
C {lab_pin.sym} -380 180 0 1 {name=l151 lab=op}
C {lab_pin.sym} -380 150 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 150 0 0 {name=MP2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, 0.55 v side} -170 85 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 120 0 1 {name=l153 lab=op}
C {lab_pin.sym} -220 150 0 0 {name=l154 lab=trk_b}
C {lab_pin.sym} -180 180 0 1 {name=l155 lab=bp}
C {lab_pin.sym} -180 150 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=MN3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} 280 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -330 0 1 {name=l157 lab=ap}
C {lab_pin.sym} 230 -300 0 0 {name=l158 lab=hld}
C {lab_pin.sym} 270 -270 0 1 {name=l159 lab=vbn}
C {lab_pin.sym} 270 -300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} 280 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 270 0 1 {name=l161 lab=bp}
C {lab_pin.sym} 230 300 0 0 {name=l162 lab=hld}
C {lab_pin.sym} 270 330 0 1 {name=l163 lab=vcmo}
C {lab_pin.sym} 270 300 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MP4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, 0.55 v side} 480 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 270 0 1 {name=l165 lab=vcmo}
C {lab_pin.sym} 430 300 0 0 {name=l166 lab=hld_b}
C {lab_pin.sym} 470 330 0 1 {name=l167 lab=bp}
C {lab_pin.sym} 470 300 0 1 {name=l168 lab=vdd}
T {om side} -600 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C1m model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {sense cap, hold load} 630 735 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 1 {name=l169 lab=cmfb}
C {lab_pin.sym} 600 830 0 1 {name=l170 lab=om}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2m model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {2x sense cap, start within 10 cycles} 30 735 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=l171 lab=am}
C {lab_pin.sym} 0 830 0 1 {name=l172 lab=bm}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 650 0 0 {name=MN1m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos only, pmos would be off at 0.3 v} -370 585 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 620 0 1 {name=l173 lab=am}
C {lab_pin.sym} -420 650 0 0 {name=l174 lab=trk}
C {lab_pin.sym} -380 680 0 1 {name=l175 lab=cmfb}
C {lab_pin.sym} -380 650 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 650 0 0 {name=MN5m l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, cancels injection} -170 585 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 620 0 1 {name=l177 lab=cmfb}
C {lab_pin.sym} -220 650 0 0 {name=l178 lab=trk_b}
C {lab_pin.sym} -180 680 0 1 {name=l179 lab=cmfb}
C {lab_pin.sym} -180 650 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 950 0 0 {name=MN2m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} -370 885 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 920 0 1 {name=l181 lab=bm}
C {lab_pin.sym} -420 950 0 0 {name=l182 lab=trk}
C {lab_pin.sym} -380 980 0 1 {name=l183 lab=om}
C {lab_pin.sym} -380 950 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 950 0 0 {name=MP2m l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, 0.55 v side} -170 885 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 920 0 1 {name=l185 lab=om}
C {lab_pin.sym} -220 950 0 0 {name=l186 lab=trk_b}
C {lab_pin.sym} -180 980 0 1 {name=l187 lab=bm}
C {lab_pin.sym} -180 950 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MN3m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} 280 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 470 0 1 {name=l189 lab=am}
C {lab_pin.sym} 230 500 0 0 {name=l190 lab=hld}
C {lab_pin.sym} 270 530 0 1 {name=l191 lab=vbn}
C {lab_pin.sym} 270 500 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1100 0 0 {name=MN4m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, small charge} 280 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1070 0 1 {name=l193 lab=bm}
C {lab_pin.sym} 230 1100 0 0 {name=l194 lab=hld}
C {lab_pin.sym} 270 1130 0 1 {name=l195 lab=vcmo}
C {lab_pin.sym} 270 1100 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=MP4m l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x nmos, 0.55 v side} 480 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 1070 0 1 {name=l197 lab=vcmo}
C {lab_pin.sym} 430 1100 0 0 {name=l198 lab=hld_b}
C {lab_pin.sym} 470 1130 0 1 {name=l199 lab=bm}
C {lab_pin.sym} 470 1100 0 1 {name=l200 lab=vdd}
