# CENTROID AND DUMMY CHECK

namespace eval rfc::check {
    variable lib_dir [file dirname [file dirname [file normalize [info script]]]]
    # transistor types on the active plane of Magic's sky130A technology
    variable gate_layers {nmos pmos nmoslvt pmoslvt pmoshvt pmosmvt nnmos mvnmos mvpmos
        mvnnmos scnmos scpmos scpmoshvt npd npass ppu mvnmosesd mvpmosesd}
    # .ext device classes of a MOS; msubckt is the only one the parser reads in full
    variable mos_classes {msubckt fet mosfet asymmetric}
    # resistor bodies on the active plane; the string's one device is ppolyres
    variable resistor_layers {ppolyres}
}

# Magic exits 0 after an error at the top level of a script, so a failed load is
# reported and exits 1 here instead.
if {[catch {
    source [file join $rfc::check::lib_dir checks magfile.tcl]
} message]} {
    if {[info exists ::rfc_check_no_main]} {
        error $message
    }
    puts "centroid: [string map {\n { }} $message]"
    puts "centroid: 0 cells checked, 1 failed"
    exit 1
}

# EXT PARSER
# Reads the device lines of a .ext file. A device line is
#   device CLASS MODEL x0 y0 x1 y1 PARAMETERS... "SUBSTRATE" "NODE" LENGTH ATTRIBUTES ...
# with the location box and the parameters in Magic internal units and one triple per
# terminal, the gate first. Only the class, model and location of a non-MOS device
# are read; the rest of its line is kept for the resistor reader.
proc rfc::check::ext_devices {text} {
    variable mos_classes
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "device *" $line]} continue
        set int {(-?[0-9]+)}
        if {![regexp "^device (\\S+) (\\S+) $int $int $int ${int}(.*)\$" $line -> class model x0 y0 x1 y1 rest]} {
            fail "ext line $number: unparsed device line '$line'"
        }
        set device [dict create class $class model $model box [list $x0 $y0 $x1 $y1] line $number]
        if {$class ni $mos_classes} {
            dict set device rest $rest
            lappend devices $device
            continue
        }
        if {$class ne "msubckt"} {
            fail "ext line $number: MOS device class '$class' is not handled"
        }

        set tokens [regexp -all -inline {\S+} $rest]
        set parameters [dict create]
        set i 0
        while {$i < [llength $tokens] && [regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} [lindex $tokens $i] -> key value]} {
            dict set parameters $key $value
            incr i
        }
        if {![regexp {^"([^"]+)"$} [lindex $tokens $i] -> substrate]} {
            fail "ext line $number: no substrate node in '$line'"
        }
        incr i
        set triples [lrange $tokens $i end]
        if {[llength $triples] < 3 || [llength $triples] % 3} {
            fail "ext line $number: terminals are not node, length and attribute triples in '$line'"
        }
        set terminals {}
        foreach {node length attributes} $triples {
            if {![regexp {^"([^"]+)"$} $node -> node] || ![string is integer -strict $length]} {
                fail "ext line $number: unparsed terminal in '$line'"
            }
            lappend terminals $node
        }
        foreach key {l w} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                fail "ext line $number: no gate $key in '$line'"
            }
        }
        dict set device parameters $parameters
        dict set device substrate $substrate
        dict set device gate [lindex $terminals 0]
        lappend devices $device
    }
    return $devices
}

# EXTRACTION
# The .ext is written to a fresh folder under /tmp, which is removed whatever
# happens, so that nothing lands beside the committed views.
proc rfc::check::extract_devices {name path} {
    set scratch [file join /tmp rfc-centroid-[pid]-$name]
    file delete -force $scratch
    file mkdir $scratch
    try {
        # a full path, so that a stray copy of the cell elsewhere on Magic's search path is not read
        load [file rootname [file normalize $path]]
        extract path $scratch
        extract all
        set ext [file join $scratch $name.ext]
        if {![file exists $ext]} {
            fail "Magic wrote no $name.ext"
        }
        set f [open $ext r]
        set text [read $f]
        close $f
    } on error {message options} {
        if {[dict get $options -errorcode] eq {RFC CHECK}} {
            return -options $options $message
        }
        fail "extraction failed: $message"
    } finally {
        file delete -force $scratch
    }
    set devices [ext_devices $text]
    if {$devices eq ""} {
        fail "the extraction has no device lines"
    }
    return $devices
}

