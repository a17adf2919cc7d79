v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=1e-6 l=3.2e-6 model=rppd body=bot spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=plate}
T {900 Ohm, 23 mrad lead at 1 MHz against the OTA lag of 24 mrad} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l3 lab=plate}
C {devices/lab_pin.sym} 500 230 0 0 {name=l4 lab=bot}
T {4.00 pF at 1.5 fF/um2 plus 40 aF/um edge, typical} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l5 lab=plate}
C {devices/lab_pin.sym} 200 410 0 0 {name=l6 lab=bot}
T {wire load} 240 320 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 40 0 0 {name=l7 lab=top}
C {devices/iopin.sym} -100 60 0 0 {name=l8 lab=bot}
