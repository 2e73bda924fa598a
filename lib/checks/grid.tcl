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

proc rfc::check::grid_select {generator params} {
    return 1
}

# All pins are judged before the cell is failed, so one message lists every miss.
proc rfc::check::grid_cell {name generator params path} {
    set mag [read_mag $path]
    set ports [dict get $mag ports]
    if {$ports eq ""} {
        fail "no port labels"
    }
    set misses {}
    foreach port $ports {
        set miss [grid_misses $mag $port]
        if {$miss ne ""} {
            lappend misses $miss
        }
    }
    if {$misses ne ""} {
        fail [join $misses {; }]
    }
    set count [llength $ports]
    return "$count [expr {$count == 1 ? {pin} : {pins}}] on grid"
}

if {![info exists ::rfc_check_no_main]} {
    rfc::check::run_catalogue grid rfc::check::grid_select rfc::check::grid_cell
}
