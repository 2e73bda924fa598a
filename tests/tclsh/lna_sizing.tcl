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
    foreach file [glob [file join $tables *_tt.tcl] [file join $tables *_tt.cdg] [file join $tables *_tt_vds*]] {
        file copy $file [file join $scratch garbled]
    }
    set text [read_text [file join $tables passives_tt.tcl]]
    write_text [file join $scratch garbled passives_tt.tcl] [regsub -line {^r_seg_2um_ohm .*$} $text "r_seg_2um_ohm 1000"]
    refused {rfc::lna::evaluate [file join $scratch garbled] $point tt [dict get $corners tt] hg} "*not linear in length*"
    write_text [file join $scratch garbled passives_tt.tcl] [regsub -line {^    \{0\.2 .*$} $text "    {0.2 x}"]
    refused {rfc::lna::evaluate [file join $scratch garbled] $point tt [dict get $corners tt] hg} "*row is garbled*"
    file delete [file join $scratch garbled passives_tt.tcl]
    refused {rfc::lna::evaluate [file join $scratch garbled] $point tt [dict get $corners tt] hg} "*no table*passives_tt*"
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

# JUNCTIONS AND SWITCHES
# The kit's junction is linear in area and in the perimeter past the gate edge, so the
# table devices' inner-finger value (0.28 um2, 0.28 um) is the area part alone.
check junction_inner_finger {
    set passives [rfc::read_passives $tables tt]
    foreach type {n p} volt {0.35 0.4} {
        set rows [dict get $passives junction_$type]
        lassign [rfc::passives::at $rows $volt] c0 c1
        set model [rfc::lna::junction_farad $passives $type 0.28 0.28 $volt]
        expect {abs($model / ($c1 - $c0) - 1) < 0.02} "${type}fet: [expr {$model * 1e15}] fF against [expr {($c1 - $c0) * 1e15}] fF measured"
    }
}

# a row of 8 drawn fingers adds its perimeter past the gate edge, and more on the source
check junction_row_end {
    set passives [rfc::read_passives $tables tt]
    lassign [rfc::mos_junctions 2 8 8] ad as pd ps
    set inner [rfc::lna::junction_farad $passives n 0.28 0.28 0.8]
    set drain [rfc::lna::junction_farad $passives n $ad $pd 0.8]
    set source [rfc::lna::junction_farad $passives n $as $ps 0.8]
    expect {$drain > $inner && $source > $drain} "drain [expr {$drain * 1e15}] fF, source [expr {$source * 1e15}] fF, inner [expr {$inner * 1e15}] fF"
    expect {[rfc::lna::junction_farad $passives n 0 0 0.8] == 0} "no junction at zero area and perimeter"
}

# logs of the characterisation with a line missing, garbled or an ngspice error
check characterisation_logs_refused {
    set log [read_text [file join $tables runs passives_tt passives_tt.log]]
    set path [file join $scratch passives.log]
    expect {[dict exists [rfc::passives::parse_log [write_text $path $log; set path] 1.8] junction_n]} "the real log is refused"
    write_text $path [regsub -line {^junction n 0\.4 .*$} $log ""]
    refused {rfc::passives::parse_log $path 1.8} "*no junction line for nfet at 0.4 V*"
    write_text $path [regsub -line {^drain p off 0\.8 (\S+) } $log "drain p off 0.8 x "]
    refused {rfc::passives::parse_log $path 1.8} "*garbled line*"
    write_text $path "$log\nError: no such vector\n"
    refused {rfc::passives::parse_log $path 1.8} "*ngspice reports*"

    set name nfet_01v8_l0p15_tt
    set log [read_text [file join $tables runs $name $name.log]]
    set parsed [rfc::charact::parse_log [file join $tables runs $name $name.log] nfet_01v8 0.15 tt [dict get $corners tt]]
    write_text $path [regsub -line {^trans 5 .*$} $log ""]
    refused {rfc::charact::parse_trans $path $parsed} "*no trans line*"
    write_text $path [regsub -line {^trans 5 (\S+) } $log "trans 5 x "]
    refused {rfc::charact::parse_trans $path $parsed} "*garbled line*"
}

# an nfet pass gate with its gate on vdd conducts less as its source level rises
check switch_conductance_falls {
    set passives [rfc::read_passives $tables tt]
    set previous 1
    foreach volt {0.2 0.5 0.8 1.1} {
        set g [lindex [rfc::passives::at [dict get $passives switch_n_on] $volt 1] 0]
        expect {$g < $previous && $g > 0} "$g S at $volt V after $previous S"
        set previous $g
    }
    refused {rfc::passives::at [dict get $passives switch_n_on] x} "*not a number*"
}

check refused_options {
    set point $rfc::lna::base_point
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {rf_corner hh c_corner ll}} "*must be one of tt, ll, hh together*"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {junctions some}} "*junctions some refused*"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {nokit 1}} "*unknown option nokit*"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {bias {core_ma 3.2}}} "*no mn_vds_v*"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {couplings /nonexistent}} "*no array couplings*"
    set bad [file join $scratch couplings.txt]
    write_text $bad "nfet_l0p15 d q 1.0 8\n"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg [list couplings $bad]} "*unknown terminal q*"
    write_text $bad "nfet_l0p15 d s x 8\n"
    refused {rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg [list couplings $bad]} "*garbled*"
}

