# peak_detector layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load peak_detector

set top peak_detector
source layout/draw.tcl

# Magic extracts a snake 2.7 to 3.4 um shorter than the sum of its segments,
# so the segments are lengthened to land on the schematic's L
proc segment {length count} { return [format %.3f [expr {($length + 3.68 - 0.086 * ($count - 1)) / $count}]] }
proc res_term {count} { return [expr {($count - 1) / 2.0 * 0.83}] }
proc res_ring {count} { return [expr {[res_term $count] + 0.175 + 0.65}] }

# Stacked vias with a met3 pad large enough for its minimum area
proc stack13 {x y} {
    via via1 $x $y
    via via2 $x $y 0.28 0.28
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc stack24 {x y} {
    via via2 $x $y 0.28 0.28
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y 0.32 0.32
}

# Horizontal and vertical wires of a given width about a centre line
proc hwire {layer x1 x2 y {width 0.4}} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 {width 0.2}} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Substrate tap strip with its met1
proc tap_strip {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
    mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.13}] [expr {$y1 - 0.06}] [expr {$x2 + 0.13}] [expr {$y2 + 0.06}]
}

# Floorplan
set right_edge 94.5
set rail_top 1.4
set base 15.5
set column_right 24.3
set col2 25.5
set col3 67.5

# Port lines on met3, bottom to top
set en_y 3.7
set vbn_y 6.25
set vdd_lines {7.6 9.8}
set vbp_y 11.3
set g_y 16.5

# Buses on met2 between the two device rows
set vth_bus 6.6
set vpk_bus 7.3
set enb_bus 8.0
set vb_bus 8.7

# VSS rail along the bottom, with the column's tap strips
rect m1 0 0 [expr {$right_edge - 1.7}] $rail_top
tap_strip 0.33 0.53 [expr {$right_edge - 2.0}] 0.87
tap_strip 0.33 0.87 0.67 68.3
tap_strip 23.83 0.87 24.17 68.3

# Sink column: every unit W = 2, L = 16, gate contact on top. Units 1 to 4 form MFSINK1 to 4 in series and R is
# MRSINK, placed so that each group's centroid is the column's centre, with a dummy at each end.
set sink_x 11.5
set sink_y0 3.5
set sink_pitch 3.0
set order {D 4 3 R 2 1 1 2 R 3 4 4 3 R 2 1 1 2 R 3 4 D}
array set left_net {1 FS1 2 FS1 3 FS3 4 FS3 R VSS D VSS}
array set right_net {1 VPK 2 FS2 3 FS2 4 VSS R VTH D VSS}
array set track_x {FS1 2.5 FS3 1.5 FS2 20.6 VPK 21.6 VTH 22.6}
array set track_lo {}
array set track_hi {}

set index 0
foreach kind $order {
    set y [expr {$sink_y0 + $index * $sink_pitch}]
    device sky130_fd_pr__nfet_01v8 $sink_x $y w 2 l 16 nf 1 guard 0 botc 0
    set stub [expr {$y - 0.2}]

    # source and drain out to their tracks on met1
    foreach side {left right} strip [list [expr {$sink_x - 8.145}] [expr {$sink_x + 8.145}]] {
        set net [set ${side}_net($kind)]
        if {$net eq "VSS"} {
            set end [expr {$side eq "left" ? 0.2 : $column_right}]
        } else {
            set end $track_x($net)
            via via1 $end $stub
            if {![info exists track_lo($net)]} { set track_lo($net) $stub }
            set track_hi($net) $stub
        }
        rect m1 [expr {min($strip, $end) - 0.1}] [expr {$stub - 0.2}] [expr {max($strip, $end) + 0.1}] [expr {$stub + 0.2}]
    }

    # dummy gate tied to its own source and drain, the others on the VBN spine
    if {$kind eq "D"} {
        rect m1 [expr {$sink_x - 8.26}] [expr {$y + 0.7}] [expr {$sink_x - 7.9}] [expr {$y + 1.235}]
        rect m1 [expr {$sink_x + 7.9}] [expr {$y + 0.7}] [expr {$sink_x + 8.26}] [expr {$y + 1.235}]
    } else {
        via via1 $sink_x [expr {$y + 1.12}]
    }
    incr index
}
set last_gate [expr {$sink_y0 + ([llength $order] - 2) * $sink_pitch + 1.12}]
vwire m2 $sink_x [expr {$vbn_y - 0.2}] [expr {$last_gate + 0.18}] 0.4
via via2 $sink_x $vbn_y 0.28 0.28

