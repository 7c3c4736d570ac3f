column pair read, drover-rom plane

* power the bench
vsupply vcc 0 {vdd}

* set VBS from a unit-source replica
ivbs vcc vbs {3*iref}
xvbs vbs vbs vbs_emitter 0 npn13G2 Nx=1
xrvbs vbs_emitter 0 0 rppd w=1e-6 l=6.15e-6 b=0
cvbs vbs 0 1p

* set the selected word-line level from a follower replica, two Nx=10 at 0.45 mA each
xwlref1 vcc vcc wlref 0 npn13G2 Nx=10
xwlref2 vcc vcc wlref 0 npn13G2 Nx=10
iwlref wlref 0 {9*iref}

* set VBL from a line-source replica at 0.6 mA
ivbl vcc vbl {6*iref}
xvbl vbl vbl 0 line_source

* stand in for VPU, VSA and the other two planes' cell current
bpu vpu_drive 0 v=v(wlref)-0.15
vpu_meter vpu_drive vpu 0
bsa vsa_drive 0 v=v(vcc)-0.10
vsa_meter vsa_drive vsa 0
iplanes rail 0 {12*iref}

* shape the edges, 20 ps from 20 to 80 %
vcolumn0 select_column0 0 pwl(0 0 383.5p 0 416.5p 1 1583.5p 1 1616.5p 0)
vcolumn7 select_column7 0 pwl(0 1 383.5p 1 416.5p 0 1583.5p 0 1616.5p 1)
vrow3 select_row3 0 pwl(0 1 783.5p 1 816.5p 0 1183.5p 0 1216.5p 1)
vrow4 select_row4 0 pwl(0 0 783.5p 0 816.5p 1 1183.5p 1 1216.5p 0)

* drive the word lines through 100 ohm onto 33 fF
bwl3 wl3_drive 0 v=v(wlref)-0.3+0.3*v(select_row3)
rwl3 wl3_drive wl3 100
cwl3 wl3 0 33f
bwl4 wl4_drive 0 v=v(wlref)-0.3+0.3*v(select_row4)
rwl4 wl4_drive wl4 100
cwl4 wl4 0 33f
bwl_idle wl_idle_drive 0 v=v(wlref)-0.3
rwl_idle wl_idle_drive wl_idle 100
cwl_idle wl_idle 0 33f

* drive the column selects through 100 ohm onto 33 fF
bsel0 sel0_drive 0 v=v(vbl)-0.3+0.3*v(select_column0)
rsel0 sel0_drive sel0 100
csel0 sel0 0 33f
bsel7 sel7_drive 0 v=v(vbl)-0.3+0.3*v(select_column7)
rsel7 sel7_drive sel7 100
csel7 sel7 0 33f
bsel_idle sel_idle_drive 0 v=v(vbl)-0.3
rsel_idle sel_idle_drive sel_idle 100
csel_idle sel_idle 0 33f

* store 00010000 in column 0 and 11101111 in column 7, row 0 first
xcell_0_0 wl_idle l0 rail 0 rom_cell
xcell_1_0 wl_idle l0 rail 0 rom_cell
xcell_2_0 wl_idle l0 rail 0 rom_cell
xcell_3_0 wl3 h0 rail 0 rom_cell
xcell_4_0 wl4 l0 rail 0 rom_cell
xcell_5_0 wl_idle l0 rail 0 rom_cell
xcell_6_0 wl_idle l0 rail 0 rom_cell
xcell_7_0 wl_idle l0 rail 0 rom_cell
xcell_0_7 wl_idle h7 rail 0 rom_cell
xcell_1_7 wl_idle h7 rail 0 rom_cell
xcell_2_7 wl_idle h7 rail 0 rom_cell
xcell_3_7 wl3 l7 rail 0 rom_cell
xcell_4_7 wl4 h7 rail 0 rom_cell
xcell_5_7 wl_idle h7 rail 0 rom_cell
xcell_6_7 wl_idle h7 rail 0 rom_cell
xcell_7_7 wl_idle h7 rail 0 rom_cell

