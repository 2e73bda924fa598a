set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group params
source [file join $root tests lib harness.tcl]
source [file join $root lib rfcells.tcl]

set scratch [file join /tmp rfc-params-[pid]]
set serial 0
proc fresh_dir {} {
    global scratch serial
    set dir [file join $scratch [incr serial]]
    file mkdir $dir
    return $dir
}

proc files_under {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# views are written only when the generator returns, as in the build driver
proc build_into {name generator params dir} {
    set info [rfc::$generator $name $params]
    rfc::write_views $name $info $dir
}

# PHRASE, where given, tells which of a key's bounds was met
proc expect_rejected {name generator params key {phrase ""}} {
    check $name {
        set dir [fresh_dir]
        expect {[catch {build_into $name $generator $params $dir} message]} "accepted $params"
        expect {[string first "key '$key'" $message] >= 0} "message does not name key '$key': $message"
        if {$phrase ne ""} {
            expect {[string first $phrase $message] >= 0} "message does not say '$phrase': $message"
        }
        set written [files_under $dir]
        expect {$written eq ""} "views written: $written"
    }
}

# sides of the loaded cell in um
proc cell_size {name} {
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [rfc::um [expr {$x1 - $x0}]] [rfc::um [expr {$y1 - $y0}]]]
}

# Every drawn cell also holds the extent estimate to its drawn sides: never below them,
# and at most 3 um above.
proc expect_drawn {name generator params} {
    check $name {
        set dir [fresh_dir]
        build_into $name $generator $params $dir
        foreach {sub ext} {mag mag spice spice lef lef sym sym} {
            set path [file join $dir $sub $name.$ext]
            expect {[file exists $path] && [file size $path] > 0} "no $sub view"
        }
        lassign [cell_size $name] x y
        lassign [rfc::extent $generator $params] - estimate_x - estimate_y
        foreach side {x y} {
            set drawn [set $side]
            set estimate [lindex [set estimate_$side] 0]
            expect {$drawn <= $rfc::cell_side_max} "$drawn um in $side, above the limit"
            expect {$estimate >= $drawn - 1e-6} "estimate $estimate um below the drawn $drawn um in $side"
            expect {$estimate <= $drawn + 3.0} "estimate $estimate um more than 3 um above the drawn $drawn um in $side"
        }
    }
}

set mos {device nfet_01v8 w 2 l 0.5 fingers 2 multiplier 1 dummies 1 ring none}
set ring {ring ptap width 4 height 3}

# MOS ARRAY, REJECTED
expect_rejected mos_missing_key mos_array [dict remove $mos l] l
expect_rejected mos_unknown_key mos_array [dict merge $mos {spacing 1}] spacing
expect_rejected mos_unknown_device mos_array [dict replace $mos device nfet_g5v0d10v5] device
expect_rejected mos_w_below_min mos_array [dict replace $mos w 0.415] w
expect_rejected mos_l_below_min mos_array [dict replace $mos l 0.145] l
expect_rejected mos_fingers_zero mos_array [dict replace $mos fingers 0] fingers
expect_rejected mos_fingers_fraction mos_array [dict replace $mos fingers 2.5] fingers
expect_rejected mos_fingers_negative mos_array [dict replace $mos fingers -1] fingers
expect_rejected mos_unknown_ring mos_array [dict replace $mos ring square] ring
expect_rejected mos_process_nokit mos_array [dict merge $mos {process nokit}] process

# RING CELL, REJECTED
expect_rejected ring_missing_key ring_cell [dict remove $ring height] height
expect_rejected ring_unknown_ring ring_cell [dict replace $ring ring square] ring
expect_rejected ring_process_nokit ring_cell [dict merge $ring {process nokit}] process

