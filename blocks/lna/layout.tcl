# LNA LAYOUT
namespace eval rfc::lna_layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable cell lna
    variable row_fingers 8

    # routing grid in internal units: met4 columns on the met4 tracks, met3 tracks at 0.68 um
    variable column_pitch 184
    variable column_offset 92
    variable track_pitch 136

    # drawn met3 and met4 of the block, {layer x0 y0 x1 y1 net}, checked for shorts and spacing
    variable claims {}
    variable claim_bins [dict create]
    variable islands [dict create]
    variable rings {}
    variable devices [dict create]
    variable channels [dict create]

    # Where two rows face one channel, the columns from below take the even tracks and
    # those from above the odd ones, so that they never meet inside it.
    variable parity ""
}

namespace eval rfc {}
source [file join $rfc::lna_layout::root lib rfcells.tcl]
source [file join $rfc::lna_layout::here schematic.tcl]

# CLAIMS
# Every met3 and met4 shape of the routing is claimed with its net. A shape that comes
# nearer than the layer's spacing to another net's shape stops the build, so a short
# or a spacing error in the routing is found before DRC and LVS run.
proc rfc::lna_layout::spacing {a b} {
    foreach box [list $a $b] {
        lassign $box x0 y0 x1 y1
        if {min($x1 - $x0, $y1 - $y0) > 600} {
            return 80
        }
    }
    return 60
}

# claims are kept in bins of 10 um in x, so that a search looks at its neighbours only
proc rfc::lna_layout::bins {x0 x1} {
    set out {}
    for {set b [expr {($x0 - 100) / 2000}]} {$b <= ($x1 + 100) / 2000} {incr b} {
        lappend out $b
    }
    return $out
}

# Shapes of one net may touch, but DRC knows no nets: two columns of one net must be
# one column or keep the spacing, and so must two pads, or their vias crowd. Other
# shapes of one net are not compared, because they may join elsewhere.
proc rfc::lna_layout::conflict {layer box net {kind wire}} {
    variable claim_bins
    lassign $box x0 y0 x1 y1
    foreach bin [bins $x0 $x1] {
        if {![dict exists $claim_bins $layer,$bin]} continue
        foreach claim [dict get $claim_bins $layer,$bin] {
            lassign $claim cx0 cy0 cx1 cy1 claim_net claim_kind
            set gap [spacing $box [list $cx0 $cy0 $cx1 $cy1]]
            if {!($x0 < $cx1 + $gap && $cx0 < $x1 + $gap && $y0 < $cy1 + $gap && $cy0 < $y1 + $gap)} continue
            if {$claim_net eq $net} {
                if {$kind ne $claim_kind || $kind eq "wire"} continue
                if {$kind eq "column" && $x0 == $cx0 && $x1 == $cx1 && $y0 <= $cy1 && $cy0 <= $y1} continue
                if {$kind eq "pad" && $box eq [list $cx0 $cy0 $cx1 $cy1]} continue
            }
            return [list $layer $cx0 $cy0 $cx1 $cy1 $claim_net]
        }
    }
    return ""
}

proc rfc::lna_layout::claim {layer box net {kind wire}} {
    variable claims
    variable claim_bins
    lappend claims [list $layer {*}$box $net]
    lassign $box x0 y0 x1 y1
    foreach bin [bins $x0 $x1] {
        dict lappend claim_bins $layer,$bin [list {*}$box $net $kind]
    }
}

proc rfc::lna_layout::metal {layer net x0 y0 x1 y1 {kind wire}} {
    set box [list $x0 $y0 $x1 $y1]
    set hit [conflict $layer $box $net $kind]
    if {$hit ne ""} {
        error "layout: $layer of $net at [um_box $box] comes too near [lindex $hit end] at [um_box [lrange $hit 1 4]]"
    }
    claim $layer $box $net $kind
    rfc::rect [dict get {m3 m3 m4 m4} $layer] {*}$box
}

proc rfc::lna_layout::um_box {box} {
    return "([join [lmap v $box {format %.3f [rfc::um $v]}] {, }]) um"
}

# VIAS AND TAPS
proc rfc::lna_layout::via3 {net x y} {
    rfc::rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    metal m4 $net [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}] column
}

# the met3 pad of a tap, a little off the via towards SIDE so that it keeps clear of the
# gate bus or the bus beside it
proc rfc::lna_layout::pad {net x y side} {
    set yc [expr {$y + 10 * $side}]
    metal m3 $net [expr {$x - 50}] [expr {$yc - 50}] [expr {$x + 50}] [expr {$yc + 50}] pad
    via3 $net $x $yc
    return $yc
}

# a met1 bus up to met4
proc rfc::lna_layout::bus_tap {net x y side} {
    rfc::via via1 $x $y
    rfc::via via2 $x $y
    return [pad $net $x $y $side]
}

# a met2 gate bus up to met4
proc rfc::lna_layout::gate_tap {net x y side} {
    rfc::via via2 $x $y
    return [pad $net $x $y $side]
}

# a met4 column from y0 to y1, landing on a met3 track at y1 when LAND is set
proc rfc::lna_layout::column {net x y0 y1 {land 1}} {
    lassign [lsort -integer [list $y0 $y1]] a b
    metal m4 $net [expr {$x - 33}] [expr {$a - 33}] [expr {$x + 33}] [expr {$b + 33}] column
    if {$land} {
        rfc::rect via3 [expr {$x - 32}] [expr {$y1 - 32}] [expr {$x + 32}] [expr {$y1 + 32}]
    }
}

# The first met4 column inside [lo, hi] on which a tap at y and a column to y_end are
# free of other nets, searched from the end nearest PREFER.
proc rfc::lna_layout::free_column {net lo hi y y_end {prefer lo} {avoid {}}} {
    variable column_pitch
    variable column_offset
    variable parity
    set first [expr {$column_offset + int(ceil(($lo - $column_offset) / double($column_pitch))) * $column_pitch}]
    set candidates {}
    for {set x $first} {$x <= $hi} {incr x $column_pitch} {
        if {$parity ne "" && (($x - $column_offset) / $column_pitch) % 2 != $parity} continue
        if {![clear_of $x $avoid]} continue
        lappend candidates $x
    }
    if {$prefer eq "hi"} {
        set candidates [lreverse $candidates]
    }
    # when no track of the range is free, its middle is tried off the grid
    set middle [expr {($lo + $hi) / 2}]
    if {$parity eq "" && [clear_of $middle $avoid]} {
        lappend candidates $middle
    }
    lassign [lsort -integer [list $y $y_end]] a b
    foreach x $candidates {
        set column [list [expr {$x - 33}] [expr {$a - 33}] [expr {$x + 33}] [expr {$b + 33}]]
        set tap [list [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]]
        if {[conflict m4 $column $net column] eq "" && [conflict m3 $tap $net pad] eq ""} {
            return $x
        }
    }
    set near ""
    foreach x $candidates {
        set column [list [expr {$x - 33}] [expr {$a - 33}] [expr {$x + 33}] [expr {$b + 33}]]
        set tap [list [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]]
        lappend near [lindex [conflict m4 $column $net column] end] [lindex [conflict m3 $tap $net pad] end]
    }
    error "layout: no free met4 column for $net (taken by [lsort -unique $near]) between [format %.3f [rfc::um $lo]] and [format %.3f [rfc::um $hi]] um at y [format %.3f [rfc::um $y]] um"
}

# A via2's met2 pad on a gate bus must overlap a gate strap or keep met2 spacing from it.
proc rfc::lna_layout::clear_of {x straps} {
    foreach strap $straps {
        set d [expr {abs($x - $strap)}]
        if {$d > 0 && $d < 90} {
            return 0
        }
    }
    return 1
}

# a horizontal met3 track of NET at y over [x0, x1], HALF its half width
proc rfc::lna_layout::track {net y x0 x1 {half 32}} {
    lassign [lsort -integer [list $x0 $x1]] a b
    metal m3 $net [expr {$a - 50}] [expr {$y - $half}] [expr {$b + 50}] [expr {$y + $half}]
}

