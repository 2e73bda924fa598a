# PASSIVES, JUNCTIONS AND SWITCHES PER CORNER
namespace eval rfc::passives {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # R and C corner names of the sizing and the kit's parameter files for each
    variable rc_files {tt nom ll low hh high}
    variable rescap_files {tt res_typical__cap_typical ll res_low__cap_low hh res_high__cap_high}

    # Runs beyond the corners at nominal R and C: the crossings of the plan. Each is
    # {corner rc vdd}, named CORNER, CORNER_rc_RC or CORNER_VDD.
    variable crossings {
        {ff_cold hh 1.8} {ff_hot hh 1.8} {ss_cold ll 1.8} {ss_hot ll 1.8} {ff_hot tt 1.62}
    }

    # Junction areas and perimeters per finger of 2 um. The table devices carry the
    # first pair beyond zero (an inner finger, half a column each side); the last three
    # span the linear part above W, where the perimeter past the gate edge counts.
    variable junction_sizes {{0 0} {0.28 0.28} {0.56 4.56} {1.12 4.56} {0.56 9.12}}
    variable reverse_volts {0 0.2 0.4 0.6 0.8 1.0 1.2 1.4}
    variable switch_volts {
        0 0.1 0.2 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1
        1.15 1.2 1.25 1.3 1.35 1.4 1.5 1.6 1.7
    }
    variable finger_width 2
    variable finger_length 0.15
    variable frequency 915e6

    # MiM unit of the catalogue's arrays, as the LNA's schematic places them
    variable mim_um 11
}

source [file join $rfc::passives::here tables.tcl]

proc rfc::passives::run_name {corner rc vdd} {
    set name $corner
    if {$rc ne "tt"} {
        append name _rc_$rc
    }
    if {$vdd != 1.8} {
        append name _[string map {. v} [format %g $vdd]]
    }
    return $name
}

# kit files of one process and R/C corner, loaded by path as signoff loads them
proc rfc::passives::header {process rc} {
    variable rc_files
    variable rescap_files
    set lib [file dirname [rfc::charact::models]]
    set continuous [file join $lib continuous]
    set rcfile [dict get $rc_files $rc]
    set text ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$process parameters_res_$rcfile parameters_cap_$rcfile \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $continuous $file.spice]\n"
    }
    set rescap [dict get $rescap_files $rc]
    foreach file [list [file join corners $process.spice] [file join corners $process specialized_cells.spice] \
            [file join rescap $rescap.spice] [file join rescap ${rescap}__lin.spice]] {
        append text ".include [file join $lib $file]\n"
    }
    return $text
}

