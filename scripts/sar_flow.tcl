#!/usr/bin/env tclsh
# ==============================================================================
# sar_flow.tcl  Place and route of the calibration controller
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set work   [file join $root build sar_flow work]
set design sky130hd/biquad_sar/base

proc fail {message} {
    puts stderr "sar_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing [file tail $path]" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One flow target, with its output in its own log
proc flow_target {name args} {
    global env config work
    set log [file join $work $name.log]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts stderr [join [lrange $lines end-19 end] \n]
        fail "make $args failed, see $log"
    }
    return $log
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }

# The flow's stages don't depend on config.mk, so every run starts empty to
# avoid reusing a stage built under older settings.
file delete -force $work
file mkdir $work
cd $work

flow_target flow finish

# The lvs target is left out. KLayout can't read the platform CDL, where
# conb_1 is drawn as resistors with no value.
flow_target drc drc

set timing_log [flow_target timing run RUN_SCRIPT=[file join $root flow final_timing.tcl] \
    RUN_LOG_NAME_STEM=7_corners]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# The corners are timed on the flow's final SDC, so its derates are checked
# there and not taken on trust.
set sdc [read_text [file join $work results $design 6_final.sdc]]
foreach {side factor} {early 0.95 late 1.05} {
    if {![regexp -line "^\\s*set_timing_derate -$side (\[0-9.\]+)" $sdc -> value] || $value != $factor} {
        fail "6_final.sdc has no $side derate of $factor"
    }
}

set corners {}
foreach line [split [read_text $timing_log] \n] {
    if {[regexp {^corner (\S+) setup (\S+) hold (\S+)$} $line -> corner setup hold]} {
        # OpenSTA gives a huge slack where no path is timed.
        foreach value [list $setup $hold] {
            if {![regexp {^-?[0-9]+\.[0-9]+$} $value] || abs($value) > 1e6} {
                fail "slack '$value' at the $corner corner is not from a timed path"
            }
        }
        if {[dict exists $corners $corner]} {
            fail "the $corner corner is timed twice in $timing_log"
        }
        dict set corners $corner [list $setup $hold]
    }
}
foreach corner {slow fast} {
    if {![dict exists $corners $corner]} { fail "no slack for the $corner corner in $timing_log" }
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
set metrics [read_text [file join $work logs $design 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} $metrics -> routing]} {
    fail "5_2_route.json has no count of detailedroute__route__drc_errors"
}

set checks [string trim [read_text [file join $work reports $design 6_drc_count.rpt]]]
if {![string is digit -strict $checks]} { fail "6_drc_count.rpt holds '$checks', not a count" }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set setup_slacks {}
set hold_slacks {}
dict for {corner slacks} $corners {
    lassign $slacks setup hold
    puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]
    lappend setup_slacks $setup
    lappend hold_slacks $hold
}
puts "routing violations $routing, DRC violations $checks"

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup_slacks]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold_slacks]]
# Counts are read as decimal, even with a leading zero
puts [format "violations = %d" [expr {[scan $routing %d] + [scan $checks %d]}]]
