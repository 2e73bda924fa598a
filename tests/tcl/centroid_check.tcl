set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group centroid_check
source [file join $root tests lib harness.tcl]
source [file join $root tests cases centroid_cases.tcl]
set rfc_check_no_main 1
source [file join $root lib checks centroid.tcl]
set check_script [file join $root lib checks centroid.tcl]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# RUNNING THE CHECK
# Runs the check as CI does, from the repository root, and returns a dict of the exit
# status, the count line and each cell's line. A run without its count line did not
# run, whatever its exit status says.
proc run_centroid_check {catalogue mag_dir {cells ""}} {
    global root env rcfile check_script
    foreach key {RFC_CATALOGUE RFC_MAG_DIR RFC_CELLS} {
        unset -nocomplain env($key)
    }
    set env(RFC_CATALOGUE) $catalogue
    set env(RFC_MAG_DIR) $mag_dir
    if {$cells ne ""} {
        set env(RFC_CELLS) $cells
    }
    set here [pwd]
    cd $root
    set failed [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile $check_script </dev/null 2>@1
    } output options]
    cd $here
    foreach key {RFC_CATALOGUE RFC_MAG_DIR RFC_CELLS} {
        unset -nocomplain env($key)
    }
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "centroid.tcl did not start: $output"
        }
        set status [lindex $code 2]
    }

    set count ""
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^centroid: [0-9]+ cells checked, [0-9]+ failed$} $line]} {
            set count $line
        } elseif {[regexp {^centroid: (\S+) (ok|FAIL) } $line -> cell]} {
            if {[dict exists $lines $cell]} {
                error "two lines for $cell"
            }
            dict set lines $cell $line
        }
    }
    if {$count eq ""} {
        error "no count line (exit $status): [join [lrange [split [string trim $output] \n] end-2 end] { | }]"
    }
    return [dict create status $status count $count lines $lines]
}

proc line_of {run cell} {
    if {![dict exists $run lines $cell]} {
        return ""
    }
    return [dict get $run lines $cell]
}

proc write_catalogue {path entries} {
    set text "set rfc_catalogue \{\n"
    foreach entry $entries {
        append text "    [list $entry]\n"
    }
    write_text $path "$text\}\n"
    return $path
}

# EXT PARSER
set device_line {device msubckt sky130_fd_pr__nfet_01v8 320 0 321 1 l=30 w=100 "VSUBS" "ga" 60 0 "a_260_0#" 100 3000,160 "a_350_0#" 100 5000,300}

check parser_reads_msubckt {
    set devices [rfc::check::ext_devices "node \"ga\" 1 2 3\n$device_line\n"]
    expect {[llength $devices] == 1} "[llength $devices] devices"
    set device [lindex $devices 0]
    expect {[dict get $device gate] eq "ga"} "gate [dict get $device gate]"
    expect {[dict get $device box] eq {320 0 321 1}} "box [dict get $device box]"
    expect {[dict get $device parameters] eq {l 30 w 100}} "parameters [dict get $device parameters]"
}

check parser_passes_resistor {
    set devices [rfc::check::ext_devices {device rsubckt sky130_fd_pr__res_high_po_0p35 10 20 11 21 "a" 1 0 "b" 1 0}]
    expect {[dict get [lindex $devices 0] class] eq "rsubckt"} "not read: $devices"
}

foreach {case line fragment} [list \
    short_head  {device msubckt sky130_fd_pr__nfet_01v8 320 0 321}                        "unparsed device line" \
    no_subst    {device msubckt m 320 0 321 1 l=30 w=100 VSUBS "ga" 60 0}                   "no substrate node" \
    bad_length  {device msubckt m 320 0 321 1 l=30 w=100 "VSUBS" "ga" sixty 0}              "unparsed terminal" \
    odd_triples {device msubckt m 320 0 321 1 l=30 w=100 "VSUBS" "ga" 60}                   "not node, length and attribute triples" \
    no_width    {device msubckt m 320 0 321 1 l=30 "VSUBS" "ga" 60 0}                       "no gate w" \
    fet_class   {device fet nfet 320 0 321 1 3000 260 "VSUBS" "ga" 60 0}                    "class 'fet' is not handled" \
] {
    check parser_rejects_$case [list apply {{line fragment} {
        expect {[catch {rfc::check::ext_devices $line} message]} "accepted '$line'"
        expect {[string first $fragment $message] >= 0} "no '$fragment' in: $message"
    }} $line $fragment]
}

# RESISTOR LINES
# a dummy of rs_5seg_taps as Magic extracted it, with both ends on b
set resistor_line {device rsubckt sky130_fd_pr__res_high_po_0p35 -35 -184 -34 -183 l=368 "b" "a_n35_n184#" 0 0 "b" 140 30240,1004 "b" 0 0}

check resistor_ends_read {
    set device [lindex [rfc::check::ext_devices $resistor_line] 0]
    set ends [rfc::check::resistor_ends $device]
    expect {[dict get $ends ends] eq {b b}} "ends [dict get $ends ends]"
    expect {[dict get $ends substrate] eq "b"} "substrate [dict get $ends substrate]"
    set device [lindex [rfc::check::ext_devices [string map {{"b" 140} {"r1" 70} {"b" 0 0} {"r2" 70 0}} $resistor_line]] 0]
    set ends [rfc::check::resistor_ends $device]
    expect {[dict get $ends ends] eq {r1 r2}} "ends [dict get $ends ends]"
}

