set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group block_rings
source [file join $root tests lib harness.tcl]
source [file join $root tests lib block_check.tcl]
source [file join $root lib rfcells.tcl]
source [file join $root tests cases block_ring_cases.tcl]
set rfc_check_no_main 1
source [file join $root lib checks ring.tcl]

set scratch [file join /tmp rfc-block-rings-[pid]]
file delete -force $scratch
file mkdir $scratch

# PROCS ALONE
check reads_rings {
    set path [file join $scratch parse.rings]
    write_text $path "  # comment\n\nouter ptap -1.5 -2 30.25 12\nbias_nfet nwell 0 0 1 1\n"
    set rings [rfc::check::read_rings $path]
    expect {$rings eq {{outer ptap {-1.5 -2 30.25 12}} {bias_nfet nwell {0 0 1 1}}}} "read {$rings}"
}

check refuses_exponent {
    set path [file join $scratch exponent.rings]
    write_text $path "outer ptap 0 0 1e2 10\n"
    expect {[catch {rfc::check::read_rings $path} message]} "1e2 accepted"
    expect {[string first "is not NAME TYPE" $message] >= 0} "message '$message'"
}

check refuses_no_rings {
    set path [file join $scratch comments.rings]
    write_text $path "# only a comment\n"
    expect {[catch {rfc::check::read_rings $path} message]} "a file without rings accepted"
    expect {[string first "no rings listed" $message] >= 0} "message '$message'"
}

check union_of_overlaps {
    set rects [rfc::check::strip_rects [rfc::check::strips {{0 0 10 4} {5 2 15 6} {0 4 10 6}}]]
    expect {[lsort $rects] eq [lsort {{0 0 10 2} {0 2 15 6}}]} "union {$rects}"
}

check intersection_of_strips {
    set both [rfc::check::strip_rects [rfc::check::strips_and \
        [rfc::check::strips {{0 0 10 10}}] [rfc::check::strips {{8 -5 20 3} {-3 6 2 12}}]]]
    expect {[lsort $both] eq [lsort {{8 0 10 3} {0 6 2 10}}]} "intersection {$both}"
}

check merged_boxes {
    set boxes [rfc::check::merged_boxes {{20 0 30 10} {0 0 10 10} {10 10 12 12} {40 0 41 1}}]
    expect {[lsort $boxes] eq [lsort {{0 0 12 12} {20 0 30 10} {40 0 41 1}}]} "boxes {$boxes}"
}

# DRAWN BLOCKS
set drawn_cases {
    good          {}
    side_deleted  {erase unit0_nfet}
    pitch_over    {pitch 0.405}
    pitch_under   {pitch 0.395}
    outer_open    {erase outer}
    stray_nmos    {extra nfet at stray}
    pmos_in_ptap  {extra pfet at in_ptap}
    nmos_in_nwell {extra nfet at in_nwell well band}
    beyond_outer  {extra nfet at beyond}
}
set drawn [dict create]
foreach {name options} $drawn_cases {
    check draw.$name {
        set result [block_case::draw $name $options $scratch]
        dict set drawn $name $result
        write_text [file join $scratch $name.rings] [block_case::rings_text [dict get $result rings]]
    }
}

# RINGS FILES
# each beside a copy of the good block's layout
set file_cases {
    rings_junk          junk
    rings_unknown_type  type
    rings_outer_second  swap
    rings_no_outer      no_outer
    rings_duplicate     duplicate
    rings_empty_box     empty
    rings_outer_nwell   outer_nwell
    box_off_grid        off_grid
    box_misplaced       misplaced
}
check write_rings_files {
    set good [read_text [file join $scratch good.mag]]
    set rings [dict get $drawn good rings]
    foreach {name change} $file_cases {
        write_text [file join $scratch $name.mag] $good
        write_text [file join $scratch $name.rings] [block_case::changed_rings $rings $change]
    }
    write_text [file join $scratch rings_missing.mag] $good
    write_text [file join $scratch rings_empty.mag] $good
    write_text [file join $scratch rings_empty.rings] "# no rings\n"
    file copy -force [file join $scratch good.rings] [file join $scratch mag_missing.rings]
}

