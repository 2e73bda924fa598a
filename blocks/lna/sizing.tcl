# LNA SIZING
namespace eval rfc::lna {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable frequency 915e6
    variable band {0.8e9 0.85e9 0.9e9 0.95e9 1.0e9}
    variable source_ohm 50.0

    # slices of the core in units of weight 1, and the units each mode turns on
    variable weights {1 1 2}
    variable mode_units {hg 4 lg1 2 lg2 1}

    # point keys, the per-unit sizes refer to one unit of weight 1
    variable point_keys {
        current_ma mn_fingers_unit mp_fingers_unit mc_fingers_unit w l lp
        header_fingers_unit header_l replica_ratio
        rf_segments lg1_segments lg2_segments rf_length_um rb_length_um
        cin_pf cp_pf_unit cb_pf_unit load_ff feed_ohm
    }

    # criteria limits
    variable least_length 0.15
    variable miller_limit 0.1
    variable ropt_band {25.0 100.0}
    variable s11_budget_db -11.0
    variable rf_share_budget 0.60
}

source [file join $rfc::lna::here model.tcl]
source [file join $rfc::lna::root charact tables.tcl]
source [file join $rfc::lna::root charact gate_resistance.tcl]
source [file join $rfc::lna::root charact noise_params.tcl]
source [file join $rfc::lna::here bias.tcl]

# INPUTS
proc rfc::lna::check_point {point} {
    variable point_keys
    if {[catch {dict size $point}]} {
        error "sizing: the point is not a dict: $point"
    }
    foreach key [dict keys $point] {
        if {$key ni $point_keys} {
            error "sizing: unknown key $key"
        }
    }
    foreach key $point_keys {
        if {![dict exists $point $key]} {
            error "sizing: no key $key"
        }
        set value [dict get $point $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "sizing: $key $value is not a number"
        }
        if {$value <= 0 && $key ne "feed_ohm"} {
            error "sizing: $key $value refused, it must be above zero"
        }
        if {$value < 0} {
            error "sizing: $key $value refused, it must not be below zero"
        }
    }
    foreach key {mn_fingers_unit mp_fingers_unit mc_fingers_unit header_fingers_unit replica_ratio rf_segments lg1_segments lg2_segments} {
        if {![string is integer -strict [dict get $point $key]]} {
            error "sizing: $key [dict get $point $key] is not a whole count"
        }
    }
}

