v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm buffer} -100 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -200 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -180 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -100 -160 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -100 -140 0 0 {name=p5 lab=enb}
C {devices/iopin.sym} -100 -120 0 0 {name=p6 lab=in}
C {devices/iopin.sym} -100 -100 0 0 {name=p7 lab=out}
N 100 -120 2900 -120 {lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l1 lab=vdd}
N 100 480 2900 480 {lab=vss}
C {devices/lab_pin.sym} 100 480 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 0 160 0 {lab=mirror}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
N 220 -30 220 -120 {lab=vdd}
N 220 30 220 50 {lab=mirror}
C {devices/lab_pin.sym} 220 50 0 1 {name=l5 lab=mirror}
T {mirror diode, 0.5 uA,
long for matching} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 0 360 0 {lab=mirror}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
N 420 -30 420 -120 {lab=vdd}
N 420 30 420 50 {lab=gate}
C {devices/lab_pin.sym} 420 50 0 1 {name=l8 lab=gate}
T {matches MP1} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=M1 l=2u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 180 160 180 {lab=out}
C {devices/lab_pin.sym} 160 180 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 220 180 0 1 {name=l10 lab=vss}
N 220 210 220 230 {lab=tail}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=tail}
N 220 150 220 130 {lab=mirror}
C {devices/lab_pin.sym} 220 130 0 1 {name=l12 lab=mirror}
T {input pair in weak inversion,
12 um2 for a Vth sigma of 2 mV} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 180 0 0 {name=M2 l=2u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 180 360 180 {lab=in}
C {devices/lab_pin.sym} 360 180 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 420 180 0 1 {name=l14 lab=vss}
N 420 210 420 230 {lab=tail}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=tail}
N 420 150 420 130 {lab=gate}
C {devices/lab_pin.sym} 420 130 0 1 {name=l16 lab=gate}
T {matches M1} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=M3 l=6u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 380 260 380 {lab=vbias}
C {devices/lab_pin.sym} 260 380 0 0 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 320 380 0 1 {name=l18 lab=vss}
N 320 410 320 480 {lab=vss}
N 320 350 320 330 {lab=tail}
C {devices/lab_pin.sym} 320 330 0 1 {name=l19 lab=tail}
T {three tail units, 1.0 uA} 340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 120 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 600 90 600 70 {lab=gate}
C {devices/lab_pin.sym} 600 70 0 0 {name=l20 lab=gate}
N 600 150 600 170 {lab=zero}
C {devices/lab_pin.sym} 600 170 0 0 {name=l21 lab=zero}
T {Miller capacitor, 0.22 pF: worst phase margin 63.4 deg
over 0.03 to 1.1 pF at the three corners (cell alone);
0.18 pF gave 57.0 deg} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=R1 w=0.5e-6 l=35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 600 270 600 250 {lab=zero}
C {devices/lab_pin.sym} 600 250 0 0 {name=l22 lab=zero}
N 600 330 600 350 {lab=out}
C {devices/lab_pin.sym} 600 350 0 0 {name=l23 lab=out}
T {about 100 kOhm, moves the zero of C1 into the left half plane;
175 kOhm let the loop gain flatten above unity into 30 fF
(3.5 dB of gain margin at ss_cold)} 620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 0 860 0 {lab=en}
C {devices/lab_pin.sym} 860 0 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 920 0 0 1 {name=l25 lab=vdd}
N 920 -30 920 -120 {lab=vdd}
N 920 30 920 50 {lab=gate}
C {devices/lab_pin.sym} 920 50 0 1 {name=l26 lab=gate}
T {minimum switch,
holds MP3 off while disabled} 840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MP3 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 0 1060 0 {lab=gate}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l28 lab=vdd}
N 1120 -30 1120 -120 {lab=vdd}
N 1120 30 1120 50 {lab=out}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l29 lab=out}
T {output source, 3.4 uA at tt,
short for a small load on gate} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP5 l=2u w=0.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 0 1360 0 {lab=mirror}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l31 lab=vdd}
N 1420 -30 1420 -120 {lab=vdd}
N 1420 30 1420 50 {lab=copy}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l32 lab=copy}
T {copies 0.55 of M1's current into M9, which sets
the sink's standing current; 0.5 left 1.51 kOhm
at 1 MHz at ff_hot against 1.43 kOhm} 1340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 380 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 380 1360 380 {lab=copy}
C {devices/lab_pin.sym} 1360 380 0 0 {name=l33 lab=copy}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l34 lab=vss}
N 1420 410 1420 480 {lab=vss}
N 1420 350 1420 330 {lab=copy}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l35 lab=copy}
T {diode of the sink mirror,
weak inversion} 1300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 220 0 0 {name=R2 w=0.5e-6 l=340e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1600 190 1600 170 {lab=copy}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l36 lab=copy}
N 1600 250 1600 270 {lab=sink}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l37 lab=sink}
T {about 1 MOhm, carries M9's level
to the sink gate; with C2 a corner
near 0.4 MHz} 1620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=MF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 60 1860 60 {lab=gate}
C {devices/lab_pin.sym} 1860 60 0 0 {name=l38 lab=gate}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l39 lab=vss}
N 1920 90 1920 110 {lab=shift}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l40 lab=shift}
N 1920 30 1920 10 {lab=vdd}
C {devices/lab_pin.sym} 1920 10 0 1 {name=l41 lab=vdd}
T {follower of the output gate on one
tail unit, so C2 does not load gate:
C2 straight on gate gave 1.70 kOhm
at 1 MHz against 1.12 (tt, 1.1 pF)} 1940 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 380 0 0 {name=M12 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 380 1860 380 {lab=vbias}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l42 lab=vbias}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l43 lab=vss}
N 1920 410 1920 480 {lab=vss}
N 1920 350 1920 330 {lab=shift}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l44 lab=shift}
T {one tail unit, 0.33 uA} 1940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 220 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 2100 190 2100 170 {lab=shift}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l45 lab=shift}
N 2100 250 2100 270 {lab=sink}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l46 lab=sink}
T {carries the gate swing to the sink above
R2's corner; 0.38 pF against 0.22 pF:
1.43 against 1.59 kOhm at 1 MHz at ff_hot} 2120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 380 0 0 {name=M4 l=1u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2380 380 2360 380 {lab=sink}
C {devices/lab_pin.sym} 2360 380 0 0 {name=l47 lab=sink}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l48 lab=vss}
N 2420 410 2420 480 {lab=vss}
N 2420 350 2420 330 {lab=out}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l49 lab=out}
T {output sink, ten M9 units in weak inversion,
3.3 uA at tt; its gm adds to MP3's:
1.66 kOhm at 1 MHz at tt against 1.86 kOhm
with the class-A sink on vbias} 2440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 380 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2680 380 2660 380 {lab=enb}
C {devices/lab_pin.sym} 2660 380 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l55 lab=vss}
N 2720 410 2720 480 {lab=vss}
N 2720 350 2720 330 {lab=sink}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l56 lab=sink}
T {holds the sink off while disabled,
when out is tied to the divider} 2740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 180 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2980 180 2960 180 {lab=enb}
C {devices/lab_pin.sym} 2960 180 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l58 lab=vss}
N 3020 210 3020 230 {lab=in}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l59 lab=in}
N 3020 150 3020 130 {lab=out}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l60 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 180 0 0 {name=MS2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3180 180 3160 180 {lab=en}
C {devices/lab_pin.sym} 3160 180 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 3220 180 0 1 {name=l62 lab=vdd}
N 3220 150 3220 130 {lab=out}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l63 lab=out}
N 3220 210 3220 230 {lab=in}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l64 lab=in}
T {minimum switches, tie out to in while disabled,
so the held nodes start on the divider's vcm} 2960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 220 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 3500 190 3500 170 {lab=out}
C {devices/lab_pin.sym} 3500 170 0 0 {name=l65 lab=out}
N 3500 250 3500 270 {lab=vss}
C {devices/lab_pin.sym} 3500 270 0 0 {name=l66 lab=vss}
T {minimum load of the loop, 0.38 pF: with 0.22 pF
the loop had 54.6 deg at ss_cold into 30 fF,
the start buffer's own load} 3520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 220 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 3800 190 3800 170 {lab=gate}
C {devices/lab_pin.sym} 3800 170 0 0 {name=l67 lab=gate}
N 3800 250 3800 270 {lab=vss}
C {devices/lab_pin.sym} 3800 270 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 220 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
N 3900 190 3900 170 {lab=mirror}
C {devices/lab_pin.sym} 3900 170 0 0 {name=l69 lab=mirror}
N 3900 250 3900 270 {lab=vss}
C {devices/lab_pin.sym} 3900 270 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 220 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
N 4000 190 4000 170 {lab=tail}
C {devices/lab_pin.sym} 4000 170 0 0 {name=l71 lab=tail}
N 4000 250 4000 270 {lab=vss}
C {devices/lab_pin.sym} 4000 270 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 220 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
N 4100 190 4100 170 {lab=copy}
C {devices/lab_pin.sym} 4100 170 0 0 {name=l73 lab=copy}
N 4100 250 4100 270 {lab=vss}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 220 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
N 4200 190 4200 170 {lab=shift}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l75 lab=shift}
N 4200 250 4200 270 {lab=vss}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l76 lab=vss}
T {wire loads} 3800 300 0 0 0.2 0.2 {}
T {Measured on the schematic
current: 5.22 uA at tt, 3.92 uA at ss_cold, 6.65 uA at ff_hot (cell alone)
offset against the divider: +0.56 mV at tt, +0.43 mV at ss_cold, +0.74 mV at ff_hot (cell alone)
output impedance at 1 MHz into 1.1 pF: 1.67, 2.14 and 1.44 kOhm at tt, ss_cold and ff_hot (cell alone)
phase margin in the IP at code 14 (stability bench) at tt, ss_cold and ff_hot:
vcm_osc 77.4, 76.3 and 68.2 deg, vcm_bp 75.4, 77.5 and 65.0 deg, vstart_buf 87.8, 61.2 and 92.3 deg} 0 560 0 0 0.2 0.2 {}
