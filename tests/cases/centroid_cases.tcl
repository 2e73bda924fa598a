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

# RESISTOR ROWS
# Each segment is a 0.35 um body of ppres with an xpc head at each end, which Magic
# extracts as res_high_po_0p35, and its ends are named by labels on the heads. A
# segment is {slot bottom top}, and ROWS holds one list of segments per row.
namespace eval centroid_case {
    variable res_width 70
    variable res_body 367
    variable res_head 431
    variable res_pitch 166
    variable res_row_pitch 1501
}

proc centroid_case::draw_resistors {name rows} {
    variable res_width
    variable res_body
    variable res_head
    variable res_pitch
    variable res_row_pitch
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    select clear

    set row 0
    foreach segments $rows {
        set y0 [expr {$row * $res_row_pitch}]
        set y1 [expr {$y0 + $res_body}]
        foreach segment $segments {
            lassign $segment slot bottom top
            set x0 [expr {$slot * $res_pitch}]
            set x1 [expr {$x0 + $res_width}]
            rect ppres $x0 $y0 $x1 $y1
            rect xpc $x0 [expr {$y0 - $res_head}] $x1 $y0
            rect xpc $x0 $y1 $x1 [expr {$y1 + $res_head}]
            box values $x0 [expr {$y0 - $res_head}] $x1 [expr {$y0 - $res_head + 50}]
            label $bottom c xpc
            box values $x0 [expr {$y1 + $res_head - 50}] $x1 [expr {$y1 + $res_head}]
            label $top c xpc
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
        [list resistors        res_string     {{{0 b} {1 g} {2 b}}}                             FAIL "device (sky130_fd_pr__nfet_01v8) in a resistor string"] \
    ]

    # resistor strings, drawn by draw_resistors
    variable string {{0 b b} {1 r0 r1} {2 r2 r1} {3 b b}}
    variable resistor_cases [list \
        [list string           res_string     [list $string]                                    ok   "1 row of resistors, dummies at both ends"] \
        [list string_no_left   res_string     [list [lrange $string 1 end]]                     FAIL "row at y 0.000 to 1.835 um: the left end segment has its ends on 'r0' and 'r1', not"] \
        [list string_no_right  res_string     [list [lrange $string 0 end-1]]                   FAIL "row at y 0.000 to 1.835 um: the right end segment has its ends on 'r1' and 'r2', not"] \
        [list string_half_tied res_string     {{{0 b r0} {1 r0 r1} {2 b b}}}                    FAIL "the left end segment has its ends on 'b' and 'r0'"] \
        [list string_two_rows  res_string     [list $string {{0 b b} {1 r3 r4} {2 b b}}]        ok   "2 rows of resistors, dummies at both ends"] \
        [list string_second    res_string     [list $string {{0 b b} {1 r3 r4}}]                FAIL "row at y 7.505 to 9.340 um: the right end segment has its ends on 'r3' and 'r4'"] \
    ]
    lappend cases {*}$resistor_cases
}
