# clock_squarer layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load clock_squarer

set top clock_squarer
source layout/draw.tcl

# Floorplan, bottom to top: VSS rail, bottom channel, NMOS row, PMOS row, top channel, VDD rail
set vss_rail {0.0 2.0}
set bottom_y0 2.8
set pitch 0.8
set bottom_count 8
set ptap_y [expr {$bottom_y0 + $pitch * $bottom_count + 0.1}]
set ngate_y [expr {$ptap_y + 2.1}]
set pgate_y [expr {$ngate_y + 0.35}]
set ntap_y [expr {$pgate_y + 3.5}]
set top_y0 [expr {$ntap_y + 0.7}]
set top_count 6
set vdd_rail [list [expr {$top_y0 + $pitch * ($top_count - 1) + 0.8}] [expr {$top_y0 + $pitch * ($top_count - 1) + 2.8}]]
set gap 0.6

# Channel tracks: the top channel takes PMOS terminals, the bottom channel NMOS terminals.
# The track under in1 stays empty, because in1 is a high-impedance node.
array set top_track {
    READY 0
    net1 1 ckd 1 nclk 1 out2 1 bias 1
    gate_en 2
    ck 3
    CLK_OUT 4 ckb 4 ckbdd 4 xa 4 xb 4
    ya 5
}
array set bottom_track {
    runb 0
    SQ_EN 1
    run 2
    ckbd 3 net3 3 out1 3
    ckdd 4 net2 4 foot1 4 gate_rep 4
    foot_rep 5 bias 5
    in1 7
}
proc track_y {side net} {
    global top_track bottom_track top_y0 bottom_y0 pitch vdd_rail vss_rail
    if {$side eq "top"} {
        if {$net eq "VDD"} { return [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] }
        return [expr {$top_y0 + $pitch * $top_track($net)}]
    }
    if {$net eq "VSS"} { return [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] }
    return [expr {$bottom_y0 + $pitch * $bottom_track($net)}]
}
proc on_side {side net} {
    global top_track bottom_track
    if {$side eq "top"} { return [expr {$net eq "VDD" || [info exists top_track($net)]}] }
    return [expr {$net eq "VSS" || [info exists bottom_track($net)]}]
}

# Via1 with both metals stretched along y, so that strips 0.44 um apart can each take one
proc vvia {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    paint via1
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.18}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.18}]]
    paint m1
    paint m2
}

# Met2 riser from y to the net's track, and the track's extent
array set reach {}
proc riser {side net x y} {
    global reach
    set ty [track_y $side $net]
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty) - 0.13}] [expr {$x + 0.13}] [expr {max($y, $ty) + 0.13}]
    via via2 $x $ty 0.28 0.28
    if {$net ne "VDD" && $net ne "VSS"} { lappend reach($side,$net) $x }
}

# One column: PMOS over NMOS, each {type w l left gate right} or empty.
# Gate contacts face each other across the gap between the rows.
proc column {x pmos nmos} {
    global ngate_y pgate_y ntap_y ptap_y gap
    set length [lindex [concat $pmos $nmos] 2]
    set half [expr {$length / 2.0 + 0.29}]
    set strip [expr {$length / 2.0 + 0.145}]
    set gate_x [expr {$x - $half - $gap / 2.0}]
    set pstrip {}

    if {[llength $pmos]} {
        lassign $pmos type w l left gate right
        set origin [expr {$pgate_y + $w / 2.0 + 0.255}]
        device sky130_fd_pr__$type $x $origin w $w l $l nf 1 guard 0 topc 0 botc 1
        set low [expr {$origin + 0.18 - $w / 2.0}]
        set high [expr {$low + $w}]
        set mid [expr {($low + $high) / 2.0}]
        foreach net [list $left $right] sx [list [expr {$x - $strip}] [expr {$x + $strip}]] {
            if {$net eq "VDD"} {
                rect m1 [expr {$sx - 0.115}] $mid [expr {$sx + 0.115}] $ntap_y
            } else {
                vvia $sx $mid
                if {[on_side top $net]} { riser top $net $sx $mid }
            }
            lappend pstrip $net $sx $mid
        }
    }

    if {[llength $nmos]} {
        lassign $nmos type w l left ngate right
        set origin [expr {$ngate_y - $w / 2.0 - 0.235}]
        device sky130_fd_pr__$type $x $origin w $w l $l nf 1 guard 0 topc 1 botc 0
        set high [expr {$origin - 0.155 + $w / 2.0}]
        set low [expr {$high - $w}]
        set mid [expr {($low + $high) / 2.0}]
        foreach net [list $left $right] sx [list [expr {$x - $strip}] [expr {$x + $strip}]] {
            if {$net eq "VSS"} {
                rect m1 [expr {$sx - 0.115}] $ptap_y [expr {$sx + 0.115}] $mid
                continue
            }
            vvia $sx $mid
            if {[on_side bottom $net]} { riser bottom $net $sx $mid }

            # drains shared with the PMOS above join on met2
            foreach {pnet px py} $pstrip {
                if {$pnet eq $net && abs($px - $sx) < 0.01} {
                    rect m2 [expr {$sx - 0.13}] $mid [expr {$sx + 0.13}] $py
                }
            }
        }
    }

    # gates
    set pbar [expr {$pgate_y + 0.115}]
    set nbar [expr {$ngate_y - 0.115}]
    if {[llength $pmos] && [llength $nmos] && $gate eq $ngate} {
        rect m1 [expr {$x - 0.145}] [expr {$ngate_y - 0.23}] [expr {$x + 0.145}] [expr {$pgate_y + 0.23}]
    }
    if {[llength $pmos] && [on_side top $gate]} {
        rect m1 [expr {$gate_x - 0.13}] $pgate_y [expr {$x + 0.1}] [expr {$pgate_y + 0.23}]
        vvia $gate_x $pbar
        riser top $gate $gate_x $pbar
    }
    if {[llength $nmos] && [on_side bottom $ngate]} {
        rect m1 [expr {$gate_x - 0.13}] [expr {$ngate_y - 0.23}] [expr {$x + 0.1}] $ngate_y
        vvia $gate_x $nbar
        riser bottom $ngate $gate_x $nbar
    }
    return [expr {$x + $half}]
}

