# BLOCK PIN CASES
namespace eval pin_case {
    # Each cell is a frame of met1 paint {x0 y0 x1 y1} and pins {name layer x y}, in
    # Magic internal units of 0.005 um. met3 tracks lie at 68 + 136k, met4 tracks at
    # 92 + 184k. Pins are 0.14 um squares of their layer; a fifth field "bare" leaves
    # the label without paint.
    variable side 28
    variable pins {
        {w metal3 68 748}
        {e metal3 1428 612}
        {s metal3 748 68}
        {n metal3 612 1428}
        {v metal4 644 1380}
    }
    # name, then the frame and the pins that differ from the ones above
    variable cells {
        pins_at_edge     {{0 0 1496 1496}  {}}
        pin_off_grid     {{0 0 1496 1496}  {{w metal3 68 749}}}
        pin_inside       {{0 0 1496 1496}  {{w metal3 204 748}}}
        left_at_pitch    {{-68 0 1496 1496} {}}
        left_past_pitch  {{-69 0 1496 1496} {}}
        top_at_pitch     {{0 0 1496 1564}  {}}
        top_past_pitch   {{0 0 1496 1565}  {}}
        pin_beyond_paint {{0 0 1496 1496}  {{e metal3 1564 612 bare}}}
    }
}

proc pin_case::draw {name dir} {
    variable side
    variable pins
    variable cells
    lassign [dict get $cells $name] frame changes
    set drawn {}
    foreach pin $pins {
        set change [lsearch -inline -index 0 $changes [lindex $pin 0]]
        lappend drawn [expr {$change ne "" ? $change : $pin}]
    }

    rfc::new_cell $name
    rfc::rect metal1 {*}$frame
    # Magic saves a cell whose corners are all even in 0.01 um units; this odd-cornered
    # rect keeps the file at 0.005 um, as the layout generators save theirs.
    rfc::rect metal2 401 401 431 431
    set half [expr {$side / 2}]
    set index 1
    foreach pin $drawn {
        lassign $pin label layer x y bare
        if {$bare ne "bare"} {
            rfc::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        rfc::pin $label $layer $x $y $side $index
        incr index
    }
    set here [pwd]
    cd $dir
    save $name
    cd $here
    return [file join $dir $name.mag]
}
