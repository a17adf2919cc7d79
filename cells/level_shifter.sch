v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, 1.2 V to vdd} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=vdd_logic}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=in}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local complement, minimum size} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch, 13 uA at ss -20 C 3.6 V} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP1} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {62 uA at 1.08 V gate, ss -20 C: 4.8x MP1} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN1} 640 200 0 0 0.2 0.2 {}
N 20 -100 20 -30 {lab=vdd_logic}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l1 lab=vdd_logic}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd_logic}
N -60 0 -20 0 {lab=in}
N -60 0 -60 150 {lab=in}
N -60 150 -20 150 {lab=in}
N -100 75 -60 75 {lab=in}
C {devices/lab_pin.sym} -100 75 0 0 {name=l2 lab=in}
N 20 30 20 120 {lab=inb}
N 20 75 80 75 {lab=inb}
C {devices/lab_wire.sym} 80 75 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
N 320 -100 620 -100 {lab=vdd}
N 320 -100 320 -30 {lab=vdd}
N 620 -100 620 -30 {lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
N 240 0 280 0 {lab=out}
C {devices/lab_wire.sym} 240 0 0 0 {name=l10 lab=out}
N 540 0 580 0 {lab=outb}
C {devices/lab_wire.sym} 540 0 0 0 {name=l14 lab=outb}
N 320 30 320 120 {lab=outb}
N 320 75 400 75 {lab=outb}
C {devices/lab_pin.sym} 400 75 0 1 {name=l11 lab=outb}
N 620 30 620 120 {lab=out}
N 620 75 700 75 {lab=out}
C {devices/lab_pin.sym} 700 75 0 1 {name=l15 lab=out}
N 240 150 280 150 {lab=in}
C {devices/lab_wire.sym} 240 150 0 0 {name=l18 lab=in}
N 540 150 580 150 {lab=inb}
C {devices/lab_wire.sym} 540 150 0 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vss}
N 20 180 20 260 {lab=vss}
N 320 180 320 260 {lab=vss}
N 620 180 620 260 {lab=vss}
N 20 260 620 260 {lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l7 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l27 lab=outb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l29 lab=inb}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l30 lab=vss}
T {estimated wire loads} 900 60 0 0 0.2 0.2 {}
