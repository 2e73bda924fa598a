# DEVICE SUMMARY AT THE LNA'S CURRENT DENSITY
source [file join [file dirname [file normalize [info script]]] tables.tcl]

set directory [file join $rfc::charact::root build charact]
set limits [file join $rfc::charact::root signoff lna.limits.toml]
if {[llength $argv] > 0} {
    set directory [lindex $argv 0]
}

# densities of the second schematic run: 3.2 mA in Mn of 240 um and Mp of 320 um
set points {nfet_01v8 13.33 pfet_01v8 10.0}

proc cells {device} {
    return [list \
        [format %.3f [dict get $device vgs_v]] \
        [format %.1f [dict get $device gm_id]] \
        [format %.1f [expr {[dict get $device ft_hz] / 1e9}]] \
        [format %.2f [expr {[dict get $device cgg_f] * 1e15}]] \
        [format %.2f [expr {[dict get $device cgd_f] * 1e15}]] \
        [format %.2f [dict get $device gamma]] \
        [format %.0f [expr {100 * [dict get $device sid_flicker_a2hz] / [dict get $device sid_a2hz]}]]]
}

proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set out [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} {
            lappend out $rule
            continue
        }
        set i 0
        set line {}
        foreach cell $row {
            lappend line [format %-*s [lindex $widths $i] $cell]
            incr i
        }
        lappend out [string trimright [join $line "  "]]
    }
    lappend out $rule
    return [join $out \n]
}

set header {Corner |VGS| gm/ID fT Cgg Cgd gamma flicker}
foreach length {0.15 0.3} {
    foreach {name density} $points {
        set rows {}
        dict for {corner values} [rfc::read_corners $limits] {
            lappend rows [concat [list $corner] [cells [rfc::device_at $directory $name $length $corner $density 1]]]
        }
        puts "$name, L = $length um, $density uA/um:\n"
        puts [table $header $rows]
        puts ""
    }
}
