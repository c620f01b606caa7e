v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1150 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -1100 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -1050 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -1000 0 0 {name=p5 lab=c0}
C {ipin.sym} -400 -950 0 0 {name=p6 lab=c1}
C {ipin.sym} -400 -900 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 -850 0 0 {name=p8 lab=c3}
C {ipin.sym} -400 -800 0 0 {name=p9 lab=c4}
C {ipin.sym} -400 -750 0 0 {name=p10 lab=c5}
C {ipin.sym} -400 -700 0 0 {name=p11 lab=dacs}
C {ipin.sym} -400 -650 0 0 {name=p12 lab=dac_lo}
C {ipin.sym} -400 -600 0 0 {name=p13 lab=dac_hi}
T {sp bit 0} -20 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand2} 30 -965 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=dacs}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=selb0}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -900 0 0 {name=MB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -930 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 60 -900 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 100 -870 0 1 {name=l7 lab=selb0}
C {lab_pin.sym} 100 -900 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -790 0 0 {name=MC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -820 0 1 {name=l9 lab=selb0}
C {lab_pin.sym} -20 -790 0 0 {name=l10 lab=c0}
C {lab_pin.sym} 20 -760 0 1 {name=l11 lab=na0}
C {lab_pin.sym} 20 -790 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l13 lab=na0}
C {lab_pin.sym} -20 -700 0 0 {name=l14 lab=dacs}
C {lab_pin.sym} 20 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=ME0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 30 -645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -580 0 0 {name=l18 lab=selb0}
C {lab_pin.sym} 20 -550 0 1 {name=l19 lab=sel0}
C {lab_pin.sym} 20 -580 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l21 lab=sel0}
C {lab_pin.sym} -20 -480 0 0 {name=l22 lab=selb0}
C {lab_pin.sym} 20 -450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -480 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hi gate, scaled with weight} 30 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -390 0 1 {name=l25 lab=dac_hi}
C {lab_pin.sym} -20 -360 0 0 {name=l26 lab=sel0}
C {lab_pin.sym} 20 -330 0 1 {name=l27 lab=p0}
C {lab_pin.sym} 20 -360 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -360 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -390 0 1 {name=l29 lab=p0}
C {lab_pin.sym} 60 -360 0 0 {name=l30 lab=selb0}
C {lab_pin.sym} 100 -330 0 1 {name=l31 lab=dac_hi}
C {lab_pin.sym} 100 -360 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lo gate, nmos does most} 30 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -270 0 1 {name=l33 lab=p0}
C {lab_pin.sym} -20 -240 0 0 {name=l34 lab=selb0}
C {lab_pin.sym} 20 -210 0 1 {name=l35 lab=dac_lo}
C {lab_pin.sym} 20 -240 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -240 0 0 {name=MJ0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -270 0 1 {name=l37 lab=dac_lo}
C {lab_pin.sym} 60 -240 0 0 {name=l38 lab=sel0}
C {lab_pin.sym} 100 -210 0 1 {name=l39 lab=p0}
C {lab_pin.sym} 100 -240 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=Cp0_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 0 -30 0 1 {name=l42 lab=p0}
T {sp bit 1} 220 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -900 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -930 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 220 -900 0 0 {name=l44 lab=dacs}
C {lab_pin.sym} 260 -870 0 1 {name=l45 lab=selb1}
C {lab_pin.sym} 260 -900 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -900 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 300 -900 0 0 {name=l48 lab=c1}
C {lab_pin.sym} 340 -870 0 1 {name=l49 lab=selb1}
C {lab_pin.sym} 340 -900 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -790 0 0 {name=MC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -820 0 1 {name=l51 lab=selb1}
C {lab_pin.sym} 220 -790 0 0 {name=l52 lab=c1}
C {lab_pin.sym} 260 -760 0 1 {name=l53 lab=na1}
C {lab_pin.sym} 260 -790 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -700 0 0 {name=MD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -730 0 1 {name=l55 lab=na1}
C {lab_pin.sym} 220 -700 0 0 {name=l56 lab=dacs}
C {lab_pin.sym} 260 -670 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 260 -700 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -580 0 0 {name=ME1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -610 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 -580 0 0 {name=l60 lab=selb1}
C {lab_pin.sym} 260 -550 0 1 {name=l61 lab=sel1}
C {lab_pin.sym} 260 -580 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -480 0 0 {name=MF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -510 0 1 {name=l63 lab=sel1}
C {lab_pin.sym} 220 -480 0 0 {name=l64 lab=selb1}
C {lab_pin.sym} 260 -450 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 260 -480 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=MG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -390 0 1 {name=l67 lab=dac_hi}
C {lab_pin.sym} 220 -360 0 0 {name=l68 lab=sel1}
C {lab_pin.sym} 260 -330 0 1 {name=l69 lab=p1}
C {lab_pin.sym} 260 -360 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l71 lab=p1}
C {lab_pin.sym} 300 -360 0 0 {name=l72 lab=selb1}
C {lab_pin.sym} 340 -330 0 1 {name=l73 lab=dac_hi}
C {lab_pin.sym} 340 -360 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -240 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l75 lab=p1}
C {lab_pin.sym} 220 -240 0 0 {name=l76 lab=selb1}
C {lab_pin.sym} 260 -210 0 1 {name=l77 lab=dac_lo}
C {lab_pin.sym} 260 -240 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MJ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l79 lab=dac_lo}
C {lab_pin.sym} 300 -240 0 0 {name=l80 lab=sel1}
C {lab_pin.sym} 340 -210 0 1 {name=l81 lab=p1}
C {lab_pin.sym} 340 -240 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=Cp1_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=l83 lab=sp}
C {lab_pin.sym} 240 -30 0 1 {name=l84 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 320 -60 0 0 {name=Cp1_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l85 lab=sp}
C {lab_pin.sym} 320 -30 0 1 {name=l86 lab=p1}
T {sp bit 2} 460 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -900 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -930 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 460 -900 0 0 {name=l88 lab=dacs}
C {lab_pin.sym} 500 -870 0 1 {name=l89 lab=selb2}
C {lab_pin.sym} 500 -900 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -900 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -930 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 540 -900 0 0 {name=l92 lab=c2}
C {lab_pin.sym} 580 -870 0 1 {name=l93 lab=selb2}
C {lab_pin.sym} 580 -900 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -790 0 0 {name=MC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -820 0 1 {name=l95 lab=selb2}
C {lab_pin.sym} 460 -790 0 0 {name=l96 lab=c2}
C {lab_pin.sym} 500 -760 0 1 {name=l97 lab=na2}
C {lab_pin.sym} 500 -790 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -700 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -730 0 1 {name=l99 lab=na2}
C {lab_pin.sym} 460 -700 0 0 {name=l100 lab=dacs}
C {lab_pin.sym} 500 -670 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 500 -700 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -580 0 0 {name=ME2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -610 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 460 -580 0 0 {name=l104 lab=selb2}
C {lab_pin.sym} 500 -550 0 1 {name=l105 lab=sel2}
C {lab_pin.sym} 500 -580 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -480 0 0 {name=MF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l107 lab=sel2}
C {lab_pin.sym} 460 -480 0 0 {name=l108 lab=selb2}
C {lab_pin.sym} 500 -450 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 500 -480 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -390 0 1 {name=l111 lab=dac_hi}
C {lab_pin.sym} 460 -360 0 0 {name=l112 lab=sel2}
C {lab_pin.sym} 500 -330 0 1 {name=l113 lab=p2}
C {lab_pin.sym} 500 -360 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -390 0 1 {name=l115 lab=p2}
C {lab_pin.sym} 540 -360 0 0 {name=l116 lab=selb2}
C {lab_pin.sym} 580 -330 0 1 {name=l117 lab=dac_hi}
C {lab_pin.sym} 580 -360 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l119 lab=p2}
C {lab_pin.sym} 460 -240 0 0 {name=l120 lab=selb2}
C {lab_pin.sym} 500 -210 0 1 {name=l121 lab=dac_lo}
C {lab_pin.sym} 500 -240 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=MJ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -270 0 1 {name=l123 lab=dac_lo}
C {lab_pin.sym} 540 -240 0 0 {name=l124 lab=sel2}
C {lab_pin.sym} 580 -210 0 1 {name=l125 lab=p2}
C {lab_pin.sym} 580 -240 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=Cp2_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -90 0 1 {name=l127 lab=sp}
C {lab_pin.sym} 480 -30 0 1 {name=l128 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 560 -60 0 0 {name=Cp2_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -90 0 1 {name=l129 lab=sp}
C {lab_pin.sym} 560 -30 0 1 {name=l130 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 640 -60 0 0 {name=Cp2_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -90 0 1 {name=l131 lab=sp}
C {lab_pin.sym} 640 -30 0 1 {name=l132 lab=p2}
C {sg13g2_pr/cap_cmim.sym} 720 -60 0 0 {name=Cp2_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l133 lab=sp}
C {lab_pin.sym} 720 -30 0 1 {name=l134 lab=p2}
T {sp bit 3} 860 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -900 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -930 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 860 -900 0 0 {name=l136 lab=dacs}
C {lab_pin.sym} 900 -870 0 1 {name=l137 lab=selb3}
C {lab_pin.sym} 900 -900 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -900 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -930 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 940 -900 0 0 {name=l140 lab=c3}
C {lab_pin.sym} 980 -870 0 1 {name=l141 lab=selb3}
C {lab_pin.sym} 980 -900 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -790 0 0 {name=MC3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -820 0 1 {name=l143 lab=selb3}
C {lab_pin.sym} 860 -790 0 0 {name=l144 lab=c3}
C {lab_pin.sym} 900 -760 0 1 {name=l145 lab=na3}
C {lab_pin.sym} 900 -790 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -700 0 0 {name=MD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l147 lab=na3}
C {lab_pin.sym} 860 -700 0 0 {name=l148 lab=dacs}
C {lab_pin.sym} 900 -670 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 900 -700 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -580 0 0 {name=ME3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -610 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 860 -580 0 0 {name=l152 lab=selb3}
C {lab_pin.sym} 900 -550 0 1 {name=l153 lab=sel3}
C {lab_pin.sym} 900 -580 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -480 0 0 {name=MF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -510 0 1 {name=l155 lab=sel3}
C {lab_pin.sym} 860 -480 0 0 {name=l156 lab=selb3}
C {lab_pin.sym} 900 -450 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 900 -480 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -360 0 0 {name=MG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l159 lab=dac_hi}
C {lab_pin.sym} 860 -360 0 0 {name=l160 lab=sel3}
C {lab_pin.sym} 900 -330 0 1 {name=l161 lab=p3}
C {lab_pin.sym} 900 -360 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -360 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -390 0 1 {name=l163 lab=p3}
C {lab_pin.sym} 940 -360 0 0 {name=l164 lab=selb3}
C {lab_pin.sym} 980 -330 0 1 {name=l165 lab=dac_hi}
C {lab_pin.sym} 980 -360 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -270 0 1 {name=l167 lab=p3}
C {lab_pin.sym} 860 -240 0 0 {name=l168 lab=selb3}
C {lab_pin.sym} 900 -210 0 1 {name=l169 lab=dac_lo}
C {lab_pin.sym} 900 -240 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=MJ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l171 lab=dac_lo}
C {lab_pin.sym} 940 -240 0 0 {name=l172 lab=sel3}
C {lab_pin.sym} 980 -210 0 1 {name=l173 lab=p3}
C {lab_pin.sym} 980 -240 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 -60 0 0 {name=Cp3_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -90 0 1 {name=l175 lab=sp}
C {lab_pin.sym} 880 -30 0 1 {name=l176 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 960 -60 0 0 {name=Cp3_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -90 0 1 {name=l177 lab=sp}
C {lab_pin.sym} 960 -30 0 1 {name=l178 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1040 -60 0 0 {name=Cp3_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -90 0 1 {name=l179 lab=sp}
C {lab_pin.sym} 1040 -30 0 1 {name=l180 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1120 -60 0 0 {name=Cp3_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l181 lab=sp}
C {lab_pin.sym} 1120 -30 0 1 {name=l182 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 880 30 0 0 {name=Cp3_4 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l183 lab=sp}
C {lab_pin.sym} 880 60 0 1 {name=l184 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 960 30 0 0 {name=Cp3_5 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 0 0 1 {name=l185 lab=sp}
C {lab_pin.sym} 960 60 0 1 {name=l186 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1040 30 0 0 {name=Cp3_6 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 1 {name=l187 lab=sp}
C {lab_pin.sym} 1040 60 0 1 {name=l188 lab=p3}
C {sg13g2_pr/cap_cmim.sym} 1120 30 0 0 {name=Cp3_7 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l189 lab=sp}
C {lab_pin.sym} 1120 60 0 1 {name=l190 lab=p3}
T {sp bit 4} 1260 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -900 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -930 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1260 -900 0 0 {name=l192 lab=dacs}
C {lab_pin.sym} 1300 -870 0 1 {name=l193 lab=selb4}
C {lab_pin.sym} 1300 -900 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -900 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -930 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1340 -900 0 0 {name=l196 lab=c4}
C {lab_pin.sym} 1380 -870 0 1 {name=l197 lab=selb4}
C {lab_pin.sym} 1380 -900 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -790 0 0 {name=MC4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -820 0 1 {name=l199 lab=selb4}
C {lab_pin.sym} 1260 -790 0 0 {name=l200 lab=c4}
C {lab_pin.sym} 1300 -760 0 1 {name=l201 lab=na4}
C {lab_pin.sym} 1300 -790 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -700 0 0 {name=MD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 1 {name=l203 lab=na4}
C {lab_pin.sym} 1260 -700 0 0 {name=l204 lab=dacs}
C {lab_pin.sym} 1300 -670 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1300 -700 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -580 0 0 {name=ME4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -610 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1260 -580 0 0 {name=l208 lab=selb4}
C {lab_pin.sym} 1300 -550 0 1 {name=l209 lab=sel4}
C {lab_pin.sym} 1300 -580 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -480 0 0 {name=MF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -510 0 1 {name=l211 lab=sel4}
C {lab_pin.sym} 1260 -480 0 0 {name=l212 lab=selb4}
C {lab_pin.sym} 1300 -450 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1300 -480 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -360 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -390 0 1 {name=l215 lab=dac_hi}
C {lab_pin.sym} 1260 -360 0 0 {name=l216 lab=sel4}
C {lab_pin.sym} 1300 -330 0 1 {name=l217 lab=p4}
C {lab_pin.sym} 1300 -360 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -360 0 0 {name=MH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -390 0 1 {name=l219 lab=p4}
C {lab_pin.sym} 1340 -360 0 0 {name=l220 lab=selb4}
C {lab_pin.sym} 1380 -330 0 1 {name=l221 lab=dac_hi}
C {lab_pin.sym} 1380 -360 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -240 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l223 lab=p4}
C {lab_pin.sym} 1260 -240 0 0 {name=l224 lab=selb4}
C {lab_pin.sym} 1300 -210 0 1 {name=l225 lab=dac_lo}
C {lab_pin.sym} 1300 -240 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -240 0 0 {name=MJ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -270 0 1 {name=l227 lab=dac_lo}
C {lab_pin.sym} 1340 -240 0 0 {name=l228 lab=sel4}
C {lab_pin.sym} 1380 -210 0 1 {name=l229 lab=p4}
C {lab_pin.sym} 1380 -240 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1280 -60 0 0 {name=Cp4_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -90 0 1 {name=l231 lab=sp}
C {lab_pin.sym} 1280 -30 0 1 {name=l232 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1360 -60 0 0 {name=Cp4_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -90 0 1 {name=l233 lab=sp}
C {lab_pin.sym} 1360 -30 0 1 {name=l234 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1440 -60 0 0 {name=Cp4_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -90 0 1 {name=l235 lab=sp}
C {lab_pin.sym} 1440 -30 0 1 {name=l236 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1520 -60 0 0 {name=Cp4_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l237 lab=sp}
C {lab_pin.sym} 1520 -30 0 1 {name=l238 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1280 30 0 0 {name=Cp4_4 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l239 lab=sp}
C {lab_pin.sym} 1280 60 0 1 {name=l240 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1360 30 0 0 {name=Cp4_5 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 0 0 1 {name=l241 lab=sp}
C {lab_pin.sym} 1360 60 0 1 {name=l242 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1440 30 0 0 {name=Cp4_6 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 0 0 1 {name=l243 lab=sp}
C {lab_pin.sym} 1440 60 0 1 {name=l244 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1520 30 0 0 {name=Cp4_7 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 0 0 1 {name=l245 lab=sp}
C {lab_pin.sym} 1520 60 0 1 {name=l246 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1280 120 0 0 {name=Cp4_8 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l247 lab=sp}
C {lab_pin.sym} 1280 150 0 1 {name=l248 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1360 120 0 0 {name=Cp4_9 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 90 0 1 {name=l249 lab=sp}
C {lab_pin.sym} 1360 150 0 1 {name=l250 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1440 120 0 0 {name=Cp4_10 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 90 0 1 {name=l251 lab=sp}
C {lab_pin.sym} 1440 150 0 1 {name=l252 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1520 120 0 0 {name=Cp4_11 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l253 lab=sp}
C {lab_pin.sym} 1520 150 0 1 {name=l254 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1280 210 0 0 {name=Cp4_12 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 180 0 1 {name=l255 lab=sp}
C {lab_pin.sym} 1280 240 0 1 {name=l256 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1360 210 0 0 {name=Cp4_13 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 180 0 1 {name=l257 lab=sp}
C {lab_pin.sym} 1360 240 0 1 {name=l258 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1440 210 0 0 {name=Cp4_14 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 180 0 1 {name=l259 lab=sp}
C {lab_pin.sym} 1440 240 0 1 {name=l260 lab=p4}
C {sg13g2_pr/cap_cmim.sym} 1520 210 0 0 {name=Cp4_15 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 180 0 1 {name=l261 lab=sp}
C {lab_pin.sym} 1520 240 0 1 {name=l262 lab=p4}
T {sp bit 5} 1660 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -900 0 0 {name=MA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -930 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1660 -900 0 0 {name=l264 lab=dacs}
C {lab_pin.sym} 1700 -870 0 1 {name=l265 lab=selb5}
C {lab_pin.sym} 1700 -900 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -900 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -930 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1740 -900 0 0 {name=l268 lab=c5}
C {lab_pin.sym} 1780 -870 0 1 {name=l269 lab=selb5}
C {lab_pin.sym} 1780 -900 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -790 0 0 {name=MC5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -820 0 1 {name=l271 lab=selb5}
C {lab_pin.sym} 1660 -790 0 0 {name=l272 lab=c5}
C {lab_pin.sym} 1700 -760 0 1 {name=l273 lab=na5}
C {lab_pin.sym} 1700 -790 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -700 0 0 {name=MD5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 1 {name=l275 lab=na5}
C {lab_pin.sym} 1660 -700 0 0 {name=l276 lab=dacs}
C {lab_pin.sym} 1700 -670 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1700 -700 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -580 0 0 {name=ME5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -610 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1660 -580 0 0 {name=l280 lab=selb5}
C {lab_pin.sym} 1700 -550 0 1 {name=l281 lab=sel5}
C {lab_pin.sym} 1700 -580 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -480 0 0 {name=MF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -510 0 1 {name=l283 lab=sel5}
C {lab_pin.sym} 1660 -480 0 0 {name=l284 lab=selb5}
C {lab_pin.sym} 1700 -450 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1700 -480 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -360 0 0 {name=MG5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hi gate, scaled with weight} 1710 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -390 0 1 {name=l287 lab=dac_hi}
C {lab_pin.sym} 1660 -360 0 0 {name=l288 lab=sel5}
C {lab_pin.sym} 1700 -330 0 1 {name=l289 lab=p5}
C {lab_pin.sym} 1700 -360 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -360 0 0 {name=MH5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -390 0 1 {name=l291 lab=p5}
C {lab_pin.sym} 1740 -360 0 0 {name=l292 lab=selb5}
C {lab_pin.sym} 1780 -330 0 1 {name=l293 lab=dac_hi}
C {lab_pin.sym} 1780 -360 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -240 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lo gate, nmos does most} 1710 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -270 0 1 {name=l295 lab=p5}
C {lab_pin.sym} 1660 -240 0 0 {name=l296 lab=selb5}
C {lab_pin.sym} 1700 -210 0 1 {name=l297 lab=dac_lo}
C {lab_pin.sym} 1700 -240 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -240 0 0 {name=MJ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=l299 lab=dac_lo}
C {lab_pin.sym} 1740 -240 0 0 {name=l300 lab=sel5}
C {lab_pin.sym} 1780 -210 0 1 {name=l301 lab=p5}
C {lab_pin.sym} 1780 -240 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 -60 0 0 {name=Cp5_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 1 {name=l303 lab=sp}
C {lab_pin.sym} 1680 -30 0 1 {name=l304 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1760 -60 0 0 {name=Cp5_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -90 0 1 {name=l305 lab=sp}
C {lab_pin.sym} 1760 -30 0 1 {name=l306 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1840 -60 0 0 {name=Cp5_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 -90 0 1 {name=l307 lab=sp}
C {lab_pin.sym} 1840 -30 0 1 {name=l308 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1920 -60 0 0 {name=Cp5_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l309 lab=sp}
C {lab_pin.sym} 1920 -30 0 1 {name=l310 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2000 -60 0 0 {name=Cp5_4 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -90 0 1 {name=l311 lab=sp}
C {lab_pin.sym} 2000 -30 0 1 {name=l312 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2080 -60 0 0 {name=Cp5_5 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -90 0 1 {name=l313 lab=sp}
C {lab_pin.sym} 2080 -30 0 1 {name=l314 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2160 -60 0 0 {name=Cp5_6 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -90 0 1 {name=l315 lab=sp}
C {lab_pin.sym} 2160 -30 0 1 {name=l316 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2240 -60 0 0 {name=Cp5_7 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -90 0 1 {name=l317 lab=sp}
C {lab_pin.sym} 2240 -30 0 1 {name=l318 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1680 30 0 0 {name=Cp5_8 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 1 {name=l319 lab=sp}
C {lab_pin.sym} 1680 60 0 1 {name=l320 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1760 30 0 0 {name=Cp5_9 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 0 0 1 {name=l321 lab=sp}
C {lab_pin.sym} 1760 60 0 1 {name=l322 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1840 30 0 0 {name=Cp5_10 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 0 0 1 {name=l323 lab=sp}
C {lab_pin.sym} 1840 60 0 1 {name=l324 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1920 30 0 0 {name=Cp5_11 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 0 0 1 {name=l325 lab=sp}
C {lab_pin.sym} 1920 60 0 1 {name=l326 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2000 30 0 0 {name=Cp5_12 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 0 0 1 {name=l327 lab=sp}
C {lab_pin.sym} 2000 60 0 1 {name=l328 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2080 30 0 0 {name=Cp5_13 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 1 {name=l329 lab=sp}
C {lab_pin.sym} 2080 60 0 1 {name=l330 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2160 30 0 0 {name=Cp5_14 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 0 0 1 {name=l331 lab=sp}
C {lab_pin.sym} 2160 60 0 1 {name=l332 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2240 30 0 0 {name=Cp5_15 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 0 0 1 {name=l333 lab=sp}
C {lab_pin.sym} 2240 60 0 1 {name=l334 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1680 120 0 0 {name=Cp5_16 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 90 0 1 {name=l335 lab=sp}
C {lab_pin.sym} 1680 150 0 1 {name=l336 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1760 120 0 0 {name=Cp5_17 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 90 0 1 {name=l337 lab=sp}
C {lab_pin.sym} 1760 150 0 1 {name=l338 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1840 120 0 0 {name=Cp5_18 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 90 0 1 {name=l339 lab=sp}
C {lab_pin.sym} 1840 150 0 1 {name=l340 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1920 120 0 0 {name=Cp5_19 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l341 lab=sp}
C {lab_pin.sym} 1920 150 0 1 {name=l342 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2000 120 0 0 {name=Cp5_20 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 90 0 1 {name=l343 lab=sp}
C {lab_pin.sym} 2000 150 0 1 {name=l344 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2080 120 0 0 {name=Cp5_21 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 90 0 1 {name=l345 lab=sp}
C {lab_pin.sym} 2080 150 0 1 {name=l346 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2160 120 0 0 {name=Cp5_22 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 90 0 1 {name=l347 lab=sp}
C {lab_pin.sym} 2160 150 0 1 {name=l348 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2240 120 0 0 {name=Cp5_23 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 90 0 1 {name=l349 lab=sp}
C {lab_pin.sym} 2240 150 0 1 {name=l350 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1680 210 0 0 {name=Cp5_24 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 180 0 1 {name=l351 lab=sp}
C {lab_pin.sym} 1680 240 0 1 {name=l352 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1760 210 0 0 {name=Cp5_25 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 180 0 1 {name=l353 lab=sp}
C {lab_pin.sym} 1760 240 0 1 {name=l354 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1840 210 0 0 {name=Cp5_26 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 180 0 1 {name=l355 lab=sp}
C {lab_pin.sym} 1840 240 0 1 {name=l356 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 1920 210 0 0 {name=Cp5_27 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 180 0 1 {name=l357 lab=sp}
C {lab_pin.sym} 1920 240 0 1 {name=l358 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2000 210 0 0 {name=Cp5_28 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 180 0 1 {name=l359 lab=sp}
C {lab_pin.sym} 2000 240 0 1 {name=l360 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2080 210 0 0 {name=Cp5_29 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 180 0 1 {name=l361 lab=sp}
C {lab_pin.sym} 2080 240 0 1 {name=l362 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2160 210 0 0 {name=Cp5_30 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 180 0 1 {name=l363 lab=sp}
C {lab_pin.sym} 2160 240 0 1 {name=l364 lab=p5}
C {sg13g2_pr/cap_cmim.sym} 2240 210 0 0 {name=Cp5_31 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 180 0 1 {name=l365 lab=sp}
C {lab_pin.sym} 2240 240 0 1 {name=l366 lab=p5}
T {sn bit 5} 2480 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -900 0 0 {name=MAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 2480 -900 0 0 {name=l368 lab=dacs}
C {lab_pin.sym} 2520 -870 0 1 {name=l369 lab=selbn}
C {lab_pin.sym} 2520 -900 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -900 0 0 {name=MBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -930 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2560 -900 0 0 {name=l372 lab=vdd}
C {lab_pin.sym} 2600 -870 0 1 {name=l373 lab=selbn}
C {lab_pin.sym} 2600 -900 0 1 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -790 0 0 {name=MCn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -820 0 1 {name=l375 lab=selbn}
C {lab_pin.sym} 2480 -790 0 0 {name=l376 lab=vdd}
C {lab_pin.sym} 2520 -760 0 1 {name=l377 lab=nan}
C {lab_pin.sym} 2520 -790 0 1 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -700 0 0 {name=MDn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 1 {name=l379 lab=nan}
C {lab_pin.sym} 2480 -700 0 0 {name=l380 lab=dacs}
C {lab_pin.sym} 2520 -670 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 2520 -700 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -580 0 0 {name=MEn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -610 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 2480 -580 0 0 {name=l384 lab=selbn}
C {lab_pin.sym} 2520 -550 0 1 {name=l385 lab=seln}
C {lab_pin.sym} 2520 -580 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -480 0 0 {name=MFn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -510 0 1 {name=l387 lab=seln}
C {lab_pin.sym} 2480 -480 0 0 {name=l388 lab=selbn}
C {lab_pin.sym} 2520 -450 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 2520 -480 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -360 0 0 {name=MGn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hi gate, scaled with weight} 2530 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -390 0 1 {name=l391 lab=dac_hi}
C {lab_pin.sym} 2480 -360 0 0 {name=l392 lab=seln}
C {lab_pin.sym} 2520 -330 0 1 {name=l393 lab=q5}
C {lab_pin.sym} 2520 -360 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -360 0 0 {name=MHn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -390 0 1 {name=l395 lab=q5}
C {lab_pin.sym} 2560 -360 0 0 {name=l396 lab=selbn}
C {lab_pin.sym} 2600 -330 0 1 {name=l397 lab=dac_hi}
C {lab_pin.sym} 2600 -360 0 1 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -240 0 0 {name=MIn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lo gate, nmos does most} 2530 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -270 0 1 {name=l399 lab=q5}
C {lab_pin.sym} 2480 -240 0 0 {name=l400 lab=selbn}
C {lab_pin.sym} 2520 -210 0 1 {name=l401 lab=dac_lo}
C {lab_pin.sym} 2520 -240 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -240 0 0 {name=MJn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -270 0 1 {name=l403 lab=dac_lo}
C {lab_pin.sym} 2560 -240 0 0 {name=l404 lab=seln}
C {lab_pin.sym} 2600 -210 0 1 {name=l405 lab=q5}
C {lab_pin.sym} 2600 -240 0 1 {name=l406 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2500 -60 0 0 {name=Cn5_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -90 0 1 {name=l407 lab=sn}
C {lab_pin.sym} 2500 -30 0 1 {name=l408 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2580 -60 0 0 {name=Cn5_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 -90 0 1 {name=l409 lab=sn}
C {lab_pin.sym} 2580 -30 0 1 {name=l410 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2660 -60 0 0 {name=Cn5_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 -90 0 1 {name=l411 lab=sn}
C {lab_pin.sym} 2660 -30 0 1 {name=l412 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2740 -60 0 0 {name=Cn5_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 -90 0 1 {name=l413 lab=sn}
C {lab_pin.sym} 2740 -30 0 1 {name=l414 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2820 -60 0 0 {name=Cn5_4 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l415 lab=sn}
C {lab_pin.sym} 2820 -30 0 1 {name=l416 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2900 -60 0 0 {name=Cn5_5 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -90 0 1 {name=l417 lab=sn}
C {lab_pin.sym} 2900 -30 0 1 {name=l418 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2980 -60 0 0 {name=Cn5_6 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 -90 0 1 {name=l419 lab=sn}
C {lab_pin.sym} 2980 -30 0 1 {name=l420 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 3060 -60 0 0 {name=Cn5_7 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 -90 0 1 {name=l421 lab=sn}
C {lab_pin.sym} 3060 -30 0 1 {name=l422 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2500 30 0 0 {name=Cn5_8 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 0 0 1 {name=l423 lab=sn}
C {lab_pin.sym} 2500 60 0 1 {name=l424 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2580 30 0 0 {name=Cn5_9 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 1 {name=l425 lab=sn}
C {lab_pin.sym} 2580 60 0 1 {name=l426 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2660 30 0 0 {name=Cn5_10 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 0 0 1 {name=l427 lab=sn}
C {lab_pin.sym} 2660 60 0 1 {name=l428 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2740 30 0 0 {name=Cn5_11 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 0 0 1 {name=l429 lab=sn}
C {lab_pin.sym} 2740 60 0 1 {name=l430 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2820 30 0 0 {name=Cn5_12 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 0 0 1 {name=l431 lab=sn}
C {lab_pin.sym} 2820 60 0 1 {name=l432 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2900 30 0 0 {name=Cn5_13 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 0 0 1 {name=l433 lab=sn}
C {lab_pin.sym} 2900 60 0 1 {name=l434 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2980 30 0 0 {name=Cn5_14 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 1 {name=l435 lab=sn}
C {lab_pin.sym} 2980 60 0 1 {name=l436 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 3060 30 0 0 {name=Cn5_15 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 0 0 1 {name=l437 lab=sn}
C {lab_pin.sym} 3060 60 0 1 {name=l438 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2500 120 0 0 {name=Cn5_16 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 90 0 1 {name=l439 lab=sn}
C {lab_pin.sym} 2500 150 0 1 {name=l440 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2580 120 0 0 {name=Cn5_17 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 90 0 1 {name=l441 lab=sn}
C {lab_pin.sym} 2580 150 0 1 {name=l442 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2660 120 0 0 {name=Cn5_18 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 90 0 1 {name=l443 lab=sn}
C {lab_pin.sym} 2660 150 0 1 {name=l444 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2740 120 0 0 {name=Cn5_19 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 90 0 1 {name=l445 lab=sn}
C {lab_pin.sym} 2740 150 0 1 {name=l446 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2820 120 0 0 {name=Cn5_20 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l447 lab=sn}
C {lab_pin.sym} 2820 150 0 1 {name=l448 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2900 120 0 0 {name=Cn5_21 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 90 0 1 {name=l449 lab=sn}
C {lab_pin.sym} 2900 150 0 1 {name=l450 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2980 120 0 0 {name=Cn5_22 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 90 0 1 {name=l451 lab=sn}
C {lab_pin.sym} 2980 150 0 1 {name=l452 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 3060 120 0 0 {name=Cn5_23 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 90 0 1 {name=l453 lab=sn}
C {lab_pin.sym} 3060 150 0 1 {name=l454 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2500 210 0 0 {name=Cn5_24 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 180 0 1 {name=l455 lab=sn}
C {lab_pin.sym} 2500 240 0 1 {name=l456 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2580 210 0 0 {name=Cn5_25 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 180 0 1 {name=l457 lab=sn}
C {lab_pin.sym} 2580 240 0 1 {name=l458 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2660 210 0 0 {name=Cn5_26 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 180 0 1 {name=l459 lab=sn}
C {lab_pin.sym} 2660 240 0 1 {name=l460 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2740 210 0 0 {name=Cn5_27 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 180 0 1 {name=l461 lab=sn}
C {lab_pin.sym} 2740 240 0 1 {name=l462 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2820 210 0 0 {name=Cn5_28 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 180 0 1 {name=l463 lab=sn}
C {lab_pin.sym} 2820 240 0 1 {name=l464 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2900 210 0 0 {name=Cn5_29 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 180 0 1 {name=l465 lab=sn}
C {lab_pin.sym} 2900 240 0 1 {name=l466 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 2980 210 0 0 {name=Cn5_30 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 180 0 1 {name=l467 lab=sn}
C {lab_pin.sym} 2980 240 0 1 {name=l468 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 3060 210 0 0 {name=Cn5_31 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 180 0 1 {name=l469 lab=sn}
C {lab_pin.sym} 3060 240 0 1 {name=l470 lab=q5}
C {sg13g2_pr/cap_cmim.sym} 3220 -60 0 0 {name=Cn0_0 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 1 {name=l471 lab=sn}
C {lab_pin.sym} 3220 -30 0 1 {name=l472 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3300 -60 0 0 {name=Cn0_1 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -90 0 1 {name=l473 lab=sn}
C {lab_pin.sym} 3300 -30 0 1 {name=l474 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3380 -60 0 0 {name=Cn0_2 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3380 -90 0 1 {name=l475 lab=sn}
C {lab_pin.sym} 3380 -30 0 1 {name=l476 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3460 -60 0 0 {name=Cn0_3 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 -90 0 1 {name=l477 lab=sn}
C {lab_pin.sym} 3460 -30 0 1 {name=l478 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3540 -60 0 0 {name=Cn0_4 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3540 -90 0 1 {name=l479 lab=sn}
C {lab_pin.sym} 3540 -30 0 1 {name=l480 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3620 -60 0 0 {name=Cn0_5 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 -90 0 1 {name=l481 lab=sn}
C {lab_pin.sym} 3620 -30 0 1 {name=l482 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3700 -60 0 0 {name=Cn0_6 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -90 0 1 {name=l483 lab=sn}
C {lab_pin.sym} 3700 -30 0 1 {name=l484 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3780 -60 0 0 {name=Cn0_7 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3780 -90 0 1 {name=l485 lab=sn}
C {lab_pin.sym} 3780 -30 0 1 {name=l486 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3220 30 0 0 {name=Cn0_8 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 0 0 1 {name=l487 lab=sn}
C {lab_pin.sym} 3220 60 0 1 {name=l488 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3300 30 0 0 {name=Cn0_9 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 0 0 1 {name=l489 lab=sn}
C {lab_pin.sym} 3300 60 0 1 {name=l490 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3380 30 0 0 {name=Cn0_10 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3380 0 0 1 {name=l491 lab=sn}
C {lab_pin.sym} 3380 60 0 1 {name=l492 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3460 30 0 0 {name=Cn0_11 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 0 0 1 {name=l493 lab=sn}
C {lab_pin.sym} 3460 60 0 1 {name=l494 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3540 30 0 0 {name=Cn0_12 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3540 0 0 1 {name=l495 lab=sn}
C {lab_pin.sym} 3540 60 0 1 {name=l496 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3620 30 0 0 {name=Cn0_13 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 0 0 1 {name=l497 lab=sn}
C {lab_pin.sym} 3620 60 0 1 {name=l498 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3700 30 0 0 {name=Cn0_14 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 0 0 1 {name=l499 lab=sn}
C {lab_pin.sym} 3700 60 0 1 {name=l500 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3780 30 0 0 {name=Cn0_15 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3780 0 0 1 {name=l501 lab=sn}
C {lab_pin.sym} 3780 60 0 1 {name=l502 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3220 120 0 0 {name=Cn0_16 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l503 lab=sn}
C {lab_pin.sym} 3220 150 0 1 {name=l504 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3300 120 0 0 {name=Cn0_17 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 90 0 1 {name=l505 lab=sn}
C {lab_pin.sym} 3300 150 0 1 {name=l506 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3380 120 0 0 {name=Cn0_18 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3380 90 0 1 {name=l507 lab=sn}
C {lab_pin.sym} 3380 150 0 1 {name=l508 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3460 120 0 0 {name=Cn0_19 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 90 0 1 {name=l509 lab=sn}
C {lab_pin.sym} 3460 150 0 1 {name=l510 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3540 120 0 0 {name=Cn0_20 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3540 90 0 1 {name=l511 lab=sn}
C {lab_pin.sym} 3540 150 0 1 {name=l512 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3620 120 0 0 {name=Cn0_21 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 90 0 1 {name=l513 lab=sn}
C {lab_pin.sym} 3620 150 0 1 {name=l514 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3700 120 0 0 {name=Cn0_22 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 90 0 1 {name=l515 lab=sn}
C {lab_pin.sym} 3700 150 0 1 {name=l516 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3780 120 0 0 {name=Cn0_23 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3780 90 0 1 {name=l517 lab=sn}
C {lab_pin.sym} 3780 150 0 1 {name=l518 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3220 210 0 0 {name=Cn0_24 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 180 0 1 {name=l519 lab=sn}
C {lab_pin.sym} 3220 240 0 1 {name=l520 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3300 210 0 0 {name=Cn0_25 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 180 0 1 {name=l521 lab=sn}
C {lab_pin.sym} 3300 240 0 1 {name=l522 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3380 210 0 0 {name=Cn0_26 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3380 180 0 1 {name=l523 lab=sn}
C {lab_pin.sym} 3380 240 0 1 {name=l524 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3460 210 0 0 {name=Cn0_27 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 180 0 1 {name=l525 lab=sn}
C {lab_pin.sym} 3460 240 0 1 {name=l526 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3540 210 0 0 {name=Cn0_28 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3540 180 0 1 {name=l527 lab=sn}
C {lab_pin.sym} 3540 240 0 1 {name=l528 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3620 210 0 0 {name=Cn0_29 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 180 0 1 {name=l529 lab=sn}
C {lab_pin.sym} 3620 240 0 1 {name=l530 lab=dac_lo}
C {sg13g2_pr/cap_cmim.sym} 3700 210 0 0 {name=Cn0_30 model=cap_cmim w=1.32e-6 l=1.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 180 0 1 {name=l531 lab=sn}
C {lab_pin.sym} 3700 240 0 1 {name=l532 lab=dac_lo}
T {unit 1.32 um square, 2.8 fF, 63 per node, sn fixed at 32} 0 400 0 0 0.3 0.3 {}
T {rest of sn array, parked at dac_lo} 3220 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -200 0 0 {name=C_sp model=cparasitic C=10f spiceprefix=X}
T {array wire} -170 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -230 0 1 {name=l533 lab=sp}
C {lab_pin.sym} -200 -170 0 1 {name=l534 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -60 0 0 {name=C_sn model=cparasitic C=10f spiceprefix=X}
T {array wire} -170 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -90 0 1 {name=l535 lab=sn}
C {lab_pin.sym} -200 -30 0 1 {name=l536 lab=vss}
