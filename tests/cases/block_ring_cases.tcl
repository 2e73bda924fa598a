# BLOCK RING CASES
# Small blocks drawn with the library: an nfet island in a ptap group ring, a pfet
# island in an nwell group ring and an outer ptap ring around both, with the rings
# file the LNA generator writes. Coordinates are Magic internal units (0.005 um).
namespace eval block_case {
    variable nfet {device nfet_01v8 w 1 l 0.15 fingers 2 multiplier 1 dummies 1 ring none}
    variable pfet {device pfet_01v8 w 1 l 0.15 fingers 2 multiplier 1 dummies 1 ring none}
    variable gap 2400   ;# between the two groups' islands, room for an island in either ring
    variable drawn 0
}

proc block_case::islands {} {
    variable nfet
    variable pfet
    variable drawn
    if {!$drawn} {
        rfc::island block_case_nfet $nfet
        rfc::island block_case_pfet $pfet
        set drawn 1
    }
}

proc block_case::bbox_of {cell} {
    load $cell -silent
    select top cell
    set box [box values]
    select clear
    return $box
}

proc block_case::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# erases the left side of a ring between its corners, band, li and met1 together
proc block_case::erase_left {info} {
    lassign [dict get $info centre] cx0 cy0 cx1 cy1
    set half [rfc::iu [expr {[rfc::r licon.1] / 2.0 + [rfc::r licon.7]}]]
    box values [expr {$cx0 - $half}] [expr {$cy0 + $half}] [expr {$cx0 + $half}] [expr {$cy1 - $half}]
    erase *
}

# Draws block NAME with the changes in OPTIONS and saves NAME.mag in DIR.
# OPTIONS: pitch (the nfet ring's contact pitch in um), erase (unit0_nfet or outer),
# well (of the pfet ring, solid or band), extra (nfet or pfet island) placed at
# (stray) between the groups in the outer ring only, (in_ptap) in the nfet group's
# ring, (in_nwell) in the pfet group's ring or (beyond) right of the outer ring.
# Magic turns an nfet under nwell into a pfet, so an nfet in the pfet ring needs
# the ring's well as a band.
# Returns a dict of the rings {name type outer} and the extra island's box.
proc block_case::draw {name options dir} {
    variable gap
    islands
    set pitch [expr {[dict exists $options pitch] ? [dict get $options pitch] : $rfc::ring_pitch}]
    set erase [expr {[dict exists $options erase] ? [dict get $options erase] : {}}]
    set extra [expr {[dict exists $options extra] ? [dict get $options extra] : {}}]
    set at [expr {[dict exists $options at] ? [dict get $options at] : {}}]
    set well [expr {[dict exists $options well] ? [dict get $options well] : {solid}}]

    # ISLANDS
    set nfet_box [bbox_of block_case_nfet]
    set pfet_local [bbox_of block_case_pfet]
    set pfet_dx [expr {[lindex $nfet_box 2] + $gap - [lindex $pfet_local 0]}]
    set pfet_box [shift $pfet_local $pfet_dx 0]
    set extra_box {}
    if {$extra ne ""} {
        set local [bbox_of block_case_$extra]
        set width [expr {[lindex $local 2] - [lindex $local 0]}]
        switch -- $at {
            stray    {set x [expr {([lindex $nfet_box 2] + [lindex $pfet_box 0] - $width) / 2}]}
            in_ptap  {set x [expr {[lindex $nfet_box 2] + 200}]}
            in_nwell {set x [expr {[lindex $pfet_box 0] - 200 - $width}]}
            beyond   {set x [expr {[lindex $pfet_box 2] + 2000}]}
            default  {error "block_case: no place '$at'"}
        }
        set dx [expr {$x - [lindex $local 0]}]
        set extra_box [shift $local $dx 0]
    }
    rfc::new_cell ${name}__placed
    rfc::place block_case_nfet 0 0
    rfc::place block_case_pfet $pfet_dx 0
    if {$extra ne ""} {
        rfc::place block_case_$extra $dx 0
    }
    rfc::flatten_into $name

    # RINGS
    set nfet_core $nfet_box
    set pfet_core $pfet_box
    if {$at eq "in_ptap"} {
        set nfet_core [rfc::bbox_union $nfet_core $extra_box]
    } elseif {$at eq "in_nwell"} {
        set pfet_core [rfc::bbox_union $pfet_core $extra_box]
    }
    set saved $rfc::ring_pitch
    set rfc::ring_pitch $pitch
    set nfet_ring [rfc::ring_around ptap $nfet_core]
    set rfc::ring_pitch $saved
    set pfet_ring [rfc::ring_around nwell $pfet_core "" $well]
    set core [rfc::bbox_union [dict get $nfet_ring outer] [dict get $pfet_ring outer]]
    if {$at eq "stray"} {
        set core [rfc::bbox_union $core $extra_box]
    }
    set outer_ring [rfc::ring_around ptap $core]
    foreach {ring info} [list unit0_nfet $nfet_ring outer $outer_ring] {
        if {$ring in $erase} {
            erase_left $info
        }
    }

    set here [pwd]
    cd $dir
    save $name
    cd $here
    set rings [list \
        [list outer ptap [dict get $outer_ring outer]] \
        [list unit0_nfet ptap [dict get $nfet_ring outer]] \
        [list unit0_pfet nwell [dict get $pfet_ring outer]]]
    return [dict create rings $rings extra $extra_box]
}

# RINGS FILES
proc block_case::ring_line {ring} {
    lassign $ring name type box
    return [format "%s %s %s" $name $type [join [lmap v $box {format %.3f [rfc::um $v]}]]]
}

proc block_case::rings_text {rings} {
    set text "# rings of the case, outer box in um\n\n"
    foreach ring $rings {
        append text [ring_line $ring] \n
    }
    return $text
}

# The rings file of a drawn block changed as CHANGE says: junk (a line that is not
# a ring), type (an unknown type), swap (outer second), no_outer, duplicate (the
# pfet ring named as the nfet ring), empty (x1 equal to x0), outer_nwell, off_grid
# (x0 of the nfet ring off the unit grid), misplaced (the nfet ring's box given for
# the pfet ring).
proc block_case::changed_rings {rings change} {
    lassign $rings outer nfet pfet
    switch -- $change {
        junk {
            return "[rings_text $rings]ring unit0_nfet ptap is here\n"
        }
        type {
            return [rings_text [list $outer [lreplace $nfet 1 1 pwell] $pfet]]
        }
        swap {
            return [rings_text [list $nfet $outer $pfet]]
        }
        no_outer {
            return [rings_text [list $nfet $pfet]]
        }
        duplicate {
            return [rings_text [list $outer $nfet [lreplace $pfet 0 0 unit0_nfet]]]
        }
        empty {
            set box [lindex $nfet 2]
            return [rings_text [list $outer [lreplace $nfet 2 2 [lreplace $box 2 2 [lindex $box 0]]] $pfet]]
        }
        outer_nwell {
            return [rings_text [list [lreplace $outer 1 1 nwell] $nfet $pfet]]
        }
        off_grid {
            set text [rings_text $rings]
            set line [ring_line $nfet]
            set x0 [lindex $line 2]
            set moved [lreplace $line 2 2 [format %.3f [expr {$x0 + 0.001}]]]
            return [string map [list $line $moved] $text]
        }
        misplaced {
            return [rings_text [list $outer $nfet [lreplace $pfet 2 2 [lindex $nfet 2]]]]
        }
    }
    error "block_case: no change '$change'"
}
