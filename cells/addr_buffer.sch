v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {address input buffer} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=A_N}
C {devices/opin.sym} -200 -160 0 0 {name=p3 lab=Y}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Y_N}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=VBS}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1: light load on the 100 ohm address source} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Nx=1: matches QA} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l11 sig_type=std_logic lab=ET1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {unit source 1 of 2, 0.6 mA tail} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 220 0 0 {name=RT1 w=1e-06 l=6.15e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 190 0 1 {name=l13 sig_type=std_logic lab=ET1}
C {devices/lab_pin.sym} 100 250 0 1 {name=l14 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor, 0.5 V at 0.3 mA} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 220 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 190 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 220 0 0 {name=l16 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 820 250 0 1 {name=l17 sig_type=std_logic lab=ET2}
C {devices/lab_pin.sym} 820 220 0 1 {name=l18 sig_type=std_logic lab=GND}
T {unit source 2 of 2} 860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=RT2 w=1e-06 l=6.15e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l19 sig_type=std_logic lab=ET2}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l20 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor, 0.5 V at 0.3 mA} 1540 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 440 0 0 {name=RY w=1e-06 l=1.66e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 410 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 470 0 1 {name=l22 sig_type=std_logic lab=Y}
T {500 ohm: 0.3 V swing at 0.6 mA} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 440 0 0 {name=RYN w=1e-06 l=1.66e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 410 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 800 470 0 1 {name=l24 sig_type=std_logic lab=Y_N}
T {500 ohm: as RY} 840 390 0 0 0.2 0.2 {}
