v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Damping OTA, 3:1 output mirrors} -1300 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1300 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1300 -640 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -1300 -610 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -1300 -580 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -1300 -550 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -1300 -520 0 0 {name=p7 lab=c0}
C {devices/iopin.sym} -1300 -490 0 0 {name=p8 lab=c1}
C {devices/iopin.sym} -1300 -460 0 0 {name=p9 lab=c2}
C {devices/iopin.sym} -1300 -430 0 0 {name=p10 lab=c3}
C {devices/iopin.sym} -1300 -400 0 0 {name=p11 lab=c4}
C {devices/iopin.sym} -1300 -370 0 0 {name=p12 lab=c0b}
C {devices/iopin.sym} -1300 -340 0 0 {name=p13 lab=c1b}
C {devices/iopin.sym} -1300 -310 0 0 {name=p14 lab=c2b}
C {devices/iopin.sym} -1300 -280 0 0 {name=p15 lab=c3b}
C {devices/iopin.sym} -1300 -250 0 0 {name=p16 lab=c4b}

N -800 -800 4600 -800 {lab=vdd}
C {devices/lab_pin.sym} -800 -800 0 0 {name=l1 lab=vdd}
N -800 500 4600 500 {lab=vss}
C {devices/lab_pin.sym} -800 500 0 0 {name=l2 lab=vss}