# resistance of one res_high_po_0p35 segment of LENGTH um at R corner tt, ll or hh, from
# the three segment lengths that charact/rc_corners.sh measures (the model is linear in l)
proc rfc::lna::segment_ohm {directory length rcorner} {
    set path [file join $directory rc_corners.txt]
    if {![file readable $path]} {
        error "sizing: no resistor table $path (make charact)"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    foreach size {0p5 2 5} {
        set name "r_seg_${size}um_ohm_$rcorner"
        if {![regexp -line "^$name = (\\S+)\$" $text -> value($size)] || ![string is double -strict $value($size)]} {
            error "sizing: no $name in $path"
        }
    }
    set slope [expr {($value(5) - $value(0p5)) / 4.5}]
    set check [expr {$value(0p5) + 1.5 * $slope}]
    if {abs($check - $value(2)) > 1e-3 * $value(2)} {
        error "sizing: $path is not linear in length ($value(2) ohm at 2 um against $check)"
    }
    return [expr {$value(0p5) + ($length - 0.5) * $slope}]
}

# MiM capacitance per um2 at C corner tt, ll or hh
proc rfc::lna::mim_factor {directory ccorner} {
    set path [file join $directory rc_corners.txt]
    set f [open $path r]
    set text [read $f]
    close $f
    foreach corner [list tt $ccorner] {
        if {![regexp -line "^c_mim_ff_per_um2_$corner = (\\S+)\$" $text -> value($corner)]} {
            error "sizing: no c_mim_ff_per_um2_$corner in $path"
        }
    }
    return [expr {$value($ccorner) / $value(tt)}]
}

# DEVICES
# one device of FINGERS fingers at CURRENT, from the tables
proc rfc::lna::device {directory kind length corner fingers w current} {
    set width [expr {$fingers * $w}]
    set density [expr {$current / $width * 1e6}]
    return [rfc::device_at $directory $kind $length $corner $density $width]
}

# CIRCUIT
# Elements of the core in MODE at one corner. OPTIONS: current_ma overrides the core
# current, rf_corner and c_corner pick the resistor and MiM corners (tt, ll, hh).
proc rfc::lna::circuit {directory point corner_name corner mode {options {}}} {
    variable mode_units
    variable boltzmann
    check_point $point
    dict with point {}
    set rcorner [expr {[dict exists $options rf_corner] ? [dict get $options rf_corner] : "tt"}]
    set ccorner [expr {[dict exists $options c_corner] ? [dict get $options c_corner] : "tt"}]
    if {[dict exists $options current_ma]} {
        set current_ma [dict get $options current_ma]
    }
    if {![dict exists $mode_units $mode]} {
        error "sizing: unknown mode $mode"
    }
    set on [dict get $mode_units $mode]
    set off [expr {4 - $on}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set thermal [expr {4 * $boltzmann * $kelvin}]
    set unit_current [expr {$current_ma * 1e-3 / 4}]
    set on_current [expr {$unit_current * $on}]

    set mn [device $directory nfet_01v8 $l $corner_name [expr {$mn_fingers_unit * $on}] $w $on_current]
    set mc [device $directory nfet_01v8 $l $corner_name [expr {$mc_fingers_unit * $on}] $w $on_current]
    set mp [device $directory pfet_01v8 $lp $corner_name [expr {$mp_fingers_unit * $on}] $w $on_current]
    set rg_n [expr {[rfc::gate_resistance $w $l] / ($mn_fingers_unit * $on) + $feed_ohm}]
    set rg_p [expr {[rfc::gate_resistance $w $lp] / ($mp_fingers_unit * $on) + $feed_ohm}]
    set rg_c [expr {[rfc::gate_resistance $w $l] / ($mc_fingers_unit * $on)}]
    set sh [device $directory pfet_01v8 $header_l $corner_name [expr {$header_fingers_unit * $on}] $w $on_current]

    set segment [segment_ohm $directory $rf_length_um $rcorner]
    set segments $rf_segments
    if {$mode eq "lg1"} { incr segments $lg1_segments }
    if {$mode eq "lg2"} { incr segments $lg2_segments }
    set rf [expr {$segment / $segments}]
    set mim [mim_factor $directory $ccorner]

    set e {}
    lappend e [list c a g [expr {$cin_pf * 1e-12 * $mim}]]
    lappend e [list r g o $rf] [list noise g o [expr {$thermal / $rf}] rf]

    # Mn and its cascode
    lappend e [list r g gn $rg_n] [list noise g gn [expr {$thermal / $rg_n}] gate]
    lappend e [list c gn 0 [dict get $mn cgs_f]] [list c gn x [dict get $mn cgd_f]]
    lappend e [list c x 0 [dict get $mn cdb_f]] [list r x 0 [expr {1.0 / [dict get $mn gds_s]}]]
    lappend e [list g x 0 gn 0 [dict get $mn gm_s]] [list noise x 0 [dict get $mn sid_a2hz] mn]
    lappend e [list r gc 0 $rg_c] [list noise gc 0 [expr {$thermal / $rg_c}] gate]
    lappend e [list c gc x [dict get $mc cgs_f]] [list c gc o [dict get $mc cgd_f]]
    lappend e [list c o 0 [dict get $mc cdb_f]] [list r o x [expr {1.0 / [dict get $mc gds_s]}]]
    lappend e [list g o x gc x [dict get $mc gm_s]] [list noise o x [dict get $mc sid_a2hz] mc]

    # Mp, its coupling, bias resistor and source bypass
    lappend e [list c g pg [expr {$cp_pf_unit * 4 * 1e-12 * $mim}]]
    set rb [expr {[segment_ohm $directory $rb_length_um $rcorner] / 3.0}]
    lappend e [list r pg 0 $rb] [list noise pg 0 [expr {$thermal / $rb}] rb]
    lappend e [list r pg gp $rg_p] [list noise pg gp [expr {$thermal / $rg_p}] gate]
    lappend e [list c gp sp [dict get $mp cgs_f]] [list c gp o [dict get $mp cgd_f]]
    lappend e [list c o sp [dict get $mp cdb_f]] [list r sp o [expr {1.0 / [dict get $mp gds_s]}]]
    lappend e [list g sp o sp gp [dict get $mp gm_s]] [list noise sp o [dict get $mp sid_a2hz] mp]
    # the header Sh is a current source with its gate line hb at AC ground
    lappend e [list c sp 0 [expr {$cb_pf_unit * $on * 1e-12 * $mim}]]
    lappend e [list c sp 0 [expr {[dict get $sh cdb_f] + [dict get $sh cgd_f]}]]
    lappend e [list r sp 0 [expr {1.0 / [dict get $sh gds_s]}]] [list noise sp 0 [dict get $sh sid_a2hz] header]

    # off units keep their gate capacitance on g
    if {$off > 0} {
        set scale [expr {double($off) / $on}]
        lappend e [list c g 0 [expr {$scale * [dict get $mn cgg_f]}]]
        lappend e [list c pg 0 [expr {$scale * [dict get $mp cgg_f]}]]
    }

    lappend e [list c o 0 [expr {$load_ff * 1e-15}]]
    return [dict create elements $e nodes {a g gn x gc o pg gp sp} rf_ohm $rf \
        mn $mn mp $mp mc $mc rg_n $rg_n rg_p $rg_p rg_c $rg_c]
}

# FIGURES OF ONE CORNER
proc rfc::lna::evaluate {directory point corner_name corner mode {options {}}} {
    variable frequency
    variable band
    variable source_ohm
    set circuit [circuit $directory $point $corner_name $corner $mode $options]
    set nodes [dict get $circuit nodes]
    set elements [dict get $circuit elements]
    set main [response $nodes $elements $frequency [list $source_ohm 0] a o]
    set worst -1e9
    foreach f $band {
        set s11 [s11_db [dict get [response $nodes $elements $f [list $source_ohm 0] a o] zin]]
        set worst [expr {max($worst, $s11)}]
    }
    return [dict create gain_db [dict get $main gain_db] s11_db $worst \
        s11_915_db [s11_db [dict get $main zin]] nf_db [dict get $main nf_db] \
        f_minus_1 [expr {[dict get $main factor] - 1}] shares [dict get $main shares] \
        zin [dict get $main zin] rf_ohm [dict get $circuit rf_ohm] circuit $circuit]
}

# noise parameters of the whole core, from F at six source impedances
proc rfc::lna::noise_parameters {circuit} {
    variable frequency
    set points {}
    foreach zs {{50 0} {25 25} {25 -25} {100 100} {100 -100} {200 0}} {
        set figures [response [dict get $circuit nodes] [dict get $circuit elements] $frequency $zs a o]
        lappend points [list {*}$zs [dict get $figures factor]]
    }
    return [rfc::noise_fit $points]
}

# EQUATIONS OF THE DISSERTATION
# Noise parameters of the input devices alone (Mn with Mc on its drain, Mp, output held
# at AC ground), by equations 2-24, 2-27, 2-29, 2-30 and 2-31 of the dissertation on
# CMOS low-noise front ends. The kit's models carry no induced gate noise, so kappa is
# zero, C_N is Cgs + Cgd and c_1 is 1. Mn's and Mp's gate resistances act as one Rg
# weighted by gm squared, and Mc's noise (with its gate resistance) is the load noise
# i_nL, as much of it as reaches the output past Mn's drain node.
proc rfc::lna::unit_equations {mn mp mc rg_n rg_p rg_c kelvin {frequency ""}} {
    variable boltzmann
    variable reference_kelvin
    if {$frequency eq ""} {
        set frequency $rfc::lna::frequency
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "sizing: frequency $frequency refused, it must be above zero"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set gm_n [dict get $mn gm_s]
    set gm_p [dict get $mp gm_s]
    set gm_c [dict get $mc gm_s]

    # Mn's current through the cascode, and Mc's noise at the output
    set node [list [dict get $mn gds_s] [expr {$omega * ([dict get $mn cdb_f] + [dict get $mc cgs_f] + [dict get $mn cgd_f])}]]
    set through [cabs [cdiv [list $gm_c 0] [cadd [list $gm_c 0] $node]]]
    set leak [cabs [cdiv $node [cadd [list $gm_c 0] $node]]]
    set gm [expr {$gm_n * $through + $gm_p}]
    set drain [expr {[dict get $mn sid_a2hz] * $through ** 2 + [dict get $mp sid_a2hz]}]
    set load [expr {([dict get $mc sid_a2hz] + 4 * $boltzmann * $kelvin * $rg_c * $gm_c ** 2) * $leak ** 2}]
    set cn [expr {[dict get $mn cgg_f] + [dict get $mp cgg_f]}]
    set rg [expr {($rg_n * ($gm_n * $through) ** 2 + $rg_p * $gm_p ** 2) / $gm ** 2}]
    set noise [expr {$drain + $load}]

    # 2-24 and 2-27
    set ratio [expr {4 * $boltzmann * $kelvin * $rg / $noise * $gm ** 2}]
    set ropt [expr {sqrt($rg ** 2 + $ratio / ($omega * $cn) ** 2)}]
    set ropt_approx [expr {$gm / ($omega * $cn) * sqrt(4 * $boltzmann * $kelvin * $rg / $noise)}]
    set xopt [expr {1 / ($omega * $cn)}]
    # 2-29, 2-30 and 2-31
    set gn [expr {$noise / (4 * $boltzmann * $reference_kelvin) * ($omega * $cn / $gm) ** 2}]
    set fmin [expr {1 + 2 * $gn * ($ropt + $rg)}]
    set gamma_alpha [expr {$noise / (4 * $boltzmann * $kelvin * $gm)}]
    set fmin_approx [expr {1 + 2 * $omega * $cn / $gm * sqrt($gamma_alpha * $gm * $rg)}]
    set rn [expr {$gn * ($ropt ** 2 + $xopt ** 2)}]
    return [dict create gm_s $gm cn_f $cn rg_ohm $rg drain_a2hz $drain load_a2hz $load \
        zopt_re_ohm $ropt zopt_im_ohm $xopt zopt_re_approx_ohm $ropt_approx gn_s $gn \
        fmin $fmin fmin_db [expr {10 * log10($fmin)}] fmin_approx_db [expr {10 * log10($fmin_approx)}] \
        rn_ohm $rn gamma_alpha $gamma_alpha]
}

# the input unit of charact/input_unit.tcl at one corner, from the tables
proc rfc::lna::unit_prediction {directory unit corner_name corner} {
    set current [expr {[dict get $unit current_ma] * 1e-3}]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set mn [device $directory nfet_01v8 $l $corner_name [dict get $unit mn_fingers] $w $current]
    set mp [device $directory pfet_01v8 $l $corner_name [dict get $unit mp_fingers] $w $current]
    set mc [device $directory nfet_01v8 $l $corner_name [dict get $unit mc_fingers] $w $current]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [unit_equations $mn $mp $mc [dict get $unit rg_n_ohm] [dict get $unit rg_p_ohm] \
        [dict get $unit rg_c_ohm] $kelvin]
}

# CRITERIA
# The four design criteria of the dissertation's section 2.4.2 as lines
# {number text figure limit holds}. FIGURES holds: length_max, miller (omega Cgd Re ZL),
# ropt_ohm (Re Zopt of the core), s11_db (at 915 MHz) and rf_share (RF's part of F - 1).
proc rfc::lna::criteria {figures} {
    variable least_length
    variable miller_limit
    variable ropt_band
    variable s11_budget_db
    variable rf_share_budget
    foreach key {length_max miller ropt_ohm s11_db rf_share} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "sizing: criteria need a number $key"
        }
    }
    dict with figures {}
    lassign $ropt_band low high
    set lines {}
    lappend lines [list 1 "least channel length of Mn and Mp" \
        [format "L = %.2f um" $length_max] [format "%.2f um" $least_length] \
        [expr {$length_max <= $least_length + 1e-9}]]
    lappend lines [list 2 "small Re{ZL} against 1/(omega Cgd) at the input devices" \
        [format "omega Cgd Re{ZL} = %.3f" $miller] [format "at most %.2f" $miller_limit] \
        [expr {$miller <= $miller_limit}]]
    lappend lines [list 3 "Re{Zopt} of the core near the 50 ohm source at 3.2 mA" \
        [format "Re{Zopt} = %.1f ohm" $ropt_ohm] [format "%g to %g ohm" $low $high] \
        [expr {$ropt_ohm >= $low && $ropt_ohm <= $high}]]
    lappend lines [list 4 "Re{Zin} matched by the feedback, RF's share of F - 1 at 85 C" \
        [format "S11 = %.1f dB, RF share = %.3f" $s11_db $rf_share] \
        [format "S11 at most %g dB, share at most %.2f" $s11_budget_db $rf_share_budget] \
        [expr {$s11_db <= $s11_budget_db && $rf_share <= $rf_share_budget}]]
    return $lines
}

proc rfc::lna::criteria_text {lines} {
    set out {}
    foreach line $lines {
        lassign $line number text figure limit holds
        lappend out [format "criterion %d, %s: %s (%s) %s" $number $text $figure $limit \
            [expr {$holds ? "holds" : "fails"}]]
    }
    return [join $out \n]
}

# WORST CORNER
# corner -> value; the corner of the largest value, or of the least with -least
proc rfc::lna::worst {values {sense -greatest}} {
    if {[dict size $values] == 0} {
        error "sizing: no values to pick a worst from"
    }
    set pick {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "sizing: corner $corner has $value, not a number"
        }
        if {$pick eq {} || ($sense eq "-least" ? $value < $best : $value > $best)} {
            set pick $corner
            set best $value
        }
    }
    return [list $pick $best]
}

