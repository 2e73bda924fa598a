set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group views
source [file join $root tests lib harness.tcl]
source [file join $root catalogue primitives.tcl]
source [file join $root lib rfcells.tcl]

# PARSERS
proc spice_ports {text} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "no .subckt line"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc sym_pins {text} {
    set pins {}
    foreach {-> name} [regexp -all -inline -line {^B 5 [^\{]*\{[^\}]*\mname=([^\s\}]+)} $text] {
        lappend pins $name
    }
    return $pins
}

proc lef_pins {text} {
    set pins {}
    foreach {-> name} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] {
        lappend pins $name
    }
    return $pins
}

# empty when equal, else what differs
proc list_mismatch {expected actual} {
    if {$expected eq $actual} {
        return ""
    }
    return "expected {$expected}, got {$actual}"
}

# BUILD TWICE
# Each build is its own Magic run through the build driver, so nothing is shared between the two.
set scratch [file join /tmp rfc-views-[pid]]
set cells {nfet_2x4m2_d1 lna_unit_pfet}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach run {1 2} {
    check build_$run {
        set env(RFC_CELLS) $cells
        set env(RFC_OUT) [file join $scratch $run]
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile [file join $root scripts build.tcl] </dev/null
    }
}

# PER CELL
check catalogue {
    set names {}
    foreach entry $rfc_catalogue {
        lappend names [lindex $entry 0]
    }
    foreach cell $cells {
        expect {$cell in $names} "$cell is not in the catalogue"
    }
}

foreach entry $rfc_catalogue {
    lassign $entry cell generator params
    if {$cell ni $cells} continue
    set first [file join $scratch 1]
    set second [file join $scratch 2]

    check $cell.mag_repeatable {
        set a [read_text [file join $first mag $cell.mag]]
        set b [read_text [file join $second mag $cell.mag]]
        expect {$a eq $b} "the two .mag files differ"
    }

    check $cell.spice_no_m {
        set spice [read_text [file join $first spice $cell.spice]]
        expect {![regexp -nocase {(^|\s)m=} $spice]} "m= found"
    }

    check $cell.sym_pin_order {
        set spice [read_text [file join $first spice $cell.spice]]
        set sym [read_text [file join $first sym $cell.sym]]
        set diff [list_mismatch [spice_ports $spice] [sym_pins $sym]]
        expect {$diff eq ""} $diff
    }

    check $cell.devices {
        set spice [read_text [file join $first spice $cell.spice]]
        set model sky130_fd_pr__[dict get $params device]
        set count 0
        foreach line [split [string trim $spice] \n] {
            if {[regexp {^\.(subckt|ends)\M} $line]} continue
            expect {[regexp {^X\S+ (\S+ ){4}(\S+) w=\S+ l=\S+$} $line -> - used]} "unparsed line: $line"
            expect {$used eq $model} "model $used, expected $model"
            incr count
        }
        dict with params {}
        set want [expr {$fingers * $multiplier + 2 * $dummies}]
        expect {$count == $want} "$count devices, expected $want"
    }

    check $cell.lef_pins {
        set spice [read_text [file join $first spice $cell.spice]]
        set lef [read_text [file join $first lef $cell.lef]]
        set pins [lef_pins $lef]
        foreach port [spice_ports $spice] {
            expect {$port in $pins} "no PIN $port"
        }
    }
}

# SPICE LINES
# A MOS line keeps its form; a resistor is written with its two ends, substrate and l.
check spice_mos_line {
    set text [rfc::spice_text cell {ports {d g s b} devices {{sky130_fd_pr__nfet_01v8 d g s b 2 0.15}}}]
    expect {$text eq ".subckt cell d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n"} "got: $text"
}

check spice_resistor_line {
    set devices {{sky130_fd_pr__res_high_po_0p35 b b b 5} {sky130_fd_pr__res_high_po_0p35 r0 r1 b 5}}
    set text [rfc::spice_text cell [dict create ports {r0 r1 b} devices $devices]]
    set want ".subckt cell r0 r1 b\nXR1 b b b sky130_fd_pr__res_high_po_0p35 l=5\nXR2 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5\n.ends\n"
    expect {$text eq $want} "got: $text"
}

# COMPARISON HELPER
check helper_match {
    expect {[list_mismatch {d g s b} {d g s b}] eq ""} "equal lists reported as unequal"
}

check helper_mismatch_both_orders {
    foreach {a b} {{d g s b} {d s b}  {d g s b} {g d s b}} {
        expect {[list_mismatch $a $b] ne ""} "missed {$a} against {$b}"
        expect {[list_mismatch $b $a] ne ""} "missed {$b} against {$a}"
    }
}

check helper_garbled_sym {
    set cell [lindex $cells 0]
    set spice [read_text [file join $scratch 1 spice $cell.spice]]
    set sym [read_text [file join $scratch 1 sym $cell.sym]]
    expect {[list_mismatch [spice_ports $spice] [sym_pins $sym]] eq ""} "good symbol reported as unequal"
    set garbled [regsub -line {^B 5 [^\n]*name=g[ \}][^\n]*\n} $sym ""]
    expect {$garbled ne $sym} "could not remove pin g"
    expect {[list_mismatch [spice_ports $spice] [sym_pins $garbled]] ne ""} "missing pin g not found"
}

file delete -force $scratch
puts END
exit 0
