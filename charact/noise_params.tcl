# NOISE PARAMETERS OF A TWO-PORT
namespace eval rfc {
    variable noise_root [file dirname [file dirname [file normalize [info script]]]]
    variable noise_boltzmann 1.380649e-23
    variable noise_kelvin 290.0
    variable noise_impedances {{50 0} {25 25} {25 -25} {100 100} {100 -100} {200 0}}
    variable noise_processes {tt ss ff sf fs}

    # A linear two-port follows the fitted form exactly, so a misfit above one part in
    # a million of F means a run or a parse went wrong, not a loss of accuracy.
    variable noise_residual_limit 1e-6
    variable noise_pivot_limit 1e-12
    variable noise_neutral_farad 1e-9
}
source [file join $rfc::noise_root charact tables.tcl]
source [file join $rfc::noise_root charact input_unit.tcl]
source [file join $rfc::noise_root charact gate_resistance.tcl]

# OPTIONS
proc rfc::noise_options {given} {
    variable noise_impedances
    variable noise_residual_limit
    set options [dict create -frequency 915e6 -impedances $noise_impedances -vout 0 \
        -cell dut -operating {} -hold_input 1 -timeout 120 -residual_limit $noise_residual_limit]
    if {[llength $given] % 2} {
        error "noise_params: options must come in pairs: $given"
    }
    foreach {key value} $given {
        if {![dict exists $options $key]} {
            error "noise_params: unknown option $key (options: [dict keys $options])"
        }
        dict set options $key $value
    }
    foreach key {-frequency -vout -timeout -residual_limit} {
        if {![rfc::is_decimal [dict get $options $key]]} {
            error "noise_params: option $key is [dict get $options $key], not a number"
        }
    }
    if {[dict get $options -hold_input] ni {0 1}} {
        error "noise_params: option -hold_input is [dict get $options -hold_input], not 0 or 1"
    }
    foreach key {-timeout -residual_limit} {
        if {[dict get $options $key] <= 0} {
            error "noise_params: option $key is [dict get $options $key], not above zero"
        }
    }
    if {[dict get $options -frequency] <= 0} {
        error "noise_params: frequency [dict get $options -frequency] Hz is not above zero"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options -cell]]} {
        error "noise_params: cell name '[dict get $options -cell]' is not a plain name"
    }
    dict for {name expression} [dict get $options -operating] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "noise_params: operating figure name '$name' is not a plain lower-case name"
        }
    }
    rfc::noise_check_impedances [dict get $options -impedances]
    return $options
}

proc rfc::noise_check_impedances {impedances} {
    foreach impedance $impedances {
        if {[llength $impedance] != 2} {
            error "noise_params: impedance '$impedance' is not a pair {Rs Xs}"
        }
        lassign $impedance rs xs
        if {![rfc::is_decimal $rs] || ![rfc::is_decimal $xs]} {
            error "noise_params: impedance '$impedance' is not two numbers"
        }
        if {$rs <= 0} {
            error "noise_params: impedance '$impedance' has Rs $rs ohm, not above zero"
        }
    }
    if {[llength $impedances] < 4} {
        error "noise_params: [llength $impedances] source impedances, the fit needs at least 4"
    }
}

proc rfc::noise_check_corner {corner} {
    variable noise_processes
    if {[catch {dict size $corner}]} {
        error "noise_params: corner '$corner' is not a dict"
    }
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "noise_params: corner '$corner' has no $key"
        }
    }
    if {[dict get $corner process] ni $noise_processes} {
        error "noise_params: corner '$corner' has process [dict get $corner process], not one of $noise_processes"
    }
    if {![rfc::is_decimal [dict get $corner temp]]} {
        error "noise_params: corner '$corner' has temp [dict get $corner temp], not a number"
    }
}

# SOURCE REACTANCE
# Lsource and Csource in series give Xs at the frequency exactly. For Xs >= 0 Csource
# stays at 1 nF and Lsource also cancels it. Csource is kept away from farad values,
# because with 1 F the figures of the hand networks came out up to 3e-5 off.
proc rfc::noise_source_elements {frequency xs} {
    variable noise_neutral_farad
    set omega [expr {2 * acos(-1) * $frequency}]
    if {$xs >= 0} {
        set farad $noise_neutral_farad
        set henry [expr {($xs + 1 / ($omega * $farad)) / $omega}]
    } else {
        set henry 0
        set farad [expr {-1 / ($omega * $xs)}]
    }
    return [list $henry $farad]
}

