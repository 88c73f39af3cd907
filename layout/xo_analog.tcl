# xo_analog top cell: the six drawn leaves placed by the floorplan and wired
crashbackups stop
drc off
snap internal

foreach cell {xo_core gm_dac bias_gen peak_detector hyst_comparator clock_squarer} {
    gds read build/layout/$cell.gds
}
load xo_analog
set top xo_analog
source layout/draw.tcl

# Floorplan: the leaves in a column on the left, right edges on the channel, and the core
# over the DAC on the right with a short channel between them
set column_right 147.0
set core_x 171.5
set core_y 24.0
set dac_x $core_x
set dac_y 0.0
set right [expr {$core_x + 153.4}]
array set column_y {bias_gen 0.0 clock_squarer 52.8 peak_detector 77.6 hyst_comparator 154.0}

# Channel tracks on met2, power 2 um wide
array set track_x {
    VSS 149.5 VDD 152.0 IBIAS 154.4 IDAC 155.6 VBN 156.8 VBP 158.0 EN 159.2
    VPK 160.4 VTH 161.6 DET 162.8 SQ_EN 164.0 READY 165.2 CLK_OUT 166.4
}
proc half_width {net} { return [expr {$net in {VSS VDD} ? 1.0 : 0.2}] }

# Place one cell with its own origin at (x, y)
proc place {cell x y} {
    global top
    load $top
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# A leaf's port height, from its label (the leaves keep every port on their right edge)
proc port_y {cell port} {
    global column_y top
    load $cell
    box 0 0 0 0
    findlabel $port
    lassign [box values] x1 y1 x2 y2
    load $top
    set scale [cif scale out]
    return [expr {$column_y($cell) + ($y1 + $y2) / 2.0 * $scale}]
}

# Track extents, gathered while wiring
array set span {}
proc reach {net y} {
    global span
    lappend span($net) $y
}

# Port on the channel's side to its track on met3
proc to_track {net y} {
    global column_right track_x
    set h [expr {[half_width $net] > 0.5 ? 1.0 : 0.3}]
    rect m3 $column_right [expr {$y - $h}] [expr {$track_x($net) + [half_width $net]}] [expr {$y + $h}]
    via via2 $track_x($net) $y 0.28 0.28
    reach $net $y
}

# A leaf's width, from its bounding box (the column's leaves have their origin at the lower left)
proc width {cell} {
    global top
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $top
    return [expr {($x2 - $x1) * [cif scale out]}]
}

# Placement
place xo_core $core_x $core_y
place gm_dac $dac_x $dac_y
foreach cell {bias_gen clock_squarer peak_detector hyst_comparator} {
    place $cell [expr {$column_right - [width $cell]}] $column_y($cell)
}

# Leaf ports into the channel (the comparator's inputs are VPK and VTH)
foreach {cell ports} {
    bias_gen {VSS VSS IBIAS IBIAS EN EN IDAC IDAC VBN VBN VBP VBP VDD VDD}
    clock_squarer {VSS VSS SQ_EN SQ_EN READY READY CLK_OUT CLK_OUT VDD VDD}
    peak_detector {VSS VSS EN EN VBN VBN VBP VBP VPK VPK VTH VTH VDD VDD}
    hyst_comparator {VSS VSS EN EN INP VPK INN VTH VBP VBP DET DET VDD VDD}
} {
    foreach {port net} $ports {
        to_track $net [port_y $cell $port]
    }
}

# XIN from the detector and the squarer on met4 straight across to the core's XIN strap,
# which runs up the core's left edge; XIN's pin drops from the strap on met4
foreach cell {peak_detector clock_squarer} {
    set y [port_y $cell XIN]
    rect m3 [expr {$column_right - 0.5}] [expr {$y - 0.3}] [expr {$column_right + 0.9}] [expr {$y + 0.3}]
    via via3 [expr {$column_right + 0.6}] $y 0.32 0.32
    rect m4 [expr {$column_right + 0.4}] [expr {$y - 0.3}] [expr {$core_x - 1.5}] [expr {$y + 0.3}]
}
rect m4 [expr {$core_x - 3.0}] 0.0 [expr {$core_x - 1.5}] [expr {$core_y + 2.5}]

# Core pins, reached from below on met3: XOUT onto the DAC's output bus, VDD onto the
# DAC's top rail, EN down into the channel between them
set xout_x [expr {$core_x + 40.0}]
via via2 $xout_x [expr {$core_y + 8.5}] 0.28 0.28
rect m3 [expr {$xout_x - 0.3}] [expr {$dac_y + 12.76}] [expr {$xout_x + 0.3}] [expr {$core_y + 8.5}]
via via2 $xout_x [expr {$dac_y + 12.76}] 0.28 0.28
via via3 $xout_x [expr {$dac_y + 12.76}] 0.32 0.32
rect m4 [expr {$xout_x - 0.5}] 0.0 [expr {$xout_x + 0.5}] [expr {$dac_y + 12.96}]

set vdd_x [expr {$core_x + 56.6}]
via via2 $vdd_x [expr {$core_y + 8.21}] 0.28 0.28
rect m3 [expr {$vdd_x - 0.5}] [expr {$dac_y + 15.25}] [expr {$vdd_x + 0.5}] [expr {$core_y + 8.21}]
via via2 $vdd_x [expr {$dac_y + 15.25}] 0.28 0.28
via via1 $vdd_x [expr {$dac_y + 15.25}]

set en_x [expr {$core_x + 93.5}]
set en_y 20.0
set en_turn [expr {$core_x + 10.0}]
via via1 $en_x [expr {$core_y + 5.9}]
via via2 $en_x [expr {$core_y + 5.9}] 0.28 0.28
rect m3 [expr {$en_x - 0.3}] [expr {$en_y - 0.2}] [expr {$en_x + 0.3}] [expr {$core_y + 5.9}]
via via3 $en_x $en_y 0.32 0.32
rect m4 $en_turn [expr {$en_y - 0.2}] $en_x [expr {$en_y + 0.2}]
via via3 $en_turn $en_y 0.32 0.32
rect m3 $track_x(EN) [expr {$en_y - 0.2}] $en_turn [expr {$en_y + 0.2}]
via via2 $track_x(EN) $en_y 0.28 0.28
reach EN $en_y

# RB to LS inside the core on met4
foreach x {1.825 65.605} {
    set y [expr {$core_y + 6.4}]
    if {$x < 10} { via via1 [expr {$core_x + $x}] $y }
    via via2 [expr {$core_x + $x}] $y 0.28 0.28
    rect m3 [expr {$core_x + $x - 0.35}] [expr {$y - 0.35}] [expr {$core_x + $x + 0.35}] [expr {$y + 0.35}]
    via via3 [expr {$core_x + $x}] $y 0.32 0.32
}
rect m4 [expr {$core_x + 1.6}] [expr {$core_y + 6.2}] [expr {$core_x + 65.8}] [expr {$core_y + 6.6}]
box [um [expr {$core_x + 30.0}]] [um [expr {$core_y + 6.2}]] [um [expr {$core_x + 31.0}]] [um [expr {$core_y + 6.6}]]
label LS c m4

# DAC reference from bias_gen, and the DAC's and core's supplies from the channel
rect m3 $track_x(IDAC) [expr {$dac_y + 14.25}] [expr {$dac_x + 8.85}] [expr {$dac_y + 14.65}]
via via2 $track_x(IDAC) [expr {$dac_y + 14.45}] 0.28 0.28
via via2 [expr {$dac_x + 8.65}] [expr {$dac_y + 14.45}] 0.28 0.28
via via1 [expr {$dac_x + 8.65}] [expr {$dac_y + 14.45}]
reach IDAC [expr {$dac_y + 14.45}]

foreach {net x y} [list VDD [expr {$dac_x + 1.5}] [expr {$dac_y + 15.25}] VSS [expr {$dac_x + 1.5}] [expr {$dac_y + 0.35}] \
        VSS [expr {$core_x - 2.5}] [expr {$core_y + 0.7}]] {
    rect m3 $track_x($net) [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $track_x($net) $y 0.28 0.28
    via via2 $x $y 0.28 0.28
    via via1 $x $y
    reach $net $y
}

# CODE inputs from the DAC's PMOS gate contacts up into the channel and out on the right
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$dac_x + 118.345 + 2.2 * $bit}]
    set y [expr {$dac_y + 17.0 + 1.2 * $bit}]
    via via1 $x [expr {$dac_y + 9.8}]
    rect m2 [expr {$x - 0.14}] [expr {$dac_y + 9.8}] [expr {$x + 0.14}] $y
    via via2 $x $y 0.28 0.28
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    box [um [expr {$right - 0.5}]] [um [expr {$y - 0.2}]] [um $right] [um [expr {$y + 0.2}]]
    label CODE$bit c m3
    port make
}

