# ============================================================================
# solver.tcl : KLU runs with a Sparse rerun where KLU fails
# ============================================================================

package require Tcl 8.6
package provide quavel::solver 1.0

namespace eval solver {
    variable phy_loads 1
}

# KLU reaches the operating point of a ring deck in a third of the Newton
# iterations of Sparse and gives the same waveforms to 1e-8, but it fails
# the operating point of some decks (note 1.57). Each deck therefore runs
# with KLU first and, where that run fails, once more on Sparse, with the
# KLU log kept beside it as .klu.log (note 1.90).

# ---------------------------------------------------------------------------
# Solver choice in a deck
# ---------------------------------------------------------------------------
# Adds klu to the deck's .option lines, or takes it off. A deck without an
# .option line fails, since its solver could not be chosen.
proc solver::choose {deck klu} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.option\s} $line]} {
            set line [string trimright [regsub -all -nocase {\s+klu(?=\s|$)} $line {}]]
            if {$klu} { append line " klu" }
            incr found
        }
        lappend lines $line
    }
    if {$found == 0} { error "solver: $deck has no .option line" }
    set handle [open $deck w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $deck
}

proc solver::uses_klu {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    return [regexp -line -nocase {^\.option\s.*\sklu(\s|$)} $text]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Decks in groups of at most width runs, each on KLU first unless it is
# named in sparse, which runs as written. The decks that fail on KLU run again on Sparse, and a
# failure there ends the bench as a failure in bench::ngspice_pool would.
# Returns the logs in deck order.
proc solver::pool {decks width {sparse {}}} {
    set width [bench::pool_width $width]
    foreach deck $decks { if {$deck ni $sparse} { choose $deck 1 } }
    set texts [dict create]
    set again {}
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        set group [lrange $decks $first [expr {$first + $width - 1}]]
        set runs [lmap deck $group { bench::ngspice_start $deck }]
        set messages [lmap run $runs { bench::ngspice_wait $run }]
        foreach deck $group message $messages {
            set log [file rootname $deck].log
            if {[catch {bench::check_log $deck $log $message} text options]} {
                if {$deck in $sparse} { return -options $options $text }
                if {[file exists $log]} { file rename -force $log [file rootname $deck].klu.log }
                choose $deck 0
                lappend again $deck
            } else {
                dict set texts $deck $text
            }
        }
    }
    if {$again ne {}} {
        puts "solver: [llength $again] of [llength $decks] decks failed on KLU and run on Sparse: [join [lmap deck $again {file tail $deck}] {, }]"
        foreach deck $again text [bench::ngspice_pool $again $width] { dict set texts $deck $text }
    }
    return [lmap deck $decks { dict get $texts $deck }]
}

# Deck without the inverters Xload0 to Xload7 on the phases, named as the
# kit cell or as a seeded copy of it; all eight must be there
proc solver::without_phy_loads {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^Xload[0-7]\s.*\sINVx8_ASAP7_75t_R(_xload[0-7])?\s*$} $line]} {
            incr found
            continue
        }
        lappend lines $line
    }
    if {$found != 8} { error "solver: $deck holds $found PHY inverters, not 8" }
    set handle [open $deck w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $deck
}

# ---------------------------------------------------------------------------
# Ring frequencies on KLU
# ---------------------------------------------------------------------------
# loopparts::ring_frequencies with its decks run through solver::pool.
# With phy_loads at 0 the decks leave out the PHY's inverter on each phase
# and keep its route (note 1.92).
proc solver::ring_frequencies {points {stop 1.8e-9}} {
    variable phy_loads
    set pool [list apply {{decks} { solver::pool $decks $loopparts::parallel }}]
    set edit [expr {$phy_loads ? {} : "solver::without_phy_loads"}]
    return [loopparts::ring_frequencies $points $stop $pool $edit]
}
