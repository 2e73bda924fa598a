set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group lna_layout_claims
source [file join $root tests lib harness.tcl]
set ::rfc_lna_layout_no_main 1
source [file join $root blocks lna layout.tcl]

namespace eval claims_case {}

proc claims_case::reset {} {
    set rfc::lna_layout::claims {}
    set rfc::lna_layout::claim_bins [dict create]
    set rfc::lna_layout::parity ""
    rfc::new_cell claims_scratch
}

# Claims every shape {layer net x0 y0 x1 y1 ?kind?} in order and returns "ok" or the
# last shape's error. A refused shape before the last is an error of the case itself.
proc claims_case::outcome {shapes} {
    reset
    set last [expr {[llength $shapes] - 1}]
    set index 0
    foreach shape $shapes {
        if {[catch {rfc::lna_layout::metal {*}$shape} message]} {
            if {$index < $last} {
                error "shape $index {$shape} refused before the one under test: $message"
            }
            return $message
        }
        incr index
    }
    return ok
}

proc claims_case::allowed {shapes} {
    set result [outcome $shapes]
    expect {$result eq "ok"} "refused: $result"
}

# a refusal must name the net already claimed and leave the refused shape unclaimed
proc claims_case::refused {shapes} {
    set result [outcome $shapes]
    expect {[string first "comes too near" $result] >= 0} "not refused: $result"
    set other [lindex $shapes end-1 1]
    expect {[string match "*too near $other at *" $result]} "refusal does not name $other: $result"
    set count [llength $rfc::lna_layout::claims]
    expect {$count == [llength $shapes] - 1} "$count claims after the refusal"
}

# free_column's x, or "error: MESSAGE", over the claims of SHAPES
proc claims_case::column_of {shapes parity args} {
    # a far shape goes last, so that every shape of the set-up must be allowed
    outcome [concat $shapes {{m3 setup_end 100000 0 100100 100}}]
    set rfc::lna_layout::parity $parity
    set status [catch {rfc::lna_layout::free_column {*}$args} result]
    set rfc::lna_layout::parity ""
    return [expr {$status ? "error: $result" : $result}]
}

proc claims_case::column_is {expected shapes parity args} {
    set x [column_of $shapes $parity {*}$args]
    expect {$x eq $expected} "free_column returned '$x', expected $expected"
}

# LOADING
# layout.tcl's main would have exited Magic, so the file reaching here shows it did not run
check loads_without_drawing {
    expect {[info procs rfc::lna_layout::metal] ne ""} "metal not defined"
    expect {[info procs rfc::lna_layout::free_column] ne ""} "free_column not defined"
    expect {$rfc::lna_layout::claims eq ""} "claims after loading: $rfc::lna_layout::claims"
    expect {[dict size $rfc::lna_layout::claim_bins] == 0} "claim bins filled on loading"
}

check metal_claims_and_paints {
    claims_case::outcome {{m3 a 0 0 100 100}}
    expect {$rfc::lna_layout::claims eq {{m3 0 0 100 100 a}}} "claims {$rfc::lna_layout::claims}"
    box values 10 10 90 90
    select area m3
    set layers [lindex [what -list] 0]
    expect {"metal3" in $layers} "under the claim: {$layers}"
    select clear
}

# TWO NETS, NARROW SHAPES
# b to the right of a, then above it, at 60 and 59 units
foreach layer {m3 m4} {
    check $layer.gap_x_60_allowed {
        claims_case::allowed [list "$layer a 0 0 100 100" "$layer b 160 0 260 100"]
    }
    check $layer.gap_x_59_refused {
        claims_case::refused [list "$layer a 0 0 100 100" "$layer b 159 0 259 100"]
    }
    check $layer.gap_x_60_allowed_b_first {
        claims_case::allowed [list "$layer b 160 0 260 100" "$layer a 0 0 100 100"]
    }
    check $layer.gap_x_59_refused_b_first {
        claims_case::refused [list "$layer b 159 0 259 100" "$layer a 0 0 100 100"]
    }
    check $layer.gap_y_60_allowed {
        claims_case::allowed [list "$layer a 0 0 100 100" "$layer b 0 160 100 260"]
    }
    check $layer.gap_y_59_refused {
        claims_case::refused [list "$layer a 0 0 100 100" "$layer b 0 159 100 259"]
    }
    check $layer.overlap_refused {
        claims_case::refused [list "$layer a 0 0 100 100" "$layer b 50 50 150 150"]
    }
}

