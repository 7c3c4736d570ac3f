column pair read, drover-rom plane 0
* Run by drover.column_bench (the column bench of the sign-off), which adds the cells and the corner, and
* starts the operating point from a run of this deck without self-heating (see that module).

* power the bench and feed IREF
vcc vcc 0 {vdd}
iref vcc iref {iref}
rref vcc iref 1meg

* include the decoders and planes 1 and 2
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column_decoder.spice
.include $ROOT/build/spice/plane1.spice
.include $ROOT/build/spice/plane2.spice

* bias the blocks, with the replica column of the select servo
xbias iref vbs vbsl vref vpu vsa vsh nrep srep vcc 0 bias
xreplica nrep srep vsh vbs vcc 0 cs_driver

* buffer and decode the address
xbuffer0 a0 a0_n b0 b0_n vbs vcc 0 addr_buffer
xbuffer1 a1 a1_n b1 b1_n vbs vcc 0 addr_buffer
xbuffer2 a2 a2_n b2 b2_n vbs vcc 0 addr_buffer
xbuffer3 a3 a3_n b3 b3_n vbs vcc 0 addr_buffer
xbuffer4 a4 a4_n b4 b4_n vbs vcc 0 addr_buffer
xbuffer5 a5 a5_n b5 b5_n vbs vcc 0 addr_buffer
xrows b3 b3_n b4 b4_n b5 b5_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vref vbs vcc 0 row_decoder
xcolumns b0 b0_n b1 b1_n b2 b2_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vsh vref vbs vcc 0 column_decoder

* build plane 0 from its leaf cells
* The configuration replaces any plane0 subcircuit with the drawn plane, extracted, and this bench judges the
* schematic. The cells follow bit 0 of the sine table, row 0 first, with the emitter on the high line for a 1.
xcell_0_0 wl0 l0 rail 0 rom_cell
xcell_0_1 wl0 l1 rail 0 rom_cell
xcell_0_2 wl0 l2 rail 0 rom_cell
xcell_0_3 wl0 l3 rail 0 rom_cell
xcell_0_4 wl0 l4 rail 0 rom_cell
xcell_0_5 wl0 h5 rail 0 rom_cell
xcell_0_6 wl0 h6 rail 0 rom_cell
xcell_0_7 wl0 h7 rail 0 rom_cell
xcell_1_0 wl1 h0 rail 0 rom_cell
xcell_1_1 wl1 h1 rail 0 rom_cell
xcell_1_2 wl1 l2 rail 0 rom_cell
xcell_1_3 wl1 l3 rail 0 rom_cell
xcell_1_4 wl1 l4 rail 0 rom_cell
xcell_1_5 wl1 l5 rail 0 rom_cell
xcell_1_6 wl1 l6 rail 0 rom_cell
xcell_1_7 wl1 l7 rail 0 rom_cell
xcell_2_0 wl2 h0 rail 0 rom_cell
xcell_2_1 wl2 h1 rail 0 rom_cell
xcell_2_2 wl2 h2 rail 0 rom_cell
xcell_2_3 wl2 h3 rail 0 rom_cell
xcell_2_4 wl2 h4 rail 0 rom_cell
xcell_2_5 wl2 l5 rail 0 rom_cell
xcell_2_6 wl2 l6 rail 0 rom_cell
xcell_2_7 wl2 l7 rail 0 rom_cell
xcell_3_0 wl3 l0 rail 0 rom_cell
xcell_3_1 wl3 l1 rail 0 rom_cell
xcell_3_2 wl3 l2 rail 0 rom_cell
xcell_3_3 wl3 l3 rail 0 rom_cell
xcell_3_4 wl3 h4 rail 0 rom_cell
xcell_3_5 wl3 h5 rail 0 rom_cell
xcell_3_6 wl3 h6 rail 0 rom_cell
xcell_3_7 wl3 h7 rail 0 rom_cell
xcell_4_0 wl4 h0 rail 0 rom_cell
xcell_4_1 wl4 h1 rail 0 rom_cell
xcell_4_2 wl4 h2 rail 0 rom_cell
xcell_4_3 wl4 l3 rail 0 rom_cell
xcell_4_4 wl4 l4 rail 0 rom_cell
xcell_4_5 wl4 l5 rail 0 rom_cell
xcell_4_6 wl4 l6 rail 0 rom_cell
xcell_4_7 wl4 l7 rail 0 rom_cell
xcell_5_0 wl5 l0 rail 0 rom_cell
xcell_5_1 wl5 l1 rail 0 rom_cell
xcell_5_2 wl5 l2 rail 0 rom_cell
xcell_5_3 wl5 h3 rail 0 rom_cell
xcell_5_4 wl5 h4 rail 0 rom_cell
xcell_5_5 wl5 h5 rail 0 rom_cell
xcell_5_6 wl5 h6 rail 0 rom_cell
xcell_5_7 wl5 h7 rail 0 rom_cell
xcell_6_0 wl6 h0 rail 0 rom_cell
xcell_6_1 wl6 h1 rail 0 rom_cell
xcell_6_2 wl6 h2 rail 0 rom_cell
xcell_6_3 wl6 h3 rail 0 rom_cell
xcell_6_4 wl6 h4 rail 0 rom_cell
xcell_6_5 wl6 h5 rail 0 rom_cell
xcell_6_6 wl6 h6 rail 0 rom_cell
xcell_6_7 wl6 h7 rail 0 rom_cell
xcell_7_0 wl7 h0 rail 0 rom_cell
xcell_7_1 wl7 h1 rail 0 rom_cell
xcell_7_2 wl7 h2 rail 0 rom_cell
xcell_7_3 wl7 h3 rail 0 rom_cell
xcell_7_4 wl7 h4 rail 0 rom_cell
xcell_7_5 wl7 h5 rail 0 rom_cell
xcell_7_6 wl7 h6 rail 0 rom_cell
xcell_7_7 wl7 h7 rail 0 rom_cell