# ISLANDS
proc rfc::lna_layout::island_cell {type w l fingers dummies} {
    variable islands
    variable cell
    set name [string map {. p} "lna_island_${type}_w${w}_l${l}_f${fingers}_d${dummies}"]
    if {![dict exists $islands $name]} {
        set info [rfc::bare_island $name [dict create device ${type}_01v8 w $w l $l \
            fingers $fingers multiplier 1 dummies $dummies ring none]]
        select top cell
        set bbox [box values]
        select clear
        dict set islands $name [dict merge [dict get $info geometry] [dict create bbox $bbox]]
        load ${cell}_placed -silent
    }
    return $name
}

# DEVICES
# A device is drawn as islands of at most row_fingers fingers side by side on shared tap
# columns, so that its junctions are those of the schematic's rows. Its buses run over
# every island and its gate buses are joined across the tap columns. X is the device's
# first tap column and Y the islands' origin.
proc rfc::lna_layout::device {name x y {reach_left 0} {reach_right 0}} {
    variable devices
    variable row_fingers
    variable islands
    set dev [dict get $devices $name]
    dict with dev {}
    set left $fingers
    set placed {}
    set column $x
    while {$left > 0} {
        set here [expr {min($left, $row_fingers)}]
        set island [island_cell $type $w $l $here $dummies]
        set geometry [dict get $islands $island]
        set dx [expr {$column - [lindex [dict get $geometry tap_columns] 0]}]
        rfc::place $island $dx $y
        lappend placed [list $geometry $dx $y]
        set column [expr {$dx + [lindex [dict get $geometry tap_columns] 1]}]
        incr left -$here
    }
    set first [lindex $placed 0]
    set last [lindex $placed end]
    set x0 [lindex [rfc::shifted {*}$first diff] 0]
    set x1 [lindex [rfc::shifted {*}$last diff] 2]
    set half [dict get [lindex $first 0] bus_half]
    set ytop [rfc::shifted {*}$first ytop]
    set ybot [rfc::shifted {*}$first ybot]
    # a short device reaches past its tap columns, so that its buses hold a column each
    set gx0 [lindex [rfc::shifted {*}$first gate_x] 0]
    set gx1 [lindex [rfc::shifted {*}$last gate_x] 1]
    if {$reach_left > 0} {
        set x0 [expr {$x - $reach_left}]
        set gx0 $x0
    }
    if {$reach_right > 0} {
        set x1 [expr {$column + $reach_right}]
        set gx1 $x1
    }
    rfc::rect m1 $x0 [expr {$ytop - $half}] $x1 [expr {$ytop + $half}]
    rfc::rect m1 $x0 [expr {$ybot - $half}] $x1 [expr {$ybot + $half}]
    # the gate buses of a reaching device end where their last via may sit
    set ex0 [expr {$reach_left > 0 ? $gx0 : $gx0 - 26}]
    set ex1 [expr {$reach_right > 0 ? $gx1 : $gx1 + 26}]
    foreach which {gate_top gate_bottom} {
        lassign [rfc::shifted {*}$first $which] g0 g1
        rfc::rect m2 $ex0 $g0 $ex1 $g1
    }
    if {$reach_left > 0} {
        set gx0 [expr {$gx0 + 30}]
    }
    if {$reach_right > 0} {
        set gx1 [expr {$gx1 - 30}]
    }
    for {set k 1} {$k < [llength $placed]} {incr k} {
        set a [lindex $placed [expr {$k - 1}]]
        set b [lindex $placed $k]
        foreach which {gate_top gate_bottom} {
            lassign [rfc::shifted {*}$a $which] g0 g1
            rfc::rect m2 [lindex [rfc::shifted {*}$a gate_x] 1] $g0 [lindex [rfc::shifted {*}$b gate_x] 0] $g1
        }
    }
    set straps {}
    foreach island $placed {
        lappend straps {*}[rfc::shifted {*}$island gate_x]
    }
    set bbox {}
    set columns {}
    foreach island $placed {
        lassign $island geometry dx dy
        lassign [dict get $geometry bbox] bx0 by0 bx1 by1
        set bbox [rfc::bbox_union $bbox [list [expr {$bx0 + $dx}] [expr {$by0 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}]]]
        lappend columns {*}[rfc::shifted {*}$island tap_columns]
    }
    set bbox [rfc::bbox_union $bbox [list [expr {$x0 - 34}] [lindex $bbox 1] [expr {$x1 + 34}] [lindex $bbox 3]]]
    set result [dict create name $name type $type \
        d [list $ytop [expr {$x0 + 40}] [expr {$x1 - 40}]] \
        s [list $ybot [expr {$x0 + 40}] [expr {$x1 - 40}]] \
        gate_top [list [rfc::gate_centre $first gate_top] $gx0 $gx1] \
        gate_bottom [list [rfc::gate_centre $first gate_bottom] $gx0 $gx1] \
        bbox $bbox columns [lsort -integer -unique $columns] straps $straps \
        left [lindex $columns 0] right $column \
        nets [dict create d $d g $g s $s]]
    return $result
}

# Taps terminal TERM (d, s, g) of a drawn device onto a column of its net that runs to
# y_end, searched from the device's left or right end. Returns the column's x.
proc rfc::lna_layout::tap {placed term y_end {prefer lo} {land 1}} {
    set net [dict get $placed nets $term]
    if {$term eq "g"} {
        lassign [dict get $placed gate_top] y_top x0 x1
        lassign [dict get $placed gate_bottom] y_bottom
        # the gate is tapped on the bus that faces the column's end
        if {$y_end > $y_top} {
            set y $y_top
            set side 1
        } else {
            set y $y_bottom
            set side -1
        }
    } else {
        lassign [dict get $placed $term] y x0 x1
        set side [expr {$term eq "d" ? 1 : -1}]
    }
    set yc [expr {$y + 10 * $side}]
    set avoid [expr {$term eq "g" ? [dict get $placed straps] : {}}]
    set x [free_column $net $x0 $x1 $yc $y_end $prefer $avoid]
    if {$term eq "g"} {
        gate_tap $net $x $y $side
    } else {
        bus_tap $net $x $y $side
    }
    column $net $x $yc $y_end $land
    return $x
}

# ROWS AND GROUPS
# Rows of devices stand one above the other, each three met1 tracks above the drain bus
# below it, and start on one tap column x0. Returns {placed_devices bbox}.
proc rfc::lna_layout::rows {rows x0 y0} {
    set y $y0
    set placed [dict create]
    set bbox {}
    foreach row $rows {
        set x $x0
        set top $y
        set count [llength $row]
        set index 0
        foreach entry $row {
            lassign $entry name gap reach
            if {$gap eq ""} {
                set gap 0
            }
            if {$reach eq ""} {
                set reach 0
            }
            set x [expr {$x + $gap}]
            set left [expr {$index == 0 && $gap == 0 ? 0 : $reach}]
            set right $reach
            set device [device $name $x $y $left $right]
            incr index
            dict set placed $name $device
            set x [dict get $device right]
            set bbox [rfc::bbox_union $bbox [dict get $device bbox]]
            set top [expr {max($top, [lindex [dict get $device d] 0])}]
        }
        set y [expr {$top + [rfc::iu 1.02] + 170}]
    }
    return [list $placed $bbox]
}

# A ring of TYPE around the group's islands, tied to the outermost tap columns on met1.
proc rfc::lna_layout::group_ring {name type placed bbox} {
    variable rings
    set columns {}
    dict for {device geometry} $placed {
        lappend columns {*}[dict get $geometry columns]
    }
    set columns [lsort -integer -unique $columns]
    set info [rfc::ring_around $type $bbox]
    lassign [dict get $info centre] cx0 cy0 cx1 cy1
    # The leftmost tap column that no bus passes is tied to the ring on met1, across
    # every row; the others reach the ring through the substrate or the well.
    foreach x $columns {
        set free 1
        dict for {device geometry} $placed {
            lassign [dict get $geometry d] - bx0 bx1
            if {$x > $bx0 - 40 - 34 - 60 && $x < $bx1 + 40 + 34 + 60} {
                set free 0
                break
            }
        }
        if {$free} {
            rfc::rect m1 [expr {$x - 23}] $cy0 [expr {$x + 23}] $cy1
            dict set info tie $x
            break
        }
    }
    lappend rings [list $name $type [dict get $info outer]]
    return $info
}

