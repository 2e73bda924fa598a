set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group lna_schematic
source [file join $root tests lib harness.tcl]
source [file join $root blocks lna schematic.tcl]

set work $env(TMPDIR)
set view [file join $root views spice lna.spice]
set limits [file join $root signoff lna.limits.toml]
set sizing_path [file join $root blocks lna lna.sizing]

# limits of the checks
set agreement_pct 3.0
set ratio_windows {lg1 {0.45 0.55} lg2 {0.2 0.3}}
set power_down_ua 2.0
set switch_share 0.1

# message of the error that BODY raises, or an error if it raises none
proc failure {body} {
    if {[catch {uplevel 1 $body} message]} {
        return $message
    }
    error "no error from: [string trim $body]"
}

# NETLIST RULES
# ports and element lines of the one definition of CELL, continuation lines joined
proc subckt_of {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found 0
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "a .subckt inside $cell: $line"
            }
            if {[lindex $words 1] eq $cell} {
                incr found
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && $first ne "" && ![string match {\**} $first]} {
            lappend body $line
        }
    }
    if {$inside} {
        error "$cell has no .ends"
    }
    if {$found != 1} {
        error "$found definitions of $cell"
    }
    return [list $ports $body]
}

proc kit_device {name} {
    return [expr {$name in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__cap_mim_m3_1}}]
}

# Every line of LINES that is not an instance (an ideal element, a control line), or
# that puts m= on a subcircuit other than a kit device.
proc rule_breaks {lines} {
    set breaks {}
    foreach line $lines {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -inline -all {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            lappend breaks "not an instance: $line"
            continue
        }
        set cell ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set cell $word
            }
        }
        if {![kit_device $cell] && [regexp -nocase {\sm=} $line]} {
            lappend breaks "m= on $cell: $line"
        }
    }
    return $breaks
}

check rules_cases {
    set good "x1 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4"
    expect {[rule_breaks [list $good "xc a b sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=8" "xu d g s b lna_unit_nfet"]] eq ""} "good lines refused"
    foreach line {
        "v1 a 0 1.8" "I1 a 0 1u" "e1 a 0 b 0 2" "F1 a 0 v1 2" "g1 a 0 b 0 1m" "h1 a 0 v1 1k"
        "b1 a 0 v=1" "L1 a b 1n" "r1 a b 1k" "C1 a b 1p" "m1 d g s b nch" ".model nch nmos"
        "xu d g s b lna_unit_nfet m=2" "xu d g s b lna_unit_nfet M = 2"
    } {
        expect {[llength [rule_breaks [list $good $line]]] == 1} "accepted: $line"
    }
    lassign [subckt_of ".subckt lna a b\nxu d g s b lna_unit_nfet\n+ m=2\n.ends\n" lna] ports lines
    expect {[llength [rule_breaks $lines]] == 1} "m= on a continuation line accepted"
}

check subckt_cases {
    lassign [subckt_of "* title\n.subckt other q\nr1 a b 1\n.ends\n.subckt lna a b\n* comment\nx1 a b c\n.ends\n" lna] ports lines
    expect {$ports eq {a b} && $lines eq {{x1 a b c}}} "ports $ports, lines $lines"
    foreach {text pattern} {
        ".subckt other a\n.ends\n" "0 definitions*"
        ".subckt lna a\n.ends\n.subckt lna a\n.ends\n" "2 definitions*"
        ".subckt lna a\nx1 a b c\n" "*no .ends*"
        ".subckt lna a\n.subckt inner b\n.ends\n.ends\n" "*.subckt inside*"
    } {
        set message [failure {subckt_of $text lna}]
        expect {[string match $pattern $message]} "[string map {\n |} $text]: $message"
    }
}

check view_rules {
    lassign [subckt_of [read_text $view] lna] ports lines
    set breaks [rule_breaks $lines]
    expect {[llength $breaks] == 0} [join $breaks "; "]
    expect {[llength $lines] > 100} "[llength $lines] devices"
}

# the port table of the plan, in order
set port_table {rf_in rf_out ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0] vdd vss}

# empty when PORTS are exactly the port table, else why
proc port_mismatch {ports} {
    global port_table
    if {[llength $ports] != [llength $port_table]} {
        return "[llength $ports] ports, not [llength $port_table]"
    }
    foreach port $ports expected $port_table {
        if {$port ne $expected} {
            return "$port where $expected belongs"
        }
    }
    return ""
}

