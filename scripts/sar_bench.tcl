#!/usr/bin/env tclsh
# ==============================================================================
# sar_bench.tcl  Calibration controller against the biquad model
# ==============================================================================
# Usage, from the project's root:
#   sar_bench.tcl ?-targets 5,58,31? ?-out FOLDER?

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]

namespace eval sar_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # gm2 at code 21 puts f0 of the equation below near 2 MHz with the
    # model's typical r3, c1 and c2
    variable clock_hz   2.0e6
    variable gm2_21     330e-6
    variable vdd        1.8
    variable done_limit 30e-6
    variable hold_least 5e-6
    variable loop_stop  37e-6

    # Falling edges of cycles 18 to 20, by which the fixed-code response has
    # settled. The controller itself votes on cycles 6 to 8 of each bit.
    variable sample_times {9.0e-6 9.5e-6 10.0e-6}

    variable failures {}
}

# ------------------------------------------------------------------------------
# Model defaults and the start from f0 = sqrt(gm2 / (c1 c2 r3)) / (2 pi)
# ------------------------------------------------------------------------------
proc sar_bench::model_default {name} {
    variable root
    set channel [open [file join $root veriloga biquad.va] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "parameter\\s+real\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)(\[TGMKkmunpfa\]?)\\s" \
            $text - mantissa scale]} {
        error "sar_bench: no default for $name in veriloga/biquad.va"
    }
    set factors {"" 1 T 1e12 G 1e9 M 1e6 K 1e3 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    return [expr {$mantissa * [dict get $factors $scale]}]
}

proc sar_bench::gm2 {code} {
    variable gm2_21
    return [expr {$gm2_21 * pow((19.0 + $code) / 40.0, 0.72)}]
}

proc sar_bench::r3_from_equation {code} {
    variable clock_hz
    set omega [expr {2.0 * acos(-1) * $clock_hz}]
    return [expr {[gm2 $code] / ($omega * $omega
        * [model_default c1] * [model_default c2])}]
}

# ------------------------------------------------------------------------------
# One ngspice run in its own folder
# ------------------------------------------------------------------------------
proc sar_bench::run_deck {folder deck parameters} {
    variable root
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $root bench $deck] r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    # ngspice lowers the case of a .model line, so the design goes beside the
    # deck under a lower-case name rather than by its path.
    file copy [file join $root build sar biquad_sar.vvp] [file join $folder controller.vvp]

    set channel [open [file join $folder start.spice] w]
    puts $channel "* start of this run"
    dict for {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    close $channel

    set back [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $back
    if {$status} {
        error "sar_bench: ngspice failed in $folder: $message"
    }
}

proc sar_bench::log_figure {folder name} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text - value]
            || ![string is double -strict $value]} {
        error "sar_bench: no figure $name in $folder/run.log"
    }
    return $value
}

# Value of a column at the last time point at or before the given time
proc sar_bench::value_at {times values time} {
    if {![string is double -strict $time]} {
        error "sar_bench: time '$time' is not a number"
    }
    if {[llength $values] != [llength $times]} {
        error "sar_bench: [llength $values] values against [llength $times] times"
    }
    if {[llength $times] == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "sar_bench: time $time lies outside the table"
    }
    set found [lindex $values 0]
    foreach point $times value $values {
        if {$point > $time} break
        set found $value
    }
    return $found
}

# ------------------------------------------------------------------------------
# Fixed-code runs, the start and the latch's sign at a code
# ------------------------------------------------------------------------------
# The model's f0 lies some per cent below the equation's, which would push the
# top starts out of range. From the equation's r3, a secant on the band-pass
# level at the latch's edge finds the r3 where the target code is marginal,
# and the gm2 ratio then moves that flip half a code up. The right code is
# then the target, with about half a code of margin each side.
proc sar_bench::start_r3 {folder target} {
    variable gm2_21
    set r3 [r3_from_equation $target]
    set previous {}
    for {set step 1} {$step <= 8} {incr step} {
        set run [file join $folder estimate_$step]
        run_deck $run sar_bench_fixed.sp [dict create r3_start $r3 gm2_21 $gm2_21 code $target]
        set level [log_figure $run level_mv]
        if {$previous eq ""} {
            set next [expr {$level > 0 ? $r3 * 1.02 : $r3 / 1.02}]
        } else {
            lassign $previous r3_before level_before
            if {$level == $level_before} {
                error "sar_bench: the band-pass level does not move with r3 at code $target"
            }
            set next [expr {exp(log($r3) - $level * log($r3 / $r3_before)
                / ($level - $level_before))}]
            set next [expr {min(max($next, $r3 / 1.3), $r3 * 1.3)}]
        }
        if {abs($next / $r3 - 1) < 1e-4} {
            return [expr {$next * [gm2 [expr {$target + 0.5}]] / [gm2 $target]}]
        }
        set previous [list $r3 $level]
        set r3 $next
    }
    error "sar_bench: no marginal r3 at code $target within 8 runs"
}