# Every tap column of an nwell group is tied on a met4 column to the vdd track: a column
# that reached vdd only through the well would be left out of the net's wiring.
proc rfc::lna_layout::tie_columns {placed net name} {
    set y_end [track_y $name $net]
    set done {}
    set drawn {}
    dict for {device geometry} $placed {
        set y [expr {([lindex [dict get $geometry d] 0] + [lindex [dict get $geometry s] 0]) / 2}]
        foreach x [dict get $geometry columns] {
            if {"$x,$y" in $done} continue
            lappend done "$x,$y"
            set side [expr {$y_end > $y ? 1 : -1}]
            set yc [expr {$y + 10 * $side}]
            # a tap column next to another's tie joins that tie with a short met4 bridge
            set near ""
            foreach other $drawn {
                lassign $other ox oy0 oy1
                if {abs($x - $ox) < 200 && $x != $ox && $yc >= $oy0 && $yc <= $oy1} {
                    set near $ox
                    break
                }
            }
            rfc::via via1 $x $y
            rfc::via via2 $x $y
            rfc::rect m3 [expr {$x - 50}] [expr {$yc - 50}] [expr {$x + 50}] [expr {$yc + 50}]
            rfc::rect via3 [expr {$x - 32}] [expr {$yc - 32}] [expr {$x + 32}] [expr {$yc + 32}]
            if {$near ne ""} {
                metal m4 $net [expr {min($x, $near) - 33}] [expr {$yc - 33}] [expr {max($x, $near) + 33}] [expr {$yc + 33}]
                claim m3 [list [expr {$x - 50}] [expr {$yc - 50}] [expr {$x + 50}] [expr {$yc + 50}]] $net pad
                continue
            }
            claim m3 [list [expr {$x - 50}] [expr {$yc - 50}] [expr {$x + 50}] [expr {$yc + 50}]] $net pad
            column $net $x $yc $y_end
            reach $name $net $x
            lappend drawn [list $x {*}[lsort -integer [list $yc $y_end]]]
        }
    }
}

# the met1 link from a lower device's drain bus to the source bus of the device above
proc rfc::lna_layout::link {lower upper x} {
    set y0 [lindex [dict get $lower d] 0]
    set y1 [lindex [dict get $upper s] 0]
    rfc::rect m1 [expr {$x - 34}] $y0 [expr {$x + 34}] $y1
}

# DEVICE TABLE
# Every device of the layout, {type w l fingers dummies d g s}, from the sizing.
proc rfc::lna_layout::device_table {sizing} {
    variable devices
    set devices [dict create]
    set bias [rfc::lna_bias_check [rfc::lna_schematic::bias_sizing $sizing]]
    set unit_slices [rfc::lna_schematic::units [dict get $sizing slices]]
    foreach key {mn_fingers mp_fingers mc_fingers sh_fingers} {
        set unit($key) [rfc::lna_schematic::unit_value $sizing $key]
    }
    dict with sizing {}
    proc add {name type w l fingers dummies d g s} {
        variable devices
        dict set devices $name [dict create type $type w $w l $l fingers $fingers dummies $dummies d $d g $g s $s]
    }

    set u 0
    foreach slice $unit_slices {
        add mn$u nfet $w $l $unit(mn_fingers) 1 x$u g vss
        add mc$u nfet $w $l $unit(mc_fingers) 0 rf_out gc$u x$u
        add mp$u pfet $w $lp $unit(mp_fingers) 0 rf_out pg$u sp$u
        # the headers in four rows, which the schematic holds as one device
        set parts {a b c d}
        if {$unit(sh_fingers) % (8 * [llength $parts])} {
            error "layout: $unit(sh_fingers) header fingers do not split into [llength $parts] rows of whole islands"
        }
        foreach part $parts {
            add sh${u}_$part pfet $w $sh_l [expr {$unit(sh_fingers) / [llength $parts]}] 1 sp$u hb$u vdd
        }
        add hb_pass${u}_n nfet 2 0.15 1 0 hb slice_on$slice hb$u
        add hb_pass${u}_p pfet 2 0.15 1 0 hb slice_off$slice hb$u
        add hb_pull$u pfet 2 0.15 1 0 hb$u slice_on$slice vdd
        add gc_pass${u}_n nfet 2 0.15 $gc_switch_fingers 0 vcas slice_on$slice gc$u
        add gc_pass${u}_p pfet 2 0.15 $gc_switch_fingers 0 vcas slice_off$slice gc$u
        add gc_pull$u nfet 2 0.15 1 0 gc$u slice_off$slice vss
        incr u
    }
    foreach bank {lg1 lg2} {
        add ${bank}_pass_n nfet 2 0.15 $lg_nfet_fingers 0 rf_out ${bank}_on ${bank}_bank
    }

    dict with bias {}
    add ibias_pass nfet 2 0.15 1 0 ibias bias_on ibias_gate
    add ibias_pull nfet 2 0.15 1 0 ibias_gate bias_off vss
    add mirror nfet $w $mirror_l $mirror_fingers 1 ibias_gate ibias_gate vss
    add sink_replica nfet $w $mirror_l $replica_sink_fingers 1 hb ibias_gate vss
    add sink_pb nfet $w $mirror_l $pb_sink_fingers 1 pb ibias_gate vss
    add sh_replica pfet $w $header_l $header_replica_fingers 1 sp_replica hb vdd
    add mp_replica pfet $w $mp_l $replica_fingers 0 hb pb sp_replica
    add hb_pull pfet 2 0.15 1 0 hb bias_on vdd
    add mp_pb pfet $w $mp_l $pb_fingers 0 pb pb pb_source
    add cas_source pfet $w $header_l $cas_source_fingers 0 vcas hb vdd
    add mc_replica nfet $w $l $cas_fingers 0 vcas vcas cas_bottom

    # enable logic: inverters and the slice NANDs
    set gates {}
    lappend gates {bias_invert bias_en bias_off} {bias_buffer bias_off bias_on}
    foreach k {0 1 2} {
        lappend gates [list slice_invert$k slice_off$k slice_on$k]
    }
    lappend gates {lg1_invert lg[1] lg1_off} {lg1_buffer lg1_off lg1_on}
    lappend gates {lg2_invert lg[0] lg2_off} {lg2_buffer lg2_off lg2_on}
    foreach gate $gates {
        lassign $gate name in out
        add ${name}_n nfet 1 0.15 1 0 $out $in vss
        add ${name}_p pfet 2 0.15 1 0 $out $in vdd
    }
    foreach k {0 1 2} {
        add slice_nand${k}_na nfet 1 0.15 1 0 slice_off$k slice_en\[$k\] slice_nand${k}_stack
        add slice_nand${k}_nb nfet 1 0.15 1 0 slice_nand${k}_stack bias_on vss
        add slice_nand${k}_pa pfet 2 0.15 1 0 slice_off$k slice_en\[$k\] vdd
        add slice_nand${k}_pb pfet 2 0.15 1 0 slice_off$k bias_on vdd
    }
    return $devices
}

