# ==============================================================================
# settle.tcl  Settling time of one or more signals
# ==============================================================================

namespace eval settle {
    variable tail 0.1
}

# ------------------------------------------------------------------------------
# Time after start at which a signal enters its band for good
# ------------------------------------------------------------------------------
# The final value is the mean of the last tenth of the record, and that tenth
# must lie inside the band, so a signal still moving at the end is an error.
proc settle::time {times values start tolerance} {
    variable tail

    if {$tolerance <= 0} {
        error "settle: tolerance must be positive"
    }
    set stop [lindex $times end]
    if {$start >= $stop} {
        error "settle: start $start lies at or after the end of the record"
    }
    set from [expr {$stop - $tail * ($stop - $start)}]

    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2} {
        error "settle: too few points in the last tenth of the record"
    }
    set final [expr {$sum / $count}]

    set last_out $start
    foreach time $times value $values {
        if {$time < $start} continue
        if {abs($value - $final) > $tolerance} {
            set last_out $time
        }
    }
    if {$last_out >= $from} {
        error "settle: the signal has not settled by the end of the record"
    }
    return [expr {$last_out - $start}]
}

# ------------------------------------------------------------------------------
# Slowest of several signals: a list of name and time
# ------------------------------------------------------------------------------
proc settle::worst {times signals start} {
    set worst_name ""
    set worst_time -1
    foreach {name values tolerance} $signals {
        set time [settle::time $times $values $start $tolerance]
        if {$time > $worst_time} {
            set worst_name $name
            set worst_time $time
        }
    }
    if {$worst_name eq ""} {
        error "settle: no signals"
    }
    return [list $worst_name $worst_time]
}