* add the line sources, pull-ups and bit-line wires of all eight columns
xsource_h0 sel0 h0 0 line_source
xpullup_h0 vpu h0 dh 0 pullup
cwire_h0 h0 0 10f
xsource_l0 sel0 l0 0 line_source
xpullup_l0 vpu l0 dl 0 pullup
cwire_l0 l0 0 10f
xsource_h1 sel_idle h1 0 line_source
xpullup_h1 vpu h1 dh 0 pullup
cwire_h1 h1 0 10f
xsource_l1 sel_idle l1 0 line_source
xpullup_l1 vpu l1 dl 0 pullup
cwire_l1 l1 0 10f
xsource_h2 sel_idle h2 0 line_source
xpullup_h2 vpu h2 dh 0 pullup
cwire_h2 h2 0 10f
xsource_l2 sel_idle l2 0 line_source
xpullup_l2 vpu l2 dl 0 pullup
cwire_l2 l2 0 10f
xsource_h3 sel_idle h3 0 line_source
xpullup_h3 vpu h3 dh 0 pullup
cwire_h3 h3 0 10f
xsource_l3 sel_idle l3 0 line_source
xpullup_l3 vpu l3 dl 0 pullup
cwire_l3 l3 0 10f
xsource_h4 sel_idle h4 0 line_source
xpullup_h4 vpu h4 dh 0 pullup
cwire_h4 h4 0 10f
xsource_l4 sel_idle l4 0 line_source
xpullup_l4 vpu l4 dl 0 pullup
cwire_l4 l4 0 10f
xsource_h5 sel_idle h5 0 line_source
xpullup_h5 vpu h5 dh 0 pullup
cwire_h5 h5 0 10f
xsource_l5 sel_idle l5 0 line_source
xpullup_l5 vpu l5 dl 0 pullup
cwire_l5 l5 0 10f
xsource_h6 sel_idle h6 0 line_source
xpullup_h6 vpu h6 dh 0 pullup
cwire_h6 h6 0 10f
xsource_l6 sel_idle l6 0 line_source
xpullup_l6 vpu l6 dl 0 pullup
cwire_l6 l6 0 10f
xsource_h7 sel7 h7 0 line_source
xpullup_h7 vpu h7 dh 0 pullup
cwire_h7 h7 0 10f
xsource_l7 sel7 l7 0 line_source
xpullup_l7 vpu l7 dl 0 pullup
cwire_l7 l7 0 10f

* add the array rail and the sense amplifier
xrail rail vbs vcc 0 array_rail
xsense dh dl out out_n vsa vbs vcc 0 sense_amp
cwire_dh dh 0 10f
cwire_dl dl 0 10f

* load the sense amplifier with a latch input
* Each side has four repeated devices, as in the master data pair of the latch.
xlatch_1 latch_q out latch_tail 0 npn13G2 Nx=1
xlatch_2 latch_q out latch_tail 0 npn13G2 Nx=1
xlatch_3 latch_q out latch_tail 0 npn13G2 Nx=1
xlatch_4 latch_q out latch_tail 0 npn13G2 Nx=1
xlatch_n1 latch_q_n out_n latch_tail 0 npn13G2 Nx=1
xlatch_n2 latch_q_n out_n latch_tail 0 npn13G2 Nx=1
xlatch_n3 latch_q_n out_n latch_tail 0 npn13G2 Nx=1
xlatch_n4 latch_q_n out_n latch_tail 0 npn13G2 Nx=1
rlatch vcc latch_q 300
rlatch_n vcc latch_q_n 300
ilatch latch_tail 0 800u

* save only what the figures need
.save v(vcc) v(rail) v(vpu) v(vsa) v(wlref) v(vbl) v(sel0) v(sel7) v(wl3) v(wl4)
.save v(dh) v(dl) v(out) v(out_n) v(xsense.high_emitter) v(xsense.low_emitter) v(xsense.high_sink) v(xsense.low_sink)
.save v(xrail.sink) v(h0) v(xsource_h0.emitter) v(l0) v(xsource_l0.emitter) v(h1) v(xsource_h1.emitter) v(l1)
.save v(xsource_l1.emitter) v(h2) v(xsource_h2.emitter) v(l2) v(xsource_l2.emitter) v(h3) v(xsource_h3.emitter) v(l3)
.save v(xsource_l3.emitter) v(h4) v(xsource_h4.emitter) v(l4) v(xsource_l4.emitter) v(h5) v(xsource_h5.emitter) v(l5)
.save v(xsource_l5.emitter) v(h6) v(xsource_h6.emitter) v(l6) v(xsource_l6.emitter) v(h7) v(xsource_h7.emitter) v(l7)
.save v(xsource_l7.emitter)
.save i(vpu_meter) i(vsa_meter) i(vsupply)

.control
set num_threads=1
tran 1p 2000p
linearize

