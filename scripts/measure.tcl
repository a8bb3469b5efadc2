# ============================================================================
# measure.tcl : edges, phase error and counts from waveforms
# ============================================================================

package require Tcl 8.6
package provide quavel::measure 1.0

namespace eval measure {
    namespace export crossings phase_errors lock_error count_error frequency
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------
# Decimal numbers only, because 'string is double' also takes NaN, Inf and hex
proc measure::require_numbers {name values} {
    foreach value $values {
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
            error "measure: $name holds '$value', which is not a number"
        }
    }
}

proc measure::require_count {name value} {
    if {![string is entier -strict $value] || $value < 1} {
        error "measure: $name must be a positive integer, not '$value'"
    }
}

proc measure::require_ascending {name edges} {
    set previous {}
    foreach edge $edges {
        if {$previous ne {} && $edge < $previous} {
            error "measure: $name edges are out of order ($edge after $previous)"
        }
        set previous $edge
    }
}

# ---------------------------------------------------------------------------
# Threshold crossings with linear interpolation
# ---------------------------------------------------------------------------
proc measure::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: a waveform needs at least 2 samples, got [llength $times]"
    }
    require_numbers times $times
    require_numbers values $values
    require_numbers threshold [list $threshold]

    set edges {}
    set time0  [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$time1 < $time0} {
            error "measure: time steps back ($time1 after $time0)"
        }
        if {$direction eq "rise"} {
            set crossed [expr {$value0 < $threshold && $value1 >= $threshold}]
        } else {
            set crossed [expr {$value0 > $threshold && $value1 <= $threshold}]
        }
        # ngspice repeats a time point at each event, so a step has no width
        if {$crossed && $time1 == $time0} {
            lappend edges $time1
        } elseif {$crossed} {
            lappend edges [expr {$time0 + ($threshold - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
        }
        set time0  $time1
        set value0 $value1
    }
    return $edges
}

# ---------------------------------------------------------------------------
# Phase error of div against ref (positive: div late)
# ---------------------------------------------------------------------------
proc measure::phase_errors {ref_edges div_edges} {
    if {[llength $ref_edges] == 0} { error "measure: no reference edges" }
    if {[llength $div_edges] == 0} { error "measure: no div edges" }
    require_numbers "reference" $ref_edges
    require_numbers "div" $div_edges
    require_ascending "reference" $ref_edges
    require_ascending "div" $div_edges

    # Both lists ascend, so the nearest div edge only moves forward
    set errors {}
    set index 0
    set last [expr {[llength $div_edges] - 1}]
    foreach ref $ref_edges {
        while {$index < $last
               && abs([lindex $div_edges [expr {$index + 1}]] - $ref) <= abs([lindex $div_edges $index] - $ref)} {
            incr index
        }
        lappend errors [expr {[lindex $div_edges $index] - $ref}]
    }
    return $errors
}

# ---------------------------------------------------------------------------
# Worst phase error over the last cycles
# ---------------------------------------------------------------------------
proc measure::lock_error {ref_edges div_edges cycles} {
    require_count cycles $cycles
    if {[llength $ref_edges] < $cycles} {
        error "measure: [llength $ref_edges] reference edges, fewer than the $cycles cycles asked for"
    }
    set errors [phase_errors [lrange $ref_edges end-[expr {$cycles - 1}] end] $div_edges]
    set worst 0.0
    foreach value $errors {
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Output edges over the last cycles less the expected count
# ---------------------------------------------------------------------------
proc measure::count_error {ph0_edges ref_edges cycles ratio} {
    require_count cycles $cycles
    require_count ratio $ratio
    if {[llength $ref_edges] < $cycles + 1} {
        error "measure: [llength $ref_edges] reference edges, but $cycles cycles need [expr {$cycles + 1}]"
    }
    require_numbers "reference" $ref_edges
    require_numbers "ph0" $ph0_edges
    require_ascending "reference" $ref_edges

    set start [lindex $ref_edges end-$cycles]
    set stop  [lindex $ref_edges end]
    set count 0
    foreach edge $ph0_edges {
        if {$edge >= $start && $edge < $stop} { incr count }
    }
    return [expr {$count - $cycles * $ratio}]
}

# ---------------------------------------------------------------------------
# Mean frequency from first to last edge
# ---------------------------------------------------------------------------
proc measure::frequency {edges} {
    if {[llength $edges] < 2} {
        error "measure: a frequency needs at least 2 edges, got [llength $edges]"
    }
    require_numbers edges $edges
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure: last edge is not after the first (span $span s)"
    }
    return [expr {([llength $edges] - 1) / $span}]
}
