# LNA SCHEMATIC
namespace eval rfc::lna_schematic {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable ports {rf_in rf_out ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0] vdd vss}
    variable inputs {rf_in ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0]}

    # keys of lna.sizing: per slice, whole counts, and plain numbers
    variable slice_keys {mn_fingers mp_fingers mc_fingers sh_fingers cp_pf cb_pf}
    variable whole_keys {
        rf_hg_segments rf_lg1_segments rf_lg2_segments replica_ratio
        mirror_fingers pb_fingers cas_fingers cas_source_fingers
    }
    variable number_keys {
        current_ma w l lp sh_l rf_length_um rb_length_um cin_pf ibias_ua mirror_l
        pb_ua pb_resistor_um cas_resistor_um
    }

    # MiM unit of the catalogue's arrays, 2 fF/um2 x (11 + 0.15 um)^2 in the kit model
    variable mim_um 11
    variable mim_unit_pf 0.248645
    variable vcas_decoupling_pf 1.0

    # Switch and logic devices, fingers of w x l um. The low-gain switches pass about
    # 0.8 V, where the pfet is nearly off, so the nfet carries the on-resistance.
    variable logic {nfet {1 0.15 1} pfet {2 0.15 1}}
    variable slice_switch {nfet {2 0.15 1} pfet {2 0.15 1}}
    variable bank_switch {nfet {2 0.15 64} pfet {2 0.15 16}}

    # low-gain banks and the lg bit that switches each in
    variable banks {lg1 {rf_lg1_segments lg[1]} lg2 {rf_lg2_segments lg[0]}}
}

namespace eval rfc {}
source [file join $rfc::lna_schematic::root lib views.tcl]
source [file join $rfc::lna_schematic::here bias.tcl]

# SIZING FILE
proc rfc::lna_schematic::positive {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && $value > 0}]
}

proc rfc::lna_schematic::whole {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

# key -> value of a sizing file, every line "key value" or a comment
proc rfc::lna_schematic::read_sizing {path} {
    variable slice_keys
    variable whole_keys
    variable number_keys
    if {![file readable $path]} {
        error "schematic: no sizing file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set sizing [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "schematic: $path line $line_number is not 'key value': $line"
        }
        lassign $line key value
        if {[dict exists $sizing $key]} {
            error "schematic: $path holds $key twice"
        }
        dict set sizing $key $value
    }

    set known [concat slices $slice_keys $whole_keys $number_keys]
    foreach key [dict keys $sizing] {
        if {$key ni $known} {
            error "schematic: $path has an unknown key $key"
        }
    }
    foreach key $known {
        if {![dict exists $sizing $key]} {
            error "schematic: $path has no key $key"
        }
    }
    set weights [dict get $sizing slices]
    if {[catch {llength $weights} count] || $count != 3} {
        error "schematic: slices is '$weights', not three weights"
    }
    foreach weight $weights {
        if {![whole $weight]} {
            error "schematic: slices is '$weights', not three whole weights"
        }
    }
    foreach key $whole_keys {
        if {![whole [dict get $sizing $key]]} {
            error "schematic: $key is '[dict get $sizing $key]', not a positive whole number"
        }
    }
    foreach key $number_keys {
        if {![positive [dict get $sizing $key]]} {
            error "schematic: $key is '[dict get $sizing $key]', not a number above zero"
        }
    }
    foreach key $slice_keys {
        set values [dict get $sizing $key]
        if {[catch {llength $values} count] || $count != 3} {
            error "schematic: $key is '$values', not one value per slice"
        }
        set test [expr {[string match *_fingers $key] ? "whole" : "positive"}]
        foreach value $values weight $weights {
            if {![$test $value]} {
                error "schematic: $key is '$values', and '$value' is not [expr {$test eq "whole" ? "a positive whole number" : "a number above zero"}]"
            }
        }
        # every slice is its weight in units of weight 1
        set unit [expr {double([lindex $values 0]) / [lindex $weights 0]}]
        if {$test eq "whole" && $unit != round($unit)} {
            error "schematic: $key is '$values', which gives [format %.4g $unit] per unit of weight, not a whole number"
        }
        foreach value $values weight $weights {
            if {abs($value - $unit * $weight) > 1e-9 * $value} {
                error "schematic: $key is '$values', not in the proportion of the slices $weights"
            }
        }
    }
    return $sizing
}