check port_cases {
    expect {[port_mismatch $port_table] eq ""} "the table itself refused"
    set swapped [lreplace $port_table 4 6 {slice_en[0]} {slice_en[1]} {slice_en[2]}]
    expect {[port_mismatch $swapped] eq {slice_en[0] where slice_en[2] belongs}} "swapped: [port_mismatch $swapped]"
    expect {[port_mismatch [lrange $port_table 0 end-1]] ne ""} "vss missing accepted"
    expect {[port_mismatch [concat $port_table extra]] ne ""} "extra port accepted"
    expect {[port_mismatch [string map {slice_en\[2\] slice_en2} $port_table]] ne ""} "slice_en2 accepted"
}

check view_ports {
    lassign [subckt_of [read_text $view] lna] ports lines
    set why [port_mismatch $ports]
    expect {$why eq ""} $why
}

check view_generated_note {
    set first [lindex [split [read_text $view] \n] 0]
    expect {[string match "\\* Generated by blocks/lna/schematic.tcl*" $first]} "first line $first"
}

# SIZING FILE
# The committed sizing with one line changed must be refused with a message naming it.
check sizing_refused {
    set good [read_text $sizing_path]
    # lines of the committed file, whatever the sizing chose
    foreach key {mn_fingers cp_pf slices rf_lg2_segments cin_pf replica_ratio} {
        expect {[regexp -line "^$key .*\$" $good sizing_line($key)]} "the sizing file has no $key line"
    }
    set unit [lindex [lindex $sizing_line(mn_fingers) 1] 0]
    foreach {from to pattern} [list \
        $sizing_line(mn_fingers) "mn_fingers {$unit $unit [expr {2 * $unit - 8}]}" "*mn_fingers*not in the proportion*" \
        $sizing_line(mn_fingers) "mn_fingers {$unit $unit}" "*mn_fingers*not one value per slice*" \
        $sizing_line(mn_fingers) "mn_fingers {$unit $unit 12x}" "*mn_fingers*'12x' is not a positive whole number*" \
        $sizing_line(cp_pf) "cp_pf {1.25 1.25 0}" "*cp_pf*'0' is not a number above zero*" \
        $sizing_line(slices) "slices {1 1}" "*slices*not three weights*" \
        $sizing_line(rf_lg2_segments) "rf_lg2_segments 1.5" "*rf_lg2_segments*not a positive whole number*" \
        $sizing_line(cin_pf) "cin_pf -15" "*cin_pf*not a number above zero*" \
        $sizing_line(cin_pf) "cin_pf" "*line*not 'key value'*" \
        $sizing_line(cin_pf) "$sizing_line(cin_pf)\n$sizing_line(cin_pf)" "*cin_pf twice*" \
        $sizing_line(cin_pf) "$sizing_line(cin_pf)\nnokey 1" "*unknown key nokey*" \
        $sizing_line(cin_pf) "" "*no key cin_pf*" \
        $sizing_line(mn_fingers) [string range $sizing_line(mn_fingers) 0 end-1] "*line*not 'key value'*" \
    ] {
        set path [file join $work sizing_case]
        set text [string map [list $from $to] $good]
        expect {$text ne $good} "case $to changed nothing"
        write_text $path $text
        set message [failure {rfc::lna_schematic::read_sizing $path}]
        expect {[string match $pattern $message]} "$to: $message"
    }
    set message [failure {rfc::lna_schematic::read_sizing [file join $work absent.sizing]}]
    expect {[string match "*no sizing file*" $message]} "absent file: $message"
    write_text [file join $work sizing_case] [string map [list $sizing_line(replica_ratio) "replica_ratio 30"] $good]
    set message [failure {rfc::lna_schematic::netlist [rfc::lna_schematic::read_sizing [file join $work sizing_case]]}]
    expect {[string match "*replica_ratio*not a whole number*" $message]} "fractional replica: $message"
}

