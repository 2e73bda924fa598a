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

proc expect_rejected {name generator params key} {
    check $name {
        set dir [fresh_dir]
        expect {[catch {build_into $name $generator $params $dir} message]} "accepted $params"
        expect {[string first "key '$key'" $message] >= 0} "message does not name key '$key': $message"
        set written [files_under $dir]
        expect {$written eq ""} "views written: $written"
    }
}

proc expect_drawn {name generator params} {
    check $name {
        set dir [fresh_dir]
        build_into $name $generator $params $dir
        foreach {sub ext} {mag mag spice spice lef lef sym sym} {
            set path [file join $dir $sub $name.$ext]
            expect {[file exists $path] && [file size $path] > 0} "no $sub view"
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
expect_drawn slices_smallest switch_slices $slices
expect_drawn slices_one_ring switch_slices [dict replace $slices weights 1 ring ptap switch_fingers 4]
expect_drawn mim_min mim_array [dict replace $mim w 2 l 2 fingers 1]
expect_drawn mim_max mim_array [dict replace $mim w 30 l 30 fingers 1]
expect_drawn mim_dummies_ring mim_array [dict replace $mim w 2 l 2 fingers 1 dummies 1 ring ptap]
expect_drawn string_l_min res_string [dict replace $string l 0.51]
expect_drawn string_one_bare res_string [dict replace $string fingers 1 dummies 0 ring none]
expect_drawn string_even_no_ring res_string [dict replace $string fingers 4 ring none]
expect_drawn string_parallel res_string [dict replace $string connect parallel dummies 2 l 2.01]

file delete -force $scratch
puts END
exit 0
