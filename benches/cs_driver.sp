* cs_driver select level and settling

* supply and bias stand-ins
* VBS is buffered so that the unit sources' base current cannot pull it down
VCC vcc 0 {vdd}
IBS vcc vbsref {3*iref}
XQBS vbsref vbsref ebs 0 npn13G2 Nx=1
XRBS ebs 0 0 rppd w=1e-6 l=6.15e-6 m=1 b=0
EBS vbs 0 vbsref 0 1
VREF vref vcc -0.15
VLOW low vcc -0.3

* start the bias replica near its level, the fast_hot operating point fails from zero
.nodeset v(vbsref)=1.3

* VBL from a replica line source at 0.6 mA
IBL vcc vbl {6*iref}
XQBL vbl vbl ebl 0 npn13G2 Nx=1
XRBL ebl 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0

* column address pin: selected at DC, deselected at 0.3 ns, selected at 2.3 ns, deselected at 4.3 ns
VA pa vcc pulse(-0.3 0 0.3n 33p 33p 1.967n 4n)
VAN pan vcc pulse(0 -0.3 0.3n 33p 33p 1.967n 4n)
RA pa a 100
RAN pan an 100
XBUF a an y yn vbs vcc 0 addr_buffer
CY y 0 10f
CYN yn 0 10f

* column gate under test and three more gates on the same address line
XGATE y low low in vref vbs vcc 0 nor3
XFAN1 y low low fan1 vref vbs vcc 0 nor3
XFAN2 yn low low fan2 vref vbs vcc 0 nor3
XFAN3 yn low low fan3 vref vbs vcc 0 nor3

* driver under test, select line wire and six line sources
XDRV in sel vsh vbs vcc 0 cs_driver
VSH vsh 0 1.0
CSEL sel 0 33f
XL1 lc1 sel le1 0 npn13G2 Nx=1
XRL1 le1 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
XL2 lc sel le2 0 npn13G2 Nx=1
XRL2 le2 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
XL3 lc sel le3 0 npn13G2 Nx=1
XRL3 le3 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
XL4 lc sel le4 0 npn13G2 Nx=1
XRL4 le4 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
XL5 lc sel le5 0 npn13G2 Nx=1
XRL5 le5 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
XL6 lc sel le6 0 npn13G2 Nx=1
XRL6 le6 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
VLC1 lc1 0 0.75
VLC lc 0 0.75

.control
set num_threads=1

* find VSH for SEL = VBL in the selected state
* SEL falls as VSH rises, so bisect between 0.6 and 1.8 V for 24 steps
let low_vsh = 0.6
let high_vsh = 1.8
let vsh_set = 0
let step = 0
while step < 24
  let mid = (low_vsh + high_vsh) / 2
  alter VSH dc = mid
  op
  if v(sel) > v(vbl)
    let low_vsh = mid
  else
    let high_vsh = mid
  end
  let step = step + 1
end
let vsh_set = (low_vsh + high_vsh) / 2
alter VSH dc = vsh_set
echo "servo stand-in done, VSH $&vsh_set V"

* select, deselect and select again
save v(vcc) v(in) v(sel) v(vbl) i(VLC1)
tran 1p 6.3n
let error_mv = (v(sel) - v(vbl)) * 1000
let threshold = v(vcc)[0] - 0.15

* preset every measure so that a failed one shows
let missing = 1e6
let t_select = missing
let sel_60 = missing
let sel_settled = missing
let unsel_first = missing
let unsel_last = missing
let line_a = missing

* edge and levels
meas tran t_select when v(in)=threshold rise=1
let t_check = t_select + 60p
meas tran sel_60 find error_mv at=t_check
meas tran sel_settled find error_mv at=4.25n
meas tran unsel_first find error_mv at=2.25n
meas tran unsel_last find error_mv at=6.25n
meas tran line_a find i(VLC1) at=4.25n

* check every measure before reporting
let failures = 0
foreach name t_select sel_60 sel_settled unsel_first unsel_last line_a
  if $name = missing
    echo "measure $name failed"
    let failures = failures + 1
  end
end
if t_select < 2.2n
  let failures = failures + 1
end
if t_select > 2.5n
  let failures = failures + 1
end
if abs(unsel_first - unsel_last) > 5
  echo "unselected level not settled: $&unsel_first and $&unsel_last mV"
  let failures = failures + 1
end
echo "select edge at $&t_select s, $&failures measurement failures"

let cs_sel_error_mv = abs(sel_60)
let cs_sel_settled_error_mv = abs(sel_settled)
let cs_unsel_margin_mv = -unsel_last
let cs_line_ma = -line_a * 1000

* print figures only from a clean run
if failures = 0
  echo "cs_sel_error_mv = $&cs_sel_error_mv"
  echo "cs_sel_settled_error_mv = $&cs_sel_settled_error_mv"
  echo "cs_unsel_margin_mv = $&cs_unsel_margin_mv"
  echo "cs_line_ma = $&cs_line_ma"
else
  echo "no figures: measurement failures"
end
.endc

.end
