# ==============================================================================
# all.tcl  Runs every measurement test and lists the misses
# ==============================================================================
# A failing case named in tests/misses stays in the run and is printed as a
# listed miss. Any other failure makes the run fail.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tests tcltest.log]
file mkdir [file dirname $log]
file delete $log

tcltest::configure -testdir $here -file *.test -singleproc 1 -outfile $log -errfile $log
tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

set listed {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
    }
    close $channel
}

set names {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
    lappend names $name
}
set names [lsort -unique $names]

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped failures]} {
    puts "no tcltest summary found"
    puts "0 passed, 1 failed"
    exit 1
}

set unlisted {}
foreach name $names {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
if {$failures != [llength $names]} {
    lappend unlisted "(failures not matched to names)"
}
foreach {- file} [regexp -all -inline -line {^Test file error: (.*)$} $text] {
    lappend unlisted "(test file error: $file)"
}

puts "tcltest: $passed passed, $failures failed"
if {[llength $unlisted] > 0 || $total == 0} {
    puts "unlisted failures: $unlisted"
    exit 1
}
