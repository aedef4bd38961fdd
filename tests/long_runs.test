# ==============================================================================
# long_runs.test  Reading, judging and kick measure of the long runs
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts long_runs.tcl]
source $script
set cases [file join $here cases long_runs]
set scratch [file join [pwd] build tests long_runs]
file delete -force $scratch
file mkdir $scratch

# The cases keep their logs as .txt because the repository ignores *.log files.
set logs [file join $scratch logs]
proc copy_tree {from to} {
    file mkdir $to
    foreach path [glob -nocomplain -directory $from *] {
        set name [file tail $path]
        if {[file isdirectory $path]} {
            copy_tree $path [file join $to $name]
        } elseif {[file extension $name] eq ".txt"} {
            file copy $path [file join $to [file rootname $name].log]
        } else {
            file copy $path [file join $to $name]
        }
    }
}
copy_tree [file join $cases logs] $logs

set long_config [file join $cases long.toml]
set signoff_config [file join $cases signoff.toml]
set long_rows [long_runs::rows $long_config]
set corners [long_runs::corners $long_config]
set signoff_rows [long_runs::rows $signoff_config]
set plan [long_runs::plan {mismatch 10 offset 200}]
set records [long_runs::collect $logs $plan]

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

proc values_file {name text} {
    set path [file join $::scratch $name]
    write_text $path "row,where,value,unit,netlist\n$text"
    return $path
}

# The case of one run from a judge's cases
proc case_of {cases name} {
    foreach case $cases {
        if {$name in [lindex $case 0]} {
            return $case
        }
    }
    error "no case for $name"
}

# ------------------------------------------------------------------------------
# spec/values.csv
# ------------------------------------------------------------------------------
test long_runs-1.1 {a values file gives its figures by place} -body {
    set path [values_file known.csv [join {
        "drift_f0,tt_m40 code=22.0,2.0,MHz,schematic"
        "drift_f0,tt_105 code=22.0,1.926,MHz,schematic"
        "drift_f0_error,tt_105 code=22.0,3.7,%,schematic"
        "drift_q,tt_105 code=22.0,3.91,,schematic"
        "drift_code,tt_105 code=22.0,22.0,,schematic"
        "other_row,tt,5,,schematic"
    } \n]\n]
    long_runs::figures [long_runs::read_values $path] $::long_rows
} -result {{tt_m40 {}} {f0_mhz 2.0} {tt_105 {}} {f0_mhz 1.926 f0_error_pct 3.7 q 3.91 code_pins 22.0}}

test long_runs-1.2 {samples and statistics keep their own places} -body {
    set path [values_file samples.csv [join {
        "f0_mismatch,tt sample 2,3.4,%,schematic"
        "f0_cal,tt,0.9,%,schematic"
        "lp_offset,\"tt, sigma of 3 samples\",0.25,uA,schematic"
    } \n]\n]
    long_runs::figures [long_runs::read_values $path] $::signoff_rows
} -result {{tt 2} {f0_error_pct 3.4} {tt {}} {f0_error_pct 0.9} {tt {sigma of 3 samples}} {lp_offset_ua 0.25}}

test long_runs-1.3 {a missing values file fails} -body {
    long_runs::read_values [file join $::scratch none.csv]
} -returnCodes error -result {no spec/values.csv}

test long_runs-1.4 {a value that is no number fails with its line} -body {
    long_runs::read_values [values_file words.csv "kick_ratio,tt,0.05,,schematic\nkick_mv,tt,3.2 mV,,schematic\n"]
} -returnCodes error -result {spec/values.csv line 3 is garbled: kick_mv,tt,3.2 mV,,schematic}

test long_runs-1.5 {a line with a field too few fails} -body {
    long_runs::read_values [values_file short.csv "kick_ratio,tt,0.05,schematic\n"]
} -returnCodes error -result {spec/values.csv line 2 is garbled: kick_ratio,tt,0.05,schematic}

test long_runs-1.6 {a file without the header fails} -body {
    set path [file join $::scratch header.csv]
    write_text $path "kick_ratio,tt,0.05,,schematic\n"
    long_runs::read_values $path
} -returnCodes error -result {spec/values.csv has no header row,where,value,unit,netlist}

test long_runs-1.7 {one figure with two values at one place fails} -body {
    set path [values_file twice.csv "f0_cal,tt,0.9,%,schematic\nf0_mismatch,tt,1.2,%,schematic\n"]
    long_runs::figures [long_runs::read_values $path] $::signoff_rows
} -returnCodes error -result {spec/values.csv gives f0_error_pct at tt twice}

