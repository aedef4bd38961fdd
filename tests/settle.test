# ==============================================================================
# settle.test  Settling time of synthetic steps
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts settle.tcl]
source [file join $here synthetic.tcl]

set times [synthetic::grid 10e-6 1e-9]

test settle-1.1 {first-order step settles at tau ln(final/tolerance)} -body {
    set values [synthetic::settling $::times 1.0 0.2e-6 1e-6]
    set time [settle::time $::times $values 1e-6 1e-3]
    expr {abs($time - 0.2e-6 * log(1000.0)) < 5e-9}
} -result 1

test settle-1.2 {a five times slower step reads five times slower} -body {
    set fast [synthetic::settling $::times 1.0 0.2e-6 1e-6]
    set slow [synthetic::settling $::times 1.0 1.0e-6 1e-6]
    set ratio [expr {[settle::time $::times $slow 1e-6 1e-3] / [settle::time $::times $fast 1e-6 1e-3]}]
    expr {abs($ratio - 5.0) < 0.2}
} -result 1

test settle-1.3 {a falling step settles like a rising one} -body {
    set values [synthetic::settling $::times -0.5 0.2e-6 1e-6]
    set time [settle::time $::times $values 1e-6 0.5e-3]
    expr {abs($time - 0.2e-6 * log(1000.0)) < 5e-9}
} -result 1

test settle-2.1 {the slower signal is the worst, listed first} -body {
    set slow [synthetic::settling $::times 1.0 1.0e-6 1e-6]
    set fast [synthetic::settling $::times 1.0 0.2e-6 1e-6]
    lindex [settle::worst $::times [list slow $slow 1e-3 fast $fast 1e-3] 1e-6] 0
} -result slow

test settle-2.2 {the slower signal is the worst, listed last} -body {
    set slow [synthetic::settling $::times 1.0 1.0e-6 1e-6]
    set fast [synthetic::settling $::times 1.0 0.2e-6 1e-6]
    lindex [settle::worst $::times [list fast $fast 1e-3 slow $slow 1e-3] 1e-6] 0
} -result slow

test settle-3.1 {a ramp still moving at the end fails} -body {
    set values {}
    foreach time $::times { lappend values $time }
    settle::time $::times $values 0 1e-9
} -returnCodes error -match glob -result {*not settled*}

test settle-3.2 {a zero tolerance fails} -body {
    set values [synthetic::settling $::times 1.0 0.2e-6 1e-6]
    settle::time $::times $values 1e-6 0
} -returnCodes error -match glob -result {*positive*}

test settle-3.3 {an empty signal list fails} -body {
    settle::worst $::times {} 0
} -returnCodes error -match glob -result {*no signals*}

cleanupTests
