# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-noise-XXXXXX)
trap 'rm -rf "$work"' EXIT
driver=$root/charact/noise_params.tcl

pass() { echo "PASS noise_params.$1"; }
fail() { echo "FAIL noise_params.$1: $2"; }

if ! command -v tclsh >/dev/null; then
    for name in tcl_cases unit_tt unit_ss_hot; do
        fail "$name" "not run: tclsh is not on PATH"
    done
    echo END
    exit 0
fi

# INPUT UNIT RUNS
# Started first and read at the end, because each ngspice run spends seconds reading the models.
for corner in tt ss_hot; do
    TMPDIR=$work tclsh "$driver" --unit --corner "$corner" >"$work/unit_$corner.out" 2>&1 &
    echo $! >"$work/unit_$corner.pid"
done

# TCL CASES
TMPDIR=$work ROOT=$root tclsh >"$work/tcl.out" 2>&1 <<'TCL'
set root $env(ROOT)
set test_group noise_params
source [file join $root tests lib harness.tcl]
source [file join $root charact noise_params.tcl]
source [file join $root tests cases noise_params_cases.tcl]
set cases [file join $root tests cases]
set work $env(TMPDIR)

# message of the error that BODY raises, or an error if it raises none
proc failure {body} {
    if {[catch {uplevel 1 $body} message]} {
        return $message
    }
    error "no error from: [string trim $body]"
}

proc near {value reference relative} {
    return [expr {abs($value - $reference) <= $relative * abs($reference)}]
}

# FIT ON SYNTHETIC POINTS
# Every parameter back to 1e-6, in the given order and reversed.
check fit_recovers_synthetic {
    dict for {name parameters} $noise_case::synthetic {
        lassign $parameters fmin rn gopt bopt
        set points [noise_case::points $parameters $noise_case::impedances]
        foreach order [list $points [lreverse $points]] {
            set fit [rfc::noise_fit $order]
            expect {[near [dict get $fit fmin] $fmin 1e-6]} "$name: Fmin [dict get $fit fmin], not $fmin"
            expect {[near [dict get $fit rn_ohm] $rn 1e-6]} "$name: Rn [dict get $fit rn_ohm], not $rn"
            expect {[near [dict get $fit gopt_s] $gopt 1e-6]} "$name: Gopt [dict get $fit gopt_s], not $gopt"
            expect {[near [dict get $fit bopt_s] $bopt 1e-6]} "$name: Bopt [dict get $fit bopt_s], not $bopt"
            set magnitude [expr {$gopt ** 2 + $bopt ** 2}]
            expect {[near [dict get $fit zopt_re_ohm] [expr {$gopt / $magnitude}] 1e-6]} "$name: Re Zopt [dict get $fit zopt_re_ohm]"
            expect {[near [dict get $fit zopt_im_ohm] [expr {-$bopt / $magnitude}] 1e-6]} "$name: Im Zopt [dict get $fit zopt_im_ohm]"
            expect {[dict get $fit residual] < 1e-12} "$name: residual [dict get $fit residual]"
        }
    }
}

check fit_four_points {
    set parameters [dict get $noise_case::synthetic inductive_optimum]
    set points [noise_case::points $parameters [lrange $noise_case::impedances 0 3]]
    set fit [rfc::noise_fit $points]
    expect {[near [dict get $fit fmin] 1.5 1e-6]} "Fmin [dict get $fit fmin] from 4 points"
}

check fit_three_points {
    set parameters [dict get $noise_case::synthetic inductive_optimum]
    set points [noise_case::points $parameters [lrange $noise_case::impedances 0 2]]
    set message [failure {rfc::noise_fit $points}]
    expect {[string match "*3 points*" $message]} "wrong message: $message"
}

check fit_singular_real_sources {
    set parameters [dict get $noise_case::synthetic inductive_optimum]
    set points [noise_case::points $parameters {{25 0} {50 0} {100 0} {200 0} {400 0} {800 0}}]
    set message [failure {rfc::noise_fit $points}]
    expect {[string match "*singular*" $message]} "wrong message: $message"
}

