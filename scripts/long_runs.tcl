#!/usr/bin/env tclsh
# ==============================================================================
# long_runs.tcl  Long transistor runs outside CI and their record
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] rst.tcl]
source [file join [file dirname [file normalize [info script]]] jobs.tcl]

package require json
package require csv

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval long_runs {
    variable usage "usage: long_runs.tcl ?-jobs N? ?-runs A,B? ?-samples N? ?-logs DIR?\
        ?-output FILE? ?-config FILE? ?-signoff FILE? ?-collect?\n       long_runs.tcl kick TABLE START STOP"

    variable long_config    long_runs/biquad_long.toml
    variable signoff_config signoff/biquad.toml

    # Sample counts of the full runs
    variable full_samples {mismatch 10 offset 200}

    variable sign_off_corners {tt slow fast hot_lowv cold_rclow}

    # Drift cases, each with its corners at the temperatures below
    variable drift_cases {
        tt        {tt_m40 tt tt_105}
        ss_rchigh {slow ss_1v62_27_rchigh hot_lowv}
        ss_rclow  {cold_rclow ss_1v62_27_rclow ss_1v62_105_rclow}
        ff_rclow  {ff_1v98_m40_rclow ff_1v98_27_rclow fast}
    }
    variable drift_temperatures {-40 27 105}

    # Section 8 of the page comes from scripts/model_runs.tcl between these
    # lines and is kept as it stands.
    variable model_begin ".. model runs begin"
    variable model_end   ".. model runs end"

    variable queue   {}
    variable running 0
    variable done    0
    variable total   0
    variable finished {}
}

proc long_runs::get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc long_runs::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc long_runs::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc long_runs::run {name group config bench corner samples args} {
    dict create name $name group $group config $config bench $bench corner $corner \
        samples $samples at [long_runs::get $args at {}] source [long_runs::get $args source ""]
}

# Held runs of one drift case: suffix, calibration corner and the corners
# of the held code, the calibration corner first
proc long_runs::drift_labels {corners} {
    list m40 [lindex $corners 0] $corners \
        105 [lindex $corners end] [concat [lindex $corners end] [lrange $corners 0 end-1]]
}

# The sample-heavy runs come first, so that JOBS slots stay busy to the end.
proc long_runs::plan {samples} {
    variable long_config
    variable signoff_config
    variable sign_off_corners
    variable drift_cases

    set runs {}
    foreach corner $sign_off_corners {
        lappend runs [long_runs::run mismatch_$corner mismatch $signoff_config calibrate $corner \
            [dict get $samples mismatch]]
    }
    lappend runs [long_runs::run offset_200 offset $signoff_config offset tt [dict get $samples offset]]

    foreach corner {tt hot_lowv} {
        lappend runs [long_runs::run en_drop_$corner en_drop $long_config en_drop $corner 0]
    }
    dict for {case corners} $drift_cases {
        foreach {label corner held} [long_runs::drift_labels $corners] {
            lappend runs [long_runs::run drift_cal_${case}_$label drift $long_config calibrate $corner 0]
        }
    }
    lappend runs [long_runs::run vag_step vag_step $long_config vag_step tt 0]
    lappend runs [long_runs::run vag_still vag_step $long_config vag_step tt 0 at {host_step=0}]
    foreach corner $sign_off_corners {
        lappend runs [long_runs::run kick_$corner kick $long_config kick $corner 0]
    }

    dict for {case corners} $drift_cases {
        foreach {label corner held} [long_runs::drift_labels $corners] {
            lappend runs [long_runs::run drift_${case}_$label drift $long_config drift [join $held ,] 0 \
                source drift_cal_${case}_$label]
        }
    }
    return $runs
}

proc long_runs::command {run logs {code ""}} {
    # A run of mismatch samples spreads them over four threads, since it
    # holds up to 200 simulations.
    set threads [expr {[dict get $run samples] > 0 ? 4 : 1}]
    set command [list signoff sim [dict get $run config] [dict get $run bench] \
        --corner [dict get $run corner] --samples [dict get $run samples] -j $threads]
    foreach item [dict get $run at] {
        lappend command --at $item
    }
    if {[dict get $run source] ne ""} {
        lappend command --at code=$code
    }
    lappend command --out [file join $logs [dict get $run name]]
}

# Runs named in a comma list, where a group stands for all its runs
proc long_runs::select {text runs} {
    set names {}
    foreach run $runs {
        lappend names [dict get $run name]
    }
    if {$text eq ""} {
        return $names
    }
    set chosen {}
    foreach item [split $text ,] {
        set found 0
        foreach run $runs {
            if {$item eq [dict get $run name] || $item eq [dict get $run group]} {
                lappend chosen [dict get $run name]
                set found 1
            }
        }
        if {!$found} {
            error "long_runs: no run or group '$item'"
        }
    }
    set ordered {}
    foreach name $names {
        if {$name in $chosen} {
            lappend ordered $name
        }
    }
    return $ordered
}

# ------------------------------------------------------------------------------
# Configurations and their rows
# ------------------------------------------------------------------------------
# Python's tomllib reads the file and prints it as JSON for tcllib's json.
proc long_runs::read_toml {path} {
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as stream:
    print(json.dumps(tomllib.load(stream)))
}
    if {![file readable $path]} {
        error "long_runs: cannot read $path"
    }
    if {[catch {exec python3 -c $script $path} text]} {
        error "$path: [lindex [split $text \n] end]"
    }
    json::json2dict $text
}

# Rows by name, those of an included file too
proc long_runs::rows {path} {
    set document [long_runs::read_toml $path]
    set rows {}
    if {[dict exists $document include]} {
        set rows [long_runs::rows [dict get $document include]]
    }
    foreach row [long_runs::get $document spec {}] {
        dict set rows [dict get $row name] $row
    }
    return $rows
}

