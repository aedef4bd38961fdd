# ==============================================================================
# sar_bench.test  Procedures of the controller's testbench, without ngspice
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

# The script sets its own global here, so the paths are taken first
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases sar_bench]
set scratch [file join [pwd] build tests sar_bench]
file delete -force $scratch
file mkdir $scratch
source [file join $here .. scripts sar_bench.tcl]

# The bench reads model defaults and built files under its root, so the root
# is moved to the cases to keep the real model out of the known answers.
set sar_bench::root $cases

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Latch signs: 0 up to the flip, 1 above it, then single codes overridden
proc flip_signs {flip {overrides {}}} {
    set signs {}
    for {set code 0} {$code <= 63} {incr code} {
        dict set signs $code [expr {$code > $flip}]
    }
    foreach {code sign} $overrides {
        dict set signs $code $sign
    }
    return $signs
}

# A start with every sign known needs no fixed-code run
proc search_right_code {target signs} {
    set start [dict create target $target signs $signs]
    sar_bench::right_code start
}

set times  {0.0 1.0e-6 2.0e-6 3.0e-6}
set levels {0.1 0.2 0.3 0.4}

# ------------------------------------------------------------------------------
# Value at a time
# ------------------------------------------------------------------------------
test sar_bench-1.1 {between points the earlier point holds} -body {
    list [sar_bench::value_at $::times $::levels 1.5e-6] [sar_bench::value_at $::times $::levels 2.9e-6]
} -result {0.2 0.3}

test sar_bench-1.2 {a time on a point reads that point, ends included} -body {
    list [sar_bench::value_at $::times $::levels 0.0] [sar_bench::value_at $::times $::levels 2.0e-6] \
        [sar_bench::value_at $::times $::levels 3.0e-6]
} -result {0.1 0.3 0.4}

test sar_bench-1.3 {times before and after the table fail} -body {
    list [catch {sar_bench::value_at $::times $::levels -1e-9}] \
        [catch {sar_bench::value_at $::times $::levels 3.1e-6} message] $message
} -result {1 1 {sar_bench: time 3.1e-6 lies outside the table}}

test sar_bench-1.4 {an empty table fails} -body {
    sar_bench::value_at {} {} 9.5e-6
} -returnCodes error -match glob -result {*outside the table*}

test sar_bench-1.5 {a time with a unit attached fails} -body {
    sar_bench::value_at $::times $::levels 1.5us
} -returnCodes error -match glob -result *

