# LNA SIZING
namespace eval rfc::lna {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable frequency 915e6
    variable band {0.8e9 0.85e9 0.9e9 0.95e9 1.0e9}
    variable source_ohm 50.0

    # slices of the core in units of weight 1, and the units each mode turns on
    variable weights {1 1 2}
    variable mode_units {hg 4 lg1 2 lg2 1}

    # point keys, the per-unit sizes refer to one unit of weight 1
    variable point_keys {
        current_ma mn_fingers_unit mp_fingers_unit mc_fingers_unit w l lp
        header_fingers_unit header_l replica_ratio
        rf_segments lg1_segments lg2_segments rf_length_um rb_length_um
        cin_pf cp_pf_unit cb_pf_unit load_ff feed_ohm lg_nfet_fingers lg_pfet_fingers vcas_pf gc_switch_fingers
    }

    # Node voltages for the junctions, switches and device tables when no bias point is
    # given: Mn's drain, the header's drop, the vcas diode's body effect (its source sits
    # about 0.35 V up) and the replica's hb. They are near the tt levels of the bias run,
    # which move by under 0.1 V over the corners. hb is always taken from here.
    variable volts {x 0.35 header_vsd 0.38 vcas_body 0.055 hb 0.45}
    # fingers of each slice switch and of the pull-ups and pull-downs, per unit
    variable switch_fingers 1
    # most fingers in one drawn row
    variable row_fingers 8

    # criteria limits
    variable least_length 0.15
    variable miller_limit 0.1
    variable ropt_band {25.0 100.0}
    variable s11_budget_db -11.0
    variable rf_share_budget 0.60
}

source [file join $rfc::lna::here model.tcl]
source [file join $rfc::lna::root charact tables.tcl]
source [file join $rfc::lna::root charact gate_resistance.tcl]
source [file join $rfc::lna::root charact noise_params.tcl]
source [file join $rfc::lna::root charact passives.tcl]
foreach file {rules draw params mos} {
    source [file join $rfc::lna::root lib $file.tcl]
}
source [file join $rfc::lna::here bias.tcl]
source [file join $rfc::lna::here schematic.tcl]

# INPUTS
proc rfc::lna::check_point {point} {
    variable point_keys
    if {[catch {dict size $point}]} {
        error "sizing: the point is not a dict: $point"
    }
    foreach key [dict keys $point] {
        if {$key ni $point_keys} {
            error "sizing: unknown key $key"
        }
    }
    foreach key $point_keys {
        if {![dict exists $point $key]} {
            error "sizing: no key $key"
        }
        set value [dict get $point $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "sizing: $key $value is not a number"
        }
        if {$value <= 0 && $key ni {feed_ohm lg_nfet_fingers lg_pfet_fingers}} {
            error "sizing: $key $value refused, it must be above zero"
        }
        if {$value < 0} {
            error "sizing: $key $value refused, it must not be below zero"
        }
    }
    foreach key {mn_fingers_unit mp_fingers_unit mc_fingers_unit header_fingers_unit replica_ratio rf_segments lg1_segments lg2_segments lg_nfet_fingers lg_pfet_fingers gc_switch_fingers} {
        if {![string is integer -strict [dict get $point $key]]} {
            error "sizing: $key [dict get $point $key] is not a whole count"
        }
    }
}

# DEVICES
# One device of FINGERS fingers at CURRENT, from the tables. With VDS (and VSB), from the
# table whose terminal voltages are nearest.
proc rfc::lna::device {directory kind length corner fingers w current {vds ""} {vsb 0}} {
    set width [expr {$fingers * $w}]
    set density [expr {$current / $width * 1e6}]
    set table {"" 0}
    if {$vds ne ""} {
        set table [nearest_table $directory $kind $length $corner $vds $vsb]
    }
    set result [rfc::device_at $directory $kind $length $corner $density $width {*}$table]
    dict set result cdg_f [lindex [rfc::transcapacitance_at $directory $kind $length $corner $density $width {*}$table] 0]
    return $result
}

# {vds vsb} of the table of a device nearest VDS and VSB, {"" 0} for its first table
proc rfc::lna::nearest_table {directory kind length corner vds vsb} {
    variable table_cache
    set key [list $directory $kind $length $corner]
    if {![info exists table_cache($key)]} {
        set name [rfc::charact::table_name $kind $length $corner]
        set found [list [list "" 0 [dict get [rfc::read_table [file join $directory $name.tcl]] vds_v] 0]]
        foreach path [glob -nocomplain [file join $directory ${name}_vds*.tcl]] {
            if {![regexp {_vds([0-9p]+)(_vsb([0-9p]+))?\.tcl$} [file tail $path] -> drain - body]} continue
            set drain [string map {p .} $drain]
            set body [expr {$body eq "" ? 0 : [string map {p .} $body]}]
            set table [rfc::read_table $path]
            set held [expr {[dict exists $table vsb_v] ? [dict get $table vsb_v] : 0}]
            if {[dict get $table vds_v] != $drain || $held != $body} {
                error "sizing: table $path does not hold the voltages of its name"
            }
            lappend found [list $drain $body $drain $body]
        }
        set table_cache($key) $found
    }
    set best {}
    foreach item $table_cache($key) {
        lassign $item name_vds name_vsb value_vds value_vsb
        set distance [expr {hypot($value_vds - $vds, $value_vsb - $vsb)}]
        if {$best eq {} || $distance < [lindex $best 2]} {
            set best [list $name_vds $name_vsb $distance]
        }
    }
    return [lrange $best 0 1]
}

