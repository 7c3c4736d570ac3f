select servo start-up and step

.param tstep=2u

* Ramp the supply, then step it by 50 mV
Vcc VCC 0 DC {vdd} PWL(0 0 1u {vdd} {tstep} {vdd} {tstep+20p} {vdd+0.05})
Iref VCC iref {iref}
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

* Six line sources per column, collectors on VCC so that a surge shows in the supply current
Xline0_1 sel0 VCC 0 line_source
Xline0_2 sel0 VCC 0 line_source
Xline0_3 sel0 VCC 0 line_source
Xline0_4 sel0 VCC 0 line_source
Xline0_5 sel0 VCC 0 line_source
Xline0_6 sel0 VCC 0 line_source
Xline1_1 sel1 VCC 0 line_source
Xline1_2 sel1 VCC 0 line_source
Xline1_3 sel1 VCC 0 line_source
Xline1_4 sel1 VCC 0 line_source
Xline1_5 sel1 VCC 0 line_source
Xline1_6 sel1 VCC 0 line_source
Xline2_1 sel2 VCC 0 line_source
Xline2_2 sel2 VCC 0 line_source
Xline2_3 sel2 VCC 0 line_source
Xline2_4 sel2 VCC 0 line_source
Xline2_5 sel2 VCC 0 line_source
Xline2_6 sel2 VCC 0 line_source
Xline3_1 sel3 VCC 0 line_source
Xline3_2 sel3 VCC 0 line_source
Xline3_3 sel3 VCC 0 line_source
Xline3_4 sel3 VCC 0 line_source
Xline3_5 sel3 VCC 0 line_source
Xline3_6 sel3 VCC 0 line_source
Xline4_1 sel4 VCC 0 line_source
Xline4_2 sel4 VCC 0 line_source
Xline4_3 sel4 VCC 0 line_source
Xline4_4 sel4 VCC 0 line_source
Xline4_5 sel4 VCC 0 line_source
Xline4_6 sel4 VCC 0 line_source
Xline5_1 sel5 VCC 0 line_source
Xline5_2 sel5 VCC 0 line_source
Xline5_3 sel5 VCC 0 line_source
Xline5_4 sel5 VCC 0 line_source
Xline5_5 sel5 VCC 0 line_source
Xline5_6 sel5 VCC 0 line_source
Xline6_1 sel6 VCC 0 line_source
Xline6_2 sel6 VCC 0 line_source
Xline6_3 sel6 VCC 0 line_source
Xline6_4 sel6 VCC 0 line_source
Xline6_5 sel6 VCC 0 line_source
Xline6_6 sel6 VCC 0 line_source
Xline7_1 sel7 VCC 0 line_source
Xline7_2 sel7 VCC 0 line_source
Xline7_3 sel7 VCC 0 line_source
Xline7_4 sel7 VCC 0 line_source
Xline7_5 sel7 VCC 0 line_source
Xline7_6 sel7 VCC 0 line_source

.control
set num_threads=1
let missing = 1e30
let loopfailures = 0

* Keep the loop nodes, the supply currents and the collector currents of the NOR3 gates
save VSH VSHR SREP xbias.VBL sel5 i(Vcc) i(Vaddress)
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

* Leave the address buffers, pins and NOR3 gates out of the supply current
* The gates share the decoder's supply pin with the drivers, so their current is the sum of their collector currents.
let gates = 0*time
foreach gate 0 1 2 3 4 5 6 7
  let gates = gates + @q.xcolumns.xgate{$gate}.xqa.qnpn13g2[ic] + @q.xcolumns.xgate{$gate}.xqb.qnpn13g2[ic]
  let gates = gates + @q.xcolumns.xgate{$gate}.xqc.qnpn13g2[ic] + @q.xcolumns.xgate{$gate}.xqr.qnpn13g2[ic]
end
let supply = -i(Vcc) - i(Vaddress) - gates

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
