v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail ramp} -100 -60 0 0 0.4 0.4 {}
T {The OTAs' tail gates take vbias through R1 from ready until release, so their
tails come up over some microseconds while the vcm buffers on vbias itself are already
running; MB bypasses R1 from release on.} -100 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -100 60 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} -100 100 0 0 {name=p4 lab=release}
C {devices/iopin.sym} -100 120 0 0 {name=p5 lab=readyb}
C {devices/lab_pin.sym} 100 140 0 0 {name=l1 lab=vbias}
N 100 140 400 140 {lab=vbias}
N 200 140 200 170 {lab=vbias}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=R1 w=0.5e-6 l=33.6e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
T {8 x 34 um, about 0.75 MOhm at tt: with the
tails' own 4.3 pF about 3.2 us; 0.3 MOhm with
6.3 pF (2 us) left node i 102 mV off vcm at
ss_cold, 0.6 MOhm 57 mV (scratch start runs)} 0 230 0 0 0.2 0.2 {}
N 200 230 200 300 {lab=vtail}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=MB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass from release on, a few kOhm:
the code steps then settle on the
tails as on vbias} 430 170 0 0 0.2 0.2 {}
N 400 140 400 170 {lab=vbias}
N 320 200 360 200 {lab=release}
C {devices/lab_pin.sym} 320 200 0 0 {name=l2 lab=release}
C {devices/lab_pin.sym} 400 200 0 1 {name=l3 lab=vss}
N 400 230 400 300 {lab=vtail}
N 200 300 900 300 {lab=vtail}
C {devices/lab_pin.sym} 900 300 0 1 {name=l4 lab=vtail}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the tails off until ready, and
empties the tail line at every disable} 820 420 0 0 0.2 0.2 {}
N 800 300 800 370 {lab=vtail}
N 720 400 760 400 {lab=readyb}
C {devices/lab_pin.sym} 720 400 0 0 {name=l5 lab=readyb}
C {devices/lab_pin.sym} 800 400 0 1 {name=l6 lab=vss}
N 800 430 800 460 {lab=vss}
C {devices/lab_pin.sym} 800 460 0 0 {name=l7 lab=vss}