# CIRCUIT
# Elements of the LNA in MODE at one corner, with every device of the schematic that
# carries RF. Units that are on are lumped into one group, and so are the units that
# are off, because identical units in parallel share their node voltages.
# OPTIONS:
#   current_ma      the core current in place of the point's
#   rf_corner       R and C corner of the kit, tt, ll or hh (c_corner must agree)
#   vdd             the supply, 1.8 or 1.62 V (1.62 V only at ff_hot)
#   junctions       drawn: the row-end junctions of rfc::mos_junctions (default);
#                   none: no junctions at all, as a netlist without ad, as, pd and ps
#   gates           1: the fingers' gate resistance and the gate feed (default); 0: none
#   allowance       1: the wiring allowance of the layout plan; 0: none (default)
#   couplings       a file of array couplings, or "" for none (default)
proc rfc::lna::circuit {directory point corner_name corner mode {options {}}} {
    variable mode_units
    variable boltzmann
    variable volts
    variable switch_fingers
    variable row_fingers
    check_point $point
    set options [circuit_options $options]
    dict with point {}
    dict with options {}
    set current_ma [option_current $point $options]
    if {![dict exists $mode_units $mode]} {
        error "sizing: unknown mode $mode"
    }
    set on [dict get $mode_units $mode]
    set off [expr {4 - $on}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set thermal [expr {4 * $boltzmann * $kelvin}]
    set unit_current [expr {$current_ma * 1e-3 / 4}]
    set on_current [expr {$unit_current * $on}]
    set passives [rfc::read_passives $directory [rfc::passives::run_name $corner_name $rf_corner $vdd]]
    set nominal [rfc::read_passives $directory tt]

    # devices of the units that are on, from the tables
    # Node voltages from the bias point's .op when given. Without it, the first table of
    # Mn gives V(g), which is V(rf_out), and the rest are the constants of volts.
    if {$bias ne ""} {
        set vx [dict get $bias mn_vds_v]
        set vsp [dict get $bias sp_v]
        set vo [dict get $bias rf_out_v]
    } else {
        set vx [dict get $volts x]
        set vsp [expr {$vdd - [dict get $volts header_vsd]}]
        set vo [dict get [device $directory nfet_01v8 $l $corner_name [expr {$mn_fingers_unit * $on}] $w $on_current] vgs_v]
    }
    set mn [device $directory nfet_01v8 $l $corner_name [expr {$mn_fingers_unit * $on}] $w $on_current $vx]
    set mc [device $directory nfet_01v8 $l $corner_name [expr {$mc_fingers_unit * $on}] $w $on_current [expr {$vo - $vx}] $vx]
    set mp [device $directory pfet_01v8 $lp $corner_name [expr {$mp_fingers_unit * $on}] $w $on_current [expr {$vsp - $vo}] [expr {$vdd - $vsp}]]
    set sh [device $directory pfet_01v8 $header_l $corner_name [expr {$header_fingers_unit * $on}] $w $on_current [expr {$vdd - $vsp}]]
    if {$gates} {
        set rg_n [expr {[rfc::gate_resistance $w $l] / ($mn_fingers_unit * $on) + $feed_ohm}]
        set rg_p [expr {[rfc::gate_resistance $w $lp] / ($mp_fingers_unit * $on) + $feed_ohm}]
        set rg_c [expr {[rfc::gate_resistance $w $l] / ($mc_fingers_unit * $on)}]
    } else {
        lassign {0 0 0} rg_n rg_p rg_c
        # the allowance's feed from g to the Mn gates
        if {$allowance} {
            set rg_n 1.0
        }
    }

    # node voltages: g and rf_out at Mn's VGS, vcas at Mc's VGS above x with the body
    # effect of the vcas diode
    set vcas [expr {$bias ne "" ? [dict get $bias vcas_v] : $vx + [dict get $mc vgs_v] + [dict get $volts vcas_body]}]
    set vhb [dict get $volts hb]

    set segment [segment_at $passives $rf_length_um]
    set unit_f [dict get $passives c_mim_unit_f]
    set unit_nominal [dict get $nominal c_mim_unit_f]
    set mim [list apply {{unit unit_nominal pf} {
        expr {max(1, round($pf * 1e-12 / $unit_nominal)) * $unit}
    }} $unit_f $unit_nominal]

    set e {}
    # INPUT AND FEEDBACK
    lappend e [list c a g [{*}$mim $cin_pf]]
    set rf [expr {$segment / $rf_segments}]
    lappend e [list r g o $rf] [list noise g o [expr {$thermal / $rf}] rf]
    lappend e [list c o 0 [expr {$load_ff * 1e-15}]]

    # LOW-GAIN BANKS
    foreach bank {lg1 lg2} node {b1 b2} {
        set count [dict get $point ${bank}_segments]
        set r [expr {$segment / $count}]
        lappend e [list r $node g $r] [list noise $node g [expr {$thermal / $r}] rf_lg]
        set state [expr {$mode eq $bank ? "on" : "off"}]
        foreach type {n p} fingers [list $lg_nfet_fingers $lg_pfet_fingers] {
            if {$fingers == 0} continue
            lappend e {*}[switch_elements $passives $type $state $vo $fingers o $node 0 $thermal lg_switch]
            lappend e {*}[junction_elements $passives $type $junctions $w $fingers o $node $vo $vdd 0]
        }
    }

    # UNITS THAT ARE ON
    # Mn and Mc
    lappend e [list r g gn [expr {max($rg_n, 1e-6)}]]
    if {$rg_n > 0} { lappend e [list noise g gn [expr {$thermal / $rg_n}] gate] }
    lappend e [list c gn 0 [dict get $mn cgs_f]] [list c gn x [dict get $mn cgd_f]]
    lappend e [list c x 0 [dict get $mn cdb_f]] [list r x 0 [expr {1.0 / [dict get $mn gds_s]}]]
    lappend e [list g x 0 gn 0 [dict get $mn gm_s]] [list noise x 0 [dict get $mn sid_a2hz] mn]
    lappend e [list t x 0 gn 0 [expr {[dict get $mn cgd_f] - [dict get $mn cdg_f]}]]
    lappend e [list r gc gci [expr {max($rg_c, 1e-6)}]]
    if {$rg_c > 0} { lappend e [list noise gc gci [expr {$thermal / $rg_c}] gate] }
    # Cgs holds the gate's capacitance to the body as well, because in saturation the
    # source takes nearly all of the gate's charge and the model's capacitor is reciprocal.
    # Placed on the body, it took 3 ohm off Re{Zin} against the schematic.
    lappend e [list c gci x [dict get $mc cgs_f]] [list c gci o [dict get $mc cgd_f]]
    lappend e [list c o 0 [dict get $mc cdb_f]] [list r o x [expr {1.0 / [dict get $mc gds_s]}]]
    lappend e [list g o x gci x [dict get $mc gm_s]] [list g o x 0 x [dict get $mc gmb_s]]
    lappend e [list t o x gci x [expr {[dict get $mc cgd_f] - [dict get $mc cdg_f]}]]
    lappend e [list noise o x [dict get $mc sid_a2hz] mc]
    set fingers [expr {$mn_fingers_unit * $on}]
    lappend e {*}[junction_elements $passives n $junctions $w $fingers x 0 $vx $vdd 1]
    set fingers [expr {$mc_fingers_unit * $on}]
    lappend e {*}[junction_elements $passives n $junctions $w $fingers o x $vo $vdd 1 $vx]

    # Mc's gate: pass gate to vcas and the pull-down, per unit
    set k [expr {$gc_switch_fingers * $on}]
    lappend e {*}[switch_elements $passives n on $vcas $k vcas gc 0 $thermal switches]
    lappend e {*}[switch_elements $passives p on $vcas $k vcas gc 0 $thermal switches]
    foreach type {n p} {
        lappend e {*}[junction_elements $passives $type $junctions $w $k vcas gc $vcas $vdd 0]
    }
    set k [expr {$switch_fingers * $on}]
    lappend e {*}[switch_elements $passives n off $vcas $k gc 0 0 $thermal switches]
    lappend e {*}[junction_elements $passives n $junctions $w $k gc 0 $vcas $vdd 0]

    # Mp with Cp, RB, its source bypass and the header
    lappend e [list c g pg [expr {$on * [{*}$mim $cp_pf_unit]}]]
    set rb [expr {[segment_at $passives $rb_length_um] / $on}]
    lappend e [list r pg 0 $rb] [list noise pg 0 [expr {$thermal / $rb}] rb]
    lappend e [list r pg gp [expr {max($rg_p, 1e-6)}]]
    if {$rg_p > 0} { lappend e [list noise pg gp [expr {$thermal / $rg_p}] gate] }
    lappend e [list c gp sp [dict get $mp cgs_f]] [list c gp o [dict get $mp cgd_f]]
    lappend e [list c o sp [dict get $mp cdb_f]] [list r sp o [expr {1.0 / [dict get $mp gds_s]}]]
    lappend e [list g sp o sp gp [dict get $mp gm_s]] [list g sp o sp 0 [dict get $mp gmb_s]]
    lappend e [list t o sp gp sp [expr {[dict get $mp cgd_f] - [dict get $mp cdg_f]}]]
    lappend e [list noise sp o [dict get $mp sid_a2hz] mp]
    set fingers [expr {$mp_fingers_unit * $on}]
    lappend e {*}[junction_elements $passives p $junctions $w $fingers o sp $vo $vdd 1 $vsp]
    lappend e [list c spb 0 [expr {$on * [{*}$mim $cb_pf_unit]}]]
    lappend e [list c sp hbu [dict get $sh cgd_f]] [list c hbu 0 [dict get $sh cgs_f]]
    lappend e [list c sp 0 [dict get $sh cdb_f]] [list r sp 0 [expr {1.0 / [dict get $sh gds_s]}]]
    lappend e [list g 0 sp 0 hbu [dict get $sh gm_s]] [list noise sp 0 [dict get $sh sid_a2hz] header]
    set fingers [expr {$header_fingers_unit * $on}]
    lappend e {*}[junction_elements $passives p $junctions $w $fingers sp 0 $vsp $vdd 1]

    # the header's gate: pass gate to hb, which the replica holds, and the pull-up
    lappend e {*}[switch_elements $passives n on $vhb $k 0 hbu 0 $thermal switches]
    lappend e {*}[switch_elements $passives p on $vhb $k 0 hbu 0 $thermal switches]
    lappend e {*}[switch_elements $passives p off [expr {$vdd - 0.001}] $k hbu 0 0 $thermal switches]
    foreach type {n p} {
        lappend e {*}[junction_elements $passives $type $junctions $w $k hbu 0 $vhb $vdd 0]
    }
    lappend e {*}[junction_elements $passives p $junctions $w $k hbu 0 $vhb $vdd 0]

    # vcas decoupling, and each unit's own on Mc's gate behind its pass gate
    lappend e [list c vcas 0 [{*}$mim $vcas_pf]]

    # UNITS THAT ARE OFF
    # Mn's channel holds x_off at vss, Mc and Mp are cut off, Mc's gate is pulled to vss
    # and the header's gate to vdd.
    if {$off > 0} {
        set fingers [expr {$mn_fingers_unit * $off}]
        lappend e {*}[switch_elements $passives n idle $vo $fingers xo 0 g $thermal off_units]
        lappend e {*}[junction_elements $passives n $junctions $w $fingers xo 0 0 $vdd 0]
        set fingers [expr {$mc_fingers_unit * $off}]
        lappend e {*}[switch_elements $passives n off 0 $fingers o xo gco $thermal off_units]
        lappend e {*}[junction_elements $passives n $junctions $w $fingers o xo $vo $vdd 0 0]
        set k [expr {$switch_fingers * $off}]
        lappend e {*}[switch_elements $passives n on 0 $k gco 0 0 $thermal off_units]
        set k [expr {$gc_switch_fingers * $off}]
        lappend e {*}[switch_elements $passives n off $vcas $k vcas gco 0 $thermal off_units]
        lappend e {*}[switch_elements $passives p off $vcas $k vcas gco 0 $thermal off_units]
        set fingers [expr {$mp_fingers_unit * $off}]
        lappend e [list c g pgo [expr {$off * [{*}$mim $cp_pf_unit]}]]
        set rb [expr {[segment_at $passives $rb_length_um] / $off}]
        lappend e [list r pgo 0 $rb] [list noise pgo 0 [expr {$thermal / $rb}] rb]
        lappend e {*}[switch_elements $passives p off $vo $fingers o spo pgo $thermal off_units]
        lappend e {*}[junction_elements $passives p $junctions $w $fingers o spo $vo $vdd 0]
        lappend e [list c spo 0 [expr {$off * [{*}$mim $cb_pf_unit]}]]
        set fingers [expr {$header_fingers_unit * $off}]
        lappend e {*}[switch_elements $passives p off $vo $fingers spo 0 0 $thermal off_units]
        lappend e {*}[junction_elements $passives p $junctions $w $fingers spo 0 $vo $vdd 0]
    }

    # WIRING ALLOWANCE
    # the source bypass joins sp through the allowance's strap, Mn's sources join vss
    # through theirs (both lumped over the units that are on)
    set strap [expr {$allowance ? 0.3 / $on : 1e-6}]
    lappend e [list r sp spb $strap]
    if {$allowance} {
        lappend e [list noise sp spb [expr {$thermal / $strap}] allowance]
        lappend e [list c g 0 100e-15] [list c o 0 60e-15] [list c g o 2e-15]
        lappend e [list c x 0 [expr {20e-15 * $on}]]
        if {$off > 0} { lappend e [list c xo 0 [expr {20e-15 * $off}]] }
        lappend e [list c a 0 [expr {2e-15 * [{*}$mim $cin_pf] / $unit_f}]]
        set source [expr {0.3 / $on}]
        lappend e [list r gn_s 0 $source] [list noise gn_s 0 [expr {$thermal / $source}] allowance]
        set e [lmap element $e {
            if {[lindex $element 0] in {g t} && [lindex $element 1] eq "x" && [lindex $element 2] eq "0"} {
                list [lindex $element 0] x gn_s gn gn_s [lindex $element 5]
            } elseif {[lindex $element 0] eq "r" && [lindex $element 1] eq "x" && [lindex $element 2] eq "0"} {
                list r x gn_s [lindex $element 3]
            } elseif {[lindex $element 0] eq "noise" && [lindex $element 5] eq "mn"} {
                list noise x gn_s [lindex $element 3] mn
            } elseif {[lindex $element 0] eq "c" && [lindex $element 1] eq "gn" && [lindex $element 2] eq "0"} {
                list c gn gn_s [lindex $element 3]
            } else {
                set element
            }
        }]
    }

    # ARRAY COUPLINGS
    if {$couplings ne ""} {
        set table [rfc::lna_schematic::read_couplings $couplings]
        set roles [list \
            [list nfet_l0p15 [expr {$mn_fingers_unit * $on}] {d x g gn s 0 b 0}] \
            [list nfet_l0p15 [expr {$mc_fingers_unit * $on}] {d o g gci s x b 0}] \
            [list pfet_l0p15 [expr {$mp_fingers_unit * $on}] {d o g gp s sp b 0 sub 0}] \
            [list header [expr {$header_fingers_unit * $on}] {d sp g hbu s 0 b 0 sub 0}] \
            [list nfet_l0p15 $lg_nfet_fingers {d o g 0 s b1 b 0}] \
            [list nfet_l0p15 $lg_nfet_fingers {d o g 0 s b2 b 0}] \
            [list pfet_l0p15 $lg_pfet_fingers {d o g 0 s b1 b 0 sub 0}] \
            [list pfet_l0p15 $lg_pfet_fingers {d o g 0 s b2 b 0 sub 0}]]
        if {$off > 0} {
            lappend roles [list nfet_l0p15 [expr {$mn_fingers_unit * $off}] {d xo g g s 0 b 0}] \
                [list nfet_l0p15 [expr {$mc_fingers_unit * $off}] {d o g gco s xo b 0}] \
                [list pfet_l0p15 [expr {$mp_fingers_unit * $off}] {d o g pgo s spo b 0 sub 0}] \
                [list header [expr {$header_fingers_unit * $off}] {d spo g 0 s 0 b 0 sub 0}]
        }
        foreach role $roles {
            lassign $role cell fingers terminals
            if {$fingers == 0} continue
            if {![dict exists $table $cell]} {
                error "sizing: $couplings has no rows for $cell"
            }
            foreach row [dict get $table $cell] {
                lassign $row a b ff per_row
                set na [dict get $terminals $a]
                set nb [dict get $terminals $b]
                if {$na eq $nb} continue
                lappend e [list c $na $nb [expr {$ff * 1e-15 * $fingers / $per_row}]]
            }
        }
    }

    set nodes {a g o b1 b2 gn x gc gci vcas pg gp sp spb hbu}
    if {$off > 0} { lappend nodes xo gco pgo spo }
    if {$allowance} { lappend nodes gn_s }
    return [dict create elements $e nodes $nodes rf_ohm $rf \
        mn $mn mp $mp mc $mc rg_n $rg_n rg_p $rg_p rg_c $rg_c volts [dict create o $vo x $vx sp $vsp vcas $vcas hb $vhb]]
}

# options of rfc::lna::circuit with their defaults, checked
proc rfc::lna::circuit_options {options} {
    set out [dict create current_ma "" rf_corner tt c_corner "" vdd 1.8 junctions drawn gates 1 allowance 0 couplings "" bias ""]
    if {[catch {dict size $options}]} {
        error "sizing: the options are not a dict: $options"
    }
    dict for {key value} $options {
        if {![dict exists $out $key]} {
            error "sizing: unknown option $key"
        }
        dict set out $key $value
    }
    dict with out {}
    if {$c_corner eq ""} {
        dict set out c_corner $rf_corner
        set c_corner $rf_corner
    }
    if {$rf_corner ni {tt ll hh} || $c_corner ne $rf_corner} {
        error "sizing: R and C corners $rf_corner and $c_corner refused, they must be one of tt, ll, hh together"
    }
    if {$junctions ni {drawn none}} {
        error "sizing: junctions $junctions refused, it must be drawn or none"
    }
    foreach key {gates allowance} {
        if {[dict get $out $key] ni {0 1}} {
            error "sizing: $key [dict get $out $key] refused, it must be 0 or 1"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "sizing: vdd $vdd refused, it must be a number above zero"
    }
    if {$bias ne ""} {
        foreach key {core_ma mn_vds_v rf_out_v sp_v vcas_v} {
            if {[catch {dict get $bias $key} value] || ![string is double -strict $value] || $value <= 0} {
                error "sizing: the bias operating point has no $key above zero"
            }
        }
    }
    return $out
}

# the point's current unless the options give one or the bias point's core current
proc rfc::lna::option_current {point options} {
    if {[dict exists $options current_ma] && [dict get $options current_ma] ne ""} {
        return [dict get $options current_ma]
    }
    if {[dict exists $options bias] && [dict get $options bias] ne ""} {
        return [dict get $options bias core_ma]
    }
    return [dict get $point current_ma]
}

# resistance of one res_high_po_0p35 segment of LENGTH um from a passives table, which
# holds three lengths; the model is linear in l, and the table is refused if not
proc rfc::lna::segment_at {passives length} {
    foreach size {0p5 2 5} {
        set value($size) [dict get $passives r_seg_${size}um_ohm]
    }
    set slope [expr {($value(5) - $value(0p5)) / 4.5}]
    set check [expr {$value(0p5) + 1.5 * $slope}]
    if {abs($check - $value(2)) > 1e-3 * $value(2)} {
        error "sizing: the segments of [dict get $passives name] are not linear in length ($value(2) ohm at 2 um against $check)"
    }
    return [expr {$value(0p5) + ($length - 0.5) * $slope}]
}

# JUNCTIONS
# Junction capacitance of one finger with drain area AREA and perimeter PERIMETER at a
# reverse bias of VOLT, above a finger with none. The kit counts the perimeter past the
# gate edge only, so the sidewall part starts at the perimeter where the table's three
# linear points extrapolate to the area part alone.
proc rfc::lna::junction_farad {passives type area perimeter volt} {
    set sizes [dict get $passives junction_sizes]
    lassign [rfc::passives::at [dict get $passives junction_$type] $volt] c0 - c2 c3 c4
    lassign [lindex $sizes 2] a2 p2
    set a3 [lindex $sizes 3 0]
    set p4 [lindex $sizes 4 1]
    set area_f [expr {($c3 - $c2) / ($a3 - $a2)}]
    set side_f [expr {($c4 - $c2) / ($p4 - $p2)}]
    set start [expr {$p2 - ($c2 - $c0 - $area_f * $a2) / $side_f}]
    return [expr {$area_f * $area + $side_f * max(0.0, $perimeter - $start)}]
}

# Junction elements of a device of FINGERS with drain on D at VD volts and source on S
# at VS (VD if not given), body on its rail at AC ground. With TABLE 1 the device comes
# from the tables, which hold an inner finger's junction on the drain and none on the
# source (their body is on the source), so only the rest is added.
proc rfc::lna::junction_elements {passives type junctions w fingers d s vd vdd table {vs ""}} {
    variable row_fingers
    if {$vs eq ""} { set vs $vd }
    if {$fingers == 0} { return {} }
    if {$type eq "p"} {
        set vd [expr {$vdd - $vd}]
        set vs [expr {$vdd - $vs}]
    }
    if {$junctions eq "drawn"} {
        lassign [rfc::mos_junctions $w $fingers $row_fingers] ad as pd ps
    } else {
        lassign {0 0 0 0} ad as pd ps
    }
    set drain [junction_farad $passives $type $ad $pd $vd]
    set source [junction_farad $passives $type $as $ps $vs]
    if {$table} {
        lassign [lindex [dict get $passives junction_sizes] 1] area perimeter
        set drain [expr {$drain - [junction_farad $passives $type $area $perimeter $vd]}]
    }
    set out {}
    if {$d ne "0"} { lappend out [list c $d 0 [expr {$drain * $fingers}]] }
    if {$s ne "0"} { lappend out [list c $s 0 [expr {$source * $fingers}]] }
    return $out
}

# SWITCHES
# A finger array of TYPE in STATE (on, off or idle, as charact/passives.tcl measures
# them at VDS = 0) between D and S with its gate on GATE, at a source level of VOLT
# (the gate level for idle), body at AC ground. Junctions come separately.
proc rfc::lna::switch_elements {passives type state volt fingers d s gate thermal name} {
    if {$fingers == 0} { return {} }
    lassign [rfc::passives::at [dict get $passives switch_${type}_$state] $volt 1] gsd csd cdd cdg cgg
    set out {}
    if {$gsd * $fingers > 1e-9} {
        lappend out [list r $d $s [expr {1.0 / ($gsd * $fingers)}]] [list noise $d $s [expr {$thermal * $gsd * $fingers}] $name]
    }
    lappend out [list c $d $s [expr {$csd * $fingers}]]
    lappend out [list c $d $gate [expr {$cdg * $fingers}]] [list c $s $gate [expr {$cdg * $fingers}]]
    lappend out [list c $d 0 [expr {($cdd - $csd - $cdg) * $fingers}]] [list c $s 0 [expr {($cdd - $csd - $cdg) * $fingers}]]
    lappend out [list c $gate 0 [expr {($cgg - 2 * $cdg) * $fingers}]]
    return [lsearch -all -inline -not -regexp $out {^c (\S+) \1 }]
}

# SIZING FILE TO POINT
# the model's point, per unit of weight 1, from a sizing file as blocks/lna/schematic.tcl
# reads it; keys the file does not hold come from BASE
proc rfc::lna::point_of_sizing {path base} {
    set sizing [rfc::lna_schematic::read_sizing $path]
    set point $base
    foreach {name key} {mn_fingers mn_fingers_unit mp_fingers mp_fingers_unit mc_fingers mc_fingers_unit
            sh_fingers header_fingers_unit cp_pf cp_pf_unit cb_pf cb_pf_unit} {
        set value [rfc::lna_schematic::unit_value $sizing $name]
        dict set point $key [expr {[string match *_fingers $name] ? $value : [format %g $value]}]
    }
    foreach {name key} {current_ma current_ma w w l l lp lp sh_l header_l rf_length_um rf_length_um
            rf_hg_segments rf_segments rf_lg1_segments lg1_segments rf_lg2_segments lg2_segments
            rb_length_um rb_length_um cin_pf cin_pf replica_ratio replica_ratio
            lg_nfet_fingers lg_nfet_fingers lg_pfet_fingers lg_pfet_fingers
            gc_switch_fingers gc_switch_fingers vcas_pf vcas_pf} {
        dict set point $key [dict get $sizing $name]
    }
    check_point $point
    return $point
}

# FIGURES OF ONE CORNER
proc rfc::lna::evaluate {directory point corner_name corner mode {options {}}} {
    variable frequency
    variable band
    variable source_ohm
    set circuit [circuit $directory $point $corner_name $corner $mode $options]
    set nodes [dict get $circuit nodes]
    set elements [dict get $circuit elements]
    set main [response $nodes $elements $frequency [list $source_ohm 0] a o]
    set worst -1e9
    foreach f $band {
        set s11 [s11_db [dict get [response $nodes $elements $f [list $source_ohm 0] a o] zin]]
        set worst [expr {max($worst, $s11)}]
    }
    return [dict create gain_db [dict get $main gain_db] s11_db $worst \
        s11_915_db [s11_db [dict get $main zin]] nf_db [dict get $main nf_db] \
        f_minus_1 [expr {[dict get $main factor] - 1}] shares [dict get $main shares] \
        zin [dict get $main zin] rf_ohm [dict get $circuit rf_ohm] circuit $circuit]
}

# CORNERS AND CROSSINGS
# Every row is judged at the corners of the limits file and at the crossings of the plan,
# each {corner options}: the MOS corner and temperature of a corner with its own R and C
# corner and supply. A crossing takes the bias point of its corner, with sp moved by the
# change of supply, because the bias run covers the corners only.
namespace eval rfc::lna {
    variable crossings {
        ss_cold {ss_cold {rf_corner tt vdd 1.8}}
        ff_hot_1v62 {ff_hot {rf_corner tt vdd 1.62}}
        ff_cold_rc_hh {ff_cold {rf_corner hh vdd 1.8}}
        ff_hot_rc_hh {ff_hot {rf_corner hh vdd 1.8}}
        ss_cold_rc_ll {ss_cold {rf_corner ll vdd 1.8}}
        ss_hot_rc_ll {ss_hot {rf_corner ll vdd 1.8}}
    }
    # margins of the layout plan, S11 at most, NF at most, gain at least (dB)
    variable corner_margins {s11_db -11.0 nf_db 4.2 gain_db 16.0}
    variable crossing_margins {s11_db -10.3 nf_db 4.4 gain_db 15.0}
    # the schematic with junctions and the wiring allowance, as the rows are asked of it
    variable judged_options {junctions drawn gates 0 allowance 1}
}

# HG figures at every corner and crossing: {corners {name figures} crossings {name
# figures}}. BIAS holds the bias run's operating point per corner, or is empty.
proc rfc::lna::all_figures {directory point corners bias options} {
    variable crossings
    set out [dict create corners {} crossings {}]
    dict for {name corner} $corners {
        set given $options
        if {[dict exists $bias $name]} {
            dict set given bias [dict get $bias $name]
        }
        dict set out corners $name [evaluate $directory $point $name $corner hg $given]
    }
    dict for {name entry} $crossings {
        lassign $entry base extra
        if {![dict exists $corners $base]} {
            error "sizing: the limits have no corner $base for the crossing $name"
        }
        set given [dict merge $options $extra]
        if {[dict exists $bias $base]} {
            set point_bias [dict get $bias $base]
            dict set point_bias sp_v [expr {[dict get $point_bias sp_v] + [dict get $extra vdd] - [dict get $corners $base vdd]}]
            dict set given bias $point_bias
        }
        dict set out crossings $name [evaluate $directory $point $base [dict get $corners $base] hg $given]
    }
    return $out
}

# Rows {row corner value limit holds} of a set of figures (name -> figures dict) against
# MARGINS: the worst corner of each row, S11 and NF highest, gain lowest
proc rfc::lna::judge {figures margins} {
    set rows {}
    foreach {key sense} {s11_db -greatest nf_db -greatest gain_db -least} {
        if {![dict exists $margins $key]} {
            error "sizing: no margin for $key"
        }
        set values [dict create]
        dict for {name values_of} $figures {
            if {![dict exists $values_of $key]} {
                error "sizing: $name has no $key"
            }
            dict set values $name [dict get $values_of $key]
        }
        lassign [worst $values $sense] corner value
        set limit [dict get $margins $key]
        set holds [expr {$sense eq "-least" ? $value >= $limit : $value <= $limit}]
        lappend rows [list $key $corner $value $limit $holds]
    }
    return $rows
}

# MODEL AGAINST THE SCHEMATIC
# Per corner and row, the model's figure against the schematic's, and the worst corner
# of each row in both. Figures are {corner {gain_db . s11_db . nf_db .}}; every corner
# and figure of either set must be in the other. Returns {lines misses}: a line per
# corner and row, and a text for every difference past its tolerance.
namespace eval rfc::lna {
    variable tolerances {gain_db 0.5 nf_db 0.15 s11_db 1.5}
}

proc rfc::lna::compare {model schematic {tolerances ""}} {
    if {$tolerances eq ""} {
        set tolerances $rfc::lna::tolerances
    }
    set misses {}
    set lines {}
    foreach {name set} [list model $model schematic $schematic] {
        if {[catch {dict size $set}] || [dict size $set] == 0} {
            error "compare: no $name figures"
        }
    }
    foreach corner [lsort -unique [concat [dict keys $model] [dict keys $schematic]]] {
        foreach {name set} [list model $model schematic $schematic] {
            if {![dict exists $set $corner]} {
                lappend misses "$corner: no $name figures"
            }
        }
    }
    if {[llength $misses] > 0} {
        return [list $lines $misses]
    }
    dict for {key tolerance} $tolerances {
        set sense [expr {$key eq "gain_db" ? "-least" : "-greatest"}]
        set values(model) [dict create]
        set values(schematic) [dict create]
        set complete 1
        dict for {corner -} $model {
            foreach {name set} [list model $model schematic $schematic] {
                if {![dict exists $set $corner $key] || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $set $corner $key]]} {
                    lappend misses "$corner: no $name $key"
                    set complete 0
                    continue
                }
                dict set values($name) $corner [dict get $set $corner $key]
            }
            if {!$complete} continue
            set difference [expr {[dict get $values(model) $corner] - [dict get $values(schematic) $corner]}]
            set within [expr {abs($difference) <= $tolerance}]
            lappend lines [format "%-8s %-7s model %7.2f schematic %7.2f difference %+6.2f (tolerance %g)%s" $corner \
                $key [dict get $values(model) $corner] [dict get $values(schematic) $corner] $difference $tolerance \
                [expr {$within ? "" : " past"}]]
            if {!$within} {
                lappend misses [format "%s %s: model %.2f, schematic %.2f, difference %+.2f dB past %g" $corner $key \
                    [dict get $values(model) $corner] [dict get $values(schematic) $corner] $difference $tolerance]
            }
        }
        if {!$complete} continue
        lassign [worst $values(model) $sense] model_corner model_value
        lassign [worst $values(schematic) $sense] schematic_corner schematic_value
        lappend lines [format "worst    %-7s model %s (%.2f), schematic %s (%.2f)" $key $model_corner $model_value $schematic_corner $schematic_value]
        if {$model_corner ne $schematic_corner} {
            lappend misses [format "worst %s: model at %s (%.2f), schematic at %s (%.2f)" $key $model_corner $model_value $schematic_corner $schematic_value]
        }
    }
    return [list $lines $misses]
}

