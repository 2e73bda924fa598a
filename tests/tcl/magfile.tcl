set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set test_group magfile
source [file join $root tests lib harness.tcl]
source [file join $root lib checks magfile.tcl]

set scratch [file join /tmp rfc-magfile-[pid]]
file mkdir $scratch
proc mag_from {name text} {
    global scratch
    set path [file join $scratch $name.mag]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc rejected {path fragment} {
    if {![catch {rfc::check::read_mag $path} message]} {
        error "accepted $path"
    }
    expect {[string first $fragment $message] >= 0} "message '$message' has no '$fragment'"
}

set body "<< metal1 >>\nrect 0 0 34 34\n<< labels >>\nrlabel metal1 0 0 34 34 0 a\nport 1 nsew\n<< end >>\n"

# UNITS
check half_unit {
    set mag [rfc::check::read_mag [mag_from half "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$body"]]
    expect {[dict get $mag unit_um] == 0.005} "unit [dict get $mag unit_um]"
    expect {[rfc::check::units $mag 0.17] == 34} "0.17 um is [rfc::check::units $mag 0.17] units"
}

check native_unit {
    set mag [rfc::check::read_mag [mag_from native "magic\ntech sky130A\ntimestamp 0\n$body"]]
    expect {[dict get $mag unit_um] == 0.01} "unit [dict get $mag unit_um]"
}

check off_unit {
    set mag [rfc::check::read_mag [mag_from native "magic\ntech sky130A\ntimestamp 0\n$body"]]
    expect {[catch {rfc::check::units $mag 0.005}]} "0.005 um accepted on a 0.01 um unit"
}

# REFUSED FILES
check other_technology {
    rejected [mag_from nokit "magic\ntech nokit\nmagscale 1 2\n$body"] "technology nokit"
}

check late_magscale {
    rejected [mag_from late "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 34 34\nmagscale 1 2\n<< end >>\n"] "late magscale"
}

check empty_rect {
    rejected [mag_from flat "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 0 34\n<< end >>\n"] "empty rect"
}

check port_without_label {
    rejected [mag_from orphan "magic\ntech sky130A\n<< labels >>\nport 1 nsew\n<< end >>\n"] "port line without a label"
}

check subcell {
    rejected [mag_from hier "magic\ntech sky130A\nuse other other_0\n<< end >>\n"] "subcell"
}

check text_after_end {
    rejected [mag_from tail "magic\ntech sky130A\n$body\nrect 0 0 1 1\n"] "after << end >>"
}

check not_magic {
    rejected [mag_from other "gds\n$body"] "first line"
}

file delete -force $scratch
puts END
exit 0
