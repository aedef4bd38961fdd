# ==============================================================================
# model_fit.tcl  Core parts and fits for the model's parameters
# ==============================================================================

namespace eval model_fit {}

# dict getdef arrived in Tcl 8.7
proc model_fit::value_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------
# Returns a dict: c1 and c2 hold the MIM units (their parameter words),
# resistors the res_high_po elements (nodes, then the rest), and wiring the
# summed extracted capacitance of each net.
proc model_fit::core_parts {text} {
    set core {}
    set inside 0
    foreach line [split [regsub -all {\n\s*\+} $text " "] "\n"] {
        if {[regexp -nocase {^\.subckt\s+biquad_core\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside} {
            lappend core $line
        }
    }
    if {[llength $core] == 0} {
        error "no biquad_core subcircuit"
    }

    set c1 {}
    set c2 {}
    set resistors {}
    set wiring {}
    foreach line $core {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {[string match c* $first]} {
            set value [lindex $words 3]
            if {![string is double -strict $value] || $value < 0} {
                error "unread capacitor value in '$line'"
            }
            foreach net [lrange $words 1 2] {
                dict set wiring $net [expr {[value_or $wiring $net 0.0] + $value}]
            }
        } elseif {[string match x* $first] && [string match -nocase *cap_mim_m3_1* $line]} {
            set nodes [lrange $words 1 2]
            if {$nodes eq {a vag}} {
                lappend c1 [lrange $words 3 end]
            } elseif {$nodes eq {b lead}} {
                lappend c2 [lrange $words 3 end]
            }
        } elseif {[string match x* $first] && [string match -nocase *res_high_po* $line]} {
            lappend resistors [lrange $words 1 end]
        }
    }
    if {[llength $c1] == 0 || [llength $c2] == 0} {
        error "no C1 or C2 units (a to vag, b to lead)"
    }
    return [dict create c1 $c1 c2 $c2 resistors $resistors wiring $wiring]
}

# Resistor elements reached from the start nets, through nets other than
# the return and the supplies
proc model_fit::network {resistors starts} {
    set seen $starts
    set queue $starts
    set elements {}
    set used {}
    while {[llength $queue] > 0} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set index 0
        foreach element $resistors {
            lassign $element first second
            if {($first eq $net || $second eq $net) && $index ni $used} {
                lappend used $index
                lappend elements $element
                foreach other [list $first $second] {
                    if {$other ni $seen && $other ni {vag vss vdd}} {
                        lappend seen $other
                        lappend queue $other
                    }
                }
            }
            incr index
        }
    }
    return $elements
}

# Summed capacitance of some nets
proc model_fit::wiring {parts nets} {
    set sum 0.0
    foreach net $nets {
        set sum [expr {$sum + [value_or [dict get $parts wiring] $net 0.0]}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# OTA1 through its degeneration
# ------------------------------------------------------------------------------
# 1/gm1 = 1/(ratio gm2) + rs is a line in 1/gm2, fitted by least squares.
# Returns {ratio rs}.
proc model_fit::degeneration {gm1 gm2} {
    if {[llength $gm1] != [llength $gm2] || [llength $gm1] < 2} {
        error "degeneration fit needs two or more pairs of gm1 and gm2"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach g1 $gm1 g2 $gm2 {
        if {![string is double -strict $g1] || ![string is double -strict $g2] || $g1 <= 0 || $g2 <= 0} {
            error "degeneration fit: gm '$g1' or '$g2' is not a positive number"
        }
        set x [expr {1.0 / $g2}]
        set y [expr {1.0 / $g1}]
        incr n
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "degeneration fit: gm2 does not vary"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    if {$slope <= 0} {
        error "degeneration fit: gm1 does not rise with gm2"
    }
    set rs [expr {($sy - $slope * $sx) / $n}]
    if {$rs < 0} {
        error "degeneration fit: negative rs"
    }
    return [list [expr {1.0 / $slope}] $rs]
}

# ------------------------------------------------------------------------------
# Complex numbers as {re im}
# ------------------------------------------------------------------------------
proc model_fit::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc model_fit::angle {z} {
    lassign $z re im
    return [expr {atan2($im, $re)}]
}

proc model_fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model_fit::one_minus {z} {
    lassign $z re im
    return [list [expr {1.0 - $re}] [expr {-$im}]]
}

# Phase by which the high-frequency phasor lags the low-frequency one, in
# radians, folded into -pi to pi
proc model_fit::lag {low high} {
    set pi 3.14159265358979
    set angle [expr {[angle $low] - [angle $high]}]
    while {$angle > $pi} {
        set angle [expr {$angle - 2 * $pi}]
    }
    while {$angle < -$pi} {
        set angle [expr {$angle + 2 * $pi}]
    }
    return $angle
}
