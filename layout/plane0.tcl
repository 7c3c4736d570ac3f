# Bit plane 0 layout

# Read the kit's npn13G2 and the PCell devices as they are
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read build/layout/devices.gds
source build/layout/plane0_program.tcl
load plane0 -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orientation {}}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation child 0 0
}

proc tag {layer x1 y1 x2 y2 text {port 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text FreeSans 0.2um 0 0 0 c $layer
    if {$port} {port make}
}

# Substrate tap on a ring segment
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
}

# Via stack from Metal1
proc stack {top x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4}
    for {set level 1} {$level < $top} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect via$level $x1 $y1 $x2 $y2
    }
    rect [lindex $metals [expr {$top - 1}]] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Neighbouring npn13G2 cells share their substrate rings, so the pitch is the ring
# less one ring width. The ring is not centred on the device, so an upside-down
# cell shares it at 5.76 um.
set pitch_x 5.8
set pitch_y 6.21
set last_x [expr {7 * $pitch_x}]
set left -5.9
set trunk 44.2
set pullup_high [expr {-$pitch_y}]
set pullup_low [expr {-2 * $pitch_y}]
set source_high [expr {-3 * $pitch_y}]
set source_low [expr {$source_high - 5.76}]
set resistor_row [expr {$source_low - 6.065}]
set bottom [expr {$resistor_row - 3.0}]
set line_top [expr {7 * $pitch_y + 0.5}]
set sense 52.5
set right 81.5
set dh_x [expr {$sense - 4.2}]
set dl_x [expr {$sense - 5.2}]

# Place the cells and program each emitter onto its line
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch_x}]
        place npn13G2 $x $y
        set line [expr {[lindex $program $row $column] eq "H" ? $x - 0.8 : $x + 0.8}]
        rect via2 [expr {$line - 0.1}] [expr {$y - 0.305}] [expr {$line + 0.1}] [expr {$y + 0.305}]
    }

    # Draw the word line and the rail
    rect m1 $left [expr {$y - 1.26}] [expr {$last_x + 0.975}] [expr {$y - 1.02}]
    rect m1 -5.2 [expr {$y + 1.01}] [expr {$last_x + 0.925}] [expr {$y + 1.8}]
    rect via1 -5.15 [expr {$y + 1.06}] -4.25 [expr {$y + 1.75}]
}
rect m2 -5.2 1.01 -4.2 [expr {7 * $pitch_y + 1.8}]

# Place the pull-ups, sources and resistors
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$column * $pitch_x}]
    foreach {y line} [list $pullup_high [expr {$x - 0.8}] $pullup_low [expr {$x + 0.8}]] {
        place npn13G2 $x $y
        rect via2 [expr {$line - 0.1}] [expr {$y - 0.305}] [expr {$line + 0.1}] [expr {$y + 0.305}]
        rect via1 [expr {$x - 0.72}] [expr {$y + 1.03}] [expr {$x + 0.72}] [expr {$y + 1.23}]
    }
    place npn13G2 $x $source_high
    place npn13G2 $x $source_low v
    place rppd_source [expr {$x - 2.4}] $resistor_row
    place rppd_source [expr {$x + 0.4}] $resistor_row

    # Wire the high source
    set y $source_high
    rect m2 [expr {$x - 0.95}] [expr {$y + 1.01}] [expr {$x - 0.1}] [expr {$y + 1.72}]
    rect via1 [expr {$x - 0.85}] [expr {$y + 1.03}] [expr {$x - 0.15}] [expr {$y + 1.23}]
    rect via2 [expr {$x - 0.9}] [expr {$y + 1.05}] [expr {$x - 0.7}] [expr {$y + 1.66}]
    rect m2 [expr {$x + 0.9}] [expr {$y - 0.785}] [expr {$x + 1.6}] [expr {$y - 0.385}]
    rect m2 [expr {$x + 1.2}] [expr {$resistor_row + 1.405}] [expr {$x + 1.6}] [expr {$y - 0.385}]
    rect m2 [expr {$x + 1.1}] [expr {$resistor_row + 1.405}] [expr {$x + 1.81}] [expr {$resistor_row + 1.705}]
    rect via1 [expr {$x + 1.15}] [expr {$resistor_row + 1.455}] [expr {$x + 1.76}] [expr {$resistor_row + 1.655}]

    # Wire the low source, drawn upside down
    set y $source_low
    rect m2 [expr {$x + 0.1}] [expr {$y - 1.72}] [expr {$x + 0.95}] [expr {$y - 1.01}]
    rect via1 [expr {$x + 0.15}] [expr {$y - 1.23}] [expr {$x + 0.85}] [expr {$y - 1.03}]
    rect via2 [expr {$x + 0.7}] [expr {$y - 1.66}] [expr {$x + 0.9}] [expr {$y - 1.05}]
    rect m2 [expr {$x - 1.1}] [expr {$resistor_row + 1.405}] [expr {$x - 0.42}] $y
    rect via1 [expr {$x - 1.08}] [expr {$resistor_row + 1.455}] [expr {$x - 0.47}] [expr {$resistor_row + 1.655}]

    # Join the source bases to the select line
    foreach y [list [expr {$source_high - 1.26}] [expr {$source_low + 1.02}]] {
        rect m1 [expr {$x - 2.25}] $y [expr {$x - 0.975}] [expr {$y + 0.24}]
        rect via1 [expr {$x - 2.1}] [expr {$y + 0.02}] [expr {$x - 1.9}] [expr {$y + 0.22}]
    }
    rect m2 [expr {$x - 2.15}] $bottom [expr {$x - 1.85}] [expr {$source_high - 1.02}]

    # Run the high and low lines
    rect m3 [expr {$x - 1.0}] [expr {$source_high + 1.01}] [expr {$x - 0.6}] $line_top
    rect m3 [expr {$x + 0.6}] [expr {$source_low - 1.72}] [expr {$x + 1.0}] $line_top
}

