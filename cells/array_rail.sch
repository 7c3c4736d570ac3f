v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Array rail} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=RAIL}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=VBS}
C {devices/iopin.sym} -100 -80 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -100 -60 0 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=Ea}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Three Nx=1 followers share 2.1 mA (0.3 standing, 3 x 0.6 from the planes), the cells' density} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 120 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 120 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 90 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 150 0 1 {name=l7 sig_type=std_logic lab=Eb}
C {devices/lab_pin.sym} 120 120 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Repeated follower, as Q1a} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 240 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 240 0 0 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 210 0 1 {name=l10 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 270 0 1 {name=l11 sig_type=std_logic lab=Ec}
C {devices/lab_pin.sym} 120 240 0 1 {name=l12 sig_type=std_logic lab=GND}
T {Repeated follower, as Q1a} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l13 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l14 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=GND}
T {Unit source, 0.3 mA standing} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 120 0 0 {name=R1 w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l17 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l18 sig_type=std_logic lab=GND}
T {Unit resistor, 1.67 k for 0.5 V at 0.3 mA} 1140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 260 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l19 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l20 sig_type=std_logic lab=GND}
T {0.6 pF (20 x 20 um) holds the rail while the cell current hands over on a step} 1120 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 20 0 0 {name=REa w=4e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 -10 0 1 {name=l21 sig_type=std_logic lab=Ea}
C {devices/lab_pin.sym} 500 50 0 1 {name=l22 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/rppd.sym} 500 140 0 0 {name=REb w=4e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 110 0 1 {name=l23 sig_type=std_logic lab=Eb}
C {devices/lab_pin.sym} 500 170 0 1 {name=l24 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=REc w=4e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 230 0 1 {name=l25 sig_type=std_logic lab=Ec}
C {devices/lab_pin.sym} 500 290 0 1 {name=l26 sig_type=std_logic lab=RAIL}
T {46 ohm ballast each: 32 mV at 0.7 mA shares the rail current and bounds a diode tied across the supply} 620 10 0 0 0.2 0.2 {}
