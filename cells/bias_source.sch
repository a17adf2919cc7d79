v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias source} -600 -640 0 0 0.4 0.4 {}
T {A Vgs/R reference (M3 on R6, rppd) runs at three times the feed, and the cascoded copy M7, M8 takes a third of it into the stacked diodes M11, M10.
vx sits above the ZTC gate voltage of M13, and M12 follows it from vdd below its own ZTC point, so vbias rises with temperature.
One ota's gm at code 14 is 0.893 and 1.069 times tt at ss_cold and ff_hot (gm_ratio). With rhigh in R6 it was 0.80 and 1.18.
The cell draws 12.2 uA at tt, 11.8 uA at ss_cold and 13.3 uA at ff_hot, divider included.
Figures are from the schematic, bias bench at tt (run build/bias_tt) unless another corner is named.} -600 -590 0 0 0.2 0.2 {}
N -600 -400 2400 -400 {lab=vdd}
N -600 400 2400 400 {lab=vss}
N -280 -330 -280 -400 {lab=vdd}
N -280 -300 -260 -300 {lab=vdd}
N -260 -300 -260 -400 {lab=vdd}
N -280 -270 -280 -180 {lab=su}
N -280 -150 -240 -150 {lab=vdd}
N -240 -150 -240 -400 {lab=vdd}
N -280 -120 -280 70 {lab=st}
N -280 130 -280 400 {lab=vss}
N -280 100 -260 100 {lab=vss}
N -260 100 -260 400 {lab=vss}
N -520 0 -280 0 {lab=st}
N -520 0 -520 70 {lab=st}
N -520 130 -520 400 {lab=vss}
N -520 100 -540 100 {lab=vss}
N -540 100 -540 400 {lab=vss}
N -120 -100 -280 -100 {lab=st}
N -80 -70 -80 400 {lab=vss}
N -80 -100 -60 -100 {lab=vss}
N -60 -100 -60 400 {lab=vss}
N -80 -130 -80 -360 {lab=pg}
N -80 -360 660 -360 {lab=pg}
N -180 -330 -180 -400 {lab=vdd}
N -180 -300 -160 -300 {lab=vdd}
N -160 -300 -160 -400 {lab=vdd}
N -180 -270 -180 -230 {lab=pg}
N -180 -230 -80 -230 {lab=pg}
N 80 -330 80 -400 {lab=vdd}
N 80 -300 60 -300 {lab=vdd}
N 60 -300 60 -400 {lab=vdd}
N 120 -300 280 -300 {lab=pg}
N 80 -270 80 -130 {lab=pg}
N 80 -230 200 -230 {lab=pg}
N 200 -230 200 -300 {lab=pg}
N 200 -300 200 -360 {lab=pg}
N 320 -330 320 -400 {lab=vdd}
N 320 -300 340 -300 {lab=vdd}
N 340 -300 340 -400 {lab=vdd}
N 320 -270 320 70 {lab=d1}
N 120 -100 320 -100 {lab=d1}
N 80 -100 60 -100 {lab=vss}
N 60 -100 60 400 {lab=vss}
N 80 -70 80 170 {lab=vr}
N 80 230 80 400 {lab=vss}
N 280 100 80 100 {lab=vr}
N 320 130 320 400 {lab=vss}
N 320 100 340 100 {lab=vss}
N 340 100 340 400 {lab=vss}
N 80 150 -340 150 {lab=vr}
N -340 150 -340 100 {lab=vr}
N -340 100 -320 100 {lab=vr}
N 80 150 460 150 {lab=vr}
N 460 150 460 100 {lab=vr}
N 460 100 480 100 {lab=vr}
N 220 220 220 150 {lab=vr}
N 220 280 220 400 {lab=vss}
N 220 250 240 250 {lab=vss}
N 240 250 240 400 {lab=vss}
N 200 -30 200 -100 {lab=d1}
N 200 0 240 0 {lab=vss}
N 200 30 240 30 {lab=vss}
N 240 0 240 250 {lab=vss}
N 420 -180 420 -400 {lab=vdd}
N 420 -150 440 -150 {lab=vdd}
N 440 -150 440 -400 {lab=vdd}
N 420 -120 420 -60 {lab=pc}
N 420 -60 520 -60 {lab=pc}
N 520 -330 520 -400 {lab=vdd}
N 520 -300 540 -300 {lab=vdd}
N 540 -300 540 -400 {lab=vdd}
N 520 -270 520 70 {lab=pc}
N 480 -300 460 -300 {lab=pc}
N 460 -300 460 -200 {lab=pc}
N 460 -200 520 -200 {lab=pc}
N 520 130 520 400 {lab=vss}
N 520 100 540 100 {lab=vss}
N 540 100 540 400 {lab=vss}
N 660 -360 660 -300 {lab=pg}
N 660 -300 680 -300 {lab=pg}
N 720 -330 720 -400 {lab=vdd}
N 720 -300 740 -300 {lab=vdd}
N 740 -300 740 -400 {lab=vdd}
N 720 -270 720 -130 {lab=s3}
N 680 -100 520 -100 {lab=pc}
N 720 -100 760 -100 {lab=vdd}
N 760 -100 760 -400 {lab=vdd}
N 720 -70 720 220 {lab=vx}
N 720 280 720 400 {lab=vss}
N 720 250 740 250 {lab=vss}
N 740 250 740 400 {lab=vss}
N 720 0 1060 0 {lab=vx}
N 920 0 920 70 {lab=vx}
N 880 100 860 100 {lab=vx}
N 860 100 860 40 {lab=vx}
N 860 40 920 40 {lab=vx}
N 920 130 920 220 {lab=m}
N 880 250 860 250 {lab=m}
N 860 250 860 180 {lab=m}
N 860 180 920 180 {lab=m}
N 920 280 920 400 {lab=vss}
N 920 100 940 100 {lab=vss}
N 940 100 940 400 {lab=vss}
N 920 250 940 250 {lab=vss}
N 1060 0 1060 -200 {lab=vx}
N 1060 -200 1080 -200 {lab=vx}
N 1060 0 1060 100 {lab=vx}
N 1060 100 1080 100 {lab=vx}
N 1120 -230 1120 -400 {lab=vdd}
N 1120 -200 1140 -200 {lab=vss}
N 1140 -200 1140 400 {lab=vss}
N 1120 -170 1120 70 {lab=vbias}
N 1120 130 1120 400 {lab=vss}
N 1120 100 1140 100 {lab=vss}
N 1120 -50 1320 -50 {lab=vbias}
N 1320 -50 1320 70 {lab=vbias}
N 1320 -50 1400 -50 {lab=vbias}
N 1320 130 1320 400 {lab=vss}
N 1320 100 1340 100 {lab=vss}
N 1340 100 1340 400 {lab=vss}
N 1800 -330 1800 -400 {lab=vdd}
N 1800 -270 1800 -210 {lab=r1}
N 1800 -150 1800 -90 {lab=vstart}
N 1800 -30 1800 30 {lab=vcm}
N 1800 90 1800 150 {lab=r4}
N 1800 210 1800 400 {lab=vss}
N 1800 0 1950 0 {lab=vcm}
N 1950 0 1950 70 {lab=vcm}
N 1950 130 1950 400 {lab=vss}
N 1950 0 2020 0 {lab=vcm}
N 1800 -120 2200 -120 {lab=vstart}
N 2200 -120 2200 70 {lab=vstart}
N 2200 130 2200 400 {lab=vss}
N 2200 -120 2260 -120 {lab=vstart}
C {devices/lab_wire.sym} -280 -230 0 0 {name=w1 sig_type=std_logic lab=su}
C {devices/lab_wire.sym} -400 0 0 0 {name=w2 sig_type=std_logic lab=st}
C {devices/lab_wire.sym} 300 -360 0 0 {name=w3 sig_type=std_logic lab=pg}
C {devices/lab_wire.sym} 320 -200 0 0 {name=w4 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 0 150 0 0 {name=w5 sig_type=std_logic lab=vr}
C {devices/lab_wire.sym} 520 -150 0 0 {name=w6 sig_type=std_logic lab=pc}
C {devices/lab_wire.sym} 720 -200 0 0 {name=w7 sig_type=std_logic lab=s3}
C {devices/lab_wire.sym} 800 0 0 0 {name=w8 sig_type=std_logic lab=vx}
C {devices/lab_wire.sym} 920 150 0 0 {name=w9 sig_type=std_logic lab=m}
C {devices/lab_wire.sym} 1800 -240 0 0 {name=w10 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 1800 120 0 0 {name=w11 sig_type=std_logic lab=r4}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -500 0 1 {name=p3 lab=en}
C {devices/iopin.sym} -600 -470 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} -600 -440 0 1 {name=p5 lab=readyb}
C {devices/iopin.sym} 1400 -50 0 0 {name=p6 lab=vbias}
C {devices/iopin.sym} 2020 0 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 2260 -120 0 0 {name=p8 lab=vstart}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=M21 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, about 0.1 uA} -590 -295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l1 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -150 0 0 {name=M22 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up off while disabled} -590 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l2 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M23 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks st well past the
pull-up once vr runs} -460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 100 0 1 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds st low while disabled} -600 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 100 0 1 {name=l3 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -100 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up kick on pg} -130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M25 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down of the mirrors} -220 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 1 {name=M2 l=4u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, three units of M7, long for matching} 20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 l=4u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
T {equal to M2, feeds M3} 260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 1 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {puts Vgs of M3 across R6} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3 l=2u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {moderate inversion at 2.9 uA (vr 0.97 V), where
its Vgs follows rppd: feed within 0.5% from -20
to 85 C (0.6% at ss_cold). Its Vth shift takes up
half of rppd's spread: feed at 27 C is 0.948 and
1.062 times tt at ss_cold and ff_hot. 60/1 gave
0.98 and 1.02 but fell 13% at 85 C, and 1.0/2
fell 2.6% at 85 C} 350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 200 0 0 {name=R6 w=0.5e-6 l=655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the feed, 0.97 uA,
for vbias 0.957 V and a
336 nA unit tail. rppd
spreads +-10%, rhigh +-25%} -150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down} 160 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 250 0 0 {name=l5 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds d1 low while disabled. Left
floating, it kept the IP's operating
point from converging (drift bench,
ff_hot, code 2)} 260 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 0 0 0 {name=l9 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=M26 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down} 330 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l6 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow diode: pc a full
Vgs below vdd, M7 held saturated} 430 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M6 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps pc at 1.81 V,
as with M3 at 60/1} 530 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a third of M1: the feed} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode: vbias moves 1.14 mV
from 3.0 to 3.6 V} 780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds vx until the kick is over} 560 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 250 0 0 {name=l7 sig_type=std_logic lab=readyb}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M11 l=6u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {upper diode} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M10 l=6u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lower diode, same as M11:
vx 2.13 V, 0.93 V above M13's
ZTC gate voltage of 1.20 V} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=M12 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower 76 mV below its ZTC Vgs (1.28 V
at its own source voltage) at -20 C; 2 um wide
gave 36 mV. Long against DIBL from vdd:
0.5 um moved vbias 12 mV over the supply} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M13 l=20u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {above its ZTC point, about 3 uA. Its W/L
against M12's sets the slope: one ota's gm
within 3.2% from -20 to 85 C, feed held} 1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tails off until ready} 1270 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l8 sig_type=std_logic lab=readyb}
C {sg13g2_pr/rhigh.sym} 1800 -300 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider top} 1820 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -180 0 0 {name=R2 w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {top less the tap} 1820 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -60 0 0 {name=R3 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap, vstart 30 mV above vcm} 1820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 60 0 0 {name=R4 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider bottom} 1820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 180 0 0 {name=R5 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider bottom} 1820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 100 0 0 {name=C1 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
T {vcm decoupling,
4 pF} 1970 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=C2 model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
T {vstart decoupling,
1.9 pF} 2220 90 0 0 0.2 0.2 {}
