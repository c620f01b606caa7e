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
T {last clock drivers} -300 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 0 {name=Mdrel1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small first stage} -270 -545 0 0 0.2 0.2 {}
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
T {drives both switches} -270 -205 0 0 0.2 0.2 {}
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
T {complements for tgates} 510 -205 0 0 0.2 0.2 {}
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
T {switch p} 900 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Msw_p l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 930 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l161 lab=inp}
C {lab_pin.sym} 880 0 0 0 {name=l162 lab=g_p}
C {lab_pin.sym} 920 30 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=Mrel_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, returns g to vdd, then releases it} 930 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 1 {name=l165 lab=g_p}
C {lab_pin.sym} 880 220 0 0 {name=l166 lab=q_p}
C {lab_pin.sym} 920 250 0 1 {name=l167 lab=m_p}
C {lab_pin.sym} 920 220 0 1 {name=l168 lab=g_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=Mqa_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, q follows g while a serves} 930 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 1 {name=l169 lab=g_p}
C {lab_pin.sym} 880 440 0 0 {name=l170 lab=ja_p}
C {lab_pin.sym} 920 470 0 1 {name=l171 lab=q_p}
C {lab_pin.sym} 920 440 0 1 {name=l172 lab=wq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=Mqb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l173 lab=g_p}
C {lab_pin.sym} 880 660 0 0 {name=l174 lab=jb_p}
C {lab_pin.sym} 920 690 0 1 {name=l175 lab=q_p}
C {lab_pin.sym} 920 660 0 1 {name=l176 lab=wq_p}
C {sg13g2_pr/cap_cmim.sym} 900 880 0 0 {name=Cq_p model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {leaves q near 0.1 v} 930 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 850 0 1 {name=l177 lab=q_p}
C {lab_pin.sym} 900 910 0 1 {name=l178 lab=kq}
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
T {wire load} 930 1475 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1510 0 1 {name=l187 lab=g_p}
C {lab_pin.sym} 900 1570 0 1 {name=l188 lab=vss}
T {branch a} 1180 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=Cba_p model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {40 x 40 um, k about 0.95} 1210 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -30 0 1 {name=l189 lab=ta_p}
C {lab_pin.sym} 1180 30 0 1 {name=l190 lab=ba_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 220 0 0 {name=Mxa_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 1210 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 190 0 1 {name=l191 lab=ta_p}
C {lab_pin.sym} 1160 220 0 0 {name=l192 lab=pa_p}
C {lab_pin.sym} 1200 250 0 1 {name=l193 lab=g_p}
C {lab_pin.sym} 1200 220 0 1 {name=l194 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 440 0 0 {name=Mspa_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 1210 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 410 0 1 {name=l195 lab=ta_p}
C {lab_pin.sym} 1160 440 0 0 {name=l196 lab=g_p}
C {lab_pin.sym} 1200 470 0 1 {name=l197 lab=pa_p}
C {lab_pin.sym} 1200 440 0 1 {name=l198 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 660 0 0 {name=Msga_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 630 0 1 {name=l199 lab=g_p}
C {lab_pin.sym} 1160 660 0 0 {name=l200 lab=ta_p}
C {lab_pin.sym} 1200 690 0 1 {name=l201 lab=pa_p}
C {lab_pin.sym} 1200 660 0 1 {name=l202 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 880 0 0 {name=Mwpa_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 1210 815 0 0 0.2 0.2 {}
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
T {0.5 um, well to t while serving} 1210 1255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1290 0 1 {name=l211 lab=ta_p}
C {lab_pin.sym} 1160 1320 0 0 {name=l212 lab=pa_p}
C {lab_pin.sym} 1200 1350 0 1 {name=l213 lab=wa_p}
C {lab_pin.sym} 1200 1320 0 1 {name=l214 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1540 0 0 {name=Mra_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 1210 1475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1510 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1160 1540 0 0 {name=l216 lab=ra_p}
C {lab_pin.sym} 1200 1570 0 1 {name=l217 lab=ta_p}
C {lab_pin.sym} 1200 1540 0 1 {name=l218 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1760 0 0 {name=Mrta_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 1210 1695 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1730 0 1 {name=l219 lab=ta_p}
C {lab_pin.sym} 1160 1760 0 0 {name=l220 lab=ka_p}
C {lab_pin.sym} 1200 1790 0 1 {name=l221 lab=ra_p}
C {lab_pin.sym} 1200 1760 0 1 {name=l222 lab=ta_p}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=Cra_p model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 1490 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l223 lab=ra_p}
C {lab_pin.sym} 1460 30 0 1 {name=l224 lab=kra}
C {sg13g2_pr/cap_cmim.sym} 1460 220 0 0 {name=Cka_p model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 1490 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 190 0 1 {name=l225 lab=pa_p}
C {lab_pin.sym} 1460 250 0 1 {name=l226 lab=ka_p}
C {sg13g2_pr/cap_cmim.sym} 1460 440 0 0 {name=Cja_p model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {kick ratio about 0.7} 1490 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 410 0 1 {name=l227 lab=ja_p}
C {lab_pin.sym} 1460 470 0 1 {name=l228 lab=ka_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 660 0 0 {name=Mjca_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 1490 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 630 0 1 {name=l229 lab=ta_p}
C {lab_pin.sym} 1440 660 0 0 {name=l230 lab=g_p}
C {lab_pin.sym} 1480 690 0 1 {name=l231 lab=ja_p}
C {lab_pin.sym} 1480 660 0 1 {name=l232 lab=ta_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 880 0 0 {name=Mkua_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 1490 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 850 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1440 880 0 0 {name=l234 lab=xa}
C {lab_pin.sym} 1480 910 0 1 {name=l235 lab=ka_p}
C {lab_pin.sym} 1480 880 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=Mkna_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 1490 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1070 0 1 {name=l237 lab=ka_p}
C {lab_pin.sym} 1440 1100 0 0 {name=l238 lab=xa}
C {lab_pin.sym} 1480 1130 0 1 {name=l239 lab=ba_p}
C {lab_pin.sym} 1480 1100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1320 0 0 {name=Mkpa_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1290 0 1 {name=l241 lab=ka_p}
C {lab_pin.sym} 1440 1320 0 0 {name=l242 lab=xa_b}
C {lab_pin.sym} 1480 1350 0 1 {name=l243 lab=ba_p}
C {lab_pin.sym} 1480 1320 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1540 0 0 {name=Mda_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 1490 1475 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1510 0 1 {name=l245 lab=ba_p}
C {lab_pin.sym} 1440 1540 0 0 {name=l246 lab=dna}
C {lab_pin.sym} 1480 1570 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1480 1540 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1760 0 0 {name=Mtna_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1490 1695 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1730 0 1 {name=l249 lab=inp}
C {lab_pin.sym} 1440 1760 0 0 {name=l250 lab=ua}
C {lab_pin.sym} 1480 1790 0 1 {name=l251 lab=ba_p}
C {lab_pin.sym} 1480 1760 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=Mtpa_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l253 lab=inp}
C {lab_pin.sym} 1720 0 0 0 {name=l254 lab=ua_b}
C {lab_pin.sym} 1760 30 0 1 {name=l255 lab=ba_p}
C {lab_pin.sym} 1760 0 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1740 220 0 0 {name=Cwta_p model=cparasitic C=3f spiceprefix=X}
T {wire load} 1770 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 190 0 1 {name=l257 lab=ta_p}
C {lab_pin.sym} 1740 250 0 1 {name=l258 lab=vss}
T {branch b} 2020 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=Cbb_p model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {40 x 40 um, k about 0.95} 2050 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l259 lab=tb_p}
C {lab_pin.sym} 2020 30 0 1 {name=l260 lab=bb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 220 0 0 {name=Mxb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 2050 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 190 0 1 {name=l261 lab=tb_p}
C {lab_pin.sym} 2000 220 0 0 {name=l262 lab=pb_p}
C {lab_pin.sym} 2040 250 0 1 {name=l263 lab=g_p}
C {lab_pin.sym} 2040 220 0 1 {name=l264 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 440 0 0 {name=Mspb_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 2050 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 410 0 1 {name=l265 lab=tb_p}
C {lab_pin.sym} 2000 440 0 0 {name=l266 lab=g_p}
C {lab_pin.sym} 2040 470 0 1 {name=l267 lab=pb_p}
C {lab_pin.sym} 2040 440 0 1 {name=l268 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 660 0 0 {name=Msgb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 630 0 1 {name=l269 lab=g_p}
C {lab_pin.sym} 2000 660 0 0 {name=l270 lab=tb_p}
C {lab_pin.sym} 2040 690 0 1 {name=l271 lab=pb_p}
C {lab_pin.sym} 2040 660 0 1 {name=l272 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 880 0 0 {name=Mwpb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 2050 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 850 0 1 {name=l273 lab=tb_p}
C {lab_pin.sym} 2000 880 0 0 {name=l274 lab=g_p}
C {lab_pin.sym} 2040 910 0 1 {name=l275 lab=wb_p}
C {lab_pin.sym} 2040 880 0 1 {name=l276 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1100 0 0 {name=Mwgb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1070 0 1 {name=l277 lab=g_p}
C {lab_pin.sym} 2000 1100 0 0 {name=l278 lab=tb_p}
C {lab_pin.sym} 2040 1130 0 1 {name=l279 lab=wb_p}
C {lab_pin.sym} 2040 1100 0 1 {name=l280 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1320 0 0 {name=Mwtb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 2050 1255 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1290 0 1 {name=l281 lab=tb_p}
C {lab_pin.sym} 2000 1320 0 0 {name=l282 lab=pb_p}
C {lab_pin.sym} 2040 1350 0 1 {name=l283 lab=wb_p}
C {lab_pin.sym} 2040 1320 0 1 {name=l284 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1540 0 0 {name=Mrb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 2050 1475 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1510 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2000 1540 0 0 {name=l286 lab=rb_p}
C {lab_pin.sym} 2040 1570 0 1 {name=l287 lab=tb_p}
C {lab_pin.sym} 2040 1540 0 1 {name=l288 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1760 0 0 {name=Mrtb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 2050 1695 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1730 0 1 {name=l289 lab=tb_p}
C {lab_pin.sym} 2000 1760 0 0 {name=l290 lab=kb_p}
C {lab_pin.sym} 2040 1790 0 1 {name=l291 lab=rb_p}
C {lab_pin.sym} 2040 1760 0 1 {name=l292 lab=tb_p}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=Crb_p model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 2330 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 0 1 {name=l293 lab=rb_p}
C {lab_pin.sym} 2300 30 0 1 {name=l294 lab=krb}
C {sg13g2_pr/cap_cmim.sym} 2300 220 0 0 {name=Ckb_p model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 2330 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 190 0 1 {name=l295 lab=pb_p}
C {lab_pin.sym} 2300 250 0 1 {name=l296 lab=kb_p}
C {sg13g2_pr/cap_cmim.sym} 2300 440 0 0 {name=Cjb_p model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {kick ratio about 0.7} 2330 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 410 0 1 {name=l297 lab=jb_p}
C {lab_pin.sym} 2300 470 0 1 {name=l298 lab=kb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 660 0 0 {name=Mjcb_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 2330 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 630 0 1 {name=l299 lab=tb_p}
C {lab_pin.sym} 2280 660 0 0 {name=l300 lab=g_p}
C {lab_pin.sym} 2320 690 0 1 {name=l301 lab=jb_p}
C {lab_pin.sym} 2320 660 0 1 {name=l302 lab=tb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 880 0 0 {name=Mkub_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 2330 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 850 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2280 880 0 0 {name=l304 lab=xb}
C {lab_pin.sym} 2320 910 0 1 {name=l305 lab=kb_p}
C {lab_pin.sym} 2320 880 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=Mknb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 2330 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1070 0 1 {name=l307 lab=kb_p}
C {lab_pin.sym} 2280 1100 0 0 {name=l308 lab=xb}
C {lab_pin.sym} 2320 1130 0 1 {name=l309 lab=bb_p}
C {lab_pin.sym} 2320 1100 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1320 0 0 {name=Mkpb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1290 0 1 {name=l311 lab=kb_p}
C {lab_pin.sym} 2280 1320 0 0 {name=l312 lab=xb_b}
C {lab_pin.sym} 2320 1350 0 1 {name=l313 lab=bb_p}
C {lab_pin.sym} 2320 1320 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1540 0 0 {name=Mdb_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 2330 1475 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1510 0 1 {name=l315 lab=bb_p}
C {lab_pin.sym} 2280 1540 0 0 {name=l316 lab=dnb}
C {lab_pin.sym} 2320 1570 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 2320 1540 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1760 0 0 {name=Mtnb_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 2330 1695 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1730 0 1 {name=l319 lab=inp}
C {lab_pin.sym} 2280 1760 0 0 {name=l320 lab=ub}
C {lab_pin.sym} 2320 1790 0 1 {name=l321 lab=bb_p}
C {lab_pin.sym} 2320 1760 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 0 0 0 {name=Mtpb_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l323 lab=inp}
C {lab_pin.sym} 2560 0 0 0 {name=l324 lab=ub_b}
C {lab_pin.sym} 2600 30 0 1 {name=l325 lab=bb_p}
C {lab_pin.sym} 2600 0 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2580 220 0 0 {name=Cwtb_p model=cparasitic C=3f spiceprefix=X}
T {wire load} 2610 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 190 0 1 {name=l327 lab=tb_p}
C {lab_pin.sym} 2580 250 0 1 {name=l328 lab=vss}
T {switch n} 900 2040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=Msw_n l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 930 2135 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2170 0 1 {name=l329 lab=inn}
C {lab_pin.sym} 880 2200 0 0 {name=l330 lab=g_n}
C {lab_pin.sym} 920 2230 0 1 {name=l331 lab=xn}
C {lab_pin.sym} 920 2200 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2420 0 0 {name=Mrel_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, returns g to vdd, then releases it} 930 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2390 0 1 {name=l333 lab=g_n}
C {lab_pin.sym} 880 2420 0 0 {name=l334 lab=q_n}
C {lab_pin.sym} 920 2450 0 1 {name=l335 lab=m_n}
C {lab_pin.sym} 920 2420 0 1 {name=l336 lab=g_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2640 0 0 {name=Mqa_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, q follows g while a serves} 930 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2610 0 1 {name=l337 lab=g_n}
C {lab_pin.sym} 880 2640 0 0 {name=l338 lab=ja_n}
C {lab_pin.sym} 920 2670 0 1 {name=l339 lab=q_n}
C {lab_pin.sym} 920 2640 0 1 {name=l340 lab=wq_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=Mqb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l341 lab=g_n}
C {lab_pin.sym} 880 2860 0 0 {name=l342 lab=jb_n}
C {lab_pin.sym} 920 2890 0 1 {name=l343 lab=q_n}
C {lab_pin.sym} 920 2860 0 1 {name=l344 lab=wq_n}
C {sg13g2_pr/cap_cmim.sym} 900 3080 0 0 {name=Cq_n model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {leaves q near 0.1 v} 930 3015 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3050 0 1 {name=l345 lab=q_n}
C {lab_pin.sym} 900 3110 0 1 {name=l346 lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=Mm_np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 880 3300 0 0 {name=l348 lab=rel}
C {lab_pin.sym} 920 3330 0 1 {name=l349 lab=m_n}
C {lab_pin.sym} 920 3300 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3520 0 0 {name=Mm_nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3490 0 1 {name=l351 lab=m_n}
C {lab_pin.sym} 880 3520 0 0 {name=l352 lab=rel}
C {lab_pin.sym} 920 3550 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 920 3520 0 1 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3740 0 0 {name=Cwg_n model=cparasitic C=5f spiceprefix=X}
T {wire load} 930 3675 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3710 0 1 {name=l355 lab=g_n}
C {lab_pin.sym} 900 3770 0 1 {name=l356 lab=vss}
T {branch a} 1180 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1180 2200 0 0 {name=Cba_n model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {40 x 40 um, k about 0.95} 1210 2135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2170 0 1 {name=l357 lab=ta_n}
C {lab_pin.sym} 1180 2230 0 1 {name=l358 lab=ba_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2420 0 0 {name=Mxa_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 1210 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2390 0 1 {name=l359 lab=ta_n}
C {lab_pin.sym} 1160 2420 0 0 {name=l360 lab=pa_n}
C {lab_pin.sym} 1200 2450 0 1 {name=l361 lab=g_n}
C {lab_pin.sym} 1200 2420 0 1 {name=l362 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2640 0 0 {name=Mspa_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 1210 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2610 0 1 {name=l363 lab=ta_n}
C {lab_pin.sym} 1160 2640 0 0 {name=l364 lab=g_n}
C {lab_pin.sym} 1200 2670 0 1 {name=l365 lab=pa_n}
C {lab_pin.sym} 1200 2640 0 1 {name=l366 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2860 0 0 {name=Msga_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2830 0 1 {name=l367 lab=g_n}
C {lab_pin.sym} 1160 2860 0 0 {name=l368 lab=ta_n}
C {lab_pin.sym} 1200 2890 0 1 {name=l369 lab=pa_n}
C {lab_pin.sym} 1200 2860 0 1 {name=l370 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3080 0 0 {name=Mwpa_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 1210 3015 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3050 0 1 {name=l371 lab=ta_n}
C {lab_pin.sym} 1160 3080 0 0 {name=l372 lab=g_n}
C {lab_pin.sym} 1200 3110 0 1 {name=l373 lab=wa_n}
C {lab_pin.sym} 1200 3080 0 1 {name=l374 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3300 0 0 {name=Mwga_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 1 {name=l375 lab=g_n}
C {lab_pin.sym} 1160 3300 0 0 {name=l376 lab=ta_n}
C {lab_pin.sym} 1200 3330 0 1 {name=l377 lab=wa_n}
C {lab_pin.sym} 1200 3300 0 1 {name=l378 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3520 0 0 {name=Mwta_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 1210 3455 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3490 0 1 {name=l379 lab=ta_n}
C {lab_pin.sym} 1160 3520 0 0 {name=l380 lab=pa_n}
C {lab_pin.sym} 1200 3550 0 1 {name=l381 lab=wa_n}
C {lab_pin.sym} 1200 3520 0 1 {name=l382 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3740 0 0 {name=Mra_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 1210 3675 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3710 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 1160 3740 0 0 {name=l384 lab=ra_n}
C {lab_pin.sym} 1200 3770 0 1 {name=l385 lab=ta_n}
C {lab_pin.sym} 1200 3740 0 1 {name=l386 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3960 0 0 {name=Mrta_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 1210 3895 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3930 0 1 {name=l387 lab=ta_n}
C {lab_pin.sym} 1160 3960 0 0 {name=l388 lab=ka_n}
C {lab_pin.sym} 1200 3990 0 1 {name=l389 lab=ra_n}
C {lab_pin.sym} 1200 3960 0 1 {name=l390 lab=ta_n}
C {sg13g2_pr/cap_cmim.sym} 1460 2200 0 0 {name=Cra_n model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 1490 2135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2170 0 1 {name=l391 lab=ra_n}
C {lab_pin.sym} 1460 2230 0 1 {name=l392 lab=kra}
C {sg13g2_pr/cap_cmim.sym} 1460 2420 0 0 {name=Cka_n model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 1490 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2390 0 1 {name=l393 lab=pa_n}
C {lab_pin.sym} 1460 2450 0 1 {name=l394 lab=ka_n}
C {sg13g2_pr/cap_cmim.sym} 1460 2640 0 0 {name=Cja_n model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {kick ratio about 0.7} 1490 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2610 0 1 {name=l395 lab=ja_n}
C {lab_pin.sym} 1460 2670 0 1 {name=l396 lab=ka_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2860 0 0 {name=Mjca_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 1490 2795 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2830 0 1 {name=l397 lab=ta_n}
C {lab_pin.sym} 1440 2860 0 0 {name=l398 lab=g_n}
C {lab_pin.sym} 1480 2890 0 1 {name=l399 lab=ja_n}
C {lab_pin.sym} 1480 2860 0 1 {name=l400 lab=ta_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3080 0 0 {name=Mkua_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 1490 3015 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3050 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1440 3080 0 0 {name=l402 lab=xa}
C {lab_pin.sym} 1480 3110 0 1 {name=l403 lab=ka_n}
C {lab_pin.sym} 1480 3080 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3300 0 0 {name=Mkna_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 1490 3235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3270 0 1 {name=l405 lab=ka_n}
C {lab_pin.sym} 1440 3300 0 0 {name=l406 lab=xa}
C {lab_pin.sym} 1480 3330 0 1 {name=l407 lab=ba_n}
C {lab_pin.sym} 1480 3300 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3520 0 0 {name=Mkpa_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3490 0 1 {name=l409 lab=ka_n}
C {lab_pin.sym} 1440 3520 0 0 {name=l410 lab=xa_b}
C {lab_pin.sym} 1480 3550 0 1 {name=l411 lab=ba_n}
C {lab_pin.sym} 1480 3520 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3740 0 0 {name=Mda_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 1490 3675 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3710 0 1 {name=l413 lab=ba_n}
C {lab_pin.sym} 1440 3740 0 0 {name=l414 lab=dna}
C {lab_pin.sym} 1480 3770 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1480 3740 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3960 0 0 {name=Mtna_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 1490 3895 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3930 0 1 {name=l417 lab=inn}
C {lab_pin.sym} 1440 3960 0 0 {name=l418 lab=ua}
C {lab_pin.sym} 1480 3990 0 1 {name=l419 lab=ba_n}
C {lab_pin.sym} 1480 3960 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2200 0 0 {name=Mtpa_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 2170 0 1 {name=l421 lab=inn}
C {lab_pin.sym} 1720 2200 0 0 {name=l422 lab=ua_b}
C {lab_pin.sym} 1760 2230 0 1 {name=l423 lab=ba_n}
C {lab_pin.sym} 1760 2200 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1740 2420 0 0 {name=Cwta_n model=cparasitic C=3f spiceprefix=X}
T {wire load} 1770 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 2390 0 1 {name=l425 lab=ta_n}
C {lab_pin.sym} 1740 2450 0 1 {name=l426 lab=vss}
T {branch b} 2020 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2020 2200 0 0 {name=Cbb_n model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {40 x 40 um, k about 0.95} 2050 2135 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2170 0 1 {name=l427 lab=tb_n}
C {lab_pin.sym} 2020 2230 0 1 {name=l428 lab=bb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2420 0 0 {name=Mxb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 2050 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2390 0 1 {name=l429 lab=tb_n}
C {lab_pin.sym} 2000 2420 0 0 {name=l430 lab=pb_n}
C {lab_pin.sym} 2040 2450 0 1 {name=l431 lab=g_n}
C {lab_pin.sym} 2040 2420 0 1 {name=l432 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2640 0 0 {name=Mspb_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 2050 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2610 0 1 {name=l433 lab=tb_n}
C {lab_pin.sym} 2000 2640 0 0 {name=l434 lab=g_n}
C {lab_pin.sym} 2040 2670 0 1 {name=l435 lab=pb_n}
C {lab_pin.sym} 2040 2640 0 1 {name=l436 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2860 0 0 {name=Msgb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2830 0 1 {name=l437 lab=g_n}
C {lab_pin.sym} 2000 2860 0 0 {name=l438 lab=tb_n}
C {lab_pin.sym} 2040 2890 0 1 {name=l439 lab=pb_n}
C {lab_pin.sym} 2040 2860 0 1 {name=l440 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3080 0 0 {name=Mwpb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 2050 3015 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3050 0 1 {name=l441 lab=tb_n}
C {lab_pin.sym} 2000 3080 0 0 {name=l442 lab=g_n}
C {lab_pin.sym} 2040 3110 0 1 {name=l443 lab=wb_n}
C {lab_pin.sym} 2040 3080 0 1 {name=l444 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3300 0 0 {name=Mwgb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 3270 0 1 {name=l445 lab=g_n}
C {lab_pin.sym} 2000 3300 0 0 {name=l446 lab=tb_n}
C {lab_pin.sym} 2040 3330 0 1 {name=l447 lab=wb_n}
C {lab_pin.sym} 2040 3300 0 1 {name=l448 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3520 0 0 {name=Mwtb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 2050 3455 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3490 0 1 {name=l449 lab=tb_n}
C {lab_pin.sym} 2000 3520 0 0 {name=l450 lab=pb_n}
C {lab_pin.sym} 2040 3550 0 1 {name=l451 lab=wb_n}
C {lab_pin.sym} 2040 3520 0 1 {name=l452 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3740 0 0 {name=Mrb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 2050 3675 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3710 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 2000 3740 0 0 {name=l454 lab=rb_n}
C {lab_pin.sym} 2040 3770 0 1 {name=l455 lab=tb_n}
C {lab_pin.sym} 2040 3740 0 1 {name=l456 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 3960 0 0 {name=Mrtb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 2050 3895 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 3930 0 1 {name=l457 lab=tb_n}
C {lab_pin.sym} 2000 3960 0 0 {name=l458 lab=kb_n}
C {lab_pin.sym} 2040 3990 0 1 {name=l459 lab=rb_n}
C {lab_pin.sym} 2040 3960 0 1 {name=l460 lab=tb_n}
C {sg13g2_pr/cap_cmim.sym} 2300 2200 0 0 {name=Crb_n model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 2330 2135 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 2170 0 1 {name=l461 lab=rb_n}
C {lab_pin.sym} 2300 2230 0 1 {name=l462 lab=krb}
C {sg13g2_pr/cap_cmim.sym} 2300 2420 0 0 {name=Ckb_n model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 2330 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 2390 0 1 {name=l463 lab=pb_n}
C {lab_pin.sym} 2300 2450 0 1 {name=l464 lab=kb_n}
C {sg13g2_pr/cap_cmim.sym} 2300 2640 0 0 {name=Cjb_n model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {kick ratio about 0.7} 2330 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 2610 0 1 {name=l465 lab=jb_n}
C {lab_pin.sym} 2300 2670 0 1 {name=l466 lab=kb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2860 0 0 {name=Mjcb_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 2330 2795 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 2830 0 1 {name=l467 lab=tb_n}
C {lab_pin.sym} 2280 2860 0 0 {name=l468 lab=g_n}
C {lab_pin.sym} 2320 2890 0 1 {name=l469 lab=jb_n}
C {lab_pin.sym} 2320 2860 0 1 {name=l470 lab=tb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3080 0 0 {name=Mkub_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 2330 3015 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 3050 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 2280 3080 0 0 {name=l472 lab=xb}
C {lab_pin.sym} 2320 3110 0 1 {name=l473 lab=kb_n}
C {lab_pin.sym} 2320 3080 0 1 {name=l474 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3300 0 0 {name=Mknb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 2330 3235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 3270 0 1 {name=l475 lab=kb_n}
C {lab_pin.sym} 2280 3300 0 0 {name=l476 lab=xb}
C {lab_pin.sym} 2320 3330 0 1 {name=l477 lab=bb_n}
C {lab_pin.sym} 2320 3300 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3520 0 0 {name=Mkpb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 3490 0 1 {name=l479 lab=kb_n}
C {lab_pin.sym} 2280 3520 0 0 {name=l480 lab=xb_b}
C {lab_pin.sym} 2320 3550 0 1 {name=l481 lab=bb_n}
C {lab_pin.sym} 2320 3520 0 1 {name=l482 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3740 0 0 {name=Mdb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 2330 3675 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 3710 0 1 {name=l483 lab=bb_n}
C {lab_pin.sym} 2280 3740 0 0 {name=l484 lab=dnb}
C {lab_pin.sym} 2320 3770 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 2320 3740 0 1 {name=l486 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3960 0 0 {name=Mtnb_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 2330 3895 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 3930 0 1 {name=l487 lab=inn}
C {lab_pin.sym} 2280 3960 0 0 {name=l488 lab=ub}
C {lab_pin.sym} 2320 3990 0 1 {name=l489 lab=bb_n}
C {lab_pin.sym} 2320 3960 0 1 {name=l490 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 2200 0 0 {name=Mtpb_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 2170 0 1 {name=l491 lab=inn}
C {lab_pin.sym} 2560 2200 0 0 {name=l492 lab=ub_b}
C {lab_pin.sym} 2600 2230 0 1 {name=l493 lab=bb_n}
C {lab_pin.sym} 2600 2200 0 1 {name=l494 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2580 2420 0 0 {name=Cwtb_n model=cparasitic C=3f spiceprefix=X}
T {wire load} 2610 2355 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 2390 0 1 {name=l495 lab=tb_n}
C {lab_pin.sym} 2580 2450 0 1 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=Mwqg_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, q tie well to max(g, q), because q is kicked above g before g rises} 670 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 410 0 1 {name=l497 lab=g_p}
C {lab_pin.sym} 620 440 0 0 {name=l498 lab=q_p}
C {lab_pin.sym} 660 470 0 1 {name=l499 lab=wq_p}
C {lab_pin.sym} 660 440 0 1 {name=l500 lab=wq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=Mwqq_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l501 lab=q_p}
C {lab_pin.sym} 620 660 0 0 {name=l502 lab=g_p}
C {lab_pin.sym} 660 690 0 1 {name=l503 lab=wq_p}
C {lab_pin.sym} 660 660 0 1 {name=l504 lab=wq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2640 0 0 {name=Mwqg_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, q tie well to max(g, q), because q is kicked above g before g rises} 670 2575 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2610 0 1 {name=l505 lab=g_n}
C {lab_pin.sym} 620 2640 0 0 {name=l506 lab=q_n}
C {lab_pin.sym} 660 2670 0 1 {name=l507 lab=wq_n}
C {lab_pin.sym} 660 2640 0 1 {name=l508 lab=wq_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2860 0 0 {name=Mwqq_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 1 {name=l509 lab=q_n}
C {lab_pin.sym} 620 2860 0 0 {name=l510 lab=g_n}
C {lab_pin.sym} 660 2890 0 1 {name=l511 lab=wq_n}
C {lab_pin.sym} 660 2860 0 1 {name=l512 lab=wq_n}
