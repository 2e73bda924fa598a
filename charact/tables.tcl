# DEVICE TABLES
namespace eval rfc::charact {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # drain voltage magnitude at the LNA's operating point (Mn about 0.5 V, Mp about 0.95 V)
    variable devices {
        nfet_01v8 {vds 0.5 sign -1}
        pfet_01v8 {vds 0.95 sign 1}
    }
    variable lengths {0.15 0.3 0.5 1}
    # Tables at the LNA's own terminal voltages, {device length vds vsb}, for the devices
    # that sit far from the first: Mn's drain at about 0.35 V, Mc's source there with its
    # drain 0.45 V above, Mp's source 0.35 V below vdd at 0.65 V VSD, the header at 0.4 V
    # VSD. Their names end in _vds and _vsb with the voltages.
    variable variants {
        {nfet_01v8 0.15 0.35 0} {nfet_01v8 0.15 0.45 0.35} {pfet_01v8 0.15 0.65 0.35}
        {pfet_01v8 0.5 0.4 0} {pfet_01v8 1 0.4 0}
    }
    variable finger_width 2
    variable frequency 915e6
    variable densities {0.01 0.03 0.1 0.3 1 2 3 5 7 10 12 15 20 30 50 70 100 150 200}
    variable boltzmann 1.380649e-23
    variable columns {
        density_ua_um vgs_v vth_v vdsat_v gm_s_um gds_s_um gmb_s_um
        cgg_f_um cgs_f_um cgd_f_um cdb_f_um sid_a2hz_um sid_flicker_a2hz_um sid_channel_a2hz_um
    }
}

proc rfc::charact::table_name {device length corner {vds ""} {vsb 0}} {
    set name "${device}_l[string map {. p} $length]_$corner"
    if {$vds ne ""} {
        append name _vds[string map {. p} $vds]
    }
    if {$vsb != 0} {
        append name _vsb[string map {. p} $vsb]
    }
    return $name
}

proc rfc::charact::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "charact: PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "charact: no model library $lib"
    }
    return $lib
}

