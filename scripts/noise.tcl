# ============================================================================
# noise.tcl : ISF, noise levels, pump current and ripple
# ============================================================================

package require Tcl 8.6
package provide quavel::noise 1.0

namespace eval noise {
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------
proc noise::require_numbers {name values} {
    if {[llength $values] == 0} { error "noise: $name is empty" }
    foreach value $values {
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
            error "noise: $name holds '$value', which is not a number"
        }
    }
}

proc noise::require_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "noise: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} { error "noise: a waveform needs at least 2 samples" }
    require_numbers times $times
    require_numbers values $values
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} { error "noise: time steps back ($time after $previous)" }
        set previous $time
    }
}

# ---------------------------------------------------------------------------
# Waveform averages
# ---------------------------------------------------------------------------
# Trapezoidal integral of a waveform from start to stop
proc noise::integral {times values start stop} {
    require_waveform $times $values
    if {$stop <= $start} { error "noise: integral window $start to $stop is empty" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "noise: window $start to $stop lies outside the waveform"
    }
    set sum 0.0
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set low [expr {max($time0, $start)}]
        set high [expr {min($time1, $stop)}]
        if {$high > $low && $time1 > $time0} {
            set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
            set a [expr {$value0 + $slope * ($low - $time0)}]
            set b [expr {$value0 + $slope * ($high - $time0)}]
            set sum [expr {$sum + 0.5 * ($a + $b) * ($high - $low)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return $sum
}

# Mean of a waveform (a pump current, for example) over a window
proc noise::mean {times values start stop} {
    return [expr {[integral $times $values $start $stop] / ($stop - $start)}]
}

# Fundamental of one period from start: {amplitude real imaginary}, where the
# waveform is about mean + amplitude * cos(2 pi t / period + angle)
proc noise::fundamental {times values start period} {
    variable pi
    require_waveform $times $values
    require_numbers period [list $period]
    if {$period <= 0} { error "noise: period must be positive, not $period" }
    set stop [expr {$start + $period}]
    set cosines {}
    set sines {}
    foreach time $times value $values {
        set angle [expr {2.0 * $pi * ($time - $start) / $period}]
        lappend cosines [expr {$value * cos($angle)}]
        lappend sines [expr {-$value * sin($angle)}]
    }
    set real [expr {2.0 * [integral $times $cosines $start $stop] / $period}]
    set imaginary [expr {2.0 * [integral $times $sines $start $stop] / $period}]
    return [list [expr {hypot($real, $imaginary)}] $real $imaginary]
}

# Last time after start that the waveform lies outside tolerance (a share
# of its final value) of its final value. The final value is the mean of the
# last tenth after start, which must hold within a quarter of the band,
# because a last sample alone moves with any ringing or creep left there.
proc noise::settle_time {times values start tolerance} {
    require_waveform $times $values
    require_numbers start [list $start]
    require_numbers tolerance [list $tolerance]
    if {$tolerance <= 0} { error "noise: tolerance must be positive" }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $end} {
        error "noise: start $start lies outside the waveform"
    }

    # Final value and its stretch
    set tail [expr {$end - 0.1 * ($end - $start)}]
    set final [mean $times $values $tail $end]
    if {$final == 0} { error "noise: final value is zero, so no relative band exists" }
    set band [expr {abs($final) * $tolerance}]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $tail} {
            foreach sample [list $previous $value] {
                if {abs($sample - $final) > 0.25 * $band} {
                    error "noise: waveform never settles (it moves by more than a quarter of the band in its last tenth)"
                }
            }
        }
        set previous $value
    }

    # Last sample outside the band
    set outside {}
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} { set outside $time }
    }
    if {$outside eq {}} { error "noise: waveform was settled at the start ($start s)" }
    return [expr {$outside - $start}]
}

# ---------------------------------------------------------------------------
# Impulse sensitivity from kicked and reference crossings
# ---------------------------------------------------------------------------
# Both edge lists are crossings of one node in one direction. Each kick's
# shift is the change of the mean offset of kicked against reference edges
# between the window before the kick and the one after, each window ending
# at the next kick and skipping settle edges after a kick. The kick's phase
# is its time after the last kicked edge before it, in periods. A positive
# shift is a later edge, so a phase lag.
proc noise::isf_shifts {ref_edges kicked_edges kick_times period {settle 1}} {
    require_numbers reference $ref_edges
    require_numbers kicked $kicked_edges
    require_numbers kicks $kick_times
    require_numbers period [list $period]
    if {$period <= 0} { error "noise: period must be positive" }
    if {[llength $ref_edges] != [llength $kicked_edges]} {
        error "noise: [llength $kicked_edges] kicked edges against [llength $ref_edges] reference edges"
    }
    foreach edges [list $ref_edges $kicked_edges $kick_times] name {reference kicked kicks} {
        set previous {}
        foreach edge $edges {
            if {$previous ne {} && $edge <= $previous} { error "noise: $name times are out of order" }
            set previous $edge
        }
    }
    foreach ref $ref_edges kicked $kicked_edges {
        if {abs($kicked - $ref) > 0.25 * $period} {
            error "noise: kicked edge at $kicked is more than a quarter period from the reference at $ref"
        }
    }

    # Window k holds the edges between kick k-1 (plus settling) and kick k
    set bounds [concat [list -1e300] $kick_times [list 1e300]]
    set offsets {}
    for {set window 0} {$window <= [llength $kick_times]} {incr window} {
        set low [lindex $bounds $window]
        set high [lindex $bounds [expr {$window + 1}]]
        set after 0
        set sum 0.0
        set count 0
        foreach ref $ref_edges kicked $kicked_edges {
            if {$kicked <= $low || $kicked >= $high} continue
            incr after
            if {$window > 0 && $after <= $settle} continue
            set sum [expr {$sum + $kicked - $ref}]
            incr count
        }
        if {$count == 0} { error "noise: no settled edge between kicks around [lindex $bounds $window]" }
        lappend offsets [expr {$sum / $count}]
    }

    set result {}
    set index 0
    foreach kick $kick_times {
        set last {}
        foreach edge $kicked_edges { if {$edge <= $kick} { set last $edge } }
        if {$last eq {}} { error "noise: kick at $kick comes before the first edge" }
        set phase [expr {fmod(($kick - $last) / $period, 1.0)}]
        set shift [expr {[lindex $offsets [expr {$index + 1}]] - [lindex $offsets $index]}]
        lappend result [list $phase $shift]
        incr index
    }
    return $result
}

# ---------------------------------------------------------------------------
# Noise levels from a .noise sweep
# ---------------------------------------------------------------------------
# White level and flicker coefficient (PSD = white + flicker / f) through the
# lowest and highest offsets
proc noise::levels {frequencies densities} {
    require_numbers frequencies $frequencies
    require_numbers densities $densities
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a sweep needs matching frequencies and densities, 2 or more"
    }
    set pairs {}
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0} { error "noise: frequency $frequency is not positive" }
        if {$density < 0} { error "noise: density $density is negative" }
        lappend pairs [list $frequency $density]
    }
    set pairs [lsort -real -index 0 $pairs]
    lassign [lindex $pairs 0] low low_density
    lassign [lindex $pairs end] high high_density
    if {$high < 10.0 * $low} { error "noise: sweep spans less than a decade" }
    set flicker [expr {max(0.0, ($low_density - $high_density) / (1.0 / $low - 1.0 / $high))}]
    set white [expr {$high_density - $flicker / $high}]
    return [list $white $flicker]
}