check fit_singular_repeated_sources {
    set parameters [dict get $noise_case::synthetic inductive_optimum]
    set points [noise_case::points $parameters {{50 0} {25 25} {50 0} {25 25} {50 0} {25 25}}]
    set message [failure {rfc::noise_fit $points}]
    expect {[string match "*singular*" $message]} "wrong message: $message"
}

check solve_pivot_limit {
    set solution [rfc::noise_solve {{1.0 0.0} {0.0 2e-12}} {1.0 2e-12} 1e-12]
    expect {[near [lindex $solution 1] 1.0 1e-9]} "solution $solution"
    set message [failure {rfc::noise_solve {{1.0 0.0} {0.0 0.5e-12}} {1.0 1e-12} 1e-12}]
    expect {[string match "*singular*" $message]} "wrong message: $message"
}

# RESIDUAL
# One point moved off the form, first or last, by 1e-5 fails the default bound of 1e-6
# and by 1e-8 passes. Just below and just above the residual itself as the bound.
check fit_residual_bound {
    set parameters [dict get $noise_case::synthetic capacitive_optimum]
    set points [noise_case::points $parameters $noise_case::impedances]
    foreach index {0 5} {
        foreach {shift verdict} {1e-5 fail 1e-8 pass} {
            set moved $points
            lset moved $index 2 [expr {[lindex $moved $index 2] * (1 + $shift)}]
            set failed [catch {rfc::noise_fit $moved} message]
            if {$verdict eq "fail"} {
                expect {$failed && [string match "*residual*" $message]} "point $index moved by $shift: $message"
            } else {
                expect {!$failed} "point $index moved by $shift: $message"
            }
        }
        set moved $points
        lset moved $index 2 [expr {[lindex $moved $index 2] * 1.001}]
        set residual [dict get [rfc::noise_fit $moved 1.0] residual]
        expect {$residual > 1e-5} "point $index moved by 1e-3 gives residual $residual"
        rfc::noise_fit $moved [expr {$residual * 1.001}]
        set message [failure {rfc::noise_fit $moved [expr {$residual * 0.999}]}]
        expect {[string match "*residual*" $message]} "wrong message: $message"
    }
}

check fit_off_form {
    set points {{50 0 2.0} {25 25 2.0} {25 -25 1.5} {100 100 4.0} {100 -100 2.5} {200 0 1.1}}
    set message [failure {rfc::noise_fit $points}]
    expect {[string match "*residual*" $message]} "wrong message: $message"
}

# OPTIMUM CONDUCTANCE
# Points made from F Gs = a Gs + b |Ys|^2 + c Bs + d with d / b - Bopt^2 just below and
# just above zero.
check fit_gopt_sign {
    set b 10.0
    set c 0.2
    set bopt [expr {-$c / (2 * $b)}]
    foreach {offset verdict} {-1e-7 fail 1e-7 pass} {
        set d [expr {$b * ($bopt ** 2 * (1 + $offset))}]
        set points {}
        foreach impedance $noise_case::impedances {
            lassign $impedance rs xs
            set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
            set gs [expr {$rs / $magnitude}]
            set bs [expr {-$xs / $magnitude}]
            lappend points [list $rs $xs [expr {(1.0 * $gs + $b * ($gs ** 2 + $bs ** 2) + $c * $bs + $d) / $gs}]]
        }
        set failed [catch {rfc::noise_fit $points} message]
        if {$verdict eq "fail"} {
            expect {$failed && [string match "*d/b - Bopt^2*" $message]} "offset $offset: $message"
        } else {
            expect {!$failed} "offset $offset: $message"
        }
    }
}

check fit_noiseless {
    set points {}
    foreach impedance $noise_case::impedances {
        lappend points [concat $impedance 1.0]
    }
    set message [failure {rfc::noise_fit $points}]
    expect {[string match "*Rn*not above zero*" $message]} "wrong message: $message"
}