# DECK
# One 2 um finger per table at the LNA's drain voltage, swept in drain current density.
# Every table of a corner shares one deck, so the kit's library is read once per corner.
# The fingers sit on nodes of their own, and each table opens its section of the log with
# a "table NAME" line.
proc rfc::charact::finger {index name device length corner {vds ""} {vsb 0}} {
    variable devices
    variable finger_width
    variable frequency
    variable densities
    if {![dict exists $devices $device]} {
        error "charact: unknown device $device"
    }
    set vdd [dict get $corner vdd]
    if {$vds eq ""} {
        set vds [dict get $devices $device vds]
    }
    set sign [dict get $devices $device sign]
    set inner "m.xdut_$index.msky130_fd_pr__$device"

    # nfet: body on 0, source vsb above it, drain vds above the source; pfet: body on
    # vdd, source vsb below it, drain vds below the source
    if {$device eq "nfet_01v8"} {
        set vbody 0
        set vsource $vsb
        set vdrain [expr {$vsb + $vds}]
    } else {
        set vbody $vdd
        set vsource [expr {$vdd - $vsb}]
        set vdrain [expr {$vsource - $vds}]
    }
    set id_expression [expr {$sign < 0 ? "-i(vsense_$index)" : "i(vsense_$index)"}]
    set omega [expr {2 * acos(-1) * $frequency}]

    # half of a source/drain column of lib/mos.tcl on each side
    set half_column [expr {([rfc::r licon.1] + 2 * [rfc::r licon.11]) / 2.0}]
    set area [format %.4g [expr {$finger_width * $half_column}]]
    set perimeter [format %.4g [expr {2 * $half_column}]]

    set netlist [string map [list @T@ $index @VDRAIN@ $vdrain @VSOURCE@ $vsource @VBODY@ $vbody \
        @DEVICE@ $device @W@ $finger_width @L@ $length @AREA@ $area @PERIMETER@ $perimeter] {
vdrain_@T@ dd_@T@ 0 @VDRAIN@
vsense_@T@ d_@T@ dd_@T@ 0
vgate_@T@ g_@T@ 0 0 ac 1
vsource_@T@ s_@T@ 0 @VSOURCE@
vbody_@T@ b_@T@ 0 @VBODY@
xdut_@T@ d_@T@ g_@T@ s_@T@ b_@T@ sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ ad=@AREA@ as=@AREA@ pd=@PERIMETER@ ps=@PERIMETER@
hsense_@T@ out_@T@ 0 vsense_@T@ 1
}]

    # densities past the sweep's end are measured at its top and dropped by the reader
    set control [string map [list @T@ $index @NAME@ $name @VDD@ $vdd @ID@ $id_expression] {
echo "table @NAME@"
destroy all
dc vgate_@T@ 0 @VDD@ 0.001
let id = @ID@
let top = 0.99 * vecmax(id)
let reach = vecmax(id)
echo "reach $&reach"
}]
    # Gate voltages first, from the sweep, which is then dropped. ngspice grows slower with
    # every plot it keeps, so each point destroys the plots of the one before.
    set k 0
    foreach density $densities {
        incr k
        set target [expr {$density * 1e-6 * $finger_width}]
        append control [string map [list @K@ $k @T@ $index @TARGET@ $target] {
let target = @TARGET@ - (@TARGET@ - top) * (@TARGET@ gt top)
set level = $&target
meas dc vg_@K@ find v(g_@T@) when id=$level
set gate_@K@ = $&vg_@K@
}]
    }
    set k 0
    foreach density $densities {
        incr k
        set target [expr {$density * 1e-6 * $finger_width}]
        append control [string map [list @K@ $k @T@ $index @TARGET@ $target @F@ $frequency @OMEGA@ $omega @M@ $inner] {
destroy all
alter vgate_@T@ dc = $gate_@K@
op
echo "point @K@ @TARGET@ $gate_@K@ $&@@M@[id] $&@@M@[vth] $&@@M@[vdsat] $&@@M@[gm] $&@@M@[gds] $&@@M@[gmbs]"
ac lin 1 @F@ @F@
let cgg = -imag(i(vgate_@T@)) / @OMEGA@
set gate_capacitance = $&cgg
let cdg = imag(i(vsense_@T@)) / @OMEGA@
set drain_transcapacitance = $&cdg
alter vgate_@T@ ac = 0
alter vdrain_@T@ ac = 1
ac lin 1 @F@ @F@
let cgd = imag(i(vgate_@T@)) / @OMEGA@
let cdd = -imag(i(vsense_@T@)) / @OMEGA@
echo "caps @K@ $gate_capacitance $&cgd $&cdd"
alter vdrain_@T@ ac = 0
alter vsource_@T@ ac = 1
ac lin 1 @F@ @F@
let cgs = imag(i(vgate_@T@)) / @OMEGA@
alter vsource_@T@ ac = 0
alter vgate_@T@ ac = 1
echo "trans @K@ $drain_transcapacitance $&cgs"
noise v(out_@T@) vgate_@T@ lin 1 @F@ @F@ 1
let flicker = onoise.@M@.1overf
let channel = onoise.@M@.id
echo "noise @K@ $&onoise_spectrum $&flicker $&channel"
}]
    }
    return [list [string trim $netlist] [string trim $control]]
}

# the deck of every table in ITEMS, each {name device length vds vsb}, at one corner
proc rfc::charact::deck {corner_name corner items} {
    variable here
    set netlists {}
    set controls {}
    set index 0
    foreach item $items {
        incr index
        lassign $item name device length vds vsb
        lassign [finger $index $name $device $length $corner $vds $vsb] netlist control
        lappend netlists $netlist
        lappend controls $control
    }
    set template [rfc::charact::read_file [file join $here device.sp]]
    return [string map [list @LIB@ [models] @PROCESS@ [dict get $corner process] @TEMP@ [dict get $corner temp] \
        @FINGERS@ [join $netlists \n\n] @TABLES@ [join $controls \n\n]] $template]
}

# Splits the log of a corner's deck into one log per table: the lines before the first
# table's section, then that table's own. A table whose section is missing gets those
# lines alone, which its reader refuses.
proc rfc::charact::split_log {path names} {
    set text [read_file $path]
    set head {}
    set sections [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^table (\S+)$} $line -> name]} {
            if {$name ni $names || [dict exists $sections $name]} {
                error "charact: $path: unexpected section '$line'"
            }
            set current $name
            dict set sections $name {}
            continue
        }
        if {$current eq ""} {
            lappend head $line
        } else {
            dict lappend sections $current $line
        }
    }
    set out [dict create]
    foreach name $names {
        set lines $head
        if {[dict exists $sections $name]} {
            lappend lines {*}[dict get $sections $name]
        }
        dict set out $name [join $lines \n]
    }
    return $out
}