# corner -> {gain_db . s11_db . nf_db .} from the values.csv files of signoff sim
# (rows gain and s11 of the ac bench, nf of the noise bench)
proc rfc::lna::read_signoff_values {paths} {
    set out [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "compare: no signoff values $path"
        }
        set f [open $path r]
        set text [read $f]
        close $f
        set number 0
        foreach line [split [string trim $text] \n] {
            incr number
            if {$number == 1} {
                if {$line ne "row,where,value,unit,netlist"} {
                    error "compare: $path does not start with the header of values.csv"
                }
                continue
            }
            set fields [split $line ,]
            if {[llength $fields] != 5} {
                error "compare: $path line $number is garbled: $line"
            }
            lassign $fields row corner value unit netlist
            if {$row ni {gain s11 nf}} continue
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $netlist ne "schematic"} {
                error "compare: $path line $number is garbled: $line"
            }
            if {[dict exists $out $corner ${row}_db]} {
                error "compare: $path holds $row at $corner twice"
            }
            dict set out $corner ${row}_db $value
        }
    }
    return $out
}

# noise parameters of the whole core, from F at six source impedances
proc rfc::lna::noise_parameters {circuit} {
    variable frequency
    set points {}
    foreach zs {{50 0} {25 25} {25 -25} {100 100} {100 -100} {200 0}} {
        set figures [response [dict get $circuit nodes] [dict get $circuit elements] $frequency $zs a o]
        lappend points [list {*}$zs [dict get $figures factor]]
    }
    return [rfc::noise_fit $points]
}

