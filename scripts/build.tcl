# BUILD DRIVER
# Run in Magic: draws every catalogue cell (or those in env RFC_CELLS) into build/.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib rfcells.tcl]
source [file join $root catalogue primitives.tcl]

set out [file join $root build]
if {[info exists env(RFC_OUT)]} {
    set out [file normalize $env(RFC_OUT)]
}
set wanted {}
if {[info exists env(RFC_CELLS)]} {
    set wanted $env(RFC_CELLS)
}

set status 0
foreach entry $rfc_catalogue {
    lassign $entry name generator params
    if {$wanted ne "" && $name ni $wanted} continue
    if {[catch {set info [rfc::$generator $name $params]} message]} {
        puts stderr "build: $name: $message"
        set status 1
        continue
    }
    rfc::write_views $name $info $out
    puts "build: $name"
}
exit $status
