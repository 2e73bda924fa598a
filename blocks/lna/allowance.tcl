# LNA ALLOWANCE RUN
namespace eval rfc::allowance {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable config blocks/lna/allowance.toml
    variable benches {ac noise op wake}
    variable jobs 2

    # the eleven corners of signoff/lna.limits.toml and the crossings of blocks/lna/allowance.toml
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
    variable crossings {ss_cold ff_hot_low_vdd ff_cold_rc_high ff_hot_rc_high ss_cold_rc_low ss_hot_rc_low}

    # figure, its bench, and which end of its spread is the worst
    variable figures {
        gain_db ac least
        s11_db ac greatest
        nf_db noise greatest
        idd_ma op greatest
        lg1_step_db ac least
        lg2_step_db ac least
        lg1_current_ratio op both
        lg2_current_ratio op both
        settle_ns wake greatest
        tran_s wake greatest
    }

    # margins of the schematic with junctions and allowance
    variable corner_margins {s11_db {max -11} nf_db {max 4.2} gain_db {min 16} idd_ma {max 3.7} settle_ns {max 180}}
    variable crossing_margins {s11_db {max -10.3} nf_db {max 4.4} gain_db {min 15} settle_ns {max 180}}

    # HG current of the fixed-seed mismatch samples at tt, row idd_mc of the limits
    variable samples 30
    variable sample_row idd_mc
    variable sample_corner tt
    variable deviation_pct 5
}

namespace eval rfc {}
source [file join $rfc::allowance::root lib views.tcl]

proc rfc::allowance::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# PARSING
# label -> bench -> figure -> value, from the lines "BENCH LABEL: name=value, ..." that
# signoff sim prints for each run. Every label must be a corner or a crossing.
proc rfc::allowance::read_runs {text} {
    variable benches
    variable corners
    variable crossings
    set runs [dict create]
    set known [lsort -unique [concat $corners $crossings]]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> bench label rest] || $bench ni $benches} {
            continue
        }
        # the sample spread line, read from values.csv instead
        if {[string match "* mismatch" $label]} {
            continue
        }
        set pairs [split [string map {", " \x1f} $rest] \x1f]
        set figures [dict create]
        foreach pair $pairs {
            if {![regexp {^([A-Za-z0-9_]+)=(\S*)$} $pair -> name value]} {
                error "allowance: the $bench run at $label failed: $rest"
            }
            if {![number $value]} {
                error "allowance: garbled figure $name='$value' of $bench at $label"
            }
            dict set figures $name $value
        }
        if {$label ni $known} {
            error "allowance: $bench ran at '$label', which is neither a corner nor a crossing"
        }
        if {[dict exists $runs $label $bench]} {
            error "allowance: two $bench lines for $label"
        }
        dict set runs $label $bench $figures
    }
    return $runs
}

# label -> figure -> value for every corner and crossing, or an error naming the first gap
proc rfc::allowance::table {runs} {
    variable corners
    variable crossings
    variable figures
    set table [dict create]
    foreach label [lsort -unique [concat $corners $crossings]] {
        if {![dict exists $runs $label]} {
            error "allowance: no run at $label"
        }
        foreach {figure bench side} $figures {
            if {![dict exists $runs $label $bench]} {
                error "allowance: no $bench run at $label"
            }
            if {![dict exists $runs $label $bench $figure]} {
                error "allowance: no $figure in the $bench run at $label"
            }
            dict set table $label $figure [dict get $runs $label $bench $figure]
        }
    }
    return $table
}

