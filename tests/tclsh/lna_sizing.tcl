set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group lna_sizing
source [file join $root tests lib harness.tcl]
source [file join $root blocks lna sizing.tcl]

set tables [file join $root build charact]
set limits [file join $root signoff lna.limits.toml]
set corners [rfc::read_corners $limits]
set scratch [file join /tmp rfc-sizing-[pid]]
file delete -force $scratch
file mkdir $scratch

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $script"
    }
    if {![string match $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

proc holds {figures number} {
    foreach line [rfc::lna::criteria $figures] {
        if {[lindex $line 0] == $number} {
            return [lindex $line 4]
        }
    }
    error "no criterion $number"
}

# the chosen point as the sizing file holds it, per unit of weight 1
proc chosen_point {} {
    global root
    set text [read_text [file join $root blocks lna lna.sizing]]
    set point $rfc::lna::base_point
    foreach {name key} {mn_fingers mn_fingers_unit mp_fingers mp_fingers_unit mc_fingers mc_fingers_unit} {
        dict set point $key [lindex [dict get $text $name] 0]
    }
    foreach {name key} {rf_hg_segments rf_segments rf_lg1_segments lg1_segments rf_lg2_segments lg2_segments
            rf_length_um rf_length_um current_ma current_ma rb_length_um rb_length_um cin_pf cin_pf l l lp lp w w} {
        dict set point $key [dict get $text $name]
    }
    return $point
}

set inside {length_max 0.15 miller 0.1 ropt_ohm 50 s11_db -11 rf_share 0.6}

# CRITERIA AT THEIR LIMITS
check criterion_inside {
    foreach number {1 2 3 4} {
        expect {[holds $inside $number]} "criterion $number fails at its limit"
    }
}

check criterion_1_past {
    expect {![holds [dict replace $inside length_max 0.3] 1]} "L 0.3 um holds"
}

check criterion_2_past {
    expect {![holds [dict replace $inside miller 0.1001] 2]} "0.1001 holds"
}

check criterion_3_past {
    expect {![holds [dict replace $inside ropt_ohm 24.99] 3]} "24.99 ohm holds"
    expect {![holds [dict replace $inside ropt_ohm 100.01] 3]} "100.01 ohm holds"
    expect {[holds [dict replace $inside ropt_ohm 25] 3] && [holds [dict replace $inside ropt_ohm 100] 3]} "the band's ends fail"
}

check criterion_4_past {
    expect {![holds [dict replace $inside s11_db -10.99] 4]} "S11 -10.99 dB holds"
    expect {![holds [dict replace $inside rf_share 0.6001] 4]} "share 0.6001 holds"
}

check criterion_garbled {
    refused {rfc::lna::criteria [dict remove $inside miller]} "*need a number miller*"
    refused {rfc::lna::criteria [dict replace $inside s11_db x]} "*need a number s11_db*"
}

# WORST CORNER
check worst_both_orders {
    expect {[rfc::lna::worst {a 1.0 b 2.0}] eq {b 2.0}} "greatest of a 1, b 2"
    expect {[rfc::lna::worst {b 2.0 a 1.0}] eq {b 2.0}} "greatest of b 2, a 1"
    expect {[rfc::lna::worst {a 1.0 b 2.0} -least] eq {a 1.0}} "least of a 1, b 2"
    expect {[rfc::lna::worst {b 2.0 a 1.0} -least] eq {a 1.0}} "least of b 2, a 1"
    refused {rfc::lna::worst {}} "*no values*"
    refused {rfc::lna::worst {a x}} "*corner a has x*"
}

# the least width within 0.05 dB of the best NF, in both orders of the rows
check choose_narrowest_near_best {
    set rows {{0 3.0 10 fails} {1 3.50 120 wide} {1 3.54 80 narrow} {1 3.56 40 worse}}
    expect {[rfc::lna::choose $rows] eq "narrow"} "took [rfc::lna::choose $rows] from $rows"
    expect {[rfc::lna::choose [lreverse $rows]] eq "narrow"} "took [rfc::lna::choose [lreverse $rows]] from the reversed rows"
    set rows {{1 3.50 80 first} {1 3.50 80 second}}
    expect {[rfc::lna::choose $rows] eq "first"} "equal rows did not keep their order"
    refused {rfc::lna::choose {{0 3.0 10 fails}}} "*no candidate meets*"
}

# REFUSED INPUTS
check refused_point {
    set point $rfc::lna::base_point
    refused {rfc::lna::check_point [dict replace $point w 0]} "*w 0 refused*"
    refused {rfc::lna::check_point [dict replace $point current_ma -3.2]} "*current_ma -3.2 refused*"
    refused {rfc::lna::check_point [dict replace $point mn_fingers_unit 12.5]} "*mn_fingers_unit 12.5 is not a whole count*"
    refused {rfc::lna::check_point [dict remove $point cin_pf]} "*no key cin_pf*"
    refused {rfc::lna::check_point [dict replace $point nokit 1]} "*unknown key nokit*"
}

check refused_frequency {
    set mn [rfc::lna::device $tables nfet_01v8 0.15 tt 48 2 0.8e-3]
    refused {rfc::lna::unit_equations $mn $mn $mn 1 1 1 300 0} "*frequency 0 refused*"
    refused {rfc::lna::response {a} {{r a 0 50}} -1 {50 0} a a} "*frequency -1 refused*"
}

check unknown_corner {
    set point $rfc::lna::base_point
    refused {rfc::lna::evaluate $tables $point nokit_hot {process tt temp 85 vdd 1.8} hg} "*no table*nokit_hot*"
    set bad [file join $scratch limits.toml]
    write_text $bad "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\nvdd = 1.8\n"
    refused {rfc::lna::main [list --limits $bad --sizing [file join $scratch s] --report [file join $scratch r]]} "*has no corner tt_hot*"
}

check missing_tables {
    set point $rfc::lna::base_point
    refused {rfc::lna::evaluate [file join $scratch none] $point tt [dict get $corners tt] hg} "*none*"
    file mkdir [file join $scratch garbled]
    foreach file [glob [file join $tables *_tt.tcl]] {
        file copy $file [file join $scratch garbled]
    }
    set text [read_text [file join $tables rc_corners.txt]]
    write_text [file join $scratch garbled rc_corners.txt] [regsub -line {^r_seg_2um_ohm_tt = .*$} $text "r_seg_2um_ohm_tt = 1000"]
    refused {rfc::lna::evaluate [file join $scratch garbled] $point tt [dict get $corners tt] hg} "*not linear in length*"
}

# HAND CHECKS OF THE MODEL
# gain definition on a resistive divider: 50 ohm source into 150 ohm gives v(out) = 3/4
# of the EMF, 2 x 3/4 = 1.5 from half the EMF (3.52 dB)
check model_divider_gain {
    set figures [rfc::lna::response {a} {{r a 0 150}} 915e6 {50 0} a a]
    expect {abs([dict get $figures gain_db] - 20 * log10(1.5)) < 1e-9} "gain [dict get $figures gain_db] dB, not 3.52"
    expect {abs([lindex [dict get $figures zin] 0] - 150) < 1e-9} "Zin [dict get $figures zin], not 150 ohm"
}

# NF of a matched 50 ohm shunt resistor at T: F = 1 + T/290
check model_matched_shunt {
    foreach kelvin {290.0 358.15} {
        set psd [expr {4 * 1.380649e-23 * $kelvin / 50.0}]
        set figures [rfc::lna::response {a} [list {r a 0 50} [list noise a 0 $psd shunt]] 915e6 {50 0} a a]
        set hand [expr {1 + $kelvin / 290.0}]
        expect {abs([dict get $figures factor] - $hand) < 1e-9} "F [dict get $figures factor] at $kelvin K, not $hand"
    }
}

# a VCCS stage with feedback admittance YF and load ZL: Zin = 1 / (jwC + YF (1 + gm ZL) / (1 + YF ZL)),
# the dissertation's equation 2-32 with RF in YF
check model_feedback_zin {
    set omega [expr {2 * acos(-1) * 915e6}]
    set gm 0.05
    set rf 500.0
    set rl 400.0
    set c 1e-12
    set elements [list [list c g 0 $c] [list r g o $rf] [list g o 0 g 0 $gm] [list r o 0 $rl]]
    set zin [dict get [rfc::lna::response {g o} $elements 915e6 {50 0} g o] zin]
    set yf [list [expr {1 / $rf}] 0]
    set loop [rfc::lna::cdiv [rfc::lna::cmul $yf [list [expr {1 + $gm * $rl}] 0]] [rfc::lna::cadd {1 0} [rfc::lna::cmul $yf [list $rl 0]]]]
    set hand [rfc::lna::cdiv {1 0} [rfc::lna::cadd [list 0 [expr {$omega * $c}]] $loop]]
    set error [rfc::lna::cabs [rfc::lna::csub $zin $hand]]
    expect {$error < 1e-9 * [rfc::lna::cabs $hand]} "Zin $zin against $hand by hand"
}

# with no gate resistance the equations give Fmin of exactly 1 (2-30)
check equations_without_rg {
    set mn [rfc::lna::device $tables nfet_01v8 0.15 tt 48 2 0.8e-3]
    set mp [rfc::lna::device $tables pfet_01v8 0.15 tt 64 2 0.8e-3]
    set eq [rfc::lna::unit_equations $mn $mp $mn 0 0 0 300.15]
    expect {abs([dict get $eq fmin] - 1) < 1e-12} "Fmin [dict get $eq fmin] with no Rg"
    expect {abs([dict get $eq zopt_re_ohm]) < 1e-9} "Re Zopt [dict get $eq zopt_re_ohm] with no Rg"
}

# CROSS-CHECK AGAINST THE NOISE-PARAMETER BENCH
# The chosen point's input unit, by the equations and by ngspice: Fmin within 0.3 dB,
# |Zopt| within 20 % and Im Zopt of the same sign.
foreach corner {tt ss_hot} {
    check cross_check_$corner {
        set point [chosen_point]
        set unit [dict create mn_fingers [dict get $point mn_fingers_unit] mp_fingers [dict get $point mp_fingers_unit] \
            mc_fingers [dict get $point mc_fingers_unit] w [dict get $point w] l [dict get $point l] \
            current_ma [expr {[dict get $point current_ma] / 4.0}]]
        set finger [rfc::gate_resistance [dict get $point w] [dict get $point l]]
        foreach {key fingers} {rg_n_ohm mn_fingers rg_p_ohm mp_fingers rg_c_ohm mc_fingers} {
            dict set unit $key [expr {$finger / [dict get $unit $fingers]}]
        }
        set equations [rfc::lna::unit_prediction $tables $unit $corner [dict get $corners $corner]]
        set bench [rfc::noise_params_unit $corner [dict filter $unit key mn_fingers mp_fingers mc_fingers current_ma]]
        set fmin_gap [expr {abs([dict get $equations fmin_db] - [dict get $bench fmin_db])}]
        set size_e [expr {hypot([dict get $equations zopt_re_ohm], [dict get $equations zopt_im_ohm])}]
        set size_b [expr {hypot([dict get $bench zopt_re_ohm], [dict get $bench zopt_im_ohm])}]
        expect {$fmin_gap <= 0.3} "Fmin [dict get $equations fmin_db] dB against [dict get $bench fmin_db] dB"
        expect {abs($size_e / $size_b - 1) <= 0.2} "|Zopt| $size_e ohm against $size_b ohm"
        expect {[dict get $equations zopt_im_ohm] * [dict get $bench zopt_im_ohm] > 0} "Im Zopt of opposite sign"
        puts "note $corner: Fmin [format %.3f [dict get $equations fmin_db]] against [format %.3f [dict get $bench fmin_db]] dB, Zopt [format %.1f [dict get $equations zopt_re_ohm]]+j[format %.1f [dict get $equations zopt_im_ohm]] against [format %.1f [dict get $bench zopt_re_ohm]]+j[format %.1f [dict get $bench zopt_im_ohm]] ohm, Rn [format %.1f [dict get $equations rn_ohm]] against [format %.1f [dict get $bench rn_ohm]] ohm"
    }
}

# REBUILD
# the sweep, the LG counts and the bias run again give the committed sizing file
check sizing_rebuilds {
    set sizing [file join $scratch lna.sizing]
    set report [file join $scratch report.txt]
    set status [catch {exec tclsh [file join $root blocks lna sizing.tcl] --sizing $sizing --report $report} output]
    expect {$status == 0} "sizing.tcl failed: [lrange [split $output \n] end-3 end]"
    expect {[read_text $sizing] eq [read_text [file join $root blocks lna lna.sizing]]} "the rebuilt lna.sizing differs from the committed one"
    foreach heading {criteria "F - 1 as shares" "gain with R and C low" "LG segments" "fault predictions" "allowance held" "gate resistance" "supply current"} {
        expect {[string first $heading [read_text $report]] >= 0} "the report has no section '$heading'"
    }
}

file delete -force $scratch
puts END
