# ==============================================================================
# ringdown.tcl  Pole frequency and Q from a ring-down
# ==============================================================================
# A second-order pole pair rings as A exp(-sigma t) sin(wd t + phi) on top of a
# constant. Its extrema are exactly pi/wd apart, and the difference of two
# neighbouring extrema falls as exp(-sigma t), whatever the constant.

namespace eval ringdown {
    variable hysteresis 0.02
    variable floor      0.03
    variable least      5
}

# ------------------------------------------------------------------------------
# Extrema with hysteresis, refined by a parabola through three points
# ------------------------------------------------------------------------------
proc ringdown::extrema {times values} {
    variable hysteresis

    set high -Inf
    set low Inf
    foreach value $values {
        if {$value > $high} { set high $value }
        if {$value < $low}  { set low $value }
    }
    set band [expr {$hysteresis * ($high - $low)}]
    if {$band <= 0} {
        error "ringdown: the signal is flat"
    }

    set found {}
    set look_for_max 1
    set max_value -Inf
    set min_value Inf
    set max_index 0
    set min_index 0
    set index 0
    foreach value $values {
        if {$value > $max_value} { set max_value $value; set max_index $index }
        if {$value < $min_value} { set min_value $value; set min_index $index }
        if {$look_for_max && $value < $max_value - $band} {
            lappend found $max_index
            set min_value $value
            set min_index $index
            set look_for_max 0
        } elseif {!$look_for_max && $value > $min_value + $band} {
            lappend found $min_index
            set max_value $value
            set max_index $index
            set look_for_max 1
        }
        incr index
    }
    set count [llength $values]

    set result {}
    foreach i $found {
        if {$i < 1 || $i >= $count - 1} continue
        lappend result [ringdown::vertex \
            [lrange $times [expr {$i - 1}] [expr {$i + 1}]] \
            [lrange $values [expr {$i - 1}] [expr {$i + 1}]]]
    }
    return $result
}

proc ringdown::vertex {times values} {
    lassign $times t0 t1 t2
    lassign $values v0 v1 v2
    set d1 [expr {($v1 - $v0) / ($t1 - $t0)}]
    set d2 [expr {($v2 - $v1) / ($t2 - $t1)}]
    set curvature [expr {($d2 - $d1) / ($t2 - $t0)}]
    if {$curvature == 0} {
        return [list $t1 $v1]
    }
    # Vertex of the parabola through the three points
    set time [expr {($t0 + $t1) / 2.0 - $d1 / (2.0 * $curvature)}]
    if {$time < $t0 || $time > $t2} {
        return [list $t1 $v1]
    }
    set value [expr {$v0 + $d1 * ($time - $t0) + $curvature * ($time - $t0) * ($time - $t1)}]
    return [list $time $value]
}

# ------------------------------------------------------------------------------
# Least-squares slope
# ------------------------------------------------------------------------------
proc ringdown::slope {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

# ------------------------------------------------------------------------------
# f0 and Q of the ring that starts at or after start
# ------------------------------------------------------------------------------
proc ringdown::measure {times values {start 0}} {
    variable floor
    variable least

    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 10} {
        error "ringdown: too few points after $start"
    }

    # The first extremum carries the step's own edge, so it is skipped
    set points [lrange [ringdown::extrema $window_times $window_values] 1 end]

    # Feedthrough of a fast edge rings far above f0 and dies within a few
    # nanoseconds. Its extrema are packed much closer than the ring's own,
    # and the rise to the first peak takes about half a half-period, so the
    # fit starts where the spacing first reaches 3/4 of the median.
    set gaps {}
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lappend gaps [expr {[lindex $points $k+1 0] - [lindex $points $k 0]}]
    }
    if {[llength $gaps]} {
        set median [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
        set from 0
        while {[lindex $gaps $from] < 0.75 * $median} { incr from }
        set points [lrange $points $from end]
    }

    set used {}
    set first {}
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] t_a v_a
        lassign [lindex $points [expr {$k + 1}]] t_b v_b
        set swing [expr {abs($v_b - $v_a)}]
        if {$first eq ""} { set first $swing }
        if {$swing < $floor * $first} break
        lappend used [list $t_a $t_b $swing]
    }
    if {[llength $used] + 1 < $least} {
        error "ringdown: only [expr {[llength $used] + 1}] usable extrema, need $least"
    }

    set indices {}
    set instants {}
    set centres {}
    set logs {}
    set k 0
    foreach item $used {
        lassign $item t_a t_b swing
        lappend indices $k
        lappend instants $t_a
        lappend centres [expr {($t_a + $t_b) / 2.0}]
        lappend logs [expr {log($swing)}]
        incr k
    }
    lappend indices $k
    lappend instants [lindex $used end 1]

    set half_period [ringdown::slope $indices $instants]
    set sigma [expr {-[ringdown::slope $centres $logs]}]
    if {$half_period <= 0} {
        error "ringdown: extrema are not ordered in time"
    }
    if {$sigma <= 0} {
        error "ringdown: the ring does not decay"
    }

    set pi [expr {acos(-1)}]
    set omega_d [expr {$pi / $half_period}]
    set omega_0 [expr {sqrt($omega_d * $omega_d + $sigma * $sigma)}]
    return [dict create \
        f0 [expr {$omega_0 / (2.0 * $pi)}] \
        q  [expr {$omega_0 / (2.0 * $sigma)}] \
        extrema [expr {[llength $used] + 1}]]
}
