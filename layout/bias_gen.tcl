# bias_gen layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load bias_gen

set top bias_gen
source layout/draw.tcl

# Floorplan
set right_edge 147.0
set unit_pitch 17.25
set unit_x0 14.0
set row_pitch 3.6
set row_y0 2.0
set cascode_pitch 2.25
set cascode_x0 13.25
set switch_y 46.4
set vdd_rail {49.3 50.8}
set rail_end 145.1
set stack_x 144.9
set line_end 145.4

# Left buses on met3, and the VBN riser over the first unit column
array set bus {REFC 2.0 DACC 3.2 VBP 4.4}
set vbn_x [expr {$unit_x0 + $unit_pitch}]

# Lines on met4 over the array and the switches, bottom to top. All but ENB end on a met3 port.
array set line {IBIAS 37.0 EN 39.5 ENB 40.75 IDAC 42.0 VBN 44.5 VBP 47.0}

proc unit_x {column} {
    global unit_x0 unit_pitch
    return [expr {$unit_x0 + $column * $unit_pitch}]
}

# Dummy with gate, source and drain on VSS: its source and drain strips from the rail up to
# the gate contact's top, and a bar across that contact
proc dummy_strap {x offset bottom top} {
    rect m1 [expr {$x - $offset - 0.115}] $bottom [expr {$x - $offset + 0.115}] $top
    rect m1 [expr {$x + $offset - 0.115}] $bottom [expr {$x + $offset + 0.115}] $top
    rect m1 [expr {$x - $offset - 0.115}] [expr {$top - 0.23}] [expr {$x + $offset + 0.115}] $top
}

proc row_y {row} {
    global row_y0 row_pitch
    return [expr {$row_y0 + $row * $row_pitch}]
}

proc cascode_x {index} {
    global cascode_x0 cascode_pitch
    return [expr {$cascode_x0 + $index * $cascode_pitch}]
}

# met1 up to met3 at (x, y), with a pad for via2
proc riser {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    via via2 $x $y 0.28 0.28
}

# met3 drop from a via2 at (x, y1) to a met4 line at y2
proc drop {x y1 y2} {
    via via2 $x $y1 0.28 0.28
    rect m3 [expr {$x - 0.21}] [expr {min($y1, $y2) - 0.21}] [expr {$x + 0.21}] [expr {max($y1, $y2) + 0.21}]
    via via3 $x $y2 0.32 0.32
}

# met1 terminal at (x, y) to a met4 line at y2, through a via1 there and a via2 at (x2, y)
proc terminal {x x2 y y2} {
    via via1 $x $y
    rect m2 [expr {min($x, $x2) - 0.14}] [expr {$y - 0.14}] [expr {max($x, $x2) + 0.14}] [expr {$y + 0.14}]
    drop $x2 $y $y2
}

# Mirror array, REF (R), DAC (D) and PSINK (P) units of W = 2, L = 16 between dummy columns.
# Rows A and B repeat as A B A, so every group is symmetric in x within its rows and its
# rows are symmetric in y about the array's centre.
set rows {A B A A B A A B A A B A}
set pattern(A) {D R D D R D}
set pattern(B) {D D P P D D}

# Drain tracks over each row, REF or PSINK units on the lower one and DAC units on the upper
array set lower_track {A {REFC R} B {VBP P}}
set track_dy {-0.65 0.35}