# SWEEP
# Every candidate is judged at the corners that bound it: S11 at ss_cold, gain at ff_hot,
# NF at ss_hot and 85 C, with tt as the typical. The chosen point is then run at all
# eleven corners.
namespace eval rfc::lna {
    variable sweep_corners {tt ss_cold ss_hot ff_hot tt_hot}
    variable sweep_mn {32 40 48 56 64}
    variable sweep_mp {32 40 48 56 64}
    variable sweep_rf {{0.5 3} {1 4} {2 6} {5 12} {2 5} {5 10}}
    variable gain_budget_db 16.0
    # the plan's typical gain, which leaves room for IIP3 and for the gain spread
    variable gain_target_db {18.0 20.0}
    variable gain_low_r_budget_db 15.0
    variable nf_tolerance_db 0.05
}

proc rfc::lna::corner_figures {directory point corners names mode {options {}}} {
    set out [dict create]
    foreach name $names {
        dict set out $name [evaluate $directory $point $name [dict get $corners $name] $mode $options]
    }
    return $out
}

proc rfc::lna::figure_of {figures key} {
    set out [dict create]
    dict for {corner values} $figures {
        dict set out $corner [dict get $values $key]
    }
    return $out
}

# candidates that meet the S11 and gain budgets and the typical gain, best worst-corner
# NF first, then the smaller gate width
proc rfc::lna::sweep {directory base corners} {
    variable sweep_corners
    variable sweep_mn
    variable sweep_mp
    variable sweep_rf
    variable s11_budget_db
    variable gain_budget_db
    variable gain_target_db
    lassign $gain_target_db typical_low typical_high
    set rows {}
    foreach mn $sweep_mn {
        foreach mp $sweep_mp {
            foreach rf $sweep_rf {
                lassign $rf length count
                set point [dict merge $base [dict create mn_fingers_unit $mn mc_fingers_unit $mn \
                    mp_fingers_unit $mp rf_length_um $length rf_segments $count]]
                set figures [corner_figures $directory $point $corners $sweep_corners hg]
                lassign [worst [figure_of $figures s11_db]] - s11
                lassign [worst [figure_of $figures gain_db] -least] - gain
                lassign [worst [figure_of $figures nf_db]] - nf
                set typical [dict get $figures tt gain_db]
                set ok [expr {$s11 <= $s11_budget_db && $gain >= $gain_budget_db \
                    && $typical >= $typical_low && $typical <= $typical_high}]
                lappend rows [list $ok $nf [expr {$mn + $mp}] $point $gain $s11]
            }
        }
    }
    return [lsort -real -index 1 [lsort -integer -index 2 $rows]]
}