* add the line sources, pull-ups and sense amplifier of plane 0 with its wires
xsource_h0 sel0 h0 0 line_source
xpullup_h0 vpu h0 dh 0 pullup
xsource_l0 sel0 l0 0 line_source
xpullup_l0 vpu l0 dl 0 pullup
xsource_h1 sel1 h1 0 line_source
xpullup_h1 vpu h1 dh 0 pullup
xsource_l1 sel1 l1 0 line_source
xpullup_l1 vpu l1 dl 0 pullup
xsource_h2 sel2 h2 0 line_source
xpullup_h2 vpu h2 dh 0 pullup
xsource_l2 sel2 l2 0 line_source
xpullup_l2 vpu l2 dl 0 pullup
xsource_h3 sel3 h3 0 line_source
xpullup_h3 vpu h3 dh 0 pullup
xsource_l3 sel3 l3 0 line_source
xpullup_l3 vpu l3 dl 0 pullup
xsource_h4 sel4 h4 0 line_source
xpullup_h4 vpu h4 dh 0 pullup
xsource_l4 sel4 l4 0 line_source
xpullup_l4 vpu l4 dl 0 pullup
xsource_h5 sel5 h5 0 line_source
xpullup_h5 vpu h5 dh 0 pullup
xsource_l5 sel5 l5 0 line_source
xpullup_l5 vpu l5 dl 0 pullup
xsource_h6 sel6 h6 0 line_source
xpullup_h6 vpu h6 dh 0 pullup
xsource_l6 sel6 l6 0 line_source
xpullup_l6 vpu l6 dl 0 pullup
xsource_h7 sel7 h7 0 line_source
xpullup_h7 vpu h7 dh 0 pullup
xsource_l7 sel7 l7 0 line_source
xpullup_l7 vpu l7 dl 0 pullup
xsense dh dl d0 d0_n vsa vbs vcc 0 sense_amp
cwire_h0 h0 0 10f
cwire_l0 l0 0 10f
cwire_h1 h1 0 10f
cwire_l1 l1 0 10f
cwire_h2 h2 0 10f
cwire_l2 l2 0 10f
cwire_h3 h3 0 10f
cwire_l3 l3 0 10f
cwire_h4 h4 0 10f
cwire_l4 l4 0 10f
cwire_h5 h5 0 10f
cwire_l5 l5 0 10f
cwire_h6 h6 0 10f
cwire_l6 l6 0 10f
cwire_h7 h7 0 10f
cwire_l7 l7 0 10f
cwire_dh dh 0 10f
cwire_dl dl 0 10f

* feed the array rail, and put planes 1 and 2 on it with the same word lines and selects
xrail rail vbs vcc 0 array_rail
xplane1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vpu vsa rail vbs d1 d1_n vcc 0 plane1
xplane2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vpu vsa rail vbs d2 d2_n vcc 0 plane2

