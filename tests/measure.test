# ============================================================================
# measure.test : known-answer tests of the measurement package
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts bench.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
# Expected result is {tolerance values}; every value must agree within it
proc within_match {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} { return 0 }
    }
    return 1
}
customMatch within within_match

proc sine {frequency amplitude periods samples {delay 0.0}} {
    set times {}
    set values {}
    set count [expr {$periods * $samples}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($frequency * $samples)}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * ($time - $delay))}]
    }
    return [list $times $values]
}

# Trapezoid from 0 to high, each edge a list {start duration}
proc square {high rises falls stop} {
    set points [list 0.0 0.0]
    foreach rise $rises fall $falls {
        lassign $rise start duration
        lappend points $start 0.0 [expr {$start + $duration}] $high
        if {$fall ne {}} {
            lassign $fall start duration
            lappend points $start $high [expr {$start + $duration}] 0.0
        }
    }
    lappend points $stop [lindex $points end]
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc offsets {ref_edges deltas} {
    set div {}
    foreach ref $ref_edges delta $deltas { lappend div [expr {$ref + $delta}] }
    return $div
}

proc ramp {count step {start 0.0}} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$start + $index * $step}]
    }
    return $edges
}

# Ratio ph0 edges in every reference period, the first exactly on the reference edge
proc ph0_train {ref_edges ratio} {
    set edges {}
    foreach ref [lrange $ref_edges 0 end-1] next [lrange $ref_edges 1 end] {
        set period [expr {$next - $ref}]
        for {set index 0} {$index < $ratio} {incr index} {
            lappend edges [expr {$ref + $index * $period / $ratio}]
        }
    }
    lappend edges [lindex $ref_edges end]
    return $edges
}

# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
lassign [sine 250e6 1.0 3 400] sine_times sine_values

test crossings-sine-rise {rising edges of a 250 MHz sine at half amplitude} -body {
    measure::crossings $sine_times $sine_values 0.5 rise
} -match within -result {0.1e-12 {0.3333333333e-9 4.3333333333e-9 8.3333333333e-9}}

test crossings-sine-fall {falling edges of a 250 MHz sine at half amplitude} -body {
    measure::crossings $sine_times $sine_values 0.5 fall
} -match within -result {0.1e-12 {1.6666666667e-9 5.6666666667e-9 9.6666666667e-9}}

test crossings-sine-negative {a negative threshold moves rise and fall apart the other way} -body {
    concat [measure::crossings $sine_times $sine_values -0.5 rise] \
           [measure::crossings $sine_times $sine_values -0.5 fall]
} -match within -result {0.1e-12 {3.6666666667e-9 7.6666666667e-9 11.6666666667e-9 2.3333333333e-9 6.3333333333e-9 10.3333333333e-9}}

lassign [square 0.7 {{1.0e-9 20e-12} {3.5e-9 40e-12} {6.25e-9 10e-12}} \
                    {{2.0e-9 20e-12} {4.75e-9 20e-12} {}} 8.0e-9] square_times square_values

test crossings-square-rise {mid-swing of three rising ramps of unequal length} -body {
    measure::crossings $square_times $square_values 0.35 rise
} -match within -result {1e-16 {1.01e-9 3.52e-9 6.255e-9}}

test crossings-square-fall {mid-swing of two falling ramps} -body {
    measure::crossings $square_times $square_values 0.35 fall
} -match within -result {1e-16 {2.01e-9 4.76e-9}}

test crossings-square-quarter {a quarter-swing threshold sits a quarter into each ramp} -body {
    measure::crossings $square_times $square_values 0.175 rise
} -match within -result {1e-16 {1.005e-9 3.51e-9 6.2525e-9}}

test crossings-on-sample {a sample exactly on the threshold gives one edge} -body {
    measure::crossings {0 1 2 3} {0 0.5 1 1} 0.5 rise
} -match within -result {1e-15 {1.0}}

test crossings-none {a flat waveform has no edges} -body {
    measure::crossings {0 1 2} {0.2 0.2 0.2} 0.5 rise
} -result {}

