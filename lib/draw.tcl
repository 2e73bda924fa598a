# PAINT HELPERS
# Coordinates are Magic internal units (0.005 um); the generators snap before they paint.

proc rfc::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw.tcl: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# a port label on metal, as a square of side SIDE centred on (x, y)
proc rfc::pin {name layer x y side index} {
    set h [expr {$side / 2}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc rfc::grow {bbox d} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

proc rfc::bbox_union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# a fresh, empty top cell
proc rfc::new_cell {name} {
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    select clear
}