# Column tracks; VPK and VTH run on to their met4 lines
set vpk_line 24.15
set vth_line 47.85
set track_hi(VPK) [expr {max($track_hi(VPK), $vpk_line)}]
set track_hi(VTH) [expr {max($track_hi(VTH), $vth_line)}]
foreach net {FS1 FS3 FS2 VPK VTH} {
    vwire m2 $track_x($net) [expr {$track_lo($net) - 0.2}] [expr {$track_hi($net) + 0.2}] 0.4
}
stack24 $track_x(VPK) $vpk_line
stack24 $track_x(VTH) $vth_line

# Resistors: RVBS, ROFF and RIN, each a snake in its own guard ring, terminals at the bottom
set rs_n 8
set rs_l [segment 350 $rs_n]
set rs_x [expr {$col2 + [res_ring $rs_n]}]
device sky130_fd_pr__res_high_po_0p35 $rs_x [expr {$base + $rs_l / 2.0 + 0.65}] w 0.35 l $rs_l nx $rs_n snake 1 guard 1

set ro_n 2
set ro_l [segment 70 $ro_n]
set ro_x [expr {$rs_x + [res_ring $rs_n] + 1.2 + [res_ring $ro_n]}]
device sky130_fd_pr__res_high_po_0p35 $ro_x [expr {$base + $ro_l / 2.0 + 0.65}] w 0.35 l $ro_l nx $ro_n snake 1 guard 1

set ri_n 30
set ri_l [segment 1500 $ri_n]
set ri_x [expr {$ro_x + [res_ring $ro_n] + 1.2 + [res_ring $ri_n]}]
device sky130_fd_pr__res_high_po_0p35 $ri_x [expr {$base + $ri_l / 2.0 + 0.65}] w 0.35 l $ri_l nx $ri_n snake 1 guard 1
set ri_right [expr {$ri_x + [res_ring $ri_n]}]