test crossings-unequal {unequal list lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {measure: 3 times but 2 values}

test crossings-one-sample {a single sample fails} -body {
    measure::crossings {0} {1} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 samples*}

test crossings-time-backwards {time that steps back fails} -body {
    measure::crossings {0 2 1 3} {0 0 1 1} 0.5 rise
} -returnCodes error -match glob -result {*time steps back (1 after 2)}

test crossings-time-repeated {a step on a repeated time point is an edge at that time} -body {
    concat [measure::crossings {0 1 1 3 3 4} {0 0 1 1 0 0} 0.5 rise] \
           [measure::crossings {0 1 1 3 3 4} {0 0 1 1 0 0} 0.5 fall]
} -match within -result {1e-15 {1.0 3.0}}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-text {a value that is not a number fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*'x', which is not a number*}

test crossings-nan {a NaN value fails} -body {
    measure::crossings {0 1 2} {0 NaN 1} 0.5 rise
} -returnCodes error -match glob -result {*'NaN', which is not a number*}

test crossings-inf {an infinite time fails} -body {
    measure::crossings {0 1 Inf} {0 0 1} 0.5 rise
} -returnCodes error -match glob -result {*'Inf', which is not a number*}

# ---------------------------------------------------------------------------
# phase_errors
# ---------------------------------------------------------------------------
set ref4 [ramp 5 4e-9]

test phase-late {div 50 ps after ref is positive} -body {
    measure::phase_errors $ref4 [offsets $ref4 {50e-12 50e-12 50e-12 50e-12 50e-12}]
} -match within -result {1e-18 {50e-12 50e-12 50e-12 50e-12 50e-12}}

test phase-early {div 30 ps before ref is negative} -body {
    measure::phase_errors $ref4 [offsets $ref4 {-30e-12 -30e-12 -30e-12 -30e-12 -30e-12}]
} -match within -result {1e-18 {-30e-12 -30e-12 -30e-12 -30e-12 -30e-12}}

test phase-nearest {each reference edge takes the nearest of several div edges} -body {
    measure::phase_errors {0 4e-9 8e-9} {-1.9e-9 0.02e-9 2.1e-9 3.99e-9 5.9e-9 8.1e-9}
} -match within -result {1e-18 {20e-12 -10e-12 100e-12}}

test phase-shared {a lone div edge pairs with every reference edge} -body {
    measure::phase_errors {0 4e-9 8e-9} {4.01e-9}
} -match within -result {1e-18 {4.01e-9 10e-12 -3.99e-9}}

test phase-sine {delayed sine against a sine, edges from crossings} -body {
    lassign [sine 250e6 1.0 3 400 37e-12] times delayed
    measure::phase_errors [measure::crossings $sine_times $sine_values 0.25 rise] \
                          [measure::crossings $times $delayed 0.25 rise]
} -match within -result {0.05e-12 {37e-12 37e-12 37e-12}}

test phase-no-ref {no reference edges fail} -body {
    measure::phase_errors {} {1e-9}
} -returnCodes error -match glob -result {measure: no reference edges}

test phase-no-div {no div edges fail} -body {
    measure::phase_errors {1e-9} {}
} -returnCodes error -match glob -result {measure: no div edges}

test phase-unsorted {div edges out of order fail} -body {
    measure::phase_errors {0 4e-9} {4e-9 0}
} -returnCodes error -match glob -result {*out of order*}

# ---------------------------------------------------------------------------
# lock_error
# ---------------------------------------------------------------------------
test lock-worst-first {the largest error first, and negative} -body {
    measure::lock_error $ref4 [offsets $ref4 {5e-12 -80e-12 10e-12 20e-12 30e-12}] 4
} -match within -result {1e-18 {80e-12}}

test lock-worst-last {the largest error last} -body {
    measure::lock_error $ref4 [offsets $ref4 {5e-12 10e-12 20e-12 -30e-12 70e-12}] 4
} -match within -result {1e-18 {70e-12}}

test lock-window {an error before the last cycles is left out} -body {
    measure::lock_error $ref4 [offsets $ref4 {200e-12 10e-12 -20e-12 15e-12 5e-12}] 4
} -match within -result {1e-18 {20e-12}}

test lock-all {cycles equal to the edge count takes every edge} -body {
    measure::lock_error $ref4 [offsets $ref4 {200e-12 10e-12 -20e-12 15e-12 5e-12}] 5
} -match within -result {1e-18 {200e-12}}

test lock-short {fewer edges than cycles fail} -body {
    measure::lock_error $ref4 $ref4 6
} -returnCodes error -match glob -result {*5 reference edges, fewer than the 6 cycles*}

test lock-zero {zero cycles fail} -body {
    measure::lock_error $ref4 $ref4 0
} -returnCodes error -match glob -result {*positive integer*}

# ---------------------------------------------------------------------------
# count_error
# ---------------------------------------------------------------------------
set ref13 [ramp 13 4e-9]
set ph0   [ph0_train $ref13 18]

test count-exact {exactly 18 edges a period gives 0} -body {
    measure::count_error $ph0 $ref13 10 18
} -result 0

test count-extra {one edge more in the window gives +1} -body {
    measure::count_error [lsort -real [concat $ph0 30.1e-9]] $ref13 10 18
} -result 1

test count-missing {one edge fewer in the window gives -1} -body {
    measure::count_error [lreplace $ph0 100 100] $ref13 10 18
} -result -1

test count-outside {edges outside the window are not counted} -body {
    measure::count_error [lrange $ph0 30 end] $ref13 10 18
} -result 0

test count-ratio {the wrong ratio shows in full} -body {
    measure::count_error $ph0 $ref13 10 16
} -result 20

test count-short {too few reference edges fail} -body {
    measure::count_error $ph0 $ref13 13 18
} -returnCodes error -match glob -result {*13 reference edges, but 13 cycles need 14*}

# ---------------------------------------------------------------------------
# frequency
# ---------------------------------------------------------------------------
test frequency-ramp {edges 1/4.5 GHz apart} -body {
    expr {[measure::frequency [ramp 101 [expr {1.0 / 4.5e9}]]] / 1e9}
} -match within -result {1e-9 {4.5}}

test frequency-sine {a sine's rising edges} -body {
    expr {[measure::frequency [measure::crossings $sine_times $sine_values 0.5 rise]] / 1e6}
} -match within -result {1e-6 {250.0}}

test frequency-one {a single edge fails} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*at least 2 edges, got 1*}

