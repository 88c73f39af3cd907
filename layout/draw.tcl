# Drawing helpers for the layout scripts (coordinates in um); the caller sets top
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y {w 0.26} {h 0.26}} {
    box [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
    sky130::${kind}_draw
}

proc mcon {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

# One generator call for each distinct device, placed as an instance at (x, y)
array set generated {}
proc device {type x y args} {
    global generated top
    set key "$type $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    load $top
    box [um $x] [um $y] [um $x] [um $y]
    getcell $generated($key) child 0 0
}
