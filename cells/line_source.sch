v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line source} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=LINE}
C {devices/iopin.sym} -100 -80 0 0 {name=p3 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1 like the VBL replica in bias, so SEL = VBL gives 0.6 mA} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 120 0 0 {name=R1 w=2e-6 l=1.273e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 120 90 0 1 {name=l5 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 120 150 0 1 {name=l6 sig_type=std_logic lab=GND}
T {200 ohm drops 0.12 V at 0.6 mA and leaves Vce >= 0.3 V at slow_cold} 240 110 0 0 0.2 0.2 {}
