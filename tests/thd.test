# ==============================================================================
# thd.test  Harmonic distortion of synthetic tones
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts thd.tcl]
source [file join $here synthetic.tcl]

set times [synthetic::grid 6e-6 2e-9]

test thd-1.1 {a pure tone has no distortion} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {}]
    expr {[thd::percent $::times $values 2e6 1e-6 8] < 0.01}
} -result 1

test thd-1.2 {second and third harmonics add in quadrature} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {0.02 0.01}]
    expr {abs([thd::percent $::times $values 2e6 1e-6 8] - sqrt(5.0)) < 0.01 * sqrt(5.0)}
} -result 1

test thd-1.3 {a harmonic twice as large reads twice as large} -body {
    set small [synthetic::tone $::times 2e6 1e-6 {0.01}]
    set large [synthetic::tone $::times 2e6 1e-6 {0.02}]
    set ratio [expr {[thd::percent $::times $large 2e6 1e-6 8] / [thd::percent $::times $small 2e6 1e-6 8]}]
    expr {abs($ratio - 2.0) < 0.02}
} -result 1

test thd-1.4 {a DC offset is not distortion} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {0.01} 5e-6]
    expr {abs([thd::percent $::times $values 2e6 1e-6 8] - 1.0) < 0.01}
} -result 1

test thd-1.5 {the tenth harmonic is counted} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {0 0 0 0 0 0 0 0 0.015}]
    expr {abs([thd::percent $::times $values 2e6 1e-6 8] - 1.5) < 0.02 * 1.5}
} -result 1

test thd-2.1 {a window past the record fails} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {}]
    thd::percent $::times $values 2e6 2e-6 10
} -returnCodes error -match glob -result {*outside the data*}

test thd-2.2 {a fractional period count fails} -body {
    set values [synthetic::tone $::times 2e6 1e-6 {}]
    thd::percent $::times $values 2e6 1e-6 7.5
} -returnCodes error -match glob -result {*whole number*}

test thd-2.3 {a record with no tone at the fundamental fails} -body {
    set values [synthetic::tone $::times 4e6 1e-6 {}]
    thd::percent $::times $values 2e6 1e-6 8
} -returnCodes error -match glob -result {*not the largest*}

cleanupTests
