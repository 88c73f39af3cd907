# xo_core layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load xo_core

set top xo_core
source layout/draw.tcl

# met1 up to met4 at (x, y), stepping right
proc stack {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.75}] [expr {$y + 0.18}]
    via via2 [expr {$x + 0.6}] $y 0.28 0.28
    rect m3 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$x + 1.5}] [expr {$y + 0.2}]
    via via3 [expr {$x + 1.3}] $y 0.32 0.32
}

# met2 up to met4 at (x, y)
proc stack23 {x y} {
    via via2 $x $y 0.28 0.28
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.9}] [expr {$y + 0.2}]
    via via3 [expr {$x + 0.7}] $y 0.32 0.32
}

# met1 up to met3 at (x, y)
proc stack12 {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.75}] [expr {$y + 0.18}]
    via via2 [expr {$x + 0.6}] $y 0.28 0.28
}

# Magic extracts a snake 2.7 to 3.4 um shorter than the sum of its segments,
# so the segments are lengthened to land on the schematic's L
proc segment {length count} { return [format %.3f [expr {($length + 3.68 - 0.086 * ($count - 1)) / $count}]] }

# Snake terminal offset from the centre, and guard ring half width
proc res_term {count} { return [expr {($count - 1) / 2.0 * 0.83}] }
proc res_ring {count} { return [expr {[res_term $count] + 0.175 + 0.65}] }

# Floorplan
set bus_top 1.4
set track1 {1.9 2.4}
set track2 {2.9 3.4}
set base 4.2
set gap 2.5

# Bias resistor RBIAS (RB to XIN)
set rb_n 12
set rb_l [segment 420 $rb_n]
set rb_x [expr {1.0 + [res_ring $rb_n]}]
set rb_y [expr {$base + $rb_l / 2.0 + 0.65}]
device sky130_fd_pr__res_high_po_0p35 $rb_x $rb_y w 0.35 l $rb_l nx $rb_n snake 1 guard 1

# Loss resistor RLOSS (XIN to LX)
set rx_n 4
set rx_l [segment 75 $rx_n]
set rx_x [expr {$rb_x + [res_ring $rb_n] + 1.2 + [res_ring $rx_n]}]
set rx_y [expr {$base + $rx_l / 2.0 + 0.65}]
device sky130_fd_pr__res_high_po_0p35 $rx_x $rx_y w 0.35 l $rx_l nx $rx_n snake 1 guard 1
set rx_right [expr {$rx_x + [res_ring $rx_n]}]

# Gain device MGAIN, 32 fingers of 5 um with gate contacts on top only
set mg_pitch 0.79
set mg_ring 13.295
set mg_x [expr {$rx_right + 4.0 + $mg_ring}]
set mg_y [expr {$base + 3.215}]
device sky130_fd_pr__nfet_01v8 $mg_x $mg_y w 5 l 0.5 nf 32 guard 1 botc 0
set mg_left [expr {$mg_x - $mg_ring}]
set mg_right [expr {$mg_x + $mg_ring}]

# Low-pass resistor RLP (XOUT to GF)
set rp_n 4
set rp_l [segment 105 $rp_n]
set rp_x [expr {$mg_right + $gap + [res_ring $rp_n]}]
set rp_y [expr {$base + $rp_l / 2.0 + 0.65}]
device sky130_fd_pr__res_high_po_0p35 $rp_x $rp_y w 0.35 l $rp_l nx $rp_n snake 1 guard 1
set rp_right [expr {$rp_x + [res_ring $rp_n]}]

# Level shifter follower MFOL
set mf_x [expr {$rp_right + $gap + 1.3}]
set mf_y [expr {$base + 1.87}]
device sky130_fd_pr__nfet_01v8_lvt $mf_x $mf_y w 2 l 1 nf 1 guard 1

# Triode loads MLOAD1..3 as one three-finger device, whose unstrapped fingers form the series chain
set ml_x [expr {$mf_x + 1.3 + $gap + 31.09}]
set ml_y [expr {$base + 1.145}]
device sky130_fd_pr__nfet_01v8 $ml_x $ml_y w 0.55 l 20 nf 3 guard 1

# Filter and load capacitors above the devices
set cap_y 12.0
proc mim {x size} {
    global cap_y
    set y [expr {$cap_y + $size / 2.0 + 0.2}]
    device sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
    return $y
}
set closs_x $mg_x
set closs_y [mim $closs_x 22]
set clp_x [expr {$mf_x - 1.3 - 0.5 + 8.93}]
set clp_y [mim $clp_x 16]
set cls_x [expr {$clp_x + 8.93 + 3.0 + 16.93}]
set cls_y [mim $cls_x 32]

