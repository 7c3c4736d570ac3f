* column decoder
.subckt column_decoder A0 A0_N A1 A1_N A2 A2_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VSH VREF VBS VCC GND

* one NOR3 per column
xgate0 A0 A1 A2 N0 VREF VBS VCC GND nor3
xgate1 A0_N A1 A2 N1 VREF VBS VCC GND nor3
xgate2 A0 A1_N A2 N2 VREF VBS VCC GND nor3
xgate3 A0_N A1_N A2 N3 VREF VBS VCC GND nor3
xgate4 A0 A1 A2_N N4 VREF VBS VCC GND nor3
xgate5 A0_N A1 A2_N N5 VREF VBS VCC GND nor3
xgate6 A0 A1_N A2_N N6 VREF VBS VCC GND nor3
xgate7 A0_N A1_N A2_N N7 VREF VBS VCC GND nor3

* select drivers, shift current from the servo
xdriver0 N0 SEL0 VSH VBS VCC GND cs_driver
xdriver1 N1 SEL1 VSH VBS VCC GND cs_driver
xdriver2 N2 SEL2 VSH VBS VCC GND cs_driver
xdriver3 N3 SEL3 VSH VBS VCC GND cs_driver
xdriver4 N4 SEL4 VSH VBS VCC GND cs_driver
xdriver5 N5 SEL5 VSH VBS VCC GND cs_driver
xdriver6 N6 SEL6 VSH VBS VCC GND cs_driver
xdriver7 N7 SEL7 VSH VBS VCC GND cs_driver

* wires: address lines 50 um, select lines 165 um, at 0.2 fF/um
cwire_A0 A0 GND 10f
cwire_A0_N A0_N GND 10f
cwire_A1 A1 GND 10f
cwire_A1_N A1_N GND 10f
cwire_A2 A2 GND 10f
cwire_A2_N A2_N GND 10f
cwire_SEL0 SEL0 GND 33f
cwire_SEL1 SEL1 GND 33f
cwire_SEL2 SEL2 GND 33f
cwire_SEL3 SEL3 GND 33f
cwire_SEL4 SEL4 GND 33f
cwire_SEL5 SEL5 GND 33f
cwire_SEL6 SEL6 GND 33f
cwire_SEL7 SEL7 GND 33f
.ends column_decoder
