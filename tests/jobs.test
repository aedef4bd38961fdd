# ==============================================================================
# jobs.test  Background runs and command lines
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts jobs.tcl]

proc wait_for {command} {
    set ::ended {}
    set channel [file tempfile path]
    jobs::launch $command $channel [list apply {{status} {set ::ended $status}}]
    vwait ::ended
    close $channel
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    list $::ended [string trim $text]
}

# ------------------------------------------------------------------------------
# Background runs
# ------------------------------------------------------------------------------
test jobs-1.1 {output reaches the log and a clean exit gives 0} -body {
    wait_for {sh -c "echo first; echo second >&2"}
} -result [list 0 "first\nsecond"]

test jobs-1.2 {the child's exit status is passed on} -body {
    lindex [wait_for {sh -c "exit 3"}] 0
} -result 3

test jobs-1.3 {a command that cannot start fails at once} -body {
    jobs::launch {/nonexistent/command} stdout list
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
test jobs-2.1 {defaults stand, given values replace them, -collect is a flag} -body {
    jobs::options name {-jobs 6 -runs ""} {-collect -runs a,b} usage
} -result {-jobs 6 -runs a,b -collect 1}

test jobs-2.2 {an unknown option fails with the usage} -body {
    jobs::options name {-jobs 6} {-job 3} usage
} -returnCodes error -result usage

test jobs-2.3 {an option without its value fails} -body {
    jobs::options name {-jobs 6 -runs ""} {-runs} usage
} -returnCodes error -result usage

test jobs-2.4 {a job count that is not a positive integer fails} -body {
    list [catch {jobs::options name {-jobs 6} {-jobs 0} usage} zero] $zero \
        [catch {jobs::options name {-jobs 6} {-jobs 2.5} usage} half] $half
} -result {1 {name: the job count must be a positive integer} 1 {name: the job count must be a positive integer}}

cleanupTests
