#!/usr/bin/env tclsh
# ==============================================================================
# measure.tcl  Figures from testbench waveform tables
# ==============================================================================
# Usage, from a testbench's post step (tables are read from $SIGNOFF_DIR):
#   measure.tcl ringdown TABLE VECTOR START TARGET_HZ
#   measure.tcl calibration TABLE VECTOR START TARGET_HZ STATE BASE_UNITS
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

# Final state of the calibration as the deck wrote it: code and done level
proc read_state {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set state {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "measure: state line '$line' is not NAME VALUE"
        }
        lassign $line name value
        dict set state $name [number $value $name]
    }
    foreach name {code done} {
        if {![dict exists $state $name]} {
            error "measure: state has no $name"
        }
    }
    set code [dict get $state code]
    if {$code != round($code) || $code < 0 || $code > 63} {
        error "measure: code '$code' is not a 6-bit code"
    }
    dict set state code [expr {int(round($code))}]
    return $state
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
        calibration {
            if {[llength $arguments] != 7} {
                error "usage: measure.tcl calibration TABLE VECTOR START TARGET_HZ STATE BASE_UNITS"
            }
            lassign $arguments - path vector start target state base
            set start [number $start "start time"]
            set target [number $target "target frequency"]
            set base [number $base "base leg"]
            set ending [read_state [table_path $state]]
            set table [waveform::read [table_path $path]]
            set result [ringdown::measure [waveform::column $table [lindex [dict get $table names] 0]] \
                [waveform::column $table $vector] $start]
            set f0 [dict get $result f0]
            set error_pct [expr {100.0 * abs($f0 - $target) / $target}]
            figure f0_mhz [expr {$f0 / 1e6}]
            figure f0_error_pct $error_pct
            figure q [dict get $result q]

            # One code step moves f0 by at most half the step in I_B2
            set code [dict get $ending code]
            set step_pct [expr {50.0 / ($base + $code)}]
            set locked [expr {[dict get $ending done] > 0.5 && $code >= 1 && $code <= 62
                && $error_pct <= 2.0 * $step_pct}]
            figure step_pct $step_pct
            figure locked $locked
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
            error "usage: measure.tcl ringdown|calibration|thd|settle ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