# Among the candidates within nf_tolerance_db of the best worst-corner NF, the one with
# the least gate width, because the last hundredths of a dB cost area and input
# capacitance. Rows are {meets nf width point ...}.
proc rfc::lna::choose {rows} {
    variable nf_tolerance_db
    set meeting [lsearch -all -inline -index 0 $rows 1]
    if {[llength $meeting] == 0} {
        error "sizing: no candidate meets the S11 and gain budgets"
    }
    set best [lindex [lsort -real -index 1 $meeting] 0 1]
    set near {}
    foreach row $meeting {
        if {[lindex $row 1] <= $best + $nf_tolerance_db} {
            lappend near $row
        }
    }
    return [lindex [lsort -integer -index 2 $near] 0 3]
}

# LG SEGMENTS
# the count of extra RF segments whose step below HG at tt is nearest TARGET dB
proc rfc::lna::lg_segments {directory point corners mode target} {
    set tt [dict get $corners tt]
    set hg [dict get [evaluate $directory $point tt $tt hg] gain_db]
    set best {}
    for {set count 1} {$count <= 24} {incr count} {
        dict set point ${mode}_segments $count
        set step [expr {$hg - [dict get [evaluate $directory $point tt $tt $mode] gain_db]}]
        if {$best eq {} || abs($step - $target) < abs([lindex $best 1] - $target)} {
            set best [list $count $step]
        }
    }
    return $best
}

