# ==============================================================================
# ringdown.test  Pole frequency and Q from synthetic biquads
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts ringdown.tcl]
source [file join $here synthetic.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc ring {f0 q gain offset start {stop 12e-6} {step 2e-9}} {
    set times [synthetic::grid $stop $step]
    set values [synthetic::bandpass_step $times $f0 $q $gain $offset $start]
    ringdown::measure $times $values $start
}

# ------------------------------------------------------------------------------
# Known poles
# ------------------------------------------------------------------------------
test ringdown-1.1 {f0 and Q of the nominal filter} -body {
    set result [ring 2.0e6 4.0 1e-6 0.0 1e-6]
    list [within [dict get $result f0] 2.0e6 0.002] [within [dict get $result q] 4.0 0.02]
} -result {1 1}

test ringdown-1.2 {half the frequency and twice the Q are told apart} -body {
    set result [ring 1.0e6 8.0 1e-6 0.0 1e-6 30e-6]
    list [within [dict get $result f0] 1.0e6 0.002] [within [dict get $result q] 8.0 0.02]
} -result {1 1}

test ringdown-1.3 {a constant offset does not move f0 or Q} -body {
    set result [ring 2.0e6 4.0 1e-6 3e-6 1e-6]
    list [within [dict get $result f0] 2.0e6 0.002] [within [dict get $result q] 4.0 0.02]
} -result {1 1}

test ringdown-1.4 {an inverted ring gives the same pole} -body {
    set result [ring 2.0e6 4.0 -1e-6 0.0 1e-6]
    list [within [dict get $result f0] 2.0e6 0.002] [within [dict get $result q] 4.0 0.02]
} -result {1 1}

test ringdown-1.5 {lowest and highest Q of the limits} -body {
    set low [ring 2.06e6 3.4 1e-6 0.0 1e-6]
    set high [ring 1.94e6 4.6 1e-6 0.0 1e-6]
    list [within [dict get $low f0] 2.06e6 0.002] [within [dict get $low q] 3.4 0.02] \
         [within [dict get $high f0] 1.94e6 0.002] [within [dict get $high q] 4.6 0.02]
} -result {1 1 1 1}

test ringdown-1.6 {a 1 % error in f0 is resolved} -body {
    set result [ring 2.02e6 4.0 1e-6 0.0 1e-6]
    expr {abs([dict get $result f0] - 2.02e6) < 0.2 * 0.02e6}
} -result 1

# ------------------------------------------------------------------------------
# Start time
# ------------------------------------------------------------------------------
test ringdown-2.1 {what comes before the start is ignored} -body {
    set times [synthetic::grid 14e-6 2e-9]
    set early [synthetic::tone $times 5.0e6 2e-6 {}]
    set ring [synthetic::bandpass_step $times 2.0e6 4.0 1e-6 0.0 3e-6]
    set values {}
    foreach time $times a $early b $ring {
        lappend values [expr {$time < 3e-6 ? $a : $b}]
    }
    set result [ringdown::measure $times $values 3e-6]
    list [within [dict get $result f0] 2.0e6 0.002] [within [dict get $result q] 4.0 0.02]
} -result {1 1}

test ringdown-2.2 {feedthrough of the edge before the ring is ignored} -body {
    set times [synthetic::grid 12e-6 1e-10]
    set edge [synthetic::tone $times 200e6 0.05e-6 {}]
    set ring [synthetic::bandpass_step $times 2.0e6 4.0 1e-6 0.0 1e-6]
    set values {}
    foreach time $times a $edge b $ring {
        set burst [expr {$time >= 1e-6 && $time < 1.02e-6 ? $a : 0.0}]
        lappend values [expr {$b + $burst}]
    }
    set result [ringdown::measure $times $values 1e-6]
    list [within [dict get $result f0] 2.0e6 0.002] [within [dict get $result q] 4.0 0.02]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test ringdown-3.1 {a flat signal fails} -body {
    set times [synthetic::grid 5e-6 2e-9]
    set values [lrepeat [llength $times] 1.0]
    ringdown::measure $times $values 0
} -returnCodes error -match glob -result {*flat*}

test ringdown-3.2 {an overdamped response has too few extrema} -body {
    ring 2.0e6 0.55 1e-6 0.0 1e-6
} -returnCodes error -match glob -result {*usable extrema*}

test ringdown-3.3 {a growing ring fails} -body {
    set times [synthetic::grid 8e-6 2e-9]
    set values {}
    foreach time $times {
        lappend values [expr {exp($time / 2e-6) * sin(2.0 * acos(-1) * 2e6 * $time)}]
    }
    ringdown::measure $times $values 0
} -returnCodes error -match glob -result {*does not decay*}

test ringdown-3.4 {a start after the record fails} -body {
    ringdown::measure {0 1e-9 2e-9} {0 1 0} 5e-9
} -returnCodes error -match glob -result {*too few points*}

cleanupTests
