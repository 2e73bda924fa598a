# MIM CAPACITOR ARRAY
namespace eval rfc {
    variable mim_models
    array set mim_models {
        cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_1
    }
    variable mim_gap 1.2            ;# between units, for the met4 bridges and via3
}

proc rfc::mim_array {name params} {
    # Units of cap_mim_m3_1 in rows (multiplier) and columns (fingers) on one met3
    # sheet, which is the bottom plate of every unit. The top plates are joined on met4
    # and leave the array through one column gap above it.
    variable mim_models
    variable mim_gap
    check_mim_array $params
    dict with params {}
    set model $mim_models($device)
    set D $dummies
    set columns [expr {$fingers + 2 * $D}]
    set rows [expr {$multiplier + 2 * $D}]
    set W [iu $w]
    set L [iu $l]

    # UNIT
    # The capm contact and its met4 plate cover the middle three fifths of each side.
    # Magic counts met4 over the capm as met4-to-met3 overlap (84 aF/um2) though the
    # capm shields it, so the kit's full contact would add about 4 % of capacitance
    # that is not there to every extracted netlist holding the array.
    set top_over [iu 0.005]
    set inset_x [expr {$W / 5}]
    set inset_y [expr {$L / 5}]
    set plate_x [expr {$inset_x - $top_over}]
    set plate_y [expr {$inset_y - $top_over}]
    set bottom_over [iu 0.2]
    set gap [iu $mim_gap]
    set bridge_half [iu 0.5]
    set exit_half [iu 0.3]
    set via_half [iu 0.16]
    set pin_side [iu 0.14]
    set pitch_x [expr {$W + $gap}]
    set pitch_y [expr {$L + $gap}]

    # The top plates leave through gap k, left of real column k, near the middle.
    # The array is shifted so that this gap's centre lies on a met4 track.
    set k [expr {$fingers / 2}]
    set exit_raw [expr {($D + $k) * $pitch_x - $gap / 2}]
    set xo [expr {[track_snap met4 $exit_raw 1] - $exit_raw}]
    set x_exit [expr {$exit_raw + $xo}]
    set yo 0

    new_cell $name

    # UNITS
    set cap_x0 {}
    set cap_y0 {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend cap_x0 [expr {$xo + $c * $pitch_x}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend cap_y0 [expr {$yo + $r * $pitch_y}]
    }
    set left [lindex $cap_x0 0]
    set right [expr {[lindex $cap_x0 end] + $W}]
    set bottom [lindex $cap_y0 0]
    set top [expr {[lindex $cap_y0 end] + $L}]

    # bottom plate, with a tab below the units for the bot pin
    set x_bot [track_snap met3 [expr {($left + $right) / 2}] -1]
    set y_bot [track_snap met3 [expr {$bottom - [iu 0.5]}] -1]
    rect m3 [expr {$left - $bottom_over}] [expr {$y_bot - $exit_half}] \
        [expr {$right + $bottom_over}] [expr {$top + $bottom_over}]

    set devices {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x0 [lindex $cap_x0 $c]
            set y0 [lindex $cap_y0 $r]
            set x1 [expr {$x0 + $W}]
            set y1 [expr {$y0 + $L}]
            rect mimcap $x0 $y0 $x1 $y1
            rect mimcc [expr {$x0 + $inset_x}] [expr {$y0 + $inset_y}] \
                [expr {$x1 - $inset_x}] [expr {$y1 - $inset_y}]
            rect m4 [expr {$x0 + $plate_x}] [expr {$y0 + $plate_y}] \
                [expr {$x1 - $plate_x}] [expr {$y1 - $plate_y}]
            # a dummy's top plate is tied to the bottom plate, so it is a shorted unit
            if {[mim_real $c $r $D $fingers $multiplier]} {
                lappend devices [list $model top bot $w $l]
            } else {
                lappend devices [list $model bot bot $w $l]
            }
        }
    }

    # BRIDGES
    # Neighbours of one kind are joined on met4 across their gap: real units into the
    # top plate, dummies into a ring that drops to the bottom plate through a via3 in
    # each of its gaps. The dummy ring stays open where the top plate leaves.
    set vias {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set real [mim_real $c $r $D $fingers $multiplier]
            set x0 [lindex $cap_x0 $c]
            set y0 [lindex $cap_y0 $r]
            set xm [expr {$x0 + $W / 2}]
            set ym [expr {$y0 + $L / 2}]
            if {$c + 1 < $columns && $real == [mim_real [expr {$c + 1}] $r $D $fingers $multiplier]} {
                set gx [expr {$x0 + $W + $gap / 2}]
                set exit_gap [expr {!$real && $r == $rows - 1 && $gx == $x_exit}]
                if {!$exit_gap} {
                    rect m4 [expr {$x0 + $W - $plate_x}] [expr {$ym - $bridge_half}] \
                        [expr {$x0 + $pitch_x + $plate_x}] [expr {$ym + $bridge_half}]
                    if {!$real} {
                        lappend vias [list $gx $ym]
                    }
                }
            }
            if {$r + 1 < $rows && $real == [mim_real $c [expr {$r + 1}] $D $fingers $multiplier]} {
                rect m4 [expr {$xm - $bridge_half}] [expr {$y0 + $L - $plate_y}] \
                    [expr {$xm + $bridge_half}] [expr {$y0 + $pitch_y + $plate_y}]
                if {!$real} {
                    lappend vias [list $xm [expr {$y0 + $L + $gap / 2}]]
                }
            }
        }
    }

    # TOP PLATE EXIT
    # A met4 line up the exit gap from the top real row, fed from the real plates on
    # both sides of the gap, to the top pin above the array.
    set r_top [expr {$D + $multiplier - 1}]
    set ym [expr {[lindex $cap_y0 $r_top] + $L / 2}]
    set y_top [track_snap met4 [expr {$top + [iu 0.5]}] 1]
    rect m4 [expr {$x_exit - $exit_half}] [expr {$ym - $bridge_half}] \
        [expr {$x_exit + $exit_half}] [expr {$y_top + $exit_half}]
    foreach c [list [expr {$D + $k - 1}] [expr {$D + $k}]] {
        if {$c < $D || $c >= $D + $fingers} continue
        set x0 [lindex $cap_x0 $c]
        if {$x0 < $x_exit} {
            rect m4 [expr {$x0 + $W - $plate_x}] [expr {$ym - $bridge_half}] $x_exit [expr {$ym + $bridge_half}]
        } else {
            rect m4 $x_exit [expr {$ym - $bridge_half}] [expr {$x0 + $plate_x}] [expr {$ym + $bridge_half}]
        }
    }

    # vias last, so that no later paint lands on them
    foreach xy $vias {
        lassign $xy x y
        rect via3 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }

    # RING
    set ring_info {}
    set ports {top bot}
    if {$ring ne "none"} {
        select top cell
        set core [box values]
        select clear
        set ring_info [ring_around $ring $core]
        lappend ports b
    }

    # PINS
    pin top m4 $x_exit $y_top $pin_side 1
    pin bot m3 $x_bot $y_bot $pin_side 2
    if {$ring ne "none"} {
        pin b m1 {*}[dict get $ring_info pin] $pin_side 3
    }

    # what a block needs to route to the array, in internal units of its own cell
    set geometry [dict create top [list $x_exit $y_top] bot [list $x_bot $y_bot] \
        columns $cap_x0 rows $cap_y0 unit [list $W $L] plate [list $plate_x $plate_y] \
        sheet [list [expr {$left - $bottom_over}] [expr {$y_bot - $exit_half}] \
            [expr {$right + $bottom_over}] [expr {$top + $bottom_over}]] \
        exit_half $exit_half]
    return [dict create ports $ports devices $devices ring $ring_info geometry $geometry]
}

# 1 when unit (c, r) of the full grid is a real unit, 0 for a dummy
proc rfc::mim_real {c r dummies fingers multiplier} {
    return [expr {$c >= $dummies && $c < $dummies + $fingers && $r >= $dummies && $r < $dummies + $multiplier}]
}