proc sar_bench::sign {startName code} {
    variable vdd
    variable gm2_21
    variable sample_times
    upvar 1 $startName start
    if {[dict exists $start signs $code]} {
        return [dict get $start signs $code]
    }

    set folder [file join [dict get $start folder] [format code_%02d $code]]
    run_deck $folder sar_bench_fixed.sp \
        [dict create r3_start [dict get $start r3] gm2_21 $gm2_21 code $code]
    set table [waveform::read [file join $folder decisions.txt]]
    set times [waveform::column $table time]
    set decisions [waveform::column $table v(cmp)]

    set votes 0
    foreach time $sample_times {
        if {[value_at $times $decisions $time] > $vdd / 2} {
            incr votes
        }
    }
    set result [expr {$votes >= 2 ? 1 : 0}]
    dict set start signs $code $result
    return $result
}

# The controller clears a bit when cmp = 1, so it should end at the highest
# code whose sign is 0. Search outwards from the target, then halve the
# bracket; codes -1 and 64 stand for the ends of the range.
proc sar_bench::right_code {startName} {
    upvar 1 $startName start
    set target [dict get $start target]

    if {[sign start $target] == 0} {
        set low $target
        set step 1
        set high 64
        while {$low + $step <= 63} {
            if {[sign start [expr {$low + $step}]] == 1} {
                set high [expr {$low + $step}]
                break
            }
            set low [expr {$low + $step}]
            set step [expr {2 * $step}]
        }
        if {$high == 64 && $low < 63} {
            if {[sign start 63] == 1} {
                set high 63
            } else {
                set low 63
            }
        }
    } else {
        set high $target
        set step 1
        set low -1
        while {$high - $step >= 0} {
            if {[sign start [expr {$high - $step}]] == 0} {
                set low [expr {$high - $step}]
                break
            }
            set high [expr {$high - $step}]
            set step [expr {2 * $step}]
        }
        if {$low == -1 && $high > 0} {
            if {[sign start 0] == 0} {
                set low 0
            } else {
                set high 0
            }
        }
    }

    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[sign start $middle] == 0} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # Neighbours outside the flip confirm that the sign is monotonic there
    if {$low - 1 >= 0 && [sign start [expr {$low - 1}]] != 0} {
        fail $target "sign not monotonic below the flip: code [expr {$low - 1}] reads 1"
    }
    if {$high + 1 <= 63 && [sign start [expr {$high + 1}]] != 1} {
        fail $target "sign not monotonic above the flip: code [expr {$high + 1}] reads 0"
    }
    return [expr {max($low, 0)}]
}

# ------------------------------------------------------------------------------
# Closed loop: controller through d_cosim against the model
# ------------------------------------------------------------------------------
proc sar_bench::code_at {table row} {
    variable vdd
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set column [dict get $table v(code$bit)]
        set index [expr {$row eq "end" ? [llength $column] - 1 : $row}]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $column]} {
            error "sar_bench: row $row lies outside the table"
        }
        set level [lindex $column $index]
        set code [expr {2 * $code + ($level > $vdd / 2)}]
    }
    return $code
}