# EQUATIONS OF THE DISSERTATION
# Noise parameters of the input devices alone (Mn with Mc on its drain, Mp, output held
# at AC ground), by equations 2-24, 2-27, 2-29, 2-30 and 2-31 of the dissertation on
# CMOS low-noise front ends. The kit's models carry no induced gate noise, so kappa is
# zero, C_N is Cgs + Cgd and c_1 is 1. Mn's and Mp's gate resistances act as one Rg
# weighted by gm squared, and Mc's noise (with its gate resistance) is the load noise
# i_nL, as much of it as reaches the output past Mn's drain node.
proc rfc::lna::unit_equations {mn mp mc rg_n rg_p rg_c kelvin {frequency ""}} {
    variable boltzmann
    variable reference_kelvin
    if {$frequency eq ""} {
        set frequency $rfc::lna::frequency
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "sizing: frequency $frequency refused, it must be above zero"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set gm_n [dict get $mn gm_s]
    set gm_p [dict get $mp gm_s]
    set gm_c [dict get $mc gm_s]

    # Mn's current through the cascode, and Mc's noise at the output
    set node [list [dict get $mn gds_s] [expr {$omega * ([dict get $mn cdb_f] + [dict get $mc cgs_f] + [dict get $mn cgd_f])}]]
    set through [cabs [cdiv [list $gm_c 0] [cadd [list $gm_c 0] $node]]]
    set leak [cabs [cdiv $node [cadd [list $gm_c 0] $node]]]
    set gm [expr {$gm_n * $through + $gm_p}]
    set drain [expr {[dict get $mn sid_a2hz] * $through ** 2 + [dict get $mp sid_a2hz]}]
    set load [expr {([dict get $mc sid_a2hz] + 4 * $boltzmann * $kelvin * $rg_c * $gm_c ** 2) * $leak ** 2}]
    set cn [expr {[dict get $mn cgg_f] + [dict get $mp cgg_f]}]
    set rg [expr {($rg_n * ($gm_n * $through) ** 2 + $rg_p * $gm_p ** 2) / $gm ** 2}]
    set noise [expr {$drain + $load}]

    # 2-24 and 2-27
    set ratio [expr {4 * $boltzmann * $kelvin * $rg / $noise * $gm ** 2}]
    set ropt [expr {sqrt($rg ** 2 + $ratio / ($omega * $cn) ** 2)}]
    set ropt_approx [expr {$gm / ($omega * $cn) * sqrt(4 * $boltzmann * $kelvin * $rg / $noise)}]
    set xopt [expr {1 / ($omega * $cn)}]
    # 2-29, 2-30 and 2-31
    set gn [expr {$noise / (4 * $boltzmann * $reference_kelvin) * ($omega * $cn / $gm) ** 2}]
    set fmin [expr {1 + 2 * $gn * ($ropt + $rg)}]
    set gamma_alpha [expr {$noise / (4 * $boltzmann * $kelvin * $gm)}]
    set fmin_approx [expr {1 + 2 * $omega * $cn / $gm * sqrt($gamma_alpha * $gm * $rg)}]
    set rn [expr {$gn * ($ropt ** 2 + $xopt ** 2)}]
    return [dict create gm_s $gm cn_f $cn rg_ohm $rg drain_a2hz $drain load_a2hz $load \
        zopt_re_ohm $ropt zopt_im_ohm $xopt zopt_re_approx_ohm $ropt_approx gn_s $gn \
        fmin $fmin fmin_db [expr {10 * log10($fmin)}] fmin_approx_db [expr {10 * log10($fmin_approx)}] \
        rn_ohm $rn gamma_alpha $gamma_alpha]
}

# the input unit of charact/input_unit.tcl at one corner, from the tables
proc rfc::lna::unit_prediction {directory unit corner_name corner} {
    set current [expr {[dict get $unit current_ma] * 1e-3}]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set mn [device $directory nfet_01v8 $l $corner_name [dict get $unit mn_fingers] $w $current]
    set mp [device $directory pfet_01v8 $l $corner_name [dict get $unit mp_fingers] $w $current]
    set mc [device $directory nfet_01v8 $l $corner_name [dict get $unit mc_fingers] $w $current]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [unit_equations $mn $mp $mc [dict get $unit rg_n_ohm] [dict get $unit rg_p_ohm] \
        [dict get $unit rg_c_ohm] $kelvin]
}

# CRITERIA
# The four design criteria of the dissertation's section 2.4.2 as lines
# {number text figure limit holds}. FIGURES holds: length_max, miller (omega Cgd Re ZL),
# ropt_ohm (Re Zopt of the core), s11_db (at 915 MHz) and rf_share (RF's part of F - 1).
proc rfc::lna::criteria {figures} {
    variable least_length
    variable miller_limit
    variable ropt_band
    variable s11_budget_db
    variable rf_share_budget
    foreach key {length_max miller ropt_ohm s11_db rf_share} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "sizing: criteria need a number $key"
        }
    }
    dict with figures {}
    lassign $ropt_band low high
    set lines {}
    lappend lines [list 1 "least channel length of Mn and Mp" \
        [format "L = %.2f um" $length_max] [format "%.2f um" $least_length] \
        [expr {$length_max <= $least_length + 1e-9}]]
    lappend lines [list 2 "small Re{ZL} against 1/(omega Cgd) at the input devices" \
        [format "omega Cgd Re{ZL} = %.3f" $miller] [format "at most %.2f" $miller_limit] \
        [expr {$miller <= $miller_limit}]]
    lappend lines [list 3 "Re{Zopt} of the core near the 50 ohm source at 3.2 mA" \
        [format "Re{Zopt} = %.1f ohm" $ropt_ohm] [format "%g to %g ohm" $low $high] \
        [expr {$ropt_ohm >= $low && $ropt_ohm <= $high}]]
    lappend lines [list 4 "Re{Zin} matched by the feedback, RF's share of F - 1 at 85 C" \
        [format "S11 = %.1f dB, RF share = %.3f" $s11_db $rf_share] \
        [format "S11 at most %g dB, share at most %.2f" $s11_budget_db $rf_share_budget] \
        [expr {$s11_db <= $s11_budget_db && $rf_share <= $rf_share_budget}]]
    return $lines
}