# EXPECTED LINES
# case, count line {checked failed}, then ring, verdict and a piece of its text for
# each line looked at; a ring of "-" is the block's own line
set expected {
    good               {3 0} {outer ok "8 MOS devices in group rings" unit0_nfet ok "largest gap 0.400 um" unit0_pfet ok "nwell ring closed in tap, li and met1"}
    side_deleted       {3 1} {unit0_nfet FAIL "tap: the ring is open" outer ok "8 MOS devices" unit0_pfet ok "nwell ring closed"}
    pitch_over         {3 1} {unit0_nfet FAIL "contacts 0.405 um apart along the ring, more than the 0.400 um pitch" outer ok "ptap ring closed"}
    pitch_under        {3 0} {unit0_nfet ok "largest gap 0.395 um"}
    outer_open         {3 1} {outer FAIL "tap: the ring is open" unit0_nfet ok "ptap ring closed" unit0_pfet ok "nwell ring closed"}
    stray_nmos         {3 1} {outer FAIL "lies in no ptap group ring" unit0_nfet ok "ptap ring closed" unit0_pfet ok "nwell ring closed"}
    pmos_in_ptap       {3 1} {outer FAIL "pmos device at" outer FAIL "lies in no nwell group ring" unit0_nfet ok "ptap ring closed"}
    nmos_in_nwell      {3 1} {outer FAIL "nmos device at" outer FAIL "lies in no ptap group ring" unit0_pfet ok "nwell ring closed"}
    beyond_outer       {3 1} {outer FAIL "tap: a device at" outer FAIL "lies outside the ring" outer FAIL "lies in no ptap group ring"}
    rings_missing      {0 1} {- FAIL "no file" - FAIL "rings_missing.rings"}
    rings_empty        {0 1} {- FAIL "no rings listed"}
    rings_junk         {0 1} {- FAIL "'ring unit0_nfet ptap is here' is not NAME TYPE X0 Y0 X1 Y1"}
    rings_unknown_type {0 1} {- FAIL "unknown ring type 'pwell'"}
    rings_outer_second {0 1} {- FAIL "the first ring is unit0_nfet, not outer"}
    rings_no_outer     {0 1} {- FAIL "the first ring is unit0_nfet, not outer"}
    rings_duplicate    {0 1} {- FAIL "a second ring named unit0_nfet"}
    rings_empty_box    {0 1} {- FAIL "ring unit0_nfet has an empty box"}
    rings_outer_nwell  {0 1} {- FAIL "the outer ring is nwell, not ptap"}
    box_off_grid       {0 1} {- FAIL "ring unit0_nfet: -1.394 um is not a whole number of 0.005 um units"}
    box_misplaced      {3 2} {unit0_pfet FAIL "no nsubdiff where the nwell ring should be" outer FAIL "pmos device at"}
    mag_missing        {0 1} {- FAIL "no file" - FAIL "mag_missing.mag"}
}

set runs [dict create]
foreach {name count lines} $expected {
    check $name {
        set run [run_block_check ring $name $scratch]
        dict set runs $name $run
        lassign $count checked failed
        expect {[dict get $run count] eq $count} "count line {[dict get $run count]}, expected {$count}"
        expect {[dict get $run status] == ($failed > 0)} "exit status [dict get $run status] with $failed failed"
        expect {[llength [dict get $run lines]] == max($checked, 1)} "[llength [dict get $run lines]] lines for $checked rings"
        foreach {ring verdict fragment} $lines {
            set what [expr {$ring eq "-" ? $name : "$name/$ring"}]
            set line [block_line $run ring $what]
            expect {$line ne ""} "no line for $what"
            lassign $line got text
            expect {$got eq $verdict} "$what: $got, expected $verdict: $text"
            expect {[string first $fragment $text] >= 0} "$what: no '$fragment' in: $text"
        }
    }
}

# PLACES AND ORDER
check outer_line_first {
    set lines [dict get $runs good lines]
    set names [lmap line $lines {lindex $line 1}]
    expect {$names eq {good/outer good/unit0_nfet good/unit0_pfet}} "lines in order {$names}"
}

# the place given for a stray device lies on the island that was placed there
foreach name {stray_nmos pmos_in_ptap nmos_in_nwell} {
    check $name.place {
        lassign [block_line [dict get $runs $name] ring $name/outer] verdict text
        expect {[regexp {device at \((-?[0-9.]+), (-?[0-9.]+)\) um} $text -> x y]} "no place in: $text"
        lassign [dict get $drawn $name extra] x0 y0 x1 y1
        expect {$x >= [rfc::um $x0] && $x <= [rfc::um $x1] && $y >= [rfc::um $y0] && $y <= [rfc::um $y1]} \
            "($x, $y) um is not on the island at [rfc::um $x0] [rfc::um $y0] [rfc::um $x1] [rfc::um $y1] um"
    }
}

file delete -force $scratch
puts END
exit 0
