# ============================================================================
# vco_measure.tcl : ring frequency, band overlap and replica error
# ============================================================================

package require Tcl 8.6
package provide quavel::vco_measure 1.0

namespace eval vco {
    variable periods 5
}

proc vco::require_numbers {values} {
    foreach value $values {
        if {![bench::is_number $value]} { error "vco: '$value' is not a number" }
    }
}

# ---------------------------------------------------------------------------
# Ring edges
# ---------------------------------------------------------------------------
# Rising zero crossings of the differential ring voltage, each counted only
# after the ring went below -50 mV, so a stalled ring gives none
proc vco::ring_edges {time ring start} {
    set edges {}
    set armed 0
    set before [lindex $time 0]
    set previous [lindex $ring 0]
    foreach moment $time value $ring {
        if {$value < -0.05} {
            set armed 1
        } elseif {$armed && $previous < 0 && $value >= 0} {
            set edge [expr {$before + ($moment - $before) * (0 - $previous) / ($value - $previous)}]
            if {$edge > $start} { lappend edges $edge }
            set armed 0
        }
        set before $moment
        set previous $value
    }
    return $edges
}

# Peak of the ring voltage between two times
proc vco::peak {time ring first last} {
    set peak {}
    foreach moment $time value $ring {
        if {$moment < $first || $moment > $last} continue
        if {$peak eq {} || $value > $peak} { set peak $value }
    }
    return $peak
}

# ---------------------------------------------------------------------------
# Free-running point
# ---------------------------------------------------------------------------
# Frequency (GHz) and supply power (mW) over the last $periods cycles. The
# start-up kick can leave the ring growing for a few cycles, so the
# result is empty when fewer than two cycles precede the window or when the
# first cycle of the window peaks more than 2% below the last; the caller
# then runs the point longer.
proc vco::measure_point {file vdd} {
    variable periods
    lassign [bench::read_wrdata $file 2] time ring current
    set edges [ring_edges $time $ring [lindex $time 0]]
    if {[llength $edges] < $periods + 3} { return {} }
    set window [lrange $edges end-$periods end]
    set first [lindex $window 0]
    set last  [lindex $window end]
    set early [peak $time $ring $first [lindex $window 1]]
    set late  [peak $time $ring [lindex $window end-1] $last]
    if {$early < 0.98 * $late} { return {} }
    set frequency [expr {[measure::frequency $window] / 1e9}]

    set charge 0.0
    set begin {}
    foreach moment $time value $current {
        if {$moment < $first || $moment > $last} continue
        if {$begin eq {}} {
            set begin $moment
        } else {
            set charge [expr {$charge + 0.5 * ($value + $previous) * ($moment - $end)}]
        }
        set end $moment
        set previous $value
    }
    set power [expr {-$charge / ($end - $begin) * $vdd * 1e3}]
    return [list $frequency $power]
}

# ---------------------------------------------------------------------------
# Ramp deck
# ---------------------------------------------------------------------------
# Ring frequency (GHz) of a ramp deck from start to stop (the run's end
# when stop is empty), or {} when fewer than periods + 1 rising edges lie
# between them
proc vco::ramp_frequency {file start {stop {}}} {
    variable periods
    lassign [bench::read_wrdata $file 2] time ring
    set edges [ring_edges $time $ring $start]
    if {$stop ne {}} { set edges [lmap edge $edges { expr {$edge <= $stop ? $edge : [continue]} }] }
    if {[llength $edges] < $periods + 1} { return {} }
    return [expr {[measure::frequency [lrange $edges end-$periods end]] / 1e9}]
}

# Ring frequency of each window {level from to} of a step deck, {} for a
# window with too few edges
proc vco::step_frequencies {file windows} {
    return [lmap window $windows { ramp_frequency $file [lindex $window 1] [lindex $window 2] }]
}

# ---------------------------------------------------------------------------
# Tuning curves
# ---------------------------------------------------------------------------
# Control voltages of a band's tuning points: count points evenly from low to
# high. The ends keep the text they were given, so a run with more points
# names its end decks as a run with two does.
proc vco::window {low high count} {
    require_numbers [list $low $high]
    if {![string is integer -strict $count] || $count < 2} {
        error "vco: a tuning window needs a whole number of at least 2 points, not '$count'"
    }
    if {$high <= $low} { error "vco: the tuning window's top $high is not above $low" }
    set window [list $low]
    for {set index 1} {$index < $count - 1} {incr index} {
        lappend window [format %.4f [expr {$low + ($high - $low) * $index / ($count - 1.0)}]]
    }
    lappend window $high
    return $window
}