# PAIR, MIRROR AND SLICES, REJECTED
set pair {device nfet_01v8 w 1 l 0.15 fingers 2 multiplier 1 dummies 1 ring none pattern abba}
set mirror {device pfet_01v8 w 1 l 0.15 fingers 1 multiplier 1 dummies 1 ring none ratio 2 form wide}
set slices {device nfet_01v8 w 1 l 0.15 fingers 2 multiplier 1 dummies 1 ring none weights {1 2} switch_fingers 2}
expect_rejected pair_odd_fingers cc_pair [dict replace $pair fingers 3] fingers
expect_rejected pair_unknown_pattern cc_pair [dict replace $pair pattern abab] pattern
expect_rejected pair_missing_pattern cc_pair [dict remove $pair pattern] pattern
expect_rejected pair_ring_type cc_pair [dict replace $pair ring nwell] ring
expect_rejected mirror_ratio_zero cascode_mirror [dict replace $mirror ratio 0] ratio
expect_rejected mirror_ratio_fraction cascode_mirror [dict replace $mirror ratio 1.5] ratio
expect_rejected mirror_unknown_form cascode_mirror [dict replace $mirror form folded] form
expect_rejected mirror_process_nokit cascode_mirror [dict merge $mirror {process nokit}] process
expect_rejected mirror_no_dummies cascode_mirror [dict replace $mirror dummies 0] dummies "both ends"
expect_rejected mirror_no_dummies_plain cascode_mirror [dict replace $mirror dummies 0 form plain ratio 4 ring nwell] dummies "both ends"
expect_rejected mirror_dummies_negative cascode_mirror [dict replace $mirror dummies -1] dummies
expect_rejected mirror_dummies_fraction cascode_mirror [dict replace $mirror dummies 1.5] dummies
expect_rejected slices_no_weights switch_slices [dict replace $slices weights {}] weights
expect_rejected slices_weight_zero switch_slices [dict replace $slices weights {1 0}] weights
expect_rejected slices_weight_garbled switch_slices [dict replace $slices weights "\{1"] weights
expect_rejected slices_odd_difference switch_slices [dict replace $slices switch_fingers 1] switch_fingers
expect_rejected slices_unknown_key switch_slices [dict merge $slices {header pfet}] header

# MIM ARRAY, REJECTED
set mim {device cap_mim_m3_1 w 4 l 4 fingers 2 multiplier 1 dummies 0 ring none}
expect_rejected mim_missing_key mim_array [dict remove $mim multiplier] multiplier
expect_rejected mim_unknown_key mim_array [dict merge $mim {coverage 60}] coverage
expect_rejected mim_unknown_device mim_array [dict replace $mim device cap_mim_m3_2] device
expect_rejected mim_mos_device mim_array [dict replace $mim device nfet_01v8] device
expect_rejected mim_w_below_min mim_array [dict replace $mim w 1.995] w
expect_rejected mim_l_below_min mim_array [dict replace $mim l 1.995] l
expect_rejected mim_w_above_max mim_array [dict replace $mim w 30.005] w
expect_rejected mim_l_above_max mim_array [dict replace $mim l 30.005] l
expect_rejected mim_w_off_grain mim_array [dict replace $mim w 4.002] w
expect_rejected mim_w_garbled mim_array [dict replace $mim w 4um] w
expect_rejected mim_fingers_zero mim_array [dict replace $mim fingers 0] fingers
expect_rejected mim_multiplier_zero mim_array [dict replace $mim multiplier 0] multiplier
expect_rejected mim_multiplier_fraction mim_array [dict replace $mim multiplier 1.5] multiplier
expect_rejected mim_dummies_two mim_array [dict replace $mim dummies 2] dummies
expect_rejected mim_dummies_negative mim_array [dict replace $mim dummies -1] dummies
expect_rejected mim_ring_nwell mim_array [dict replace $mim ring nwell] ring
expect_rejected mim_process_nokit mim_array [dict merge $mim {process nokit}] process
# RESISTOR STRING, REJECTED
set string {device res_high_po_0p35 w 0.35 l 2 fingers 3 multiplier 1 dummies 1 ring ptap connect series}
expect_rejected string_unknown_device res_string [dict replace $string device res_high_po_0p69] device
expect_rejected string_mos_device res_string [dict replace $string device nfet_01v8] device
expect_rejected string_w_wider res_string [dict replace $string w 0.355] w
expect_rejected string_w_narrower res_string [dict replace $string w 0.345] w
expect_rejected string_l_below_min res_string [dict replace $string l 0.5] l
expect_rejected string_l_half_grain res_string [dict replace $string l 2.005] l
expect_rejected string_fingers_zero res_string [dict replace $string fingers 0] fingers
expect_rejected string_multiplier_two res_string [dict replace $string multiplier 2] multiplier
expect_rejected string_dummies_fraction res_string [dict replace $string dummies 0.5] dummies
expect_rejected string_dummies_one_half res_string [dict replace $string dummies 1.5] dummies
expect_rejected string_dummies_negative res_string [dict replace $string dummies -1] dummies
expect_rejected string_no_dummies res_string [dict replace $string dummies 0] dummies "both ends"
expect_rejected string_no_dummies_parallel res_string [dict replace $string dummies 0 connect parallel] dummies "both ends"
expect_rejected string_one_bare res_string [dict replace $string fingers 1 dummies 0 ring none] dummies "both ends"
expect_rejected string_ring_nwell res_string [dict replace $string ring nwell] ring
expect_rejected string_unknown_connect res_string [dict replace $string connect ladder] connect
expect_rejected string_missing_connect res_string [dict remove $string connect] connect
expect_rejected string_process_nokit res_string [dict merge $string {process nokit}] process

