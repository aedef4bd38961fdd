#!/usr/bin/env tclsh
# ==============================================================================
# model_runs.tcl  Long runs on the biquad model and their record
# ==============================================================================
# Usage, from the project's root: model_runs.tcl

source [file join [file dirname [file normalize [info script]]] long_runs.tcl]
source [file join [file dirname [file normalize [info script]]] thd.tcl]

namespace eval model_runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable out  build/model_runs
    variable page doc/long_runs.rst

    variable tone_hz     2.0e6
    variable amplitudes  {10 20 50 100 200 300 400}
    variable step_check  100

    # Output grid of the decks, 256 points a period, and the internal steps
    variable grid_step   1.953125e-9
    variable tmax        0.9765625e-9
    variable tmax_fine   0.48828125e-9

    # THD window of model_thd.sp, and the spread allowed at the finer step
    variable thd_start   20e-6
    variable thd_periods 40
    variable step_spread 0.01

    # Record of model_spectrum.sp: 512 periods, the tone in bin 512
    variable spectrum_mvpp   100
    variable spectrum_start  20e-6
    variable spectrum_points 131072
    variable line_bin        512
    variable top_bin         5248
    variable guard_bins      2
    variable compare_above   -140.0
    variable compare_spread  0.1

    variable targets {0 10 20 30 40 50 60}
}

proc model_runs::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_runs::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_runs::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc model_runs::dbc {magnitude fundamental} {
    if {$magnitude <= 0} {
        return -Inf
    }
    expr {20.0 * log10($magnitude / $fundamental)}
}

# ------------------------------------------------------------------------------
# One ngspice run in its own folder
# ------------------------------------------------------------------------------
# The deck is copied with $ROOT filled in, and start.spice holds the
# parameters. An error in the log fails the run even when ngspice exits 0.
proc model_runs::ngspice {folder deck parameters} {
    variable root
    file delete -force $folder
    file mkdir $folder

    set text [string map [list {$ROOT} $root] [model_runs::read_text [file join $root bench $deck]]]
    model_runs::write_text [file join $folder deck.sp] $text
    set lines [list "* start of this run"]
    dict for {name value} $parameters {
        lappend lines ".param $name = $value"
    }
    model_runs::write_text [file join $folder start.spice] [join $lines \n]\n

    set back [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $back
    if {$status} {
        error "ngspice failed in [model_runs::relative $folder]: [lindex [split $message \n] 0]"
    }
    model_runs::check_log [model_runs::read_text [file join $folder run.log]]
}

proc model_runs::check_log {text} {
    foreach pattern {{^\s*error\M} {\merror:} {timestep too small} {singular matrix}
            {no such vector} {unknown (device|model)}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "ngspice said '[string trim $line]'"
        }
    }
}

# The decks write on a fixed grid, so the THD window and the FFT read
# computed points and never interpolate.
proc model_runs::uniform {times step} {
    if {[llength $times] < 2} {
        error "model_runs: fewer than two time points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 0.01 * $step} {
            error "model_runs: the table steps by [format %.4g [expr {$time - $previous}]] s\
                at $time s, not by $step s"
        }
        set previous $time
    }
}

# ------------------------------------------------------------------------------
# Lines of a spectrum in bins
# ------------------------------------------------------------------------------
# Magnitudes of bins 0 to top, the harmonics 1 to count at multiples of
# line_bin, and the largest other bin more than guard bins from DC and from
# every harmonic: {lines {A1 ... An} spur_bin K spur M}
proc model_runs::lines {magnitudes line_bin count guard top} {
    if {$line_bin < 1 || $count * $line_bin > $top} {
        error "model_runs: harmonic $count of bin $line_bin lies above bin $top"
    }
    if {[llength $magnitudes] <= $top} {
        error "model_runs: the spectrum has [llength $magnitudes] bins, fewer than [expr {$top + 1}]"
    }
    set largest 0.0
    for {set bin 0} {$bin <= $top} {incr bin} {
        set magnitude [lindex $magnitudes $bin]
        if {![long_runs::number $magnitude] || $magnitude < 0} {
            error "model_runs: bin $bin holds '$magnitude', not a magnitude"
        }
        set largest [expr {max($largest, $magnitude)}]
    }
    set fundamental [lindex $magnitudes $line_bin]
    if {$fundamental <= 0 || $fundamental < $largest} {
        error "model_runs: the fundamental is not the largest line"
    }

    set lines {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        lappend lines [lindex $magnitudes [expr {$harmonic * $line_bin}]]
    }
    set spur_bin ""
    set spur -1.0
    for {set bin 0} {$bin <= $top} {incr bin} {
        set nearest [expr {round(double($bin) / $line_bin)}]
        if {abs($bin - $nearest * $line_bin) <= $guard} continue
        if {[lindex $magnitudes $bin] > $spur} {
            set spur [lindex $magnitudes $bin]
            set spur_bin $bin
        }
    }
    if {$spur_bin eq ""} {
        error "model_runs: no bin lies away from the harmonics"
    }
    dict create lines $lines spur_bin $spur_bin spur $spur
}

