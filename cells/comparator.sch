v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hysteretic comparator, output on vdd_logic} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vdd_logic}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=out}

N -100 -300 1460 -300 {lab=vdd}
C {devices/lab_pin.sym} -100 -300 0 0 {name=l1 lab=vdd}
N 1620 -300 2400 -300 {lab=vdd_logic}
C {devices/lab_pin.sym} 2400 -300 0 1 {name=l2 lab=vdd_logic}
N -100 400 3100 400 {lab=vss}
C {devices/lab_pin.sym} -100 400 0 0 {name=l3 lab=vss}

T {Bias} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference for the tail} -250 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=vdd}
N -20 -230 -20 -300 {lab=vdd}
N 20 -200 180 -200 {lab=pbias}
N 100 -200 100 -120 {lab=pbias}
N -20 -120 100 -120 {lab=pbias}
C {devices/lab_wire.sym} 60 -120 0 0 {name=w1 lab=pbias}
N -20 -170 -20 120 {lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 150 0 0 {name=MNB l=6u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three tail units, 1 uA} 10 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 150 0 1 {name=l5 lab=vss}
N -60 150 -100 150 {lab=vbias}
C {devices/lab_pin.sym} -100 150 0 0 {name=l6 lab=vbias}
N -20 180 -20 400 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPT l=2u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA tail, 2x MPB} 240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l7 lab=vdd}
N 220 -230 220 -300 {lab=vdd}
N 220 -170 220 -110 {lab=tail}

T {Input pair and hysteresis} 340 -420 0 0 0.3 0.3 {}
N 220 -110 780 -110 {lab=tail}
C {devices/lab_wire.sym} 300 -110 0 0 {name=w2 lab=tail}
N 420 -80 420 -110 {lab=tail}
N 780 -80 780 -110 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair, inputs near 0.85 V} 450 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l8 lab=vdd}
N 380 -50 340 -50 {lab=inp}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l9 lab=inp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -50 0 1 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1} 830 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l10 lab=vdd}
N 820 -50 860 -50 {lab=inn}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l11 lab=inn}
N 420 -20 420 120 {lab=sidea}
C {devices/lab_wire.sym} 420 100 0 0 {name=w3 lab=sidea}
N 780 -20 780 120 {lab=sideb}
C {devices/lab_wire.sym} 780 100 0 0 {name=w4 lab=sideb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN3 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode load} 320 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 150 0 1 {name=l12 lab=vss}
N 380 150 360 150 {lab=sidea}
N 360 0 360 150 {lab=sidea}
N 360 0 420 0 {lab=sidea}
N 420 180 420 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 150 0 1 {name=MN5 l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross-coupled, 5:4 of MN3
for 10 to 20 mV
of hysteresis} 530 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 150 0 0 {name=l13 lab=vss}
N 520 120 520 60 {lab=sidea}
N 420 60 520 60 {lab=sidea}
N 560 150 590 150 {lab=sideb}
N 590 90 590 150 {lab=sideb}
N 590 90 780 90 {lab=sideb}
N 520 180 520 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 150 0 0 {name=MN6 l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN5} 690 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 150 0 1 {name=l14 lab=vss}
N 680 120 680 60 {lab=sideb}
N 680 60 780 60 {lab=sideb}
N 640 150 610 150 {lab=sidea}
N 610 30 610 150 {lab=sidea}
N 420 30 610 30 {lab=sidea}
N 680 180 680 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 1 {name=MN4 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN3} 850 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 150 0 0 {name=l15 lab=vss}
N 820 150 840 150 {lab=sideb}
N 840 0 840 150 {lab=sideb}
N 780 0 840 0 {lab=sideb}
N 780 180 780 400 {lab=vss}