# GATE REGIONS
# Rectangles of one gate layer that share an edge form one gate, as in Magic. Returns
# one dict per gate with its area, doubled area-weighted centre sums and bounding box,
# in Magic internal units (SCALE of them to one unit of the file).
proc rfc::check::gate_regions {mag scale {layers ""}} {
    variable gate_layers
    if {$layers eq ""} {
        set layers $gate_layers
    }
    set regions {}
    foreach layer $layers {
        set rects {}
        foreach r [rects $mag [list $layer]] {
            set scaled {}
            foreach value $r {
                lappend scaled [expr {$value * $scale}]
            }
            lappend rects $scaled
        }
        set count [llength $rects]
        set group {}
        for {set i 0} {$i < $count} {incr i} {
            lappend group $i
        }
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                if {![rects_touch [lindex $rects $i] [lindex $rects $j]]} continue
                set from [lindex $group $j]
                set to [lindex $group $i]
                if {$from == $to} continue
                for {set k 0} {$k < $count} {incr k} {
                    if {[lindex $group $k] == $from} {
                        lset group $k $to
                    }
                }
            }
        }
        foreach id [lsort -integer -unique $group] {
            set members {}
            set area 0
            set sum_x 0
            set sum_y 0
            set box {}
            foreach r $rects owner $group {
                if {$owner != $id} continue
                lassign $r x0 y0 x1 y1
                set rect_area [expr {($x1 - $x0) * ($y1 - $y0)}]
                incr area $rect_area
                incr sum_x [expr {$rect_area * ($x0 + $x1)}]
                incr sum_y [expr {$rect_area * ($y0 + $y1)}]
                set box [bounds $box $r]
                lappend members $r
            }
            lappend regions [dict create layer $layer rects $members area $area \
                sum_x $sum_x sum_y $sum_y box $box]
        }
    }
    return $regions
}

# overlap, or a shared edge of some length; corners alone do not connect
proc rfc::check::rects_touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x_overlap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set y_overlap [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($x_overlap > 0 && $y_overlap >= 0) || ($x_overlap >= 0 && $y_overlap > 0)}]
}

proc rfc::check::bounds {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# Magic's extraction unit in file units, a whole number
proc rfc::check::file_scale {mag unit} {
    set scale [expr {[dict get $mag unit_um] / $unit}]
    if {abs($scale - round($scale)) > 1e-6 || round($scale) < 1} {
        fail "the file unit [dict get $mag unit_um] um is not a whole number of Magic's $unit um units"
    }
    return [expr {round($scale)}]
}

# index of the drawn region holding the unit square at (x, y), or -1
proc rfc::check::region_under {regions x y} {
    set index -1
    set i 0
    foreach region $regions {
        foreach r [dict get $region rects] {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $x && $x + 1 <= $x1 && $y0 <= $y && $y + 1 <= $y1} {
                set index $i
            }
        }
        incr i
    }
    return $index
}

# MOS DEVICES
# Ties every extracted MOS to the drawn gate under its location, which gives the
# gate's real extent and orientation; the location alone is only the gate's
# lower-left corner. Every drawn gate must be extracted exactly once, and its area
# must equal the extracted l times w.
proc rfc::check::mos_devices {mag devices unit} {
    variable mos_classes
    set scale [file_scale $mag $unit]
    set regions [gate_regions $mag $scale]
    set claimed [dict create]
    set found {}
    foreach device $devices {
        if {[dict get $device class] ni $mos_classes} continue
        lassign [dict get $device box] x y
        set at [format "(%.3f, %.3f) um" [expr {$x * $unit}] [expr {$y * $unit}]]
        set index [region_under $regions $x $y]
        if {$index < 0} {
            fail "no drawn gate under the [dict get $device model] device at $at"
        }
        if {[dict exists $claimed $index]} {
            fail "two extracted devices on the gate at $at"
        }
        dict set claimed $index 1
        set region [lindex $regions $index]
        set area [dict get $region area]
        set l [dict get $device parameters l]
        set w [dict get $device parameters w]
        if {abs($l * $w - $area) > 1e-6 * $area} {
            fail [format "the gate at %s has %.4f um2 drawn but l %.3f um by w %.3f um extracted; bent gates are not handled" \
                $at [expr {$area * $unit * $unit}] [expr {$l * $unit}] [expr {$w * $unit}]]
        }
        lappend found [dict merge $region [dict create gate [dict get $device gate] at $at]]
    }
    set i 0
    foreach region $regions {
        if {![dict exists $claimed $i]} {
            lassign [dict get $region box] x0 y0
            fail [format "the %s gate at (%.3f, %.3f) um was not extracted as a device" \
                [dict get $region layer] [expr {$x0 * $unit}] [expr {$y0 * $unit}]]
        }
        incr i
    }
    if {$found eq ""} {
        fail "no MOS device extracted"
    }
    return $found
}

