# hyst_comparator layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load hyst_comparator

set top hyst_comparator
source layout/draw.tcl

# Floorplan: NMOS row over the VSS rail, routing tracks on met3, PMOS row under the VDD rail
set vss_rail {0.0 0.6}
set vdd_rail {18.2 18.8}
set tail_bar {16.25 16.65}
set n_y 2.0
set p_y 14.5
set right 62.5

# Tracks, bottom up. XN sits lowest and XP next, so that no NMOS riser meets a PMOS drop in met2.
set tracks {XN XP OUTREF OUT OUTB ENB EN INP INN VBP DET}
proc track {net} {
    global tracks
    return [expr {4.0 + 0.8 * [lsearch $tracks $net]}]
}
array set reach {}
proc touch {net x} {
    global reach
    lappend reach($net) $x
}

# met2 from a via1 at (x, y) to its track, with a via2 there
proc riser {net x y} {
    set t [track $net]
    via via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $t)}] [expr {$x + 0.13}] [expr {max($y, $t)}]
    via via2 $x $t 0.28 0.28
    touch $net $x
}

# Half the source or drain strip offset for a gate length
proc strip {l} { return [expr {$l / 2.0 + 0.145}] }

# NMOS with its gate contact on top only, placed by its diffusion's centre; source down to VSS
proc nmos {x l w gate drain {type sky130_fd_pr__nfet_01v8}} {
    global n_y vss_rail
    device $type $x [expr {$n_y + 0.155}] w $w l $l nf 1 guard 0 botc 0
    set s [strip $l]
    set diff_top [expr {$n_y + $w / 2.0}]
    set pad_y [expr {$diff_top + 0.275}]
    rect m1 [expr {$x - $s - 0.115}] [lindex $vss_rail 1] [expr {$x - $s + 0.115}] [expr {$n_y - $w / 2.0}]
    if {$gate eq "VSS"} {
        # dummy: gate, source and drain strapped together
        rect m1 [expr {$x - $s - 0.115}] $diff_top [expr {$x + $s + 0.115}] [expr {$pad_y + 0.115}]
        return
    }
    riser $drain [expr {$x + $s}] $n_y
    if {$l < 0.5} {
        rect m1 [expr {$x - 0.91}] [expr {$pad_y - 0.115}] $x [expr {$pad_y + 0.115}]
        riser $gate [expr {$x - 0.75}] $pad_y
    } else {
        riser $gate [expr {$x - 1.2 * $l / 4.0}] $pad_y
    }
}

# PMOS with its gate contact below only, placed by its diffusion's centre; source up to its rail
proc pmos {x l w gate drain source {type sky130_fd_pr__pfet_01v8}} {
    global p_y vdd_rail tail_bar
    device $type $x [expr {$p_y - 0.18}] w $w l $l nf 1 guard 0 topc 0
    set s [strip $l]
    set diff_top [expr {$p_y + $w / 2.0}]
    set pad_y [expr {$p_y - $w / 2.0 - 0.32}]
    set up [expr {$source eq "VDD" ? [lindex $vdd_rail 0] : [lindex $tail_bar 0]}]
    rect m1 [expr {$x - $s - 0.115}] $diff_top [expr {$x - $s + 0.115}] $up
    if {$gate eq $source} {
        # dummy: gate, source and drain strapped together
        rect m1 [expr {$x + $s - 0.115}] $diff_top [expr {$x + $s + 0.115}] $up
        rect m1 [expr {$x - $s - 0.115}] [expr {$pad_y - 0.115}] [expr {$x + $s + 0.115}] [expr {$p_y - $w / 2.0}]
        return
    }
    if {$drain eq "TAIL"} {
        # tail drain up to the TAIL bar on met2
        set dx [expr {$x + $s}]
        via via1 $dx $p_y
        rect m2 [expr {$dx - 0.13}] $p_y [expr {$dx + 0.13}] [lindex $tail_bar 1]
    } else {
        riser $drain [expr {$x + $s}] $p_y
    }
    if {$l < 0.5} {
        rect m1 [expr {$x - 0.91}] [expr {$pad_y - 0.115}] $x [expr {$pad_y + 0.115}]
        riser $gate [expr {$x - 0.75}] $pad_y
    } elseif {$l < 2} {
        riser $gate [expr {$x - 0.2}] $pad_y
    } else {
        riser $gate [expr {$x - 1.2}] $pad_y
    }
}

# NMOS row: the diodes and the cross-coupled pair interleaved about the row's centre,
# dummies at both ends, then the output mirror's NMOS side by side
set long {D DIOP CRN CRP DION D OUTREF OUTN D}
array set nmos_of {
    D {VSS VSS 1} DIOP {XP XP 1} CRN {XP XN 1.25} CRP {XN XP 1.25} DION {XN XN 1}
    OUTREF {XN OUTREF 1} OUTN {XP OUT 1}
}
for {set i 0} {$i < [llength $long]} {incr i} {
    lassign $nmos_of([lindex $long $i]) gate drain w
    nmos [expr {3.0 + 5.4 * $i}] 4 $w $gate $drain
}