proc sar_bench::loop {start} {
    variable vdd
    variable gm2_21
    variable done_limit
    variable hold_least
    variable loop_stop

    set target [dict get $start target]
    set folder [file join [dict get $start folder] loop]
    run_deck $folder sar_bench_loop.sp [dict create r3_start [dict get $start r3] gm2_21 $gm2_21]
    set table [waveform::read [file join $folder loop.txt]]
    set times [waveform::column $table time]
    if {[lindex $times end] < $loop_stop * 0.999} {
        error "sar_bench: $folder/loop.txt stops at [lindex $times end] s"
    }
    set en [waveform::column $table v(en)]
    set cal [waveform::column $table v(cal)]
    set done [waveform::column $table v(done)]
    set half [expr {$vdd / 2}]

    set en_time ""
    set done_row ""
    set overlap 0
    set row 0
    foreach time $times en_level $en cal_level $cal done_level $done {
        if {$en_time eq "" && $en_level > $half} {
            set en_time $time
        }
        if {$done_row eq "" && $done_level > $half} {
            set done_row $row
        }
        if {$cal_level > $half && $done_level > $half} {
            set overlap 1
        }
        incr row
    }
    if {$en_time eq ""} {
        error "sar_bench: en never rose in $folder/loop.txt"
    }

    set final [code_at $table end]
    if {$final != [dict get $start right]} {
        fail $target "final code $final, not the right code [dict get $start right]"
    }
    if {$overlap} {
        fail $target "done high while cal is high"
    }
    if {$done_row eq ""} {
        fail $target "done never rose"
        fail $target "hold after done not checked, as done never rose"
        return [list $final none]
    }

    set done_time [lindex $times $done_row]
    set delay [expr {$done_time - $en_time}]
    if {$delay > $done_limit} {
        fail $target [format "done %.2f us after en, above %.0f us" \
            [expr {$delay * 1e6}] [expr {$done_limit * 1e6}]]
    }

    # Code and done must stay as they were 20 ns after done rose
    set first ""
    set held [expr {[lindex $times end] - $done_time >= $hold_least}]
    for {set row $done_row} {$row < [llength $times]} {incr row} {
        if {[lindex $times $row] < $done_time + 20e-9} continue
        set state [list [code_at $table $row] [expr {[lindex $done $row] > $half}]]
        if {$first eq ""} {
            set first $state
        } elseif {$state ne $first} {
            set held 0
            break
        }
    }
    if {!$held} {
        fail $target "code or done not held for [expr {$hold_least * 1e6}] us after done"
    }
    return [list $final [format %.2f [expr {$delay * 1e6}]]]
}

# ------------------------------------------------------------------------------
# Starts and report
# ------------------------------------------------------------------------------
proc sar_bench::fail {target text} {
    variable failures
    lappend failures "target $target: $text"
}

proc sar_bench::main {arguments} {
    variable root
    variable failures

    set targets {5 58 31}
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set out $::env(SIGNOFF_DIR)
    } else {
        set out [file join $root build sar_bench]
    }
    set usage "usage: sar_bench.tcl ?-targets 5,58,31? ?-out FOLDER?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -targets { set targets [split [string map {, " "} $value]] }
            -out     { set out $value }
            default  { error $usage }
        }
    }
    set targets [lsearch -all -inline -not -exact $targets ""]
    if {[llength $targets] == 0} {
        error "sar_bench: no target code given"
    }
    set failures {}
    foreach target $targets {
        if {![string is integer -strict $target] || $target < 0 || $target > 63} {
            error "sar_bench: target '$target' is not a code from 0 to 63"
        }
    }
    set out [file normalize $out]

    # d_cosim waits for ever on a design file that Icarus cannot open
    foreach built {build/sar/biquad_sar.vvp build/veriloga/biquad.osdi} {
        if {![file readable [file join $root $built]]} {
            error "sar_bench: $built is missing (make rtl model)"
        }
    }

    puts [format "%6s  %9s  %5s  %5s  %7s  %s" target r3_kohm right final done_us result]
    foreach target $targets {
        set before [llength $failures]
        set folder [file join $out [format target_%02d $target]]
        file delete -force $folder
        file mkdir $folder

        set start [dict create target $target folder $folder signs {}]
        dict set start r3 [start_r3 $folder $target]
        dict set start right [right_code start]
        lassign [loop $start] final done_us

        set result [expr {[llength $failures] == $before ? "pass" : "fail"}]
        puts [format "%6d  %9.3f  %5d  %5d  %7s  %s" $target \
            [expr {[dict get $start r3] / 1e3}] [dict get $start right] $final $done_us $result]
    }

    foreach line $failures {
        puts $line
    }
    puts "failures = [llength $failures]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sar_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
