bit plane 0 read at 4 GHz

* power the bench and feed IREF
vcc vcc 0 {vdd}
iref vcc iref {iref}
rref vcc iref 1meg

* include the blocks around the plane
.include $ROOT/build/cells/addr_buffer.spice
.include $ROOT/build/cells/nor3.spice
.include $ROOT/build/cells/wl_driver.spice
.include $ROOT/build/cells/cs_driver.spice
.include $ROOT/build/cells/array_rail.spice
.include $ROOT/build/cells/latch.spice
.include $ROOT/build/cells/clock_buffer.spice
.include $ROOT/build/cells/bias.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column_decoder.spice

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

* put plane 0 alone on the array rail
xrail rail vbs vcc 0 array_rail
xplane wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vpu vsa rail vbs d d_n vcc 0 plane0

* retime the sense output, with one DAC switch pair and its wire on the latch
xclock clk clk_n ck ck_n vbs vcc 0 clock_buffer
xlatch d d_n ck ck_n q q_n vbsl vcc 0 latch
* Start the latches from a defined state: the slave stage holds while the clock is low, and an operating point
* started from the balance of its cross-coupled pair may not converge.
.nodeset v(q)={vdd} v(q_n)={vdd-0.3}
xdac_p vcc q dac 0 npn13G2
xdac_n vcc q_n dac 0 npn13G2
* The tail is a resistor that draws about 0.6 mA: an ideal current source on the emitters leaves their node
* without a DC path whenever an iteration turns the pair off.
rdac dac 0 {(vdd-0.85)/0.6m}
cload_p q 0 20f
cload_n q_n 0 20f

* drive the clock pins through 100 ohm, rising at 0.5 ns and every 250 ps after
vlow pin_low 0 {vdd-0.3}
vclk clk_source pin_low pulse(0 0.3 483.333p 33.333p 33.333p 91.667p 250p)
vclk_n clk_n_source pin_low pulse(0.3 0 483.333p 33.333p 33.333p 91.667p 250p)
rclk clk_source clk 100
rclk_n clk_n_source clk_n 100

* drive the address pins through 100 ohm, 30 ps after each rising clock edge
* Address 39 is held from the operating point, then 31, 24, 27, 28, 36, 39 and 32 are read.
va0 a0_source pin_low pwl(0 0.3 763.333p 0.3 796.667p 0 1013.333p 0 1046.667p 0.3 1263.333p 0.3 1296.667p 0 1763.333p 0 1796.667p 0.3 2013.333p 0.3 2046.667p 0)
va0_n a0_n_source pin_low pwl(0 0 763.333p 0 796.667p 0.3 1013.333p 0.3 1046.667p 0 1263.333p 0 1296.667p 0.3 1763.333p 0.3 1796.667p 0 2013.333p 0 2046.667p 0.3)
va1 a1_source pin_low pwl(0 0.3 763.333p 0.3 796.667p 0 1013.333p 0 1046.667p 0.3 1263.333p 0.3 1296.667p 0 1763.333p 0 1796.667p 0.3 2013.333p 0.3 2046.667p 0)
va1_n a1_n_source pin_low pwl(0 0 763.333p 0 796.667p 0.3 1013.333p 0.3 1046.667p 0 1263.333p 0 1296.667p 0.3 1763.333p 0.3 1796.667p 0 2013.333p 0 2046.667p 0.3)
va2 a2_source pin_low pwl(0 0.3 763.333p 0.3 796.667p 0 1263.333p 0 1296.667p 0.3 2013.333p 0.3 2046.667p 0)
va2_n a2_n_source pin_low pwl(0 0 763.333p 0 796.667p 0.3 1263.333p 0.3 1296.667p 0 2013.333p 0 2046.667p 0.3)
va3 a3_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 1513.333p 0.3 1546.667p 0)
va3_n a3_n_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 1513.333p 0 1546.667p 0.3)
va4 a4_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 1513.333p 0.3 1546.667p 0)
va4_n a4_n_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 1513.333p 0 1546.667p 0.3)
va5 a5_source pin_low pwl(0 0.3 513.333p 0.3 546.667p 0 1513.333p 0 1546.667p 0.3)
va5_n a5_n_source pin_low pwl(0 0 513.333p 0 546.667p 0.3 1513.333p 0.3 1546.667p 0)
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

* Step gmin by a factor of 2, not 10, in the operating point search.
* With plane 0 alone the default steps have failed at tt, and the converged point does not depend on the step.
.options gminfactor=2

* save only what the figures need
.save v(clk) v(clk_n) v(d) v(d_n) v(q) v(q_n) v(vpu) v(xplane.dh) v(xplane.dl)

.control
set num_threads=1
tran 2p 2.5n

* list the addresses read and their stored bit 0
compose addresses values 31 24 27 28 36 39 32
compose stored values 1 0 0 1 0 0 1

* preset every result, because a failed measure keeps its old value
let failed = 0
let swings = vector(7) + 1e9
let errors = 0
let vbc_max = -1e9
let clock = v(clk) - v(clk_n)
let sense = v(xplane.dh) - v(xplane.dl)
let decision = v(q) - v(q_n)

* take the sense input at each sampling edge and the latch output 3/4 period later
let read = 0
while read < 7
  let rise = read + 2
  let clock_edge = -1
  meas tran clock_edge when clock=0 rise=$&rise
  if clock_edge < 0
    echo "plane: no rising clock edge $&rise"
    let failed = 1
    break
  end
  let sense_at_edge = 1e9
  meas tran sense_at_edge find sense at=$&clock_edge
  let output_time = clock_edge + 187.5p
  let latch_output = 1e9
  meas tran latch_output find decision at=$&output_time
  if sense_at_edge > 1e8 or latch_output > 1e8
    echo "plane: no sense input or latch output at read $&read"
    let failed = 1
    break
  end
  let bit = stored[read]
  let swings[read] = (2*bit - 1)*sense_at_edge
  let latched = 0
  if latch_output > 0
    let latched = 1
  end
  if latched ne bit
    let errors = errors + 1
  end
  let address = addresses[read]
  let swing_mv = 1000*swings[read]
  echo "plane: read $&read address $&address stored $&bit latched $&latched, sense input $&swing_mv mV"
  let read = read + 1
end

* find the largest pull-up forward Vbc
let vbc_max = vecmax(v(vpu) - v(xplane.dh))
let vbc_low = vecmax(v(vpu) - v(xplane.dl))
if vbc_low > vbc_max
  let vbc_max = vbc_low
end
if vbc_max < -1e8
  let failed = 1
end

* print the figures of a complete run only
if failed = 0
  let sense_swing = 1000*vecmin(swings)
  echo "sense_swing_mv = $&sense_swing"
  echo "bit_errors = $&errors"
  echo "pullup_vbc_max_v = $&vbc_max"
else
  echo "plane: measurement failed, no figures"
end
.endc

.end
