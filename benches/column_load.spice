* select-line loads of the block benches

* one column's loads in three planes: each line source on its own line, held by a pull-up into a sense amplifier
.subckt column_load sel vpu dh0 dl0 dh1 dl1 dh2 dl2 gnd
xsource_h0 sel h0 gnd line_source
xpullup_h0 vpu h0 dh0 gnd pullup
xsource_l0 sel l0 gnd line_source
xpullup_l0 vpu l0 dl0 gnd pullup
xsource_h1 sel h1 gnd line_source
xpullup_h1 vpu h1 dh1 gnd pullup
xsource_l1 sel l1 gnd line_source
xpullup_l1 vpu l1 dl1 gnd pullup
xsource_h2 sel h2 gnd line_source
xpullup_h2 vpu h2 dh2 gnd pullup
xsource_l2 sel l2 gnd line_source
xpullup_l2 vpu l2 dl2 gnd pullup
cwire_h0 h0 gnd 10f
cwire_l0 l0 gnd 10f
cwire_h1 h1 gnd 10f
cwire_l1 l1 gnd 10f
cwire_h2 h2 gnd 10f
cwire_l2 l2 gnd 10f
.ends column_load