# AGREEMENT AND LIMITS
# empty when VALUE is within LIMIT percent of REFERENCE, else why
proc disagreement {value reference limit} {
    foreach number [list $value $reference] {
        if {![rfc::lna_bias::decimal $number]} {
            error "'$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "the reference is zero"
    }
    set pct [expr {100.0 * ($value - $reference) / $reference}]
    if {abs($pct) > $limit} {
        return [format "%.4g against %.4g, %+.2f %% past %.1f %%" $value $reference $pct $limit]
    }
    return ""
}

# {corner pct} of the greatest disagreement of KEY over the corners of FIGURES
proc worst_disagreement {figures reference key} {
    set worst ""
    dict for {corner values} $figures {
        set pct [expr {100.0 * abs([dict get $values $key] / [dict get $reference $corner $key] - 1)}]
        if {$worst eq "" || $pct > [lindex $worst 1]} {
            set worst [list $corner $pct]
        }
    }
    if {$worst eq ""} {
        error "no corners"
    }
    return $worst
}

# empty when VALUE is at most LIMIT, else why
proc above {value limit} {
    if {![rfc::lna_bias::decimal $value]} {
        error "'$value' is not a number"
    }
    if {$value > $limit} {
        return [format "%.4g above %s" $value $limit]
    }
    return ""
}

# empty when RATIO lies inside WINDOW, else why
proc outside {ratio window} {
    if {![rfc::lna_bias::decimal $ratio]} {
        error "'$ratio' is not a number"
    }
    lassign $window least greatest
    if {$ratio < $least || $ratio > $greatest} {
        return [format "%.4f outside %s to %s" $ratio $least $greatest]
    }
    return ""
}

check limit_cases {
    expect {[disagreement 1.0301 1.0 3.0] ne "" && [disagreement 0.9699 1.0 3.0] ne ""} "3.01 % accepted"
    expect {[disagreement 1.0299 1.0 3.0] eq "" && [disagreement 0.9701 1.0 3.0] eq ""} "2.99 % refused"
    expect {[disagreement 1.0 1.0301 3.0] eq "" && [disagreement 1.0 1.0311 3.0] ne ""} "reference side"
    foreach {value reference pattern} {3.3x 3.3 "*'3.3x'*" 3.3 "" "*''*" 3.3 0 "*zero*"} {
        set message [failure {disagreement $value $reference 3.0}]
        expect {[string match $pattern $message]} "$value $reference: $message"
    }
    foreach order {{tt ss_hot} {ss_hot tt}} {
        set figures {}
        set reference {}
        foreach corner $order {
            dict set figures $corner total_ma [expr {$corner eq "tt" ? 3.31 : 3.42}]
            dict set reference $corner total_ma 3.3
        }
        lassign [worst_disagreement $figures $reference total_ma] corner pct
        expect {$corner eq "ss_hot" && abs($pct - 100 * 0.12 / 3.3) < 1e-9} "worst of $order: $corner $pct"
    }
    expect {[string match "no corners" [failure {worst_disagreement {} {} total_ma}]]} "no corners accepted"
    foreach {ratio verdict} {0.4499 out 0.4501 in 0.5499 in 0.5501 out} {
        expect {([outside $ratio {0.45 0.55}] eq "") == ($verdict eq "in")} "$ratio judged wrongly"
    }
    expect {[string match "*'nan'*" [failure {outside nan {0.45 0.55}}]]} "nan accepted"
    expect {[above 2.0001 2.0] ne "" && [above 1.9999 2.0] eq ""} "2 uA judged wrongly"
    expect {[string match "*'1.5u'*" [failure {above 1.5u 2.0}]]} "1.5u accepted"
}

# OPERATING POINT DECKS
# enables per mode: bias_en, slice_en[2:0], lg[1:0]
set modes {
    hg {1 {1 1 1} {0 0}}
    lg1 {1 {0 1 1} {1 0}}
    lg2 {1 {0 0 1} {0 1}}
    pd {0 {0 0 0} {0 0}}
}

proc deck {netlist mode corner_name corner} {
    global modes
    set models [rfc::charact::models]
    foreach path [list $models $netlist] {
        if {[regexp {\s} $path]} {
            error "ngspice cannot read '$path', which holds a space"
        }
    }
    set vdd [dict get $corner vdd]
    lassign [dict get $modes $mode] bias slices lg
    append text "* LNA operating point, $mode at $corner_name\n"
    append text ".lib $models [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include $netlist\n\n"
    append text "xlna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna\n"
    append text "vsupply vdd 0 $vdd\n"
    append text "rsource rf_in 0 50\n"
    foreach name {bias_en slice_en2 slice_en1 slice_en0 lg1 lg0} level [concat $bias $slices $lg] {
        append text "v$name $name 0 [expr {$level ? $vdd : 0}]\n"
    }
    if {$mode eq "pd"} {
        append text "* The reference is a pfet mirror, so it stops when the block opens its path.\n"
        append text "vgenerator generator 0 $vdd\n"
        append text "iref generator_gate 0 20u\n"
        append text "xgenerator_diode generator_gate generator_gate generator generator sky130_fd_pr__pfet_01v8 w=2 l=1 m=2\n"
        append text "xgenerator_out ibias_feed generator_gate generator generator sky130_fd_pr__pfet_01v8 w=2 l=1 m=2\n"
    } else {
        append text "iref 0 ibias_feed 20u\n"
    }
    append text "vsense_ibias ibias_feed ibias 0\n"
    append text "* one RF segment alone, for the bank resistance\n"
    append text "vsegment segment 0 0.8\n"
    append text "xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=[dict get [rfc::lna_schematic::read_sizing $::sizing_path] rf_length_um]\n"

    append text "\n.control\nop\n"
    dict for {name expression} [probes $mode] {
        append text "let $name = $expression\nprint $name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc device {name type} {
    return "@m.xlna.$name.msky130_fd_pr__${type}_01v8"
}

proc probes {mode} {
    set sizing [rfc::lna_schematic::read_sizing $::sizing_path]
    set units [llength [rfc::lna_schematic::units [dict get $sizing slices]]]
    set probes [dict create supply_ma "-1e3 * i(vsupply)" ibias_ma "1e3 * i(vsense_ibias)"]
    set headers {}
    for {set u 0} {$u < $units} {incr u} {
        lappend headers "abs([device xsh$u pfet]\[id\])"
    }
    dict set probes core_ma "1e3 * ([join $headers { + }])"
    dict set probes segment_ohm "0.8 / abs(i(vsegment))"
    if {$mode in {lg1 lg2}} {
        set conductance "[device x${mode}_pass_n nfet]\[gds\]"
        if {[dict get $sizing lg_pfet_fingers] > 0} {
            append conductance " + [device x${mode}_pass_p pfet]\[gds\]"
        }
        dict set probes switch_ohm "1 / ($conductance)"
    }
    return $probes
}

# mode -> corner -> figures, every run at once, one ngspice thread each
proc operating_points {netlist runs {label op}} {
    global work
    set corners [rfc::read_corners $::limits]
    set list {}
    set names {}
    foreach {mode corner_name} $runs {
        set folder [file join $work ${label}_${mode}_$corner_name]
        file mkdir $folder
        write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        write_text [file join $folder op.sp] [deck $netlist $mode $corner_name [dict get $corners $corner_name]]
        lappend list [list $folder [file join $folder op.sp] [file join $folder op.log]]
        lappend names $mode $corner_name
    }
    set failures [rfc::charact::run_all $list [rfc::charact::cores]]
    set figures {}
    set failed {}
    foreach {mode corner_name} $names run $list {
        # the log's own error line first, the exit status when the log looks clean
        set log [lindex $run 2]
        if {[catch {rfc::lna_bias_read_log $log [dict keys [probes $mode]]} printed]} {
            lappend failed "$mode $corner_name: $printed"
            continue
        }
        set status [lsearch -inline -glob $failures "$log:*"]
        if {$status ne ""} {
            lappend failed "$mode $corner_name: $status"
            continue
        }
        dict set printed total_ma [expr {[dict get $printed supply_ma] + [dict get $printed ibias_ma]}]
        dict set figures $mode $corner_name $printed
    }
    if {[llength $failed] > 0} {
        error [join $failed "; "]
    }
    return $figures
}

check deck_cases {
    set text [deck $view pd tt {process tt temp 27 vdd 1.8}]
    expect {[regexp -line {^vbias_en bias_en 0 0$} $text] && [regexp -line {^vlg0 lg0 0 0$} $text]} "pd levels"
    expect {[string match "*xgenerator_out ibias_feed*" $text] && ![string match "*iref 0 ibias_feed*" $text]} "pd reference"
    set text [deck $view lg2 tt {process tt temp 27 vdd 1.8}]
    expect {[regexp -line {^vslice_en0 slice_en0 0 1.8$} $text] && [regexp -line {^vslice_en1 slice_en1 0 0$} $text]} "lg2 slices"
    expect {[regexp -line {^vlg0 lg0 0 1.8$} $text] && [regexp -line {^vlg1 lg1 0 0$} $text]} "lg2 bits"
    expect {[string match "*xlg2_pass_n*" $text] && ![string match "*xlg1_pass_n*" $text]} "lg2 switch probe"
    set message [failure {deck "/tmp/a b.spice" hg tt {process tt temp 27 vdd 1.8}}]
    expect {[string match "*holds a space*" $message]} "path with a space: $message"
}

check broken_netlist_fails {
    set broken [file join $work broken.spice]
    write_text $broken [string map {"xmn0 x0 g vss vss sky130_fd_pr__nfet_01v8" "xmn0 x0 g vss vss nosuch_cell"} [read_text $view]]
    set message [failure {operating_points $broken {hg tt} broken}]
    expect {[string match "*nosuch_cell*" $message]} "message: $message"
}

# FIGURES OF THE VIEW
set runs {}
foreach corner [dict keys [rfc::read_corners $limits]] {
    lappend runs hg $corner
}
lappend runs lg1 tt lg2 tt pd tt pd ff_hot
if {[catch {operating_points $view $runs} figures]} {
    set op_error $figures
    set figures {}
}
if {[catch {rfc::lna_bias_currents [rfc::lna_schematic::bias_sizing [rfc::lna_schematic::read_sizing $sizing_path]]} reference]} {
    set bias_error $reference
    set reference {}
}

proc have_figures {} {
    foreach name {op_error bias_error} {
        if {[info exists ::$name]} {
            error [set ::$name]
        }
    }
}

check hg_against_bias_tcl {
    have_figures
    set hg [dict get $figures hg]
    expect {[dict size $hg] == [dict size $reference] && [dict size $hg] > 0} "[dict size $hg] corners against [dict size $reference]"
    foreach key {core_ma total_ma} {
        dict for {corner values} $hg {
            set why [disagreement [dict get $values $key] [dict get $reference $corner $key] $agreement_pct]
            expect {$why eq ""} "$corner $key: $why"
        }
        lassign [worst_disagreement $hg $reference $key] corner pct
        puts [format "note hg %s: at most %.2f %% from blocks/lna/bias.tcl (%s)" $key $pct $corner]
    }
    set tt [dict get $hg tt]
    puts [format "note hg tt: core %.4f mA (bias.tcl %.4f), total %.4f mA (bias.tcl %.4f)" \
        [dict get $tt core_ma] [dict get $reference tt core_ma] [dict get $tt total_ma] [dict get $reference tt total_ma]]
}

foreach mode {lg1 lg2} {
    check ${mode}_current_ratio {
        have_figures
        set ratio [expr {[dict get $figures $mode tt total_ma] / [dict get $figures hg tt total_ma]}]
        puts [format "note %s tt: total %.4f mA, %.4f of HG" $mode [dict get $figures $mode tt total_ma] $ratio]
        set why [outside $ratio [dict get $ratio_windows $mode]]
        expect {$why eq ""} $why
    }
    check ${mode}_switch {
        have_figures
        set values [dict get $figures $mode tt]
        set segments [dict get [rfc::lna_schematic::read_sizing $sizing_path] rf_${mode}_segments]
        set bank [expr {[dict get $values segment_ohm] / $segments}]
        set share [expr {[dict get $values switch_ohm] / $bank}]
        puts [format "note %s tt: switch %.1f ohm against a bank of %.1f ohm (%.1f %%)" $mode [dict get $values switch_ohm] $bank [expr {100 * $share}]]
        set why [above $share $switch_share]
        expect {$why eq ""} "switch over bank $why"
    }
}

foreach corner {tt ff_hot} {
    check power_down_$corner {
        have_figures
        set microamps [expr {1e3 * [dict get $figures pd $corner total_ma]}]
        puts [format "note pd %s: vdd plus ibias %.4g uA" $corner $microamps]
        set why [above $microamps $power_down_ua]
        expect {$why eq ""} "$why uA"
    }
}

puts DONE
