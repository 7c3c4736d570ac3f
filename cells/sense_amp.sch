v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=DH}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=DL}
C {devices/iopin.sym} -100 -80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -100 -60 0 0 {name=p4 lab=OUT_N}
C {devices/iopin.sym} -100 -40 0 0 {name=p5 lab=VSA}
C {devices/iopin.sym} -100 -20 0 0 {name=p6 lab=VBS}
C {devices/iopin.sym} -100 0 0 0 {name=p7 lab=VCC}
C {devices/iopin.sym} -100 20 0 0 {name=p8 lab=GND}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=2e-6 l=2.816e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=OUT}
T {400 ohm sets the latch input at VCC - 0.12 V and VCC - 0.36 V} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=2e-6 l=2.816e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l4 sig_type=std_logic lab=OUT_N}
T {Matches R1} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 80 140 0 0 {name=l5 sig_type=std_logic lab=VSA}
C {devices/lab_pin.sym} 120 110 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 120 170 0 1 {name=l7 sig_type=std_logic lab=high_emitter}
C {devices/lab_pin.sym} 120 140 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Nx=2 common base lowers Vbe and emitter drop by 35 mV, so the pull-ups keep Vbc < 0.15 V} 240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 980 140 0 0 {name=l9 sig_type=std_logic lab=VSA}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l10 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l11 sig_type=std_logic lab=low_emitter}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l12 sig_type=std_logic lab=GND}
T {Matches Q1} 1140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 280 0 0 {name=R3 w=2e-6 l=0.887e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 120 250 0 1 {name=l13 sig_type=std_logic lab=high_emitter}
C {devices/lab_pin.sym} 120 310 0 1 {name=l14 sig_type=std_logic lab=DH}
T {150 ohm adds 90 mV at 0.6 mA to the swing of the pair, so DH - DL stays above 80 mV at bcs} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 280 0 0 {name=R4 w=2e-6 l=0.887e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l15 sig_type=std_logic lab=low_emitter}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l16 sig_type=std_logic lab=DL}
T {Matches R3} 1140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 420 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 420 0 0 {name=l17 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 120 390 0 1 {name=l18 sig_type=std_logic lab=high_emitter}
C {devices/lab_pin.sym} 120 450 0 1 {name=l19 sig_type=std_logic lab=high_sink}
C {devices/lab_pin.sym} 120 420 0 1 {name=l20 sig_type=std_logic lab=GND}
T {Unit source, 0.3 mA standing} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 420 0 0 {name=l21 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l22 sig_type=std_logic lab=low_emitter}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l23 sig_type=std_logic lab=low_sink}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l24 sig_type=std_logic lab=GND}
T {Unit source, 0.3 mA standing} 1140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 540 0 0 {name=R5 w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 120 510 0 1 {name=l25 sig_type=std_logic lab=high_sink}
C {devices/lab_pin.sym} 120 570 0 1 {name=l26 sig_type=std_logic lab=GND}
T {Unit resistor, 1.67 k} 240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 540 0 0 {name=R6 w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l27 sig_type=std_logic lab=low_sink}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l28 sig_type=std_logic lab=GND}
T {Unit resistor, 1.67 k} 1140 530 0 0 0.2 0.2 {}