# Draw the pull-up bases, data lines and ground bus
foreach y [list $pullup_high $pullup_low] {
    rect m1 $left [expr {$y - 1.26}] [expr {$last_x + 0.975}] [expr {$y - 1.02}]
    rect via1 -5.15 [expr {$y - 1.24}] -4.85 [expr {$y - 1.04}]
}
rect m2 -5.2 [expr {$pullup_low - 1.26}] -4.8 [expr {$pullup_high - 1.02}]
rect m2 -1.0 [expr {$pullup_high + 1.03}] [expr {$dh_x + 0.6}] [expr {$pullup_high + 1.63}]
rect m2 -1.0 [expr {$pullup_low + 1.03}] [expr {$dl_x - 0.7}] [expr {$pullup_low + 1.63}]
rect m1 -3.15 [expr {$resistor_row - 2.6}] $right [expr {$resistor_row - 0.13}]

# Tap every ring segment onto the ground trunk
set segments {}
for {set row 0} {$row <= 8} {incr row} {
    lappend segments [expr {$row * $pitch_y - 2.88}]
}
lappend segments [expr {$pullup_high - 2.88}] [expr {$pullup_low - 2.88}] [expr {$source_high - 2.88}] [expr {$source_low - 3.33}]
foreach y $segments {
    tap -3.15 [expr {$last_x + 3.15}] $y
    rect m1 [expr {$last_x + 3.0}] [expr {$y - 0.13}] [expr {$trunk + 0.95}] [expr {$y + 0.13}]
    stack 3 [expr {$trunk + 0.1}] [expr {$y - 0.1}] [expr {$trunk + 0.9}] [expr {$y + 0.1}]
}
rect m3 $trunk [expr {$resistor_row - 2.6}] [expr {$trunk + 1.0}] [expr {8 * $pitch_y - 2.6}]
stack 3 [expr {$trunk + 0.1}] [expr {$resistor_row - 2.4}] [expr {$trunk + 0.9}] [expr {$resistor_row - 0.4}]

# Place the sense amplifier in matched columns with dummies at both ends
set pair_row -9.5
set load_row -4.5
set series_row -14.9
set sink_row -19.9
set columns [list 0.925 8.575 16.225 23.875]
foreach offset $columns {
    set x [expr {$sense + $offset}]
    place npn13G2_x2 [expr {$x - 0.925}] $pair_row
    place rppd_load [expr {$x - 1.0}] $load_row
    place rppd_series [expr {$x - 1.0}] $series_row
    place npn13G2 $x $sink_row
    place rppd_sink [expr {$x - 0.5}] $resistor_row
}
lassign [lmap offset $columns {expr {$sense + $offset}}] dummy_left high low dummy_right

