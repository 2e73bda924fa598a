# COMMON-CENTROID PAIR
proc rfc::pair_sequence {pattern multiplier} {
    set unit [dict get {abba {A B B A}} $pattern]
    set sequence {}
    for {set k 0} {$k < $multiplier} {incr k} {
        lappend sequence {*}$unit
    }
    return $sequence
}

proc rfc::cc_pair {name params} {
    check_cc_pair $params
    dict with params {}
    set island ${name}__island
    set unit [dict create device $device w $w l $l fingers [expr {$fingers / 2}] \
        multiplier 1 dummies $dummies ring none]
    set info [island $island $unit]
    set geometry [dict get $info geometry]
    lassign [dict get $geometry tap_columns] xl xr
    set step [expr {$xr - $xl}]
    set sequence [pair_sequence $pattern $multiplier]

    # ISLANDS
    # ABBA in one row: each device is split into islands of half its fingers, and the
    # islands abut on shared tap columns. The sources join on met1 below the row, the
    # drains on lines above it (A on met2, B on met3) and the gates on lines below it
    # (A on met2, B on met3), so that A and B cross nowhere on one layer.
    new_cell ${name}__placed
    set offsets {}
    set i 0
    foreach which $sequence {
        set dx [expr {$i * $step}]
        place $island $dx 0
        lappend offsets $dx
        incr i
    }
    flatten_into $name

    set ytop [dict get $geometry ytop]
    set ybot [dict get $geometry ybot]
    set bus_half [dict get $geometry bus_half]
    set first [shifted $geometry [lindex $offsets 0] 0 diff]
    set last [shifted $geometry [lindex $offsets end] 0 diff]

    # SOURCES
    set sx0 [lindex $first 0]
    set sx1 [lindex $last 2]
    rect m1 $sx0 [expr {$ybot - $bus_half}] $sx1 [expr {$ybot + $bus_half}]

    # ROUTING LINES
    # drain vias stand one track above the bus, clear of the gate bus on met2
    set y_via [expr {$ytop + [iu 0.34]}]
    set y_da [track_beyond met2 $ytop [iu 0.90] 1]
    set y_db [track_beyond met3 $y_da [iu 0.50] 1]
    set gate_low [lindex [dict get $geometry gate_bottom] 0]
    set y_ga [track_beyond met2 [expr {min($ybot, $gate_low)}] [iu 0.46] -1]
    set y_gb [track_beyond met3 $y_ga [iu 0.50] -1]

    set ends [dict create A {} B {}]
    foreach which $sequence dx $offsets {
        set diff [shifted $geometry $dx 0 diff]
        set xmid [expr {([lindex $diff 0] + [lindex $diff 2]) / 2}]
        set xg [lindex [shifted $geometry $dx 0 gate_x] 0]
        set gate_y [expr {([lindex [dict get $geometry gate_bottom] 0] + [lindex [dict get $geometry gate_bottom] 1]) / 2}]
        vwire m1 $xmid $ytop $y_via
        via via1 $xmid $y_via
        if {$which eq "A"} {
            vwire m2 $xmid $y_via $y_da
            vwire m2 $xg $gate_y $y_ga
        } else {
            via via2 $xmid $y_via
            vwire m3 $xmid $y_via $y_db
            via via2 $xg $gate_y
            vwire m3 $xg $gate_y $y_gb
        }
        dict lappend ends $which $xmid $xg
    }
    foreach {which layer ydrain ygate} [list A m2 $y_da $y_ga B m3 $y_db $y_gb] {
        set xs [lsort -integer [dict get $ends $which]]
        hwire $layer [lindex $xs 0] [lindex $xs end] $ydrain
        hwire $layer [lindex $xs 0] [lindex $xs end] $ygate
    }

    # RING OR BODY PIN
    set columns [list $xl [expr {$xr + [lindex $offsets end]}]]
    lassign [body_tie $ring $columns $geometry] ring_info body_pin

    # PINS
    set ax [lsort -integer [dict get $ends A]]
    set bx [lsort -integer [dict get $ends B]]
    pin_on_hwire da m2 met2 [lindex $ax 0] [lindex $ax end] $y_da 1
    pin_on_hwire db m3 met3 [lindex $bx 0] [lindex $bx end] $y_db 2
    pin_on_hwire ga m2 met2 [lindex $ax 0] [lindex $ax end] $y_ga 3
    pin_on_hwire gb m3 met3 [lindex $bx 0] [lindex $bx end] $y_gb 4
    pin_on_hwire s m1 met1 $sx0 $sx1 $ybot 5
    pin b m1 {*}$body_pin [iu 0.14] 6

    # SCHEMATIC DEVICES
    set devices {}
    foreach which $sequence {
        set side [string tolower $which]
        set nets [dict create d d$side g g$side s s b b]
        foreach device [dict get $info devices] {
            lassign $device model d g s b dw dl
            lappend devices [list $model [dict get $nets $d] [dict get $nets $g] \
                [dict get $nets $s] [dict get $nets $b] $dw $dl]
        }
    }
    return [dict create ports {da db ga gb s b} devices $devices ring $ring_info]
}