proc rfc::lna::criteria_text {lines} {
    set out {}
    foreach line $lines {
        lassign $line number text figure limit holds
        lappend out [format "criterion %d, %s: %s (%s) %s" $number $text $figure $limit \
            [expr {$holds ? "holds" : "fails"}]]
    }
    return [join $out \n]
}

# WORST CORNER
# corner -> value; the corner of the largest value, or of the least with -least
proc rfc::lna::worst {values {sense -greatest}} {
    if {[dict size $values] == 0} {
        error "sizing: no values to pick a worst from"
    }
    set pick {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "sizing: corner $corner has $value, not a number"
        }
        if {$pick eq {} || ($sense eq "-least" ? $value < $best : $value > $best)} {
            set pick $corner
            set best $value
        }
    }
    return [list $pick $best]
}

# SWEEP
# Every candidate is judged at the corners that bound it: S11 at ss_cold, gain at ff_hot,
# NF at ss_hot and 85 C, with tt as the typical. The chosen point is then run at all
# eleven corners.
namespace eval rfc::lna {
    variable sweep_corners {tt ss_cold ss_hot ff_hot tt_hot}
    variable sweep_mn {32 40 48 56 64}
    variable sweep_mp {32 40 48 56 64}
    variable sweep_rf {{0.5 3} {1 4} {2 6} {5 12} {2 5} {5 10}}
    variable gain_budget_db 16.0
    # the plan's typical gain, which leaves room for IIP3 and for the gain spread
    variable gain_target_db {18.0 20.0}
    variable gain_low_r_budget_db 15.0
    variable nf_tolerance_db 0.05
}