T {Cascode bias} -760 -900 0 0 0.3 0.3 {}
T {one long diode, 24 um in 4,
sets vcp near vdd - 1.55 V} -960 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -700 0 1 {name=MBP4 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -700 0 0 {name=l3 lab=vdd}
N -680 -730 -680 -800 {lab=vdd}
N -680 -670 -680 -630 {lab=bp_3}
C {devices/lab_wire.sym} -680 -650 0 0 {name=w1 lab=bp_3}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -600 0 1 {name=MBP3 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -600 0 0 {name=l4 lab=vdd}
N -680 -570 -680 -530 {lab=bp_2}
C {devices/lab_wire.sym} -680 -550 0 0 {name=w2 lab=bp_2}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -500 0 1 {name=MBP2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -500 0 0 {name=l5 lab=vdd}
N -680 -470 -680 -430 {lab=bp_1}
C {devices/lab_wire.sym} -680 -450 0 0 {name=w3 lab=bp_1}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -400 0 1 {name=MBP1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -400 0 0 {name=l6 lab=vdd}
N -680 -370 -680 -230 {lab=vcp}
N -680 -320 -480 -320 {lab=vcp}
C {devices/lab_wire.sym} -560 -320 0 0 {name=w4 lab=vcp}
N -480 -700 -480 -320 {lab=vcp}
N -640 -700 -480 -700 {lab=vcp}
N -640 -600 -480 -600 {lab=vcp}
N -640 -500 -480 -500 {lab=vcp}
N -640 -400 -480 -400 {lab=vcp}
N -480 -700 -320 -700 {lab=vcp}
N -480 -600 -320 -600 {lab=vcp}
N -480 -500 -320 -500 {lab=vcp}
N -480 -400 -320 -400 {lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -200 0 0 {name=MBS1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half tail unit, 168 nA} -630 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l7 lab=vss}
N -680 -170 -680 -130 {lab=bs_1}
C {devices/lab_wire.sym} -680 -150 0 0 {name=w5 lab=bs_1}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -100 0 0 {name=MBS2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -100 0 1 {name=l8 lab=vss}
N -680 -70 -680 500 {lab=vss}
N -720 -200 -740 -200 {lab=vbias}
N -720 -100 -740 -100 {lab=vbias}
N -740 -240 -740 -100 {lab=vbias}
C {devices/lab_pin.sym} -740 -240 0 0 {name=l9 lab=vbias}

T {copy of the vcp branch current} -230 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -700 0 0 {name=MBC4 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l10 lab=vdd}
N -280 -730 -280 -800 {lab=vdd}
N -280 -670 -280 -630 {lab=bc_3}
C {devices/lab_wire.sym} -280 -650 0 0 {name=w6 lab=bc_3}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MBC3 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l11 lab=vdd}
N -280 -570 -280 -530 {lab=bc_2}
C {devices/lab_wire.sym} -280 -550 0 0 {name=w7 lab=bc_2}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -500 0 0 {name=MBC2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l12 lab=vdd}
N -280 -470 -280 -430 {lab=bc_1}
C {devices/lab_wire.sym} -280 -450 0 0 {name=w8 lab=bc_1}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=MBC1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l13 lab=vdd}
N -280 -370 -280 -230 {lab=vcn}
N -340 -260 -280 -260 {lab=vcn}
C {devices/lab_wire.sym} -300 -260 0 0 {name=w9 lab=vcn}
N -340 -260 -340 300 {lab=vcn}
T {one long diode, 54 um in 6,
sets vcn near 1.4 V} -230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MBN1 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l14 lab=vss}
N -280 -170 -280 -130 {lab=bn_1}
C {devices/lab_wire.sym} -280 -150 0 0 {name=w10 lab=bn_1}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=MBN2 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l15 lab=vss}
N -280 -70 -280 -30 {lab=bn_2}
C {devices/lab_wire.sym} -280 -50 0 0 {name=w11 lab=bn_2}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MBN3 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 0 0 1 {name=l16 lab=vss}
N -280 30 -280 70 {lab=bn_3}
C {devices/lab_wire.sym} -280 50 0 0 {name=w12 lab=bn_3}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MBN4 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 100 0 1 {name=l17 lab=vss}
N -280 130 -280 170 {lab=bn_4}
C {devices/lab_wire.sym} -280 150 0 0 {name=w13 lab=bn_4}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MBN5 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 200 0 1 {name=l18 lab=vss}
N -280 230 -280 270 {lab=bn_5}
C {devices/lab_wire.sym} -280 250 0 0 {name=w14 lab=bn_5}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MBN6 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 300 0 1 {name=l19 lab=vss}
N -280 330 -280 500 {lab=vss}
N -320 -200 -340 -200 {lab=vcn}
N -320 -100 -340 -100 {lab=vcn}
N -320 0 -340 0 {lab=vcn}
N -320 100 -340 100 {lab=vcn}
N -320 200 -340 200 {lab=vcn}
N -320 300 -340 300 {lab=vcn}

N 200 -400 2860 -400 {lab=inp}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l20 lab=inp}
N 200 -360 3060 -360 {lab=inn}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l21 lab=inn}
N 420 -500 3680 -500 {lab=xp}
C {devices/lab_wire.sym} 3300 -500 0 0 {name=w15 lab=xp}
N 500 -460 4280 -460 {lab=xn}
C {devices/lab_wire.sym} 3300 -460 0 0 {name=w16 lab=xn}

T {Segment base} 340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=MPbase l=4u w=7u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -260 0 1 {name=MNbase l=4u w=7u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l23 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 14 units (56 code steps)} 580 -320 0 0 0.2 0.2 {}
N 420 -290 420 -500 {lab=xp}
N 500 -290 500 -460 {lab=xn}
N 380 -260 360 -260 {lab=inp}
N 360 -400 360 -260 {lab=inp}
N 540 -260 560 -260 {lab=inn}
N 560 -360 560 -260 {lab=inn}
N 420 -230 420 -200 {lab=tail_base}
N 500 -230 500 -200 {lab=tail_base}
N 420 -200 500 -200 {lab=tail_base}
C {devices/lab_wire.sym} 490 -200 0 0 {name=w17 lab=tail_base}
N 460 -200 460 -160 {lab=tail_base}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -130 0 0 {name=MTbase l=6u w=4.2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail unit, 336 nA a finger
at vbias} 510 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l24 lab=vss}
N 420 -130 400 -130 {lab=vbias}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l25 lab=vbias}
N 460 -100 460 500 {lab=vss}