for {set row 0} {$row < [llength $rows]} {incr row} {
    set y [row_y $row]
    set type [lindex $rows $row]
    set columns [concat X $pattern($type) X]

    # tap row and VSS rail under the units
    set tap_lo [expr {$y - 1.815}]
    set tap_hi [expr {$y - 1.475}]
    box [um [expr {[unit_x 0] - 8.4}]] [um $tap_lo] [um [expr {[unit_x 7] + 8.4}]] [um $tap_hi]
    sky130::subconn_draw
    mcon [expr {[unit_x 0] - 8.4}] $tap_lo [expr {[unit_x 7] + 8.4}] $tap_hi
    set rail_right [expr {$row == 0 ? $rail_end : [unit_x 7] + 8.6}]
    rect m1 0.0 [expr {$y - 1.85}] $rail_right [expr {$y - 1.44}]

    for {set column 0} {$column < 8} {incr column} {
        set x [unit_x $column]
        set kind [lindex $columns $column]
        device sky130_fd_pr__nfet_01v8 $x $y w 2 l 16 nf 1 guard 0 botc 0
        set source_x [expr {$x - 8.145}]
        set drain_x [expr {$x + 8.145}]
        if {$kind eq "X"} {
            dummy_strap $x 8.145 [expr {$y - 1.85}] [expr {$y + 1.235}]
            continue
        }
        rect m1 [expr {$source_x - 0.115}] [expr {$y - 1.85}] [expr {$source_x + 0.115}] [expr {$y - 1.1}]
        via via1 $drain_x [expr {$y + [lindex $track_dy [expr {$kind eq "D"}]]}]
    }

    # gate line across the six units, and up to the VBN riser
    rect m1 [expr {[unit_x 1] - 7.98}] [expr {$y + 1.005}] [expr {[unit_x 6] + 7.98}] [expr {$y + 1.235}]
    riser $vbn_x [expr {$y + 1.12}]

    # drain tracks from the left buses to the row's last unit on each
    lassign $lower_track($type) lower_net lower_kind
    set lower_end [unit_x [expr {[lindex [lsearch -all $pattern($type) $lower_kind] end] + 1}]]
    set upper_end [unit_x [expr {[lindex [lsearch -all $pattern($type) D] end] + 1}]]
    foreach {net track end} [list $lower_net 0 $lower_end DACC 1 $upper_end] {
        set track_y [expr {$y + [lindex $track_dy $track]}]
        rect m2 [expr {$bus($net) - 0.3}] [expr {$track_y - 0.18}] [expr {$end + 8.35}] [expr {$track_y + 0.18}]
        via via2 $bus($net) $track_y 0.28 0.28
    }
}

# Cascode row, REF (R) and DAC (D) units of the LVT W = 4, L = 1 device between dummies,
# the right half mirroring the left
set cascode_y [expr {[row_y [expr {[llength $rows] - 1}]] + 4.6}]
set half {D D R D D D R D D D R D D D R D}
set cascodes [concat X $half [lreverse $half] X]
set last_cascode [expr {[llength $cascodes] - 1}]
array set cascode_source {R REFC D DACC}
array set cascode_drain {R IBIAS D IDAC}
array set cascode_track {REFC -1.7 DACC -0.8 IBIAS 0.1 IDAC 1.0}

set tap_lo [expr {$cascode_y - 2.9}]
set tap_hi [expr {$cascode_y - 2.56}]
box [um [expr {[cascode_x 0] - 0.9}]] [um $tap_lo] [um [expr {[cascode_x $last_cascode] + 0.9}]] [um $tap_hi]
sky130::subconn_draw
mcon [expr {[cascode_x 0] - 0.9}] $tap_lo [expr {[cascode_x $last_cascode] + 0.9}] $tap_hi
set cascode_rail [list [expr {$cascode_y - 2.935}] [expr {$cascode_y - 2.525}]]
rect m1 0.0 [lindex $cascode_rail 0] 100.0 [lindex $cascode_rail 1]

array set track_ends {}
for {set index 0} {$index <= $last_cascode} {incr index} {
    set x [cascode_x $index]
    set kind [lindex $cascodes $index]
    device sky130_fd_pr__nfet_01v8_lvt $x $cascode_y w 4 l 1 nf 1 guard 0 botc 0
    set source_x [expr {$x - 0.645}]
    set drain_x [expr {$x + 0.645}]
    if {$kind eq "X"} {
        dummy_strap $x 0.645 [lindex $cascode_rail 0] [expr {$cascode_y + 2.235}]
        continue
    }
    set source $cascode_source($kind)
    set drain $cascode_drain($kind)
    via via1 $source_x [expr {$cascode_y + $cascode_track($source)}]
    via via1 $drain_x [expr {$cascode_y + $cascode_track($drain)}]
    set track_ends($source) $source_x
    if {![info exists track_ends($drain)]} { set track_ends($drain) $drain_x }
}
rect m1 [expr {[cascode_x 1] - 0.48}] [expr {$cascode_y + 2.005}] [expr {[cascode_x [expr {$last_cascode - 1}]] + 0.48}] [expr {$cascode_y + 2.235}]
riser $vbn_x [expr {$cascode_y + 2.12}]