# Corners by name, each as its entry in the configuration
proc long_runs::corners {path} {
    set corners {}
    foreach corner [long_runs::get [long_runs::read_toml $path] corner {}] {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

proc long_runs::limit {rows name key} {
    if {![dict exists $rows $name $key]} {
        error "long_runs: row $name has no $key"
    }
    dict get $rows $name $key
}

# ------------------------------------------------------------------------------
# One run's record: its log here and its spec/values.csv
# ------------------------------------------------------------------------------
proc long_runs::read_values {path} {
    if {![file exists $path]} {
        error "no spec/values.csv"
    }
    set lines [split [string trim [string map {\r ""} [long_runs::read_text $path]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "spec/values.csv has no header row,where,value,unit,netlist"
    }
    set records {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        if {[catch {csv::split $line} fields] || [llength $fields] != 5
                || ![long_runs::number [lindex $fields 2]]} {
            error "spec/values.csv line $index is garbled: $line"
        }
        lappend records $fields
    }
    return $records
}

# A place is CORNER ?NAME=VALUE ...? ?sample N?, or CORNER, STATISTIC of N
# samples. The key of a figure is {corner sample}, where sample is a number,
# a statistic such as "sigma of 200 samples", or empty for the run without
# mismatch.
proc long_runs::place {where} {
    if {[regexp {^(\S+), (\w+ of \d+ samples)$} $where - corner statistic]} {
        return [list $corner $statistic]
    }
    set words [split $where " "]
    set corner [lindex $words 0]
    set sample ""
    set rest [lrange $words 1 end]
    if {[llength $rest] >= 2 && [lindex $rest end-1] eq "sample"} {
        set sample [lindex $rest end]
        set rest [lrange $rest 0 end-2]
    }
    if {$corner eq "" || ($sample ne "" && ![string is integer -strict $sample])} {
        error "place '$where' is not CORNER ?NAME=VALUE ...? ?sample N?"
    }
    foreach word $rest {
        if {![regexp {^\w+=\S+$} $word]} {
            error "place '$where' is not CORNER ?NAME=VALUE ...? ?sample N?"
        }
    }
    list $corner $sample
}

# Figures by place. Only rows that the configuration lists are read, and one
# figure may not take two values at one place.
proc long_runs::figures {records rows} {
    set figures {}
    foreach record $records {
        lassign $record row where value unit netlist
        if {![dict exists $rows $row]} continue
        set figure [lindex [split [dict get $rows $row figure] .] end]
        set key [long_runs::place $where]
        if {[dict exists $figures $key $figure] && [dict get $figures $key $figure] != $value} {
            error "spec/values.csv gives $figure at $where twice"
        }
        dict set figures $key $figure $value
    }
    return $figures
}

proc long_runs::parse_log {text} {
    set log [dict create commit "" command "" exit "" message "" verdicts {}]
    if {[regexp -line {^long_runs: commit (.+)$} $text - commit]} {
        dict set log commit $commit
    }
    if {[regexp -line {^long_runs: command (.+)$} $text - command]} {
        dict set log command $command
    }
    if {[regexp -line {^long_runs: exit (.+)$} $text - status]} {
        dict set log exit $status
    }
    if {[regexp -line {^long_runs: not started: (.+)$} $text - reason]} {
        dict set log exit "not started"
        dict set log message $reason
    } elseif {[regexp -line {^\S+ [^:\n]*: (ngspice: .+|no line .+|post: .+)$} $text - message]} {
        dict set log message $message
    } elseif {[regexp -line {^row \S+, not measured: (.+)$} $text - message]} {
        dict set log message $message
    }

    # Lines of signoff sim on its rows, by row
    set verdicts {}
    foreach {- row line} [regexp -all -inline -line {^row ([^,\s]+), (.*)$} $text] {
        dict lappend verdicts $row $line
    }
    dict set log verdicts $verdicts
    return $log
}

# A record: state (not run, ended, failed), the log's fields, the reason of a
# failure, the rows' records, signoff's row lines and the run folder.
proc long_runs::load {logs name} {
    set record [dict create name $name state "not run" reason "" records {} commit "" command "" \
        verdicts {} folder [file join $logs $name]]
    set path [file join $logs $name.log]
    if {![file exists $path]} {
        return $record
    }
    set text [long_runs::read_text $path]
    set log [long_runs::parse_log $text]
    foreach key {commit command verdicts} {
        dict set record $key [dict get $log $key]
    }
    dict set record state failed
    if {[dict get $log commit] eq "" || [dict get $log command] eq ""} {
        dict set record reason "its log has no commit or command line"
        return $record
    }
    set status [dict get $log exit]
    if {$status eq ""} {
        dict set record reason "it stopped before its end"
        return $record
    }
    if {$status eq "not started"} {
        dict set record reason "not started, [dict get $log message]"
        return $record
    }
    if {[catch {long_runs::read_values [file join $logs $name spec values.csv]} records]} {
        set reason $records
        if {[dict get $log message] ne ""} {
            append reason ", [dict get $log message]"
        } elseif {$status ne "0"} {
            set said [lindex [regexp -all -inline -line {^(?!long_runs: ).*\S.*$} $text] end]
            append reason ", signoff exited $status after '$said'"
        }
        dict set record reason $reason
        return $record
    }
    dict set record records $records
    dict set record state ended
    if {$status ne "0"} {
        dict set record reason "signoff exited $status"
    }
    if {[dict get $log message] ne ""} {
        dict set record reason [dict get $log message]
    }
    return $record
}

proc long_runs::samples_of {record} {
    if {[regexp {\s--samples (\d+)} [dict get $record command] - count]} {
        return $count
    }
    return 0
}

# How biquad_core was simulated, from the cells of the run's first deck
proc long_runs::core_view {record} {
    set paths [lsort [glob -nocomplain -directory [dict get $record folder] spec/*/*/cells.spice]]
    if {[llength $paths] == 0} {
        return ""
    }
    set text [long_runs::read_text [lindex $paths 0]]
    if {[regexp -line {^\* biquad_core, extracted} $text]} {
        return "extracted layout"
    }
    if {[regexp -line -nocase {^\.subckt biquad_core\s} $text]} {
        return schematic
    }
    return ""
}

# Subcircuits of the run's first deck by name
proc long_runs::cells {record} {
    set paths [lsort [glob -nocomplain -directory [dict get $record folder] spec/*/*/cells.spice]]
    set cells {}
    if {[llength $paths] == 0} {
        return $cells
    }
    set name ""
    foreach line [split [long_runs::read_text [lindex $paths 0]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} {
            dict set cells $name ""
        }
        if {$name ne ""} {
            dict append cells $name $line\n
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set name ""
        }
    }
    return $cells
}

# Runs whose figures are compared must have simulated the same cells.
proc long_runs::same_cells {records names} {
    set first [lindex $names 0]
    set reference [long_runs::cells [dict get $records $first]]
    foreach name [lrange $names 1 end] {
        set cells [long_runs::cells [dict get $records $name]]
        set changed {}
        dict for {cell text} $cells {
            if {[dict exists $reference $cell] && [dict get $reference $cell] ne $text} {
                lappend changed $cell
            }
        }
        if {[llength $changed] > 0} {
            error "$name simulated another [join $changed {, }] than $first"
        }
    }
}

# A figure at one place, or an error that names what is missing
proc long_runs::value {figures record corner figure {sample ""}} {
    set key [list $corner $sample]
    if {![dict exists $figures $key $figure]} {
        set where [expr {$sample eq "" ? $corner : "$corner sample $sample"}]
        set reason "no $figure at $where"
        if {[dict get $record reason] ne ""} {
            append reason ", [dict get $record reason]"
        }
        error $reason
    }
    dict get $figures $key $figure
}

# A figure that no row lists, as one run's deck or post step printed it
proc long_runs::printed {record bench where figure} {
    set folder [file join [dict get $record folder] spec $bench [regsub -all {[ =]} $where _]]
    set found {}
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            lappend found {*}[regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)\\s*\$" \
                [long_runs::read_text $path]]
        }
    }
    if {[llength $found] != 2 || ![long_runs::number [lindex $found 1]]} {
        error "no single line $figure = NUMBER in the logs of $where"
    }
    lindex $found 1
}

# Signoff's verdict on a row as it printed it into the run's log, {state
# detail} with state met or missed and the worst value and its place as
# detail. A row without a limit is an error here, because only judged rows
# are asked for.
proc long_runs::row_verdict {record row} {
    set lines [long_runs::get [long_runs::get $record verdicts {}] $row {}]
    if {[llength $lines] == 0} {
        error "signoff printed no line for row $row"
    }
    if {[llength $lines] > 1} {
        error "signoff printed [llength $lines] lines for row $row"
    }
    set line [lindex $lines 0]
    if {[regexp {^not measured: (.*)$} $line - reason]} {
        error "row $row not measured: $reason"
    }
    if {![regexp {^(met|missed|measured)(?: on the schematic)?: ([^;]*[^;\s])} $line - state detail]} {
        error "the line of row $row is garbled: row $row, $line"
    }
    if {$state eq "measured"} {
        error "signoff judged row $row without a limit"
    }
    list $state $detail
}

# ------------------------------------------------------------------------------
# Judging, one group of runs a section
# ------------------------------------------------------------------------------
# Each judge returns cases: a case lists its runs, its table row and its
# verdict, {state text} with state met, missed, failed or not run.
proc long_runs::verdict_text {state {detail ""}} {
    if {$detail eq ""} {
        return [list $state $state]
    }
    list $state "$state: $detail"
}

proc long_runs::missing {records names} {
    foreach name $names {
        if {[dict get $records $name state] eq "not run"} {
            return 1
        }
    }
    return 0
}

proc long_runs::failure {records names} {
    foreach name $names {
        set record [dict get $records $name]
        if {[dict get $record state] eq "failed"} {
            return "$name: [dict get $record reason]"
        }
    }
    return ""
}

proc long_runs::blank {count} {
    lrepeat $count "--"
}

proc long_runs::judge_en_drop {records rows} {
    set cases {}
    foreach corner {tt hot_lowv} {
        set name en_drop_$corner
        set head [list $name $corner]
        if {[long_runs::missing $records $name]} {
            lappend cases [list [list $name] [concat $head [long_runs::blank 5]] {{not run} {not run}}]
            continue
        }
        set failure [long_runs::failure $records $name]
        set record [dict get $records $name]
        if {$failure eq "" && [catch {
            set figures [long_runs::figures [dict get $record records] $rows]
            foreach figure {restarted restart_us code f0_error_pct locked} {
                set $figure [long_runs::value $figures $record $corner $figure]
            }
        } message]} {
            set failure "$name: $message"
        }
        if {$failure ne ""} {
            lappend cases [list [list $name] [concat $head [lrepeat 5 failed]] \
                [long_runs::verdict_text failed $failure]]
            continue
        }

        set misses {}
        if {$restarted < [long_runs::limit $rows en_drop_restarted min]} {
            lappend misses "the calibration did not start again"
        }
        if {$restart_us > [long_runs::limit $rows en_drop_time max]} {
            lappend misses "done came [format %.2f $restart_us] us after the second rise"
        }
        if {$locked < [long_runs::limit $rows en_drop_locked min]} {
            lappend misses "the calibration did not end locked"
        }
        set row [concat $head [list [expr {$restarted >= 1 ? "yes" : "no"}] [format %.2f $restart_us] \
            [format %.0f $code] [format %.2f $f0_error_pct] [expr {$locked >= 1 ? "yes" : "no"}]]]
        set verdict [expr {[llength $misses] == 0 ? [long_runs::verdict_text met] \
            : [long_runs::verdict_text missed [join $misses ", "]]}]
        lappend cases [list [list $name] $row $verdict]
    }
    return $cases
}

# Process, supply and passives of a corner in words
proc long_runs::case_words {corner} {
    set process [dict get $corner process]
    set process [long_runs::get {tt typical ss slow ff fast} $process $process]
    set resistors [long_runs::get $corner res typical]
    set capacitors [long_runs::get $corner cap typical]
    if {$resistors eq $capacitors} {
        set passives "$resistors R and C"
    } else {
        set passives "$resistors R, $capacitors C"
    }
    format "%s, %.2f V, %s" $process [dict get $corner vdd] $passives
}

proc long_runs::drift_corner {corners name temperature} {
    if {![dict exists $corners $name]} {
        error "long_runs: the configuration has no corner $name"
    }
    set corner [dict get $corners $name]
    if {[long_runs::get $corner temp ""] != $temperature} {
        error "long_runs: corner $name is not at $temperature C, the temperature of its drift column"
    }
    return $corner
}

# The figures of a held run are shown, but its verdict is signoff's own on
# the rows drift_f0_error and drift_q.
proc long_runs::judge_drift {records rows corners} {
    variable drift_cases
    variable drift_temperatures
    set cases {}
    dict for {case case_corners} $drift_cases {
        foreach name $case_corners temperature $drift_temperatures {
            long_runs::drift_corner $corners $name $temperature
        }
        set words [long_runs::case_words [dict get $corners [lindex $case_corners 0]]]

        foreach {label corner held_corners} [long_runs::drift_labels $case_corners] {
            set calibration drift_cal_${case}_$label
            set held drift_${case}_$label
            set names [list $calibration $held]
            set head [list $words "[dict get $corners $corner temp] C"]
            if {[long_runs::missing $records $names]} {
                lappend cases [list $names [concat $head [long_runs::blank 8]] {{not run} {not run}}]
                continue
            }
            set failure [long_runs::failure $records $names]
            if {$failure eq "" && [catch {
                set record [dict get $records $calibration]
                set figures [long_runs::figures [dict get $record records] $rows]
                set code [long_runs::value $figures $record $corner code]
                set locked [long_runs::value $figures $record $corner locked]
                set record [dict get $records $held]
                set figures [long_runs::figures [dict get $record records] $rows]
                set pins {}
                set errors {}
                set qs {}
                foreach name $case_corners {
                    lappend pins [long_runs::value $figures $record $name code_pins]
                    lappend errors [format %.2f [long_runs::value $figures $record $name f0_error_pct]]
                    lappend qs [format %.2f [long_runs::value $figures $record $name q]]
                }
                long_runs::same_cells $records $names
            } message]} {
                set failure $message
            }
            if {$failure eq ""} {
                foreach pin $pins {
                    if {$pin != $code} {
                        set failure "$held held code [format %.0f $pin], but $calibration ended at\
                            [format %.0f $code]"
                        break
                    }
                }
            }
            if {$failure ne ""} {
                lappend cases [list $names [concat $head [lrepeat 8 failed]] \
                    [long_runs::verdict_text failed $failure]]
                continue
            }

            set row [concat $head [list [format %.0f $code] [expr {$locked >= 1 ? "yes" : "no"}]] \
                $errors $qs]
            set misses {}
            if {$locked < [long_runs::limit $rows drift_cal_locked min]} {
                set verdict [long_runs::verdict_text failed "the calibration at $corner did not lock,\
                    so the held code is not a calibrated one"]
            } elseif {[catch {
                foreach name {drift_f0_error drift_q} {
                    lassign [long_runs::row_verdict [dict get $records $held] $name] state detail
                    if {$state eq "missed"} {
                        lappend misses "$name $detail"
                    }
                }
            } message]} {
                set verdict [long_runs::verdict_text failed "$held: $message"]
            } elseif {[llength $misses] > 0} {
                set verdict [long_runs::verdict_text missed [join $misses " and "]]
            } else {
                set verdict [long_runs::verdict_text met]
            }
            lappend cases [list $names $row $verdict]
        }
    }
    return $cases
}

proc long_runs::judge_kick {records rows} {
    variable sign_off_corners
    set cases {}
    foreach corner $sign_off_corners {
        set name kick_$corner
        set head [list $name $corner]
        if {[long_runs::missing $records $name]} {
            lappend cases [list [list $name] [concat $head [long_runs::blank 6]] {{not run} {not run}}]
            continue
        }
        set failure [long_runs::failure $records $name]
        set record [dict get $records $name]
        if {$failure eq "" && [catch {
            set figures [long_runs::figures [dict get $record records] $rows]
            foreach figure {kick_mv kick_ns signal_mv ratio fit_error_mv along} {
                set $figure [long_runs::value $figures $record $corner $figure]
            }
        } message]} {
            set failure "$name: $message"
        }
        if {$failure ne ""} {
            lappend cases [list [list $name] [concat $head [lrepeat 6 failed]] \
                [long_runs::verdict_text failed $failure]]
            continue
        }

        set limit [long_runs::limit $rows kick_ratio max]
        set row [concat $head [list [format %.2f $kick_mv] [format %.1f $kick_ns] \
            [format %.1f $signal_mv] [format %.3f $ratio] [format %.2f $fit_error_mv] \
            [format "%.0f %%" [expr {100 * $along}]]]]
        if {$ratio <= $limit} {
            set verdict [long_runs::verdict_text met]
        } else {
            set verdict [long_runs::verdict_text missed "ratio above $limit"]
        }
        lappend cases [list [list $name] $row $verdict]
    }
    return $cases
}

proc long_runs::judge_vag_step {records rows} {
    set names {vag_step vag_still}
    if {[long_runs::missing $records $names]} {
        return [list [list $names [long_runs::blank 6] {{not run} {not run}}]]
    }
    set failure [long_runs::failure $records $names]
    if {$failure eq "" && [catch {
        foreach name $names {
            set record [dict get $records $name]
            set figures [long_runs::figures [dict get $record records] $rows]
            set code_$name [long_runs::value $figures $record tt code]
            set seen_$name [long_runs::value $figures $record tt step_mv]
            set locked_$name [long_runs::value $figures $record tt locked]
        }
        long_runs::same_cells $records $names
    } message]} {
        set failure $message
    }
    if {$failure ne ""} {
        return [list [list $names [lrepeat 6 failed] [long_runs::verdict_text failed $failure]]]
    }

    set difference [expr {int(round($code_vag_step - $code_vag_still))}]
    set shown [format %+d $difference]
    if {$difference == 0} {
        set shown 0
    }
    set row [list [format %.0f $code_vag_step] [format %.0f $code_vag_still] $shown \
        [format %.1f $seen_vag_step] [format %.1f $seen_vag_still] \
        [expr {$locked_vag_step >= 1 && $locked_vag_still >= 1 ? "yes" : "no"}]]
    if {abs($difference) <= 1} {
        set verdict [long_runs::verdict_text met]
    } else {
        set verdict [long_runs::verdict_text missed "the step moved the code by $difference"]
    }
    list [list $names $row $verdict]
}

# Worst f0 error is the largest, worst Q the farthest from the middle of its row.
proc long_runs::worst_q {values low high} {
    set middle [expr {($low + $high) / 2.0}]
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $middle) > abs($worst - $middle)} {
            set worst $value
        }
    }
    return $worst
}

