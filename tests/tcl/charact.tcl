set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group charact
source [file join $root tests lib harness.tcl]
source [file join $root charact tables.tcl]
source [file join $root charact gate_resistance.tcl]

set tables [file join $root build charact]
set limits [file join $root signoff lna.limits.toml]
set scratch [file join /tmp rfc-charact-[pid]]
file delete -force $scratch
file mkdir $scratch

set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $script"
    }
    if {![string match $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}

proc table_rows {path} {
    set table [rfc::read_table $path]
    return [lmap row [split [string trim [dict get $table rows]] \n] {lindex [string trim $row] 0}]
}

# EVERY TABLE
# 1 to 200 uA/um, except densities above the table's reach with |VGS| at vdd (the
# sweep's last 1 % counts as beyond, because the gate search stops short of its end)
check tables_complete {
    set corners [rfc::read_corners $limits]
    set count 0
    dict for {corner values} $corners {
        foreach device {nfet_01v8 pfet_01v8} {
            foreach length {0.15 0.3 0.5} {
                set path [file join $tables [rfc::charact::table_name $device $length $corner].tcl]
                set table [rfc::read_table $path]
                set rows [table_rows $path]
                set measured [lmap row $rows {lindex $row 0}]
                set beyond [dict get $table beyond_vdd_ua_um]
                foreach density $rfc::charact::densities {
                    if {$density < 1 || $density in $beyond} continue
                    set hit 0
                    foreach value $measured {
                        if {abs($value - $density) <= 1e-3 * $density} {
                            set hit 1
                        }
                    }
                    expect {$hit} "$path has no row at $density uA/um"
                }
                set reach [dict get $table reach_ua_um]
                expect {[lindex $rows end 0] <= $reach * 1.001} "$path has a row above its reach at vdd, $reach uA/um"
                foreach density $beyond {
                    expect {$density > 0.99 * $reach} "$path lists $density uA/um as beyond vdd, but vdd reaches $reach"
                }
                incr count
            }
        }
    }
    expect {$count == 66} "$count tables, not 66"
}

# HAND VALUES
# gm/ID in weak inversion lies between q/(n kT) for n of 1.6 and 1
check weak_inversion_gm_id {
    set device [rfc::device_at $tables nfet_01v8 0.15 tt 0.01 1]
    set thermal [expr {$boltzmann * (27 + 273.15) / $charge}]
    set gm_id [dict get $device gm_id]
    expect {$gm_id > 1 / (1.6 * $thermal) && $gm_id < 1 / $thermal} \
        "gm/ID $gm_id at 0.01 uA/um, not between [expr {1 / (1.6 * $thermal)}] and [expr {1 / $thermal}]"
}

# Cgs in saturation against (2/3) Cox W Leff plus the overlap, with toxe, dlc and cgso as
# ngspice shows them for the bin of a 2 x 0.3 um finger. Stated factor: within 1.25.
check saturation_cgs {
    set models [rfc::charact::models]
    set deck [file join $scratch showmod.sp]
    write_text $deck "* model parameters\n.lib $models tt\nvd d 0 0.5\nvg g 0 0.9\nxdut d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3\n.control\nop\nshowmod m.xdut.msky130_fd_pr__nfet_01v8 : toxe dlc cgso\n.endc\n.end\n"
    write_text [file join $scratch .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    set log [exec sh -c {cd "$1" && HOME="$1" SPICE_USERINIT_DIR="$1" OMP_NUM_THREADS=1 timeout 60 ngspice -b showmod.sp 2>&1} sh $scratch]
    foreach name {toxe dlc cgso} {
        expect {[regexp -line "^\\s*$name\\s+(\\S+)\\s*$" $log -> parameter($name)]} "no $name in ngspice's showmod"
    }
    set cox [expr {3.9 * 8.854187817e-12 / $parameter(toxe)}]
    set leff [expr {0.3e-6 - 2 * $parameter(dlc)}]
    set hand [expr {(2.0 / 3) * $cox * 1e-6 * $leff + $parameter(cgso) * 1e-6}]
    set device [rfc::device_at $tables nfet_01v8 0.3 tt 50 1]
    expect {[dict get $device vdsat_v] < 0.5} "not in saturation at 50 uA/um"
    set ratio [expr {[dict get $device cgs_f] / $hand}]
    expect {$ratio > 1 / 1.25 && $ratio < 1.25} "Cgs [dict get $device cgs_f] F/um against $hand by hand"
}

# INTERPOLATION AND SCALING
check at_a_row {
    set path [file join $tables nfet_01v8_l0p15_tt.tcl]
    set row [lsearch -inline -index 0 -real [table_rows $path] 9.9999]
    if {$row eq ""} {
        set row [lindex [table_rows $path] 9]
    }
    set device [rfc::device_at $tables nfet_01v8 0.15 tt [lindex $row 0] 4]
    expect {abs([dict get $device gm_s] - 4 * [lindex $row 4]) <= 1e-9 * [lindex $row 4]} "gm not 4 times the row's"
    expect {abs([dict get $device vgs_v] - [lindex $row 1]) <= 1e-9} "vgs scaled with the width"
}

check between_rows {
    set rows [table_rows [file join $tables pfet_01v8_l0p15_tt.tcl]]
    set a [lindex $rows 8]
    set b [lindex $rows 9]
    set density [expr {sqrt([lindex $a 0] * [lindex $b 0])}]
    set device [rfc::device_at $tables pfet_01v8 0.15 tt $density 1]
    set middle [expr {([lindex $a 4] + [lindex $b 4]) / 2}]
    expect {abs([dict get $device gm_s] - $middle) <= 1e-9 * $middle} "gm at the geometric mean is not the mean of the rows"
}

# REFUSED INPUTS
check zero_density {
    refused {rfc::device_at $tables nfet_01v8 0.15 tt 0 1} "*density 0 refused*"
    refused {rfc::device_at $tables nfet_01v8 0.15 tt -5 1} "*density -5 refused*"
}

check zero_width {
    refused {rfc::device_at $tables nfet_01v8 0.15 tt 10 0} "*width 0 refused*"
    refused {rfc::device_at $tables nfet_01v8 0.15 tt 10 -2} "*width -2 refused*"
}

check outside_table {
    refused {rfc::device_at $tables pfet_01v8 0.3 ss_hot 200 1} "*200 uA/um is outside*need |VGS| above vdd*"
    refused {rfc::device_at $tables nfet_01v8 0.15 tt 0.001 1} "*outside*"
}

check missing_table {
    refused {rfc::device_at $tables nfet_01v8 0.15 nokit_hot 10 1} "*no table*nfet_01v8_l0p15_nokit_hot.tcl*"
    refused {rfc::read_table [file join $scratch none.tcl]} "*no table*none.tcl*"
}

check garbled_table {
    set text [read_text [file join $tables nfet_01v8_l0p15_tt.tcl]]
    set lines [split $text \n]
    set index [lsearch $lines "    \{1.99*"]
    expect {$index > 0} "no 2 uA/um row to garble"
    set bad [file join $scratch garbled.tcl]
    write_text $bad [join [lreplace $lines $index $index "    {1.99 0.68 x 0.05}"] \n]
    refused {rfc::read_table $bad} "*garbled.tcl row 6 is garbled*"
    set bad [file join $scratch unsorted.tcl]
    set row [lindex $lines $index]
    write_text $bad [join [lreplace $lines $index $index [lindex $lines [expr {$index + 1}]]] \n]
    refused {rfc::read_table $bad} "*unsorted.tcl row 7 is not above*"
}

check unknown_corner {
    set tclsh [info nameofexecutable]
    if {![string match *tclsh* [file tail $tclsh]]} {
        set tclsh tclsh
    }
    set status [catch {exec $tclsh [file join $root charact tables.tcl] --corner nokit_hot --out $scratch 2>@1} output]
    expect {$status != 0} "the driver accepted corner nokit_hot"
    expect {[string match "*unknown corner nokit_hot*" $output]} "message does not name the corner: $output"
}

check garbled_log {
    set corner [rfc::corner $limits tt]
    set log [file join $scratch garbled.log]
    write_text $log "Doing analysis at TEMP = 27.000000\nreach 1e-3\npoint 1 2e-8 0.44 abc 0.7 0.04 1e-6 1e-8 1e-7\n"
    refused {rfc::charact::parse_log $log nfet_01v8 0.15 tt $corner} "*garbled.log: garbled line 'point 1*"
    write_text $log "Doing analysis at TEMP = 27.000000\nError: measure vg_3 failed\n"
    refused {rfc::charact::parse_log $log nfet_01v8 0.15 tt $corner} "*garbled.log: ngspice reports*"
    write_text $log "Doing analysis at TEMP = 27.000000\nreach 1e-3\n"
    refused {rfc::charact::parse_log $log nfet_01v8 0.15 tt $corner} "*garbled.log: no point line for 0.01 uA/um*"
    write_text $log "Doing analysis at TEMP = 27.000000\n"
    refused {rfc::charact::parse_log $log nfet_01v8 0.15 tt $corner} "*garbled.log: no single reach line*"
    refused {rfc::charact::parse_log [file join $scratch none.log] nfet_01v8 0.15 tt $corner} "*no file*none.log*"
}

# CORNER DECKS
check deck_loads_library_once {
    set corner [rfc::corner $limits tt]
    set items {{a nfet_01v8 0.15 "" 0} {b pfet_01v8 0.5 0.4 0}}
    set text [rfc::charact::deck tt $corner $items]
    expect {[regexp -all -line {^\.lib } $text] == 1} "the library is loaded [regexp -all -line {^\.lib } $text] times"
    foreach index {1 2} name {a b} device {nfet_01v8 pfet_01v8} {
        expect {[regexp -line "^xdut_$index d_$index g_$index s_$index b_$index sky130_fd_pr__$device " $text]} "no finger $index of its own"
        expect {[regexp -all -line "^echo \"table $name\"$" $text] == 1} "no single section for table $name"
    }
    refused {rfc::charact::deck tt $corner {{a nokit_01v8 0.15 "" 0}}} "*unknown device nokit_01v8*"
}

check corner_log_split {
    set log [file join $scratch corner.log]
    write_text $log "head\ntable a\nreach 1\ntable b\nreach 2\n"
    set logs [rfc::charact::split_log $log {a b c}]
    expect {[dict get $logs a] eq "head\nreach 1"} "table a got '[dict get $logs a]'"
    expect {[dict get $logs b] eq "head\nreach 2\n"} "table b got '[dict get $logs b]'"
    expect {[dict get $logs c] eq "head"} "table c with no section got '[dict get $logs c]'"
    write_text $log "head\ntable b\nreach 2\ntable a\nreach 1\n"
    set logs [rfc::charact::split_log $log {a b}]
    expect {[dict get $logs a] eq "head\nreach 1\n" && [dict get $logs b] eq "head\nreach 2"} "sections in the other order mixed up"
    write_text $log "head\ntable a\ntable a\n"
    refused {rfc::charact::split_log $log {a b}} "*unexpected section 'table a'*"
    write_text $log "head\ntable nokit\n"
    refused {rfc::charact::split_log $log {a b}} "*unexpected section 'table nokit'*"
    refused {rfc::charact::split_log [file join $scratch none.log] {a}} "*no file*none.log*"
}

# a table whose section is missing from its corner's log is refused, not left empty
check missing_section_refused {
    set corner [rfc::corner $limits tt]
    set log [file join $scratch corner.log]
    write_text $log "Doing analysis at TEMP = 27.000000\ntable a\nreach 1e-3\n"
    set path [file join $scratch missing.log]
    write_text $path [dict get [rfc::charact::split_log $log {a b}] b]
    refused {rfc::charact::parse_log $path nfet_01v8 0.15 tt $corner} "*missing.log: no single reach line*"
}

check corners_file {
    set corners [rfc::read_corners $limits]
    expect {[dict size $corners] == 11} "[dict size $corners] corners, not 11"
    expect {[dict get $corners ss_hot] eq {process ss temp 85 vdd 1.8}} "ss_hot is [dict get $corners ss_hot]"
    set path [file join $scratch corners.toml]
    write_text $path "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\ntemp = nan\nvdd = 1.8\n"
    refused {rfc::read_corners $path} "*line 1 has temp nan, not a number*"
    write_text $path "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.8\n"
    refused {rfc::read_corners $path} "*line 1 has no temp*"
    write_text $path "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\ntemp = 27\nvdd = 1.8\n\[\[corner\]\]\nname = \"a\"\nprocess = \"ss\"\ntemp = 85\nvdd = 1.8\n"
    refused {rfc::read_corners $path} "*names corner a twice*"
    write_text $path "kind = \"analog\"\n"
    refused {rfc::read_corners $path} "*holds no*corner*"
    refused {rfc::corner $limits nokit_hot} "*unknown corner nokit_hot*"
    refused {rfc::read_corners [file join $scratch none.toml]} "*no limits file*none.toml*"
}

# GATE RESISTANCE
# One 2 x 0.15 um finger of lib/mos.tcl, by hand from the tech file's typical values:
# poly 48.2 ohm/sq, licon 152 ohm per cut at a 0.34 um pitch, li 12.8 ohm/sq, mcon 9.3 ohm.
# Finger pitch 0.43 um, neck 0.13 um at width 0.15 then 0.13 um at width 0.43 to the
# contact row, li half a pitch long and 0.17 um wide, one mcon for two fingers.
check gate_resistance_hand {
    set end [expr {48.2 * (0.13 / 0.15 + 0.13 / 0.43) + 152 / (0.43 / 0.34) + 12.8 * 0.215 / 0.17 + 2 * 9.3}]
    set hand [expr {48.2 * 2 / (12 * 0.15) + $end / 2}]
    set model [rfc::gate_resistance 2 0.15]
    expect {abs($model - $hand) <= 1e-3 * $hand} "model $model ohm against $hand ohm by hand"
}

check gate_resistance_ends {
    set two [rfc::gate_resistance_parts 2 0.15 2]
    set one [rfc::gate_resistance_parts 2 0.15 1]
    set ratio [expr {[dict get $one distributed] / [dict get $two distributed]}]
    expect {abs($ratio - 4) < 1e-9} "distributed part one end over two ends is $ratio, not 4"
    set expected [expr {3 * [dict get $two distributed] + [dict get $two end] / 2}]
    set step [expr {[dict get $one total] - [dict get $two total]}]
    expect {abs($step - $expected) < 1e-9} "one end adds $step ohm, not $expected"
}

check gate_resistance_corners {
    set low [rfc::gate_resistance 2 0.15 2 low]
    set typical [rfc::gate_resistance 2 0.15 2 typical]
    set high [rfc::gate_resistance 2 0.15 2 high]
    expect {$low < $typical && $typical < $high} "corners not in order: $low $typical $high"
}

check gate_resistance_refused {
    refused {rfc::gate_resistance 0 0.15} "*w 0 refused*"
    refused {rfc::gate_resistance 2 -0.15} "*l -0.15 refused*"
    refused {rfc::gate_resistance 2 0.15 3} "*ends 3 refused*"
    refused {rfc::gate_resistance 2 0.15 2 nokit} "*unknown resistance corner nokit*"
}

check gate_resistance_tech_file {
    refused {rfc::gate::tech_values [file join $scratch none.tech] typical} "*no tech file*none.tech*"
    set text [read_text [rfc::gate::tech_file]]
    set cut [file join $scratch cut.tech]
    write_text $cut [regsub -all -line {^\s*contact pc,xpc.*$} $text ""]
    refused {rfc::gate::tech_values $cut typical} "*cut.tech gives no poly_contact*"
    set bad [file join $scratch bad.tech]
    write_text $bad [regsub -line {^(\s*resist \(allpolynonres\)/active\s+)48200} $text {\1x}]
    refused {rfc::gate::tech_values $bad typical} "*bad.tech gives poly_sheet x*"
}

file delete -force $scratch
puts END