# the allowance and the couplings load the circuit, so they cost gain
check allowance_costs_gain {
    set point $rfc::lna::base_point
    set plain [rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg {gates 0}]
    set loaded [rfc::lna::evaluate $tables $point tt [dict get $corners tt] hg \
        [list gates 0 allowance 1 couplings [file join $root blocks lna array_couplings.txt]]]
    expect {[dict get $loaded gain_db] < [dict get $plain gain_db]} "gain [dict get $loaded gain_db] dB with the allowance against [dict get $plain gain_db] dB"
}

# JUDGING THE ROWS
check judge_margins {
    set margins {s11_db -11 nf_db 4.2 gain_db 16}
    set at {a {s11_db -11 nf_db 4.2 gain_db 16}}
    expect {[lsearch -index 4 -all [rfc::lna::judge $at $margins] 0] eq ""} "a figure at its margin misses"
    foreach {key value} {s11_db -10.999 nf_db 4.2001 gain_db 15.999} {
        set rows [rfc::lna::judge [dict create a [dict replace [dict get $at a] $key $value]] $margins]
        expect {[lindex [lsearch -index 0 -inline $rows $key] 4] == 0} "$key $value holds"
    }
    foreach order {{a b} {b a}} {
        set figures [dict create]
        foreach corner $order {
            dict set figures $corner [dict get {a {s11_db -12 nf_db 4.0 gain_db 18} b {s11_db -13 nf_db 4.1 gain_db 17}} $corner]
        }
        set rows [rfc::lna::judge $figures $margins]
        expect {[lindex [lsearch -index 0 -inline $rows s11_db] 1] eq "a"} "S11 worst not at a in order $order"
        expect {[lindex [lsearch -index 0 -inline $rows nf_db] 1] eq "b"} "NF worst not at b in order $order"
        expect {[lindex [lsearch -index 0 -inline $rows gain_db] 1] eq "b"} "gain worst not at b in order $order"
    }
    refused {rfc::lna::judge {a {s11_db -12 gain_db 18}} $margins} "*a has no nf_db*"
    refused {rfc::lna::judge $at {s11_db -11 nf_db 4.2}} "*no margin for gain_db*"
}

# MODEL AGAINST SCHEMATIC, THE COMPARISON
proc figures_of {values} {
    set out [dict create]
    foreach {corner gain s11 nf} $values {
        dict set out $corner [dict create gain_db $gain s11_db $s11 nf_db $nf]
    }
    return $out
}

check compare_tolerances {
    set schematic [figures_of {a 19.0 -20.0 3.0 b 18.0 -15.0 4.0}]
    expect {[lindex [rfc::lna::compare $schematic $schematic] 1] eq ""} "equal figures differ"
    foreach {key tolerance} {gain_db 0.5 nf_db 0.15 s11_db 1.5} {
        foreach {step sign} {-1e-9 1 -1e-9 -1} {
            set model [dict replace $schematic a [dict replace [dict get $schematic a] $key [expr {[dict get $schematic a $key] + $sign * ($tolerance + $step)}]]]
            expect {[lindex [rfc::lna::compare $model $schematic] 1] eq ""} "$key just inside $tolerance fails"
        }
        foreach sign {1 -1} {
            set model [dict replace $schematic b [dict replace [dict get $schematic b] $key [expr {[dict get $schematic b $key] + $sign * ($tolerance + 1e-4)}]]]
            lassign [rfc::lna::compare $model $schematic] - misses
            expect {[llength $misses] == 1 && [string match "b $key:*past*" [lindex $misses 0]]} "$key just past $tolerance: $misses"
        }
    }
}

# worst corners with unequal values, in both orders of the corners
check compare_worst_corner {
    foreach order {{a b} {b a}} {
        set model [dict create]
        set schematic [dict create]
        foreach corner $order {
            dict set model $corner [dict get [figures_of {a 19.0 -20.0 3.0 b 18.9 -20.2 3.1}] $corner]
            dict set schematic $corner [dict get [figures_of {a 19.2 -20.3 2.95 b 18.8 -20.1 3.0}] $corner]
        }
        lassign [rfc::lna::compare $model $schematic] - misses
        expect {[llength $misses] == 1 && [string match "worst s11_db: model at a*schematic at b*" [lindex $misses 0]]} "order $order: $misses"
    }
}

