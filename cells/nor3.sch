v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three-input NOR gate} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=VBS}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=VCC}
C {devices/iopin.sym} -200 -60 0 0 {name=p8 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1: smallest collector load on Y} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Nx=1: as QA} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {Nx=1: as QA} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 190 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 80 220 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 120 250 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 220 0 1 {name=l16 sig_type=std_logic lab=GND}
T {Nx=1: takes the tail when A, B and C are low} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 220 0 0 {name=RTS w=2e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 190 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 800 250 0 1 {name=l18 sig_type=std_logic lab=TS}
T {100 ohm, 2 um wide: three inputs high lift TAIL 34 mV, keeps source Vce below 1.4 V} 840 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 220 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l19 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l20 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l21 sig_type=std_logic lab=ET1}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l22 sig_type=std_logic lab=GND}
T {unit source 1 of 2, 0.6 mA tail} 1560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 440 0 0 {name=RT1 w=1e-06 l=6.15e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 410 0 1 {name=l23 sig_type=std_logic lab=ET1}
C {devices/lab_pin.sym} 100 470 0 1 {name=l24 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor, 0.5 V at 0.3 mA} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 440 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 410 0 1 {name=l25 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 780 440 0 0 {name=l26 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 820 470 0 1 {name=l27 sig_type=std_logic lab=ET2}
C {devices/lab_pin.sym} 820 440 0 1 {name=l28 sig_type=std_logic lab=GND}
T {unit source 2 of 2} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 440 0 0 {name=RT2 w=1e-06 l=6.15e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 410 0 1 {name=l29 sig_type=std_logic lab=ET2}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l30 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor, 0.5 V at 0.3 mA} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 660 0 0 {name=RL w=1e-06 l=1.66e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 630 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 690 0 1 {name=l32 sig_type=std_logic lab=Y}
T {500 ohm: 0.3 V low level at 0.6 mA} 140 610 0 0 0.2 0.2 {}