check fit_bad_points {
    set points [noise_case::points [dict get $noise_case::synthetic inductive_optimum] $noise_case::impedances]
    foreach {value name} {0 zero -50 negative} {
        set bad $points
        lset bad 2 0 $value
        set message [failure {rfc::noise_fit $bad}]
        expect {[string match "*Rs $value ohm*" $message]} "$name Rs: $message"
    }
    set bad $points
    lset bad 3 2 nan
    set message [failure {rfc::noise_fit $bad}]
    expect {[string match "*nan*" $message]} "F nan: $message"
}

# INPUTS
set capacitor_dut [file join $cases noise_passive_capacitor.spice]
set corner $noise_case::hand_corner

check frequency_limit {
    foreach frequency {0 -915e6} {
        set message [failure {rfc::noise_params $capacitor_dut $corner -frequency $frequency}]
        expect {[string match "*frequency $frequency Hz*" $message]} "frequency $frequency: $message"
    }
    rfc::noise_options {-frequency 1e-3}
}

check source_resistance_limit {
    foreach rs {0 -50} {
        set impedances [lreplace $noise_case::impedances 1 1 [list $rs 25]]
        set message [failure {rfc::noise_params $capacitor_dut $corner -impedances $impedances}]
        expect {[string match "*Rs $rs ohm*" $message]} "Rs $rs: $message"
    }
    rfc::noise_options [list -impedances [lreplace $noise_case::impedances 1 1 {1e-3 25}]]
}

check impedance_count {
    set message [failure {rfc::noise_params $capacitor_dut $corner -impedances [lrange $noise_case::impedances 0 2]}]
    expect {[string match "*3 source impedances*" $message]} "wrong message: $message"
    rfc::noise_options [list -impedances [lrange $noise_case::impedances 0 3]]
}

check missing_dut {
    set missing [file join $work absent_dut.spice]
    set message [failure {rfc::noise_params $missing $corner}]
    expect {[string match "*$missing*" $message]} "wrong message: $message"
}

check unknown_corner {
    set message [failure {rfc::noise_params_unit nokit_hot}]
    expect {[string match "*nokit_hot*" $message]} "wrong message: $message"
    set status [catch {exec tclsh [file join $root charact noise_params.tcl] --corner nokit_hot $capacitor_dut} message]
    expect {$status && [string match "*nokit_hot*" $message]} "command line: $message"
    set message [failure {rfc::noise_params $capacitor_dut {process nokit temp 27 vdd 1.8}}]
    expect {[string match "*process nokit*" $message]} "process: $message"
}

check command_line_garbled {
    set status [catch {exec tclsh [file join $root charact noise_params.tcl] --corner tt --bogus $capacitor_dut} message]
    expect {$status && [string match "*--bogus*" $message]} "wrong message: $message"
}

# LOG PARSER
set log_impedances [lrange $noise_case::impedances 0 3]
set log_noise {1.7e-18 1.6e-18 1.8e-18 1.4e-18}
set good_log [noise_case::log $log_impedances $log_noise 0 {mn_current_ma 0.8}]

proc parse_log {text} {
    global work log_impedances
    set path [file join $work case.out]
    write_text $path $text
    return [rfc::noise_points $path $log_impedances $noise_case::frequency {mn_current_ma}]
}

check log_accepts_good {
    set result [parse_log $good_log]
    set factor [lindex [dict get $result points] 1 2]
    set want [expr {1 + 1.6e-18 / (4 * 1.380649e-23 * 290 * 25)}]
    expect {[near $factor $want 1e-12]} "F $factor, not $want"
    expect {[dict get $result operating] eq {mn_current_ma 8.000000000000000e-01}} "operating [dict get $result operating]"
}

check log_rejects_garbled {
    foreach {bad why} {
        "inoise_sq = 1.2x-18" "garbled value"
        "inoise_sq = nan" "nan"
        "inoise_sq =" "no value"
        "noise3.inoise_sq = 1.4e-18" "plot prefix"
    } {
        set text [string map [list "inoise_sq = 1.400000000000000e-18" $bad] $good_log]
        set message [failure {parse_log $text}]
        expect {[string match "*case.out line*garbled*" $message]} "$why: $message"
    }
}