T {Segment b4} 840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -260 0 0 {name=MPb4 l=4u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -260 0 1 {name=MNb4 l=4u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=l27 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 4 units} 1080 -320 0 0 0.2 0.2 {}
N 920 -290 920 -500 {lab=xp}
N 1000 -290 1000 -460 {lab=xn}
N 880 -260 860 -260 {lab=inp}
N 860 -400 860 -260 {lab=inp}
N 1040 -260 1060 -260 {lab=inn}
N 1060 -360 1060 -260 {lab=inn}
N 920 -230 920 -200 {lab=tail_b4}
N 1000 -230 1000 -200 {lab=tail_b4}
N 920 -200 1000 -200 {lab=tail_b4}
C {devices/lab_wire.sym} 990 -200 0 0 {name=w18 lab=tail_b4}
N 960 -200 960 -160 {lab=tail_b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -130 0 0 {name=MTb4 l=6u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail unit, 336 nA a finger
at vbias} 1010 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l28 lab=vss}
N 960 -100 960 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=MSb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l29 lab=c4}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l30 lab=vss}
N 820 -210 820 -240 {lab=vbias}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l31 lab=vbias}
N 820 -150 820 -110 {lab=gb4}
N 820 -130 920 -130 {lab=gb4}
C {devices/lab_wire.sym} 880 -130 0 0 {name=w19 lab=gb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MDb4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l32 lab=c4b}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l33 lab=vss}
N 820 -50 820 500 {lab=vss}
T {MSb4 passes vbias when c4 is high,
MDb4 turns the tail off when c4 is low} 480 100 0 0 0.2 0.2 {}

T {Segment b3} 1340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -260 0 0 {name=MPb3 l=4u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -260 0 1 {name=MNb3 l=4u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l35 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 2 units} 1580 -320 0 0 0.2 0.2 {}
N 1420 -290 1420 -500 {lab=xp}
N 1500 -290 1500 -460 {lab=xn}
N 1380 -260 1360 -260 {lab=inp}
N 1360 -400 1360 -260 {lab=inp}
N 1540 -260 1560 -260 {lab=inn}
N 1560 -360 1560 -260 {lab=inn}
N 1420 -230 1420 -200 {lab=tail_b3}
N 1500 -230 1500 -200 {lab=tail_b3}
N 1420 -200 1500 -200 {lab=tail_b3}
C {devices/lab_wire.sym} 1490 -200 0 0 {name=w20 lab=tail_b3}
N 1460 -200 1460 -160 {lab=tail_b3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -130 0 0 {name=MTb3 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail unit, 336 nA a finger
at vbias} 1510 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l36 lab=vss}
N 1460 -100 1460 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -180 0 0 {name=MSb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l37 lab=c3}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l38 lab=vss}
N 1320 -210 1320 -240 {lab=vbias}
C {devices/lab_pin.sym} 1320 -240 0 0 {name=l39 lab=vbias}
N 1320 -150 1320 -110 {lab=gb3}
N 1320 -130 1420 -130 {lab=gb3}
C {devices/lab_wire.sym} 1380 -130 0 0 {name=w21 lab=gb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MDb3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l40 lab=c3b}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l41 lab=vss}
N 1320 -50 1320 500 {lab=vss}
T {MSb3 passes vbias when c3 is high,
MDb3 turns the tail off when c3 is low} 980 100 0 0 0.2 0.2 {}