# Columns from the left. The clock gate comes first, then the output inverter, the squaring chain,
# the enables and the trip-point pair with its replica between dummies.
set columns {
    {{pfet_01v8 0.84 0.15 VDD SQ_EN net1} {nfet_01v8 0.42 0.15 VSS SQ_EN runb}}
    {{pfet_01v8 0.84 0.15 net1 gate_en runb} {nfet_01v8 0.42 0.15 VSS gate_en runb}}
    {{pfet_01v8 0.84 0.15 VDD runb run} {nfet_01v8 0.42 0.15 VSS runb run}}
    {{pfet_01v8 0.84 0.15 VDD ck ckb} {nfet_01v8 0.42 0.15 VSS ck ckb}}
    {{pfet_01v8 0.84 0.15 VDD ckb ckd} {nfet_01v8 0.42 0.15 VSS ckb ckd}}
    {{pfet_01v8 0.84 0.15 VDD ckd ckbd} {nfet_01v8 0.42 0.15 VSS ckd ckbd}}
    {{pfet_01v8 0.84 0.15 VDD ckbd ckdd} {nfet_01v8 0.42 0.15 VSS ckbd ckdd}}
    {{pfet_01v8 0.84 0.15 VDD ckdd ckbdd} {nfet_01v8 0.42 0.15 VSS ckdd ckbdd}}
    {{pfet_01v8 0.84 0.15 READY ckbdd xa} {nfet_01v8 0.84 0.15 READY ckdd xa}}
    {{pfet_01v8 0.84 0.15 VDD xa ya} {nfet_01v8 0.84 0.15 net2 xa ya}}
    {{pfet_01v8 0.84 0.15 ya SQ_EN VDD} {nfet_01v8 0.84 0.15 net2 SQ_EN VSS}}
    {{pfet_01v8 0.42 4 VDD ya xa} {nfet_01v8 0.42 4 VSS ya xa}}
    {{pfet_01v8 0.84 0.15 ya ckd xb} {nfet_01v8 0.84 0.15 ya ckbd xb}}
    {{pfet_01v8 0.84 0.15 VDD xb gate_en} {nfet_01v8 0.42 0.15 VSS xb gate_en}}
    {{pfet_01v8 0.42 4 VDD gate_en xb} {nfet_01v8 0.42 4 VSS gate_en xb}}
    {{pfet_01v8 1.2 0.15 VDD ck nclk} {nfet_01v8 1 0.15 net3 ck nclk}}
    {{pfet_01v8 1.2 0.15 nclk gate_en VDD} {nfet_01v8 1 0.15 VSS gate_en net3}}
    {{pfet_01v8 2.4 0.15 VDD nclk CLK_OUT} {nfet_01v8 1 0.15 VSS nclk CLK_OUT}}
    {{pfet_01v8 1.2 0.15 VDD out2 ck} {nfet_01v8 0.5 0.15 VSS out2 ck}}
    {{pfet_01v8_lvt 0.84 1 VDD out1 out2} {nfet_01v8_lvt 0.42 1 VSS out1 out2}}
    {{} {nfet_01v8 0.42 0.15 VSS runb out1}}
    {{pfet_01v8 0.42 0.15 VDD run bias} {nfet_01v8 1 0.15 VSS run foot1}}
    {{} {nfet_01v8 1 0.15 VSS run foot_rep}}
    {{pfet_01v8_lvt 1.5 4.5 VDD VDD VDD} {nfet_01v8_lvt 0.75 4.5 VSS VSS VSS}}
    {{pfet_01v8_lvt 1.5 4.5 VDD in1 out1} {nfet_01v8_lvt 0.75 4.5 foot1 in1 out1}}
    {{pfet_01v8_lvt 1.5 4.5 VDD gate_rep bias} {nfet_01v8_lvt 0.75 4.5 foot_rep gate_rep bias}}
    {{pfet_01v8_lvt 1.5 4.5 VDD VDD VDD} {nfet_01v8_lvt 0.75 4.5 VSS VSS VSS}}
}
set row_left 1.5
set edge [expr {$row_left + $gap}]
foreach entry $columns {
    lassign $entry pmos nmos
    set length [lindex [concat $pmos $nmos] 2]
    set edge [column [expr {$edge + $length / 2.0 + 0.29}] $pmos $nmos]
    set edge [expr {$edge + $gap}]
}
set row_right $edge