# The test is on boxes grown by the spacing, so a corner 59 units off on both axes is
# refused although it lies 83 units away.
check m3.corner_59_refused {
    claims_case::refused {{m3 a 0 0 100 100} {m3 b 159 159 259 259}}
}

check m3.corner_60_allowed {
    claims_case::allowed {{m3 a 0 0 100 100} {m3 b 160 160 260 260}}
}

# TWO NETS, WIDE SHAPES
foreach layer {m3 m4} {
    check $layer.wide_gap_80_allowed {
        claims_case::allowed [list "$layer a 0 0 700 700" "$layer b 780 0 880 100"]
    }
    check $layer.wide_gap_79_refused {
        claims_case::refused [list "$layer a 0 0 700 700" "$layer b 779 0 879 100"]
    }
    check $layer.wide_gap_80_allowed_narrow_first {
        claims_case::allowed [list "$layer b 780 0 880 100" "$layer a 0 0 700 700"]
    }
    check $layer.wide_gap_79_refused_narrow_first {
        claims_case::refused [list "$layer b 779 0 879 100" "$layer a 0 0 700 700"]
    }
}

check wide_limit_600_is_narrow {
    claims_case::allowed {{m3 a 0 0 600 600} {m3 b 660 0 760 100}}
}

check wide_limit_601_is_wide {
    claims_case::refused {{m3 a 0 0 601 601} {m3 b 661 0 761 100}}
}

check wide_limit_601_is_wide_narrow_first {
    claims_case::refused {{m3 b 661 0 761 100} {m3 a 0 0 601 601}}
}

check wide_one_way_is_narrow {
    claims_case::allowed {{m3 a 0 0 4000 600} {m3 b 0 660 100 760}}
}

check wide_other_way_is_narrow {
    claims_case::allowed {{m3 a 0 0 600 4000} {m3 b 660 0 760 100}}
}

check spacing_in_both_orders {
    set wide {0 0 700 700}
    set narrow {0 0 100 100}
    expect {[rfc::lna_layout::spacing $wide $narrow] == 80} "wide first [rfc::lna_layout::spacing $wide $narrow]"
    expect {[rfc::lna_layout::spacing $narrow $wide] == 80} "wide second [rfc::lna_layout::spacing $narrow $wide]"
    expect {[rfc::lna_layout::spacing $narrow $narrow] == 60} "both narrow [rfc::lna_layout::spacing $narrow $narrow]"
}

# BIN EDGES
# claims sit in 10 um bins of x, and a neighbour across a bin edge must still be seen
check bin_edge_59_refused {
    claims_case::refused {{m3 a 3800 0 3941 100} {m3 b 4000 0 4100 100}}
}

check bin_edge_59_refused_b_first {
    claims_case::refused {{m3 b 4000 0 4100 100} {m3 a 3800 0 3941 100}}
}

check bin_edge_negative_59_refused {
    claims_case::refused {{m4 a -2100 0 -2041 100} {m4 b -1982 0 -1900 100}}
}

check bin_far_apart_allowed {
    claims_case::allowed {{m3 a 0 0 100 100} {m3 b 20000 0 20100 100}}
}

# LAYERS
check layers_m3_over_m4 {
    claims_case::allowed {{m4 a 0 0 100 100} {m3 b 0 0 100 100}}
}

check layers_m4_over_m3 {
    claims_case::allowed {{m3 a 0 0 100 100} {m4 b 0 0 100 100}}
}

# ONE NET
check net_wires_overlap_allowed {
    claims_case::allowed {{m3 a 0 0 100 100} {m3 a 50 50 150 150}}
}

check net_columns_gap_59_refused {
    claims_case::refused {{m4 a 0 0 66 1000 column} {m4 a 125 0 191 1000 column}}
}

check net_columns_gap_59_refused_right_first {
    claims_case::refused {{m4 a 125 0 191 1000 column} {m4 a 0 0 66 1000 column}}
}

check net_columns_gap_60_allowed {
    claims_case::allowed {{m4 a 0 0 66 1000 column} {m4 a 126 0 192 1000 column}}
}

