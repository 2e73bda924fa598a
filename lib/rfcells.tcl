# LIBRARY LOADER
set rfc_lib [file dirname [file normalize [info script]]]
foreach part {rules draw params ring mos compose pair mirror slices resstring mim views} {
    source [file join $rfc_lib $part.tcl]
}
unset part
