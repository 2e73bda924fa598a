# GRID CASE CELLS
namespace eval grid_case {
    # Each cell is a list of pins {name layer x y}, centred on (x, y) in Magic internal
    # units of 0.005 um. Pins are 0.14 um squares; a fifth field "no" makes a plain label.
    variable side 28
    variable cells {
        met1_on           {{a metal1 102 170}}
        met1_off_x        {{a metal1 103 170}}
        met1_off_y        {{a metal1 102 171}}
        met1_negative_on  {{a metal1 -102 -34}}
        met1_negative_off {{a metal1 -102 -35}}
        met2_on           {{a metal2 138 230}}
        met2_on_met1      {{a metal2 102 170}}
        met3_on           {{a metal3 68 204}}
        met4_on           {{a metal4 92 276}}
        met4_on_met2      {{a metal4 46 46}}
        locali_pin        {{a locali 102 170}}
        second_off        {{a metal1 102 170} {b metal1 171 170}}
        first_off         {{a metal1 103 170} {b metal1 170 170}}
        no_port           {{a metal1 102 170 no}}
    }
}

# DRAWING
proc grid_case::draw {name dir} {
    variable side
    variable cells
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    select clear

    set half [expr {$side / 2}]
    set index 1
    foreach pin [dict get $cells $name] {
        lassign $pin label layer x y port
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
        label $label c $layer
        if {$port ne "no"} {
            select area label
            port make $index
            select clear
            incr index
        }
    }

    # Magic saves a cell whose corners are all even in 0.01 um units with no magscale
    # line, which the reader refuses; this odd-cornered rect keeps the file at 0.005 um.
    box values 401 401 431 431
    paint metal1

    set here [pwd]
    cd $dir
    save $name
    cd $here
    return [file join $dir $name.mag]
}

# labels of a saved cell as {name layer x0 y0 x1 y1}, in file order
proc grid_case::saved_labels {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set labels {}
    foreach {-> layer x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $text] {
        lappend labels [list $name $layer $x0 $y0 $x1 $y1]
    }
    return $labels
}

# DAMAGED COPIES
proc grid_case::rewrite {source target map} {
    set f [open $source r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set changed [{*}$map $lines]
    if {$changed eq $lines} {
        error "grid_case: $source left unchanged"
    }
    set f [open $target w]
    puts -nonewline $f [join $changed \n]
    close $f
}

proc grid_case::junk_label {lines} {
    set at [lsearch -regexp $lines {^rlabel }]
    if {$at < 0} {
        return $lines
    }
    return [lreplace $lines $at $at "rlabel metal1 garbled"]
}

proc grid_case::cut_before_end {lines} {
    set at [lsearch -exact $lines "<< end >>"]
    if {$at < 0} {
        return $lines
    }
    return [lrange $lines 0 [expr {$at - 1}]]
}

proc grid_case::garble {source target} {
    rewrite $source $target grid_case::junk_label
}

proc grid_case::truncate {source target} {
    rewrite $source $target grid_case::cut_before_end
}

# CATALOGUE
proc grid_case::catalogue {path names} {
    set text "set rfc_catalogue {\n"
    foreach name $names {
        append text "    {$name grid_case {}}\n"
    }
    append text "}\n"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