# Ground every terminal of the dummies
foreach x [list $dummy_left $dummy_right] {
    foreach {y width strip} [list $pair_row 1.85 0.44 $sink_row 0.925 0.24] {
        set strap [expr {$x - $width - 0.675}]
        rect m1 $strap [expr {$y - 2.88}] [expr {$strap + 0.4}] [expr {$y + 1.02 + $strip}]
        rect m1 $strap [expr {$y - 1.26}] [expr {$x - $width + 0.1}] [expr {$y - 1.02}]
        rect m1 $strap [expr {$y + 1.02}] [expr {$x - $width + 0.1}] [expr {$y + 1.02 + $strip}]
        rect m2 $strap [expr {$y - 0.3}] [expr {$x - $width + 0.1}] [expr {$y + 0.3}]
        rect via1 [expr {$strap + 0.1}] [expr {$y - 0.1}] [expr {$strap + 0.3}] [expr {$y + 0.1}]
    }
    rect m1 [expr {$x - 0.98}] [expr {$pair_row + 3.2}] [expr {$x + 0.98}] [expr {$load_row + 3.245}]
    rect m1 [expr {$x - 0.98}] [expr {$series_row - 0.43}] [expr {$x + 0.98}] [expr {$pair_row - 2.75}]
    rect m1 [expr {$x - 0.48}] [expr {$resistor_row - 0.13}] [expr {$x + 0.48}] [expr {$resistor_row + 6.58}]
    tap [expr {$x - 3.0}] [expr {$x + 3.0}] [expr {$pair_row + 3.33}]
}

# Tap the rings and strap them to the ground bus
tap [expr {$sense - 3.15}] [expr {$sense + 27.95}] [expr {$pair_row - 2.88}]
foreach x $columns {
    tap [expr {$sense + $x - 3.15}] [expr {$sense + $x + 3.15}] [expr {$sink_row - 2.88}]
}
rect m1 [expr {$sense - 2.9}] [expr {$sink_row - 3.01}] [expr {$sense + 27.0}] [expr {$sink_row - 2.75}]
rect m1 [expr {$sense - 2.9}] [expr {$resistor_row - 0.5}] [expr {$sense - 2.3}] [expr {$pair_row - 2.75}]

# Wire VCC, the loads and the outputs
rect m2 [expr {$high - 0.98}] [expr {$load_row + 2.945}] $right [expr {$load_row + 4.145}]
foreach x [list $high $low] {
    rect via1 [expr {$x - 0.9}] [expr {$load_row + 2.995}] [expr {$x + 0.9}] [expr {$load_row + 3.195}]
    rect m1 [expr {$x - 1.85}] [expr {$pair_row + 1.02}] [expr {$x + 1.85}] [expr {$pair_row + 2.5}]
    rect m1 [expr {$x - 0.6}] [expr {$pair_row + 1.02}] [expr {$x + 0.6}] [expr {$load_row - 0.13}]
}
stack 4 [expr {$high + 1.0}] [expr {$pair_row + 1.1}] [expr {$high + 1.6}] [expr {$pair_row + 1.5}]
rect m4 [expr {$high + 1.0}] [expr {$pair_row + 1.05}] $right [expr {$pair_row + 1.55}]
stack 4 [expr {$low + 1.0}] [expr {$pair_row + 2.1}] [expr {$low + 1.6}] [expr {$pair_row + 2.5}]
rect m4 [expr {$low + 1.0}] [expr {$pair_row + 2.05}] $right [expr {$pair_row + 2.55}]

# Join the pair and sink bases
foreach {y left_end right_end} [list $pair_row [expr {$high - 1.9}] [expr {$low + 1.9}] $sink_row [expr {$high - 0.975}] [expr {$low + 0.975}]] {
    rect m1 $left_end [expr {$y - 1.26}] $right_end [expr {$y - 1.02}]
    set middle [expr {($high + $low) / 2}]
    stack 4 [expr {$middle - 0.2}] [expr {$y - 1.34}] [expr {$middle + 0.2}] [expr {$y - 0.94}]
    rect m4 [expr {$middle - 0.25}] [expr {$y - 1.39}] $right [expr {$y - 0.89}]
}

# Wire the emitter nodes and sinks
foreach x [list $high $low] {
    rect m2 [expr {$x + 1.15}] [expr {$sink_row + 0.95}] [expr {$x + 1.85}] $pair_row
    rect m2 [expr {$x - 0.6}] [expr {$series_row + 0.965}] [expr {$x + 1.85}] [expr {$series_row + 1.365}]
    rect via1 [expr {$x - 0.5}] [expr {$series_row + 1.065}] [expr {$x + 0.93}] [expr {$series_row + 1.265}]
    rect m1 [expr {$x + 0.8}] [expr {$sink_row + 0.95}] [expr {$x + 1.95}] [expr {$sink_row + 1.31}]
    rect via1 [expr {$x + 1.2}] [expr {$sink_row + 1.03}] [expr {$x + 1.81}] [expr {$sink_row + 1.23}]
    rect m2 [expr {$x - 0.35}] [expr {$resistor_row + 6.28}] [expr {$x + 0.35}] $sink_row
    rect via1 [expr {$x - 0.305}] [expr {$resistor_row + 6.33}] [expr {$x + 0.305}] [expr {$resistor_row + 6.53}]
}

