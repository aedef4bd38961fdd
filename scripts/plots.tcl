#!/usr/bin/env tclsh
# ==============================================================================
# plots.tcl  Datasheet plots from transistor runs and the model
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval plots {
    variable usage "usage: plots.tcl ?-jobs N? ?-plots A,B? ?-collect? ?-thd FILE?"

    variable config    plots/biquad_plots.toml
    variable runs      build/plots
    variable scripts   scripts/plots
    variable documents doc

    variable corners {tt slow fast hot_lowv cold_rclow}

    # Plot, its image and the runs behind it as bench and corner
    variable plots {
        response    {image response.png    runs {{response tt}}}
        f0_code     {image tuning.png      runs {{f0_code tt} {f0_code slow} {f0_code fast}
                                                 {f0_code hot_lowv} {f0_code cold_rclow}}}
        calibration {image calibration.png runs {{calibration tt}}}
        thd         {image thd.png         runs {}}
    }

    # Longest runs first, so that the slots stay busy to the end
    variable order {calibration f0_code response}

    # Code 21 is set by bench/fixed_code.spice, and en rises at 0.7605 us in
    # bench/whole_ip.spice.
    variable fixed_code 21
    variable enable_us  0.7605

    variable queue   {}
    variable running 0
    variable done    0
    variable total   0
    variable failed  {}
}

proc plots::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plots::folder {bench corner} {
    variable runs
    file join $runs ${corner}_$bench
}

# ------------------------------------------------------------------------------
# Runs, four at a time
# ------------------------------------------------------------------------------
proc plots::start {} {
    variable config
    variable queue
    variable running

    set queue [lassign $queue job]
    lassign $job bench corner
    set out [plots::folder $bench $corner]
    file delete -force $out $out.log
    file mkdir [file dirname $out]
    set log [open $out.log w]

    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
    puts $log [join $command]
    flush $log
    jobs::launch $command $log [list plots::finished $log $bench $corner]
    incr running
}

proc plots::finished {log bench corner status} {
    variable running
    variable done
    variable total
    variable failed

    close $log
    if {$status ne "0"} {
        lappend failed "$bench at $corner (exit $status)"
    }
    incr running -1
    incr done
    puts "plots: $done of $total, $bench at $corner, exit $status"
    set ::plots::wake 1
}

proc plots::run {jobs selected} {
    variable runs
    variable plots
    variable order
    variable queue
    variable running
    variable done
    variable total
    variable failed

    set wanted {}
    foreach name $selected {
        lappend wanted {*}[dict get $plots $name runs]
    }
    set queue {}
    foreach bench $order {
        foreach job $wanted {
            if {[lindex $job 0] eq $bench} {
                lappend queue $job
            }
        }
    }
    set total [llength $queue]
    set done 0
    set failed {}

    for {set finished 0} {$finished < $total} {incr finished} {
        while {$running < $jobs && [llength $queue] > 0} {
            plots::start
        }
        vwait ::plots::wake
    }
    if {[llength $failed] > 0} {
        error "plots: signoff sim failed for [join $failed {, }], see the logs in $runs"
    }
}

# ------------------------------------------------------------------------------
# Results of one run
# ------------------------------------------------------------------------------
proc plots::table_path {bench corner name} {
    set path [file join [plots::folder $bench $corner] spec $bench $corner $name]
    if {![file readable $path]} {
        error "plots: $bench at $corner left no $name, see [plots::folder $bench $corner].log"
    }
    return $path
}

# Titles name the extracted core, so a run on its schematic is refused.
proc plots::check_core {bench corner} {
    set cells [plots::table_path $bench $corner cells.spice]
    if {![regexp -line {^\* biquad_core, extracted by Magic$} [plots::read_text $cells]]} {
        error "plots: $bench at $corner did not run the extracted biquad_core ($cells)"
    }
}

# Figures come from the rows in the run's spec/values.csv.
proc plots::figure {bench corner row} {
    set path [file join [plots::folder $bench $corner] spec values.csv]
    if {![file readable $path]} {
        error "plots: $bench at $corner left no values.csv, see [plots::folder $bench $corner].log"
    }
    foreach line [split [plots::read_text $path] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $corner
                && [string is double -strict [lindex $fields 2]]} {
            return [lindex $fields 2]
        }
    }
    error "plots: $bench at $corner gave no value for $row, see [plots::folder $bench $corner].log"
}

# Short hash of the checkout, marked dirty where tracked files differ from it
proc plots::commit {} {
    if {[catch {exec git rev-parse --short=7 HEAD} hash]} {
        return "commit unknown"
    }
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash -dirty
    }
    return "commit $hash"
}

proc plots::run_text {bench corners} {
    variable config
    set where [expr {[llength $corners] == 1 ? "--corner [lindex $corners 0]" : "at each corner"}]
    return "signoff sim $config $bench $where, [plots::commit]"
}

