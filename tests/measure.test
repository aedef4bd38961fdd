# ==============================================================================
# measure.test  The post-step command as testbenches call it
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synthetic.tcl]
set script [file join $here .. scripts measure.tcl]
set cases [file join $here cases]
set scratch [file join [pwd] build tests measure]

proc run {args} {
    set ::env(SIGNOFF_DIR) $::scratch
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $code $output
}

proc figures {output} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

set times [synthetic::grid 14e-6 2e-9]
synthetic::write_table [file join $scratch ring.txt] {time v(out_bp)} \
    [list $times [synthetic::bandpass_step $times 2.05e6 4.2 1e-6 2e-6 3e-6]]
synthetic::write_table [file join $scratch tone.txt] {time v(out_bp)} \
    [list $times [synthetic::tone $times 2e6 1e-6 {0.03 0.04}]]
synthetic::write_table [file join $scratch steps.txt] {time v(vag) v(a)} \
    [list $times [synthetic::settling $times 0.9 0.1e-6 1e-6] [synthetic::settling $times 0.9 0.5e-6 1e-6]]

test measure-1.1 {ring-down figures, f0 error against the target} -body {
    lassign [run ringdown ring.txt v(out_bp) 3e-6 2e6] code output
    set figures [figures $output]
    list $code [format %.2f [dict get $figures f0_error_pct]] [format %.1f [dict get $figures q]]
} -result {0 2.50 4.2}

test measure-1.2 {f0 error is a magnitude on either side of the target} -body {
    lassign [run ringdown ring.txt v(out_bp) 3e-6 2.1e6] code output
    format %.2f [dict get [figures $output] f0_error_pct]
} -result 2.38

test measure-1.3 {THD figure} -body {
    lassign [run thd tone.txt v(out_bp) 2e-6 2e6 8] code output
    list $code [format %.2f [dict get [figures $output] thd_pct]]
} -result {0 5.00}

test measure-1.4 {settling time is the slower signal's} -body {
    lassign [run settle steps.txt 1e-6 v(vag):0.9e-3 v(a):0.9e-3] code output
    expr {abs([dict get [figures $output] settle_us] - 0.5 * log(1000.0)) < 0.01}
} -result 1

test measure-1.5 {locked: done, code inside the range, f0 within two steps} -setup {
    synthetic::write_lines [file join $scratch state.txt] {{code 16} {done 1}}
} -body {
    lassign [run calibration ring.txt v(out_bp) 3e-6 2e6 state.txt 19] code output
    set figures [figures $output]
    list $code [format %.3f [dict get $figures step_pct]] [dict get $figures locked] \
        [format %.2f [dict get $figures f0_error_pct]]
} -result {0 1.429 1 2.50}

test measure-1.6 {f0 beyond two steps is not locked} -setup {
    synthetic::write_lines [file join $scratch state.txt] {{code 16} {done 1}}
} -body {
    lassign [run calibration ring.txt v(out_bp) 3e-6 1.9e6 state.txt 19] code output
    list $code [dict get [figures $output] locked]
} -result {0 0}

test measure-1.7 {the ends of the code range and a low done are not locked} -body {
    set result {}
    foreach state {{{code 0} {done 1}} {{code 63} {done 1}} {{code 16} {done 0.2}} {{code 1} {done 1}}} {
        synthetic::write_lines [file join $::scratch state.txt] $state
        lassign [run calibration ring.txt v(out_bp) 3e-6 2e6 state.txt 19] code output
        lappend result [dict get [figures $output] locked]
    }
    set result
} -result {0 0 0 1}

test measure-2.1 {a missing table fails and prints no figure} -body {
    lassign [run ringdown no_such_table.txt v(out_bp) 3e-6 2e6] code output
    list $code [dict size [figures $output]]
} -result {1 0}

test measure-2.2 {a garbled table fails and prints no figure} -body {
    lassign [run thd [file join $::cases garbled_number.txt] v(out) 0 2e6 1] code output
    list $code [dict size [figures $output]]
} -result {1 0}

test measure-2.3 {a missing vector fails} -body {
    lassign [run ringdown ring.txt v(out_lp) 3e-6 2e6] code output
    list $code [string match *no\ vector* $output]
} -result {1 1}

test measure-2.4 {a wrong argument count fails} -body {
    lindex [run thd tone.txt v(out_bp) 2e-6 2e6] 0
} -result 1

test measure-2.5 {a tolerance that is not a number fails} -body {
    lindex [run settle steps.txt 1e-6 v(vag):tight] 0
} -result 1

test measure-2.6 {a state without its code fails and prints no figure} -setup {
    synthetic::write_lines [file join $scratch state.txt] {{done 1}}
} -body {
    lassign [run calibration ring.txt v(out_bp) 3e-6 2e6 state.txt 19] code output
    list $code [dict size [figures $output]]
} -result {1 0}

test measure-2.7 {a code that is no 6-bit code fails} -setup {
    synthetic::write_lines [file join $scratch state.txt] {{code 16.5} {done 1}}
} -body {
    lindex [run calibration ring.txt v(out_bp) 3e-6 2e6 state.txt 19] 0
} -result 1

test measure-2.8 {a garbled state line fails} -body {
    lindex [run calibration ring.txt v(out_bp) 3e-6 2e6 [file join $::cases garbled_state.txt] 19] 0
} -result 1

cleanupTests