# Least overlap of adjacent bands (%) inside the window, as a share of the
# slower band's span. Each curve runs from the fast end to the slow end of
# the window; the curves come in band order, fastest first.
proc vco::overlap {curves} {
    if {[llength $curves] < 2} { error "vco: overlap needs at least two bands" }
    set least {}
    foreach fast [lrange $curves 0 end-1] slow [lrange $curves 1 end] {
        foreach curve [list $fast $slow] {
            if {[llength $curve] < 4 || [llength $curve] % 2} {
                error "vco: a tuning curve needs vctl and f pairs: $curve"
            }
            require_numbers $curve
        }
        set top    [expr {min([lindex $fast 1], [lindex $slow 1])}]
        set bottom [expr {max([lindex $fast end], [lindex $slow end])}]
        set span   [expr {[lindex $slow 1] - [lindex $slow end]}]
        if {$span <= 0} { error "vco: band curve does not fall across the window: $slow" }
        set share [expr {100.0 * ($top - $bottom) / $span}]
        if {$least eq {} || $share < $least} { set least $share }
    }
    return $least
}

# ---------------------------------------------------------------------------
# Replica regulation
# ---------------------------------------------------------------------------
# Largest |replica low level - vctl| (mV) over vctl from low to high, from a
# DC sweep written as vctl, vrep; the sweep must cover the whole range
proc vco::replica_error {file low high} {
    lassign [bench::read_wrdata $file 1] vctl vrep
    set worst {}
    set reached_low 0
    set reached_high 0
    foreach control $vctl level $vrep {
        if {$control < $low - 1e-6 || $control > $high + 1e-6} continue
        if {abs($control - $low) < 1e-6} { set reached_low 1 }
        if {abs($control - $high) < 1e-6} { set reached_high 1 }
        set error [expr {abs($level - $control) * 1e3}]
        if {$worst eq {} || $error > $worst} { set worst $error }
    }
    if {!$reached_low || !$reached_high} {
        error "vco: replica sweep in $file does not run from $low to $high V"
    }
    return $worst
}

# Control voltages below and above the window's middle at which the replica
# first leaves regulation by more than tolerance (V), from the same DC
# sweep. A side that stays in regulation gives the sweep's end on that side.
proc vco::replica_limits {file middle tolerance} {
    require_numbers [list $middle $tolerance]
    lassign [bench::read_wrdata $file 1] vctl vrep
    set rows [lsort -real -index 0 [lmap control $vctl level $vrep { list $control $level }]]
    if {[llength $rows] < 3} { error "vco: replica sweep in $file has fewer than three points" }
    if {$middle <= [lindex $rows 0 0] || $middle >= [lindex $rows end 0]} {
        error "vco: replica sweep in $file does not hold the window's middle $middle V"
    }

    set bottom [lindex $rows 0 0]
    set top    {}
    set nearest {}
    foreach row $rows {
        lassign $row control level
        set off [expr {abs($level - $control) > $tolerance}]
        if {$nearest eq {} || abs($control - $middle) < abs([lindex $nearest 0] - $middle)} {
            set nearest [list $control $off]
        }
        if {!$off} continue
        if {$control < $middle} {
            set bottom $control
        } elseif {$top eq {}} {
            set top $control
        }
    }
    if {[lindex $nearest 1]} { error "vco: the replica is out of regulation at the window's middle" }
    if {$top eq {}} { set top [lindex $rows end 0] }
    return [list $bottom $top]
}

# ---------------------------------------------------------------------------
# Tuning sign
# ---------------------------------------------------------------------------
# Least tuning gain (GHz/V, frequency falling as vctl rises counts positive)
# over the successive pairs of a ladder of vctl f points, given in any order
proc vco::least_gain {ladder} {
    if {[llength $ladder] < 4 || [llength $ladder] % 2} {
        error "vco: a tuning ladder needs at least two vctl and f pairs: $ladder"
    }
    require_numbers $ladder
    set points [lsort -real -index 0 [lmap {control frequency} $ladder { list $control $frequency }]]
    set least {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set step [expr {[lindex $high 0] - [lindex $low 0]}]
        if {$step <= 0} { error "vco: a tuning ladder repeats vctl [lindex $low 0]" }
        set gain [expr {([lindex $low 1] - [lindex $high 1]) / $step}]
        if {$least eq {} || $gain < $least} { set least $gain }
    }
    return $least
}