# Enable inverter, output clamp and the two output buffers
set x 50.5
foreach {gate drain} {ENB OUT EN ENB OUT OUTB OUTB DET} {
    nmos $x 0.15 0.42 $gate $drain
    set x [expr {$x + 2.0}]
}

# Tail pair
pmos 3.0 4 2 VBP TAIL VDD
pmos 8.4 4 2 VBP TAIL VDD

# Input pair in its own well on TAIL, A B B A between dummies
set x 13.5
foreach unit {D A B B A D} {
    switch $unit {
        D { pmos $x 1 1 TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt }
        A { pmos $x 1 1 INP XP TAIL sky130_fd_pr__pfet_01v8_lvt }
        B { pmos $x 1 1 INN XN TAIL sky130_fd_pr__pfet_01v8_lvt }
    }
    set x [expr {$x + 2.2}]
}

# Output mirror, then the enable inverter and buffers
pmos 28.0 1 1 OUTREF OUTREF VDD sky130_fd_pr__pfet_01v8_lvt
pmos 30.2 1 1 OUTREF OUT VDD sky130_fd_pr__pfet_01v8_lvt
set x 32.2
foreach {gate drain} {EN ENB OUT OUTB OUTB DET} {
    pmos $x 0.15 0.84 $gate $drain VDD
    set x [expr {$x + 2.0}]
}

# Wells: VDD on both sides, TAIL around the input pair (1.27 um apart)
set well_bottom 12.9
rect nwell 0.2 $well_bottom 10.87 19.2
rect nwell 26.74 $well_bottom 37.3 19.2
rect nwell 12.14 $well_bottom 25.47 17.0

# TAIL bar with the pair well's tap under it, joined to the tail drains on met2
rect nsubdiff 12.8 16.15 25.0 16.75
rect nsc 12.95 16.28 24.85 16.62
mcon 12.95 16.28 24.85 16.62
rect m1 12.6 [lindex $tail_bar 0] 25.3 [lindex $tail_bar 1]
rect m2 5.015 [lindex $tail_bar 0] 13.2 [lindex $tail_bar 1]
via via1 13.0 [expr {([lindex $tail_bar 0] + [lindex $tail_bar 1]) / 2.0}]

# Rails with their taps
set vdd_tap [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
foreach {x1 x2} {0.7 10.4 27.2 36.8} {
    rect nsubdiff $x1 [expr {$vdd_tap - 0.3}] $x2 [expr {$vdd_tap + 0.3}]
    rect nsc [expr {$x1 + 0.15}] [expr {$vdd_tap - 0.17}] [expr {$x2 - 0.15}] [expr {$vdd_tap + 0.17}]
    mcon [expr {$x1 + 0.15}] [expr {$vdd_tap - 0.17}] [expr {$x2 - 0.15}] [expr {$vdd_tap + 0.17}]
}
rect m1 0.0 [lindex $vdd_rail 0] [expr {$right - 1.5}] [lindex $vdd_rail 1]
set vss_tap [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
box [um 0.3] [um [expr {$vss_tap - 0.17}]] [um 60.7] [um [expr {$vss_tap + 0.17}]]
sky130::subconn_draw
mcon 0.3 [expr {$vss_tap - 0.17}] 60.7 [expr {$vss_tap + 0.17}]
rect m1 0.0 [lindex $vss_rail 0] [expr {$right - 1.5}] [lindex $vss_rail 1]

# Ports on the right edge, each port's track jogged on met2 to its own height
array set port_y {EN 3.2 INP 5.7 INN 8.2 VBP 10.7 DET 13.2}
array set jog_x {EN 58.0 INP 58.7 INN 59.4 VBP 60.1 DET 60.8}
foreach net {EN INP INN VBP DET} {
    set x $jog_x($net)
    set y $port_y($net)
    touch $net $x
    via via2 $x [track $net] 0.28 0.28
    rect m2 [expr {$x - 0.21}] [expr {min($y, [track $net])}] [expr {$x + 0.21}] [expr {max($y, [track $net])}]
    via via2 $x $y 0.28 0.28
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    box [um [expr {$right - 0.8}]] [um [expr {$y - 0.3}]] [um $right] [um [expr {$y + 0.3}]]
    label $net c m3
}

# Track lines across their taps
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    set y [track $net]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# Supply ports, stacked from the rails
foreach {net rail y1 y2} [list VSS $vss_tap 0.0 2.0 VDD $vdd_tap 16.8 18.8] {
    via via1 60.0 $rail
    rect m2 59.8 [expr {$rail - 0.2}] 60.6 [expr {$rail + 0.2}]
    via via2 60.4 $rail 0.28 0.28
    rect m3 59.5 $y1 $right $y2
    box [um [expr {$right - 0.8}]] [um $y1] [um $right] [um $y2]
    label $net c m3
}

# Write
select top cell
puts "hyst_comparator bbox [box values]"
file mkdir build/layout
gds write build/layout/hyst_comparator.gds
quit -noprompt
