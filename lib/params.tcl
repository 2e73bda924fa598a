# PARAMETER CHECKS
# Each generator names its keys here. A dict is checked in full before anything is
# drawn, and a bad one stops the build with a message that names the key.

namespace eval rfc {
    variable keys
    array set keys {
        mos_array {device w l fingers multiplier dummies ring}
        ring_cell {ring width height}
        cc_pair {device w l fingers multiplier dummies ring pattern}
        cascode_mirror {device w l fingers multiplier dummies ring ratio form}
        switch_slices {device w l fingers multiplier dummies ring weights switch_fingers}
        mim_array {device w l fingers multiplier dummies ring}
        res_string {device w l fingers multiplier dummies ring connect}
    }
    variable optional_keys
    array set optional_keys {
        mos_array {process}
        ring_cell {process}
        cc_pair {process}
        cascode_mirror {process}
        switch_slices {process}
        mim_array {process}
        res_string {process}
    }
    variable devices
    array set devices {
        mos_array {nfet_01v8 pfet_01v8}
        cc_pair {nfet_01v8 pfet_01v8}
        cascode_mirror {nfet_01v8 pfet_01v8}
        switch_slices {nfet_01v8 pfet_01v8}
        mim_array {cap_mim_m3_1}
        res_string {res_high_po_0p35}
    }
    variable ring_types {none ptap nwell}
    variable process sky130A
}

proc rfc::fail {generator key message} {
    return -code error -errorcode [list RFC PARAM $key] "$generator: key '$key': $message"
}

proc rfc::is_number {v} {
    return [string is double -strict $v]
}

proc rfc::is_count {v} {
    return [expr {[string is integer -strict $v] && $v >= 0}]
}

proc rfc::check_keys {generator params} {
    variable keys
    variable optional_keys
    if {[catch {dict size $params}]} {
        fail $generator (dict) "not a key-value list: $params"
    }
    foreach key $keys($generator) {
        if {![dict exists $params $key]} {
            fail $generator $key "missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys($generator) && $key ni $optional_keys($generator)} {
            fail $generator $key "unknown key"
        }
    }
    set process sky130A
    if {[dict exists $params process]} {
        set process [dict get $params process]
    }
    if {$process ne $rfc::process} {
        fail $generator process "process $process is not supported, only $rfc::process"
    }
}

proc rfc::check_on_grain {generator key value} {
    if {![is_number $value]} {
        fail $generator $key "'$value' is not a number"
    }
    if {[catch {iu $value}]} {
        fail $generator $key "$value um is off the $rfc::grain um grain"
    }
}

proc rfc::check_mos_array {params} {
    check_mos mos_array $params
    check_extent mos_array $params
}

# the keys that every generator built on MOS arrays shares
proc rfc::check_mos {g params} {
    variable devices
    variable device_min
    variable device_max
    variable ring_types
    check_keys $g $params

    set device [dict get $params device]
    if {$device ni $devices($g)} {
        fail $g device "unknown device '$device', expected one of $devices($g)"
    }
    lassign $device_min($device) wmin lmin
    lassign $device_max($device) wmax lmax
    foreach {key min max} [list w $wmin $wmax l $lmin $lmax] {
        set value [dict get $params $key]
        check_on_grain $g $key $value
        if {$value < $min - 1e-9} {
            fail $g $key "$value um is below the $device minimum of $min um"
        }
        if {$value > $max + 1e-9} {
            fail $g $key "$value um is above the $max um edge of the kit's $device model bins"
        }
    }
    foreach key {fingers multiplier} {
        set value [dict get $params $key]
        if {![is_count $value] || $value < 1} {
            fail $g $key "'$value' is not a positive integer"
        }
    }
    set value [dict get $params dummies]
    if {![is_count $value]} {
        fail $g dummies "'$value' is not a whole number"
    }
    set ring [dict get $params ring]
    if {$ring ni $ring_types} {
        fail $g ring "unknown ring type '$ring', expected one of $ring_types"
    }
    # the ring of a MOS array is its body tie, so it must be of the body's type
    if {$device eq "nfet_01v8" && $ring eq "nwell"} {
        fail $g ring "an nwell ring cannot tie the body of an nfet_01v8 array; use ptap"
    }
    if {$device eq "pfet_01v8" && $ring eq "ptap"} {
        fail $g ring "a ptap ring cannot tie the body of a pfet_01v8 array; use nwell"
    }
}