T {Segment b2} 1840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -260 0 0 {name=MPb2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -260 0 1 {name=MNb2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -260 0 0 {name=l43 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 1 unit} 2080 -320 0 0 0.2 0.2 {}
N 1920 -290 1920 -500 {lab=xp}
N 2000 -290 2000 -460 {lab=xn}
N 1880 -260 1860 -260 {lab=inp}
N 1860 -400 1860 -260 {lab=inp}
N 2040 -260 2060 -260 {lab=inn}
N 2060 -360 2060 -260 {lab=inn}
N 1920 -230 1920 -200 {lab=tail_b2}
N 2000 -230 2000 -200 {lab=tail_b2}
N 1920 -200 2000 -200 {lab=tail_b2}
C {devices/lab_wire.sym} 1990 -200 0 0 {name=w22 lab=tail_b2}
N 1960 -200 1960 -160 {lab=tail_b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -130 0 0 {name=MTb2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail unit, 336 nA at vbias} 2010 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l44 lab=vss}
N 1960 -100 1960 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -180 0 0 {name=MSb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l45 lab=c2}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l46 lab=vss}
N 1820 -210 1820 -240 {lab=vbias}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l47 lab=vbias}
N 1820 -150 1820 -110 {lab=gb2}
N 1820 -130 1920 -130 {lab=gb2}
C {devices/lab_wire.sym} 1880 -130 0 0 {name=w23 lab=gb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -80 0 0 {name=MDb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l48 lab=c2b}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l49 lab=vss}
N 1820 -50 1820 500 {lab=vss}
T {MSb2 passes vbias when c2 is high,
MDb2 turns the tail off when c2 is low} 1480 100 0 0 0.2 0.2 {}

