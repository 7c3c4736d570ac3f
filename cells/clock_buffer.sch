v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -100 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=CLK_N}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=CK}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=CK_N}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=VBS}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} -100 20 0 0 {name=p7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=RX_N}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=GND}
T {receiver pair, Nx=1 at 0.3 mA} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 70 0 1 {name=l5 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 530 100 0 0 {name=l6 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 570 130 0 1 {name=l7 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 570 100 0 1 {name=l8 sig_type=std_logic lab=GND}
T {as Q1} 590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l11 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 sig_type=std_logic lab=GND}
T {1 unit source, 0.3 mA} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 100 0 0 {name=R3 w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 70 0 1 {name=l13 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 1450 130 0 1 {name=l14 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=R4 w=1e-6 l=1.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 290 0 1 {name=l15 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 100 350 0 1 {name=l16 sig_type=std_logic lab=RC}
T {330 ohm takes 0.1 V off the tail source Vce at fast_hot} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 320 0 0 {name=R1 w=1e-6 l=3.598e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 290 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 350 0 1 {name=l18 sig_type=std_logic lab=RX}
T {1 k, 0.3 V swing at 0.3 mA} 590 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=R2 w=1e-6 l=3.598e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l20 sig_type=std_logic lab=RX_N}
T {1 k, 0.3 V swing at 0.3 mA} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 320 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1470 290 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1430 320 0 0 {name=l22 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1470 350 0 1 {name=l23 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1470 320 0 1 {name=l24 sig_type=std_logic lab=GND}
T {follower, Nx=2 at 0.6 mA for 6 clock bases} 1490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 540 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 120 510 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 80 540 0 0 {name=l26 sig_type=std_logic lab=RX_N}
C {devices/lab_pin.sym} 120 570 0 1 {name=l27 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 120 540 0 1 {name=l28 sig_type=std_logic lab=GND}
T {follower, Nx=2 at 0.6 mA} 140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 540 0 0 {name=R6 w=2e-6 l=1.02e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 510 0 1 {name=l29 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 550 570 0 1 {name=l30 sig_type=std_logic lab=C6}
T {167 ohm takes 0.1 V off the pull-down Vce at fast_hot} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 540 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l31 sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 980 540 0 0 {name=l32 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l33 sig_type=std_logic lab=E6a}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l34 sig_type=std_logic lab=GND}
T {2 unit sources, 0.6 mA pull-down} 1040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 540 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 510 0 1 {name=l35 sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 1430 540 0 0 {name=l36 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1470 570 0 1 {name=l37 sig_type=std_logic lab=E6b}
C {devices/lab_pin.sym} 1470 540 0 1 {name=l38 sig_type=std_logic lab=GND}
T {as Q6a} 1490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=R6a w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 730 0 1 {name=l39 sig_type=std_logic lab=E6a}
C {devices/lab_pin.sym} 100 790 0 1 {name=l40 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 760 0 0 {name=R6b w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 730 0 1 {name=l41 sig_type=std_logic lab=E6b}
C {devices/lab_pin.sym} 550 790 0 1 {name=l42 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 590 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=R7 w=2e-6 l=1.02e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l43 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l44 sig_type=std_logic lab=C7}
T {167 ohm takes 0.1 V off the pull-down Vce at fast_hot} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 760 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 730 0 1 {name=l45 sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 1430 760 0 0 {name=l46 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1470 790 0 1 {name=l47 sig_type=std_logic lab=E7a}
C {devices/lab_pin.sym} 1470 760 0 1 {name=l48 sig_type=std_logic lab=GND}
T {2 unit sources, 0.6 mA pull-down} 1490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 980 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 950 0 1 {name=l49 sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 80 980 0 0 {name=l50 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l51 sig_type=std_logic lab=E7b}
C {devices/lab_pin.sym} 120 980 0 1 {name=l52 sig_type=std_logic lab=GND}
T {as Q7a} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 980 0 0 {name=R7a w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 950 0 1 {name=l53 sig_type=std_logic lab=E7a}
C {devices/lab_pin.sym} 550 1010 0 1 {name=l54 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 590 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 980 0 0 {name=R7b w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l55 sig_type=std_logic lab=E7b}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l56 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 1040 920 0 0 0.2 0.2 {}
