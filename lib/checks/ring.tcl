# RING CHECK
set rfc_checks [file dirname [file normalize [info script]]]

namespace eval rfc::check {
    variable ring_layers
    array set ring_layers {
        ptap  {tap {psubdiff psubdiffcont} contact psubdiffcont}
        nwell {tap {nsubdiff nsubdiffcont} contact nsubdiffcont}
    }
    # every type that carries li or met1 in Magic's sky130A technology
    variable li_layers {locali viali psubdiffcont nsubdiffcont ndiffc pdiffc polycont}
    variable m1_layers {metal1 viali via1}

    # MOS types of Magic's sky130A technology, by the ring their body needs
    variable mos_layers
    array set mos_layers {
        ptap  {nmos nmoslvt nnmos mvnmos mvnnmos scnmos npd npass mvnmosesd}
        nwell {pmos pmoslvt pmoshvt pmosmvt mvpmos scpmos scpmoshvt ppu mvpmosesd
               varactor varactorhvt mvvaractor}
    }
    variable plate_layers {mimcap mimcap2}
    variable device_layers [list {*}$mos_layers(ptap) {*}$mos_layers(nwell) \
        xhrpoly uhrpoly ppolyres npolyres {*}$plate_layers]
}

# Magic exits 0 after an error at the top level of a script, so a failed load is
# reported and exits 1 here instead.
if {[catch {
    source [file join $rfc_checks magfile.tcl]
    source [file join [file dirname $rfc_checks] rules.tcl]
} message]} {
    if {[info exists ::rfc_check_no_main]} {
        error $message
    }
    puts "ring: [string map {\n { }} $message]"
    puts "ring: 0 cells checked, 1 failed"
    exit 1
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

# Grid cells that RECT overlaps, or "beyond" when part of it lies past the frame.
proc rfc::check::cells_under {grid rect} {
    lassign $grid xs ys
    lassign $rect x0 y0 x1 y1
    if {$x0 < [lindex $xs 0] || $y0 < [lindex $ys 0] || $x1 > [lindex $xs end] || $y1 > [lindex $ys end]} {
        return beyond
    }
    set nx [expr {[llength $xs] - 1}]
    set i0 [lsearch -sorted -integer -bisect $xs $x0]
    set i1 [lsearch -sorted -integer -bisect $xs [expr {$x1 - 1}]]
    set j0 [lsearch -sorted -integer -bisect $ys $y0]
    set j1 [lsearch -sorted -integer -bisect $ys [expr {$y1 - 1}]]
    set cells {}
    for {set j $j0} {$j <= $j1} {incr j} {
        for {set i $i0} {$i <= $i1} {incr i} {
            lappend cells [expr {$j * $nx + $i}]
        }
    }
    return $cells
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

# Proves that FILLED is one band with one hole and that every device rectangle lies
# in the hole. Returns the hole's bounding box and the band's outer box in file units.
proc rfc::check::one_loop {what grid filled device_rects unit} {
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
    foreach r $device_rects {
        set cells [cells_under $grid $r]
        set out [expr {$cells eq "beyond"}]
        if {!$out} {
            foreach k $cells {
                if {[dict exists $labels $k] && [dict get $labels $k] == $outside} {
                    set out 1
                    break
                }
            }
        }
        if {$out} {
            fail [format "%s: a device at (%.3f, %.3f) um lies outside the ring" $what \
                [expr {[lindex $r 0] * $unit}] [expr {[lindex $r 1] * $unit}]]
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

# UNION
# Shapes are merged before the raster, so that contact cuts and the strips Magic
# splits paint into add no grid lines. A strip set is a list of {y0 y1 spans}, one
# per band of rows with no edge inside, the spans being merged x intervals.
proc rfc::check::strips {rects} {
    set ys {}
    foreach r $rects {
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    set ys [lsort -integer -unique $ys]
    set queue [lsort -integer -index 1 $rects]
    set next 0
    set active {}
    set result {}
    for {set k 1} {$k < [llength $ys]} {incr k} {
        set y0 [lindex $ys [expr {$k - 1}]]
        set y1 [lindex $ys $k]
        set kept {}
        foreach r $active {
            if {[lindex $r 3] > $y0} {
                lappend kept $r
            }
        }
        set active $kept
        while {$next < [llength $queue] && [lindex $queue $next 1] == $y0} {
            lappend active [lindex $queue $next]
            incr next
        }
        set spans {}
        foreach r [lsort -integer -index 0 $active] {
            lassign $r x0 - x1
            if {[llength $spans] && $x0 <= [lindex $spans end]} {
                if {$x1 > [lindex $spans end]} {
                    lset spans end $x1
                }
            } else {
                lappend spans $x0 $x1
            }
        }
        if {[llength $spans]} {
            lappend result [list $y0 $y1 $spans]
        }
    }
    return $result
}

proc rfc::check::spans_and {a b} {
    set both {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        set x0 [expr {max([lindex $a $i], [lindex $b $j])}]
        set ax1 [lindex $a [expr {$i + 1}]]
        set bx1 [lindex $b [expr {$j + 1}]]
        set x1 [expr {min($ax1, $bx1)}]
        if {$x0 < $x1} {
            lappend both $x0 $x1
        }
        if {$ax1 <= $bx1} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $both
}

proc rfc::check::strips_and {a b} {
    set both {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        lassign [lindex $a $i] ay0 ay1 aspans
        lassign [lindex $b $j] by0 by1 bspans
        set y0 [expr {max($ay0, $by0)}]
        set y1 [expr {min($ay1, $by1)}]
        if {$y0 < $y1} {
            set spans [spans_and $aspans $bspans]
            if {[llength $spans]} {
                lappend both [list $y0 $y1 $spans]
            }
        }
        if {$ay1 <= $by1} {
            incr i
        }
        if {$by1 <= $ay1} {
            incr j
        }
    }
    return $both
}

# rectangles of a strip set, each span carried up through the bands that repeat it
proc rfc::check::strip_rects {strips} {
    set open [dict create]
    set rects {}
    foreach strip $strips {
        lassign $strip y0 y1 spans
        set carried [dict create]
        foreach {x0 x1} $spans {
            set start $y0
            if {[dict exists $open "$x0 $x1"]} {
                lassign [dict get $open "$x0 $x1"] low high
                if {$high == $y0} {
                    set start $low
                    dict unset open "$x0 $x1"
                }
            }
            dict set carried "$x0 $x1" [list $start $y1]
        }
        dict for {span extent} $open {
            lappend rects [list [lindex $span 0] [lindex $extent 0] [lindex $span 1] [lindex $extent 1]]
        }
        set open $carried
    }
    dict for {span extent} $open {
        lappend rects [list [lindex $span 0] [lindex $extent 0] [lindex $span 1] [lindex $extent 1]]
    }
    return $rects
}

# Touching rectangles, corners included, are one shape. Returns each shape's box.
proc rfc::check::merged_boxes {rects} {
    set order [lsort -integer -index 0 $rects]
    set n [llength $order]
    for {set i 0} {$i < $n} {incr i} {
        set parent($i) $i
    }
    set active {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $order $i] x0 y0 x1 y1
        set kept {}
        foreach j $active {
            lassign [lindex $order $j] jx0 jy0 jx1 jy1
            if {$jx1 < $x0} continue
            lappend kept $j
            if {$y0 <= $jy1 && $jy0 <= $y1} {
                set a [shape_root parent $i]
                set b [shape_root parent $j]
                if {$a != $b} {
                    set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
                }
            }
        }
        lappend kept $i
        set active $kept
    }
    set boxes [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set root [shape_root parent $i]
        set box {}
        if {[dict exists $boxes $root]} {
            set box [dict get $boxes $root]
        }
        dict set boxes $root [bbox_union $box [lindex $order $i]]
    }
    return [dict values $boxes]
}

proc rfc::check::shape_root {parent_name i} {
    upvar 1 $parent_name parent
    set root $i
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($i) != $root} {
        set next $parent($i)
        set parent($i) $root
        set i $next
    }
    return $root
}

# CONTACT PITCH
# Touching contact rectangles are one contact; its centre is the middle of their box.
proc rfc::check::contact_centres {rects} {
    set centres {}
    foreach box [merged_boxes $rects] {
        lassign $box x0 y0 x1 y1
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

# LOOP PROOF
# Extraction and LVS see a ring only as a body net, so a ring that is open on one
# side or thinly tapped passes both. The tap, its li and its met1 must each be one
# band with exactly one hole, every device must lie in that hole, and the tap
# contacts along the band's centre line must be no farther apart than the pitch.
# LAYOUT holds unit_um and layers as read_mag returns them. Returns a dict of the
# summary, the hole's box and the band's outer box in file units.
proc rfc::check::ring_of_layout {layout type pitch_um device_rects} {
    variable ring_layers
    variable li_layers
    variable m1_layers
    if {![info exists ring_layers($type)]} {
        fail "unknown ring type '$type'"
    }
    set tap_layers [dict get $ring_layers($type) tap]
    set tap_strips [strips [rects $layout $tap_layers]]
    if {$tap_strips eq ""} {
        fail "no [lindex $tap_layers 0] where the $type ring should be"
    }
    set tap_rects [strip_rects $tap_strips]
    set li_rects [strip_rects [strips_and [strips [rects $layout $li_layers]] $tap_strips]]
    set m1_rects [strip_rects [strips_and [strips [rects $layout $m1_layers]] $tap_strips]]
    set grid [grid_of [list $tap_rects $li_rects $m1_rects]]
    set tap [outermost $grid [cover $grid $tap_rects]]

    set unit [dict get $layout unit_um]
    lassign [one_loop tap $grid $tap $device_rects $unit] hole band
    one_loop li $grid [intersect $tap [cover $grid $li_rects]] $device_rects $unit
    one_loop met1 $grid [intersect $tap [cover $grid $m1_rects]] $device_rects $unit

    # only contacts on the ring's band count; those of inner tap columns would fill its gaps
    set contacts {}
    foreach contact [rects $layout [list [dict get $ring_layers($type) contact]]] {
        foreach k [cells_under $grid $contact] {
            if {[dict exists $tap $k]} {
                lappend contacts $contact
                break
            }
        }
    }
    lassign [contact_steps $hole $band $contacts] count length gap
    set pitch [units $layout $pitch_um]
    if {$gap > $pitch} {
        fail [format "tap: contacts %.3f um apart along the ring, more than the %.3f um pitch" \
            [expr {$gap * $unit}] $pitch_um]
    }
    set summary [format "%s ring closed in tap, li and met1, %d contacts over %.3f um, largest gap %.3f um" \
        $type $count [expr {$length * $unit}] [expr {$gap * $unit}]]
    return [dict create summary $summary hole $hole band $band]
}

# CELL
proc rfc::check::ring_of_cell {path type pitch_um} {
    variable ring_layers
    variable device_layers
    if {![info exists ring_layers($type)]} {
        fail "unknown ring type '$type'"
    }
    set mag [read_mag $path]
    set tap_layers [dict get $ring_layers($type) tap]
    if {[rects $mag $tap_layers] eq ""} {
        fail "the cell asks for a $type ring and its layout has no [lindex $tap_layers 0]"
    }
    return [dict get [ring_of_layout $mag $type $pitch_um [rects $mag $device_layers]] summary]
}

# BLOCK RINGS
# A block holds several rings and lists them in a rings file beside its .mag, one
# line per ring (NAME TYPE X0 Y0 X1 Y1, the ring's outer box in um), the outer ring
# first. Returns {name type {x0 y0 x1 y1}} per ring in file order.
proc rfc::check::read_rings {path} {
    variable ring_layers
    if {![file exists $path]} {
        fail "no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set number {(-?[0-9]+(?:\.[0-9]+)?)}
    set rings {}
    set names [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        set at "$path:$line_number"
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp "^(\\w+)\\s+(\\S+)\\s+$number\\s+$number\\s+$number\\s+$number\$" $line -> name type x0 y0 x1 y1]} {
            fail "$at: '$line' is not NAME TYPE X0 Y0 X1 Y1"
        }
        if {![info exists ring_layers($type)]} {
            fail "$at: unknown ring type '$type'"
        }
        if {$x1 <= $x0 || $y1 <= $y0} {
            fail "$at: ring $name has an empty box"
        }
        if {[dict exists $names $name]} {
            fail "$at: a second ring named $name"
        }
        if {$rings eq "" && $name ne "outer"} {
            fail "$at: the first ring is $name, not outer"
        }
        if {$name eq "outer" && $type ne "ptap"} {
            fail "$at: the outer ring is $type, not ptap"
        }
        dict set names $name 1
        lappend rings [list $name $type [list $x0 $y0 $x1 $y1]]
    }
    if {$rings eq ""} {
        fail "$path: no rings listed"
    }
    return $rings
}

# the layers a ring proof reads, cut to BOX
proc rfc::check::clipped {mag box} {
    variable ring_layers
    variable li_layers
    variable m1_layers
    variable device_layers
    lassign $box bx0 by0 bx1 by1
    set wanted [list {*}$li_layers {*}$m1_layers {*}$device_layers]
    foreach type [array names ring_layers] {
        lappend wanted {*}[dict get $ring_layers($type) tap]
    }
    set layers [dict create]
    foreach layer [lsort -unique $wanted] {
        set kept {}
        foreach r [rects $mag [list $layer]] {
            lassign $r x0 y0 x1 y1
            set x0 [expr {max($x0, $bx0)}]
            set y0 [expr {max($y0, $by0)}]
            set x1 [expr {min($x1, $bx1)}]
            set y1 [expr {min($y1, $by1)}]
            if {$x0 < $x1 && $y0 < $y1} {
                lappend kept [list $x0 $y0 $x1 $y1]
            }
        }
        if {$kept ne ""} {
            dict set layers $layer $kept
        }
    }
    return [dict create unit_um [dict get $mag unit_um] layers $layers]
}

proc rfc::check::box_units {mag box_um} {
    return [lmap value $box_um {units $mag $value}]
}

proc rfc::check::inside_any {box regions} {
    lassign $box x0 y0 x1 y1
    foreach region $regions {
        lassign $region rx0 ry0 rx1 ry1
        if {$x0 >= $rx0 && $y0 >= $ry0 && $x1 <= $rx1 && $y1 <= $ry1} {
            return 1
        }
    }
    return 0
}

# MOS devices in no group ring of the type their body needs. HELD is {type box} per
# group ring. Returns {devices misses}, a miss being {layer type box}.
proc rfc::check::mos_misses {mag held} {
    variable mos_layers
    set devices 0
    set misses {}
    foreach type {ptap nwell} {
        set regions {}
        foreach entry $held {
            lassign $entry held_type box
            if {$held_type eq $type} {
                lappend regions $box
            }
        }
        foreach layer $mos_layers($type) {
            foreach box [merged_boxes [rects $mag [list $layer]]] {
                incr devices
                if {![inside_any $box $regions]} {
                    lappend misses [list $layer $type $box]
                }
            }
        }
    }
    return [list $devices $misses]
}

# Each ring is proven on the layout cut to its outer box (file units), grown by one
# unit so that no band is cut. A group ring is held to the devices inside its box,
# the MiM plates excepted, because a capacitor may sit over a group and its ring. The
# outer ring is held to every device of the block, and every MOS device must lie in
# the hole of a group ring of its type. Returns {name verdict text} per ring, the
# outer ring first.
proc rfc::check::block_rings {mag rings pitch_um} {
    variable device_layers
    variable plate_layers
    set unit [dict get $mag unit_um]
    set active_layers {}
    foreach layer $device_layers {
        if {$layer ni $plate_layers} {
            lappend active_layers $layer
        }
    }

    # GROUP RINGS
    # a ring that fails still holds the devices of its box, so that they are not reported twice
    set results {}
    set held {}
    foreach ring [lrange $rings 1 end] {
        lassign $ring name type box
        if {[catch {
            set cut [clipped $mag [grow $box 1]]
            set proof [ring_of_layout $cut $type $pitch_um [rects $cut $active_layers]]
        } message]} {
            lappend results [list $name FAIL $message]
            lappend held [list $type $box]
        } else {
            lappend results [list $name ok [dict get $proof summary]]
            lappend held [list $type [dict get $proof hole]]
        }
    }

    # OUTER RING AND DEVICE PLACES
    lassign [lindex $rings 0] name type box
    set faults {}
    if {[catch {
        set proof [ring_of_layout [clipped $mag [grow $box 1]] $type $pitch_um [rects $mag $device_layers]]
    } message]} {
        lappend faults $message
    }
    lassign [mos_misses $mag $held] devices misses
    foreach miss [lrange $misses 0 2] {
        lassign $miss layer held_type box
        lappend faults [format "%s device at (%.3f, %.3f) um lies in no %s group ring" $layer \
            [expr {[lindex $box 0] * $unit}] [expr {[lindex $box 1] * $unit}] $held_type]
    }
    set more [expr {[llength $misses] - 3}]
    if {$more > 0} {
        lappend faults "$more more MOS [expr {$more == 1 ? {device lies} : {devices lie}}] in no group ring of its type"
    }
    if {$faults ne ""} {
        set outer [list $name FAIL [join $faults {; }]]
    } else {
        set outer [list $name ok "[dict get $proof summary], $devices MOS [expr {$devices == 1 ? {device} : {devices}}] in group rings of their type"]
    }
    return [linsert $results 0 $outer]
}

proc rfc::check::grow {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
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

# Block mode: RFC_BLOCK names a block whose .mag and rings file lie in build/mag or
# RFC_MAG_DIR. One line per ring and a count are printed, and any failure exits 1.
proc rfc::check::run_block_rings {block} {
    global env rfc_checks
    set mag_dir [file join [file dirname [file dirname $rfc_checks]] build mag]
    if {[info exists env(RFC_MAG_DIR)]} {
        set mag_dir [file normalize $env(RFC_MAG_DIR)]
    }
    if {[catch {
        if {![regexp {^\w+$} $block]} {
            fail "block name '$block' is not a word"
        }
        set mag [read_mag [file join $mag_dir $block.mag]]
        set rings {}
        foreach ring [read_rings [file join $mag_dir $block.rings]] {
            lassign $ring name type box_um
            if {[catch {box_units $mag $box_um} box]} {
                fail "ring $name: $box"
            }
            lappend rings [list $name $type $box]
        }
        set results [block_rings $mag $rings $rfc::ring_pitch]
    } message]} {
        puts "ring: $block FAIL [string map {\n { }} $message]"
        puts "ring: 0 rings checked, 1 failed"
        exit 1
    }
    set failed 0
    foreach result $results {
        lassign $result name verdict text
        if {$verdict ne "ok"} {
            incr failed
        }
        puts "ring: $block/$name $verdict [string map {\n { }} $text]"
    }
    puts "ring: [llength $results] rings checked, $failed failed"
    exit [expr {$failed > 0 ? 1 : 0}]
}

if {![info exists ::rfc_check_no_main]} {
    if {[info exists ::env(RFC_BLOCK)]} {
        rfc::check::run_block_rings $::env(RFC_BLOCK)
    }
    rfc::check::run_catalogue ring rfc::check::has_ring rfc::check::ring_catalogue_cell
}
