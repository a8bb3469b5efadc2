# ============================================================================
# charge.tcl : zero-charge offset, window threshold and detector gain
# ============================================================================

package require Tcl 8.6
package provide quavel::charge 1.0

namespace eval charge {}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------
proc charge::require_numbers {name values} {
    if {[llength $values] == 0} { error "charge: $name is empty" }
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "charge: $name holds '$value', which is not a number"
        }
    }
}

proc charge::require_pairs {offsets charges} {
    require_numbers offsets $offsets
    require_numbers charges $charges
    if {[llength $offsets] != [llength $charges]} {
        error "charge: [llength $offsets] offsets against [llength $charges] charges"
    }
    if {[llength $offsets] < 2} { error "charge: two offsets or more are needed" }
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        if {[lindex $offsets $index] <= [lindex $offsets [expr {$index - 1}]]} {
            error "charge: offsets must rise strictly: $offsets"
        }
    }
}

# ---------------------------------------------------------------------------
# Offset at which the net charge of a cycle is zero
# ---------------------------------------------------------------------------

# A late div lengthens up, which sinks charge, so the charge must fall across
# the sweep. A zero beyond either end is extrapolated from the end segment,
# but never by more than the width of the sweep.
proc charge::zero_offset {offsets charges} {
    require_pairs $offsets $charges
    set count [llength $offsets]
    set first_q [lindex $charges 0]
    set last_q [lindex $charges end]
    if {$last_q >= $first_q} {
        error "charge: charge does not fall with a late div ($charges)"
    }

    set crossings {}
    for {set index 1} {$index < $count} {incr index} {
        set q0 [lindex $charges [expr {$index - 1}]]
        set q1 [lindex $charges $index]
        if {$q0 == 0.0} { lappend crossings [lindex $offsets [expr {$index - 1}]]; continue }
        if {($q0 > 0) != ($q1 > 0) && $q1 != 0.0} {
            set t0 [lindex $offsets [expr {$index - 1}]]
            set t1 [lindex $offsets $index]
            lappend crossings [expr {$t0 + ($t1 - $t0) * $q0 / ($q0 - $q1)}]
        }
    }
    if {$last_q == 0.0} { lappend crossings [lindex $offsets end] }
    if {[llength $crossings] > 1} {
        error "charge: charge crosses zero [llength $crossings] times ($charges)"
    }
    if {[llength $crossings] == 1} { return [lindex $crossings 0] }

    # No sign change inside the sweep
    if {$first_q > 0} {
        set pair [list [expr {$count - 2}] [expr {$count - 1}]]
    } else {
        set pair {0 1}
    }
    lassign $pair a b
    set t0 [lindex $offsets $a]; set t1 [lindex $offsets $b]
    set q0 [lindex $charges $a]; set q1 [lindex $charges $b]
    if {$q1 >= $q0} { error "charge: end segment does not fall, no zero can be extrapolated ($charges)" }
    set zero [expr {$t0 + ($t1 - $t0) * $q0 / ($q0 - $q1)}]
    set span [expr {[lindex $offsets end] - [lindex $offsets 0]}]
    if {$zero > [lindex $offsets end] + $span || $zero < [lindex $offsets 0] - $span} {
        error "charge: zero at $zero lies more than a sweep width outside the sweep"
    }
    return $zero
}

# ---------------------------------------------------------------------------
# Largest magnitude among labelled values
# ---------------------------------------------------------------------------
proc charge::worst {labels values} {
    require_numbers values $values
    if {[llength $labels] != [llength $values]} {
        error "charge: [llength $labels] labels against [llength $values] values"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index]) > abs([lindex $values $best])} { set best $index }
    }
    return [list [lindex $labels $best] [expr {abs([lindex $values $best])}]]
}

# ---------------------------------------------------------------------------
# Spread over seeds
# ---------------------------------------------------------------------------

# Mean, sample standard deviation and |mean| + 3 sigma of one set of seeds
proc charge::spread {values} {
    require_numbers values $values
    set count [llength $values]
    if {$count < 2} { error "charge: a spread needs two values or more, not $count" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [expr {abs($mean) + 3.0 * $sigma}]]
}

