v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MPbase l=1u w=9.75u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=tail_base}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 13 units} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNbase l=1u w=9.75u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=tail_base}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MTbase1 l=6u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=tail_base}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=vbias}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=tt_base_1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MTbase2 l=6u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l13 lab=tt_base_1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=vbias}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l15 lab=tt_base_2}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MTbase3 l=6u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l17 lab=tt_base_2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 lab=vbias}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l19 lab=tt_base_3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MTbase4 l=6u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l21 lab=tt_base_3}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=vbias}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=MPb4 l=1u w=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} 180 380 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 220 410 0 1 {name=l27 lab=tail_b4}
C {devices/lab_pin.sym} 220 380 0 1 {name=l28 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 4 units} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 380 0 0 {name=MNb4 l=1u w=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 350 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 480 380 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 520 410 0 1 {name=l31 lab=tail_b4}
C {devices/lab_pin.sym} 520 380 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 380 0 0 {name=MTb41 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l33 lab=tail_b4}
C {devices/lab_pin.sym} 780 380 0 0 {name=l34 lab=gb4}
C {devices/lab_pin.sym} 820 410 0 1 {name=l35 lab=tt_b4_1}
C {devices/lab_pin.sym} 820 380 0 1 {name=l36 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 380 0 0 {name=MTb42 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l37 lab=tt_b4_1}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l38 lab=gb4}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l39 lab=tt_b4_2}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 380 0 0 {name=MTb43 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l41 lab=tt_b4_2}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l42 lab=gb4}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l43 lab=tt_b4_3}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 380 0 0 {name=MTb44 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l45 lab=tt_b4_3}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l46 lab=gb4}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MSb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l49 lab=vbias}
C {devices/lab_pin.sym} 180 560 0 0 {name=l50 lab=c4}
C {devices/lab_pin.sym} 220 590 0 1 {name=l51 lab=gb4}
C {devices/lab_pin.sym} 220 560 0 1 {name=l52 lab=vss}
T {pass vbias when c4 high} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MDb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l53 lab=gb4}
C {devices/lab_pin.sym} 480 560 0 0 {name=l54 lab=c4b}
C {devices/lab_pin.sym} 520 590 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 560 0 1 {name=l56 lab=vss}
T {tail off when c4 low} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 740 0 0 {name=MPb3 l=1u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l57 lab=xp}
C {devices/lab_pin.sym} 180 740 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 220 770 0 1 {name=l59 lab=tail_b3}
C {devices/lab_pin.sym} 220 740 0 1 {name=l60 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 2 units} 260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 740 0 0 {name=MNb3 l=1u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 710 0 1 {name=l61 lab=xn}
C {devices/lab_pin.sym} 480 740 0 0 {name=l62 lab=inn}
C {devices/lab_pin.sym} 520 770 0 1 {name=l63 lab=tail_b3}
C {devices/lab_pin.sym} 520 740 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 740 0 0 {name=MTb31 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 710 0 1 {name=l65 lab=tail_b3}
C {devices/lab_pin.sym} 780 740 0 0 {name=l66 lab=gb3}
C {devices/lab_pin.sym} 820 770 0 1 {name=l67 lab=tt_b3_1}
C {devices/lab_pin.sym} 820 740 0 1 {name=l68 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 740 0 0 {name=MTb32 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l69 lab=tt_b3_1}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l70 lab=gb3}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l71 lab=tt_b3_2}
C {devices/lab_pin.sym} 1120 740 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MTb33 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l73 lab=tt_b3_2}
C {devices/lab_pin.sym} 1380 740 0 0 {name=l74 lab=gb3}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l75 lab=tt_b3_3}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 740 0 0 {name=MTb34 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 710 0 1 {name=l77 lab=tt_b3_3}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l78 lab=gb3}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1720 740 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 0 0 {name=MSb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 1 {name=l81 lab=vbias}
C {devices/lab_pin.sym} 180 920 0 0 {name=l82 lab=c3}
C {devices/lab_pin.sym} 220 950 0 1 {name=l83 lab=gb3}
C {devices/lab_pin.sym} 220 920 0 1 {name=l84 lab=vss}
T {pass vbias when c3 high} 260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 920 0 0 {name=MDb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 890 0 1 {name=l85 lab=gb3}
C {devices/lab_pin.sym} 480 920 0 0 {name=l86 lab=c3b}
C {devices/lab_pin.sym} 520 950 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 520 920 0 1 {name=l88 lab=vss}
T {tail off when c3 low} 560 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MPb2 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l89 lab=xp}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l90 lab=inp}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l91 lab=tail_b2}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l92 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 1 unit} 260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MNb2 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l93 lab=xn}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l94 lab=inn}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l95 lab=tail_b2}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MTb21 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l97 lab=tail_b2}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l98 lab=gb2}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l99 lab=tt_b2_1}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l100 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1100 0 0 {name=MTb22 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l101 lab=tt_b2_1}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l102 lab=gb2}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l103 lab=tt_b2_2}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=MTb23 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l105 lab=tt_b2_2}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l106 lab=gb2}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l107 lab=tt_b2_3}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1100 0 0 {name=MTb24 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l109 lab=tt_b2_3}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l110 lab=gb2}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1280 0 0 {name=MSb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l113 lab=vbias}
C {devices/lab_pin.sym} 180 1280 0 0 {name=l114 lab=c2}
C {devices/lab_pin.sym} 220 1310 0 1 {name=l115 lab=gb2}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l116 lab=vss}
T {pass vbias when c2 high} 260 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1280 0 0 {name=MDb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l117 lab=gb2}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l118 lab=c2b}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l120 lab=vss}
T {tail off when c2 low} 560 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1460 0 0 {name=MPb11 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l121 lab=xp}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l122 lab=inp}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l123 lab=pp_b1_1}
C {devices/lab_pin.sym} 220 1460 0 1 {name=l124 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 1/2 unit, 2 in series} 260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1460 0 0 {name=MPb12 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l125 lab=pp_b1_1}
C {devices/lab_pin.sym} 480 1460 0 0 {name=l126 lab=inp}
C {devices/lab_pin.sym} 520 1490 0 1 {name=l127 lab=tail_b1}
C {devices/lab_pin.sym} 520 1460 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1460 0 0 {name=MNb11 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l129 lab=xn}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l130 lab=inn}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l131 lab=pn_b1_1}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1460 0 0 {name=MNb12 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l133 lab=pn_b1_1}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l134 lab=inn}
C {devices/lab_pin.sym} 1120 1490 0 1 {name=l135 lab=tail_b1}
C {devices/lab_pin.sym} 1120 1460 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1460 0 0 {name=MTb11 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l137 lab=tail_b1}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l138 lab=gb1}
C {devices/lab_pin.sym} 1420 1490 0 1 {name=l139 lab=tt_b1_1}
C {devices/lab_pin.sym} 1420 1460 0 1 {name=l140 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 1460 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1460 0 0 {name=MTb12 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l141 lab=tt_b1_1}
C {devices/lab_pin.sym} 1680 1460 0 0 {name=l142 lab=gb1}
C {devices/lab_pin.sym} 1720 1490 0 1 {name=l143 lab=tt_b1_2}
C {devices/lab_pin.sym} 1720 1460 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 0 0 {name=MTb13 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l145 lab=tt_b1_2}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l146 lab=gb1}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l147 lab=tt_b1_3}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1640 0 0 {name=MTb14 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l149 lab=tt_b1_3}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l150 lab=gb1}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l151 lab=tt_b1_4}
C {devices/lab_pin.sym} 520 1640 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1640 0 0 {name=MTb15 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l153 lab=tt_b1_4}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l154 lab=gb1}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l155 lab=tt_b1_5}
C {devices/lab_pin.sym} 820 1640 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1640 0 0 {name=MTb16 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l157 lab=tt_b1_5}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l158 lab=gb1}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l159 lab=tt_b1_6}
C {devices/lab_pin.sym} 1120 1640 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1640 0 0 {name=MTb17 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l161 lab=tt_b1_6}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l162 lab=gb1}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l163 lab=tt_b1_7}
C {devices/lab_pin.sym} 1420 1640 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1640 0 0 {name=MTb18 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 1 {name=l165 lab=tt_b1_7}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l166 lab=gb1}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1720 1640 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1820 0 0 {name=MSb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l169 lab=vbias}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l170 lab=c1}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l171 lab=gb1}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l172 lab=vss}
T {pass vbias when c1 high} 260 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1820 0 0 {name=MDb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l173 lab=gb1}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l174 lab=c1b}
C {devices/lab_pin.sym} 520 1850 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 520 1820 0 1 {name=l176 lab=vss}
T {tail off when c1 low} 560 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MPb01 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l177 lab=xp}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l178 lab=inp}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l179 lab=pp_b0_1}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l180 lab=vss}
T {weak-inversion pair, gm/Id 29 at 42 nA a side, 1/4 unit, 4 in series} 260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2000 0 0 {name=MPb02 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l181 lab=pp_b0_1}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l182 lab=inp}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l183 lab=pp_b0_2}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=MPb03 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l185 lab=pp_b0_2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l186 lab=inp}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l187 lab=pp_b0_3}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2000 0 0 {name=MPb04 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l189 lab=pp_b0_3}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l190 lab=inp}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l191 lab=tail_b0}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2000 0 0 {name=MNb01 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l193 lab=xn}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l194 lab=inn}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l195 lab=pn_b0_1}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2000 0 0 {name=MNb02 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l197 lab=pn_b0_1}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l198 lab=inn}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l199 lab=pn_b0_2}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2180 0 0 {name=MNb03 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l201 lab=pn_b0_2}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l202 lab=inn}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l203 lab=pn_b0_3}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2180 0 0 {name=MNb04 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2150 0 1 {name=l205 lab=pn_b0_3}
C {devices/lab_pin.sym} 480 2180 0 0 {name=l206 lab=inn}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l207 lab=tail_b0}
C {devices/lab_pin.sym} 520 2180 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2180 0 0 {name=MTb01 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2150 0 1 {name=l209 lab=tail_b0}
C {devices/lab_pin.sym} 780 2180 0 0 {name=l210 lab=gb0}
C {devices/lab_pin.sym} 820 2210 0 1 {name=l211 lab=tt_b0_1}
C {devices/lab_pin.sym} 820 2180 0 1 {name=l212 lab=vss}
T {quarter unit, 4 tail devices in series, 84 nA} 860 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2180 0 0 {name=MTb02 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2150 0 1 {name=l213 lab=tt_b0_1}
C {devices/lab_pin.sym} 1080 2180 0 0 {name=l214 lab=gb0}
C {devices/lab_pin.sym} 1120 2210 0 1 {name=l215 lab=tt_b0_2}
C {devices/lab_pin.sym} 1120 2180 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2180 0 0 {name=MTb03 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2150 0 1 {name=l217 lab=tt_b0_2}
C {devices/lab_pin.sym} 1380 2180 0 0 {name=l218 lab=gb0}
C {devices/lab_pin.sym} 1420 2210 0 1 {name=l219 lab=tt_b0_3}
C {devices/lab_pin.sym} 1420 2180 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2180 0 0 {name=MTb04 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2150 0 1 {name=l221 lab=tt_b0_3}
C {devices/lab_pin.sym} 1680 2180 0 0 {name=l222 lab=gb0}
C {devices/lab_pin.sym} 1720 2210 0 1 {name=l223 lab=tt_b0_4}
C {devices/lab_pin.sym} 1720 2180 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2360 0 0 {name=MTb05 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l225 lab=tt_b0_4}
C {devices/lab_pin.sym} 180 2360 0 0 {name=l226 lab=gb0}
C {devices/lab_pin.sym} 220 2390 0 1 {name=l227 lab=tt_b0_5}
C {devices/lab_pin.sym} 220 2360 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2360 0 0 {name=MTb06 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2330 0 1 {name=l229 lab=tt_b0_5}
C {devices/lab_pin.sym} 480 2360 0 0 {name=l230 lab=gb0}
C {devices/lab_pin.sym} 520 2390 0 1 {name=l231 lab=tt_b0_6}
C {devices/lab_pin.sym} 520 2360 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2360 0 0 {name=MTb07 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l233 lab=tt_b0_6}
C {devices/lab_pin.sym} 780 2360 0 0 {name=l234 lab=gb0}
C {devices/lab_pin.sym} 820 2390 0 1 {name=l235 lab=tt_b0_7}
C {devices/lab_pin.sym} 820 2360 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2360 0 0 {name=MTb08 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2330 0 1 {name=l237 lab=tt_b0_7}
C {devices/lab_pin.sym} 1080 2360 0 0 {name=l238 lab=gb0}
C {devices/lab_pin.sym} 1120 2390 0 1 {name=l239 lab=tt_b0_8}
C {devices/lab_pin.sym} 1120 2360 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2360 0 0 {name=MTb09 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2330 0 1 {name=l241 lab=tt_b0_8}
C {devices/lab_pin.sym} 1380 2360 0 0 {name=l242 lab=gb0}
C {devices/lab_pin.sym} 1420 2390 0 1 {name=l243 lab=tt_b0_9}
C {devices/lab_pin.sym} 1420 2360 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2360 0 0 {name=MTb010 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2330 0 1 {name=l245 lab=tt_b0_9}
C {devices/lab_pin.sym} 1680 2360 0 0 {name=l246 lab=gb0}
C {devices/lab_pin.sym} 1720 2390 0 1 {name=l247 lab=tt_b0_10}
C {devices/lab_pin.sym} 1720 2360 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2540 0 0 {name=MTb011 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2510 0 1 {name=l249 lab=tt_b0_10}
C {devices/lab_pin.sym} 180 2540 0 0 {name=l250 lab=gb0}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l251 lab=tt_b0_11}
C {devices/lab_pin.sym} 220 2540 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2540 0 0 {name=MTb012 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2510 0 1 {name=l253 lab=tt_b0_11}
C {devices/lab_pin.sym} 480 2540 0 0 {name=l254 lab=gb0}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l255 lab=tt_b0_12}
C {devices/lab_pin.sym} 520 2540 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2540 0 0 {name=MTb013 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2510 0 1 {name=l257 lab=tt_b0_12}
C {devices/lab_pin.sym} 780 2540 0 0 {name=l258 lab=gb0}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l259 lab=tt_b0_13}
C {devices/lab_pin.sym} 820 2540 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2540 0 0 {name=MTb014 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2510 0 1 {name=l261 lab=tt_b0_13}
C {devices/lab_pin.sym} 1080 2540 0 0 {name=l262 lab=gb0}
C {devices/lab_pin.sym} 1120 2570 0 1 {name=l263 lab=tt_b0_14}
C {devices/lab_pin.sym} 1120 2540 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2540 0 0 {name=MTb015 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2510 0 1 {name=l265 lab=tt_b0_14}
C {devices/lab_pin.sym} 1380 2540 0 0 {name=l266 lab=gb0}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l267 lab=tt_b0_15}
C {devices/lab_pin.sym} 1420 2540 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2540 0 0 {name=MTb016 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2510 0 1 {name=l269 lab=tt_b0_15}
C {devices/lab_pin.sym} 1680 2540 0 0 {name=l270 lab=gb0}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1720 2540 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2720 0 0 {name=MSb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l273 lab=vbias}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l274 lab=c0}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l275 lab=gb0}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l276 lab=vss}
T {pass vbias when c0 high} 260 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2720 0 0 {name=MDb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2690 0 1 {name=l277 lab=gb0}
C {devices/lab_pin.sym} 480 2720 0 0 {name=l278 lab=c0b}
C {devices/lab_pin.sym} 520 2750 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 520 2720 0 1 {name=l280 lab=vss}
T {tail off when c0 low} 560 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2900 0 0 {name=M1a l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l282 lab=xp}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l283 lab=ip1}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l284 lab=vdd}
T {mirror, 7:4 to the output sets gm to 1.2 times the damping ota} 260 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2900 0 0 {name=M3a l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 0 1 {name=l285 lab=ip1}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l286 lab=vcp}
C {devices/lab_pin.sym} 520 2930 0 1 {name=l287 lab=xp}
C {devices/lab_pin.sym} 520 2900 0 1 {name=l288 lab=vdd}
T {cascode} 560 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2900 0 0 {name=M2a l=1.5u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l290 lab=xp}
C {devices/lab_pin.sym} 820 2930 0 1 {name=l291 lab=op1}
C {devices/lab_pin.sym} 820 2900 0 1 {name=l292 lab=vdd}
T {4 of 7 fingers} 860 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2900 0 0 {name=M4a l=0.5u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2870 0 1 {name=l293 lab=op1}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l294 lab=vcp}
C {devices/lab_pin.sym} 1120 2930 0 1 {name=l295 lab=out}
C {devices/lab_pin.sym} 1120 2900 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2900 0 0 {name=M1b l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2870 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1380 2900 0 0 {name=l298 lab=xn}
C {devices/lab_pin.sym} 1420 2930 0 1 {name=l299 lab=in1}
C {devices/lab_pin.sym} 1420 2900 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2900 0 0 {name=M3b l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2870 0 1 {name=l301 lab=in1}
C {devices/lab_pin.sym} 1680 2900 0 0 {name=l302 lab=vcp}
C {devices/lab_pin.sym} 1720 2930 0 1 {name=l303 lab=xn}
C {devices/lab_pin.sym} 1720 2900 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3080 0 0 {name=M2b l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3050 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 180 3080 0 0 {name=l306 lab=xn}
C {devices/lab_pin.sym} 220 3110 0 1 {name=l307 lab=on1}
C {devices/lab_pin.sym} 220 3080 0 1 {name=l308 lab=vdd}
T {1:1 so the NMOS diode runs at full current} 260 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3080 0 0 {name=M4b l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3050 0 1 {name=l309 lab=on1}
C {devices/lab_pin.sym} 480 3080 0 0 {name=l310 lab=vcp}
C {devices/lab_pin.sym} 520 3110 0 1 {name=l311 lab=yn}
C {devices/lab_pin.sym} 520 3080 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3260 0 0 {name=M5 l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l313 lab=nd1}
C {devices/lab_pin.sym} 180 3260 0 0 {name=l314 lab=yn}
C {devices/lab_pin.sym} 220 3290 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 220 3260 0 1 {name=l316 lab=vss}
T {mirror, 7:4 to the output} 260 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3260 0 0 {name=M7 l=0.8u w=2.1u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3230 0 1 {name=l317 lab=yn}
C {devices/lab_pin.sym} 480 3260 0 0 {name=l318 lab=vcn}
C {devices/lab_pin.sym} 520 3290 0 1 {name=l319 lab=nd1}
C {devices/lab_pin.sym} 520 3260 0 1 {name=l320 lab=vss}
T {cascode} 560 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3260 0 0 {name=M6 l=1.5u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l321 lab=no1}
C {devices/lab_pin.sym} 780 3260 0 0 {name=l322 lab=yn}
C {devices/lab_pin.sym} 820 3290 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 820 3260 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3260 0 0 {name=M8 l=0.8u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3230 0 1 {name=l325 lab=out}
C {devices/lab_pin.sym} 1080 3260 0 0 {name=l326 lab=vcn}
C {devices/lab_pin.sym} 1120 3290 0 1 {name=l327 lab=no1}
C {devices/lab_pin.sym} 1120 3260 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3440 0 0 {name=MBS1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3410 0 1 {name=l329 lab=vcp}
C {devices/lab_pin.sym} 180 3440 0 0 {name=l330 lab=vbias}
C {devices/lab_pin.sym} 220 3470 0 1 {name=l331 lab=bs_1}
C {devices/lab_pin.sym} 220 3440 0 1 {name=l332 lab=vss}
T {half tail unit, 168 nA} 260 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3440 0 0 {name=MBS2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3410 0 1 {name=l333 lab=bs_1}
C {devices/lab_pin.sym} 480 3440 0 0 {name=l334 lab=vbias}
C {devices/lab_pin.sym} 520 3470 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 520 3440 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3620 0 0 {name=MBP l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3590 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 180 3620 0 0 {name=l338 lab=vcp}
C {devices/lab_pin.sym} 220 3650 0 1 {name=l339 lab=vcp}
C {devices/lab_pin.sym} 220 3620 0 1 {name=l340 lab=vdd}
T {long diode, sets vcp near vdd - 1.1 V} 260 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3800 0 0 {name=MBC l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l342 lab=vcp}
C {devices/lab_pin.sym} 220 3830 0 1 {name=l343 lab=vcn}
C {devices/lab_pin.sym} 220 3800 0 1 {name=l344 lab=vdd}
T {copy of the vcp branch current} 260 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3980 0 0 {name=MBN1 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3950 0 1 {name=l345 lab=vcn}
C {devices/lab_pin.sym} 180 3980 0 0 {name=l346 lab=vcn}
C {devices/lab_pin.sym} 220 4010 0 1 {name=l347 lab=bn_1}
C {devices/lab_pin.sym} 220 3980 0 1 {name=l348 lab=vss}
T {long diode, 15 um in 2, sets vcn near 1.0 V} 260 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3980 0 0 {name=MBN2 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3950 0 1 {name=l349 lab=bn_1}
C {devices/lab_pin.sym} 480 3980 0 0 {name=l350 lab=vcn}
C {devices/lab_pin.sym} 520 4010 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 520 3980 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 4160 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 4130 0 0 {name=l353 lab=tail_base}
C {devices/lab_pin.sym} 200 4190 0 0 {name=l354 lab=vss}
T {wire load estimate} 240 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4160 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 4130 0 0 {name=l355 lab=tt_base_1}
C {devices/lab_pin.sym} 500 4190 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4160 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 4130 0 0 {name=l357 lab=tt_base_2}
C {devices/lab_pin.sym} 800 4190 0 0 {name=l358 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 4160 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 4130 0 0 {name=l359 lab=tt_base_3}
C {devices/lab_pin.sym} 1100 4190 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4160 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 4130 0 0 {name=l361 lab=tail_b4}
C {devices/lab_pin.sym} 1400 4190 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 4160 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 4130 0 0 {name=l363 lab=tt_b4_1}
C {devices/lab_pin.sym} 1700 4190 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 4340 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 4310 0 0 {name=l365 lab=tt_b4_2}
C {devices/lab_pin.sym} 200 4370 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 4340 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 4310 0 0 {name=l367 lab=tt_b4_3}
C {devices/lab_pin.sym} 500 4370 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4340 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 4310 0 0 {name=l369 lab=gb4}
C {devices/lab_pin.sym} 800 4370 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 4340 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 4310 0 0 {name=l371 lab=tail_b3}
C {devices/lab_pin.sym} 1100 4370 0 0 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4340 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 4310 0 0 {name=l373 lab=tt_b3_1}
C {devices/lab_pin.sym} 1400 4370 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 4340 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 4310 0 0 {name=l375 lab=tt_b3_2}
C {devices/lab_pin.sym} 1700 4370 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 4520 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 4490 0 0 {name=l377 lab=tt_b3_3}
C {devices/lab_pin.sym} 200 4550 0 0 {name=l378 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 4520 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 4490 0 0 {name=l379 lab=gb3}
C {devices/lab_pin.sym} 500 4550 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4520 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 4490 0 0 {name=l381 lab=tail_b2}
C {devices/lab_pin.sym} 800 4550 0 0 {name=l382 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 4520 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 4490 0 0 {name=l383 lab=tt_b2_1}
C {devices/lab_pin.sym} 1100 4550 0 0 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4520 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 4490 0 0 {name=l385 lab=tt_b2_2}
C {devices/lab_pin.sym} 1400 4550 0 0 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 4520 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 4490 0 0 {name=l387 lab=tt_b2_3}
C {devices/lab_pin.sym} 1700 4550 0 0 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 4700 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 4670 0 0 {name=l389 lab=gb2}
C {devices/lab_pin.sym} 200 4730 0 0 {name=l390 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 4700 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 4670 0 0 {name=l391 lab=tail_b1}
C {devices/lab_pin.sym} 500 4730 0 0 {name=l392 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4700 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 4670 0 0 {name=l393 lab=pp_b1_1}
C {devices/lab_pin.sym} 800 4730 0 0 {name=l394 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 4700 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 4670 0 0 {name=l395 lab=pn_b1_1}
C {devices/lab_pin.sym} 1100 4730 0 0 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4700 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 4670 0 0 {name=l397 lab=tt_b1_1}
C {devices/lab_pin.sym} 1400 4730 0 0 {name=l398 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 4700 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 4670 0 0 {name=l399 lab=tt_b1_2}
C {devices/lab_pin.sym} 1700 4730 0 0 {name=l400 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 4880 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 4850 0 0 {name=l401 lab=tt_b1_3}
C {devices/lab_pin.sym} 200 4910 0 0 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 4880 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 4850 0 0 {name=l403 lab=tt_b1_4}
C {devices/lab_pin.sym} 500 4910 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 4880 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 4850 0 0 {name=l405 lab=tt_b1_5}
C {devices/lab_pin.sym} 800 4910 0 0 {name=l406 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 4880 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 4850 0 0 {name=l407 lab=tt_b1_6}
C {devices/lab_pin.sym} 1100 4910 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4880 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 4850 0 0 {name=l409 lab=tt_b1_7}
C {devices/lab_pin.sym} 1400 4910 0 0 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 4880 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 4850 0 0 {name=l411 lab=gb1}
C {devices/lab_pin.sym} 1700 4910 0 0 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5060 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5030 0 0 {name=l413 lab=tail_b0}
C {devices/lab_pin.sym} 200 5090 0 0 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5060 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5030 0 0 {name=l415 lab=pp_b0_1}
C {devices/lab_pin.sym} 500 5090 0 0 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5060 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5030 0 0 {name=l417 lab=pp_b0_2}
C {devices/lab_pin.sym} 800 5090 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5060 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5030 0 0 {name=l419 lab=pp_b0_3}
C {devices/lab_pin.sym} 1100 5090 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5060 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5030 0 0 {name=l421 lab=pn_b0_1}
C {devices/lab_pin.sym} 1400 5090 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5060 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5030 0 0 {name=l423 lab=pn_b0_2}
C {devices/lab_pin.sym} 1700 5090 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5240 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5210 0 0 {name=l425 lab=pn_b0_3}
C {devices/lab_pin.sym} 200 5270 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5240 0 0 {name=C38 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5210 0 0 {name=l427 lab=tt_b0_1}
C {devices/lab_pin.sym} 500 5270 0 0 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5240 0 0 {name=C39 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5210 0 0 {name=l429 lab=tt_b0_2}
C {devices/lab_pin.sym} 800 5270 0 0 {name=l430 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5240 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5210 0 0 {name=l431 lab=tt_b0_3}
C {devices/lab_pin.sym} 1100 5270 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5240 0 0 {name=C41 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5210 0 0 {name=l433 lab=tt_b0_4}
C {devices/lab_pin.sym} 1400 5270 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5240 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5210 0 0 {name=l435 lab=tt_b0_5}
C {devices/lab_pin.sym} 1700 5270 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5420 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5390 0 0 {name=l437 lab=tt_b0_6}
C {devices/lab_pin.sym} 200 5450 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5420 0 0 {name=C44 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5390 0 0 {name=l439 lab=tt_b0_7}
C {devices/lab_pin.sym} 500 5450 0 0 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5420 0 0 {name=C45 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5390 0 0 {name=l441 lab=tt_b0_8}
C {devices/lab_pin.sym} 800 5450 0 0 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5420 0 0 {name=C46 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5390 0 0 {name=l443 lab=tt_b0_9}
C {devices/lab_pin.sym} 1100 5450 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5420 0 0 {name=C47 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5390 0 0 {name=l445 lab=tt_b0_10}
C {devices/lab_pin.sym} 1400 5450 0 0 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5420 0 0 {name=C48 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5390 0 0 {name=l447 lab=tt_b0_11}
C {devices/lab_pin.sym} 1700 5450 0 0 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5600 0 0 {name=C49 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5570 0 0 {name=l449 lab=tt_b0_12}
C {devices/lab_pin.sym} 200 5630 0 0 {name=l450 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5600 0 0 {name=C50 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5570 0 0 {name=l451 lab=tt_b0_13}
C {devices/lab_pin.sym} 500 5630 0 0 {name=l452 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5600 0 0 {name=C51 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5570 0 0 {name=l453 lab=tt_b0_14}
C {devices/lab_pin.sym} 800 5630 0 0 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5600 0 0 {name=C52 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5570 0 0 {name=l455 lab=tt_b0_15}
C {devices/lab_pin.sym} 1100 5630 0 0 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5600 0 0 {name=C53 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5570 0 0 {name=l457 lab=gb0}
C {devices/lab_pin.sym} 1400 5630 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5600 0 0 {name=C54 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5570 0 0 {name=l459 lab=xp}
C {devices/lab_pin.sym} 1700 5630 0 0 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5780 0 0 {name=C55 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5750 0 0 {name=l461 lab=ip1}
C {devices/lab_pin.sym} 200 5810 0 0 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5780 0 0 {name=C56 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5750 0 0 {name=l463 lab=op1}
C {devices/lab_pin.sym} 500 5810 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5780 0 0 {name=C57 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5750 0 0 {name=l465 lab=xn}
C {devices/lab_pin.sym} 800 5810 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5780 0 0 {name=C58 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5750 0 0 {name=l467 lab=in1}
C {devices/lab_pin.sym} 1100 5810 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5780 0 0 {name=C59 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5750 0 0 {name=l469 lab=on1}
C {devices/lab_pin.sym} 1400 5810 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5780 0 0 {name=C60 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5750 0 0 {name=l471 lab=yn}
C {devices/lab_pin.sym} 1700 5810 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5960 0 0 {name=C61 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 5930 0 0 {name=l473 lab=nd1}
C {devices/lab_pin.sym} 200 5990 0 0 {name=l474 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5960 0 0 {name=C62 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 5930 0 0 {name=l475 lab=no1}
C {devices/lab_pin.sym} 500 5990 0 0 {name=l476 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5960 0 0 {name=C63 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 5930 0 0 {name=l477 lab=bs_1}
C {devices/lab_pin.sym} 800 5990 0 0 {name=l478 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 5960 0 0 {name=C64 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 5930 0 0 {name=l479 lab=bn_1}
C {devices/lab_pin.sym} 1100 5990 0 0 {name=l480 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5960 0 0 {name=C65 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 5930 0 0 {name=l481 lab=vcp}
C {devices/lab_pin.sym} 1400 5990 0 0 {name=l482 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 5960 0 0 {name=C66 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 5930 0 0 {name=l483 lab=vcn}
C {devices/lab_pin.sym} 1700 5990 0 0 {name=l484 lab=vss}
C {devices/iopin.sym} -100 40 0 0 {name=l485 lab=vdd}
C {devices/iopin.sym} -100 60 0 0 {name=l486 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=l487 lab=vbias}
C {devices/iopin.sym} -100 100 0 0 {name=l488 lab=inp}
C {devices/iopin.sym} -100 120 0 0 {name=l489 lab=inn}
C {devices/iopin.sym} -100 140 0 0 {name=l490 lab=out}
C {devices/iopin.sym} -100 160 0 0 {name=l491 lab=c0}
C {devices/iopin.sym} -100 180 0 0 {name=l492 lab=c1}
C {devices/iopin.sym} -100 200 0 0 {name=l493 lab=c2}
C {devices/iopin.sym} -100 220 0 0 {name=l494 lab=c3}
C {devices/iopin.sym} -100 240 0 0 {name=l495 lab=c4}
C {devices/iopin.sym} -100 260 0 0 {name=l496 lab=c0b}
C {devices/iopin.sym} -100 280 0 0 {name=l497 lab=c1b}
C {devices/iopin.sym} -100 300 0 0 {name=l498 lab=c2b}
C {devices/iopin.sym} -100 320 0 0 {name=l499 lab=c3b}
C {devices/iopin.sym} -100 340 0 0 {name=l500 lab=c4b}
