# MOS FINGER ARRAY
# One row of fingers on a shared diffusion. Sources and drains alternate, starting
# with a source. Every gate is contacted at both ends through a poly bar, the two
# bars are strapped on met2, and dummy fingers at each end are tied to the body.

namespace eval rfc {
    variable mos_layers
    array set mos_layers {
        nfet_01v8 {diff ndiff fet nfet dc ndc tap psd tapc psc well {} model sky130_fd_pr__nfet_01v8}
        pfet_01v8 {diff pdiff fet pfet dc pdc tap nsd tapc nsc well nwell model sky130_fd_pr__pfet_01v8}
    }
}

# width of a source/drain column in um
proc rfc::mos_sd {} {
    return [expr {[r licon.1] + 2 * [r licon.11]}]
}

# Junctions of a device of FINGERS fingers of width W drawn in rows of at most ROW
# fingers, as Magic extracts them: every source/drain column is mos_sd wide and counts
# its whole rectangle (gate edges included) in area and perimeter, and each row starts
# on a source column, so an even row also ends on one. Returns {ad as pd ps} per finger, averaged over the
# fingers, so that a line with m=FINGERS carries the device's totals per net.
proc rfc::mos_junctions {w fingers {row 8}} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "mos_junctions: fingers '$fingers' is not a positive whole number"
    }
    if {![string is integer -strict $row] || $row < 1} {
        error "mos_junctions: row '$row' is not a positive whole number"
    }
    if {![string is double -strict $w] || $w <= 0} {
        error "mos_junctions: w '$w' is not a width above zero"
    }
    set sd [mos_sd]
    set sources 0
    set drains 0
    for {set left $fingers} {$left > 0} {incr left -$row} {
        set here [expr {min($left, $row)}]
        incr sources [expr {$here / 2 + 1}]
        incr drains [expr {($here + 1) / 2}]
    }
    set area [expr {$w * $sd}]
    set perimeter [expr {2.0 * ($w + $sd)}]
    return [list [expr {$drains * $area / $fingers}] [expr {$sources * $area / $fingers}] \
        [expr {$drains * $perimeter / $fingers}] [expr {$sources * $perimeter / $fingers}]]
}

# Tap columns of a row without a ring, on met1 tracks beyond its diffusion from X0 to X1
# (internal units). The extent estimate of lib/params.tcl steps islands by them.
proc rfc::mos_tap_columns {x0 x1} {
    set reach [iu [expr {[r difftap.3] + 0.125}]]
    return [list [track_snap met1 [expr {$x0 - $reach}] -1] [track_snap met1 [expr {$x1 + $reach}] 1]]
}

# Net of source/drain column c (0 at the left end of the diffusion).
proc rfc::mos_column_net {c dummies fingers} {
    if {$c < $dummies || $c > $dummies + $fingers} {
        return b
    }
    return [expr {(($c - $dummies) % 2) == 0 ? "s" : "d"}]
}