test long_runs-1.8 {places as signoff writes them} -body {
    list [long_runs::place "tt"] [long_runs::place "tt_105 code=22.0 sample 7"] \
        [long_runs::place "tt, sigma of 200 samples"]
} -result {{tt {}} {tt_105 7} {tt {sigma of 200 samples}}}

test long_runs-1.9 {a garbled place fails} -body {
    long_runs::place "tt sample seven"
} -returnCodes error -result {place 'tt sample seven' is not CORNER ?NAME=VALUE ...? ?sample N?}

test long_runs-1.10 {rows of an included file are read} -body {
    lsort [dict keys $::signoff_rows]
} -result {f0_cal f0_mismatch lp_offset q_cal q_mismatch}

# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------
test long_runs-2.1 {a run without a log is not run} -body {
    dict get $::records kick_cold_rclow state
} -result {not run}

test long_runs-2.2 {a log without its exit line stopped} -body {
    list [dict get $::records kick_slow state] [dict get $::records kick_slow reason]
} -result {failed {it stopped before its end}}

test long_runs-2.3 {a crash keeps signoff's message as its reason} -body {
    list [dict get $::records en_drop_hot_lowv state] [dict get $::records en_drop_hot_lowv reason]
} -result {ended {ngspice: exit code -11; see build/long_runs/en_drop_hot_lowv/spec/en_drop/hot_lowv/run.log}}

test long_runs-2.4 {a run not started names its reason} -body {
    set path [file join $::scratch notstarted.log]
    write_text $path "long_runs: commit 1a2b3c4\nlong_runs: command signoff sim x\nlong_runs: not started: drift_cal_tt_m40 gave no code\n"
    file mkdir [file join $::scratch single]
    file copy -force $path [file join $::scratch single drift_tt_m40.log]
    set record [long_runs::load [file join $::scratch single] drift_tt_m40]
    list [dict get $record state] [dict get $record reason]
} -result {failed {not started, drift_cal_tt_m40 gave no code}}

test long_runs-2.5 {the commit and the command come from the log} -body {
    list [dict get $::records vag_still commit] [dict get $::records vag_still command] \
        [long_runs::samples_of [dict get $::records mismatch_tt]]
} -result [list 1a2b3c4 "signoff sim tests/cases/long_runs/long.toml vag_step --corner tt --samples 0\
    -j 1 --at host_step=0 --out build/long_runs/vag_still" 2]

test long_runs-2.6 {the core view comes from the cells of the run} -body {
    list [long_runs::core_view [dict get $::records en_drop_tt]] \
        [long_runs::core_view [dict get $::records kick_fast]]
} -result {{extracted layout} {}}

test long_runs-2.7 {a held run takes the code of its calibration run} -body {
    long_runs::carried_code $::logs drift_cal_tt_m40 $::long_rows
} -result 22

test long_runs-2.8 {a held run without a calibration result is not started} -body {
    long_runs::carried_code $::logs kick_slow $::long_rows
} -returnCodes error -result {kick_slow has no result (failed it stopped before its end)}

test long_runs-2.9 {a run that left no values names signoff's exit and last line} -body {
    set folder [file join $::scratch refused]
    file mkdir $folder
    write_text [file join $folder offset_200.log] [join {
        "long_runs: commit 1a2b3c4"
        "long_runs: command signoff sim signoff/biquad.toml offset --corner tt --samples 2 -j 1"
        "SIGNOFF ERROR: signoff/biquad.toml: unknown key spec.limit"
        "long_runs: exit 2"
    } \n]\n
    dict get [long_runs::load $folder offset_200] reason
} -result {no spec/values.csv, signoff exited 2 after 'SIGNOFF ERROR: signoff/biquad.toml: unknown key spec.limit'}

# ------------------------------------------------------------------------------
# Judges
# ------------------------------------------------------------------------------
test long_runs-3.1 {a clean drop of en is met with its figures} -body {
    lrange [case_of [long_runs::judge_en_drop $::records $::long_rows] en_drop_tt] 1 2
} -result {{en_drop_tt tt yes 28.99 22 0.94 yes} {met met}}