# ------------------------------------------------------------------------------
# Data files for gnuplot
# ------------------------------------------------------------------------------
proc plots::response_data {} {
    variable runs
    variable fixed_code

    plots::check_core response tt
    set table [waveform::read [plots::table_path response tt response.txt]]
    set lines [list "# frequency_hz bp_db lp_db br_db"]
    foreach frequency [waveform::column $table frequency] bp [waveform::column $table bp_db] \
            lp [waveform::column $table lp_db] br [waveform::column $table br_db] {
        lappend lines [format "%.6e %.4f %.4f %.4f" $frequency $bp $lp $br]
    }
    plots::write_text [file join $runs response.dat] [join $lines \n]\n

    set null [plots::figure response tt response_f0]
    set peak [plots::figure response tt response_peak]
    dict create data [file join $runs response.dat] \
        heading [format "Responses of the extracted core at tt, code %d" $fixed_code] \
        detail [format "Band-pass peak at %.3f MHz, band-reject null at %.3f MHz" $peak $null] \
        run [plots::run_text response tt]
}

proc plots::f0_code_data {} {
    variable runs
    variable corners

    set columns {}
    set codes {}
    foreach corner $corners {
        plots::check_core f0_code $corner
        set lines [split [string trim [plots::read_text [plots::table_path f0_code $corner f0_code.txt]]] \n]
        if {[lindex $lines 0] ne "code f0_hz"} {
            error "plots: f0_code.txt at $corner has no header 'code f0_hz'"
        }
        set values {}
        set these {}
        foreach line [lrange $lines 1 end] {
            lassign $line code f0
            if {![string is double -strict $code] || ![string is double -strict $f0]} {
                error "plots: f0_code.txt at $corner has the line '$line'"
            }
            lappend these [expr {int($code)}]
            lappend values [expr {$f0 / 1e6}]
        }
        if {$codes eq ""} {
            set codes $these
        } elseif {$codes ne $these} {
            error "plots: f0_code.txt at $corner holds codes $these, not $codes"
        }
        dict set columns $corner $values
    }
    if {[llength $codes] != 9} {
        error "plots: f0_code.txt holds [llength $codes] codes, not 9"
    }

    set lines [list "code $corners"]
    set index 0
    foreach code $codes {
        set row [list $code]
        foreach corner $corners {
            lappend row [format %.5f [lindex [dict get $columns $corner] $index]]
        }
        lappend lines [join $row " "]
        incr index
    }
    plots::write_text [file join $runs f0_code.dat] [join $lines \n]\n

    dict create data [file join $runs f0_code.dat] \
        heading "f0 against code, extracted core at the sign-off corners" \
        detail "f0 taken as the band-reject null" \
        run [plots::run_text f0_code $corners] \
        ends [dict map {corner values} $columns {list [lindex $values 0] [lindex $values end]}]
}

# The code is read from the pins at half the supply. A code held for less
# than 1 ns is the skew between bit edges, so it takes the next code instead.
proc plots::calibration_data {} {
    variable runs
    variable enable_us

    plots::check_core calibration tt
    set table [waveform::read [plots::table_path calibration tt calibration.txt]]
    set times [waveform::column $table [lindex [dict get $table names] 0]]
    set bits {}
    foreach bit {0 1 2 3 4 5} {
        lappend bits [waveform::column $table v(code$bit)]
    }
    set codes {}
    set index 0
    foreach supply [waveform::column $table v(vdd)] {
        set code 0
        set weight 1
        foreach levels $bits {
            if {[lindex $levels $index] > 0.5 * $supply} {
                incr code $weight
            }
            set weight [expr {2 * $weight}]
        }
        lappend codes $code
        incr index
    }

    # Skew between bit edges
    set starts {0}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] != [lindex $codes $index-1]} {
            lappend starts $index
        }
    }
    lappend starts [llength $codes]
    set following -1
    for {set segment [expr {[llength $starts] - 2}]} {$segment >= 0} {incr segment -1} {
        set first [lindex $starts $segment]
        set next [lindex $starts $segment+1]
        set code [lindex $codes $first]
        if {$following >= 0 && [lindex $times $next] - [lindex $times $first] < 1e-9} {
            set code $following
            for {set index $first} {$index < $next} {incr index} {
                lset codes $index $code
            }
        }
        set following $code
    }

    set lines [list "# time_us code i_bp_ua"]
    foreach time $times code $codes current [waveform::column $table i(vam_bp)] {
        if {$time * 1e6 >= $enable_us} {
            lappend lines [format "%.5f %d %.4f" [expr {$time * 1e6}] $code [expr {$current * 1e6}]]
        }
    }
    plots::write_text [file join $runs calibration.dat] [join $lines \n]\n

    set code [expr {int([plots::figure calibration tt calibration_code])}]
    set time [plots::figure calibration tt calibration_time]
    if {[lindex $codes end] != $code} {
        error "plots: the pins end at code [lindex $codes end], the run at code $code"
    }
    dict create data [file join $runs calibration.dat] \
        heading "Start-up calibration of the whole IP, extracted core at tt" \
        detail [format "Final code %d, done %.2f us after enable, input step of 10 mV at 34 us" \
            $code $time] \
        run [plots::run_text calibration tt] \
        code $code time $time enable $enable_us done [expr {$enable_us + $time}]
}

