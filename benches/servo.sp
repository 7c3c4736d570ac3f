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

* Eight unselected columns, each with its select wire and six line sources
* Their line sources draw from VCC, so the start-up surge through them shows in the supply current.
Bin nin 0 V={max(v(VCC)-0.3, 0)}
Xdriver1 nin sel1 VSH VBS VCC 0 cs_driver
Xdriver2 nin sel2 VSH VBS VCC 0 cs_driver
Xdriver3 nin sel3 VSH VBS VCC 0 cs_driver
Xdriver4 nin sel4 VSH VBS VCC 0 cs_driver
Xdriver5 nin sel5 VSH VBS VCC 0 cs_driver
Xdriver6 nin sel6 VSH VBS VCC 0 cs_driver
Xdriver7 nin sel7 VSH VBS VCC 0 cs_driver
Xdriver8 nin sel8 VSH VBS VCC 0 cs_driver
Csel1 sel1 0 33f
Xline1_1 sel1 VCC 0 line_source
Xline1_2 sel1 VCC 0 line_source
Xline1_3 sel1 VCC 0 line_source
Xline1_4 sel1 VCC 0 line_source
Xline1_5 sel1 VCC 0 line_source
Xline1_6 sel1 VCC 0 line_source
Csel2 sel2 0 33f
Xline2_1 sel2 VCC 0 line_source
Xline2_2 sel2 VCC 0 line_source
Xline2_3 sel2 VCC 0 line_source
Xline2_4 sel2 VCC 0 line_source
Xline2_5 sel2 VCC 0 line_source
Xline2_6 sel2 VCC 0 line_source
Csel3 sel3 0 33f
Xline3_1 sel3 VCC 0 line_source
Xline3_2 sel3 VCC 0 line_source
Xline3_3 sel3 VCC 0 line_source
Xline3_4 sel3 VCC 0 line_source
Xline3_5 sel3 VCC 0 line_source
Xline3_6 sel3 VCC 0 line_source
Csel4 sel4 0 33f
Xline4_1 sel4 VCC 0 line_source
Xline4_2 sel4 VCC 0 line_source
Xline4_3 sel4 VCC 0 line_source
Xline4_4 sel4 VCC 0 line_source
Xline4_5 sel4 VCC 0 line_source
Xline4_6 sel4 VCC 0 line_source
Csel5 sel5 0 33f
Xline5_1 sel5 VCC 0 line_source
Xline5_2 sel5 VCC 0 line_source
Xline5_3 sel5 VCC 0 line_source
Xline5_4 sel5 VCC 0 line_source
Xline5_5 sel5 VCC 0 line_source
Xline5_6 sel5 VCC 0 line_source
Csel6 sel6 0 33f
Xline6_1 sel6 VCC 0 line_source
Xline6_2 sel6 VCC 0 line_source
Xline6_3 sel6 VCC 0 line_source
Xline6_4 sel6 VCC 0 line_source
Xline6_5 sel6 VCC 0 line_source
Xline6_6 sel6 VCC 0 line_source
Csel7 sel7 0 33f
Xline7_1 sel7 VCC 0 line_source
Xline7_2 sel7 VCC 0 line_source
Xline7_3 sel7 VCC 0 line_source
Xline7_4 sel7 VCC 0 line_source
Xline7_5 sel7 VCC 0 line_source
Xline7_6 sel7 VCC 0 line_source
Csel8 sel8 0 33f
Xline8_1 sel8 VCC 0 line_source
Xline8_2 sel8 VCC 0 line_source
Xline8_3 sel8 VCC 0 line_source
Xline8_4 sel8 VCC 0 line_source
Xline8_5 sel8 VCC 0 line_source
Xline8_6 sel8 VCC 0 line_source

.control
set num_threads=1

* Measure the loop gain at the final supply
op
ac dec 20 1e3 1e10
let loop = -v(VSH)/v(VSHR)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let ugf = 0
meas ac loopdc find loopdb at=1e3
meas ac ugf when loopdb=0 fall=1
let margin = -999
if ugf > 0
  meas ac phaseugf find loopphase at=ugf
  let margin = 180 + phaseugf
end
echo "servo: dc loop gain $&loopdc dB, crossover $&ugf Hz"
echo "servo_phase_margin_deg = $&margin"

* Run the start-up and the step
echo "servo: supply ramp and step"
tran 0.5n 3u
let error = v(SREP)-v(xbias.VBL)
meas tran errfinal find error at=1.95u
meas tran imin min i(Vcc) from=0 to=1.95u
meas tran isettled find i(Vcc) at=1.95u
let finalerror = 1000*abs(errfinal)
let peak = -1000*imin
let settled = -1000*isettled
echo "servo_final_error_mv = $&finalerror"
echo "servo_peak_supply_ma = $&peak"
echo "servo_settled_supply_ma = $&settled"

* Settle after the supply step
meas tran errend find error at=2.99u
let deviation = abs(error-errend)

* Settling counts from the step to the last time the error is 1 mV off its final value.
let tsettle = 0
meas tran tsettle when deviation=1m fall=last from=2u to=2.99u
let settle = 1e9*(tsettle-2u)
if tsettle = 0
  let settle = 0
end
echo "servo_settle_ns = $&settle"
.endc
.end
