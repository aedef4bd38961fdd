# ==============================================================================
# jobs.tcl  Background runs and command lines of the long scripts
# ==============================================================================

namespace eval jobs {}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# Options come as -name value pairs, with -collect as the one flag. The
# defaults name every option that is known. A -jobs value must be a positive
# integer.
proc jobs::options {name defaults arguments usage} {
    set options [dict merge $defaults {-collect 0}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option eq "-collect"} {
            dict set options -collect 1
        } elseif {[dict exists $defaults $option] && [llength $arguments] > 0} {
            set arguments [lassign $arguments value]
            dict set options $option $value
        } else {
            error $usage
        }
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "$name: the job count must be a positive integer"
        }
    }
    return $options
}

# ------------------------------------------------------------------------------
# Background runs
# ------------------------------------------------------------------------------
# The command's output goes into the open channel log. When it ends, the
# callback is called with its exit status appended (0, the child's status, or
# "error: message").
proc jobs::launch {command log callback} {
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list jobs::drain $channel $log $callback]
}

proc jobs::drain {channel log callback} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $message"}]
    }
    {*}$callback $status
}