# JUST INSIDE THE LIMITS
expect_drawn mos_w_min mos_array [dict replace $mos w 0.42]
expect_drawn mos_l_min mos_array [dict replace $mos l 0.15]
expect_drawn mos_fingers_one mos_array [dict replace $mos fingers 1]
expect_drawn mos_no_dummies mos_array [dict replace $mos dummies 0]
set smallest {w 0.42 l 0.15 fingers 1 multiplier 1 dummies 0}
expect_drawn mos_min_ring_none mos_array [dict merge $smallest {device nfet_01v8 ring none}]
expect_drawn mos_min_ring_ptap mos_array [dict merge $smallest {device nfet_01v8 ring ptap}]
expect_drawn mos_min_ring_nwell mos_array [dict merge $smallest {device pfet_01v8 ring nwell}]
expect_drawn ring_min ring_cell {ring ptap width 1 height 1}
expect_drawn pair_smallest cc_pair $pair
expect_drawn pair_ring cc_pair [dict replace $pair ring ptap multiplier 2]
expect_drawn mirror_wide cascode_mirror $mirror
expect_drawn mirror_plain_ring cascode_mirror [dict replace $mirror form plain ratio 1 ring nwell]
expect_drawn mirror_one_dummy_plain cascode_mirror [dict replace $mirror form plain ratio 4 ring nwell]
expect_drawn slices_smallest switch_slices $slices
expect_drawn slices_one_ring switch_slices [dict replace $slices weights 1 ring ptap switch_fingers 4]
expect_drawn mim_min mim_array [dict replace $mim w 2 l 2 fingers 1]
expect_drawn mim_max mim_array [dict replace $mim w 30 l 30 fingers 1]
expect_drawn mim_dummies_ring mim_array [dict replace $mim w 2 l 2 fingers 1 dummies 1 ring ptap]
expect_drawn string_l_min res_string [dict replace $string l 0.51]
expect_drawn string_one_dummy_bare res_string [dict replace $string fingers 1 dummies 1 ring none]
expect_drawn string_one_dummy_parallel res_string [dict replace $string dummies 1 connect parallel]
expect_drawn string_even_no_ring res_string [dict replace $string fingers 4 ring none]
expect_drawn string_parallel res_string [dict replace $string connect parallel dummies 2 l 2.01]