test long_runs-3.2 {a crashed run fails with its reason, not a blank} -body {
    lrange [case_of [long_runs::judge_en_drop $::records $::long_rows] en_drop_hot_lowv] 1 2
} -result {{en_drop_hot_lowv hot_lowv failed failed failed failed failed} {failed {failed: en_drop_hot_lowv: no restarted at hot_lowv, ngspice: exit code -11; see build/long_runs/en_drop_hot_lowv/spec/en_drop/hot_lowv/run.log}}}

test long_runs-3.3 {a held code that signoff met on both rows is met, with its figures} -body {
    lrange [case_of [long_runs::judge_drift $::records $::long_rows $::corners] drift_tt_m40] 1 2
} -result {{{typical, 1.80 V, typical R and C} {-40 C} 22 yes 0.11 1.49 2.63 3.99 3.95 3.91} {met met}}

test long_runs-3.4 {a held code that signoff missed on a row is missed, with signoff's worst value} -body {
    lrange [case_of [long_runs::judge_drift $::records $::long_rows $::corners] drift_tt_105] 1 2
} -result {{{typical, 1.80 V, typical R and C} {105 C} 25 yes 3.91 1.99 0.06 3.66 3.64 3.62} {missed {missed: drift_f0_error 3.91 % (at most 3) at tt_m40 code=25.0}}}

test long_runs-3.5 {kicks: met, missed, garbled, stopped and not run} -body {
    set cases [long_runs::judge_kick $::records $::long_rows]
    list [lindex [case_of $cases kick_fast] 2 1] [lindex [case_of $cases kick_hot_lowv] 2 1] \
        [lindex [case_of $cases kick_tt] 2 1] [lindex [case_of $cases kick_slow] 2 1] \
        [lindex [case_of $cases kick_cold_rclow] 2 1]
} -result {met {missed: ratio above 0.07} {failed: kick_tt: spec/values.csv line 3 is garbled: kick_mv,tt,3.2 mV,,schematic} {failed: kick_slow: it stopped before its end} {not run}}

test long_runs-3.6 {a code one step apart meets the vag step} -body {
    lrange [lindex [long_runs::judge_vag_step $::records $::long_rows] 0] 1 2
} -result {{23 22 +1 19.6 0.1 yes} {met met}}

test long_runs-3.7 {a code two steps apart misses it, in either direction} -body {
    set results {}
    foreach {step still} {24 22 20 22} {
        set changed $::records
        dict set changed vag_step records [list [list vag_code tt $step "" schematic] \
            {vag_seen tt 19.6 mV schematic} {vag_locked tt 1.0 "" schematic}]
        dict set changed vag_still records [list [list vag_code "tt host_step=0.0" $still "" schematic] \
            {vag_seen "tt host_step=0.0" 0.1 mV schematic} {vag_locked "tt host_step=0.0" 1.0 "" schematic}]
        lappend results [lindex [long_runs::judge_vag_step $changed $::long_rows] 0 2 1]
    }
    set results
} -result {{missed: the step moved the code by 2} {missed: the step moved the code by -2}}

test long_runs-3.8 {mismatch picks the worst sample in either order and counts those outside} -body {
    set cases [long_runs::judge_mismatch $::records $::signoff_rows]
    list [lindex [case_of $cases mismatch_tt] 1] [lindex [case_of $cases mismatch_fast] 1] \
        [lindex [case_of $cases mismatch_tt] 2 1]
} -result {{mismatch_tt tt 2 22 {21 to 23} 0.90 3.40 3.90 4.70 {3.80 to 4.70} 2} {mismatch_fast fast 2 22 {21 to 23} 0.90 3.40 3.90 4.70 {3.80 to 4.70} 2} {missed: 2 of 2 samples outside}}

test long_runs-3.9 {a sample without its code fails the corner} -body {
    lindex [case_of [long_runs::judge_mismatch $::records $::signoff_rows] mismatch_slow] 2 1
} -result {failed: mismatch_slow: no single line code = NUMBER in the logs of slow sample 2}

test long_runs-3.10 {worst Q is the farthest from the middle, in either order} -body {
    list [long_runs::worst_q {3.9 4.5 3.6} 3.4 4.6] [long_runs::worst_q {3.6 4.5 3.9} 3.4 4.6] \
        [long_runs::worst_q {4.1 3.5} 3.4 4.6] [long_runs::worst_q {3.5 4.1} 3.4 4.6]
} -result {4.5 4.5 3.5 3.5}