# the sizing in the keys of rfc::lna_bias_check, with the bias finger counts derived
proc rfc::lna_schematic::bias_sizing {sizing} {
    set weights [dict get $sizing slices]
    set bias [rfc::lna_bias_defaults c]
    dict set bias units [tcl::mathop::+ {*}$weights]
    foreach {key from} {mn_fingers_unit mn_fingers mp_fingers_unit mp_fingers mc_fingers_unit mc_fingers
            header_fingers_unit sh_fingers} {
        dict set bias $key [expr {[lindex [dict get $sizing $from] 0] / [lindex $weights 0]}]
    }
    foreach {key from} {w w l l mp_l lp header_l sh_l current_ma current_ma replica_ratio replica_ratio
            ibias_ua ibias_ua mirror_fingers mirror_fingers mirror_l mirror_l cas_fingers cas_fingers
            cas_source_fingers cas_source_fingers cas_resistor_um cas_resistor_um
            rf_segments rf_hg_segments rf_um rf_length_um rb_um rb_length_um
            pb_fingers pb_fingers pb_ua pb_ua pb_resistor_um pb_resistor_um} {
        dict set bias $key [dict get $sizing $from]
    }
    return $bias
}

# MiM units for a value in pF
proc rfc::lna_schematic::mim_units {pf} {
    variable mim_unit_pf
    return [expr {max(1, round($pf / $mim_unit_pf))}]
}