check net_columns_overlap_offset_refused {
    claims_case::refused {{m4 a 0 0 66 1000 column} {m4 a 20 0 86 1000 column}}
}

check net_columns_same_x_allowed {
    claims_case::allowed {{m4 a 0 0 66 1000 column} {m4 a 0 500 66 2000 column}}
}

check net_columns_same_x_abutting_allowed {
    claims_case::allowed {{m4 a 0 0 66 1000 column} {m4 a 0 1000 66 2000 column}}
}

# Two columns of one net at one x that do not meet are two shapes to DRC.
check net_columns_same_x_gap_59_refused {
    claims_case::refused {{m4 a 0 0 66 1000 column} {m4 a 0 1059 66 2000 column}}
}

check net_columns_same_x_gap_60_allowed {
    claims_case::allowed {{m4 a 0 0 66 1000 column} {m4 a 0 1060 66 2000 column}}
}

check net_pads_partly_overlapping_refused {
    claims_case::refused {{m3 a 0 0 100 100 pad} {m3 a 50 0 150 100 pad}}
}

check net_pads_partly_overlapping_refused_right_first {
    claims_case::refused {{m3 a 50 0 150 100 pad} {m3 a 0 0 100 100 pad}}
}

check net_pads_identical_allowed {
    claims_case::allowed {{m3 a 0 0 100 100 pad} {m3 a 0 0 100 100 pad}}
}

check net_pads_gap_59_refused {
    claims_case::refused {{m3 a 0 0 100 100 pad} {m3 a 159 0 259 100 pad}}
}

check net_pads_gap_60_allowed {
    claims_case::allowed {{m3 a 0 0 100 100 pad} {m3 a 160 0 260 100 pad}}
}

check net_column_then_wire_allowed {
    claims_case::allowed {{m4 a 0 0 66 1000 column} {m4 a 80 0 180 100}}
}

check net_wire_then_column_allowed {
    claims_case::allowed {{m4 a 80 0 180 100} {m4 a 0 0 66 1000 column}}
}

check net_pad_then_wire_allowed {
    claims_case::allowed {{m3 a 0 0 100 100 pad} {m3 a 110 0 300 64}}
}

check other_net_column_kind_refused {
    claims_case::refused {{m4 a 0 0 66 1000 column} {m4 b 0 1059 66 2000 column}}
}

# FREE COLUMN
# grid x = 92 + 184 k: 92 276 460 644 828 1012
check free_column.first_in_range {
    claims_case::column_is 276 {} "" a 100 1000 0 1000
}

check free_column.lo_on_grid {
    claims_case::column_is 92 {} "" a 92 1000 0 1000
}

check free_column.lo_past_grid {
    claims_case::column_is 276 {} "" a 93 1000 0 1000
}

check free_column.hi_on_grid {
    claims_case::column_is 276 {} "" a 93 276 0 1000 hi
}

check free_column.hi_short_of_grid {
    claims_case::column_is 460 {} "" a 93 643 0 1000 hi
}

check free_column.skips_other_net_column {
    claims_case::column_is 460 {{m4 b 243 -33 309 1033 column}} "" a 100 1000 0 1000
}

check free_column.other_net_at_60 {
    claims_case::column_is 276 {{m4 b 369 0 435 1000}} "" a 100 1000 0 1000
}

check free_column.other_net_at_59 {
    claims_case::column_is 644 {{m4 b 368 0 434 1000}} "" a 100 1000 0 1000
}

check free_column.skips_other_net_pad {
    claims_case::column_is 460 {{m3 b 200 -40 350 40}} "" a 100 1000 0 1000
}

check free_column.own_column_reused {
    claims_case::column_is 276 {{m4 a 243 -33 309 1033 column}} "" a 100 1000 0 1000
}

check free_column.column_beyond_y_end_ignored {
    claims_case::column_is 276 {{m4 b 243 1094 309 2000}} "" a 100 1000 0 1000
}

check free_column.prefer_hi {
    claims_case::column_is 828 {} "" a 100 1000 0 1000 hi
}

check free_column.prefer_hi_skips_taken {
    claims_case::column_is 644 {{m4 b 795 -33 861 1033 column}} "" a 100 1000 0 1000 hi
}