# CHANNELS
# A channel is a band of met3 tracks, one per net, between two tiers. Columns land on
# the tracks as they are drawn, and each track is drawn last over all its landings.
proc rfc::lna_layout::channel {name y0 nets} {
    variable channels
    variable track_pitch
    set tracks [dict create]
    set y ""
    foreach entry $nets {
        lassign $entry net half space
        if {$half eq ""} {
            set half 32
        }
        if {$space eq ""} {
            set space 0
        }
        if {$y eq ""} {
            set y [expr {$y0 + 60 + $half}]
        } else {
            # wide metal keeps a wider space, and a track may ask for more on both sides
            set gap [expr {max($half, $top_half) > 300 ? 100 : 72}]
            set gap [expr {max($gap, $space, $top_space)}]
            set y [expr {max($y + $track_pitch, $top + $gap + $half)}]
        }
        dict set tracks $net [dict create y $y half $half xs {}]
        set top [expr {$y + $half}]
        set top_half $half
        set top_space $space
    }
    set y1 [expr {$top + 60}]
    dict set channels $name [dict create tracks $tracks y0 $y0 y1 $y1]
    return $y1
}

proc rfc::lna_layout::track_y {name net} {
    variable channels
    return [dict get $channels $name tracks $net y]
}

# records that the track of NET in channel NAME must reach x
proc rfc::lna_layout::reach {name net x} {
    variable channels
    dict with channels $name tracks $net {
        lappend xs $x
    }
}

# a column of a drawn device's terminal down or up to its track in channel NAME
proc rfc::lna_layout::to_channel {placed term name {prefer lo}} {
    set net [dict get $placed nets $term]
    set x [tap $placed $term [track_y $name $net] $prefer]
    reach $name $net $x
    return $x
}

proc rfc::lna_layout::draw_tracks {} {
    variable channels
    dict for {name channel} $channels {
        dict for {net entry} [dict get $channel tracks] {
            dict with entry {}
            if {[llength $xs] < 2} {
                if {[llength $xs] == 0} {
                    error "layout: track $net of channel $name reaches nothing"
                }
                lappend xs [expr {[lindex $xs 0] + 100}]
            }
            set xs [lsort -integer $xs]
            track $net $y [lindex $xs 0] [lindex $xs end] $half
        }
    }
}

# a vertical met4 riser of NET at x through the channels it names, landing on each track
# with as many via3 cuts as the crossing holds, because one cut is 3.4 ohm
proc rfc::lna_layout::riser {net x names {half 33}} {
    variable channels
    set ys {}
    foreach name $names {
        set y [track_y $name $net]
        set track_half [dict get $channels $name tracks $net half]
        lappend ys $y
        reach $name $net $x
        rfc::rect via3 [expr {$x - $half}] [expr {$y - $track_half}] [expr {$x + $half}] [expr {$y + $track_half}]
    }
    set ys [lsort -integer $ys]
    metal m4 $net [expr {$x - $half}] [expr {[lindex $ys 0] - 33}] [expr {$x + $half}] [expr {[lindex $ys end] + 33}]
}

# PASSIVES
proc rfc::lna_layout::mim {name units columns x y} {
    variable cell
    set rows [expr {$units / $columns}]
    if {$rows * $columns != $units} {
        error "layout: $units MiM units of $name do not fill $columns columns"
    }
    set info [rfc::mim_array lna_mim_$name [dict create device cap_mim_m3_1 w 11 l 11 \
        fingers $columns multiplier $rows dummies 0 ring none]]
    load ${cell}_placed -silent
    rfc::place lna_mim_$name $x $y
    set geometry [dict get $info geometry]
    set shifted [dict create]
    foreach key {top bot} {
        lassign [dict get $geometry $key] px py
        dict set shifted $key [list [expr {$px + $x}] [expr {$py + $y}]]
    }
    lassign [dict get $geometry sheet] sx0 sy0 sx1 sy1
    dict set shifted sheet [list [expr {$sx0 + $x}] [expr {$sy0 + $y}] [expr {$sx1 + $x}] [expr {$sy1 + $y}]]
    dict set shifted columns [lmap v [dict get $geometry columns] {expr {$v + $x}}]
    dict set shifted rows [lmap v [dict get $geometry rows] {expr {$v + $y}}]
    dict set shifted unit [dict get $geometry unit]
    dict set shifted plate [dict get $geometry plate]
    return $shifted
}

# the met3 sheet and met4 plates of a placed MiM array, claimed for their nets
proc rfc::lna_layout::claim_mim {geometry top bottom} {
    claim m3 [dict get $geometry sheet] $bottom
    lassign [dict get $geometry sheet] x0 y0 x1 y1
    lassign [dict get $geometry top] tx ty
    claim m4 [list [expr {$x0 + 40}] [expr {$y0 + 140}] [expr {$x1 - 40}] [expr {$y1 - 40}]] $top
    claim m4 [list [expr {$tx - 60}] [expr {$y1 - 40}] [expr {$tx + 60}] [expr {$ty + 60}]] $top
}

# draws resistor string NAME and returns its geometry in its own cell; resistor_at places it
proc rfc::lna_layout::resistor {name l segments connect args} {
    variable cell
    set info [rfc::res_string lna_res_$name [dict create device res_high_po_0p35 w 0.35 l $l \
        fingers $segments multiplier 1 dummies 1 ring none connect $connect]]
    load ${cell}_placed -silent
    return [dict create cell lna_res_$name geometry [dict get $info geometry]]
}

# places a drawn resistor string with the bottom left of its outline at (x, y)
proc rfc::lna_layout::resistor_at {drawn x_left y_bottom} {
    set geometry [dict get $drawn geometry]
    lassign [dict get $geometry core] cx0 cy0 cx1 cy1
    lassign [dict get $geometry columns] left right
    set x [expr {$x_left - ($left - 30)}]
    set y [expr {$y_bottom - $cy0}]
    rfc::place [dict get $drawn cell] $x $y
    set straps [dict create]
    set real [dict get $geometry real]
    set pitch [dict get $geometry pitch]
    foreach strap [dict get $geometry straps] {
        lassign $strap net x0 x1 sy
        set x0 [expr {$x0 + $x + 50}]
        set x1 [expr {$x1 + $x - 50}]
        # a lone segment's strap is widened between the dummy ties, to hold a column
        if {[llength $real] == 1} {
            set xm [expr {[lindex $real 0] + $x}]
            set reach [expr {$pitch - 62}]
            rfc::rect m1 [expr {$xm - $reach}] [expr {$sy + $y - 34}] [expr {$xm + $reach}] [expr {$sy + $y + 34}]
            set x0 [expr {$xm - $reach + 40}]
            set x1 [expr {$xm + $reach - 40}]
        }
        dict set straps $net [list [expr {$sy + $y}] $x0 $x1]
    }
    return [dict create straps $straps bbox [list [expr {$left + $x - 30}] [expr {$cy0 + $y}] [expr {$right + $x + 30}] [expr {$cy1 + $y}]]]
}

# a resistor strap up to met4 and on to y_end; the straps are met1 like a bus
proc rfc::lna_layout::to_strap {placed strap net name} {
    reach $name $net [strap_tap $placed $strap $net [track_y $name $net]]
}

proc rfc::lna_layout::strap_tap {placed strap net y_end {prefer lo}} {
    lassign [dict get $placed straps $strap] y x0 x1
    set side [expr {$y_end > $y ? 1 : -1}]
    set yc [expr {$y + 10 * $side}]
    set x [free_column $net $x0 $x1 $yc $y_end $prefer]
    bus_tap $net $x $y $side
    column $net $x $yc $y_end
    return $x
}

# N columns of a terminal to channel NAME, one in each Nth of the device's length
proc rfc::lna_layout::spread {placed term name count} {
    if {$term eq "g"} {
        lassign [dict get $placed gate_top] - x0 x1
    } else {
        lassign [dict get $placed $term] - x0 x1
    }
    set net [dict get $placed nets $term]
    set y_end [track_y $name $net]
    set step [expr {($x1 - $x0) / double($count)}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set part $placed
        set lo [expr {int($x0 + $k * $step)}]
        set hi [expr {int($x0 + ($k + 1) * $step)}]
        foreach key {d s gate_top gate_bottom} {
            dict set part $key [list [lindex [dict get $placed $key] 0] $lo $hi]
        }
        # a part with no free column is left out, since its neighbours reach the same bus
        if {[catch {tap $part $term $y_end} x]} {
            if {![string match "layout: no free met4 column*" $x]} {
                error $x $::errorInfo
            }
            continue
        }
        reach $name $net $x
        lappend xs $x
    }
    if {$xs eq ""} {
        error "layout: no free met4 column for any of $count taps of [dict get $placed name] $term"
    }
    return $xs
}

