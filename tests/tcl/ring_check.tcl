set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group ring_check
source [file join $root tests lib harness.tcl]
source [file join $root tests cases ring_cases.tcl]
source [file join $root lib rules.tcl]

# Runs the ring check as CI does and returns {status lines}.
proc run_ring_check {catalogue mag_dir {cells ""}} {
    global root env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env RFC_*]
    set env(RFC_CATALOGUE) $catalogue
    set env(RFC_MAG_DIR) $mag_dir
    if {$cells ne ""} {
        set env(RFC_CELLS) $cells
    } else {
        unset -nocomplain env(RFC_CELLS)
    }
    set status [catch {exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile \
        [file join $root lib checks ring.tcl] </dev/null} output]
    foreach name [array names env RFC_*] { unset env($name) }
    array set env $saved
    set lines {}
    foreach line [split $output \n] {
        if {[string match "ring: *" $line]} {
            lappend lines $line
        }
    }
    return [list $status $lines]
}

proc line_of {lines cell} {
    foreach line $lines {
        if {[string match "ring: $cell *" $line]} {
            return $line
        }
    }
    return ""
}

# DRAW THE CASES
set scratch [file join /tmp rfc-ring-check-[pid]]
file mkdir $scratch
set here [pwd]
set catalogue {}
foreach case $ring_cases {
    lassign $case name type drawing
    eval $drawing
    cd $scratch
    save $name
    cd $here
    append catalogue "    {$name ring_cell {ring $type width 4 height 2.4}}\n"
}

# garbled copies and a missing file
set good [read_text [file join $scratch at_pitch.mag]]
write_text [file join $scratch junk_line.mag] [regsub {\nrect ([-0-9]+) } $good "\nrect \\1 x "]
write_text [file join $scratch cut_off.mag] [string range $good 0 [expr {[string first "<< end >>" $good] - 1}]]
foreach name {junk_line cut_off not_drawn} {
    append catalogue "    {$name ring_cell {ring ptap width 4 height 2.4}}\n"
}
append catalogue "    {unringed mos_array {device nfet_01v8 w 2 l 0.15 fingers 1 multiplier 1 dummies 0 ring none}}\n"
write_text [file join $scratch cases.tcl] "set rfc_catalogue \{\n$catalogue\}\n"

# ALL CASES IN ONE RUN
lassign [run_ring_check [file join $scratch cases.tcl] $scratch] status lines

check run_fails {
    expect {$status != 0} "the run exited 0 with failing cases"
}

check count_line {
    set count [lindex $lines end]
    set cases [expr {[llength $ring_cases] + 3}]
    set fails [expr {[llength [lsearch -all -index 3 $ring_cases FAIL]] + 3}]
    expect {$count eq "ring: $cases cells checked, $fails failed"} "count line '$count'"
}

foreach case $ring_cases {
    lassign $case name type drawing expected fragment
    check $name {
        set line [line_of $lines $name]
        expect {$line ne ""} "no line for $name"
        expect {[lindex $line 2] eq $expected} "expected $expected: $line"
        expect {[string first $fragment $line] >= 0} "no '$fragment' in: $line"
    }
}

foreach {name fragment} {junk_line "unparsed line" cut_off "no << end >>" not_drawn "no file"} {
    check $name {
        set line [line_of $lines $name]
        expect {[lindex $line 2] eq "FAIL"} "not failed: $line"
        expect {[string first $fragment $line] >= 0} "no '$fragment' in: $line"
    }
}

check unringed_not_checked {
    expect {[line_of $lines unringed] eq ""} "a cell with ring none was checked"
}

# PASSING CASES ALONE
check passing_run {
    lassign [run_ring_check [file join $scratch cases.tcl] $scratch {at_pitch nwell_at_pitch}] status lines
    expect {$status == 0} "exit $status: $lines"
    expect {[lindex $lines end] eq "ring: 2 cells checked, 0 failed"} "count line '[lindex $lines end]'"
}

check nothing_checked {
    lassign [run_ring_check [file join $scratch cases.tcl] $scratch {unringed}] status lines
    expect {$status != 0} "a run that checked no cell exited 0"
}

# CATALOGUE AND THE HAND COUNT
# The ring's centre line is its outer size less one band width on each axis, and the
# contacts sit on it at the ring pitch.
check catalogue {
    lassign [run_ring_check [file join $root catalogue primitives.tcl] [file join $root build mag]] status lines
    expect {$status == 0} "exit $status: [join $lines {; }]"
}

check hand_count_ptap_ring_10x5 {
    set lef [read_text [file join $root build lef ptap_ring_10x5.lef]]
    expect {[regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> width height]} "no SIZE in the LEF"
    set band [expr {[rfc::r licon.1] + 2 * [rfc::r licon.7]}]
    set length [expr {2 * (($width - $band) + ($height - $band))}]
    set count [expr {round($length / $rfc::ring_pitch)}]
    lassign [run_ring_check [file join $root catalogue primitives.tcl] [file join $root build mag] ptap_ring_10x5] status lines
    set line [line_of $lines ptap_ring_10x5]
    expect {[regexp {(\d+) contacts over ([0-9.]+) um} $line -> got_count got_length]} "no figures in: $line"
    expect {$got_count == $count} "check counted $got_count contacts, hand count $count"
    expect {abs($got_length - $length) < 0.001} "check measured $got_length um, hand length $length um"
}

file delete -force $scratch
puts END
exit 0
