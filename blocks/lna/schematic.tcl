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
        mirror_fingers pb_fingers cas_fingers cas_source_fingers lg_nfet_fingers gc_switch_fingers
    }
    # whole counts that may be zero
    variable count_keys {lg_pfet_fingers}
    variable number_keys {
        current_ma w l lp sh_l rf_length_um rb_length_um cin_pf ibias_ua mirror_l
        pb_ua pb_resistor_um cas_resistor_um vcas_pf
    }

    # MiM unit of the catalogue's arrays, 2 fF/um2 x (11 + 0.15 um)^2 in the kit model
    variable mim_um 11
    variable mim_unit_pf 0.248645

    # Switch and logic devices, fingers of w x l um
    variable logic {nfet {1 0.15 1} pfet {2 0.15 1}}
    variable slice_switch {nfet {2 0.15 1} pfet {2 0.15 1}}

    # most fingers in one drawn row, which sets the junctions of every MOS line
    variable row_fingers 8

    # low-gain banks and the lg bit that switches each in
    variable banks {lg1 {rf_lg1_segments lg[1]} lg2 {rf_lg2_segments lg[0]}}
}

namespace eval rfc {}
foreach part {views rules mos} {
    source [file join $rfc::lna_schematic::root lib $part.tcl]
}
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

    variable count_keys
    set known [concat slices $slice_keys $whole_keys $count_keys $number_keys]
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
    foreach key $count_keys {
        if {![regexp {^(0|[1-9][0-9]*)$} [dict get $sizing $key]]} {
            error "schematic: $key is '[dict get $sizing $key]', not a whole number"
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
# Junctions as the layout draws the device in rows of row_fingers, averaged per finger
# and written unitless, because the kit's scale of 1u would shrink a suffixed value again.
# The kit scales its mismatch by mult, not by m, so both are written; with m alone every
# finger would share one draw of a single finger's spread.
proc rfc::lna_schematic::mos {name type d g s w l fingers} {
    variable row_fingers
    set body [expr {$type eq "pfet" ? "vdd" : "vss"}]
    lassign [rfc::mos_junctions $w $fingers $row_fingers] ad as pd ps
    set line "$name $d $g $s $body sky130_fd_pr__${type}_01v8 w=$w l=$l"
    foreach {key value} [list ad $ad as $as pd $pd ps $ps] {
        append line " $key=[format %.6g $value]"
    }
    if {$fingers > 1} {
        append line " mult=$fingers m=$fingers"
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

# UNITS
# unit -> slice: slice k of weight n is n unit slices that share only its enables
proc rfc::lna_schematic::units {weights} {
    set out {}
    foreach weight $weights k {0 1 2} {
        for {set copy 0} {$copy < $weight} {incr copy} {
            lappend out $k
        }
    }
    return $out
}

# per-unit value of a per-slice key
proc rfc::lna_schematic::unit_value {sizing key} {
    set weight [lindex [dict get $sizing slices] 0]
    set value [expr {[lindex [dict get $sizing $key] 0] / double($weight)}]
    return [expr {[string match *_fingers $key] ? int(round($value)) : $value}]
}

# NETLIST
# In the core of the allowance variant the Mn gates, the Mn sources and the Cb top plates
# get nets of their own, so that the wrapper can put the feed resistances in series.
proc rfc::lna_schematic::netlist {sizing {variant plain}} {
    variable ports
    variable banks
    variable slice_switch
    set bias [rfc::lna_bias_check [bias_sizing $sizing]]
    set unit_slices [units [dict get $sizing slices]]
    foreach key {mn_fingers mp_fingers mc_fingers sh_fingers cp_pf cb_pf} {
        set unit($key) [unit_value $sizing $key]
    }
    set gc_switch [dict create nfet [list 2 0.15 [dict get $sizing gc_switch_fingers]] \
        pfet [list 2 0.15 [dict get $sizing gc_switch_fingers]]]
    set bank_switch [dict create nfet [list 2 0.15 [dict get $sizing lg_nfet_fingers]] \
        pfet [list 2 0.15 [dict get $sizing lg_pfet_fingers]]]
    dict with sizing {}

    switch -- $variant {
        core {
            set cell lna_core
            set cell_ports [concat $ports [core_ports [llength $unit_slices]]]
            set mn_gate gn
        }
        plain {
            set cell lna
            set cell_ports $ports
            set mn_gate g
            append text "* Generated by blocks/lna/schematic.tcl (make lna) from blocks/lna/lna.sizing; do not edit.\n"
        }
        default { error "schematic: unknown netlist variant '$variant'" }
    }
    append text ".subckt $cell [join $cell_ports]\n"

    append text "* INPUT AND FEEDBACK\n"
    append text [mim xcin g rf_in $cin_pf]
    append text [segments xrf_hg rf_out g $rf_length_um $rf_hg_segments]

    append text "\n* LOW-GAIN BANKS\n"
    dict for {bank entry} $banks {
        lassign $entry key bit
        append text "* $bit switches RF_[string toupper $bank] in\n"
        append text [segments xrf_$bank ${bank}_bank g $rf_length_um [dict get $sizing $key]]
        append text [sized x${bank}_pass_n nfet rf_out ${bank}_on ${bank}_bank $bank_switch]
        if {$lg_pfet_fingers > 0} {
            append text [sized x${bank}_pass_p pfet rf_out ${bank}_off ${bank}_bank $bank_switch]
        }
    }

    set u -1
    foreach slice $unit_slices {
        incr u
        append text "\n* UNIT $u OF SLICE $slice\n"
        set mn_source [expr {$variant eq "core" ? "sn$u" : "vss"}]
        set cb_top [expr {$variant eq "core" ? "cb$u" : "sp$u"}]
        append text [mos xsh$u pfet sp$u hb$u vdd $w $sh_l $unit(sh_fingers)]
        append text [mim xcb$u $cb_top vss $unit(cb_pf)]
        append text [mos xmp$u pfet rf_out pg$u sp$u $w $lp $unit(mp_fingers)]
        append text [mim xcp$u g pg$u $unit(cp_pf)]
        append text "xrb$u pb pg$u vss sky130_fd_pr__res_high_po_0p35 l=$rb_length_um\n"
        append text [mos xmc$u nfet rf_out gc$u x$u $w $l $unit(mc_fingers)]
        append text [mos xmn$u nfet x$u $mn_gate $mn_source $w $l $unit(mn_fingers)]
        append text "* header gate on hb or at vdd, cascode gate on vcas or at vss\n"
        append text [pass_gate xhb_pass$u hb hb$u slice_on$slice slice_off$slice $slice_switch]
        append text [sized xhb_pull$u pfet hb$u slice_on$slice vdd $slice_switch]
        append text [pass_gate xgc_pass$u vcas gc$u slice_on$slice slice_off$slice $gc_switch]
        append text [sized xgc_pull$u nfet gc$u slice_off$slice vss $slice_switch]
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
    append text [mim xcvcas vcas vss $vcas_pf]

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

# ALLOWANCE
# The core's inner nets that the wrapper reaches, after the ports of the cell
proc rfc::lna_schematic::core_ports {count} {
    set out {g gn pb lg1_bank lg2_bank lg1_on lg2_on}
    foreach kind {x sp cb sn pg hb gc} {
        for {set u 0} {$u < $count} {incr u} {
            lappend out $kind$u
        }
    }
    return $out
}

# role cell -> list of {a b fF rowfingers} from the extracted array couplings
proc rfc::lna_schematic::read_couplings {path} {
    if {![file readable $path]} {
        error "schematic: no array couplings $path (blocks/lna/couplings.sh)"
    }
    set couplings [dict create]
    set line_number 0
    foreach line [split [rfc::read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 5} {
            error "schematic: $path line $line_number is not 'cell a b fF fingers': $line"
        }
        lassign $line cell a b ff fingers
        foreach terminal [list $a $b] {
            if {$terminal ni {d g s b sub}} {
                error "schematic: $path line $line_number has an unknown terminal $terminal: $line"
            }
        }
        if {![positive $ff] || ![whole $fingers]} {
            error "schematic: $path line $line_number is garbled: $line"
        }
        dict lappend couplings $cell [list $a $b $ff $fingers]
    }
    foreach cell {nfet_l0p15 pfet_l0p15 header} {
        if {![dict exists $couplings $cell]} {
            error "schematic: $path has no coupling of $cell"
        }
    }
    return $couplings
}

# Wiring allowance of the layout plan, per net, in the wrapper cell. Every entry is
# {name a b value}: a value in F is a capacitor, in ohm a resistor.
namespace eval rfc::lna_schematic {
    variable wiring {
        g_wire         {c g vss 100e-15}
        g_feed         {r g gn 1.0}
        rf_out_wire    {c rf_out vss 60e-15}
        gate_to_output {c g rf_out 2e-15}
    }
    variable unit_wiring {
        x_wire    {c x vss 20e-15}
        cb_feed   {r sp cb 0.3}
        mn_source {r sn vss 0.3}
    }
    # Cin's bottom plate on rf_in, per MiM unit (about 120 fF for 60 units)
    variable cin_plate_ff_per_unit 2.0
}

# array couplings of one device, terminals mapped onto nets, scaled by rows of fingers
proc rfc::lna_schematic::coupling_lines {name couplings cell nets fingers} {
    # sub is the substrate under a well, vss in the block
    dict set nets sub vss
    set text ""
    set n 0
    foreach entry [dict get $couplings $cell] {
        lassign $entry a b ff row
        set na [dict get $nets $a]
        set nb [dict get $nets $b]
        if {$na eq $nb} continue
        set value [expr {$ff * $fingers / double($row)}]
        append text "c${name}_[incr n] $na $nb [format %.6g $value]f\n"
    }
    return $text
}

proc rfc::lna_schematic::allowance {sizing couplings} {
    variable ports
    variable banks
    variable wiring
    variable unit_wiring
    variable cin_plate_ff_per_unit
    # the extraction has no row of the LG switch's pfet, so its couplings can't be placed
    if {[dict get $sizing lg_pfet_fingers] > 0} {
        error "schematic: the allowance has no couplings for an LG pfet of [dict get $sizing lg_pfet_fingers] fingers"
    }
    set count [llength [units [dict get $sizing slices]]]
    foreach key {mn_fingers mp_fingers mc_fingers sh_fingers} {
        set unit($key) [unit_value $sizing $key]
    }
    set inner [core_ports $count]

    append text "* Generated by blocks/lna/schematic.tcl --allowance from blocks/lna/lna.sizing and\n"
    append text "* blocks/lna/array_couplings.txt; do not edit.\n"
    append text [netlist $sizing core]
    append text "\n.subckt lna [join $ports]\n"
    append text "xcore [join $ports] [join $inner] lna_core\n"

    append text "* WIRING\n"
    foreach {name entry} $wiring {
        lassign $entry kind a b value
        append text [element $kind $name $a $b $value]
    }
    set plate [expr {[mim_units [dict get $sizing cin_pf]] * $cin_plate_ff_per_unit * 1e-15}]
    append text [element c cin_plate rf_in vss $plate]
    for {set u 0} {$u < $count} {incr u} {
        foreach {name entry} $unit_wiring {
            lassign $entry kind a b value
            set a [expr {$a in {vss g rf_out} ? $a : "$a$u"}]
            set b [expr {$b in {vss g rf_out} ? $b : "$b$u"}]
            append text [element $kind $name$u $a $b $value]
        }
    }

    append text "\n* ARRAY COUPLINGS\n"
    for {set u 0} {$u < $count} {incr u} {
        append text [coupling_lines mn$u $couplings nfet_l0p15 [dict create d x$u g gn s sn$u b vss] $unit(mn_fingers)]
        append text [coupling_lines mc$u $couplings nfet_l0p15 [dict create d rf_out g gc$u s x$u b vss] $unit(mc_fingers)]
        append text [coupling_lines mp$u $couplings pfet_l0p15 [dict create d rf_out g pg$u s sp$u b vdd] $unit(mp_fingers)]
        append text [coupling_lines sh$u $couplings header [dict create d sp$u g hb$u s vdd b vdd] $unit(sh_fingers)]
    }
    dict for {bank entry} $banks {
        append text [coupling_lines $bank $couplings nfet_l0p15 \
            [dict create d rf_out g ${bank}_on s ${bank}_bank b vss] [dict get $sizing lg_nfet_fingers]]
    }
    append text ".ends\n"
    return $text
}

proc rfc::lna_schematic::element {kind name a b value} {
    switch -- $kind {
        c { return "c$name $a $b [format %.6g [expr {$value * 1e15}]]f\n" }
        r { return "r$name $a $b [format %.6g $value]\n" }
        default { error "schematic: unknown allowance element $kind" }
    }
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
    set couplings_path [file join $root blocks lna array_couplings.txt]
    set allowance_path ""
    set out ""
    foreach {option value} $arguments {
        switch -- $option {
            --sizing { set sizing_path $value }
            --out { set out $value }
            --allowance { set allowance_path $value }
            --couplings { set couplings_path $value }
            default { error "schematic: unknown option '$option' (options: --sizing FILE, --out DIR, --allowance FILE, --couplings FILE)" }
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
    if {$allowance_path ne ""} {
        rfc::write_file $allowance_path [allowance $sizing [read_couplings $couplings_path]]
        puts "schematic: wrote $allowance_path"
        return
    }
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
