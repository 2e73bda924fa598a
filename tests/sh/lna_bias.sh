# SET-UP
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/rfc-lna-bias-XXXXXX)
trap 'rm -rf "$work"' EXIT

pass() { echo "PASS lna_bias.$1"; }
fail() { echo "FAIL lna_bias.$1: $2"; }

ngspice_cases="hand_currents failed_corner chosen_scheme"
if ! command -v tclsh >/dev/null; then
    for name in tcl_cases $ngspice_cases; do
        fail "$name" "not run: tclsh is not on PATH"
    done
    echo END
    exit 0
fi

TMPDIR=$work ROOT=$root tclsh >"$work/tcl.out" 2>&1 <<'TCL'
set root $env(ROOT)
set test_group lna_bias
source [file join $root tests lib harness.tcl]
source [file join $root blocks lna bias.tcl]
set work $env(TMPDIR)
set driver [file join $root blocks lna bias.tcl]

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

# SIZING
check defaults_accepted {
    foreach scheme {a c c_fixed} {
        set sizing [rfc::lna_bias_check [rfc::lna_bias_defaults $scheme]]
        expect {[dict get $sizing replica_fingers] == 4} "$scheme: replica fingers [dict get $sizing replica_fingers]"
    }
    set sizing [rfc::lna_bias_check [rfc::lna_bias_defaults c]]
    expect {[dict get $sizing header_replica_fingers] == 10} "header replica [dict get $sizing header_replica_fingers]"
    expect {[dict get $sizing replica_sink_fingers] == 16} "replica sink [dict get $sizing replica_sink_fingers]"
    expect {[dict get $sizing pb_sink_fingers] == 12} "pb sink [dict get $sizing pb_sink_fingers]"
}

check sizing_refused {
    set good [rfc::lna_bias_defaults c]
    foreach {key value pattern} {
        mp_finger_unit 40 "*unknown key 'mp_finger_unit'*"
        pb_fixed_v 0.3 "*unknown key 'pb_fixed_v'*"
        mn_fingers_unit 0 "*'mn_fingers_unit'*not a positive whole number*"
        units 2.5 "*'units'*not a positive whole number*"
        current_ma 0 "*'current_ma'*not a number above zero*"
        current_ma -3.2 "*'current_ma'*not a number above zero*"
        w 2x "*'w'*not a number above zero*"
        ibias_ua nan "*'ibias_ua'*not a number above zero*"
        replica_ratio 50 "*'replica_ratio'*3.2 fingers*not a whole number*"
        pb_ua 52 "*'pb_ua'*10.4 mirror fingers*"
        scheme b "*'scheme'*'b'*"
    } {
        set sizing $good
        dict set sizing $key $value
        set message [failure {rfc::lna_bias_netlist $sizing}]
        expect {[string match $pattern $message]} "$key $value: $message"
    }
    set sizing $good
    dict unset sizing units
    set message [failure {rfc::lna_bias_netlist $sizing}]
    expect {[string match "*no key 'units'*" $message]} "missing units: $message"
    set message [failure {rfc::lna_bias_check {scheme}}]
    expect {[string match "*not a key-value list*" $message]} "odd list: $message"
    set sizing [rfc::lna_bias_defaults a]
    dict set sizing pb_ua 60
    set message [failure {rfc::lna_bias_check $sizing}]
    expect {[string match "*unknown key 'pb_ua' for scheme a*" $message]} "pb_ua in scheme a: $message"
    set sizing [rfc::lna_bias_defaults c_fixed]
    dict set sizing pb_fixed_v 1.8
    set message [failure {rfc::lna_bias_check $sizing}]
    expect {[string match "*'pb_fixed_v'*not below the 1.8 V supply*" $message]} "pb at vdd: $message"
}