* read the settled differences before each edge, signed by the stored bit
let dsense = v(dh) - v(dl)
let dout = v(out) - v(out_n)
let dline = v(h0) - v(l0)
let dline7 = v(h7) - v(l7)
let sense_reads = vector(5)
let out_reads = vector(5)
let line_reads = vector(5)
let sense_reads[0] = -dsense[380]
let out_reads[0] = -dout[380]
let line_reads[0] = -dline7[380]
let sense_reads[1] = dsense[780]
let out_reads[1] = dout[780]
let line_reads[1] = dline[780]
let sense_reads[2] = -dsense[1180]
let out_reads[2] = -dout[1180]
let line_reads[2] = -dline[1180]
let sense_reads[3] = dsense[1580]
let out_reads[3] = dout[1580]
let line_reads[3] = dline[1580]
let sense_reads[4] = -dsense[1980]
let out_reads[4] = -dout[1980]
let line_reads[4] = -dline7[1980]

* find the last crossing of half the settled output after each edge
* Each crossing is preset to -1 because a failed measure keeps its old value.
let half = out_reads[1]/2
let cross_column_on = -1
meas tran cross_column_on when dout=$&half cross=last from=400p to=790p
let delay_column_on = (cross_column_on - 400e-12)*1e12
if cross_column_on < 0
  let delay_column_on = 9999
end
let half = -out_reads[2]/2
let cross_row_down = -1
meas tran cross_row_down when dout=$&half cross=last from=800p to=1190p
let delay_row_down = (cross_row_down - 800e-12)*1e12
if cross_row_down < 0
  let delay_row_down = 9999
end
let half = out_reads[3]/2
let cross_row_up = -1
meas tran cross_row_up when dout=$&half cross=last from=1200p to=1590p
let delay_row_up = (cross_row_up - 1200e-12)*1e12
if cross_row_up < 0
  let delay_row_up = 9999
end
let half = -out_reads[4]/2
let cross_column_off = -1
meas tran cross_column_off when dout=$&half cross=last from=1600p to=1990p
let delay_column_off = (cross_column_off - 1600e-12)*1e12
if cross_column_off < 0
  let delay_column_off = 9999
end
let row_step = delay_row_down
if delay_row_up > row_step
  let row_step = delay_row_up
end
let column_step = delay_column_on
if delay_column_off > column_step
  let column_step = delay_column_off
end

* find the largest Vce of the cells
let vce_max = 0
foreach vce v(rail)-v(h0) v(rail)-v(l0) v(rail)-v(h7) v(rail)-v(l7)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(h0)-v(xsource_h0.emitter) v(l0)-v(xsource_l0.emitter) v(h1)-v(xsource_h1.emitter) v(l1)-v(xsource_l1.emitter) v(h2)-v(xsource_h2.emitter) v(l2)-v(xsource_l2.emitter) v(h3)-v(xsource_h3.emitter) v(l3)-v(xsource_l3.emitter)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(h4)-v(xsource_h4.emitter) v(l4)-v(xsource_l4.emitter) v(h5)-v(xsource_h5.emitter) v(l5)-v(xsource_l5.emitter) v(h6)-v(xsource_h6.emitter) v(l6)-v(xsource_l6.emitter) v(h7)-v(xsource_h7.emitter) v(l7)-v(xsource_l7.emitter)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(dh)-v(h0) v(dl)-v(l0) v(dh)-v(h1) v(dl)-v(l1) v(dh)-v(h2) v(dl)-v(l2) v(dh)-v(h3) v(dl)-v(l3)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(dh)-v(h4) v(dl)-v(l4) v(dh)-v(h5) v(dl)-v(l5) v(dh)-v(h6) v(dl)-v(l6) v(dh)-v(h7) v(dl)-v(l7)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end
foreach vce v(out)-v(xsense.high_emitter) v(out_n)-v(xsense.low_emitter) v(xsense.high_emitter)-v(xsense.high_sink) v(xsense.low_emitter)-v(xsense.low_sink) v(vcc)-v(rail) v(rail)-v(xrail.sink)
  let vce_now = vecmax($vce)
  if vce_now > vce_max
    let vce_max = vce_now
  end
end

* find the largest pull-up Vbc
let vbc_high = vecmax(v(vpu) - v(dh))
let vbc_low = vecmax(v(vpu) - v(dl))
let vbc_max = vbc_high
if vbc_low > vbc_max
  let vbc_max = vbc_low
end

* print the figures
let sense_mv = vecmin(sense_reads)*1000
let line_mv = vecmin(line_reads)*1000
let out_mv = vecmin(out_reads)*1000
echo "column_sense_swing_mv = $&sense_mv"
echo "column_bitline_delta_mv = $&line_mv"
echo "column_out_swing_mv = $&out_mv"
echo "column_row_step_ps = $&row_step"
echo "column_col_step_ps = $&column_step"
echo "column_vce_max_v = $&vce_max"
echo "column_pullup_vbc_max_v = $&vbc_max"
.endc

.end
