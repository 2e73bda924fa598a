# NOISE PARAMETER CASES
namespace eval noise_case {
    # synthetic two-ports {Fmin Rn Gopt Bopt}, in ohm and siemens
    variable synthetic {
        inductive_optimum {1.5 20.0 0.01 -0.008}
        capacitive_optimum {2.2 75.0 0.004 0.006}
    }
    variable impedances {{50 0} {25 25} {25 -25} {100 100} {100 -100} {200 0}}
    variable frequency 915e6

    # passive hand networks, element values as in their netlists
    variable hand_networks {
        capacitor {file noise_passive_capacitor.spice r1 50.0 r2 200.0 farad 2e-12}
        inductor {file noise_passive_inductor.spice r1 50.0 r2 200.0 henry 15.13e-9}
    }
    variable hand_corner {process tt temp 16.85 vdd 1.8}
}

# F of two-port PARAMETERS with the source Rs + jXs
proc noise_case::factor {parameters rs xs} {
    lassign $parameters fmin rn gopt bopt
    set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
    set gs [expr {$rs / $magnitude}]
    set bs [expr {-$xs / $magnitude}]
    return [expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}]
}

proc noise_case::points {parameters impedances} {
    set points {}
    foreach impedance $impedances {
        lassign $impedance rs xs
        lappend points [list $rs $xs [noise_case::factor $parameters $rs $xs]]
    }
    return $points
}

# LOGS
# The lines that the bench prints for IMPEDANCES at the case frequency, with INOISE_SQ
# at each, BLANK from the source check and OPERATING figures {name value}.
proc noise_case::log {impedances inoise_list {blank 0} {operating {}}} {
    variable frequency
    set analysis "Doing analysis at TEMP = 16.850000 and TNOM = 27.000000\n"
    append text "Circuit: * noise figure of a two-port\n\n" $analysis
    append text "blank_inoise_sq = [format %.15e $blank]\n" $analysis
    dict for {name value} $operating {
        append text "op_$name = [format %.15e $value]\n"
    }
    foreach impedance $impedances inoise_sq $inoise_list {
        lassign $impedance rs xs
        lassign [rfc::noise_source_elements $frequency $xs] henry farad
        append text $analysis "No. of Data Rows : 1\n"
        append text "source_ohm = [format %.15e $rs]\n"
        append text "source_h = [format %.15e $henry]\n"
        append text "source_f = [format %.15e $farad]\n"
        append text "inoise_sq = [format %.15e $inoise_sq]\n"
    }
    append text "Note: Simulation executed from .control section\n"
    return $text
}
