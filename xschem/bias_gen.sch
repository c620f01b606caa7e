v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -280 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1200 -220 0 0 {name=p4 lab=pd}
C {opin.sym} -1200 -160 0 0 {name=p5 lab=vbp}
C {opin.sym} -1200 -100 0 0 {name=p6 lab=vbn}
C {opin.sym} -1200 -40 0 0 {name=p7 lab=vxr}
C {opin.sym} -1200 20 0 0 {name=p8 lab=vyr}
T {power-down} -800 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter, minimum} -770 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -300 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -780 -270 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} -780 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd inverter, minimum} -770 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} -820 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -780 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -780 0 0 1 {name=l8 lab=vss}
T {input diode} -400 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series switch, pmos keeps ibias low} -370 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -230 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -420 -200 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -380 -170 0 1 {name=l11 lab=vbc}
C {lab_pin.sym} -380 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN10 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level for the leg cascode} 30 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=vbc}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=vbc}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dumps ibias in pd} -370 35 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 70 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -420 100 0 0 {name=l18 lab=pd}
C {lab_pin.sym} -380 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of the ota sinks} 30 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd clamp} 230 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {pmos bias} 500 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP5 l=0.5u w=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {density of the ota sources} 530 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 520 -270 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 520 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd clamp} 730 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 720 -270 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 720 -300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MN11 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN10, holds MN7 at vbn} 530 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -80 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 480 -50 0 0 {name=l38 lab=vbc}
C {lab_pin.sym} 520 -20 0 1 {name=l39 lab=n7}
C {lab_pin.sym} 520 -50 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MN7 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 ua} 530 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 120 0 1 {name=l41 lab=n7}
C {lab_pin.sym} 480 150 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 520 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l44 lab=vss}
T {cascode references} 1000 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP8 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 ua} 1030 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1020 -270 0 1 {name=l47 lab=vxr}
C {lab_pin.sym} 1020 -300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R1 w=0.5u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sink vds near 0.17 v} 1030 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 70 0 1 {name=l49 lab=vxr}
C {lab_pin.sym} 1000 130 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R2 w=0.5u l=66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {source vsd near 0.16 v} 1430 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1400 -270 0 1 {name=l52 lab=vyr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MN9 l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 ua} 1410 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 70 0 1 {name=l53 lab=vyr}
C {lab_pin.sym} 1360 100 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1400 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1400 100 0 1 {name=l56 lab=vss}