* retime every plane
xclock clk clk_n ck ck_n vbs vcc 0 clock_buffer
xlatch0 d0 d0_n ck ck_n q0 q0_n vbsl vcc 0 latch
xlatch1 d1 d1_n ck ck_n q1 q1_n vbsl vcc 0 latch
xlatch2 d2 d2_n ck ck_n q2 q2_n vbsl vcc 0 latch
* Start the latches from a defined state: the slave stage holds while the clock is low, and an operating point
* started from the balance of its cross-coupled pair may not converge.
.nodeset v(q0)={vdd} v(q0_n)={vdd-0.3} v(q1)={vdd} v(q1_n)={vdd-0.3} v(q2)={vdd} v(q2_n)={vdd-0.3}
* Start the master stages from the word held at the operating point (address 31 stores 1, 0, 1), and every
* latch's emitter nodes near their levels. Under mismatch, a start from the slave alone lost the operating point
* in most samples at slow_hot.
.nodeset v(xlatch0.m)={vdd} v(xlatch0.m_n)={vdd-0.3} v(xlatch1.m)={vdd-0.3} v(xlatch1.m_n)={vdd}
.nodeset v(xlatch2.m)={vdd} v(xlatch2.m_n)={vdd-0.3}
.nodeset v(xlatch0.md)={vdd-0.9} v(xlatch0.mh)={vdd-0.52} v(xlatch0.mt)={vdd-1.62}
.nodeset v(xlatch0.sd)={vdd-0.52} v(xlatch0.sh)={vdd-0.83} v(xlatch0.st)={vdd-1.62}
.nodeset v(xlatch1.md)={vdd-0.9} v(xlatch1.mh)={vdd-0.52} v(xlatch1.mt)={vdd-1.62}
.nodeset v(xlatch1.sd)={vdd-0.52} v(xlatch1.sh)={vdd-0.83} v(xlatch1.st)={vdd-1.62}
.nodeset v(xlatch2.md)={vdd-0.9} v(xlatch2.mh)={vdd-0.52} v(xlatch2.mt)={vdd-1.62}
.nodeset v(xlatch2.sd)={vdd-0.52} v(xlatch2.sh)={vdd-0.83} v(xlatch2.st)={vdd-1.62}

* load each output with one DAC switch pair and its wire
* The tail is a resistor that draws about 0.6 mA: an ideal current source on the emitters leaves their node
* without a DC path whenever an iteration turns the pair off.
xdac0p vcc q0 dac0 0 npn13G2
xdac0n vcc q0_n dac0 0 npn13G2
rdac0 dac0 0 {(vdd-0.85)/0.6m}
cload0p q0 0 20f
cload0n q0_n 0 20f
xdac1p vcc q1 dac1 0 npn13G2
xdac1n vcc q1_n dac1 0 npn13G2
rdac1 dac1 0 {(vdd-0.85)/0.6m}
cload1p q1 0 20f
cload1n q1_n 0 20f
xdac2p vcc q2 dac2 0 npn13G2
xdac2n vcc q2_n dac2 0 npn13G2
rdac2 dac2 0 {(vdd-0.85)/0.6m}
cload2p q2 0 20f
cload2n q2_n 0 20f

* drive the clock pins through 100 ohm, rising at 0.5 ns and every 250 ps after
vlow pin_low 0 {vdd-0.3}
vclk clk_source pin_low pulse(0 0.3 483.333p 33.333p 33.333p 91.667p 250p)
vclk_n clk_n_source pin_low pulse(0.3 0 483.333p 33.333p 33.333p 91.667p 250p)
rclk clk_source clk 100
rclk_n clk_n_source clk_n 100

* drive the address pins through 100 ohm, one read every two clock periods
* Address 31 (row 3, column 7) is held from the operating point, then 24, 32, 24 and 31 are read, so
* the steps are column 7 to 0, row 3 to 4, row 4 to 3 and column 0 to 7.
va0 a0_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 2013.333p 0 2046.667p 0.3)
va0_n a0_n_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 2013.333p 0.3 2046.667p 0)
va1 a1_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 2013.333p 0 2046.667p 0.3)
va1_n a1_n_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 2013.333p 0.3 2046.667p 0)
va2 a2_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 2013.333p 0 2046.667p 0.3)
va2_n a2_n_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 2013.333p 0.3 2046.667p 0)
va3 a3_source pin_low pwl(0 0.3 1013.333p 0.3 1046.667p 0 1513.333p 0 1546.667p 0.3)
va3_n a3_n_source pin_low pwl(0 0 1013.333p 0 1046.667p 0.3 1513.333p 0.3 1546.667p 0)
va4 a4_source pin_low pwl(0 0.3 1013.333p 0.3 1046.667p 0 1513.333p 0 1546.667p 0.3)
va4_n a4_n_source pin_low pwl(0 0 1013.333p 0 1046.667p 0.3 1513.333p 0.3 1546.667p 0)
va5 a5_source pin_low pwl(0 0 1013.333p 0 1046.667p 0.3 1513.333p 0.3 1546.667p 0)
va5_n a5_n_source pin_low pwl(0 0.3 1013.333p 0.3 1046.667p 0 1513.333p 0 1546.667p 0.3)
ra0 a0_source a0 100
ra0_n a0_n_source a0_n 100
ra1 a1_source a1 100
ra1_n a1_n_source a1_n 100
ra2 a2_source a2 100
ra2_n a2_n_source a2_n 100
ra3 a3_source a3 100
ra3_n a3_n_source a3_n 100
ra4 a4_source a4 100
ra4_n a4_n_source a4_n 100
ra5 a5_source a5 100
ra5_n a5_n_source a5_n 100

