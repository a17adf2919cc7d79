v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {triode half of the self-cascode} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 1/4 of M1 sets the core TC} 160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p5 lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=p6 lab=g}
C {devices/lab_pin.sym} 220 30 0 1 {name=p7 lab=g}
C {devices/lab_pin.sym} 220 0 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, PTAT drop on x} 360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=p10 lab=a}
C {devices/lab_pin.sym} 420 30 0 1 {name=p11 lab=a}
C {devices/lab_pin.sym} 420 0 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=160u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four fingers of M3, ratio 4} 560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p13 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=p14 lab=a}
C {devices/lab_pin.sym} 620 30 0 1 {name=p15 lab=d4}
C {devices/lab_pin.sym} 620 0 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode holds M4 drain off vdd} 760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p17 lab=d4}
C {devices/lab_pin.sym} 780 0 0 0 {name=p18 lab=g}
C {devices/lab_pin.sym} 820 30 0 1 {name=p19 lab=ng}
C {devices/lab_pin.sym} 820 0 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode} 960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p21 lab=ng}
C {devices/lab_pin.sym} 980 0 0 0 {name=p22 lab=ng}
C {devices/lab_pin.sym} 1020 30 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the self-cascode} 1160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p25 lab=s1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p26 lab=ng}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds M3} 1360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=p29 lab=s2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p30 lab=ng}
C {devices/lab_pin.sym} 1420 30 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode against vdd} -40 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=p33 lab=g}
C {devices/lab_pin.sym} -20 200 0 0 {name=p34 lab=nc}
C {devices/lab_pin.sym} 20 230 0 1 {name=p35 lab=s1}
C {devices/lab_pin.sym} 20 200 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode against vdd} 160 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=p37 lab=a}
C {devices/lab_pin.sym} 180 200 0 0 {name=p38 lab=nc}
C {devices/lab_pin.sym} 220 230 0 1 {name=p39 lab=s2}
C {devices/lab_pin.sym} 220 200 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M15 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half of M3 into the cascode bias} 360 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=p42 lab=a}
C {devices/lab_pin.sym} 420 230 0 1 {name=p43 lab=nc}
C {devices/lab_pin.sym} 420 200 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M16 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, nc near 1.5 V} 560 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=p45 lab=nc}
C {devices/lab_pin.sym} 580 200 0 0 {name=p46 lab=nc}
C {devices/lab_pin.sym} 620 230 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M17 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of M3, feeds vx} 760 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=p50 lab=a}
C {devices/lab_pin.sym} 820 230 0 1 {name=p51 lab=sx}
C {devices/lab_pin.sym} 820 200 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, vx set by current only} 960 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=p53 lab=sx}
C {devices/lab_pin.sym} 980 200 0 0 {name=p54 lab=g}
C {devices/lab_pin.sym} 1020 230 0 1 {name=p55 lab=vx}
C {devices/lab_pin.sym} 1020 200 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M11 l=5.5u w=1.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {upper diode, sets vbias level} 1160 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=p57 lab=vx}
C {devices/lab_pin.sym} 1180 200 0 0 {name=p58 lab=vx}
C {devices/lab_pin.sym} 1220 230 0 1 {name=p59 lab=m}
C {devices/lab_pin.sym} 1220 200 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M10 l=5.5u w=1.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lower diode, same as M11} 1360 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=p61 lab=m}
C {devices/lab_pin.sym} 1380 200 0 0 {name=p62 lab=m}
C {devices/lab_pin.sym} 1420 230 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M12 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower below its ZTC point} -40 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=p65 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=p66 lab=vx}
C {devices/lab_pin.sym} 20 430 0 1 {name=p67 lab=vbias}
C {devices/lab_pin.sym} 20 400 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M13 l=6u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {two tail units, tails mirror it} 160 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=p69 lab=vbias}
C {devices/lab_pin.sym} 180 400 0 0 {name=p70 lab=vbias}
C {devices/lab_pin.sym} 220 430 0 1 {name=p71 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=p72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up kick on a} 360 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=p73 lab=a}
C {devices/lab_pin.sym} 380 400 0 0 {name=p74 lab=st}
C {devices/lab_pin.sym} 420 430 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M20 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up kick on g} 560 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=p77 lab=g}
C {devices/lab_pin.sym} 580 400 0 0 {name=p78 lab=st}
C {devices/lab_pin.sym} 620 430 0 1 {name=p79 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M21 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, about 0.1 uA} 760 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=p81 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=p82 lab=vcm}
C {devices/lab_pin.sym} 820 430 0 1 {name=p83 lab=su}
C {devices/lab_pin.sym} 820 400 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=M22 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up off while disabled} 960 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=p85 lab=su}
C {devices/lab_pin.sym} 980 400 0 0 {name=p86 lab=enb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=p87 lab=st}
C {devices/lab_pin.sym} 1020 400 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice M6, releases st once running} 1160 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=p89 lab=st}
C {devices/lab_pin.sym} 1180 400 0 0 {name=p90 lab=ng}
C {devices/lab_pin.sym} 1220 430 0 1 {name=p91 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=p92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds st low while disabled} 1360 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 1 {name=p93 lab=st}
C {devices/lab_pin.sym} 1380 400 0 0 {name=p94 lab=enb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=p96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down switch} -40 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=p97 lab=ng}
C {devices/lab_pin.sym} -20 600 0 0 {name=p98 lab=enb}
C {devices/lab_pin.sym} 20 630 0 1 {name=p99 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=p100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M26 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down switch} 160 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=p101 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=p102 lab=en}
C {devices/lab_pin.sym} 220 630 0 1 {name=p103 lab=g}
C {devices/lab_pin.sym} 220 600 0 1 {name=p104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M27 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down switch} 360 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=p105 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=p106 lab=en}
C {devices/lab_pin.sym} 420 630 0 1 {name=p107 lab=a}
C {devices/lab_pin.sym} 420 600 0 1 {name=p108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds vx until the kick is over} 560 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=p109 lab=vx}
C {devices/lab_pin.sym} 580 600 0 0 {name=p110 lab=readyb}
C {devices/lab_pin.sym} 620 630 0 1 {name=p111 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=p112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tails off until ready} 760 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=p113 lab=vbias}
C {devices/lab_pin.sym} 780 600 0 0 {name=p114 lab=readyb}
C {devices/lab_pin.sym} 820 630 0 1 {name=p115 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=p116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down switch} 960 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=p117 lab=nc}
C {devices/lab_pin.sym} 980 600 0 0 {name=p118 lab=enb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=p119 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=p120 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider top} -40 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 770 0 1 {name=p121 lab=vdd}
C {devices/lab_pin.sym} 0 830 0 1 {name=p122 lab=r1}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=R2 w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {top less the tap} 160 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 770 0 1 {name=p123 lab=r1}
C {devices/lab_pin.sym} 200 830 0 1 {name=p124 lab=vstart}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=R3 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap, vstart 30 mV above vcm} 360 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 770 0 1 {name=p125 lab=vstart}
C {devices/lab_pin.sym} 400 830 0 1 {name=p126 lab=vcm}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=R4 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider bottom} 560 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 770 0 1 {name=p127 lab=vcm}
C {devices/lab_pin.sym} 600 830 0 1 {name=p128 lab=r4}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=R5 w=0.5e-6 l=140e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider bottom} 760 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 770 0 1 {name=p129 lab=r4}
C {devices/lab_pin.sym} 800 830 0 1 {name=p130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C1 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
T {vcm decoupling, 4 pF} 960 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 770 0 1 {name=p131 lab=vcm}
C {devices/lab_pin.sym} 1000 830 0 1 {name=p132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C2 model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
T {vstart decoupling, 1.9 pF} 1160 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 770 0 1 {name=p133 lab=vstart}
C {devices/lab_pin.sym} 1200 830 0 1 {name=p134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=p135 lab=x}
C {devices/lab_pin.sym} 0 1030 0 1 {name=p136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1000 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 1 {name=p137 lab=g}
C {devices/lab_pin.sym} 100 1030 0 1 {name=p138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=p139 lab=a}
C {devices/lab_pin.sym} 200 1030 0 1 {name=p140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 1 {name=p141 lab=d4}
C {devices/lab_pin.sym} 300 1030 0 1 {name=p142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=p143 lab=ng}
C {devices/lab_pin.sym} 400 1030 0 1 {name=p144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=p145 lab=s1}
C {devices/lab_pin.sym} 500 1030 0 1 {name=p146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=p147 lab=s2}
C {devices/lab_pin.sym} 600 1030 0 1 {name=p148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1000 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=p149 lab=nc}
C {devices/lab_pin.sym} 700 1030 0 1 {name=p150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=p151 lab=sx}
C {devices/lab_pin.sym} 800 1030 0 1 {name=p152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 1 {name=p153 lab=vx}
C {devices/lab_pin.sym} 900 1030 0 1 {name=p154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=p155 lab=m}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=p156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=p157 lab=st}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=p158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=p159 lab=su}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=p160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=p161 lab=r1}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=p162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=p163 lab=r4}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=p164 lab=vss}
T {wire load estimates, 2 fF a net} 0 1050 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p165 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p166 lab=vss}
C {devices/iopin.sym} -200 -160 0 0 {name=p167 lab=en}
C {devices/iopin.sym} -200 -140 0 0 {name=p168 lab=enb}
C {devices/iopin.sym} -200 -120 0 0 {name=p169 lab=readyb}
C {devices/iopin.sym} -200 -100 0 0 {name=p170 lab=vbias}
C {devices/iopin.sym} -200 -80 0 0 {name=p171 lab=vcm}
C {devices/iopin.sym} -200 -60 0 0 {name=p172 lab=vstart}