# Load capacitor array, C1 units (A, on XIN) among C2 units (B, on XOUT)
set unit 18.3
set pitch [expr {$unit + 2.5}]
set array_x 12.0
set array_y 60.0
set columns {B A B B A B}
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        device sky130_fd_pr__cap_mim_m3_1 [expr {$array_x + $column * $pitch}] [expr {$array_y + $row * $pitch}] w $unit l $unit
    }
}
set c3_x [expr {$array_x + 5 * $pitch + $unit / 2.0 + 15.75}]
set c3_y [expr {$array_y + $pitch / 2.0}]
device sky130_fd_pr__cap_mim_m3_1 $c3_x $c3_y w 22 l 22
load xo_core

# Half height of a unit's met4 top plate, and half sizes of its met3 bottom plate
set plate_y [expr {$unit / 2.0 - 0.195}]
set sheet_x [expr {$unit / 2.0 + 0.93}]
set sheet_y [expr {$unit / 2.0 + 0.2}]
set xout_bus [list [expr {$array_y - $plate_y - 3.0}] [expr {$array_y - $plate_y - 1.5}]]
set xin_bus [list [expr {$array_y + $pitch + $plate_y + 1.5}] [expr {$array_y + $pitch + $plate_y + 3.0}]]

# Array bottom plates as one VSS sheet
rect m3 [expr {$array_x - $sheet_x}] [expr {$array_y - $sheet_y}] [expr {$array_x + 5 * $pitch + $sheet_x}] [expr {$array_y + $pitch + $sheet_y}]

# Column straps on met4, B columns down to the XOUT bus and A columns up to the XIN bus
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$array_x + $column * $pitch}]
    rect m4 [expr {$x - 6}] [expr {$array_y + $plate_y - 0.1}] [expr {$x + 4}] [expr {$array_y + $pitch - $plate_y + 0.1}]
    if {[lindex $columns $column] eq "B"} {
        rect m4 [expr {$x - 6}] [lindex $xout_bus 0] [expr {$x + 4}] [expr {$array_y - $plate_y + 0.1}]
    } else {
        rect m4 [expr {$x - 6}] [expr {$array_y + $pitch + $plate_y - 0.1}] [expr {$x + 4}] [lindex $xin_bus 1]
    }
}

# C3 from XIN (top) to XOUT (bottom plate, via its met4 side strap)
set c3_half [expr {22 / 2.0}]
rect m4 [expr {$c3_x - 6}] [expr {$c3_y + $c3_half - 0.3}] [expr {$c3_x + 4}] [lindex $xin_bus 1]
rect m4 [expr {$c3_x + $c3_half + 0.43}] [lindex $xout_bus 0] [expr {$c3_x + $c3_half + 0.91}] [expr {$c3_y - $c3_half}]

# Buses
set xin_x {-3.0 -1.5}
rect m4 [lindex $xin_x 0] [lindex $xin_bus 0] [expr {$c3_x + 4}] [lindex $xin_bus 1]
rect m4 [expr {$array_x - 6}] [lindex $xout_bus 0] [expr {$c3_x + $c3_half + 0.91}] [lindex $xout_bus 1]

# XIN down the left side to track 1
rect m4 [lindex $xin_x 0] [lindex $track1 0] [lindex $xin_x 1] [lindex $xin_bus 1]
set t1 [expr {([lindex $track1 0] + [lindex $track1 1]) / 2.0}]
set t2 [expr {([lindex $track2 0] + [lindex $track2 1]) / 2.0}]
via via3 -2.25 $t1 0.32 0.32
rect m3 -2.5 [expr {$t1 - 0.2}] -0.9 [expr {$t1 + 0.2}]
via via2 -1.1 $t1 0.28 0.28
set xin_riser [expr {$mg_left - 0.75}]
rect m2 -1.5 [lindex $track1 0] [expr {$xin_riser + 0.25}] [lindex $track1 1]

# VSS bus
set right_edge [expr {$c3_x + $c3_half + 1.5}]
rect m1 -3.0 0 $right_edge $bus_top

# Guard ring tap along its bottom side, strapped down to the VSS bus
proc ring_tap {x1 x2 ring_bottom} {
    mcon $x1 $ring_bottom $x2 [expr {$ring_bottom + 0.17}]
    rect m1 [expr {$x1 - 0.06}] 0.5 [expr {$x2 + 0.06}] [expr {$ring_bottom + 0.2}]
}

# RBIAS terminals, RB on the left and XIN down to track 1
set term_lo [expr {$base + 0.65}]
set term_hi [expr {$term_lo + 2.16}]
proc res_terminal {x} {
    global term_lo term_hi
    mcon [expr {$x - 0.175}] $term_lo [expr {$x + 0.175}] $term_hi
}
set rb_left [expr {$rb_x - [res_term $rb_n]}]
set rb_right [expr {$rb_x + [res_term $rb_n]}]
res_terminal $rb_left
res_terminal $rb_right
rect m1 [expr {$rb_right - 0.2}] [lindex $track1 0] [expr {$rb_right + 0.2}] $term_hi
via via1 $rb_right $t1
ring_tap [expr {$rb_x - 3.5}] [expr {$rb_x + 3.5}] $base
box [um [expr {$rb_left - 0.1}]] [um $term_lo] [um [expr {$rb_left + 0.1}]] [um $term_hi]
label RB c m1

