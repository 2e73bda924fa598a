# RING CASES
proc case_rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc case_device {x y} {
    case_rect ndiff $x $y [expr {$x + 100}] [expr {$y + 60}]
    case_rect poly [expr {$x + 35}] [expr {$y - 26}] [expr {$x + 65}] [expr {$y + 86}]
}

# Drawn with plain Magic paint, not the project's ring generator, in internal units
# of 0.005 um. The centre line runs from (0, 0) to (nx * pitch, ny * pitch).
# OPTIONS: missing (sides left out whole), no_li and no_m1 (sides left out of one
# metal), shift (contact index -> offset along the ring), devices (lower-left corners)
proc case_ring {name type nx ny pitch options} {
    set tap [dict get {ptap psubdiff nwell nsubdiff} $type]
    set contact [dict get {ptap psubdiffcont nwell nsubdiffcont} $type]
    set missing [expr {[dict exists $options missing] ? [dict get $options missing] : {}}]
    set no_li [expr {[dict exists $options no_li] ? [dict get $options no_li] : {}}]
    set no_m1 [expr {[dict exists $options no_m1] ? [dict get $options no_m1] : {}}]
    set shift [expr {[dict exists $options shift] ? [dict get $options shift] : {}}]
    set devices [expr {[dict exists $options devices] ? [dict get $options devices] : {}}]
    set drop [expr {[dict exists $options drop] ? [dict get $options drop] : {}}]
    set inner [expr {[dict exists $options inner] ? [dict get $options inner] : {}}]

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    set x1 [expr {$nx * $pitch}]
    set y1 [expr {$ny * $pitch}]

    # BANDS
    set sides [dict create \
        bottom [list 0 0 $x1 0] right [list $x1 0 $x1 $y1] \
        top [list 0 $y1 $x1 $y1] left [list 0 0 0 $y1]]
    dict for {side line} $sides {
        if {$side in $missing} continue
        lassign $line ax0 ay0 ax1 ay1
        case_rect $tap [expr {$ax0 - 41}] [expr {$ay0 - 41}] [expr {$ax1 + 41}] [expr {$ay1 + 41}]
        if {$side ni $no_li} {
            case_rect locali [expr {$ax0 - 33}] [expr {$ay0 - 33}] [expr {$ax1 + 33}] [expr {$ay1 + 33}]
        }
        if {$side ni $no_m1} {
            case_rect metal1 [expr {$ax0 - 29}] [expr {$ay0 - 29}] [expr {$ax1 + 29}] [expr {$ay1 + 29}]
        }
    }

    # CONTACTS
    set positions {}
    for {set i 0} {$i < $nx} {incr i} { lappend positions [list [expr {$i * $pitch}] 0 bottom] }
    for {set j 0} {$j < $ny} {incr j} { lappend positions [list $x1 [expr {$j * $pitch}] right] }
    for {set i $nx} {$i > 0} {incr i -1} { lappend positions [list [expr {$i * $pitch}] $y1 top] }
    for {set j $ny} {$j > 0} {incr j -1} { lappend positions [list 0 [expr {$j * $pitch}] left] }
    set index 0
    foreach p $positions {
        lassign $p x y side
        if {[dict exists $shift $index]} {
            set x [expr {$x + [dict get $shift $index]}]
        }
        incr index
        if {$side in $missing || [expr {$index - 1}] in $drop} continue
        case_rect $contact [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
        if {$side ni $no_li && $side ni $no_m1} {
            case_rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
        }
    }

    foreach corner $devices {
        case_device {*}$corner
    }
    foreach centre $inner {
        lassign $centre x y
        case_rect $tap [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
        case_rect $contact [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
    if {$type eq "nwell"} {
        case_rect nwell -100 -100 [expr {$x1 + 100}] [expr {$y1 + 100}]
    }
}

proc case_no_ring {name} {
    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    case_device 200 200
}

# CASES
# name, ring type asked for in the catalogue, drawing, expected result, and a piece
# of the check's message for a failure
set ring_cases {
    {at_pitch        ptap  {case_ring at_pitch ptap 10 6 80 {devices {{300 200}}}}                     ok   "largest gap 0.400 um"}
    {nwell_at_pitch  nwell {case_ring nwell_at_pitch nwell 10 6 80 {devices {{300 200}}}}              ok   "nwell ring closed"}
    {over_pitch      ptap  {case_ring over_pitch ptap 10 6 81 {devices {{300 200}}}}                   FAIL "0.405 um apart"}
    {gap_first       ptap  {case_ring gap_first ptap 10 6 80 {shift {1 1} devices {{300 200}}}}        FAIL "0.405 um apart"}
    {gap_wrap        ptap  {case_ring gap_wrap ptap 10 6 80 {shift {0 1} devices {{300 200}}}}         FAIL "0.405 um apart"}
    {side_missing    ptap  {case_ring side_missing ptap 10 6 80 {missing left devices {{300 200}}}}    FAIL "tap: the ring is open"}
    {li_open         ptap  {case_ring li_open ptap 10 6 80 {no_li top devices {{300 200}}}}            FAIL "li: the ring is open"}
    {met1_open       ptap  {case_ring met1_open ptap 10 6 80 {no_m1 right devices {{300 200}}}}        FAIL "met1: the ring is open"}
    {some_devices    ptap  {case_ring some_devices ptap 10 6 80 {devices {{300 200} {1000 200}}}}      FAIL "lies outside the ring"}
    {inner_taps      ptap  {case_ring inner_taps ptap 10 6 80 {devices {{300 200}} inner {{150 240} {600 240}}}} ok "32 contacts over 12.800 um"}
    {gap_behind_tap  ptap  {case_ring gap_behind_tap ptap 10 6 80 {drop {1} devices {{300 200}} inner {{80 120}}}} FAIL "0.800 um apart"}
    {no_ring         ptap  {case_no_ring no_ring}                                                     FAIL "has no psubdiff"}
    {wrong_type      nwell {case_ring wrong_type ptap 10 6 80 {devices {{300 200}}}}                   FAIL "has no nsubdiff"}
}
