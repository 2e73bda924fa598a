set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group grid_check
source [file join $root tests lib harness.tcl]
source [file join $root tests cases grid_cases.tcl]
source [file join $root catalogue primitives.tcl]
set grid_script [file join $root lib checks grid.tcl]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set scratch [file join /tmp rfc-grid-check-[pid]]
file delete -force $scratch
file mkdir $scratch
set mag_dir [file join $scratch mag]
file mkdir $mag_dir

# RUNNING THE CHECK
# A run's output must end in its count line; without one the check did not run,
# whatever the exit status says.
proc parse_grid {status output} {
    set cells [dict create]
    set count ""
    foreach line [split $output \n] {
        if {[regexp {^grid: ([0-9]+) cells checked, ([0-9]+) failed$} $line -> checked failed]} {
            if {$count ne ""} {
                error "two count lines"
            }
            set count [list $checked $failed]
        } elseif {[regexp {^grid: (\S+) (ok|FAIL) (.*)$} $line -> cell verdict text]} {
            if {$count ne ""} {
                error "line for $cell after the count line"
            }
            if {[dict exists $cells $cell]} {
                error "two lines for $cell"
            }
            dict set cells $cell [list $verdict $text]
        }
    }
    if {$count eq ""} {
        set tail [lrange [split [string trim $output] \n] end-2 end]
        error "no count line (exit $status): [join $tail { | }]"
    }
    lassign $count checked failed
    return [dict create status $status checked $checked failed $failed cells $cells]
}

# OVERRIDES holds the RFC_ variables for the run; any others set in this process are cleared.
proc run_grid {overrides {script ""}} {
    global env rcfile grid_script
    if {$script eq ""} {
        set script $grid_script
    }
    foreach key {RFC_CATALOGUE RFC_MAG_DIR RFC_CELLS} {
        unset -nocomplain env($key)
    }
    dict for {key value} $overrides {
        set env($key) $value
    }
    set status 0
    set failed [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1
    } output options]
    foreach key [dict keys $overrides] {
        unset -nocomplain env($key)
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "grid.tcl did not start: $output"
        }
        set status [lindex $code 2]
    }
    return [parse_grid $status $output]
}

proc run_cases {label names} {
    global scratch mag_dir
    set catalogue [grid_case::catalogue [file join $scratch $label.catalogue.tcl] $names]
    return [run_grid [dict create RFC_CATALOGUE $catalogue RFC_MAG_DIR $mag_dir]]
}

# one cell on its own: its verdict, the exit status and the count line must agree
proc expect_case {name verdict texts} {
    check case.$name {
        set run [run_cases $name [list $name]]
        set bad [expr {$verdict eq "FAIL"}]
        expect {[dict get $run checked] == 1} "[dict get $run checked] cells checked"
        expect {[dict get $run failed] == $bad} "[dict get $run failed] failed, expected $bad"
        expect {[dict get $run status] == $bad} "exit status [dict get $run status], expected $bad"
        expect {[dict exists $run cells $name]} "no line for $name"
        lassign [dict get $run cells $name] got text
        expect {$got eq $verdict} "$got, expected $verdict: $text"
        foreach want $texts {
            expect {[string first $want $text] >= 0} "'$want' not in: $text"
        }
    }
}

# PARSER
check parser_empty_output {
    expect {[catch {parse_grid 0 ""}]} "accepted empty output"
}

check parser_no_count_line {
    expect {[catch {parse_grid 0 "grid: met1_on ok 1 pin on grid"}]} "accepted output without a count line"
}

check parser_reads_run {
    set run [parse_grid 1 "banner\ngrid: x ok 1 pin on grid\ngrid: y FAIL why\ngrid: 2 cells checked, 1 failed"]
    expect {[dict get $run checked] == 2 && [dict get $run failed] == 1} "count line misread"
    expect {[dict get $run cells] eq {x {ok {1 pin on grid}} y {FAIL why}}} "cell lines misread: [dict get $run cells]"
}

# PROCS ALONE
# The guard must keep the driver from running, or this script would exit here.
check source_without_driver {
    set ::rfc_check_no_main 1
    source $grid_script
    expect {[info commands rfc::check::grid_misses] ne ""} "grid_misses not defined"
}

check odd_width_label {
    set mag [dict create unit_um 0.005]
    set port [dict create name a layer metal1 box {20 20 49 48} index 1]
    set miss [rfc::check::grid_misses $mag $port]
    expect {[string first "(0.1725, 0.17) um" $miss] >= 0} "centre not given as (0.1725, 0.17) um: $miss"
    expect {[string match "* in x" $miss]} "x not named alone: $miss"
}

check both_axes_named {
    set mag [dict create unit_um 0.005]
    set port [dict create name a layer metal1 box {21 21 49 49} index 1]
    set miss [rfc::check::grid_misses $mag $port]
    expect {[string match "* in x and y" $miss]} "x and y not both named: $miss"
}

