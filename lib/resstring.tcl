# POLY-RESISTOR STRING
namespace eval rfc {
    variable res_layers
    array set res_layers {
        res_high_po_0p35 {model sky130_fd_pr__res_high_po_0p35}
    }

    # segment geometry of the device procedure, in um from the body's end
    variable res_pitch 0.83         ;# width 0.35 plus poly.9 spacing 0.48
    variable res_head 2.16          ;# xpc beyond the body
    variable res_head_half 0.175    ;# half width of the xpc head
    variable res_length_delta 0.16  ;# drawn body is l less this; Magic's extraction adds it back
    variable res_clearance 0.48     ;# xpc and body to tap diffusion, poly.9
}

# the unit segment, drawn at its cell's origin
proc rfc::res_segment {cell device l} {
    variable res_layers
    set model [dict get $res_layers($device) model]
    new_cell $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] [dict create l $l nx 1 m 1 guard 0]]
    sky130::${model}_draw $parameters
}

# Nets of the two ends of segment T, {bottom top}. Series: segment k runs up from r_k
# when k is even and down from r_k when it is odd, so the joints alternate between
# top and bottom.
proc rfc::res_segment_nets {t dummies fingers connect} {
    set k [expr {$t - $dummies}]
    if {$k < 0 || $k >= $fingers} {
        return {b b}
    }
    if {$connect eq "parallel"} {
        return {r0 r1}
    }
    set entry r$k
    set exit r[expr {$k + 1}]
    if {$k % 2} {
        return [list $exit $entry]
    }
    return [list $entry $exit]
}

proc rfc::res_string {name params} {
    # Segments of the kit's res_high_po_0p35 stand side by side at the pitch of the kit's
    # own multi-segment layout, with their heads at the top and bottom. Each segment is
    # drawn once by Magic's sky130 device procedure, placed as often as needed and
    # flattened, so the saved cell is flat.
    variable res_layers
    variable res_pitch
    variable res_head
    variable res_head_half
    variable res_length_delta
    variable res_clearance
    check_res_string $params
    dict with params {}

    set F $fingers
    set D $dummies
    set T [expr {$F + 2 * $D}]
    set pitch [iu $res_pitch]
    set half_body [expr {[iu [expr {$l - $res_length_delta}]] / 2}]
    set head [iu $res_head]
    set head_half [iu $res_head_half]
    set end [expr {$half_body + $head}]

    # SEGMENTS
    set unit ${name}__segment
    res_segment $unit $device $l
    new_cell ${name}__placed
    set xs {}
    for {set t 0} {$t < $T} {incr t} {
        set x [expr {$t * $pitch}]
        place $unit $x 0
        lappend xs $x
    }
    flatten_into $name

    # Straps cross the heads on met1 tracks near the middle of each head.
    set ytop [track_snap met1 [expr {$half_body + $head / 2}] -1]
    set ybot [track_snap met1 [expr {-$half_body - $head / 2}] 1]
    set half [wire_half m1]
    set stub [iu 0.25]
    set core [list [expr {[lindex $xs 0] - $head_half}] [expr {-$end}] \
                   [expr {[lindex $xs end] + $head_half}] $end]

    # JOINTS AND ENDS
    # Each pin sits on the first met1 track inside its wire's metal.
    set pins {}
    set first [lindex $xs $D]
    set last [lindex $xs [expr {$D + $F - 1}]]
    if {$connect eq "parallel"} {
        # a lone segment's straps take the stub of the series ends, or they may hold no
        # met1 track for their pins
        set reach [expr {max($last, $first + $stub)}]
        foreach {net y} [list r0 $ybot r1 $ytop] {
            hwire m1 $first $reach $y
            lappend pins [list $net [expr {$first - $half}] [expr {$reach + $half}] $y]
        }
    } else {
        hwire m1 $first [expr {$first + $stub}] $ybot
        lappend pins [list r0 [expr {$first - $half}] [expr {$first + $stub + $half}] $ybot]
        for {set j 1} {$j < $F} {incr j} {
            set x0 [lindex $xs [expr {$D + $j - 1}]]
            set x1 [lindex $xs [expr {$D + $j}]]
            set y [expr {$j % 2 ? $ytop : $ybot}]
            hwire m1 $x0 $x1 $y
            lappend pins [list r$j [expr {$x0 - $half}] [expr {$x1 + $half}] $y]
        }
        set y [expr {$F % 2 ? $ytop : $ybot}]
        hwire m1 [expr {$last - $stub}] $last $y
        lappend pins [list r$F [expr {$last - $stub - $half}] [expr {$last + $half}] $y]
    }

    # BODY
    # Dummies are tied at both heads to the ring, or without one to a tap column at
    # each side; the columns are joined on met2 across the middle of the bodies.
    set clear [iu $res_clearance]
    if {$ring eq "none"} {
        set tap_half [iu 0.125]
        set left [track_snap met1 [expr {[lindex $core 0] - $clear - $tap_half}] -1]
        set right [track_snap met1 [expr {[lindex $core 2] + $clear + $tap_half}] 1]
        set c85 [iu 0.085]
        set c115 [iu 0.115]
        set c120 [iu [r licon.7]]
        foreach x [list $left $right] {
            rect psd [expr {$x - $tap_half}] [expr {-$end}] [expr {$x + $tap_half}] $end
            rect psc [expr {$x - $c85}] [expr {-$end + $c120}] [expr {$x + $c85}] [expr {$end - $c120}]
            rect li [expr {$x - $c85}] [expr {-$end}] [expr {$x + $c85}] $end
            rect mcon [expr {$x - $c85}] [expr {-$end + $c120}] [expr {$x + $c85}] [expr {$end - $c120}]
            rect m1 [expr {$x - $c115}] [expr {-$end}] [expr {$x + $c115}] $end
        }
        # a label on a via is saved on the via layer, so the pin stands one track below it
        set ystrap [track_snap met1 0 1]
        foreach x [list $left $right] {
            via via1 $x $ystrap
        }
        hwire m2 $left $right $ystrap
        set ring_info {}
        set body_pin [list $left [expr {$ystrap - [iu 0.34]}]]
    } else {
        set ring_info [ring_around $ring $core $clear]
        lassign [dict get $ring_info centre] left - right -
        set body_pin [dict get $ring_info pin]
    }
    if {$D > 0} {
        foreach y [list $ybot $ytop] {
            hwire m1 $left [lindex $xs [expr {$D - 1}]] $y
            hwire m1 [lindex $xs [expr {$D + $F}]] $right $y
        }
    }

    # PINS
    set index 1
    foreach pin $pins {
        lassign $pin net x0 x1 y
        pin_on_hwire $net m1 met1 $x0 $x1 $y $index
        incr index
    }
    pin b m1 {*}$body_pin [iu 0.14] $index

    # SCHEMATIC DEVICES
    # {model end end substrate l}, left to right
    set model [dict get $res_layers($device) model]
    set devices {}
    for {set t 0} {$t < $T} {incr t} {
        lassign [res_segment_nets $t $D $F $connect] bottom top
        set ends [lsort -dictionary [list $bottom $top]]
        lappend devices [list $model {*}$ends b $l]
    }
    set ports [lmap pin $pins {lindex $pin 0}]
    lappend ports b
    set geometry [dict create straps $pins core $core columns [list $left $right] \
        real [lrange $xs $D [expr {$D + $F - 1}]] pitch $pitch]
    return [dict create ports $ports devices $devices ring $ring_info geometry $geometry]
}
