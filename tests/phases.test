# ============================================================================
# phases.test : phase edges against the ideal grid
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts phases.tcl]

proc within_match {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} { return 0 }
    }
    return 1
}
customMatch within within_match

# ---------------------------------------------------------------------------
# Edge lists of a 4.5 GHz grid
# ---------------------------------------------------------------------------
set period [expr {1.0 / 4.5e9}]

# Rising edges of each phase over cycles, with moves in seconds by phase
proc grid {cycles moves {first 1e-9}} {
    global period
    set edges {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set move [expr {[dict exists $moves $phase] ? [dict get $moves $phase] : 0.0}]
        set list {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend list [expr {$first + ($cycle + $phase / 8.0) * $period + $move}]
        }
        lappend edges $list
    }
    return $edges
}

proc worst_ps {edges} {
    set errors [phases::cycle_errors $edges]
    return [expr {[lindex [phases::worst $errors] 1] * 1e12}]
}

# ---------------------------------------------------------------------------
# Grid error
# ---------------------------------------------------------------------------
test ideal-grid {an ideal grid has no error} -body {
    worst_ps [grid 8 {}]
} -match within -result {1e-6 0.0}

test one-phase-moved {ph3 2 ps late: 2 ps less the mean's 0.25 ps} -body {
    worst_ps [grid 8 {3 2e-12}]
} -match within -result {1e-6 1.75}

test one-phase-early {ph6 2 ps early gives the same magnitude} -body {
    phases::grid_errors [lindex [phases::cycles [grid 3 {6 -2e-12}]] 0] $period
} -match within -result {1e-9 {0.25e-12 0.25e-12 0.25e-12 0.25e-12 0.25e-12 0.25e-12 -1.75e-12 0.25e-12}}

test swapped-pair {ph2 and ph3 swapped read an eighth of a period} -body {
    set edges [grid 8 {}]
    worst_ps [list {*}[lrange $edges 0 1] [lindex $edges 3] [lindex $edges 2] {*}[lrange $edges 4 end]]
} -match within -result {1e-6 27.7777778}

test common-delay {a delay common to every phase is no error} -body {
    worst_ps [grid 8 {0 3e-12 1 3e-12 2 3e-12 3 3e-12 4 3e-12 5 3e-12 6 3e-12 7 3e-12}]
} -match within -result {1e-6 0.0}

test period-per-cycle {the grid follows the period of each cycle} -body {
    set edges [grid 8 {5 1e-12} 1e-9]
    set slower [lmap list $edges { lmap edge $list { expr {1e-9 + 1.01 * ($edge - 1e-9)} } }]
    worst_ps $slower
} -match within -result {1e-6 0.88375}

# ---------------------------------------------------------------------------
# Cycle boundaries
# ---------------------------------------------------------------------------
test start-mid-cycle {edges of an earlier cycle ahead of the first ph0 edge are left out} -body {
    set edges [grid 8 {3 2e-12}]
    set early [expr {1e-9 - $period}]
    for {set phase 5} {$phase < 8} {incr phase} {
        lset edges $phase [linsert [lindex $edges $phase] 0 [expr {$early + $phase * $period / 8}]]
    }
    worst_ps $edges
} -match within -result {1e-6 1.75}

test late-past-boundary {ph7 30 ps late, past the next ph0 edge, stays in its cycle} -body {
    worst_ps [grid 8 {7 30e-12}]
} -match within -result {1e-6 26.25}

test early-ph0 {ph0 5 ps early moves every slot, not the answer} -body {
    worst_ps [grid 8 {0 -5e-12}]
} -match within -result {1e-6 4.375}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
test missing-edge {a phase that misses an edge fails} -body {
    set edges [grid 8 {}]
    lset edges 4 [lreplace [lindex $edges 4] 3 3]
    phases::cycle_errors $edges
} -returnCodes error -match glob -result {*ph4 has no rising edge*}

test missing-anchor {a ph0 that misses an edge fails} -body {
    set edges [grid 8 {}]
    lset edges 0 [lreplace [lindex $edges 0] 3 3]
    phases::cycle_errors $edges
} -returnCodes error -match glob -result {*ph0 period*}

test stalled-phase {a phase with one edge fails} -body {
    set edges [grid 8 {}]
    lset edges 2 [lrange [lindex $edges 2] 0 0]
    phases::cycle_errors $edges
} -returnCodes error -match glob -result {*ph2 has 1 rising edges*}

test seven-phases {seven edge lists fail} -body {
    phases::cycle_errors [lrange [grid 8 {}] 0 6]
} -returnCodes error -match glob -result {*7 edge lists*}

test too-few-cycles {three edges a phase give one measured cycle, too few} -body {
    phases::cycle_errors [grid 3 {}]
} -returnCodes error -match glob -result {*1 measured cycles, fewer than the 3*}