T {Segment b1} 2340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -260 0 0 {name=MPb11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -160 0 0 {name=MPb12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -260 0 1 {name=MNb11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -260 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -160 0 1 {name=MNb12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -160 0 0 {name=l53 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 1/2 unit,
2 in series} 2580 -320 0 0 0.2 0.2 {}
N 2420 -290 2420 -500 {lab=xp}
N 2500 -290 2500 -460 {lab=xn}
N 2420 -230 2420 -190 {lab=pp_b1_1}
C {devices/lab_wire.sym} 2420 -210 0 1 {name=w24 lab=pp_b1_1}
N 2500 -230 2500 -190 {lab=pn_b1_1}
C {devices/lab_wire.sym} 2500 -210 0 1 {name=w25 lab=pn_b1_1}
N 2380 -260 2360 -260 {lab=inp}
N 2380 -160 2360 -160 {lab=inp}
N 2360 -400 2360 -160 {lab=inp}
N 2540 -260 2560 -260 {lab=inn}
N 2540 -160 2560 -160 {lab=inn}
N 2560 -360 2560 -160 {lab=inn}
N 2420 -130 2420 -100 {lab=tail_b1}
N 2500 -130 2500 -100 {lab=tail_b1}
N 2420 -100 2500 -100 {lab=tail_b1}
C {devices/lab_wire.sym} 2490 -100 0 0 {name=w26 lab=tail_b1}
N 2460 -100 2460 -60 {lab=tail_b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -30 0 0 {name=MTb11 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 tail devices in series,
half the b2 tail current} 2510 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l54 lab=vss}
N 2460 0 2460 40 {lab=tt_b1_1}
C {devices/lab_wire.sym} 2460 20 0 1 {name=w27 lab=tt_b1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 70 0 0 {name=MTb12 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l55 lab=vss}
N 2460 100 2460 500 {lab=vss}
N 2420 -30 2400 -30 {lab=gb1}
N 2420 70 2400 70 {lab=gb1}
N 2400 -30 2400 70 {lab=gb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -30 0 0 {name=MSb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l56 lab=c1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l57 lab=vss}
N 2320 -60 2320 -90 {lab=vbias}
C {devices/lab_pin.sym} 2320 -90 0 0 {name=l58 lab=vbias}
N 2320 0 2320 40 {lab=gb1}
N 2320 20 2400 20 {lab=gb1}
C {devices/lab_wire.sym} 2380 20 0 0 {name=w28 lab=gb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 70 0 0 {name=MDb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l59 lab=c1b}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l60 lab=vss}
N 2320 100 2320 500 {lab=vss}
T {MSb1 passes vbias when c1 is high,
MDb1 turns the tail off when c1 is low} 1980 160 0 0 0.2 0.2 {}

T {Segment b0} 2840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -260 0 0 {name=MPb0 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -260 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -260 0 1 {name=MNb0 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -260 0 0 {name=l62 lab=vss}
T {input pair, gm/Id 10 at
168 nA a side, 1/4 unit,
one 0.3/8 device} 3080 -320 0 0 0.2 0.2 {}
N 2920 -290 2920 -500 {lab=xp}
N 3000 -290 3000 -460 {lab=xn}
N 2880 -260 2860 -260 {lab=inp}
N 2860 -400 2860 -260 {lab=inp}
N 3040 -260 3060 -260 {lab=inn}
N 3060 -360 3060 -260 {lab=inn}
N 2920 -230 2920 -200 {lab=tail_b0}
N 3000 -230 3000 -200 {lab=tail_b0}
N 2920 -200 3000 -200 {lab=tail_b0}
C {devices/lab_wire.sym} 2990 -200 0 0 {name=w29 lab=tail_b0}
N 2960 -200 2960 -160 {lab=tail_b0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -130 0 0 {name=MTb01 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 tail devices in series,
a quarter of the b2 tail current} 3010 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l63 lab=vss}
N 2960 -100 2960 -60 {lab=tt_b0_1}
C {devices/lab_wire.sym} 2960 -80 0 1 {name=w30 lab=tt_b0_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -30 0 0 {name=MTb02 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l64 lab=vss}
N 2960 0 2960 40 {lab=tt_b0_2}
C {devices/lab_wire.sym} 2960 20 0 1 {name=w31 lab=tt_b0_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 70 0 0 {name=MTb03 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 70 0 1 {name=l65 lab=vss}
N 2960 100 2960 140 {lab=tt_b0_3}
C {devices/lab_wire.sym} 2960 120 0 1 {name=w32 lab=tt_b0_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 170 0 0 {name=MTb04 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l66 lab=vss}
N 2960 200 2960 500 {lab=vss}
N 2920 -130 2900 -130 {lab=gb0}
N 2920 -30 2900 -30 {lab=gb0}
N 2920 70 2900 70 {lab=gb0}
N 2920 170 2900 170 {lab=gb0}
N 2900 -130 2900 170 {lab=gb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -130 0 0 {name=MSb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -130 0 0 {name=l67 lab=c0}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l68 lab=vss}
N 2820 -160 2820 -190 {lab=vbias}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=l69 lab=vbias}
N 2820 -100 2820 -60 {lab=gb0}
N 2820 -80 2900 -80 {lab=gb0}
C {devices/lab_wire.sym} 2880 -80 0 0 {name=w33 lab=gb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -30 0 0 {name=MDb0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l70 lab=c0b}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l71 lab=vss}
N 2820 0 2820 500 {lab=vss}
T {MSb0 passes vbias when c0 is high,
MDb0 turns the tail off when c0 is low} 2480 250 0 0 0.2 0.2 {}

T {PMOS mirrors} 3640 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -700 0 1 {name=M1a l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, gm/Id 4.3 for matching,
pole near 110 MHz} 3440 -770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l72 lab=vdd}
N 3680 -730 3680 -800 {lab=vdd}
N 3680 -670 3680 -630 {lab=ip1}
C {devices/lab_wire.sym} 3680 -650 0 0 {name=w34 lab=ip1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -600 0 1 {name=M3a l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, keeps 0.5 V
across the mirror} 3480 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l73 lab=vdd}
N 3680 -570 3680 -500 {lab=xp}
N 3680 -540 3760 -540 {lab=xp}
N 3760 -700 3760 -540 {lab=xp}
N 3720 -700 3880 -700 {lab=xp}
N 3720 -600 3880 -600 {lab=vcp}
C {devices/lab_wire.sym} 3850 -600 0 0 {name=w35 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -700 0 0 {name=M2a l=1.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3:1 output, same finger
as the diode} 3960 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -700 0 1 {name=l74 lab=vdd}
N 3920 -730 3920 -800 {lab=vdd}
N 3920 -670 3920 -630 {lab=op1}
C {devices/lab_wire.sym} 3920 -650 0 0 {name=w36 lab=op1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -600 0 0 {name=M4a l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 3960 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l75 lab=vdd}
N 3920 -570 3920 -330 {lab=out}
N 3920 -400 4040 -400 {lab=out}
C {devices/lab_pin.sym} 4040 -400 0 1 {name=l76 lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -700 0 1 {name=M1b l=1.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1a} 4150 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 -700 0 0 {name=l77 lab=vdd}
N 4280 -730 4280 -800 {lab=vdd}
N 4280 -670 4280 -630 {lab=in1}
C {devices/lab_wire.sym} 4280 -650 0 0 {name=w37 lab=in1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -600 0 1 {name=M3b l=0.5u w=1.2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M3a} 4150 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l78 lab=vdd}
N 4280 -570 4280 -460 {lab=xn}
N 4280 -540 4360 -540 {lab=xn}
N 4360 -700 4360 -540 {lab=xn}
N 4320 -700 4480 -700 {lab=xn}
N 4320 -600 4480 -600 {lab=vcp}
C {devices/lab_wire.sym} 4450 -600 0 0 {name=w38 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -700 0 0 {name=M2b l=1.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -700 0 1 {name=l79 lab=vdd}
N 4520 -730 4520 -800 {lab=vdd}
N 4520 -670 4520 -630 {lab=on1}
C {devices/lab_wire.sym} 4520 -650 0 0 {name=w39 lab=on1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -600 0 0 {name=M4b l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 4560 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -600 0 1 {name=l80 lab=vdd}
N 4520 -570 4520 -330 {lab=yn}

T {NMOS mirror} 4100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -300 0 1 {name=M8 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 3800 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l81 lab=vss}
N 3920 -270 3920 -230 {lab=no1}
C {devices/lab_wire.sym} 3920 -250 0 0 {name=w40 lab=no1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -200 0 1 {name=M6 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M5} 3800 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l82 lab=vss}
N 3920 -170 3920 500 {lab=vss}
N 3960 -300 4480 -300 {lab=vcn}
C {devices/lab_wire.sym} 4100 -300 0 0 {name=w41 lab=vcn}
N 3960 -200 4480 -200 {lab=yn}
N 4400 -400 4400 -200 {lab=yn}
N 4400 -400 4520 -400 {lab=yn}
C {devices/lab_wire.sym} 4470 -400 0 0 {name=w42 lab=yn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -300 0 0 {name=M7 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 4560 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l83 lab=vss}
N 4520 -270 4520 -230 {lab=nd1}
C {devices/lab_wire.sym} 4520 -250 0 0 {name=w43 lab=nd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=M5 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror at a third of the current,
same density as the ota} 4560 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l84 lab=vss}
N 4520 -170 4520 500 {lab=vss}

T {Estimated wire loads, left out of the LVS netlist (lvs_ignore)} 300 580 0 0 0.3 0.3 {}
N 300 500 300 930 {lab=vss}
N 300 730 2680 730 {lab=vss}
N 300 930 2680 930 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 400 670 0 0 {name=l85 lab=tail_base}
C {sg13g2_pr/cap_cpara.sym} 520 700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 520 670 0 0 {name=l86 lab=tail_b4}
C {sg13g2_pr/cap_cpara.sym} 640 700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 640 670 0 0 {name=l87 lab=gb4}
C {sg13g2_pr/cap_cpara.sym} 760 700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 760 670 0 0 {name=l88 lab=tail_b3}
C {sg13g2_pr/cap_cpara.sym} 880 700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 880 670 0 0 {name=l89 lab=gb3}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l90 lab=tail_b2}
C {sg13g2_pr/cap_cpara.sym} 1120 700 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l91 lab=gb2}
C {sg13g2_pr/cap_cpara.sym} 1240 700 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l92 lab=tail_b1}
C {sg13g2_pr/cap_cpara.sym} 1360 700 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l93 lab=pp_b1_1}
C {sg13g2_pr/cap_cpara.sym} 1480 700 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l94 lab=pn_b1_1}
C {sg13g2_pr/cap_cpara.sym} 1600 700 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l95 lab=tt_b1_1}
C {sg13g2_pr/cap_cpara.sym} 1720 700 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l96 lab=gb1}
C {sg13g2_pr/cap_cpara.sym} 1840 700 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1840 670 0 0 {name=l97 lab=tail_b0}
C {sg13g2_pr/cap_cpara.sym} 1960 700 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1960 670 0 0 {name=l98 lab=tt_b0_1}
C {sg13g2_pr/cap_cpara.sym} 2080 700 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2080 670 0 0 {name=l99 lab=tt_b0_2}
C {sg13g2_pr/cap_cpara.sym} 2200 700 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l100 lab=tt_b0_3}
C {sg13g2_pr/cap_cpara.sym} 2320 700 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l101 lab=gb0}
C {sg13g2_pr/cap_cpara.sym} 2440 700 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2440 670 0 0 {name=l102 lab=xp}
C {sg13g2_pr/cap_cpara.sym} 2560 700 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2560 670 0 0 {name=l103 lab=ip1}
C {sg13g2_pr/cap_cpara.sym} 2680 700 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2680 670 0 0 {name=l104 lab=op1}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 400 870 0 0 {name=l105 lab=xn}
C {sg13g2_pr/cap_cpara.sym} 520 900 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 520 870 0 0 {name=l106 lab=in1}
C {sg13g2_pr/cap_cpara.sym} 640 900 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 640 870 0 0 {name=l107 lab=on1}
C {sg13g2_pr/cap_cpara.sym} 760 900 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 760 870 0 0 {name=l108 lab=yn}
C {sg13g2_pr/cap_cpara.sym} 880 900 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 880 870 0 0 {name=l109 lab=nd1}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l110 lab=no1}
C {sg13g2_pr/cap_cpara.sym} 1120 900 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l111 lab=bs_1}
C {sg13g2_pr/cap_cpara.sym} 1240 900 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1240 870 0 0 {name=l112 lab=bp_1}
C {sg13g2_pr/cap_cpara.sym} 1360 900 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l113 lab=bp_2}
C {sg13g2_pr/cap_cpara.sym} 1480 900 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1480 870 0 0 {name=l114 lab=bp_3}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l115 lab=bc_1}
C {sg13g2_pr/cap_cpara.sym} 1720 900 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l116 lab=bc_2}
C {sg13g2_pr/cap_cpara.sym} 1840 900 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l117 lab=bc_3}
C {sg13g2_pr/cap_cpara.sym} 1960 900 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 1960 870 0 0 {name=l118 lab=bn_1}
C {sg13g2_pr/cap_cpara.sym} 2080 900 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2080 870 0 0 {name=l119 lab=bn_2}
C {sg13g2_pr/cap_cpara.sym} 2200 900 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l120 lab=bn_3}
C {sg13g2_pr/cap_cpara.sym} 2320 900 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l121 lab=bn_4}
C {sg13g2_pr/cap_cpara.sym} 2440 900 0 0 {name=C38 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2440 870 0 0 {name=l122 lab=bn_5}
C {sg13g2_pr/cap_cpara.sym} 2560 900 0 0 {name=C39 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2560 870 0 0 {name=l123 lab=vcp}
C {sg13g2_pr/cap_cpara.sym} 2680 900 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 2680 870 0 0 {name=l124 lab=vcn}
