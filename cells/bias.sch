v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and select servo} -100 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -100 -80 0 0 {name=p2 lab=VBS}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=VBSL}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -100 -20 0 0 {name=p5 lab=VPU}
C {devices/iopin.sym} -100 0 0 0 {name=p6 lab=VSA}
C {devices/iopin.sym} -100 20 0 0 {name=p7 lab=VSH}
C {devices/iopin.sym} -100 40 0 0 {name=p8 lab=NREP}
C {devices/iopin.sym} -100 60 0 0 {name=p9 lab=SREP}
C {devices/iopin.sym} -100 80 0 0 {name=p10 lab=VCC}
C {devices/iopin.sym} -100 100 0 0 {name=p11 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=GND}
T {diode, keeps QR1 Vce near 0.8 V} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 70 0 1 {name=l5 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 530 100 0 0 {name=l6 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 570 130 0 1 {name=l7 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 570 100 0 1 {name=l8 sig_type=std_logic lab=GND}
T {IREF reference, Nx=1 like a unit source} 590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RR1 w=1e-6 l=20.34e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l9 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l10 sig_type=std_logic lab=GND}
T {5.3 k, 0.5 V plus the Vbe step from 0.1 to 0.3 mA, so units carry 0.3 mA} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 100 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1470 70 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1470 130 0 1 {name=l13 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l14 sig_type=std_logic lab=GND}
T {VBS buffer, about 1 mA of load and base current} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=CR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 100 350 0 1 {name=l16 sig_type=std_logic lab=GND}
T {0.2 pF for phase margin of the QR1 and QH loop} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 320 0 0 {name=CS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 290 0 1 {name=l17 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 550 350 0 1 {name=l18 sig_type=std_logic lab=GND}
T {2 pF holds VBS against tail kickback} 590 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=RV w=1e-6 l=1.931e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l19 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l20 sig_type=std_logic lab=VBL}
T {570 ohm feeds 0.6 mA from VBS} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 320 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 290 0 1 {name=l21 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1430 320 0 0 {name=l22 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1470 350 0 1 {name=l23 sig_type=std_logic lab=EL}
C {devices/lab_pin.sym} 1470 320 0 1 {name=l24 sig_type=std_logic lab=GND}
T {replica line source, Nx=1 at 0.6 mA} 1490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=RL w=2e-6 l=1.273e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 510 0 1 {name=l25 sig_type=std_logic lab=EL}
C {devices/lab_pin.sym} 100 570 0 1 {name=l26 sig_type=std_logic lab=GND}
T {200, line source geometry} 140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 540 0 0 {name=RS w=1e-6 l=2.639e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 510 0 1 {name=l27 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 550 570 0 1 {name=l28 sig_type=std_logic lab=VBSL}
T {750 ohm feeds 0.4 mA from VBS} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 540 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l29 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 980 540 0 0 {name=l30 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l31 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l32 sig_type=std_logic lab=GND}
T {replica latch unit, Nx=1 at 0.4 mA} 1040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 540 0 0 {name=RB w=1e-6 l=1.664e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 510 0 1 {name=l33 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1450 570 0 1 {name=l34 sig_type=std_logic lab=GND}
T {500, latch unit geometry} 1490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 760 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 1 {name=l35 sig_type=std_logic lab=VBSL}
C {devices/lab_pin.sym} 100 790 0 1 {name=l36 sig_type=std_logic lab=GND}
T {1 pF holds VBSL against clock kickback} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 760 0 0 {name=RA w=2e-6 l=1.528e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 730 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 790 0 1 {name=l38 sig_type=std_logic lab=VSA}
T {233 ohm, VSA = VCC - 70 mV at 0.3 mA: the data lines sit 30 mV higher than at VCC - 0.1 V, so the pull-ups keep Vbc below 0.15 V with the select offset of mismatch (30 samples, slow_hot); the sense pair's forward Vbc grows by as much} 590 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=RF w=2e-6 l=1.789e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l39 sig_type=std_logic lab=VSA}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l40 sig_type=std_logic lab=VREF}
T {267 ohm, with RA puts VREF at VCC - 0.15 V, half the NOR3 swing} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 760 0 0 {name=RK w=1e-6 l=4.245e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 730 0 1 {name=l41 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1450 790 0 1 {name=l42 sig_type=std_logic lab=VCAS}
T {1.17 k, cascode bias 0.5 V below VCC} 1490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 980 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 950 0 1 {name=l43 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 980 0 0 {name=l44 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l45 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 120 980 0 1 {name=l46 sig_type=std_logic lab=GND}
T {diode above the sink, Vce below 1.4 V at fast_hot} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 980 0 0 {name=QU model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 950 0 1 {name=l47 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 530 980 0 0 {name=l48 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 570 1010 0 1 {name=l49 sig_type=std_logic lab=EU}
C {devices/lab_pin.sym} 570 980 0 1 {name=l50 sig_type=std_logic lab=GND}
T {unit source, 0.3 mA} 590 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 980 0 0 {name=RU w=1e-6 l=6.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l51 sig_type=std_logic lab=EU}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l52 sig_type=std_logic lab=GND}
T {1.67 k unit emitter resistor} 1040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 980 0 0 {name=CA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 950 0 1 {name=l53 sig_type=std_logic lab=VSA}
C {devices/lab_pin.sym} 1450 1010 0 1 {name=l54 sig_type=std_logic lab=VCC}
T {1 pF absorbs sense base edges} 1490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l55 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l56 sig_type=std_logic lab=VCC}
T {1 pF absorbs NOR3 reference edges} 140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1200 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 570 1170 0 1 {name=l57 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 530 1200 0 0 {name=l58 sig_type=std_logic lab=BV}
C {devices/lab_pin.sym} 570 1230 0 1 {name=l59 sig_type=std_logic lab=VPU}
C {devices/lab_pin.sym} 570 1200 0 1 {name=l60 sig_type=std_logic lab=GND}
T {word line follower replica, Nx=10 at 0.45 mA} 590 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RV1 w=1e-6 l=17.14e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l61 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l62 sig_type=std_logic lab=BV}
T {4.5 k, delta = Vbe x RV1/RV2 = 150 mV} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 1200 0 0 {name=RV2 w=1e-6 l=89.1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 1170 0 1 {name=l63 sig_type=std_logic lab=BV}
C {devices/lab_pin.sym} 1450 1230 0 1 {name=l64 sig_type=std_logic lab=VPU}
T {23 k, same type as RV1, 33 uA} 1490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1420 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l65 sig_type=std_logic lab=VPU}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l66 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l67 sig_type=std_logic lab=CV}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l68 sig_type=std_logic lab=GND}
T {cascode above the VPU sink} 140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1420 0 0 {name=QV3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1390 0 1 {name=l69 sig_type=std_logic lab=CV}
C {devices/lab_pin.sym} 530 1420 0 0 {name=l70 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 570 1450 0 1 {name=l71 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 570 1420 0 1 {name=l72 sig_type=std_logic lab=GND}
T {VPU sink, 0.5 mA} 590 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1420 0 0 {name=RV3 w=1e-6 l=3.405e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1390 0 1 {name=l73 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l74 sig_type=std_logic lab=GND}
T {950 ohm, 0.5 mA from VBS} 1040 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 1420 0 0 {name=CV model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 1390 0 1 {name=l75 sig_type=std_logic lab=VPU}
C {devices/lab_pin.sym} 1450 1450 0 1 {name=l76 sig_type=std_logic lab=VCC}
T {0.5 pF absorbs pull-up base edges} 1490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1640 0 0 {name=RN w=1e-6 l=1.66e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1610 0 1 {name=l77 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 1670 0 1 {name=l78 sig_type=std_logic lab=NREP}
T {500, NOR3 load geometry} 140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1640 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1610 0 1 {name=l79 sig_type=std_logic lab=C1A}
C {devices/lab_pin.sym} 530 1640 0 0 {name=l80 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 570 1670 0 1 {name=l81 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 570 1640 0 1 {name=l82 sig_type=std_logic lab=GND}
T {servo input pair, 4 x Nx=1 per side against offset} 590 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1640 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1610 0 1 {name=l83 sig_type=std_logic lab=C1A}
C {devices/lab_pin.sym} 980 1640 0 0 {name=l84 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l85 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1020 1640 0 1 {name=l86 sig_type=std_logic lab=GND}
T {as QA1} 1040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 1640 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 1610 0 1 {name=l87 sig_type=std_logic lab=C1A}
C {devices/lab_pin.sym} 1430 1640 0 0 {name=l88 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 1470 1670 0 1 {name=l89 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1470 1640 0 1 {name=l90 sig_type=std_logic lab=GND}
T {as QA1} 1490 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1860 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l91 sig_type=std_logic lab=C1A}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l92 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l93 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l94 sig_type=std_logic lab=GND}
T {as QA1} 140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 1860 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1830 0 1 {name=l95 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 530 1860 0 0 {name=l96 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 570 1890 0 1 {name=l97 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 570 1860 0 1 {name=l98 sig_type=std_logic lab=GND}
T {servo input pair, VBL side} 590 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1860 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l99 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 980 1860 0 0 {name=l100 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l101 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1020 1860 0 1 {name=l102 sig_type=std_logic lab=GND}
T {as QB1} 1040 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 1860 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 1830 0 1 {name=l103 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 1430 1860 0 0 {name=l104 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1470 1890 0 1 {name=l105 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1470 1860 0 1 {name=l106 sig_type=std_logic lab=GND}
T {as QB1} 1490 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 2080 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l107 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l108 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l109 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l110 sig_type=std_logic lab=GND}
T {as QB1} 140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 2080 0 0 {name=RT w=1e-6 l=17.48e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 2050 0 1 {name=l111 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 550 2110 0 1 {name=l112 sig_type=std_logic lab=GND}
T {26 k, 10 uA tail} 590 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 2080 0 0 {name=R1A w=1e-6 l=108.1e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2050 0 1 {name=l113 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1000 2110 0 1 {name=l114 sig_type=std_logic lab=S1A}
T {160 k, 0.8 V drop, first-stage gain of about 30} 1040 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 2080 0 0 {name=R1B w=1e-6 l=108.1e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 2050 0 1 {name=l115 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1450 2110 0 1 {name=l116 sig_type=std_logic lab=S1B}
T {160 k, matches R1A} 1490 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 2300 0 0 {name=QR3a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 2270 0 1 {name=l117 sig_type=std_logic lab=C1R}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l118 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l119 sig_type=std_logic lab=STR}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l120 sig_type=std_logic lab=GND}
T {replica of a balanced input half, same devices and density} 140 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 2300 0 0 {name=QR3b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 2270 0 1 {name=l121 sig_type=std_logic lab=C1R}
C {devices/lab_pin.sym} 530 2300 0 0 {name=l122 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 570 2330 0 1 {name=l123 sig_type=std_logic lab=STR}
C {devices/lab_pin.sym} 570 2300 0 1 {name=l124 sig_type=std_logic lab=GND}
T {as QR3a} 590 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2300 0 0 {name=QR3c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 2270 0 1 {name=l125 sig_type=std_logic lab=C1R}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l126 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1020 2330 0 1 {name=l127 sig_type=std_logic lab=STR}
C {devices/lab_pin.sym} 1020 2300 0 1 {name=l128 sig_type=std_logic lab=GND}
T {as QR3a} 1040 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 2300 0 0 {name=QR3d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 2270 0 1 {name=l129 sig_type=std_logic lab=C1R}
C {devices/lab_pin.sym} 1430 2300 0 0 {name=l130 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1470 2330 0 1 {name=l131 sig_type=std_logic lab=STR}
C {devices/lab_pin.sym} 1470 2300 0 1 {name=l132 sig_type=std_logic lab=GND}
T {as QR3a} 1490 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 2520 0 0 {name=RTR w=1e-6 l=35.07e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2490 0 1 {name=l133 sig_type=std_logic lab=STR}
C {devices/lab_pin.sym} 100 2550 0 1 {name=l134 sig_type=std_logic lab=GND}
T {52 k, twice RT for half the tail current} 140 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 2520 0 0 {name=R1R w=1e-6 l=108.1e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 2490 0 1 {name=l135 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 2550 0 1 {name=l136 sig_type=std_logic lab=S1R}
T {160 k, matches R1A} 590 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2520 0 0 {name=CR1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2490 0 1 {name=l137 sig_type=std_logic lab=S1R}
C {devices/lab_pin.sym} 1000 2550 0 1 {name=l138 sig_type=std_logic lab=VCC}
T {1 pF keeps the second stage reference quiet} 1040 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 2520 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 2490 0 1 {name=l139 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1430 2520 0 0 {name=l140 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 1470 2550 0 1 {name=l141 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1470 2520 0 1 {name=l142 sig_type=std_logic lab=GND}
T {second stage, Nx=1 at 15 uA} 1490 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 2740 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 2710 0 1 {name=l143 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 80 2740 0 0 {name=l144 sig_type=std_logic lab=S1R}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l145 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 120 2740 0 1 {name=l146 sig_type=std_logic lab=GND}
T {as QS1} 140 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 2740 0 0 {name=RT2 w=1e-6 l=17.48e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 2710 0 1 {name=l147 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 550 2770 0 1 {name=l148 sig_type=std_logic lab=GND}
T {26 k, 30 uA tail leaves room for the output at every corner} 590 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 2740 0 0 {name=R2A w=1e-6 l=35.75e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2710 0 1 {name=l149 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1000 2770 0 1 {name=l150 sig_type=std_logic lab=O}
T {53 k puts O one Vbe above VSH} 1040 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 2740 0 0 {name=R2B w=1e-6 l=35.75e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 2710 0 1 {name=l151 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1450 2770 0 1 {name=l152 sig_type=std_logic lab=OD}
T {53 k, matches R2A} 1490 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2960 0 0 {name=CMA model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2930 0 1 {name=l153 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 100 2990 0 1 {name=l154 sig_type=std_logic lab=ZA}
T {5 pF Miller cap sets the loop crossover near 7 MHz} 140 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 2960 0 0 {name=RZA w=1e-6 l=19.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 2930 0 1 {name=l155 sig_type=std_logic lab=ZA}
C {devices/lab_pin.sym} 550 2990 0 1 {name=l156 sig_type=std_logic lab=S1A}
T {5.2 k moves the Miller zero into the left half plane} 590 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2960 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 2930 0 1 {name=l157 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 980 2960 0 0 {name=l158 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1020 2990 0 1 {name=l159 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 1020 2960 0 1 {name=l160 sig_type=std_logic lab=GND}
T {VSH follower} 1040 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 2960 0 0 {name=RFC w=1e-6 l=57.77e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 2930 0 1 {name=l161 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1450 2990 0 1 {name=l162 sig_type=std_logic lab=FC}
T {15 k keeps the follower Vce below 1.4 V} 1490 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 3180 0 0 {name=RPD w=1e-6 l=43.87e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 3150 0 1 {name=l163 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 100 3210 0 1 {name=l164 sig_type=std_logic lab=GND}
T {65 k, 15 uA follower bias} 140 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 3180 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 3150 0 1 {name=l165 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 550 3210 0 1 {name=l166 sig_type=std_logic lab=GND}
T {1 pF holds VSH against driver kickback} 590 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 3180 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 3150 0 1 {name=l167 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 980 3180 0 0 {name=l168 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 1020 3210 0 1 {name=l169 sig_type=std_logic lab=TK}
C {devices/lab_pin.sym} 1020 3180 0 1 {name=l170 sig_type=std_logic lab=GND}
T {start-up clamp pair, collector below QDB on the idle side} 1040 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 3180 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 3150 0 1 {name=l171 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 1430 3180 0 0 {name=l172 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 1470 3210 0 1 {name=l173 sig_type=std_logic lab=TK}
C {devices/lab_pin.sym} 1470 3180 0 1 {name=l174 sig_type=std_logic lab=GND}
T {as QK1, against KR, collector below QDK} 1490 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 3400 0 0 {name=RTK w=1e-6 l=23.6e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 3370 0 1 {name=l175 sig_type=std_logic lab=TK}
C {devices/lab_pin.sym} 100 3430 0 1 {name=l176 sig_type=std_logic lab=GND}
T {35 k, 10 uA clamp tail} 140 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 3400 0 0 {name=RKC w=1e-6 l=87.66e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 3370 0 1 {name=l177 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 550 3430 0 1 {name=l178 sig_type=std_logic lab=K}
T {130 k, 1.3 V at the full tail keeps QKF off at fast_hot} 590 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 3400 0 0 {name=RKA w=1e-6 l=175.3e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 3370 0 1 {name=l179 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1000 3430 0 1 {name=l180 sig_type=std_logic lab=KR}
T {260 k over RKB: KR 80 mV above VBL, 1 uA} 1040 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 3400 0 0 {name=RKB w=1e-6 l=53.94e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 3370 0 1 {name=l181 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 1450 3430 0 1 {name=l182 sig_type=std_logic lab=VBL}
T {80 k, same type as RKA} 1490 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 3620 0 0 {name=QKC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 3590 0 1 {name=l183 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 80 3620 0 0 {name=l184 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 3650 0 1 {name=l185 sig_type=std_logic lab=KC}
C {devices/lab_pin.sym} 120 3620 0 1 {name=l186 sig_type=std_logic lab=GND}
T {catch from IREF: K waits 0.11 to 0.23 V below O, so the clamp acts at once} 140 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 3620 0 0 {name=RKE w=1e-6 l=13.49e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 3590 0 1 {name=l187 sig_type=std_logic lab=KC}
C {devices/lab_pin.sym} 550 3650 0 1 {name=l188 sig_type=std_logic lab=K}
T {20 k keeps K 110 mV below O at slow_hot} 590 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3620 0 0 {name=CK model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3590 0 1 {name=l189 sig_type=std_logic lab=KZ}
C {devices/lab_pin.sym} 1000 3650 0 1 {name=l190 sig_type=std_logic lab=VCC}
T {1 pF with RZK, clamp loop margin above 45 deg} 1040 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 3620 0 0 {name=RZK w=1e-6 l=10.11e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 3590 0 1 {name=l191 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 1450 3650 0 1 {name=l192 sig_type=std_logic lab=KZ}
T {15 k zero of the clamp loop} 1490 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 3840 0 0 {name=QKF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 3810 0 1 {name=l193 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 80 3840 0 0 {name=l194 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 120 3870 0 1 {name=l195 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 120 3840 0 1 {name=l196 sig_type=std_logic lab=GND}
T {clamp follower, shares RFC with QF} 140 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 3840 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 3810 0 1 {name=l197 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 530 3840 0 0 {name=l198 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 570 3870 0 1 {name=l199 sig_type=std_logic lab=C1A}
C {devices/lab_pin.sym} 570 3840 0 1 {name=l200 sig_type=std_logic lab=GND}
T {level shift, takes one Vbe off the input pair's Vce at any current} 590 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 3840 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 3810 0 1 {name=l201 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 980 3840 0 0 {name=l202 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l203 sig_type=std_logic lab=C1B}
C {devices/lab_pin.sym} 1020 3840 0 1 {name=l204 sig_type=std_logic lab=GND}
T {as QDA} 1040 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 3840 0 0 {name=QDR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 3810 0 1 {name=l205 sig_type=std_logic lab=S1R}
C {devices/lab_pin.sym} 1430 3840 0 0 {name=l206 sig_type=std_logic lab=S1R}
C {devices/lab_pin.sym} 1470 3870 0 1 {name=l207 sig_type=std_logic lab=C1R}
C {devices/lab_pin.sym} 1470 3840 0 1 {name=l208 sig_type=std_logic lab=GND}
T {as QDA, keeps the replica half at the input's Vce} 1490 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 4060 0 0 {name=QDK model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 4030 0 1 {name=l209 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 80 4060 0 0 {name=l210 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 120 4090 0 1 {name=l211 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 120 4060 0 1 {name=l212 sig_type=std_logic lab=GND}
T {as QDA: K rides near IREF - Vbe while QK2 is off} 140 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 4060 0 0 {name=RDA w=1e-6 l=700e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 4030 0 1 {name=l213 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 550 4090 0 1 {name=l214 sig_type=std_logic lab=C1A}
T {1 M across QDA: C1A keeps a DC path while its side is off, which the whole ROM needs for its operating point to converge} 590 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 4060 0 0 {name=RDB w=1e-6 l=700e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 4030 0 1 {name=l215 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1000 4090 0 1 {name=l216 sig_type=std_logic lab=C1B}
T {as RDA} 1040 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 4060 0 0 {name=RDR w=1e-6 l=700e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1450 4030 0 1 {name=l217 sig_type=std_logic lab=S1R}
C {devices/lab_pin.sym} 1450 4090 0 1 {name=l218 sig_type=std_logic lab=C1R}
T {as RDA} 1490 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 4280 0 0 {name=RDK w=1e-6 l=700e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 4250 0 1 {name=l219 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 100 4310 0 1 {name=l220 sig_type=std_logic lab=KD}
T {as RDA, across QDK} 140 4220 0 0 0.2 0.2 {}
