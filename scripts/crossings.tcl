#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl  Testbenches at the crossings of the specified range
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] rst.tcl]
source [file join [file dirname [file normalize [info script]]] jobs.tcl]

package require json
package require csv

namespace eval crossings {
    variable usage "usage: crossings.tcl ?-jobs N? ?-benches A,B? ?-corners X,Y?\
        ?-config FILE? ?-logs DIR? ?-output FILE? ?-collect?"

    # Heading, figure and format of each result column
    variable columns {
        {"Code"             calibrate.code          %.0f}
        {"f0 error (%)"     calibrate.f0_error_pct  %.2f}
        {"Q"                calibrate.q             %.2f}
        {"Locked"           calibrate.locked        %.0f}
        {"Cal. time (us)"   calibrate.cal_time_us   %.2f}
        {"THD (%)"          thd.thd_pct             %.2f}
        {"PM (deg)"         stability.pm_deg        %.1f}
        {"Settle (us)"      startup.settle_us       %.2f}
        {"Low margin (%)"   tuning.margin_low_pct   %.1f}
        {"High margin (%)"  tuning.margin_high_pct  %.1f}
        {"Monotonic"        tuning.monotonic        %.0f}
    }

    variable queue   {}
    variable running 0
    variable done    0
    variable total   0
}

proc crossings::get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc crossings::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
# Python's tomllib reads the file and prints it as JSON for tcllib's json.
proc crossings::read_toml {path} {
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as stream:
    print(json.dumps(tomllib.load(stream)))
}
    if {[catch {exec python3 -c $script $path} text]} {
        error "$path: [lindex [split $text \n] end]"
    }
    json::json2dict $text
}

proc crossings::setup {path} {
    set document [crossings::read_toml $path]
    if {[dict exists $document include]} {
        error "$path: an include is not read here, so its corners and rows would be missed"
    }

    set corners {}
    foreach corner [crossings::get $document corner {}] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {[crossings::get $corner res typical] ne [crossings::get $corner cap typical]} {
            error "$path: corner [dict get $corner name] has res and cap apart"
        }
        lappend corners [dict get $corner name] $corner
    }
    if {[dict size $corners] == 0} {
        error "$path: no corner"
    }

    set benches {}
    foreach bench [crossings::get $document bench {}] {
        lappend benches [dict get $bench name]
    }

    set rows {}
    foreach row [crossings::get $document spec {}] {
        dict lappend rows [dict get $row figure] $row
    }

    list corners $corners benches $benches rows $rows core [crossings::core_view $document]
}

# The core counts as extracted only where biquad_core has a layout key.
proc crossings::core_view {document} {
    foreach cell [crossings::get $document cell {}] {
        if {[crossings::get $cell name ""] eq "biquad_core" && [dict exists $cell layout]} {
            return "extracted layout"
        }
    }
    set library [crossings::get $document library {}]
    if {"biquad_core" in [crossings::get $library cells {}] && [dict exists $library layout]} {
        return "extracted layout"
    }
    return schematic
}

proc crossings::limit_text {row} {
    set unit [crossings::get $row unit ""]
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$suffix"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]$suffix"
    } elseif {[dict exists $row max]} {
        return "at most [dict get $row max]$suffix"
    }
    return "none"
}