# The gate plate: met3 over the gate buses of a row, tapped onto both buses at every
# column, and run left over the ring to the g trunk.
proc rfc::lna_layout::gate_plate {placed x_trunk} {
    variable column_pitch
    lassign [dict get $placed gate_top] y_top x0 x1
    lassign [dict get $placed gate_bottom] y_bottom
    set net [dict get $placed nets g]
    # the vias sit 0.01 um inside the buses, which keeps the plate under 3 um tall and
    # out of the wide-metal spacing
    set y_top [expr {$y_top - 2}]
    set y_bottom [expr {$y_bottom + 2}]
    metal m3 $net $x_trunk [expr {$y_bottom - 33}] [expr {$x1 + 33}] [expr {$y_top + 33}]
    set straps [dict get $placed straps]
    set xs $straps
    for {set x [expr {$x0 + 30}]} {$x <= $x1 - 30} {incr x $column_pitch} {
        if {[clear_of $x $straps]} {
            lappend xs $x
        }
    }
    foreach x [lsort -integer -unique $xs] {
        rfc::via via2 $x $y_top
        rfc::via via2 $x $y_bottom
    }
}

# a ring's band at its top or bottom side up to met4 and a column to its track
proc rfc::lna_layout::ring_to_channel {info net name side {prefer lo}} {
    lassign [dict get $info centre] cx0 cy0 cx1 cy1
    set y [expr {$side eq "top" ? $cy1 : $cy0}]
    set y_end [track_y $name $net]
    set dir [expr {$y_end > $y ? 1 : -1}]
    set yc [expr {$y + 10 * $dir}]
    set avoid [expr {[dict exists $info tie] ? [dict get $info tie] : {}}]
    set x [free_column $net [expr {$cx0 + 200}] [expr {$cx1 - 200}] $yc $y_end $prefer $avoid]
    bus_tap $net $x $y $dir
    column $net $x $yc $y_end
    reach $name $net $x
    return $x
}

# the via stack that joins the RF bank to g: one column from the bank's g strap
proc rfc::lna_layout::feedback_contact {bank name} {
    reach $name g [strap_tap $bank r1 g [track_y $name g]]
}


# BLOCK
# Tiers stand from the bottom: the bias rows, the unit slices, the RF and LG banks.
# Each tier's terminals run on met4 columns to the met3 tracks of the channel above
# or below it, risers in a corridor join the channels, and the g and rf_out trunks
# run on met4 at the left and right of the tiers.
proc rfc::lna_layout::build {sizing} {
    variable cell
    variable claims
    variable rings
    variable channels
    variable plan
    variable claim_bins
    set claims {}
    set claim_bins [dict create]
    set rings {}
    set channels [dict create]
    set plan [dict create]
    device_table $sizing
    set unit_slices [rfc::lna_schematic::units [dict get $sizing slices]]
    set units [llength $unit_slices]
    dict set plan units $units
    dict set plan unit_slices $unit_slices
    rfc::new_cell ${cell}_placed

    # INPUT CAPACITOR AND X PLAN
    set cin [mim cin [rfc::lna_schematic::mim_units [dict get $sizing cin_pf]] 5 0 0]
    claim_mim $cin g rf_in
    dict set plan cin $cin
    set x_cp [expr {[lindex [dict get $cin sheet] 2] + 1100}]
    dict set plan x_cp $x_cp

    # Cin's top plate reaches the g trunk on every row: each row's last plate is bridged
    # on met4 to a spine right of the array, which the Cp exits join to the trunk.
    set x_spine [expr {[lindex [dict get $cin sheet] 2] + 430}]
    dict set plan x_spine $x_spine
    lassign [dict get $cin unit] unit_w unit_l
    lassign [dict get $cin plate] plate_x
    set last_x [lindex [dict get $cin columns] end]
    set ys {}
    foreach row_y [dict get $cin rows] {
        set ym [expr {$row_y + $unit_l / 2}]
        lappend ys $ym
        metal m4 g [expr {$last_x + $unit_w - $plate_x}] [expr {$ym - 100}] [expr {$x_spine + 100}] [expr {$ym + 100}]
    }
    metal m4 g [expr {$x_spine - 400}] [expr {[lindex $ys 0] - 100}] [expr {$x_spine + 400}] [expr {[lindex $ys end] + 100}]
    # The g trunk and, right of it, the main vss riser are 4 um wide: the input's series
    # resistance and the return of the Mn sources add straight to the noise figure.
    set x_g [expr {$x_cp + 11 * 200 + 80 + 184 + 700}]
    dict set plan x_g $x_g
    claim m4 [list [expr {$x_g - 400}] -10000000 [expr {$x_g + 400}] 10000000] g
    set x_vss [rfc::track_snap met4 [expr {$x_g + 400 + 300 + 400}] 1]
    dict set plan x_vss $x_vss
    claim m4 [list [expr {$x_vss - 400}] -10000000 [expr {$x_vss + 400}] 10000000] vss
    dict set plan x_n [expr {$x_vss + 400 + 300 + 170}]
    dict set plan cp_units [rfc::lna_schematic::mim_units [rfc::lna_schematic::unit_value $sizing cp_pf]]
    dict set plan cb_units [rfc::lna_schematic::mim_units [rfc::lna_schematic::unit_value $sizing cb_pf]]
    dict set plan rb_um [dict get $sizing rb_length_um]
    dict set plan pb_um [dict get $sizing pb_resistor_um]
    dict set plan cas_um [dict get $sizing cas_resistor_um]
    dict set plan rf_um [dict get $sizing rf_length_um]
    foreach key {rf_hg_segments rf_lg1_segments rf_lg2_segments vcas_pf} {
        dict set plan $key [dict get $sizing $key]
    }

    # The banks are drawn first, so that the rf_out trunk can stand right of them
    set reach [expr {[dict get $plan x_n] + 2 * 300}]
    foreach bank {rf_hg rf_lg1 rf_lg2} {
        set drawn [resistor $bank [dict get $plan rf_um] [dict get $plan ${bank}_segments] parallel]
        dict set plan drawn_$bank $drawn
        lassign [dict get $drawn geometry columns] left right
        incr reach [expr {$right - $left + 60}]
    }
    dict set plan bank_reach [expr {$reach + 300 + 200}]

    set y [bias_tier]
    for {set u 0} {$u < $units} {incr u} {
        set y [unit_tier $u $y]
    }
    set y [bank_tier $y]
    finish
}

# the p or n rows of the bias and the slice switches, each tapped to its channels
proc rfc::lna_layout::bias_rows {type rows x y} {
    set placed [dict create]
    set box {}
    foreach row $rows {
        lassign [rows [list $row] $x $y] here here_box
        set placed [dict merge $placed $here]
        set box [rfc::bbox_union $box $here_box]
        set top 0
        dict for {name device} $here {
            set top [expr {max($top, [lindex [dict get $device d] 0])}]
        }
        set y [expr {$top + [rfc::iu 1.02] + 170}]
    }
    return [list $placed $box]
}