# Mirrors and resistor strings must end every row in a dummy, as the centroid check asks,
# so a count below 1 is refused here rather than after drawing.
proc rfc::check_end_dummies {g params} {
    set value [dict get $params dummies]
    if {![is_count $value] || $value < 1} {
        fail $g dummies "'$value' is below 1; a [expr {$g eq "res_string" ? "resistor string" : "mirror"}] carries dummies at both ends of every row"
    }
}

proc rfc::check_ring_cell {params} {
    variable ring_types
    set g ring_cell
    check_keys $g $params
    set ring [dict get $params ring]
    if {$ring ni {ptap nwell}} {
        fail $g ring "unknown ring type '$ring', expected ptap or nwell"
    }
    foreach key {width height} {
        set value [dict get $params $key]
        check_on_grain $g $key $value
        if {$value < 1.0} {
            fail $g $key "$value um is below the 1 um inner size of a ring"
        }
    }
    check_extent $g $params
}

proc rfc::check_cc_pair {params} {
    set g cc_pair
    check_mos $g $params
    set pattern [dict get $params pattern]
    if {$pattern ni {abba}} {
        fail $g pattern "unknown pattern '$pattern', expected abba"
    }
    if {[dict get $params fingers] % 2} {
        fail $g fingers "[dict get $params fingers] fingers cannot be split into the two halves of ABBA"
    }
    check_extent $g $params
}

proc rfc::check_cascode_mirror {params} {
    set g cascode_mirror
    check_mos $g $params
    set ratio [dict get $params ratio]
    if {![is_count $ratio] || $ratio < 1} {
        fail $g ratio "'$ratio' is not a positive integer"
    }
    set form [dict get $params form]
    if {$form ni {plain wide}} {
        fail $g form "unknown form '$form', expected plain or wide"
    }
    check_end_dummies $g $params
    check_extent $g $params
}

proc rfc::check_switch_slices {params} {
    set g switch_slices
    check_mos $g $params
    set weights [dict get $params weights]
    if {[catch {llength $weights}] || [llength $weights] == 0} {
        fail $g weights "'$weights' is not a list of weights"
    }
    foreach weight $weights {
        if {![is_count $weight] || $weight < 1} {
            fail $g weights "weight '$weight' is not a positive integer"
        }
    }
    set value [dict get $params switch_fingers]
    if {![is_count $value] || $value < 1} {
        fail $g switch_fingers "'$value' is not a positive integer"
    }
    # the narrower island of a lane is padded with dummies at both ends alike
    if {($value - [dict get $params fingers]) % 2} {
        fail $g switch_fingers "$value and [dict get $params fingers] fingers differ by an odd count"
    }
    check_extent $g $params
}

proc rfc::check_mim_array {params} {
    variable devices
    variable mim_side
    set g mim_array
    check_keys $g $params

    set device [dict get $params device]
    if {$device ni $devices($g)} {
        fail $g device "unknown device '$device', expected one of $devices($g)"
    }
    lassign $mim_side($device) least greatest
    foreach key {w l} {
        set value [dict get $params $key]
        check_on_grain $g $key $value
        if {$value < $least - 1e-9} {
            fail $g $key "$value um is below the $device minimum of $least um"
        }
        if {$value > $greatest + 1e-9} {
            fail $g $key "$value um is above the $device maximum of $greatest um"
        }
    }
    foreach key {fingers multiplier} {
        set value [dict get $params $key]
        if {![is_count $value] || $value < 1} {
            fail $g $key "'$value' is not a positive integer"
        }
    }
    set value [dict get $params dummies]
    if {$value ni {0 1}} {
        fail $g dummies "'$value' is not 0 or 1 (a ring of dummy units or none)"
    }
    set ring [dict get $params ring]
    if {$ring ni {none ptap}} {
        fail $g ring "unknown ring type '$ring', expected none or ptap"
    }
    check_extent $g $params
}