# ------------------------------------------------------------------------------
# One run: its log, spec/values.csv and spec/table.md
# ------------------------------------------------------------------------------
proc crossings::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc crossings::read_values {path} {
    set lines [split [string trim [string map {\r ""} [crossings::read_text $path]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: no header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![crossings::number [lindex $fields 2]]} {
            error "$path: garbled line '$line'"
        }
        dict lappend values [lindex $fields 0] [lindex $fields 2]
    }
    return $values
}

# signoff labels each line of table.md with the row's about, else its name.
proc crossings::read_verdicts {path setup} {
    set names {}
    dict for {figure rows} [dict get $setup rows] {
        foreach row $rows {
            dict set names [crossings::get $row about [dict get $row name]] [dict get $row name]
        }
    }

    set lines [split [string trim [crossings::read_text $path]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "$path: no table header"
    }
    set verdicts {}
    foreach line [lrange $lines 2 end] {
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        set label [lindex $fields 0]
        if {[llength $fields] != 8 || ![dict exists $names $label]} {
            error "$path: garbled line '$line'"
        }
        set verdict failed
        regexp {^(met|missed)\M} [lindex $fields end] - verdict
        dict set verdicts [dict get $names $label] $verdict
    }
    return $verdicts
}

# A figure that no row judges is not in values.csv, so it is read from the
# figure line that signoff sim printed.
proc crossings::printed {log bench corner name} {
    set lines [regexp -all -inline -line "^$bench $corner: (.*)\$" $log]
    if {[llength $lines] != 2} {
        return {}
    }
    foreach item [split [lindex $lines 1] ,] {
        if {[regexp "^ ?$name=(\\S+)\$" $item - value] && [crossings::number $value]} {
            return $value
        }
    }
    return {}
}

proc crossings::read_run {path setup} {
    set log [crossings::read_text $path.log]
    set result [dict create run {} log $log values {} verdicts {} message ""]
    if {[regexp -line {^crossings: run at ([^,]+), commit (\S+), (schematic|extracted layout) core$} \
            $log - date commit core]} {
        dict set result run [list date $date commit $commit core $core]
    }

    set spec [file join $path spec]
    foreach name {values.csv table.md} {
        if {![file exists [file join $spec $name]]} {
            dict set result message "no $name"
            return $result
        }
    }
    if {[catch {
        dict set result values [crossings::read_values [file join $spec values.csv]]
        dict set result verdicts [crossings::read_verdicts [file join $spec table.md] $setup]
    } message]} {
        dict set result message $message
    }
    return $result
}

proc crossings::collect {directory setup} {
    set results {}
    foreach corner [dict keys [dict get $setup corners]] {
        foreach bench [dict get $setup benches] {
            set path [file join $directory $corner $bench]
            if {[file exists $path.log]} {
                dict set results $corner $bench [crossings::read_run $path $setup]
            }
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# One table cell: its state (met, missed, failed, not run) and its text
# ------------------------------------------------------------------------------
proc crossings::cell {results setup corner figure format} {
    lassign [split $figure .] bench name
    if {![dict exists $results $corner $bench]} {
        return [list "not run" "not run"]
    }
    set result [dict get $results $corner $bench]
    set failed [list failed "**failed**"]
    if {[dict get $result message] ne ""} {
        return $failed
    }

    set state met
    set rows [crossings::get [dict get $setup rows] $figure {}]
    set values {}
    if {[llength $rows] == 0} {
        set values [crossings::printed [dict get $result log] $bench $corner $name]
    }
    foreach row $rows {
        set row [dict get $row name]
        set verdict [crossings::get [dict get $result verdicts] $row failed]
        set found [crossings::get [dict get $result values] $row {}]
        if {$verdict eq "failed" || [llength $found] == 0} {
            return $failed
        }
        if {$verdict eq "missed"} {
            set state missed
        }
        lappend values {*}$found
    }
    if {[llength $values] == 0} {
        return $failed
    }

    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set text [format $format $least]
    if {$greatest != $least} {
        append text " to " [format $format $greatest]
    }
    if {$state eq "missed"} {
        set text "**$text miss**"
    }
    list $state $text
}

# ------------------------------------------------------------------------------
# Generated document
# ------------------------------------------------------------------------------

proc crossings::run_text {results} {
    set dates {}
    set commits {}
    set cores {}
    dict for {corner benches} $results {
        dict for {bench result} $benches {
            set run [dict get $result run]
            if {$run eq ""} {
                lappend commits unknown
                lappend cores unknown
                continue
            }
            lappend dates [dict get $run date]
            lappend commits [dict get $run commit]
            lappend cores [dict get $run core]
        }
    }
    set dates [lsort -unique $dates]
    set commits [lsort -unique $commits]
    set cores [lsort -unique $cores]

    if {[llength $dates] == 0} {
        return "No testbench was run."
    }
    if {[llength $dates] == 1} {
        set when "at [lindex $dates 0]"
    } else {
        set when "from [lindex $dates 0] to [lindex $dates end]"
    }
    set label [expr {[llength $commits] == 1 ? "commit" : "commits"}]
    if {[llength $cores] == 1} {
        set core "biquad_core as its [lindex $cores 0]"
    } else {
        set core "biquad_core as [join $cores { and }] in different runs"
    }
    return "The runs were made $when, on $label [crossings::series $commits], with $core."
}

proc crossings::count_word {count word} {
    if {$count == 1} {
        return "1 $word"
    }
    return "$count ${word}s"
}

proc crossings::series {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc crossings::coverage_text {results setup} {
    set corners [dict keys [dict get $setup corners]]
    set total [llength $corners]
    set groups {}
    foreach bench [dict get $setup benches] {
        set count 0
        foreach corner $corners {
            if {[dict exists $results $corner $bench]} { incr count }
        }
        dict lappend groups $count $bench
    }
    if {[dict keys $groups] eq $total} {
        return "Every testbench ran at all $total crossings."
    }

    set clauses {}
    foreach count [lsort -integer -decreasing [dict keys $groups]] {
        set benches [dict get $groups $count]
        set many [expr {[llength $benches] > 1}]
        if {$count == 0} {
            lappend clauses "[crossings::series $benches] [expr {$many ? {were} : {was}}] not run"
        } else {
            lappend clauses "[crossings::series $benches] ran at $count of the $total crossings"
        }
    }
    return "Of the testbenches, [crossings::series $clauses]."
}

proc crossings::document {results setup config} {
    variable columns

    set lines {}
    lappend lines ".. Generated by scripts/crossings.tcl through \`make crossings\`."
    lappend lines ".. Do not edit by hand, because the next run writes it again."
    lappend lines ""
    set title "Crossings of the specified range"
    lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    # Runs
    lappend lines "1 Runs" "======" ""
    foreach key {process vdd temp res} {
        set $key {}
    }
    dict for {corner attributes} [dict get $setup corners] {
        foreach key {process vdd temp res} {
            set value [crossings::get $attributes $key typical]
            if {$value ni [set $key]} { lappend $key $value }
        }
    }
    set paragraph "The crossings are the combinations of process ([join $process {, }]),\
        supply ([join $vdd { V, }] V), temperature ([join $temp { C, }] C) and passives\
        (res and cap both [join $res { or both }]). At each crossing every testbench is run\
        once as \`signoff sim $config BENCH --corner NAME --samples 0\`, and signoff judges\
        each row there. [crossings::run_text $results] [crossings::coverage_text $results $setup]"
    lappend lines [rst::wrap $paragraph] ""

    # Limits
    lappend lines "2 Limits" "========" ""
    lappend lines [rst::wrap "The rows that signoff judges at each crossing are given in\
        the following table. They hold the figures to the specification's limits."] ""
    set limit_rows {}
    dict for {figure rows} [dict get $setup rows] {
        foreach row $rows {
            lappend limit_rows [list [dict get $row name] $figure [crossings::limit_text $row]]
        }
    }
    lappend lines [rst::table {Row Figure Limit} $limit_rows] ""

    # Results
    lappend lines "3 Results" "=========" ""
    lappend lines [rst::wrap "The figures at each crossing are given in the following\
        table. A figure whose row was missed is marked miss, and a run that crashed, stopped\
        or printed no figure is marked failed."] ""

    set headings {Corner Process "vdd (V)" "Temp. (C)" "R and C"}
    foreach column $columns {
        lappend headings [lindex $column 0]
    }
    set table_rows {}
    set missed_corners 0
    set run_corners 0
    set failed_cells 0
    dict for {corner attributes} [dict get $setup corners] {
        set row [list $corner [dict get $attributes process] [dict get $attributes vdd] \
            [dict get $attributes temp] [crossings::get $attributes res typical]]
        set missed 0
        foreach column $columns {
            lassign $column heading figure format
            lassign [crossings::cell $results $setup $corner $figure $format] state text
            lappend row $text
            if {$state eq "missed"} { set missed 1 }
            if {$state eq "failed"} { incr failed_cells }
        }
        lappend table_rows $row
        if {[dict exists $results $corner]} { incr run_corners }
        incr missed_corners $missed
    }
    lappend lines [rst::table $headings $table_rows] ""
    lappend lines [rst::wrap "Of the [crossings::count_word $run_corners crossing] that\
        were run, $missed_corners missed at least one limit, and\
        [crossings::count_word $failed_cells figure] failed."] ""

    list [join $lines \n] $missed_corners $failed_cells
}

# ------------------------------------------------------------------------------
# Runs, a fixed number at a time
# ------------------------------------------------------------------------------
proc crossings::stamp {setup} {
    set commit unknown
    if {![catch {exec git rev-parse --short=7 HEAD} hash]} {
        set commit $hash
        if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
            append commit -dirty
        }
    }
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "crossings: run at $date, commit $commit, [dict get $setup core] core"
}

proc crossings::start {config directory stamp} {
    variable queue
    variable running

    set queue [lassign $queue job]
    lassign $job bench corner
    # An earlier run's values.csv must not stand in for this one
    set out [file join $directory $corner $bench]
    file delete -force $out
    file mkdir [file dirname $out]
    set log [open $out.log w]
    puts $log $stamp
    flush $log

    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
    jobs::launch $command $log [list crossings::finished $log $bench $corner]
    incr running
}

proc crossings::finished {log bench corner status} {
    variable running
    variable done
    variable total

    close $log
    incr running -1
    incr done
    puts "crossings: $done of $total, $bench at $corner, exit $status"
    set ::crossings::wake 1
}

proc crossings::run {config directory setup benches corners jobs} {
    variable queue
    variable running
    variable done
    variable total

    # Bench by bench in the configuration's order, which puts the long ones first
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list $bench $corner]
        }
    }
    set total [llength $queue]
    set done 0
    set stamp [crossings::stamp $setup]

    for {set finished 0} {$finished < $total} {incr finished} {
        while {$running < $jobs && [llength $queue] > 0} {
            crossings::start $config $directory $stamp
        }
        vwait ::crossings::wake
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc crossings::subset {text known what} {
    if {$text eq ""} {
        return $known
    }
    set names [split $text ,]
    foreach name $names {
        if {$name ni $known} {
            error "crossings: no $what '$name' in the configuration"
        }
    }
    return $names
}

proc crossings::main {arguments} {
    variable usage

    set options [jobs::options crossings [dict create -jobs 6 -benches "" -corners "" \
        -config crossings/biquad_crossings.toml -logs build/crossings -output doc/crossings.rst] \
        $arguments $usage]
    set jobs [dict get $options -jobs]

    set config [dict get $options -config]
    set setup [crossings::setup $config]
    set benches [crossings::subset [dict get $options -benches] [dict get $setup benches] bench]
    set corners [crossings::subset [dict get $options -corners] [dict keys [dict get $setup corners]] corner]

    if {![dict get $options -collect]} {
        crossings::run $config [dict get $options -logs] $setup $benches $corners $jobs
    }

    set results [crossings::collect [dict get $options -logs] $setup]
    dict for {corner benches} $results {
        dict for {bench result} $benches {
            if {[dict get $result message] ne ""} {
                puts "crossings: $bench at $corner failed, [dict get $result message]"
            }
        }
    }
    lassign [crossings::document $results $setup $config] text missed failed
    set output [dict get $options -output]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "crossings: $output written, $missed crossings with a miss, $failed figures failed"
    expr {$missed > 0 || $failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