# REPORT
proc rfc::lna::line {name text} {
    return [format "%-22s %s" $name $text]
}

proc rfc::lna::corner_table {figures} {
    set out {}
    dict for {corner values} $figures {
        lappend out [format "  %-8s gain %6.2f dB  S11 %6.2f dB  NF %5.2f dB" $corner \
            [dict get $values gain_db] [dict get $values s11_db] [dict get $values nf_db]]
    }
    return $out
}

# core devices as one input (all four units on), by the dissertation's equations
proc rfc::lna::core_equations {figures corner} {
    set circuit [dict get $figures circuit]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [unit_equations [dict get $circuit mn] [dict get $circuit mp] [dict get $circuit mc] \
        [dict get $circuit rg_n] [dict get $circuit rg_p] [dict get $circuit rg_c] $kelvin]
}

# omega Cgd Re{ZL} of Mn (load: Mc's source, about 1/gm of Mc) and of Mp (load: rf_out
# with the gate node held at AC ground)
proc rfc::lna::miller {figures} {
    variable frequency
    set circuit [dict get $figures circuit]
    set omega [expr {2 * acos(-1) * $frequency}]
    set elements [dict get $circuit elements]
    lappend elements {r g 0 1e-6}
    lassign [stamp [dict get $circuit nodes] $elements $omega] matrix index
    set zo [voltage [inject $matrix $index o 0] $index o]
    set zx [voltage [inject $matrix $index x 0] $index x]
    set mn [expr {$omega * [dict get $circuit mn cgd_f] * [lindex $zx 0]}]
    set mp [expr {$omega * [dict get $circuit mp cgd_f] * [lindex $zo 0]}]
    return [expr {max(abs($mn), abs($mp))}]
}