# DECK
proc rfc::noise_deck {dut corner options} {
    global env
    variable noise_root
    set template [file join $noise_root benches noise_params.sp]
    if {![file readable $template]} {
        error "noise_params: no bench $template"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "noise_params: PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "noise_params: no file $models"
    }
    foreach path [list $models $dut] {
        if {[regexp {\s} $path]} {
            error "noise_params: ngspice cannot include '$path', which holds a space"
        }
    }

    set frequency [dict get $options -frequency]
    set resistances {}
    set inductances {}
    set capacitances {}
    foreach impedance [dict get $options -impedances] {
        lassign $impedance rs xs
        lassign [rfc::noise_source_elements $frequency $xs] henry farad
        lappend resistances [format %.15g $rs]
        lappend inductances [format %.15g $henry]
        lappend capacitances [format %.15g $farad]
    }
    # Lreturn gives 0 V DC to an input that only capacitors reach. A DUT that sets its own
    # input level must be run with -hold_input 0, because the return would short it.
    set return "* no DC return"
    if {[dict get $options -hold_input]} {
        set return "Lreturn in 0 1k"
    }
    set operating ""
    dict for {name expression} [dict get $options -operating] {
        append operating "let op_$name = $expression\nprint op_$name\n"
    }

    set f [open $template r]
    set text [read $f]
    close $f
    set text [string map [list \
        @MODELS@ ".lib $models [dict get $corner process]" \
        @TEMPERATURE@ ".temp [dict get $corner temp]" \
        @DUT@ ".include $dut" \
        @CELL@ [dict get $options -cell] \
        @RETURN@ $return \
        @VOUT@ [dict get $options -vout] \
        @FREQUENCY@ [format %.15g $frequency] \
        @OPERATING@ $operating \
        @RESISTANCES@ $resistances \
        @INDUCTANCES@ $inductances \
        @CAPACITANCES@ $capacitances] $text]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "noise_params: bench $template holds $token, which the driver does not fill"
    }
    return $text
}

