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

# A .nodeset of every node that the deck does not hold with an .ic, at most
# 20 nodes a line, since the whole core has some 1700
proc start::nodeset {values held} {
    set terms {}
    dict for {node value} $values {
        if {$node ni $held} { lappend terms "v($node)=$value" }
    }
    if {$terms eq {}} { error "start: no node is left for the .nodeset" }
    set lines {}
    for {set first 0} {$first < [llength $terms]} {incr first 20} {
        lappend lines ".nodeset [join [lrange $terms $first [expr {$first + 19}]] { }]"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Starts of the loop decks
# ---------------------------------------------------------------------------

# The loop's settling, whole-core and ripple decks start from their own
# operating point at the corner, which the loop's bias part seeds
# (failures notes 1.94 and 1.110).
namespace eval start {
    variable bias_points [dict create]
    variable attempts    {gminsteps=0 {gminsteps=0 klu} {}}
}

# Bias block, pump with up and dn at their reset levels and filter, with vctl
# from a source, and the hold switch (off) where the deck has one. Only the
# nodes of the bias block and pump, of the hold switch and the three nets
# between them are kept, since the ring and the detector differ from deck to
# deck.
proc start::loop_bias {code vctl hold} {
    variable bias_points
    set key [list [bench::corner name] [bench::corner vdd] [bench::corner temp] $code [format %.9g $vctl] $hold]
    if {[dict exists $bias_points $key]} { return [dict get $bias_points $key] }

    set lines [list "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vicp$bit icp$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]"
    }
    lappend lines \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        "Vup up 0 0" "Vupb upb 0 {vdd}" "Vdn dn 0 0" "Vdnb dnb 0 {vdd}" \
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en vctl vdd 0 cp" \
        "Xlpf vctl 0 lpf" \
        "Vstart vctl 0 $vctl"
    if {$hold} { lappend lines "Xhold 0 0 0 vmid vctl vdd 0 vhold" }
    lappend lines ".option rshunt=1e9" ".control" "op" "print all" ".endc"
    set deck [format start_bias_c%d_%06.0fuv%s.cir $code [expr {$vctl * 1e6}] [expr {$hold ? "_hold" : ""}]]
    bench::write_deck $deck "loop bias part, code $code, vctl $vctl V" {} [join $lines \n]

    set values [dict create]
    dict for {node value} [printed_nodes [bench::ngspice $deck]] {
        if {[regexp {^(xbias|xcp|xhold)\.} $node] || $node in {iref_cp iref_vco vmid}} {
            dict set values $node $value
        }
    }
    if {![dict exists $values xbias.vp] || ![dict exists $values xcp.vbn]} {
        error "start: the bias part's operating point lacks xbias.vp or xcp.vbn"
    }
    dict set bias_points $key $values
    return $values
}

# Node names of the loop's top level placed inside an instance
proc start::placed {values prefix} {
    set result [dict create]
    dict for {node value} $values { dict set result $prefix$node $value }
    return $result
}

# The same circuit run for a single picosecond, with no other control lines
proc start::one_ps {text} {
    set lines {}
    set control 0
    set runs 0
    foreach line [split $text \n] {
        if {$control} {
            if {[string tolower [string trim $line]] eq ".endc"} {
                set control 0
                lappend lines $line
            }
            continue
        }
        if {[regexp -nocase {^\.tran\s} $line]} {
            lappend lines ".tran 1p 1p"
            incr runs
            continue
        }
        if {[string tolower [string trim $line]] eq ".control"} {
            set control 1
            lappend lines $line "run"
            continue
        }
        lappend lines $line
    }
    if {$runs != 1 || $control} { error "start: the deck needs one .tran line and a closed .control block" }
    return [join $lines \n]
}

# Options added to every .option line, in place of any solver or gmin
# stepping choice there
proc start::with_options {text options} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.option\s} $line]} {
            set line [regsub -all -nocase {\s+(gminsteps=\S+|klu)(?=\s|$)} $line {}]
            set line [string trimright "[string trimright $line] $options"]
            incr found
        }
        lappend lines $line
    }
    if {!$found} { error "start: the deck has no .option line" }
    return [join $lines \n]
}

# .nodeset of every node that the deck does not hold, read from the operating
# point of its one-picosecond copy (ROOT_op.cir). The deck's own .nodeset lines
# seed that copy.
#
# The copy tries source stepping alone on Sparse, then on KLU, then the whole
# default sequence on Sparse. On the whole core both gmin stepping methods
# failed before source stepping converged, which took 51 s of CPU at tt
# against 15 s for source stepping alone. At ff, 125 C and 0.665 V the loop
# bench's core converged on KLU alone, and the power bench's sensed core on
# Sparse alone (note 1.110). A failed try keeps its log as ROOT_op.N.log.
proc start::own_point {deck} {
    variable attempts
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set root [file rootname $deck]_op
    set copy $root.cir
    set tried 0
    foreach options $attempts {
        set handle [open $copy w]
        puts -nonewline $handle [with_options [one_ps $text] $options]
        close $handle
        if {![catch {bench::ngspice $copy} log]} {
            return [nodeset [operating_point $log] [held_nodes $text]]
        }
        incr tried
        if {[file exists $root.log]} { file rename -force $root.log $root.$tried.log }
        puts "start: [file tail $copy] failed with '$options' (log [file tail $root].$tried.log)"
    }
    error "start: no operating point for [file tail $deck] in $tried tries: $log"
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