# Pins on the bottom edge: the channel's tracks run down to it
foreach net {VSS VDD IBIAS EN DET SQ_EN READY CLK_OUT} {
    reach $net 0.0
}
foreach net [array names track_x] {
    set ys [lsort -real $span($net)]
    set w [half_width $net]
    set x $track_x($net)
    set bottom [expr {[lindex $ys 0] == 0.0 || $w > 0.5 ? [lindex $ys 0] : [lindex $ys 0] - 0.2}]
    rect m2 [expr {$x - $w}] $bottom [expr {$x + $w}] [expr {[lindex $ys end] + 0.2}]
    if {[lindex $ys 0] == 0.0} {
        box [um [expr {$x - $w}]] 0 [um [expr {$x + $w}]] [um 0.5]
        label $net c m2
        port make
    } else {
        box [um [expr {$x - $w}]] [um [lindex $ys 0]] [um [expr {$x + $w}]] [um [expr {[lindex $ys 0] + 0.4}]]
        label $net c m2
    }
}
foreach {net x1 x2} [list XIN [expr {$core_x - 3.0}] [expr {$core_x - 1.5}] XOUT [expr {$xout_x - 0.5}] [expr {$xout_x + 0.5}]] {
    box [um $x1] 0 [um $x2] [um 0.5]
    label $net c m4
    port make
}

# Write
select top cell
puts "xo_analog bbox [box values]"
file mkdir build/layout
gds write build/layout/xo_analog.gds
lef write build/layout/xo_analog.lef
quit -noprompt