proc rfc::charact::read_file {path} {
    if {![file readable $path]} {
        error "charact: no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# the first line of an ngspice log that reports a failed run, as "line N: TEXT", or ""
proc rfc::charact::ngspice_fault {text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)|failed!|warning from checkvalid|timestep too small|unable to open|no such|aborted|singular matrix|no convergence} $line]} {
            return "line $number: [string trim $line]"
        }
    }
    return ""
}

# a new scratch folder under TMPDIR (or /tmp) named after PREFIX
proc rfc::charact::scratch {prefix} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set path [file join $base rfc-$prefix-[pid]-[clock microseconds]-$attempt]
        if {![file exists $path]} {
            file mkdir $path
            return $path
        }
    }
    error "$prefix: no scratch directory under $base"
}

proc rfc::charact::is_number {value} {
    return [string is double -strict $value]
}

# LOG TO TABLE
# Every density gets exactly one point, caps and noise line. A density that the gate
# sweep up to vdd does not reach is measured at the sweep's top, and the table lists it
# as beyond vdd. Anything ngspice prints as an error fails the table.
proc rfc::charact::parse_log {path device length corner_name corner {vsb 0}} {
    variable densities
    variable finger_width
    set text [read_file $path]
    set fault [ngspice_fault $text]
    if {$fault ne ""} {
        error "charact: $path: ngspice reports $fault"
    }
    if {![string match "*Doing analysis at TEMP*" $text]} {
        error "charact: $path: ngspice ran no analysis"
    }

    if {[regexp -all -line {^reach } $text] != 1 || ![regexp -line {^reach (\S+)$} $text -> reach] || ![is_number $reach] || $reach <= 0} {
        error "charact: $path: no single reach line"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(point|caps|noise) ([0-9]+)(.*)$} $line -> kind k rest]} {
            continue
        }
        set values [string trim $rest]
        set want [dict get {point 8 caps 3 noise 3} $kind]
        if {[llength $values] != $want} {
            error "charact: $path: garbled line '$line'"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "charact: $path: garbled line '$line'"
            }
        }
        if {[dict exists $found $k $kind]} {
            error "charact: $path: two $kind lines for point $k"
        }
        dict set found $k $kind $values
    }

    set rows {}
    set beyond {}
    set k 0
    set W $finger_width
    foreach density $densities {
        incr k
        foreach kind {point caps noise} {
            if {![dict exists $found $k $kind]} {
                error "charact: $path: no $kind line for $density uA/um"
            }
        }
        lassign [dict get $found $k point] target vg id vth vdsat gm gds gmb
        lassign [dict get $found $k caps] cgg cgd cdd
        lassign [dict get $found $k noise] total flicker channel
        set id [expr {abs($id)}]
        if {abs($target - $density * 1e-6 * $W) > 1e-9 * $target} {
            error "charact: $path: point $k is for $target A, not $density uA/um"
        }
        if {$id < 0.998 * $target} {
            lappend beyond $density
            continue
        }
        if {$id > 1.002 * $target || $gm <= 0 || $cgg <= 0} {
            error "charact: $path: point $k has id $id A for $target A, gm $gm, cgg $cgg"
        }
        set vgs [expr {$device eq "nfet_01v8" ? $vg - $vsb : [dict get $corner vdd] - $vsb - $vg}]
        lappend rows [list [expr {$id / $W * 1e6}] $vgs [expr {abs($vth)}] [expr {abs($vdsat)}] \
            [expr {$gm / $W}] [expr {$gds / $W}] [expr {abs($gmb) / $W}] \
            [expr {$cgg / $W}] [expr {($cgg - $cgd) / $W}] [expr {$cgd / $W}] \
            [expr {($cdd - $cgd) / $W}] [expr {$total * $total / $W}] \
            [expr {$flicker * $flicker / $W}] [expr {$channel * $channel / $W}]]
    }
    if {[llength $rows] < 2} {
        error "charact: $path: fewer than two densities measured"
    }
    return [dict create rows $rows beyond $beyond reach [expr {abs($reach) / $W * 1e6}]]
}