proc rfc::check_res_string {params} {
    variable devices
    variable device_min
    set g res_string
    check_keys $g $params

    set device [dict get $params device]
    if {$device ni $devices($g)} {
        fail $g device "unknown device '$device', expected one of $devices($g)"
    }
    lassign $device_min($device) width lmin
    set w [dict get $params w]
    if {![is_number $w] || abs($w - $width) > 1e-9} {
        fail $g w "'$w' is not the $width um width of $device"
    }
    set l [dict get $params l]
    check_on_grain $g l $l
    if {$l < $lmin - 1e-9} {
        fail $g l "$l um is below the $device minimum of $lmin um"
    }
    # the body is drawn centred on the segment, so half its length must be on the grain
    if {[catch {iu [expr {$l / 2.0}]}]} {
        fail $g l "$l um is not a whole number of [expr {2 * $rfc::grain}] um"
    }
    set value [dict get $params fingers]
    if {![is_count $value] || $value < 1} {
        fail $g fingers "'$value' is not a positive integer"
    }
    set value [dict get $params multiplier]
    if {$value ne "1"} {
        fail $g multiplier "'$value' is not supported; only 1 is, so repeat segments with fingers"
    }
    set value [dict get $params dummies]
    if {![is_count $value]} {
        fail $g dummies "'$value' is not a whole number"
    }
    check_end_dummies $g $params
    set ring [dict get $params ring]
    if {$ring ni {none ptap}} {
        fail $g ring "unknown ring type '$ring', expected none or ptap; the string sits on the substrate"
    }
    set connect [dict get $params connect]
    if {$connect ni {series parallel}} {
        fail $g connect "unknown connection '$connect', expected series or parallel"
    }
    check_extent $g $params
}

# CELL EXTENT
# A cell's two sides are estimated before anything is drawn: the repeated parts (finger
# columns, islands, MiM units, resistor segments) at their pitch, plus an allowance for
# the tap columns, ring, well and routing lines around them. The allowances are upper
# bounds taken from the generators' geometry, and tests/tcl/params.tcl holds every
# estimate against the drawn cell.

namespace eval rfc {
    # x and y allowance in um, per generator, without a ring and with one
    variable extent_allowance
    array set extent_allowance {
        mos_array,none      {2.08 2.65}
        mos_array,ring      {2.52 5.17}
        cc_pair,none        {0.61 7.27}
        cc_pair,ring        {3.13 9.79}
        cascode_mirror,none {0.92 7.33}
        cascode_mirror,ring {3.44 9.85}
        switch_slices,none  {0.61 6.89}
        switch_slices,ring  {3.13 9.41}
        mim_array,none      {1.10 3.20}
        mim_array,ring      {3.26 5.36}
        res_string,none     {2.19 0}
        res_string,ring     {2.52 2.52}
        ring_cell,ring      {1.99 1.99}
    }
}

proc rfc::check_extent {g params} {
    variable cell_side_max
    foreach {side estimate} [extent $g $params] {
        lassign $estimate span key
        if {$span > $cell_side_max + 1e-6} {
            fail $g $key "'[dict get $params $key]' makes the cell about [format %.3f $span] um in $side, above the $cell_side_max um limit on a side"
        }
    }
}

# {x {um key} y {um key}}, the key being the one that the side grows with most
proc rfc::extent {g params} {
    variable extent_allowance
    set kind [expr {$g eq "ring_cell" || [dict get $params ring] ne "none" ? "ring" : "none"}]
    lassign $extent_allowance($g,$kind) mx my
    lassign [extent_$g $params] x xkey y ykey
    return [list x [list [expr {$x + $mx}] $xkey] y [list [expr {$y + $my}] $ykey]]
}

