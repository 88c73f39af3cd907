# gm_dac layout, drawn with the kit's device generators
crashbackups stop
drc off
snap internal
load gm_dac

set top gm_dac
source layout/draw.tcl

# Column order from the outside in. The right half mirrors the left, and the centre pair
# is bit 0 and one reference unit, because only one odd group can sit on the centre.
set half {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 R}
set order [concat $half {0 R} [lreverse $half]]
set columns [concat D $order D]

# Floorplan
set pitch 3.2
set x0 2.0
set last [expr {[llength $columns] - 1}]
set x_end [expr {$x0 + $last * $pitch}]
set rail {0.0 0.7}
set track_y0 1.6
set track_pitch 0.8
set switch_y 8.0
set unit_y 11.86
set vdd_bus [list [expr {$switch_y - 0.12}] [expr {$switch_y + 0.48}]]
set out_bus [list [expr {$unit_y + 0.25}] [expr {$unit_y + 1.55}]]
set pad [list [expr {$unit_y + 2.025}] [expr {$unit_y + 2.255}]]
set iref_bar [list [expr {$unit_y + 2.44}] [expr {$unit_y + 2.74}]]
set top_rail [list [expr {$unit_y + 3.04}] [expr {$unit_y + 3.74}]]

# Tracks on met3, VSS for the reference switches and then CODEB0..4
proc track {name} {
    global track_y0 track_pitch
    set index [expr {$name eq "R" ? 0 : $name + 1}]
    return [expr {$track_y0 + $index * $track_pitch}]
}

# Inverters
set inv_pitch 2.2
set inv_x0 [expr {$x_end + 1.47 + 2.0 + 0.875}]
set inv_p_y 9.0
set inv_n_y 4.0
set right [expr {$inv_x0 + 4 * $inv_pitch + 1.5}]

# One n-well with an n-tap row on top, p-tap row under the tracks
rect nwell [expr {$x0 - 1.8}] 6.4 [expr {$right - 0.3}] [expr {[lindex $top_rail 1] + 0.3}]
set tap_y [expr {([lindex $top_rail 0] + [lindex $top_rail 1]) / 2.0}]
rect nsubdiff [expr {$x0 - 1.3}] [expr {$tap_y - 0.3}] [expr {$right - 0.8}] [expr {$tap_y + 0.3}]
rect nsc [expr {$x0 - 1.17}] [expr {$tap_y - 0.17}] [expr {$right - 0.93}] [expr {$tap_y + 0.17}]
mcon [expr {$x0 - 1.17}] [expr {$tap_y - 0.17}] [expr {$right - 0.93}] [expr {$tap_y + 0.17}]
rect m1 [expr {$x0 - 1.8}] [lindex $top_rail 0] [expr {$right - 0.3}] [lindex $top_rail 1]
box [um $x0] [um [lindex $top_rail 0]] [um [expr {$x0 + 1.0}]] [um [lindex $top_rail 1]]
label VDD c m1

set ptap_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
box [um [expr {$x0 - 3.0}]] [um [expr {$ptap_y - 0.17}]] [um [expr {$right - 0.5}]] [um [expr {$ptap_y + 0.17}]]
sky130::subconn_draw
mcon [expr {$x0 - 3.0}] [expr {$ptap_y - 0.17}] [expr {$right - 0.5}] [expr {$ptap_y + 0.17}]
rect m1 [expr {$x0 - 3.2}] [lindex $rail 0] [expr {$right - 0.3}] [lindex $rail 1]
box [um $x0] [um [lindex $rail 0]] [um [expr {$x0 + 1.0}]] [um [lindex $rail 1]]
label VSS c m1

# Track lines, VSS track tied to the rail
foreach name {R 0 1 2 3 4} {
    set y [track $name]
    rect m3 [expr {$x0 - 3.0}] [expr {$y - 0.2}] [expr {$inv_x0 + 4 * $inv_pitch + 0.6}] [expr {$y + 0.2}]
}
set tie_x [expr {$x0 - 2.6}]
via via1 $tie_x $ptap_y
rect m2 [expr {$tie_x - 0.18}] [expr {$ptap_y - 0.18}] [expr {$tie_x + 0.18}] [track R]
via via2 $tie_x [track R] 0.28 0.28