# Spread of each labelled set, then the label and bound of the worst set.
# Every set must hold the same seeds, so their counts must agree.
proc charge::worst_spread {labels sets} {
    if {[llength $labels] == 0} { error "charge: no sets to spread" }
    if {[llength $labels] != [llength $sets]} {
        error "charge: [llength $labels] labels against [llength $sets] sets"
    }
    set spreads {}
    set bounds {}
    foreach values $sets {
        if {[llength $values] != [llength [lindex $sets 0]]} {
            error "charge: sets of [llength [lindex $sets 0]] and [llength $values] values"
        }
        set spread [spread $values]
        lappend spreads $spread
        lappend bounds [lindex $spread 2]
    }
    return [list $spreads {*}[worst $labels $bounds]]
}

# ---------------------------------------------------------------------------
# Gain near zero offset against the gain at large offset
# ---------------------------------------------------------------------------

# Gain is charge per ps between -offset and +offset, positive when a late
# div sinks charge
proc charge::gain {offsets charges offset} {
    require_pairs $offsets $charges
    set early [lsearch -exact -real $offsets [expr {-$offset}]]
    set late  [lsearch -exact -real $offsets $offset]
    if {$offset <= 0 || $early < 0 || $late < 0} {
        error "charge: the sweep lacks -$offset or +$offset ps"
    }
    return [expr {([lindex $charges $early] - [lindex $charges $late]) / (2.0 * $offset)}]
}

proc charge::gain_ratio {offsets charges small large} {
    set near [gain $offsets $charges $small]
    set far  [gain $offsets $charges $large]
    if {$far <= 0} { error "charge: charge does not fall with a late div at $large ps" }
    return [list $near $far [expr {$near / $far}]]
}

# ---------------------------------------------------------------------------
# Window threshold by bisection
# ---------------------------------------------------------------------------

# Logic level of a sampled flag; a level far from both rails fails
proc charge::flag {volts vdd} {
    require_numbers level [list $volts $vdd]
    if {$vdd <= 0} { error "charge: supply must be positive" }
    if {$volts > 0.8 * $vdd} { return 1 }
    if {$volts < 0.2 * $vdd} { return 0 }
    error "charge: flag at $volts V is neither high nor low"
}

# A bracket is {low high}: the flag is high at low and low at high
proc charge::probe {bracket} {
    lassign $bracket low high
    return [expr {($low + $high) / 2.0}]
}

proc charge::narrow {bracket probe flag} {
    lassign $bracket low high
    if {$flag ni {0 1}} { error "charge: flag must be 0 or 1, not '$flag'" }
    if {$probe <= $low || $probe >= $high} { error "charge: probe $probe lies outside $bracket" }
    if {$flag} { return [list $probe $high] }
    return [list $low $probe]
}

# The threshold is the middle of the last bracket; a bracket still at either
# starting bound means the flag never changed within the search
proc charge::threshold {bracket start} {
    lassign $bracket low high
    lassign $start first last
    if {$low == $first} { error "charge: the flag was low at every probe from $first ps" }
    if {$high == $last} { error "charge: the flag was high at every probe up to $last ps" }
    return [expr {($low + $high) / 2.0}]
}

# Both sides at once. The command takes the step and the late and early
# probes and returns their two flags, late first.
proc charge::search {start steps command} {
    if {![string is integer -strict $steps] || $steps < 1} {
        error "charge: the search needs one step or more, not '$steps'"
    }
    set late $start
    set early $start
    for {set step 0} {$step < $steps} {incr step} {
        set late_probe [probe $late]
        set early_probe [probe $early]
        set flags [{*}$command $step $late_probe $early_probe]
        if {[llength $flags] != 2} {
            error "charge: step $step returned [llength $flags] flags, not 2 ($flags)"
        }
        set late [narrow $late $late_probe [lindex $flags 0]]
        set early [narrow $early $early_probe [lindex $flags 1]]
    }
    return [list [threshold $late $start] [threshold $early $start]]
}

# ---------------------------------------------------------------------------
# Window threshold by a walk from a predicted offset
# ---------------------------------------------------------------------------