T {Output stage} 940 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 1 {name=MP8 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {turns side a up} 870 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l16 lab=vdd}
N 980 -230 980 -300 {lab=vdd}
N 1020 -200 1180 -200 {lab=mirror}
N 1100 -200 1100 -120 {lab=mirror}
N 980 -120 1100 -120 {lab=mirror}
C {devices/lab_wire.sym} 1060 -120 0 0 {name=w5 lab=mirror}
N 980 -170 980 120 {lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 150 0 0 {name=MN7 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies side a} 990 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 150 0 1 {name=l17 lab=vss}
N 940 150 900 150 {lab=sidea}
C {devices/lab_wire.sym} 900 150 0 0 {name=w6 lab=sidea}
N 980 180 980 400 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP10 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up of the
decision node} 1240 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l18 lab=vdd}
N 1220 -230 1220 -300 {lab=vdd}
N 1220 -170 1220 120 {lab=decide}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN9 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies side b,
pull-down} 1230 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l19 lab=vss}
N 1180 150 1140 150 {lab=sideb}
C {devices/lab_wire.sym} 1140 150 0 0 {name=w7 lab=sideb}
N 1220 180 1220 400 {lab=vss}
N 1220 0 1340 0 {lab=decide}
C {devices/lab_wire.sym} 1290 0 0 0 {name=w8 lab=decide}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MI1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter, squares
the decision} 1440 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l20 lab=vdd}
N 1420 -230 1420 -300 {lab=vdd}
N 1380 -200 1340 -200 {lab=decide}
N 1380 150 1340 150 {lab=decide}
N 1340 -200 1340 150 {lab=decide}
N 1420 -170 1420 120 {lab=decideb}
C {devices/lab_wire.sym} 1420 -100 0 0 {name=w9 lab=decideb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MI2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l21 lab=vss}
N 1420 180 1420 400 {lab=vss}

T {Level-down latch} 1640 -420 0 0 0.3 0.3 {}
N 1340 150 1340 240 {lab=decide}
N 1340 240 1600 240 {lab=decide}
N 1600 150 1600 240 {lab=decide}
N 1600 150 1640 150 {lab=decide}
N 1420 60 1500 60 {lab=decideb}
N 1500 60 1500 280 {lab=decideb}
N 1500 280 2100 280 {lab=decideb}
N 2100 150 2100 280 {lab=decideb}
N 2060 150 2100 150 {lab=decideb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 1 {name=MP13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak latch on vdd_logic} 1480 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l22 lab=vdd_logic}
N 1680 -230 1680 -300 {lab=vdd_logic}
N 1720 -200 1760 -200 {lab=lowb}
N 1760 -200 1760 -100 {lab=lowb}
N 1760 -100 2020 -100 {lab=lowb}
N 1680 -170 1680 120 {lab=low}
C {devices/lab_wire.sym} 1680 -20 0 0 {name=w10 lab=low}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 150 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate at vdd,
drain below vdd_logic} 1700 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l23 lab=vss}
N 1680 180 1680 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP13} 2050 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l24 lab=vdd_logic}
N 2020 -230 2020 -300 {lab=vdd_logic}
N 1980 -200 1940 -200 {lab=low}
N 1940 -200 1940 -60 {lab=low}
N 1680 -60 1940 -60 {lab=low}
N 2020 -170 2020 120 {lab=lowb}
C {devices/lab_wire.sym} 2020 -20 0 0 {name=w11 lab=lowb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 150 0 1 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN11} 2120 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l25 lab=vss}
N 2020 180 2020 400 {lab=vss}

N 2020 20 2240 20 {lab=lowb}
N 2280 -200 2240 -200 {lab=lowb}
N 2280 150 2240 150 {lab=lowb}
N 2240 -200 2240 150 {lab=lowb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer, out high
when inp above inn} 2340 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l26 lab=vdd_logic}
N 2320 -230 2320 -300 {lab=vdd_logic}
N 2320 -170 2320 120 {lab=out}
N 2320 0 2400 0 {lab=out}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l27 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l28 lab=vss}
N 2320 180 2320 400 {lab=vss}

T {Estimated wire loads} 2600 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2600 370 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2600 340 0 0 {name=l29 lab=tail}
C {sg13g2_pr/cap_cpara.sym} 2700 370 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2700 340 0 0 {name=l30 lab=sidea}
C {sg13g2_pr/cap_cpara.sym} 2800 370 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 340 0 0 {name=l31 lab=sideb}
C {sg13g2_pr/cap_cpara.sym} 2900 370 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2900 340 0 0 {name=l32 lab=decide}
C {sg13g2_pr/cap_cpara.sym} 3000 370 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 340 0 0 {name=l33 lab=low}
C {sg13g2_pr/cap_cpara.sym} 3100 370 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3100 340 0 0 {name=l34 lab=lowb}