proc rfc::lna::corner_figures {directory point corners names mode {options {}}} {
    set out [dict create]
    foreach name $names {
        dict set out $name [evaluate $directory $point $name [dict get $corners $name] $mode $options]
    }
    return $out
}

proc rfc::lna::figure_of {figures key} {
    set out [dict create]
    dict for {corner values} $figures {
        dict set out $corner [dict get $values $key]
    }
    return $out
}

# candidates that meet the S11 and gain budgets and the typical gain, best worst-corner
# NF first, then the smaller gate width
proc rfc::lna::sweep {directory base corners} {
    variable sweep_corners
    variable sweep_mn
    variable sweep_mp
    variable sweep_rf
    variable s11_budget_db
    variable gain_budget_db
    variable gain_target_db
    lassign $gain_target_db typical_low typical_high
    set rows {}
    foreach mn $sweep_mn {
        foreach mp $sweep_mp {
            foreach rf $sweep_rf {
                lassign $rf length count
                set point [dict merge $base [dict create mn_fingers_unit $mn mc_fingers_unit $mn \
                    mp_fingers_unit $mp rf_length_um $length rf_segments $count]]
                set figures [corner_figures $directory $point $corners $sweep_corners hg]
                lassign [worst [figure_of $figures s11_db]] - s11
                lassign [worst [figure_of $figures gain_db] -least] - gain
                lassign [worst [figure_of $figures nf_db]] - nf
                set typical [dict get $figures tt gain_db]
                set ok [expr {$s11 <= $s11_budget_db && $gain >= $gain_budget_db \
                    && $typical >= $typical_low && $typical <= $typical_high}]
                lappend rows [list $ok $nf [expr {$mn + $mp}] $point $gain $s11]
            }
        }
    }
    return [lsort -real -index 1 [lsort -integer -index 2 $rows]]
}

# Among the candidates within nf_tolerance_db of the best worst-corner NF, the one with
# the least gate width, because the last hundredths of a dB cost area and input
# capacitance. Rows are {meets nf width point ...}.
proc rfc::lna::choose {rows} {
    variable nf_tolerance_db
    set meeting [lsearch -all -inline -index 0 $rows 1]
    if {[llength $meeting] == 0} {
        error "sizing: no candidate meets the S11 and gain budgets"
    }
    set best [lindex [lsort -real -index 1 $meeting] 0 1]
    set near {}
    foreach row $meeting {
        if {[lindex $row 1] <= $best + $nf_tolerance_db} {
            lappend near $row
        }
    }
    return [lindex [lsort -integer -index 2 $near] 0 3]
}

# LG SEGMENTS
# the count of extra RF segments whose step below HG at tt is nearest TARGET dB
proc rfc::lna::lg_segments {directory point corners mode target} {
    set tt [dict get $corners tt]
    set hg [dict get [evaluate $directory $point tt $tt hg] gain_db]
    set best {}
    for {set count 1} {$count <= 24} {incr count} {
        dict set point ${mode}_segments $count
        set step [expr {$hg - [dict get [evaluate $directory $point tt $tt $mode] gain_db]}]
        if {$best eq {} || abs($step - $target) < abs([lindex $best 1] - $target)} {
            set best [list $count $step]
        }
    }
    return $best
}

# REPORT
proc rfc::lna::line {name text} {
    return [format "%-22s %s" $name $text]
}

proc rfc::lna::corner_table {figures} {
    set out {}
    dict for {corner values} $figures {
        lappend out [format "  %-14s gain %6.2f dB  S11 %6.2f dB  NF %5.2f dB" $corner \
            [dict get $values gain_db] [dict get $values s11_db] [dict get $values nf_db]]
    }
    return $out
}

# core devices as one input (all four units on), by the dissertation's equations
proc rfc::lna::core_equations {figures corner} {
    set circuit [dict get $figures circuit]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [unit_equations [dict get $circuit mn] [dict get $circuit mp] [dict get $circuit mc] \
        [dict get $circuit rg_n] [dict get $circuit rg_p] [dict get $circuit rg_c] $kelvin]
}

# omega Cgd Re{ZL} of Mn (load: Mc's source, about 1/gm of Mc) and of Mp (load: rf_out
# with the gate node held at AC ground)
proc rfc::lna::miller {figures} {
    variable frequency
    set circuit [dict get $figures circuit]
    set omega [expr {2 * acos(-1) * $frequency}]
    set elements [dict get $circuit elements]
    lappend elements {r g 0 1e-6}
    lassign [stamp [dict get $circuit nodes] $elements $omega] matrix index
    set zo [voltage [inject $matrix $index o 0] $index o]
    set zx [voltage [inject $matrix $index x 0] $index x]
    set mn [expr {$omega * [dict get $circuit mn cgd_f] * [lindex $zx 0]}]
    set mp [expr {$omega * [dict get $circuit mp cgd_f] * [lindex $zo 0]}]
    return [expr {max(abs($mn), abs($mp))}]
}