foreach {parity prefer expected} {0 lo 460 1 lo 276 0 hi 828 1 hi 644} {
    check free_column.parity_${parity}_$prefer {
        claims_case::column_is $expected {} $parity a 100 1000 0 1000 $prefer
    }
}

check free_column.parity_every_pick {
    foreach parity {0 1} {
        foreach lo {0 100 300 500 700} {
            set x [claims_case::column_of {} $parity a $lo [expr {$lo + 1000}] 0 1000]
            expect {[string is integer -strict $x]} "parity $parity from $lo: $x"
            expect {(($x - 92) / 184) % 2 == $parity} "parity $parity from $lo: x $x"
        }
    }
}

check free_column.avoid_89_above {
    claims_case::column_is 460 {} "" a 100 1000 0 1000 lo {365}
}

check free_column.avoid_90_above {
    claims_case::column_is 276 {} "" a 100 1000 0 1000 lo {366}
}

check free_column.avoid_89_below {
    claims_case::column_is 460 {} "" a 100 1000 0 1000 lo {187}
}

check free_column.avoid_90_below {
    claims_case::column_is 276 {} "" a 100 1000 0 1000 lo {186}
}

check free_column.avoid_exact {
    claims_case::column_is 276 {} "" a 100 1000 0 1000 lo {276}
}

check free_column.avoid_several {
    claims_case::column_is 644 {} "" a 100 1000 0 1000 lo {200 276 500}
}

check free_column.none_free_names_net {
    set x [claims_case::column_of {{m4 b 200 -33 330 1033 column}} "" a 200 300 0 1000]
    expect {[string match "error: *no free met4 column for a *" $x]} "returned '$x'"
    expect {[string first b [lindex [regexp -inline {taken by ([^)]*)} $x] 1]] >= 0} "blocking net not named: $x"
}

check free_column.none_of_parity {
    set x [claims_case::column_of {} 1 a 400 500 0 1000]
    expect {[string match "error: *no free met4 column for a *" $x]} "returned '$x'"
}

check free_column.narrow_middle {
    claims_case::column_is 350 {} "" a 300 400 0 1000
}

check free_column.narrow_with_parity_fails {
    set x [claims_case::column_of {} 0 a 300 400 0 1000]
    expect {[string match "error: *no free met4 column for a *" $x]} "returned '$x'"
}

# the middle is a column like any other and must keep clear of the avoided straps
check free_column.middle_honours_avoid {
    set x [claims_case::column_of {} "" a 300 400 0 1000 lo {380}]
    expect {[string match "error: *" $x]} "returned '$x', 30 units from an avoided strap"
}

check clear_of_limits {
    expect {[rfc::lna_layout::clear_of 100 {}]} "empty list"
    expect {[rfc::lna_layout::clear_of 100 {100}]} "at the strap"
    expect {![rfc::lna_layout::clear_of 100 {189}]} "89 above"
    expect {[rfc::lna_layout::clear_of 100 {190}]} "90 above"
    expect {![rfc::lna_layout::clear_of 100 {11}]} "89 below"
    expect {[rfc::lna_layout::clear_of 100 {10}]} "90 below"
}

# GARBLED INPUT
check garbled_coordinate {
    set result [claims_case::outcome {{m3 a 0 0 x 100}}]
    expect {$result ne "ok"} "a non-numeric x1 was claimed"
    expect {$rfc::lna_layout::claims eq ""} "claims after the error: $rfc::lna_layout::claims"
}

check garbled_coordinate_next_to_claim {
    set result [claims_case::outcome {{m3 a 0 0 100 100} {m3 b 150 0 250 y}}]
    expect {$result ne "ok"} "a non-numeric y1 was claimed"
}

check missing_coordinate {
    expect {[catch {rfc::lna_layout::metal m3 a 0 0 100}]} "four-argument metal accepted"
}

check empty_box {
    set result [claims_case::outcome {{m3 a 100 0 100 100}}]
    expect {$result ne "ok"} "a box of zero width was drawn"
}

check inverted_box {
    set result [claims_case::outcome {{m3 a 100 0 0 100}}]
    expect {$result ne "ok"} "a box with x1 < x0 was drawn"
}

check garbled_free_column_range {
    set x [claims_case::column_of {} "" a low 1000 0 1000]
    expect {[string match "error: *" $x]} "returned '$x'"
}

puts END
exit 0
