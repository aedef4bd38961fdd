# ==============================================================================
# sar_flow.test  Report checks of the controller's flow, on a stand-in
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases sar_flow]
set scratch [file join [pwd] build tests sar_flow]
file delete -force $scratch
file mkdir [file join $scratch scripts]

# The script clears build/sar_flow/work under its own root before it runs the
# flow, so a copy runs from the scratch folder. FLOW_HOME points at a stand-in
# Makefile that hands over the case's reports, and the real flow is never run.
file copy [file join $here .. scripts sar_flow.tcl] [file join $scratch scripts]
set script [file join $scratch scripts sar_flow.tcl]

# Run on the base case with files replaced: name, then case file or "" to drop
proc flow_run {changes {flow_home ""}} {
    set case [file join $::scratch case]
    file delete -force $case
    file copy [file join $::cases base] $case
    foreach {name source} $changes {
        file delete [file join $case $name]
        if {$source ne ""} {
            file copy [file join $::cases $source] [file join $case $name]
        }
    }

    # Under make test, the stand-in flow would print make's directory lines
    set saved [array get ::env FLOW_HOME]
    set outer [array get ::env MAKE*]
    array unset ::env MAKE*
    unset -nocomplain ::env(FLOW_HOME)
    if {$flow_home ne "none"} {
        set ::env(FLOW_HOME) [file join $::cases flow]
    }
    set ::env(SAR_FLOW_CASE) $case
    set code [catch {exec tclsh $::script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    unset -nocomplain ::env(FLOW_HOME) ::env(SAR_FLOW_CASE)
    array set ::env $saved
    array set ::env $outer
    list $code $output
}

proc flow_figures {output} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
test sar_flow-1.1 {worst setup at slow, worst hold at fast, violations summed} -body {
    lassign [flow_run {}] code output
    list $code [flow_figures $output]
} -result {0 {setup_slack_ns 47.9152 hold_slack_ns 0.2369 violations 7}}

test sar_flow-1.2 {worst setup at fast, worst hold at slow} -body {
    lassign [flow_run {7_corners.txt swapped.txt}] code output
    list $code [flow_figures $output]
} -result {0 {setup_slack_ns 47.9152 hold_slack_ns 0.2369 violations 7}}

test sar_flow-1.3 {negative slacks keep their sign} -body {
    lassign [flow_run {7_corners.txt negative.txt}] code output
    list $code [flow_figures $output]
} -result {0 {setup_slack_ns -0.4200 hold_slack_ns -0.0500 violations 7}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test sar_flow-2.1 {no FLOW_HOME fails before the work folder is touched} -setup {
    file delete -force [file join $::scratch build]
} -body {
    lassign [flow_run {} none] code output
    list $code $output [file exists [file join $::scratch build sar_flow work]]
} -result {1 {sar_flow: FLOW_HOME is not set} 0}

test sar_flow-2.2 {a final SDC without the late derate fails} -body {
    lassign [flow_run {6_final.sdc no_late_derate.sdc}] code output
    list $code $output
} -result {1 {sar_flow: 6_final.sdc has no late derate of 1.05}}

test sar_flow-2.3 {an early derate of 0.90 in place of 0.95 fails} -body {
    lassign [flow_run {6_final.sdc early_derate_0p90.sdc}] code output
    list $code $output
} -result {1 {sar_flow: 6_final.sdc has no early derate of 0.95}}

test sar_flow-2.4 {a timing log without the fast corner fails} -body {
    lassign [flow_run {7_corners.txt one_corner.txt}] code output
    list $code [string match {sar_flow: no slack for the fast corner in *timing.log} $output]
} -result {1 1}

test sar_flow-2.5 {a slack that is not a number fails} -body {
    lassign [flow_run {7_corners.txt slack_inf.txt}] code output
    list $code $output
} -result {1 {sar_flow: slack 'inf' at the fast corner is not from a timed path}}

test sar_flow-2.6 {the huge slack of an untimed corner fails} -body {
    lassign [flow_run {7_corners.txt slack_untimed.txt}] code output
    list $code [string match {*at the fast corner is not from a timed path} $output]
} -result {1 1}

test sar_flow-2.7 {a DRC report that holds no count fails} -body {
    lassign [flow_run {6_drc_count.rpt count_word.rpt}] code output
    list $code $output
} -result {1 {sar_flow: 6_drc_count.rpt holds 'no count', not a count}}

test sar_flow-2.8 {a missing DRC report fails} -body {
    lassign [flow_run {6_drc_count.rpt ""}] code output
    list $code $output
} -result {1 {sar_flow: missing 6_drc_count.rpt}}

test sar_flow-2.9 {route metrics without the final count fail} -body {
    lassign [flow_run {5_2_route.json route_no_count.json}] code output
    list $code $output
} -result {1 {sar_flow: 5_2_route.json has no count of detailedroute__route__drc_errors}}

test sar_flow-2.10 {a failing stage stops the run and is named} -body {
    lassign [flow_run {fail_drc stage_failure.txt}] code output
    list $code [string match "Error: DRC deck could not be read\n*\nsar_flow: make drc failed, see *drc.log" $output] \
        [dict size [flow_figures $output]]
} -result {1 1 0}

cleanupTests
