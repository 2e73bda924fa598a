set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group res_segment_hand
source [file join $root tests lib harness.tcl]

set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set scratch [file join /tmp rfc-res-hand-[pid]]
file delete -force $scratch
file mkdir $scratch

# MODEL READER
# The segment is the 0p35 wrapper around the scalable sky130_fd_pr__res_high_po: a
# head of rhead_ps ohm per square, one square long and weff + HEAD_WIDTH wide, in
# series with a body of rsh ohm per square, l + LENGTH_ADD long and weff wide. Every
# number is read from the kit's files, and a form the reader does not know is an error.
proc number {} {
    return {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
}

proc section {text start stop what} {
    set from [string first $start $text]
    if {$from < 0} {
        error "no $what"
    }
    set to [string first $stop $text $from]
    if {$to < 0} {
        error "$what has no end"
    }
    return [string range $text $from $to]
}

# the nominal value of a corner parameter, {NUMBER+corner_factor*...}
proc corner_param {text name} {
    set n [number]
    if {![regexp -line "^\\.param $name = \\{$n\\+corner_factor\\*$n\\}" $text -> value]} {
        error "no .param $name"
    }
    return $value
}

proc read_model {wrapper_text model_text resistance_text polycd_text} {
    set n [number]
    set wrapper [section $wrapper_text ".subckt sky130_fd_pr__res_high_po_0p35 " ".ends" "0p35 wrapper"]
    if {![regexp -line "^x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=$n mult=mult\$" $wrapper -> w]} {
        error "the 0p35 wrapper does not call sky130_fd_pr__res_high_po with a width"
    }
    set model [section $model_text ".subckt  sky130_fd_pr__res_high_po " ".ends" "scalable model"]
    set forms [list \
        rbody_dw     "rbody_dw = \\{$n\\+sw_polycd\\*$n\\}" \
        rhead_ps     "rhead_ps = $n" \
        weff         "weff = \\{w\\+rbody_dw-$n\\*max\\($n-w,0\\)\\+2\\*sw_polycd\\}" \
        leff         "leff = \\{l\\+$n\\}" \
        head         "rhead r0 rb rhead_model w = \\{weff\\+$n\\} l = $n" \
        body         "rbody rb r1 rbody_model w = \\{weff\\} l = \\{leff\\}" \
        head_rsh     "rsh = \[\{\]rhead_ps\\*sw_poly_head_res\\*\\(1\\+" \
        body_rsh     "rsh = \[\{\]sw_sky130_fd_pr__res_high_po_rs\\*\\(1\\+" \
        tnom         "tc2 = \\{\[^\}\]+\\} tnom = $n" \
    ]
    set found [dict create]
    foreach {key form} $forms {
        set match [regexp -inline $form $model]
        if {$match eq ""} {
            error "the scalable model has no $key of the known form"
        }
        dict set found $key [lrange $match 1 end]
    }
    lassign [dict get $found rbody_dw] dw0 polycd_scale
    lassign [dict get $found weff] narrow_slope narrow_width
    lassign [dict get $found head] head_width head_squares
    set polycd [corner_param $polycd_text sw_polycd]
    set rs [corner_param $resistance_text sw_sky130_fd_pr__res_high_po_rs]
    set head_res [corner_param $resistance_text sw_poly_head_res]

    set dw [expr {$dw0 + $polycd * $polycd_scale}]
    set weff [expr {$w + $dw - $narrow_slope * max($narrow_width - $w, 0) + 2 * $polycd}]
    set head [expr {[dict get $found rhead_ps] * $head_res * $head_squares / ($weff + $head_width)}]
    set per_um [expr {$rs / $weff}]
    set end [expr {$head + $per_um * [dict get $found leff]}]
    return [dict create end $end per_um $per_um tnom [dict get $found tnom] weff $weff]
}

proc read_kit {combined} {
    set texts {}
    foreach part {rescap/sky130_fd_pr__model__res.model.spice continuous/models_resistors.spice
                  continuous/parameters_res_nom.spice continuous/parameters_fet_tt.spice} {
        set path [file join $combined $part]
        if {![file exists $path]} {
            error "no file $path"
        }
        lappend texts [read_text $path]
    }
    return [read_model {*}$texts]
}

# SIMULATION
# One segment of each length from the kit subcircuit at tt, at the body's tnom so
# that its temperature terms vanish, 1 V across it.
proc simulate {combined lengths tnom dir} {
    set deck "* res_high_po_0p35 segments\n.lib [file join $combined sky130.lib.spice] tt\n.temp $tnom\n"
    set prints {}
    foreach l $lengths {
        set tag [string map {. p} $l]
        append deck "V$tag a$tag 0 1\nX$tag a$tag 0 0 sky130_fd_pr__res_high_po_0p35 l=$l\n"
        append prints "let r_$tag = -1 / i(v$tag)\necho \"r_ohm_$tag = \$&r_$tag\"\n"
    }
    append deck ".control\nset num_threads=1\nop\n$prints.endc\n.end\n"
    write_text [file join $dir segment.sp] $deck
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    set here [pwd]
    cd $dir
    set failed [catch {exec env HOME=$dir SPICE_USERINIT_DIR=$dir OMP_NUM_THREADS=1 timeout 60 ngspice -b segment.sp 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed: [string range $log end-300 end]"
    }
    return $log
}

# the resistance of each length from an ngspice log; anything short of a clean run is an error
proc read_log {log lengths} {
    if {[regexp -line -nocase {^\s*(error|fatal).*$} $log bad]} {
        error "ngspice: $bad"
    }
    if {![string match "*Doing analysis at TEMP*" $log]} {
        error "ngspice ran no analysis"
    }
    set values {}
    foreach l $lengths {
        set tag [string map {. p} $l]
        set lines [regexp -all -inline -line "^r_ohm_$tag = .*\$" $log]
        if {[llength $lines] != 1} {
            error "[llength $lines] lines r_ohm_$tag"
        }
        if {![regexp "^r_ohm_$tag = [number]\$" [lindex $lines 0] -> value] || $value <= 0} {
            error "garbled line '[lindex $lines 0]'"
        }
        lappend values $value
    }
    return $values
}

# empty when A is within PCT percent of HAND, else what is wrong
proc apart {a hand pct} {
    set error [expr {100.0 * abs($a / $hand - 1)}]
    if {$error > $pct} {
        return [format "%.6g ohm is %.3f %% from the hand %.6g ohm" $a $error $hand]
    }
    return ""
}

# CHECKER CASES
check apart_just_inside {
    expect {[apart 104.99 100 5] eq "" && [apart 95.01 100 5] eq ""} "4.99 % refused"
}

# above and below the hand figure
check apart_just_past {
    expect {[apart 105.01 100 5] ne ""} "5.01 % above accepted"
    expect {[apart 94.99 100 5] ne ""} "5.01 % below accepted"
}

check log_clean {
    set log "Doing analysis at TEMP = 30.000000\nr_ohm_2 = 2953.2\nr_ohm_5 = 5938\n"
    expect {[read_log $log {2 5}] eq {2953.2 5938}} "clean log read as [read_log $log {2 5}]"
}

foreach {case log} {
    empty       ""
    no_analysis "r_ohm_2 = 2953.2\nr_ohm_5 = 5938\n"
    error_line  "Doing analysis at TEMP = 30.000000\nError: no such vector v2\nr_ohm_2 = 2953.2\nr_ohm_5 = 5938\n"
    nan         "Doing analysis at TEMP = 30.000000\nr_ohm_2 = nan\nr_ohm_5 = 5938\n"
    missing     "Doing analysis at TEMP = 30.000000\nr_ohm_2 = 2953.2\n"
    twice       "Doing analysis at TEMP = 30.000000\nr_ohm_2 = 2953.2\nr_ohm_2 = 2953.2\nr_ohm_5 = 5938\n"
    negative    "Doing analysis at TEMP = 30.000000\nr_ohm_2 = -2953.2\nr_ohm_5 = 5938\n"
} {
    check log_rejects_$case [list apply {{log} {
        expect {[catch {read_log [subst -nocommands -novariables $log] {2 5}}]} "accepted"
    }} $log]
}

check model_missing {
    expect {[catch {read_kit [file join $scratch nokit]} message]} "a missing kit was read"
    expect {[string match "no file *" $message]} "message: $message"
}

check model_garbled {
    set texts {}
    foreach part {rescap/sky130_fd_pr__model__res.model.spice continuous/models_resistors.spice
                  continuous/parameters_res_nom.spice continuous/parameters_fet_tt.spice} {
        lappend texts [read_text [file join $combined $part]]
    }
    lassign $texts wrapper model resistance polycd
    foreach {what garbled} [list \
        head [list $wrapper [string map {{rhead_ps = } {rhead_ps : }} $model] $resistance $polycd] \
        sheet [list $wrapper $model [string map {sw_sky130_fd_pr__res_high_po_rs sw_rs} $resistance] $polycd] \
        wrapper [list [string map {{l=l w=0.35} {l=l}} $wrapper] $model $resistance $polycd] \
        empty [list "" "" "" ""] \
    ] {
        expect {[catch {read_model {*}$garbled}]} "the $what garbled copy was read"
    }
}

# SEGMENTS
set lengths {2 5}
if {[catch {read_kit $combined} kit]} {
    check model_read {error $kit}
    check segments_agree {error "not run: $kit"}
} else {
    check model_read {
        expect {[dict get $kit end] > 0 && [dict get $kit per_um] > 0} "terms $kit"
    }
    check segments_agree {
        set log [simulate $combined $lengths [dict get $kit tnom] $scratch]
        set simulated [read_log $log $lengths]
        set end [dict get $kit end]
        set per_um [dict get $kit per_um]
        puts [format "model terms: end %.2f ohm, %.3f ohm per um (weff %.6f um)" $end $per_um [dict get $kit weff]]
        set problems {}
        foreach l $lengths r $simulated {
            set hand [expr {$end + $per_um * $l}]
            puts [format "l %s um: ngspice %.2f ohm, hand %.2f ohm, %.4f %% apart" $l $r $hand [expr {100.0 * abs($r / $hand - 1)}]]
            set miss [apart $r $hand 5]
            if {$miss ne ""} {
                lappend problems "l $l um: $miss"
            }
        }
        lassign $simulated r2 r5
        set slope [expr {($r5 - $r2) / 3.0}]
        puts [format "ngspice terms: end %.2f ohm, %.3f ohm per um" [expr {$r2 - 2 * $slope}] $slope]
        expect {$problems eq ""} [join $problems {; }]
    }
}

file delete -force $scratch
puts END
exit 0
