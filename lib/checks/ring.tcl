# RING CHECK
set rfc_checks [file dirname [file normalize [info script]]]
source [file join $rfc_checks magfile.tcl]
source [file join [file dirname $rfc_checks] rules.tcl]

namespace eval rfc::check {
    variable ring_layers
    array set ring_layers {
        ptap  {tap {psubdiff psubdiffcont} contact psubdiffcont}
        nwell {tap {nsubdiff nsubdiffcont} contact nsubdiffcont}
    }
    # every type that carries li or met1 in Magic's sky130A technology
    variable li_layers {locali viali psubdiffcont nsubdiffcont ndiffc pdiffc polycont}
    variable m1_layers {metal1 viali via1}
    variable device_layers {nmos pmos nmoslvt pmoslvt pmoshvt pmosmvt varactor
        xhrpoly uhrpoly ppolyres npolyres mimcap mimcap2}
}

# RASTER
# Rectangles are cut on a grid made of every edge they have, plus a frame, so each
# grid cell is wholly in or out of every shape.
proc rfc::check::grid_of {rect_sets} {
    set xs {}
    set ys {}
    foreach rects $rect_sets {
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    if {$xs eq ""} {
        fail "no shapes"
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    return [list $xs $ys]
}

# indexes of grid cells covered by RECTS, as a dict used as a set
proc rfc::check::cover {grid rects} {
    lassign $grid xs ys
    set nx [expr {[llength $xs] - 1}]
    set xi [dict create]
    set yi [dict create]
    set i 0
    foreach x $xs { dict set xi $x $i; incr i }
    set i 0
    foreach y $ys { dict set yi $y $i; incr i }
    set cells [dict create]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {![dict exists $xi $x0] || ![dict exists $xi $x1] || ![dict exists $yi $y0] || ![dict exists $yi $y1]} {
            fail "rect $r is not on the grid"
        }
        for {set j [dict get $yi $y0]} {$j < [dict get $yi $y1]} {incr j} {
            for {set i [dict get $xi $x0]} {$i < [dict get $xi $x1]} {incr i} {
                dict set cells [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $cells
}

proc rfc::check::intersect {a b} {
    set both [dict create]
    dict for {k -} $a {
        if {[dict exists $b $k]} {
            dict set both $k 1
        }
    }
    return $both
}

# Labels the 4-connected components of the cells for which MEMBER is 1 (filled) or
# 0 (empty). Returns {count labels}, labels being a dict from cell to component.
proc rfc::check::components {grid filled member} {
    lassign $grid xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set labels [dict create]
    set count 0
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {[dict exists $filled $start] != $member || [dict exists $labels $start]} continue
        incr count
        dict set labels $start $count
        set queue [list $start]
        while {[llength $queue]} {
            set next {}
            foreach k $queue {
                set i [expr {$k % $nx}]
                set j [expr {$k / $nx}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set ii [expr {$i + $di}]
                    set jj [expr {$j + $dj}]
                    if {$ii < 0 || $jj < 0 || $ii >= $nx || $jj >= $ny} continue
                    set n [expr {$jj * $nx + $ii}]
                    if {[dict exists $filled $n] != $member || [dict exists $labels $n]} continue
                    dict set labels $n $count
                    lappend next $n
                }
            }
            set queue $next
        }
    }
    return [list $count $labels]
}

# Proves that FILLED is one band with one hole and that every device cell lies in
# the hole. Returns the hole's bounding box and the band's outer box in file units.
proc rfc::check::one_loop {what grid filled devices unit} {
    if {[dict size $filled] == 0} {
        fail "$what: nothing drawn"
    }
    lassign [components $grid $filled 0] areas labels
    # cell 0 lies in the frame, outside every shape
    set outside [dict get $labels 0]
    if {$areas == 1} {
        fail "$what: the ring is open"
    }
    lassign [components $grid $filled 1] pieces
    if {$pieces != 1} {
        fail "$what: $pieces separate pieces, not one loop"
    }
    if {$areas > 2} {
        fail "$what: the ring encloses [expr {$areas - 1}] separate areas, not one"
    }
    lassign $grid xs ys
    set nx [expr {[llength $xs] - 1}]
    dict for {k -} $devices {
        if {[dict exists $labels $k] && [dict get $labels $k] == $outside} {
            set x [lindex $xs [expr {$k % $nx}]]
            set y [lindex $ys [expr {$k / $nx}]]
            fail [format "%s: a device at (%.3f, %.3f) um lies outside the ring" $what \
                [expr {$x * $unit}] [expr {$y * $unit}]]
        }
    }
    set hole {}
    set band {}
    dict for {k label} $labels {
        if {$label == $outside} continue
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
        set hole [bbox_union $hole $box]
    }
    dict for {k -} $filled {
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
        set band [bbox_union $band $box]
    }
    return [list $hole $band]
}

# The ring is the outermost piece of tap: the one holding the leftmost tap cell of
# the lowest grid row that has tap. Taps of the devices inside it are not the ring.
proc rfc::check::outermost {grid filled} {
    if {[dict size $filled] == 0} {
        return $filled
    }
    lassign [components $grid $filled 1] pieces labels
    set first [lindex [lsort -integer [dict keys $filled]] 0]
    set ring [dict get $labels $first]
    set cells [dict create]
    dict for {k label} $labels {
        if {$label == $ring} {
            dict set cells $k 1
        }
    }
    return $cells
}

proc rfc::check::bbox_union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# CONTACT PITCH
# Touching contact rectangles are one contact; its centre is the middle of their box.
proc rfc::check::contact_centres {rects} {
    set groups {}
    foreach r $rects {
        set merged $r
        set rest {}
        foreach g $groups {
            lassign $g gx0 gy0 gx1 gy1
            lassign $merged x0 y0 x1 y1
            if {$x0 <= $gx1 && $gx0 <= $x1 && $y0 <= $gy1 && $gy0 <= $y1} {
                set merged [bbox_union $merged $g]
            } else {
                lappend rest $g
            }
        }
        set groups [linsert $rest end $merged]
    }
    set centres {}
    foreach g $groups {
        lassign $g x0 y0 x1 y1
        lappend centres [list [expr {$x0 + $x1}] [expr {$y0 + $y1}]]
    }
    return $centres
}

# Places every contact on the ring's centre line and returns {count length gap} in
# file units: the number of contacts, the centre line's length and the largest step
# between neighbours, the step from the last contact back to the first included.
proc rfc::check::contact_steps {hole band contacts} {
    # doubled coordinates keep the centre line on integers
    lassign $hole hx0 hy0 hx1 hy1
    lassign $band ox0 oy0 ox1 oy1
    set cx0 [expr {$hx0 + $ox0}]
    set cy0 [expr {$hy0 + $oy0}]
    set cx1 [expr {$hx1 + $ox1}]
    set cy1 [expr {$hy1 + $oy1}]
    set w [expr {$cx1 - $cx0}]
    set h [expr {$cy1 - $cy0}]
    set length [expr {2 * ($w + $h)}]
    if {[llength $contacts] == 0} {
        fail "tap: no tap contacts"
    }
    set positions {}
    foreach c [contact_centres $contacts] {
        lassign $c x y
        set sides [list \
            [list [expr {abs($y - $cy0)}] [expr {$x - $cx0}]] \
            [list [expr {abs($x - $cx1)}] [expr {$w + $y - $cy0}]] \
            [list [expr {abs($y - $cy1)}] [expr {$w + $h + $cx1 - $x}]] \
            [list [expr {abs($x - $cx0)}] [expr {2 * $w + $h + $cy1 - $y}]]]
        set s [lindex [lsort -integer -index 0 $sides] 0 1]
        lappend positions [expr {(($s % $length) + $length) % $length}]
    }
    set positions [lsort -integer $positions]
    set gap [expr {$length - [lindex $positions end] + [lindex $positions 0]}]
    for {set i 1} {$i < [llength $positions]} {incr i} {
        set step [expr {[lindex $positions $i] - [lindex $positions [expr {$i - 1}]]}]
        set gap [expr {max($gap, $step)}]
    }
    return [list [llength $positions] [expr {$length / 2.0}] [expr {$gap / 2.0}]]
}

# CELL
# Extraction and LVS see a ring only as a body net, so a ring that is open on one
# side or thinly tapped passes both. The tap, its li and its met1 must each be one
# band with exactly one hole, every device must lie in that hole, and the tap
# contacts along the band's centre line must be no farther apart than the pitch.
proc rfc::check::ring_of_cell {path type pitch_um} {
    variable ring_layers
    variable li_layers
    variable m1_layers
    variable device_layers
    if {![info exists ring_layers($type)]} {
        fail "unknown ring type '$type'"
    }
    set mag [read_mag $path]
    set tap_rects [rects $mag [dict get $ring_layers($type) tap]]
    if {$tap_rects eq ""} {
        fail "the cell asks for a $type ring and its layout has no [lindex [dict get $ring_layers($type) tap] 0]"
    }
    set li_rects [rects $mag $li_layers]
    set m1_rects [rects $mag $m1_layers]
    set device_rects [rects $mag $device_layers]
    set grid [grid_of [list $tap_rects $li_rects $m1_rects $device_rects]]
    set tap [outermost $grid [cover $grid $tap_rects]]
    set devices [cover $grid $device_rects]

    set unit [dict get $mag unit_um]
    lassign [one_loop tap $grid $tap $devices $unit] hole band
    one_loop li $grid [intersect $tap [cover $grid $li_rects]] $devices $unit
    one_loop met1 $grid [intersect $tap [cover $grid $m1_rects]] $devices $unit

    # only contacts on the ring's band count; those of inner tap columns would fill its gaps
    set contacts {}
    foreach contact [rects $mag [list [dict get $ring_layers($type) contact]]] {
        if {[dict size [intersect $tap [cover $grid [list $contact]]]]} {
            lappend contacts $contact
        }
    }
    lassign [contact_steps $hole $band $contacts] count length gap
    set pitch [units $mag $pitch_um]
    if {$gap > $pitch} {
        fail [format "tap: contacts %.3f um apart along the ring, more than the %.3f um pitch" \
            [expr {$gap * $unit}] $pitch_um]
    }
    return [format "%s ring closed in tap, li and met1, %d contacts over %.3f um, largest gap %.3f um" \
        $type $count [expr {$length * $unit}] [expr {$gap * $unit}]]
}

# DRIVER
proc rfc::check::has_ring {generator params} {
    if {$generator eq "ring_cell"} {
        return 1
    }
    return [expr {[dict exists $params ring] && [dict get $params ring] ne "none"}]
}

proc rfc::check::ring_catalogue_cell {name generator params path} {
    return [ring_of_cell $path [dict get $params ring] $rfc::ring_pitch]
}

if {![info exists ::rfc_check_no_main]} {
    rfc::check::run_catalogue ring rfc::check::has_ring rfc::check::ring_catalogue_cell
}
