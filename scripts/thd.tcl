# ==============================================================================
# thd.tcl  Harmonic distortion over whole periods
# ==============================================================================

namespace eval thd {
    variable points_per_period 256
    variable harmonics         10
}

# ------------------------------------------------------------------------------
# Amplitude of harmonics 1 to N over a window of whole periods
# ------------------------------------------------------------------------------
proc thd::spectrum {times values frequency start periods} {
    variable points_per_period
    variable harmonics

    if {$frequency <= 0 || $periods < 1 || $periods != int($periods)} {
        error "thd: needs a positive frequency and a whole number of periods"
    }
    set stop [expr {$start + $periods / double($frequency)}]
    set count [expr {$points_per_period * $periods}]
    set samples [waveform::resample $times $values $start $stop $count]

    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set step [expr {2.0 * $pi * $harmonic * $periods / $count}]
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach sample $samples {
            set real [expr {$real + $sample * cos($step * $n)}]
            set imaginary [expr {$imaginary - $sample * sin($step * $n)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# ------------------------------------------------------------------------------
# THD in percent of the fundamental
# ------------------------------------------------------------------------------
proc thd::percent {times values frequency start periods} {
    set amplitudes [thd::spectrum $times $values $frequency $start $periods]
    set fundamental [lindex $amplitudes 0]
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }

    # A window with no tone gives a ratio of noise, never a figure
    set largest 0.0
    foreach amplitude $amplitudes {
        if {$amplitude > $largest} { set largest $amplitude }
    }
    if {$fundamental <= 0 || $fundamental < $largest} {
        error "thd: the fundamental is not the largest line"
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}