proc rfc::lna_layout::bias_tier {} {
    variable plan
    variable devices
    variable channels
    variable parity
    set x_n [dict get $plan x_n]

    # N GROUP
    # the short devices in the lower row take their columns first, on the even tracks,
    # and the mirror above them finds its columns between theirs
    set gates {bias_invert bias_buffer slice_invert0 slice_invert1 slice_invert2 lg1_invert lg1_buffer lg2_invert lg2_buffer}
    set n_small {ibias_pass ibias_pull mc_replica}
    foreach name $gates {
        lappend n_small ${name}_n
    }
    foreach k {0 1 2} {
        lappend n_small slice_nand${k}_na slice_nand${k}_nb
    }
    set mirrors {{mirror} {sink_replica} {sink_pb}}
    set y0 [channel bottom 0 {{vss 96}}]
    lassign [bias_rows n [list [short_row $n_small] $mirrors] $x_n [expr {$y0 + 550}]] nrows nbox
    set nring [group_ring bias_nfet ptap $nrows $nbox]

    # P GROUP
    set p_small {hb_pull mp_pb cas_source}
    foreach name $gates {
        lappend p_small ${name}_p
    }
    foreach k {0 1 2} {
        lappend p_small slice_nand${k}_pa slice_nand${k}_pb
    }

    # the bias channel holds every net of both groups but the supplies; the mirror's
    # nets take the lowest tracks, so that its columns stay short
    set low {}
    foreach name {mirror sink_replica sink_pb} {
        dict for {term net} [dict get $nrows $name nets] {
            if {$net ni {vss vdd} && $net ni $low} {
                lappend low $net
            }
        }
    }
    set rest {}
    foreach name [concat $n_small $p_small] {
        dict for {term net} [dict get $devices $name] {
            if {$term in {d g s} && $net ni {vss vdd} && $net ni $low && $net ni $rest} {
                lappend rest $net
            }
        }
    }
    foreach net {pb_source cas_bottom vcas hb pb} {
        if {$net ni $low && $net ni $rest} {
            lappend rest $net
        }
    }
    set y1 [expr {[lindex [dict get $nring outer] 3] + 300}]
    set y2 [channel bias $y1 [lmap net [concat $low [lsort $rest]] {list $net}]]
    foreach name [concat $n_small {mirror sink_replica sink_pb}] {
        set placed [dict get $nrows $name]
        set parity [expr {$name in $n_small ? 0 : ""}]
        foreach term {d g s} {
            set net [dict get $placed nets $term]
            to_channel $placed $term [expr {$net eq "vss" ? "bottom" : "bias"}]
        }
    }
    set parity ""
    ring_to_channel $nring vss bottom bottom

    lassign [bias_rows p [list [short_row $p_small]] $x_n [expr {$y2 + 350 + 240}]] prows pbox
    set pring [group_ring bias_pfet nwell $prows $pbox]
    set y3 [expr {[lindex [dict get $pring outer] 3] + 300}]
    set y4 [channel base $y3 {{vdd 64} {vcas} {pg0} {vss 290}}]
    tie_columns $prows vdd base
    foreach name $p_small {
        set placed [dict get $prows $name]
        foreach term {d g s} {
            set net [dict get $placed nets $term]
            set parity [expr {$net eq "vdd" ? "" : 1}]
            to_channel $placed $term [expr {$net eq "vdd" ? "base" : "bias"}]
        }
    }
    set parity ""
    ring_to_channel $pring vdd base top

    # RESISTORS
    # Both stand left of the n group, under the Cp column, where only their own tracks
    # reach: res_cas from the bottom channel up, res_pb down from the base channel.
    set x_res [dict get $plan x_cp]
    set cas [resistor cas [dict get $plan cas_um] 1 series]
    set cas [resistor_at $cas $x_res [expr {[dict get $channels bottom y1] + 200}]]
    to_strap $cas r0 vss bottom
    to_strap $cas r1 cas_bottom bias
    set source [resistor pb [dict get $plan pb_um] 1 series]
    lassign [dict get $source geometry core] - cy0 - cy1
    set source [resistor_at $source [expr {[lindex [dict get $cas bbox] 2] + 400}] [expr {$y3 - 200 - ($cy1 - $cy0)}]]
    to_strap $source r0 pb_source bias
    to_strap $source r1 vdd base
    if {[lindex [dict get $source bbox] 2] + 300 > [lindex [dict get $nring outer] 0]} {
        error "layout: the bias resistors do not fit left of the n group"
    }
    dict set plan bias_right [expr {max([lindex $nbox 2], [lindex $pbox 2])}]
    return $y4
}

# a row of one-finger devices, spaced and reaching out so that each holds its columns
proc rfc::lna_layout::short_row {names} {
    return [lmap name $names {list $name 1000 460}]
}