# PAIR RULE
# Dummies (gate on b) are left out. The devices on ga and on gb must have equal gate
# areas, and their area-weighted centroids must agree within one unit of the file in
# x and in y.
proc rfc::check::pair_rule {mos unit step} {
    set total [dict create ga {area 0 sum_x 0 sum_y 0 count 0} gb {area 0 sum_x 0 sum_y 0 count 0}]
    foreach device $mos {
        set gate [dict get $device gate]
        if {$gate eq "b"} continue
        if {$gate ni {ga gb}} {
            fail "the device at [dict get $device at] has its gate on '$gate', not ga, gb or b"
        }
        foreach key {area sum_x sum_y} {
            dict set total $gate $key [expr {[dict get $total $gate $key] + [dict get $device $key]}]
        }
        dict set total $gate count [expr {[dict get $total $gate count] + 1}]
    }
    foreach gate {ga gb} {
        if {[dict get $total $gate count] == 0} {
            fail "no device has its gate on $gate"
        }
    }

    set centres {}
    foreach gate {ga gb} {
        set area [dict get $total $gate area]
        lappend centres [expr {[dict get $total $gate sum_x] * $unit / (2.0 * $area)}] \
                        [expr {[dict get $total $gate sum_y] * $unit / (2.0 * $area)}]
    }
    lassign $centres ax ay bx by
    set dx [expr {abs($ax - $bx)}]
    set dy [expr {abs($ay - $by)}]
    set where [format "ga at (%.4f, %.4f) um, gb at (%.4f, %.4f) um" $ax $ay $bx $by]

    set problems {}
    set area_a [dict get $total ga area]
    set area_b [dict get $total gb area]
    if {$area_a != $area_b} {
        lappend problems [format "ga has %.4f um2 of gate and gb %.4f um2" \
            [expr {$area_a * $unit * $unit}] [expr {$area_b * $unit * $unit}]]
    }
    foreach axis {x y} distance [list $dx $dy] {
        if {$distance > $step + 1e-9} {
            lappend problems [format "centroids %.4f um apart in %s, more than the %.4f um step" $distance $axis $step]
        }
    }
    if {$problems ne ""} {
        fail "[join $problems {; }] ($where)"
    }
    return [format "pair centroids %.3f um apart (ga %d, gb %d devices), %s" \
        [expr {hypot($dx, $dy)}] [dict get $total ga count] [dict get $total gb count] $where]
}

# DUMMY RULE
# Parts with the same bottom and top edges make a row. ENTRIES are {y0 y1 x0 ok why},
# ok being 1 for a dummy; the leftmost and rightmost entry of every row must be.
proc rfc::check::row_ends_rule {entries unit part rows_word} {
    set rows [dict create]
    foreach entry $entries {
        lassign $entry y0 y1 x0 ok why
        dict lappend rows [list $y0 $y1] [list $x0 $ok $why]
    }
    set problems {}
    foreach key [lsort -integer -index 0 [dict keys $rows]] {
        lassign $key y0 y1
        set row [lsort -integer -index 0 [dict get $rows $key]]
        set ends {}
        foreach end {left right} entry [list [lindex $row 0] [lindex $row end]] {
            lassign $entry x0 ok why
            if {!$ok} {
                lappend ends "the $end $part $why"
            }
        }
        if {$ends ne ""} {
            lappend problems [format "row at y %.3f to %.3f um: %s, not a dummy on b" \
                [expr {$y0 * $unit}] [expr {$y1 * $unit}] [join $ends { and }]]
        }
    }
    if {$problems ne ""} {
        fail [join $problems {; }]
    }
    set count [dict size $rows]
    return "$count [expr {$count == 1 ? {row} : {rows}}]$rows_word, dummies at both ends"
}

# A MOS dummy has its gate on b.
proc rfc::check::dummy_rule {mos unit} {
    set entries {}
    foreach device $mos {
        lassign [dict get $device box] x0 y0 x1 y1
        set gate [dict get $device gate]
        lappend entries [list $y0 $y1 $x0 [expr {$gate eq "b"}] "has its gate on '$gate'"]
    }
    return [row_ends_rule $entries $unit end ""]
}