test sar_bench-1.6 {values shorter than the times fail} -body {
    sar_bench::value_at $::times {0.1 0.2} 2.5e-6
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# Code from a table row
# ------------------------------------------------------------------------------
test sar_bench-2.1 {bits are weighed from code5 down to code0} -body {
    set table [waveform::read [file join $::cases codes.txt]]
    list [sar_bench::code_at $table 0] [sar_bench::code_at $table 1] [sar_bench::code_at $table end]
} -result {0 38 63}

test sar_bench-2.2 {levels just either side of half the supply} -body {
    set table [waveform::read [file join $::cases codes.txt]]
    sar_bench::code_at $table 2
} -result 41

test sar_bench-2.3 {a missing code column fails} -body {
    set table [waveform::read [file join $::cases codes.txt]]
    sar_bench::code_at [dict remove $table v(code3)] end
} -returnCodes error -match glob -result {*v(code3)*}

test sar_bench-2.4 {a row past the end of the table fails} -body {
    set table [waveform::read [file join $::cases codes.txt]]
    sar_bench::code_at $table 4
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# DAC law, model defaults and the equation's r3
# ------------------------------------------------------------------------------
test sar_bench-3.1 {code 21 gives gm2_21 exactly} -body {
    near [sar_bench::gm2 21] $sar_bench::gm2_21 1e-12
} -result 1

test sar_bench-3.2 {the ends of the range follow ((19 + code) / 40)^0.72} -body {
    list [near [expr {[sar_bench::gm2 0] / $sar_bench::gm2_21}] 0.585086 1e-5] \
        [near [expr {[sar_bench::gm2 63] / $sar_bench::gm2_21}] 1.676729 1e-5]
} -result {1 1}

test sar_bench-3.3 {four times the sum gives 4^0.72 the gm2} -body {
    near [expr {[sar_bench::gm2 61] / [sar_bench::gm2 1]}] 2.713209 1e-5
} -result 1

test sar_bench-3.4 {half codes lie on the law} -body {
    near [expr {[sar_bench::gm2 21.5] / $sar_bench::gm2_21}] 1.008984 1e-5
} -result 1

test sar_bench-3.5 {a code that is not a number fails} -body {
    sar_bench::gm2 x
} -returnCodes error -match glob -result {*non-numeric*}

test sar_bench-3.6 {defaults with and without a scale factor} -body {
    list [near [sar_bench::model_default r1] 80.1e3 1e-12] [near [sar_bench::model_default c1] 10e-12 1e-12] \
        [near [sar_bench::model_default c2] 20e-12 1e-12]
} -result {1 1 1}

test sar_bench-3.7 {r3 = gm2 / ((2 pi 2 MHz)^2 c1 c2)} -body {
    # (2 pi 2 MHz)^2 10 pF 20 pF = 3.158273e-8 S
    list [near [expr {[sar_bench::r3_from_equation 21] * 3.158273e-8}] $sar_bench::gm2_21 1e-6] \
        [near [expr {[sar_bench::r3_from_equation 61] / [sar_bench::r3_from_equation 1]}] 2.713209 1e-5]
} -result {1 1}

test sar_bench-3.8 {a parameter that the model lacks fails} -body {
    sar_bench::model_default c3
} -returnCodes error -result {sar_bench: no default for c3 in veriloga/biquad.va}

test sar_bench-3.9 {a garbled default fails} -body {
    sar_bench::model_default cw_a
} -returnCodes error -match glob -result *

test sar_bench-3.10 {a missing model fails} -setup {
    set sar_bench::root $::scratch
} -body {
    sar_bench::r3_from_equation 21
} -cleanup {
    set sar_bench::root $::cases
} -returnCodes error -match glob -result {*biquad.va*}

# ------------------------------------------------------------------------------
# Figures of an ngspice log
# ------------------------------------------------------------------------------
proc run_folder {case} {
    set folder [file join $::scratch run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $case] [file join $folder run.log]
    return $folder
}

test sar_bench-4.1 {level_mv is read with its sign, apart from the measured level} -body {
    sar_bench::log_figure [run_folder run.txt] level_mv
} -result -9.11924e-01

test sar_bench-4.2 {a figure that the log lacks fails} -body {
    sar_bench::log_figure [run_folder run.txt] gain_db
} -returnCodes error -match glob -result {*no figure gain_db*}

test sar_bench-4.3 {a figure that is not a number fails} -body {
    sar_bench::log_figure [run_folder run_garbled.txt] level_mv
} -returnCodes error -match glob -result {*no figure level_mv*}

test sar_bench-4.4 {a missing log fails} -body {
    sar_bench::log_figure [file join $::scratch no_run] level_mv
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# Right code from the latch's signs
# ------------------------------------------------------------------------------
test sar_bench-5.1 {the highest code reading 0, from targets on both sides of the flip} -setup {
    set sar_bench::failures {}
} -body {
    set result {}
    foreach target {5 36 37 38 58} {
        lappend result [search_right_code $target [flip_signs 37]]
    }
    lappend result [llength $sar_bench::failures]
} -result {37 37 37 37 37 0}

test sar_bench-5.2 {flips at and next to the ends of the range} -setup {
    set sar_bench::failures {}
} -body {
    list [search_right_code 31 [flip_signs 0]] [search_right_code 31 [flip_signs 1]] \
        [search_right_code 5 [flip_signs 62]] [search_right_code 58 [flip_signs 63]] \
        [llength $sar_bench::failures]
} -result {0 1 62 63 0}

test sar_bench-5.3 {signs all 1 end at code 0, signs all 0 at code 63} -setup {
    set sar_bench::failures {}
} -body {
    list [search_right_code 0 [flip_signs -1]] [search_right_code 63 [flip_signs -1]] \
        [search_right_code 0 [flip_signs 63]] [search_right_code 63 [flip_signs 63]] \
        [llength $sar_bench::failures]
} -result {0 0 63 63 0}

test sar_bench-5.4 {a 1 just below the flip is a failure, searched from above} -setup {
    set sar_bench::failures {}
} -body {
    list [search_right_code 58 [flip_signs 37 {36 1}]] $sar_bench::failures
} -result {37 {{target 58: sign not monotonic below the flip: code 36 reads 1}}}

test sar_bench-5.5 {the same signs are a failure above the flip, searched from below} -setup {
    set sar_bench::failures {}
} -body {
    list [search_right_code 5 [flip_signs 37 {36 1}]] $sar_bench::failures
} -result {35 {{target 5: sign not monotonic above the flip: code 37 reads 0}}}

test sar_bench-5.6 {a start without its target fails} -body {
    set start [dict create signs [flip_signs 37]]
    sar_bench::right_code start
} -returnCodes error -match glob -result *

# The sign of code 6 is missing and the start has no folder to run it in
test sar_bench-5.7 {a sign that is neither known nor runnable fails} -body {
    search_right_code 5 [dict remove [flip_signs 37] 6]
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# Failures and arguments
# ------------------------------------------------------------------------------
test sar_bench-6.1 {failures are counted and carry their target} -setup {
    set sar_bench::failures {}
} -body {
    sar_bench::fail 5 "done never rose"
    sar_bench::fail 58 "done high while cal is high"
    list [llength $sar_bench::failures] [lindex $sar_bench::failures end]
} -result {2 {target 58: done high while cal is high}}

test sar_bench-6.2 {an option without its value fails} -body {
    sar_bench::main {-targets}
} -returnCodes error -match glob -result {usage: *}

test sar_bench-6.3 {an unknown option fails} -body {
    sar_bench::main {-target 5}
} -returnCodes error -match glob -result {usage: *}

test sar_bench-6.4 {targets that are no 6-bit code fail} -body {
    set result {}
    foreach targets {64 -1 5,5.5 5,x} {
        lappend result [catch {sar_bench::main [list -targets $targets]} message] \
            [string match {*is not a code from 0 to 63} $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test sar_bench-6.5 {a missing simulation build fails before any run} -body {
    sar_bench::main {-targets 5}
} -returnCodes error -result {sar_bench: build/sar/biquad_sar.vvp is missing (make rtl model)}

# The built files are only checked for, so empty ones stand in for them
test sar_bench-6.6 {a target list with no target fails} -setup {
    set root [file join $::scratch root]
    foreach built {build/sar/biquad_sar.vvp build/veriloga/biquad.osdi} {
        file mkdir [file dirname [file join $root $built]]
        close [open [file join $root $built] w]
    }
    set sar_bench::root $root
} -body {
    sar_bench::main {-targets ,}
} -cleanup {
    set sar_bench::root $::cases
} -returnCodes error -match glob -result * -output *

cleanupTests