proc rfc::lna::report {directory point corners {bias {}}} {
    variable frequency
    set out {}
    set names [dict keys $corners]
    set hg [corner_figures $directory $point $corners $names hg]
    set tt [dict get $hg tt]
    lassign [worst [figure_of $hg s11_db]] s11_corner s11_worst
    lassign [worst [figure_of $hg gain_db] -least] gain_corner gain_worst
    lassign [worst [figure_of $hg nf_db]] nf_corner nf_worst

    lappend out "LNA sizing at [format %.1f [dict get $point current_ma]] mA, [format %g [expr {$frequency / 1e6}]] MHz"
    lappend out [line point [lmap key $rfc::lna::point_keys {format "%s %s" $key [dict get $point $key]}]]

    # CRITERIA
    set hot [dict get $hg ss_hot]
    set equations [core_equations $tt [dict get $corners tt]]
    set figures [dict create length_max [expr {max([dict get $point l], [dict get $point lp])}] \
        miller [miller $tt] ropt_ohm [dict get $equations zopt_re_ohm] s11_db $s11_worst \
        rf_share [dict get $hot shares rf]]
    lappend out "" "criteria of the dissertation, section 2.4.2 (tt 27 C; S11 worst corner, RF share at ss 85 C)"
    lappend out [criteria_text [criteria $figures]]

    # NOISE PARAMETERS
    lappend out "" "noise parameters of the core devices, equations 2-24 to 2-31"
    foreach corner {tt ss_hot} {
        set eq [core_equations [dict get $hg $corner] [dict get $corners $corner]]
        lappend out [line "  $corner" [format "Zopt %.1f + j%.1f ohm (2-27: %.1f), Fmin %.3f dB (2-31: %.3f), Rn %.2f ohm, Gn %.3g S, gm %.1f mS, gamma/alpha %.2f" \
            [dict get $eq zopt_re_ohm] [dict get $eq zopt_im_ohm] [dict get $eq zopt_re_approx_ohm] \
            [dict get $eq fmin_db] [dict get $eq fmin_approx_db] [dict get $eq rn_ohm] [dict get $eq gn_s] \
            [expr {1e3 * [dict get $eq gm_s]}] [dict get $eq gamma_alpha]]]
    }
    lappend out "noise parameters of the whole LNA with RF and Cin, nodal model"
    foreach corner {tt ss_hot} {
        set fit [noise_parameters [dict get $hg $corner circuit]]
        lappend out [line "  $corner" [format "Zopt %.1f + j%.1f ohm, Fmin %.3f dB, Rn %.2f ohm, F at 50 ohm %.3f dB" \
            [dict get $fit zopt_re_ohm] [dict get $fit zopt_im_ohm] [dict get $fit fmin_db] [dict get $fit rn_ohm] \
            [dict get $hg $corner nf_db]]]
    }

    # CORNERS
    lappend out "" "HG at the eleven corners, nodal model"
    lappend out {*}[corner_table $hg]
    lappend out [line worst [format "gain %.2f dB (%s), S11 %.2f dB (%s), NF %.2f dB (%s)" \
        $gain_worst $gain_corner $s11_worst $s11_corner $nf_worst $nf_corner]]

    # SHARES
    lappend out "" "F - 1 as shares at 85 C, source at 290 K"
    foreach corner {tt_hot ss_hot} {
        set values [dict get $hg $corner]
        set parts {}
        foreach name {rf mn mp mc gate rb header} {
            lappend parts [format "%s %.3f" $name [dict get $values shares $name]]
        }
        lappend out [line "  $corner" "[join $parts {, }], total [format %.3f [dict get $values f_minus_1]] ([format %.2f [dict get $values nf_db]] dB)"]
    }

    # R LOW AGAINST SS
    variable gain_low_r_budget_db
    lappend out "" "gain with R and C low against ss (budget [format %g $gain_low_r_budget_db] dB)"
    foreach corner {ss_cold ss_hot} {
        set low [evaluate $directory $point $corner [dict get $corners $corner] hg {rf_corner ll c_corner ll}]
        lappend out [line "  $corner" [format "gain %.2f dB, S11 %.2f dB, NF %.2f dB; budget %s" \
            [dict get $low gain_db] [dict get $low s11_db] [dict get $low nf_db] \
            [expr {[dict get $low gain_db] >= $gain_low_r_budget_db ? "met" : "missed"}]]]
    }

    # LG STEPS
    lappend out "" "LG segments, steps below HG"
    foreach {mode target} {lg1 7 lg2 12} {
        set steps [dict create]
        foreach corner $names {
            set low [evaluate $directory $point $corner [dict get $corners $corner] $mode]
            dict set steps $corner [expr {[dict get $hg $corner gain_db] - [dict get $low gain_db]}]
        }
        lassign [worst $steps -least] least_corner least
        lassign [worst $steps] most_corner most
        lappend out [line "  $mode" [format "%d segments of %g um, step %.2f dB at tt, %.2f (%s) to %.2f dB (%s)" \
            [dict get $point ${mode}_segments] [dict get $point rf_length_um] [dict get $steps tt] \
            $least $least_corner $most $most_corner]]
    }

    # FAULTS
    lappend out "" "fault predictions at the eleven corners (rows: gain at least 14 dB, S11 at most -10 dB, NF at most 4.5 dB)"
    set halved_rf [dict replace $point rf_segments [expr {2 * [dict get $point rf_segments]}]]
    set halved_fingers [dict replace $point \
        mn_fingers_unit [expr {[dict get $point mn_fingers_unit] / 2}] \
        mp_fingers_unit [expr {[dict get $point mp_fingers_unit] / 2}] \
        current_ma [expr {[dict get $point current_ma] / 2.0}]]
    foreach {fault patched} [list rf_halved $halved_rf input_fingers_halved $halved_fingers] {
        set figures [corner_figures $directory $patched $corners $names hg]
        lassign [worst [figure_of $figures gain_db] -least] gc gv
        lassign [worst [figure_of $figures s11_db]] sc sv
        lassign [worst [figure_of $figures nf_db]] nc nv
        set caught {}
        if {$gv < 14} { lappend caught gain }
        if {$sv > -10} { lappend caught s11 }
        if {$nv > 4.5} { lappend caught nf }
        lappend out [line "  $fault" [format "gain down to %.2f dB (%s), S11 up to %.2f dB (%s), NF up to %.2f dB (%s); fails %s" \
            $gv $gc $sv $sc $nv $nc [expr {[llength $caught] ? [join $caught {, }] : "no row"}]]]
    }

    # EXTRACTION ALLOWANCE
    lappend out "" "allowance held for extraction (1 dB of gain, 0.3 dB of NF)"
    lappend out [line "  gain" [format "worst %.2f dB, %.2f dB above 14 + 1 dB" $gain_worst [expr {$gain_worst - 15}]]]
    lappend out [line "  nf" [format "worst %.2f dB, %.2f dB below 4.5 - 0.3 dB" $nf_worst [expr {4.2 - $nf_worst}]]]

    # GATE RESISTANCE
    set circuit [dict get $tt circuit]
    lappend out "" "gate resistance, [format %.1f [rfc::gate_resistance [dict get $point w] [dict get $point l]]] ohm per finger, feed [dict get $point feed_ohm] ohm"
    lappend out [line "  devices" [format "Mn %.3f ohm, Mp %.3f ohm, Mc %.3f ohm" \
        [dict get $circuit rg_n] [dict get $circuit rg_p] [dict get $circuit rg_c]]]
    lappend out [line "  share" [format "%.4f of F - 1 at ss 85 C (%.1f %% of it)" \
        [dict get $hot shares gate] [expr {100 * [dict get $hot shares gate] / [dict get $hot f_minus_1]}]]]

    # SUPPLY CURRENT
    if {[dict size $bias] > 0} {
        lappend out "" "supply current (vdd plus ibias), ngspice .op"
        dict for {corner values} $bias {
            lappend out [format "  %-8s %s" $corner [join [lmap {key value} $values {format "%s %.4g" $key $value}] ", "]]
        }
        lassign [worst [figure_of $bias total_ma]] corner total
        lappend out [line "  worst" [format "%.3f mA at %s, %.3f mA below the 4 mA limit" $total $corner [expr {4 - $total}]]]
    }
    return [join $out \n]
}