test long_runs-3.11 {offset mean and sigma over the samples' own logs} -body {
    lindex [long_runs::judge_offset $::records $::signoff_rows] 0 1
} -result {offset_200 3 +0.067 0.252}

test long_runs-3.12 {a sigma that disagrees with signoff's fails} -body {
    set changed $::records
    dict set changed offset_200 records {{lp_offset {tt, sigma of 3 samples} 0.5 uA schematic}}
    lindex [long_runs::judge_offset $changed $::signoff_rows] 0 2 1
} -result {failed: offset_200: the sigma of the samples' logs, 0.251661 uA, is not signoff's 0.5 uA}

test long_runs-3.13 {statistics with a known answer} -body {
    lassign [long_runs::statistics {1 2 3 4}] mean sigma
    list $mean [format %.6f $sigma]
} -result {2.5 1.290994}

test long_runs-3.14 {a pair of runs on different cells fails, the same cells pass} -body {
    set folder [file join $::scratch cells]
    foreach {name core} {calibrated "R1 a b 1k" held "R1 a b 2k" again "R1 a b 1k"} {
        file mkdir [file join $folder $name spec bench tt]
        write_text [file join $folder $name spec bench tt cells.spice] \
            ".subckt biquad_core a b\n$core\n.ends biquad_core\n.subckt biquad_mux a\n.ends biquad_mux\n"
        dict set pair $name [dict create folder [file join $folder $name]]
    }
    list [catch {long_runs::same_cells $pair {calibrated held}} message] $message \
        [catch {long_runs::same_cells $pair {calibrated again}}]
} -result {1 {held simulated another biquad_core than calibrated} 0}

test long_runs-3.15 {a held run whose log lacks a row line fails} -body {
    lindex [case_of [long_runs::judge_drift $::records $::long_rows $::corners] drift_ss_rchigh_m40] 2
} -result {failed {failed: drift_ss_rchigh_m40: signoff printed no line for row drift_q}}

test long_runs-3.16 {a held code other than the calibrated one fails} -body {
    lrange [case_of [long_runs::judge_drift $::records $::long_rows $::corners] drift_ss_rclow_m40] 1 2
} -result {{{slow, 1.62 V, low R and C} {-40 C} failed failed failed failed failed failed failed failed} {failed {failed: drift_ss_rclow_m40 held code 17, but drift_cal_ss_rclow_m40 ended at 18}}}

test long_runs-3.17 {a calibration that did not lock fails, though signoff judged the held run} -body {
    lrange [case_of [long_runs::judge_drift $::records $::long_rows $::corners] drift_ff_rclow_105] 1 2
} -result {{{fast, 1.98 V, low R and C} {105 C} 63 no 7.45 5.51 3.55 4.15 4.18 4.21} {failed {failed: the calibration at fast did not lock, so the held code is not a calibrated one}}}

test long_runs-3.18 {held runs without their logs are not run} -body {
    set cases [long_runs::judge_drift $::records $::long_rows $::corners]
    list [llength $cases] [lrange [case_of $cases drift_ss_rchigh_105] 1 2]
} -result {8 {{{slow, 1.62 V, high R and C} {105 C} -- -- -- -- -- -- -- --} {{not run} {not run}}}}

test long_runs-3.19 {signoff's row lines: met, missed, not measured, no limit, twice and garbled} -body {
    set record [long_runs::load $::logs drift_tt_105]
    set results [list [long_runs::row_verdict $record drift_q] [long_runs::row_verdict $record drift_f0_error]]
    foreach line {
        "row drift_q, met: 3.9 (at least 3.4, at most 4.6) at tt code=22.0"
        "row drift_q, not measured: ngspice: exit code -11"
        "row drift_q, measured on the schematic: 3.9 (no limit) at tt code=22.0"
        "row drift_q, met on the schematic: 3.9 (at least 3.4, at most 4.6) at tt\nrow drift_q, met on the schematic: 3.8"
        "row drift_q, judged: 3.9"
    } {
        set record [dict create verdicts [dict get [long_runs::parse_log $line] verdicts]]
        if {[catch {long_runs::row_verdict $record drift_q} result]} {
            set result "error: $result"
        }
        lappend results $result
    }
    join $results \n
} -result {met {3.6237 (at least 3.4, at most 4.6) at tt_105 code=25.0}
missed {3.91 % (at most 3) at tt_m40 code=25.0}
met {3.9 (at least 3.4, at most 4.6) at tt code=22.0}
error: row drift_q not measured: ngspice: exit code -11
error: signoff judged row drift_q without a limit
error: signoff printed 2 lines for row drift_q
error: the line of row drift_q is garbled: row drift_q, judged: 3.9}