# DRAWN CASES
check draw_cases {
    foreach name [dict keys $grid_case::cells] {
        set path [grid_case::draw $name $mag_dir]
        set want {}
        foreach pin [dict get $grid_case::cells $name] {
            lassign $pin label layer x y
            set h [expr {$grid_case::side / 2}]
            lappend want [list $label $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
        set f [open $path r]
        set text [read $f]
        close $f
        expect {[regexp -line {^magscale 1 2$} $text]} "$name not saved in 0.005 um units"
        set saved [grid_case::saved_labels $path]
        expect {$saved eq $want} "$name saved labels {$saved}, drawn {$want}"
    }
    grid_case::garble [file join $mag_dir met1_on.mag] [file join $mag_dir garbled_line.mag]
    grid_case::truncate [file join $mag_dir met1_on.mag] [file join $mag_dir no_end.mag]
}

expect_case met1_on ok {{1 pin on grid}}
expect_case met1_off_x FAIL {{pin a} metal1 {(0.515, 0.85) um} {met1 grid} { in x}}
expect_case met1_off_y FAIL {{pin a} metal1 {(0.51, 0.855) um} {met1 grid} { in y}}
expect_case met1_negative_on ok {{1 pin on grid}}
expect_case met1_negative_off FAIL {{pin a} {(-0.51, -0.175) um} {met1 grid} { in y}}
expect_case met2_on ok {{1 pin on grid}}
expect_case met2_on_met1 FAIL {{pin a} metal2 {(0.51, 0.85) um} {met2 grid} { in x and y}}
expect_case met3_on ok {{1 pin on grid}}
expect_case met4_on ok {{1 pin on grid}}
expect_case met4_on_met2 FAIL {{pin a} metal4 {met4 grid} { in x and y}}
expect_case locali_pin FAIL {{pin a} {on locali} {locali is not a routing layer}}
expect_case second_off FAIL {{pin b} {(0.855, 0.85) um}}
expect_case first_off FAIL {{pin a} {(0.515, 0.85) um}}
expect_case no_port FAIL {{no port labels}}
expect_case missing FAIL {{no file}}
expect_case garbled_line FAIL {{unparsed line}}
expect_case no_end FAIL {{no << end >>}}

# only the off pin is named
check two_pins_name_one {
    set run [run_cases two_pins {second_off first_off}]
    foreach {name off on} {second_off b a first_off a b} {
        expect {[dict exists $run cells $name]} "no line for $name"
        lassign [dict get $run cells $name] verdict text
        expect {$verdict eq "FAIL"} "$name: $verdict $text"
        expect {[string first "pin $off " $text] >= 0} "$name does not name pin $off: $text"
        expect {[string first "pin $on " $text] < 0} "$name names pin $on: $text"
    }
}

# CATALOGUES
check passing_catalogue {
    set names {met1_on met1_negative_on met2_on met3_on met4_on}
    set run [run_cases passing $names]
    expect {[dict get $run status] == 0} "exit status [dict get $run status]"
    expect {[dict get $run checked] == [llength $names]} "[dict get $run checked] cells checked"
    expect {[dict get $run failed] == 0} "[dict get $run failed] failed"
    foreach name $names {
        expect {[lindex [dict get $run cells $name] 0] eq "ok"} "$name: [dict get $run cells $name]"
    }
}

check mixed_catalogue {
    set run [run_cases mixed {met1_on met1_off_x met2_on}]
    expect {[dict get $run status] == 1} "exit status [dict get $run status]"
    expect {[dict get $run checked] == 3 && [dict get $run failed] == 1} "count line [dict get $run checked] checked, [dict get $run failed] failed"
}

check empty_catalogue {
    set run [run_cases empty {}]
    expect {[dict get $run status] == 1} "exit status [dict get $run status] with no cell checked"
    expect {[dict get $run checked] == 0} "[dict get $run checked] cells checked"
}

# a copy of the check beside a lib/ without rules.tcl must fail, not exit 0
check missing_rules {
    set checks [file join $scratch bare lib checks]
    file mkdir $checks
    file copy $grid_script [file join $root lib checks magfile.tcl] $checks
    set catalogue [grid_case::catalogue [file join $scratch bare.catalogue.tcl] {met1_on}]
    set run [run_grid [dict create RFC_CATALOGUE $catalogue RFC_MAG_DIR $mag_dir] [file join $checks grid.tcl]]
    expect {[dict get $run status] == 1} "exit status [dict get $run status]"
    expect {[dict get $run failed] == 1 && [dict get $run checked] == 0} "count line [dict get $run checked] checked, [dict get $run failed] failed"
}

# BUILT CATALOGUE
# Tests run after make, so build/mag missing is a failure here, not a skip.
check built_catalogue {
    expect {[file isdirectory [file join $root build mag]]} "no build/mag; run make first"
    set run [run_grid {}]
    set failures {}
    dict for {name result} [dict get $run cells] {
        if {[lindex $result 0] ne "ok"} {
            lappend failures "$name: [lindex $result 1]"
        }
    }
    expect {$failures eq ""} "[llength $failures] cells off grid, first [lindex $failures 0]"
    expect {[dict get $run checked] == [llength $rfc_catalogue]} "[dict get $run checked] of [llength $rfc_catalogue] cells checked"
    expect {[dict get $run failed] == 0} "[dict get $run failed] failed"
    expect {[dict get $run status] == 0} "exit status [dict get $run status]"
}

file delete -force $scratch
puts END
exit 0