# DEVICES
proc rfc::lna_schematic::mos {name type d g s w l fingers} {
    set body [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set line "$name $d $g $s $body sky130_fd_pr__${type}_01v8 w=$w l=$l"
    if {$fingers > 1} {
        append line " m=$fingers"
    }
    return "$line\n"
}

# a device of a size table {nfet {w l fingers} pfet {w l fingers}}
proc rfc::lna_schematic::sized {name type d g s table} {
    lassign [dict get $table $type] w l fingers
    return [mos $name $type $d $g $s $w $l $fingers]
}

proc rfc::lna_schematic::segments {name a b length count} {
    set text ""
    for {set k 1} {$k <= $count} {incr k} {
        append text "${name}_$k $a $b vss sky130_fd_pr__res_high_po_0p35 l=$length\n"
    }
    return $text
}

proc rfc::lna_schematic::mim {name top bottom pf} {
    variable mim_um
    set units [mim_units $pf]
    set line "$name $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$mim_um l=$mim_um"
    if {$units > 1} {
        append line " m=$units"
    }
    return "$line\n"
}

proc rfc::lna_schematic::inverter {name in out} {
    variable logic
    return "[sized ${name}_n nfet $out $in vss $logic][sized ${name}_p pfet $out $in vdd $logic]"
}

proc rfc::lna_schematic::nand {name a b out} {
    variable logic
    set stack [string range $name 1 end]_stack
    append text [sized ${name}_na nfet $out $a $stack $logic]
    append text [sized ${name}_nb nfet $stack $b vss $logic]
    append text [sized ${name}_pa pfet $out $a vdd $logic]
    append text [sized ${name}_pb pfet $out $b vdd $logic]
    return $text
}

# transmission gate from A to B, closed when ON is high and OFF low
proc rfc::lna_schematic::pass_gate {name a b on off table} {
    return "[sized ${name}_n nfet $a $on $b $table][sized ${name}_p pfet $a $off $b $table]"
}

# NETLIST
proc rfc::lna_schematic::netlist {sizing} {
    variable ports
    variable banks
    variable slice_switch
    variable bank_switch
    variable vcas_decoupling_pf
    set bias [rfc::lna_bias_check [bias_sizing $sizing]]
    dict with sizing {}

    append text "* Generated by blocks/lna/schematic.tcl (make lna) from blocks/lna/lna.sizing; do not edit.\n"
    append text ".subckt lna [join $ports]\n"

    append text "* INPUT AND FEEDBACK\n"
    append text [mim xcin g rf_in $cin_pf]
    append text [segments xrf_hg rf_out g $rf_length_um $rf_hg_segments]

    append text "\n* LOW-GAIN BANKS\n"
    dict for {bank entry} $banks {
        lassign $entry key bit
        append text "* $bit switches RF_[string toupper $bank] in\n"
        append text [segments xrf_$bank ${bank}_bank g $rf_length_um [dict get $sizing $key]]
        append text [pass_gate x${bank}_pass rf_out ${bank}_bank ${bank}_on ${bank}_off $bank_switch]
    }

    foreach k {0 1 2} weight $slices {
        append text "\n* SLICE $k, WEIGHT $weight\n"
        append text [mos xsh$k pfet sp$k hb$k vdd $w $sh_l [lindex $sh_fingers $k]]
        append text [mim xcb$k sp$k vss [lindex $cb_pf $k]]
        append text [mos xmp$k pfet rf_out pg$k sp$k $w $lp [lindex $mp_fingers $k]]
        append text [mim xcp$k pg$k g [lindex $cp_pf $k]]
        append text "xrb$k pb pg$k vss sky130_fd_pr__res_high_po_0p35 l=$rb_length_um\n"
        append text [mos xmc$k nfet rf_out gc$k x$k $w $l [lindex $mc_fingers $k]]
        append text [mos xmn$k nfet x$k g vss $w $l [lindex $mn_fingers $k]]
        append text "* header gate on hb or at vdd, cascode gate on vcas or at vss\n"
        append text [pass_gate xhb_pass$k hb hb$k slice_on$k slice_off$k $slice_switch]
        append text [sized xhb_pull$k pfet hb$k slice_on$k vdd $slice_switch]
        append text [pass_gate xgc_pass$k vcas gc$k slice_on$k slice_off$k $slice_switch]
        append text [sized xgc_pull$k nfet gc$k slice_off$k vss $slice_switch]
    }

    dict with bias {}
    append text "\n* IBIAS MIRROR\n"
    append text [sized xibias_pass nfet ibias bias_on ibias_gate $slice_switch]
    append text [sized xibias_pull nfet ibias_gate bias_off vss $slice_switch]
    append text [mos xmirror nfet ibias_gate ibias_gate vss $w $mirror_l $mirror_fingers]
    append text [mos xsink_replica nfet hb ibias_gate vss $w $mirror_l $replica_sink_fingers]
    append text [mos xsink_pb nfet pb ibias_gate vss $w $mirror_l $pb_sink_fingers]

    append text "\n* HEADER REPLICA\n"
    append text "* The diode connection is taken below Mp's copy, so the header copy's drain sits\n"
    append text "* at the core's sp and every header copies its current at an equal VSD.\n"
    append text [mos xsh_replica pfet sp_replica hb vdd $w $header_l $header_replica_fingers]
    append text [mos xmp_replica pfet hb pb sp_replica $w $mp_l $replica_fingers]
    append text [sized xhb_pull pfet hb bias_on vdd $slice_switch]

    append text "\n* PB GENERATOR\n"
    append text "xres_pb vdd pb_source vss sky130_fd_pr__res_high_po_0p35 l=$pb_resistor_um\n"
    append text [mos xmp_pb pfet pb pb pb_source $w $mp_l $pb_fingers]

    append text "\n* VCAS STACK\n"
    append text [mos xcas_source pfet vcas hb vdd $w $header_l $cas_source_fingers]
    append text [mos xmc_replica nfet vcas vcas cas_bottom $w $l $cas_fingers]
    append text "xres_cas cas_bottom vss vss sky130_fd_pr__res_high_po_0p35 l=$cas_resistor_um\n"
    append text [mim xcvcas vcas vss $vcas_decoupling_pf]

    append text "\n* ENABLE LOGIC\n"
    append text "* With bias_en low the sinks' gate is pulled to vss and hb to vdd, which opens\n"
    append text "* every replica branch and the vcas stack, and each slice is switched off.\n"
    append text [inverter xbias_invert bias_en bias_off]
    append text [inverter xbias_buffer bias_off bias_on]
    foreach k {0 1 2} {
        append text [nand xslice_nand$k slice_en\[$k\] bias_on slice_off$k]
        append text [inverter xslice_invert$k slice_off$k slice_on$k]
    }
    dict for {bank entry} $banks {
        set bit [lindex $entry 1]
        append text [inverter x${bank}_invert $bit ${bank}_off]
        append text [inverter x${bank}_buffer ${bank}_off ${bank}_on]
    }
    append text ".ends\n"
    return $text
}

# SYMBOL AND SCHEMATIC
# rfc::symbol_text with a note on the generator among the symbol's attributes
proc rfc::lna_schematic::symbol {} {
    variable ports
    variable inputs
    set text [rfc::symbol_text lna [dict create ports $ports left $inputs]]
    set template "template=\"name=x1\"\n"
    if {[string first $template $text] < 0} {
        error "schematic: rfc::symbol_text wrote no template line"
    }
    set note "generated=\"blocks/lna/schematic.tcl (make lna) from blocks/lna/lna.sizing, do not edit\"\n"
    return [string map [list $template $template$note] $text]
}

# The symbol placed with a label on every pin, at the pin positions of rfc::symbol_text.
proc rfc::lna_schematic::viewing_schematic {} {
    variable ports
    variable inputs
    append text "v {xschem version=3.4.5 file_version=1.2}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {Generated by blocks/lna/schematic.tcl (make lna) from blocks/lna/lna.sizing; do not edit.} -300 -120 0 0 0.3 0.3 {}\n"
    append text "C {lna.sym} 0 0 0 0 {name=x1}\n"
    set left_y 0
    set right_y 0
    set label 0
    foreach port $ports {
        incr label
        if {$port in $inputs} {
            append text "C {lab_pin.sym} -80 $left_y 0 0 {name=l$label lab=$port}\n"
            incr left_y 20
        } else {
            append text "C {lab_pin.sym} 80 $right_y 0 1 {name=l$label lab=$port}\n"
            incr right_y 20
        }
    }
    return $text
}

# MAIN
# Without --out the views go to views/spice and views/sym and the schematic to
# blocks/lna. With --out DIR they go to DIR/spice, DIR/sym and DIR/lna.
proc rfc::lna_schematic::main {arguments} {
    variable root
    set sizing_path [file join $root blocks lna lna.sizing]
    set out ""
    foreach {option value} $arguments {
        switch -- $option {
            --sizing { set sizing_path $value }
            --out { set out $value }
            default { error "schematic: unknown option '$option' (options: --sizing FILE, --out DIR)" }
        }
    }
    if {[llength $arguments] % 2} {
        error "schematic: option '[lindex $arguments end]' has no value"
    }
    if {$out eq ""} {
        set paths [list [file join $root views spice lna.spice] [file join $root views sym lna.sym] \
            [file join $root blocks lna lna.sch]]
    } else {
        set paths [list [file join $out spice lna.spice] [file join $out sym lna.sym] [file join $out lna lna.sch]]
    }
    set sizing [read_sizing $sizing_path]
    set texts [list [netlist $sizing] [symbol] [viewing_schematic]]
    foreach path $paths text $texts {
        rfc::write_file $path $text
    }
    puts "schematic: wrote [join $paths {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::lna_schematic::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
