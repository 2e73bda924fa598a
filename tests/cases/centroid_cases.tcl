# CENTROID CASES
namespace eval centroid_case {
    # Drawn with plain Magic paint, not the project's generators, in internal units
    # of 0.005 um. Each finger is poly across a shared ndiff strip, which Magic turns
    # into nmos, with its gate named by a label on the upper poly end cap. The odd
    # sizes keep the saved files in magscale 1 2.
    variable length 30      ;# gate length, 0.15 um
    variable width 101      ;# finger width, 0.505 um
    variable gap 57         ;# diffusion between gates
    variable endcap 27
    variable row_pitch 401
    variable pitch [expr {$length + $gap}]
}

proc centroid_case::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# gate box of the finger in SLOT of row ROW
proc centroid_case::gate_box {slot row} {
    variable length
    variable width
    variable gap
    variable pitch
    variable row_pitch
    set x0 [expr {$gap + $slot * $pitch}]
    set y0 [expr {$row * $row_pitch}]
    return [list $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $width}]]
}

# ROWS holds one list of {slot gate} fingers per row, bottom row first. A row without
# fingers is a bare strip of diffusion one slot long.
proc centroid_case::draw {name rows} {
    variable gap
    variable pitch
    variable width
    variable endcap
    variable row_pitch
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    select clear

    set row 0
    foreach fingers $rows {
        set last 0
        foreach finger $fingers {
            set last [expr {max($last, [lindex $finger 0])}]
        }
        set y0 [expr {$row * $row_pitch}]
        rect ndiff 0 $y0 [expr {$gap + ($last + 1) * $pitch}] [expr {$y0 + $width}]
        foreach finger $fingers {
            lassign $finger slot gate
            lassign [gate_box $slot $row] x0 y0 x1 y1
            rect poly $x0 [expr {$y0 - $endcap}] $x1 [expr {$y1 + $endcap}]
            box values $x0 $y1 $x1 [expr {$y1 + $endcap}]
            label $gate c poly
        }
        incr row
    }
}

# CASES
# name, generator in the catalogue, rows, expected result, and a piece of the check's
# line
namespace eval centroid_case {
    variable abba {{{0 ga} {1 gb} {2 gb} {3 ga}}}
    variable cases [list \
        [list abba             cc_pair        $abba                                             ok   "0.000 um apart (ga 2, gb 2 devices)"] \
        [list abba_shifted     cc_pair        {{{0 ga} {1 gb} {2 gb} {4 ga}}}                   FAIL "um apart in x"] \
        [list baab             cc_pair        {{{0 b} {1 gb} {2 ga} {3 ga} {4 gb} {5 b}}}       ok   "0.000 um apart (ga 2, gb 2 devices)"] \
        [list abba_relabelled  cc_pair        [string map {ga gb gb ga} $abba]                 ok   "0.000 um apart (ga 2, gb 2 devices)"] \
        [list a_larger         cc_pair        {{{0 ga} {1 gb} {2 gb} {3 ga} {4 ga}}}            FAIL "um2 of gate and gb 0.1515 um2"] \
        [list a_larger_centred cc_pair        {{{0 ga} {1 gb} {2 ga} {3 gb} {4 ga}}}            FAIL "um2 of gate and gb 0.1515 um2"] \
        [list only_ga          cc_pair        {{{0 ga} {1 ga}}}                                 FAIL "no device has its gate on gb"] \
        [list stray_gate       cc_pair        {{{0 ga} {1 gb} {2 gx} {3 gb} {4 ga}}}            FAIL "its gate on 'gx', not ga, gb or b"] \
        [list no_devices       cc_pair        {{}}                                              FAIL "no device lines"] \
        [list mirror           cascode_mirror {{{0 b} {1 g} {2 g} {3 g} {4 g} {5 b}}}           ok   "1 row, dummies at both ends"] \
        [list mirror_no_left   cascode_mirror {{{1 g} {2 g} {3 g} {4 g} {5 b}}}                 FAIL "row at y 0.000 to 0.505 um: the left end has its gate on 'g', not"] \
        [list mirror_no_right  cascode_mirror {{{0 b} {1 g} {2 g} {3 g} {4 g}}}                 FAIL "row at y 0.000 to 0.505 um: the right end has its gate on 'g', not"] \
        [list mirror_two_rows  cascode_mirror {{{0 b} {1 g} {2 g} {3 b}} {{0 b} {1 c} {2 c} {3 b}}} ok "2 rows, dummies at both ends"] \
        [list mirror_second    cascode_mirror {{{0 b} {1 g} {2 g} {3 b}} {{0 b} {1 c} {2 c}}}   FAIL "row at y 2.005 to 2.510 um: the right end has its gate on 'c'"] \
        [list resistors        res_string     {{{0 b} {1 g} {2 b}}}                             FAIL "resistor strings are not handled yet"] \
    ]
}
