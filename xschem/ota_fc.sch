v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2800 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -2800 -480 0 0 {name=p3 lab=ip}
C {ipin.sym} -2800 -420 0 0 {name=p4 lab=im}
C {opin.sym} -2800 -360 0 0 {name=p5 lab=op}
C {opin.sym} -2800 -300 0 0 {name=p6 lab=om}
C {ipin.sym} -2800 -240 0 0 {name=p7 lab=cmfb}
C {ipin.sym} -2800 -180 0 0 {name=p8 lab=pd}
C {ipin.sym} -2800 -120 0 0 {name=p9 lab=vbp}
C {ipin.sym} -2800 -60 0 0 {name=p10 lab=vbn}
C {ipin.sym} -2800 0 0 0 {name=p11 lab=vxr}
C {ipin.sym} -2800 60 0 0 {name=p12 lab=vyr}
T {main amplifier} 600 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MP0 l=0.5u w=184u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 2x output branch} 1230 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 1220 -470 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 1220 -500 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP1 l=0.3u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, gm/id near 20 for noise} 1030 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 980 -300 0 0 {name=l6 lab=ip}
C {lab_pin.sym} 1020 -270 0 1 {name=l7 lab=xm}
C {lab_pin.sym} 1020 -300 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP2 l=0.3u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MP1} 1430 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -330 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1380 -300 0 0 {name=l10 lab=im}
C {lab_pin.sym} 1420 -270 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 1420 -300 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP3p l=0.5u w=92u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {top source, 0.16 v from booster} 630 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 -470 0 1 {name=l15 lab=yp}
C {lab_pin.sym} 620 -500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4p l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boosted pmos cascode} 630 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=yp}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=gpp}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=op}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4p l=0.7u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boosted nmos cascode, wide for swing} 630 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=op}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=gnp}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1p l=1u w=116u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, whole width on cmfb, width sets cm balance} 630 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd pull-down} 830 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=op}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP3m l=0.5u w=92u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {top source, 0.16 v from booster} 1830 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1820 -470 0 1 {name=l35 lab=ym}
C {lab_pin.sym} 1820 -500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP4m l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boosted pmos cascode} 1830 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -330 0 1 {name=l37 lab=ym}
C {lab_pin.sym} 1780 -300 0 0 {name=l38 lab=gpm}
C {lab_pin.sym} 1820 -270 0 1 {name=l39 lab=om}
C {lab_pin.sym} 1820 -300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4m l=0.7u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boosted nmos cascode, wide for swing} 1830 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l41 lab=om}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=gnm}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=xm}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN1m l=1u w=116u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, whole width on cmfb, width sets cm balance} 1830 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=xm}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=cmfb}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN0m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd pull-down} 2030 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=om}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd clamp, keeps cmfb from going negative} 1630 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 1 {name=l53 lab=cmfb}
C {lab_pin.sym} 1580 300 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1620 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l56 lab=vss}
T {nmos cascode boosters} 2400 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MP10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower bias} 2430 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2420 -470 0 1 {name=l59 lab=fr}
C {lab_pin.sym} 2420 -500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MP11 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference follower} 2430 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -330 0 1 {name=l61 lab=fr}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=vxr}
C {lab_pin.sym} 2420 -270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 -300 0 1 {name=l64 lab=fr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MP12p l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower bias} 2730 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -530 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 2720 -470 0 1 {name=l67 lab=fp}
C {lab_pin.sym} 2720 -500 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MP13p l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level shift x up by vsg} 2730 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -330 0 1 {name=l69 lab=fp}
C {lab_pin.sym} 2680 -300 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 2720 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2720 -300 0 1 {name=l72 lab=fp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=MP14p l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long load, low gm for noise} 3030 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2980 -500 0 0 {name=l74 lab=dnp}
C {lab_pin.sym} 3020 -470 0 1 {name=l75 lab=dnp}
C {lab_pin.sym} 3020 -500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MP15p l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long load, matched to the diode} 3330 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -530 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3280 -500 0 0 {name=l78 lab=dnp}
C {lab_pin.sym} 3320 -470 0 1 {name=l79 lab=gnp}
C {lab_pin.sym} 3320 -500 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MN16p l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair, low booster noise} 3030 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -130 0 1 {name=l81 lab=dnp}
C {lab_pin.sym} 2980 -100 0 0 {name=l82 lab=fr}
C {lab_pin.sym} 3020 -70 0 1 {name=l83 lab=tnp}
C {lab_pin.sym} 3020 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=MN17p l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair, low booster noise} 3330 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -130 0 1 {name=l85 lab=gnp}
C {lab_pin.sym} 3280 -100 0 0 {name=l86 lab=fp}
C {lab_pin.sym} 3320 -70 0 1 {name=l87 lab=tnp}
C {lab_pin.sym} 3320 -100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 200 0 0 {name=MN18p l=1u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster tail, slews cb} 3180 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 170 0 1 {name=l89 lab=tnp}
C {lab_pin.sym} 3130 200 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 3170 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3170 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=MP12m l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower bias} 3630 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -530 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 3620 -470 0 1 {name=l95 lab=fm}
C {lab_pin.sym} 3620 -500 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MP13m l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level shift x up by vsg} 3630 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -330 0 1 {name=l97 lab=fm}
C {lab_pin.sym} 3580 -300 0 0 {name=l98 lab=xm}
C {lab_pin.sym} 3620 -270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3620 -300 0 1 {name=l100 lab=fm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=MP14m l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long load, low gm for noise} 3930 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -530 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3880 -500 0 0 {name=l102 lab=dnm}
C {lab_pin.sym} 3920 -470 0 1 {name=l103 lab=dnm}
C {lab_pin.sym} 3920 -500 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -500 0 0 {name=MP15m l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long load, matched to the diode} 4230 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4180 -500 0 0 {name=l106 lab=dnm}
C {lab_pin.sym} 4220 -470 0 1 {name=l107 lab=gnm}
C {lab_pin.sym} 4220 -500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=MN16m l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair, low booster noise} 3930 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -130 0 1 {name=l109 lab=dnm}
C {lab_pin.sym} 3880 -100 0 0 {name=l110 lab=fr}
C {lab_pin.sym} 3920 -70 0 1 {name=l111 lab=tnm}
C {lab_pin.sym} 3920 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=MN17m l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair, low booster noise} 4230 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -130 0 1 {name=l113 lab=gnm}
C {lab_pin.sym} 4180 -100 0 0 {name=l114 lab=fm}
C {lab_pin.sym} 4220 -70 0 1 {name=l115 lab=tnm}
C {lab_pin.sym} 4220 -100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 200 0 0 {name=MN18m l=1u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster tail, slews cb} 4080 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 4070 170 0 1 {name=l117 lab=tnm}
C {lab_pin.sym} 4030 200 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 4070 230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4070 200 0 1 {name=l120 lab=vss}
T {pmos cascode boosters} -2400 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -300 0 0 {name=MN20 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference follower} -2370 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -2380 -330 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -2420 -300 0 0 {name=l122 lab=vyr}
C {lab_pin.sym} -2380 -270 0 1 {name=l123 lab=hr}
C {lab_pin.sym} -2380 -300 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 200 0 0 {name=MN21 l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower bias} -2370 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -2380 170 0 1 {name=l125 lab=hr}
C {lab_pin.sym} -2420 200 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} -2380 230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} -2380 200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -300 0 0 {name=MN22p l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift y down by vgs} -2070 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -2080 -330 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -2120 -300 0 0 {name=l130 lab=yp}
C {lab_pin.sym} -2080 -270 0 1 {name=l131 lab=hp}
C {lab_pin.sym} -2080 -300 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 200 0 0 {name=MN23p l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower bias} -2070 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -2080 170 0 1 {name=l133 lab=hp}
C {lab_pin.sym} -2120 200 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} -2080 230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -2080 200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 -500 0 0 {name=MP24p l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster tail} -1620 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} -1630 -530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -1670 -500 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} -1630 -470 0 1 {name=l139 lab=tpp}
C {lab_pin.sym} -1630 -500 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -200 0 0 {name=MP25p l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster pair} -1770 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 -230 0 1 {name=l141 lab=tpp}
C {lab_pin.sym} -1820 -200 0 0 {name=l142 lab=hr}
C {lab_pin.sym} -1780 -170 0 1 {name=l143 lab=dpp}
C {lab_pin.sym} -1780 -200 0 1 {name=l144 lab=tpp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -200 0 0 {name=MP26p l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched pair} -1470 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -1480 -230 0 1 {name=l145 lab=tpp}
C {lab_pin.sym} -1520 -200 0 0 {name=l146 lab=hp}
C {lab_pin.sym} -1480 -170 0 1 {name=l147 lab=gpp}
C {lab_pin.sym} -1480 -200 0 1 {name=l148 lab=tpp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 200 0 0 {name=MN27p l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} -1770 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 170 0 1 {name=l149 lab=dpp}
C {lab_pin.sym} -1820 200 0 0 {name=l150 lab=dpp}
C {lab_pin.sym} -1780 230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} -1780 200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 200 0 0 {name=MN28p l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to the diode} -1470 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -1480 170 0 1 {name=l153 lab=gpp}
C {lab_pin.sym} -1520 200 0 0 {name=l154 lab=dpp}
C {lab_pin.sym} -1480 230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -1480 200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -300 0 0 {name=MN22m l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift y down by vgs} -1170 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 -330 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -1220 -300 0 0 {name=l158 lab=ym}
C {lab_pin.sym} -1180 -270 0 1 {name=l159 lab=hm}
C {lab_pin.sym} -1180 -300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 200 0 0 {name=MN23m l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower bias} -1170 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 170 0 1 {name=l161 lab=hm}
C {lab_pin.sym} -1220 200 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} -1180 230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -1180 200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -500 0 0 {name=MP24m l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster tail} -720 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} -730 -530 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -770 -500 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} -730 -470 0 1 {name=l167 lab=tpm}
C {lab_pin.sym} -730 -500 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -200 0 0 {name=MP25m l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster pair} -870 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -230 0 1 {name=l169 lab=tpm}
C {lab_pin.sym} -920 -200 0 0 {name=l170 lab=hr}
C {lab_pin.sym} -880 -170 0 1 {name=l171 lab=dpm}
C {lab_pin.sym} -880 -200 0 1 {name=l172 lab=tpm}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MP26m l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched pair} -570 -265 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -230 0 1 {name=l173 lab=tpm}
C {lab_pin.sym} -620 -200 0 0 {name=l174 lab=hm}
C {lab_pin.sym} -580 -170 0 1 {name=l175 lab=gpm}
C {lab_pin.sym} -580 -200 0 1 {name=l176 lab=tpm}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 200 0 0 {name=MN27m l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} -870 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 170 0 1 {name=l177 lab=dpm}
C {lab_pin.sym} -920 200 0 0 {name=l178 lab=dpm}
C {lab_pin.sym} -880 230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} -880 200 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MN28m l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to the diode} -570 135 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 170 0 1 {name=l181 lab=gpm}
C {lab_pin.sym} -620 200 0 0 {name=l182 lab=dpm}
C {lab_pin.sym} -580 230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} -580 200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3450 250 0 0 {name=CBp model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {limits booster noise bandwidth} 3480 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 3450 220 0 1 {name=l185 lab=gnp}
C {lab_pin.sym} 3450 280 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4350 250 0 0 {name=CBm model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {limits booster noise bandwidth} 4380 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 4350 220 0 1 {name=l187 lab=gnm}
C {lab_pin.sym} 4350 280 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 -250 0 0 {name=CD1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
T {1.6 pf dm load with cd2, band-limits hold noise, no cm load} 2230 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -280 0 1 {name=l189 lab=op}
C {lab_pin.sym} 2200 -220 0 1 {name=l190 lab=om}
C {sg13g2_pr/cap_cmim.sym} 2200 -50 0 0 {name=CD2 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
T {mirrored plates keep the sides equal} 2230 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -80 0 1 {name=l191 lab=om}
C {lab_pin.sym} 2200 -20 0 1 {name=l192 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN6p l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd pull-down. cbp and the cascode gate would otherwise hold gnp above a falling supply} 830 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 1 {name=l193 lab=gnp}
C {lab_pin.sym} 780 500 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 820 530 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MN6m l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd pull-down} 2030 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 470 0 1 {name=l197 lab=gnm}
C {lab_pin.sym} 1980 500 0 0 {name=l198 lab=pd}
C {lab_pin.sym} 2020 530 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l200 lab=vss}
