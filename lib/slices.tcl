# BINARY SWITCH SLICES
proc rfc::switch_slices {name params} {
    check_switch_slices $params
    dict with params {}
    set lanes {}
    set k 0
    foreach weight $weights {
        set device_fingers [expr {$fingers * $multiplier * $weight}]
        set switch_fingers_k [expr {$switch_fingers * $multiplier * $weight}]
        set extra [expr {abs($device_fingers - $switch_fingers_k) / 2}]
        set device_dummies [expr {$dummies + ($device_fingers < $switch_fingers_k ? $extra : 0)}]
        set switch_dummies [expr {$dummies + ($switch_fingers_k < $device_fingers ? $extra : 0)}]
        set lane [dict create]
        foreach {role count extra_dummies} [list device $device_fingers $device_dummies \
                switch $switch_fingers_k $switch_dummies] {
            dict set lane $role [island ${name}__${role}$k [dict create device $device \
                w $w l $l fingers $count multiplier 1 dummies $extra_dummies ring none]]
        }
        lappend lanes $lane
        incr k
    }

    # ISLANDS
    # Slice k is a device of fingers x weight in series with a switch of
    # switch_fingers x weight: rail s, switch, node xk, device, shared drain d. The
    # switches form the lower row and the devices the upper row, one lane per slice.
    # The narrower island of a lane takes extra dummies so that both islands of a lane
    # are equally wide and their tap columns line up.
    set first [dict get [lindex $lanes 0] switch geometry]
    set dy [upper_row_offset $first]
    new_cell ${name}__placed
    set dx 0
    set placed {}
    set k 0
    foreach lane $lanes {
        set geometry [dict get $lane switch geometry]
        lassign [dict get $geometry tap_columns] xl xr
        set dx [expr {$k == 0 ? 0 : $dx - $xl}]
        place ${name}__switch$k $dx 0
        place ${name}__device$k $dx $dy
        lappend placed [list [list $geometry $dx 0] [list [dict get $lane device geometry] $dx $dy]]
        set dx [expr {$dx + $xr}]
        incr k
    }
    flatten_into $name

    # RAIL AND DRAIN BUSES
    set bus_half [dict get $first bus_half]
    set low_first [lindex $placed 0 0]
    set low_last [lindex $placed end 0]
    set high_first [lindex $placed 0 1]
    set high_last [lindex $placed end 1]
    set s_x0 [lindex [shifted {*}$low_first diff] 0]
    set s_x1 [lindex [shifted {*}$low_last diff] 2]
    set ybot [dict get $first ybot]
    rect m1 $s_x0 [expr {$ybot - $bus_half}] $s_x1 [expr {$ybot + $bus_half}]
    set d_x0 [lindex [shifted {*}$high_first diff] 0]
    set d_x1 [lindex [shifted {*}$high_last diff] 2]
    set ytop [shifted {*}$high_first ytop]
    rect m1 $d_x0 [expr {$ytop - $bus_half}] $d_x1 [expr {$ytop + $bus_half}]

    # DEVICE GATES
    for {set k 1} {$k < [llength $placed]} {incr k} {
        gate_join [lindex $placed [expr {$k - 1}] 1] [lindex $placed $k 1]
    }
    set gate_y [gate_centre $high_first gate_bottom]
    set y_g [track_snap met2 [expr {$gate_y - [iu 0.30]}] -1]
    set x_g [track_snap met2 [expr {[lindex [shifted {*}$high_first gate_x] 0] + [iu 0.46]}] 1]
    vwire m2 $x_g $gate_y $y_g

    # SLICE NODES AND ENABLES
    # xk runs up the lane on a met1 track; enk runs down from the switch gate on met2
    set y_x [track_snap met1 [expr {([dict get $first ytop] + $ybot + $dy) / 2}] -1]
    set y_en [track_beyond met2 $ybot [iu 0.46] -1]
    set nodes {}
    set enables {}
    foreach lane_placed $placed {
        lassign $lane_placed low high
        set diff [shifted {*}$low diff]
        set x [track_snap met1 [expr {([lindex $diff 0] + [lindex $diff 2]) / 2}] -1]
        row_link $low $high $x
        lappend nodes [list $x $y_x]
        set x_en [lindex [shifted {*}$low gate_x] 0]
        vwire m2 $x_en [gate_centre $low gate_bottom] $y_en
        set x_pin [track_snap met2 [expr {$x_en + [iu 0.30]}] 1]
        hwire m2 $x_en $x_pin $y_en
        lappend enables [list $x_pin $y_en]
    }
    set columns {}
    foreach lane_placed $placed {
        lappend columns {*}[shifted {*}[lindex $lane_placed 0] tap_columns]
    }
    set columns [lsort -integer -unique $columns]
    tap_links $columns $first $dy

    # RING OR BODY PIN
    lassign [body_tie $ring $columns $first] ring_info body_pin

    # PINS
    set count [llength $weights]
    set index 1
    pin_on_hwire d m1 met1 $d_x0 $d_x1 $ytop $index
    pin g m2 $x_g $y_g [iu 0.14] [incr index]
    pin_on_hwire s m1 met1 $s_x0 $s_x1 $ybot [incr index]
    set ports {d g s}
    for {set k 0} {$k < $count} {incr k} {
        pin en$k m2 {*}[lindex $enables $k] [iu 0.14] [incr index]
        lappend ports en$k
    }
    for {set k 0} {$k < $count} {incr k} {
        pin x$k m1 {*}[lindex $nodes $k] [iu 0.14] [incr index]
        lappend ports x$k
    }
    pin b m1 {*}$body_pin [iu 0.14] [incr index]
    lappend ports b

    # SCHEMATIC DEVICES
    set devices {}
    set k 0
    foreach lane $lanes {
        foreach {role drain gate source} [list switch x$k en$k s device d g x$k] {
            foreach device [dict get $lane $role devices] {
                lassign $device model dn gn sn bn dw dl
                set nets [dict create d $drain g $gate s $source b b]
                lappend devices [list $model [dict get $nets $dn] [dict get $nets $gn] \
                    [dict get $nets $sn] [dict get $nets $bn] $dw $dl]
            }
        }
        incr k
    }
    return [dict create ports $ports devices $devices ring $ring_info]
}
