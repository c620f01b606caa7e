v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {op side} -600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l1 lab=cmfb}
C {lab_pin.sym} 600 30 0 0 {name=l2 lab=op}
T {sense cap, hold load} 645 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=ap}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=bp}
T {equal to sense cap, fast start} 45 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MN1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l5 lab=ap}
C {lab_pin.sym} -420 -150 0 0 {name=l6 lab=phi}
C {lab_pin.sym} -380 -120 0 1 {name=l7 lab=cmfb}
C {lab_pin.sym} -380 -150 0 1 {name=l8 lab=vss}
T {nmos only, pmos would be off at 0.3 v} -355 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MN5p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l9 lab=cmfb}
C {lab_pin.sym} -220 -150 0 0 {name=l10 lab=phi_b}
C {lab_pin.sym} -180 -120 0 1 {name=l11 lab=cmfb}
C {lab_pin.sym} -180 -150 0 1 {name=l12 lab=vss}
T {dummy, cancels injection} -155 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MN2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l13 lab=bp}
C {lab_pin.sym} -420 150 0 0 {name=l14 lab=phi}
C {lab_pin.sym} -380 180 0 1 {name=l15 lab=op}
C {lab_pin.sym} -380 150 0 1 {name=l16 lab=vss}
T {track} -355 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 150 0 0 {name=MP2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 180 0 1 {name=l17 lab=bp}
C {lab_pin.sym} -220 150 0 0 {name=l18 lab=phi_b}
C {lab_pin.sym} -180 120 0 1 {name=l19 lab=op}
C {lab_pin.sym} -180 150 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=MN3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 230 -300 0 0 {name=l22 lab=phi_b}
C {lab_pin.sym} 270 -270 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 270 -300 0 1 {name=l24 lab=vss}
T {hold} 295 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 230 300 0 0 {name=l26 lab=phi_b}
C {lab_pin.sym} 270 330 0 1 {name=l27 lab=vcmo}
C {lab_pin.sym} 270 300 0 1 {name=l28 lab=vss}
T {hold} 295 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MP4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l29 lab=bp}
C {lab_pin.sym} 430 300 0 0 {name=l30 lab=phi}
C {lab_pin.sym} 470 270 0 1 {name=l31 lab=vcmo}
C {lab_pin.sym} 470 300 0 1 {name=l32 lab=vdd}
T {om side} -600 550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C1m model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l33 lab=cmfb}
C {lab_pin.sym} 600 830 0 0 {name=l34 lab=om}
T {sense cap, hold load} 645 785 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2m model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l35 lab=am}
C {lab_pin.sym} 0 830 0 0 {name=l36 lab=bm}
T {equal to sense cap, fast start} 45 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 650 0 0 {name=MN1m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 620 0 1 {name=l37 lab=am}
C {lab_pin.sym} -420 650 0 0 {name=l38 lab=phi}
C {lab_pin.sym} -380 680 0 1 {name=l39 lab=cmfb}
C {lab_pin.sym} -380 650 0 1 {name=l40 lab=vss}
T {nmos only, pmos would be off at 0.3 v} -355 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 650 0 0 {name=MN5m l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 620 0 1 {name=l41 lab=cmfb}
C {lab_pin.sym} -220 650 0 0 {name=l42 lab=phi_b}
C {lab_pin.sym} -180 680 0 1 {name=l43 lab=cmfb}
C {lab_pin.sym} -180 650 0 1 {name=l44 lab=vss}
T {dummy, cancels injection} -155 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 950 0 0 {name=MN2m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 920 0 1 {name=l45 lab=bm}
C {lab_pin.sym} -420 950 0 0 {name=l46 lab=phi}
C {lab_pin.sym} -380 980 0 1 {name=l47 lab=om}
C {lab_pin.sym} -380 950 0 1 {name=l48 lab=vss}
T {track} -355 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 950 0 0 {name=MP2m l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 980 0 1 {name=l49 lab=bm}
C {lab_pin.sym} -220 950 0 0 {name=l50 lab=phi_b}
C {lab_pin.sym} -180 920 0 1 {name=l51 lab=om}
C {lab_pin.sym} -180 950 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MN3m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l53 lab=am}
C {lab_pin.sym} 230 500 0 0 {name=l54 lab=phi_b}
C {lab_pin.sym} 270 530 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 270 500 0 1 {name=l56 lab=vss}
T {hold} 295 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1100 0 0 {name=MN4m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1070 0 1 {name=l57 lab=bm}
C {lab_pin.sym} 230 1100 0 0 {name=l58 lab=phi_b}
C {lab_pin.sym} 270 1130 0 1 {name=l59 lab=vcmo}
C {lab_pin.sym} 270 1100 0 1 {name=l60 lab=vss}
T {hold} 295 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=MP4m l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1130 0 1 {name=l61 lab=bm}
C {lab_pin.sym} 430 1100 0 0 {name=l62 lab=phi}
C {lab_pin.sym} 470 1070 0 1 {name=l63 lab=vcmo}
C {lab_pin.sym} 470 1100 0 1 {name=l64 lab=vdd}
C {iopin.sym} -1000 -300 0 0 {name=p65 lab=vdd}
C {iopin.sym} -1000 -240 0 0 {name=p66 lab=vss}
C {ipin.sym} -1000 -180 0 0 {name=p67 lab=op}
C {ipin.sym} -1000 -120 0 0 {name=p68 lab=om}
C {ipin.sym} -1000 -60 0 0 {name=p69 lab=vcmo}
C {opin.sym} -1000 0 0 0 {name=p70 lab=cmfb}
C {ipin.sym} -1000 60 0 0 {name=p71 lab=phi}
C {ipin.sym} -1000 120 0 0 {name=p72 lab=phi_b}
C {ipin.sym} -1000 180 0 0 {name=p73 lab=vbn}