# the largest ratio up to 64 that leaves whole replica copies of both Mp and Sh
proc rfc::lna::replica_ratio {point} {
    set mp [expr {4 * [dict get $point mp_fingers_unit]}]
    set sh [expr {4 * [dict get $point header_fingers_unit]}]
    for {set ratio 64} {$ratio >= 1} {incr ratio -1} {
        if {$mp % $ratio == 0 && $sh % $ratio == 0} {
            return $ratio
        }
    }
}

# SIZING FILE
# the bias of blocks/lna/bias.tcl (scheme c, the current-source header) at POINT
proc rfc::lna::bias_sizing {point} {
    set sizing [rfc::lna_bias_defaults c]
    foreach {key from} {w w l l mn_fingers_unit mn_fingers_unit mp_fingers_unit mp_fingers_unit
            mc_fingers_unit mc_fingers_unit mp_l lp header_fingers_unit header_fingers_unit
            header_l header_l current_ma current_ma replica_ratio replica_ratio
            rf_segments rf_segments rf_um rf_length_um rb_um rb_length_um} {
        dict set sizing $key [dict get $point $from]
    }
    return $sizing
}

proc rfc::lna::sizing_text {point bias} {
    variable weights
    dict with point {}
    set lines {}
    lappend lines "# Generated by blocks/lna/sizing.tcl (make sizing) from the device tables of make charact; do not edit."
    lappend lines "slices {$weights}"
    lappend lines "current_ma $current_ma"
    lappend lines "w $w"
    lappend lines "l $l"
    lappend lines "lp $lp"
    foreach {name unit} [list mn $mn_fingers_unit mp $mp_fingers_unit mc $mc_fingers_unit sh $header_fingers_unit] {
        lappend lines "${name}_fingers {[lmap weight $weights {expr {$unit * $weight}}]}"
    }
    lappend lines "sh_l $header_l"
    lappend lines "rf_length_um $rf_length_um"
    lappend lines "rf_hg_segments $rf_segments"
    lappend lines "rf_lg1_segments $lg1_segments"
    lappend lines "rf_lg2_segments $lg2_segments"
    lappend lines "rb_length_um $rb_length_um"
    lappend lines "cin_pf $cin_pf"
    lappend lines "cp_pf {[lmap weight $weights {expr {$cp_pf_unit * $weight}}]}"
    lappend lines "cb_pf {[lmap weight $weights {expr {$cb_pf_unit * $weight}}]}"
    lappend lines "replica_ratio $replica_ratio"
    foreach key {ibias_ua mirror_fingers mirror_l pb_fingers pb_ua pb_resistor_um cas_fingers cas_source_fingers cas_resistor_um} {
        lappend lines "$key [dict get $bias $key]"
    }
    return "[join $lines \n]\n"
}

