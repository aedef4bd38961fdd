# ==============================================================================
# synthetic.tcl  Signals with known answers for the tests
# ==============================================================================

namespace eval synthetic {
    variable pi [expr {acos(-1)}]
}

# ------------------------------------------------------------------------------
# Time grid with uneven steps, as a simulator gives
# ------------------------------------------------------------------------------
proc synthetic::grid {stop step} {
    set times {}
    set time 0.0
    set k 0
    while {$time <= $stop} {
        lappend times $time
        set time [expr {$time + $step * (0.6 + 0.8 * (($k * 7919) % 101) / 100.0)}]
        incr k
    }
    return $times
}

# ------------------------------------------------------------------------------
# Band-pass biquad step response: offset until start, then the ring
# ------------------------------------------------------------------------------
proc synthetic::bandpass_step {times f0 q gain offset start} {
    variable pi
    set omega_0 [expr {2.0 * $pi * $f0}]
    set sigma [expr {$omega_0 / (2.0 * $q)}]
    set omega_d [expr {sqrt($omega_0 * $omega_0 - $sigma * $sigma)}]
    set values {}
    foreach time $times {
        if {$time < $start} {
            lappend values $offset
        } else {
            set t [expr {$time - $start}]
            lappend values [expr {$offset + $gain * $omega_0 / ($q * $omega_d) \
                * exp(-$sigma * $t) * sin($omega_d * $t)}]
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Tone with harmonics: amplitudes in units of the fundamental
# ------------------------------------------------------------------------------
proc synthetic::tone {times frequency amplitude harmonics {offset 0.0}} {
    variable pi
    set values {}
    foreach time $times {
        set value [expr {$offset + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
        set order 2
        foreach share $harmonics {
            set value [expr {$value + $amplitude * $share \
                * sin(2.0 * $pi * $order * $frequency * $time + 0.3 * $order)}]
            incr order
        }
        lappend values $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# First-order settling from zero to a final value
# ------------------------------------------------------------------------------
proc synthetic::settling {times final tau start} {
    set values {}
    foreach time $times {
        if {$time < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1.0 - exp(-($time - $start) / $tau))}]
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Write a table as ngspice wrdata does with wr_vecnames and wr_singlescale
# ------------------------------------------------------------------------------
proc synthetic::write_table {path names columns} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " [join $names {     }]"
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set fields {}
        foreach column $columns {
            lappend fields [format %.12e [lindex $column $row]]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Write plain lines, as a deck's echo does
# ------------------------------------------------------------------------------
proc synthetic::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