# N-well with its tap row, and the substrate tap row under the NMOS
rect nwell [expr {$row_left - 0.6}] [expr {$ngate_y + 0.2}] [expr {$row_right + 0.2}] [expr {$ntap_y + 0.6}]
rect nsubdiff [expr {$row_left - 0.3}] [expr {$ntap_y - 0.3}] [expr {$row_right - 0.3}] [expr {$ntap_y + 0.3}]
rect nsc [expr {$row_left - 0.17}] [expr {$ntap_y - 0.17}] [expr {$row_right - 0.43}] [expr {$ntap_y + 0.17}]
mcon [expr {$row_left - 0.17}] [expr {$ntap_y - 0.17}] [expr {$row_right - 0.43}] [expr {$ntap_y + 0.17}]
rect m1 0 [expr {$ntap_y - 0.2}] [expr {$row_right - 0.2}] [expr {$ntap_y + 0.2}]
box [um [expr {$row_left - 0.17}]] [um [expr {$ptap_y - 0.17}]] [um [expr {$row_right - 0.43}]] [um [expr {$ptap_y + 0.17}]]
sky130::subconn_draw
mcon [expr {$row_left - 0.17}] [expr {$ptap_y - 0.17}] [expr {$row_right - 0.43}] [expr {$ptap_y + 0.17}]
rect m1 0 [expr {$ptap_y - 0.2}] [expr {$row_right - 0.2}] [expr {$ptap_y + 0.2}]

# Bias resistor beside the rows, a 22-segment snake. Magic extracts a snake about 3.4 um shorter
# than the sum of its segments, so the segments are lengthened to land on the schematic's L.
proc segment {length count} { return [format %.3f [expr {($length + 3.68 - 0.086 * ($count - 1)) / $count}]] }
proc res_term {count} { return [expr {($count - 1) / 2.0 * 0.83}] }
proc res_ring {count} { return [expr {[res_term $count] + 0.175 + 0.65}] }
set ring_bottom 0.2
proc resistor {x count length} {
    global ring_bottom
    set l [segment $length $count]
    device sky130_fd_pr__res_high_po_0p35 $x [expr {$ring_bottom + $l / 2.0 + 0.65}] w 0.35 l $l nx $count snake 1 guard 1
    mcon [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {$ring_bottom + 0.17}]
    set low [expr {$ring_bottom + 0.65}]
    set result {}
    foreach tx [list [expr {$x - [res_term $count]}] [expr {$x + [res_term $count]}]] {
        mcon [expr {$tx - 0.175}] $low [expr {$tx + 0.175}] [expr {$low + 2.16}]
        vvia $tx [expr {$low + 1.9}]
        lappend result $tx [expr {$low + 1.9}]
    }
    return $result
}
set rbias_x [expr {$row_right + 1.0 + [res_ring 22]}]
lassign [resistor $rbias_x 22 400] in1_x in1_y bias_x bias_y
riser bottom in1 $in1_x $in1_y
riser bottom bias $bias_x $bias_y

