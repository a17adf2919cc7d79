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
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=1e-6 l=7.6e-6 model=rppd body=bot spiceprefix=X b=0 m=1}
T {2.02 kOhm, 52 mrad lead at 1 MHz with 4.13 pF, against the extracted ota lag of 47 mrad;
2.87 um (807 Ohm) left Q at 3.69 and the oscillator 3.9% below the filter,
7 um with 4.46 pF gave Q 3.07 and 1.47% (pair bench at tt, extracted core)} 240 180 0 0 0.2 0.2 {}
N 200 230 200 300 {lab=plate}
N 200 300 200 330 {lab=plate}
C {devices/lab_wire.sym} 200 300 0 0 {name=l3 lab=plate}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=C1 model=cap_cmim w=50.4e-6 l=54.5e-6 m=1 spiceprefix=X}
T {4.13 pF at 1.5 fF/um2 plus 40 aF/um edge, typical; 54.5 um square (4.46 pF)
put code 14 at 0.947 MHz in the trim bench at tt with the extracted core, some 7%
under the trim window's centre. 49.9 by 54.5 um reached 1.045 MHz at code 31 at
ss_cold but left code 0 at 0.973 MHz at ff_hot; 50.4 by 54.5 um gives 1.035 and
0.965 MHz (trim bench, extracted). The height stays, so the filter core's taps stay.} 240 350 0 0 0.2 0.2 {}
N 200 390 200 460 {lab=bot}
C {devices/lab_pin.sym} 200 460 0 0 {name=l2 lab=bot}
