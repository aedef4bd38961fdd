# ==============================================================================
# model_runs.test  Grid, spectrum lines, calibration table and page block
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_runs.tcl]
set cases [file join $here cases long_runs]
set scratch [file join [pwd] build tests model_runs]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Spectrum of 64 bins with lines every 8 bins and floors of 1e-9
proc bins {args} {
    set magnitudes [lrepeat 64 1e-9]
    foreach {bin magnitude} $args {
        lset magnitudes $bin $magnitude
    }
    return $magnitudes
}

# ------------------------------------------------------------------------------
# Output grid
# ------------------------------------------------------------------------------
test model_runs-1.1 {an even grid passes} -body {
    model_runs::uniform {20.0e-6 20.001953125e-6 20.00390625e-6 20.005859375e-6} 1.953125e-9
} -result {}

test model_runs-1.2 {a point off the grid fails with its time} -body {
    model_runs::uniform {20.0e-6 20.001953125e-6 20.0025e-6 20.005859375e-6} 1.953125e-9
} -returnCodes error -match glob -result {*steps by 5.469e-10 s at 20.0025e-6 s*}

test model_runs-1.3 {a single point fails} -body {
    model_runs::uniform {20.0e-6} 1.953125e-9
} -returnCodes error -match glob -result {*fewer than two*}

# ------------------------------------------------------------------------------
# Spectrum lines
# ------------------------------------------------------------------------------
test model_runs-2.1 {harmonics and the highest spur of a known spectrum} -body {
    model_runs::lines [bins 8 1.0 7 0.5 9 0.5 16 1e-3 24 2e-4 37 3e-5] 8 3 2 40
} -result {lines {1.0 1e-3 2e-4} spur_bin 37 spur 3e-5}

test model_runs-2.2 {bins within the guard of a harmonic or of DC are no spur} -body {
    model_runs::lines [bins 8 1.0 1 1e-2 18 1e-3 30 1e-4 36 1e-6] 8 3 2 40
} -result {lines {1.0 1e-9 1e-9} spur_bin 36 spur 1e-6}

test model_runs-2.3 {a spectrum whose largest line is not the fundamental fails} -body {
    model_runs::lines [bins 8 1.0 20 2.0] 8 3 2 40
} -returnCodes error -match glob -result {*not the largest*}

test model_runs-2.4 {a garbled bin fails with its index} -body {
    model_runs::lines [bins 8 1.0 12 nan] 8 3 2 40
} -returnCodes error -match glob -result {*bin 12 holds 'nan'*}

test model_runs-2.5 {a spectrum too short for its range fails} -body {
    model_runs::lines [lrange [bins 8 1.0] 0 30] 8 3 2 40
} -returnCodes error -match glob -result {*31 bins, fewer than 41*}

test model_runs-2.6 {a harmonic above the range fails} -body {
    model_runs::lines [bins 8 1.0] 8 6 2 40
} -returnCodes error -match glob -result {*harmonic 6 of bin 8 lies above bin 40*}

# ------------------------------------------------------------------------------
# Table of sar_bench
# ------------------------------------------------------------------------------
set bench_text [join {
    "target    r3_kohm  right  final  done_us  result"
    "     0     15.349      0      0    28.99  pass"
    "    10     21.063     10     11     none  fail"
    "target 10: final code 11, not the right code 10"
    "target 10: done never rose"
    "failures = 2"
} \n]

test model_runs-3.1 {rows and failures of a known table} -body {
    set table [model_runs::calibration $::bench_text]
    list [dict get $table rows 0] [dict get $table rows 10 done_us] \
        [dict get $table failures 10] [dict get $table complete]
} -result {{r3_kohm 15.349 right 0 final 0 done_us 28.99 result pass} none {{final code 11, not the right code 10} {done never rose}} 1}

test model_runs-3.2 {a table cut short is not complete} -body {
    set table [model_runs::calibration [join [lrange [split $::bench_text \n] 0 1] \n]]
    list [dict keys [dict get $table rows]] [dict get $table complete]
} -result {0 0}

test model_runs-3.3 {a garbled row fails} -body {
    model_runs::calibration [string map {15.349 15,349} $::bench_text]
} -returnCodes error -match glob -result {*garbled calibration line*15,349*}

test model_runs-3.4 {a count of failures that the lines do not match fails} -body {
    model_runs::calibration [string map {"failures = 2" "failures = 3"} $::bench_text]
} -returnCodes error -match glob -result {*counts 3 failures and lists 2*}

test model_runs-3.5 {output without the table fails} -body {
    model_runs::calibration "sar_bench: build/sar/biquad_sar.vvp is missing (make rtl model)"
} -returnCodes error -match glob -result {*has no table*}

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------
test model_runs-4.1 {a clean log passes, warnings included} -body {
    model_runs::check_log "Warning: Interpolated raw file data!\nNo. of Data Rows : 10343\n"
} -result {}

test model_runs-4.2 {an error line fails with the line} -body {
    model_runs::check_log "Circuit: * deck\nError: unknown device type n\n"
} -returnCodes error -result {ngspice said 'Error: unknown device type n'}

test model_runs-4.3 {a step too small fails} -body {
    model_runs::check_log "doAnalyses: TRAN:  Timestep too small; time = 2e-05\n"
} -returnCodes error -match glob -result {*Timestep too small*}

# ------------------------------------------------------------------------------
# Block of the model runs in the page
# ------------------------------------------------------------------------------
set page "Title\n\n7 Last\n\ntext\n"
set block ".. model runs begin\n\n8 Model\n\nold\n.. model runs end"

test model_runs-5.1 {a page without the block gets it at the end} -body {
    long_runs::with_model_block $::page $::block
} -result "Title\n\n7 Last\n\ntext\n\n$block\n"

test model_runs-5.2 {only the block is replaced} -body {
    set text [long_runs::with_model_block $::page $::block]
    long_runs::with_model_block $text [string map {old new} $::block]
} -result "Title\n\n7 Last\n\ntext\n\n[string map {old new} $block]\n"

test model_runs-5.3 {a page with two begin markers fails} -body {
    long_runs::model_block "$::block\n$::block\n"
} -returnCodes error -match glob -result {*broken (2 begin and 2 end markers)*}

test model_runs-5.4 {an end marker ahead of its begin marker fails} -body {
    long_runs::model_block ".. model runs end\ntext\n.. model runs begin\n"
} -returnCodes error -match glob -result {*broken*}

test model_runs-5.5 {long_runs.tcl keeps the block when it writes the page again} -body {
    set output [file join $::scratch long_runs.rst]
    write_text $output "stale sections\n\n$::block\n"
    catch {exec tclsh [file join $::here .. scripts long_runs.tcl] -collect \
        -logs [file join $::scratch none] -output $output \
        -config [file join $::cases long.toml] -signoff [file join $::cases signoff.toml]}
    set text [read_text $output]
    list [string first "stale" $text] [lindex [split $text \n] 0] \
        [string range $text [expr {[string length $text] - [string length $::block] - 1}] end]
} -result [list -1 {.. Generated by scripts/long_runs.tcl through `make long-runs`.} "$block\n"]

cleanupTests