check netlist_lines {
    set text [rfc::lna_bias_netlist [rfc::lna_bias_defaults c]]
    foreach line {
        {.subckt lna_bias vdd vss ibias rf_out g pb vcas}
        {xsh sp hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=400}
        {xmp rf_out mp_gate sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=160}
        {xmn x g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=120}
        {xsh_replica sp_replica hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10}
        {xmp_replica hb pb sp_replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4}
        {xsink_pb pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=12}
    } {
        expect {[lsearch -exact [split $text \n] $line] >= 0} "no line '$line'"
    }
    set text [rfc::lna_bias_netlist [rfc::lna_bias_defaults a]]
    expect {[lsearch -exact [split $text \n] {xsh sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=160}] >= 0} "scheme a header"
    expect {[lsearch -exact [split $text \n] {xmp_replica pb pb sp_replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=4}] >= 0} "scheme a replica"
    foreach line [split $text \n] {
        expect {![regexp {^x\S+ .* lna_bias} $line]} "instance of an own subcircuit: $line"
    }
}

# WORST CORNER
check worst_both_orders {
    foreach figures {
        {tt {total_ma 3.30} ss_hot {total_ma 3.45}}
        {ss_hot {total_ma 3.45} tt {total_ma 3.30}}
    } {
        lassign [rfc::lna_bias_worst $figures] corner total margin
        expect {$corner eq "ss_hot" && $total == 3.45} "worst $corner $total of $figures"
        expect {abs($margin - 0.55) < 1e-9} "margin $margin"
    }
    lassign [rfc::lna_bias_worst {tt {total_ma 4.2}}] corner total margin
    expect {abs($margin + 0.2) < 1e-9} "margin past the limit $margin"
    set message [failure {rfc::lna_bias_worst {tt {total_ma 3.3} ss_hot {total_ma 3.4x}}}]
    expect {[string match "*ss_hot*3.4x*" $message]} "garbled total: $message"
    set message [failure {rfc::lna_bias_worst {}}]
    expect {[string match "*no corners*" $message]} "no corners: $message"
}

# FIGURES OF A CORNER
# The least margin of each group, with the devices in both orders, and the tracking
# error of 3.3 mA against 80 uA x 40 by hand (+3.125 %).
check figures_least_margin {
    set printed {core_ma 3.3 replica_ma 0.08 vcas_ma 0.024 supply_ma 3.4 ibias_ma 0.02 mn_vds_v 0.3
        gm_ms 60 rf_out_v 0.8 sp_v 1.4 pb_v 0.4 vcas_v 1.15
        margin_xmn_v 0.21 margin_xsh_v 0.12 margin_xsink_replica_v 0.31 margin_xmp_replica_v 0.09}
    set names {margin_xmn_v margin_xsh_v margin_xsink_replica_v margin_xmp_replica_v}
    foreach order [list $names [lreverse $names]] {
        set probes {}
        foreach name $order {
            dict set probes $name x
        }
        set figures [rfc::lna_bias_figures $printed 40 $probes]
        expect {[dict get $figures sat_margin_v] == 0.12 && [dict get $figures sat_device] eq "xsh"} "core least of $order: $figures"
        expect {[dict get $figures bias_margin_v] == 0.09 && [dict get $figures bias_device] eq "xmp_replica"} "bias least of $order: $figures"
    }
    expect {abs([dict get $figures tracking_pct] - 3.125) < 1e-9} "tracking [dict get $figures tracking_pct]"
    expect {abs([dict get $figures total_ma] - 3.42) < 1e-9} "total [dict get $figures total_ma]"
    dict set printed core_ma 0
    set message [failure {rfc::lna_bias_figures $printed 40 $probes}]
    expect {[string match "*core current 0 mA*" $message]} "zero core: $message"
}

