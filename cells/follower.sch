v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower on a gm-C node} -100 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 40 0 0 {name=l9 lab=vdd}
C {devices/iopin.sym} -100 60 0 0 {name=l10 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=l11 lab=vbias}
C {devices/iopin.sym} -100 100 0 0 {name=l12 lab=in}
C {devices/iopin.sym} -100 120 0 0 {name=l13 lab=out}
N 220 100 220 170 {lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, gm near 50 uS puts the 2 pF pole at 4 MHz} 260 140 0 0 0.2 0.2 {}
N 120 200 180 200 {lab=in}
C {devices/lab_pin.sym} 120 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
N 220 230 220 340 {lab=out}
N 220 285 320 285 {lab=out}
C {devices/lab_pin.sym} 320 285 0 1 {name=l3 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 370 0 0 {name=M2 l=6u w=2.1u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
T {7 tail units, 2.35 uA at tt} 260 330 0 0 0.2 0.2 {}
N 120 370 180 370 {lab=vbias}
C {devices/lab_pin.sym} 120 370 0 0 {name=l6 lab=vbias}
N 220 370 260 370 {lab=vss}
N 260 370 260 460 {lab=vss}
N 220 400 220 460 {lab=vss}
N 220 460 260 460 {lab=vss}
C {devices/lab_pin.sym} 220 460 0 0 {name=l7 lab=vss}
