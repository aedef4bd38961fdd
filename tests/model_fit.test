# ==============================================================================
# model_fit.test  Core parts and fits of the model bench
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------
test model_fit-1.1 {C1 and C2 units are told apart, continuation lines joined} -body {
    set parts [model_fit::core_parts [read_case model_core.spice]]
    list [llength [dict get $parts c1]] [llength [dict get $parts c2]] [lindex [dict get $parts c2] 0]
} -result {2 1 {sky130_fd_pr__cap_mim_m3_1 l=22.31 w=22.31}}

test model_fit-1.2 {wiring sums both ends of a capacitor and both X nets} -body {
    set parts [model_fit::core_parts [read_case model_core.spice]]
    list [within [model_fit::wiring $parts {a}] 3e-15 1e-9] \
        [within [model_fit::wiring $parts {c}] 1e-15 1e-9] \
        [within [model_fit::wiring $parts {x1 xs1}] 7e-15 1e-9] \
        [model_fit::wiring $parts {x2 xs2}]
} -result {1 1 1 0.0}

test model_fit-1.3 {R1 is followed through its segments to vag, the dummy is left out} -body {
    set parts [model_fit::core_parts [read_case model_core.spice]]
    lmap element [model_fit::network [dict get $parts resistors] {c}] {lrange $element 0 1}
} -result {{c net_1} {net_1 vag}}

test model_fit-1.4 {both parallel lead segments are found} -body {
    set parts [model_fit::core_parts [read_case model_core.spice]]
    llength [model_fit::network [dict get $parts resistors] {lead}]
} -result 2

test model_fit-1.5 {a net with no resistor gives an empty network} -body {
    set parts [model_fit::core_parts [read_case model_core.spice]]
    model_fit::network [dict get $parts resistors] {x2 xs2}
} -result {}

test model_fit-1.6 {a netlist without the core fails} -body {
    model_fit::core_parts "* nothing\n.subckt other a b\n.ends\n"
} -returnCodes error -result {no biquad_core subcircuit}

test model_fit-1.7 {a garbled capacitor value fails} -body {
    model_fit::core_parts [string map {1e-15 1e-1x5} [read_case model_core.spice]]
} -returnCodes error -match glob -result {unread capacitor value in*}

test model_fit-1.8 {a core without C2 units fails} -body {
    model_fit::core_parts [string map {"b lead" "b vag"} [read_case model_core.spice]]
} -returnCodes error -match glob -result {no C1 or C2 units*}

# ------------------------------------------------------------------------------
# OTA1 through its degeneration
# ------------------------------------------------------------------------------
proc degenerated {ratio rs gm2} {
    lmap g $gm2 {expr {$ratio * $g / (1 + $ratio * $g * $rs)}}
}

test model_fit-2.1 {ratio and rs of a degenerated OTA are found} -body {
    set gm2 {250e-6 300e-6 400e-6 500e-6 600e-6}
    lassign [model_fit::degeneration [degenerated 0.19 21e3 $gm2] $gm2] ratio rs
    list [within $ratio 0.19 1e-6] [within $rs 21e3 1e-6]
} -result {1 1}

test model_fit-2.2 {twice the ratio and half the rs are told apart} -body {
    set gm2 {250e-6 300e-6 400e-6 500e-6 600e-6}
    lassign [model_fit::degeneration [degenerated 0.38 10.5e3 $gm2] $gm2] ratio rs
    list [within $ratio 0.38 1e-6] [within $rs 10.5e3 1e-6]
} -result {1 1}

test model_fit-2.3 {the order of the codes does not matter} -body {
    set gm2 {600e-6 250e-6 500e-6 300e-6 400e-6}
    lassign [model_fit::degeneration [degenerated 0.19 21e3 $gm2] $gm2] ratio rs
    list [within $ratio 0.19 1e-6] [within $rs 21e3 1e-6]
} -result {1 1}

test model_fit-2.4 {gm1 swapped with gm2 fails} -body {
    set gm2 {250e-6 300e-6 400e-6 500e-6 600e-6}
    model_fit::degeneration $gm2 [degenerated 0.19 21e3 $gm2]
} -returnCodes error -match glob -result {degeneration fit: negative rs}

test model_fit-2.5 {a garbled gm fails} -body {
    model_fit::degeneration {25e-6 x} {250e-6 300e-6}
} -returnCodes error -match glob -result {degeneration fit: gm*}

test model_fit-2.6 {one code is not enough} -body {
    model_fit::degeneration {25e-6} {250e-6}
} -returnCodes error -match glob -result {degeneration fit needs*}

# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------
test model_fit-3.1 {a lagging phasor gives a positive lag} -body {
    set pi 3.14159265358979
    set low {1.0 0.0}
    set high [list [expr {cos(-0.1)}] [expr {sin(-0.1)}]]
    within [model_fit::lag $low $high] 0.1 1e-9
} -result 1

test model_fit-3.2 {a leading phasor gives a negative lag, across the sign of an OTA} -body {
    set low {-1.0 0.0}
    set high [list [expr {-cos(0.1)}] [expr {-sin(0.1)}]]
    within [model_fit::lag $low $high] -0.1 1e-9
} -result 1

test model_fit-3.3 {division and magnitude} -body {
    set quotient [model_fit::divide {0.0 2.0} {1.0 1.0}]
    list [within [lindex $quotient 0] 1.0 1e-12] [within [lindex $quotient 1] 1.0 1e-12] \
        [within [model_fit::magnitude {3.0 4.0}] 5.0 1e-12]
} -result {1 1 1}

test model_fit-3.4 {division by zero fails} -body {
    model_fit::divide {1.0 0.0} {0.0 0.0}
} -returnCodes error -result {division by zero}

cleanupTests