# FORWARD TRANSCAPACITANCE
# Cdg, the drain current's part in quadrature with the gate voltage, per um at each
# density of a table. The model's gate-drain capacitor is reciprocal and carries Cgd,
# which leaves out Cdg - Cgd in the forward path. It goes to NAME.cdg beside the table.
proc rfc::charact::parse_trans {path parsed} {
    variable densities
    variable finger_width
    set text [read_file $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^trans ([0-9]+) (\S+) (\S+)$} $line -> k value source]} continue
        if {![is_number $value] || ![is_number $source]} {
            error "charact: $path: garbled line '$line'"
        }
        dict set found $k [list $value $source]
    }
    set rows [dict get $parsed rows]
    set out {}
    set k 0
    set index 0
    foreach density $densities {
        incr k
        if {$density in [dict get $parsed beyond]} continue
        if {![dict exists $found $k]} {
            error "charact: $path: no trans line for $density uA/um"
        }
        lassign [dict get $found $k] drain source
        lappend out [list [lindex $rows $index 0] [expr {$drain / $finger_width}] [expr {$source / $finger_width}]]
        incr index
    }
    if {$index != [llength $rows]} {
        error "charact: $path: [llength $rows] rows against $index trans lines"
    }
    return $out
}

proc rfc::charact::write_trans {path rows} {
    set f [open $path w]
    puts $f "# Generated by charact/tables.tcl from ngspice; rebuild with make charact."
    puts $f "columns {density_ua_um cdg_f_um cgs_source_f_um}"
    puts $f "rows {"
    foreach row $rows {
        puts $f "    {[format_row $row]}"
    }
    puts $f "}"
    close $f
}

# {cdg cgs} of a device at DENSITY and WIDTH, read as rfc::device_at reads its table:
# Cdg, and the gate's capacitance to the source alone with the body held apart
proc rfc::transcapacitance_at {directory device length corner density width {vds ""} {vsb 0}} {
    set path [file join $directory [rfc::charact::table_name $device $length $corner $vds $vsb].cdg]
    if {![file readable $path]} {
        error "charact: no table $path"
    }
    set text [rfc::charact::read_file $path]
    if {[catch {dict get $text rows} rows] || [llength $rows] < 2} {
        error "charact: $path holds no rows"
    }
    foreach row $rows {
        if {[llength $row] != 3 || [lsearch -not [lmap v $row {string is double -strict $v}] 1] >= 0} {
            error "charact: $path row is garbled: $row"
        }
    }
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set density [expr {min(max($density, $low), $high)}]
    for {set i 1} {$i < [llength $rows] - 1} {incr i} {
        if {[lindex $rows $i 0] >= $density} break
    }
    set a [lindex $rows [expr {$i - 1}]]
    set b [lindex $rows $i]
    set t [expr {log(double($density) / [lindex $a 0]) / log(double([lindex $b 0]) / [lindex $a 0])}]
    set out {}
    foreach column {1 2} {
        lappend out [expr {([lindex $a $column] + $t * ([lindex $b $column] - [lindex $a $column])) * $width}]
    }
    return $out
}

proc rfc::charact::format_row {row} {
    set out {}
    foreach value $row {
        lappend out [format %.6g $value]
    }
    return $out
}

proc rfc::charact::write_table {path device length corner_name corner parsed {vds ""} {vsb 0}} {
    variable devices
    variable finger_width
    variable frequency
    variable columns
    set f [open $path w]
    puts $f "# Generated by charact/tables.tcl from ngspice; rebuild with make charact."
    puts $f "device $device"
    puts $f "length_um $length"
    puts $f "corner $corner_name"
    puts $f "process [dict get $corner process]"
    puts $f "temp_c [dict get $corner temp]"
    puts $f "vdd_v [dict get $corner vdd]"
    puts $f "vds_v [expr {$vds eq "" ? [dict get $devices $device vds] : $vds}]"
    if {$vsb != 0} {
        puts $f "vsb_v $vsb"
    }
    puts $f "finger_width_um $finger_width"
    puts $f "frequency_hz $frequency"
    puts $f "beyond_vdd_ua_um {[dict get $parsed beyond]}"
    puts $f "reach_ua_um [format %.6g [dict get $parsed reach]]"
    puts $f "columns {[regsub -all {\s+} [string trim $columns] " "]}"
    puts $f "rows {"
    foreach row [dict get $parsed rows] {
        puts $f "    {[format_row $row]}"
    }
    puts $f "}"
    close $f
}