# the samples of the mismatch row in values.csv, in sample order
proc rfc::allowance::read_samples {path} {
    variable samples
    variable sample_row
    variable sample_corner
    if {![file readable $path]} {
        error "allowance: no file $path"
    }
    set lines [split [string trimright [rfc::read_file $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "allowance: $path does not begin with the header of values.csv"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $sample_row} {
            continue
        }
        lassign $fields row where value
        if {![regexp "^$sample_corner sample (\[1-9\]\[0-9\]*)\$" $where -> index] || $index > $samples} {
            error "allowance: $sample_row line '$line' names no sample 1 to $samples at $sample_corner"
        }
        if {![number $value]} {
            error "allowance: garbled $sample_row sample $index: '$value'"
        }
        if {[dict exists $values $index]} {
            error "allowance: $sample_row sample $index appears twice"
        }
        dict set values $index $value
    }
    set out {}
    for {set index 1} {$index <= $samples} {incr index} {
        if {![dict exists $values $index]} {
            error "allowance: no $sample_row sample $index of $samples in $path"
        }
        lappend out [dict get $values $index]
    }
    return $out
}

# CHECKS
# {value label} of the least or the greatest FIGURE over LABELS; the first one wins a tie
proc rfc::allowance::extreme {table labels figure side} {
    set best ""
    foreach label $labels {
        set value [dict get $table $label $figure]
        if {$best eq "" || ($side eq "least" && $value < [lindex $best 0])
                || ($side eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $label]
        }
    }
    return $best
}

proc rfc::allowance::worst_lines {table labels} {
    variable figures
    set text ""
    foreach {figure bench side} $figures {
        if {$side eq "both"} {
            lassign [extreme $table $labels $figure least] low low_at
            lassign [extreme $table $labels $figure greatest] high high_at
            append text [format "%-18s least %s at %s, greatest %s at %s\n" $figure $low $low_at $high $high_at]
        } else {
            lassign [extreme $table $labels $figure $side] value label
            append text [format "%-18s %s %s at %s\n" $figure $side $value $label]
        }
    }
    return $text
}

# margin lines over LABELS and the number missed
proc rfc::allowance::margin_lines {table labels margins set_name} {
    set text ""
    set missed 0
    dict for {figure bound} $margins {
        lassign $bound kind limit
        if {$kind eq "max"} {
            lassign [extreme $table $labels $figure greatest] value label
            set met [expr {$value <= $limit}]
            set words "at most"
        } else {
            lassign [extreme $table $labels $figure least] value label
            set met [expr {$value >= $limit}]
            set words "at least"
        }
        if {!$met} {
            incr missed
        }
        append text [format "%-10s %-9s %s %-5s worst %s at %s, %s\n" $set_name $figure $words $limit \
            $value $label [expr {$met ? "met" : "missed"}]]
    }
    return [list $text $missed]
}

proc rfc::allowance::mismatch_line {values} {
    variable deviation_pct
    variable sample_corner
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} {
        error "allowance: the mean HG current of the samples is $mean mA"
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set deviation 0.0
    foreach value $values {
        set deviation [expr {max($deviation, 100.0 * abs($value - $mean) / $mean)}]
    }
    set met [expr {$deviation <= $deviation_pct}]
    set text [format "mismatch   idd_ma    within %s %% of the mean over %d samples at %s: mean %.5g, least %s, greatest %s, largest deviation %.3f %%, %s\n" \
        $deviation_pct [llength $values] $sample_corner $mean $least $greatest $deviation [expr {$met ? "met" : "missed"}]]
    return [list $text [expr {!$met}]]
}

# REPORT
proc rfc::allowance::figure_table {table labels} {
    variable figures
    set header [format %-16s corner]
    foreach {figure bench side} $figures {
        append header [format " %18s" $figure]
    }
    set text "$header\n"
    foreach label $labels {
        set row [format %-16s $label]
        foreach {figure bench side} $figures {
            append row [format " %18s" [dict get $table $label $figure]]
        }
        append text "$row\n"
    }
    return $text
}

# report text and the number of margins missed
proc rfc::allowance::report {table samples heading} {
    variable corners
    variable crossings
    variable corner_margins
    variable crossing_margins
    set text "$heading\n"
    append text "\nCORNERS\n[figure_table $table $corners]"
    append text "\nCROSSINGS\n[figure_table $table $crossings]"
    append text "\nWORST OF THE ELEVEN CORNERS\n[worst_lines $table $corners]"
    append text "\nWORST OF THE CROSSINGS\n[worst_lines $table $crossings]"
    append text "\nMARGINS\n"
    set missed 0
    foreach {labels margins name} [list $corners $corner_margins corners $crossings $crossing_margins crossings] {
        lassign [margin_lines $table $labels $margins $name] lines count
        append text $lines
        incr missed $count
    }
    lassign [mismatch_line $samples] line count
    append text $line
    incr missed $count
    append text "allowance: $missed margins missed\n"
    return [list $text $missed]
}

# RUN
# PATH relative to the project's root where it lies inside it
proc rfc::allowance::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc rfc::allowance::simulate {netlist work} {
    variable root
    variable config
    variable benches
    variable jobs
    # No --samples, because signoff sim would then give every bench without a sampled row,
    # wake too, its own mismatch runs at tt. The idd_mc row draws its 30 samples itself.
    set command [list signoff sim $config {*}$benches --schematic -j $jobs \
        -D netlist=[shown $netlist] --out [shown [file join $work signoff]]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "allowance: signoff sim did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    # signoff sim exits 1 when a limits row is missed, which the allowance run judges itself
    if {$status ni {0 1}} {
        error "allowance: signoff sim exited $status: [join [lrange [split $output \n] end-2 end] { }]"
    }
    rfc::write_file [file join $work sim.out] "$output\n"
    return [join $command]
}

proc rfc::allowance::main {arguments} {
    variable root
    set netlist build/lna/lna_allowance.spice
    set work build/lna/allowance
    set report_path build/lna/allowance.txt
    set from ""
    set given 0
    set strict 0
    set usage "options: --netlist FILE, --given, --work DIR, --from DIR, --report FILE, --jobs N, --strict"
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set option [lindex $arguments $i]
        switch -- $option {
            --given { set given 1 }
            --strict { set strict 1 }
            --netlist - --work - --from - --report - --jobs {
                if {$i + 1 >= [llength $arguments]} {
                    error "allowance: option $option has no value"
                }
                set value [lindex $arguments [incr i]]
                switch -- $option {
                    --netlist { set netlist $value }
                    --work { set work $value }
                    --from { set from $value }
                    --report { set report_path $value }
                    --jobs {
                        if {![regexp {^[1-3]$} $value]} {
                            error "allowance: --jobs takes 1 to 3, not '$value'"
                        }
                        variable jobs $value
                    }
                }
            }
            default { error "allowance: unknown option '$option' ($usage)" }
        }
    }
    foreach name {netlist work from report_path} {
        if {[set $name] ne ""} {
            set $name [file normalize [set $name]]
        }
    }
    cd $root
    file delete $report_path

    if {$from ne ""} {
        set work $from
        set heading "LNA allowance figures read from [shown $from]"
    } else {
        if {!$given} {
            if {[catch {exec tclsh blocks/lna/schematic.tcl --allowance $netlist 2>@1} message]} {
                error "allowance: the allowance netlist was not written: $message"
            }
        }
        if {![file readable $netlist]} {
            error "allowance: no netlist $netlist"
        }
        file mkdir $work
        set command [simulate $netlist $work]
        set heading "LNA allowance run of [shown $netlist] by '$command', runs in [shown $work]/signoff/spec"
    }

    set sim_out [file join $work sim.out]
    if {![file readable $sim_out]} {
        error "allowance: no file $sim_out"
    }
    set table [table [read_runs [rfc::read_file $sim_out]]]
    set samples [read_samples [file join $work signoff spec values.csv]]
    lassign [report $table $samples $heading] text missed
    rfc::write_file $report_path $text
    puts -nonewline $text

    # A missed margin is reported and counted but fails the run only with --strict. A run
    # that can't be judged stops with exit 2 and leaves no report.
    if {$strict && $missed > 0} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::allowance::main $argv} message]} {
        puts stderr $message
        exit 2
    }
}