# MAIN
proc rfc::lna::main {arguments} {
    variable root
    set directory [file join $root build charact]
    set limits [file join $root signoff lna.limits.toml]
    set sizing [file join $root blocks lna lna.sizing]
    set report_path [file join $root build lna sizing_report.txt]
    foreach {option value} $arguments {
        switch -- $option {
            --tables { set directory $value }
            --limits { set limits $value }
            --sizing { set sizing $value }
            --report { set report_path $value }
            default { error "sizing: unknown option $option" }
        }
    }
    set corners [rfc::read_corners $limits]
    foreach name {tt tt_hot ss_cold ss_hot ff_hot} {
        if {![dict exists $corners $name]} {
            error "sizing: $limits has no corner $name"
        }
    }
    variable base_point
    set rows [sweep $directory $base_point $corners]
    set point [choose $rows]
    dict set point replica_ratio [replica_ratio $point]
    foreach {mode target} {lg1 7 lg2 12} {
        dict set point ${mode}_segments [lindex [lg_segments $directory $point $corners $mode $target] 0]
    }
    set bias_sizing [bias_sizing $point]
    set currents [rfc::lna_bias_currents $bias_sizing [dict keys $corners]]
    set bias [dict create]
    dict for {corner values} $currents {
        dict set bias $corner [dict filter $values key core_ma replica_ma pb_ma vcas_ma ibias_ma total_ma tracking_pct mn_vds_v]
    }
    set text [report $directory $point $corners $bias]
    file mkdir [file dirname $report_path]
    set f [open $report_path w]
    puts $f $text
    close $f
    puts $text
    set f [open $sizing w]
    puts -nonewline $f [sizing_text $point $bias_sizing]
    close $f
    puts "sizing: wrote $sizing and $report_path"
}

namespace eval rfc::lna {
    # fixed parts of every candidate; the sweep sets the input fingers and RF
    variable base_point {
        current_ma 3.2 mn_fingers_unit 32 mp_fingers_unit 40 mc_fingers_unit 32 w 2 l 0.15 lp 0.15
        header_fingers_unit 96 header_l 0.5 replica_ratio 64
        rf_segments 3 lg1_segments 3 lg2_segments 6 rf_length_um 0.5 rb_length_um 4
        cin_pf 15 cp_pf_unit 1.25 cb_pf_unit 2 load_ff 100 feed_ohm 1.0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::lna::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