test garbled-edge {an edge that is not a number fails} -body {
    set edges [grid 8 {}]
    lset edges 1 2 nan
    phases::cycle_errors $edges
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------
test worst-orders {the largest magnitude wins in either order} -body {
    list [phases::worst {1.5e-12 2.5e-12 2.0e-12}] [phases::worst {2.0e-12 2.5e-12 1.5e-12}] \
         [phases::worst {2.5e-12 1.5e-12}] [phases::worst {1.5e-12 2.5e-12}]
} -result {{1 2.5e-12} {1 2.5e-12} {0 2.5e-12} {1 2.5e-12}}

test worst-sign {a negative error counts by its magnitude} -body {
    phases::worst {1e-12 -3e-12 2e-12}
} -result {1 3e-12}

test worst-empty {no values fail} -body {
    phases::worst {}
} -returnCodes error -match glob -result {*no values*}

# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------
# ph0..ph7 with 10 ps edges at vdd = 0.7 V, then the ring pairs as sines of
# 0.1 V about 0.55 V, written with a 1 ps step. ph6 is 2 ps early at the
# output, ph2 stays high 6 ps longer, which only a falling edge would see,
# and stage 1 is 1 ps late in the ring, which moves ring phases 1 and 5
# together.
proc run_file {name stop} {
    global period
    set pi [expr {acos(-1)}]
    set handle [open [file join [temporaryDirectory] $name] w]
    set names {time}
    for {set phase 0} {$phase < 8} {incr phase} { lappend names v(ph$phase) }
    foreach side {op on} { for {set stage 0} {$stage < 4} {incr stage} { lappend names v(xosc.$side$stage) } }
    puts $handle [join $names " "]
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time [expr {$step * 1e-12}]
        set row [list [format %.6e $time]]
        for {set phase 0} {$phase < 8} {incr phase} {
            set edge [expr {$phase * $period / 8 + 50e-12 + ($phase == 6 ? -2e-12 : 0.0)}]
            set high [expr {$period / 2 + ($phase == 2 ? 6e-12 : 0.0)}]
            set position [expr {fmod($time - $edge + 10 * $period, $period)}]
            if {$position < 10e-12} {
                set value [expr {0.7 * $position / 10e-12}]
            } elseif {$position < $high} {
                set value 0.7
            } elseif {$position < $high + 10e-12} {
                set value [expr {0.7 * (1 - ($position - $high) / 10e-12)}]
            } else {
                set value 0.0
            }
            lappend row [format %.6e $value]
        }
        set ring {}
        for {set stage 0} {$stage < 4} {incr stage} {
            set delay [expr {$stage * $period / 8 + ($stage == 1 ? 1e-12 : 0.0)}]
            lappend ring [expr {0.05 * sin(2 * $pi * ($time - $delay) / $period)}]
        }
        foreach half $ring { lappend row [format %.6e [expr {0.55 + $half}]] }
        foreach half $ring { lappend row [format %.6e [expr {0.55 - $half}]] }
        puts $handle [join $row " "]
    }
    close $handle
    return [file join [temporaryDirectory] $name]
}

test run-file {output and ring errors from a written run} -setup {
    set path [run_file run.dat 3e-9]
} -body {
    set edges [phases::read_run $path 0.7 0.5e-9]
    list [expr {[lindex [phases::worst [phases::cycle_errors [dict get $edges outputs]]] 1] * 1e12}] \
         [expr {[lindex [phases::worst [phases::cycle_errors [dict get $edges ring]]] 1] * 1e12}]
} -cleanup {
    file delete $path
} -match within -result {0.01 {1.75 0.75}}

test run-file-start {edges before the start are left out} -setup {
    set path [run_file start.dat 3e-9]
} -body {
    set edges [phases::read_run $path 0.7 1.5e-9]
    expr {[lindex [dict get $edges outputs] 0 0] >= 1.5e-9 && [lindex [dict get $edges ring] 7 0] >= 1.5e-9}
} -cleanup {
    file delete $path
} -result 1

test run-file-missing {a missing waveform file fails} -body {
    phases::read_run [file join [temporaryDirectory] no_such.dat] 0.7 0
} -returnCodes error -match glob -result {*no waveform file*}

test run-file-short-row {a run with a column missing fails} -setup {
    set path [file join [temporaryDirectory] short.dat]
    set handle [open $path w]
    puts $handle "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"
    close $handle
} -body {
    phases::read_run $path 0.7 0
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*16 fields, not 17*}

test run-file-garbled {a run with text in a value fails} -setup {
    set path [file join [temporaryDirectory] garbled.dat]
    set handle [open $path w]
    puts $handle "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-12 0 0 0 x 0 0 0 0 0 0 0 0 0 0 0 0"
    close $handle
} -body {
    phases::read_run $path 0.7 0
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*is not a number*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
