# CASCODE MIRROR
proc rfc::cascode_mirror {name params} {
    check_cascode_mirror $params
    dict with params {}
    set input [expr {$fingers * $multiplier}]
    set output [expr {$input * $ratio}]
    set arrays [dict create]
    foreach {role count} [list in $input out $output] {
        set island ${name}__$role
        dict set arrays $role [island $island [dict create device $device w $w l $l \
            fingers $count multiplier 1 dummies $dummies ring none]]
    }
    set gin [dict get $arrays in geometry]
    set gout [dict get $arrays out geometry]
    lassign [dict get $gin tap_columns] in_xl in_xr
    lassign [dict get $gout tap_columns] out_xl out_xr

    # ISLANDS
    # Two rows of islands: the mirror devices M1 (input) and M2 (output) below, the
    # cascodes M3 and M4 above them at the same fingers, so each cascode sits over its
    # mirror device and their tap columns line up. Plain form: M1 and M3 are diodes.
    # Wide-swing form: M1 and M2 take their gate from iin and the cascodes from vcas.
    set dx_out [expr {$in_xr - $out_xl}]
    set dy [upper_row_offset $gin]
    new_cell ${name}__placed
    place ${name}__in 0 0
    place ${name}__out $dx_out 0
    place ${name}__in 0 $dy
    place ${name}__out $dx_out $dy
    flatten_into $name

    set m1 [list $gin 0 0]
    set m2 [list $gout $dx_out 0]
    set m3 [list $gin 0 $dy]
    set m4 [list $gout $dx_out $dy]

    # MIRROR ROW
    set bus_half [dict get $gin bus_half]
    set ybot [dict get $gin ybot]
    set s_x0 [lindex [shifted {*}$m1 diff] 0]
    set s_x1 [lindex [shifted {*}$m2 diff] 2]
    rect m1 $s_x0 [expr {$ybot - $bus_half}] $s_x1 [expr {$ybot + $bus_half}]
    gate_join $m1 $m2

    # CASCODE ROW
    gate_join $m3 $m4

    # ROW LINKS
    # a = M1 drain to M3 source, o = M2 drain to M4 source, and the tap columns
    foreach {low high} [list $m1 $m3 $m2 $m4] {
        set diff [shifted {*}$low diff]
        row_link $low $high [expr {([lindex $diff 0] + [lindex $diff 2]) / 2}]
    }
    set columns [lsort -integer -unique [concat [shifted {*}$m1 tap_columns] [shifted {*}$m2 tap_columns]]]
    tap_links $columns $gin $dy

    # GATES
    if {$form eq "plain"} {
        diode $m1
        diode $m3
    } else {
        # iin runs round the left tap column on met2, from M3's drain to the mirror gates
        set y_up [expr {[shifted {*}$m3 ytop] + [iu 0.34]}]
        set x_left [expr {[lindex $columns 0] - [iu 0.45]}]
        set m3_diff [shifted {*}$m3 diff]
        set x_in [expr {[lindex $m3_diff 0] + [iu 0.2]}]
        vwire m1 $x_in [shifted {*}$m3 ytop] $y_up
        via via1 $x_in $y_up
        hwire m2 $x_left $x_in $y_up
        set gate_y [gate_centre $m1 gate_bottom]
        vwire m2 $x_left $y_up $gate_y
        hwire m2 $x_left [lindex [shifted {*}$m1 gate_x] 0] $gate_y
    }

    # OUTPUT LINES
    set y_out [track_beyond met2 [shifted {*}$m3 ytop] [iu 0.90] 1]
    set ends {}
    foreach {role geometry} [list iin $m3 iout $m4] {
        set diff [shifted {*}$geometry diff]
        set x [expr {([lindex $diff 0] + [lindex $diff 2]) / 2}]
        set y_via [expr {[shifted {*}$geometry ytop] + [iu 0.34]}]
        vwire m1 $x [shifted {*}$geometry ytop] $y_via
        via via1 $x $y_via
        vwire m2 $x $y_via $y_out
        set x0 [expr {$x - [iu 0.46]}]
        set x1 [expr {$x + [iu 0.46]}]
        hwire m2 $x0 $x1 $y_out
        dict set ends $role [list $x0 $x1]
    }

    # CASCODE BIAS PIN
    # a met2 stub down from the cascode row's gate bus into the gap between the rows
    if {$form eq "wide"} {
        set gate_y [gate_centre $m3 gate_bottom]
        set y_vcas [track_snap met2 [expr {$gate_y - [iu 0.30]}] -1]
        set x_vcas [track_snap met2 [expr {[lindex [shifted {*}$m3 gate_x] 0] + [iu 0.46]}] 1]
        vwire m2 $x_vcas $gate_y $y_vcas
    }

    # RING OR BODY PIN
    lassign [body_tie $ring $columns $gin] ring_info body_pin

    # PINS
    set index 1
    pin_on_hwire iin m2 met2 {*}[dict get $ends iin] $y_out $index
    pin_on_hwire iout m2 met2 {*}[dict get $ends iout] $y_out [incr index]
    set ports {iin iout}
    if {$form eq "wide"} {
        pin vcas m2 $x_vcas $y_vcas [iu 0.14] [incr index]
        lappend ports vcas
    }
    pin_on_hwire s m1 met1 $s_x0 $s_x1 $ybot [incr index]
    pin b m1 {*}$body_pin [iu 0.14] [incr index]
    lappend ports s b

    # SCHEMATIC DEVICES
    if {$form eq "plain"} {
        set gates [dict create M1 a M2 a M3 iin M4 iin]
    } else {
        set gates [dict create M1 iin M2 iin M3 vcas M4 vcas]
    }
    set roles [list M1 in a s M2 out o s M3 in iin a M4 out iout o]
    set devices {}
    foreach {device_name role drain source} $roles {
        foreach device [dict get $arrays $role devices] {
            lassign $device model d g s b dw dl
            set nets [dict create d $drain g [dict get $gates $device_name] s $source b b]
            lappend devices [list $model [dict get $nets $d] [dict get $nets $g] \
                [dict get $nets $s] [dict get $nets $b] $dw $dl]
        }
    }
    return [dict create ports $ports devices $devices ring $ring_info]
}