# Replica tie, one short segment standing across the gate_rep and bias tracks.
# Its terminals sit below and above them, so each riser reaches its own track.
set rtie_x [expr {$rbias_x + [res_ring 22] + 0.9}]
set rtie_y 6.4
device sky130_fd_pr__res_high_po_0p35 $rtie_x $rtie_y w 0.35 l 1 nx 1 guard 0
vvia $rtie_x [expr {$rtie_y - 1.5}]
riser bottom gate_rep $rtie_x [expr {$rtie_y - 1.5}]
vvia $rtie_x [expr {$rtie_y + 1.5}]
riser bottom bias $rtie_x [expr {$rtie_y + 1.5}]

# Coupling capacitor, bottom plate on in1 and top plate on XIN
set mim_x [expr {$rtie_x + 1.6 + 4.43}]
set mim_y 8.8
device sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 7 l 7
load $top
set right [expr {$mim_x + 7.4}]
lappend reach(bottom,in1) [expr {$mim_x - 4.0}]

# Tracks, refusing two nets that share a track and come closer than met3 spacing
foreach side {top bottom} {
    array unset rows
    foreach key [array names reach $side,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $reach($key)]
        lappend rows([track_y $side $net]) [list [lindex $xs 0] [lindex $xs end] $net]
    }
    foreach y [array names rows] {
        set spans [lsort -real -index 0 $rows($y)]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            set previous [lindex $spans [expr {$i - 1}]]
            set this [lindex $spans $i]
            if {[lindex $this 0] - [lindex $previous 1] < 0.75} {
                puts stderr "tracks [lindex $previous 2] and [lindex $this 2] overlap at y $y"
                quit -noprompt
            }
        }
    }
}

# Track metal
foreach key [array names reach] {
    lassign [split $key ,] side net
    set xs [lsort -real $reach($key)]
    set y [track_y $side $net]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# Rails, tied down to the tap rows at both ends of the rows
rect m1 0 [lindex $vss_rail 0] [expr {$right - 1.2}] 0.5
rect m3 0 [lindex $vss_rail 0] $right [lindex $vss_rail 1]
rect m1 0 [lindex $vdd_rail 0] [expr {$row_right + 0.25}] [lindex $vdd_rail 1]
rect m3 0 [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
foreach x [list 0.3 $row_right] {
    rect m1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $ptap_y
    rect m1 [expr {$x - 0.25}] $ntap_y [expr {$x + 0.25}] [lindex $vdd_rail 1]
}
for {set x 0.5} {$x < $right - 2.0} {set x [expr {$x + 5.0}]} {
    foreach y [list 0.25 [expr {[lindex $vdd_rail 0] + 0.3}]] {
        if {$y > 1.0 && $x > $row_right - 1.0} { continue }
        via via1 $x $y
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.8}] [expr {$y + 0.18}]
        via via2 [expr {$x + 0.6}] $y 0.28 0.28
    }
}

# Ports on the right edge
proc port {name y1 y2} {
    global right
    rect m3 [expr {$right - 1.5}] $y1 $right $y2
    box [um [expr {$right - 1.0}]] [um $y1] [um [expr {$right - 0.5}]] [um $y2]
    label $name c m3
}
port VSS {*}$vss_rail
port VDD {*}$vdd_rail
foreach {name side} {SQ_EN bottom READY top CLK_OUT top} {
    set y [track_y $side $name]
    rect m3 [lindex [lsort -real $reach($side,$name)] end] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    port $name [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# XIN leaves the top plate on met4 over the bottom plate's strap. Its met3 port keeps 1.3 um from
# the bottom plate, which the MIM rules ask of unrelated met3.
set xin_y [expr {$mim_y + 4.35}]
rect m4 [expr {$mim_x - 1.0}] [expr {$mim_y + 3.0}] [expr {$mim_x + 1.0}] [expr {$xin_y + 0.4}]
rect m4 [expr {$mim_x - 1.0}] [expr {$xin_y - 0.4}] [expr {$right - 1.0}] [expr {$xin_y + 0.4}]
via via3 [expr {$right - 1.3}] $xin_y 0.32 0.32
rect m3 [expr {$mim_x + 5.73}] [expr {$xin_y - 0.4}] $right [expr {$xin_y + 0.4}]
port XIN [expr {$xin_y - 0.4}] [expr {$xin_y + 0.4}]

# Write
select top cell
puts "clock_squarer bbox [box values]"
file mkdir build/layout
gds write build/layout/clock_squarer.gds
quit -noprompt
