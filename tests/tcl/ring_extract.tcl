set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group ring_extract
source [file join $root tests lib harness.tcl]
source [file join $root lib rfcells.tcl]
source [file join $root catalogue primitives.tcl]

# A tap ring must extract as one net, port b, with no device.
proc wire_only {text} {
    set lines [split $text \n]
    set subckt [lsearch -all -inline -regexp $lines {^\.subckt\s}]
    if {[llength $subckt] != 1} {
        error "expected one .subckt line, found [llength $subckt]"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $subckt 0]] 2 end]
    if {$ports ne "b"} {
        error "ports are '$ports', not 'b'"
    }
    if {[lsearch -regexp $lines {^\.ends}] < 0} {
        error "no .ends line"
    }
    foreach line $lines {
        if {[regexp {^\s*$|^\*|^\.subckt|^\.ends} $line]} continue
        error "unexpected line '$line'"
    }
}

# PARSER CASES
check parser_accepts_wire {
    wire_only ".subckt r b\n.ends\n"
}
foreach {case text} {
    device       ".subckt r b\nD1 b 0 diode\n.ends\n"
    two_ports    ".subckt r b vdd\n.ends\n"
    no_subckt    "* empty\n"
    no_ends      ".subckt r b\n"
} {
    check parser_rejects_$case "
        if {!\[catch {wire_only [list $text]}\]} {
            error {accepted}
        }
    "
}

# RING CELLS
set scratch /tmp/rfc-ring-extract-[pid]
file mkdir $scratch
foreach entry $rfc_catalogue {
    lassign $entry name generator params
    if {$generator ne "ring_cell"} continue
    check $name {
        set info [rfc::$generator $name $params]
        rfc::write_views $name $info $scratch
        load $name
        set here [pwd]
        cd $scratch
        extract all
        ext2spice lvs
        ext2spice -o $name.spice
        cd $here
        wire_only [read_text [file join $scratch $name.spice]]
    }
}
file delete -force $scratch
puts END
exit