check log_rejects_missing {
    set text [string map [list "inoise_sq = 1.400000000000000e-18\n" ""] $good_log]
    set message [failure {parse_log $text}]
    expect {[string match "*case.out holds 3 inoise_sq lines, not 4*" $message]} "missing run: $message"
    set text [string map [list "op_mn_current_ma" "op_other"] $good_log]
    set message [failure {parse_log $text}]
    expect {[string match "*op_mn_current_ma*" $message]} "missing operating figure: $message"
    write_text [file join $work empty.out] ""
    set message [failure {rfc::noise_points [file join $work empty.out] $log_impedances $noise_case::frequency {}}]
    expect {[string match "*empty.out*" $message]} "empty log: $message"
    set message [failure {rfc::noise_points [file join $work absent.out] $log_impedances $noise_case::frequency {}}]
    expect {[string match "*absent.out*" $message]} "absent log: $message"
}

check log_rejects_ngspice_error {
    set text [string map [list "No. of Data Rows : 1" "Error: no such vector inoise_spectrum"] $good_log]
    set message [failure {parse_log $text}]
    expect {[string match "*case.out line*no such vector*" $message]} "wrong message: $message"
}

check log_source_values {
    set text [string map [list "source_ohm = 2.500000000000000e+01" "source_ohm = 2.500000005000000e+01"] $good_log]
    set message [failure {parse_log $text}]
    expect {[string match "*run 2 has Rs*" $message]} "Rs off by 2e-9: $message"
    set text [string map [list "source_ohm = 2.500000000000000e+01" "source_ohm = 2.500000001250000e+01"] $good_log]
    parse_log $text
}

check log_noiseless_source {
    set floor [expr {1e-9 * 4 * 1.380649e-23 * 290 * 50}]
    set message [failure {parse_log [noise_case::log $log_impedances $log_noise [expr {$floor * 1.01}] {mn_current_ma 0.8}]}]
    expect {[string match "*noiseless source*" $message]} "wrong message: $message"
    parse_log [noise_case::log $log_impedances $log_noise [expr {$floor * 0.99}] {mn_current_ma 0.8}]
}

# UNIT CURRENT CHECK
check unit_current_limit {
    foreach name {mn_current_ma mp_current_ma} {
        foreach {factor verdict} {1.0099 pass 0.9901 pass 1.0101 fail 0.9899 fail} {
            set operating [dict create mn_current_ma 0.8 mp_current_ma 0.8]
            dict set operating $name [expr {0.8 * $factor}]
            set failed [catch {rfc::noise_check_currents $operating 0.8} message]
            expect {$failed == ($verdict eq "fail")} "$name at $factor of 0.8 mA: $message"
            if {$failed} {
                expect {[string match "*$name*" $message]} "wrong message: $message"
            }
        }
    }
    set message [failure {rfc::noise_check_currents {mn_current_ma 0.8} 0.8}]
    expect {[string match "*mp_current_ma*" $message]} "wrong message: $message"
}

check unit_parameters {
    set message [failure {rfc::input_unit_params {mn_finger 30}}]
    expect {[string match "*mn_finger*" $message]} "unknown key: $message"
    set message [failure {rfc::input_unit_params {mp_fingers 0}}]
    expect {[string match "*mp_fingers*" $message]} "zero fingers: $message"
    set message [failure {rfc::input_unit_params {rg_p_ohm -1}}]
    expect {[string match "*rg_p_ohm*" $message]} "negative gate resistance: $message"
    set text [rfc::input_unit_netlist {rg_n_ohm 12 rg_c_ohm 7}]
    expect {[regexp -line {^Rgate_n gate gate_n 12$} $text]} "no Rgate_n"
    expect {[regexp -line {^Rgate_c vcas gate_c 7$} $text]} "no Rgate_c"
    expect {![regexp -line {^Rgate_p} $text]} "an Rgate_p at 0 ohm"
    expect {[regexp -line {^xmp out gate_p source_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=40$} $text]} "Mp line"
}

