# MAG READER
namespace eval rfc::check {}

proc rfc::check::fail {message} {
    return -code error -errorcode {RFC CHECK} $message
}

# The layout checks read a saved .mag directly, so that what they judge is the file
# that is committed and streamed to GDS. Coordinates stay in the file's own integer
# units, whose size is unit_um.
# Returns a dict with unit_um, layers (layer -> list of {x0 y0 x1 y1}) and ports (list of
# dicts with name, layer, box and index). Anything the reader does not know is an error.
proc rfc::check::read_mag {path} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "$path: first line is not 'magic'"
    }

    set unit_um ""
    set layer ""
    set layers [dict create]
    set ports {}
    set last_label ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$ended} {
            if {$line ne ""} {
                fail "$path:$number: text after << end >>"
            }
            continue
        }
        set int {(-?[0-9]+)}
        if {$line eq "" || $line eq "magic"} {
            continue
        } elseif {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne "sky130A"} {
                fail "$path:$number: technology $tech; the checks know sky130A only"
            }
        } elseif {[regexp {^timestamp [0-9]+$} $line]} {
            continue
        } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> num den]} {
            if {$num == 0 || $den == 0 || $layer ne ""} {
                fail "$path:$number: bad or late magscale"
            }
            set unit_um [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
            }
            set layer $name
        } elseif {[regexp "^rect $int $int $int $int\$" $line -> x0 y0 x1 y1]} {
            if {$layer eq "" || $layer eq "labels"} {
                fail "$path:$number: rect outside a layer section"
            }
            if {$x1 <= $x0 || $y1 <= $y0} {
                fail "$path:$number: empty rect"
            }
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        } elseif {[regexp "^rlabel (\\S+) $int $int $int $int -?\[0-9\]+ (\\S+)\$" $line -> on x0 y0 x1 y1 text]} {
            set last_label [list $text $on [list $x0 $y0 $x1 $y1]]
        } elseif {[regexp "^flabel (\\S+) (?:s )?$int $int $int $int (?:-?\[0-9\]+ )\\S+ (?:-?\[0-9\]+ ){4}(\\S+)\$" $line -> on x0 y0 x1 y1 text]} {
            set last_label [list $text $on [list $x0 $y0 $x1 $y1]]
        } elseif {[regexp {^port ([0-9]+) [nsewc]+$} $line -> index]} {
            if {$last_label eq ""} {
                fail "$path:$number: port line without a label"
            }
            lassign $last_label text on box
            lappend ports [dict create name $text layer $on box $box index $index]
            set last_label ""
        } elseif {[regexp {^use } $line]} {
            fail "$path:$number: subcell found; the checks read flat cells only"
        } elseif {[regexp {^string \S+} $line] && $layer eq "properties"} {
            continue
        } else {
            fail "$path:$number: unparsed line '$line'"
        }
    }
    if {!$ended} {
        fail "$path: no << end >> line"
    }
    # without magscale the file is in sky130A's own 10 nm unit
    if {$unit_um eq ""} {
        set unit_um 0.01
    }
    return [dict create unit_um $unit_um layers $layers ports $ports]
}

# um to the file's units; a value off the unit grid is an error
proc rfc::check::units {mag um} {
    set n [expr {$um / [dict get $mag unit_um]}]
    set k [expr {round($n)}]
    if {abs($n - $k) > 1e-6} {
        fail "$um um is not a whole number of [dict get $mag unit_um] um units"
    }
    return $k
}

proc rfc::check::rects {mag names} {
    set found {}
    foreach name $names {
        if {[dict exists $mag layers $name]} {
            lappend found {*}[dict get $mag layers $name]
        }
    }
    return $found
}

# DRIVER
# Runs PROC on each catalogue cell that SELECT accepts, prints one line per cell and
# a count, and exits 1 on any failure or when no cell was checked. PROC gets the cell
# name, its generator, its parameters and the .mag path, and returns a short summary.
proc rfc::check::run_catalogue {label select proc} {
    global env
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set catalogue [file join $root catalogue primitives.tcl]
    if {[info exists env(RFC_CATALOGUE)]} {
        set catalogue [file normalize $env(RFC_CATALOGUE)]
    }
    set mag_dir [file join $root build mag]
    if {[info exists env(RFC_MAG_DIR)]} {
        set mag_dir [file normalize $env(RFC_MAG_DIR)]
    }
    set wanted {}
    if {[info exists env(RFC_CELLS)]} {
        set wanted $env(RFC_CELLS)
    }

    set checked 0
    set failed 0
    if {[catch {
        set rfc_catalogue {}
        source $catalogue
        set entries $rfc_catalogue
    } message]} {
        puts "$label: catalogue $catalogue: $message"
        puts "$label: 0 cells checked, 1 failed"
        exit 1
    }
    foreach entry $entries {
        lassign $entry name generator params
        if {$wanted ne "" && $name ni $wanted} continue
        if {![$select $generator $params]} continue
        incr checked
        set path [file join $mag_dir $name.mag]
        if {[catch {$proc $name $generator $params $path} summary]} {
            incr failed
            puts "$label: $name FAIL [string map {\n { }} $summary]"
        } else {
            puts "$label: $name ok $summary"
        }
    }
    puts "$label: $checked cells checked, $failed failed"
    if {$failed > 0 || $checked == 0} {
        exit 1
    }
    exit 0
}
