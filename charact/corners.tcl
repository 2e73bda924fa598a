# CORNERS OF A LIMITS FILE
namespace eval rfc {}

# name -> {process temp vdd} for every [[corner]] table
proc rfc::read_corners {path} {
    if {![file readable $path]} {
        error "corners: no limits file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set corners [dict create]
    set current {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            rfc::close_corner $path corners $current
            set current [expr {$line eq {[[corner]]} ? [dict create line $line_number] : {}}]
            continue
        }
        if {$current eq {} || $line eq {} || [string match #* $line]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "corners: $path line $line_number is not key = value: $line"
        }
        set value [string trim [lindex [split $value #] 0]]
        if {[regexp {^"(.*)"$} $value -> bare]} {
            set value $bare
        }
        dict set current $key $value
    }
    rfc::close_corner $path corners $current
    if {[dict size $corners] == 0} {
        error "corners: $path holds no \[\[corner\]\] table"
    }
    return $corners
}

proc rfc::close_corner {path corners_var current} {
    upvar 1 $corners_var corners
    if {$current eq {}} {
        return
    }
    set line [dict get $current line]
    foreach key {name process temp vdd} {
        if {![dict exists $current $key]} {
            error "corners: the corner at $path line $line has no $key"
        }
    }
    foreach key {temp vdd} {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $current $key]]} {
            error "corners: the corner at $path line $line has $key [dict get $current $key], not a number"
        }
    }
    set name [dict get $current name]
    if {[dict exists $corners $name]} {
        error "corners: $path names corner $name twice"
    }
    dict set corners $name [dict create process [dict get $current process] \
        temp [dict get $current temp] vdd [dict get $current vdd]]
}

# one corner of the file, or an error that names it
proc rfc::corner {path name} {
    set corners [rfc::read_corners $path]
    if {![dict exists $corners $name]} {
        error "corners: unknown corner $name (not in $path)"
    }
    return [dict get $corners $name]
}