proc rfc::lna::report {directory point corners {bias {}}} {
    variable frequency
    set out {}
    set names [dict keys $corners]
    set hg [corner_figures $directory $point $corners $names hg]
    set tt [dict get $hg tt]
    lassign [worst [figure_of $hg s11_db]] s11_corner s11_worst
    lassign [worst [figure_of $hg gain_db] -least] gain_corner gain_worst
    lassign [worst [figure_of $hg nf_db]] nf_corner nf_worst

    lappend out "LNA sizing at [format %.1f [dict get $point current_ma]] mA, [format %g [expr {$frequency / 1e6}]] MHz"
    lappend out [line point [lmap key $rfc::lna::point_keys {format "%s %s" $key [dict get $point $key]}]]

    # CRITERIA
    set hot [dict get $hg ss_hot]
    set equations [core_equations $tt [dict get $corners tt]]
    set figures [dict create length_max [expr {max([dict get $point l], [dict get $point lp])}] \
        miller [miller $tt] ropt_ohm [dict get $equations zopt_re_ohm] s11_db $s11_worst \
        rf_share [dict get $hot shares rf]]
    lappend out "" "criteria of the dissertation, section 2.4.2 (tt 27 C; S11 worst corner, RF share at ss 85 C)"
    lappend out [criteria_text [criteria $figures]]

    # NOISE PARAMETERS
    lappend out "" "noise parameters of the core devices, equations 2-24 to 2-31"
    foreach corner {tt ss_hot} {
        set eq [core_equations [dict get $hg $corner] [dict get $corners $corner]]
        lappend out [line "  $corner" [format "Zopt %.1f + j%.1f ohm (2-27: %.1f), Fmin %.3f dB (2-31: %.3f), Rn %.2f ohm, Gn %.3g S, gm %.1f mS, gamma/alpha %.2f" \
            [dict get $eq zopt_re_ohm] [dict get $eq zopt_im_ohm] [dict get $eq zopt_re_approx_ohm] \
            [dict get $eq fmin_db] [dict get $eq fmin_approx_db] [dict get $eq rn_ohm] [dict get $eq gn_s] \
            [expr {1e3 * [dict get $eq gm_s]}] [dict get $eq gamma_alpha]]]
    }
    lappend out "noise parameters of the whole LNA with RF and Cin, nodal model"
    foreach corner {tt ss_hot} {
        set fit [noise_parameters [dict get $hg $corner circuit]]
        lappend out [line "  $corner" [format "Zopt %.1f + j%.1f ohm, Fmin %.3f dB, Rn %.2f ohm, F at 50 ohm %.3f dB" \
            [dict get $fit zopt_re_ohm] [dict get $fit zopt_im_ohm] [dict get $fit fmin_db] [dict get $fit rn_ohm] \
            [dict get $hg $corner nf_db]]]
    }

    # CORNERS
    lappend out "" "HG at the eleven corners, nodal model"
    lappend out {*}[corner_table $hg]
    lappend out [line worst [format "gain %.2f dB (%s), S11 %.2f dB (%s), NF %.2f dB (%s)" \
        $gain_worst $gain_corner $s11_worst $s11_corner $nf_worst $nf_corner]]

    # ROWS AT THE CORNERS AND CROSSINGS
    variable judged_options
    variable corner_margins
    variable crossing_margins
    variable crossings
    set core_bias [dict create]
    dict for {corner values} $bias {
        if {[dict exists $values rf_out_v]} {
            dict set core_bias $corner $values
        }
    }
    set couplings [file join $rfc::lna::here array_couplings.txt]
    foreach {title options} [list "schematic with junctions" {junctions drawn gates 0} \
            "with the wiring allowance and the array couplings" [dict merge $judged_options [list couplings $couplings]]] {
        set all [all_figures $directory $point $corners $core_bias $options]
        lappend out "" "HG rows $title ([expr {[dict size $core_bias] ? "bias point of the .op run below" : "bias point of the tables"}])"
        lappend out {*}[corner_table [dict get $all corners]]
        lappend out {*}[corner_table [dict get $all crossings]]
        foreach {set margins} [list corners $corner_margins crossings $crossing_margins] {
            foreach row [judge [dict get $all $set] $margins] {
                lassign $row key corner value limit holds
                lappend out [line "  $set" [format "%s worst %.2f dB at %s, limit %g dB: %s" \
                    [string map {_db ""} $key] $value $corner $limit [expr {$holds ? "met" : "missed"}]]]
            }
        }
    }

    # SHARES
    lappend out "" "F - 1 as shares at 85 C, source at 290 K"
    foreach corner {tt_hot ss_hot} {
        set values [dict get $hg $corner]
        set parts {}
        foreach name {rf mn mp mc gate rb header switches rf_lg lg_switch} {
            if {[dict exists $values shares $name]} {
                lappend parts [format "%s %.3f" $name [dict get $values shares $name]]
            }
        }
        lappend out [line "  $corner" "[join $parts {, }], total [format %.3f [dict get $values f_minus_1]] ([format %.2f [dict get $values nf_db]] dB)"]
    }

    # R LOW AGAINST SS
    variable gain_low_r_budget_db
    lappend out "" "gain with R and C low against ss (budget [format %g $gain_low_r_budget_db] dB)"
    foreach corner {ss_cold ss_hot} {
        set low [evaluate $directory $point $corner [dict get $corners $corner] hg {rf_corner ll c_corner ll}]
        lappend out [line "  $corner" [format "gain %.2f dB, S11 %.2f dB, NF %.2f dB; budget %s" \
            [dict get $low gain_db] [dict get $low s11_db] [dict get $low nf_db] \
            [expr {[dict get $low gain_db] >= $gain_low_r_budget_db ? "met" : "missed"}]]]
    }

    # LG STEPS
    lappend out "" "LG segments, steps below HG"
    foreach {mode target} {lg1 7 lg2 12} {
        set steps [dict create]
        foreach corner $names {
            set low [evaluate $directory $point $corner [dict get $corners $corner] $mode]
            dict set steps $corner [expr {[dict get $hg $corner gain_db] - [dict get $low gain_db]}]
        }
        lassign [worst $steps -least] least_corner least
        lassign [worst $steps] most_corner most
        lappend out [line "  $mode" [format "%d segments of %g um, step %.2f dB at tt, %.2f (%s) to %.2f dB (%s)" \
            [dict get $point ${mode}_segments] [dict get $point rf_length_um] [dict get $steps tt] \
            $least $least_corner $most $most_corner]]
    }

    # FAULTS
    lappend out "" "fault predictions at the eleven corners (rows: gain at least 14 dB, S11 at most -10 dB, NF at most 4.5 dB)"
    set halved_rf [dict replace $point rf_segments [expr {2 * [dict get $point rf_segments]}]]
    # as tests/faults/input_fingers_halved.patch: the replica ratio halves with the
    # fingers, and the header keeps the slice current
    set halved_fingers [dict replace $point \
        mn_fingers_unit [expr {[dict get $point mn_fingers_unit] / 2}] \
        mp_fingers_unit [expr {[dict get $point mp_fingers_unit] / 2}] \
        replica_ratio [expr {[dict get $point replica_ratio] / 2}]]
    foreach {fault patched} [list rf_halved $halved_rf input_fingers_halved $halved_fingers] {
        set figures [corner_figures $directory $patched $corners $names hg]
        lassign [worst [figure_of $figures gain_db] -least] gc gv
        lassign [worst [figure_of $figures s11_db]] sc sv
        lassign [worst [figure_of $figures nf_db]] nc nv
        set caught {}
        if {$gv < 14} { lappend caught gain }
        if {$sv > -10} { lappend caught s11 }
        if {$nv > 4.5} { lappend caught nf }
        lappend out [line "  $fault" [format "gain down to %.2f dB (%s), S11 up to %.2f dB (%s), NF up to %.2f dB (%s); fails %s" \
            $gv $gc $sv $sc $nv $nc [expr {[llength $caught] ? [join $caught {, }] : "no row"}]]]
    }

    # EXTRACTION ALLOWANCE
    lappend out "" "allowance held for extraction (1 dB of gain, 0.3 dB of NF)"
    lappend out [line "  gain" [format "worst %.2f dB, %.2f dB above 14 + 1 dB" $gain_worst [expr {$gain_worst - 15}]]]
    lappend out [line "  nf" [format "worst %.2f dB, %.2f dB below 4.5 - 0.3 dB" $nf_worst [expr {4.2 - $nf_worst}]]]

    # GATE RESISTANCE
    set circuit [dict get $tt circuit]
    lappend out "" "gate resistance, [format %.1f [rfc::gate_resistance [dict get $point w] [dict get $point l]]] ohm per finger, feed [dict get $point feed_ohm] ohm"
    lappend out [line "  devices" [format "Mn %.3f ohm, Mp %.3f ohm, Mc %.3f ohm" \
        [dict get $circuit rg_n] [dict get $circuit rg_p] [dict get $circuit rg_c]]]
    lappend out [line "  share" [format "%.4f of F - 1 at ss 85 C (%.1f %% of it)" \
        [dict get $hot shares gate] [expr {100 * [dict get $hot shares gate] / [dict get $hot f_minus_1]}]]]

    # SUPPLY CURRENT
    if {[dict size $bias] > 0} {
        lappend out "" "supply current (vdd plus ibias), ngspice .op"
        dict for {corner values} $bias {
            lappend out [format "  %-8s %s" $corner [join [lmap {key value} $values {format "%s %.4g" $key $value}] ", "]]
        }
        lassign [worst [figure_of $bias total_ma]] corner total
        lappend out [line "  worst" [format "%.3f mA at %s, %.3f mA below the 4 mA limit" $total $corner [expr {4 - $total}]]]
    }
    return [join $out \n]
}

