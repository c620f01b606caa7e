v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=xp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=xn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=release}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=kick}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=transfer_a}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=transfer_b}
C {ipin.sym} -600 0 0 0 {name=p11 lab=down_a}
C {ipin.sym} -600 40 0 0 {name=p12 lab=down_b}
C {ipin.sym} -600 80 0 0 {name=p13 lab=up_a}
C {ipin.sym} -600 120 0 0 {name=p14 lab=up_b}
C {ipin.sym} -600 160 0 0 {name=p15 lab=select_a}
C {ipin.sym} -600 200 0 0 {name=p16 lab=select_b}
T {last clock drivers} -300 -560 0 0 0.40 0.40 {}
T {switch p} 900 -120 0 0 0.40 0.40 {}
T {branch a} 1180 -80 0 0 0.40 0.40 {}
T {branch b} 1740 -80 0 0 0.40 0.40 {}
T {switch n} 900 2080 0 0 0.40 0.40 {}
T {branch a} 1180 2120 0 0 0.40 0.40 {}
T {branch b} 1740 2120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 0 {name=Mdrel1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small first stage} -360 -555 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -480 0 0 {name=l2 lab=release}
C {lab_pin.sym} -280 -450 0 1 {name=l3 lab=rel_i}
C {lab_pin.sym} -280 -480 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -310 0 0 {name=Mdrel1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -340 0 1 {name=l5 lab=rel_i}
C {lab_pin.sym} -320 -310 0 0 {name=l6 lab=release}
C {lab_pin.sym} -280 -280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -310 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -140 0 0 {name=Mdrel2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both switches} -360 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -140 0 0 {name=l10 lab=rel_i}
C {lab_pin.sym} -280 -110 0 1 {name=l11 lab=rel}
C {lab_pin.sym} -280 -140 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 30 0 0 {name=Mdrel2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 0 0 1 {name=l13 lab=rel}
C {lab_pin.sym} -320 30 0 0 {name=l14 lab=rel_i}
C {lab_pin.sym} -280 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=Mdkq1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -320 200 0 0 {name=l18 lab=kick}
C {lab_pin.sym} -280 230 0 1 {name=l19 lab=kq_i}
C {lab_pin.sym} -280 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 370 0 0 {name=Mdkq1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 340 0 1 {name=l21 lab=kq_i}
C {lab_pin.sym} -320 370 0 0 {name=l22 lab=kick}
C {lab_pin.sym} -280 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 370 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 540 0 0 {name=Mdkq2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -320 540 0 0 {name=l26 lab=kq_i}
C {lab_pin.sym} -280 570 0 1 {name=l27 lab=kq}
C {lab_pin.sym} -280 540 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 710 0 0 {name=Mdkq2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 680 0 1 {name=l29 lab=kq}
C {lab_pin.sym} -320 710 0 0 {name=l30 lab=kq_i}
C {lab_pin.sym} -280 740 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -280 710 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -480 0 0 {name=Mdkra1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -60 -480 0 0 {name=l34 lab=select_a}
C {lab_pin.sym} -20 -450 0 1 {name=l35 lab=kra_i}
C {lab_pin.sym} -20 -480 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -310 0 0 {name=Mdkra1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 1 {name=l37 lab=kra_i}
C {lab_pin.sym} -60 -310 0 0 {name=l38 lab=select_a}
C {lab_pin.sym} -20 -280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -20 -310 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -140 0 0 {name=Mdkra2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -60 -140 0 0 {name=l42 lab=kra_i}
C {lab_pin.sym} -20 -110 0 1 {name=l43 lab=kra}
C {lab_pin.sym} -20 -140 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 30 0 0 {name=Mdkra2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l45 lab=kra}
C {lab_pin.sym} -60 30 0 0 {name=l46 lab=kra_i}
C {lab_pin.sym} -20 60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 30 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 200 0 0 {name=Mdkrb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -60 200 0 0 {name=l50 lab=select_b}
C {lab_pin.sym} -20 230 0 1 {name=l51 lab=krb_i}
C {lab_pin.sym} -20 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 370 0 0 {name=Mdkrb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 1 {name=l53 lab=krb_i}
C {lab_pin.sym} -60 370 0 0 {name=l54 lab=select_b}
C {lab_pin.sym} -20 400 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -20 370 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 540 0 0 {name=Mdkrb2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -60 540 0 0 {name=l58 lab=krb_i}
C {lab_pin.sym} -20 570 0 1 {name=l59 lab=krb}
C {lab_pin.sym} -20 540 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 710 0 0 {name=Mdkrb2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 1 {name=l61 lab=krb}
C {lab_pin.sym} -60 710 0 0 {name=l62 lab=krb_i}
C {lab_pin.sym} -20 740 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -20 710 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -480 0 0 {name=Mddna1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 200 -480 0 0 {name=l66 lab=down_a}
C {lab_pin.sym} 240 -450 0 1 {name=l67 lab=dna_i}
C {lab_pin.sym} 240 -480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -310 0 0 {name=Mddna1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -340 0 1 {name=l69 lab=dna_i}
C {lab_pin.sym} 200 -310 0 0 {name=l70 lab=down_a}
C {lab_pin.sym} 240 -280 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 240 -310 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -140 0 0 {name=Mddna2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 200 -140 0 0 {name=l74 lab=dna_i}
C {lab_pin.sym} 240 -110 0 1 {name=l75 lab=dna}
C {lab_pin.sym} 240 -140 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 30 0 0 {name=Mddna2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l77 lab=dna}
C {lab_pin.sym} 200 30 0 0 {name=l78 lab=dna_i}
C {lab_pin.sym} 240 60 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=Mddnb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 200 200 0 0 {name=l82 lab=down_b}
C {lab_pin.sym} 240 230 0 1 {name=l83 lab=dnb_i}
C {lab_pin.sym} 240 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 370 0 0 {name=Mddnb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 340 0 1 {name=l85 lab=dnb_i}
C {lab_pin.sym} 200 370 0 0 {name=l86 lab=down_b}
C {lab_pin.sym} 240 400 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 240 370 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 540 0 0 {name=Mddnb2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 510 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 200 540 0 0 {name=l90 lab=dnb_i}
C {lab_pin.sym} 240 570 0 1 {name=l91 lab=dnb}
C {lab_pin.sym} 240 540 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 710 0 0 {name=Mddnb2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 680 0 1 {name=l93 lab=dnb}
C {lab_pin.sym} 200 710 0 0 {name=l94 lab=dnb_i}
C {lab_pin.sym} 240 740 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 240 710 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -480 0 0 {name=Mdxa1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 460 -480 0 0 {name=l98 lab=transfer_a}
C {lab_pin.sym} 500 -450 0 1 {name=l99 lab=xa_b}
C {lab_pin.sym} 500 -480 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -310 0 0 {name=Mdxa1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -340 0 1 {name=l101 lab=xa_b}
C {lab_pin.sym} 460 -310 0 0 {name=l102 lab=transfer_a}
C {lab_pin.sym} 500 -280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 -310 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -140 0 0 {name=Mdxa2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complements for tgates} 420 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 460 -140 0 0 {name=l106 lab=xa_b}
C {lab_pin.sym} 500 -110 0 1 {name=l107 lab=xa}
C {lab_pin.sym} 500 -140 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 30 0 0 {name=Mdxa2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l109 lab=xa}
C {lab_pin.sym} 460 30 0 0 {name=l110 lab=xa_b}
C {lab_pin.sym} 500 60 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 500 30 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=Mdxb1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l114 lab=transfer_b}
C {lab_pin.sym} 500 230 0 1 {name=l115 lab=xb_b}
C {lab_pin.sym} 500 200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 370 0 0 {name=Mdxb1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 340 0 1 {name=l117 lab=xb_b}
C {lab_pin.sym} 460 370 0 0 {name=l118 lab=transfer_b}
C {lab_pin.sym} 500 400 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 500 370 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 540 0 0 {name=Mdxb2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 460 540 0 0 {name=l122 lab=xb_b}
C {lab_pin.sym} 500 570 0 1 {name=l123 lab=xb}
C {lab_pin.sym} 500 540 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 710 0 0 {name=Mdxb2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 680 0 1 {name=l125 lab=xb}
C {lab_pin.sym} 460 710 0 0 {name=l126 lab=xb_b}
C {lab_pin.sym} 500 740 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 500 710 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 0 {name=Mdua1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -510 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 720 -480 0 0 {name=l130 lab=up_a}
C {lab_pin.sym} 760 -450 0 1 {name=l131 lab=ua_b}
C {lab_pin.sym} 760 -480 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -310 0 0 {name=Mdua1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -340 0 1 {name=l133 lab=ua_b}
C {lab_pin.sym} 720 -310 0 0 {name=l134 lab=up_a}
C {lab_pin.sym} 760 -280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 760 -310 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -140 0 0 {name=Mdua2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 720 -140 0 0 {name=l138 lab=ua_b}
C {lab_pin.sym} 760 -110 0 1 {name=l139 lab=ua}
C {lab_pin.sym} 760 -140 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 30 0 0 {name=Mdua2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 1 {name=l141 lab=ua}
C {lab_pin.sym} 720 30 0 0 {name=l142 lab=ua_b}
C {lab_pin.sym} 760 60 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 760 30 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=Mdub1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l146 lab=up_b}
C {lab_pin.sym} 760 230 0 1 {name=l147 lab=ub_b}
C {lab_pin.sym} 760 200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 370 0 0 {name=Mdub1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 340 0 1 {name=l149 lab=ub_b}
C {lab_pin.sym} 720 370 0 0 {name=l150 lab=up_b}
C {lab_pin.sym} 760 400 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 760 370 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 540 0 0 {name=Mdub2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 510 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 720 540 0 0 {name=l154 lab=ub_b}
C {lab_pin.sym} 760 570 0 1 {name=l155 lab=ub}
C {lab_pin.sym} 760 540 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 710 0 0 {name=Mdub2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 680 0 1 {name=l157 lab=ub}
C {lab_pin.sym} 720 710 0 0 {name=l158 lab=ub_b}
C {lab_pin.sym} 760 740 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 760 710 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Msw_p l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 840 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l161 lab=inp}
C {lab_pin.sym} 880 0 0 0 {name=l162 lab=g_p}
C {lab_pin.sym} 920 30 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=Mrel_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {releases g, precharges g to vdd} 840 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 1 {name=l165 lab=g_p}
C {lab_pin.sym} 880 220 0 0 {name=l166 lab=q_p}
C {lab_pin.sym} 920 250 0 1 {name=l167 lab=m_p}
C {lab_pin.sym} 920 220 0 1 {name=l168 lab=g_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=Mqa_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q follows g while a serves} 840 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 1 {name=l169 lab=g_p}
C {lab_pin.sym} 880 440 0 0 {name=l170 lab=ka_p}
C {lab_pin.sym} 920 470 0 1 {name=l171 lab=q_p}
C {lab_pin.sym} 920 440 0 1 {name=l172 lab=g_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=Mqb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l173 lab=g_p}
C {lab_pin.sym} 880 660 0 0 {name=l174 lab=kb_p}
C {lab_pin.sym} 920 690 0 1 {name=l175 lab=q_p}
C {lab_pin.sym} 920 660 0 1 {name=l176 lab=g_p}
C {sg13g2_pr/cap_cmim.sym} 900 880 0 0 {name=Cq_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {about 9x gate of mrel} 840 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 850 0 0 {name=l177 lab=q_p}
C {lab_pin.sym} 900 910 0 0 {name=l178 lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=Mm_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l180 lab=rel}
C {lab_pin.sym} 920 1130 0 1 {name=l181 lab=m_p}
C {lab_pin.sym} 920 1100 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=Mm_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l183 lab=m_p}
C {lab_pin.sym} 880 1320 0 0 {name=l184 lab=rel}
C {lab_pin.sym} 920 1350 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 920 1320 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1540 0 0 {name=Cwg_p model=cparasitic C=5f spiceprefix=X}
T {wire load} 840 1465 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1510 0 0 {name=l187 lab=g_p}
C {lab_pin.sym} 900 1570 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=Cba_p model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {k near 0.85} 1120 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -30 0 0 {name=l189 lab=ta_p}
C {lab_pin.sym} 1180 30 0 0 {name=l190 lab=ba_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 220 0 0 {name=Mxa_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transfer, sg rides on cb} 1120 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 190 0 1 {name=l191 lab=ta_p}
C {lab_pin.sym} 1160 220 0 0 {name=l192 lab=pa_p}
C {lab_pin.sym} 1200 250 0 1 {name=l193 lab=g_p}
C {lab_pin.sym} 1200 220 0 1 {name=l194 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 440 0 0 {name=Mspa_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate to max(t, g)} 1120 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 410 0 1 {name=l195 lab=ta_p}
C {lab_pin.sym} 1160 440 0 0 {name=l196 lab=g_p}
C {lab_pin.sym} 1200 470 0 1 {name=l197 lab=pa_p}
C {lab_pin.sym} 1200 440 0 1 {name=l198 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 660 0 0 {name=Msga_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 630 0 1 {name=l199 lab=g_p}
C {lab_pin.sym} 1160 660 0 0 {name=l200 lab=ta_p}
C {lab_pin.sym} 1200 690 0 1 {name=l201 lab=pa_p}
C {lab_pin.sym} 1200 660 0 1 {name=l202 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 880 0 0 {name=Mwpa_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to max(t, g)} 1120 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 850 0 1 {name=l203 lab=ta_p}
C {lab_pin.sym} 1160 880 0 0 {name=l204 lab=g_p}
C {lab_pin.sym} 1200 910 0 1 {name=l205 lab=wa_p}
C {lab_pin.sym} 1200 880 0 1 {name=l206 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1100 0 0 {name=Mwga_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l207 lab=g_p}
C {lab_pin.sym} 1160 1100 0 0 {name=l208 lab=ta_p}
C {lab_pin.sym} 1200 1130 0 1 {name=l209 lab=wa_p}
C {lab_pin.sym} 1200 1100 0 1 {name=l210 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1320 0 0 {name=Mwta_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to t while serving} 1120 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1290 0 1 {name=l211 lab=ta_p}
C {lab_pin.sym} 1160 1320 0 0 {name=l212 lab=pa_p}
C {lab_pin.sym} 1200 1350 0 1 {name=l213 lab=wa_p}
C {lab_pin.sym} 1200 1320 0 1 {name=l214 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1540 0 0 {name=Mra_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge over a whole period} 1120 1465 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1510 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1160 1540 0 0 {name=l216 lab=ra_p}
C {lab_pin.sym} 1200 1570 0 1 {name=l217 lab=ta_p}
C {lab_pin.sym} 1200 1540 0 1 {name=l218 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1760 0 0 {name=Mrta_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge gate follows t} 1120 1685 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1730 0 1 {name=l219 lab=ta_p}
C {lab_pin.sym} 1160 1760 0 0 {name=l220 lab=ka_p}
C {lab_pin.sym} 1200 1790 0 1 {name=l221 lab=ra_p}
C {lab_pin.sym} 1200 1760 0 1 {name=l222 lab=wa_p}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=Cra_p model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1400 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l223 lab=ra_p}
C {lab_pin.sym} 1460 30 0 0 {name=l224 lab=kra}
C {sg13g2_pr/cap_cmim.sym} 1460 220 0 0 {name=Cka_p model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1400 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 190 0 0 {name=l225 lab=pa_p}
C {lab_pin.sym} 1460 250 0 0 {name=l226 lab=ka_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 440 0 0 {name=Mkua_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k to vdd while idle} 1400 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 410 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1440 440 0 0 {name=l228 lab=xa}
C {lab_pin.sym} 1480 470 0 1 {name=l229 lab=ka_p}
C {lab_pin.sym} 1480 440 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=Mkna_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k to bottom plate} 1400 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 630 0 1 {name=l231 lab=ka_p}
C {lab_pin.sym} 1440 660 0 0 {name=l232 lab=xa}
C {lab_pin.sym} 1480 690 0 1 {name=l233 lab=ba_p}
C {lab_pin.sym} 1480 660 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 880 0 0 {name=Mkpa_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l235 lab=ka_p}
C {lab_pin.sym} 1440 880 0 0 {name=l236 lab=xa_b}
C {lab_pin.sym} 1480 910 0 1 {name=l237 lab=ba_p}
C {lab_pin.sym} 1480 880 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=Mda_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate pull-down} 1400 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1070 0 1 {name=l239 lab=ba_p}
C {lab_pin.sym} 1440 1100 0 0 {name=l240 lab=dna}
C {lab_pin.sym} 1480 1130 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1480 1100 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1320 0 0 {name=Mtna_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1400 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1290 0 1 {name=l243 lab=inp}
C {lab_pin.sym} 1440 1320 0 0 {name=l244 lab=ua}
C {lab_pin.sym} 1480 1350 0 1 {name=l245 lab=ba_p}
C {lab_pin.sym} 1480 1320 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1540 0 0 {name=Mtpa_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1510 0 1 {name=l247 lab=inp}
C {lab_pin.sym} 1440 1540 0 0 {name=l248 lab=ua_b}
C {lab_pin.sym} 1480 1570 0 1 {name=l249 lab=ba_p}
C {lab_pin.sym} 1480 1540 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1460 1760 0 0 {name=Cwta_p model=cparasitic C=3f spiceprefix=X}
T {wire load} 1400 1685 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1730 0 0 {name=l251 lab=ta_p}
C {lab_pin.sym} 1460 1790 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=Cbb_p model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {k near 0.85} 1680 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -30 0 0 {name=l253 lab=tb_p}
C {lab_pin.sym} 1740 30 0 0 {name=l254 lab=bb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 220 0 0 {name=Mxb_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transfer, sg rides on cb} 1680 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 190 0 1 {name=l255 lab=tb_p}
C {lab_pin.sym} 1720 220 0 0 {name=l256 lab=pb_p}
C {lab_pin.sym} 1760 250 0 1 {name=l257 lab=g_p}
C {lab_pin.sym} 1760 220 0 1 {name=l258 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 440 0 0 {name=Mspb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate to max(t, g)} 1680 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 410 0 1 {name=l259 lab=tb_p}
C {lab_pin.sym} 1720 440 0 0 {name=l260 lab=g_p}
C {lab_pin.sym} 1760 470 0 1 {name=l261 lab=pb_p}
C {lab_pin.sym} 1760 440 0 1 {name=l262 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 660 0 0 {name=Msgb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 630 0 1 {name=l263 lab=g_p}
C {lab_pin.sym} 1720 660 0 0 {name=l264 lab=tb_p}
C {lab_pin.sym} 1760 690 0 1 {name=l265 lab=pb_p}
C {lab_pin.sym} 1760 660 0 1 {name=l266 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 880 0 0 {name=Mwpb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to max(t, g)} 1680 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 850 0 1 {name=l267 lab=tb_p}
C {lab_pin.sym} 1720 880 0 0 {name=l268 lab=g_p}
C {lab_pin.sym} 1760 910 0 1 {name=l269 lab=wb_p}
C {lab_pin.sym} 1760 880 0 1 {name=l270 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1100 0 0 {name=Mwgb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1070 0 1 {name=l271 lab=g_p}
C {lab_pin.sym} 1720 1100 0 0 {name=l272 lab=tb_p}
C {lab_pin.sym} 1760 1130 0 1 {name=l273 lab=wb_p}
C {lab_pin.sym} 1760 1100 0 1 {name=l274 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1320 0 0 {name=Mwtb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to t while serving} 1680 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1290 0 1 {name=l275 lab=tb_p}
C {lab_pin.sym} 1720 1320 0 0 {name=l276 lab=pb_p}
C {lab_pin.sym} 1760 1350 0 1 {name=l277 lab=wb_p}
C {lab_pin.sym} 1760 1320 0 1 {name=l278 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1540 0 0 {name=Mrb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge over a whole period} 1680 1465 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1510 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1720 1540 0 0 {name=l280 lab=rb_p}
C {lab_pin.sym} 1760 1570 0 1 {name=l281 lab=tb_p}
C {lab_pin.sym} 1760 1540 0 1 {name=l282 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1760 0 0 {name=Mrtb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge gate follows t} 1680 1685 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1730 0 1 {name=l283 lab=tb_p}
C {lab_pin.sym} 1720 1760 0 0 {name=l284 lab=kb_p}
C {lab_pin.sym} 1760 1790 0 1 {name=l285 lab=rb_p}
C {lab_pin.sym} 1760 1760 0 1 {name=l286 lab=wb_p}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=Crb_p model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1960 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l287 lab=rb_p}
C {lab_pin.sym} 2020 30 0 0 {name=l288 lab=krb}
C {sg13g2_pr/cap_cmim.sym} 2020 220 0 0 {name=Ckb_p model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1960 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 190 0 0 {name=l289 lab=pb_p}
C {lab_pin.sym} 2020 250 0 0 {name=l290 lab=kb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 440 0 0 {name=Mkub_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k to vdd while idle} 1960 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 410 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 2000 440 0 0 {name=l292 lab=xb}
C {lab_pin.sym} 2040 470 0 1 {name=l293 lab=kb_p}
C {lab_pin.sym} 2040 440 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 660 0 0 {name=Mknb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k to bottom plate} 1960 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 630 0 1 {name=l295 lab=kb_p}
C {lab_pin.sym} 2000 660 0 0 {name=l296 lab=xb}
C {lab_pin.sym} 2040 690 0 1 {name=l297 lab=bb_p}
C {lab_pin.sym} 2040 660 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 880 0 0 {name=Mkpb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 850 0 1 {name=l299 lab=kb_p}
C {lab_pin.sym} 2000 880 0 0 {name=l300 lab=xb_b}
C {lab_pin.sym} 2040 910 0 1 {name=l301 lab=bb_p}
C {lab_pin.sym} 2040 880 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1100 0 0 {name=Mdb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate pull-down} 1960 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1070 0 1 {name=l303 lab=bb_p}
C {lab_pin.sym} 2000 1100 0 0 {name=l304 lab=dnb}
C {lab_pin.sym} 2040 1130 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 2040 1100 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1320 0 0 {name=Mtnb_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1960 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1290 0 1 {name=l307 lab=inp}
C {lab_pin.sym} 2000 1320 0 0 {name=l308 lab=ub}
C {lab_pin.sym} 2040 1350 0 1 {name=l309 lab=bb_p}
C {lab_pin.sym} 2040 1320 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1540 0 0 {name=Mtpb_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1510 0 1 {name=l311 lab=inp}
C {lab_pin.sym} 2000 1540 0 0 {name=l312 lab=ub_b}
C {lab_pin.sym} 2040 1570 0 1 {name=l313 lab=bb_p}
C {lab_pin.sym} 2040 1540 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2020 1760 0 0 {name=Cwtb_p model=cparasitic C=3f spiceprefix=X}
T {wire load} 1960 1685 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1730 0 0 {name=l315 lab=tb_p}
C {lab_pin.sym} 2020 1790 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=Msw_n l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 840 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2170 0 1 {name=l317 lab=inn}
C {lab_pin.sym} 880 2200 0 0 {name=l318 lab=g_n}
C {lab_pin.sym} 920 2230 0 1 {name=l319 lab=xn}
C {lab_pin.sym} 920 2200 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2420 0 0 {name=Mrel_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {releases g, precharges g to vdd} 840 2345 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2390 0 1 {name=l321 lab=g_n}
C {lab_pin.sym} 880 2420 0 0 {name=l322 lab=q_n}
C {lab_pin.sym} 920 2450 0 1 {name=l323 lab=m_n}
C {lab_pin.sym} 920 2420 0 1 {name=l324 lab=g_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2640 0 0 {name=Mqa_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q follows g while a serves} 840 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2610 0 1 {name=l325 lab=g_n}
C {lab_pin.sym} 880 2640 0 0 {name=l326 lab=ka_n}
C {lab_pin.sym} 920 2670 0 1 {name=l327 lab=q_n}
C {lab_pin.sym} 920 2640 0 1 {name=l328 lab=g_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=Mqb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l329 lab=g_n}
C {lab_pin.sym} 880 2860 0 0 {name=l330 lab=kb_n}
C {lab_pin.sym} 920 2890 0 1 {name=l331 lab=q_n}
C {lab_pin.sym} 920 2860 0 1 {name=l332 lab=g_n}
C {sg13g2_pr/cap_cmim.sym} 900 3080 0 0 {name=Cq_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {about 9x gate of mrel} 840 3005 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3050 0 0 {name=l333 lab=q_n}
C {lab_pin.sym} 900 3110 0 0 {name=l334 lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=Mm_np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 880 3300 0 0 {name=l336 lab=rel}
C {lab_pin.sym} 920 3330 0 1 {name=l337 lab=m_n}
C {lab_pin.sym} 920 3300 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3520 0 0 {name=Mm_nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3490 0 1 {name=l339 lab=m_n}
C {lab_pin.sym} 880 3520 0 0 {name=l340 lab=rel}
C {lab_pin.sym} 920 3550 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 920 3520 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3740 0 0 {name=Cwg_n model=cparasitic C=5f spiceprefix=X}
T {wire load} 840 3665 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3710 0 0 {name=l343 lab=g_n}
C {lab_pin.sym} 900 3770 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 2200 0 0 {name=Cba_n model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {k near 0.85} 1120 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2170 0 0 {name=l345 lab=ta_n}
C {lab_pin.sym} 1180 2230 0 0 {name=l346 lab=ba_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2420 0 0 {name=Mxa_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transfer, sg rides on cb} 1120 2345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2390 0 1 {name=l347 lab=ta_n}
C {lab_pin.sym} 1160 2420 0 0 {name=l348 lab=pa_n}
C {lab_pin.sym} 1200 2450 0 1 {name=l349 lab=g_n}
C {lab_pin.sym} 1200 2420 0 1 {name=l350 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2640 0 0 {name=Mspa_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate to max(t, g)} 1120 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2610 0 1 {name=l351 lab=ta_n}
C {lab_pin.sym} 1160 2640 0 0 {name=l352 lab=g_n}
C {lab_pin.sym} 1200 2670 0 1 {name=l353 lab=pa_n}
C {lab_pin.sym} 1200 2640 0 1 {name=l354 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2860 0 0 {name=Msga_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2830 0 1 {name=l355 lab=g_n}
C {lab_pin.sym} 1160 2860 0 0 {name=l356 lab=ta_n}
C {lab_pin.sym} 1200 2890 0 1 {name=l357 lab=pa_n}
C {lab_pin.sym} 1200 2860 0 1 {name=l358 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3080 0 0 {name=Mwpa_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to max(t, g)} 1120 3005 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3050 0 1 {name=l359 lab=ta_n}
C {lab_pin.sym} 1160 3080 0 0 {name=l360 lab=g_n}
C {lab_pin.sym} 1200 3110 0 1 {name=l361 lab=wa_n}
C {lab_pin.sym} 1200 3080 0 1 {name=l362 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3300 0 0 {name=Mwga_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 1 {name=l363 lab=g_n}
C {lab_pin.sym} 1160 3300 0 0 {name=l364 lab=ta_n}
C {lab_pin.sym} 1200 3330 0 1 {name=l365 lab=wa_n}
C {lab_pin.sym} 1200 3300 0 1 {name=l366 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3520 0 0 {name=Mwta_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to t while serving} 1120 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3490 0 1 {name=l367 lab=ta_n}
C {lab_pin.sym} 1160 3520 0 0 {name=l368 lab=pa_n}
C {lab_pin.sym} 1200 3550 0 1 {name=l369 lab=wa_n}
C {lab_pin.sym} 1200 3520 0 1 {name=l370 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3740 0 0 {name=Mra_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge over a whole period} 1120 3665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3710 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1160 3740 0 0 {name=l372 lab=ra_n}
C {lab_pin.sym} 1200 3770 0 1 {name=l373 lab=ta_n}
C {lab_pin.sym} 1200 3740 0 1 {name=l374 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3960 0 0 {name=Mrta_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge gate follows t} 1120 3885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3930 0 1 {name=l375 lab=ta_n}
C {lab_pin.sym} 1160 3960 0 0 {name=l376 lab=ka_n}
C {lab_pin.sym} 1200 3990 0 1 {name=l377 lab=ra_n}
C {lab_pin.sym} 1200 3960 0 1 {name=l378 lab=wa_n}
C {sg13g2_pr/cap_cmim.sym} 1460 2200 0 0 {name=Cra_n model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1400 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2170 0 0 {name=l379 lab=ra_n}
C {lab_pin.sym} 1460 2230 0 0 {name=l380 lab=kra}
C {sg13g2_pr/cap_cmim.sym} 1460 2420 0 0 {name=Cka_n model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1400 2345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2390 0 0 {name=l381 lab=pa_n}
C {lab_pin.sym} 1460 2450 0 0 {name=l382 lab=ka_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2640 0 0 {name=Mkua_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k to vdd while idle} 1400 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2610 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 1440 2640 0 0 {name=l384 lab=xa}
C {lab_pin.sym} 1480 2670 0 1 {name=l385 lab=ka_n}
C {lab_pin.sym} 1480 2640 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2860 0 0 {name=Mkna_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k to bottom plate} 1400 2785 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2830 0 1 {name=l387 lab=ka_n}
C {lab_pin.sym} 1440 2860 0 0 {name=l388 lab=xa}
C {lab_pin.sym} 1480 2890 0 1 {name=l389 lab=ba_n}
C {lab_pin.sym} 1480 2860 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3080 0 0 {name=Mkpa_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3050 0 1 {name=l391 lab=ka_n}
C {lab_pin.sym} 1440 3080 0 0 {name=l392 lab=xa_b}
C {lab_pin.sym} 1480 3110 0 1 {name=l393 lab=ba_n}
C {lab_pin.sym} 1480 3080 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3300 0 0 {name=Mda_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate pull-down} 1400 3225 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3270 0 1 {name=l395 lab=ba_n}
C {lab_pin.sym} 1440 3300 0 0 {name=l396 lab=dna}
C {lab_pin.sym} 1480 3330 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1480 3300 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3520 0 0 {name=Mtna_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1400 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3490 0 1 {name=l399 lab=inn}
C {lab_pin.sym} 1440 3520 0 0 {name=l400 lab=ua}
C {lab_pin.sym} 1480 3550 0 1 {name=l401 lab=ba_n}
C {lab_pin.sym} 1480 3520 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3740 0 0 {name=Mtpa_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3710 0 1 {name=l403 lab=inn}
C {lab_pin.sym} 1440 3740 0 0 {name=l404 lab=ua_b}
C {lab_pin.sym} 1480 3770 0 1 {name=l405 lab=ba_n}
C {lab_pin.sym} 1480 3740 0 1 {name=l406 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1460 3960 0 0 {name=Cwta_n model=cparasitic C=3f spiceprefix=X}
T {wire load} 1400 3885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 3930 0 0 {name=l407 lab=ta_n}
C {lab_pin.sym} 1460 3990 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 2200 0 0 {name=Cbb_n model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {k near 0.85} 1680 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 2170 0 0 {name=l409 lab=tb_n}
C {lab_pin.sym} 1740 2230 0 0 {name=l410 lab=bb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2420 0 0 {name=Mxb_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transfer, sg rides on cb} 1680 2345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 2390 0 1 {name=l411 lab=tb_n}
C {lab_pin.sym} 1720 2420 0 0 {name=l412 lab=pb_n}
C {lab_pin.sym} 1760 2450 0 1 {name=l413 lab=g_n}
C {lab_pin.sym} 1760 2420 0 1 {name=l414 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2640 0 0 {name=Mspb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate to max(t, g)} 1680 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 2610 0 1 {name=l415 lab=tb_n}
C {lab_pin.sym} 1720 2640 0 0 {name=l416 lab=g_n}
C {lab_pin.sym} 1760 2670 0 1 {name=l417 lab=pb_n}
C {lab_pin.sym} 1760 2640 0 1 {name=l418 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2860 0 0 {name=Msgb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 2830 0 1 {name=l419 lab=g_n}
C {lab_pin.sym} 1720 2860 0 0 {name=l420 lab=tb_n}
C {lab_pin.sym} 1760 2890 0 1 {name=l421 lab=pb_n}
C {lab_pin.sym} 1760 2860 0 1 {name=l422 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3080 0 0 {name=Mwpb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to max(t, g)} 1680 3005 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 3050 0 1 {name=l423 lab=tb_n}
C {lab_pin.sym} 1720 3080 0 0 {name=l424 lab=g_n}
C {lab_pin.sym} 1760 3110 0 1 {name=l425 lab=wb_n}
C {lab_pin.sym} 1760 3080 0 1 {name=l426 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3300 0 0 {name=Mwgb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3270 0 1 {name=l427 lab=g_n}
C {lab_pin.sym} 1720 3300 0 0 {name=l428 lab=tb_n}
C {lab_pin.sym} 1760 3330 0 1 {name=l429 lab=wb_n}
C {lab_pin.sym} 1760 3300 0 1 {name=l430 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3520 0 0 {name=Mwtb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well to t while serving} 1680 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 3490 0 1 {name=l431 lab=tb_n}
C {lab_pin.sym} 1720 3520 0 0 {name=l432 lab=pb_n}
C {lab_pin.sym} 1760 3550 0 1 {name=l433 lab=wb_n}
C {lab_pin.sym} 1760 3520 0 1 {name=l434 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3740 0 0 {name=Mrb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge over a whole period} 1680 3665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 3710 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 1720 3740 0 0 {name=l436 lab=rb_n}
C {lab_pin.sym} 1760 3770 0 1 {name=l437 lab=tb_n}
C {lab_pin.sym} 1760 3740 0 1 {name=l438 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3960 0 0 {name=Mrtb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge gate follows t} 1680 3885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 3930 0 1 {name=l439 lab=tb_n}
C {lab_pin.sym} 1720 3960 0 0 {name=l440 lab=kb_n}
C {lab_pin.sym} 1760 3990 0 1 {name=l441 lab=rb_n}
C {lab_pin.sym} 1760 3960 0 1 {name=l442 lab=wb_n}
C {sg13g2_pr/cap_cmim.sym} 2020 2200 0 0 {name=Crb_n model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1960 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2170 0 0 {name=l443 lab=rb_n}
C {lab_pin.sym} 2020 2230 0 0 {name=l444 lab=krb}
C {sg13g2_pr/cap_cmim.sym} 2020 2420 0 0 {name=Ckb_n model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {kick ratio about 0.85} 1960 2345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2390 0 0 {name=l445 lab=pb_n}
C {lab_pin.sym} 2020 2450 0 0 {name=l446 lab=kb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2640 0 0 {name=Mkub_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {k to vdd while idle} 1960 2565 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2610 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 2000 2640 0 0 {name=l448 lab=xb}
C {lab_pin.sym} 2040 2670 0 1 {name=l449 lab=kb_n}
C {lab_pin.sym} 2040 2640 0 1 {name=l450 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2860 0 0 {name=Mknb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {k to bottom plate} 1960 2785 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2830 0 1 {name=l451 lab=kb_n}
C {lab_pin.sym} 2000 2860 0 0 {name=l452 lab=xb}
C {lab_pin.sym} 2040 2890 0 1 {name=l453 lab=bb_n}
C {lab_pin.sym} 2040 2860 0 1 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3080 0 0 {name=Mkpb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 3050 0 1 {name=l455 lab=kb_n}
C {lab_pin.sym} 2000 3080 0 0 {name=l456 lab=xb_b}
C {lab_pin.sym} 2040 3110 0 1 {name=l457 lab=bb_n}
C {lab_pin.sym} 2040 3080 0 1 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 3300 0 0 {name=Mdb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate pull-down} 1960 3225 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3270 0 1 {name=l459 lab=bb_n}
C {lab_pin.sym} 2000 3300 0 0 {name=l460 lab=dnb}
C {lab_pin.sym} 2040 3330 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 2040 3300 0 1 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 3520 0 0 {name=Mtnb_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1960 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3490 0 1 {name=l463 lab=inn}
C {lab_pin.sym} 2000 3520 0 0 {name=l464 lab=ub}
C {lab_pin.sym} 2040 3550 0 1 {name=l465 lab=bb_n}
C {lab_pin.sym} 2040 3520 0 1 {name=l466 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3740 0 0 {name=Mtpb_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 3710 0 1 {name=l467 lab=inn}
C {lab_pin.sym} 2000 3740 0 0 {name=l468 lab=ub_b}
C {lab_pin.sym} 2040 3770 0 1 {name=l469 lab=bb_n}
C {lab_pin.sym} 2040 3740 0 1 {name=l470 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2020 3960 0 0 {name=Cwtb_n model=cparasitic C=3f spiceprefix=X}
T {wire load} 1960 3885 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3930 0 0 {name=l471 lab=tb_n}
C {lab_pin.sym} 2020 3990 0 0 {name=l472 lab=vss}
