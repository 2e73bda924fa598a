set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group mim
source [file join $root tests lib harness.tcl]
source [file join $root lib rfcells.tcl]

set ::rfc_check_no_main 1
source [file join $root lib checks grid.tcl]
source [file join $root lib checks ring.tcl]

set scratch [file join /tmp rfc-mim-[pid]]
file mkdir $scratch
set model sky130_fd_pr__cap_mim_m3_1

# PARSERS
# capacitor devices of an ngspice netlist as sorted "c0 c1 w l" entries
proc netlist_caps {text} {
    global model
    set caps {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 6 || [lindex $tokens 3] ne $model} {
            error "unparsed device line: $line"
        }
        set sizes [dict create]
        foreach token [lrange $tokens 4 end] {
            if {![regexp {^([wl])=([0-9.]+)$} $token -> key value]} {
                error "unparsed size '$token' in: $line"
            }
            dict set sizes $key [expr {double($value)}]
        }
        if {[dict size $sizes] != 2} {
            error "no w and l in: $line"
        }
        lappend caps [list [lindex $tokens 1] [lindex $tokens 2] [dict get $sizes w] [dict get $sizes l]]
    }
    return [lsort $caps]
}

# empty when equal, else what differs
proc caps_mismatch {expected actual} {
    if {$expected eq $actual} {
        return ""
    }
    return "expected {$expected}, got {$actual}"
}

proc drc_count {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {![string is integer -strict $count]} {
        error "DRC gave no count: $count"
    }
    return $count
}

proc extracted_caps {name} {
    global scratch
    load $name
    set here [pwd]
    cd $scratch
    extract all
    ext2spice lvs
    ext2spice -o [file join $scratch $name.ext.spice]
    cd $here
    return [netlist_caps [read_text [file join $scratch $name.ext.spice]]]
}

# the devices a cell of PARAMS must hold: real units top to bot, dummies bot to bot
proc expected_caps {params} {
    dict with params {}
    set real [expr {$fingers * $multiplier}]
    set all [expr {($fingers + 2 * $dummies) * ($multiplier + 2 * $dummies)}]
    set caps {}
    for {set i 0} {$i < $all} {incr i} {
        set nets [expr {$i < $real ? {top bot} : {bot bot}}]
        lappend caps [list {*}$nets [expr {double($w)}] [expr {double($l)}]]
    }
    return [lsort $caps]
}

# SPICE VIEW
check spice_capacitor_line {
    set info [dict create ports {top bot} devices [list [list $model top bot 10 10] [list $model bot bot 10 10]]]
    set want ".subckt c top bot\nXC1 top bot $model w=10 l=10\nXC2 bot bot $model w=10 l=10\n.ends\n"
    set text [rfc::spice_text c $info]
    expect {$text eq $want} "got {$text}"
}

check spice_mos_line {
    set info [dict create ports {d g s b} devices {{sky130_fd_pr__nfet_01v8 d g s b 2 0.15}}]
    set want ".subckt m d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n"
    set text [rfc::spice_text m $info]
    expect {$text eq $want} "got {$text}"
}

# CHECKER CASES
check helper_match {
    set caps [list {top bot 10.0 10.0} {bot bot 10.0 10.0}]
    expect {[caps_mismatch [lsort $caps] [lsort [lreverse $caps]]] eq ""} "equal lists reported as unequal"
}

check helper_mismatch_both_orders {
    set a [lsort [list {top bot 10.0 10.0} {top bot 10.0 10.0}]]
    set b [lsort [list {top bot 10.0 10.0} {bot bot 10.0 10.0}]]
    expect {[caps_mismatch $a $b] ne ""} "missed {$a} against {$b}"
    expect {[caps_mismatch $b $a] ne ""} "missed {$b} against {$a}"
}

check helper_garbled_netlist {
    expect {[catch {netlist_caps "X0 top bot $model l=10 w=ten\n"}]} "a garbled size was read"
    expect {[catch {netlist_caps "X0 top bot sky130_fd_pr__res_generic_m1 l=10 w=10\n"}]} "a foreign device was read"
}

# LAYOUTS
# The smallest unit, a wide one, units longer than wide, one column with dummies
# (its top plate leaves through the gap beside the column) and odd columns.
set cases {
    min_1x1       {device cap_mim_m3_1 w 2 l 2 fingers 1 multiplier 1 dummies 0 ring none}
    min_1x1_d     {device cap_mim_m3_1 w 2 l 2 fingers 1 multiplier 1 dummies 1 ring ptap}
    max_2x1       {device cap_mim_m3_1 w 30 l 30 fingers 2 multiplier 1 dummies 0 ring none}
    tall_3x2_d    {device cap_mim_m3_1 w 2.5 l 6.005 fingers 3 multiplier 2 dummies 1 ring none}
    column_1x3_d  {device cap_mim_m3_1 w 11 l 11 fingers 1 multiplier 3 dummies 1 ring none}
}
foreach {name params} $cases {
    check $name.drawn {
        set info [rfc::mim_array $name $params]
        rfc::write_views $name $info [file join $scratch views]
    }
    check $name.drc {
        set count [drc_count $name]
        expect {$count == 0} "$count DRC errors: [drc listall why]"
    }
    check $name.extracted {
        set diff [caps_mismatch [expected_caps $params] [extracted_caps $name]]
        expect {$diff eq ""} $diff
    }
    check $name.pins_on_grid {
        rfc::check::grid_cell $name mim_array $params [file join $scratch views mag $name.mag]
    }
    if {[dict get $params ring] ne "none"} {
        check $name.ring_closed {
            rfc::check::ring_of_cell [file join $scratch views mag $name.mag] [dict get $params ring] $rfc::ring_pitch
        }
    }
    check $name.spice_view {
        set view [read_text [file join $scratch views spice $name.spice]]
        set diff [caps_mismatch [expected_caps $params] [netlist_caps $view]]
        expect {$diff eq ""} $diff
    }
}

# A capm strip under the minimum width must be found, or the DRC cases above prove nothing.
check drc_finds_narrow_capm {
    rfc::mim_array narrow {device cap_mim_m3_1 w 2 l 2 fingers 1 multiplier 1 dummies 0 ring none}
    rfc::rect mimcap 0 [rfc::iu -3] [rfc::iu 0.9] [rfc::iu -1]
    rfc::rect m3 [rfc::iu -0.2] [rfc::iu -3.2] [rfc::iu 1.1] [rfc::iu -0.8]
    set count [drc_count narrow]
    expect {$count > 0} "a 0.9 um capm strip passed DRC"
}

file delete -force $scratch
puts END
exit 0
