# GDS WRITER
# Run in Magic: writes build/gds/CELL.gds from each build/mag/CELL.mag (or those in env RFC_CELLS).
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build]
if {[info exists env(RFC_OUT)]} {
    set out [file normalize $env(RFC_OUT)]
}
set cells {}
if {[info exists env(RFC_CELLS)]} {
    set cells $env(RFC_CELLS)
} else {
    foreach path [lsort [glob -nocomplain [file join $out mag *.mag]]] {
        lappend cells [file rootname [file tail $path]]
    }
}
if {$cells eq ""} {
    puts stderr "gds: no cells in [file join $out mag]"
    exit 1
}

drc off
file mkdir [file join $out gds]
addpath [file join $out mag]
set status 0
foreach name $cells {
    if {[catch {
        load $name -silent
        gds write [file join $out gds $name.gds]
    } message]} {
        puts stderr "gds: $name: $message"
        set status 1
        continue
    }
    puts "gds: $name"
}
exit $status