* save only what the figures need
.save v(clk) v(clk_n) v(a0) v(a0_n) v(a3) v(a3_n) v(vcc) v(rail) v(vpu) v(vsa) v(d0) v(d0_n) v(xrail.sink)
.save v(dh) v(dl) v(xsense.high_emitter) v(xsense.low_emitter)
.save v(xsense.high_sink) v(xsense.low_sink)
.save v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
.save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7)
.save v(xsource_h0.emitter) v(xsource_h1.emitter) v(xsource_h2.emitter)
.save v(xsource_h3.emitter) v(xsource_h4.emitter) v(xsource_h5.emitter)
.save v(xsource_h6.emitter) v(xsource_h7.emitter)
.save v(xsource_l0.emitter) v(xsource_l1.emitter) v(xsource_l2.emitter)
.save v(xsource_l3.emitter) v(xsource_l4.emitter) v(xsource_l5.emitter)
.save v(xsource_l6.emitter) v(xsource_l7.emitter)

.control
set num_threads=1
tran 2p 2.6n

* list the stored bit and the column of each read, the first from the operating point
compose stored values 1 0 1 0 1
compose read_column values 7 0 0 0 7

* preset every result, because a failed measure keeps its old value
let failed = 0
let edges = vector(5) - 1
let sense_reads = vector(5) + 1e9
let line_reads = vector(5) + 1e9
let out_reads = vector(5) + 1e9
let clock = v(clk) - v(clk_n)
let dsense = v(dh) - v(dl)
let dout = v(d0) - v(d0_n)
let dline0 = v(h0) - v(l0)
let dline7 = v(h7) - v(l7)

* read the settled differences at each sampling edge, signed by the stored bit
let read = 0
while read < 5
  let rise = 2*read + 1
  let clock_edge = -1
  meas tran clock_edge when clock=0 rise=$&rise
  if clock_edge < 0
    echo "column: no rising clock edge $&rise"
    let failed = 1
    break
  end
  let sense_at_edge = 1e9
  let out_at_edge = 1e9
  let line_at_edge = 1e9
  meas tran sense_at_edge find dsense at=$&clock_edge
  meas tran out_at_edge find dout at=$&clock_edge
  if read_column[read] = 0
    meas tran line_at_edge find dline0 at=$&clock_edge
  else
    meas tran line_at_edge find dline7 at=$&clock_edge
  end
  if sense_at_edge > 1e8 or out_at_edge > 1e8 or line_at_edge > 1e8
    echo "column: no settled difference at read $&read"
    let failed = 1
    break
  end
  let edges[read] = clock_edge
  let sign = 2*stored[read] - 1
  let sense_reads[read] = sign*sense_at_edge
  let out_reads[read] = sign*out_at_edge
  let line_reads[read] = sign*line_at_edge
  let read = read + 1
end

* time each step from the address pin to the last crossing of half the settled latch input
compose step_pin values 0 3 3 0
let step_delays = vector(4) + 1e9
let step = 0
while step < 4 and failed = 0
  let read = step + 1
  let address_edge = -1
  let crossing = -1
  if step_pin[step] = 0
    let pin = v(a0) - v(a0_n)
  else
    let pin = v(a3) - v(a3_n)
  end
  let pin_cross = 1
  if step = 2 or step = 3
    let pin_cross = 2
  end
  meas tran address_edge when pin=0 cross=$&pin_cross
  let sample_time = edges[read]
  let half = 0.5*(2*stored[read] - 1)*out_reads[read]
  meas tran crossing when dout=$&half cross=last from=$&address_edge to=$&sample_time
  if address_edge < 0 or crossing < 0
    echo "column: no address edge or latch input crossing at step $&step"
    let failed = 1
    break
  end
  let step_delays[step] = 1e12*(crossing - address_edge)
  let step = step + 1