check compare_missing {
    set schematic [figures_of {a 19.0 -20.0 3.0 b 18.0 -15.0 4.0}]
    lassign [rfc::lna::compare [dict remove $schematic b] $schematic] - misses
    expect {[string match "b: no model figures" [lindex $misses 0]]} "a missing corner passed: $misses"
    lassign [rfc::lna::compare $schematic [dict remove $schematic a]] - misses
    expect {[string match "a: no schematic figures" [lindex $misses 0]]} "a missing corner passed: $misses"
    set model [dict replace $schematic a [dict remove [dict get $schematic a] nf_db]]
    lassign [rfc::lna::compare $model $schematic] - misses
    expect {[lsearch -glob $misses "a: no model nf_db"] >= 0} "a missing figure passed: $misses"
    set model [dict replace $schematic a [dict replace [dict get $schematic a] gain_db nan]]
    lassign [rfc::lna::compare $model $schematic] - misses
    expect {[lsearch -glob $misses "a: no model gain_db"] >= 0} "a garbled figure passed: $misses"
    refused {rfc::lna::compare {} $schematic} "*no model figures*"
}

check signoff_values_refused {
    set path [file join $scratch values.csv]
    write_text $path "row,where,value,unit,netlist\ngain,tt,18.4,dB,schematic\ns11,tt,-14.8,dB,schematic\n"
    expect {[rfc::lna::read_signoff_values [list $path]] eq {tt {gain_db 18.4 s11_db -14.8}}} "read [rfc::lna::read_signoff_values [list $path]]"
    write_text $path "row,where,value,unit,netlist\ngain,tt,x,dB,schematic\n"
    refused {rfc::lna::read_signoff_values [list $path]} "*garbled*"
    write_text $path "row,where,value,unit,netlist\ngain,tt,18.4,dB,schematic\ngain,tt,18.4,dB,schematic\n"
    refused {rfc::lna::read_signoff_values [list $path]} "*twice*"
    write_text $path "gain,tt,18.4,dB,schematic\n"
    refused {rfc::lna::read_signoff_values [list $path]} "*header*"
    refused {rfc::lna::read_signoff_values [list [file join $scratch none.csv]]} "*no signoff values*"
}

# MODEL AGAINST SCHEMATIC AT THE ELEVEN CORNERS
# signoff sim runs the committed schematic's ac and noise benches at every corner under a
# configuration of its own (build/model/lna_model.toml), the bias run gives the operating
# point, and the model of blocks/lna/lna.sizing (junctions drawn, no gate resistance, no
# allowance) is held to it row by row.
set compared {}
check model_schematic_runs {
    global compared
    set config [file join $root build model lna_model.toml]
    file mkdir [file dirname $config]
    write_text $config [join {
        {include = "signoff/lna.limits.toml"}
        {name = "lna_model"}
        {}
        {[library]}
        {cells = ["lna"]}
        {layout = ""}
        {schematic = "views/spice/lna.spice"}
        {parasitics = "rc"}
        {}
        {[[bench]]}
        {name = "ac"}
        {deck = "benches/ac.sp"}
        {}
        {[[bench]]}
        {name = "noise"}
        {deck = "benches/noise.sp"}
        {}
    } \n]
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set paths {}
    foreach bench {ac noise} {
        set values [file join $root build signoff lna_model.sim.$bench spec values.csv]
        file delete $values
        set status [catch {exec sh -c {cd "$1" && signoff sim "$2" "$3" --schematic 2>&1} sh $root $config $bench} output]
        expect {$status == 0} "signoff sim $bench failed: [lrange [split $output \n] end-3 end]"
        lappend paths $values
    }
    set schematic [rfc::lna::read_signoff_values $paths]

    set point [rfc::lna::point_of_sizing [file join $root blocks lna lna.sizing] $rfc::lna::base_point]
    set names [dict keys $corners]
    set bias [dict create]
    for {set i 0} {$i < [llength $names]} {incr i 3} {
        set bias [dict merge $bias [rfc::lna_bias_currents [rfc::lna::bias_sizing $point] [lrange $names $i [expr {$i + 2}]]]]
    }
    set model [dict create]
    foreach name $names {
        set options [list junctions drawn gates 0 bias [dict get $bias $name]]
        set figures [rfc::lna::evaluate $tables $point $name [dict get $corners $name] hg $options]
        dict set model $name [dict filter $figures key gain_db s11_db nf_db]
    }
    set compared [rfc::lna::compare $model $schematic]
    foreach line [lindex $compared 0] {
        puts "note $line"
    }
}

foreach {key row} {gain_db gain nf_db nf s11_db s11} {
    check model_schematic_$row {
        global compared
        expect {$compared ne ""} "not compared, the runs failed"
        set mine [lsearch -all -inline -regexp [lindex $compared 1] "(^| )$key|: no "]
        expect {[llength $mine] == 0} [join $mine "; "]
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
    foreach heading {criteria "HG rows schematic with junctions" "HG rows with the wiring allowance" "F - 1 as shares" "gain with R and C low" "LG segments" "fault predictions" "allowance held" "gate resistance" "supply current"} {
        expect {[string first $heading [read_text $report]] >= 0} "the report has no section '$heading'"
    }
}

file delete -force $scratch
puts END
