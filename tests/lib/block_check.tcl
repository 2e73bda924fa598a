# BLOCK CHECK RUNNER
# Runs lib/checks/CHECK.tcl in block mode on BLOCK in DIR, as CI does, and returns a
# dict of the exit status, the check's lines and its count {checked failed}. A run
# without exactly one count line at its end is an error, whatever its exit status.
proc run_block_check {check block dir} {
    global env root
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env RFC_*]
    foreach name [array names env RFC_*] {
        unset env($name)
    }
    set env(RFC_BLOCK) $block
    set env(RFC_MAG_DIR) $dir
    set failed [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile \
            [file join $root lib checks $check.tcl] </dev/null 2>@1
    } output options]
    foreach name [array names env RFC_*] {
        unset env($name)
    }
    array set env $saved

    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$check.tcl did not start: $output"
        }
        set status [lindex $code 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string match "$check: *" $line]} {
            lappend lines $line
        }
    }
    set count {}
    set last [lindex $lines end]
    if {![regexp "^$check: (\[0-9\]+) (?:rings|cells) checked, (\[0-9\]+) failed\$" $last -> checked failed]} {
        set tail [lrange [split [string trim $output] \n] end-2 end]
        error "no count line at the end (exit $status): [join $tail { | }]"
    }
    foreach line [lrange $lines 0 end-1] {
        if {[regexp "^$check: \[0-9\]+ (?:rings|cells) checked" $line]} {
            error "two count lines"
        }
    }
    return [dict create status $status lines [lrange $lines 0 end-1] count [list $checked $failed]]
}

# the verdict and text of the line for WHAT (a cell, or block/ring), or {} when there is none
proc block_line {run check what} {
    foreach line [dict get $run lines] {
        if {[regexp "^$check: (\\S+) (ok|FAIL) (.*)\$" $line -> name verdict text] && $name eq $what} {
            return [list $verdict $text]
        }
    }
    return {}
}
