# ============================================================================
# phases.tcl : phase edges against the ideal eighth-period grid
# ============================================================================

package require Tcl 8.6
package provide quavel::phases 1.0

namespace eval phases {
    variable count 8
}

# ---------------------------------------------------------------------------
# Edges from a run
# ---------------------------------------------------------------------------
# The run writes ph0..ph7, then op0..op3 and on0..on3. Output edges are the
# rising vdd/2 crossings; ring edges are the rising zero crossings of the
# differential pair, with on-op for phases 4 to 7.
proc phases::read_run {path vdd start} {
    variable count
    set columns [bench::read_wrdata $path [expr {2 * $count}]]
    set time [lindex $columns 0]
    set half [expr {$vdd / 2.0}]
    set outputs {}
    for {set phase 0} {$phase < $count} {incr phase} {
        lappend outputs [after_start [measure::crossings $time [lindex $columns [expr {$phase + 1}]] $half rise] $start]
    }
    set ring {}
    for {set phase 0} {$phase < $count} {incr phase} {
        set pair [expr {$phase % 4}]
        set positive [lindex $columns [expr {$count + 1 + $pair}]]
        set negative [lindex $columns [expr {$count + 5 + $pair}]]
        if {$phase >= 4} { lassign [list $negative $positive] positive negative }
        set difference [lmap high $positive low $negative { expr {$high - $low} }]
        lappend ring [after_start [measure::crossings $time $difference 0.0 rise] $start]
    }
    return [dict create outputs $outputs ring $ring]
}

proc phases::after_start {edges start} {
    set kept {}
    foreach edge $edges { if {$edge >= $start} { lappend kept $edge } }
    return $kept
}

# ---------------------------------------------------------------------------
# Cycles
# ---------------------------------------------------------------------------
# Each ph0 edge with a next one opens a cycle. Every other phase takes its
# edge nearest its slot a0 + k P/8, with P the ph0 period there, so an edge
# that lands after the next ph0 edge still counts in its own cycle. A slot
# with no edge within P/4 fails rather than leaving the cycle out.
proc phases::cycles {edges} {
    variable count
    if {[llength $edges] != $count} {
        error "phases: [llength $edges] edge lists, not $count"
    }
    for {set phase 0} {$phase < $count} {incr phase} {
        set list [lindex $edges $phase]
        if {[llength $list] < 2} { error "phases: ph$phase has [llength $list] rising edges" }
        measure::require_numbers ph$phase $list
        measure::require_ascending ph$phase $list
    }

    # ph0 periods within a quarter of their median, so no anchor is missing
    set anchors [lindex $edges 0]
    set periods [lmap anchor [lrange $anchors 0 end-1] next [lrange $anchors 1 end] { expr {$next - $anchor} }]
    set median [lindex [lsort -real $periods] [expr {[llength $periods] / 2}]]
    foreach period $periods anchor [lrange $anchors 0 end-1] {
        if {abs($period - $median) > 0.25 * $median} {
            error "phases: ph0 period of [format %.4g $period] s after [format %.6g $anchor] s, against [format %.4g $median] s"
        }
    }

    set result {}
    foreach anchor [lrange $anchors 0 end-1] period $periods {
        set cycle [list $anchor]
        for {set phase 1} {$phase < $count} {incr phase} {
            set slot [expr {$anchor + $phase * $period / $count}]
            set nearest {}
            foreach edge [lindex $edges $phase] {
                if {$nearest eq {} || abs($edge - $slot) < abs($nearest - $slot)} { set nearest $edge }
            }
            if {abs($nearest - $slot) > $period / 4.0} {
                error "phases: ph$phase has no rising edge within a quarter period of [format %.6g $slot] s"
            }
            lappend cycle $nearest
        }
        lappend result $cycle
    }
    return $result
}

# ---------------------------------------------------------------------------
# Grid error
# ---------------------------------------------------------------------------
# Error of each phase against mean(t) + (k - 3.5) T/8
proc phases::grid_errors {times period} {
    variable count
    if {[llength $times] != $count} { error "phases: a cycle needs $count edges, not [llength $times]" }
    measure::require_numbers edges $times
    measure::require_numbers period [list $period]
    if {$period <= 0} { error "phases: period must be positive, not $period" }
    set mean [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set errors {}
    set phase 0
    foreach time $times {
        lappend errors [expr {$time - ($mean + ($phase - ($count - 1) / 2.0) * $period / $count)}]
        incr phase
    }
    return $errors
}

# Period of each cycle as the move of its mean edge to the next cycle, so
# the last cycle only closes the one before it
proc phases::periods {cycles} {
    variable count
    return [lmap this [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        expr {([tcl::mathop::+ {*}$next] - [tcl::mathop::+ {*}$this]) / double($count)}
    }]
}

# Worst magnitude in each cycle that has a period, at least least of them
proc phases::cycle_errors {edges {least 3}} {
    set cycles [cycles $edges]
    set periods [periods $cycles]
    if {[llength $periods] < $least} {
        error "phases: [llength $periods] measured cycles, fewer than the $least needed"
    }
    return [lmap cycle [lrange $cycles 0 end-1] period $periods {
        lindex [worst [grid_errors $cycle $period]] 1
    }]
}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------
# {index magnitude} of the largest magnitude; the first wins a tie
proc phases::worst {values} {
    if {[llength $values] == 0} { error "phases: no values to take the worst of" }
    measure::require_numbers values $values
    set best 0
    set largest [expr {abs([lindex $values 0])}]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [expr {abs([lindex $values $index])}]
        if {$value > $largest} {
            set largest $value
            set best $index
        }
    }
    return [list $best $largest]
}
