# ISLANDS
proc rfc::island {name params} {
    # Blocks of several devices place MOS arrays as islands, route them on met1 to
    # met3, and flatten the result, so every saved cell is flat.
    return [mos_array $name $params 1]
}

# an island whose tap columns are tied by the block's ring, with met3 left free over it
proc rfc::bare_island {name params} {
    return [mos_array $name $params 1 0]
}

proc rfc::place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Flattens the current cell into a fresh cell NAME and leaves NAME loaded.
proc rfc::flatten_into {name} {
    if {[cellname list exists $name]} {
        cellname delete $name
    }
    flatten -nolabels $name
    load $name
    select top cell
    select clear
}

# a geometry value of an island placed at (DX, DY)
proc rfc::shifted {geometry dx dy key} {
    set value [dict get $geometry $key]
    switch -- $key {
        diff {
            lassign $value x0 y0 x1 y1
            return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
        ytop - ybot {
            return [expr {$value + $dy}]
        }
        gate_x - tap_columns {
            return [lmap x $value {expr {$x + $dx}}]
        }
        gate_top - gate_bottom {
            return [lmap y $value {expr {$y + $dy}}]
        }
    }
    error "compose.tcl: no shift rule for $key"
}

# WIRES AND VIAS
# Pads and cuts are the sizes of the body strap of lib/mos.tcl, which passes DRC.
proc rfc::via {layer x y} {
    set c130 [iu 0.13]
    set c140 [iu 0.14]
    set c150 [iu 0.15]
    set c165 [iu 0.165]
    set c230 [iu 0.23]
    switch -- $layer {
        via1 {
            rect m1 [expr {$x - $c130}] [expr {$y - $c165}] [expr {$x + $c130}] [expr {$y + $c165}]
            rect via1 [expr {$x - $c130}] [expr {$y - $c130}] [expr {$x + $c130}] [expr {$y + $c130}]
            rect m2 [expr {$x - $c150}] [expr {$y - $c230}] [expr {$x + $c150}] [expr {$y + $c230}]
        }
        via2 {
            rect m2 [expr {$x - $c150}] [expr {$y - $c230}] [expr {$x + $c150}] [expr {$y + $c230}]
            rect via2 [expr {$x - $c140}] [expr {$y - $c140}] [expr {$x + $c140}] [expr {$y + $c140}]
            rect m3 [expr {$x - $c165}] [expr {$y - $c165}] [expr {$x + $c165}] [expr {$y + $c165}]
        }
        default {
            error "compose.tcl: no via $layer"
        }
    }
}

proc rfc::wire_half {layer} {
    return [dict get {m1 34 m2 32 m3 32} $layer]
}

proc rfc::hwire {layer x0 x1 y} {
    set h [wire_half $layer]
    lassign [lsort -integer [list $x0 $x1]] a b
    rect $layer [expr {$a - $h}] [expr {$y - $h}] [expr {$b + $h}] [expr {$y + $h}]
}

proc rfc::vwire {layer x y0 y1} {
    set h [wire_half $layer]
    lassign [lsort -integer [list $y0 $y1]] a b
    rect $layer [expr {$x - $h}] [expr {$a - $h}] [expr {$x + $h}] [expr {$b + $h}]
}

# the first TRACK layer position at least CLEAR beyond c, upwards (dir 1) or downwards (-1)
proc rfc::track_beyond {track c clear dir} {
    return [track_snap $track [expr {$c + $dir * $clear}] $dir]
}

# a pin on a horizontal wire: the first track of the wire's layer inside [x0, x1]
proc rfc::pin_on_hwire {name layer track x0 x1 y index} {
    set x [track_snap $track [expr {$x0 + [iu 0.07]}] 1]
    if {$x + [iu 0.07] > $x1} {
        error "compose.tcl: no $track track for pin $name between $x0 and $x1"
    }
    if {![on_track $track $y]} {
        error "compose.tcl: pin $name at y $y is off the $track grid"
    }
    pin $name $layer $x $y [iu 0.14] $index
}

# BODY
# With a ring, the outermost tap columns run on met1 to the ring, which the routing
# lines cross on other layers. Without one, the body pin is the first island's.
# Returns {ring_info body_pin}.
proc rfc::body_tie {ring columns geometry} {
    select top cell
    set core [box values]
    select clear
    if {$ring eq "none"} {
        set pin [lsearch -inline -index 0 [dict get $geometry pins] b]
        return [list {} [lrange $pin 2 3]]
    }
    set ring_info [ring_around $ring $core]
    lassign [dict get $ring_info centre] cx0 cy0 cx1 cy1
    set c115 [iu 0.115]
    foreach x [list [lindex $columns 0] [lindex $columns end]] {
        rect m1 [expr {$x - $c115}] $cy0 [expr {$x + $c115}] $cy1
    }
    return [list $ring_info [dict get $ring_info pin]]
}

# TWO ROWS
# A second row of islands stands three met1 tracks above the first row's drain bus,
# which keeps the dummy bars of the two rows apart. Returns the row's y offset.
proc rfc::upper_row_offset {geometry} {
    return [expr {[dict get $geometry ytop] + [iu 1.02] - [dict get $geometry ybot]}]
}

# the lower island's drain bus to the upper island's source bus, on met1 at X
proc rfc::row_link {low high x} {
    vwire m1 $x [shifted {*}$low ytop] [shifted {*}$high ybot]
}

# tap columns of the lower row continued on met1 through the gap to the upper row
proc rfc::tap_links {columns geometry dy} {
    set c115 [iu 0.115]
    set low [expr {[lindex [dict get $geometry diff] 1] - [iu 0.06]}]
    set high [expr {[lindex [dict get $geometry diff] 3] + $dy + [iu 0.06]}]
    foreach x $columns {
        rect m1 [expr {$x - $c115}] $low [expr {$x + $c115}] $high
    }
}

# GATES
proc rfc::gate_centre {placed which} {
    lassign [shifted {*}$placed $which] y0 y1
    return [expr {($y0 + $y1) / 2}]
}

# joins the bottom gate buses of two islands side by side, across their tap column
proc rfc::gate_join {left right} {
    lassign [shifted {*}$left gate_bottom] y0 y1
    set x0 [lindex [shifted {*}$left gate_x] 1]
    set x1 [lindex [shifted {*}$right gate_x] 0]
    rect m2 $x0 $y0 $x1 $y1
}

# ties an island's gate to its drain bus: met1 from the gate pad over the first
# source column up to the bus
proc rfc::diode {placed} {
    set x [lindex [shifted {*}$placed gate_x] 0]
    lassign [shifted {*}$placed gate_top] y0 y1
    set c130 [iu 0.13]
    rect m1 [expr {$x - $c130}] $y0 [expr {$x + $c130}] [shifted {*}$placed ytop]
}