# NGSPICE
# Run in its own directory with its own .spiceinit and HOME, one thread, under a time-out.
proc rfc::noise_simulate {work deck log seconds} {
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            error "noise_params: $tool is not on PATH"
        }
    }
    set f [open [file join $work .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $f
    set here [pwd]
    cd $work
    try {
        set status 0
        if {[catch {exec env HOME=$work SPICE_USERINIT_DIR=$work OMP_NUM_THREADS=1 \
                timeout $seconds ngspice -b $deck >$log 2>@1} message options]} {
            set code [lindex [dict get $options -errorcode] 0]
            if {$code ne "CHILDSTATUS"} {
                error "noise_params: ngspice did not start: $message"
            }
            set status [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        cd $here
    }
    return $status
}

# LOG
# The figures of one bench run, from the lines "name = number" that its control block
# prints. Any ngspice error, a garbled or missing figure line, or a run whose source
# values differ from those asked for is an error that names the log.
proc rfc::noise_read_log {path {operating_names {}} {expected {}}} {
    if {![file readable $path]} {
        error "noise_params: no ngspice log $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set names [list blank_inoise_sq source_ohm source_h source_f inoise_sq]
    foreach name $operating_names {
        lappend names op_$name
    }
    set figures [dict create]
    set analyses 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[rfc::charact::ngspice_fault $line] ne ""} {
            error "noise_params: $path line $line_number: ngspice: [string trim $line]"
        }
        if {[string match "Doing analysis at TEMP*" $line]} {
            incr analyses
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        set name [lindex $words 0]
        if {$name ni $names && [regsub {^[a-z]+[0-9]*\.} $name {} bare] && $bare in $names} {
            error "noise_params: $path line $line_number is garbled (plot prefix): $line"
        }
        if {$name ni $names} {
            continue
        }
        if {[llength $words] != 3 || [lindex $words 1] ne "=" \
                || ![regexp "^$number\$" [lindex $words 2]]} {
            error "noise_params: $path line $line_number is garbled: $line"
        }
        dict lappend figures $name [lindex $words 2]
    }

    if {![dict exists $figures blank_inoise_sq] || [llength [dict get $figures blank_inoise_sq]] != 1} {
        error "noise_params: $path holds no single blank_inoise_sq line"
    }
    set operating [dict create]
    foreach name $operating_names {
        if {![dict exists $figures op_$name] || [llength [dict get $figures op_$name]] != 1} {
            error "noise_params: $path holds no single op_$name line"
        }
        dict set operating $name [dict get $figures op_$name]
    }
    set runs {}
    set count [llength $expected]
    foreach name {source_ohm source_h source_f inoise_sq} {
        set found [expr {[dict exists $figures $name] ? [llength [dict get $figures $name]] : 0}]
        if {$found != $count} {
            error "noise_params: $path holds $found $name lines, not $count"
        }
    }
    if {$analyses < $count + 2} {
        error "noise_params: $path shows $analyses analyses, not [expr {$count + 2}]"
    }
    set index 0
    foreach want $expected {
        set got [list]
        foreach name {source_ohm source_h source_f} {
            lappend got [lindex [dict get $figures $name] $index]
        }
        foreach value $want actual $got what {Rs Lsource Csource} {
            if {abs($actual - $value) > 1e-9 * abs($value) + 1e-30} {
                error "noise_params: $path run [expr {$index + 1}] has $what $actual, not $value"
            }
        }
        set inoise_sq [lindex [dict get $figures inoise_sq] $index]
        if {$inoise_sq < 0} {
            error "noise_params: $path run [expr {$index + 1}] has a negative inoise_sq $inoise_sq"
        }
        lappend runs $inoise_sq
        incr index
    }
    return [dict create blank_inoise_sq [dict get $figures blank_inoise_sq] \
        operating $operating inoise_sq $runs]
}

# FIGURES AT EVERY IMPEDANCE
# F = 1 + inoise^2 / (4 k 290 Rs), with inoise the input-referred noise at the source EMF.
proc rfc::noise_figures {dut corner args} {
    set options [rfc::noise_options $args]
    rfc::noise_check_corner $corner
    if {![file readable $dut]} {
        error "noise_params: no DUT file $dut"
    }
    set dut [file normalize $dut]
    set deck [rfc::noise_deck $dut $corner $options]
    set where "$dut at corner $corner"

    set work [rfc::noise_scratch]
    try {
        set f [open [file join $work noise_params.sp] w]
        puts -nonewline $f $deck
        close $f
        set log [file join $work noise_params.out]
        set status [rfc::noise_simulate $work noise_params.sp $log [dict get $options -timeout]]
        if {$status == 124} {
            error "noise_params: ngspice timed out after [dict get $options -timeout] s on $where"
        }
        if {[catch {rfc::noise_points $log [dict get $options -impedances] \
                [dict get $options -frequency] [dict keys [dict get $options -operating]]} message]} {
            error "$message (run on $where)"
        }
        if {$status != 0} {
            error "noise_params: ngspice exit $status on $where"
        }
    } finally {
        file delete -force $work
    }
    return $message
}

# The points {Rs Xs F} and operating figures of the log of one bench run. The source check
# of the bench must show under a billionth of the noise of a 50 ohm source at 290 K.
proc rfc::noise_points {log impedances frequency operating_names} {
    variable noise_boltzmann
    variable noise_kelvin
    set expected {}
    foreach impedance $impedances {
        lassign $impedance rs xs
        lappend expected [concat $rs [rfc::noise_source_elements $frequency $xs]]
    }
    set figures [rfc::noise_read_log $log $operating_names $expected]

    set blank [dict get $figures blank_inoise_sq]
    set floor [expr {1e-9 * 4 * $noise_boltzmann * $noise_kelvin * 50}]
    if {!($blank <= $floor)} {
        error "noise_params: $log gives the noiseless source $blank V^2/Hz, above $floor"
    }
    set points {}
    foreach impedance $impedances inoise_sq [dict get $figures inoise_sq] {
        lassign $impedance rs xs
        set factor [expr {1 + $inoise_sq / (4 * $noise_boltzmann * $noise_kelvin * $rs)}]
        lappend points [list $rs $xs $factor]
    }
    return [dict create points $points operating [dict get $figures operating]]
}

proc rfc::noise_scratch {} {
    return [rfc::charact::scratch noise-params]
}

# FIT
# F = Fmin + (Rn / Gs) |Ys - Yopt|^2 (the dissertation on CMOS low-noise front ends,
# section 2.3), fitted as
# F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d by least squares over the points {Rs Xs F},
# so Rn = b, Bopt = -c / 2b, Gopt^2 = d / b - Bopt^2 and Fmin = a + 2 Rn Gopt.
proc rfc::noise_fit {points {residual_limit ""}} {
    variable noise_residual_limit
    variable noise_pivot_limit
    if {$residual_limit eq ""} {
        set residual_limit $noise_residual_limit
    }
    if {[llength $points] < 4} {
        error "noise_params: [llength $points] points, the fit needs at least 4"
    }

    set rows {}
    set targets {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "noise_params: point '$point' is not {Rs Xs F}"
        }
        lassign $point rs xs factor
        foreach value $point {
            if {![rfc::is_decimal $value]} {
                error "noise_params: point '$point' holds $value, not a number"
            }
        }
        if {$rs <= 0} {
            error "noise_params: point '$point' has Rs $rs ohm, not above zero"
        }
        set magnitude [expr {double($rs) * $rs + double($xs) * $xs}]
        set gs [expr {$rs / $magnitude}]
        set bs [expr {-$xs / $magnitude}]
        lappend rows [list $gs [expr {$gs * $gs + $bs * $bs}] $bs 1.0]
        lappend targets [expr {$factor * $gs}]
    }

    # Each column is scaled to a largest entry of 1 before the normal equations are
    # formed, because Gs, |Ys|^2 and 1 differ by orders of magnitude.
    set scales {0 0 0 0}
    foreach row $rows {
        for {set j 0} {$j < 4} {incr j} {
            lset scales $j [expr {max([lindex $scales $j], abs([lindex $row $j]))}]
        }
    }
    foreach scale $scales name {Gs "Gs^2 + Bs^2" Bs 1} {
        if {$scale == 0} {
            error "noise_params: singular fit, every point has $name = 0"
        }
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < 4} {incr i} {
        set matrix_row {}
        for {set j 0} {$j < 4} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j] / ([lindex $scales $i] * [lindex $scales $j])}]
            }
            lappend matrix_row $sum
        }
        lappend matrix $matrix_row
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * $target}]
        }
        lappend vector $sum
    }
    set solution [rfc::noise_solve $matrix $vector $noise_pivot_limit]
    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }
    lassign $coefficients a b c d

    set residual 0.0
    foreach row $rows point $points {
        lassign $row gs magnitude bs
        set model [expr {($a * $gs + $b * $magnitude + $c * $bs + $d) / $gs}]
        set factor [lindex $point 2]
        set residual [expr {max($residual, abs($model - $factor) / abs($factor))}]
    }
    if {!($residual <= $residual_limit)} {
        error "noise_params: fit residual [format %.3g $residual] of F is above $residual_limit, so the points do not follow F = Fmin + (Rn / Gs) |Ys - Yopt|^2"
    }
    if {$b <= 0} {
        error "noise_params: fit gives Rn = [format %.6g $b] ohm, not above zero"
    }
    set bopt [expr {-$c / (2 * $b)}]
    set gopt_sq [expr {$d / $b - $bopt * $bopt}]
    if {$gopt_sq <= 0} {
        error "noise_params: fit gives d/b - Bopt^2 = [format %.6g $gopt_sq] S^2, not above zero"
    }
    set gopt [expr {sqrt($gopt_sq)}]
    set fmin [expr {$a + 2 * $b * $gopt}]
    set yopt_sq [expr {$gopt * $gopt + $bopt * $bopt}]
    return [dict create fmin $fmin fmin_db [expr {10 * log10($fmin)}] rn_ohm $b \
        gopt_s $gopt bopt_s $bopt zopt_re_ohm [expr {$gopt / $yopt_sq}] \
        zopt_im_ohm [expr {-$bopt / $yopt_sq}] residual $residual]
}