# LIMITS
# One figure at a time just past and just inside its limit, on both sides where it has two.
check limits_each_side {
    set base {total_ma 3.3 tracking_pct 0.5 mn_vds_v 0.3 sat_margin_v 0.12 sat_device xsh bias_margin_v 0.1 bias_device xsink_pb}
    expect {[rfc::lna_bias_misses [dict create tt $base]] eq ""} "base case missed"
    foreach {key value pattern} {
        total_ma 4.0001 "*above the 4.0 mA limit*"
        total_ma 3.9999 "*above the 3.7 mA budget*"
        total_ma 3.7001 "*above the 3.7 mA budget*"
        total_ma 3.6999 ""
        tracking_pct 8.001 "*tracking +8.00 %*"
        tracking_pct -8.001 "*tracking -8.00 %*"
        tracking_pct 7.999 ""
        tracking_pct -7.999 ""
        mn_vds_v 0.2499 "*Mn VDS 0.250 V below 0.25 V*"
        mn_vds_v 0.2501 ""
        sat_margin_v 0.0499 "*core saturation margin*(xsh)*"
        sat_margin_v 0.0501 ""
        bias_margin_v 0.0499 "*bias saturation margin*(xsink_pb)*"
        bias_margin_v 0.0501 ""
    } {
        set values $base
        dict set values $key $value
        set misses [rfc::lna_bias_misses [dict create ss_hot $values]]
        if {$pattern eq ""} {
            expect {[llength $misses] == 0} "$key $value: $misses"
        } else {
            expect {[llength $misses] == 1 && [string match "ss_hot: $pattern" [lindex $misses 0]]} "$key $value: $misses"
        }
    }
    set values $base
    dict unset values mn_vds_v
    set message [failure {rfc::lna_bias_misses [dict create tt $values]}]
    expect {[string match "*tt*mn_vds_v*" $message]} "missing figure: $message"
}

# LOG READER
set names {core_ma replica_ma supply_ma}
set good_log "Circuit: * LNA bias\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\ncore_ma = 3.150000e+00\nreplica_ma = 7.900000e-02\nsupply_ma = 3.320000e+00\n"

proc read_case {text} {
    global work names
    set path [file join $work case.log]
    write_text $path $text
    return [rfc::lna_bias_read_log $path $names]
}

check log_accepts_good {
    set figures [read_case $good_log]
    expect {[dict get $figures core_ma] == 3.15 && [dict get $figures supply_ma] == 3.32} "figures $figures"
}

check log_rejects_bad {
    foreach {bad pattern why} {
        {core_ma = 3.15x+00} "*line 4 is garbled*" "garbled value"
        {core_ma = nan} "*line 4 is garbled*" "nan"
        {core_ma =} "*line 4 is garbled*" "no value"
        {} "*prints no core_ma*" "missing line"
        "core_ma = 3.150000e+00\ncore_ma = 3.1e+00" "*prints core_ma twice*" "repeated line"
        "Error: no such vector core_ma" "*ngspice: Error: no such vector*" "ngspice error"
        "Warning: singular matrix:  check node x" "*singular matrix*" "singular matrix"
        "op simulation(s) aborted" "*aborted*" "no convergence"
    } {
        set text [string map [list "core_ma = 3.150000e+00" $bad] $good_log]
        set message [failure {read_case $text}]
        expect {[string match $pattern $message]} "$why: $message"
    }
    set message [failure {read_case [string map {"Doing analysis" "Skipping"} $good_log]}]
    expect {[string match "*0 analyses*" $message]} "no analysis: $message"
    set message [failure {read_case ""}]
    expect {[string match "*0 analyses*" $message]} "empty log: $message"
    set message [failure {rfc::lna_bias_read_log [file join $work absent.log] $names}]
    expect {[string match "*no ngspice log*absent.log*" $message]} "absent log: $message"
}

# UNKNOWN CORNER
check unknown_corner {
    set message [failure {rfc::lna_bias_currents [rfc::lna_bias_defaults c] {tt nokit_hot}}]
    expect {[string match "*unknown corner nokit_hot*" $message]} "wrong message: $message"
    set status [catch {exec tclsh $driver --corner nokit_hot} message]
    expect {$status && [string match "*nokit_hot*" $message]} "command line: $message"
}