foreach {case line fragment} [list \
    no_substrate  [string map {{"b" "a_} {b "a_}} $resistor_line]       "no substrate node" \
    one_end       [string range $resistor_line 0 end-8]                 "terminal fields, not a body and two ends" \
    bad_length    [string map {{140 } {long }} $resistor_line]          "unparsed resistor terminal" \
] {
    check resistor_rejects_$case [list apply {{line fragment} {
        set device [lindex [rfc::check::ext_devices $line] 0]
        expect {[catch {rfc::check::resistor_ends $device} message]} "accepted '$line'"
        expect {[string first $fragment $message] >= 0} "no '$fragment' in: $message"
    }} $line $fragment]
}

# DRAW THE CASES
set scratch [file join /tmp rfc-centroid-check-[pid]]
file delete -force $scratch
set mag_dir [file join $scratch mag]
file mkdir $mag_dir
set here [pwd]
set entries {}
set passing {}
foreach case $centroid_case::cases {
    lassign $case name generator rows expected
    if {[lsearch -exact -index 0 $centroid_case::resistor_cases $name] >= 0} {
        centroid_case::draw_resistors $name $rows
    } else {
        centroid_case::draw $name $rows
    }
    cd $mag_dir
    save $name
    cd $here
    lappend entries [list $name $generator {device nfet_01v8}]
    if {$expected eq "ok"} {
        lappend passing [list $name $generator {device nfet_01v8}]
    }
}

# garbled copy and a missing file
set good [read_text [file join $mag_dir abba.mag]]
write_text [file join $mag_dir garbled.mag] [regsub {\nrect ([-0-9]+) } $good "\nrect \\1 x "]
lappend entries {garbled cc_pair {device nfet_01v8}} {not_drawn cc_pair {device nfet_01v8}} \
    {plain_array mos_array {device nfet_01v8}}
set catalogue [write_catalogue [file join $scratch cases.tcl] $entries]

check drawn_in_half_units {
    expect {[string first "\nmagscale 1 2\n" $good] >= 0} "abba.mag is not in magscale 1 2"
}

# ALL CASES IN ONE RUN
set before [lsort [glob -nocomplain /tmp/rfc-centroid-*]]
set all [run_centroid_check $catalogue $mag_dir]

check run_fails {
    expect {[dict get $all status] != 0} "the run exited 0 with failing cases"
}

check count_line {
    set cases [expr {[llength $centroid_case::cases] + 2}]
    set fails [expr {[llength [lsearch -all -index 3 $centroid_case::cases FAIL]] + 2}]
    expect {[dict get $all count] eq "centroid: $cases cells checked, $fails failed"} "count line '[dict get $all count]'"
}

foreach case $centroid_case::cases {
    lassign $case name generator rows expected fragment
    check $name {
        set line [line_of $all $name]
        expect {$line ne ""} "no line for $name"
        expect {[lindex $line 2] eq $expected} "expected $expected: $line"
        expect {[string first $fragment $line] >= 0} "no '$fragment' in: $line"
    }
}

foreach {name fragment} {garbled "unparsed line" not_drawn "no file"} {
    check $name {
        set line [line_of $all $name]
        expect {[lindex $line 2] eq "FAIL"} "not failed: $line"
        expect {[string first $fragment $line] >= 0} "no '$fragment' in: $line"
    }
}

check plain_array_not_checked {
    expect {[line_of $all plain_array] eq ""} "a mos_array cell was checked"
}

# Magic's .ext files stay in the check's own folder under /tmp, which it removes.
check no_files_left {
    set left [concat [glob -nocomplain -directory $root *.ext] [glob -nocomplain -directory $mag_dir *.ext]]
    expect {$left eq ""} "left behind: $left"
    set after [lsort [glob -nocomplain /tmp/rfc-centroid-*]]
    expect {$after eq $before} "scratch folders left: $after"
}

# PASSING CATALOGUE
check passing_run {
    set run [run_centroid_check [write_catalogue [file join $scratch passing.tcl] $passing] $mag_dir]
    expect {[dict get $run status] == 0} "exit [dict get $run status]: [join [dict values [dict get $run lines]] {; }]"
    expect {[dict get $run count] eq "centroid: [llength $passing] cells checked, 0 failed"} "count line '[dict get $run count]'"
}

check nothing_checked {
    set run [run_centroid_check $catalogue $mag_dir plain_array]
    expect {[dict get $run status] != 0} "a run that checked no cell exited 0"
    expect {[dict get $run count] eq "centroid: 0 cells checked, 0 failed"} "count line '[dict get $run count]'"
}

# HAND CENTROIDS
# Each finger's gate centre from the drawn coordinates, weighted by its gate area.
check hand_centroids_abba {
    set sums [dict create]
    foreach finger [lindex $centroid_case::abba 0] {
        lassign $finger slot gate
        lassign [centroid_case::gate_box $slot 0] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        dict incr sums $gate,area $area
        dict incr sums $gate,x [expr {$area * ($x0 + $x1)}]
        dict incr sums $gate,y [expr {$area * ($y0 + $y1)}]
    }
    set line [line_of $all abba]
    expect {[regexp {ga at \(([-0-9.]+), ([-0-9.]+)\) um, gb at \(([-0-9.]+), ([-0-9.]+)\) um} $line -> ax ay bx by]} \
        "no centroids in: $line"
    foreach gate {ga gb} x [list $ax $bx] y [list $ay $by] {
        set hand_x [expr {0.005 * [dict get $sums $gate,x] / (2.0 * [dict get $sums $gate,area])}]
        set hand_y [expr {0.005 * [dict get $sums $gate,y] / (2.0 * [dict get $sums $gate,area])}]
        expect {abs($x - $hand_x) < 0.00006 && abs($y - $hand_y) < 0.00006} \
            "$gate: check ($x, $y) um, hand ($hand_x, $hand_y) um"
    }
}

file delete -force $scratch
puts END
exit 0