# RLOSS terminals, XIN on the left and LX on the right
set rx_left [expr {$rx_x - [res_term $rx_n]}]
set rx_rt [expr {$rx_x + [res_term $rx_n]}]
res_terminal $rx_left
res_terminal $rx_rt
rect m1 [expr {$rx_left - 0.2}] [lindex $track1 0] [expr {$rx_left + 0.2}] $term_hi
via via1 $rx_left $t1
rect m1 [expr {$rx_rt - 0.2}] [lindex $track2 0] [expr {$rx_rt + 0.2}] $term_hi
via via1 $rx_rt $t2
ring_tap [expr {$rx_x - 0.6}] [expr {$rx_x + 0.6}] $base

# LX along track 2 and up to CLOSS
set lx_riser [expr {$rx_right + 1.05}]
rect m2 [expr {$rx_rt - 0.2}] [lindex $track2 0] [expr {$lx_riser + 0.25}] [lindex $track2 1]
rect m2 [expr {$lx_riser - 0.25}] [lindex $track2 0] [expr {$lx_riser + 0.25}] $closs_y
stack23 $lx_riser $closs_y
rect m4 [expr {$lx_riser + 0.5}] [expr {$closs_y - 1.0}] [expr {$closs_x - 5.0}] [expr {$closs_y + 1.0}]

# MGAIN sources (even strips) to the ring, drains (odd strips) to a met2 bar, gates to a met1 bar
set strip0 [expr {$mg_x - 16 * $mg_pitch}]
set ring_lo $base
ring_tap [expr {$mg_x - 12.8}] [expr {$mg_x + 12.8}] $ring_lo
set strip_lo [expr {$mg_y - 2.655}]
set drain_lo [expr {$mg_y + 0.2}]
set drain_hi [expr {$mg_y + 2.1}]
for {set strip 0} {$strip <= 32} {incr strip} {
    set x [expr {$strip0 + $strip * $mg_pitch}]
    if {$strip % 2 == 0} {
        rect m1 [expr {$x - 0.115}] [expr {$ring_lo + 0.1}] [expr {$x + 0.115}] [expr {$strip_lo + 0.1}]
    } else {
        via via1 $x [expr {($drain_lo + $drain_hi) / 2.0}] 0.26 [expr {$drain_hi - $drain_lo}]
    }
}
rect m2 [expr {$strip0 + $mg_pitch - 0.2}] [expr {$drain_lo - 0.05}] [expr {$mg_right + 1.1}] [expr {$drain_hi + 0.05}]
box [um $mg_x] [um $drain_lo] [um [expr {$mg_x + 0.5}]] [um $drain_hi]
label XOUT c m2
set gate_lo [expr {$mg_y + 2.505}]
set gate_hi [expr {$mg_y + 2.735}]
rect m1 [expr {$xin_riser - 0.25}] $gate_lo [expr {$mg_x + 12.475}] $gate_hi
rect m1 [expr {$xin_riser - 0.25}] [lindex $track1 0] [expr {$xin_riser + 0.25}] $gate_hi
via via1 $xin_riser $t1
box [um [expr {$xin_riser - 1.0}]] [um [lindex $track1 0]] [um [expr {$xin_riser - 0.5}]] [um [lindex $track1 1]]
label XIN c m2

# XOUT from the drain bar to RLP and up to the XOUT bus
set rp_left [expr {$rp_x - [res_term $rp_n]}]
set rp_rt [expr {$rp_x + [res_term $rp_n]}]
res_terminal $rp_left
res_terminal $rp_rt
ring_tap [expr {$rp_x - 0.6}] [expr {$rp_x + 0.6}] $base
set xout_riser [expr {$mg_right + 0.85}]
rect m2 [expr {$xout_riser - 0.25}] $drain_lo [expr {$rp_left + 0.2}] [expr {$drain_lo + 0.5}]
rect m2 [expr {$rp_left - 0.2}] [expr {$term_lo + 0.3}] [expr {$rp_left + 0.2}] [expr {$drain_lo + 0.5}]
via via1 $rp_left [expr {$term_lo + 0.6}]
set xout_y [expr {([lindex $xout_bus 0] + [lindex $xout_bus 1]) / 2.0}]
rect m2 [expr {$xout_riser - 0.25}] $drain_lo [expr {$xout_riser + 0.25}] $xout_y
stack23 $xout_riser $xout_y

