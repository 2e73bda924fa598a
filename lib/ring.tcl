# P-TAP AND N-WELL RINGS
# A ring is a closed band of tap diffusion with li and met1 over it. Tap contacts
# (licon and mcon stacked) sit on the band's centre line at exactly the ring pitch,
# because the ring's size is rounded up to a whole number of pitches.

namespace eval rfc {
    variable ring_layers
    array set ring_layers {
        ptap  {tap psd tapc psc}
        nwell {tap nsd tapc nsc}
    }
}

# Draw a ring around BBOX (internal units) in the cell being edited, CLEAR away from it.
# WELL is solid (nwell over the whole ring and its inside) or band (nwell under the band only).
proc rfc::ring_around {type bbox {clear ""} {well solid}} {
    variable ring_layers
    variable ring_pitch
    variable ring_clearance
    if {$clear eq ""} {
        set clear [iu $ring_clearance]
    }
    set tap [dict get $ring_layers($type) tap]
    set tapc [dict get $ring_layers($type) tapc]
    set pitch [iu $ring_pitch]
    set band_half [iu [expr {[r licon.1] / 2.0 + [r licon.7]}]]
    set c85 [iu 0.085]
    set c115 [iu 0.115]
    set li_end [iu [expr {0.085 + [r li.5]}]]
    set m1_end [iu [expr {0.085 + [r m1.5]}]]

    lassign $bbox x0 y0 x1 y1
    set cx0 [track_snap met1 [expr {$x0 - $clear - $band_half}] -1]
    set cy0 [track_snap met1 [expr {$y0 - $clear - $band_half}] -1]
    set nx [expr {int(ceil(($x1 + $clear + $band_half - $cx0) / double($pitch)))}]
    set ny [expr {int(ceil(($y1 + $clear + $band_half - $cy0) / double($pitch)))}]
    set cx1 [expr {$cx0 + $nx * $pitch}]
    set cy1 [expr {$cy0 + $ny * $pitch}]

    # tap band, li and met1, one rectangle per side
    set sides [list \
        [list $cx0 $cy0 $cx1 $cy0] \
        [list $cx0 $cy1 $cx1 $cy1] \
        [list $cx0 $cy0 $cx0 $cy1] \
        [list $cx1 $cy0 $cx1 $cy1]]
    foreach side $sides {
        lassign $side ax0 ay0 ax1 ay1
        rect $tap [expr {$ax0 - $band_half}] [expr {$ay0 - $band_half}] [expr {$ax1 + $band_half}] [expr {$ay1 + $band_half}]
        # li and met1 run past the corner contacts far enough for li.5 and met1.5
        if {$ay0 == $ay1} {
            rect li [expr {$ax0 - $li_end}] [expr {$ay0 - $c85}] [expr {$ax1 + $li_end}] [expr {$ay1 + $c85}]
            rect m1 [expr {$ax0 - $m1_end}] [expr {$ay0 - $c115}] [expr {$ax1 + $m1_end}] [expr {$ay1 + $c115}]
        } else {
            rect li [expr {$ax0 - $c85}] [expr {$ay0 - $li_end}] [expr {$ax1 + $c85}] [expr {$ay1 + $li_end}]
            rect m1 [expr {$ax0 - $c115}] [expr {$ay0 - $m1_end}] [expr {$ax1 + $c115}] [expr {$ay1 + $m1_end}]
        }
    }

    # contacts, walked once around the ring
    set contacts {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend contacts [list [expr {$cx0 + $i * $pitch}] $cy0]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend contacts [list $cx1 [expr {$cy0 + $j * $pitch}]]
    }
    for {set i $nx} {$i > 0} {incr i -1} {
        lappend contacts [list [expr {$cx0 + $i * $pitch}] $cy1]
    }
    for {set j $ny} {$j > 0} {incr j -1} {
        lappend contacts [list $cx0 [expr {$cy0 + $j * $pitch}]]
    }
    foreach xy $contacts {
        lassign $xy x y
        rect $tapc [expr {$x - $c85}] [expr {$y - $c85}] [expr {$x + $c85}] [expr {$y + $c85}]
        rect mcon [expr {$x - $c85}] [expr {$y - $c85}] [expr {$x + $c85}] [expr {$y + $c85}]
    }

    set outer [list [expr {$cx0 - $band_half}] [expr {$cy0 - $band_half}] [expr {$cx1 + $band_half}] [expr {$cy1 + $band_half}]]
    if {$type eq "nwell"} {
        set margin [iu [r difftap.10]]
        if {$well eq "solid"} {
            rect nwell {*}[grow $outer $margin]
        } else {
            # a lone band is widened to the minimum nwell width
            set margin [expr {max($margin, ([iu [r nwell.1]] - 2 * $band_half + 1) / 2)}]
            foreach side $sides {
                lassign $side ax0 ay0 ax1 ay1
                set m [expr {$band_half + $margin}]
                rect nwell [expr {$ax0 - $m}] [expr {$ay0 - $m}] [expr {$ax1 + $m}] [expr {$ay1 + $m}]
            }
        }
        set outer [grow $outer $margin]
    }

    set pin_x [track_snap met1 [expr {($cx0 + $cx1) / 2}] -1]
    return [dict create type $type pitch $pitch centre [list $cx0 $cy0 $cx1 $cy1] \
                contacts $contacts outer $outer pin [list $pin_x $cy0] \
                li_inner [list [expr {$cx0 + $c85}] [expr {$cy0 + $c85}] [expr {$cx1 - $c85}] [expr {$cy1 - $c85}]]]
}

# A ring on its own, with an inner opening of WIDTH by HEIGHT um.
proc rfc::ring_cell {name params} {
    check_ring_cell $params
    set type [dict get $params ring]
    new_cell $name
    set box [list 0 0 [iu [dict get $params width]] [iu [dict get $params height]]]
    set info [ring_around $type $box 0 band]
    pin b m1 {*}[dict get $info pin] [iu 0.14] 1
    return [dict create ports {b} devices {} ring $info]
}