# DECK
# Segments and a MiM unit; junction devices with their gate, source and body on the
# rail and the drain reverse biased; switch fingers at VDS = 0 in three states: gate on
# the rail that turns it on (on), on the other rail (off), and source, drain and body on
# the rail with the gate swept (idle). Every device has its own sources, so one .ac run
# reads them all.
proc rfc::passives::deck {process temp rc vdd} {
    variable junction_sizes
    variable reverse_volts
    variable switch_volts
    variable finger_width
    variable finger_length
    variable frequency
    variable mim_um
    set w $finger_width
    set l $finger_length
    set omega [expr {2 * acos(-1) * $frequency}]

    append text "* passives, junctions and switches at $process $temp C, R and C $rc, $vdd V\n"
    append text [header $process $rc]
    append text ".temp $temp\n"
    append text "vdd vdd 0 $vdd\n"

    append text "* SEGMENTS AND MIM\n"
    foreach size {0p5 2 5} length {0.5 2 5} {
        append text "vr$size a$size 0 1\nxr$size a$size 0 0 sky130_fd_pr__res_high_po_0p35 l=$length\n"
        append text "vrc$size c$size 0 dc 0 ac 0\nxrc$size c$size c$size 0 sky130_fd_pr__res_high_po_0p35 l=$length\n"
    }
    append text "vc top 0 dc 0 ac 0\nxc top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
    append text "vcu unit 0 dc 0 ac 0\nxcu unit 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_um l=$mim_um\n"

    append text "* JUNCTIONS\n"
    set k 0
    foreach size $junction_sizes {
        incr k
        lassign $size area perimeter
        set j "ad=$area as=0 pd=$perimeter ps=0"
        append text "vjn$k jn$k 0 0\nxjn$k jn$k 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l $j\n"
        append text "vjp$k jp$k 0 $vdd\nxjp$k jp$k vdd vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l $j\n"
    }

    append text "* SWITCH FINGERS\n"
    foreach state {on off idle} {
        foreach type {n p} {
            set name $type$state
            set body [expr {$type eq "n" ? 0 : "vdd"}]
            append text "vd$name d$name 0 0\nvs$name s$name 0 0\nvg$name g$name 0 0\n"
            append text "x$name d$name g$name s$name $body sky130_fd_pr__${type}fet_01v8 w=$w l=$l\n"
        }
    }

    append text ".control\nset num_threads=1\n"
    foreach size {0p5 2 5} {
        append text "op\nlet r = abs(1 / i(vr$size))\necho \"segment $size \$&r\"\n"
    }
    foreach size {0p5 2 5} {
        append text "alter vrc$size ac = 1\nac lin 1 $frequency $frequency\n"
        append text "let c = -imag(i(vrc$size)) / $omega\necho \"segment_c $size \$&c\"\nalter vrc$size ac = 0\n"
    }
    append text "alter vc ac = 1\nac lin 1 $frequency $frequency\n"
    append text "let c = -imag(i(vc)) / $omega / 100\necho \"mim \$&c\"\nalter vc ac = 0\n"
    append text "alter vcu ac = 1\nac lin 1 $frequency $frequency\n"
    append text "let c = -imag(i(vcu)) / $omega\necho \"mim_unit \$&c\"\nalter vcu ac = 0\n"

    # junctions, drain excited
    foreach volt $reverse_volts {
        if {$volt > $vdd} continue
        for {set i 1} {$i <= $k} {incr i} {
            append text "alter vjn$i dc = $volt\nalter vjn$i ac = 1\n"
            append text "alter vjp$i dc = [expr {$vdd - $volt}]\nalter vjp$i ac = 1\n"
        }
        append text "op\nac lin 1 $frequency $frequency\n"
        foreach type {n p} {
            set values {}
            for {set i 1} {$i <= $k} {incr i} {
                append text "let c$i = -imag(i(vj$type$i)) / $omega\n"
                lappend values "\$&c$i"
            }
            append text "echo \"junction $type $volt [join $values]\"\n"
        }
    }
    for {set i 1} {$i <= $k} {incr i} {
        append text "alter vjn$i ac = 0\nalter vjp$i ac = 0\n"
    }

    # switches: drain excited, then gate excited
    foreach volt $switch_volts {
        if {$volt > $vdd} continue
        foreach type {n p} {
            set on [expr {$type eq "n" ? $vdd : 0}]
            set off [expr {$type eq "n" ? 0 : $vdd}]
            set rail [expr {$type eq "n" ? 0 : $vdd}]
            set gate [expr {$type eq "n" ? $volt : $vdd - $volt}]
            # 1 mV from drain to source, because at VDS = 0 exactly the model's charge split
            # flips from point to point
            set step [expr {$type eq "n" ? 0.001 : -0.001}]
            foreach state {on off idle} level [list $volt $volt $rail] gate_level [list $on $off $gate] {
                set name $type$state
                append text "alter vd$name dc = [expr {$level + $step}]\nalter vs$name dc = $level\nalter vg$name dc = $gate_level\n"
            }
        }
        append text "op\n"
        foreach excite {d g} {
            foreach type {n p} {
                foreach state {on off idle} {
                    append text "alter v$excite$type$state ac = 1\n"
                }
            }
            append text "ac lin 1 $frequency $frequency\n"
            foreach type {n p} {
                foreach state {on off idle} {
                    set name $type$state
                    if {$excite eq "d"} {
                        append text "let gsd = real(i(vs$name))\nlet csd = imag(i(vs$name)) / $omega\n"
                        append text "let cdd = -imag(i(vd$name)) / $omega\n"
                        append text "echo \"drain $type $state $volt \$&gsd \$&csd \$&cdd\"\n"
                    } else {
                        append text "let cdg = imag(i(vd$name)) / $omega\nlet cgg = -imag(i(vg$name)) / $omega\n"
                        append text "echo \"gate $type $state $volt \$&cdg \$&cgg\"\n"
                    }
                    append text "alter v$excite$name ac = 0\n"
                }
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# LOG TO TABLE
proc rfc::passives::parse_log {path vdd} {
    variable junction_sizes
    variable reverse_volts
    variable switch_volts
    set text [rfc::charact::read_file $path]
    set fault [rfc::charact::ngspice_fault $text]
    if {$fault ne ""} {
        error "passives: $path: ngspice reports $fault"
    }
    if {![string match "*Doing analysis at TEMP*" $text]} {
        error "passives: $path: ngspice ran no analysis"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(segment|segment_c|mim|mim_unit|junction|drain|gate) (.*)$} $line -> kind rest]} {
            continue
        }
        set want [dict get {segment 2 segment_c 2 mim 1 mim_unit 1 junction 7 drain 6 gate 5} $kind]
        if {[llength $rest] != $want} {
            error "passives: $path: garbled line '$line'"
        }
        set key [lrange $rest 0 end-[expr {[dict get {segment 1 segment_c 1 mim 1 mim_unit 1 junction 5 drain 3 gate 2} $kind]}]]
        set values [lrange $rest [llength $key] end]
        foreach value $values {
            if {![rfc::charact::is_number $value]} {
                error "passives: $path: garbled line '$line'"
            }
        }
        if {[dict exists $found $kind $key]} {
            error "passives: $path: two $kind lines for '$key'"
        }
        dict set found $kind $key $values
    }

    set table [dict create]
    foreach size {0p5 2 5} {
        if {![dict exists $found segment $size]} {
            error "passives: $path: no segment line for $size um"
        }
        dict set table r_seg_${size}um_ohm [lindex [dict get $found segment $size] 0]
        if {![dict exists $found segment_c $size]} {
            error "passives: $path: no segment_c line for $size um"
        }
        dict set table c_seg_${size}um_f [lindex [dict get $found segment_c $size] 0]
    }
    if {![dict exists $found mim {}]} {
        error "passives: $path: no mim line"
    }
    dict set table c_mim_f_per_um2 [lindex [dict get $found mim {}] 0]
    if {![dict exists $found mim_unit {}]} {
        error "passives: $path: no mim_unit line"
    }
    dict set table c_mim_unit_f [lindex [dict get $found mim_unit {}] 0]

    foreach type {n p} {
        set rows {}
        foreach volt $reverse_volts {
            if {$volt > $vdd} continue
            if {![dict exists $found junction [list $type $volt]]} {
                error "passives: $path: no junction line for ${type}fet at $volt V"
            }
            lappend rows [list $volt {*}[dict get $found junction [list $type $volt]]]
        }
        dict set table junction_$type $rows
        foreach state {on off idle} {
            set rows {}
            foreach volt $switch_volts {
                if {$volt > $vdd} continue
                foreach kind {drain gate} {
                    if {![dict exists $found $kind [list $type $state $volt]]} {
                        error "passives: $path: no $kind line for ${type}fet $state at $volt V"
                    }
                }
                lappend rows [list $volt {*}[dict get $found drain [list $type $state $volt]] \
                    {*}[dict get $found gate [list $type $state $volt]]]
            }
            dict set table switch_${type}_$state $rows
        }
    }
    return $table
}

proc rfc::passives::write_table {path name corner rc vdd table} {
    variable mim_um
    variable junction_sizes
    variable finger_width
    variable finger_length
    variable frequency
    set f [open $path w]
    puts $f "# Generated by charact/passives.tcl from ngspice; rebuild with make charact."
    puts $f "name $name"
    puts $f "process [dict get $corner process]"
    puts $f "temp_c [dict get $corner temp]"
    puts $f "vdd_v $vdd"
    puts $f "rc $rc"
    puts $f "finger_width_um $finger_width"
    puts $f "finger_length_um $finger_length"
    puts $f "frequency_hz $frequency"
    puts $f "mim_um $mim_um"
    puts $f "junction_sizes {$junction_sizes}"
    puts $f "junction_columns {reverse_v c_f...}"
    puts $f "switch_columns {volt_v gsd_s csd_f cdd_f cdg_f cgg_f}"
    dict for {key value} $table {
        if {[regexp {^(junction|switch)_[np]} $key]} {
            puts $f "$key {"
            foreach row $value {
                puts $f "    {[lmap item $row {format %.6g $item}]}"
            }
            puts $f "}"
        } else {
            puts $f "$key [format %.6g $value]"
        }
    }
    close $f
}

# TABLE READER
proc rfc::read_passives {directory name} {
    set path [file join $directory passives_$name.tcl]
    if {![file readable $path]} {
        error "passives: no table $path (make charact)"
    }
    set text [rfc::charact::read_file $path]
    if {[catch {dict size $text}]} {
        error "passives: table $path is not a Tcl dict"
    }
    foreach key {r_seg_0p5um_ohm r_seg_2um_ohm r_seg_5um_ohm c_seg_0p5um_f c_seg_2um_f c_seg_5um_f c_mim_f_per_um2 c_mim_unit_f mim_um vdd_v temp_c
            junction_n junction_p switch_n_on switch_n_off switch_n_idle switch_p_on switch_p_off switch_p_idle} {
        if {![dict exists $text $key]} {
            error "passives: table $path has no $key"
        }
    }
    foreach key {junction_n junction_p switch_n_on switch_n_off switch_n_idle switch_p_on switch_p_off switch_p_idle} {
        set width 6
        set previous -1
        foreach row [dict get $text $key] {
            if {[llength $row] != $width || [lsearch -not [lmap v $row {string is double -strict $v}] 1] >= 0} {
                error "passives: table $path, $key row is garbled: $row"
            }
            if {[lindex $row 0] <= $previous} {
                error "passives: table $path, $key rows are not in rising voltage"
            }
            set previous [lindex $row 0]
        }
        if {[llength [dict get $text $key]] < 2} {
            error "passives: table $path, $key holds fewer than two rows"
        }
    }
    return $text
}

# A table's row at VOLT, linear between the two nearest rows and clamped at the ends.
# The first column of a switch row is a conductance that near threshold moves by decades
# over one step, so with LOG 1 it goes geometric where both rows are above zero.
proc rfc::passives::at {rows volt {log 0}} {
    if {![string is double -strict $volt]} {
        error "passives: voltage $volt is not a number"
    }
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$volt <= [lindex $first 0]} {
        return [lrange $first 1 end]
    }
    if {$volt >= [lindex $last 0]} {
        return [lrange $last 1 end]
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] >= $volt} break
    }
    set a [lindex $rows [expr {$i - 1}]]
    set b [lindex $rows $i]
    set t [expr {($volt - [lindex $a 0]) / double([lindex $b 0] - [lindex $a 0])}]
    set out {}
    foreach x [lrange $a 1 end] y [lrange $b 1 end] {
        if {$log && [llength $out] == 0 && $x > 0 && $y > 0} {
            lappend out [expr {$x * pow($y / $x, $t)}]
        } else {
            lappend out [expr {$x + $t * ($y - $x)}]
        }
    }
    return $out
}

