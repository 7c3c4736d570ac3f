v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ROM cell} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=LINE}
C {devices/iopin.sym} -100 -80 0 0 {name=p3 lab=RAIL}
C {devices/iopin.sym} -100 -60 0 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {Nx=1, the smallest device keeps each bit line near 46 fF} 240 -20 0 0 0.2 0.2 {}