proc plots::require_table {path} {
    if {![file readable $path]} {
        error "plots: $path is missing, so the THD plot cannot be made. Run\
            scripts/model_runs.tcl first, or leave the plot out\
            (make plots PLOTS=response,f0_code,calibration)."
    }
}

# The table of the model runs holds amplitude (mVpp) and THD (%) in columns,
# with an optional header line and comment lines starting with #.
proc plots::thd_data {path} {
    variable runs

    plots::require_table $path
    set rows {}
    set notes {}
    set thd_column 1
    foreach line [split [plots::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            lappend notes [string trim [string range $line 1 end]]
            continue
        }
        set fields [regexp -all -inline {[^\s,]+} $line]
        if {![string is double -strict [lindex $fields 0]]} {
            if {$rows ne ""} {
                error "plots: $path has the line '$line' among its numbers"
            }
            set found [lsearch -nocase -glob $fields *thd*]
            if {$found > 0} {
                set thd_column $found
            }
            continue
        }
        set amplitude [lindex $fields 0]
        set thd [lindex $fields $thd_column]
        if {![string is double -strict $thd]} {
            error "plots: $path has the line '$line', with no THD in column [expr {$thd_column + 1}]"
        }
        lappend rows [list $amplitude $thd]
    }
    if {[llength $rows] < 2} {
        error "plots: $path holds fewer than two amplitudes"
    }

    set lines [list "# amplitude_mvpp thd_pct"]
    foreach row [lsort -real -index 0 $rows] {
        lappend lines [join $row " "]
    }
    plots::write_text [file join $runs thd.dat] [join $lines \n]\n

    set detail "Verilog-A model"
    if {[llength $notes] > 0} {
        append detail ", " [join $notes ", "]
    }
    dict create data [file join $runs thd.dat] \
        heading "Band-pass THD against input amplitude" \
        detail [string map {' "" \" ""} $detail] \
        run "scripts/model_runs.tcl, $path"
}

# ------------------------------------------------------------------------------
# Images
# ------------------------------------------------------------------------------
proc plots::gnuplot {name image values} {
    variable scripts

    set assignments [list "output='$image'"]
    dict for {key value} $values {
        if {[string is double -strict $value]} {
            lappend assignments "$key=$value"
        } else {
            lappend assignments "$key='$value'"
        }
    }
    set script [file join $scripts $name.gp]
    if {[catch {exec gnuplot -e [join $assignments "; "] $script 2>@1} message]} {
        error "plots: gnuplot failed on $script: $message"
    }

    # A PNG's header holds its width and height at bytes 16 to 23.
    set channel [open $image rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || ![binary scan $header @16II width height]} {
        error "plots: $image is not a PNG"
    }
    puts [format "plots: %s, %d x %d, %.0f kB" $image $width $height [expr {[file size $image] / 1024.0}]]
}

proc plots::draw {name options} {
    variable plots
    variable documents

    set image [file join $documents [dict get $plots $name image]]
    switch -- $name {
        response {
            set result [plots::response_data]
            plots::gnuplot response $image [dict filter $result key data heading detail run]
        }
        f0_code {
            set result [plots::f0_code_data]
            plots::gnuplot f0_code $image [dict filter $result key data heading detail run]
            dict for {corner ends} [dict get $result ends] {
                puts [format "plots: f0 at %-10s code 0 %.4f MHz, code 63 %.4f MHz" $corner {*}$ends]
            }
        }
        calibration {
            set result [plots::calibration_data]
            plots::gnuplot calibration $image [dict filter $result key data heading detail run enable done]
            puts [format "plots: calibration at tt, code %d, done %.2f us after enable" \
                [dict get $result code] [dict get $result time]]
        }
        thd {
            set result [plots::thd_data [dict get $options -thd]]
            plots::gnuplot thd $image [dict filter $result key data heading detail run]
        }
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc plots::main {arguments} {
    variable usage
    variable plots

    set options [jobs::options plots [dict create -jobs 4 -plots "" -thd build/model_runs/thd.txt] \
        $arguments $usage]
    set jobs [dict get $options -jobs]
    set selected [dict keys $plots]
    if {[dict get $options -plots] ne ""} {
        set selected [split [dict get $options -plots] ,]
        foreach name $selected {
            if {![dict exists $plots $name]} {
                error "plots: no plot '$name' (have [join [dict keys $plots] {, }])"
            }
        }
    }

    # A missing tool or table stops the run before any simulation.
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is missing (Debian's gnuplot-nox)"
    }
    if {"thd" in $selected} {
        plots::require_table [dict get $options -thd]
    }

    if {![dict get $options -collect]} {
        plots::run $jobs $selected
    }
    foreach name $selected {
        plots::draw $name $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