# Cascode tracks, sources left to the buses and drains right to their port lines
set ibias_x 89.5
set idac_x 90.5
foreach net {REFC DACC} {
    set track_y [expr {$cascode_y + $cascode_track($net)}]
    rect m2 [expr {$bus($net) - 0.3}] [expr {$track_y - 0.18}] [expr {$track_ends($net) + 0.2}] [expr {$track_y + 0.18}]
    via via2 $bus($net) $track_y 0.28 0.28
}
foreach {net x} [list IBIAS $ibias_x IDAC $idac_x] {
    set track_y [expr {$cascode_y + $cascode_track($net)}]
    rect m2 [expr {$track_ends($net) - 0.2}] [expr {$track_y - 0.18}] [expr {$x + 0.2}] [expr {$track_y + 0.18}]
    drop $x $track_y $line($net)
}

# Buses and the VBN riser on met3
set bottom_track [expr {[row_y 0] - 0.65}]
rect m3 [expr {$bus(REFC) - 0.3}] $bottom_track [expr {$bus(REFC) + 0.3}] [expr {$cascode_y + $cascode_track(REFC) + 0.2}]
rect m3 [expr {$bus(DACC) - 0.3}] [expr {[row_y 0] + 0.15}] [expr {$bus(DACC) + 0.3}] [expr {$cascode_y + $cascode_track(DACC) + 0.2}]
rect m3 [expr {$bus(VBP) - 0.3}] [expr {[row_y 1] - 0.85}] [expr {$bus(VBP) + 0.3}] [expr {$line(VBP) + 0.3}]
via via3 $bus(VBP) $line(VBP) 0.32 0.32
rect m3 [expr {$vbn_x - 0.3}] [expr {[row_y 0] + 0.9}] [expr {$vbn_x + 0.3}] [expr {$cascode_y + 2.3}]
via via3 $vbn_x $line(VBN) 0.32 0.32

# VSS strap down the left side, and the bottom rail
rect m1 0.0 0.0 1.0 [lindex $cascode_rail 1]
rect m1 0.0 0.0 $rail_end [expr {[row_y 0] - 1.44}]

# Enable switches in one row beside the cascodes, with guard rings, NMOS on the left and
# the PMOS in one n-well. The gate leaves to the right on met1 and the left strip's via2
# steps left on met2, so every terminal gets its own met3 drop to its line. A left strip
# marked "-" is tied to the ring in li.
#   name     type  W     x      gate  left   right
set switches {
    MENN     nfet  0.42  93.0   EN    -      ENB
    MGATEN   nfet  0.42  96.0   EN    IBIAS  VBN
    MVBNOFF  nfet  0.42  99.0   ENB   -      VBN
    MENP     pfet  0.84  103.0  EN    -      ENB
    MGATEP   pfet  0.42  106.0  ENB   IBIAS  VBN
    MVBPOFF  pfet  0.42  109.0  EN    -      VBP
}

# Gate pad centre and ring edge above each generated cell's centre
array set pad_y {nfet0.42 0.485 pfet0.42 0.53 pfet0.84 0.74}
array set ring_y {nfet0.42 1.08 pfet0.42 1.125 pfet0.84 1.335}

set y $switch_y
foreach {name type width x gate left right} $switches {
    set switch_x($name) $x
    device sky130_fd_pr__${type}_01v8 $x $y w $width l 0.15 nf 1 guard 1
    set key $type$width
    set pad $pad_y($key)
    set ring $ring_y($key)

    # gate out to the right, spare gate contact padded to met1's minimum area
    rect m1 [expr {$x - 0.145}] [expr {$y + $pad - 0.115}] [expr {$x + 1.34}] [expr {$y + $pad + 0.115}]
    terminal [expr {$x + 1.2}] [expr {$x + 1.2}] [expr {$y + $pad}] $line($gate)
    rect m1 [expr {$x - 0.145}] [expr {$y - $pad - 0.215}] [expr {$x + 0.145}] [expr {$y - $pad + 0.115}]

    if {$left eq "-"} {
        rect li [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x - 0.2}] [expr {$y + 0.1}]
    } else {
        terminal [expr {$x - 0.3}] [expr {$x - 1.0}] $y $line($left)
    }
    terminal [expr {$x + 0.3}] [expr {$x + 0.3}] $y $line($right)

    # ring to its rail
    if {$type eq "nfet"} {
        set edge [expr {$y - $ring}]
        mcon [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [expr {$edge + 0.17}]
        rect m1 [expr {$x - 0.56}] [lindex $cascode_rail 0] [expr {$x + 0.56}] [expr {$edge + 0.2}]
    } else {
        set edge [expr {$y + $ring}]
        mcon [expr {$x - 0.5}] [expr {$edge - 0.17}] [expr {$x + 0.5}] $edge
        rect m1 [expr {$x - 0.56}] [expr {$edge - 0.2}] [expr {$x + 0.56}] [lindex $vdd_rail 1]
    }
}