test long_runs-3.20 {a drift corner away from its column's temperature fails} -body {
    set moved $::corners
    dict set moved ss_1v62_27_rclow temp 25
    long_runs::judge_drift $::records $::long_rows $moved
} -returnCodes error -result {long_runs: corner ss_1v62_27_rclow is not at 27 C, the temperature of its drift column}

# ------------------------------------------------------------------------------
# Plan and commands
# ------------------------------------------------------------------------------
test long_runs-4.1 {a group stands for its runs, in the plan's order} -body {
    long_runs::select drift,vag_still $::plan
} -result {drift_cal_tt_m40 drift_cal_tt_105 drift_cal_ss_rchigh_m40 drift_cal_ss_rchigh_105\
    drift_cal_ss_rclow_m40 drift_cal_ss_rclow_105 drift_cal_ff_rclow_m40 drift_cal_ff_rclow_105 vag_still\
    drift_tt_m40 drift_tt_105 drift_ss_rchigh_m40 drift_ss_rchigh_105 drift_ss_rclow_m40 drift_ss_rclow_105\
    drift_ff_rclow_m40 drift_ff_rclow_105}

test long_runs-4.2 {an unknown run fails} -body {
    long_runs::select en_drop_ff $::plan
} -returnCodes error -result {long_runs: no run or group 'en_drop_ff'}

test long_runs-4.3 {commands of held runs, a calibration run and a sample run} -body {
    foreach run $::plan {
        set by_name([dict get $run name]) $run
    }
    join [list [long_runs::command $by_name(drift_tt_105) build/long_runs 25] \
        [long_runs::command $by_name(drift_ss_rclow_m40) build/long_runs 18] \
        [long_runs::command $by_name(drift_cal_ff_rclow_105) build/long_runs] \
        [long_runs::command $by_name(mismatch_slow) build/long_runs]] \n
} -result {signoff sim long_runs/biquad_long.toml drift --corner tt_105,tt_m40,tt --samples 0 -j 1 --at code=25 --out build/long_runs/drift_tt_105
signoff sim long_runs/biquad_long.toml drift --corner cold_rclow,ss_1v62_27_rclow,ss_1v62_105_rclow --samples 0 -j 1 --at code=18 --out build/long_runs/drift_ss_rclow_m40
signoff sim long_runs/biquad_long.toml calibrate --corner fast --samples 0 -j 1 --out build/long_runs/drift_cal_ff_rclow_105
signoff sim signoff/biquad.toml calibrate --corner slow --samples 10 -j 4 --out build/long_runs/mismatch_slow}

test long_runs-4.4 {a proof sample count reaches both sample paths} -body {
    set counts {}
    foreach run [long_runs::plan {mismatch 2 offset 2}] {
        if {[dict get $run samples] > 0} {
            lappend counts [dict get $run name] [dict get $run samples]
        }
    }
    set counts
} -result {mismatch_tt 2 mismatch_slow 2 mismatch_fast 2 mismatch_hot_lowv 2 mismatch_cold_rclow 2 offset_200 2}

test long_runs-4.5 {the full set counts its runs by group, each held run after its calibration} -body {
    set groups {}
    set order {}
    foreach run $::plan {
        dict incr groups [dict get $run group]
        lappend order [dict get $run name]
    }
    set late {}
    foreach run $::plan {
        set source [dict get $run source]
        if {$source ne "" && [lsearch $order $source] > [lsearch $order [dict get $run name]]} {
            lappend late [dict get $run name]
        }
    }
    list [llength $::plan] $groups $late
} -result {31 {mismatch 5 offset 1 en_drop 2 drift 16 vag_step 2 kick 5} {}}

# ------------------------------------------------------------------------------
# Generated document
# ------------------------------------------------------------------------------
test long_runs-5.1 {misses and failures set the exit status after the page is written} -body {
    set output [file join $::scratch long_runs.rst]
    set code [catch {exec tclsh $::script -collect -logs $::logs -output $output \
        -config $::long_config -signoff $::signoff_config} message]
    list $code [file exists $output] [lindex [split $message \n] 0]
} -result [list 1 1 "long_runs: [file join $scratch long_runs.rst] written, 4 cases missed, 7 failed"]

