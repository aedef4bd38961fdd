# ==============================================================================
# waveform.tcl  Reader for ngspice wrdata tables
# ==============================================================================
# Tables come from `set wr_singlescale` and `set wr_vecnames`: one header line
# of vector names, then one row of numbers a time point.

namespace eval waveform {
    namespace export read column resample
}

# ------------------------------------------------------------------------------
# Read a table into a dict: names, and one list of values a name
# ------------------------------------------------------------------------------
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "waveform: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "waveform: $path has no header of vector names"
        }
    }

    set table [dict create names $names]
    foreach name $names {
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "waveform: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "waveform: $path line $row: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }

    set times [dict get $table [lindex $names 0]]
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "waveform: $path: time runs backwards at $time"
        }
        set previous $time
    }
    return $table
}

# ------------------------------------------------------------------------------
# One column by name
# ------------------------------------------------------------------------------
proc waveform::column {table name} {
    if {![dict exists $table $name] || $name eq "names"} {
        error "waveform: no vector '$name' (have [dict get $table names])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Linear resampling onto a uniform grid
# ------------------------------------------------------------------------------
proc waveform::resample {times values start stop count} {
    if {$count < 2} {
        error "waveform: resample needs at least two points"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "waveform: window $start to $stop lies outside the data"
    }
    set step [expr {($stop - $start) / double($count)}]
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}