end
let column_step = step_delays[0]
if step_delays[3] > column_step
  let column_step = step_delays[3]
end
let row_step = step_delays[1]
if step_delays[2] > row_step
  let row_step = step_delays[2]
end

* find the largest Vce of the column devices: cells, line sources, pull-ups, sense amplifier and rail
* Each value is preset below any real Vce, so a missing probe leaves it there and fails the run.
let vce_max = -1e9
foreach vce v(rail)-v(h0) v(rail)-v(h1) v(rail)-v(h2) v(rail)-v(h3) v(rail)-v(h4) v(rail)-v(h5) v(rail)-v(h6) v(rail)-v(h7) v(rail)-v(l0) v(rail)-v(l1) v(rail)-v(l2) v(rail)-v(l3) v(rail)-v(l4) v(rail)-v(l5) v(rail)-v(l6) v(rail)-v(l7) v(dh)-v(h0) v(dh)-v(h1) v(dh)-v(h2) v(dh)-v(h3) v(dh)-v(h4) v(dh)-v(h5) v(dh)-v(h6) v(dh)-v(h7) v(dl)-v(l0) v(dl)-v(l1) v(dl)-v(l2) v(dl)-v(l3) v(dl)-v(l4) v(dl)-v(l5) v(dl)-v(l6) v(dl)-v(l7)
  let vce_now = -1e9
  let vce_now = vecmax($vce)
  if vce_now < -1e8
    let failed = 1
  end
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(h0)-v(xsource_h0.emitter) v(h1)-v(xsource_h1.emitter) v(h2)-v(xsource_h2.emitter) v(h3)-v(xsource_h3.emitter) v(h4)-v(xsource_h4.emitter) v(h5)-v(xsource_h5.emitter) v(h6)-v(xsource_h6.emitter) v(h7)-v(xsource_h7.emitter) v(l0)-v(xsource_l0.emitter) v(l1)-v(xsource_l1.emitter) v(l2)-v(xsource_l2.emitter) v(l3)-v(xsource_l3.emitter) v(l4)-v(xsource_l4.emitter) v(l5)-v(xsource_l5.emitter) v(l6)-v(xsource_l6.emitter) v(l7)-v(xsource_l7.emitter)
  let vce_now = -1e9
  let vce_now = vecmax($vce)
  if vce_now < -1e8
    let failed = 1
  end
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(d0)-v(xsense.high_emitter) v(d0_n)-v(xsense.low_emitter) v(xsense.high_emitter)-v(xsense.high_sink) v(xsense.low_emitter)-v(xsense.low_sink) v(vcc)-v(rail) v(rail)-v(xrail.sink)
  let vce_now = -1e9
  let vce_now = vecmax($vce)
  if vce_now < -1e8
    let failed = 1
  end
  if vce_now > vce_max
    let vce_max = vce_now
  end
end

* find the largest pull-up forward Vbc
let vbc_max = -1e9
let vbc_max = vecmax(v(vpu) - v(dh))
let vbc_low = vecmax(v(vpu) - v(dl))
if vbc_low > vbc_max
  let vbc_max = vbc_low
end
if vbc_max < -1e8
  let failed = 1
end

* find the largest forward Vbc of the sense amplifier's common-base pair (base VSA, collector the latch input)
let sense_vbc_max = -1e9
let sense_vbc_max = vecmax(v(vsa) - v(d0))
let sense_vbc_low = vecmax(v(vsa) - v(d0_n))
if sense_vbc_low > sense_vbc_max
  let sense_vbc_max = sense_vbc_low
end
if sense_vbc_max < -1e8
  let failed = 1
end

* print the figures of a complete run only
if failed = 0
  let sense_mv = 1000*vecmin(sense_reads)
  let line_mv = 1000*vecmin(line_reads)
  let out_mv = 1000*vecmin(out_reads)
  echo "column_sense_swing_mv = $&sense_mv"
  echo "column_bitline_delta_mv = $&line_mv"
  echo "column_out_swing_mv = $&out_mv"
  echo "column_row_step_ps = $&row_step"
  echo "column_col_step_ps = $&column_step"
  echo "column_vce_max_v = $&vce_max"
  echo "column_pullup_vbc_max_v = $&vbc_max"
  echo "column_sense_vbc_max_v = $&sense_vbc_max"
else
  echo "column: measurement failed, no figures"
end
.endc

.end