# the largest ratio up to 64 that leaves whole replica copies of both Mp and Sh
proc rfc::lna::replica_ratio {point} {
    set mp [expr {4 * [dict get $point mp_fingers_unit]}]
    set sh [expr {4 * [dict get $point header_fingers_unit]}]
    for {set ratio 64} {$ratio >= 1} {incr ratio -1} {
        if {$mp % $ratio == 0 && $sh % $ratio == 0} {
            return $ratio
        }
    }
}

# SIZING FILE
# the bias of blocks/lna/bias.tcl (scheme c, the current-source header) at POINT
proc rfc::lna::bias_sizing {point} {
    set sizing [rfc::lna_bias_defaults c]
    foreach {key from} {w w l l mn_fingers_unit mn_fingers_unit mp_fingers_unit mp_fingers_unit
            mc_fingers_unit mc_fingers_unit mp_l lp header_fingers_unit header_fingers_unit
            header_l header_l current_ma current_ma replica_ratio replica_ratio
            rf_segments rf_segments rf_um rf_length_um rb_um rb_length_um} {
        dict set sizing $key [dict get $point $from]
    }
    return $sizing
}

proc rfc::lna::sizing_text {point bias} {
    variable weights
    dict with point {}
    set lines {}
    lappend lines "# Generated by blocks/lna/sizing.tcl (make sizing) from the device tables of make charact; do not edit."
    lappend lines "slices {$weights}"
    lappend lines "current_ma $current_ma"
    lappend lines "w $w"
    lappend lines "l $l"
    lappend lines "lp $lp"
    foreach {name unit} [list mn $mn_fingers_unit mp $mp_fingers_unit mc $mc_fingers_unit sh $header_fingers_unit] {
        lappend lines "${name}_fingers {[lmap weight $weights {expr {$unit * $weight}}]}"
    }
    lappend lines "sh_l $header_l"
    lappend lines "rf_length_um $rf_length_um"
    lappend lines "rf_hg_segments $rf_segments"
    lappend lines "rf_lg1_segments $lg1_segments"
    lappend lines "rf_lg2_segments $lg2_segments"
    lappend lines "lg_nfet_fingers $lg_nfet_fingers"
    lappend lines "lg_pfet_fingers $lg_pfet_fingers"
    lappend lines "rb_length_um $rb_length_um"
    lappend lines "cin_pf $cin_pf"
    lappend lines "cp_pf {[lmap weight $weights {expr {$cp_pf_unit * $weight}}]}"
    lappend lines "cb_pf {[lmap weight $weights {expr {$cb_pf_unit * $weight}}]}"
    lappend lines "gc_switch_fingers $gc_switch_fingers"
    lappend lines "vcas_pf $vcas_pf"
    lappend lines "replica_ratio $replica_ratio"
    foreach key {ibias_ua mirror_fingers mirror_l pb_fingers pb_ua pb_resistor_um cas_fingers cas_source_fingers cas_resistor_um} {
        lappend lines "$key [dict get $bias $key]"
    }
    return "[join $lines \n]\n"
}

# MAIN
proc rfc::lna::main {arguments} {
    variable root
    set directory [file join $root build charact]
    set limits [file join $root signoff lna.limits.toml]
    set sizing [file join $root blocks lna lna.sizing]
    set report_path [file join $root build lna sizing_report.txt]
    foreach {option value} $arguments {
        switch -- $option {
            --tables { set directory $value }
            --limits { set limits $value }
            --sizing { set sizing $value }
            --report { set report_path $value }
            --point { set given $value }
            --sweep { set sweep_report $value }
            default { error "sizing: unknown option $option" }
        }
    }
    if {[llength $arguments] % 2} {
        error "sizing: option [lindex $arguments end] has no value"
    }
    set corners [rfc::read_corners $limits]
    foreach name {tt tt_hot ss_cold ss_hot ff_hot} {
        if {![dict exists $corners $name]} {
            error "sizing: $limits has no corner $name"
        }
    }
    # With --point the report covers the point of a sizing file, and no sizing is written
    variable base_point
    # With --sweep FILE the model's own pick from the sweep is reported there, and no
    # sizing is written
    variable recentred_point
    if {[info exists given]} {
        set point [point_of_sizing $given $base_point]
    } elseif {[info exists sweep_report]} {
        set rows [sweep $directory $base_point $corners]
        set point [choose $rows]
        dict set point replica_ratio [replica_ratio $point]
        foreach {mode target} {lg1 7 lg2 12} {
            dict set point ${mode}_segments [lindex [lg_segments $directory $point $corners $mode $target] 0]
        }
        set report_path $sweep_report
    } else {
        set point $recentred_point
        check_point $point
        set ratio [dict get $point replica_ratio]
        foreach key {mp_fingers_unit header_fingers_unit} {
            if {4 * [dict get $point $key] % $ratio} {
                error "sizing: the re-centred point's replica ratio $ratio leaves no whole copy of $key"
            }
        }
    }
    set bias_sizing [bias_sizing $point]
    # three corners at a time, so the bias run takes no more than three cores
    set currents [dict create]
    set names [dict keys $corners]
    for {set i 0} {$i < [llength $names]} {incr i 3} {
        set currents [dict merge $currents [rfc::lna_bias_currents $bias_sizing [lrange $names $i [expr {$i + 2}]]]]
    }
    set bias [dict create]
    dict for {corner values} $currents {
        dict set bias $corner [dict filter $values key core_ma replica_ma pb_ma vcas_ma ibias_ma total_ma tracking_pct mn_vds_v rf_out_v sp_v vcas_v]
    }
    set text [report $directory $point $corners $bias]
    file mkdir [file dirname $report_path]
    set f [open $report_path w]
    puts $f $text
    close $f
    puts $text
    if {[info exists given] || [info exists sweep_report]} {
        puts "sizing: wrote $report_path"
        return
    }
    set f [open $sizing w]
    puts -nonewline $f [sizing_text $point $bias_sizing]
    close $f
    puts "sizing: wrote $sizing and $report_path"
}

namespace eval rfc::lna {
    # fixed parts of every candidate; the sweep sets the input fingers and RF
    variable base_point {
        current_ma 3.2 mn_fingers_unit 32 mp_fingers_unit 40 mc_fingers_unit 32 w 2 l 0.15 lp 0.15
        header_fingers_unit 96 header_l 0.5 replica_ratio 64
        rf_segments 3 lg1_segments 3 lg2_segments 6 rf_length_um 0.5 rb_length_um 4
        cin_pf 15 cp_pf_unit 1.25 cb_pf_unit 2 load_ff 100 feed_ohm 1.0
        lg_nfet_fingers 64 lg_pfet_fingers 16 vcas_pf 1.0 gc_switch_fingers 1
    }

    # The point that the sizing file holds. It was re-centred on the schematic with its
    # junctions, the LG switches and the wiring allowance at the corners and crossings
    # (make allowance), because those decide S11 and NF more closely than the model does.
    # Against the sweep's base it has Cb and Cin raised, Mp and Mc narrowed, the header at
    # l = 1 um for the mismatch of its copy, a cascode-gate switch of 16 fingers with 4 pF on
    # vcas, one nfet LG switch and 10 % more current. For the wake, Cp is 0.75 pF with RB of
    # 8 um, and the replica ratio is 32, so the replica sink removes the headers' gate charge
    # twice as fast. The model reports on it; the sweep is reported with --sweep.
    variable recentred_point {
        current_ma 3.52 mn_fingers_unit 56 mp_fingers_unit 32 mc_fingers_unit 32 w 2 l 0.15 lp 0.15
        header_fingers_unit 96 header_l 1 replica_ratio 32
        rf_segments 6 lg1_segments 8 lg2_segments 10 rf_length_um 2 rb_length_um 8
        cin_pf 20 cp_pf_unit 0.75 cb_pf_unit 6 load_ff 100 feed_ohm 1.0
        lg_nfet_fingers 56 lg_pfet_fingers 0 vcas_pf 4 gc_switch_fingers 16
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfc::lna::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