# GF from RLP to MFOL's gate and up to CLP
set mf_gate_lo [expr {$mf_y - 1.39}]
rect m1 [expr {$rp_rt - 0.2}] $mf_gate_lo [expr {$mf_x + 0.3}] [expr {$mf_gate_lo + 0.23}]
set mf_top [expr {$mf_y + 1.39}]
set gf_y [expr {$mf_top + 1.5}]
rect m1 [expr {$mf_x - 0.3}] [expr {$mf_top - 0.23}] [expr {$mf_x + 0.3}] [expr {$gf_y + 0.2}]
stack [expr {$mf_x}] $gf_y
rect m4 [expr {$mf_x + 1.1}] [expr {$gf_y - 0.5}] [expr {$mf_x + 3.0}] [expr {$clp_y}]

# MFOL drain to VDD, source to LS and the load chain
ring_tap [expr {$mf_x - 0.6}] [expr {$mf_x + 0.6}] $base
set ls_y [expr {$ml_y}]
via via1 [expr {$mf_x - 0.645}] [expr {$mf_y + 0.5}]
rect m2 [expr {$mf_x - 0.775}] [expr {$mf_y + 0.3}] [expr {$mf_x - 0.515}] [expr {$gf_y - 0.5}]
rect m2 [expr {$mf_x - 2.5}] [expr {$gf_y - 1.0}] [expr {$mf_x - 0.515}] [expr {$gf_y - 0.5}]
box [um [expr {$mf_x - 2.4}]] [um [expr {$gf_y - 1.0}]] [um [expr {$mf_x - 2.0}]] [um [expr {$gf_y - 0.5}]]
label VDD c m2
via via1 [expr {$mf_x + 0.645}] $ls_y
set ml_left [expr {$ml_x - 30.435}]
via via1 $ml_left $ls_y
rect m2 [expr {$mf_x + 0.515}] [expr {$ls_y - 0.18}] [expr {$ml_left + 0.13}] [expr {$ls_y + 0.18}]
box [um [expr {$mf_x + 1.5}]] [um [expr {$ls_y - 0.18}]] [um [expr {$mf_x + 2.0}]] [um [expr {$ls_y + 0.18}]]
label LS c m2

# Load chain gates on EN, far end to VSS, LS up to CLS
ring_tap [expr {$ml_x - 30.9}] [expr {$ml_x + 30.9}] $base
set en_lo [expr {$ml_y + 0.435}]
rect m1 [expr {$ml_x - 30.27}] $en_lo [expr {$ml_x + 30.27}] [expr {$en_lo + 0.23}]
box [um $ml_x] [um $en_lo] [um [expr {$ml_x + 1.0}]] [um [expr {$en_lo + 0.23}]]
label EN c m1
set ml_right [expr {$ml_x + 30.435}]
via via1 $ml_right $ml_y
rect m2 [expr {$ml_right - 0.13}] 0.5 [expr {$ml_right + 0.13}] [expr {$ml_y + 0.18}]
via via1 $ml_right 0.8
set ls_riser [expr {$ml_left + 3.0}]
rect m2 [expr {$ml_left}] [expr {$ls_y - 0.18}] [expr {$ls_riser + 0.25}] [expr {$ls_y + 0.18}]
set ls_top [expr {$en_lo + 2.0}]
rect m2 [expr {$ls_riser - 0.25}] [expr {$ls_y - 0.18}] [expr {$ls_riser + 0.25}] [expr {$ls_top}]
set cls_left [expr {$cls_x - 16.93}]
rect m2 [expr {$ls_riser - 0.25}] [expr {$ls_top - 0.5}] [expr {$cls_left - 1.0}] $ls_top
stack23 [expr {$cls_left - 1.0}] [expr {$ls_top - 0.25}]
rect m4 [expr {$cls_left - 0.5}] [expr {$ls_top - 0.75}] [expr {$cls_left + 2.0}] [expr {$cap_y + 1.0}]

# Bottom plates of the single capacitors, strapped to the array sheet and the VSS bus
foreach {x size} [list $closs_x 22 $clp_x 16 $cls_x 32] {
    set top [expr {$cap_y + $size + 0.4}]
    rect m3 [expr {$x - 1.0}] [expr {$top - 0.5}] [expr {$x + 1.0}] [expr {$array_y - $sheet_y + 0.45}]
}
rect m3 [expr {$closs_x - 1.0}] 0.3 [expr {$closs_x + 1.0}] [expr {$cap_y + 0.5}]
stack12 [expr {$closs_x - 0.3}] 0.7

box [um -3.0] 0 [um -2.0] [um $bus_top]
label VSS c m1

# Write
select top cell
puts "xo_core bbox [box values]"
file mkdir build/layout
gds write build/layout/xo_core.gds
quit -noprompt