proc long_runs::span {values format} {
    set sorted [lsort -real $values]
    return "[format $format [lindex $sorted 0]] to [format $format [lindex $sorted end]]"
}

proc long_runs::judge_mismatch {records rows} {
    variable sign_off_corners
    set f0_max [long_runs::limit $rows f0_cal max]
    set q_min [long_runs::limit $rows q_cal min]
    set q_max [long_runs::limit $rows q_cal max]
    set cases {}
    foreach corner $sign_off_corners {
        set name mismatch_$corner
        set head [list $name $corner]
        if {[long_runs::missing $records $name]} {
            lappend cases [list [list $name] [concat $head [long_runs::blank 9]] {{not run} {not run}}]
            continue
        }
        set failure [long_runs::failure $records $name]
        set record [dict get $records $name]
        if {$failure eq "" && [catch {
            set count [long_runs::samples_of $record]
            if {$count < 1} {
                error "it ran no sample"
            }
            set figures [long_runs::figures [dict get $record records] $rows]
            set code [format %.0f [long_runs::printed $record calibrate $corner code]]
            set f0 [long_runs::value $figures $record $corner f0_error_pct]
            set q [long_runs::value $figures $record $corner q]
            set codes {}
            set errors {}
            set qs {}
            set outside 0
            for {set sample 1} {$sample <= $count} {incr sample} {
                lappend codes [long_runs::printed $record calibrate "$corner sample $sample" code]
                set error [long_runs::value $figures $record $corner f0_error_pct $sample]
                set quality [long_runs::value $figures $record $corner q $sample]
                lappend errors $error
                lappend qs $quality
                if {$error > $f0_max || $quality < $q_min || $quality > $q_max} {
                    incr outside
                }
            }
        } message]} {
            set failure "$name: $message"
        }
        if {$failure ne ""} {
            lappend cases [list [list $name] [concat $head [lrepeat 9 failed]] \
                [long_runs::verdict_text failed $failure]]
            continue
        }

        set row [concat $head [list $count $code [long_runs::span $codes %.0f] \
            [format %.2f $f0] [format %.2f [tcl::mathfunc::max {*}$errors]] \
            [format %.2f $q] [format %.2f [long_runs::worst_q $qs $q_min $q_max]] \
            [long_runs::span $qs %.2f] $outside]]
        if {$outside == 0} {
            set verdict [long_runs::verdict_text met]
        } else {
            set verdict [long_runs::verdict_text missed "$outside of $count samples outside"]
        }
        lappend cases [list [list $name] $row $verdict]
    }
    return $cases
}