# Gaussian elimination with partial pivoting. A pivot below LIMIT times the largest
# entry of the matrix is a singular fit.
proc rfc::noise_solve {matrix vector limit} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {!(abs([lindex $matrix $pivot $k]) > $limit * $largest)} {
            error "noise_params: singular fit, the impedances do not fix the four coefficients"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set ratio [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $ratio * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $ratio * [lindex $vector $k]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# NOISE PARAMETERS
proc rfc::noise_params {dut corner args} {
    set options [rfc::noise_options $args]
    set figures [rfc::noise_figures $dut $corner {*}$args]
    if {[catch {rfc::noise_fit [dict get $figures points] [dict get $options -residual_limit]} message]} {
        error "$message (run on $dut at corner $corner)"
    }
    return [dict merge $message [dict create frequency_hz [dict get $options -frequency] \
        points [dict get $figures points] operating [dict get $figures operating]]]
}

# INPUT UNIT
# The unit at a corner of the limits file, its supply set to the corner's vdd. Each
# device's sensed current must be within 1 % of current_ma. A gate resistance that is
# not given is that of the fingers as mos_array draws them, contacted at both ends.
proc rfc::noise_params_unit {corner_name {overrides {}} {limits ""}} {
    variable noise_root
    if {$limits eq ""} {
        set limits [file join $noise_root signoff lna.limits.toml]
    }
    set corner [rfc::corner $limits $corner_name]
    if {[dict exists $overrides vdd]} {
        error "noise_params: the unit takes vdd from corner $corner_name, not from its parameters"
    }
    dict set overrides vdd [dict get $corner vdd]
    set params [rfc::input_unit_params $overrides]
    foreach {key fingers} {rg_n_ohm mn_fingers rg_p_ohm mp_fingers rg_c_ohm mc_fingers} {
        if {![dict exists $overrides $key]} {
            set finger [rfc::gate_resistance [dict get $params w] [dict get $params l]]
            dict set params $key [format %.6g [expr {$finger / [dict get $params $fingers]}]]
        }
    }
    set params [rfc::input_unit_params $params]
    set work [rfc::noise_scratch]
    try {
        set dut [rfc::input_unit_write [file join $work input_unit.spice] $params]
        if {[catch {rfc::noise_params $dut $corner -vout [dict get $params vout] \
                -operating [rfc::input_unit_operating xdut]} result]} {
            error "$result (unit at corner $corner_name)"
        }
    } finally {
        file delete -force $work
    }
    if {[catch {rfc::noise_check_currents [dict get $result operating] [dict get $params current_ma]} message]} {
        error "$message (unit at corner $corner_name)"
    }
    foreach key {rg_n_ohm rg_p_ohm rg_c_ohm} {
        dict set result $key [dict get $params $key]
    }
    return $result
}

proc rfc::noise_check_currents {operating current_ma} {
    foreach name {mn_current_ma mp_current_ma} {
        if {![dict exists $operating $name]} {
            error "noise_params: no $name among the operating figures"
        }
        set current [dict get $operating $name]
        if {!(abs($current / $current_ma - 1) <= 0.01)} {
            error "noise_params: $name is $current, not $current_ma within 1 %"
        }
    }
}

# COMMAND LINE
proc rfc::noise_main {arguments} {
    set corner_name tt
    set unit 0
    set overrides {}
    set options {}
    set dut ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --unit { set unit 1 }
            --corner { set arguments [lassign $arguments corner_name] }
            --param {
                set arguments [lassign $arguments pair]
                if {![regexp {^([a-z_]+)=(.+)$} $pair -> key value]} {
                    error "noise_params: --param takes key=value, not '$pair'"
                }
                dict set overrides $key $value
            }
            --frequency { set arguments [lassign $arguments value]; lappend options -frequency $value }
            --vout { set arguments [lassign $arguments value]; lappend options -vout $value }
            --cell { set arguments [lassign $arguments value]; lappend options -cell $value }
            default {
                if {[string match -* $word] || $dut ne ""} {
                    error "noise_params: unexpected argument '$word'\nusage: noise_params.tcl ?--corner NAME? ?--frequency HZ? ?--vout V? ?--cell NAME? DUT_FILE\n       noise_params.tcl --unit ?--corner NAME? ?--param key=value ...?"
                }
                set dut $word
            }
        }
    }
    if {$unit && ($dut ne "" || [llength $options] > 0)} {
        error "noise_params: --unit takes no DUT file, --frequency, --vout or --cell"
    }
    if {!$unit && [dict size $overrides] > 0} {
        error "noise_params: --param is for --unit only"
    }

    if {$unit} {
        set result [rfc::noise_params_unit $corner_name $overrides]
    } else {
        if {$dut eq ""} {
            error "noise_params: no DUT file given"
        }
        variable noise_root
        set corner [rfc::corner [file join $noise_root signoff lna.limits.toml] $corner_name]
        set result [rfc::noise_params $dut $corner {*}$options]
    }
    foreach name {frequency_hz fmin_db fmin rn_ohm gopt_s bopt_s zopt_re_ohm zopt_im_ohm residual} {
        puts "$name = [format %.6g [dict get $result $name]]"
    }
    foreach name {rg_n_ohm rg_p_ohm rg_c_ohm} {
        if {[dict exists $result $name]} {
            puts "$name = [format %.6g [dict get $result $name]]"
        }
    }
    dict for {name value} [dict get $result operating] {
        puts "$name = [format %.6g $value]"
    }
    foreach point [dict get $result points] {
        lassign $point rs xs factor
        puts "nf_db_[rfc::noise_label $rs]_[rfc::noise_label $xs] = [format %.6g [expr {10 * log10($factor)}]]"
    }
}

# figure-name form of a value: 25 -> 25, -25 -> m25, 12.5 -> 12p5
proc rfc::noise_label {value} {
    set text [format %g $value]
    return [string map {- m . p + {}} $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::noise_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
