# SMALL-SIGNAL MODEL OF THE LNA CORE
namespace eval rfc::lna {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

# COMPLEX ARITHMETIC
# a complex number is a list {re im}
proc rfc::lna::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc rfc::lna::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}
proc rfc::lna::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc rfc::lna::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0} {
        error "lna model: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc rfc::lna::cabs2 {a} {
    return [expr {double([lindex $a 0]) ** 2 + double([lindex $a 1]) ** 2}]
}
proc rfc::lna::cabs {a} {
    return [expr {sqrt([cabs2 $a])}]
}

# LINEAR SOLVE
# Gaussian elimination with partial pivoting on a complex matrix (list of rows)
proc rfc::lna::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [cabs2 [lindex $matrix $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [cabs2 [lindex $matrix $i $k]]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0} {
            error "lna model: singular nodal matrix at column $k"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] $diagonal]
            if {[cabs2 $factor] == 0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [csub [lindex $vector $i] [cmul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $n {0 0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}

# NETWORK
# Elements: {r|c|y A B value} a resistor, capacitor or admittance between nodes, {g OUT
# IN CP CN value} a current value * (v(CP) - v(CN)) from OUT into IN through the element
# (it leaves node OUT), {t OUT IN CP CN value} the same with j omega value, a
# transcapacitance, and {noise A B psd name} a noise current between A and B. Node 0 is
# AC ground.
proc rfc::lna::stamp {nodes elements omega} {
    set n [llength $nodes]
    set index [dict create 0 -1]
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    set matrix [lrepeat $n [lrepeat $n {0 0}]]
    foreach element $elements {
        switch -- [lindex $element 0] {
            r - c - y {
                lassign $element kind a b value
                switch -- $kind {
                    r { set y [list [expr {1.0 / $value}] 0] }
                    c { set y [list 0 [expr {$omega * $value}]] }
                    y { set y $value }
                }
                set ia [dict get $index $a]
                set ib [dict get $index $b]
                if {$ia >= 0} { lset matrix $ia $ia [cadd [lindex $matrix $ia $ia] $y] }
                if {$ib >= 0} { lset matrix $ib $ib [cadd [lindex $matrix $ib $ib] $y] }
                if {$ia >= 0 && $ib >= 0} {
                    lset matrix $ia $ib [csub [lindex $matrix $ia $ib] $y]
                    lset matrix $ib $ia [csub [lindex $matrix $ib $ia] $y]
                }
            }
            g - t {
                lassign $element kind out in cp cn value
                set y [expr {$kind eq "g" ? [list $value 0] : [list 0 [expr {$omega * $value}]]}]
                foreach {node sign} [list $out 1 $in -1] {
                    set row [dict get $index $node]
                    if {$row < 0} continue
                    foreach {control csign} [list $cp 1 $cn -1] {
                        set column [dict get $index $control]
                        if {$column < 0} continue
                        set part [list [expr {$sign * $csign * [lindex $y 0]}] [expr {$sign * $csign * [lindex $y 1]}]]
                        lset matrix $row $column [cadd [lindex $matrix $row $column] $part]
                    }
                }
            }
            noise {}
            default { error "lna model: unknown element [lindex $element 0]" }
        }
    }
    return [list $matrix $index]
}

# node voltages for a unit current injected into node A and drawn from node B
proc rfc::lna::inject {matrix index a b} {
    set n [llength $matrix]
    set vector [lrepeat $n {0 0}]
    set ia [dict get $index $a]
    set ib [dict get $index $b]
    if {$ia >= 0} { lset vector $ia {1 0} }
    if {$ib >= 0} { lset vector $ib {-1 0} }
    return [solve $matrix $vector]
}

proc rfc::lna::voltage {voltages index node} {
    set i [dict get $index $node]
    return [expr {$i < 0 ? {0 0} : [lindex $voltages $i]}]
}

proc rfc::lna::transpose {matrix} {
    set n [llength $matrix]
    set out $matrix
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            lset out $i $j [lindex $matrix $j $i]
        }
    }
    return $out
}

# RESPONSE
# Source EMF behind ZS into node IN; output at node OUT. Returns the voltage gain from
# half the EMF, the impedance into IN, F against a 290 K source and each noise source's
# part of F - 1. One solve of the transposed matrix gives the output voltage for a unit
# current between any two nodes, so every noise source costs no further solve.
proc rfc::lna::response {nodes elements frequency zs in out} {
    variable boltzmann
    variable reference_kelvin
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "lna model: frequency $frequency refused, it must be above zero"
    }
    if {[lindex $zs 0] <= 0} {
        error "lna model: source resistance [lindex $zs 0] refused, it must be above zero"
    }
    set omega [expr {2 * acos(-1) * $frequency}]

    lassign [stamp $nodes $elements $omega] matrix index
    set zin [voltage [inject $matrix $index $in 0] $index $in]

    set ys [cdiv {1 0} $zs]
    lappend elements [list y $in 0 $ys]
    lassign [stamp $nodes $elements $omega] matrix index
    set unit [lrepeat [llength $nodes] {0 0}]
    lset unit [dict get $index $out] {1 0}
    set adjoint [solve [transpose $matrix] $unit]
    set transfer [cmul [voltage $adjoint $index $in] $ys]
    set gain [expr {2 * [cabs $transfer]}]

    set source [expr {4 * $boltzmann * $reference_kelvin * [lindex $zs 0] * [cabs2 $transfer]}]
    set shares [dict create]
    set total 0.0
    foreach element $elements {
        if {[lindex $element 0] ne "noise"} continue
        lassign $element kind a b psd name
        set to_out [csub [voltage $adjoint $index $a] [voltage $adjoint $index $b]]
        set part [expr {$psd * [cabs2 $to_out] / $source}]
        if {![dict exists $shares $name]} {
            dict set shares $name 0.0
        }
        dict set shares $name [expr {[dict get $shares $name] + $part}]
        set total [expr {$total + $part}]
    }
    return [dict create gain $gain gain_db [expr {20 * log10($gain)}] zin $zin \
        factor [expr {1 + $total}] nf_db [expr {10 * log10(1 + $total)}] shares $shares]
}

proc rfc::lna::s11_db {zin {z0 50.0}} {
    set gamma [cdiv [csub $zin [list $z0 0]] [cadd $zin [list $z0 0]]]
    return [expr {20 * log10([cabs $gamma])}]
}