# Bring DH on Metal2 and DL on Metal3 to the series resistors
rect m2 $dh_x [expr {$series_row - 0.48}] [expr {$dh_x + 0.6}] [expr {$pullup_high + 1.63}]
rect m2 $dh_x [expr {$series_row - 0.48}] [expr {$high + 0.15}] [expr {$series_row - 0.08}]
rect via1 [expr {$high - 0.93}] [expr {$series_row - 0.38}] [expr {$high + 0.1}] [expr {$series_row - 0.18}]
rect via2 [expr {$dl_x - 1.8}] [expr {$pullup_low + 1.08}] [expr {$dl_x - 0.78}] [expr {$pullup_low + 1.58}]
rect m3 [expr {$dl_x - 1.85}] [expr {$pullup_low + 1.03}] [expr {$dl_x + 0.6}] [expr {$pullup_low + 1.63}]
rect m3 $dl_x [expr {$series_row - 1.05}] [expr {$dl_x + 0.6}] [expr {$pullup_low + 1.63}]
rect m3 $dl_x [expr {$series_row - 1.05}] [expr {$low + 0.15}] [expr {$series_row - 0.45}]
rect m2 [expr {$low - 0.98}] [expr {$series_row - 1.05}] [expr {$low + 0.15}] [expr {$series_row - 0.13}]
rect via2 [expr {$low - 0.93}] [expr {$series_row - 1.0}] [expr {$low + 0.1}] [expr {$series_row - 0.8}]
rect via1 [expr {$low - 0.93}] [expr {$series_row - 0.38}] [expr {$low + 0.1}] [expr {$series_row - 0.18}]

# Name the lines that benches probe
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$column * $pitch_x}]
    tag m3 [expr {$x - 1.0}] [expr {$line_top - 0.4}] [expr {$x - 0.6}] $line_top H$column
    tag m3 [expr {$x + 0.6}] [expr {$line_top - 0.4}] [expr {$x + 1.0}] $line_top L$column
}
tag m2 -1.0 [expr {$pullup_high + 1.03}] -0.6 [expr {$pullup_high + 1.63}] DH
tag m2 -1.0 [expr {$pullup_low + 1.03}] -0.6 [expr {$pullup_low + 1.63}] DL

# Label the ports in subcircuit order
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$row * $pitch_y}]
    tag m1 $left [expr {$y - 1.26}] [expr {$left + 0.3}] [expr {$y - 1.02}] WL$row 1
}
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$column * $pitch_x}]
    tag m2 [expr {$x - 2.15}] $bottom [expr {$x - 1.85}] [expr {$bottom + 0.3}] SEL$column 1
}
tag m1 $left [expr {$pullup_high - 1.26}] [expr {$left + 0.3}] [expr {$pullup_high - 1.02}] VPU 1
tag m4 [expr {$right - 0.3}] [expr {$pair_row - 1.39}] $right [expr {$pair_row - 0.89}] VSA 1
tag m2 -5.2 [expr {7 * $pitch_y + 1.5}] -4.2 [expr {7 * $pitch_y + 1.8}] RAIL 1
tag m4 [expr {$right - 0.3}] [expr {$sink_row - 1.39}] $right [expr {$sink_row - 0.89}] VBS 1
tag m4 [expr {$right - 0.3}] [expr {$pair_row + 1.05}] $right [expr {$pair_row + 1.55}] OUT 1
tag m4 [expr {$right - 0.3}] [expr {$pair_row + 2.05}] $right [expr {$pair_row + 2.55}] OUT_N 1
tag m2 [expr {$right - 0.3}] [expr {$load_row + 2.945}] $right [expr {$load_row + 4.145}] VCC 1
tag m1 [expr {$right - 0.3}] [expr {$resistor_row - 2.6}] $right [expr {$resistor_row - 0.13}] GND 1

# Write the GDS
select top cell
puts "plane0: [box width] by [box height] um"
gds write build/layout/plane0.gds
quit -noprompt
