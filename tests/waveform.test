# ==============================================================================
# waveform.test  Reading tables and resampling
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here synthetic.tcl]
set cases [file join $here cases]
set scratch [file join [pwd] build tests]

test waveform-1.1 {a table reads back by vector name} -body {
    set path [synthetic::write_table [file join $::scratch table.txt] {time v(a) v(b)} \
        {{0 1e-9 2e-9} {1 2 3} {-1 -2 -3}}]
    set table [waveform::read $path]
    list [dict get $table names] [waveform::column $table v(b)]
} -result {{time v(a) v(b)} {-1.000000000000e+00 -2.000000000000e+00 -3.000000000000e+00}}

test waveform-1.2 {resampling is linear between points} -body {
    waveform::resample {0 1 3} {0 10 30} 0 3 3
} -result {0.0 10.0 20.0}

test waveform-2.1 {a missing table fails} -body {
    waveform::read [file join $::cases no_such_table.txt]
} -returnCodes error -match glob -result {*cannot read*}

test waveform-2.2 {a field that is not a number fails} -body {
    waveform::read [file join $::cases garbled_number.txt]
} -returnCodes error -match glob -result {*is not a number*}

test waveform-2.3 {a row with an extra field fails} -body {
    waveform::read [file join $::cases garbled_columns.txt]
} -returnCodes error -match glob -result {*fields*}

test waveform-2.4 {a table with no header fails} -body {
    waveform::read [file join $::cases no_header.txt]
} -returnCodes error -match glob -result {*header*}

test waveform-2.5 {time that runs backwards fails} -body {
    waveform::read [file join $::cases time_backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test waveform-2.6 {an empty or one-row table fails} -body {
    list [catch {waveform::read [file join $::cases empty.txt]}] \
         [catch {waveform::read [file join $::cases one_row.txt]}]
} -result {1 1}

test waveform-2.7 {an unknown vector fails} -body {
    set table [waveform::read [file join $::scratch table.txt]]
    waveform::column $table v(c)
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
