* row decoder
.subckt row_decoder A3 A3_N A4 A4_N A5 A5_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VREF VBS VCC GND

* one NOR3 per row, high when every input it takes is low
xgate0 A3 A4 A5 N0 VREF VBS VCC GND nor3
xgate1 A3_N A4 A5 N1 VREF VBS VCC GND nor3
xgate2 A3 A4_N A5 N2 VREF VBS VCC GND nor3
xgate3 A3_N A4_N A5 N3 VREF VBS VCC GND nor3
xgate4 A3 A4 A5_N N4 VREF VBS VCC GND nor3
xgate5 A3_N A4 A5_N N5 VREF VBS VCC GND nor3
xgate6 A3 A4_N A5_N N6 VREF VBS VCC GND nor3
xgate7 A3_N A4_N A5_N N7 VREF VBS VCC GND nor3

* word-line followers
xdriver0 N0 WL0 VBS VCC GND wl_driver
xdriver1 N1 WL1 VBS VCC GND wl_driver
xdriver2 N2 WL2 VBS VCC GND wl_driver
xdriver3 N3 WL3 VBS VCC GND wl_driver
xdriver4 N4 WL4 VBS VCC GND wl_driver
xdriver5 N5 WL5 VBS VCC GND wl_driver
xdriver6 N6 WL6 VBS VCC GND wl_driver
xdriver7 N7 WL7 VBS VCC GND wl_driver

* wires: address lines 50 um, word lines 165 um, at 0.2 fF/um
cwire_A3 A3 GND 10f
cwire_A3_N A3_N GND 10f
cwire_A4 A4 GND 10f
cwire_A4_N A4_N GND 10f
cwire_A5 A5 GND 10f
cwire_A5_N A5_N GND 10f
cwire_WL0 WL0 GND 33f
cwire_WL1 WL1 GND 33f
cwire_WL2 WL2 GND 33f
cwire_WL3 WL3 GND 33f
cwire_WL4 WL4 GND 33f
cwire_WL5 WL5 GND 33f
cwire_WL6 WL6 GND 33f
cwire_WL7 WL7 GND 33f
.ends row_decoder
