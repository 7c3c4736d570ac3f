v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit-line pull-up} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=VPU}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=LINE}
C {devices/iopin.sym} -100 -80 0 0 {name=p3 lab=DATA}
C {devices/iopin.sym} -100 -60 0 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=VPU}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1 at 0.6 mA, the cell's density, so the two lines sit exactly delta apart} 240 -20 0 0 0.2 0.2 {}