# Width of the first xor pulse after a time and the delay of the window
# chain's copy of it, both in seconds, or empty when either edge is missing
proc charge::pulse_timing {times xor late vdd after} {
    set half [expr {$vdd / 2.0}]
    set rises [lmap edge [measure::crossings $times $xor $half rise] { if {$edge > $after} { set edge } else continue }]
    if {$rises eq {}} { return {} }
    set rise [lindex $rises 0]
    set falls [lmap edge [measure::crossings $times $xor $half fall] { if {$edge > $rise} { set edge } else continue }]
    set copies [lmap edge [measure::crossings $times $late $half rise] { if {$edge > $rise} { set edge } else continue }]
    if {$falls eq {} || $copies eq {}} { return {} }
    return [list [expr {[lindex $falls 0] - $rise}] [expr {[lindex $copies 0] - $rise}]]
}

# The flag falls once the xor pulse is 1.23 times as long as the chain's
# delay, and the pulse widens by about 1.05 ps for each ps of offset. Decks
# either side of the threshold at tt, ss and ff gave 1.20 to 1.26 and 0.97
# to 1.09. An error in either costs probes, never resolution.
proc charge::predict {probe width delay} {
    require_numbers prediction [list $probe $width $delay]
    if {$width <= 0 || $delay <= 0} { error "charge: pulse width and chain delay must be positive" }
    return [expr {$probe + (1.23 * $delay - $width) * 1e12 / 1.05}]
}

# Next probe of one side. A side walks on from its last probe by 1, 1, 2,
# 4 ps while its flags point the same way, and bisects once a stride would
# leave its bracket or once its flag has turned (run 0).
proc charge::next_probe {bracket way run} {
    lassign $bracket low high
    if {$high - $low <= 1} { return {} }
    if {$run == 0} { return [expr {($low + $high) / 2}] }
    set stride [expr {$run <= 2 ? 1 : 1 << ($run - 2)}]
    set target [expr {$way eq "up" ? $low + $stride : $high - $stride}]
    if {$target > $low && $target < $high} { return $target }
    return [expr {($low + $high) / 2}]
}

# Both sides on the whole-picosecond grid of charge::search, so a flag that
# falls once gives the same thresholds. The command takes the step and the
# late and early probes, empty for a side already settled, and returns their
# flags. After the first step, predict returns each side's expected
# threshold, empty where there is none, and each side next probes the whole
# picosecond below it. A side without a prediction bisects.
proc charge::walk {start command predict} {
    lassign $start first last
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $last - $first < 2} {
        error "charge: the walk needs whole-picosecond bounds at least 2 ps apart, not '$start'"
    }
    set brackets [list $start $start]
    set middle [expr {($first + $last) / 2}]
    set probes [list $middle $middle]
    set ways {{} {}}
    set runs {0 0}
    for {set step 0} {[join $probes {}] ne {}} {incr step} {
        set flags [{*}$command $step $probes]
        if {[llength $flags] != 2} {
            error "charge: step $step returned [llength $flags] flags, not 2 ($flags)"
        }
        foreach side {0 1} {
            set probe [lindex $probes $side]
            if {$probe eq {}} continue
            set flag [lindex $flags $side]
            lset brackets $side [narrow [lindex $brackets $side] $probe $flag]
            set way [expr {$flag ? "up" : "down"}]
            set previous [lindex $ways $side]
            if {$previous ne {} && ($way ne $previous || [lindex $runs $side] == 0)} {
                lset runs $side 0
            } elseif {$way eq $previous} {
                lset runs $side [expr {[lindex $runs $side] + 1}]
            } else {
                lset runs $side 1
            }
            lset ways $side $way
            lset probes $side [next_probe [lindex $brackets $side] $way [lindex $runs $side]]
        }
        if {$step > 0} continue

        set guesses [{*}$predict]
        if {[llength $guesses] != 2} { error "charge: the prediction gave [llength $guesses] values, not 2" }
        foreach side {0 1} guess $guesses {
            if {[lindex $probes $side] eq {}} continue
            lset runs $side 0
            lset probes $side [next_probe [lindex $brackets $side] {} 0]
            if {$guess eq {}} continue
            require_numbers prediction [list $guess]
            lassign [lindex $brackets $side] low high
            set target [expr {int(floor($guess))}]
            if {$target > $low && $target < $high} {
                lset probes $side $target
                lset ways $side {}
                lset runs $side 1
            }
        }
    }
    return [list [threshold [lindex $brackets 0] $start] [threshold [lindex $brackets 1] $start]]
}