# MAIN
proc rfc::passives::main {argv} {
    variable root
    variable crossings
    set out [file join $root build charact]
    set limits [file join $root signoff lna.limits.toml]
    set jobs [rfc::charact::cores]
    foreach {option value} $argv {
        switch -- $option {
            --out { set out $value }
            --limits { set limits $value }
            --jobs { set jobs $value }
            default { error "passives: unknown option $option" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "passives: --jobs $jobs is not a count of one or more"
    }
    set out [file normalize $out]
    set corners [rfc::read_corners $limits]
    set plan {}
    dict for {name corner} $corners {
        lappend plan [list $name tt [dict get $corner vdd]]
    }
    foreach crossing $crossings {
        lassign $crossing name rc vdd
        if {![dict exists $corners $name]} {
            error "passives: $limits has no corner $name for a crossing"
        }
        lappend plan $crossing
    }

    set folder [file join $out runs]
    file mkdir $folder
    set runs {}
    set jobs_list {}
    foreach item $plan {
        lassign $item name rc vdd
        set corner [dict get $corners $name]
        set run [run_name $name $rc $vdd]
        set dir [file join $folder passives_$run]
        file mkdir $dir
        set f [open [file join $dir .spiceinit] w]
        puts -nonewline $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        close $f
        set deck [file join $dir passives_$run.sp]
        set f [open $deck w]
        puts -nonewline $f [deck [dict get $corner process] [dict get $corner temp] $rc $vdd]
        close $f
        set log [file join $dir passives_$run.log]
        file delete $log
        lappend runs [list $dir $deck $log]
        lappend jobs_list [list $run $corner $rc $vdd $log]
    }
    set start [clock milliseconds]
    set failures [rfc::charact::run_all $runs $jobs]
    foreach job $jobs_list {
        lassign $job run corner rc vdd log
        if {[catch {parse_log $log $vdd} table]} {
            lappend failures $table
            continue
        }
        write_table [file join $out passives_$run.tcl] $run $corner $rc $vdd $table
        rfc::read_passives $out $run
    }
    puts "passives: [llength $runs] ngspice runs on $jobs cores in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr $failure
        }
        error "passives: [llength $failures] of [llength $runs] tables failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::passives::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