proc rfc::lna_layout::unit_tier {u y} {
    variable plan
    variable channels
    variable devices
    variable column_pitch
    set units [dict get $plan units]
    set x_n [dict get $plan x_n]
    set x_g [dict get $plan x_g]
    set below [expr {$u == 0 ? "base" : "c[expr {$u - 1}]"}]
    set name c$u
    # room for the ring taps above the channel below
    set y [expr {$y + 200}]

    # NFET GROUP
    # Mn below Mc, x on met1 links between Mn's drain bus and Mc's source bus
    set slice [lindex [dict get $plan unit_slices] $u]
    set nswitch [list [list gc_pass${u}_n] [list hb_pass${u}_n 1000 460] [list gc_pull$u 1000 460]]
    lassign [rows [list [list mn$u] [list mc$u] $nswitch] $x_n [expr {$y + 350}]] nplaced nbox
    set mn [dict get $nplaced mn$u]
    set mc [dict get $nplaced mc$u]
    lassign [dict get $mc s] - lo hi
    for {set x [expr {$lo + 60}]} {$x < $hi} {incr x 952} {
        link $mn $mc $x
    }
    set nring [group_ring unit${u}_nfet ptap $nplaced $nbox]
    gate_plate $mn [expr {$x_g - 350}]
    lassign [dict get $mn gate_top] y_top
    lassign [dict get $mn gate_bottom] y_bottom
    for {set yv [expr {$y_bottom + 40}]} {$yv <= $y_top - 40} {incr yv 120} {
        foreach dx {-300 -160 -20 120 260} {
            rfc::rect via3 [expr {$x_g + $dx}] [expr {$yv - 32}] [expr {$x_g + $dx + 64}] [expr {$yv + 32}]
        }
    }

    # RF_OUT TRUNK
    # between the nfet and pfet groups, so that both drains reach it on short tracks
    if {![dict exists $plan x_r]} {
        set x_r [rfc::track_snap met4 [expr {max([lindex [dict get $nring outer] 2] + 300 + 200, [dict get $plan bank_reach])}] 1]
        dict set plan x_r $x_r
        claim m4 [list [expr {$x_r - 200}] $y [expr {$x_r + 200}] 10000000] rf_out
    }
    set x_r [dict get $plan x_r]

    # RB
    set rb [resistor rb$u [dict get $plan rb_um] 1 series]
    set rb [resistor_at $rb [expr {$x_r + 200 + 300}] [expr {$y + 100}]]

    # PFET GROUP
    # four rows of header, Mp above them; unit 0 also holds both replicas
    set sh_rows {}
    foreach part {a b c d} {
        lappend sh_rows [list [list sh${u}_$part]]
    }
    if {$u == 0} {
        lset sh_rows 0 [list [list sh0_a] [list sh_replica]]
        set mp_row [list [list mp0] [list mp_replica 1400 660]]
    } else {
        set mp_row [list [list mp$u]]
    }
    # the p switches share Mp's row, past its end, so that no column passes under them
    lappend mp_row [list gc_pass${u}_p 1000] [list hb_pass${u}_p 1000 460] [list hb_pull$u 1000 460]
    set x_p [expr {[lindex [dict get $rb bbox] 2] + 300 + 210}]
    lassign [rows [concat $sh_rows [list $mp_row]] $x_p [expr {$y + 350 + 40}]] pplaced pbox
    if {$u == 0} {
        # the header replica shares the headers' vdd bus
        lassign [dict get $pplaced sh0_a s] ys - x0
        lassign [dict get $pplaced sh_replica s] - x1
        rfc::rect m1 $x0 [expr {$ys - 34}] $x1 [expr {$ys + 34}]
    }
    set pring [group_ring unit${u}_pfet nwell $pplaced $pbox]

    # CP AND CB
    set cp [mim cp$u [dict get $plan cp_units] 1 [dict get $plan x_cp] [expr {$y + 200}]]
    claim_mim $cp g pg$u
    if {![dict exists $plan x_cb]} {
        set x_corridor [expr {max([dict get $plan bias_right], [lindex [dict get $pring outer] 2]) + 300}]
        dict set plan x_corridor $x_corridor
        set risers 13
        dict set plan x_cb [expr {$x_corridor + ($risers + 1) * $column_pitch + 2 * 500 + 400}]
    }
    set cb [mim cb$u [dict get $plan cb_units] 8 [dict get $plan x_cb] [expr {$y + 200}]]
    claim_mim $cb sp$u vss
    dict set plan cb_right [lindex [dict get $cb sheet] 2]

    # CHANNEL ABOVE
    set top [expr {max([lindex [dict get $nring outer] 3], [lindex [dict get $pring outer] 3], \
        [lindex [dict get $rb bbox] 3], [lindex [dict get $cp top] 1] + 100, [lindex [dict get $cb top] 1] + 100)}]
    set nets [list [list vdd 64] [list sp$u 290]]
    if {$u == 0} {
        lappend nets sp_replica hb
    }
    # rf_out keeps 1.5 um from its neighbours, because its capacitance costs S11 and gain
    lappend nets hb$u gc$u pb vcas slice_on$slice slice_off$slice [list rf_out 64 300]
    if {$u > 0} {
        set nets [linsert $nets 2 hb]
    }
    if {$u < $units - 1} {
        lappend nets pg[expr {$u + 1}] [list vss 290]
    } else {
        lappend nets [list vss 64] lg1_bank lg2_bank lg1_on lg2_on
    }
    set y_next [channel $name [expr {$top + 300}] $nets]

    # TAPS
    # The well ties first, then each group's top row, whose devices have the least room,
    # then the rows below it, whose columns find their way between the others.
    tie_columns $pplaced vdd $name
    foreach device [list gc_pass${u}_n hb_pass${u}_n gc_pull$u] {
        set placed [dict get $nplaced $device]
        foreach term {d g s} {
            spread $placed $term [expr {[dict get $placed nets $term] eq "vss" ? $below : $name}] 1
        }
    }
    foreach device [list gc_pass${u}_p hb_pass${u}_p hb_pull$u] {
        set placed [dict get $pplaced $device]
        foreach term {d g s} {
            spread $placed $term $name 1
        }
    }
    if {$u == 0} {
        foreach {device term} {mp_replica d mp_replica g mp_replica s sh_replica d sh_replica g} {
            spread [dict get $pplaced $device] $term $name 1
        }
    }
    set mp [dict get $pplaced mp$u]
    spread $mp d $name [expr {max(2, [dict get $devices mp$u fingers] / 8)}]
    # source columns in proportion to the fingers: 8 on Mp's 32, 24 on Mn's 56
    spread $mp s $name [expr {max(2, min(8, [dict get $devices mp$u fingers] / 4))}]
    spread $mp g $below 2
    spread $mc d $name 4
    spread $mc g $name 1
    spread $mn s $below [expr {max(4, min(24, [dict get $devices mn$u fingers] * 3 / 7))}]
    ring_to_channel $nring vss $below bottom
    to_strap $rb r0 pg$u $below
    to_strap $rb r1 pb $name
    foreach part {a b c d} {
        set sh [dict get $pplaced sh${u}_$part]
        spread $sh d $name 3
        spread $sh s $name 3
        spread $sh g $name 1
    }
    ring_to_channel $pring vdd $name top

    # Cp's top plate to the g trunk, its bottom plate down to pg
    lassign [dict get $cp top] tx ty
    metal m4 g [expr {[dict get $plan x_spine] - 400}] [expr {$ty - 400}] [expr {$x_g - 100}] [expr {$ty + 400}]
    dict lappend plan cp_exits $ty
    drop $cp $below pg$u
    # Cb's top plate up to sp, its bottom plate down to vss
    # as a 4 um strap, because Cb's series resistance degenerates Mp at RF
    lassign [dict get $cb top] tx ty
    set y_sp [track_y $name sp$u]
    set sp_half [dict get $channels $name tracks sp$u half]
    metal m4 sp$u [expr {$tx - 400}] [expr {$ty - 60}] [expr {$tx + 400}] [expr {$y_sp + $sp_half}]
    rfc::rect via3 [expr {$tx - 400}] [expr {$y_sp - $sp_half}] [expr {$tx + 400}] [expr {$y_sp + $sp_half}]
    reach $name sp$u [expr {$tx - 400}]
    reach $name sp$u [expr {$tx + 400}]
    drop $cb $below vss
    return $y_next
}

# a met3 drop from a MiM array's bottom plate tab to its track in the channel below
proc rfc::lna_layout::drop {geometry name net} {
    lassign [dict get $geometry bot] bx by
    lassign [dict get $geometry sheet] - sy0
    set y_track [track_y $name $net]
    metal m3 $net [expr {$bx - 60}] [expr {$y_track - 32}] [expr {$bx + 60}] [expr {$sy0 + 10}]
    reach $name $net $bx
}

proc rfc::lna_layout::bank_tier {y} {
    variable plan
    set units [dict get $plan units]
    set below c[expr {$units - 1}]
    set x [dict get $plan x_n]
    set rf_um [dict get $plan rf_um]
    set y [expr {$y + 200}]

    # BANKS AND SWITCHES
    set rf [dict get $plan drawn_rf_hg]
    set rf [resistor_at $rf $x [expr {$y + 200}]]
    set lg1 [dict get $plan drawn_rf_lg1]
    set lg1 [resistor_at $lg1 [expr {[lindex [dict get $rf bbox] 2] + 300}] [expr {$y + 200}]]
    set lg2 [dict get $plan drawn_rf_lg2]
    set lg2 [resistor_at $lg2 [expr {[lindex [dict get $lg1 bbox] 2] + 300}] [expr {$y + 200}]]
    set x_r [dict get $plan x_r]
    if {[lindex [dict get $lg2 bbox] 2] + 300 > $x_r - 200} {
        error "layout: the RF and LG banks reach past the rf_out trunk"
    }
    set x_switch [expr {$x_r + 200 + 300 + 170}]
    lassign [rows {{{lg1_pass_n} {lg2_pass_n 600}}} $x_switch [expr {$y + 350}]] splaced sbox
    set sring [group_ring lg_switches ptap $splaced $sbox]

    set top [expr {max([lindex [dict get $sring outer] 3], [lindex [dict get $rf bbox] 3], \
        [lindex [dict get $lg1 bbox] 3], [lindex [dict get $lg2 bbox] 3])}]
    set y_next [channel top [expr {$top + 300}] {{g 64} {vdd 96}}]

    # TAPS
    # Every bank has g on its top strap, on the channel above; rf_out and the bank nodes
    # are on the channel below, so that g and rf_out stay a tier apart.
    feedback_contact $rf top
    to_strap $rf r0 rf_out $below
    foreach bank {lg1 lg2} {
        set drawn [set $bank]
        to_strap $drawn r1 g top
        to_strap $drawn r0 ${bank}_bank $below
        set switch [dict get $splaced ${bank}_pass_n]
        spread $switch d $below 3
        spread $switch s $below 3
        spread $switch g $below 2
    }
    ring_to_channel $sring vss $below bottom
    return $y_next
}

