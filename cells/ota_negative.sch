v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative-resistance OTA, weak inversion} -1100 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1100 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1100 -640 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -1100 -610 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -1100 -580 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -1100 -550 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -1100 -520 0 0 {name=p7 lab=c0}
C {devices/iopin.sym} -1100 -490 0 0 {name=p8 lab=c1}
C {devices/iopin.sym} -1100 -460 0 0 {name=p9 lab=c2}
C {devices/iopin.sym} -1100 -430 0 0 {name=p10 lab=c3}
C {devices/iopin.sym} -1100 -400 0 0 {name=p11 lab=c4}
C {devices/iopin.sym} -1100 -370 0 0 {name=p12 lab=c0b}
C {devices/iopin.sym} -1100 -340 0 0 {name=p13 lab=c1b}
C {devices/iopin.sym} -1100 -310 0 0 {name=p14 lab=c2b}
C {devices/iopin.sym} -1100 -280 0 0 {name=p15 lab=c3b}
C {devices/iopin.sym} -1100 -250 0 0 {name=p16 lab=c4b}

N -800 -800 4600 -800 {lab=vdd}
C {devices/lab_pin.sym} -800 -800 0 0 {name=l1 lab=vdd}
N -800 1800 4600 1800 {lab=vss}
C {devices/lab_pin.sym} -800 1800 0 0 {name=l2 lab=vss}

T {Cascode bias} -760 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -700 0 1 {name=MBP l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long diode, sets vcp near vdd - 1.1 V} -640 -770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -700 0 0 {name=l3 lab=vdd}
N -680 -730 -680 -800 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -700 0 0 {name=MBC l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the vcp branch current} -240 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l4 lab=vdd}
N -280 -730 -280 -800 {lab=vdd}
N -640 -700 -320 -700 {lab=vcp}
N -600 -700 -600 -640 {lab=vcp}
N -680 -640 -600 -640 {lab=vcp}
C {devices/lab_wire.sym} -620 -640 0 0 {name=w1 lab=vcp}
N -680 -670 -680 -530 {lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -500 0 0 {name=MBS1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half tail unit, 168 nA} -620 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -500 0 1 {name=l5 lab=vss}
N -680 -470 -680 -430 {lab=bs_1}
C {devices/lab_wire.sym} -680 -450 0 0 {name=w2 lab=bs_1}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -400 0 0 {name=MBS2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l6 lab=vss}
N -680 -370 -680 1800 {lab=vss}
N -720 -500 -740 -500 {lab=vbias}
N -720 -400 -740 -400 {lab=vbias}
N -740 -540 -740 -400 {lab=vbias}
C {devices/lab_pin.sym} -740 -540 0 0 {name=l7 lab=vbias}
N -280 -670 -280 -530 {lab=vcn}
N -340 -600 -280 -600 {lab=vcn}
C {devices/lab_wire.sym} -300 -600 0 0 {name=w3 lab=vcn}
N -340 -600 -340 -400 {lab=vcn}
N -320 -500 -340 -500 {lab=vcn}
N -320 -400 -340 -400 {lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -500 0 0 {name=MBN1 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode, 15 um in 2,
sets vcn near 1.0 V} -240 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l8 lab=vss}
N -280 -470 -280 -430 {lab=bn_1}
C {devices/lab_wire.sym} -280 -450 0 0 {name=w4 lab=bn_1}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -400 0 0 {name=MBN2 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l9 lab=vss}
N -280 -370 -280 1800 {lab=vss}

N 200 -400 2860 -400 {lab=inp}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l10 lab=inp}
N 200 -360 3060 -360 {lab=inn}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l11 lab=inn}
N 420 -500 3680 -500 {lab=xp}
C {devices/lab_wire.sym} 3300 -500 0 0 {name=w5 lab=xp}
N 500 -460 4280 -460 {lab=xn}
C {devices/lab_wire.sym} 3300 -460 0 0 {name=w6 lab=xn}

