#!/usr/bin/env tclsh
# ==============================================================================
# measure.tcl  Figures from testbench waveform tables
# ==============================================================================
# Usage, from a testbench's post step (tables are read from $SIGNOFF_DIR):
#   measure.tcl ringdown TABLE VECTOR START TARGET_HZ
#   measure.tcl thd      TABLE VECTOR START FREQUENCY_HZ PERIODS
#   measure.tcl settle   TABLE START VECTOR:TOLERANCE ...

set here [file dirname [file normalize [info script]]]
foreach library {waveform ringdown thd settle} {
    source [file join $here $library.tcl]
}

proc table_path {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc number {text what} {
    if {![string is double -strict $text]} {
        error "measure: $what '$text' is not a number"
    }
    return $text
}

proc main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        ringdown {
            if {[llength $arguments] != 5} {
                error "usage: measure.tcl ringdown TABLE VECTOR START TARGET_HZ"
            }
            lassign $arguments - path vector start target
            set start [number $start "start time"]
            set target [number $target "target frequency"]
            set table [waveform::read [table_path $path]]
            set result [ringdown::measure [waveform::column $table [lindex [dict get $table names] 0]] \
                [waveform::column $table $vector] $start]
            set f0 [dict get $result f0]
            figure f0_mhz [expr {$f0 / 1e6}]
            figure f0_error_pct [expr {100.0 * abs($f0 - $target) / $target}]
            figure q [dict get $result q]
        }
        thd {
            if {[llength $arguments] != 6} {
                error "usage: measure.tcl thd TABLE VECTOR START FREQUENCY_HZ PERIODS"
            }
            lassign $arguments - path vector start frequency periods
            set table [waveform::read [table_path $path]]
            figure thd_pct [thd::percent [waveform::column $table [lindex [dict get $table names] 0]] \
                [waveform::column $table $vector] [number $frequency "frequency"] \
                [number $start "start time"] [number $periods "period count"]]
        }
        settle {
            if {[llength $arguments] < 4} {
                error "usage: measure.tcl settle TABLE START VECTOR:TOLERANCE ..."
            }
            lassign $arguments - path start
            set start [number $start "start time"]
            set table [waveform::read [table_path $path]]
            set times [waveform::column $table [lindex [dict get $table names] 0]]
            set signals {}
            foreach item [lrange $arguments 3 end] {
                set split [string last : $item]
                if {$split < 1} {
                    error "measure: '$item' is not VECTOR:TOLERANCE"
                }
                set vector [string range $item 0 [expr {$split - 1}]]
                set tolerance [number [string range $item [expr {$split + 1}] end] "tolerance"]
                lappend signals $vector [waveform::column $table $vector] $tolerance
            }
            lassign [settle::worst $times $signals $start] slowest time
            figure settle_us [expr {$time * 1e6}]
        }
        default {
            error "usage: measure.tcl ringdown|thd|settle ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