set term_lo [expr {$base + 0.65}]
set term_hi [expr {$term_lo + 2.16}]
proc res_terminal {x} {
    global term_lo term_hi
    mcon [expr {$x - 0.175}] $term_lo [expr {$x + 0.175}] $term_hi
}
proc ring_contact {x y} { mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

# Resistor rings to VSS, chained from the column's right tap strip
set tie_y [expr {$base + 4.0}]
set rs_left [expr {$rs_x - [res_ring $rs_n] + 0.085}]
set rs_rt [expr {$rs_x + [res_ring $rs_n] - 0.085}]
set ro_left [expr {$ro_x - [res_ring $ro_n] + 0.085}]
set ro_rt [expr {$ro_x + [res_ring $ro_n] - 0.085}]
set ri_left [expr {$ri_x - [res_ring $ri_n] + 0.085}]
set ri_rt [expr {$ri_right - 0.085}]
foreach {x1 x2} [list 24.0 $rs_left $rs_rt $ro_left $ro_rt $ri_left] {
    hwire m1 [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] $tie_y 0.3
    ring_contact $x2 $tie_y
    if {$x1 > 24.0} { ring_contact $x1 $tie_y }
}

# Row 2: MVBD (four diode-connected fingers) and MPVB (four fingers), gate contacts on top
set row2_y 12.0
set vbd_x [expr {$col2 + 5.36}]
device sky130_fd_pr__nfet_01v8 $vbd_x $row2_y w 1 l 2 nf 4 guard 1 botc 0
set pvb_x [expr {$vbd_x + 5.36 + 0.5 + 9.415}]
device sky130_fd_pr__pfet_01v8 $pvb_x $row2_y w 2 l 4 nf 4 guard 1 botc 0

# MVBD: gates and drains on one bar (VBD), sources on a bar below (VBS), ring up to RVBS's ring
rect m1 [expr {$vbd_x - 4.415}] [expr {$row2_y + 0.505}] [expr {$vbd_x + 4.415}] [expr {$row2_y + 0.735}]
foreach finger {-2.29 2.29} {
    vwire m1 [expr {$vbd_x + $finger}] [expr {$row2_y + 0.3}] [expr {$row2_y + 0.55}] 0.23
}
foreach finger {-4.58 0 4.58} {
    vwire m1 [expr {$vbd_x + $finger}] [expr {$row2_y - 1.1}] [expr {$row2_y - 0.6}] 0.23
}
rect m1 [expr {$vbd_x - 4.695}] [expr {$row2_y - 1.3}] [expr {$vbd_x + 4.695}] [expr {$row2_y - 0.9}]
set vbd_tie [expr {$col2 + 0.5}]
ring_contact $vbd_tie [expr {$row2_y + 1.13}]
ring_contact $vbd_tie [expr {$base + 0.085}]
vwire m1 $vbd_tie [expr {$row2_y + 1.0}] [expr {$base + 0.2}]

# MPVB: gates on one bar (VBP), sources to the ring and the VDD line, drains down to the VB bus
set pvb_fingers {-8.58 -4.29 0 4.29 8.58}
rect m1 [expr {$pvb_x - 8.415}] [expr {$row2_y + 1.025}] [expr {$pvb_x + 8.415}] [expr {$row2_y + 1.255}]
set vdd_via [expr {[lindex $vdd_lines 1] - 0.4}]
foreach finger $pvb_fingers parity {0 1 0 1 0} {
    set x [expr {$pvb_x + $finger}]
    if {$parity == 0} {
        vwire m1 $x [expr {$vdd_via - 0.13}] [expr {$row2_y - 1.0}] 0.23
        ring_contact $x [expr {$row2_y - 1.655}]
        stack13 $x $vdd_via
    } else {
        vwire m1 $x [expr {$vb_bus - 0.13}] [expr {$row2_y - 1.0}] 0.23
        via via1 $x $vb_bus
    }
}
set vbp_x [expr {$pvb_x + 6.435}]
via via1 $vbp_x [expr {$row2_y + 1.14}]
vwire m2 $vbp_x [expr {$vbp_y - 0.2}] [expr {$row2_y + 1.3}] 0.28
via via2 $vbp_x $vbp_y 0.28 0.28

# Resistor terminals
foreach x [list [expr {$rs_x - [res_term $rs_n]}] [expr {$rs_x + [res_term $rs_n]}] \
            [expr {$ro_x - [res_term $ro_n]}] [expr {$ro_x + [res_term $ro_n]}] \
            [expr {$ri_x - [res_term $ri_n]}] [expr {$ri_x + [res_term $ri_n]}]] {
    res_terminal $x
}

# RVBS: VSS to its ring, VBS down to MVBD's sources
set x [expr {$rs_x - [res_term $rs_n]}]
rect m1 $col2 [expr {$term_lo + 0.25}] [expr {$x + 0.15}] [expr {$term_lo + 0.65}]
ring_contact [expr {$col2 + 0.085}] [expr {$term_lo + 0.45}]
set x [expr {$rs_x + [res_term $rs_n]}]
via via1 $x [expr {$term_lo + 0.3}]
vwire m2 $x [expr {$row2_y - 1.1}] [expr {$term_lo + 0.45}] 0.26
via via1 $x [expr {$row2_y - 1.1}]

# ROFF: VBD on the left (to MVBD's gate bar and across to RIN), VB on the right (down to the VB bus)
set bridge_y 14.6
set x [expr {$ro_x - [res_term $ro_n]}]
vwire m1 $x [expr {$row2_y + 0.505}] [expr {$term_lo + 0.2}]
via via1 $x $bridge_y
set vbd_far [expr {$ri_x - [res_term $ri_n]}]
hwire m2 [expr {$x - 0.13}] [expr {$vbd_far + 0.13}] $bridge_y
vwire m1 $vbd_far [expr {$bridge_y - 0.13}] [expr {$term_lo + 0.2}]
via via1 $vbd_far $bridge_y
set vb_x [expr {$ro_x + [res_term $ro_n]}]
vwire m1 $vb_x [expr {$vb_bus - 0.13}] [expr {$term_lo + 0.2}]
via via1 $vb_x $vb_bus

# Row 1, all guard rings sitting on y = 2.0
set enp_x 40.87
set enn_x 44.425
set vboff_x 47.925
set thoff_x 51.425
set eq_x 54.925
set rep_x 58.35
set fol_x [expr {$ri_x + [res_term $ri_n]}]
device sky130_fd_pr__pfet_01v8 $enp_x 3.16 w 0.84 l 0.15 nf 1 guard 1 botc 0
foreach x [list $enn_x $vboff_x $thoff_x $eq_x] {
    device sky130_fd_pr__nfet_01v8 $x 2.925 w 0.42 l 0.15 nf 1 guard 1 botc 0
}
device sky130_fd_pr__nfet_01v8_lvt $rep_x 3.965 w 2.5 l 2 nf 1 guard 1 botc 0
device sky130_fd_pr__nfet_01v8 $fol_x 3.215 w 1 l 2 nf 1 guard 1 botc 0

# p-tap rings down to the rail
proc ring_tap {x1 x2} {
    mcon $x1 2.0 $x2 2.17
    rect m1 [expr {$x1 - 0.06}] 0.5 [expr {$x2 + 0.06}] 2.2
}
foreach x [list $enn_x $vboff_x $thoff_x $eq_x] { ring_tap [expr {$x - 0.6}] [expr {$x + 0.6}] }
ring_tap [expr {$rep_x - 0.9}] [expr {$rep_x + 0.9}]
ring_tap [expr {$fol_x - 0.9}] [expr {$fol_x + 0.9}]

# A strip brought out sideways on met1 and up to a bus, clear of the gate contact
proc finger {strip x y_top} {
    rect m1 [expr {min($strip, $x) - 0.1}] 2.56 [expr {max($strip, $x) + 0.1}] 2.98
    vwire m1 $x 2.56 [expr {$y_top + 0.13}]
    via via1 $x $y_top
}
proc source_down {strip} { rect m1 [expr {$strip - 0.115}] 2.1 [expr {$strip + 0.115}] 2.6 }
proc gate_up {x pad_lo y_top} {
    vwire m1 $x $pad_lo [expr {$y_top + 0.13}] 0.32
    via via1 $x $y_top
}

# MENP: source and ring on VDD, gate on EN, drain on ENB
rect m1 [expr {$enp_x - 0.335}] 2.0 [expr {$enp_x - 0.105}] 2.6
mcon [expr {$enp_x - 0.305}] 2.0 [expr {$enp_x - 0.135}] 2.17
set x [expr {$enp_x - 0.6}]
ring_contact $x 4.235
vwire m1 $x 4.15 [expr {$vdd_via + 0.13}]
stack13 $x $vdd_via
finger [expr {$enp_x + 0.22}] [expr {$enp_x + 0.6}] $enb_bus
via via1 $enp_x 3.72
vwire m2 $enp_x 3.59 [expr {$en_y + 0.2}] 0.28
via via2 $enp_x $en_y 0.28 0.28

# MENN: source on VSS, gate on EN, drain on ENB
source_down [expr {$enn_x - 0.22}]
finger [expr {$enn_x + 0.22}] [expr {$enn_x + 0.55}] $enb_bus
via via1 $enn_x 3.255
vwire m2 $enn_x 3.125 [expr {$en_y + 0.2}] 0.28
via via2 $enn_x $en_y 0.28 0.28

# MVBOFF, MTHOFF and MEQ, gates on ENB
foreach x [list $vboff_x $thoff_x $eq_x] { gate_up $x 3.14 $enb_bus }
source_down [expr {$vboff_x - 0.22}]
finger [expr {$vboff_x + 0.22}] [expr {$vboff_x + 0.55}] $vb_bus
source_down [expr {$thoff_x - 0.22}]
finger [expr {$thoff_x + 0.22}] [expr {$thoff_x + 0.55}] $vth_bus
finger [expr {$eq_x - 0.22}] [expr {$eq_x - 0.55}] $vth_bus
finger [expr {$eq_x + 0.22}] [expr {$eq_x + 0.55}] $vpk_bus

# MREP and MFOL in the same orientation: source on the left, drain (VDD) on the right
finger [expr {$rep_x - 1.145}] [expr {$rep_x - 1.55}] $vth_bus
gate_up $rep_x 5.22 $vb_bus
finger [expr {$rep_x + 1.145}] [expr {$rep_x + 1.55}] $vdd_via
via via2 [expr {$rep_x + 1.55}] $vdd_via 0.28 0.28
finger [expr {$fol_x - 1.145}] [expr {$fol_x - 1.55}] $vpk_bus
finger [expr {$fol_x + 1.145}] [expr {$fol_x + 1.55}] $vdd_via
via via2 [expr {$fol_x + 1.55}] $vdd_via 0.28 0.28

# G from RIN's right terminal down to MFOL's gate and across to CIN's bottom plate
vwire m1 $fol_x 3.72 [expr {$term_lo + 0.2}]
stack13 $fol_x $g_y

# Buses
set vpk_riser 64.85
set vth_riser 65.55
hwire m2 [expr {$thoff_x + 0.35}] [expr {$vth_riser + 0.2}] $vth_bus
hwire m2 [expr {$eq_x + 0.4}] [expr {$vpk_riser + 0.2}] $vpk_bus
hwire m2 [expr {$enp_x + 0.4}] [expr {$eq_x + 0.2}] $enb_bus
hwire m2 [expr {$vb_x - 0.2}] [expr {$rep_x + 0.2}] $vb_bus

# VPK and VTH risers up to their met4 lines
vwire m2 $vpk_riser [expr {$vpk_bus - 0.2}] [expr {$vpk_line + 0.2}] 0.4
vwire m2 $vth_riser [expr {$vth_bus - 0.2}] [expr {$vth_line + 0.2}] 0.4
stack24 $vpk_riser $vpk_line
stack24 $vth_riser $vth_line

# Capacitors in a column on the right, flipped so that each top plate meets the right edge.
# CIN sits lowest, next to XIN's port; CHOLD and CREF are side by side above it.
set cap_x [expr {$col3 + 11.93}]
set cin_x [expr {$cap_x + 6.0}]
set cin_y 18.3
set chold_y 36.0
set cref_y 59.7
device sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_y w 10 l 10
sideways
device sky130_fd_pr__cap_mim_m3_1 $cap_x $chold_y w 22 l 22
sideways
device sky130_fd_pr__cap_mim_m3_1 $cap_x $cref_y w 22 l 22
sideways
load $top

# G on met3 into CIN's bottom plate
hwire m3 [expr {$fol_x - 0.3}] [expr {$cin_x - 5.0}] $g_y

# Top plates of CHOLD (VPK) and CREF (VTH) down to their met4 lines, which run left to the column
rect m4 [expr {$cap_x - 9.4}] [expr {$vpk_line - 0.35}] [expr {$cap_x - 3.4}] [expr {$chold_y - 10.6}]
hwire m4 [expr {$track_x(VPK) - 0.4}] [expr {$cap_x - 3.4}] $vpk_line 0.7
rect m4 [expr {$cap_x - 9.4}] [expr {$vth_line - 0.35}] [expr {$cap_x - 3.4}] [expr {$cref_y - 10.6}]
hwire m4 [expr {$track_x(VTH) - 0.4}] [expr {$cap_x - 3.4}] $vth_line 0.7

# Bottom plates of CHOLD and CREF to VSS through RIN's ring
foreach y [list $chold_y $cref_y] {
    ring_contact $ri_rt $y
    hwire m1 [expr {$ri_rt - 0.1}] [expr {$col3 - 0.2}] $y 0.4
    via via1 [expr {$col3 - 0.4}] $y
    via via2 [expr {$col3 - 0.4}] $y 0.28 0.28
    hwire m3 [expr {$col3 - 0.6}] [expr {$col3 + 0.5}] $y 0.6
}

# Ports on met3 at the right edge, bottom to top
proc port {name y1 y2 {x1 ""}} {
    global right_edge
    if {$x1 ne ""} { rect m3 $x1 $y1 $right_edge $y2 }
    box [um [expr {$right_edge - 0.8}]] [um $y1] [um [expr {$right_edge - 0.1}]] [um $y2]
    label $name c m3
}
set pad_x [expr {$right_edge - 2.0}]
rect m3 [expr {$right_edge - 2.5}] 0 $right_edge 2.0
via via1 $pad_x 0.7
via via2 $pad_x 0.7 0.28 0.28
port VSS 0 2.0

hwire m3 [expr {$enp_x - 0.3}] $right_edge $en_y 0.6
port EN [expr {$en_y - 0.3}] [expr {$en_y + 0.3}]
hwire m3 [expr {$sink_x - 0.3}] $right_edge $vbn_y 0.6
port VBN [expr {$vbn_y - 0.3}] [expr {$vbn_y + 0.3}]
hwire m3 [expr {$vbp_x - 0.3}] $right_edge $vbp_y 0.6
port VBP [expr {$vbp_y - 0.3}] [expr {$vbp_y + 0.3}]

# VDD from the device rows up the gap to a bar over the capacitors
set vdd_riser 66.3
set vdd_top [expr {$cref_y + 11.2 + 1.4}]
set vdd_y [expr {$vdd_top + 1.0}]
rect m3 [expr {$pvb_x - 8.9}] [lindex $vdd_lines 0] [expr {$vdd_riser + 0.3}] [lindex $vdd_lines 1]
set vdd_line_y [expr {([lindex $vdd_lines 0] + [lindex $vdd_lines 1]) / 2.0}]
via via2 $vdd_riser $vdd_line_y 0.28 0.28
vwire m2 $vdd_riser [expr {$vdd_line_y - 0.2}] [expr {$vdd_y + 0.2}] 0.4
via via2 $vdd_riser $vdd_y 0.28 0.28
rect m3 [expr {$vdd_riser - 0.3}] $vdd_top $right_edge [expr {$vdd_top + 2.0}]

# XIN, VPK and VTH from their top plates: met4 out to a via, met3 on to the edge
set plate_right [expr {$cap_x + 11.535}]
set via_x [expr {$right_edge - 1.4}]
foreach name {XIN VPK VTH} y [list $cin_y $chold_y $cref_y] {
    rect m4 [expr {$plate_right - 0.5}] [expr {$y - 0.4}] [expr {$right_edge - 1.05}] [expr {$y + 0.4}]
    via via3 $via_x $y 0.32 0.32
    port $name [expr {$y - 0.4}] [expr {$y + 0.4}] [expr {$cap_x + 13.33}]
}

port VDD $vdd_top [expr {$vdd_top + 2.0}]

# Write
select top cell
puts "peak_detector bbox [box values]"
file mkdir build/layout
gds write build/layout/peak_detector.gds
quit -noprompt