proc long_runs::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    list $mean $sigma
}

# The samples come from their own logs, and the sigma must agree with the one
# that signoff wrote.
proc long_runs::judge_offset {records rows} {
    set name offset_200
    if {[long_runs::missing $records $name]} {
        return [list [list [list $name] [list $name {*}[long_runs::blank 3]] {{not run} {not run}}]]
    }
    set failure [long_runs::failure $records $name]
    set record [dict get $records $name]
    if {$failure eq "" && [catch {
        set count [long_runs::samples_of $record]
        if {$count < 2} {
            error "a sigma needs at least two samples, and it ran $count"
        }
        set figures [long_runs::figures [dict get $record records] $rows]
        set reported [long_runs::value $figures $record tt lp_offset_ua "sigma of $count samples"]
        set values {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend values [long_runs::printed $record offset "tt sample $sample" lp_offset_ua]
        }
        lassign [long_runs::statistics $values] mean sigma
        if {abs($sigma - $reported) > 1e-6 * max(abs($reported), 1e-9)} {
            error "the sigma of the samples' logs, [format %.6g $sigma] uA, is not signoff's\
                [format %.6g $reported] uA"
        }
    } message]} {
        set failure "$name: $message"
    }
    if {$failure ne ""} {
        return [list [list [list $name] [list $name failed failed failed] \
            [long_runs::verdict_text failed $failure]]]
    }

    set limit [long_runs::limit $rows lp_offset max]
    set row [list $name $count [format %+.3f $mean] [format %.3f $sigma]]
    if {$sigma <= $limit} {
        set verdict [long_runs::verdict_text met]
    } else {
        set verdict [long_runs::verdict_text missed "sigma [format %.3f $sigma] uA"]
    }
    list [list [list $name] $row $verdict]
}

