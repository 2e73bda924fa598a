# INPUT UNIT OF THE LNA
namespace eval rfc {
    variable input_unit_defaults {
        mn_fingers 30 mp_fingers 40 mc_fingers 30 w 2 l 0.15 current_ma 0.8
        vdd 1.8 vout 0.85 vcas 1.2 rg_n_ohm 0 rg_p_ohm 0 rg_c_ohm 0
    }
    variable input_unit_servo_gain 1e6 ;# V/A
}

# PARAMETERS
# a plain decimal number; string is double also takes nan, inf, hex and padding
proc rfc::is_decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc rfc::input_unit_params {overrides} {
    variable input_unit_defaults
    if {[catch {dict size $overrides}]} {
        error "input_unit: not a key-value list: $overrides"
    }
    set params $input_unit_defaults
    dict for {key value} $overrides {
        if {![dict exists $input_unit_defaults $key]} {
            error "input_unit: unknown key '$key' (keys: [dict keys $input_unit_defaults])"
        }
        dict set params $key $value
    }
    foreach key {mn_fingers mp_fingers mc_fingers} {
        set value [dict get $params $key]
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "input_unit: key '$key' is $value, not a positive whole number"
        }
    }
    dict for {key value} $params {
        if {![rfc::is_decimal $value]} {
            error "input_unit: key '$key' is $value, not a number"
        }
    }
    foreach key {w l current_ma vdd} {
        if {[dict get $params $key] <= 0} {
            error "input_unit: key '$key' is [dict get $params $key], not positive"
        }
    }
    foreach key {rg_n_ohm rg_p_ohm rg_c_ohm} {
        if {[dict get $params $key] < 0} {
            error "input_unit: key '$key' is [dict get $params $key], below zero"
        }
    }
    foreach key {vout vcas} {
        set value [dict get $params $key]
        if {$value <= 0 || $value >= [dict get $params vdd]} {
            error "input_unit: key '$key' is $value V, not between 0 and vdd"
        }
    }
    return $params
}

# NETLIST
# A zero gate resistance joins the two nodes, because ngspice refuses a 0 ohm resistor.
proc rfc::input_unit_gate {name from to ohm} {
    if {$ohm == 0} {
        return [list $from ""]
    }
    return [list $to "R$name $from $to $ohm\n"]
}

# subcircuit (in out): Mn and Mp share the RF gate, Mc on Mn's drain, out held by the bench
proc rfc::input_unit_netlist {params {cell dut}} {
    variable input_unit_servo_gain
    set params [rfc::input_unit_params $params]
    dict with params {}
    set amperes [expr {$current_ma * 1e-3}]
    set device "w=$w l=$l"

    lassign [rfc::input_unit_gate gate_n gate gate_n $rg_n_ohm] gate_n gate_n_line
    lassign [rfc::input_unit_gate gate_p gate_p gate_p_device $rg_p_ohm] gate_p gate_p_line
    lassign [rfc::input_unit_gate gate_c vcas gate_c $rg_c_ohm] gate_c gate_c_line

    append text "* INPUT UNIT, Mn $mn_fingers, Mp $mp_fingers, Mc $mc_fingers FINGERS OF $w/$l, $current_ma mA\n"
    append text ".subckt $cell in out\n"
    append text "Vsupply vdd 0 $vdd\n"
    append text "Vcascode vcas 0 $vcas\n\n"

    append text "* RF GATE\n"
    append text "Cinput in gate 1u\n"
    append text "Ccouple gate gate_p 1u\n\n"

    append text "* BIAS SERVOS\n"
    append text "* Each gate's DC comes through a 1 kH inductor, open at 915 MHz, from a B-source\n"
    append text "* of $input_unit_servo_gain V/A on the current error, so the current falls short of\n"
    append text "* current_ma by the gate's distance from the starting value over $input_unit_servo_gain.\n"
    append text "Vsense_n source_n 0 0\n"
    append text "Vsense_p vdd source_p 0\n"
    append text "Bservo_n servo_n 0 V = 0.6 + $input_unit_servo_gain * ($amperes - i(vsense_n))\n"
    append text "Bservo_p servo_p 0 V = [expr {$vdd - 0.7}] - $input_unit_servo_gain * ($amperes - i(vsense_p))\n"
    append text "Lservo_n servo_n gate 1k\n"
    append text "Lservo_p servo_p gate_p 1k\n\n"

    if {$gate_n_line ne "" || $gate_p_line ne "" || $gate_c_line ne ""} {
        append text "* GATE RESISTANCES\n" $gate_n_line $gate_p_line $gate_c_line "\n"
    }

    append text "* DEVICES\n"
    append text "xmn drain_n $gate_n source_n 0 sky130_fd_pr__nfet_01v8 $device m=$mn_fingers\n"
    append text "xmc out $gate_c drain_n 0 sky130_fd_pr__nfet_01v8 $device m=$mc_fingers\n"
    append text "xmp out $gate_p source_p vdd sky130_fd_pr__pfet_01v8 $device m=$mp_fingers\n"
    append text ".ends $cell\n"
    return $text
}

proc rfc::input_unit_write {path params {cell dut}} {
    set text [rfc::input_unit_netlist $params $cell]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# OPERATING POINT
# ngspice names of the unit's bias figures when it is instance INSTANCE of the bench
proc rfc::input_unit_operating {{instance xdut}} {
    return [dict create \
        mn_current_ma "1e3 * i(v.$instance.vsense_n)" \
        mp_current_ma "1e3 * i(v.$instance.vsense_p)" \
        gate_n_v "v($instance.gate)" \
        gate_p_v "v($instance.gate_p)"]
}