T {Segment base} 340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=MPbase l=1u w=10.5u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -260 0 1 {name=MNbase l=1u w=10.5u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l13 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 14 units (56 code steps)} 580 -320 0 0 0.2 0.2 {}
N 420 -290 420 -500 {lab=xp}
N 500 -290 500 -460 {lab=xn}
N 380 -260 360 -260 {lab=inp}
N 360 -400 360 -260 {lab=inp}
N 540 -260 560 -260 {lab=inn}
N 560 -360 560 -260 {lab=inn}
N 420 -230 420 -200 {lab=tail_base}
N 500 -230 500 -200 {lab=tail_base}
N 420 -200 500 -200 {lab=tail_base}
C {devices/lab_wire.sym} 490 -200 0 0 {name=w7 lab=tail_base}
N 460 -200 460 -160 {lab=tail_base}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -130 0 0 {name=MTbase1 l=6u w=4.2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 tail devices in series,
84 nA a finger} 510 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l14 lab=vss}
N 460 -100 460 -60 {lab=tt_base_1}
C {devices/lab_wire.sym} 460 -80 0 1 {name=w8 lab=tt_base_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -30 0 0 {name=MTbase2 l=6u w=4.2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l15 lab=vss}
N 460 0 460 40 {lab=tt_base_2}
C {devices/lab_wire.sym} 460 20 0 1 {name=w9 lab=tt_base_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 70 0 0 {name=MTbase3 l=6u w=4.2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l16 lab=vss}
N 460 100 460 140 {lab=tt_base_3}
C {devices/lab_wire.sym} 460 120 0 1 {name=w10 lab=tt_base_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 170 0 0 {name=MTbase4 l=6u w=4.2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 1 {name=l17 lab=vss}
N 460 200 460 1800 {lab=vss}
N 420 -130 400 -130 {lab=vbias}
N 420 -30 400 -30 {lab=vbias}
N 420 70 400 70 {lab=vbias}
N 420 170 400 170 {lab=vbias}
N 400 -170 400 170 {lab=vbias}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l18 lab=vbias}

T {Segment b4} 840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -260 0 0 {name=MPb4 l=1u w=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -260 0 1 {name=MNb4 l=1u w=3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=l20 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 4 units} 1080 -320 0 0 0.2 0.2 {}
N 920 -290 920 -500 {lab=xp}
N 1000 -290 1000 -460 {lab=xn}
N 880 -260 860 -260 {lab=inp}
N 860 -400 860 -260 {lab=inp}
N 1040 -260 1060 -260 {lab=inn}
N 1060 -360 1060 -260 {lab=inn}
N 920 -230 920 -200 {lab=tail_b4}
N 1000 -230 1000 -200 {lab=tail_b4}
N 920 -200 1000 -200 {lab=tail_b4}
C {devices/lab_wire.sym} 990 -200 0 0 {name=w11 lab=tail_b4}
N 960 -200 960 -160 {lab=tail_b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -130 0 0 {name=MTb41 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 tail devices in series,
84 nA a finger} 1010 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l21 lab=vss}
N 960 -100 960 -60 {lab=tt_b4_1}
C {devices/lab_wire.sym} 960 -80 0 1 {name=w12 lab=tt_b4_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -30 0 0 {name=MTb42 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l22 lab=vss}
N 960 0 960 40 {lab=tt_b4_2}
C {devices/lab_wire.sym} 960 20 0 1 {name=w13 lab=tt_b4_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 70 0 0 {name=MTb43 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 1 {name=l23 lab=vss}
N 960 100 960 140 {lab=tt_b4_3}
C {devices/lab_wire.sym} 960 120 0 1 {name=w14 lab=tt_b4_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 170 0 0 {name=MTb44 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 1 {name=l24 lab=vss}
N 960 200 960 1800 {lab=vss}
N 920 -130 900 -130 {lab=gb4}
N 920 -30 900 -30 {lab=gb4}
N 920 70 900 70 {lab=gb4}
N 920 170 900 170 {lab=gb4}
N 900 -130 900 170 {lab=gb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -130 0 0 {name=MSb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l25 lab=c4}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l26 lab=vss}
N 820 -160 820 -190 {lab=vbias}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l27 lab=vbias}
N 820 -100 820 -60 {lab=gb4}
N 820 -80 900 -80 {lab=gb4}
C {devices/lab_wire.sym} 880 -80 0 0 {name=w15 lab=gb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -30 0 0 {name=MDb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l28 lab=c4b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=vss}
N 820 0 820 1800 {lab=vss}
T {MSb4 passes vbias when c4 is high,
MDb4 turns the tail off when c4 is low} 480 250 0 0 0.2 0.2 {}

T {Segment b3} 1340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -260 0 0 {name=MPb3 l=1u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -260 0 1 {name=MNb3 l=1u w=1.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l31 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 2 units} 1580 -320 0 0 0.2 0.2 {}
N 1420 -290 1420 -500 {lab=xp}
N 1500 -290 1500 -460 {lab=xn}
N 1380 -260 1360 -260 {lab=inp}
N 1360 -400 1360 -260 {lab=inp}
N 1540 -260 1560 -260 {lab=inn}
N 1560 -360 1560 -260 {lab=inn}
N 1420 -230 1420 -200 {lab=tail_b3}
N 1500 -230 1500 -200 {lab=tail_b3}
N 1420 -200 1500 -200 {lab=tail_b3}
C {devices/lab_wire.sym} 1490 -200 0 0 {name=w16 lab=tail_b3}
N 1460 -200 1460 -160 {lab=tail_b3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -130 0 0 {name=MTb31 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 tail devices in series,
84 nA a finger} 1510 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l32 lab=vss}
N 1460 -100 1460 -60 {lab=tt_b3_1}
C {devices/lab_wire.sym} 1460 -80 0 1 {name=w17 lab=tt_b3_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -30 0 0 {name=MTb32 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l33 lab=vss}
N 1460 0 1460 40 {lab=tt_b3_2}
C {devices/lab_wire.sym} 1460 20 0 1 {name=w18 lab=tt_b3_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 70 0 0 {name=MTb33 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l34 lab=vss}
N 1460 100 1460 140 {lab=tt_b3_3}
C {devices/lab_wire.sym} 1460 120 0 1 {name=w19 lab=tt_b3_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 170 0 0 {name=MTb34 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l35 lab=vss}
N 1460 200 1460 1800 {lab=vss}
N 1420 -130 1400 -130 {lab=gb3}
N 1420 -30 1400 -30 {lab=gb3}
N 1420 70 1400 70 {lab=gb3}
N 1420 170 1400 170 {lab=gb3}
N 1400 -130 1400 170 {lab=gb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -130 0 0 {name=MSb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l36 lab=c3}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l37 lab=vss}
N 1320 -160 1320 -190 {lab=vbias}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l38 lab=vbias}
N 1320 -100 1320 -60 {lab=gb3}
N 1320 -80 1400 -80 {lab=gb3}
C {devices/lab_wire.sym} 1380 -80 0 0 {name=w20 lab=gb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -30 0 0 {name=MDb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l39 lab=c3b}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l40 lab=vss}
N 1320 0 1320 1800 {lab=vss}
T {MSb3 passes vbias when c3 is high,
MDb3 turns the tail off when c3 is low} 980 250 0 0 0.2 0.2 {}

T {Segment b2} 1840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -260 0 0 {name=MPb2 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -260 0 1 {name=MNb2 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -260 0 0 {name=l42 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 1 unit} 2080 -320 0 0 0.2 0.2 {}
N 1920 -290 1920 -500 {lab=xp}
N 2000 -290 2000 -460 {lab=xn}
N 1880 -260 1860 -260 {lab=inp}
N 1860 -400 1860 -260 {lab=inp}
N 2040 -260 2060 -260 {lab=inn}
N 2060 -360 2060 -260 {lab=inn}
N 1920 -230 1920 -200 {lab=tail_b2}
N 2000 -230 2000 -200 {lab=tail_b2}
N 1920 -200 2000 -200 {lab=tail_b2}
C {devices/lab_wire.sym} 1990 -200 0 0 {name=w21 lab=tail_b2}
N 1960 -200 1960 -160 {lab=tail_b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -130 0 0 {name=MTb21 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 tail devices in series,
84 nA} 2010 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l43 lab=vss}
N 1960 -100 1960 -60 {lab=tt_b2_1}
C {devices/lab_wire.sym} 1960 -80 0 1 {name=w22 lab=tt_b2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -30 0 0 {name=MTb22 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l44 lab=vss}
N 1960 0 1960 40 {lab=tt_b2_2}
C {devices/lab_wire.sym} 1960 20 0 1 {name=w23 lab=tt_b2_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 70 0 0 {name=MTb23 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l45 lab=vss}
N 1960 100 1960 140 {lab=tt_b2_3}
C {devices/lab_wire.sym} 1960 120 0 1 {name=w24 lab=tt_b2_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 170 0 0 {name=MTb24 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l46 lab=vss}
N 1960 200 1960 1800 {lab=vss}
N 1920 -130 1900 -130 {lab=gb2}
N 1920 -30 1900 -30 {lab=gb2}
N 1920 70 1900 70 {lab=gb2}
N 1920 170 1900 170 {lab=gb2}
N 1900 -130 1900 170 {lab=gb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -130 0 0 {name=MSb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l47 lab=c2}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l48 lab=vss}
N 1820 -160 1820 -190 {lab=vbias}
C {devices/lab_pin.sym} 1820 -190 0 0 {name=l49 lab=vbias}
N 1820 -100 1820 -60 {lab=gb2}
N 1820 -80 1900 -80 {lab=gb2}
C {devices/lab_wire.sym} 1880 -80 0 0 {name=w25 lab=gb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -30 0 0 {name=MDb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l50 lab=c2b}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l51 lab=vss}
N 1820 0 1820 1800 {lab=vss}
T {MSb2 passes vbias when c2 is high,
MDb2 turns the tail off when c2 is low} 1480 250 0 0 0.2 0.2 {}

T {Segment b1} 2340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -260 0 0 {name=MPb11 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -160 0 0 {name=MPb12 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -260 0 1 {name=MNb11 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -260 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -160 0 1 {name=MNb12 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -160 0 0 {name=l55 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 1/2 unit,
2 in series} 2580 -320 0 0 0.2 0.2 {}
N 2420 -290 2420 -500 {lab=xp}
N 2500 -290 2500 -460 {lab=xn}
N 2420 -230 2420 -190 {lab=pp_b1_1}
C {devices/lab_wire.sym} 2420 -210 0 1 {name=w26 lab=pp_b1_1}
N 2500 -230 2500 -190 {lab=pn_b1_1}
C {devices/lab_wire.sym} 2500 -210 0 1 {name=w27 lab=pn_b1_1}
N 2380 -260 2360 -260 {lab=inp}
N 2380 -160 2360 -160 {lab=inp}
N 2360 -400 2360 -160 {lab=inp}
N 2540 -260 2560 -260 {lab=inn}
N 2540 -160 2560 -160 {lab=inn}
N 2560 -360 2560 -160 {lab=inn}
N 2420 -130 2420 -100 {lab=tail_b1}
N 2500 -130 2500 -100 {lab=tail_b1}
N 2420 -100 2500 -100 {lab=tail_b1}
C {devices/lab_wire.sym} 2490 -100 0 0 {name=w28 lab=tail_b1}
N 2460 -100 2460 -60 {lab=tail_b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -30 0 0 {name=MTb11 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 tail devices in series,
half the b2 tail current} 2510 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l56 lab=vss}
N 2460 0 2460 40 {lab=tt_b1_1}
C {devices/lab_wire.sym} 2460 20 0 1 {name=w29 lab=tt_b1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 70 0 0 {name=MTb12 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l57 lab=vss}
N 2460 100 2460 140 {lab=tt_b1_2}
C {devices/lab_wire.sym} 2460 120 0 1 {name=w30 lab=tt_b1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 170 0 0 {name=MTb13 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l58 lab=vss}
N 2460 200 2460 240 {lab=tt_b1_3}
C {devices/lab_wire.sym} 2460 220 0 1 {name=w31 lab=tt_b1_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 270 0 0 {name=MTb14 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l59 lab=vss}
N 2460 300 2460 340 {lab=tt_b1_4}
C {devices/lab_wire.sym} 2460 320 0 1 {name=w32 lab=tt_b1_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 370 0 0 {name=MTb15 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 370 0 1 {name=l60 lab=vss}
N 2460 400 2460 440 {lab=tt_b1_5}
C {devices/lab_wire.sym} 2460 420 0 1 {name=w33 lab=tt_b1_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 470 0 0 {name=MTb16 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 470 0 1 {name=l61 lab=vss}
N 2460 500 2460 540 {lab=tt_b1_6}
C {devices/lab_wire.sym} 2460 520 0 1 {name=w34 lab=tt_b1_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 570 0 0 {name=MTb17 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 570 0 1 {name=l62 lab=vss}
N 2460 600 2460 640 {lab=tt_b1_7}
C {devices/lab_wire.sym} 2460 620 0 1 {name=w35 lab=tt_b1_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 670 0 0 {name=MTb18 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 670 0 1 {name=l63 lab=vss}
N 2460 700 2460 1800 {lab=vss}
N 2420 -30 2400 -30 {lab=gb1}
N 2420 70 2400 70 {lab=gb1}
N 2420 170 2400 170 {lab=gb1}
N 2420 270 2400 270 {lab=gb1}
N 2420 370 2400 370 {lab=gb1}
N 2420 470 2400 470 {lab=gb1}
N 2420 570 2400 570 {lab=gb1}
N 2420 670 2400 670 {lab=gb1}
N 2400 -30 2400 670 {lab=gb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -30 0 0 {name=MSb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l64 lab=c1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l65 lab=vss}
N 2320 -60 2320 -90 {lab=vbias}
C {devices/lab_pin.sym} 2320 -90 0 0 {name=l66 lab=vbias}
N 2320 0 2320 40 {lab=gb1}
N 2320 20 2400 20 {lab=gb1}
C {devices/lab_wire.sym} 2380 20 0 0 {name=w36 lab=gb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 70 0 0 {name=MDb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l67 lab=c1b}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l68 lab=vss}
N 2320 100 2320 1800 {lab=vss}
T {MSb1 passes vbias when c1 is high,
MDb1 turns the tail off when c1 is low} 1980 750 0 0 0.2 0.2 {}

T {Segment b0} 2840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -260 0 0 {name=MPb01 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -260 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -160 0 0 {name=MPb02 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -160 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=MPb03 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 40 0 0 {name=MPb04 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -260 0 1 {name=MNb01 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -260 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -160 0 1 {name=MNb02 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -160 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -60 0 1 {name=MNb03 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -60 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 40 0 1 {name=MNb04 l=1u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 40 0 0 {name=l76 lab=vss}
T {weak-inversion pair, gm/Id 29
at 42 nA a side, 1/4 unit,
4 in series} 3080 -320 0 0 0.2 0.2 {}
N 2920 -290 2920 -500 {lab=xp}
N 3000 -290 3000 -460 {lab=xn}
N 2920 -230 2920 -190 {lab=pp_b0_1}
C {devices/lab_wire.sym} 2920 -210 0 1 {name=w37 lab=pp_b0_1}
N 2920 -130 2920 -90 {lab=pp_b0_2}
C {devices/lab_wire.sym} 2920 -110 0 1 {name=w38 lab=pp_b0_2}
N 2920 -30 2920 10 {lab=pp_b0_3}
C {devices/lab_wire.sym} 2920 -10 0 1 {name=w39 lab=pp_b0_3}
N 3000 -230 3000 -190 {lab=pn_b0_1}
C {devices/lab_wire.sym} 3000 -210 0 1 {name=w40 lab=pn_b0_1}
N 3000 -130 3000 -90 {lab=pn_b0_2}
C {devices/lab_wire.sym} 3000 -110 0 1 {name=w41 lab=pn_b0_2}
N 3000 -30 3000 10 {lab=pn_b0_3}
C {devices/lab_wire.sym} 3000 -10 0 1 {name=w42 lab=pn_b0_3}
N 2880 -260 2860 -260 {lab=inp}
N 2880 -160 2860 -160 {lab=inp}
N 2880 -60 2860 -60 {lab=inp}
N 2880 40 2860 40 {lab=inp}
N 2860 -400 2860 40 {lab=inp}
N 3040 -260 3060 -260 {lab=inn}
N 3040 -160 3060 -160 {lab=inn}
N 3040 -60 3060 -60 {lab=inn}
N 3040 40 3060 40 {lab=inn}
N 3060 -360 3060 40 {lab=inn}
N 2920 70 2920 100 {lab=tail_b0}
N 3000 70 3000 100 {lab=tail_b0}
N 2920 100 3000 100 {lab=tail_b0}
C {devices/lab_wire.sym} 2990 100 0 0 {name=w43 lab=tail_b0}
N 2960 100 2960 140 {lab=tail_b0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 170 0 0 {name=MTb01 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16 tail devices in series,
a quarter of the b2 tail current} 3010 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l77 lab=vss}
N 2960 200 2960 240 {lab=tt_b0_1}
C {devices/lab_wire.sym} 2960 220 0 1 {name=w44 lab=tt_b0_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 270 0 0 {name=MTb02 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l78 lab=vss}
N 2960 300 2960 340 {lab=tt_b0_2}
C {devices/lab_wire.sym} 2960 320 0 1 {name=w45 lab=tt_b0_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 370 0 0 {name=MTb03 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 370 0 1 {name=l79 lab=vss}
N 2960 400 2960 440 {lab=tt_b0_3}
C {devices/lab_wire.sym} 2960 420 0 1 {name=w46 lab=tt_b0_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 470 0 0 {name=MTb04 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 470 0 1 {name=l80 lab=vss}
N 2960 500 2960 540 {lab=tt_b0_4}
C {devices/lab_wire.sym} 2960 520 0 1 {name=w47 lab=tt_b0_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 570 0 0 {name=MTb05 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l81 lab=vss}
N 2960 600 2960 640 {lab=tt_b0_5}
C {devices/lab_wire.sym} 2960 620 0 1 {name=w48 lab=tt_b0_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 670 0 0 {name=MTb06 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 670 0 1 {name=l82 lab=vss}
N 2960 700 2960 740 {lab=tt_b0_6}
C {devices/lab_wire.sym} 2960 720 0 1 {name=w49 lab=tt_b0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 770 0 0 {name=MTb07 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l83 lab=vss}
N 2960 800 2960 840 {lab=tt_b0_7}
C {devices/lab_wire.sym} 2960 820 0 1 {name=w50 lab=tt_b0_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 870 0 0 {name=MTb08 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 870 0 1 {name=l84 lab=vss}
N 2960 900 2960 940 {lab=tt_b0_8}
C {devices/lab_wire.sym} 2960 920 0 1 {name=w51 lab=tt_b0_8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 970 0 0 {name=MTb09 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 970 0 1 {name=l85 lab=vss}
N 2960 1000 2960 1040 {lab=tt_b0_9}
C {devices/lab_wire.sym} 2960 1020 0 1 {name=w52 lab=tt_b0_9}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1070 0 0 {name=MTb010 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1070 0 1 {name=l86 lab=vss}
N 2960 1100 2960 1140 {lab=tt_b0_10}
C {devices/lab_wire.sym} 2960 1120 0 1 {name=w53 lab=tt_b0_10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1170 0 0 {name=MTb011 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l87 lab=vss}
N 2960 1200 2960 1240 {lab=tt_b0_11}
C {devices/lab_wire.sym} 2960 1220 0 1 {name=w54 lab=tt_b0_11}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1270 0 0 {name=MTb012 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1270 0 1 {name=l88 lab=vss}
N 2960 1300 2960 1340 {lab=tt_b0_12}
C {devices/lab_wire.sym} 2960 1320 0 1 {name=w55 lab=tt_b0_12}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1370 0 0 {name=MTb013 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1370 0 1 {name=l89 lab=vss}
N 2960 1400 2960 1440 {lab=tt_b0_13}
C {devices/lab_wire.sym} 2960 1420 0 1 {name=w56 lab=tt_b0_13}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1470 0 0 {name=MTb014 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1470 0 1 {name=l90 lab=vss}
N 2960 1500 2960 1540 {lab=tt_b0_14}
C {devices/lab_wire.sym} 2960 1520 0 1 {name=w57 lab=tt_b0_14}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1570 0 0 {name=MTb015 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1570 0 1 {name=l91 lab=vss}
N 2960 1600 2960 1640 {lab=tt_b0_15}
C {devices/lab_wire.sym} 2960 1620 0 1 {name=w58 lab=tt_b0_15}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1670 0 0 {name=MTb016 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1670 0 1 {name=l92 lab=vss}
N 2960 1700 2960 1800 {lab=vss}
N 2920 170 2900 170 {lab=gb0}
N 2920 270 2900 270 {lab=gb0}
N 2920 370 2900 370 {lab=gb0}
N 2920 470 2900 470 {lab=gb0}
N 2920 570 2900 570 {lab=gb0}
N 2920 670 2900 670 {lab=gb0}
N 2920 770 2900 770 {lab=gb0}
N 2920 870 2900 870 {lab=gb0}
N 2920 970 2900 970 {lab=gb0}
N 2920 1070 2900 1070 {lab=gb0}
N 2920 1170 2900 1170 {lab=gb0}
N 2920 1270 2900 1270 {lab=gb0}
N 2920 1370 2900 1370 {lab=gb0}
N 2920 1470 2900 1470 {lab=gb0}
N 2920 1570 2900 1570 {lab=gb0}
N 2920 1670 2900 1670 {lab=gb0}
N 2900 170 2900 1670 {lab=gb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 170 0 0 {name=MSb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l93 lab=c0}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l94 lab=vss}
N 2820 140 2820 110 {lab=vbias}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l95 lab=vbias}
N 2820 200 2820 240 {lab=gb0}
N 2820 220 2900 220 {lab=gb0}
C {devices/lab_wire.sym} 2880 220 0 0 {name=w59 lab=gb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 270 0 0 {name=MDb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 270 0 0 {name=l96 lab=c0b}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l97 lab=vss}
N 2820 300 2820 1800 {lab=vss}
T {MSb0 passes vbias when c0 is high,
MDb0 turns the tail off when c0 is low} 2480 1100 0 0 0.2 0.2 {}

T {PMOS mirrors} 3640 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -700 0 1 {name=M1a l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 7:4 to the output sets gm
to 1.2 times the damping ota} 3420 -770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l98 lab=vdd}
N 3680 -730 3680 -800 {lab=vdd}
N 3680 -670 3680 -630 {lab=ip1}
C {devices/lab_wire.sym} 3680 -650 0 0 {name=w60 lab=ip1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -600 0 1 {name=M3a l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 3560 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l99 lab=vdd}
N 3680 -570 3680 -500 {lab=xp}
N 3680 -540 3760 -540 {lab=xp}
N 3760 -700 3760 -540 {lab=xp}
N 3720 -700 3880 -700 {lab=xp}
N 3720 -600 3880 -600 {lab=vcp}
C {devices/lab_wire.sym} 3850 -600 0 0 {name=w61 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -700 0 0 {name=M2a l=1.5u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 of 7 fingers} 3960 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -700 0 1 {name=l100 lab=vdd}
N 3920 -730 3920 -800 {lab=vdd}
N 3920 -670 3920 -630 {lab=op1}
C {devices/lab_wire.sym} 3920 -650 0 0 {name=w62 lab=op1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -600 0 0 {name=M4a l=0.5u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, 4 of 7 fingers} 3960 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l101 lab=vdd}
N 3920 -570 3920 -330 {lab=out}
N 3920 -400 4040 -400 {lab=out}
C {devices/lab_pin.sym} 4040 -400 0 1 {name=l102 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -700 0 1 {name=M1b l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1a} 4150 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 -700 0 0 {name=l103 lab=vdd}
N 4280 -730 4280 -800 {lab=vdd}
N 4280 -670 4280 -630 {lab=in1}
C {devices/lab_wire.sym} 4280 -650 0 0 {name=w63 lab=in1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -600 0 1 {name=M3b l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M3a} 4150 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l104 lab=vdd}
N 4280 -570 4280 -460 {lab=xn}
N 4280 -540 4360 -540 {lab=xn}
N 4360 -700 4360 -540 {lab=xn}
N 4320 -700 4480 -700 {lab=xn}
N 4320 -600 4480 -600 {lab=vcp}
C {devices/lab_wire.sym} 4450 -600 0 0 {name=w64 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -700 0 0 {name=M2b l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1 so the NMOS diode
runs at full current} 4560 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -700 0 1 {name=l105 lab=vdd}
N 4520 -730 4520 -800 {lab=vdd}
N 4520 -670 4520 -630 {lab=on1}
C {devices/lab_wire.sym} 4520 -650 0 0 {name=w65 lab=on1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -600 0 0 {name=M4b l=0.5u w=2.1u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 4560 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -600 0 1 {name=l106 lab=vdd}
N 4520 -570 4520 -330 {lab=yn}

T {NMOS mirror} 4100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -300 0 1 {name=M8 l=0.8u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, 4 of 7 fingers} 3740 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l107 lab=vss}
N 3920 -270 3920 -230 {lab=no1}
C {devices/lab_wire.sym} 3920 -250 0 0 {name=w66 lab=no1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -200 0 1 {name=M6 l=1.5u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 of 7 fingers} 3800 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l108 lab=vss}
N 3920 -170 3920 1800 {lab=vss}
N 3960 -300 4480 -300 {lab=vcn}
C {devices/lab_wire.sym} 4100 -300 0 0 {name=w67 lab=vcn}
N 3960 -200 4480 -200 {lab=yn}
N 4400 -400 4400 -200 {lab=yn}
N 4400 -400 4520 -400 {lab=yn}
C {devices/lab_wire.sym} 4470 -400 0 0 {name=w68 lab=yn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -300 0 0 {name=M7 l=0.8u w=2.1u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 4560 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l109 lab=vss}
N 4520 -270 4520 -230 {lab=nd1}
C {devices/lab_wire.sym} 4520 -250 0 0 {name=w69 lab=nd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=M5 l=1.5u w=2.1u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 7:4 to the output} 4560 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l110 lab=vss}
N 4520 -170 4520 1800 {lab=vss}

T {Estimated wire loads, left out of the LVS netlist (lvs_ignore)} 300 1880 0 0 0.3 0.3 {}
N 300 1800 300 2430 {lab=vss}
N 300 2030 2920 2030 {lab=vss}
N 300 2230 2920 2230 {lab=vss}
N 300 2430 2920 2430 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l111 lab=tail_base}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l112 lab=tt_base_1}
C {sg13g2_pr/cap_cpara.sym} 640 2000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 640 1970 0 0 {name=l113 lab=tt_base_2}
C {sg13g2_pr/cap_cpara.sym} 760 2000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 760 1970 0 0 {name=l114 lab=tt_base_3}
C {sg13g2_pr/cap_cpara.sym} 880 2000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 880 1970 0 0 {name=l115 lab=tail_b4}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l116 lab=tt_b4_1}
C {sg13g2_pr/cap_cpara.sym} 1120 2000 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l117 lab=tt_b4_2}
C {sg13g2_pr/cap_cpara.sym} 1240 2000 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1240 1970 0 0 {name=l118 lab=tt_b4_3}
C {sg13g2_pr/cap_cpara.sym} 1360 2000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1360 1970 0 0 {name=l119 lab=gb4}
C {sg13g2_pr/cap_cpara.sym} 1480 2000 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1480 1970 0 0 {name=l120 lab=tail_b3}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l121 lab=tt_b3_1}
C {sg13g2_pr/cap_cpara.sym} 1720 2000 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1720 1970 0 0 {name=l122 lab=tt_b3_2}
C {sg13g2_pr/cap_cpara.sym} 1840 2000 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1840 1970 0 0 {name=l123 lab=tt_b3_3}
C {sg13g2_pr/cap_cpara.sym} 1960 2000 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1960 1970 0 0 {name=l124 lab=gb3}
C {sg13g2_pr/cap_cpara.sym} 2080 2000 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2080 1970 0 0 {name=l125 lab=tail_b2}
C {sg13g2_pr/cap_cpara.sym} 2200 2000 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2200 1970 0 0 {name=l126 lab=tt_b2_1}
C {sg13g2_pr/cap_cpara.sym} 2320 2000 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2320 1970 0 0 {name=l127 lab=tt_b2_2}
C {sg13g2_pr/cap_cpara.sym} 2440 2000 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2440 1970 0 0 {name=l128 lab=tt_b2_3}
C {sg13g2_pr/cap_cpara.sym} 2560 2000 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2560 1970 0 0 {name=l129 lab=gb2}
C {sg13g2_pr/cap_cpara.sym} 2680 2000 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2680 1970 0 0 {name=l130 lab=tail_b1}
C {sg13g2_pr/cap_cpara.sym} 2800 2000 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l131 lab=pp_b1_1}
C {sg13g2_pr/cap_cpara.sym} 2920 2000 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2920 1970 0 0 {name=l132 lab=pn_b1_1}
C {sg13g2_pr/cap_cpara.sym} 400 2200 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l133 lab=tt_b1_1}
C {sg13g2_pr/cap_cpara.sym} 520 2200 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l134 lab=tt_b1_2}
C {sg13g2_pr/cap_cpara.sym} 640 2200 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 640 2170 0 0 {name=l135 lab=tt_b1_3}
C {sg13g2_pr/cap_cpara.sym} 760 2200 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 760 2170 0 0 {name=l136 lab=tt_b1_4}
C {sg13g2_pr/cap_cpara.sym} 880 2200 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 880 2170 0 0 {name=l137 lab=tt_b1_5}
C {sg13g2_pr/cap_cpara.sym} 1000 2200 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2170 0 0 {name=l138 lab=tt_b1_6}
C {sg13g2_pr/cap_cpara.sym} 1120 2200 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l139 lab=tt_b1_7}
C {sg13g2_pr/cap_cpara.sym} 1240 2200 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1240 2170 0 0 {name=l140 lab=gb1}
C {sg13g2_pr/cap_cpara.sym} 1360 2200 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1360 2170 0 0 {name=l141 lab=tail_b0}
C {sg13g2_pr/cap_cpara.sym} 1480 2200 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1480 2170 0 0 {name=l142 lab=pp_b0_1}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l143 lab=pp_b0_2}
C {sg13g2_pr/cap_cpara.sym} 1720 2200 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1720 2170 0 0 {name=l144 lab=pp_b0_3}
C {sg13g2_pr/cap_cpara.sym} 1840 2200 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1840 2170 0 0 {name=l145 lab=pn_b0_1}
C {sg13g2_pr/cap_cpara.sym} 1960 2200 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1960 2170 0 0 {name=l146 lab=pn_b0_2}
C {sg13g2_pr/cap_cpara.sym} 2080 2200 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2080 2170 0 0 {name=l147 lab=pn_b0_3}
C {sg13g2_pr/cap_cpara.sym} 2200 2200 0 0 {name=C38 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2200 2170 0 0 {name=l148 lab=tt_b0_1}
C {sg13g2_pr/cap_cpara.sym} 2320 2200 0 0 {name=C39 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2320 2170 0 0 {name=l149 lab=tt_b0_2}
C {sg13g2_pr/cap_cpara.sym} 2440 2200 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2440 2170 0 0 {name=l150 lab=tt_b0_3}
C {sg13g2_pr/cap_cpara.sym} 2560 2200 0 0 {name=C41 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2560 2170 0 0 {name=l151 lab=tt_b0_4}
C {sg13g2_pr/cap_cpara.sym} 2680 2200 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2680 2170 0 0 {name=l152 lab=tt_b0_5}
C {sg13g2_pr/cap_cpara.sym} 2800 2200 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2800 2170 0 0 {name=l153 lab=tt_b0_6}
C {sg13g2_pr/cap_cpara.sym} 2920 2200 0 0 {name=C44 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2920 2170 0 0 {name=l154 lab=tt_b0_7}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=C45 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l155 lab=tt_b0_8}
C {sg13g2_pr/cap_cpara.sym} 520 2400 0 0 {name=C46 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l156 lab=tt_b0_9}
C {sg13g2_pr/cap_cpara.sym} 640 2400 0 0 {name=C47 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 640 2370 0 0 {name=l157 lab=tt_b0_10}
C {sg13g2_pr/cap_cpara.sym} 760 2400 0 0 {name=C48 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 760 2370 0 0 {name=l158 lab=tt_b0_11}
C {sg13g2_pr/cap_cpara.sym} 880 2400 0 0 {name=C49 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 880 2370 0 0 {name=l159 lab=tt_b0_12}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=C50 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l160 lab=tt_b0_13}
C {sg13g2_pr/cap_cpara.sym} 1120 2400 0 0 {name=C51 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l161 lab=tt_b0_14}
C {sg13g2_pr/cap_cpara.sym} 1240 2400 0 0 {name=C52 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1240 2370 0 0 {name=l162 lab=tt_b0_15}
C {sg13g2_pr/cap_cpara.sym} 1360 2400 0 0 {name=C53 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1360 2370 0 0 {name=l163 lab=gb0}
C {sg13g2_pr/cap_cpara.sym} 1480 2400 0 0 {name=C54 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1480 2370 0 0 {name=l164 lab=xp}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=C55 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l165 lab=ip1}
C {sg13g2_pr/cap_cpara.sym} 1720 2400 0 0 {name=C56 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1720 2370 0 0 {name=l166 lab=op1}
C {sg13g2_pr/cap_cpara.sym} 1840 2400 0 0 {name=C57 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1840 2370 0 0 {name=l167 lab=xn}
C {sg13g2_pr/cap_cpara.sym} 1960 2400 0 0 {name=C58 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1960 2370 0 0 {name=l168 lab=in1}
C {sg13g2_pr/cap_cpara.sym} 2080 2400 0 0 {name=C59 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2080 2370 0 0 {name=l169 lab=on1}
C {sg13g2_pr/cap_cpara.sym} 2200 2400 0 0 {name=C60 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l170 lab=yn}
C {sg13g2_pr/cap_cpara.sym} 2320 2400 0 0 {name=C61 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2320 2370 0 0 {name=l171 lab=nd1}
C {sg13g2_pr/cap_cpara.sym} 2440 2400 0 0 {name=C62 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2440 2370 0 0 {name=l172 lab=no1}
C {sg13g2_pr/cap_cpara.sym} 2560 2400 0 0 {name=C63 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2560 2370 0 0 {name=l173 lab=bs_1}
C {sg13g2_pr/cap_cpara.sym} 2680 2400 0 0 {name=C64 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2680 2370 0 0 {name=l174 lab=bn_1}
C {sg13g2_pr/cap_cpara.sym} 2800 2400 0 0 {name=C65 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l175 lab=vcp}
C {sg13g2_pr/cap_cpara.sym} 2920 2400 0 0 {name=C66 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2920 2370 0 0 {name=l176 lab=vcn}
