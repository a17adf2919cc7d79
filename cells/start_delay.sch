v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start delay} -400 -580 0 0 0.4 0.4 {}
T {Two RC ramps from rhigh and cap_cmim, each held at vdd while its stage is reset and discharged toward vss once it runs:
ready 0.80 us after en at tt (bias bench, run build/bias_tt), release 22.8 us after en at ss_cold (bias bench, design notes), release at tt not measured since RB was lengthened} -400 -530 0 0 0.2 0.2 {}
T {The ramps fall, so the enabled state is the one that gmin stepping pulls toward; with rising ramps
the enabled operating point of the whole IP did not converge at ss_cold (design notes)} -400 -480 0 0 0.2 0.2 {}
N -400 -400 2400 -400 {lab=vdd}
N -400 400 2400 400 {lab=vss}
N -400 -100 -60 -100 {lab=en}
N -60 -300 -60 300 {lab=en}
N -60 -300 -20 -300 {lab=en}
N -60 300 -20 300 {lab=en}
N 20 -330 20 -400 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 40 -400 {lab=vdd}
N 20 -270 20 0 {lab=ramp1}
N 300 -400 300 -200 {lab=vdd}
N 300 -140 300 0 {lab=ramp1}
N 20 0 480 0 {lab=ramp1}
N 200 0 200 120 {lab=ramp1}
N 200 180 200 200 {lab=feed1}
N 20 200 200 200 {lab=feed1}
N 20 200 20 270 {lab=feed1}
N 110 200 110 220 {lab=feed1}
N 20 330 20 400 {lab=vss}
N 20 300 40 300 {lab=vss}
N 40 300 40 400 {lab=vss}
N 400 0 400 140 {lab=ramp1}
N 400 200 400 400 {lab=vss}
N 480 0 480 -300 {lab=ramp1}
N 480 -300 520 -300 {lab=ramp1}
N 480 0 480 300 {lab=ramp1}
N 480 300 520 300 {lab=ramp1}
N 560 -330 560 -400 {lab=vdd}
N 560 -300 580 -300 {lab=vdd}
N 580 -300 580 -400 {lab=vdd}
N 560 -270 560 0 {lab=sense1}
N 560 0 560 270 {lab=sense1}
N 560 330 560 400 {lab=vss}
N 560 300 580 300 {lab=vss}
N 580 300 580 400 {lab=vss}
N 560 0 780 0 {lab=sense1}
N 640 0 640 100 {lab=sense1}
N 640 160 640 400 {lab=vss}
N 780 0 780 -300 {lab=sense1}
N 780 0 780 300 {lab=sense1}
N 820 -330 820 -400 {lab=vdd}
N 820 -300 840 -300 {lab=vdd}
N 840 -300 840 -400 {lab=vdd}
N 820 330 820 400 {lab=vss}
N 820 300 840 300 {lab=vss}
N 840 300 840 400 {lab=vss}
N 820 -270 820 270 {lab=readyb}
N 820 -150 900 -150 {lab=readyb}
N 820 100 960 100 {lab=readyb}
N 960 -300 960 300 {lab=readyb}
N 960 -300 980 -300 {lab=readyb}
N 960 300 980 300 {lab=readyb}
N 1020 -330 1020 -400 {lab=vdd}
N 1020 -300 1040 -300 {lab=vdd}
N 1040 -300 1040 -400 {lab=vdd}
N 1020 330 1020 400 {lab=vss}
N 1020 300 1040 300 {lab=vss}
N 1040 300 1040 400 {lab=vss}
N 1020 -270 1020 270 {lab=ready}
N 1020 0 1140 0 {lab=ready}
N 1140 -300 1140 300 {lab=ready}
N 1140 -150 1100 -150 {lab=ready}
N 1140 -300 1180 -300 {lab=ready}
N 1140 300 1180 300 {lab=ready}
N 1220 -330 1220 -400 {lab=vdd}
N 1220 -300 1240 -300 {lab=vdd}
N 1240 -300 1240 -400 {lab=vdd}
N 1220 -270 1220 0 {lab=ramp2}
N 1500 -400 1500 -200 {lab=vdd}
N 1500 -140 1500 0 {lab=ramp2}
N 1220 0 1680 0 {lab=ramp2}
N 1400 0 1400 120 {lab=ramp2}
N 1400 180 1400 200 {lab=feed2}
N 1220 200 1400 200 {lab=feed2}
N 1220 200 1220 270 {lab=feed2}
N 1310 200 1310 220 {lab=feed2}
N 1220 330 1220 400 {lab=vss}
N 1220 300 1240 300 {lab=vss}
N 1240 300 1240 400 {lab=vss}
N 1600 0 1600 140 {lab=ramp2}
N 1600 200 1600 400 {lab=vss}
N 1680 0 1680 -300 {lab=ramp2}
N 1680 -300 1720 -300 {lab=ramp2}
N 1680 0 1680 300 {lab=ramp2}
N 1680 300 1720 300 {lab=ramp2}
N 1760 -330 1760 -400 {lab=vdd}
N 1760 -300 1780 -300 {lab=vdd}
N 1780 -300 1780 -400 {lab=vdd}
N 1760 -270 1760 0 {lab=sense2}
N 1760 0 1760 270 {lab=sense2}
N 1760 330 1760 400 {lab=vss}
N 1760 300 1780 300 {lab=vss}
N 1780 300 1780 400 {lab=vss}
N 1760 0 1980 0 {lab=sense2}
N 1840 0 1840 100 {lab=sense2}
N 1840 160 1840 400 {lab=vss}
N 1980 0 1980 -300 {lab=sense2}
N 1980 0 1980 300 {lab=sense2}
N 2020 -330 2020 -400 {lab=vdd}
N 2020 -300 2040 -300 {lab=vdd}
N 2040 -300 2040 -400 {lab=vdd}
N 2020 330 2020 400 {lab=vss}
N 2020 300 2040 300 {lab=vss}
N 2040 300 2040 400 {lab=vss}
N 2020 -270 2020 270 {lab=releaseb}
N 2020 -150 2100 -150 {lab=releaseb}
N 2020 100 2160 100 {lab=releaseb}
N 2160 -300 2160 300 {lab=releaseb}
N 2160 -300 2180 -300 {lab=releaseb}
N 2160 300 2180 300 {lab=releaseb}
N 2220 -330 2220 -400 {lab=vdd}
N 2220 -300 2240 -300 {lab=vdd}
N 2240 -300 2240 -400 {lab=vdd}
N 2220 330 2220 400 {lab=vss}
N 2220 300 2240 300 {lab=vss}
N 2240 300 2240 400 {lab=vss}
N 2220 -270 2220 270 {lab=release}
N 2220 0 2320 0 {lab=release}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -100 0 1 {name=p3 lab=en}
C {devices/iopin.sym} 1100 -150 0 1 {name=p4 lab=ready}
C {devices/iopin.sym} 900 -150 0 0 {name=p5 lab=readyb}
C {devices/iopin.sym} 2320 0 0 0 {name=p6 lab=release}
C {devices/iopin.sym} 2100 -150 0 0 {name=p7 lab=releaseb}
C {devices/lab_wire.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=feed1}
C {devices/lab_wire.sym} 250 0 0 0 {name=l4 sig_type=std_logic lab=ramp1}
C {devices/lab_wire.sym} 740 0 0 0 {name=l5 sig_type=std_logic lab=sense1}
C {devices/lab_wire.sym} 1280 200 0 0 {name=l6 sig_type=std_logic lab=feed2}
C {devices/lab_wire.sym} 1450 0 0 0 {name=l7 sig_type=std_logic lab=ramp2}
C {devices/lab_wire.sym} 1940 0 0 0 {name=l8 sig_type=std_logic lab=sense2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds ramp1 at vdd while en is low; refills CA within 10 ns} 50 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -170 0 0 {name=CA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF to vdd, RC 0.38 us} 310 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 150 0 0 {name=RA w=0.5e-6 l=37.3e-6 model=rhigh body=vss spiceprefix=X b=5 m=1}
T {6 x 37 um, about 0.63 MOhm at tt} 220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 110 250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 110 280 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharge switch on en, a few kOhm against RA} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 170 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=MPA l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, crowbar of the slow ramp about 1 uA.
No keeper: a latch on sense1 made gmin stepping
jump the whole IP on at once, and the enabled
operating point failed at ff_hot (design notes)} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 300 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong, so the ramp trips near Vthn,
which shortens the slow delays and stretches the fast} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 130 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {readyb into 30 fF of route} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ready, also starts the second ramp} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds ramp2 at vdd until ready} 1250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -170 0 0 {name=CB model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {1.5 pF to vdd, RC 1.5 us} 1510 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 150 0 0 {name=RB w=0.5e-6 l=232e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
T {8 x 232 um, about 5.0 MOhm at tt: release five
tail-ramp time constants after ready, where the
bypass moves vbias by under 1%} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1310 250 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1310 280 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second ramp runs from ready} 1250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 170 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -300 0 0 {name=MPB l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPA} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 300 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MNA} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 130 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MP5 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releaseb into 30 fF of route} 2040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MP6 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release} 2240 -250 0 0 0.2 0.2 {}
T {estimated wire loads: C1 and C4 on the feeds, C2 and C5 on the ramps, C3 and C6 on the sense nodes} 100 460 0 0 0.2 0.2 {}