# ------------------------------------------------------------------------------
# Table of sar_bench
# ------------------------------------------------------------------------------
# Rows by target, failure texts by target, and whether the run reached its
# count of failures
proc model_runs::calibration {text} {
    set rows {}
    set failures {}
    set count ""
    set header 0
    foreach line [split $text \n] {
        if {[regexp {^\s*target\s+r3_kohm\s+right\s+final\s+done_us\s+result\s*$} $line]} {
            set header 1
        } elseif {[regexp {^\s*(\d+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(pass|fail)\s*$} $line \
                - target r3 right final done result]} {
            if {![string is double -strict $r3]
                    || ($done ne "none" && ![string is double -strict $done])} {
                error "model_runs: garbled calibration line '$line'"
            }
            dict set rows $target [dict create r3_kohm $r3 right $right final $final \
                done_us $done result $result]
        } elseif {[regexp {^target (\d+): (.+)$} $line - target reason]} {
            dict lappend failures $target $reason
        } elseif {[regexp {^failures = (\d+)$} $line - count]} {
        } elseif {[regexp {^\s*\d} $line]} {
            error "model_runs: garbled calibration line '$line'"
        }
    }
    if {!$header} {
        error "model_runs: the calibration output has no table"
    }
    set listed 0
    dict for {target reasons} $failures {
        incr listed [llength $reasons]
    }
    if {$count ne "" && $count != $listed} {
        error "model_runs: the calibration output counts $count failures and lists $listed"
    }
    dict create rows $rows failures $failures complete [expr {$count ne ""}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A result: state (ended or failed), reason, seconds, command and figures
proc model_runs::result {command} {
    dict create state failed reason "" seconds "" command $command figures {}
}

# A run's time, and its figures or the reason that it stopped
proc model_runs::close_result {result began status figures} {
    dict set result seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    if {$status} {
        dict set result reason $figures
    } else {
        dict set result state ended
        dict set result figures $figures
    }
    return $result
}

proc model_runs::tone_run {name amplitude_mvpp tmax} {
    variable out
    variable tone_hz
    variable grid_step
    variable thd_start
    variable thd_periods

    set folder [file join $out $name]
    set result [model_runs::result "cd [model_runs::relative $folder] && ngspice -b deck.sp"]
    set began [clock milliseconds]
    set status [catch {
        model_runs::ngspice $folder long/model_thd.sp [dict create \
            amplitude [format %.10g [expr {$amplitude_mvpp / 2000.0}]] tmax [format %.10g $tmax]]
        set table [waveform::read [file join $folder tone.txt]]
        set times [waveform::column $table time]
        set values [waveform::column $table i(vam_bp)]
        model_runs::uniform $times $grid_step
        set amplitudes [thd::spectrum $times $values $tone_hz $thd_start $thd_periods]
        set thd [thd::percent $times $values $tone_hz $thd_start $thd_periods]
        dict create amplitudes $amplitudes thd_pct $thd
    } figures]
    model_runs::close_result $result $began $status $figures
}

proc model_runs::spectrum_run {} {
    variable out
    variable tone_hz
    variable grid_step
    variable spectrum_mvpp
    variable spectrum_start
    variable spectrum_points
    variable line_bin
    variable top_bin
    variable guard_bins
    variable compare_above
    variable compare_spread

    set folder [file join $out spectrum]
    set result [model_runs::result "cd [model_runs::relative $folder] && ngspice -b deck.sp"]
    set began [clock milliseconds]
    set status [catch {
        model_runs::ngspice $folder long/model_spectrum.sp [dict create \
            amplitude [format %.10g [expr {$spectrum_mvpp / 2000.0}]]]

        set table [waveform::read [file join $folder tone.txt]]
        set times [waveform::column $table time]
        set values [waveform::column $table i(vam_bp)]
        if {[llength $times] != $spectrum_points} {
            error "the record holds [llength $times] points, not $spectrum_points"
        }
        model_runs::uniform $times $grid_step

        # thd.tcl's window must end inside the record, so it takes one period less
        set direct [thd::spectrum $times $values $tone_hz [lindex $times 0] [expr {$line_bin - 1}]]

        set spectrum [waveform::read [file join $folder spectrum_fft.txt]]
        set frequencies [waveform::column $spectrum frequency]
        set magnitudes [waveform::column $spectrum magnitude]
        if {[llength $magnitudes] != $spectrum_points / 2 + 1} {
            error "the FFT holds [llength $magnitudes] bins, not [expr {$spectrum_points / 2 + 1}]"
        }
        if {abs([lindex $frequencies $line_bin] / $tone_hz - 1) > 1e-4} {
            error "bin $line_bin lies at [lindex $frequencies $line_bin] Hz, not at the tone"
        }
        set found [model_runs::lines $magnitudes $line_bin 10 $guard_bins $top_bin]

        # Both methods must agree on the lines well above the floor
        set fundamental [lindex [dict get $found lines] 0]
        foreach fft [dict get $found lines] dft $direct harmonic {1 2 3 4 5 6 7 8 9 10} {
            set fft_dbc [model_runs::dbc $fft $fundamental]
            set dft_dbc [model_runs::dbc $dft [lindex $direct 0]]
            if {$fft_dbc > $compare_above
                    && abs($fft_dbc - $dft_dbc) > $compare_spread} {
                error [format "harmonic %d reads %.2f dBc in the FFT and %.2f dBc in thd.tcl" \
                    $harmonic $fft_dbc $dft_dbc]
            }
        }

        # Bins from the grid, since ngspice scales them by N - 1 steps
        set bin_hz [expr {1.0 / ($spectrum_points * $grid_step)}]
        set lines [list "frequency_hz magnitude_dbc"]
        for {set bin 0} {$bin <= $top_bin} {incr bin} {
            lappend lines [format "%.6e %.3f" [expr {$bin * $bin_hz}] \
                [model_runs::dbc [lindex $magnitudes $bin] $fundamental]]
        }
        model_runs::write_text [file join $out spectrum.txt] [join $lines \n]\n

        dict create fft [dict get $found lines] direct $direct bin_hz $bin_hz \
            spur_bin [dict get $found spur_bin] spur [dict get $found spur]
    } figures]
    model_runs::close_result $result $began $status $figures
}

proc model_runs::calibration_run {} {
    variable root
    variable out
    variable targets

    set folder [file join $out calibration]
    set list [join $targets ,]
    set result [model_runs::result \
        "tclsh scripts/sar_bench.tcl -targets $list -out [model_runs::relative $folder]"]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder run.log]
    set began [clock milliseconds]
    set status [catch {exec [info nameofexecutable] [file join $root scripts sar_bench.tcl] \
        -targets $list -out $folder >& $log} message]
    dict set result seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set text [model_runs::read_text $log]
    if {[catch {model_runs::calibration $text} table]} {
        dict set result reason $table
        return $result
    }
    dict set result figures $table
    if {$status} {
        set said [lindex [regexp -all -inline -line {^.*\S.*$} $text] end]
        dict set result reason "sar_bench stopped with '$said'"
    } elseif {![dict get $table complete]} {
        dict set result reason "sar_bench stopped before its count of failures"
    } else {
        dict set result state ended
    }
    return $result
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
proc model_runs::failed_text {result} {
    regsub -all {\s+} "failed: [dict get $result reason]" " "
}

proc model_runs::run_table {names results commit} {
    set rows {}
    foreach name $names {
        set result [dict get $results $name]
        lappend rows [list $name $commit [format %.1f [dict get $result seconds]] \
            "``[dict get $result command]``"]
    }
    rst::table {Run Commit "Time (s)" Command} $rows
}

proc model_runs::thd_section {results commit} {
    variable amplitudes
    variable step_check
    variable step_spread
    variable grid_step
    variable tmax
    variable tmax_fine
    variable thd_start
    variable thd_periods
    variable tone_hz
    variable root

    set limit [long_runs::limit [long_runs::rows [file join $root signoff biquad.toml]] thd_bp max]
    set rows {}
    set names {}
    set failed 0
    foreach amplitude $amplitudes {
        set name [format thd_%03d $amplitude]
        lappend names $name
        set result [dict get $results $name]
        if {[dict get $result state] ne "ended"} {
            lappend rows [list $name $amplitude -- -- -- -- [model_runs::failed_text $result]]
            incr failed
            continue
        }
        set figures [dict get $result figures]
        lassign [dict get $figures amplitudes] first - third - fifth
        lappend rows [list $name $amplitude [format %.4f [expr {$first * 1e6}]] \
            [format %.1f [model_runs::dbc $third $first]] [format %.1f [model_runs::dbc $fifth $first]] \
            [format %.4g [dict get $figures thd_pct]] recorded]
    }

    set name [format thd_%03d_fine $step_check]
    lappend names $name
    set fine [dict get $results $name]
    set coarse [dict get $results [format thd_%03d $step_check]]
    if {[dict get $fine state] ne "ended"} {
        lappend rows [list $name $step_check -- -- -- -- [model_runs::failed_text $fine]]
        incr failed
    } else {
        set figures [dict get $fine figures]
        lassign [dict get $figures amplitudes] first - third - fifth
        set row [list $name $step_check [format %.4f [expr {$first * 1e6}]] \
            [format %.1f [model_runs::dbc $third $first]] [format %.1f [model_runs::dbc $fifth $first]] \
            [format %.4g [dict get $figures thd_pct]]]
        if {[dict get $coarse state] ne "ended"} {
            lappend row "failed: no run at the usual step to compare"
            incr failed
        } else {
            set spread [expr {abs([dict get $figures thd_pct] / [dict get $coarse figures thd_pct] - 1)}]
            set text [format "%.3f %% apart" [expr {100.0 * $spread}]]
            if {$spread <= $step_spread} {
                lappend row "met: $text"
            } else {
                lappend row "missed: $text"
                incr failed
            }
        }
        lappend rows $row
    }

    set lines [long_runs::heading "8.1 Band-pass THD against amplitude" -]
    lappend lines [rst::wrap "A 2.000 MHz tone starts at 0, and THD is taken over the\
        $thd_periods periods from [format %.0f [expr {$thd_start * 1e6}]] us,\
        [format %.0f [expr {$thd_start * acos(-1) * $tone_hz / 4}]] time constants of the\
        band-pass envelope at Q = 4 after the start. The deck writes the output on a grid\
        of 256 points a period ([expr {$grid_step * 1e9}] ns) with an internal step of at most\
        [expr {$tmax * 1e9}] ns, and THD comes from harmonics 2 to 10 by scripts/thd.tcl, the\
        code of the thd testbench. The run at $step_check mVpp is repeated with a step of\
        [expr {$tmax_fine * 1e9}] ns (thd_[format %03d $step_check]_fine), and its THD must lie\
        within [format %.0f [expr {100.0 * $step_spread}]] % of the other, so that the step\
        does not set the figures. The row thd_bp (at most $limit % at 100 mVpp) is judged on\
        transistors, and the model's figures are recorded."] ""
    lappend lines [rst::wrap "The figures and verdicts are given in the following table."] ""
    lappend lines [rst::table {Run "Amplitude (mVpp)" "Fundamental (uA)" "H3 (dBc)" "H5 (dBc)" \
        "THD (%)" Verdict} $rows] ""
    set at [format thd_%03d 100]
    if {[dict exists $results $at] && [dict get $results $at state] eq "ended"} {
        lappend lines [rst::wrap "At 100 mVpp, the amplitude of the thd testbench, the\
            model's THD is [format %.3f [dict get $results $at figures thd_pct]] % ($at)."] ""
    }
    lappend lines [rst::wrap "The runs behind them are given in the following table,\
        each with its commit, its time on one thread and its command. Each command runs\
        bench/long/model_thd.sp as deck.sp, with the amplitude and the step in start.spice."] ""
    lappend lines [model_runs::run_table $names $results $commit] ""
    list [join $lines \n] $failed
}

proc model_runs::spectrum_section {results commit} {
    variable spectrum_mvpp
    variable spectrum_start
    variable spectrum_points
    variable line_bin
    variable top_bin
    variable guard_bins
    variable compare_above
    variable compare_spread
    variable tone_hz

    set result [dict get $results spectrum]
    set span [expr {$line_bin / $tone_hz}]
    set lines [long_runs::heading "8.2 Spectrum of the band-pass output" -]
    lappend lines [rst::wrap "A $spectrum_mvpp mVpp tone at 2.000 MHz starts at 0, and the\
        $spectrum_points points of the $line_bin periods ([format %.0f [expr {$span * 1e6}]] us)\
        from [format %.0f [expr {$spectrum_start * 1e6}]] us on are taken through a periodic Hann window by\
        ngspice's fft. The record holds whole periods, so each harmonic falls in its own bin\
        ([format %.3f [expr {$tone_hz / $line_bin / 1e3}]] kHz wide) and leaks only into the\
        two bins beside it. The harmonics are also taken by scripts/thd.tcl over the first\
        [expr {$line_bin - 1}] periods of the record, and the two must agree within $compare_spread dB on every line above\
        [format %.0f $compare_above] dBc. Far below that, each method reads its own floor, which the nine\
        digits of the written table set near -190 dBc for thd.tcl. The highest other spur is the largest bin up to\
        [format %.1f [expr {$top_bin * $tone_hz / $line_bin / 1e6}]] MHz that lies more than\
        $guard_bins bins from DC and from every harmonic. The spectrum over that range is kept\
        in build/model_runs/spectrum.txt (frequency in Hz, magnitude in dBc) for plots."] ""

    set failed 0
    if {[dict get $result state] ne "ended"} {
        lappend lines [rst::wrap "The run gave no spectrum:\
            [string range [model_runs::failed_text $result] 8 end]."] ""
        set failed 1
    } else {
        set figures [dict get $result figures]
        set fft [dict get $figures fft]
        set direct [dict get $figures direct]
        set fundamental [lindex $fft 0]
        lappend lines [rst::wrap "The fundamental is [format %.4f [expr {$fundamental * 1e6}]]\
            uA in the FFT and [format %.4f [expr {[lindex $direct 0] * 1e6}]] uA in thd.tcl.\
            The harmonics and the highest other spur are given in the following table."] ""
        set rows {}
        for {set harmonic 2} {$harmonic <= 10} {incr harmonic} {
            set index [expr {$harmonic - 1}]
            lappend rows [list "H$harmonic" [format %.3f [expr {$harmonic * $tone_hz / 1e6}]] \
                [format %.1f [model_runs::dbc [lindex $fft $index] $fundamental]] \
                [format %.1f [model_runs::dbc [lindex $direct $index] [lindex $direct 0]]]]
        }
        set spur_bin [dict get $figures spur_bin]
        lappend rows [list "Highest other spur" \
            [format %.4f [expr {$spur_bin * [dict get $figures bin_hz] / 1e6}]] \
            [format %.1f [model_runs::dbc [dict get $figures spur] $fundamental]] "not taken"]
        lappend lines [rst::table {Line "Frequency (MHz)" "FFT (dBc)" "thd.tcl (dBc)"} $rows] ""
    }
    lappend lines [rst::wrap "The run behind them is given in the following table, with its\
        commit, its time on one thread and its command, which runs bench/long/model_spectrum.sp\
        as deck.sp with the amplitude in start.spice."] ""
    lappend lines [model_runs::run_table spectrum $results $commit] ""
    list [join $lines \n] $failed
}

proc model_runs::calibration_section {results commit} {
    variable targets

    set result [dict get $results calibration]
    set rows {}
    set failed 0
    set reasons {}
    set table [dict get $result figures]
    foreach target $targets {
        if {$table ne "" && [dict exists $table rows $target]} {
            set row [dict get $table rows $target]
            set verdict met
            if {[dict get $row result] ne "pass"} {
                set texts {}
                if {[dict exists $table failures $target]} {
                    set texts [dict get $table failures $target]
                }
                set verdict "missed: [join $texts {, }]"
                incr failed
            }
            lappend rows [list $target [dict get $row r3_kohm] [dict get $row right] \
                [dict get $row final] [dict get $row done_us] $verdict]
        } else {
            lappend rows [list $target -- -- -- -- [model_runs::failed_text $result]]
            incr failed
        }
    }

    set lines [long_runs::heading "8.3 Calibration from many starts" -]
    lappend lines [rst::wrap "scripts/sar_bench.tcl runs the controller\
        (build/sar/biquad_sar.vvp in d_cosim) against the model, whose gm2 follows the code\
        through the tuning law of the sar_bench testbench. For each target, fixed-code runs\
        set r3 so that the right code, the highest code whose latch sign is 0, is the target\
        with about half a code of margin each side, and the closed loop then starts from en.\
        A start is met when the final code is the right code, done rises at most 30 us after\
        en without overlapping cal, and code and done hold for 5 us after done. The done time\
        is taken from the rise of en."] ""
    lappend lines [rst::wrap "The figures and verdicts of each start are given in the\
        following table."] ""
    lappend lines [rst::table {Target "r3 (kOhm)" "Right code" "Final code" "Done (us)" Verdict} \
        $rows] ""
    if {[dict get $result state] ne "ended" && $table ne ""} {
        lappend lines [rst::wrap "The run itself failed:\
            [string range [model_runs::failed_text $result] 8 end]."] ""
        incr failed
    }
    lappend lines [rst::wrap "The run behind them is given in the following table, with its\
        commit, its time on one thread and its command, which is that of \`make sar-bench\
        TARGETS=[join $targets ,]\` with its own folder."] ""
    lappend lines [model_runs::run_table calibration $results $commit] ""
    list [join $lines \n] $failed
}

proc model_runs::block {results commit} {
    set lines [list $long_runs::model_begin ""]
    lappend lines {*}[long_runs::heading "8 Runs on the model" =]
    lappend lines [rst::wrap "The Verilog-A model of the biquad (veriloga/biquad.va, built by\
        \`make model\`) runs through three cases too long for CI: band-pass THD against the\
        amplitude of the tone, a long spectrum of the band-pass output, and calibration from\
        many starts. Every figure in this section comes from the model at its typical values,\
        not from the schematic or the extracted layout. The section is written by\
        scripts/model_runs.tcl, which \`make model-runs\` runs, and each run uses one ngspice\
        thread in its own folder under build/model_runs."] ""
    lappend lines [rst::wrap "In the tone runs the model is held at the code whose f0 lies\
        nearest 2.000 MHz (gm2_per_volt = 1 mS/V and V(tune, vag) = 0.4097 V). The tone drives\
        in through the 1 kOhm of the coil, each output is loaded by 5 kOhm to vag, and the\
        band-pass current is read by the ammeter in series with its load."] ""

    set failed 0
    foreach section {thd_section spectrum_section calibration_section} {
        lassign [model_runs::$section $results $commit] text count
        lappend lines $text
        incr failed $count
    }
    lappend lines $long_runs::model_end
    list [join $lines \n] $failed
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc model_runs::main {arguments} {
    variable root
    variable out
    variable page
    variable amplitudes
    variable step_check
    variable tmax
    variable tmax_fine

    if {[llength $arguments] > 0} {
        error "usage: model_runs.tcl"
    }
    cd $root
    foreach built {build/sar/biquad_sar.vvp build/veriloga/biquad.osdi} {
        if {![file readable $built]} {
            error "model_runs: $built is missing (make rtl model)"
        }
    }
    if {![file readable $page]} {
        error "model_runs: $page is missing, and it holds the transistor runs"
    }
    set text [model_runs::read_text $page]
    long_runs::model_block $text
    file mkdir $out
    set commit [long_runs::commit]

    set results {}
    foreach amplitude $amplitudes {
        set name [format thd_%03d $amplitude]
        dict set results $name [model_runs::tone_run $name $amplitude $tmax]
        puts "model_runs: $name [dict get $results $name state]"
    }
    set name [format thd_%03d_fine $step_check]
    dict set results $name [model_runs::tone_run $name $step_check $tmax_fine]
    puts "model_runs: $name [dict get $results $name state]"

    set lines [list "amplitude_mvpp thd_pct" "# typical values, 2.000 MHz tone"]
    foreach amplitude $amplitudes {
        set result [dict get $results [format thd_%03d $amplitude]]
        if {[dict get $result state] eq "ended"} {
            lappend lines [format "%d %.6g" $amplitude [dict get $result figures thd_pct]]
        }
    }
    model_runs::write_text [file join $out thd.txt] [join $lines \n]\n

    dict set results spectrum [model_runs::spectrum_run]
    puts "model_runs: spectrum [dict get $results spectrum state]"
    dict set results calibration [model_runs::calibration_run]
    puts "model_runs: calibration [dict get $results calibration state]"

    lassign [model_runs::block $results $commit] block failed
    model_runs::write_text $page [long_runs::with_model_block $text $block]
    puts "model_runs: $page written, $failed cases missed or failed"
    expr {$failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_runs::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
