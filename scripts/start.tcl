# ============================================================================
# start.tcl : deck start values and settling from power-up
# ============================================================================

package require Tcl 8.6
package provide quavel::start 1.0

namespace eval start {}

# ---------------------------------------------------------------------------
# Operating points read from ngspice logs
# ---------------------------------------------------------------------------

# Table that ngspice prints ahead of a transient. Branch currents and
# device-internal nodes carry '#' and are left out.
proc start::operating_point {text} {
    set at [string first "Initial Transient Solution" $text]
    if {$at < 0} { error "start: the log holds no initial transient solution" }
    set values [dict create]
    set reading 0
    foreach line [split [string range $text $at end] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {!$reading} {
            if {[lindex $fields 0] eq "----"} { set reading 1 }
            continue
        }
        if {[llength $fields] != 2} break
        lassign $fields node value
        if {![bench::is_number $value]} { error "start: node $node reads '$value' in the operating point" }
        if {[string first # $node] < 0} { dict set values $node $value }
    }
    if {![dict size $values]} { error "start: the operating point table is empty" }
    return $values
}

# Lines NAME = NUMBER that 'print all' writes after an op
proc start::printed_nodes {text} {
    set values [dict create]
    foreach {- node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        if {[string first # $node] >= 0} continue
        if {![bench::is_number $value]} { error "start: node $node reads '$value' in the operating point" }
        dict set values $node $value
    }
    if {![dict size $values]} { error "start: the log holds no node voltages" }
    return $values
}

# Nodes named by the .ic lines of a deck
proc start::held_nodes {text} {
    set nodes {}
    foreach line [regexp -all -inline -line {^\.ic .*$} $text] {
        foreach {- node} [regexp -all -inline {v\(([^)]+)\)=} $line] { lappend nodes $node }
    }
    return $nodes
}

# A .nodeset of every node that the deck does not hold with an .ic
proc start::nodeset {values held} {
    set terms {}
    dict for {node value} $values {
        if {$node ni $held} { lappend terms "v($node)=$value" }
    }
    if {$terms eq {}} { error "start: no node is left for the .nodeset" }
    return ".nodeset [join $terms { }]"
}

# ---------------------------------------------------------------------------
# Settling of a waveform
# ---------------------------------------------------------------------------

# Final value (mean over the last tail of the run) and the time after from
# at which the waveform last left a band of the given fraction around it.
# A waveform still outside the band within that tail has not settled.
proc start::settling {times values from {band 0.01} {tail 0.05}} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "start: settling needs matching time and value lists of three points or more"
    }
    set stop [lindex $times end]
    if {$from < [lindex $times 0] || $from >= $stop} { error "start: settling start $from lies outside the run" }
    set tail_start [expr {$stop - $tail * ($stop - $from)}]

    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $tail_start} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} { error "start: no sample in the last part of the run" }
    set final [expr {$sum / $count}]
    if {$final == 0} { error "start: the waveform ends at zero" }

    set last $from
    foreach time $times value $values {
        if {$time < $from} continue
        if {abs($value - $final) > $band * abs($final)} { set last $time }
    }
    if {$last >= $tail_start} { error "start: the waveform has not settled within [expr {$band * 100}]% by the end of the run" }
    return [list $final [expr {$last - $from}]]
}

# Settled value against the block's operating point; below half of it the
# block has stayed off (or come up elsewhere), which fails
proc start::require_on {name final reference} {
    if {![bench::is_number $final] || ![bench::is_number $reference] || $reference == 0} {
        error "start: $name needs a settled value and a non-zero operating point"
    }
    if {abs($final) < 0.5 * abs($reference)} {
        error "start: $name settles at $final against $reference at the operating point, so the block stayed off"
    }
    return [expr {($final - $reference) / $reference * 100}]
}

# ---------------------------------------------------------------------------
# Oscillation at the end of a run
# ---------------------------------------------------------------------------

# A differential waveform over the last window of the run: its frequency
# from the rising zero crossings, its peak-to-peak swing and the number of
# whole cycles. Fewer cycles or less swing than asked for fails, since the
# oscillator has then stopped or never started. Needs measure.tcl.
proc start::oscillation {times values window {cycles 5} {swing 0.1}} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "start: an oscillation needs matching time and value lists of three points or more"
    }
    if {$window <= 0} { error "start: the oscillation window must be positive, not $window" }
    set from [expr {[lindex $times end] - $window}]
    if {$from < [lindex $times 0]} { error "start: the oscillation window is longer than the run" }
    set tail_times {}
    set tail_values {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend tail_times $time
            lappend tail_values $value
        }
    }
    set low  [tcl::mathfunc::min {*}$tail_values]
    set high [tcl::mathfunc::max {*}$tail_values]
    set edges [measure::crossings $tail_times $tail_values 0.0 rise]
    set count [expr {max(0, [llength $edges] - 1)}]
    set peak [expr {$high - $low}]
    if {$count < $cycles || $peak < $swing} {
        error [format "start: no oscillation at the end of the run (%d cycles and %.3g V of swing in the last %.3g s)" $count $peak $window]
    }
    return [list [measure::frequency $edges] $peak $count]
}
