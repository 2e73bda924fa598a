# LNA BIAS
namespace eval rfc::lna_bias {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable schemes {a c c_fixed}
    variable common_keys {
        scheme units w l mn_fingers_unit mp_fingers_unit mc_fingers_unit mp_l
        header_fingers_unit header_l current_ma replica_ratio
        ibias_ua mirror_fingers mirror_l cas_fingers cas_source_fingers cas_resistor_um
        rf_segments rf_um rb_um
    }
    variable scheme_keys {
        a {}
        c {pb_fingers pb_ua pb_resistor_um}
        c_fixed {pb_fixed_v}
    }
    variable whole_keys {
        units mn_fingers_unit mp_fingers_unit mc_fingers_unit header_fingers_unit
        mirror_fingers cas_fingers cas_source_fingers rf_segments pb_fingers
    }

    variable defaults {
        a {
            scheme a units 4 w 2 l 0.15 mn_fingers_unit 30 mp_fingers_unit 40 mc_fingers_unit 30
            mp_l 0.3 header_fingers_unit 40 header_l 0.15 current_ma 3.28 replica_ratio 40
            ibias_ua 20 mirror_fingers 10 mirror_l 2 cas_fingers 1
            cas_source_fingers 1 cas_resistor_um 15 rf_segments 3 rf_um 0.5 rb_um 4
        }
        c {
            scheme c units 4 w 2 l 0.15 mn_fingers_unit 30 mp_fingers_unit 40 mc_fingers_unit 30
            mp_l 0.15 header_fingers_unit 100 header_l 0.5 current_ma 3.2 replica_ratio 40
            ibias_ua 20 mirror_fingers 4 mirror_l 2 cas_fingers 1
            cas_source_fingers 3 cas_resistor_um 12.4 rf_segments 3 rf_um 0.5 rb_um 4
            pb_fingers 3 pb_ua 60 pb_resistor_um 6.5
        }
        c_fixed {
            scheme c_fixed units 4 w 2 l 0.15 mn_fingers_unit 30 mp_fingers_unit 40 mc_fingers_unit 30
            mp_l 0.15 header_fingers_unit 100 header_l 0.5 current_ma 3.2 replica_ratio 40
            ibias_ua 20 mirror_fingers 4 mirror_l 2 cas_fingers 1
            cas_source_fingers 3 cas_resistor_um 12.4 rf_segments 3 rf_um 0.5 rb_um 4
            pb_fixed_v 0.3
        }
    }

    # limits of the op row and of this study
    variable limit_ma 4.0
    variable budget_ma 3.7
    variable tracking_limit_pct 8.0
    variable mn_vds_min_v 0.25
    variable sat_margin_min_v 0.05

    variable keep_scratch 0
}

source [file join $rfc::lna_bias::root charact tables.tcl]

