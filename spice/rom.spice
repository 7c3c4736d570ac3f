* drover-rom top level
.subckt rom A0 A0_N A1 A1_N A2 A2_N A3 A3_N A4 A4_N A5 A5_N CLK CLK_N Q0 Q0_N Q1 Q1_N Q2 Q2_N IREF VCC GND

* bias, and the replica column the select servo holds at VBL
xbias IREF VBS VBSL VREF VPU VSA VSH NREP SREP VCC GND bias
xreplica NREP SREP VSH VBS VCC GND cs_driver

* address buffers
xbuffer0 A0 A0_N B0 B0_N VBS VCC GND addr_buffer
xbuffer1 A1 A1_N B1 B1_N VBS VCC GND addr_buffer
xbuffer2 A2 A2_N B2 B2_N VBS VCC GND addr_buffer
xbuffer3 A3 A3_N B3 B3_N VBS VCC GND addr_buffer
xbuffer4 A4 A4_N B4 B4_N VBS VCC GND addr_buffer
xbuffer5 A5 A5_N B5 B5_N VBS VCC GND addr_buffer

* decoders
xrows B3 B3_N B4 B4_N B5 B5_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 VREF VBS VCC GND row_decoder
xcolumns B0 B0_N B1 B1_N B2 B2_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VSH VREF VBS VCC GND column_decoder

* array
xrail RAIL VBS VCC GND array_rail
xplane0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VPU VSA RAIL VBS D0 D0_N VCC GND plane0
xplane1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VPU VSA RAIL VBS D1 D1_N VCC GND plane1
xplane2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VPU VSA RAIL VBS D2 D2_N VCC GND plane2

* retiming
xclock CLK CLK_N CK CK_N VBS VCC GND clock_buffer
xlatch0 D0 D0_N CK CK_N Q0 Q0_N VBSL VCC GND latch
xlatch1 D1 D1_N CK CK_N Q1 Q1_N VBSL VCC GND latch
xlatch2 D2 D2_N CK CK_N Q2 Q2_N VBSL VCC GND latch
.ends rom
