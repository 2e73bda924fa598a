# VIEWS WRITER
# Writes the four views of a drawn cell: .mag, SPICE subcircuit, LEF and xschem symbol.

proc rfc::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

proc rfc::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc rfc::spice_text {name info} {
    set text ".subckt $name [join [dict get $info ports]]\n"
    set n 0
    set capacitors 0
    foreach device [dict get $info devices] {
        # a capacitor is {model top bot w l}, top plate first
        if {[string match sky130_fd_pr__cap_* [lindex $device 0]]} {
            lassign $device model top bot w l
            append text "XC[incr capacitors] $top $bot $model w=$w l=$l\n"
            continue
        }
        incr n
        if {[string match sky130_fd_pr__res_* [lindex $device 0]]} {
            append text [resistor_line $n $device]
            continue
        }
        lassign $device model d g s b w l
        append text "XM$n $d $g $s $b $model w=$w l=$l\n"
    }
    append text ".ends\n"
    return $text
}

# a resistor segment: {model end end substrate l}
proc rfc::resistor_line {n device} {
    lassign $device model r0 r1 sub l
    return "XR$n $r0 $r1 $sub $model l=$l\n"
}

# Without spice_sym_def, xschem writes an empty .subckt for a symbol that has no
# schematic beside it, and that empty definition shadows the cell. The include is
# resolved when the netlist is written: the symbol's file is looked up among those
# the schematic placed, and the SPICE view is taken from ../spice beside it, so the
# schematic may sit anywhere. Inside xschem's @ tokens a name cannot be joined to a
# suffix, so the cell name is written out.
proc rfc::spice_include {name} {
    set sym "\[lindex \[lsearch -inline -index 1 -regexp \[xschem symbols\] (^|/)$name.sym\$\] 1\]"
    return ".include \[file normalize \[file dirname \[abs_sym_path $sym\]\]/../spice/$name.spice\]"
}

# Pins stack down the left side for inputs and the right side for the rest. The
# inputs are g unless INFO names them under the key left.
proc rfc::symbol_text {name info} {
    set ports [dict get $info ports]
    set inputs {g}
    if {[dict exists $info left]} {
        set inputs [dict get $info left]
    }
    set left {}
    set right {}
    foreach port $ports {
        if {$port in $inputs} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set height [expr {20 * $rows + 20}]
    set text "v {xschem version=3.4.5 file_version=1.2}\n"
    append text "G {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    append text "spice_sym_def=\"tcleval([spice_include $name])\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "L 4 -60 -20 60 -20 {}\nL 4 -60 [expr {$height - 20}] 60 [expr {$height - 20}] {}\n"
    append text "L 4 -60 -20 -60 [expr {$height - 20}] {}\nL 4 60 -20 60 [expr {$height - 20}] {}\n"
    # xschem's @pinlist follows the order of the pin boxes, so they go in port order
    set left_y 0
    set right_y 0
    foreach port $ports {
        if {$port in $left} {
            set y $left_y
            incr left_y 20
            append text "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout}\n"
            append text "L 7 -80 $y -60 $y {}\n"
            append text "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set y $right_y
            incr right_y 20
            append text "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$port dir=inout}\n"
            append text "L 7 60 $y 80 $y {}\n"
            append text "T {$port} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} -55 [expr {$height - 16}] 0 0 0.2 0.2 {}\n"
    append text "T {@name} -55 -36 0 0 0.2 0.2 {}\n"
    return $text
}

# Magic stamps the save time into a .mag; a fixed stamp keeps rebuilds equal.
proc rfc::fix_mag {path} {
    set text [read_file $path]
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    regsub -all -line {^(use \S+ \S+) [0-9]+$} $text {\1} text
    write_file $path $text
}

proc rfc::write_views {name info outdir} {
    foreach sub {mag spice lef sym gds} {
        file mkdir [file join $outdir $sub]
    }
    load $name
    select top cell
    property FIXED_BBOX {}
    select clear
    set here [pwd]
    cd [file join $outdir lef]
    lef write $name
    cd $here
    cd [file join $outdir mag]
    save $name
    cd $here
    fix_mag [file join $outdir mag $name.mag]
    write_file [file join $outdir spice $name.spice] [spice_text $name $info]
    write_file [file join $outdir sym $name.sym] [symbol_text $name $info]
}