test long_runs-5.2 {the page names its generator and its make target first} -body {
    lrange [split [read_text [file join $::scratch long_runs.rst]] \n] 0 1
} -result {{.. Generated by scripts/long_runs.tcl through `make long-runs`.} {.. Do not edit by hand, because the next run writes it again.}}

test long_runs-5.3 {proof runs with fewer samples are named at the head} -body {
    set text [read_text [file join $::scratch long_runs.rst]]
    set head [string range $text 0 [string first "2 Enable" $text]]
    regsub -all {\s+} $head " " head
    string match "*Proof runs with fewer samples than the full run, which show that the path\
        works and judge only the samples that they ran: mismatch_tt (2 of 10 samples),\
        mismatch_slow (2 of 10 samples), mismatch_fast (2 of 10 samples) and offset_200 (3 of 200\
        samples).*" $head
} -result 1

test long_runs-5.4 {every case has a verdict and every run a commit and command} -body {
    set text [read_text [file join $::scratch long_runs.rst]]
    list [regexp -line {^en_drop_hot_lowv  hot_lowv .* failed: en_drop_hot_lowv: no restarted} $text] \
        [regexp -line {^drift_cal_tt_m40 +1a2b3c4 +\S.*``signoff sim tests/cases/long_runs/long.toml calibrate --corner tt_m40 } $text] \
        [regexp -line {^kick_cold_rclow +not run} $text]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Kick measure on a synthetic latch input
# ------------------------------------------------------------------------------
# Rising edges of clk_ref at 250 ns and every 500 ns after, a 64 mV sine at
# 2 MHz through zero at each rising edge (phase 0), and at edge k a kick of
# the given size in mV, a Gaussian 3 ns wide at 15 ns after the edge. The
# outputs split 10 ns after each rising edge, the way the kick goes. From the
# falling edge at switch on, the sine has the second amplitude.
proc synthetic {kicks args} {
    array set option {phase 0.0 amplitudes {0.064 0.064} switch 1.0 split 1}
    array set option $args
    set period 500e-9
    set step 0.5e-9
    set names {time v(clk_ref) v(inp) v(inn) v(outp) v(outn)}
    set table [dict create names $names]
    set count [expr {int(round(([llength $kicks] + 0.5) * $period / $step))}]
    set omega [expr {2 * acos(-1) / $period}]
    foreach name $names {
        set column($name) {}
    }
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set local [expr {$time - 250e-9}]
        set edge [expr {int(floor($local / $period))}]
        set since [expr {$local - $edge * $period}]
        if {$edge < 0} {
            set clock 0.0
        } elseif {$since < 1e-9} {
            set clock [expr {1.8 * $since / 1e-9}]
        } elseif {$since < 250e-9} {
            set clock 1.8
        } elseif {$since < 251e-9} {
            set clock [expr {1.8 * (251e-9 - $since) / 1e-9}]
        } else {
            set clock 0.0
        }
        set amplitude [lindex $option(amplitudes) [expr {$time >= $option(switch)}]]
        set value [expr {$amplitude * sin($omega * $local + $option(phase))}]
        set outp 1.8
        set outn 1.8
        if {$edge >= 0 && $edge < [llength $kicks]} {
            set kick [expr {[lindex $kicks $edge] * 1e-3}]
            set value [expr {$value + $kick * exp(-0.5 * (($since - 15e-9) / 3e-9) ** 2)}]
            if {$option(split) && $since >= 10e-9 && $since < 250e-9} {
                if {$kick >= 0} { set outn 0.3 } else { set outp 0.3 }
            }
        }
        foreach name $names item [list $time $clock [expr {0.9 + $value / 2}] \
                [expr {0.9 - $value / 2}] $outp $outn] {
            lappend column($name) $item
        }
    }
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Figures of the kick measure, each as "ok" when within its tolerance of the
# expected value, or as the value found
proc kick_check {table expected {start 0.5e-6} {stop 2.5e-6}} {
    set result [long_runs::kick $table $start $stop]
    set scales {kick 1e3 kick_time 1e9 signal 1e3 ratio 1 fit_error 1e3 along 1 edges 1}
    set checks {}
    foreach {name value tolerance} $expected {
        set found [expr {[dict get $result $name] * [dict get $scales $name]}]
        lappend checks $name [expr {abs($found - $value) <= $tolerance ? "ok" : $found}]
    }
    return $checks
}

test long_runs-6.1 {kick, its delay, the signal and the ratio of a known input} -body {
    kick_check [synthetic {10 20 8 16 12}] {kick 20 0.5 kick_time 15 0.5 signal 64 0.5 ratio 0.3125 0.01
        fit_error 0.75 0.75 along 4 0 edges 4 0}
} -result {kick ok kick_time ok signal ok ratio ok fit_error ok along ok edges ok}

test long_runs-6.2 {the worst kick is found in either order} -body {
    list [kick_check [synthetic {5 8 20 8 5}] {kick 20 0.5}] [kick_check [synthetic {5 20 8 8 5}] {kick 20 0.5}] \
        [kick_check [synthetic {5 8 8 20 5}] {kick 20 0.5}]
} -result {{kick ok} {kick ok} {kick ok}}

test long_runs-6.3 {a kick against the sine's slope and away from its zero} -body {
    kick_check [synthetic {-10 -20 -8 -16 -12} phase 1.0] {kick 20 0.5 kick_time 15 0.5 signal 64 0.5
        along 4 0}
} -result {kick ok kick_time ok signal ok along ok}

test long_runs-6.4 {the least signal is found in either order} -body {
    list [kick_check [synthetic {5 5 5 5 5} amplitudes {0.064 0.048} switch 1.5e-6] {signal 48 0.5}] \
        [kick_check [synthetic {5 5 5 5 5} amplitudes {0.048 0.064} switch 1.5e-6] {signal 48 0.5}]
} -result {{signal ok} {signal ok}}

test long_runs-6.5 {a kick against the decision is not counted along} -body {
    set table [synthetic {10 20 8 16 12}]
    dict set table v(outp) [dict get $table v(outn)]
    dict set table v(outn) [lrepeat [llength [dict get $table v(outp)]] 1.8]
    kick_check $table {along 0 0}
} -result {along ok}

test long_runs-6.6 {outputs that never split fail} -body {
    kick_check [synthetic {10 20 8 16 12} split 0] {}
} -returnCodes error -match glob -result {kick: the latch outputs did not split within 40 ns of the edge at *}

test long_runs-6.7 {a window with one edge fails} -body {
    kick_check [synthetic {10 20 8 16 12}] {} 0.5e-6 1.0e-6
} -returnCodes error -result {kick: fewer than two rising edges of clk_ref between 0.5e-6 and 1.0e-6}

test long_runs-6.8 {the post step prints the figures of a known table} -body {
    set table [synthetic {10 20 8 16 12}]
    set lines [list [join [dict get $table names] " "]]
    set names [dict get $table names]
    foreach time [dict get $table time] clock [dict get $table v(clk_ref)] plus [dict get $table v(inp)] \
            minus [dict get $table v(inn)] outp [dict get $table v(outp)] outn [dict get $table v(outn)] {
        lappend lines "$time $clock $plus $minus $outp $outn"
    }
    set path [file join $::scratch latch.txt]
    write_text $path [join $lines \n]\n
    set output [exec tclsh $::script kick $path 0.5e-6 2.5e-6]
    list [regexp -line {^kick_mv = (19\.\d+|20\.\d+)$} $output] [regexp -line {^along = 1$} $output] \
        [regexp -line {^edges = 4$} $output]
} -result {1 1 1}

test long_runs-6.9 {a missing table fails the post step} -body {
    catch {exec tclsh $::script kick [file join $::scratch none.txt] 0.5e-6 2.5e-6} message
    string match "waveform: cannot read *none.txt*" $message
} -result 1

test long_runs-6.10 {a garbled table fails the post step} -body {
    set path [file join $::scratch garbled.txt]
    write_text $path "time v(clk_ref) v(inp) v(inn) v(outp) v(outn)\n0 0 0.9 0.9 1.8 1.8\n1e-9 0 0.9 x 1.8 1.8\n"
    catch {exec tclsh $::script kick $path 0 1e-9} message
    string match "waveform: * line 3: 'x' is not a number*" $message
} -result 1

test long_runs-6.11 {a table without the latch outputs fails} -body {
    long_runs::kick [dict create names {time v(clk_ref) v(inp) v(inn)} time {0 1} v(clk_ref) {0 1} \
        v(inp) {0 0} v(inn) {0 0}] 0 1
} -returnCodes error -result {kick: the table needs time, clk_ref, inp, inn, outp and outn, and has 4 columns}

cleanupTests