# RESISTOR SEGMENTS
# A resistor line of the .ext is
#   device rsubckt MODEL x0 y0 x1 y1 PARAMETERS... "SUBSTRATE" "BODY" 0 0 "END" LENGTH ATTRIBUTES "END" LENGTH ATTRIBUTES
# where the body's own node comes first, as the gate of a MOS does. A segment with
# both ends on one node still has two end triples, the second of length 0.
proc rfc::check::resistor_ends {device} {
    set line [dict get $device line]
    set tokens [regexp -all -inline {\S+} [dict get $device rest]]
    set i 0
    while {$i < [llength $tokens] && [regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} [lindex $tokens $i]]} {
        incr i
    }
    if {![regexp {^"([^"]+)"$} [lindex $tokens $i] -> substrate]} {
        fail "ext line $line: no substrate node on the resistor"
    }
    incr i
    set triples [lrange $tokens $i end]
    if {[llength $triples] != 9} {
        fail "ext line $line: the resistor has [llength $triples] terminal fields, not a body and two ends"
    }
    set nodes {}
    foreach {node length attributes} $triples {
        if {![regexp {^"([^"]+)"$} $node -> node] || ![string is integer -strict $length]} {
            fail "ext line $line: unparsed resistor terminal '$node $length $attributes'"
        }
        lappend nodes $node
    }
    return [dict create substrate $substrate ends [lrange $nodes 1 2]]
}

# Ties every extracted resistor to the drawn body under its location, as the MOS
# reader does with gates. A string holds resistors of the rsubckt class only.
proc rfc::check::resistor_segments {mag devices unit} {
    variable resistor_layers
    set scale [file_scale $mag $unit]
    set regions [gate_regions $mag $scale $resistor_layers]
    set claimed [dict create]
    set found {}
    foreach device $devices {
        set class [dict get $device class]
        set model [dict get $device model]
        if {$class ne "rsubckt"} {
            fail "ext line [dict get $device line]: a $class device ($model) in a resistor string"
        }
        lassign [dict get $device box] x y
        set at [format "(%.3f, %.3f) um" [expr {$x * $unit}] [expr {$y * $unit}]]
        set index [region_under $regions $x $y]
        if {$index < 0} {
            fail "no drawn resistor body under the $model device at $at"
        }
        if {[dict exists $claimed $index]} {
            fail "two extracted resistors on the body at $at"
        }
        dict set claimed $index 1
        set region [lindex $regions $index]
        lappend found [dict merge $region [resistor_ends $device] [dict create at $at]]
    }
    set i 0
    foreach region $regions {
        if {![dict exists $claimed $i]} {
            lassign [dict get $region box] x0 y0
            fail [format "the %s body at (%.3f, %.3f) um was not extracted as a device" \
                [dict get $region layer] [expr {$x0 * $unit}] [expr {$y0 * $unit}]]
        }
        incr i
    }
    if {$found eq ""} {
        fail "no resistor segment extracted"
    }
    return $found
}

# A dummy segment has both ends on b.
proc rfc::check::resistor_dummy_rule {segments unit} {
    set entries {}
    foreach segment $segments {
        lassign [dict get $segment box] x0 y0 x1 y1
        lassign [lsort -dictionary [dict get $segment ends]] one two
        lappend entries [list $y0 $y1 $x0 [expr {$one eq "b" && $two eq "b"}] \
            "has its ends on '$one' and '$two'"]
    }
    return [row_ends_rule $entries $unit "end segment" " of resistors"]
}

# DRIVER
proc rfc::check::centroid_select {generator params} {
    return [expr {$generator in {cc_pair cascode_mirror res_string}}]
}

proc rfc::check::centroid_cell {name generator params path} {
    set mag [read_mag $path]
    set devices [extract_devices $name $path]
    # um per Magic internal unit, the unit of the .ext coordinates
    set unit [expr {round([cif scale out] * 1e6) / 1e6}]
    if {$generator eq "res_string"} {
        return [resistor_dummy_rule [resistor_segments $mag $devices $unit] $unit]
    }
    set mos [mos_devices $mag $devices $unit]
    if {$generator eq "cc_pair"} {
        return [pair_rule $mos $unit [dict get $mag unit_um]]
    }
    return [dummy_rule $mos $unit]
}

if {![info exists ::rfc_check_no_main]} {
    rfc::check::run_catalogue centroid rfc::check::centroid_select rfc::check::centroid_cell
}