# Units and switches
rect m2 [expr {$x0 - 1.3}] [lindex $vdd_bus 0] [expr {$x_end + 1.3}] [lindex $vdd_bus 1]
rect m2 [expr {$x0 + $pitch - 0.2}] [lindex $out_bus 0] [expr {$x_end - $pitch + 1.35}] [lindex $out_bus 1]
rect m1 [expr {$x0 + $pitch - 0.98}] [lindex $iref_bar 0] [expr {$x_end - $pitch + 0.98}] [lindex $iref_bar 1]
for {set column 0} {$column <= $last} {incr column} {
    set x [expr {$x0 + $column * $pitch}]
    set kind [lindex $columns $column]
    device sky130_fd_pr__pfet_01v8 $x $unit_y w 4 l 2 nf 1 guard 0 botc 0
    set source_x [expr {$x - 1.145}]
    set drain_x [expr {$x + 1.145}]
    if {$kind eq "D"} {
        # dummy with gate, source and drain on VDD
        rect m1 [expr {$x - 1.26}] [expr {$unit_y + 1.5}] [expr {$x + 1.26}] [lindex $pad 1]
        rect m1 [expr {$x - 0.5}] [lindex $pad 1] [expr {$x + 0.5}] [lindex $top_rail 0]
        rect m1 [expr {$source_x - 0.115}] [lindex $vdd_bus 0] [expr {$source_x + 0.115}] [expr {$unit_y - 2.0}]
        via via1 $source_x [expr {$switch_y + 0.18}]
        continue
    }

    # gate tab up to the IREF bar
    rect m1 [expr {$x - 0.3}] [lindex $pad 0] [expr {$x + 0.3}] [lindex $iref_bar 0]

    # switch below the unit, drain up to the unit's source
    set switch_x [expr {$x - 0.925}]
    device sky130_fd_pr__pfet_01v8 $switch_x $switch_y w 1 l 0.15 nf 1 guard 0 topc 0
    rect m1 [expr {$source_x - 0.115}] [expr {$switch_y + 0.6}] [expr {$source_x + 0.115}] [expr {$unit_y - 2.1}]
    via via1 [expr {$switch_x + 0.22}] [expr {$switch_y + 0.18}] 0.26 0.5

    # switch gate down to its track
    set gate_via [expr {$switch_y - 1.25}]
    rect m1 [expr {$switch_x - 0.18}] [expr {$gate_via - 0.13}] [expr {$switch_x + 0.18}] [expr {$switch_y - 0.525}]
    via via1 $switch_x $gate_via
    rect m2 [expr {$switch_x - 0.13}] [track $kind] [expr {$switch_x + 0.13}] $gate_via
    via via2 $switch_x [track $kind] 0.28 0.28

    # reference drains to the IREF bar, the others to OUT
    if {$kind eq "R"} {
        rect m1 [expr {$x - 0.98}] [lindex $pad 0] [expr {$x + 1.26}] [lindex $iref_bar 0]
        rect m1 [expr {$drain_x - 0.115}] [expr {$unit_y + 1.7}] [expr {$drain_x + 0.115}] [lindex $pad 0]
    } else {
        via via1 $drain_x [expr {([lindex $out_bus 0] + [lindex $out_bus 1]) / 2.0}] 0.26 [expr {[lindex $out_bus 1] - [lindex $out_bus 0] - 0.1}]
    }
}
box [um [expr {$x0 + 2 * $pitch}]] [um [lindex $out_bus 0]] [um [expr {$x0 + 2 * $pitch + 0.5}]] [um [lindex $out_bus 1]]
label OUT c m2
box [um [expr {$x0 + 2 * $pitch}]] [um [lindex $iref_bar 0]] [um [expr {$x0 + 2 * $pitch + 0.5}]] [um [lindex $iref_bar 1]]
label IREF c m1

# Code inverters, PMOS over NMOS with the sources tied to their rings in li
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inv_x0 + $bit * $inv_pitch}]
    device sky130_fd_pr__pfet_01v8 $x $inv_p_y w 0.84 l 0.15 nf 1 guard 1
    device sky130_fd_pr__nfet_01v8 $x $inv_n_y w 0.42 l 0.15 nf 1 guard 1
    rect li [expr {$x - 0.8}] [expr {$inv_p_y - 0.2}] [expr {$x - 0.2}] [expr {$inv_p_y + 0.2}]
    rect li [expr {$x - 0.8}] [expr {$inv_n_y - 0.1}] [expr {$x - 0.2}] [expr {$inv_n_y + 0.1}]

    # rings to the rails
    set ring_top [expr {$inv_p_y + 1.165}]
    mcon [expr {$x - 0.5}] $ring_top [expr {$x + 0.5}] [expr {$ring_top + 0.17}]
    rect m1 [expr {$x - 0.56}] [expr {$ring_top - 0.03}] [expr {$x + 0.56}] [lindex $top_rail 0]
    set ring_bottom [expr {$inv_n_y - 1.08}]
    mcon [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {$ring_bottom + 0.17}]
    rect m1 [expr {$x - 0.56}] [lindex $rail 1] [expr {$x + 0.56}] [expr {$ring_bottom + 0.2}]

    # input between the gates
    rect m1 [expr {$x - 0.145}] [expr {$inv_n_y + 0.37}] [expr {$x + 0.145}] [expr {$inv_p_y - 0.625}]
    box [um [expr {$x - 0.145}]] [um [expr {$inv_n_y + 1.5}]] [um [expr {$x + 0.145}]] [um [expr {$inv_n_y + 2.0}]]
    label CODE$bit c m1

    # The spare gate contacts are padded out, because alone they are under met1's minimum area.
    rect m1 [expr {$x - 0.145}] [expr {$inv_p_y + 0.625}] [expr {$x + 0.145}] [expr {$inv_p_y + 0.95}]
    rect m1 [expr {$x - 0.145}] [expr {$inv_n_y - 0.73}] [expr {$x + 0.145}] [expr {$inv_n_y - 0.37}]

    # output on met2 down to the bit's track
    set drain_x [expr {$x + 0.22}]
    via via1 $drain_x $inv_p_y
    via via1 $drain_x $inv_n_y
    set low [expr {min([track $bit], $inv_n_y - 0.18)}]
    rect m2 [expr {$drain_x - 0.13}] $low [expr {$drain_x + 0.13}] [expr {$inv_p_y + 0.18}]
    via via2 $drain_x [track $bit] 0.28 0.28
}

# Write
select top cell
puts "gm_dac bbox [box values]"
file mkdir build/layout
gds write build/layout/gm_dac.gds
quit -noprompt
