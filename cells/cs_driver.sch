v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column select driver} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -180 0 0 {name=p2 lab=SEL}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=VSH}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=VBS}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VCC}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1: IN sees one base current, the NOR3 levels stay put} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Nx=1: matches Q1, NP node kept small} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l11 sig_type=std_logic lab=ET1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {unit source 1 of 2, 0.6 mA switch current} 1560 -50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rhigh.sym} 100 440 0 0 {name=RREF1 w=1e-06 l=2e-06 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 410 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 470 0 1 {name=l22 sig_type=std_logic lab=REF}
T {3 k over 47 k: REF 0.15 V below VCC, ratio of one type} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 440 0 0 {name=RREF2 w=1e-06 l=3.306e-05 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 410 0 1 {name=l23 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 800 470 0 1 {name=l24 sig_type=std_logic lab=GND}
T {47 k: 50 uA divider, the Q2 base current moves REF 7 mV} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=CREF model=cap_cmim w=1.2e-05 l=1.2e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 410 0 1 {name=l25 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l26 sig_type=std_logic lab=VCC}
T {216 fF: holds REF against the Q2 base kick} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 660 0 0 {name=RL w=1e-06 l=2.40e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 630 0 1 {name=l27 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 690 0 1 {name=l28 sig_type=std_logic lab=NP}
T {690 ohm: 0.41 V swing at 0.6 mA, unselected margin above 300 mV with slow transistors and fast passives at 85 C, Q2 Vbc below 0.35 V} 140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 660 0 0 {name=RS1 w=1e-06 l=1.963e-05 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 630 0 1 {name=l29 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 800 690 0 1 {name=l30 sig_type=std_logic lab=TAP}
T {5.1 k plus 2.1 k in rppd, 0.41 % and 0.65 % mismatch (rhigh of 1 um gave 2.6 % and 4.2 %, 13 mV of select offset); shift current near 85 uA adds only 57 mV on RL} 840 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 660 0 0 {name=RS2 w=1e-06 l=7.83e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l31 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l32 sig_type=std_logic lab=B}
T {2.1 k: cascode base 0.1 to 0.25 V above B; 1 um wide keeps the B and TAP nodes small for the 60 ps settling} 1540 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 880 0 0 {name=CS model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 850 0 1 {name=l33 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 100 910 0 1 {name=l34 sig_type=std_logic lab=B}
T {600 fF: about 100 times the B node, error 60 ps after select under 3 mV} 140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 880 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 850 0 1 {name=l35 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 780 880 0 0 {name=l36 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 820 910 0 1 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 880 0 1 {name=l38 sig_type=std_logic lab=GND}
T {Nx=1 cascode: keeps the shift sink Vce below 1.5 V at slow_cold} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 880 0 0 {name=QSH model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l40 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l41 sig_type=std_logic lab=ESH}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l42 sig_type=std_logic lab=GND}
T {Nx=1 shift sink: 36 to 170 uA from VSH} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1100 0 0 {name=RSH w=2e-06 l=1.5e-05 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l43 sig_type=std_logic lab=ESH}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l44 sig_type=std_logic lab=GND}
T {2 k, 2 um by 15 um for 0.33 % mismatch: 0.07 to 0.35 V of degeneration, sink Vce above 0.45 V at fast_hot} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l45 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l46 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l47 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l48 sig_type=std_logic lab=GND}
T {follower from NP: holds the QF collector one Vbe below NP, so QF stays out of saturation at slow_cold and below 1.5 V Vce at fast_hot, with no diode across the supply} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1100 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l49 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l50 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l51 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l52 sig_type=std_logic lab=GND}
T {Nx=1 follower: small B node, 33 fF plus 6 bases} 1560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1320 0 0 {name=RPD w=1e-06 l=5.92e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1290 0 1 {name=l53 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 100 1350 0 1 {name=l54 sig_type=std_logic lab=GND}
T {1.6 k: 0.6 mA at VBL, stays out of saturation when unselected} 140 1270 0 0 0.2 0.2 {}
