v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator capacitor} -100 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 40 0 0 {name=l7 lab=top}
C {devices/iopin.sym} -100 60 0 0 {name=l8 lab=bot}
C {devices/lab_pin.sym} 200 100 0 0 {name=l1 lab=top}
N 200 100 200 170 {lab=top}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=1e-6 l=7.0e-6 model=rppd body=bot spiceprefix=X b=0 m=1}
T {1.87 kOhm, 52 mrad lead at 1 MHz with 4.46 pF, against the extracted ota lag of 47 mrad;
2.87 um (807 Ohm) left Q at 3.69 and the oscillator 3.9% below the filter,
7 um gave Q 3.07 and 1.47% (pair bench at tt, extracted core)} 240 180 0 0 0.2 0.2 {}
N 200 230 200 300 {lab=plate}
N 200 300 200 330 {lab=plate}
C {devices/lab_wire.sym} 200 300 0 0 {name=l3 lab=plate}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C1 model=cap_cmim w=54.5e-6 l=54.5e-6 m=1 spiceprefix=X}
T {4.46 pF at 1.5 fF/um2 plus 40 aF/um edge, typical; sized so that code 14 runs near 1.00 MHz at tt with a base of 14 units} 240 350 0 0 0.2 0.2 {}
N 200 390 200 460 {lab=bot}
C {devices/lab_pin.sym} 200 460 0 0 {name=l2 lab=bot}