# MODEL BINS
# The stated bounds against the kit's own bins: the least and greatest edges over every
# bin of the device's model.
check kit_bins {
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set text [read_text $path]
    foreach device {nfet_01v8 pfet_01v8} {
        expect {[regexp -indices "\\.subckt\\s+sky130_fd_pr__${device}\\s" $text start]} "no subcircuit of $device in $path"
        set end [string first .ends $text [lindex $start 1]]
        set block [string range $text [lindex $start 0] $end]
        set edges [dict create]
        foreach key {lmin lmax wmin wmax} {
            set values [lmap {- value} [regexp -all -inline "\\m$key\\s*=\\s*(\\S+)" $block] {expr {$value * 1e6}}]
            expect {[llength $values] > 0} "no $key in the bins of $device"
            dict set edges $key [lsort -real $values]
        }
        lassign $rfc::device_min($device) wmin lmin
        lassign $rfc::device_max($device) wmax lmax
        expect {abs([lindex [dict get $edges wmin] 0] - $wmin) < 1e-6} "least wmin [lindex [dict get $edges wmin] 0] um, stated $wmin"
        expect {abs([lindex [dict get $edges lmin] 0] - $lmin) < 1e-6} "least lmin [lindex [dict get $edges lmin] 0] um, stated $lmin"
        expect {abs([lindex [dict get $edges wmax] end] - $wmax) < 1e-6} "greatest wmax [lindex [dict get $edges wmax] end] um, stated $wmax"
        expect {abs([lindex [dict get $edges lmax] end] - $lmax) < 1e-6} "greatest lmax [lindex [dict get $edges lmax] end] um, stated $lmax"
    }
}

# UPPER BOUNDS
# Counts are taken at l 20 um, where few fingers reach the 1000 um side. Each bound has
# a case just inside it, which is drawn, and one just past it, which is rejected.
set bins "model bins"
set side "limit on a side"
proc expect_bound {name generator params key inside past} {
    global side
    expect_drawn ${name}_inside $generator [dict replace $params $key $inside]
    expect_rejected ${name}_past $generator [dict replace $params $key $past] $key $side
}

# MOS ARRAY, BOUNDS
set long {device nfet_01v8 w 2 l 20 fingers 1 multiplier 1 dummies 0 ring none}
expect_rejected bound_mos_w_past_bin mos_array [dict replace $mos w 1010.005] w $bins
expect_rejected bound_mos_w_at_bin mos_array [dict replace $mos w 1010] w $side
expect_rejected bound_mos_l_past_bin mos_array [dict replace $mos l 20.205] l $bins
expect_drawn bound_mos_l_at_bin mos_array [dict replace $mos l 20.2 fingers 1]
expect_bound bound_mos_w mos_array $long w 997.35 997.355
expect_bound bound_mos_w_ring mos_array [dict replace $long ring ptap] w 994.83 994.835
expect_bound bound_mos_fingers mos_array $long fingers 49 50
expect_bound bound_mos_multiplier mos_array $long multiplier 49 50
expect_bound bound_mos_dummies mos_array $long dummies 24 25
expect_rejected bound_mos_fingers_over_multiplier mos_array [dict replace $long fingers 25 multiplier 2] fingers $side
expect_rejected bound_mos_multiplier_over_fingers mos_array [dict replace $long fingers 2 multiplier 25] multiplier $side
expect_rejected bound_mos_fingers_over_dummies mos_array [dict replace $long fingers 48 dummies 1] fingers $side
expect_rejected bound_mos_garbled_w_inf mos_array [dict replace $mos w Inf] w
expect_rejected bound_mos_garbled_l_nan mos_array [dict replace $mos l NaN] l

# PAIR, MIRROR AND SLICES, BOUNDS
foreach {generator base} [list cc_pair $pair cascode_mirror $mirror switch_slices $slices] {
    expect_rejected bound_${generator}_w_past_bin $generator [dict replace $base w 1010.005] w $bins
    expect_rejected bound_${generator}_w_at_bin $generator [dict replace $base w 1010] w $side
    expect_rejected bound_${generator}_l_past_bin $generator [dict replace $base l 20.205] l $bins
    expect_drawn bound_${generator}_l_at_bin $generator [dict replace $base l 20.2]
}