# PMOS reference diode, two fingers side by side with the VDD strips outside and the gates
# joined to the drain on met1
set pref_x 115.5
device sky130_fd_pr__pfet_01v8 $pref_x $y w 2 l 4 nf 2 guard 1
foreach side {-1 1} {
    set strip [expr {$pref_x + $side * 4.29}]
    rect li [expr {min($strip, $pref_x + $side * 4.85)}] [expr {$y - 0.3}] [expr {max($strip, $pref_x + $side * 4.85)}] [expr {$y + 0.3}]
}
rect m1 [expr {$pref_x - 4.125}] [expr {$y + 1.205}] [expr {$pref_x + 4.125}] [expr {$y + 1.435}]
rect m1 [expr {$pref_x - 0.115}] [expr {$y + 0.9}] [expr {$pref_x + 0.115}] [expr {$y + 1.3}]
terminal $pref_x $pref_x [expr {$y + 0.3}] $line(VBP)
set edge [expr {$y + 1.915}]
mcon [expr {$pref_x - 3.0}] [expr {$edge - 0.17}] [expr {$pref_x + 3.0}] $edge
rect m1 [expr {$pref_x - 3.06}] [expr {$edge - 0.2}] [expr {$pref_x + 3.06}] [lindex $vdd_rail 1]

# One n-well over the PMOS, whose own wells stand apart
rect nwell [expr {$switch_x(MENP) - 1.055}] [expr {$y - 2.095}] [expr {$pref_x + 5.125}] [expr {$y + 2.095}]

# VDD rail
rect m1 [expr {$switch_x(MENP) - 0.6}] [lindex $vdd_rail 0] $rail_end [lindex $vdd_rail 1]

# Lines on met4, and the ports on met3 where they meet the right edge
foreach {name x1} [list IBIAS [expr {$ibias_x - 0.3}] EN [expr {$switch_x(MENN) + 0.9}] IDAC [expr {$idac_x - 0.3}] VBN [expr {$vbn_x - 0.3}] VBP [expr {$bus(VBP) - 0.3}]] {
    set y $line($name)
    rect m4 $x1 [expr {$y - 0.3}] $line_end [expr {$y + 0.3}]
    via via3 [expr {$line_end - 0.4}] $y 0.32 0.32
    rect m3 [expr {$line_end - 0.8}] [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
}
rect m4 $switch_x(MENN) [expr {$line(ENB) - 0.3}] [expr {$switch_x(MGATEP) + 1.5}] [expr {$line(ENB) + 0.3}]

# Supply ports, stacked up from the rails
foreach {name y0 y1} [list VSS 0.0 2.0 VDD [expr {[lindex $vdd_rail 1] - 2.0}] [lindex $vdd_rail 1]] {
    set y [expr {$name eq "VSS" ? 0.3 : [lindex $vdd_rail 0] + 0.75}]
    via via1 $stack_x $y
    rect m2 [expr {$stack_x - 0.2}] [expr {$y - 0.2}] [expr {$stack_x + 0.7}] [expr {$y + 0.2}]
    via via2 [expr {$stack_x + 0.5}] $y 0.28 0.28
    rect m3 [expr {$stack_x - 0.3}] $y0 $right_edge $y1
}

# Port labels at the right edge
foreach {name y} [list VSS 1.0 IBIAS $line(IBIAS) EN $line(EN) IDAC $line(IDAC) VBN $line(VBN) VBP $line(VBP) VDD [expr {[lindex $vdd_rail 1] - 1.0}]] {
    box [um [expr {$right_edge - 0.8}]] [um [expr {$y - 0.2}]] [um [expr {$right_edge - 0.2}]] [um [expr {$y + 0.2}]]
    label $name c m3
}

# Write
select top cell
puts "bias_gen bbox [box values]"
file mkdir build/layout
gds write build/layout/bias_gen.gds
quit -noprompt
