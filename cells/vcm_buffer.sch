v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm buffer} -100 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -140 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -100 -120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -100 -100 0 0 {name=p5 lab=enb}
C {devices/iopin.sym} -100 -80 0 0 {name=p6 lab=in}
C {devices/iopin.sym} -100 -60 0 0 {name=p7 lab=out}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l1 lab=vdd}
N 160 -100 220 -100 {lab=vdd}
N 220 -100 420 -100 {lab=vdd}
N 420 -100 620 -100 {lab=vdd}
N 620 -100 820 -100 {lab=vdd}
N 220 -100 220 -30 {lab=vdd}
N 420 -100 420 -30 {lab=vdd}
N 620 -100 620 -30 {lab=vdd}
N 820 -100 820 -30 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
T {mirror diode, 0.5 uA,
long for matching} 20 -60 0 0 0.2 0.2 {}
N 180 0 160 0 {lab=mirror}
N 160 0 160 60 {lab=mirror}
N 160 60 220 60 {lab=mirror}
N 220 60 360 60 {lab=mirror}
N 220 30 220 60 {lab=mirror}
N 220 60 220 120 {lab=mirror}
N 380 0 360 0 {lab=mirror}
N 360 0 360 60 {lab=mirror}
C {devices/lab_wire.sym} 290 60 0 0 {name=l3 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
T {matches MP1} 440 -60 0 0 0.2 0.2 {}
N 420 30 420 90 {lab=gate}
N 420 90 420 120 {lab=gate}
N 420 90 560 90 {lab=gate}
N 560 90 620 90 {lab=gate}
N 620 90 760 90 {lab=gate}
N 620 30 620 90 {lab=gate}
N 760 90 760 0 {lab=gate}
N 760 0 780 0 {lab=gate}
C {devices/lab_wire.sym} 500 90 0 0 {name=l7 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=en}
T {minimum switch,
holds MP3 off while disabled} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP3 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
T {output stage, 3.3 uA,
short for a small load on gate} 860 -60 0 0 0.2 0.2 {}
N 820 30 820 60 {lab=out}
N 820 60 820 250 {lab=out}
N 820 250 820 270 {lab=out}
N 820 60 1020 60 {lab=out}
C {devices/lab_wire.sym} 900 60 0 0 {name=l9 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=M1 l=2u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 150 120 150 {lab=out}
C {devices/lab_pin.sym} 120 150 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 220 150 0 1 {name=l11 lab=vss}
T {input pair in weak inversion,
12 um2 for a Vth sigma of 2 mV} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M2 l=2u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 150 360 150 {lab=in}
C {devices/lab_pin.sym} 360 150 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 lab=vss}
T {matches M1} 440 190 0 0 0.2 0.2 {}
N 220 180 220 240 {lab=tail}
N 420 180 420 240 {lab=tail}
N 220 240 320 240 {lab=tail}
N 320 240 420 240 {lab=tail}
N 320 240 320 270 {lab=tail}
C {devices/lab_wire.sym} 270 240 0 0 {name=l14 lab=tail}
C {sg13g2_pr/cap_cmim.sym} 560 130 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {Miller capacitor, 0.1 pF, crossover 17 MHz
at 0.5 pF load (.ac of the cell, tt)} 600 110 0 0 0.2 0.2 {}
N 560 90 560 100 {lab=gate}
N 560 160 560 180 {lab=zero}
C {devices/lab_wire.sym} 560 170 0 0 {name=l28 lab=zero}
C {sg13g2_pr/rhigh.sym} 560 210 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 175 kOhm, moves the zero of C1 into the left
half plane: phase margin 61 degrees against 20 without
(.ac of the cell at tt, 0.5 pF load)} 600 200 0 0 0.2 0.2 {}
N 560 240 560 250 {lab=out}
N 560 250 820 250 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M3 l=6u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 300 240 300 {lab=vbias}
C {devices/lab_pin.sym} 240 300 0 0 {name=l15 lab=vbias}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
T {three tail units, 1.0 uA} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M4 l=6u w=3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 300 740 300 {lab=vbias}
C {devices/lab_pin.sym} 740 300 0 0 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 820 300 0 1 {name=l18 lab=vss}
T {ten tail units, 3.3 uA output sink,
sets the output stage gm} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MS2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum switches, tie out to in while disabled,
so the held nodes start on the divider's vcm} 980 200 0 0 0.2 0.2 {}
N 1020 60 1020 120 {lab=out}
N 1020 60 1220 60 {lab=out}
N 1220 60 1220 120 {lab=out}
N 1020 180 1020 240 {lab=in}
N 1020 240 1120 240 {lab=in}
N 1120 240 1220 240 {lab=in}
N 1220 180 1220 240 {lab=in}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 980 150 0 0 {name=l20 lab=enb}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1400 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l25 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 1500 150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l26 lab=mirror}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l27 lab=tail}
T {wire loads} 1400 200 0 0 0.2 0.2 {}
N 1400 180 1400 400 {lab=vss}
N 1500 180 1500 400 {lab=vss}
N 1600 180 1600 400 {lab=vss}
N 320 330 320 400 {lab=vss}
N 820 330 820 400 {lab=vss}
N 160 400 320 400 {lab=vss}
N 320 400 820 400 {lab=vss}
N 820 400 1400 400 {lab=vss}
N 1400 400 1500 400 {lab=vss}
N 1500 400 1600 400 {lab=vss}
C {devices/lab_pin.sym} 160 400 0 0 {name=l24 lab=vss}
T {Measured on the schematic (pair bench in the CI run, base of 14 units)
1 MHz ripple on the filter's copy: 0.49 mV pp at tt, 0.32 mV at ss_cold,
0.85 mV at ff_hot (0.15, 0.10 and 0.22 mV on the oscillator's copy)
offset against the divider: +0.59 mV at tt, +0.46 mV at ss_cold, +0.77 mV at ff_hot
current: 4.45 uA at tt, 3.32 uA at ss_cold, 5.74 uA at ff_hot
.ac of the cell with 0.5 pF: 1.84 kOhm at 1 MHz at tt, 2.32 kOhm and 55 degrees at ss_cold} 0 480 0 0 0.2 0.2 {}