set long_pair [dict merge $long {fingers 2 pattern abba}]
expect_bound bound_pair_w cc_pair $long_pair w 992.73 992.735
expect_bound bound_pair_fingers cc_pair $long_pair fingers 24 26
expect_bound bound_pair_multiplier cc_pair $long_pair multiplier 11 12
expect_bound bound_pair_dummies cc_pair $long_pair dummies 5 6
expect_rejected bound_pair_multiplier_over_fingers cc_pair [dict replace $long_pair fingers 4 multiplier 6] multiplier $side
expect_rejected bound_pair_fingers_over_multiplier cc_pair [dict replace $long_pair fingers 14 multiplier 2] fingers $side

set long_mirror [dict merge $long {dummies 1 ratio 1 form wide}]
expect_bound bound_mirror_w cascode_mirror $long_mirror w 496.335 496.34
expect_bound bound_mirror_fingers cascode_mirror $long_mirror fingers 22 23
expect_bound bound_mirror_multiplier cascode_mirror $long_mirror multiplier 22 23
expect_bound bound_mirror_ratio cascode_mirror [dict replace $long_mirror form plain] ratio 44 45
expect_bound bound_mirror_dummies cascode_mirror $long_mirror dummies 11 12
expect_rejected bound_mirror_ratio_over_fingers cascode_mirror [dict replace $long_mirror fingers 2 ratio 24] ratio $side
expect_rejected bound_mirror_fingers_over_ratio cascode_mirror [dict replace $long_mirror fingers 17 ratio 2] fingers $side

set long_slices [dict merge $long {weights 1 switch_fingers 1}]
expect_bound bound_slices_w switch_slices $long_slices w 496.555 496.56
expect_bound bound_slices_fingers switch_slices $long_slices fingers 49 51
expect_bound bound_slices_switch_fingers switch_slices $long_slices switch_fingers 49 51
expect_bound bound_slices_multiplier switch_slices $long_slices multiplier 49 50
expect_bound bound_slices_weights switch_slices $long_slices weights {24 24} {25 25}
expect_bound bound_slices_dummies switch_slices $long_slices dummies 24 25

# MIM ARRAY, STRING AND RING, BOUNDS
set wide_mim {device cap_mim_m3_1 w 30 l 30 fingers 1 multiplier 1 dummies 0 ring none}
expect_bound bound_mim_fingers mim_array $wide_mim fingers 32 33
expect_bound bound_mim_multiplier mim_array $wide_mim multiplier 31 32
expect_bound bound_mim_fingers_ring mim_array [dict replace $wide_mim dummies 1 ring ptap] fingers 29 30

set long_string {device res_high_po_0p35 w 0.35 l 2 fingers 1 multiplier 1 dummies 1 ring none connect series}
expect_bound bound_string_fingers res_string $long_string fingers 1200 1201
expect_bound bound_string_dummies res_string $long_string dummies 600 601
expect_rejected bound_string_fingers_over_dummies res_string [dict replace $long_string fingers 603 dummies 300] fingers $side
expect_bound bound_string_l res_string $long_string l 995.84 995.85
expect_bound bound_string_l_ring res_string [dict replace $long_string ring ptap] l 993.32 993.33
expect_drawn string_parallel_one res_string [dict replace $long_string connect parallel]
expect_drawn string_parallel_one_dummies res_string [dict replace $long_string connect parallel dummies 2 ring ptap]

expect_bound bound_ring_width ring_cell {ring ptap width 1 height 1} width 998.01 998.015
expect_bound bound_ring_height ring_cell {ring nwell width 1 height 1} height 998.01 998.015

# MUTATION SURVIVORS
# Dicts that an earlier random mutation of the catalogue got past the checks.
expect_rejected survivor_pair_w cc_pair {device nfet_01v8 w 100000 l 1 fingers 20 multiplier 1 dummies 1 ring ptap pattern abba} w $bins
expect_rejected survivor_mos_fingers mos_array [dict replace $mos fingers 100000] fingers $side

# CATALOGUE
# every shipped cell against its extent estimate
source [file join $root catalogue primitives.tcl]
foreach entry $rfc_catalogue {
    lassign $entry name generator params
    expect_drawn $name $generator $params
}

file delete -force $scratch
puts END
exit 0