# TABLE READER
proc rfc::read_table {path} {
    set columns $rfc::charact::columns
    if {![file readable $path]} {
        error "charact: no table $path"
    }
    set text [rfc::charact::read_file $path]
    if {[catch {dict size $text}]} {
        error "charact: table $path is not a Tcl dict"
    }
    foreach key {device length_um corner temp_c vdd_v vds_v frequency_hz beyond_vdd_ua_um reach_ua_um columns rows} {
        if {![dict exists $text $key]} {
            error "charact: table $path has no $key"
        }
    }
    if {[dict get $text columns] ne [string trim [regsub -all {\s+} $columns " "]]} {
        error "charact: table $path has columns [dict get $text columns], not those of this reader"
    }
    set line_number 0
    set previous 0
    foreach row [split [string trim [dict get $text rows]] \n] {
        incr line_number
        set row [string trim $row]
        if {![regexp {^\{(.*)\}$} $row -> body] || [llength $body] != [llength $columns]} {
            error "charact: table $path row $line_number is garbled: $row"
        }
        foreach value $body {
            if {![rfc::charact::is_number $value]} {
                error "charact: table $path row $line_number is garbled: $row"
            }
        }
        if {[lindex $body 0] <= $previous} {
            error "charact: table $path row $line_number is not above the density before it"
        }
        set previous [lindex $body 0]
    }
    if {$line_number < 2} {
        error "charact: table $path holds fewer than two rows"
    }
    return $text
}

# DEVICE AT A CURRENT DENSITY
# Columns interpolated linearly in the logarithm of the density, then scaled to the
# width. Adds gm/ID, fT and gamma (channel noise over 4kT gm, the gamma/alpha of the
# dissertation's equation 2-31) at the corner temperature.
proc rfc::device_at {directory device length corner density width {vds ""} {vsb 0}} {
    foreach {name value} [list density $density width $width] {
        if {![string is double -strict $value] || $value <= 0} {
            error "charact: $name $value refused, it must be above zero"
        }
    }
    set path [file join $directory [rfc::charact::table_name $device $length $corner $vds $vsb].tcl]
    set table [rfc::read_table $path]
    set rows [string trim [dict get $table rows]]
    set rows [lmap row [split $rows \n] {lindex [string trim $row] 0}]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    # the measured end rows sit within 0.1 % of their nominal densities
    if {$density < $low && $density >= 0.999 * $low} {
        set density $low
    }
    if {$density > $high && $density <= 1.001 * $high} {
        set density $high
    }
    if {$density < $low || $density > $high} {
        set note ""
        if {[llength [dict get $table beyond_vdd_ua_um]] > 0} {
            set note ", and [dict get $table beyond_vdd_ua_um] uA/um need |VGS| above vdd"
        }
        error "charact: density $density uA/um is outside $path ($low to $high uA/um$note)"
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] >= $density} {
            break
        }
    }
    set a [lindex $rows [expr {$i - 1}]]
    set b [lindex $rows $i]
    set t [expr {log(double($density) / [lindex $a 0]) / log(double([lindex $b 0]) / [lindex $a 0])}]

    set result [dict create device $device length_um $length corner $corner \
        temp_c [dict get $table temp_c] density_ua_um $density width_um $width]
    set index 0
    foreach column $rfc::charact::columns {
        set value [expr {[lindex $a $index] + $t * ([lindex $b $index] - [lindex $a $index])}]
        if {$index > 0} {
            regsub {_um$} $column {} name
            if {$name ne $column} {
                set value [expr {$value * $width}]
            }
            dict set result $name $value
        }
        incr index
    }
    set id [expr {$density * 1e-6 * $width}]
    set gm [dict get $result gm_s]
    set kelvin [expr {[dict get $table temp_c] + 273.15}]
    dict set result id_a $id
    dict set result gm_id [expr {$gm / $id}]
    dict set result ft_hz [expr {$gm / (2 * acos(-1) * [dict get $result cgg_f])}]
    dict set result gamma [expr {[dict get $result sid_channel_a2hz] / (4 * $rfc::charact::boltzmann * $kelvin * $gm)}]
    return $result
}

# RUN POOL
# ngspice runs in its own scratch folder, one thread each, jobs at a time.
proc rfc::charact::run_all {runs jobs} {
    variable pending
    variable running 0
    variable failures {}
    set pending $runs
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set run [lindex $pending 0]
            set pending [lrange $pending 1 end]
            lassign $run folder deck log
            set command [list sh -c {cd "$1" && HOME="$1" SPICE_USERINIT_DIR="$1" OMP_NUM_THREADS=1 exec timeout 600 ngspice -b "$2" >"$3" 2>&1} sh $folder $deck $log]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list rfc::charact::finished $channel $log]
            incr running
        }
        vwait rfc::charact::running
    }
    return $failures
}

