v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=xp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=xn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=sp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=sn}
C {opin.sym} -600 -280 0 0 {name=p7 lab=op}
C {opin.sym} -600 -260 0 0 {name=p8 lab=om}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vref}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=bp}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=flip}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=flip_b}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=ors}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=ors_b}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=cal}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=cal_b}
T {sampling capacitors} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=36.4e-6 l=36.4e-6 m=1 spiceprefix=X}
T {2.0 pf, top plate on the summing node} 30 -465 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=sp}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=C2 model=cap_cmim w=36.4e-6 l=36.4e-6 m=1 spiceprefix=X}
T {2.0 pf, matched to c1} 30 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -280 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 0 -220 0 1 {name=l4 lab=xn}
T {bottom-plate switches} 300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M1 l=0.13e-6 w=2e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the sampling instant, 1.7 kohm at ss_cold} 330 -465 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=vcmi}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M2 l=0.13e-6 w=2e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to m1} 330 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -280 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 320 -220 0 1 {name=l11 lab=vcmi}
C {lab_pin.sym} 320 -250 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M13 l=0.13e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sp to sn in track, 0.32 kohm at ss_cold, cuts the dm swing of the summing nodes} 330 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -630 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 280 -600 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 320 -570 0 1 {name=l67 lab=sn}
C {lab_pin.sym} 320 -600 0 1 {name=l68 lab=vss}
T {flip switches} 650 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -400 0 0 {name=M3 l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {under 2.5 kohm at 0.55 v, ss_cold} 680 -465 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -430 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 630 -400 0 0 {name=l14 lab=flip}
C {lab_pin.sym} 670 -370 0 1 {name=l15 lab=op}
C {lab_pin.sym} 670 -400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -400 0 0 {name=M4 l=0.13e-6 w=80e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal share near mid-rail} 980 -465 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 -430 0 1 {name=l17 lab=op}
C {lab_pin.sym} 930 -400 0 0 {name=l18 lab=flip_b}
C {lab_pin.sym} 970 -370 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 970 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -250 0 0 {name=M5 l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -280 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 630 -250 0 0 {name=l22 lab=flip}
C {lab_pin.sym} 670 -220 0 1 {name=l23 lab=om}
C {lab_pin.sym} 670 -250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -250 0 0 {name=M6 l=0.13e-6 w=80e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -280 0 1 {name=l25 lab=om}
C {lab_pin.sym} 930 -250 0 0 {name=l26 lab=flip_b}
C {lab_pin.sym} 970 -220 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 970 -250 0 1 {name=l28 lab=vdd}
T {output short in track} 650 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=M7 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {only equalizes, tens of kohm is enough} 680 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -30 0 1 {name=l29 lab=op}
C {lab_pin.sym} 630 0 0 0 {name=l30 lab=ors}
C {lab_pin.sym} 670 30 0 1 {name=l31 lab=om}
C {lab_pin.sym} 670 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=M8 l=0.13e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l33 lab=om}
C {lab_pin.sym} 930 0 0 0 {name=l34 lab=ors_b}
C {lab_pin.sym} 970 30 0 1 {name=l35 lab=op}
C {lab_pin.sym} 970 0 0 1 {name=l36 lab=vdd}
T {calibration short to vref} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.13e-6 w=12e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {under 7 kohm, 0.05 mv in track} 30 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M10 l=0.13e-6 w=24e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=vref}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=cal_b}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M11 l=0.13e-6 w=12e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l45 lab=xn}
C {lab_pin.sym} -20 150 0 0 {name=l46 lab=cal}
C {lab_pin.sym} 20 180 0 1 {name=l47 lab=vref}
C {lab_pin.sym} 20 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M12 l=0.13e-6 w=24e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 280 150 0 0 {name=l50 lab=cal_b}
C {lab_pin.sym} 320 180 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 320 150 0 1 {name=l52 lab=vdd}
T {wire loads} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
T {summing node wiring} 30 315 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 350 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 0 410 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 380 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 150 350 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 150 410 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 380 0 0 {name=C5 model=cparasitic C=60f spiceprefix=X}
T {mim bottom plate and wiring} 330 315 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 350 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 300 410 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 380 0 0 {name=C6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 450 350 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 450 410 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 380 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 600 350 0 1 {name=l61 lab=op}
C {lab_pin.sym} 600 410 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 380 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 750 350 0 1 {name=l63 lab=om}
C {lab_pin.sym} 750 410 0 1 {name=l64 lab=vss}
