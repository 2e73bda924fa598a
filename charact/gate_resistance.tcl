# GATE RESISTANCE OF ONE FINGER
namespace eval rfc::gate {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # tech file variant of each resistance corner
    variable variants {typical () high (hrhc) low (lrhc)}
}

proc rfc::gate::tech_file {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "gate_resistance: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# TECH FILE READER
# Values of one variant in ohm (per square or per cut), and cut size and spacing in um.
proc rfc::gate::tech_values {path corner} {
    variable variants
    if {![dict exists $variants $corner]} {
        error "gate_resistance: unknown resistance corner $corner (typical, high or low)"
    }
    set variant [dict get $variants $corner]
    if {![file readable $path]} {
        error "gate_resistance: no tech file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    # extract section: the variant lines select the blocks that follow them
    set section {}
    set active 0
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(extract|cifoutput|end)$} $line -> word]} {
            set section [expr {$word eq "end" ? {} : $word}]
            set active [expr {$word eq "extract"}]
            set style {}
            continue
        }
        if {$section eq "extract"} {
            if {[regexp {^variants\s+(.*)$} $line -> list]} {
                set names [split [string map {" " ""} $list] ,]
                set active [expr {$list eq "*" || $variant in $names}]
                continue
            }
            if {!$active} continue
            if {[regexp {^resist\s+\(allpolynonres\)/active\s+(\S+)} $line -> value]} {
                dict set values poly_sheet $value
            } elseif {[regexp {^resist\s+\(allli\)/locali\s+(\S+)} $line -> value]} {
                dict set values li_sheet $value
            } elseif {[regexp {^contact\s+pc,xpc\s+(\S+)} $line -> value]} {
                dict set values poly_contact $value
            } elseif {[regexp {^contact\s+mcon\s+(\S+)} $line -> value]} {
                dict set values mcon $value
            }
        } elseif {$section eq "cifoutput"} {
            if {[regexp {^style\s+(\S+)} $line -> style]} continue
            if {[regexp {^layer\s+(\S+)\s+(\S+)} $line -> layer source]} {
                set current "$layer $source"
                continue
            }
            if {$style eq "gdsii" && [info exists current] && \
                    [regexp {^squares-grid\s+(\S+)\s+(\S+)\s+(\S+)} $line -> border size spacing]} {
                switch -- $current {
                    "CONT allcont" { dict set values licon_cut [list $size $spacing] }
                    "MCON mcon"    { dict set values mcon_cut [list $size $spacing] }
                }
            }
        }
    }

    foreach key {poly_sheet li_sheet poly_contact mcon licon_cut mcon_cut} {
        if {![dict exists $values $key]} {
            error "gate_resistance: $path gives no $key for variant $variant"
        }
    }
    # extract values are in milliohms, GDS distances in nm
    set out [dict create]
    foreach key {poly_sheet li_sheet poly_contact mcon} {
        set value [dict get $values $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "gate_resistance: $path gives $key $value, not a positive number"
        }
        dict set out $key [expr {$value / 1000.0}]
    }
    foreach key {licon_cut mcon_cut} {
        lassign [dict get $values $key] size spacing
        if {![string is integer -strict $size] || ![string is integer -strict $spacing] || $size <= 0 || $spacing < 0} {
            error "gate_resistance: $path gives $key [dict get $values $key]"
        }
        dict set out $key [list [expr {$size / 1000.0}] [expr {$spacing / 1000.0}]]
    }
    return $out
}

# PARTS OF ONE FINGER
# The kit's models hold no gate resistance (the paper on RF CMOS LNA design methodology,
# section IV, Input Match), so it is added per finger as lib/mos.tcl draws the finger:
# the poly over the diffusion (w/3l squares fed from one end, w/12l from both), and at
# each end the neck up to the poly bar, the licon row along the bar, li along the row
# to the mcon at every other source/drain column, and that mcon.
proc rfc::gate_resistance_parts {w l {ends 2} {corner typical}} {
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gate_resistance: $name $value refused, it must be above zero"
        }
    }
    if {$ends ni {1 2}} {
        error "gate_resistance: ends $ends refused, a finger is contacted at 1 or 2 ends"
    }
    set tech [rfc::gate::tech_values [rfc::gate::tech_file] $corner]
    dict with tech {}

    # finger pitch and bar geometry of lib/mos.tcl
    set pitch [expr {$l + [rfc::r licon.1] + 2 * [rfc::r licon.11]}]
    set neck [rfc::r poly.8]
    set into_bar [expr {$rfc::gate_bar(contact_low) - $neck}]
    set row_height [expr {$rfc::gate_bar(contact_high) - $rfc::gate_bar(contact_low)}]
    lassign $licon_cut size spacing
    set cuts [expr {$pitch / ($size + $spacing)}]

    set parts [dict create]
    dict set parts distributed [expr {$poly_sheet * $w / ($ends == 2 ? 12.0 : 3.0) / $l}]
    dict set parts neck [expr {$poly_sheet * ($neck / $l + $into_bar / $pitch)}]
    dict set parts contact [expr {$poly_contact / $cuts}]
    # li from the finger's cuts to the mcon half a pitch away; two fingers share an mcon
    dict set parts li [expr {$li_sheet * ($pitch / 2.0) / $row_height}]
    dict set parts mcon [expr {2 * $mcon}]
    set end [expr {[dict get $parts neck] + [dict get $parts contact] + [dict get $parts li] + [dict get $parts mcon]}]
    dict set parts end $end
    dict set parts cuts_per_finger $cuts
    dict set parts total [expr {[dict get $parts distributed] + $end / $ends}]
    return $parts
}

proc rfc::gate_resistance {w l {ends 2} {corner typical}} {
    return [dict get [rfc::gate_resistance_parts $w $l $ends $corner] total]
}

if {[namespace which rfc::r] eq ""} {
    source [file join $rfc::gate::root lib rules.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [catch {
        puts [rfc::gate_resistance_parts {*}$argv]
    } message]} {
        puts stderr [expr {[info exists message] ? $message : "usage: gate_resistance.tcl W L ?ENDS? ?typical|high|low?"}]
        exit 1
    }
}