# ------------------------------------------------------------------------------
# Generated document
# ------------------------------------------------------------------------------

proc long_runs::heading {text marker} {
    list $text [string repeat $marker [string length $text]] ""
}

# Run, commit, core and command of every run of a section
proc long_runs::run_table {records names} {
    set rows {}
    foreach name $names {
        set record [dict get $records $name]
        if {[dict get $record state] eq "not run"} {
            lappend rows [list $name "not run" "--" "--"]
            continue
        }
        set view [long_runs::core_view $record]
        if {$view eq ""} {
            set view unknown
        }
        lappend rows [list $name [dict get $record commit] $view "``[dict get $record command]``"]
    }
    rst::table {Run Commit biquad_core Command} $rows
}

proc long_runs::series {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc long_runs::section {number title paragraph headings cases records} {
    set lines [long_runs::heading "$number $title" =]
    lappend lines [rst::wrap $paragraph] ""
    set rows {}
    set names {}
    foreach case $cases {
        lassign $case runs row verdict
        lappend rows [concat $row [list [lindex $verdict 1]]]
        lappend names {*}$runs
    }
    lappend lines [rst::wrap "The figures and verdicts are given in the following table."] ""
    lappend lines [rst::table [concat $headings Verdict] $rows] ""
    lappend lines [rst::wrap "The runs behind them are given in the following table, each\
        with its commit, the netlist of biquad_core that it simulated and its command."] ""
    lappend lines [long_runs::run_table $records $names] ""
    join $lines \n
}

proc long_runs::document {records setup full} {
    variable drift_temperatures
    set plan [dict get $setup plan]
    set long_rows [dict get $setup long_rows]
    set signoff_rows [dict get $setup signoff_rows]

    set judged [dict create \
        en_drop  [long_runs::judge_en_drop $records $long_rows] \
        drift    [long_runs::judge_drift $records $long_rows [dict get $setup corners]] \
        kick     [long_runs::judge_kick $records $long_rows] \
        vag_step [long_runs::judge_vag_step $records $long_rows] \
        mismatch [long_runs::judge_mismatch $records $signoff_rows] \
        offset   [long_runs::judge_offset $records $signoff_rows]]

    # Counts and proof runs
    set counts [dict create met 0 missed 0 failed 0 "not run" 0]
    dict for {group cases} $judged {
        foreach case $cases {
            dict incr counts [lindex $case 2 0]
        }
    }
    set proofs {}
    set unrun {}
    foreach run $plan {
        set name [dict get $run name]
        set record [dict get $records $name]
        if {[dict get $record state] eq "not run"} {
            lappend unrun $name
            continue
        }
        set group [dict get $run group]
        if {[dict exists $full $group] && [long_runs::samples_of $record] < [dict get $full $group]} {
            lappend proofs "$name ([long_runs::samples_of $record] of [dict get $full $group] samples)"
        }
    }

    set lines {}
    lappend lines ".. Generated by scripts/long_runs.tcl through \`make long-runs\`."
    lappend lines ".. Do not edit by hand, because the next run writes it again."
    lappend lines ".. Sections 1 to 7 are written by scripts/long_runs.tcl, and section 8,"
    lappend lines ".. between its two markers, by scripts/model_runs.tcl through"
    lappend lines ".. `make model-runs`. Each script keeps the other's part as it stands."
    lappend lines ""
    set title "Long runs on transistors"
    lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    lappend lines {*}[long_runs::heading "1 Runs" =]
    lappend lines [rst::wrap "The whole IP is simulated on transistors through cases too\
        long for CI: a drop of en during calibration, a code held across the temperature\
        range in four process cases, the latch's kick on its own inputs, a step of vag during\
        calibration, and mismatch samples at the corners. This page is generated by scripts/long_runs.tcl,\
        which \`make long-runs\` runs. Each run is one \`signoff sim\` command with its own\
        folder under build/long_runs, and the page is written from the last result of every\
        run there, so a rerun of some runs (RUNS=a,b) leaves the others as they were. The\
        testbenches of sections 2 to 5 are in long_runs/biquad_long.toml, whose leaf cells\
        and drawn core repeat those of signoff/biquad.toml, and sections 6 and 7 run\
        signoff/biquad.toml itself. The other blocks are simulated from their schematics."] ""
    if {[llength $proofs] > 0} {
        lappend lines [rst::wrap "Proof runs with fewer samples than the full run, which\
            show that the path works and judge only the samples that they ran:\
            [long_runs::series $proofs]."] ""
    }
    if {[llength $unrun] > 0} {
        lappend lines [rst::wrap "Not run yet: [long_runs::series $unrun]."] ""
    }
    lappend lines [rst::wrap "Each section judges its cases against its requirement, or\
        takes signoff's verdict on its rows, and the verdicts are counted in the following\
        table. A run that crashed, stopped or printed no figure is a failure, and its reason\
        stands in place of the verdict."] ""
    set count_rows {}
    foreach state {met missed failed {not run}} {
        lappend count_rows [list $state [dict get $counts $state]]
    }
    lappend lines [rst::table {Verdict Cases} $count_rows] ""

    lappend lines [long_runs::section 2 "Enable dropped during calibration" \
        "en rises at 0.76 us, falls at 15.26 us during the calibration and rises again at\
        17.26 us, each time 10 ns after a rising edge of clk_ref. The calibration must start\
        again (cal and done low at 17.2 us, cal high at 19.5 us) and end locked, with done\
        high, a code of 1 to 62 and f0 from the ring-down within two DAC steps. done must\
        rise at most [long_runs::limit $long_rows en_drop_time max] us after the second rise\
        of en." \
        {Run Corner Restarted "Rise to done (us)" Code "f0 error (%)" Locked} \
        [dict get $judged en_drop] $records]

    lassign $drift_temperatures cold middle hot
    set drift_headings {Case "Calibrated at" Code Locked}
    foreach temperature $drift_temperatures {
        lappend drift_headings "Error $temperature C (%)"
    }
    foreach temperature $drift_temperatures {
        lappend drift_headings "Q $temperature C"
    }
    lappend lines [long_runs::section 3 "Temperature drift with the code held" \
        "The calibration runs at $cold C and at $hot C in four cases of process, supply and R\
        and C, and each final code is held on the pins of a fixed-code AC run at $cold,\
        $middle and $hot C in the same case. f0 is the peak of the band-pass output, and Q\
        is f0 over the -3 dB width of that peak. The table gives the f0 error from 2.000 MHz\
        (Error) and Q at each temperature. The verdicts on the rows drift_f0_error (f0 error\
        at most [long_runs::limit $long_rows drift_f0_error max] %) and drift_q (Q from\
        [long_runs::limit $long_rows drift_q min] to [long_runs::limit $long_rows drift_q max])\
        are signoff's own, as it printed them into the log of the held run, and a case is\
        met only when both rows are met. A case fails when either line is missing or not\
        measured, when the code on the pins is not the final code of the calibration, or\
        when the calibration did not lock." \
        $drift_headings [dict get $judged drift] $records]

    lappend lines [long_runs::section 4 "Latch kick" \
        "The whole IP calibrates as in the calibrate testbench, and the differential voltage\
        at the latch inputs (inp less inn, behind the detector load and the coupling network)\
        is read over bits 1 and 0, close to the final code. At each rising edge of clk_ref\
        the input is extrapolated from a cubic fit over the 40 ns before the edge, and the\
        kick is the largest departure from it in the 40 ns after the edge. The same\
        extrapolation 100 ns before each edge, where no edge is near, gives the fit error.\
        The signal is half the peak-to-peak input over the period before the edge, away from\
        the kicks. The ratio is taken edge by edge and the worst is given, as are the delay\
        of the worst kick after its edge and the share of edges whose kick moves the inputs\
        the way that the latch decided. The ratio must be at most\
        [long_runs::limit $long_rows kick_ratio max], the fraction of the signal that the\
        latch offset takes in the f0 budget." \
        {Run Corner "Kick (mV)" "At (ns)" "Signal (mV)" Ratio "Fit error (mV)" "Along decision"} \
        [dict get $judged kick] $records]

    lappend lines [long_runs::section 5 "Analog ground step during calibration" \
        "The host draws current out of the vag pin through 1 kOhm from 12 us on, just ahead\
        of the three samples of bit 4, with a drive 0.37 V below vdd/2 that moved vag by\
        20 mV in a DC sweep at tt. The current is drawn out of the pin, not pushed in,\
        because the buffer sinks little more than its bias current. The same run without\
        the step (host_step=0) gives the reference code. The code with the step must be\
        within one step of the code without it. The step seen is the mean of vag over 12.5\
        to 13.5 us less its mean over 11 to 12 us." \
        {"Code, step" "Code, none" Difference "Seen, step (mV)" "Seen, none (mV)" Locked} \
        [dict get $judged vag_step] $records]

    lappend lines [long_runs::section 6 "Mismatch at the corners" \
        "The calibrate testbench of signoff/biquad.toml runs at each sign-off corner with its\
        mismatch samples. Every sample must hold the rows f0_cal (f0 error at most\
        [long_runs::limit $signoff_rows f0_cal max] %) and q_cal (Q from\
        [long_runs::limit $signoff_rows q_cal min] to [long_runs::limit $signoff_rows q_cal max]),\
        and the count of samples outside either is given. The run without mismatch is given\
        beside the samples. The worst f0 error is the largest, and the worst Q is the one\
        farthest from the middle of its row." \
        {Run Corner Samples Code "Sample codes" "f0 error (%)" "Worst sample (%)" Q "Worst sample Q"\
            "Sample Q" Outside} \
        [dict get $judged mismatch] $records]

    lappend lines [long_runs::section 7 "Low-pass offset over many samples" \
        "The offset testbench of signoff/biquad.toml runs at tt with its mismatch samples.\
        The mean and sigma of lp_offset_ua are taken over the samples (sigma with n - 1),\
        and the sigma must be at most [long_runs::limit $signoff_rows lp_offset max] uA." \
        {Run Samples "Mean (uA)" "Sigma (uA)"} \
        [dict get $judged offset] $records]

    list [string trimright [join $lines \n]]\n [dict get $counts missed] [dict get $counts failed]
}

# ------------------------------------------------------------------------------
# Block of the model runs
# ------------------------------------------------------------------------------
# The block with its markers, or "" for a page without one
proc long_runs::model_block {text} {
    variable model_begin
    variable model_end
    set lines [split $text \n]
    set begin [lsearch -all -exact $lines $model_begin]
    set end [lsearch -all -exact $lines $model_end]
    if {[llength $begin] == 0 && [llength $end] == 0} {
        return ""
    }
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "long_runs: the page's model runs block is broken\
            ([llength $begin] begin and [llength $end] end markers)"
    }
    join [lrange $lines $begin $end] \n
}

