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
T {last clock drivers} 100 -1330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1160 0 0 {name=Mdrel1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small first stage} 130 -1225 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -1190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -1160 0 0 {name=l2 lab=release}
C {lab_pin.sym} 120 -1130 0 1 {name=l3 lab=rel_i}
C {lab_pin.sym} 120 -1160 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -990 0 0 {name=Mdrel1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1020 0 1 {name=l5 lab=rel_i}
C {lab_pin.sym} 80 -990 0 0 {name=l6 lab=release}
C {lab_pin.sym} 120 -960 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -990 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1160 0 0 {name=Mdrel2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both switches} 390 -1225 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -1190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 -1160 0 0 {name=l10 lab=rel_i}
C {lab_pin.sym} 380 -1130 0 1 {name=l11 lab=rel}
C {lab_pin.sym} 380 -1160 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -990 0 0 {name=Mdrel2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1020 0 1 {name=l13 lab=rel}
C {lab_pin.sym} 340 -990 0 0 {name=l14 lab=rel_i}
C {lab_pin.sym} 380 -960 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 -990 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1160 0 0 {name=Mdkq1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -1190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -1160 0 0 {name=l18 lab=kick}
C {lab_pin.sym} 760 -1130 0 1 {name=l19 lab=kq_i}
C {lab_pin.sym} 760 -1160 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -990 0 0 {name=Mdkq1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -1020 0 1 {name=l21 lab=kq_i}
C {lab_pin.sym} 720 -990 0 0 {name=l22 lab=kick}
C {lab_pin.sym} 760 -960 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 760 -990 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1160 0 0 {name=Mdkq2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -1160 0 0 {name=l26 lab=kq_i}
C {lab_pin.sym} 1020 -1130 0 1 {name=l27 lab=kq}
C {lab_pin.sym} 1020 -1160 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -990 0 0 {name=Mdkq2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1020 0 1 {name=l29 lab=kq}
C {lab_pin.sym} 980 -990 0 0 {name=l30 lab=kq_i}
C {lab_pin.sym} 1020 -960 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 -990 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -1160 0 0 {name=Mdkra1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -1190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1360 -1160 0 0 {name=l34 lab=select_a}
C {lab_pin.sym} 1400 -1130 0 1 {name=l35 lab=kra_i}
C {lab_pin.sym} 1400 -1160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -990 0 0 {name=Mdkra1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -1020 0 1 {name=l37 lab=kra_i}
C {lab_pin.sym} 1360 -990 0 0 {name=l38 lab=select_a}
C {lab_pin.sym} 1400 -960 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1400 -990 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1160 0 0 {name=Mdkra2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -1190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 -1160 0 0 {name=l42 lab=kra_i}
C {lab_pin.sym} 1660 -1130 0 1 {name=l43 lab=kra}
C {lab_pin.sym} 1660 -1160 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -990 0 0 {name=Mdkra2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -1020 0 1 {name=l45 lab=kra}
C {lab_pin.sym} 1620 -990 0 0 {name=l46 lab=kra_i}
C {lab_pin.sym} 1660 -960 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1660 -990 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -1160 0 0 {name=Mdkrb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -1190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2000 -1160 0 0 {name=l50 lab=select_b}
C {lab_pin.sym} 2040 -1130 0 1 {name=l51 lab=krb_i}
C {lab_pin.sym} 2040 -1160 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -990 0 0 {name=Mdkrb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -1020 0 1 {name=l53 lab=krb_i}
C {lab_pin.sym} 2000 -990 0 0 {name=l54 lab=select_b}
C {lab_pin.sym} 2040 -960 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2040 -990 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -1160 0 0 {name=Mdkrb2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -1190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2260 -1160 0 0 {name=l58 lab=krb_i}
C {lab_pin.sym} 2300 -1130 0 1 {name=l59 lab=krb}
C {lab_pin.sym} 2300 -1160 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -990 0 0 {name=Mdkrb2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -1020 0 1 {name=l61 lab=krb}
C {lab_pin.sym} 2260 -990 0 0 {name=l62 lab=krb_i}
C {lab_pin.sym} 2300 -960 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2300 -990 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -1160 0 0 {name=Mddna1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -1190 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2640 -1160 0 0 {name=l66 lab=down_a}
C {lab_pin.sym} 2680 -1130 0 1 {name=l67 lab=dna_i}
C {lab_pin.sym} 2680 -1160 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -990 0 0 {name=Mddna1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -1020 0 1 {name=l69 lab=dna_i}
C {lab_pin.sym} 2640 -990 0 0 {name=l70 lab=down_a}
C {lab_pin.sym} 2680 -960 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2680 -990 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -1160 0 0 {name=Mddna2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -1190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2900 -1160 0 0 {name=l74 lab=dna_i}
C {lab_pin.sym} 2940 -1130 0 1 {name=l75 lab=dna}
C {lab_pin.sym} 2940 -1160 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -990 0 0 {name=Mddna2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -1020 0 1 {name=l77 lab=dna}
C {lab_pin.sym} 2900 -990 0 0 {name=l78 lab=dna_i}
C {lab_pin.sym} 2940 -960 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2940 -990 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1160 0 0 {name=Mddnb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -1190 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3280 -1160 0 0 {name=l82 lab=down_b}
C {lab_pin.sym} 3320 -1130 0 1 {name=l83 lab=dnb_i}
C {lab_pin.sym} 3320 -1160 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -990 0 0 {name=Mddnb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -1020 0 1 {name=l85 lab=dnb_i}
C {lab_pin.sym} 3280 -990 0 0 {name=l86 lab=down_b}
C {lab_pin.sym} 3320 -960 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3320 -990 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -1160 0 0 {name=Mddnb2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -1190 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3540 -1160 0 0 {name=l90 lab=dnb_i}
C {lab_pin.sym} 3580 -1130 0 1 {name=l91 lab=dnb}
C {lab_pin.sym} 3580 -1160 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -990 0 0 {name=Mddnb2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -1020 0 1 {name=l93 lab=dnb}
C {lab_pin.sym} 3540 -990 0 0 {name=l94 lab=dnb_i}
C {lab_pin.sym} 3580 -960 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3580 -990 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -1160 0 0 {name=Mdxa1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -1190 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3920 -1160 0 0 {name=l98 lab=transfer_a}
C {lab_pin.sym} 3960 -1130 0 1 {name=l99 lab=xa_b}
C {lab_pin.sym} 3960 -1160 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -990 0 0 {name=Mdxa1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 -1020 0 1 {name=l101 lab=xa_b}
C {lab_pin.sym} 3920 -990 0 0 {name=l102 lab=transfer_a}
C {lab_pin.sym} 3960 -960 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3960 -990 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1160 0 0 {name=Mdxa2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complements for tgates} 4230 -1225 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -1190 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4180 -1160 0 0 {name=l106 lab=xa_b}
C {lab_pin.sym} 4220 -1130 0 1 {name=l107 lab=xa}
C {lab_pin.sym} 4220 -1160 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -990 0 0 {name=Mdxa2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -1020 0 1 {name=l109 lab=xa}
C {lab_pin.sym} 4180 -990 0 0 {name=l110 lab=xa_b}
C {lab_pin.sym} 4220 -960 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4220 -990 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -1160 0 0 {name=Mdxb1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 -1190 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4560 -1160 0 0 {name=l114 lab=transfer_b}
C {lab_pin.sym} 4600 -1130 0 1 {name=l115 lab=xb_b}
C {lab_pin.sym} 4600 -1160 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 -990 0 0 {name=Mdxb1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 -1020 0 1 {name=l117 lab=xb_b}
C {lab_pin.sym} 4560 -990 0 0 {name=l118 lab=transfer_b}
C {lab_pin.sym} 4600 -960 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4600 -990 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 -1160 0 0 {name=Mdxb2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 -1190 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4820 -1160 0 0 {name=l122 lab=xb_b}
C {lab_pin.sym} 4860 -1130 0 1 {name=l123 lab=xb}
C {lab_pin.sym} 4860 -1160 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -990 0 0 {name=Mdxb2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -1020 0 1 {name=l125 lab=xb}
C {lab_pin.sym} 4820 -990 0 0 {name=l126 lab=xb_b}
C {lab_pin.sym} 4860 -960 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4860 -990 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 -1160 0 0 {name=Mdua1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5240 -1190 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 5200 -1160 0 0 {name=l130 lab=up_a}
C {lab_pin.sym} 5240 -1130 0 1 {name=l131 lab=ua_b}
C {lab_pin.sym} 5240 -1160 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 -990 0 0 {name=Mdua1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5240 -1020 0 1 {name=l133 lab=ua_b}
C {lab_pin.sym} 5200 -990 0 0 {name=l134 lab=up_a}
C {lab_pin.sym} 5240 -960 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 5240 -990 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -1160 0 0 {name=Mdua2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5500 -1190 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 5460 -1160 0 0 {name=l138 lab=ua_b}
C {lab_pin.sym} 5500 -1130 0 1 {name=l139 lab=ua}
C {lab_pin.sym} 5500 -1160 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 -990 0 0 {name=Mdua2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5500 -1020 0 1 {name=l141 lab=ua}
C {lab_pin.sym} 5460 -990 0 0 {name=l142 lab=ua_b}
C {lab_pin.sym} 5500 -960 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5500 -990 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5860 -1160 0 0 {name=Mdub1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5880 -1190 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 5840 -1160 0 0 {name=l146 lab=up_b}
C {lab_pin.sym} 5880 -1130 0 1 {name=l147 lab=ub_b}
C {lab_pin.sym} 5880 -1160 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 -990 0 0 {name=Mdub1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5880 -1020 0 1 {name=l149 lab=ub_b}
C {lab_pin.sym} 5840 -990 0 0 {name=l150 lab=up_b}
C {lab_pin.sym} 5880 -960 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 5880 -990 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 -1160 0 0 {name=Mdub2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 -1190 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 6100 -1160 0 0 {name=l154 lab=ub_b}
C {lab_pin.sym} 6140 -1130 0 1 {name=l155 lab=ub}
C {lab_pin.sym} 6140 -1160 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 -990 0 0 {name=Mdub2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6140 -1020 0 1 {name=l157 lab=ub}
C {lab_pin.sym} 6100 -990 0 0 {name=l158 lab=ub_b}
C {lab_pin.sym} 6140 -960 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 6140 -990 0 1 {name=l160 lab=vss}
T {switch p} 100 -440 0 0 0.5 0.5 {}
T {sampling switch} 100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Msw_p l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 130 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l161 lab=inp}
C {lab_pin.sym} 80 0 0 0 {name=l162 lab=g_p}
C {lab_pin.sym} 120 30 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 120 0 0 1 {name=l164 lab=vss}
T {g release} 100 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=Mrel_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, returns g to vdd, then releases it} 130 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 330 0 1 {name=l165 lab=g_p}
C {lab_pin.sym} 80 360 0 0 {name=l166 lab=q_p}
C {lab_pin.sym} 120 390 0 1 {name=l167 lab=m_p}
C {lab_pin.sym} 120 360 0 1 {name=l168 lab=g_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=Mm_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 80 580 0 0 {name=l180 lab=rel}
C {lab_pin.sym} 120 610 0 1 {name=l181 lab=m_p}
C {lab_pin.sym} 120 580 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=Mm_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l183 lab=m_p}
C {lab_pin.sym} 80 800 0 0 {name=l184 lab=rel}
C {lab_pin.sym} 120 830 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l186 lab=vss}
T {q tie} 100 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=Mqa_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, q follows g while a serves} 130 1095 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1130 0 1 {name=l169 lab=g_p}
C {lab_pin.sym} 80 1160 0 0 {name=l170 lab=ja_p}
C {lab_pin.sym} 120 1190 0 1 {name=l171 lab=q_p}
C {lab_pin.sym} 120 1160 0 1 {name=l172 lab=wq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1380 0 0 {name=Mqb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1350 0 1 {name=l173 lab=g_p}
C {lab_pin.sym} 80 1380 0 0 {name=l174 lab=jb_p}
C {lab_pin.sym} 120 1410 0 1 {name=l175 lab=q_p}
C {lab_pin.sym} 120 1380 0 1 {name=l176 lab=wq_p}
C {sg13g2_pr/cap_cmim.sym} 100 1600 0 0 {name=Cq_p model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {leaves q near 0.1 v} 130 1535 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1570 0 1 {name=l177 lab=q_p}
C {lab_pin.sym} 100 1630 0 1 {name=l178 lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1820 0 0 {name=Mwqg_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, q tie well to max(g, q), because q is kicked above g before g rises} 130 1755 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1790 0 1 {name=l497 lab=g_p}
C {lab_pin.sym} 80 1820 0 0 {name=l498 lab=q_p}
C {lab_pin.sym} 120 1850 0 1 {name=l499 lab=wq_p}
C {lab_pin.sym} 120 1820 0 1 {name=l500 lab=wq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2040 0 0 {name=Mwqq_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l501 lab=q_p}
C {lab_pin.sym} 80 2040 0 0 {name=l502 lab=g_p}
C {lab_pin.sym} 120 2070 0 1 {name=l503 lab=wq_p}
C {lab_pin.sym} 120 2040 0 1 {name=l504 lab=wq_p}
T {branch a} 800 -260 0 0 0.4 0.4 {}
T {boost capacitor} 800 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cba_p1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {four 20 x 20 um units, common centroid with branch b, k about 0.95} 830 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l189 lab=ta_p}
C {lab_pin.sym} 800 30 0 1 {name=l190 lab=ba_p}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=Cba_p2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l513 lab=ta_p}
C {lab_pin.sym} 800 250 0 1 {name=l514 lab=ba_p}
C {sg13g2_pr/cap_cmim.sym} 800 440 0 0 {name=Cba_p3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l515 lab=ta_p}
C {lab_pin.sym} 800 470 0 1 {name=l516 lab=ba_p}
C {sg13g2_pr/cap_cmim.sym} 800 660 0 0 {name=Cba_p4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l517 lab=ta_p}
C {lab_pin.sym} 800 690 0 1 {name=l518 lab=ba_p}
T {charge path} 1300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mra_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 1330 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l216 lab=ra_p}
C {lab_pin.sym} 1320 30 0 1 {name=l217 lab=ta_p}
C {lab_pin.sym} 1320 0 0 1 {name=l218 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=Mrta_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 1330 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 1 {name=l219 lab=ta_p}
C {lab_pin.sym} 1280 220 0 0 {name=l220 lab=ka_p}
C {lab_pin.sym} 1320 250 0 1 {name=l221 lab=ra_p}
C {lab_pin.sym} 1320 220 0 1 {name=l222 lab=ta_p}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=Cra_p model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 1330 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 1 {name=l223 lab=ra_p}
C {lab_pin.sym} 1300 470 0 1 {name=l224 lab=kra}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=Mda_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 1330 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l245 lab=ba_p}
C {lab_pin.sym} 1280 660 0 0 {name=l246 lab=dna}
C {lab_pin.sym} 1320 690 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l248 lab=vss}
T {level shifters} 1750 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=Mkua_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 1780 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 -30 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1730 0 0 0 {name=l234 lab=xa}
C {lab_pin.sym} 1770 30 0 1 {name=l235 lab=ka_p}
C {lab_pin.sym} 1770 0 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 220 0 0 {name=Mkna_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 1780 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 190 0 1 {name=l237 lab=ka_p}
C {lab_pin.sym} 1730 220 0 0 {name=l238 lab=xa}
C {lab_pin.sym} 1770 250 0 1 {name=l239 lab=ba_p}
C {lab_pin.sym} 1770 220 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 440 0 0 {name=Mkpa_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 410 0 1 {name=l241 lab=ka_p}
C {lab_pin.sym} 1730 440 0 0 {name=l242 lab=xa_b}
C {lab_pin.sym} 1770 470 0 1 {name=l243 lab=ba_p}
C {lab_pin.sym} 1770 440 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1750 660 0 0 {name=Cka_p model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 1780 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 630 0 1 {name=l225 lab=pa_p}
C {lab_pin.sym} 1750 690 0 1 {name=l226 lab=ka_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=Mspa_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 2180 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 -30 0 1 {name=l195 lab=ta_p}
C {lab_pin.sym} 2130 0 0 0 {name=l196 lab=g_p}
C {lab_pin.sym} 2170 30 0 1 {name=l197 lab=pa_p}
C {lab_pin.sym} 2170 0 0 1 {name=l198 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 220 0 0 {name=Msga_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 190 0 1 {name=l199 lab=g_p}
C {lab_pin.sym} 2130 220 0 0 {name=l200 lab=ta_p}
C {lab_pin.sym} 2170 250 0 1 {name=l201 lab=pa_p}
C {lab_pin.sym} 2170 220 0 1 {name=l202 lab=wa_p}
C {sg13g2_pr/cap_cmim.sym} 2150 440 0 0 {name=Cja_p model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {4.5 um, kick ratio about 0.7 with the 8 fF of wiring on j} 2180 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2150 410 0 1 {name=l227 lab=ja_p}
C {lab_pin.sym} 2150 470 0 1 {name=l228 lab=ka_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 660 0 0 {name=Mjca_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 2180 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 630 0 1 {name=l229 lab=ta_p}
C {lab_pin.sym} 2130 660 0 0 {name=l230 lab=g_p}
C {lab_pin.sym} 2170 690 0 1 {name=l231 lab=ja_p}
C {lab_pin.sym} 2170 660 0 1 {name=l232 lab=ta_p}
T {gate transfer} 2750 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=Mtna_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 2780 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 -30 0 1 {name=l249 lab=inp}
C {lab_pin.sym} 2730 0 0 0 {name=l250 lab=ua}
C {lab_pin.sym} 2770 30 0 1 {name=l251 lab=ba_p}
C {lab_pin.sym} 2770 0 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 220 0 0 {name=Mtpa_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 190 0 1 {name=l253 lab=inp}
C {lab_pin.sym} 2730 220 0 0 {name=l254 lab=ua_b}
C {lab_pin.sym} 2770 250 0 1 {name=l255 lab=ba_p}
C {lab_pin.sym} 2770 220 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 440 0 0 {name=Mxa_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 2780 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 410 0 1 {name=l191 lab=ta_p}
C {lab_pin.sym} 2730 440 0 0 {name=l192 lab=pa_p}
C {lab_pin.sym} 2770 470 0 1 {name=l193 lab=g_p}
C {lab_pin.sym} 2770 440 0 1 {name=l194 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 660 0 0 {name=Mwpa_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 2780 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 630 0 1 {name=l203 lab=ta_p}
C {lab_pin.sym} 2730 660 0 0 {name=l204 lab=g_p}
C {lab_pin.sym} 2770 690 0 1 {name=l205 lab=wa_p}
C {lab_pin.sym} 2770 660 0 1 {name=l206 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 880 0 0 {name=Mwga_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 850 0 1 {name=l207 lab=g_p}
C {lab_pin.sym} 2730 880 0 0 {name=l208 lab=ta_p}
C {lab_pin.sym} 2770 910 0 1 {name=l209 lab=wa_p}
C {lab_pin.sym} 2770 880 0 1 {name=l210 lab=wa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1100 0 0 {name=Mwta_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 2780 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 1070 0 1 {name=l211 lab=ta_p}
C {lab_pin.sym} 2730 1100 0 0 {name=l212 lab=pa_p}
C {lab_pin.sym} 2770 1130 0 1 {name=l213 lab=wa_p}
C {lab_pin.sym} 2770 1100 0 1 {name=l214 lab=wa_p}
T {branch b} 800 1240 0 0 0.4 0.4 {}
T {boost capacitor} 800 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=Cbb_p1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {four 20 x 20 um units, common centroid with branch a, k about 0.95} 830 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1470 0 1 {name=l259 lab=tb_p}
C {lab_pin.sym} 800 1530 0 1 {name=l260 lab=bb_p}
C {sg13g2_pr/cap_cmim.sym} 800 1720 0 0 {name=Cbb_p2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1690 0 1 {name=l519 lab=tb_p}
C {lab_pin.sym} 800 1750 0 1 {name=l520 lab=bb_p}
C {sg13g2_pr/cap_cmim.sym} 800 1940 0 0 {name=Cbb_p3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1910 0 1 {name=l521 lab=tb_p}
C {lab_pin.sym} 800 1970 0 1 {name=l522 lab=bb_p}
C {sg13g2_pr/cap_cmim.sym} 800 2160 0 0 {name=Cbb_p4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2130 0 1 {name=l523 lab=tb_p}
C {lab_pin.sym} 800 2190 0 1 {name=l524 lab=bb_p}
T {charge path} 1300 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=Mrb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 1330 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1470 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1280 1500 0 0 {name=l286 lab=rb_p}
C {lab_pin.sym} 1320 1530 0 1 {name=l287 lab=tb_p}
C {lab_pin.sym} 1320 1500 0 1 {name=l288 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1720 0 0 {name=Mrtb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 1330 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1690 0 1 {name=l289 lab=tb_p}
C {lab_pin.sym} 1280 1720 0 0 {name=l290 lab=kb_p}
C {lab_pin.sym} 1320 1750 0 1 {name=l291 lab=rb_p}
C {lab_pin.sym} 1320 1720 0 1 {name=l292 lab=tb_p}
C {sg13g2_pr/cap_cmim.sym} 1300 1940 0 0 {name=Crb_p model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 1330 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1910 0 1 {name=l293 lab=rb_p}
C {lab_pin.sym} 1300 1970 0 1 {name=l294 lab=krb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2160 0 0 {name=Mdb_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 1330 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2130 0 1 {name=l315 lab=bb_p}
C {lab_pin.sym} 1280 2160 0 0 {name=l316 lab=dnb}
C {lab_pin.sym} 1320 2190 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1320 2160 0 1 {name=l318 lab=vss}
T {level shifters} 1750 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1500 0 0 {name=Mkub_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 1780 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 1470 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1730 1500 0 0 {name=l304 lab=xb}
C {lab_pin.sym} 1770 1530 0 1 {name=l305 lab=kb_p}
C {lab_pin.sym} 1770 1500 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1720 0 0 {name=Mknb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 1780 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 1690 0 1 {name=l307 lab=kb_p}
C {lab_pin.sym} 1730 1720 0 0 {name=l308 lab=xb}
C {lab_pin.sym} 1770 1750 0 1 {name=l309 lab=bb_p}
C {lab_pin.sym} 1770 1720 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1940 0 0 {name=Mkpb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1910 0 1 {name=l311 lab=kb_p}
C {lab_pin.sym} 1730 1940 0 0 {name=l312 lab=xb_b}
C {lab_pin.sym} 1770 1970 0 1 {name=l313 lab=bb_p}
C {lab_pin.sym} 1770 1940 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1750 2160 0 0 {name=Ckb_p model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 1780 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 2130 0 1 {name=l295 lab=pb_p}
C {lab_pin.sym} 1750 2190 0 1 {name=l296 lab=kb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1500 0 0 {name=Mspb_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 2180 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 1470 0 1 {name=l265 lab=tb_p}
C {lab_pin.sym} 2130 1500 0 0 {name=l266 lab=g_p}
C {lab_pin.sym} 2170 1530 0 1 {name=l267 lab=pb_p}
C {lab_pin.sym} 2170 1500 0 1 {name=l268 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1720 0 0 {name=Msgb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1690 0 1 {name=l269 lab=g_p}
C {lab_pin.sym} 2130 1720 0 0 {name=l270 lab=tb_p}
C {lab_pin.sym} 2170 1750 0 1 {name=l271 lab=pb_p}
C {lab_pin.sym} 2170 1720 0 1 {name=l272 lab=wb_p}
C {sg13g2_pr/cap_cmim.sym} 2150 1940 0 0 {name=Cjb_p model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {4.5 um, kick ratio about 0.7 with the 8 fF of wiring on j} 2180 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 2150 1910 0 1 {name=l297 lab=jb_p}
C {lab_pin.sym} 2150 1970 0 1 {name=l298 lab=kb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 2160 0 0 {name=Mjcb_p l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 2180 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 2170 2130 0 1 {name=l299 lab=tb_p}
C {lab_pin.sym} 2130 2160 0 0 {name=l300 lab=g_p}
C {lab_pin.sym} 2170 2190 0 1 {name=l301 lab=jb_p}
C {lab_pin.sym} 2170 2160 0 1 {name=l302 lab=tb_p}
T {gate transfer} 2750 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1500 0 0 {name=Mtnb_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 2780 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 1470 0 1 {name=l319 lab=inp}
C {lab_pin.sym} 2730 1500 0 0 {name=l320 lab=ub}
C {lab_pin.sym} 2770 1530 0 1 {name=l321 lab=bb_p}
C {lab_pin.sym} 2770 1500 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1720 0 0 {name=Mtpb_p l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 1690 0 1 {name=l323 lab=inp}
C {lab_pin.sym} 2730 1720 0 0 {name=l324 lab=ub_b}
C {lab_pin.sym} 2770 1750 0 1 {name=l325 lab=bb_p}
C {lab_pin.sym} 2770 1720 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1940 0 0 {name=Mxb_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 2780 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 1910 0 1 {name=l261 lab=tb_p}
C {lab_pin.sym} 2730 1940 0 0 {name=l262 lab=pb_p}
C {lab_pin.sym} 2770 1970 0 1 {name=l263 lab=g_p}
C {lab_pin.sym} 2770 1940 0 1 {name=l264 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2160 0 0 {name=Mwpb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 2780 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 2130 0 1 {name=l273 lab=tb_p}
C {lab_pin.sym} 2730 2160 0 0 {name=l274 lab=g_p}
C {lab_pin.sym} 2770 2190 0 1 {name=l275 lab=wb_p}
C {lab_pin.sym} 2770 2160 0 1 {name=l276 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2380 0 0 {name=Mwgb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 2350 0 1 {name=l277 lab=g_p}
C {lab_pin.sym} 2730 2380 0 0 {name=l278 lab=tb_p}
C {lab_pin.sym} 2770 2410 0 1 {name=l279 lab=wb_p}
C {lab_pin.sym} 2770 2380 0 1 {name=l280 lab=wb_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2600 0 0 {name=Mwtb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 2780 2535 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 2570 0 1 {name=l281 lab=tb_p}
C {lab_pin.sym} 2730 2600 0 0 {name=l282 lab=pb_p}
C {lab_pin.sym} 2770 2630 0 1 {name=l283 lab=wb_p}
C {lab_pin.sym} 2770 2600 0 1 {name=l284 lab=wb_p}
T {switch n} 3500 -440 0 0 0.5 0.5 {}
T {sampling switch} 3500 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=Msw_n l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron about 20 ohm at ss_cold} 3530 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -30 0 1 {name=l329 lab=inn}
C {lab_pin.sym} 3480 0 0 0 {name=l330 lab=g_n}
C {lab_pin.sym} 3520 30 0 1 {name=l331 lab=xn}
C {lab_pin.sym} 3520 0 0 1 {name=l332 lab=vss}
T {g release} 3500 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=Mrel_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, returns g to vdd, then releases it} 3530 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 330 0 1 {name=l333 lab=g_n}
C {lab_pin.sym} 3480 360 0 0 {name=l334 lab=q_n}
C {lab_pin.sym} 3520 390 0 1 {name=l335 lab=m_n}
C {lab_pin.sym} 3520 360 0 1 {name=l336 lab=g_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 580 0 0 {name=Mm_np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 550 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 3480 580 0 0 {name=l348 lab=rel}
C {lab_pin.sym} 3520 610 0 1 {name=l349 lab=m_n}
C {lab_pin.sym} 3520 580 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=Mm_nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l351 lab=m_n}
C {lab_pin.sym} 3480 800 0 0 {name=l352 lab=rel}
C {lab_pin.sym} 3520 830 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l354 lab=vss}
T {q tie} 3500 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1160 0 0 {name=Mqa_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, q follows g while a serves} 3530 1095 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1130 0 1 {name=l337 lab=g_n}
C {lab_pin.sym} 3480 1160 0 0 {name=l338 lab=ja_n}
C {lab_pin.sym} 3520 1190 0 1 {name=l339 lab=q_n}
C {lab_pin.sym} 3520 1160 0 1 {name=l340 lab=wq_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1380 0 0 {name=Mqb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1350 0 1 {name=l341 lab=g_n}
C {lab_pin.sym} 3480 1380 0 0 {name=l342 lab=jb_n}
C {lab_pin.sym} 3520 1410 0 1 {name=l343 lab=q_n}
C {lab_pin.sym} 3520 1380 0 1 {name=l344 lab=wq_n}
C {sg13g2_pr/cap_cmim.sym} 3500 1600 0 0 {name=Cq_n model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {leaves q near 0.1 v} 3530 1535 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 1570 0 1 {name=l345 lab=q_n}
C {lab_pin.sym} 3500 1630 0 1 {name=l346 lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1820 0 0 {name=Mwqg_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, q tie well to max(g, q), because q is kicked above g before g rises} 3530 1755 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1790 0 1 {name=l505 lab=g_n}
C {lab_pin.sym} 3480 1820 0 0 {name=l506 lab=q_n}
C {lab_pin.sym} 3520 1850 0 1 {name=l507 lab=wq_n}
C {lab_pin.sym} 3520 1820 0 1 {name=l508 lab=wq_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2040 0 0 {name=Mwqq_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2010 0 1 {name=l509 lab=q_n}
C {lab_pin.sym} 3480 2040 0 0 {name=l510 lab=g_n}
C {lab_pin.sym} 3520 2070 0 1 {name=l511 lab=wq_n}
C {lab_pin.sym} 3520 2040 0 1 {name=l512 lab=wq_n}
T {branch a} 4200 -260 0 0 0.4 0.4 {}
T {boost capacitor} 4200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=Cba_n1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {four 20 x 20 um units, common centroid with branch b, k about 0.95} 4230 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 -30 0 1 {name=l357 lab=ta_n}
C {lab_pin.sym} 4200 30 0 1 {name=l358 lab=ba_n}
C {sg13g2_pr/cap_cmim.sym} 4200 220 0 0 {name=Cba_n2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 190 0 1 {name=l525 lab=ta_n}
C {lab_pin.sym} 4200 250 0 1 {name=l526 lab=ba_n}
C {sg13g2_pr/cap_cmim.sym} 4200 440 0 0 {name=Cba_n3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 410 0 1 {name=l527 lab=ta_n}
C {lab_pin.sym} 4200 470 0 1 {name=l528 lab=ba_n}
C {sg13g2_pr/cap_cmim.sym} 4200 660 0 0 {name=Cba_n4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 630 0 1 {name=l529 lab=ta_n}
C {lab_pin.sym} 4200 690 0 1 {name=l530 lab=ba_n}
T {charge path} 4700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 0 0 0 {name=Mra_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 4730 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 -30 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 4680 0 0 0 {name=l384 lab=ra_n}
C {lab_pin.sym} 4720 30 0 1 {name=l385 lab=ta_n}
C {lab_pin.sym} 4720 0 0 1 {name=l386 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 220 0 0 {name=Mrta_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 4730 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 190 0 1 {name=l387 lab=ta_n}
C {lab_pin.sym} 4680 220 0 0 {name=l388 lab=ka_n}
C {lab_pin.sym} 4720 250 0 1 {name=l389 lab=ra_n}
C {lab_pin.sym} 4720 220 0 1 {name=l390 lab=ta_n}
C {sg13g2_pr/cap_cmim.sym} 4700 440 0 0 {name=Cra_n model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 4730 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 410 0 1 {name=l391 lab=ra_n}
C {lab_pin.sym} 4700 470 0 1 {name=l392 lab=kra}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 660 0 0 {name=Mda_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 4730 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 630 0 1 {name=l413 lab=ba_n}
C {lab_pin.sym} 4680 660 0 0 {name=l414 lab=dna}
C {lab_pin.sym} 4720 690 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 4720 660 0 1 {name=l416 lab=vss}
T {level shifters} 5150 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 0 0 0 {name=Mkua_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 5180 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 5170 -30 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 5130 0 0 0 {name=l402 lab=xa}
C {lab_pin.sym} 5170 30 0 1 {name=l403 lab=ka_n}
C {lab_pin.sym} 5170 0 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 220 0 0 {name=Mkna_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 5180 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 5170 190 0 1 {name=l405 lab=ka_n}
C {lab_pin.sym} 5130 220 0 0 {name=l406 lab=xa}
C {lab_pin.sym} 5170 250 0 1 {name=l407 lab=ba_n}
C {lab_pin.sym} 5170 220 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 440 0 0 {name=Mkpa_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5170 410 0 1 {name=l409 lab=ka_n}
C {lab_pin.sym} 5130 440 0 0 {name=l410 lab=xa_b}
C {lab_pin.sym} 5170 470 0 1 {name=l411 lab=ba_n}
C {lab_pin.sym} 5170 440 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 5150 660 0 0 {name=Cka_n model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 5180 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 5150 630 0 1 {name=l393 lab=pa_n}
C {lab_pin.sym} 5150 690 0 1 {name=l394 lab=ka_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 0 0 0 {name=Mspa_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 5580 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 5570 -30 0 1 {name=l363 lab=ta_n}
C {lab_pin.sym} 5530 0 0 0 {name=l364 lab=g_n}
C {lab_pin.sym} 5570 30 0 1 {name=l365 lab=pa_n}
C {lab_pin.sym} 5570 0 0 1 {name=l366 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 220 0 0 {name=Msga_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5570 190 0 1 {name=l367 lab=g_n}
C {lab_pin.sym} 5530 220 0 0 {name=l368 lab=ta_n}
C {lab_pin.sym} 5570 250 0 1 {name=l369 lab=pa_n}
C {lab_pin.sym} 5570 220 0 1 {name=l370 lab=wa_n}
C {sg13g2_pr/cap_cmim.sym} 5550 440 0 0 {name=Cja_n model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {4.5 um, kick ratio about 0.7 with the 8 fF of wiring on j} 5580 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 5550 410 0 1 {name=l395 lab=ja_n}
C {lab_pin.sym} 5550 470 0 1 {name=l396 lab=ka_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 660 0 0 {name=Mjca_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 5580 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 5570 630 0 1 {name=l397 lab=ta_n}
C {lab_pin.sym} 5530 660 0 0 {name=l398 lab=g_n}
C {lab_pin.sym} 5570 690 0 1 {name=l399 lab=ja_n}
C {lab_pin.sym} 5570 660 0 1 {name=l400 lab=ta_n}
T {gate transfer} 6150 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 0 0 0 {name=Mtna_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 6180 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 -30 0 1 {name=l417 lab=inn}
C {lab_pin.sym} 6130 0 0 0 {name=l418 lab=ua}
C {lab_pin.sym} 6170 30 0 1 {name=l419 lab=ba_n}
C {lab_pin.sym} 6170 0 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 220 0 0 {name=Mtpa_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 190 0 1 {name=l421 lab=inn}
C {lab_pin.sym} 6130 220 0 0 {name=l422 lab=ua_b}
C {lab_pin.sym} 6170 250 0 1 {name=l423 lab=ba_n}
C {lab_pin.sym} 6170 220 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 440 0 0 {name=Mxa_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 6180 375 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 410 0 1 {name=l359 lab=ta_n}
C {lab_pin.sym} 6130 440 0 0 {name=l360 lab=pa_n}
C {lab_pin.sym} 6170 470 0 1 {name=l361 lab=g_n}
C {lab_pin.sym} 6170 440 0 1 {name=l362 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 660 0 0 {name=Mwpa_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 6180 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 630 0 1 {name=l371 lab=ta_n}
C {lab_pin.sym} 6130 660 0 0 {name=l372 lab=g_n}
C {lab_pin.sym} 6170 690 0 1 {name=l373 lab=wa_n}
C {lab_pin.sym} 6170 660 0 1 {name=l374 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 880 0 0 {name=Mwga_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 850 0 1 {name=l375 lab=g_n}
C {lab_pin.sym} 6130 880 0 0 {name=l376 lab=ta_n}
C {lab_pin.sym} 6170 910 0 1 {name=l377 lab=wa_n}
C {lab_pin.sym} 6170 880 0 1 {name=l378 lab=wa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 1100 0 0 {name=Mwta_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 6180 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 1070 0 1 {name=l379 lab=ta_n}
C {lab_pin.sym} 6130 1100 0 0 {name=l380 lab=pa_n}
C {lab_pin.sym} 6170 1130 0 1 {name=l381 lab=wa_n}
C {lab_pin.sym} 6170 1100 0 1 {name=l382 lab=wa_n}
T {branch b} 4200 1240 0 0 0.4 0.4 {}
T {boost capacitor} 4200 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1500 0 0 {name=Cbb_n1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {four 20 x 20 um units, common centroid with branch a, k about 0.95} 4230 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1470 0 1 {name=l427 lab=tb_n}
C {lab_pin.sym} 4200 1530 0 1 {name=l428 lab=bb_n}
C {sg13g2_pr/cap_cmim.sym} 4200 1720 0 0 {name=Cbb_n2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1690 0 1 {name=l531 lab=tb_n}
C {lab_pin.sym} 4200 1750 0 1 {name=l532 lab=bb_n}
C {sg13g2_pr/cap_cmim.sym} 4200 1940 0 0 {name=Cbb_n3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1910 0 1 {name=l533 lab=tb_n}
C {lab_pin.sym} 4200 1970 0 1 {name=l534 lab=bb_n}
C {sg13g2_pr/cap_cmim.sym} 4200 2160 0 0 {name=Cbb_n4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 2130 0 1 {name=l535 lab=tb_n}
C {lab_pin.sym} 4200 2190 0 1 {name=l536 lab=bb_n}
T {charge path} 4700 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1500 0 0 {name=Mrb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharges cb over a whole period} 4730 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 1470 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 4680 1500 0 0 {name=l454 lab=rb_n}
C {lab_pin.sym} 4720 1530 0 1 {name=l455 lab=tb_n}
C {lab_pin.sym} 4720 1500 0 1 {name=l456 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1720 0 0 {name=Mrtb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, recharge gate follows t, well on t} 4730 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 1690 0 1 {name=l457 lab=tb_n}
C {lab_pin.sym} 4680 1720 0 0 {name=l458 lab=kb_n}
C {lab_pin.sym} 4720 1750 0 1 {name=l459 lab=rb_n}
C {lab_pin.sym} 4720 1720 0 1 {name=l460 lab=tb_n}
C {sg13g2_pr/cap_cmim.sym} 4700 1940 0 0 {name=Crb_n model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {leaves r near 0.2 v} 4730 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 1910 0 1 {name=l461 lab=rb_n}
C {lab_pin.sym} 4700 1970 0 1 {name=l462 lab=krb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2160 0 0 {name=Mdb_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, no faster than g follows} 4730 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 2130 0 1 {name=l483 lab=bb_n}
C {lab_pin.sym} 4680 2160 0 0 {name=l484 lab=dnb}
C {lab_pin.sym} 4720 2190 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 4720 2160 0 1 {name=l486 lab=vss}
T {level shifters} 5150 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 1500 0 0 {name=Mkub_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um, k to vdd while idle} 5180 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 5170 1470 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 5130 1500 0 0 {name=l472 lab=xb}
C {lab_pin.sym} 5170 1530 0 1 {name=l473 lab=kb_n}
C {lab_pin.sym} 5170 1500 0 1 {name=l474 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 1720 0 0 {name=Mknb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 and 4 um, k to bottom plate} 5180 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} 5170 1690 0 1 {name=l475 lab=kb_n}
C {lab_pin.sym} 5130 1720 0 0 {name=l476 lab=xb}
C {lab_pin.sym} 5170 1750 0 1 {name=l477 lab=bb_n}
C {lab_pin.sym} 5170 1720 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 1940 0 0 {name=Mkpb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5170 1910 0 1 {name=l479 lab=kb_n}
C {lab_pin.sym} 5130 1940 0 0 {name=l480 lab=xb_b}
C {lab_pin.sym} 5170 1970 0 1 {name=l481 lab=bb_n}
C {lab_pin.sym} 5170 1940 0 1 {name=l482 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 5150 2160 0 0 {name=Ckb_n model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {small, so an idle p follows g} 5180 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 5150 2130 0 1 {name=l463 lab=pb_n}
C {lab_pin.sym} 5150 2190 0 1 {name=l464 lab=kb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 1500 0 0 {name=Mspb_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, idle p to t, weak so the kick on p wins while g is low} 5580 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 5570 1470 0 1 {name=l433 lab=tb_n}
C {lab_pin.sym} 5530 1500 0 0 {name=l434 lab=g_n}
C {lab_pin.sym} 5570 1530 0 1 {name=l435 lab=pb_n}
C {lab_pin.sym} 5570 1500 0 1 {name=l436 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 1720 0 0 {name=Msgb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5570 1690 0 1 {name=l437 lab=g_n}
C {lab_pin.sym} 5530 1720 0 0 {name=l438 lab=tb_n}
C {lab_pin.sym} 5570 1750 0 1 {name=l439 lab=pb_n}
C {lab_pin.sym} 5570 1720 0 1 {name=l440 lab=wb_n}
C {sg13g2_pr/cap_cmim.sym} 5550 1940 0 0 {name=Cjb_n model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {4.5 um, kick ratio about 0.7 with the 8 fF of wiring on j} 5580 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 5550 1910 0 1 {name=l465 lab=jb_n}
C {lab_pin.sym} 5550 1970 0 1 {name=l466 lab=kb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 2160 0 0 {name=Mjcb_n l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/2 um, q tie gate to t, weak so the kick on j wins while g is low} 5580 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 5570 2130 0 1 {name=l467 lab=tb_n}
C {lab_pin.sym} 5530 2160 0 0 {name=l468 lab=g_n}
C {lab_pin.sym} 5570 2190 0 1 {name=l469 lab=jb_n}
C {lab_pin.sym} 5570 2160 0 1 {name=l470 lab=tb_n}
T {gate transfer} 6150 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 1500 0 0 {name=Mtnb_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {private tgate, 0.85 v at ss_cold} 6180 1435 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 1470 0 1 {name=l487 lab=inn}
C {lab_pin.sym} 6130 1500 0 0 {name=l488 lab=ub}
C {lab_pin.sym} 6170 1530 0 1 {name=l489 lab=bb_n}
C {lab_pin.sym} 6170 1500 0 1 {name=l490 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 1720 0 0 {name=Mtpb_n l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 1690 0 1 {name=l491 lab=inn}
C {lab_pin.sym} 6130 1720 0 0 {name=l492 lab=ub_b}
C {lab_pin.sym} 6170 1750 0 1 {name=l493 lab=bb_n}
C {lab_pin.sym} 6170 1720 0 1 {name=l494 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 1940 0 0 {name=Mxb_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um, sg rides on cb} 6180 1875 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 1910 0 1 {name=l429 lab=tb_n}
C {lab_pin.sym} 6130 1940 0 0 {name=l430 lab=pb_n}
C {lab_pin.sym} 6170 1970 0 1 {name=l431 lab=g_n}
C {lab_pin.sym} 6170 1940 0 1 {name=l432 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 2160 0 0 {name=Mwpb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to max(t, g)} 6180 2095 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 2130 0 1 {name=l441 lab=tb_n}
C {lab_pin.sym} 6130 2160 0 0 {name=l442 lab=g_n}
C {lab_pin.sym} 6170 2190 0 1 {name=l443 lab=wb_n}
C {lab_pin.sym} 6170 2160 0 1 {name=l444 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 2380 0 0 {name=Mwgb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 2350 0 1 {name=l445 lab=g_n}
C {lab_pin.sym} 6130 2380 0 0 {name=l446 lab=tb_n}
C {lab_pin.sym} 6170 2410 0 1 {name=l447 lab=wb_n}
C {lab_pin.sym} 6170 2380 0 1 {name=l448 lab=wb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 2600 0 0 {name=Mwtb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 um, well to t while serving} 6180 2535 0 0 0.2 0.2 {}
C {lab_pin.sym} 6170 2570 0 1 {name=l449 lab=tb_n}
C {lab_pin.sym} 6130 2600 0 0 {name=l450 lab=pb_n}
C {lab_pin.sym} 6170 2630 0 1 {name=l451 lab=wb_n}
C {lab_pin.sym} 6170 2600 0 1 {name=l452 lab=wb_n}