# CVCAS, RISERS, TRUNKS, TRACKS, RING AND PINS
proc rfc::lna_layout::finish {} {
    variable plan
    variable channels
    variable column_pitch
    variable rings
    variable cell
    set units [dict get $plan units]
    set x_g [dict get $plan x_g]

    # vcas capacitor in the Cb column, beside the bias rows
    set vcas_units [rfc::lna_schematic::mim_units [dict get $plan vcas_pf]]
    set cv [mim cvcas $vcas_units 8 [dict get $plan x_cb] [expr {[dict get $channels bottom y1] + 200}]]
    claim_mim $cv vcas vss
    lassign [dict get $cv top] tx ty
    column vcas $tx $ty [track_y base vcas]
    reach base vcas $tx
    drop $cv bottom vss

    # RISERS
    set unit_channels {}
    for {set u 0} {$u < $units} {incr u} {
        lappend unit_channels c$u
    }
    set last c[expr {$units - 1}]
    set list {}
    foreach k {0 1 2} {
        set names {}
        set u 0
        foreach slice [dict get $plan unit_slices] {
            if {$slice == $k} {
                lappend names c$u
            }
            incr u
        }
        lappend list [list slice_on$k [concat bias $names]] [list slice_off$k [concat bias $names]]
    }
    lappend list [list pb [concat bias $unit_channels]] [list hb [concat bias $unit_channels]] \
        [list vcas [concat bias base $unit_channels]] \
        [list lg1_on [list bias $last]] [list lg2_on [list bias $last]]
    set x [expr {[dict get $plan x_corridor] + $column_pitch}]
    foreach entry $list {
        lassign $entry net names
        riser $net $x $names
        incr x $column_pitch
    }
    incr x 400
    riser vdd $x [concat base $unit_channels top] 100
    incr x 500
    riser vss $x [concat bottom base $unit_channels] 100
    riser vss [dict get $plan x_vss] [concat bottom base $unit_channels] 400

    # TRUNKS
    set x_r [dict get $plan x_r]
    riser rf_out $x_r $unit_channels 200
    set g_low [expr {[dict get $channels base y1]}]
    set g_high [expr {[track_y top g] + 200}]
    reach top g $x_g
    rfc::rect via3 [expr {$x_g - 32}] [expr {[track_y top g] - 32}] [expr {$x_g + 32}] [expr {[track_y top g] + 32}]
    # Cin's top plate joins the first Cp exit above it
    set cin [dict get $plan cin]
    lassign [dict get $cin top] cx cy
    set join ""
    foreach ty [lsort -integer [dict get $plan cp_exits]] {
        if {$ty > $cy + 200} {
            set join $ty
            break
        }
    }
    if {$join eq ""} {
        error "layout: no Cp exit above Cin's top plate"
    }
    metal m4 g [expr {$cx - 60}] [expr {$cy - 60}] [expr {$cx + 60}] [expr {$join + 60}]
    metal m4 g [expr {$cx - 60}] [expr {$join - 60}] [dict get $plan x_cp] [expr {$join + 60}]
    set g_high [expr {max($g_high, $join + 60)}]
    rfc::rect m4 [expr {$x_g - 400}] $g_low [expr {$x_g + 400}] $g_high

    draw_tracks

    # OUTER RING
    select top cell
    set core [box values]
    select clear
    set outer [rfc::ring_around ptap $core]
    set rings [linsert $rings 0 [list outer ptap [dict get $outer outer]]]
    ring_to_channel $outer vss bottom bottom
    dict set plan edge [dict get $outer outer]
}

# PINS
# Every pin is on its layer's routing track at the outer ring's edge, on met3 or met4.
proc rfc::lna_layout::pins {} {
    variable plan
    variable channels
    lassign [dict get $plan edge] ex0 ey0 ex1 ey1
    set index 0
    set ports {}

    # rf_in on met3 at the left edge, from Cin's bottom plate
    set cin [dict get $plan cin]
    lassign [dict get $cin sheet] sx0 sy0 sx1 sy1
    # the wire runs out over the ring to the first met3 track at or past its edge
    set y [rfc::track_snap met3 [expr {($sy0 + $sy1) / 2}] 1]
    set x [rfc::track_snap met3 $ex0 -1]
    metal m3 rf_in [expr {$x - 14}] [expr {$y - 50}] [expr {$sx0 + 100}] [expr {$y + 50}]
    lappend ports [list rf_in m3 $x $y]

    # rf_out on met4 at the top edge: the trunk runs on up through the bank tier
    set x_r [dict get $plan x_r]
    set y_last [track_y c[expr {[dict get $plan units] - 1}] rf_out]
    rfc::rect m4 [expr {$x_r - 200}] $y_last [expr {$x_r + 200}] $ey1
    lappend ports [list rf_out m4 $x_r [rfc::track_snap met4 [expr {$ey1 - 14}] -1]]

    # the control inputs on met4 at the bottom edge, from the bias channel
    set y_pin [rfc::track_snap met4 [expr {$ey0 + 14}] 1]
    set x_lo [expr {[dict get $plan x_n] + 400}]
    set x_hi [dict get $plan x_corridor]
    foreach net {ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0]} {
        set y_track [track_y bias $net]
        set x [free_column $net $x_lo $x_hi $y_track $ey0]
        column $net $x $y_track $ey0 0
        rfc::rect via3 [expr {$x - 32}] [expr {$y_track - 32}] [expr {$x + 32}] [expr {$y_track + 32}]
        reach bias $net $x
        lappend ports [list $net m4 $x $y_pin]
    }

    # supplies on met4, vdd at the top edge and vss at the bottom
    set y_track [track_y top vdd]
    set x [free_column vdd $x_lo $x_hi $y_track $ey1]
    column vdd $x $y_track $ey1 0
    rfc::rect via3 [expr {$x - 32}] [expr {$y_track - 32}] [expr {$x + 32}] [expr {$y_track + 32}]
    reach top vdd $x
    lappend ports [list vdd m4 $x [rfc::track_snap met4 [expr {$ey1 - 14}] -1]]
    # vss leaves on the main riser itself, 4 um wide down to the edge
    set x_vss [dict get $plan x_vss]
    set y_track [track_y bottom vss]
    metal m4 vss [expr {$x_vss - 400}] $ey0 [expr {$x_vss + 400}] $y_track
    lappend ports [list vss m4 $x_vss $y_pin]
    return $ports
}

# Inner nets that benches probe or that units repeat carry labels, so that the extracted
# netlist names them as the schematic does.
proc rfc::lna_layout::net_labels {} {
    variable channels
    set done {}
    dict for {name channel} $channels {
        dict for {net entry} [dict get $channel tracks] {
            if {$net in $done || ![regexp {^(g|pb|vcas|hb|(pg|sp|hb|gc)[0-9]+)$} $net]} continue
            set x [expr {[lindex [lsort -integer [dict get $entry xs]] 0] - 30}]
            set y [dict get $entry y]
            box values [expr {$x - 7}] [expr {$y - 7}] [expr {$x + 7}] [expr {$y + 7}]
            label $net c metal3
            lappend done $net
        }
    }
}

# MAIN
proc rfc::lna_layout::main {} {
    global env
    variable root
    variable cell
    variable rings
    set out [file join $root build]
    if {[info exists env(RFC_OUT)]} {
        set out [file normalize $env(RFC_OUT)]
    }
    set sizing_path [file join $root blocks lna lna.sizing]
    if {[info exists env(RFC_SIZING)]} {
        set sizing_path [file normalize $env(RFC_SIZING)]
    }
    set sizing [rfc::lna_schematic::read_sizing $sizing_path]
    build $sizing
    set ports [pins]
    draw_tracks
    rfc::flatten_into $cell
    net_labels
    set index 1
    foreach port $ports {
        lassign $port net layer x y
        rfc::pin $net $layer $x $y [rfc::iu 0.14] $index
        incr index
    }

    foreach kind {mag lef} {
        file mkdir [file join $out $kind]
    }
    select top cell
    property FIXED_BBOX {}
    select clear
    set here [pwd]
    cd [file join $out lef]
    lef write $cell
    cd [file join $out mag]
    save $cell
    cd $here
    rfc::fix_mag [file join $out mag $cell.mag]
    set text "# Generated by blocks/lna/layout.tcl: the rings of lna.mag, NAME TYPE X0 Y0 X1 Y1 in um.\n"
    foreach ring $rings {
        lassign $ring name type box
        append text "$name $type [join [lmap v $box {format %.3f [rfc::um $v]}]]\n"
    }
    rfc::write_file [file join $out mag $cell.rings] $text
    puts "layout: $cell written, [llength $rings] rings, [llength $ports] pins"
}

if {![info exists ::rfc_lna_layout_no_main]} {
    if {[catch {rfc::lna_layout::main} message]} {
        puts stderr "layout: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}