proc rfc::mos_array {name params {island 0} {strap 1}} {
    variable mos_layers
    variable gate_bar
    check_mos_array $params
    dict with params {}
    set lay $mos_layers($device)
    set diff [dict get $lay diff]
    set fet [dict get $lay fet]
    set dc [dict get $lay dc]

    set F [expr {$fingers * $multiplier}]
    set D $dummies
    set T [expr {$F + 2 * $D}]
    set W [iu $w]
    set L [iu $l]
    set sd [iu [mos_sd]]
    set p [expr {$L + $sd}]
    set half_sd [expr {$sd / 2}]
    set xmax [expr {$T * $p + $sd}]

    # vertical stack above the diffusion, mirrored below
    set endcap     [iu [r poly.8]]
    set bar_top    [iu $gate_bar(bar_top)]
    set pc_lo      [iu $gate_bar(contact_low)]
    set pc_hi      [iu $gate_bar(contact_high)]
    set pad_lo     [iu 0.185]
    set pad_hi     [iu 0.505]
    set dbar_lo    [iu 0.72]
    set dbar_hi    [iu 1.05]
    set dpc_lo     [iu 0.80]
    set dpc_hi     [iu 0.97]
    set c85        [iu 0.085]
    set c115       [iu 0.115]
    set c130       [iu 0.13]
    set pin_side   [iu 0.14]

    # the gate pin sits on the first real column, on a met2 track in x and y
    set xg [expr {$D * $p + $half_sd}]
    set yg [expr {$W + ($pc_lo + $pc_hi) / 2}]
    # An island of a larger block keeps its origin, so that islands with equal finger
    # counts line up whatever their dummies; the block puts its own pins on the grid.
    set xo [expr {$island ? 0 : [track_snap met2 $xg 1] - $xg}]
    set yo [expr {[track_snap met2 $yg 1] - $yg}]
    set xc {}
    for {set c 0} {$c <= $T} {incr c} {
        lappend xc [expr {$xo + $c * $p + $half_sd}]
    }
    set y0 $yo
    set y1 [expr {$yo + $W}]

    new_cell $name

    # DIFFUSION AND GATES
    rect $diff $xo $y0 [expr {$xo + $xmax}] $y1
    for {set t 0} {$t < $T} {incr t} {
        set fx0 [expr {$xo + $sd + $t * $p}]
        set fx1 [expr {$fx0 + $L}]
        rect $fet $fx0 $y0 $fx1 $y1
        set real [expr {$t >= $D && $t < $D + $F}]
        set reach [expr {$real ? $endcap : $dbar_lo}]
        rect poly $fx0 [expr {$y1}] $fx1 [expr {$y1 + $reach}]
        rect poly $fx0 [expr {$y0 - $reach}] $fx1 $y0
    }

    # SOURCE AND DRAIN COLUMNS
    set c60 [iu 0.06]
    set c20 [iu 0.02]
    for {set c 0} {$c <= $T} {incr c} {
        set x [lindex $xc $c]
        set net [mos_column_net $c $D $F]
        rect $dc [expr {$x - $c85}] [expr {$y0 + $c60}] [expr {$x + $c85}] [expr {$y1 - $c60}]
        rect li [expr {$x - $c85}] [expr {$y0 - $c20}] [expr {$x + $c85}] [expr {$y1 + $c20}]
        if {$net eq "b"} {
            if {$D > 0} {
                rect li [expr {$x - $c85}] [expr {$y0 - $dbar_hi}] [expr {$x + $c85}] [expr {$y1 + $dbar_hi}]
            }
            continue
        }
        rect mcon [expr {$x - $c85}] [expr {$y0 + $c60}] [expr {$x + $c85}] [expr {$y1 - $c60}]
    }

    # GATE BARS, TOP AND BOTTOM
    set gx0 [expr {$xo + $sd + $D * $p}]
    set gx1 [expr {$gx0 + ($F - 1) * $p + $L}]
    set minpad [iu 0.27]
    if {$gx1 - $gx0 < $minpad} {
        set extra [expr {($minpad - ($gx1 - $gx0) + 1) / 2}]
        set gx0 [expr {$gx0 - $extra}]
        set gx1 [expr {$gx1 + $extra}]
    }
    set c50 [iu [r licon.8]]
    set c80 [iu [r li.5]]
    set xs [lindex $xc $D]
    set xe [lindex $xc [expr {$D + $F}]]
    foreach sign {1 -1} {
        if {$sign > 0} {
            set edge $y1
        } else {
            set edge $y0
        }
        lassign [lsort -integer [list [expr {$edge + $sign * $endcap}] [expr {$edge + $sign * $bar_top}]]] b0 b1
        rect poly $gx0 $b0 $gx1 $b1
        lassign [lsort -integer [list [expr {$edge + $sign * $pc_lo}] [expr {$edge + $sign * $pc_hi}]]] p0 p1
        rect pc [expr {$gx0 + $c50}] $p0 [expr {$gx1 - $c50}] $p1
        set lx0 [expr {min($gx0 + $c50 - $c80, $xs - $c85)}]
        set lx1 [expr {max($gx1 - $c50 + $c80, $xe + $c85)}]
        rect li $lx0 $p0 $lx1 $p1
        lassign [lsort -integer [list [expr {$edge + $sign * $pad_lo}] [expr {$edge + $sign * $pad_hi}]]] m0 m1
        set v0 [expr {$m0 + [iu 0.03]}]
        set v1 [expr {$m1 - [iu 0.03]}]
        # gate pads sit between the straps that pass this bar: sources on top, drains below
        set want [expr {$sign > 0 ? "s" : "d"}]
        for {set c $D} {$c <= $D + $F} {incr c} {
            if {[mos_column_net $c $D $F] ne $want} continue
            set x [lindex $xc $c]
            rect mcon [expr {$x - $c85}] $p0 [expr {$x + $c85}] $p1
            rect m1 [expr {$x - $c130}] $m0 [expr {$x + $c130}] $m1
            rect via1 [expr {$x - $c130}] $v0 [expr {$x + $c130}] $v1
        }
        rect m2 [expr {$xs - $c130}] $m0 [expr {$xe + $c130}] $m1
    }
    # met2 straps join the two gate buses at both ends
    foreach x [list $xs $xe] {
        rect m2 [expr {$x - $c130}] [expr {$y0 - $pad_hi}] [expr {$x + $c130}] [expr {$y1 + $pad_hi}]
    }

    # DUMMY GATE BARS
    set dummy_strips {}
    if {$D > 0} {
        foreach side {left right} {
            if {$side eq "left"} {
                set t0 0
            } else {
                set t0 [expr {$D + $F}]
            }
            set dx0 [expr {$xo + $sd + $t0 * $p}]
            set dx1 [expr {$dx0 + ($D - 1) * $p + $L}]
            if {$dx1 - $dx0 < $minpad} {
                set extra [expr {($minpad - ($dx1 - $dx0) + 1) / 2}]
                set dx0 [expr {$dx0 - $extra}]
                set dx1 [expr {$dx1 + $extra}]
            }
            foreach sign {1 -1} {
                set edge [expr {$sign > 0 ? $y1 : $y0}]
                lassign [lsort -integer [list [expr {$edge + $sign * $dbar_lo}] [expr {$edge + $sign * $dbar_hi}]]] b0 b1
                rect poly $dx0 $b0 $dx1 $b1
                lassign [lsort -integer [list [expr {$edge + $sign * $dpc_lo}] [expr {$edge + $sign * $dpc_hi}]]] p0 p1
                rect pc [expr {$dx0 + $c50}] $p0 [expr {$dx1 - $c50}] $p1
                rect li $dx0 $b0 $dx1 $b1
                lappend dummy_strips [list $side $dx0 $b0 $dx1 $b1]
            }
        }
    }

    # STRAPS AND BUSES
    set bus_half [iu 0.17]
    set ytop [track_snap met1 [expr {$y1 + $pad_hi + [iu [r m1.2]] + $bus_half}] 1]
    set ybot [track_snap met1 [expr {$y0 - $pad_hi - [iu [r m1.2]] - $bus_half}] -1]
    for {set c $D} {$c <= $D + $F} {incr c} {
        set x [lindex $xc $c]
        if {[mos_column_net $c $D $F] eq "d"} {
            rect m1 [expr {$x - $c115}] $y0 [expr {$x + $c115}] $ytop
        } else {
            rect m1 [expr {$x - $c115}] $ybot [expr {$x + $c115}] $y1
        }
    }
    set bx0 $xo
    set bx1 [expr {$xo + $xmax}]
    rect m1 $bx0 [expr {$ytop - $bus_half}] $bx1 [expr {$ytop + $bus_half}]
    rect m1 $bx0 [expr {$ybot - $bus_half}] $bx1 [expr {$ybot + $bus_half}]
    set core [list $xo [expr {$ybot - $bus_half}] $bx1 [expr {$ytop + $bus_half}]]
    if {$D > 0} {
        set core [bbox_union $core [list $xo [expr {$y0 - $dbar_hi}] $bx1 [expr {$y1 + $dbar_hi}]]]
    }

    # BODY TIE
    set tap [dict get $lay tap]
    set tapc [dict get $lay tapc]
    set tap_info {}
    set tap_columns {}
    if {$ring eq "none"} {
        set tap_half [iu 0.125]
        lassign [mos_tap_columns $xo [expr {$xo + $xmax}]] xl xr
        set c120 [iu [r licon.7]]
        foreach x [list $xl $xr] {
            rect $tap [expr {$x - $tap_half}] [expr {$y0 - $c120}] [expr {$x + $tap_half}] [expr {$y1 + $c120}]
            rect $tapc [expr {$x - $c85}] $y0 [expr {$x + $c85}] $y1
            set reach [expr {$D > 0 ? $dbar_hi : $c80}]
            rect li [expr {$x - $c85}] [expr {$y0 - $reach}] [expr {$x + $c85}] [expr {$y1 + $reach}]
            rect mcon [expr {$x - $c85}] $y0 [expr {$x + $c85}] $y1
            rect m1 [expr {$x - $c115}] [expr {$y0 - $c60}] [expr {$x + $c115}] [expr {$y1 + $c60}]
        }
        foreach strip $dummy_strips {
            lassign $strip side sx0 sy0 sx1 sy1
            if {$side eq "left"} {
                rect li $xl $sy0 $sx1 $sy1
            } else {
                rect li $sx0 $sy0 $xr $sy1
            }
        }
        set yb [track_snap met1 [expr {($y0 + $y1) / 2}] -1]
        set body_pin [list $xl $yb]
        set tap_columns [list $xl $xr]

        # met3 strap joins the two tap columns, which would otherwise meet only in the well.
        # Its via stack sits one met1 track above the body pin, because a label on a via
        # is saved on the via layer and the pin would then have no single routing layer.
        # A block that ties its islands' columns to a ring of its own leaves the strap out
        # and keeps met3 over the island for its routing.
        set ys [expr {$yb + [iu 0.34]}]
        if {$strap} {
            set c150 [iu 0.15]
            set c130 [iu 0.13]
            set c140 [iu 0.14]
            set c165 [iu 0.165]
            set c230 [iu 0.23]
            foreach x [list $xl $xr] {
                rect m1 [expr {$x - $c130}] [expr {$ys - $c165}] [expr {$x + $c130}] [expr {$ys + $c165}]
                rect m2 [expr {$x - $c150}] [expr {$ys - $c230}] [expr {$x + $c150}] [expr {$ys + $c230}]
                rect via1 [expr {$x - $c130}] [expr {$ys - $c130}] [expr {$x + $c130}] [expr {$ys + $c130}]
                rect via2 [expr {$x - $c140}] [expr {$ys - $c140}] [expr {$x + $c140}] [expr {$ys + $c140}]
            }
            rect m3 [expr {$xl - $c165}] [expr {$ys - $c165}] [expr {$xr + $c165}] [expr {$ys + $c165}]
        }
        set outline [bbox_union $core [list [expr {$xl - $tap_half}] [expr {$y0 - $c120}] [expr {$xr + $tap_half}] [expr {$y1 + $c120}]]]
        if {[dict get $lay well] ne ""} {
            rect nwell {*}[grow [list [expr {$xl - $tap_half}] [expr {$y0 - $c120}] [expr {$xr + $tap_half}] [expr {$y1 + $c120}]] [iu [r difftap.10]]]
        }
    } else {
        set ring_info [ring_around $ring $core]
        set inner [dict get $ring_info li_inner]
        foreach strip $dummy_strips {
            lassign $strip side sx0 sy0 sx1 sy1
            if {$side eq "left"} {
                rect li [lindex $inner 0] $sy0 $sx1 $sy1
            } else {
                rect li $sx0 $sy0 [lindex $inner 2] $sy1
            }
        }
        set body_pin [dict get $ring_info pin]
        set tap_info $ring_info
    }

    # PINS
    set pins {}
    lappend pins [list d m1 [track_snap met1 [expr {$xo + $xmax / 2}] -1] $ytop]
    lappend pins [list g m2 $xs [expr {$yg + $yo}]]
    lappend pins [list s m1 [track_snap met1 [expr {$xo + $xmax / 2}] -1] $ybot]
    lappend pins [list b m1 {*}$body_pin]
    set index 1
    foreach pin $pins {
        pin {*}$pin $pin_side $index
        incr index
    }

    # SCHEMATIC DEVICES
    set model [dict get $lay model]
    set devices {}
    for {set t 0} {$t < $T} {incr t} {
        set left [mos_column_net $t $D $F]
        set right [mos_column_net [expr {$t + 1}] $D $F]
        set real [expr {$t >= $D && $t < $D + $F}]
        set gate [expr {$real ? "g" : "b"}]
        if {$left eq "s" || $right eq "d"} {
            lappend devices [list $model $right $gate $left b $w $l]
        } else {
            lappend devices [list $model $left $gate $right b $w $l]
        }
    }
    # GEOMETRY
    # What a block that places this array as an island needs to route to it, in
    # internal units of the array's own cell.
    set strap_y {}
    if {$tap_columns ne "" && $strap} {
        set strap_y $ys
    }
    set geometry [dict create \
        diff [list $xo $y0 [expr {$xo + $xmax}] $y1] \
        ytop $ytop ybot $ybot bus_half $bus_half \
        gate_x [list $xs $xe] gate_half [iu 0.13] \
        gate_top [list [expr {$y1 + $pad_lo}] [expr {$y1 + $pad_hi}]] \
        gate_bottom [list [expr {$y0 - $pad_hi}] [expr {$y0 - $pad_lo}]] \
        tap_columns $tap_columns strap_y $strap_y pins $pins]
    return [dict create ports {d g s b} devices $devices ring $tap_info geometry $geometry]
}