# HAND NETWORKS
# Series jX, then R2 to ground, then R1 to the output, all at 290 K. With the output
# shorted, R1's noise voltage e1 (4kT R1) and R2's noise current i2 (4kT / R2) referred
# to the input of the R2-R1 section are en = e1 and in = i2 + e1 / R2. So Rn0 = R1,
# the uncorrelated part of in is i2 (Gu = 1 / R2) and the correlation admittance is
# Yc = 1 / R2, which give Gopt0 = sqrt(Gu / Rn0 + Gc^2) = sqrt(1 / (R1 R2) + 1 / R2^2),
# Bopt0 = -Bc = 0 and Fmin = 1 + 2 Rn0 (Gopt0 + Gc) = 1 + 2 R1 (Gopt0 + 1 / R2).
# The lossless jX in front leaves Fmin as it is and moves the optimum source to
# Zopt = 1 / Gopt0 - jX. It turns en into e1 + jX in = e1 (1 + jX / R2) + jX i2, so
# Rn = R1 (1 + X^2 / R2^2) + X^2 / R2.
# With R1 = 50, R2 = 200 and 2 pF at 915 MHz (X = -86.97 ohm) these are Fmin = 2.618
# (4.18 dB), Zopt = 89.44 + j86.97 ohm and Rn = 97.27 ohm. The inductor case has
# 15.13 nH (X = +86.98 ohm), so Zopt = 89.44 - j86.98 ohm.
proc hand {network} {
    set omega [expr {2 * acos(-1) * $noise_case::frequency}]
    dict with network {}
    if {[info exists farad]} {
        set x [expr {-1 / ($omega * $farad)}]
    } else {
        set x [expr {$omega * $henry}]
    }
    set gopt0 [expr {sqrt(1 / ($r1 * $r2) + 1 / ($r2 * $r2))}]
    set fmin [expr {1 + 2 * $r1 * ($gopt0 + 1 / $r2)}]
    set rn [expr {$r1 * (1 + $x * $x / ($r2 * $r2)) + $x * $x / $r2}]
    return [dict create fmin_db [expr {10 * log10($fmin)}] rn_ohm $rn \
        zopt_re_ohm [expr {1 / $gopt0}] zopt_im_ohm [expr {-$x}]]
}

check hand_formula {
    set want [hand [dict get $noise_case::hand_networks capacitor]]
    expect {abs([dict get $want fmin_db] - 4.18) < 0.005} "Fmin [dict get $want fmin_db] dB"
    expect {abs([dict get $want zopt_re_ohm] - 89.44) < 0.01} "Re Zopt [dict get $want zopt_re_ohm]"
    expect {abs([dict get $want zopt_im_ohm] - 86.97) < 0.01} "Im Zopt [dict get $want zopt_im_ohm]"
}

foreach {name network} $noise_case::hand_networks {
    check hand_$name {
        set want [hand $network]
        set got [rfc::noise_params [file join $cases [dict get $network file]] $noise_case::hand_corner]
        set error_db [expr {abs([dict get $got fmin_db] - [dict get $want fmin_db])}]
        expect {$error_db <= 0.1} "Fmin [dict get $got fmin_db] dB, hand [dict get $want fmin_db] dB"
        expect {[near [dict get $got rn_ohm] [dict get $want rn_ohm] 0.05]} "Rn [dict get $got rn_ohm], hand [dict get $want rn_ohm]"
        set got_z [expr {hypot([dict get $got zopt_re_ohm], [dict get $got zopt_im_ohm])}]
        set want_z [expr {hypot([dict get $want zopt_re_ohm], [dict get $want zopt_im_ohm])}]
        expect {[near $got_z $want_z 0.05]} "|Zopt| $got_z, hand $want_z"
        expect {[dict get $got zopt_im_ohm] * [dict get $want zopt_im_ohm] > 0} "Im Zopt [dict get $got zopt_im_ohm], hand [dict get $want zopt_im_ohm]"
    }
}

