v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master-slave latch} -100 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=D_N}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=CK}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=CK_N}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=Q_N}
C {devices/iopin.sym} -100 20 0 0 {name=p7 lab=VBSL}
C {devices/iopin.sym} -100 40 0 0 {name=p8 lab=VCC}
C {devices/iopin.sym} -100 60 0 0 {name=p9 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QM1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=GND}
T {master data, D side, 4 x Nx=1 for four mismatch draws} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 100 0 0 {name=QM1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 70 0 1 {name=l5 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 530 100 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 570 130 0 1 {name=l7 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 570 100 0 1 {name=l8 sig_type=std_logic lab=GND}
T {as QM1a} 590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=QM1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l11 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 sig_type=std_logic lab=GND}
T {as QM1a} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 100 0 0 {name=QM1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 70 0 1 {name=l13 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1470 130 0 1 {name=l15 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l16 sig_type=std_logic lab=GND}
T {as QM1a} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 320 0 0 {name=QM2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 290 0 1 {name=l17 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 80 320 0 0 {name=l18 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 120 350 0 1 {name=l19 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 120 320 0 1 {name=l20 sig_type=std_logic lab=GND}
T {master data, D_N side, 4 x Nx=1} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 320 0 0 {name=QM2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 290 0 1 {name=l21 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 530 320 0 0 {name=l22 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 570 350 0 1 {name=l23 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 570 320 0 1 {name=l24 sig_type=std_logic lab=GND}
T {as QM2a} 590 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 320 0 0 {name=QM2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l25 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 980 320 0 0 {name=l26 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l27 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l28 sig_type=std_logic lab=GND}
T {as QM2a} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 320 0 0 {name=QM2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 290 0 1 {name=l29 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1430 320 0 0 {name=l30 sig_type=std_logic lab=D_N}
C {devices/lab_pin.sym} 1470 350 0 1 {name=l31 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1470 320 0 1 {name=l32 sig_type=std_logic lab=GND}
T {as QM2a} 1490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 540 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 510 0 1 {name=l33 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 80 540 0 0 {name=l34 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 120 570 0 1 {name=l35 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 120 540 0 1 {name=l36 sig_type=std_logic lab=GND}
T {master hold pair, Nx=1} 140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 540 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 510 0 1 {name=l37 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 530 540 0 0 {name=l38 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 570 570 0 1 {name=l39 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 570 540 0 1 {name=l40 sig_type=std_logic lab=GND}
T {as QM3} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 540 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l41 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 980 540 0 0 {name=l42 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l43 sig_type=std_logic lab=MT}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l44 sig_type=std_logic lab=GND}
T {master clock pair, Nx=1 at 0.8 mA} 1040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 540 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 510 0 1 {name=l45 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 1430 540 0 0 {name=l46 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1470 570 0 1 {name=l47 sig_type=std_logic lab=MT}
C {devices/lab_pin.sym} 1470 540 0 1 {name=l48 sig_type=std_logic lab=GND}
T {as QM5} 1490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 760 0 0 {name=QM7a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 730 0 1 {name=l49 sig_type=std_logic lab=MT}
C {devices/lab_pin.sym} 80 760 0 0 {name=l50 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 120 790 0 1 {name=l51 sig_type=std_logic lab=MS1}
C {devices/lab_pin.sym} 120 760 0 1 {name=l52 sig_type=std_logic lab=GND}
T {2 latch units, 0.8 mA} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 760 0 0 {name=QM7b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 730 0 1 {name=l53 sig_type=std_logic lab=MT}
C {devices/lab_pin.sym} 530 760 0 0 {name=l54 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 570 790 0 1 {name=l55 sig_type=std_logic lab=MS2}
C {devices/lab_pin.sym} 570 760 0 1 {name=l56 sig_type=std_logic lab=GND}
T {as QM7a} 590 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=RM7a w=1e-6 l=1.664e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l57 sig_type=std_logic lab=MS1}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l58 sig_type=std_logic lab=GND}
T {500 ohm, 0.2 V at 0.4 mA} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 760 0 0 {name=RM7b w=1e-6 l=1.664e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 730 0 1 {name=l59 sig_type=std_logic lab=MS2}
C {devices/lab_pin.sym} 1450 790 0 1 {name=l60 sig_type=std_logic lab=GND}
T {500 ohm, 0.2 V at 0.4 mA} 1490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 980 0 0 {name=RM1 w=1e-6 l=1.277e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 950 0 1 {name=l61 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 1010 0 1 {name=l62 sig_type=std_logic lab=M}
T {400 ohm, 0.32 V swing at 0.8 mA} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 980 0 0 {name=RM2 w=1e-6 l=1.277e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 950 0 1 {name=l63 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 1010 0 1 {name=l64 sig_type=std_logic lab=M_N}
T {400 ohm, 0.32 V swing at 0.8 mA} 590 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 980 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l65 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 980 980 0 0 {name=l66 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l67 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l68 sig_type=std_logic lab=GND}
T {slave data pair, Nx=1} 1040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 980 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 950 0 1 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1430 980 0 0 {name=l70 sig_type=std_logic lab=M_N}
C {devices/lab_pin.sym} 1470 1010 0 1 {name=l71 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1470 980 0 1 {name=l72 sig_type=std_logic lab=GND}
T {as QS1} 1490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l73 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l74 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l75 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l76 sig_type=std_logic lab=GND}
T {slave hold pair, Nx=1} 140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1200 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1170 0 1 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 530 1200 0 0 {name=l78 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 570 1230 0 1 {name=l79 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 570 1200 0 1 {name=l80 sig_type=std_logic lab=GND}
T {as QS3} 590 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l81 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l83 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l84 sig_type=std_logic lab=GND}
T {slave clock pair, Nx=1 at 0.8 mA} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 1200 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 1170 0 1 {name=l85 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1430 1200 0 0 {name=l86 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 1470 1230 0 1 {name=l87 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1470 1200 0 1 {name=l88 sig_type=std_logic lab=GND}
T {as QS5} 1490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1420 0 0 {name=QS7a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l89 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l90 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l91 sig_type=std_logic lab=SS1}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l92 sig_type=std_logic lab=GND}
T {2 latch units, 0.8 mA} 140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1420 0 0 {name=QS7b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1390 0 1 {name=l93 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 530 1420 0 0 {name=l94 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 570 1450 0 1 {name=l95 sig_type=std_logic lab=SS2}
C {devices/lab_pin.sym} 570 1420 0 1 {name=l96 sig_type=std_logic lab=GND}
T {as QS7a} 590 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1420 0 0 {name=RS7a w=1e-6 l=1.664e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1390 0 1 {name=l97 sig_type=std_logic lab=SS1}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l98 sig_type=std_logic lab=GND}
T {500 ohm, 0.2 V at 0.4 mA} 1040 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 1420 0 0 {name=RS7b w=1e-6 l=1.664e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 1390 0 1 {name=l99 sig_type=std_logic lab=SS2}
C {devices/lab_pin.sym} 1450 1450 0 1 {name=l100 sig_type=std_logic lab=GND}
T {500 ohm, 0.2 V at 0.4 mA} 1490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1640 0 0 {name=RS1 w=1e-6 l=1.277e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1610 0 1 {name=l101 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 1670 0 1 {name=l102 sig_type=std_logic lab=Q}
T {400 ohm, 0.32 V per side, 0.29 V at bcs} 140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 1640 0 0 {name=RS2 w=1e-6 l=1.277e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 1610 0 1 {name=l103 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 1670 0 1 {name=l104 sig_type=std_logic lab=Q_N}
T {400 ohm, 0.32 V per side, 0.29 V at bcs} 590 1580 0 0 0.2 0.2 {}