# SIZING
proc rfc::lna_bias::whole {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

proc rfc::lna_bias::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# count of fingers that carries CURRENT when the ibias diode of FINGERS carries ibias
proc rfc::lna_bias::scaled_fingers {key fingers current ibias} {
    set exact [expr {double($fingers) * $current / $ibias}]
    set count [expr {round($exact)}]
    if {$count < 1 || abs($exact - $count) > 1e-6 * $exact} {
        error "lna_bias: key '$key' gives [format %.4g $exact] mirror fingers, not a whole number"
    }
    return $count
}

proc rfc::lna_bias_defaults {scheme} {
    if {![dict exists $rfc::lna_bias::defaults $scheme]} {
        error "lna_bias: unknown scheme '$scheme' (schemes: $rfc::lna_bias::schemes)"
    }
    return [dict get $rfc::lna_bias::defaults $scheme]
}

# The sizing with the derived finger counts of the bias added.
proc rfc::lna_bias_check {sizing} {
    namespace upvar ::rfc::lna_bias schemes schemes common_keys common_keys \
        scheme_keys scheme_keys whole_keys whole_keys
    if {[catch {dict size $sizing}]} {
        error "lna_bias: sizing is not a key-value list: $sizing"
    }
    if {![dict exists $sizing scheme]} {
        error "lna_bias: sizing has no key 'scheme'"
    }
    set scheme [dict get $sizing scheme]
    if {$scheme ni $schemes} {
        error "lna_bias: key 'scheme' is '$scheme', not one of $schemes"
    }
    set keys [concat $common_keys [dict get $scheme_keys $scheme]]
    dict for {key value} $sizing {
        if {$key ni $keys} {
            error "lna_bias: unknown key '$key' for scheme $scheme"
        }
    }
    foreach key $keys {
        if {![dict exists $sizing $key]} {
            error "lna_bias: sizing has no key '$key'"
        }
        if {$key eq "scheme"} {
            continue
        }
        set value [dict get $sizing $key]
        if {$key in $whole_keys} {
            if {![lna_bias::whole $value]} {
                error "lna_bias: key '$key' is '$value', not a positive whole number"
            }
        } elseif {![lna_bias::decimal $value] || $value <= 0} {
            error "lna_bias: key '$key' is '$value', not a number above zero"
        }
    }
    dict with sizing {}
    if {$scheme eq "c_fixed" && $pb_fixed_v >= 1.8} {
        error "lna_bias: key 'pb_fixed_v' is $pb_fixed_v V, not below the 1.8 V supply"
    }

    # replicas of Mp and of the header, each 1 / replica_ratio of the core
    foreach {key fingers} [list replica_fingers [expr {$mp_fingers_unit * $units}] \
            header_replica_fingers [expr {$header_fingers_unit * $units}]] {
        set exact [expr {double($fingers) / $replica_ratio}]
        set count [expr {round($exact)}]
        if {$count < 1 || abs($exact - $count) > 1e-6 * $exact} {
            error "lna_bias: key 'replica_ratio' gives [format %.4g $exact] fingers for the $key, not a whole number"
        }
        dict set sizing $key $count
    }
    set replica_ua [expr {1e3 * $current_ma / $replica_ratio}]
    dict set sizing replica_sink_fingers [lna_bias::scaled_fingers replica_ratio $mirror_fingers $replica_ua $ibias_ua]
    if {$scheme eq "c"} {
        dict set sizing pb_sink_fingers [lna_bias::scaled_fingers pb_ua $mirror_fingers $pb_ua $ibias_ua]
    }
    return $sizing
}

# NETLIST
proc rfc::lna_bias::nfet {name d g s fingers w l} {
    return "$name $d $g $s vss sky130_fd_pr__nfet_01v8 w=$w l=$l m=$fingers\n"
}

proc rfc::lna_bias::pfet {name d g s fingers w l} {
    return "$name $d $g $s vdd sky130_fd_pr__pfet_01v8 w=$w l=$l m=$fingers\n"
}

proc rfc::lna_bias::segment {name a b um} {
    return "$name $a $b vss sky130_fd_pr__res_high_po_0p35 l=$um\n"
}

# Ports vdd vss ibias rf_out g pb vcas, with pb driven by the bench in scheme c_fixed
# In HG every slice is on, so the core is drawn as one slice of all its units.
proc rfc::lna_bias_netlist {sizing {cell lna_bias}} {
    set sizing [rfc::lna_bias_check $sizing]
    dict with sizing {}
    set mn [expr {$mn_fingers_unit * $units}]
    set mp [expr {$mp_fingers_unit * $units}]
    set mc [expr {$mc_fingers_unit * $units}]
    set header [expr {$header_fingers_unit * $units}]
    set header_gate [expr {$scheme eq "a" ? "vss" : "hb"}]

    append text ".subckt $cell vdd vss ibias rf_out g pb vcas\n"
    append text "* CORE, SCHEME $scheme\n"
    append text [lna_bias::pfet xsh sp $header_gate vdd $header $w $header_l]
    append text [lna_bias::pfet xmp rf_out mp_gate sp $mp $w $mp_l]
    append text [lna_bias::nfet xmc rf_out vcas x $mc $w $l]
    append text [lna_bias::nfet xmn x g vss $mn $w $l]
    for {set k 1} {$k <= $rf_segments} {incr k} {
        append text [lna_bias::segment xrf$k rf_out g $rf_um]
    }
    append text [lna_bias::segment xrb pb mp_gate $rb_um]

    append text "\n* IBIAS MIRROR\n"
    append text [lna_bias::nfet xmirror ibias ibias vss $mirror_fingers $w $mirror_l]
    if {$scheme eq "a"} {
        append text [lna_bias::nfet xsink_replica pb ibias vss $replica_sink_fingers $w $mirror_l]
    } else {
        append text [lna_bias::nfet xsink_replica hb ibias vss $replica_sink_fingers $w $mirror_l]
    }
    if {$scheme eq "c"} {
        append text [lna_bias::nfet xsink_pb pb ibias vss $pb_sink_fingers $w $mirror_l]
    }

    if {$scheme eq "a"} {
        append text "\n* REPLICA DIODE\n"
        append text [lna_bias::pfet xsh_replica sp_replica vss vdd $header_replica_fingers $w $header_l]
        append text [lna_bias::pfet xmp_replica pb pb sp_replica $replica_fingers $w $mp_l]
    } else {
        append text "\n* HEADER REPLICA\n"
        append text "* The diode connection is taken below Mp's replica, so the header replica's drain\n"
        append text "* sits at the core's sp and the header copies its current at an equal VSD.\n"
        append text [lna_bias::pfet xsh_replica sp_replica hb vdd $header_replica_fingers $w $header_l]
        append text [lna_bias::pfet xmp_replica hb pb sp_replica $replica_fingers $w $mp_l]
    }
    if {$scheme eq "c"} {
        append text "\n* PB GENERATOR\n"
        append text "* Mp's VSG below vdd less the resistor drop, so the header's VSD is about pb_ua R.\n"
        append text [lna_bias::segment xres_pb vdd pb_source $pb_resistor_um]
        append text [lna_bias::pfet xmp_pb pb pb pb_source $pb_fingers $w $mp_l]
    }

    append text "\n* VCAS STACK\n"
    if {$scheme eq "a"} {
        append text [lna_bias::pfet xcas_source vcas pb vdd $cas_source_fingers $w $mp_l]
    } else {
        append text [lna_bias::pfet xcas_source vcas hb vdd $cas_source_fingers $w $header_l]
    }
    append text [lna_bias::nfet xmc_replica vcas vcas cas_bottom $cas_fingers $w $l]
    append text [lna_bias::segment xres_cas cas_bottom vss $cas_resistor_um]
    append text ".ends $cell\n"
    return $text
}

# PROBES
# ngspice expressions of the figures that one deck prints, for instance xlna
proc rfc::lna_bias::device {name type} {
    return "@m.xlna.$name.msky130_fd_pr__${type}_01v8"
}

proc rfc::lna_bias_probes {sizing} {
    set sizing [rfc::lna_bias_check $sizing]
    set scheme [dict get $sizing scheme]
    set mn [rfc::lna_bias::device xmn nfet]
    set mp [rfc::lna_bias::device xmp pfet]
    set probes [dict create \
        core_ma "1e3 * $mn\[id\]" \
        replica_ma "1e3 * [rfc::lna_bias::device xsink_replica nfet]\[id\]"]
    if {$scheme eq "c"} {
        dict set probes pb_ma "1e3 * [rfc::lna_bias::device xsink_pb nfet]\[id\]"
    }
    dict set probes vcas_ma "1e3 * [rfc::lna_bias::device xmc_replica nfet]\[id\]"
    dict set probes supply_ma "-1e3 * i(vsupply)"
    dict set probes ibias_ma "1e3 * i(vsense_ibias)"
    dict set probes mn_vds_v "v(xlna.x)"
    dict set probes gm_ms "1e3 * ($mn\[gm\] + $mp\[gm\])"
    foreach {name node} {rf_out rf_out sp xlna.sp pb pb vcas vcas} {
        dict set probes ${name}_v "v($node)"
    }

    # saturation margins, |VDS| - VDSAT
    set core {xmn nfet xmc nfet xmp pfet}
    if {$scheme ne "a"} {
        lappend core xsh pfet
    }
    set bias {xsink_replica nfet xcas_source pfet}
    if {$scheme eq "c"} {
        lappend bias xsink_pb nfet
    }
    if {$scheme ne "a"} {
        lappend bias xmp_replica pfet
    }
    foreach {group devices} [list core $core bias $bias] {
        foreach {name type} $devices {
            set m [rfc::lna_bias::device $name $type]
            dict set probes margin_${name}_v "abs($m\[vds\]) - abs($m\[vdsat\])"
        }
    }
    return $probes
}

# names of the core and bias devices whose margins a probe set holds
proc rfc::lna_bias::margin_names {probes group} {
    set names {}
    foreach key [dict keys $probes margin_*_v] {
        regexp {^margin_(.*)_v$} $key -> name
        set core [expr {$name in {xmn xmc xmp xsh}}]
        if {($group eq "core") == $core} {
            lappend names $name
        }
    }
    return $names
}

# DECK
proc rfc::lna_bias_deck {netlist probes corner_name corner ibias_ua {pb_fixed_v ""}} {
    set models [rfc::charact::models]
    if {[regexp {\s} $models]} {
        error "lna_bias: ngspice cannot read '$models', which holds a space"
    }
    append text "* LNA bias operating point at corner $corner_name\n"
    append text ".lib $models [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n\n"
    append text $netlist "\n"
    append text "* BENCH\n"
    append text "xlna vdd 0 ibias rf_out g pb vcas lna_bias\n"
    append text "vsupply vdd 0 [dict get $corner vdd]\n"
    append text "iref 0 ibias_feed [format %.6g [expr {$ibias_ua * 1e-6}]]\n"
    append text "vsense_ibias ibias_feed ibias 0\n"
    if {$pb_fixed_v ne ""} {
        append text "vpb pb 0 $pb_fixed_v\n"
    }
    append text "\n.control\nop\n"
    dict for {name expression} $probes {
        append text "let $name = $expression\nprint $name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# LOG
# Every probe printed once as "name = number" after one analysis. Any ngspice error,
# non-convergence, or a garbled or missing line fails the corner.
proc rfc::lna_bias_read_log {path names} {
    if {![file readable $path]} {
        error "no ngspice log $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set figures [dict create]
    set analyses 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[rfc::charact::ngspice_fault $line] ne ""} {
            error "$path line $line_number: ngspice: [string trim $line]"
        }
        if {[string match "Doing analysis at TEMP*" $line]} {
            incr analyses
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        set name [lindex $words 0]
        if {$name ni $names} {
            continue
        }
        if {[llength $words] != 3 || [lindex $words 1] ne "=" || ![regexp "^$number\$" [lindex $words 2]]} {
            error "$path line $line_number is garbled: $line"
        }
        if {[dict exists $figures $name]} {
            error "$path prints $name twice"
        }
        dict set figures $name [lindex $words 2]
    }
    if {$analyses != 1} {
        error "$path shows $analyses analyses, not 1"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path prints no $name"
        }
    }
    return $figures
}

# FIGURES OF ONE CORNER
proc rfc::lna_bias_figures {printed replica_ratio probes} {
    set figures [dict create]
    foreach name {core_ma replica_ma pb_ma vcas_ma ibias_ma} {
        if {[dict exists $printed $name]} {
            dict set figures $name [dict get $printed $name]
        }
    }
    set core [dict get $printed core_ma]
    set replica [dict get $printed replica_ma]
    if {!($core > 0) || !($replica > 0)} {
        error "core current $core mA and replica current $replica mA must both be above zero"
    }
    dict set figures total_ma [expr {[dict get $printed supply_ma] + [dict get $printed ibias_ma]}]
    dict set figures tracking_pct [expr {100.0 * ($core / ($replica * $replica_ratio) - 1)}]
    dict set figures mn_vds_v [dict get $printed mn_vds_v]
    foreach group {core bias} key {sat_margin_v bias_margin_v} device {sat_device bias_device} {
        set least ""
        foreach name [rfc::lna_bias::margin_names $probes $group] {
            set value [dict get $printed margin_${name}_v]
            if {$least eq "" || $value < $least} {
                set least $value
                set which $name
            }
        }
        if {$least eq ""} {
            error "no $group device margins among the probes"
        }
        dict set figures $key $least
        dict set figures $device $which
    }
    foreach name [dict keys $printed margin_*_v] {
        dict set figures $name [dict get $printed $name]
    }
    dict set figures gm_ms [dict get $printed gm_ms]
    foreach name {rf_out_v sp_v pb_v vcas_v} {
        dict set figures $name [dict get $printed $name]
    }
    return $figures
}

# RUNS
proc rfc::lna_bias::limits_file {} {
    variable root
    return [file join $root signoff lna.limits.toml]
}

# One ngspice run per corner, all corners at once, one thread each. NETLIST must define
# the subcircuit lna_bias with the ports of rfc::lna_bias_netlist.
proc rfc::lna_bias_measure {netlist probes replica_ratio ibias_ua {corner_names {}} {pb_fixed_v ""}} {
    set limits [rfc::lna_bias::limits_file]
    set all [rfc::read_corners $limits]
    if {[llength $corner_names] == 0} {
        set corner_names [dict keys $all]
    }
    set corners [dict create]
    foreach name $corner_names {
        if {![dict exists $all $name]} {
            error "lna_bias: unknown corner $name (not in $limits)"
        }
        dict set corners $name [dict get $all $name]
    }
    if {[auto_execok ngspice] eq ""} {
        error "lna_bias: ngspice is not on PATH"
    }

    set work [rfc::charact::scratch lna-bias]
    set spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    set runs {}
    try {
        dict for {name corner} $corners {
            set folder [file join $work $name]
            file mkdir $folder
            set f [open [file join $folder .spiceinit] w]
            puts -nonewline $f $spiceinit
            close $f
            set f [open [file join $folder bias.sp] w]
            puts -nonewline $f [rfc::lna_bias_deck $netlist $probes $name $corner $ibias_ua $pb_fixed_v]
            close $f
            lappend runs [list $folder [file join $folder bias.sp] [file join $folder bias.log]]
        }
        set failures [rfc::charact::run_all $runs [llength $runs]]

        set result [dict create]
        set failed {}
        foreach name [dict keys $corners] run $runs {
            set log [lindex $run 2]
            # the log's own error line first, the exit status when the log looks clean
            set why ""
            if {[catch {rfc::lna_bias_read_log $log [dict keys $probes]} printed]} {
                set why $printed
            }
            foreach failure $failures {
                if {$why eq "" && [string first $log $failure] == 0} {
                    set why $failure
                }
            }
            if {$why eq "" && [catch {rfc::lna_bias_figures $printed $replica_ratio $probes} figures]} {
                set why $figures
            }
            if {$why ne ""} {
                lappend failed "corner $name: $why"
                continue
            }
            dict set result $name $figures
        }
        if {[llength $failed] > 0} {
            error "lna_bias: [llength $failed] of [dict size $corners] corners failed\n[join $failed \n]"
        }
    } finally {
        if {!$rfc::lna_bias::keep_scratch} {
            file delete -force $work
        }
    }
    return $result
}

# corner -> figures of rfc::lna_bias_figures, every corner of the limits file when none is named
proc rfc::lna_bias_currents {sizing {corner_names {}}} {
    set checked [rfc::lna_bias_check $sizing]
    set pb_fixed_v [expr {[dict get $checked scheme] eq "c_fixed" ? [dict get $checked pb_fixed_v] : ""}]
    return [rfc::lna_bias_measure [rfc::lna_bias_netlist $sizing] [rfc::lna_bias_probes $sizing] \
        [dict get $checked replica_ratio] [dict get $checked ibias_ua] $corner_names $pb_fixed_v]
}

# WORST CORNER AND LIMITS
# the corner of the highest total current, the first of equals
proc rfc::lna_bias_worst {figures} {
    if {[dict size $figures] == 0} {
        error "lna_bias: no corners to pick the worst from"
    }
    set worst ""
    dict for {name values} $figures {
        set total [dict get $values total_ma]
        if {![rfc::lna_bias::decimal $total]} {
            error "lna_bias: corner $name has total current '$total', not a number"
        }
        if {$worst eq "" || $total > $highest} {
            set worst $name
            set highest $total
        }
    }
    return [list $worst $highest [expr {$rfc::lna_bias::limit_ma - $highest}]]
}

# every limit that a corner misses, as "corner: why"
proc rfc::lna_bias_misses {figures} {
    namespace upvar ::rfc::lna_bias limit_ma limit_ma budget_ma budget_ma \
        tracking_limit_pct tracking_limit_pct mn_vds_min_v mn_vds_min_v sat_margin_min_v sat_margin_min_v
    set misses {}
    dict for {name values} $figures {
        foreach key {total_ma tracking_pct mn_vds_v sat_margin_v bias_margin_v} {
            if {![dict exists $values $key] || ![rfc::lna_bias::decimal [dict get $values $key]]} {
                error "lna_bias: corner $name has no number $key"
            }
        }
        dict with values {}
        if {$total_ma > $limit_ma} {
            lappend misses "$name: total [format %.3f $total_ma] mA above the $limit_ma mA limit"
        } elseif {$total_ma > $budget_ma} {
            lappend misses "$name: total [format %.3f $total_ma] mA above the $budget_ma mA budget"
        }
        if {abs($tracking_pct) > $tracking_limit_pct} {
            lappend misses "$name: tracking [format %+.2f $tracking_pct] % beyond +-$tracking_limit_pct %"
        }
        if {$mn_vds_v < $mn_vds_min_v} {
            lappend misses "$name: Mn VDS [format %.3f $mn_vds_v] V below $mn_vds_min_v V"
        }
        if {$sat_margin_v < $sat_margin_min_v} {
            lappend misses "$name: core saturation margin [format %.3f $sat_margin_v] V ($sat_device) below $sat_margin_min_v V"
        }
        if {$bias_margin_v < $sat_margin_min_v} {
            lappend misses "$name: bias saturation margin [format %.3f $bias_margin_v] V ($bias_device) below $sat_margin_min_v V"
        }
    }
    return $misses
}

# COMMAND LINE
proc rfc::lna_bias::format_corner {name values} {
    set line [format "%-8s core %.3f  replica %.4f" $name [dict get $values core_ma] [dict get $values replica_ma]]
    if {[dict exists $values pb_ma]} {
        append line [format "  pb %.4f" [dict get $values pb_ma]]
    }
    append line [format "  vcas %.4f  ibias %.4f  total %.3f mA  tracking %+.2f %%  Mn VDS %.3f V  sat %.3f V (%s)  bias %.3f V (%s)  gm %.1f mS" \
        [dict get $values vcas_ma] [dict get $values ibias_ma] [dict get $values total_ma] \
        [dict get $values tracking_pct] [dict get $values mn_vds_v] \
        [dict get $values sat_margin_v] [dict get $values sat_device] \
        [dict get $values bias_margin_v] [dict get $values bias_device] [dict get $values gm_ms]]
    append line [format "  rf_out %.3f  sp %.3f  pb %.3f  vcas %.3f V" [dict get $values rf_out_v] \
        [dict get $values sp_v] [dict get $values pb_v] [dict get $values vcas_v]]
    return $line
}

proc rfc::lna_bias::main {arguments} {
    set scheme c
    set overrides {}
    set corner_names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --scheme { set arguments [lassign $arguments scheme] }
            --corner { set arguments [lassign $arguments name]; lappend corner_names $name }
            --param {
                set arguments [lassign $arguments pair]
                if {![regexp {^([a-z_]+)=(.+)$} $pair -> key value]} {
                    error "lna_bias: --param takes key=value, not '$pair'"
                }
                dict set overrides $key $value
            }
            default {
                error "lna_bias: unexpected argument '$word'\nusage: bias.tcl ?--scheme a|c|c_fixed? ?--corner NAME ...? ?--param key=value ...?"
            }
        }
    }
    if {[dict exists $overrides scheme]} {
        error "lna_bias: give the scheme with --scheme, not --param"
    }
    set sizing [rfc::lna_bias_defaults $scheme]
    dict for {key value} $overrides {
        if {![dict exists $sizing $key]} {
            error "lna_bias: unknown key '$key' for scheme $scheme"
        }
        dict set sizing $key $value
    }
    set figures [rfc::lna_bias_currents $sizing $corner_names]
    puts "scheme $scheme: [regsub -all {\s+} [string trim $sizing] { }]"
    dict for {name values} $figures {
        puts [format_corner $name $values]
    }
    lassign [rfc::lna_bias_worst $figures] worst highest margin
    puts [format "worst corner %s: total %.3f mA, %.3f mA below the %.1f mA limit" \
        $worst $highest $margin $rfc::lna_bias::limit_ma]
    set misses [rfc::lna_bias_misses $figures]
    foreach miss $misses {
        puts "miss $miss"
    }
    puts "[llength $misses] limits missed"
    return [llength $misses]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::lna_bias::main $argv} result]} {
        puts stderr $result
        exit 2
    }
    exit [expr {$result > 0}]
}
