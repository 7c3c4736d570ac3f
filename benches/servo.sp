select servo start-up and step

.param tstep=2u

* Ramp the supply, then step it by 50 mV
Vcc VCC 0 DC {vdd} PWL(0 0 1u {vdd} {tstep} {vdd} {tstep+20p} {vdd+0.05})
* IREF rises with the supply, as from a reference on the same rail
Iref VCC iref DC {iref} PWL(0 0 1u {iref})
Rref VCC iref 1meg

Xbias iref VBS VBSL VREF VPU VSA VSH NREP SREP VCC 0 bias

* Close the loop through the replica driver, wired as in the ROM
* Vbreak is 0 V in the transient and carries the test signal in the AC run.
Vbreak VSHR VSH DC 0 AC 1
Xreplica NREP SREP VSHR VBS VCC 0 cs_driver

* Address pins held at column 5, 100 ohm from levels that follow the supply
* The buffers and pins draw through Vaddress, so their current can be left out of the figure.
Vaddress VCC vaddress DC 0
Vlow vaddress pin_low DC 0.3
Ra0 vaddress a0 100
Ra0n pin_low a0_n 100
Ra1 pin_low a1 100
Ra1n vaddress a1_n 100
Ra2 vaddress a2 100
Ra2n pin_low a2_n 100
Xbuffer0 a0 a0_n b0 b0_n VBS vaddress 0 addr_buffer
Xbuffer1 a1 a1_n b1 b1_n VBS vaddress 0 addr_buffer
Xbuffer2 a2 a2_n b2 b2_n VBS vaddress 0 addr_buffer

* Column decoder with its select wires
.include $ROOT/spice/column_decoder.spice
Xcolumns b0 b0_n b1 b1_n b2 b2_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 VSH VREF VBS VCC 0 column_decoder

* Six line sources per column, each on a line that a pull-up holds at bit-line level, into three sense amplifiers
* The sense amplifiers' sinks are left out of the supply figure; the line current that they pass stays in it.
.include $ROOT/benches/column_load.spice
Xload0 sel0 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload1 sel1 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload2 sel2 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload3 sel3 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload4 sel4 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload5 sel5 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload6 sel6 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xload7 sel7 VPU dh0 dl0 dh1 dl1 dh2 dl2 0 column_load
Xsense0 dh0 dl0 out0 out0_n VSA VBS VCC 0 sense_amp
Xsense1 dh1 dl1 out1 out1_n VSA VBS VCC 0 sense_amp
Xsense2 dh2 dl2 out2 out2_n VSA VBS VCC 0 sense_amp

* collector and emitter nodes of every npn13G2, for the Vce figure
.include $ROOT/build/spice/servo_saves.spice

.control
set num_threads=1
let missing = 1e30
let loopfailures = 0

* Keep the loop nodes, the supply currents and the collector currents of the NOR3 gates
save VSH VSHR SREP xbias.VBL sel5 i(Vcc) i(Vaddress)
foreach plane 0 1 2
  save @q.xsense{$plane}.xq3.qnpn13g2[ic] @q.xsense{$plane}.xq4.qnpn13g2[ic]
end
foreach gate 0 1 2 3 4 5 6 7
  save @q.xcolumns.xgate{$gate}.xqa.qnpn13g2[ic] @q.xcolumns.xgate{$gate}.xqb.qnpn13g2[ic]
  save @q.xcolumns.xgate{$gate}.xqc.qnpn13g2[ic] @q.xcolumns.xgate{$gate}.xqr.qnpn13g2[ic]
end

* Check the operating point, since a failed one silently turns into a transient one
op
let operror = 1000*(v(SREP)-v(xbias.VBL))
echo "servo: operating point error $&operror mV"
* The selected column's own driver against VBL: the servo holds only the replica, so this is the drivers' offset.
let selectoffset = 1000*(v(sel5)-v(xbias.VBL))
echo "servo_select_offset_mv = $&selectoffset"
if abs(operror) > 10
  echo "servo: operating point off VBL, no loop figures"
  let loopfailures = loopfailures + 1
end

* Measure the loop gain at the final supply
ac dec 20 1e3 1e10
let loop = -v(VSH)/v(VSHR)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let loopdc = missing
let ugf = missing
let phaseugf = missing
meas ac loopdc find loopdb at=1e3
meas ac ugf when loopdb=0 fall=1
if ugf < missing
  meas ac phaseugf find loopphase at=ugf
end
foreach name loopdc ugf phaseugf
  if $name = missing
    echo "servo: measure $name failed"
    let loopfailures = loopfailures + 1
  end
end
if loopfailures = 0
  let margin = 180 + phaseugf
  echo "servo: dc loop gain $&loopdc dB, crossover $&ugf Hz"
  echo "servo_phase_margin_deg = $&margin"
else
  echo "servo: no phase margin"
end

* Ramp the supply from 0 V, then step it
echo "servo: supply ramp and step"
tran 0.5n 3u
let error = v(SREP)-v(xbias.VBL)

* Leave the address buffers, pins, NOR3 gates and sense amplifier sinks out of the supply current
* The gates share the decoder's supply pin with the drivers, so their current is the sum of their collector currents.
let gates = 0*time
foreach gate 0 1 2 3 4 5 6 7
  let gates = gates + @q.xcolumns.xgate{$gate}.xqa.qnpn13g2[ic] + @q.xcolumns.xgate{$gate}.xqb.qnpn13g2[ic]
  let gates = gates + @q.xcolumns.xgate{$gate}.xqc.qnpn13g2[ic] + @q.xcolumns.xgate{$gate}.xqr.qnpn13g2[ic]
end
let sinks = 0*time
foreach plane 0 1 2
  let sinks = sinks + @q.xsense{$plane}.xq3.qnpn13g2[ic] + @q.xsense{$plane}.xq4.qnpn13g2[ic]
end
let supply = -i(Vcc) - i(Vaddress) - gates - sinks

* Node voltages for the Vce figure of drover.startup
write servo.raw

* Start-up figures
let errfinal = missing
let ipeak = missing
let isettled = missing
meas tran errfinal avg error from=1.9u to=1.95u
meas tran ipeak max supply from=0 to=1.95u
meas tran isettled avg supply from=1.9u to=1.95u
let startfailures = 0
foreach name errfinal ipeak isettled
  if $name = missing
    echo "servo: measure $name failed"
    let startfailures = startfailures + 1
  end
end
if startfailures = 0
  let offset = 1000*errfinal
  let finalerror = abs(offset)
  let peak = 1000*ipeak
  let settled = 1000*isettled
  echo "servo_offset_mv = $&offset"
  echo "servo_final_error_mv = $&finalerror"
  echo "servo_peak_supply_ma = $&peak"
  echo "servo_settled_supply_ma = $&settled"
  let surge = peak - settled
  echo "servo_surge_ma = $&surge"
else
  echo "servo: no start-up figures"
end

* Settling counts from the step to the last time the error is 1 mV off its final value.
let errend = missing
let tsettle = missing
meas tran errend find error at=2.99u
if errend < missing
  let deviation = abs(error-errend)
  meas tran tsettle when deviation=1m fall=last from=2u to=2.99u
end
if tsettle < missing
  let settle = 1e9*(tsettle-2u)
  echo "servo_settle_ns = $&settle"
else
  echo "servo: measure of the settling failed, no settling figure"
end
.endc
.end