# The page with its model runs block replaced, or added at the end
proc long_runs::with_model_block {text block} {
    variable model_begin
    variable model_end
    set old [long_runs::model_block $text]
    if {$block ne "" && [long_runs::model_block $block] ne $block} {
        error "long_runs: a model runs block must run from its begin marker to its end marker"
    }
    if {$old eq ""} {
        if {$block eq ""} {
            return $text
        }
        return "[string trimright $text \n]\n\n$block\n"
    }
    set lines [split $text \n]
    set begin [lsearch -exact $lines $model_begin]
    set end [lsearch -exact $lines $model_end]
    set kept [concat [lrange $lines 0 [expr {$begin - 1}]] [split $block \n] \
        [lrange $lines [expr {$end + 1}] end]]
    join $kept \n
}

# ------------------------------------------------------------------------------
# Runs, a fixed number at a time
# ------------------------------------------------------------------------------
proc long_runs::commit {} {
    if {[catch {exec git rev-parse --short HEAD} hash]} {
        return unknown
    }
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# The code that a held run takes from its calibration run's last result
proc long_runs::carried_code {logs source rows} {
    set record [long_runs::load $logs $source]
    if {[dict get $record state] ne "ended"} {
        error "$source has no result ([dict get $record state]\
            [dict get $record reason])"
    }
    set figures [long_runs::figures [dict get $record records] $rows]
    dict for {key values} $figures {
        if {[lindex $key 1] eq "" && [dict exists $values code]} {
            return [format %.0f [dict get $values code]]
        }
    }
    error "$source gave no code"
}

proc long_runs::start {run logs rows} {
    variable running
    set name [dict get $run name]
    set out [file join $logs $name]
    file mkdir $logs
    file delete -force $out
    set log [open $out.log w]
    puts $log "long_runs: commit [long_runs::commit]"

    set code ""
    if {[dict get $run source] ne ""} {
        if {[catch {long_runs::carried_code $logs [dict get $run source] $rows} code]} {
            puts $log "long_runs: command [long_runs::command $run $logs CODE]"
            puts $log "long_runs: not started: $code"
            close $log
            long_runs::finish $name "not started"
            return
        }
    }
    set command [long_runs::command $run $logs $code]
    puts $log "long_runs: command $command"
    flush $log

    if {[catch {jobs::launch $command $log [list long_runs::ended $log $name]} message]} {
        puts $log "long_runs: exit error: $message"
        close $log
        long_runs::finish $name "error: $message"
        return
    }
    incr running
}

proc long_runs::ended {log name status} {
    variable running
    puts $log "long_runs: exit $status"
    close $log
    incr running -1
    long_runs::finish $name $status
}

proc long_runs::finish {name status} {
    variable done
    variable total
    variable finished
    incr done
    lappend finished $name
    puts "long_runs: $done of $total, $name, exit $status"
    set ::long_runs::wake 1
}

# A held run waits for its calibration run when both are in the batch.
proc long_runs::run_all {plan names logs rows jobs} {
    variable queue
    variable running
    variable done
    variable total
    variable finished

    set queue {}
    foreach run $plan {
        if {[dict get $run name] in $names} {
            lappend queue $run
        }
    }
    set total [llength $queue]
    set done 0
    set finished {}

    while {$done < $total} {
        set waiting {}
        foreach run $queue {
            set source [dict get $run source]
            if {$running < $jobs && ($source eq "" || $source ni $names || $source in $finished)} {
                long_runs::start $run $logs $rows
            } else {
                lappend waiting $run
            }
        }
        set queue $waiting
        if {$done < $total && $running == 0} {
            error "long_runs: [llength $queue] runs wait on runs that are not running"
        }
        if {$done < $total} {
            vwait ::long_runs::wake
        }
    }
}

# ------------------------------------------------------------------------------
# Latch kick, the post step of the kick testbench
# ------------------------------------------------------------------------------
# Least squares by normal equations, small systems only
proc long_runs::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "kick: singular fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Polynomial of the given degree in x = (t - origin) / scale
proc long_runs::polynomial {times values origin scale degree} {
    set size [expr {$degree + 1}]
    if {[llength $times] < 2 * $size} {
        error "kick: [llength $times] points before $origin, too few for a fit"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach time $times value $values {
        set x [expr {($time - $origin) / $scale}]
        set powers {}
        set power 1.0
        for {set i 0} {$i < $size} {incr i} {
            lappend powers $power
            set power [expr {$power * $x}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $powers $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    long_runs::solve $matrix $vector
}

# Largest departure of values from the cubic fitted over the span before the
# anchor, within the window after it: {size time sign}
proc long_runs::departure {times values anchor span gap window} {
    set fit_times {}
    set fit_values {}
    foreach time $times value $values {
        if {$time >= $anchor - $span && $time <= $anchor - $gap} {
            lappend fit_times $time
            lappend fit_values $value
        }
    }
    set coefficients [long_runs::polynomial $fit_times $fit_values $anchor $span 3]
    set largest 0.0
    set at $anchor
    set sign 0
    foreach time $times value $values {
        if {$time < $anchor} continue
        if {$time > $anchor + $window} break
        set x [expr {($time - $anchor) / $span}]
        set trend 0.0
        foreach coefficient [lreverse $coefficients] {
            set trend [expr {$trend * $x + $coefficient}]
        }
        set size [expr {abs($value - $trend)}]
        if {$size > $largest} {
            set largest $size
            set at $time
            set sign [expr {$value > $trend ? 1 : -1}]
        }
    }
    list $largest $at $sign
}

proc long_runs::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($direction > 0 && $previous < $level && $value >= $level)
                || ($direction < 0 && $previous > $level && $value <= $level)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time)
                / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Kick and signal at the latch inputs, edge by edge over [start, stop]. The
# table holds time, clk_ref, inp, inn, outp and outn in that order. The same
# extrapolation 0.2 periods before each edge, where no edge is near, gives
# the error of the method. A kick goes along the decision where it moves
# inp - inn the way that outp - outn ended.
proc long_runs::kick {table start stop} {
    set names [dict get $table names]
    if {[llength $names] != 6} {
        error "kick: the table needs time, clk_ref, inp, inn, outp and outn, and has [llength $names] columns"
    }
    lassign $names time_name clock_name plus_name minus_name outp_name outn_name
    set times [waveform::column $table $time_name]
    set clock [waveform::column $table $clock_name]
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low <= 0} {
        error "kick: clk_ref does not move"
    }
    set level [expr {($low + $high) / 2.0}]
    set supply [expr {$high - $low}]

    set rising {}
    foreach edge [long_runs::crossings $times $clock $level 1] {
        if {$edge >= $start && $edge <= $stop} {
            lappend rising $edge
        }
    }
    if {[llength $rising] < 2} {
        error "kick: fewer than two rising edges of clk_ref between $start and $stop"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set edges [lsort -real [concat [long_runs::crossings $times $clock $level 1] \
        [long_runs::crossings $times $clock $level -1]]]

    set span [expr {0.08 * $period}]
    set gap [expr {0.002 * $period}]
    set window [expr {0.08 * $period}]

    set difference {}
    set split {}
    foreach plus [waveform::column $table $plus_name] minus [waveform::column $table $minus_name] \
            outp [waveform::column $table $outp_name] outn [waveform::column $table $outn_name] {
        lappend difference [expr {$plus - $minus}]
        lappend split [expr {$outp - $outn}]
    }

    set worst [dict create kick 0.0 kick_time 0.0 signal Inf ratio 0.0 fit_error 0.0 along 0]
    foreach edge $rising {
        # Signal, away from the kicks of both edges
        set highest -Inf
        set lowest Inf
        set next 0
        foreach time $times value $difference {
            if {$time < $edge - $period} continue
            if {$time >= $edge} break
            while {$next < [llength $edges] - 1 && [lindex $edges [expr {$next + 1}]] <= $time} {
                incr next
            }
            if {[lindex $edges $next] <= $time && $time - [lindex $edges $next] < $window} continue
            set highest [expr {max($highest, $value)}]
            set lowest [expr {min($lowest, $value)}]
        }
        if {$highest == -Inf} {
            error "kick: no data in the period before the edge at $edge"
        }
        set signal [expr {($highest - $lowest) / 2.0}]
        if {$signal <= 0} {
            error "kick: no signal before the edge at $edge"
        }

        lassign [long_runs::departure $times $difference $edge $span $gap $window] kick kick_time kick_sign
        set quiet [expr {$edge - 0.2 * $period}]
        set fit_error [lindex [long_runs::departure $times $difference $quiet $span $gap $window] 0]

        # Decision, as the outputs ended the window
        set ending 0.0
        foreach time $times separation $split {
            if {$time > $edge + $window} break
            set ending $separation
        }
        if {abs($ending) < $supply / 2.0} {
            error "kick: the latch outputs did not split within\
                [format %.0f [expr {$window * 1e9}]] ns of the edge at $edge"
        }

        if {$kick > [dict get $worst kick]} {
            dict set worst kick $kick
            dict set worst kick_time [expr {$kick_time - $edge}]
        }
        dict set worst signal [expr {min([dict get $worst signal], $signal)}]
        dict set worst ratio [expr {max([dict get $worst ratio], $kick / $signal)}]
        dict set worst fit_error [expr {max([dict get $worst fit_error], $fit_error)}]
        if {$kick_sign * $ending > 0} {
            dict incr worst along
        }
    }
    dict set worst edges [llength $rising]
    return $worst
}

proc long_runs::kick_main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: long_runs.tcl kick TABLE START STOP"
    }
    lassign $arguments path start stop
    foreach {value what} [list $start "start time" $stop "stop time"] {
        if {![string is double -strict $value]} {
            error "kick: $what '$value' is not a number"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    set result [long_runs::kick [waveform::read $path] $start $stop]
    puts [format "kick_mv = %.6g" [expr {[dict get $result kick] * 1e3}]]
    puts [format "kick_ns = %.6g" [expr {[dict get $result kick_time] * 1e9}]]
    puts [format "signal_mv = %.6g" [expr {[dict get $result signal] * 1e3}]]
    puts [format "ratio = %.6g" [dict get $result ratio]]
    puts [format "fit_error_mv = %.6g" [expr {[dict get $result fit_error] * 1e3}]]
    puts [format "along = %.6g" [expr {double([dict get $result along]) / [dict get $result edges]}]]
    puts [format "edges = %d" [dict get $result edges]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc long_runs::setup {samples} {
    variable long_config
    variable signoff_config
    dict create plan [long_runs::plan $samples] long_rows [long_runs::rows $long_config] \
        signoff_rows [long_runs::rows $signoff_config] corners [long_runs::corners $long_config]
}

proc long_runs::collect {logs plan} {
    set records {}
    foreach run $plan {
        dict set records [dict get $run name] [long_runs::load $logs [dict get $run name]]
    }
    return $records
}

proc long_runs::main {arguments} {
    variable usage
    variable full_samples

    if {[lindex $arguments 0] eq "kick"} {
        long_runs::kick_main [lrange $arguments 1 end]
        return 0
    }

    variable long_config
    variable signoff_config

    set options [jobs::options long_runs [dict create -jobs 6 -runs "" -samples "" \
        -logs build/long_runs -output doc/long_runs.rst -config $long_config \
        -signoff $signoff_config] $arguments $usage]
    set jobs [dict get $options -jobs]
    set samples $full_samples
    set count [dict get $options -samples]
    if {$count ne ""} {
        if {![string is integer -strict $count] || $count < 1} {
            error "long_runs: the sample count must be a positive integer"
        }
        set samples [dict create mismatch $count offset $count]
    }

    set long_config [dict get $options -config]
    set signoff_config [dict get $options -signoff]
    set setup [long_runs::setup $samples]
    set plan [dict get $setup plan]
    set logs [dict get $options -logs]
    if {![dict get $options -collect]} {
        set names [long_runs::select [dict get $options -runs] $plan]
        long_runs::run_all $plan $names $logs [dict get $setup long_rows] $jobs
    }

    set records [long_runs::collect $logs $plan]
    lassign [long_runs::document $records $setup $full_samples] text missed failed
    set output [dict get $options -output]
    if {[file exists $output]} {
        set text [long_runs::with_model_block $text \
            [long_runs::model_block [long_runs::read_text $output]]]
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "long_runs: $output written, $missed cases missed, $failed failed"
    expr {$missed > 0 || $failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {long_runs::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
