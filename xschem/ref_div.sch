v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -850 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 900 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -700 0 0 {name=p3 lab=vref}
C {ipin.sym} -600 -650 0 0 {name=p4 lab=pd}
C {opin.sym} 700 -700 0 0 {name=p5 lab=vcmi}
C {opin.sym} 700 -650 0 0 {name=p6 lab=vcmo}
C {opin.sym} 700 -600 0 0 {name=p7 lab=dac_lo}
C {opin.sym} 700 -550 0 0 {name=p8 lab=dac_hi}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=R1 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {12 equal units, 0.6 V / 75k} 30 -705 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -670 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 0 -610 0 1 {name=l2 lab=vcmo}
C {sg13g2_pr/rppd.sym} 0 -530 0 0 {name=R2 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {five units, vcmo to vcmi} 30 -595 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -560 0 1 {name=l3 lab=vcmo}
C {lab_pin.sym} 0 -500 0 1 {name=l4 lab=n1}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R3 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 0 -390 0 1 {name=l6 lab=n2}
C {sg13g2_pr/rppd.sym} 0 -310 0 0 {name=R4 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -340 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 0 -280 0 1 {name=l8 lab=n3}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R5 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l9 lab=n3}
C {lab_pin.sym} 0 -170 0 1 {name=l10 lab=n4}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=R6 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -120 0 1 {name=l11 lab=n4}
C {lab_pin.sym} 0 -60 0 1 {name=l12 lab=vcmi}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R7 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {one unit, vcmi to dac_lo} 30 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -10 0 1 {name=l13 lab=vcmi}
C {lab_pin.sym} 0 50 0 1 {name=l14 lab=dac_lo}
C {sg13g2_pr/rppd.sym} 0 130 0 0 {name=R8 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {five units to the switch} 30 65 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 100 0 1 {name=l15 lab=dac_lo}
C {lab_pin.sym} 0 160 0 1 {name=l16 lab=n5}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R9 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 1 {name=l17 lab=n5}
C {lab_pin.sym} 0 270 0 1 {name=l18 lab=n6}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R10 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 320 0 1 {name=l19 lab=n6}
C {lab_pin.sym} 0 380 0 1 {name=l20 lab=n7}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R11 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 1 {name=l21 lab=n7}
C {lab_pin.sym} 0 490 0 1 {name=l22 lab=n8}
C {sg13g2_pr/rppd.sym} 0 570 0 0 {name=R12 w=0.5e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 540 0 1 {name=l23 lab=n8}
C {lab_pin.sym} 0 600 0 1 {name=l24 lab=bot}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 730 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in pd, wide for low ron} 10 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 700 0 1 {name=l25 lab=bot}
C {lab_pin.sym} -40 730 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 0 760 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 0 730 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter} -370 -515 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -480 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -420 -450 0 0 {name=l30 lab=pd}
C {lab_pin.sym} -380 -420 0 1 {name=l31 lab=pdb}
C {lab_pin.sym} -380 -450 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -350 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -380 0 1 {name=l33 lab=pdb}
C {lab_pin.sym} -420 -350 0 0 {name=l34 lab=pd}
C {lab_pin.sym} -380 -320 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -380 -350 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 250 -640 0 0 {name=R13 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {no dc current, isolates the dac kick} 280 -705 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -670 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 250 -610 0 1 {name=l38 lab=dac_hi}
C {sg13g2_pr/cap_cmim.sym} 250 -480 0 0 {name=C1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
T {5 pF, dac step charge} 280 -545 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -510 0 1 {name=l39 lab=dac_hi}
C {lab_pin.sym} 250 -450 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -480 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF, cmfb refresh} 480 -545 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 -510 0 1 {name=l41 lab=vcmo}
C {lab_pin.sym} 450 -450 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=C3 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
T {10 pF, bottom plates each track,} 280 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -230 0 1 {name=l43 lab=vcmi}
C {lab_pin.sym} 250 -170 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=C4 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
T {smaller to settle within startup} 480 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 -230 0 1 {name=l45 lab=vcmi}
C {lab_pin.sym} 450 -170 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=C5 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
T {5 pF, dac return charge} 280 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 70 0 1 {name=l47 lab=dac_lo}
C {lab_pin.sym} 250 130 0 1 {name=l48 lab=vss}
