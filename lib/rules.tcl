# SKY130 RULE VALUES
# Values in um from the sky130 design rules, keyed by rule name. The generators
# work in Magic internal units of 0.005 um, so every value here is a multiple of it.

namespace eval rfc {
    variable rule
    array set rule {
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.5      0.055
        poly.7      0.25
        poly.8      0.13
        difftap.1   0.15
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        nwell.1     0.84
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.8a    0.08
        licon.11    0.055
        licon.14    0.19
        li.1        0.17
        li.3        0.17
        li.5        0.08
        ct.1        0.17
        ct.2        0.19
        m1.1        0.14
        m1.2        0.14
        m1.4        0.03
        m1.5        0.06
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        m2.1        0.14
        m2.2        0.14
        m2.4        0.055
        m2.5        0.085
    }

    # Device minimums (width, length) of the 1.8 V devices. The 0p35 poly resistor has
    # a single width. Its body is drawn 0.16 um shorter than l, so at the 0.50 um lmin
    # of Magic's sky130 device generator the body is 0.34 um long and breaks Magic's
    # 0.35 um xhrpoly width rule (poly.1a); 0.51 um is the least l that passes.
    variable device_min
    array set device_min {
        nfet_01v8        {0.42 0.15}
        pfet_01v8        {0.42 0.15}
        res_high_po_0p35 {0.35 0.51}
    }

    # Device maximums (finger width, length): the far edges of the kit's model bins, in
    # libs.tech/combined/continuous/models_fet.spice of sky130A (nshort_model and
    # pshort_model, wmax 1.01e-3 and lmax 2.02e-5 in metres). ngspice finds no model past
    # them. The 0p35 poly resistor's model has no bins; its length is held by the extent.
    variable device_max
    array set device_max {
        nfet_01v8 {1010 20.2}
        pfet_01v8 {1010 20.2}
    }

    # No generated cell is larger than this on a side. The LNA, the largest block of the
    # plan, is about 200 um on a side, so a cell past the limit is a typing error.
    variable cell_side_max 1000

    # MiM unit sides (least, greatest), as the kit's device procedure allows them
    variable mim_side
    array set mim_side {
        cap_mim_m3_1 {2.0 30.0}
    }

    # sky130hd routing tracks: pitch and offset per layer
    variable track
    array set track {
        met1 {0.34 0.17}
        met2 {0.46 0.23}
        met3 {0.68 0.34}
        met4 {0.92 0.46}
    }

    # Gate bar of a mos_array row: the poly bar and its contact row, as distances from
    # the diffusion edge. The gate-resistance model reads the same values.
    variable gate_bar
    array set gate_bar {
        bar_top      0.51
        contact_low  0.26
        contact_high 0.43
    }

    # tap contact pitch along a ring, centre to centre
    variable ring_pitch 0.40

    # clearance between a cell's layout and the inner edge of a ring's tap
    variable ring_clearance 0.30

    variable grain 0.005
}

proc rfc::r {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "rules.tcl: no rule named $name"
    }
    return $rule($name)
}

# um to internal units, and back
proc rfc::iu {um} {
    variable grain
    set n [expr {$um / $grain}]
    set k [expr {round($n)}]
    if {abs($n - $k) > 1e-6} {
        error "rules.tcl: $um um is off the $grain um grain"
    }
    return $k
}

proc rfc::um {internal} {
    variable grain
    return [expr {$internal * $grain}]
}

# the first track of LAYER at or above (dir 1) or at or below (dir -1) internal coordinate c
proc rfc::track_snap {layer c dir} {
    variable track
    lassign $track($layer) pitch offset
    set p [iu $pitch]
    set o [iu $offset]
    set k [expr {($c - $o) / double($p)}]
    if {$dir > 0} {
        set k [expr {int(ceil($k - 1e-9))}]
    } else {
        set k [expr {int(floor($k + 1e-9))}]
    }
    return [expr {$o + $k * $p}]
}

proc rfc::on_track {layer c} {
    variable track
    lassign $track($layer) pitch offset
    return [expr {(($c - [iu $offset]) % [iu $pitch]) == 0}]
}