# NOISELESS SOURCE
# A wire as the two-port leaves only the source, so F is 1 at every impedance.
check noiseless_wire {
    set result [rfc::noise_figures [file join $cases noise_wire.spice] $noise_case::hand_corner -hold_input 0]
    expect {[llength [dict get $result points]] == 6} "[llength [dict get $result points]] points"
    foreach point [dict get $result points] {
        expect {abs([lindex $point 2] - 1) < 1e-12} "F [lindex $point 2] at [lrange $point 0 1]"
    }
}

# SERVO TOO WEAK
# A servo gain of 1e3 V/A leaves each current about 0.2 mA short, which the check must catch.
check unit_weak_servo {
    set saved $rfc::input_unit_servo_gain
    set rfc::input_unit_servo_gain 1e3
    try {
        set message [failure {rfc::noise_params_unit tt}]
    } finally {
        set rfc::input_unit_servo_gain $saved
    }
    expect {[string match "*_current_ma is*not 0.8 within 1 %*corner tt*" $message]} "wrong message: $message"
}

puts DONE
TCL
status=$?
grep -v '^DONE$' "$work/tcl.out"
if [[ $status -ne 0 ]] || ! grep -qx DONE "$work/tcl.out"; then
    fail tcl_cases "tclsh exit $status: $(tail -n 3 "$work/tcl.out" | tr '\n' ' ')"
fi

# INPUT UNIT FIGURES
# Every figure once and a number, the currents within 1 % of 0.8 mA, a fit residual
# within its bound and an optimum source with a positive real part. Mn's gate
# resistance is 30 fingers of the model's 2 x 0.15 um finger, 159.2 ohm by hand.
for corner in tt ss_hot; do
    wait "$(cat "$work/unit_$corner.pid")"
    status=$?
    out=$work/unit_$corner.out
    why=""
    [[ $status -eq 0 ]] || why="exit $status: $(tail -n 3 "$out" | tr '\n' ' ')"
    for name in fmin_db rn_ohm zopt_re_ohm zopt_im_ohm residual mn_current_ma mp_current_ma rg_n_ohm; do
        [[ -z $why ]] || break
        value=$(awk -v name="$name" '
            $1 == name && $2 == "=" { n++; value = $3; if (NF != 3) bad = 1 }
            END {
                if (n == 1 && !bad && value ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) print value
            }' "$out")
        if [[ -z $value ]]; then
            why="no single number $name"
        else
            declare "figure_$name=$value"
        fi
    done
    if [[ -z $why ]]; then
        why=$(awk -v fmin="$figure_fmin_db" -v rn="$figure_rn_ohm" -v re="$figure_zopt_re_ohm" \
            -v residual="$figure_residual" -v mn="$figure_mn_current_ma" -v mp="$figure_mp_current_ma" \
            -v rg="$figure_rg_n_ohm" 'BEGIN {
            if (!(fmin > 0)) print "fmin_db " fmin " is not above 0"
            else if (!(rn > 0)) print "rn_ohm " rn " is not above 0"
            else if (!(re > 0)) print "zopt_re_ohm " re " is not above 0"
            else if (!(residual <= 1e-6)) print "residual " residual " is above 1e-6"
            else if (!(mn >= 0.792 && mn <= 0.808)) print "mn_current_ma " mn " is not 0.8 within 1 %"
            else if (!(mp >= 0.792 && mp <= 0.808)) print "mp_current_ma " mp " is not 0.8 within 1 %"
            else if (!(rg >= 0.999 * 159.2 / 30 && rg <= 1.001 * 159.2 / 30)) print "rg_n_ohm " rg " is not 159.2 / 30"
        }')
    fi
    [[ -z $why ]] && pass "unit_$corner" || fail "unit_$corner" "$why"
done

echo END
