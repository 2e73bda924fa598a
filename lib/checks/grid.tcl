# PIN GRID CHECK

namespace eval rfc::check {
    variable lib_dir [file dirname [file dirname [file normalize [info script]]]]
    variable track_layer
    array set track_layer {
        metal1 met1
        metal2 met2
        metal3 met3
        metal4 met4
    }
}

# Magic exits 0 after an error at the top level of a script, so a failed load is
# reported and exits 1 here instead.
if {[catch {
    source [file join $rfc::check::lib_dir rules.tcl]
    source [file join $rfc::check::lib_dir checks magfile.tcl]
} message]} {
    if {[info exists ::rfc_check_no_main]} {
        error $message
    }
    puts "grid: [string map {\n { }} $message]"
    puts "grid: 0 cells checked, 1 failed"
    exit 1
}

# a doubled coordinate in file units, as um text for messages
proc rfc::check::um_text {mag doubled} {
    set text [format %.4f [expr {$doubled * [dict get $mag unit_um] / 2.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Centres are compared doubled, so a label box with an odd width stays in integers.
proc rfc::check::grid_misses {mag port} {
    variable track_layer
    set name [dict get $port name]
    set layer [dict get $port layer]
    lassign [dict get $port box] x0 y0 x1 y1
    set cx [expr {$x0 + $x1}]
    set cy [expr {$y0 + $y1}]
    set at "([um_text $mag $cx], [um_text $mag $cy]) um"
    if {![info exists track_layer($layer)]} {
        return "pin $name on $layer at $at: $layer is not a routing layer (metal1 to metal4)"
    }

    set track $track_layer($layer)
    lassign $rfc::track($track) pitch_um offset_um
    set pitch [units $mag $pitch_um]
    set offset [units $mag $offset_um]
    set axes {}
    foreach axis {x y} centre [list $cx $cy] {
        if {($centre - 2 * $offset) % (2 * $pitch) != 0} {
            lappend axes $axis
        }
    }
    if {$axes eq ""} {
        return ""
    }
    return "pin $name on $layer at $at is off the $track grid (pitch $pitch_um um, offset $offset_um um) in [join $axes { and }]"
}

# CELL EDGE
# The box of every paint layer of the cell; Magic's checkpaint layer is not paint.
proc rfc::check::paint_bbox {mag} {
    set box {}
    dict for {layer rects} [dict get $mag layers] {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            if {$box eq ""} {
                set box $r
                continue
            }
            lassign $box x0 y0 x1 y1
            lassign $r rx0 ry0 rx1 ry1
            set box [list [expr {min($x0, $rx0)}] [expr {min($y0, $ry0)}] [expr {max($x1, $rx1)}] [expr {max($y1, $ry1)}]]
        }
    }
    if {$box eq ""} {
        fail "no paint"
    }
    return $box
}

# A block's pin must have its centre within one track pitch of its layer from the
# nearest edge of the cell's paint. A pin off the routing layers is left to grid_misses.
proc rfc::check::edge_misses {mag port bbox} {
    variable track_layer
    set name [dict get $port name]
    set layer [dict get $port layer]
    if {![info exists track_layer($layer)]} {
        return ""
    }
    lassign [dict get $port box] px0 py0 px1 py1
    set cx [expr {$px0 + $px1}]
    set cy [expr {$py0 + $py1}]
    lassign $bbox x0 y0 x1 y1
    set reach [expr {min($cx - 2 * $x0, 2 * $x1 - $cx, $cy - 2 * $y0, 2 * $y1 - $cy)}]
    set track $track_layer($layer)
    set pitch_um [lindex $rfc::track($track) 0]
    set at "([um_text $mag $cx], [um_text $mag $cy]) um"
    if {$reach < 0} {
        return "pin $name on $layer at $at lies outside the cell's paint"
    }
    if {$reach > 2 * [units $mag $pitch_um]} {
        return "pin $name on $layer at $at is [um_text $mag $reach] um from the cell edge, more than the $track pitch of $pitch_um um"
    }
    return ""
}

proc rfc::check::grid_select {generator params} {
    return 1
}

# All pins are judged before the cell is failed, so one message lists every miss.
# With AT_EDGE each pin must also sit at the cell's edge.
proc rfc::check::pin_misses {path at_edge} {
    set mag [read_mag $path]
    set ports [dict get $mag ports]
    if {$ports eq ""} {
        fail "no port labels"
    }
    if {$at_edge} {
        set bbox [paint_bbox $mag]
    }
    set misses {}
    foreach port $ports {
        set miss [grid_misses $mag $port]
        if {$miss ne ""} {
            lappend misses $miss
        }
        if {$at_edge} {
            set miss [edge_misses $mag $port $bbox]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }
    }
    if {$misses ne ""} {
        fail [join $misses {; }]
    }
    return [llength $ports]
}

proc rfc::check::grid_cell {name generator params path} {
    set count [pin_misses $path 0]
    return "$count [expr {$count == 1 ? {pin} : {pins}}] on grid"
}

# Block mode: RFC_BLOCK names a block whose .mag lies in build/mag or RFC_MAG_DIR.
proc rfc::check::run_block_pins {block} {
    global env
    set mag_dir [file join [file dirname $rfc::check::lib_dir] build mag]
    if {[info exists env(RFC_MAG_DIR)]} {
        set mag_dir [file normalize $env(RFC_MAG_DIR)]
    }
    if {[catch {
        if {![regexp {^\w+$} $block]} {
            fail "block name '$block' is not a word"
        }
        set count [pin_misses [file join $mag_dir $block.mag] 1]
    } message]} {
        puts "grid: $block FAIL [string map {\n { }} $message]"
        puts "grid: 1 cells checked, 1 failed"
        exit 1
    }
    puts "grid: $block ok $count [expr {$count == 1 ? {pin} : {pins}}] on grid, at the cell edge"
    puts "grid: 1 cells checked, 0 failed"
    exit 0
}

if {![info exists ::rfc_check_no_main]} {
    if {[info exists ::env(RFC_BLOCK)]} {
        rfc::check::run_block_pins $::env(RFC_BLOCK)
    }
    rfc::check::run_catalogue grid rfc::check::grid_select rfc::check::grid_cell
}
