v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MPbase l=4u w=6.5u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=tail_base}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 13 units} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNbase l=4u w=6.5u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=tail_base}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MTbase l=6u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=tail_base}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=vbias}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {tail unit, 336 nA at vbias} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=MPb4 l=4u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 180 380 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 220 410 0 1 {name=l15 lab=tail_b4}
C {devices/lab_pin.sym} 220 380 0 1 {name=l16 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 4 units} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 380 0 0 {name=MNb4 l=4u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 350 0 1 {name=l17 lab=xn}
C {devices/lab_pin.sym} 480 380 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 520 410 0 1 {name=l19 lab=tail_b4}
C {devices/lab_pin.sym} 520 380 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 380 0 0 {name=MTb4 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l21 lab=tail_b4}
C {devices/lab_pin.sym} 780 380 0 0 {name=l22 lab=gb4}
C {devices/lab_pin.sym} 820 410 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 380 0 1 {name=l24 lab=vss}
T {tail unit, 336 nA at vbias} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 380 0 0 {name=MSb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l25 lab=vbias}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l26 lab=c4}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l27 lab=gb4}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l28 lab=vss}
T {pass vbias when c4 high} 1160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 380 0 0 {name=MDb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l29 lab=gb4}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l30 lab=c4b}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l32 lab=vss}
T {tail off when c4 low} 1460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MPb3 l=4u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 180 560 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 220 590 0 1 {name=l35 lab=tail_b3}
C {devices/lab_pin.sym} 220 560 0 1 {name=l36 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 2 units} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MNb3 l=4u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 480 560 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 520 590 0 1 {name=l39 lab=tail_b3}
C {devices/lab_pin.sym} 520 560 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MTb3 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 1 {name=l41 lab=tail_b3}
C {devices/lab_pin.sym} 780 560 0 0 {name=l42 lab=gb3}
C {devices/lab_pin.sym} 820 590 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 560 0 1 {name=l44 lab=vss}
T {tail unit, 336 nA at vbias} 860 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 560 0 0 {name=MSb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l45 lab=vbias}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l46 lab=c3}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l47 lab=gb3}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l48 lab=vss}
T {pass vbias when c3 high} 1160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=MDb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l49 lab=gb3}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l50 lab=c3b}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l52 lab=vss}
T {tail off when c3 low} 1460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 740 0 0 {name=MPb2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l53 lab=xp}
C {devices/lab_pin.sym} 180 740 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 220 770 0 1 {name=l55 lab=tail_b2}
C {devices/lab_pin.sym} 220 740 0 1 {name=l56 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 1 unit} 260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 740 0 0 {name=MNb2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 710 0 1 {name=l57 lab=xn}
C {devices/lab_pin.sym} 480 740 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 520 770 0 1 {name=l59 lab=tail_b2}
C {devices/lab_pin.sym} 520 740 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 740 0 0 {name=MTb2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 710 0 1 {name=l61 lab=tail_b2}
C {devices/lab_pin.sym} 780 740 0 0 {name=l62 lab=gb2}
C {devices/lab_pin.sym} 820 770 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 740 0 1 {name=l64 lab=vss}
T {tail unit, 336 nA at vbias} 860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 740 0 0 {name=MSb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l65 lab=vbias}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l66 lab=c2}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l67 lab=gb2}
C {devices/lab_pin.sym} 1120 740 0 1 {name=l68 lab=vss}
T {pass vbias when c2 high} 1160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MDb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l69 lab=gb2}
C {devices/lab_pin.sym} 1380 740 0 0 {name=l70 lab=c2b}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l72 lab=vss}
T {tail off when c2 low} 1460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 0 0 {name=MPb11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 1 {name=l73 lab=xp}
C {devices/lab_pin.sym} 180 920 0 0 {name=l74 lab=inp}
C {devices/lab_pin.sym} 220 950 0 1 {name=l75 lab=pp_b1_1}
C {devices/lab_pin.sym} 220 920 0 1 {name=l76 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 1/2 unit, 2 in series} 260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 920 0 0 {name=MPb12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 890 0 1 {name=l77 lab=pp_b1_1}
C {devices/lab_pin.sym} 480 920 0 0 {name=l78 lab=inp}
C {devices/lab_pin.sym} 520 950 0 1 {name=l79 lab=tail_b1}
C {devices/lab_pin.sym} 520 920 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 920 0 0 {name=MNb11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 890 0 1 {name=l81 lab=xn}
C {devices/lab_pin.sym} 780 920 0 0 {name=l82 lab=inn}
C {devices/lab_pin.sym} 820 950 0 1 {name=l83 lab=pn_b1_1}
C {devices/lab_pin.sym} 820 920 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 920 0 0 {name=MNb12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l85 lab=pn_b1_1}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l86 lab=inn}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l87 lab=tail_b1}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 920 0 0 {name=MTb11 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l89 lab=tail_b1}
C {devices/lab_pin.sym} 1380 920 0 0 {name=l90 lab=gb1}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l91 lab=tt_b1_1}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l92 lab=vss}
T {tail unit, 336 nA at vbias} 1460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 920 0 0 {name=MTb12 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 890 0 1 {name=l93 lab=tt_b1_1}
C {devices/lab_pin.sym} 1680 920 0 0 {name=l94 lab=gb1}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 920 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MSb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l97 lab=vbias}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 lab=c1}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l99 lab=gb1}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l100 lab=vss}
T {pass vbias when c1 high} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MDb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l101 lab=gb1}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l102 lab=c1b}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l104 lab=vss}
T {tail off when c1 low} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1280 0 0 {name=MPb0 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l105 lab=xp}
C {devices/lab_pin.sym} 180 1280 0 0 {name=l106 lab=inp}
C {devices/lab_pin.sym} 220 1310 0 1 {name=l107 lab=tail_b0}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l108 lab=vss}
T {input pair, gm/Id 10 at 168 nA a side, 1/4 unit, one 0.3/8 device} 260 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1280 0 0 {name=MNb0 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l109 lab=xn}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l110 lab=inn}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l111 lab=tail_b0}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1280 0 0 {name=MTb01 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l113 lab=tail_b0}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l114 lab=gb0}
C {devices/lab_pin.sym} 820 1310 0 1 {name=l115 lab=tt_b0_1}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l116 lab=vss}
T {tail unit, 336 nA at vbias} 860 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1280 0 0 {name=MTb02 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l117 lab=tt_b0_1}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l118 lab=gb0}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l119 lab=tt_b0_2}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1280 0 0 {name=MTb03 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l121 lab=tt_b0_2}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l122 lab=gb0}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l123 lab=tt_b0_3}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1280 0 0 {name=MTb04 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l125 lab=tt_b0_3}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l126 lab=gb0}
C {devices/lab_pin.sym} 1720 1310 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1460 0 0 {name=MSb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l129 lab=vbias}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l130 lab=c0}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l131 lab=gb0}
C {devices/lab_pin.sym} 220 1460 0 1 {name=l132 lab=vss}
T {pass vbias when c0 high} 260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1460 0 0 {name=MDb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l133 lab=gb0}
C {devices/lab_pin.sym} 480 1460 0 0 {name=l134 lab=c0b}
C {devices/lab_pin.sym} 520 1490 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 520 1460 0 1 {name=l136 lab=vss}
T {tail off when c0 low} 560 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1640 0 0 {name=M1a l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l138 lab=xp}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l139 lab=ip1}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l140 lab=vdd}
T {mirror, gm/Id 4.3 for matching, pole near 110 MHz} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1640 0 0 {name=M3a l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l141 lab=ip1}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l142 lab=vcp}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l143 lab=xp}
C {devices/lab_pin.sym} 520 1640 0 1 {name=l144 lab=vdd}
T {cascode, keeps 0.5 V across the mirror} 560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1640 0 0 {name=M2a l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l146 lab=xp}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l147 lab=op1}
C {devices/lab_pin.sym} 820 1640 0 1 {name=l148 lab=vdd}
T {1:1 output} 860 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1640 0 0 {name=M4a l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l149 lab=op1}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l150 lab=vcp}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l151 lab=out}
C {devices/lab_pin.sym} 1120 1640 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1640 0 0 {name=M1b l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l154 lab=xn}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l155 lab=in1}
C {devices/lab_pin.sym} 1420 1640 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1640 0 0 {name=M3b l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 1 {name=l157 lab=in1}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l158 lab=vcp}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l159 lab=xn}
C {devices/lab_pin.sym} 1720 1640 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1820 0 0 {name=M2b l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l162 lab=xn}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l163 lab=on1}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1820 0 0 {name=M4b l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l165 lab=on1}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l166 lab=vcp}
C {devices/lab_pin.sym} 520 1850 0 1 {name=l167 lab=yn}
C {devices/lab_pin.sym} 520 1820 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=M5 l=3u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l169 lab=nd1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l170 lab=yn}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l172 lab=vss}
T {mirror, gm/Id 5, pole near 100 MHz} 260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2000 0 0 {name=M7 l=0.8u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l173 lab=yn}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l174 lab=vcn}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l175 lab=nd1}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l176 lab=vss}
T {cascode} 560 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=M6 l=3u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l177 lab=no1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l178 lab=yn}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2000 0 0 {name=M8 l=0.8u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l181 lab=out}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l182 lab=vcn}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l183 lab=no1}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2180 0 0 {name=MBS1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l185 lab=vcp}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l186 lab=vbias}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l187 lab=bs_1}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l188 lab=vss}
T {half tail unit, 168 nA} 260 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2180 0 0 {name=MBS2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2150 0 1 {name=l189 lab=bs_1}
C {devices/lab_pin.sym} 480 2180 0 0 {name=l190 lab=vbias}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 520 2180 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2360 0 0 {name=MBP1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l193 lab=bp_1}
C {devices/lab_pin.sym} 180 2360 0 0 {name=l194 lab=vcp}
C {devices/lab_pin.sym} 220 2390 0 1 {name=l195 lab=vcp}
C {devices/lab_pin.sym} 220 2360 0 1 {name=l196 lab=vdd}
T {one long diode, 24 um in 4, sets vcp near vdd - 1.55 V} 260 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2360 0 0 {name=MBP2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2330 0 1 {name=l197 lab=bp_2}
C {devices/lab_pin.sym} 480 2360 0 0 {name=l198 lab=vcp}
C {devices/lab_pin.sym} 520 2390 0 1 {name=l199 lab=bp_1}
C {devices/lab_pin.sym} 520 2360 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2360 0 0 {name=MBP3 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l201 lab=bp_3}
C {devices/lab_pin.sym} 780 2360 0 0 {name=l202 lab=vcp}
C {devices/lab_pin.sym} 820 2390 0 1 {name=l203 lab=bp_2}
C {devices/lab_pin.sym} 820 2360 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2360 0 0 {name=MBP4 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2330 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1080 2360 0 0 {name=l206 lab=vcp}
C {devices/lab_pin.sym} 1120 2390 0 1 {name=l207 lab=bp_3}
C {devices/lab_pin.sym} 1120 2360 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2540 0 0 {name=MBC1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2510 0 1 {name=l209 lab=bc_1}
C {devices/lab_pin.sym} 180 2540 0 0 {name=l210 lab=vcp}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l211 lab=vcn}
C {devices/lab_pin.sym} 220 2540 0 1 {name=l212 lab=vdd}
T {copy of the vcp branch current} 260 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2540 0 0 {name=MBC2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2510 0 1 {name=l213 lab=bc_2}
C {devices/lab_pin.sym} 480 2540 0 0 {name=l214 lab=vcp}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l215 lab=bc_1}
C {devices/lab_pin.sym} 520 2540 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2540 0 0 {name=MBC3 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2510 0 1 {name=l217 lab=bc_3}
C {devices/lab_pin.sym} 780 2540 0 0 {name=l218 lab=vcp}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l219 lab=bc_2}
C {devices/lab_pin.sym} 820 2540 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2540 0 0 {name=MBC4 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2510 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1080 2540 0 0 {name=l222 lab=vcp}
C {devices/lab_pin.sym} 1120 2570 0 1 {name=l223 lab=bc_3}
C {devices/lab_pin.sym} 1120 2540 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2720 0 0 {name=MBN1 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l225 lab=vcn}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l226 lab=vcn}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l227 lab=bn_1}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l228 lab=vss}
T {one long diode, 54 um in 6, sets vcn near 1.4 V} 260 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2720 0 0 {name=MBN2 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2690 0 1 {name=l229 lab=bn_1}
C {devices/lab_pin.sym} 480 2720 0 0 {name=l230 lab=vcn}
C {devices/lab_pin.sym} 520 2750 0 1 {name=l231 lab=bn_2}
C {devices/lab_pin.sym} 520 2720 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2720 0 0 {name=MBN3 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2690 0 1 {name=l233 lab=bn_2}
C {devices/lab_pin.sym} 780 2720 0 0 {name=l234 lab=vcn}
C {devices/lab_pin.sym} 820 2750 0 1 {name=l235 lab=bn_3}
C {devices/lab_pin.sym} 820 2720 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2720 0 0 {name=MBN4 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2690 0 1 {name=l237 lab=bn_3}
C {devices/lab_pin.sym} 1080 2720 0 0 {name=l238 lab=vcn}
C {devices/lab_pin.sym} 1120 2750 0 1 {name=l239 lab=bn_4}
C {devices/lab_pin.sym} 1120 2720 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2720 0 0 {name=MBN5 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2690 0 1 {name=l241 lab=bn_4}
C {devices/lab_pin.sym} 1380 2720 0 0 {name=l242 lab=vcn}
C {devices/lab_pin.sym} 1420 2750 0 1 {name=l243 lab=bn_5}
C {devices/lab_pin.sym} 1420 2720 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2720 0 0 {name=MBN6 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2690 0 1 {name=l245 lab=bn_5}
C {devices/lab_pin.sym} 1680 2720 0 0 {name=l246 lab=vcn}
C {devices/lab_pin.sym} 1720 2750 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1720 2720 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l249 lab=tail_base}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l250 lab=vss}
T {wire load estimate} 240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l251 lab=tail_b4}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l253 lab=gb4}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 2900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 2870 0 0 {name=l255 lab=tail_b3}
C {devices/lab_pin.sym} 1100 2930 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2900 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2870 0 0 {name=l257 lab=gb3}
C {devices/lab_pin.sym} 1400 2930 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 2900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 2870 0 0 {name=l259 lab=tail_b2}
C {devices/lab_pin.sym} 1700 2930 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3080 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3050 0 0 {name=l261 lab=gb2}
C {devices/lab_pin.sym} 200 3110 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3080 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3050 0 0 {name=l263 lab=tail_b1}
C {devices/lab_pin.sym} 500 3110 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3080 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3050 0 0 {name=l265 lab=pp_b1_1}
C {devices/lab_pin.sym} 800 3110 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3080 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3050 0 0 {name=l267 lab=pn_b1_1}
C {devices/lab_pin.sym} 1100 3110 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3080 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3050 0 0 {name=l269 lab=tt_b1_1}
C {devices/lab_pin.sym} 1400 3110 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3080 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3050 0 0 {name=l271 lab=gb1}
C {devices/lab_pin.sym} 1700 3110 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3260 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3230 0 0 {name=l273 lab=tail_b0}
C {devices/lab_pin.sym} 200 3290 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3260 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l275 lab=tt_b0_1}
C {devices/lab_pin.sym} 500 3290 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3260 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3230 0 0 {name=l277 lab=tt_b0_2}
C {devices/lab_pin.sym} 800 3290 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3260 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3230 0 0 {name=l279 lab=tt_b0_3}
C {devices/lab_pin.sym} 1100 3290 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3260 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3230 0 0 {name=l281 lab=gb0}
C {devices/lab_pin.sym} 1400 3290 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3260 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3230 0 0 {name=l283 lab=xp}
C {devices/lab_pin.sym} 1700 3290 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3440 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3410 0 0 {name=l285 lab=ip1}
C {devices/lab_pin.sym} 200 3470 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3440 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3410 0 0 {name=l287 lab=op1}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3440 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3410 0 0 {name=l289 lab=xn}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3440 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3410 0 0 {name=l291 lab=in1}
C {devices/lab_pin.sym} 1100 3470 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3440 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3410 0 0 {name=l293 lab=on1}
C {devices/lab_pin.sym} 1400 3470 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3440 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3410 0 0 {name=l295 lab=yn}
C {devices/lab_pin.sym} 1700 3470 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3620 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3590 0 0 {name=l297 lab=nd1}
C {devices/lab_pin.sym} 200 3650 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3620 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3590 0 0 {name=l299 lab=no1}
C {devices/lab_pin.sym} 500 3650 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3620 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3590 0 0 {name=l301 lab=bs_1}
C {devices/lab_pin.sym} 800 3650 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3620 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3590 0 0 {name=l303 lab=bp_1}
C {devices/lab_pin.sym} 1100 3650 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3620 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3590 0 0 {name=l305 lab=bp_2}
C {devices/lab_pin.sym} 1400 3650 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3620 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3590 0 0 {name=l307 lab=bp_3}
C {devices/lab_pin.sym} 1700 3650 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3800 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3770 0 0 {name=l309 lab=bc_1}
C {devices/lab_pin.sym} 200 3830 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3800 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3770 0 0 {name=l311 lab=bc_2}
C {devices/lab_pin.sym} 500 3830 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3800 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3770 0 0 {name=l313 lab=bc_3}
C {devices/lab_pin.sym} 800 3830 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3800 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3770 0 0 {name=l315 lab=bn_1}
C {devices/lab_pin.sym} 1100 3830 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3800 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3770 0 0 {name=l317 lab=bn_2}
C {devices/lab_pin.sym} 1400 3830 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 3800 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3770 0 0 {name=l319 lab=bn_3}
C {devices/lab_pin.sym} 1700 3830 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3980 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3950 0 0 {name=l321 lab=bn_4}
C {devices/lab_pin.sym} 200 4010 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3980 0 0 {name=C38 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 3950 0 0 {name=l323 lab=bn_5}
C {devices/lab_pin.sym} 500 4010 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3980 0 0 {name=C39 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3950 0 0 {name=l325 lab=vcp}
C {devices/lab_pin.sym} 800 4010 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3980 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 3950 0 0 {name=l327 lab=vcn}
C {devices/lab_pin.sym} 1100 4010 0 0 {name=l328 lab=vss}
C {devices/iopin.sym} -100 40 0 0 {name=l329 lab=vdd}
C {devices/iopin.sym} -100 60 0 0 {name=l330 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=l331 lab=vbias}
C {devices/iopin.sym} -100 100 0 0 {name=l332 lab=inp}
C {devices/iopin.sym} -100 120 0 0 {name=l333 lab=inn}
C {devices/iopin.sym} -100 140 0 0 {name=l334 lab=out}
C {devices/iopin.sym} -100 160 0 0 {name=l335 lab=c0}
C {devices/iopin.sym} -100 180 0 0 {name=l336 lab=c1}
C {devices/iopin.sym} -100 200 0 0 {name=l337 lab=c2}
C {devices/iopin.sym} -100 220 0 0 {name=l338 lab=c3}
C {devices/iopin.sym} -100 240 0 0 {name=l339 lab=c4}
C {devices/iopin.sym} -100 260 0 0 {name=l340 lab=c0b}
C {devices/iopin.sym} -100 280 0 0 {name=l341 lab=c1b}
C {devices/iopin.sym} -100 300 0 0 {name=l342 lab=c2b}
C {devices/iopin.sym} -100 320 0 0 {name=l343 lab=c3b}
C {devices/iopin.sym} -100 340 0 0 {name=l344 lab=c4b}
