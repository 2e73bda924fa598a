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

file delete -force $scratch
puts END
exit 0