check command_line_refused {
    foreach {arguments pattern} {
        {--bogus} "*unexpected argument '--bogus'*"
        {--param scheme=a} "*with --scheme*"
        {--param nokey=1} "*unknown key 'nokey'*"
        {--param units} "*key=value*"
        {--scheme b} "*unknown scheme 'b'*"
    } {
        set status [catch {exec tclsh $driver {*}$arguments} message]
        expect {$status && [string match $pattern $message]} "$arguments: $message"
    }
}

# HAND CURRENTS
# tests/cases/lna_bias_hand.spice feeds each probed device a known current from an ideal
# source, and 1.8 V drives 0.1 mA through 18 kohm. By hand the core is 1 mA, the replica
# 20 uA (tracking 1 / (0.02 x 40) - 1 = +25 %), and the total from vdd and ibias is
# 1 + 0.1 + 0.5 + 0.2 + 0.02 + 0.03 + 0.05 + 0.04 + 0.01 + 0.1 + 0.02 = 2.07 mA.
check hand_currents {
    set netlist [read_text [file join $root tests cases lna_bias_hand.spice]]
    set probes [rfc::lna_bias_probes [rfc::lna_bias_defaults c]]
    set figures [rfc::lna_bias_measure $netlist $probes 40 20 {tt ff_hot}]
    expect {[lsort [dict keys $figures]] eq {ff_hot tt}} "corners [dict keys $figures]"
    dict for {corner values} $figures {
        foreach {key hand} {core_ma 1.0 total_ma 2.07 replica_ma 0.02 pb_ma 0.03 vcas_ma 0.01 ibias_ma 0.02 tracking_pct 25.0} {
            expect {[near [dict get $values $key] $hand 0.01]} "$corner: $key [dict get $values $key], hand $hand"
        }
        expect {[dict get $values mn_vds_v] > 0.3 && [dict get $values gm_ms] > 0} "$corner: Mn VDS [dict get $values mn_vds_v], gm [dict get $values gm_ms]"
    }
}

# FAILED CORNER
# The deck of tt_hot alone gets an instance of a subcircuit that does not exist.
check failed_corner {
    rename rfc::lna_bias_deck deck_as_written
    proc rfc::lna_bias_deck {netlist probes name args} {
        set text [deck_as_written $netlist $probes $name {*}$args]
        if {$name eq "tt_hot"} {
            set text [string map [list "\n.control\n" "\nxbroken a b nosuch_cell\n.control\n"] $text]
        }
        return $text
    }
    try {
        set message [failure {rfc::lna_bias_currents [rfc::lna_bias_defaults c] {tt tt_hot}}]
    } finally {
        rename rfc::lna_bias_deck {}
        rename deck_as_written rfc::lna_bias_deck
    }
    expect {[string match "*1 of 2 corners failed*corner tt_hot:*nosuch_cell*" $message]} "wrong message: $message"
    expect {![string match "*corner tt:*" $message]} "tt named: $message"
}

# CHOSEN SCHEME
# Scheme c at every corner: every limit met, and the supply current is the sum of the
# branches, since each vdd path ends in one of them.
check chosen_scheme {
    set figures [rfc::lna_bias_currents [rfc::lna_bias_defaults c]]
    expect {[dict size $figures] == 11} "[dict size $figures] corners"
    set misses [rfc::lna_bias_misses $figures]
    expect {[llength $misses] == 0} [join $misses "; "]
    dict for {corner values} $figures {
        dict with values {}
        set sum [expr {$core_ma + $replica_ma + $pb_ma + $vcas_ma + $ibias_ma}]
        expect {[near $total_ma $sum 0.001]} "$corner: total $total_ma mA, branches $sum mA"
    }
}

puts DONE
TCL
status=$?
grep -v '^DONE$' "$work/tcl.out"
if [[ $status -ne 0 ]] || ! grep -qx DONE "$work/tcl.out"; then
    fail tcl_cases "tclsh exit $status: $(tail -n 3 "$work/tcl.out" | tr '\n' ' ')"
fi
echo END
