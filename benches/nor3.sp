* nor3 gate levels over all input states

* supply and bias stand-ins
* VBS is buffered because 46 unit sources draw about 55 uA of base current from it
VCC vcc 0 {vdd}
IBS vcc vbsref {3*iref}
XQBS vbsref vbsref ebs 0 npn13G2 Nx=1
XRBS ebs 0 0 rppd w=1e-6 l=6.15e-6 m=1 b=0
EBS vbs 0 vbsref 0 1
VREF vref vcc -0.15

* start the bias replica near its level, the fast_hot operating point fails from zero
.nodeset v(vbsref)=1.3

* address pins A0..A2, CML from 100 ohm with 20 ps (20 to 80 %) edges, counting 0 to 7 every 400 ps
VA0 pa0 vcc pulse(-0.3 0 0.9n 33p 33p 0.367n 0.8n)
VAN0 pan0 vcc pulse(0 -0.3 0.9n 33p 33p 0.367n 0.8n)
RA0 pa0 a0 100
RAN0 pan0 an0 100
XBUF0 a0 an0 y0 yn0 vbs vcc 0 addr_buffer
CY0 y0 0 10f
CYN0 yn0 0 10f
VA1 pa1 vcc pulse(-0.3 0 1.3n 33p 33p 0.767n 1.6n)
VAN1 pan1 vcc pulse(0 -0.3 1.3n 33p 33p 0.767n 1.6n)
RA1 pa1 a1 100
RAN1 pan1 an1 100
XBUF1 a1 an1 y1 yn1 vbs vcc 0 addr_buffer
CY1 y1 0 10f
CYN1 yn1 0 10f
VA2 pa2 vcc pulse(-0.3 0 2.1n 33p 33p 1.567n 3.2n)
VAN2 pan2 vcc pulse(0 -0.3 2.1n 33p 33p 1.567n 3.2n)
RA2 pa2 a2 100
RAN2 pan2 an2 100
XBUF2 a2 an2 y2 yn2 vbs vcc 0 addr_buffer
CY2 y2 0 10f
CYN2 yn2 0 10f

* row decoder, gate k is high at address k; X0 is the gate under test
X0 y0 y1 y2 row0 vref vbs vcc 0 nor3
XWL0 row0 wl0 vbs vcc 0 wl_driver
CWL0 wl0 0 150f
X1 yn0 y1 y2 row1 vref vbs vcc 0 nor3
XWL1 row1 wl1 vbs vcc 0 wl_driver
CWL1 wl1 0 150f
X2 y0 yn1 y2 row2 vref vbs vcc 0 nor3
XWL2 row2 wl2 vbs vcc 0 wl_driver
CWL2 wl2 0 150f
X3 yn0 yn1 y2 row3 vref vbs vcc 0 nor3
XWL3 row3 wl3 vbs vcc 0 wl_driver
CWL3 wl3 0 150f
X4 y0 y1 yn2 row4 vref vbs vcc 0 nor3
XWL4 row4 wl4 vbs vcc 0 wl_driver
CWL4 wl4 0 150f
X5 yn0 y1 yn2 row5 vref vbs vcc 0 nor3
XWL5 row5 wl5 vbs vcc 0 wl_driver
CWL5 wl5 0 150f
X6 y0 yn1 yn2 row6 vref vbs vcc 0 nor3
XWL6 row6 wl6 vbs vcc 0 wl_driver
CWL6 wl6 0 150f
X7 yn0 yn1 yn2 row7 vref vbs vcc 0 nor3
XWL7 row7 wl7 vbs vcc 0 wl_driver
CWL7 wl7 0 150f

.control
set num_threads=1
save v(vcc) v(row0) v(y0) v(y1) v(y2) v(wl0)
tran 1p 3.8n

* output drop from VCC and input Vbc, with every measure preset so that a failed one shows
let drop = v(vcc) - v(row0)
let vbc = max(max(v(y0), v(y1)), v(y2)) - v(row0)
let missing = 1e6
let failures = 0
let vbcmax = missing
meas tran vbcmax max vbc from=0.3n to=3.8n

* check the Vbc measure
* a max over an empty window comes back as 0 rather than failing
if vbcmax = missing
  let failures = failures + 1
end
if vbcmax <= 0
  let failures = failures + 1
end

* levels at the end of each state
let lowmin = 10
let lowmax = 0
let high = missing
let state = 0
while state < 8
  let tend = 0.5n + 0.4n * (state + 1) - 20p
  let level = missing
  meas tran level find drop at=tend
  if level = missing
    let failures = failures + 1
  end
  if state = 0
    let high = level
  else
    let lowmin = min(lowmin, level)
    let lowmax = max(lowmax, level)
  end
  echo "state $&state done, drop $&level V"
  let state = state + 1
end

* print figures only from a clean run
echo "$&failures measurement failures"
if failures = 0
  echo "nor3_high_v = $&high"
  echo "nor3_low_drop_min_v = $&lowmin"
  echo "nor3_low_drop_max_v = $&lowmax"
  echo "nor3_vbc_max_v = $&vbcmax"
else
  echo "no figures: measurement failures"
end
.endc

.end
