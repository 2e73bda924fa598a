set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group block_pins
source [file join $root tests lib harness.tcl]
source [file join $root tests lib block_check.tcl]
source [file join $root lib rfcells.tcl]
source [file join $root tests cases block_pin_cases.tcl]
source [file join $root tests cases grid_cases.tcl]

set scratch [file join /tmp rfc-block-pins-[pid]]
file delete -force $scratch
file mkdir $scratch

# DRAWN CELLS
check draw_cases {
    foreach name [dict keys $pin_case::cells] {
        set path [pin_case::draw $name $scratch]
        expect {[regexp -line {^magscale 1 2$} [read_text $path]]} "$name not saved in 0.005 um units"
        expect {[llength [grid_case::saved_labels $path]] == 5} "$name saved [llength [grid_case::saved_labels $path]] labels"
    }
    grid_case::garble [file join $scratch pins_at_edge.mag] [file join $scratch garbled_line.mag]
}

# EXPECTED LINES
# cell, verdict and pieces of its text; a FAIL names only the pins given in the last field
set expected {
    pins_at_edge     ok   {{5 pins on grid, at the cell edge}} {}
    pin_off_grid     FAIL {{pin w on metal3 at (0.34, 3.745) um is off the met3 grid} { in y}} {w}
    pin_inside       FAIL {{pin w on metal3 at (1.02, 3.74) um is 1.02 um from the cell edge, more than the met3 pitch of 0.68 um}} {w}
    left_at_pitch    ok   {{5 pins on grid, at the cell edge}} {}
    left_past_pitch  FAIL {{pin w on metal3 at (0.34, 3.74) um is 0.685 um from the cell edge}} {w}
    top_at_pitch     ok   {{5 pins on grid, at the cell edge}} {}
    top_past_pitch   FAIL {{pin n on metal3 at (3.06, 7.14) um is 0.685 um from the cell edge} {pin v on metal4 at (3.22, 6.9) um is 0.925 um from the cell edge, more than the met4 pitch of 0.92 um}} {n v}
    pin_beyond_paint FAIL {{pin e on metal3 at (7.82, 3.06) um lies outside the cell's paint}} {e}
    garbled_line     FAIL {{unparsed line}} {}
    not_drawn        FAIL {{no file} {not_drawn.mag}} {}
}

foreach {name verdict texts named} $expected {
    check $name {
        set run [run_block_check grid $name $scratch]
        set bad [expr {$verdict eq "FAIL"}]
        expect {[dict get $run count] eq [list 1 $bad]} "count line {[dict get $run count]}"
        expect {[dict get $run status] == $bad} "exit status [dict get $run status], expected $bad"
        expect {[llength [dict get $run lines]] == 1} "[llength [dict get $run lines]] cell lines"
        set line [block_line $run grid $name]
        expect {$line ne ""} "no line for $name"
        lassign $line got text
        expect {$got eq $verdict} "$got, expected $verdict: $text"
        foreach want $texts {
            expect {[string first $want $text] >= 0} "'$want' not in: $text"
        }
        if {$bad && $named ne ""} {
            foreach pin {w e s n v} {
                set says [expr {[string first "pin $pin " $text] >= 0}]
                expect {$says == ($pin in $named)} "pin $pin [expr {$says ? {named} : {not named}}]: $text"
            }
        }
    }
}

# The catalogue mode keeps to the grid alone: a cell with a pin inside its edge passes.
check catalogue_ignores_edge {
    set catalogue [grid_case::catalogue [file join $scratch inside.catalogue.tcl] {pin_inside_on_grid}]
    file copy -force [file join $scratch pin_inside.mag] [file join $scratch pin_inside_on_grid.mag]
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(RFC_CATALOGUE) $catalogue
    set env(RFC_MAG_DIR) $scratch
    set status [catch {exec timeout 120 magic -dnull -noconsole -rcfile $rcfile \
        [file join $root lib checks grid.tcl] </dev/null 2>@1} output]
    unset env(RFC_CATALOGUE) env(RFC_MAG_DIR)
    expect {$status == 0} "exit status $status: [lrange [split $output \n] end-2 end]"
    expect {[regexp -line {^grid: pin_inside_on_grid ok 5 pins on grid$} $output]} "no ok line: [lrange [split $output \n] end-2 end]"
}

file delete -force $scratch
puts END
exit 0