# Names dummies where the dummy columns outnumber the device columns, and otherwise the
# greatest of FACTORS, a list of key and value pairs whose product the device columns
# grow with. Ties go to the first.
proc rfc::extent_key {factors device_columns dummy_columns} {
    if {$dummy_columns > $device_columns} {
        return dummies
    }
    lassign $factors key most
    foreach {other value} [lrange $factors 2 end] {
        if {$value > $most} {
            set key $other
            set most $value
        }
    }
    return $key
}

# diffusion length of a row of COLUMNS fingers
proc rfc::mos_row {columns l} {
    set sd [mos_sd]
    return [expr {$columns * ($l + $sd) + $sd}]
}

# Tap column to tap column of an island of COLUMNS fingers; islands side by side share
# their columns, so their steps add up.
proc rfc::island_step {columns l} {
    lassign [mos_tap_columns 0 [expr {round([mos_row $columns $l] / $rfc::grain)}]] xl xr
    return [um [expr {$xr - $xl}]]
}

proc rfc::extent_mos_array {params} {
    dict with params {}
    set device_columns [expr {$fingers * $multiplier}]
    set dummy_columns [expr {2 * $dummies}]
    set key [extent_key [list fingers $fingers multiplier $multiplier] $device_columns $dummy_columns]
    return [list [mos_row [expr {$device_columns + $dummy_columns}] $l] $key $w w]
}

proc rfc::extent_cc_pair {params} {
    dict with params {}
    set islands [expr {4 * $multiplier}]
    set island [island_step [expr {$fingers / 2 + 2 * $dummies}] $l]
    set key [extent_key [list fingers $fingers multiplier $multiplier] \
        [expr {$islands * $fingers / 2}] [expr {$islands * 2 * $dummies}]]
    return [list [expr {$islands * $island}] $key $w w]
}

proc rfc::extent_cascode_mirror {params} {
    dict with params {}
    set input [expr {$fingers * $multiplier}]
    set output [expr {$input * $ratio}]
    set x [expr {[island_step [expr {$input + 2 * $dummies}] $l] + [island_step [expr {$output + 2 * $dummies}] $l]}]
    set key [extent_key [list fingers $fingers multiplier $multiplier ratio $ratio] \
        [expr {$input + $output}] [expr {4 * $dummies}]]
    return [list $x $key [expr {2 * $w}] w]
}

proc rfc::extent_switch_slices {params} {
    dict with params {}
    set widest [expr {max($fingers, $switch_fingers)}]
    set total 0
    set x 0.0
    foreach weight $weights {
        set x [expr {$x + [island_step [expr {$widest * $multiplier * $weight + 2 * $dummies}] $l]}]
        incr total $weight
    }
    set widest_key [expr {$switch_fingers > $fingers ? "switch_fingers" : "fingers"}]
    set key [extent_key [list $widest_key $widest multiplier $multiplier weights $total] \
        [expr {$widest * $multiplier * $total}] [expr {2 * $dummies * [llength $weights]}]]
    return [list $x $key [expr {2 * $w}] w]
}

proc rfc::extent_mim_array {params} {
    variable mim_gap
    dict with params {}
    set columns [expr {$fingers + 2 * $dummies}]
    set rows [expr {$multiplier + 2 * $dummies}]
    set x [expr {$columns * $w + ($columns - 1) * $mim_gap}]
    set y [expr {$rows * $l + ($rows - 1) * $mim_gap}]
    set xkey [extent_key [list fingers $fingers] $fingers [expr {2 * $dummies}]]
    set ykey [extent_key [list multiplier $multiplier] $multiplier [expr {2 * $dummies}]]
    return [list $x $xkey $y $ykey]
}

proc rfc::extent_res_string {params} {
    variable res_pitch
    variable res_head
    variable res_head_half
    variable res_length_delta
    dict with params {}
    set segments [expr {$fingers + 2 * $dummies}]
    set x [expr {($segments - 1) * $res_pitch + 2 * $res_head_half}]
    set y [expr {$l - $res_length_delta + 2 * $res_head}]
    set key [extent_key [list fingers $fingers] $fingers [expr {2 * $dummies}]]
    return [list $x $key $y l]
}

proc rfc::extent_ring_cell {params} {
    return [list [dict get $params width] width [dict get $params height] height]
}