proc rfc::charact::finished {channel log} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$log: ngspice failed ([string trim $message])"
    }
    incr running -1
}

proc rfc::charact::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc rfc::charact::main {argv} {
    variable root
    variable devices
    variable lengths
    variable variants
    set out [file join $root build charact]
    set limits [file join $root signoff lna.limits.toml]
    set jobs [cores]
    set only {}
    set only_lengths {}
    set variants_only 0
    foreach {option value} $argv {
        switch -- $option {
            --out { set out $value }
            --limits { set limits $value }
            --jobs { set jobs $value }
            --corner { lappend only $value }
            --length { lappend only_lengths $value }
            --variants-only { set variants_only $value }
            default { error "charact: unknown option $option" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "charact: --jobs $jobs is not a count of one or more"
    }
    set corners [rfc::read_corners $limits]
    if {[llength $only] > 0} {
        set chosen [dict create]
        foreach name $only {
            dict set chosen $name [rfc::corner $limits $name]
        }
        set corners $chosen
    }

    if {[llength $only_lengths] > 0} {
        foreach length $only_lengths {
            if {$length ni $lengths} {
                error "charact: --length $length is not one of $lengths"
            }
        }
        set lengths $only_lengths
    }

    set runs_folder [file join $out runs]
    file mkdir $runs_folder
    set spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    set runs {}
    set jobs_list {}
    set corner_logs {}
    set plan {}
    if {!$variants_only} {
        foreach device [dict keys $devices] {
            foreach length $lengths {
                lappend plan [list $device $length "" 0]
            }
        }
    }
    foreach variant $variants {
        if {[lindex $variant 1] in $lengths} {
            lappend plan $variant
        }
    }
    dict for {corner_name corner} $corners {
        set items {}
        set names {}
        foreach item $plan {
            lassign $item device length vds vsb
            set name [table_name $device $length $corner_name $vds $vsb]
            lappend items [list $name $device $length $vds $vsb]
            lappend names $name
            lappend jobs_list [list $name $device $length $corner_name $corner [file join $runs_folder $name $name.log] $vds $vsb]
        }
        set folder [file join $runs_folder tables_$corner_name]
        file mkdir $folder
        set f [open [file join $folder .spiceinit] w]
        puts -nonewline $f $spiceinit
        close $f
        set deck [file join $folder tables_$corner_name.sp]
        set f [open $deck w]
        puts -nonewline $f [deck $corner_name $corner $items]
        close $f
        set log [file join $folder tables_$corner_name.log]
        file delete $log
        lappend runs [list $folder $deck $log]
        lappend corner_logs [list $log $names]
    }

    set start [clock milliseconds]
    set failures [run_all $runs $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # one log per table, as the readers and their tests expect
    foreach entry $corner_logs {
        lassign $entry log names
        if {[catch {split_log $log $names} logs]} {
            lappend failures $logs
            set logs [dict create]
        }
        foreach name $names {
            set folder [file join $runs_folder $name]
            file mkdir $folder
            set f [open [file join $folder $name.log] w]
            if {[dict exists $logs $name]} {
                puts -nonewline $f [dict get $logs $name]
            }
            close $f
        }
    }

    foreach job $jobs_list {
        lassign $job name device length corner_name corner log vds vsb
        if {[catch {parse_log $log $device $length $corner_name $corner $vsb} parsed]} {
            lappend failures $parsed
            continue
        }
        write_table [file join $out $name.tcl] $device $length $corner_name $corner $parsed $vds $vsb
        if {[catch {parse_trans $log $parsed} trans]} {
            lappend failures $trans
            continue
        }
        write_trans [file join $out $name.cdg] $trans
        rfc::read_table [file join $out $name.tcl]
    }
    puts "charact: [llength $runs] ngspice runs on $jobs cores in [format %.1f $seconds] s"
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr $failure
        }
        error "charact: [llength $failures] of [llength $jobs_list] tables failed"
    }
    puts "charact: [llength $jobs_list] tables in $out"
}

source [file join $rfc::charact::here corners.tcl]
source [file join $rfc::charact::root lib rules.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::charact::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