test frequency-span {edges with no span fail} -body {
    measure::frequency {1e-9 1e-9}
} -returnCodes error -match glob -result {*not after the first*}

# ---------------------------------------------------------------------------
# wrdata files through bench::read_wrdata
# ---------------------------------------------------------------------------
test wrdata-square {a header and a square read back to known edges} -body {
    lassign [bench::read_wrdata [file join $cases wrdata_square.txt] 1] times values
    concat [measure::crossings $times $values 0.35 rise] [measure::crossings $times $values 0.35 fall]
} -match within -result {1e-16 {1.01e-9 3.02e-9 2.01e-9}}

test wrdata-text {a value that is not a number fails} -body {
    bench::read_wrdata [file join $cases wrdata_text.txt] 1
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test wrdata-short {a short line fails} -body {
    bench::read_wrdata [file join $cases wrdata_short.txt] 1
} -returnCodes error -match glob -result {*line 3 has 1 fields, not 2}

test wrdata-empty {an empty file fails} -body {
    bench::read_wrdata [file join $cases wrdata_empty.txt] 1
} -returnCodes error -match glob -result {*holds no waveform}

test wrdata-missing {a missing file fails} -body {
    bench::read_wrdata [file join $cases no_such_file.txt] 1
} -returnCodes error -match glob -result {bench: no waveform file*}

test wrdata-columns {a file with fewer columns than asked for fails} -body {
    bench::read_wrdata [file join $cases wrdata_square.txt] 2
} -returnCodes error -match glob -result {*fields, not 3}

# ---------------------------------------------------------------------------
# Totals
# ---------------------------------------------------------------------------
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
