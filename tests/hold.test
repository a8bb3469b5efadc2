# ============================================================================
# hold.test : known-answer tests of the hold bench measurements
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tb blocks hold.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc near {expected actual} {
    lassign $expected tolerance want
    return [expr {[string is double -strict $actual] && abs($actual - $want) <= $tolerance}]
}
customMatch near near

# Exponential approach from start to final after delay, time constant tau
proc approach {start final tau delay stop step} {
    set times {}
    set values {}
    set references {}
    for {set time 0.0} {$time <= $stop + 0.5 * $step} {set time [expr {$time + $step}]} {
        lappend times $time
        if {$time < $delay} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($time - $delay) / $tau)}]
        }
        lappend references $final
    }
    return [list $times $values $references]
}

# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------
test settle-rise {rise of 0.4 V with tau 10 ns settles to 5 mV after tau ln 80} -body {
    lassign [approach 0.0 0.4 10e-9 0.0 100e-9 0.1e-9] times values references
    hold::settle_time $times $values $references 0.0 100e-9 0.005
} -match near -result {0.2e-9 43.82e-9}

test settle-fall {fall of 0.1 V with tau 10 ns settles after tau ln 20} -body {
    lassign [approach 0.5 0.4 10e-9 0.0 100e-9 0.1e-9] times values references
    hold::settle_time $times $values $references 0.0 100e-9 0.005
} -match near -result {0.2e-9 29.96e-9}

test settle-start {time is counted from the start of the window} -body {
    lassign [approach 0.3 0.4 5e-9 50e-9 120e-9 0.1e-9] times values references
    hold::settle_time $times $values $references 50e-9 120e-9 0.005
} -match near -result {0.2e-9 14.98e-9}

test settle-inside {a waveform already inside the band settles at once} -body {
    lassign [approach 0.402 0.4 5e-9 0.0 50e-9 0.1e-9] times values references
    hold::settle_time $times $values $references 0.0 50e-9 0.005
} -result 0.0

test settle-late {a waveform still outside the band at the end fails} -body {
    lassign [approach 0.0 0.4 10e-9 0.0 100e-9 0.1e-9] times values references
    hold::settle_time $times $values $references 0.0 30e-9 0.005
} -returnCodes error -match glob -result {hold: error still above*}

test settle-garbled {a sample that is not a number fails} -body {
    hold::settle_time {0 1e-9 2e-9} {0.1 nan 0.4} {0.4 0.4 0.4} 0.0 2e-9 0.005
} -returnCodes error -result {hold: 'nan' is not a number}

test settle-short {columns of unequal length fail} -body {
    hold::settle_time {0 1e-9 2e-9} {0.1 0.4} {0.4 0.4 0.4} 0.0 2e-9 0.005
} -returnCodes error -result {hold: waveform columns differ in length}

# ---------------------------------------------------------------------------
# Held error
# ---------------------------------------------------------------------------
test error-above {a level held 2 mV high reads +2 mV} -body {
    hold::mean_error {0 1e-9 2e-9 3e-9} {0.402 0.402 0.402 0.402} {0.4 0.4 0.4 0.4} 1e-9 3e-9
} -match near -result {1e-6 0.002}

test error-below {a level held 3 mV low reads -3 mV} -body {
    hold::mean_error {0 1e-9 2e-9 3e-9} {0.2 0.297 0.297 0.297} {0.3 0.3 0.3 0.3} 1e-9 3e-9
} -match near -result {1e-6 -0.003}

test error-empty {a window with no samples fails} -body {
    hold::mean_error {0 1e-9} {0.4 0.4} {0.4 0.4} 5e-9 6e-9
} -returnCodes error -match glob -result {hold: no samples*}

# ---------------------------------------------------------------------------
# Worst entry
# ---------------------------------------------------------------------------
test worst-first {the larger magnitude wins when it comes first} -body {
    hold::worst_index {-3.0e-9 1.0e-9}
} -result 0

test worst-second {the larger magnitude wins when it comes second} -body {
    hold::worst_index {1.0e-9 -3.0e-9}
} -result 1

test worst-garbled {an entry that is not a number fails} -body {
    hold::worst_index {1.0e-9 x2}
} -returnCodes error -result {hold: 'x2' is not a number}

test worst-empty {an empty list fails} -body {
    hold::worst_index {}
} -returnCodes error -result {hold: no values to compare}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
