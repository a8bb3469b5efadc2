# ============================================================================
# duty.test : duty, spacing and trim decisions
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts duty.tcl]

# Square wave of the given period and duty, high from delay on, 1 ps steps
proc square {period duty delay cycles} {
    set times {}
    set values {}
    set step 1e-12
    set count [expr {int(round($cycles * $period / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period) / $period}]
        lappend times $time
        lappend values [expr {$phase < $duty / 100.0 ? 0.7 : 0.0}]
    }
    return [list $times $values]
}

# ---------------------------------------------------------------------------
# Duty from a waveform
# ---------------------------------------------------------------------------
test duty-known {a 40% square wave reads 40%, not 60% or 80%} -body {
    lassign [square 200e-12 40 13e-12 8] times values
    format %.1f [duty::cycle_duty $times $values 0.35 0]
} -result 40.0

test duty-inverted {the complement of a 40% wave reads 60%} -body {
    lassign [square 200e-12 40 13e-12 8] times values
    format %.1f [duty::cycle_duty $times [lmap value $values {expr {0.7 - $value}}] 0.35 0]
} -result 60.0

test duty-start {edges before start are left out} -body {
    lassign [square 200e-12 55 0 10] times values
    format %.1f [duty::cycle_duty $times $values 0.35 1.01e-9]
} -result 55.0

test duty-flat {a stopped output fails} -body {
    duty::cycle_duty {0 1e-12 2e-12 3e-12} {0 0 0 0} 0.35 0
} -returnCodes error -match glob -result {*rising edges*}

test duty-garbled {a value that is not a number fails} -body {
    duty::cycle_duty {0 1e-12 2e-12} {0 nan 0.7} 0.35 0
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Duty over one known period
# ---------------------------------------------------------------------------
test window-known {a 40% wave reads 40% from a window starting low} -body {
    lassign [square 200e-12 40 13.3e-12 4] times values
    format %.1f [duty::window_duty $times $values 0.35 300e-12 500e-12]
} -result 40.0

test window-high-start {a window starting high wraps the high time} -body {
    lassign [square 200e-12 40 13.3e-12 4] times values
    format %.1f [duty::window_duty $times $values 0.35 420e-12 620e-12]
} -result 40.0

test window-inverted {the complement of a 40% wave reads 60%} -body {
    lassign [square 200e-12 40 13.3e-12 4] times values
    format %.1f [duty::window_duty $times [lmap value $values {expr {0.7 - $value}}] 0.35 420e-12 620e-12]
} -result 60.0

test window-two-periods {a window of two periods fails} -body {
    lassign [square 200e-12 40 13.3e-12 4] times values
    duty::window_duty $times $values 0.35 100e-12 500e-12
} -returnCodes error -match glob -result {*2 rising and 2 falling*}

test window-flat {a stopped output fails} -body {
    duty::window_duty {0 1e-12 2e-12 3e-12} {0.7 0.7 0.7 0.7} 0.35 0 2e-12
} -returnCodes error -match glob -result {*0 rising and 0 falling*}

test window-outside {a window past the run's end fails} -body {
    lassign [square 200e-12 40 13.3e-12 4] times values
    duty::window_duty $times $values 0.35 700e-12 900e-12
} -returnCodes error -match glob -result {*outside the run*}

test window-garbled {a value that is not a number fails} -body {
    duty::window_duty {0 1e-12 2e-12} {0 nan 0.7} 0.35 0 2e-12
} -returnCodes error -match glob -result {*not a number*}

test window-start-widest {the window starts in the widest gap, in either order} -body {
    list [duty::window_start {10 20 50 60} 0 100] [duty::window_start {60 50 20 10} 0 100]
} -result {35.0 35.0}

test window-start-range {a wider gap with its middle out of range is passed over} -body {
    duty::window_start {10 20 24 80} 16 30
} -result 22.0

test window-start-none {no gap in range fails} -body {
    duty::window_start {10 20} 30 40
} -returnCodes error -match glob -result {*no gap*}

test window-start-garbled {an edge that is not a number fails} -body {
    duty::window_start {10 x 30} 0 40
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Worst duty
# ---------------------------------------------------------------------------
test worst-both-orders {the duty farthest from 50% wins in either order} -body {
    list [duty::worst {50.5 47.0 51.0}] [duty::worst {51.0 47.0 50.5}] \
         [duty::worst {49.0 53.5 50.0}] [duty::worst {53.5 50.0 49.0}]
} -result {47.0 47.0 53.5 53.5}

test worst-empty {an empty list fails} -body {
    duty::worst {}
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# Spacing
# ---------------------------------------------------------------------------
set period 222e-12
set grid [lmap index {0 1 2 3 4 5 6 7} {expr {100e-12 + $index * $period / 8.0}}]

test spacing-ideal {edges on the grid give zero} -body {
    format %.3f [expr {1e12 * [duty::spacing_error $grid $period]}]
} -result 0.000

test spacing-one-late {one edge 4 ps late gives 3.5 ps against the mean} -body {
    set edges [lreplace $grid 3 3 [expr {[lindex $grid 3] + 4e-12}]]
    format %.3f [expr {1e12 * [duty::spacing_error $edges $period]}]
} -result 3.500

test spacing-wrapped {an edge from the next cycle counts the same} -body {
    set edges [lreplace $grid 5 5 [expr {[lindex $grid 5] + $period + 4e-12}]]
    format %.3f [expr {1e12 * [duty::spacing_error $edges $period]}]
} -result 3.500

test spacing-order {two phases swapped are far off the grid} -body {
    set edges [lreplace $grid 1 2 [lindex $grid 2] [lindex $grid 1]]
    expr {[duty::spacing_error $edges $period] > 20e-12}
} -result 1

test spacing-count {seven edges fail} -body {
    duty::spacing_error [lrange $grid 0 6] $period
} -returnCodes error -match glob -result {*8 edges*}

# ---------------------------------------------------------------------------
# Waveform mean
# ---------------------------------------------------------------------------
test pwl-mean-pulse {a 40% pulse with sharp edges averages 0.4 of its height} -body {
    format %.6f [duty::pwl_mean {0 0 0 0.7 0.4e-9 0.7 0.4e-9 0 1e-9 0}]
} -result [format %.6f 0.28]

test pwl-mean-ramp {a rising ramp averages half its swing, a falling one too} -body {
    list [duty::pwl_mean {0 0 1 1}] [duty::pwl_mean {0 1 2 1 3 0}]
} -result {0.5 0.8333333333333334}

test pwl-mean-odd {a lone value fails} -body {
    duty::pwl_mean {0 0 1}
} -returnCodes error -match glob -result {*pairs*}

test pwl-mean-backwards {time that falls fails} -body {
    duty::pwl_mean {0 0 2 1 1 0}
} -returnCodes error -match glob -result {*falls*}

test pwl-mean-garbled {a value that is not a number fails} -body {
    duty::pwl_mean {0 0 1 x}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Harmonic series of one period
# ---------------------------------------------------------------------------
# One period of 0.35 + 0.3 sin(x + 30 deg) + 0.02 sin(3x - 90 deg), 16 samples
proc period_points {samples} {
    set pi [expr {acos(-1.0)}]
    set period 200e-12
    set points {}
    for {set n 0} {$n <= $samples} {incr n} {
        set x [expr {2.0 * $pi * $n / $samples}]
        lappend points [expr {$period * $n / $samples}] \
            [expr {0.35 + 0.3 * sin($x + $pi / 6) + 0.02 * sin(3 * $x - $pi / 2)}]
    }
    return $points
}

test harmonics-known {mean, amplitudes and phases of a known period} -body {
    lassign [duty::harmonics [period_points 16] 3] mean terms
    list [format %.4f $mean] {*}[lmap term $terms {lassign $term k a p; format "%d %.4f %.1f" $k $a [expr {$a > 1e-9 ? $p : 0}]}]
} -result {0.3500 {1 0.3000 30.0} {2 0.0000 0.0} {3 0.0200 -90.0}}

test harmonics-sign {a cosine has phase +90 and a negated sine phase +-180} -body {
    set up {}
    set down {}
    set pi [expr {acos(-1.0)}]
    for {set n 0} {$n <= 8} {incr n} {
        lappend up [expr {$n / 8.0}] [expr {cos(2 * $pi * $n / 8)}]
        lappend down [expr {$n / 8.0}] [expr {-sin(2 * $pi * $n / 8)}]
    }
    list [format %.1f [lindex [duty::harmonics $up 1] 1 0 2]] [format %.1f [expr {abs([lindex [duty::harmonics $down 1] 1 0 2])}]]
} -result {90.0 180.0}

test harmonics-too-many {more harmonics than the samples hold fails} -body {
    duty::harmonics [period_points 8] 4
} -returnCodes error -match glob -result {*fewer than 4*}

test harmonics-uneven {samples off the even grid fail} -body {
    duty::harmonics {0 0 1e-12 1 3e-12 0 4e-12 -1 8e-12 0 10e-12 0} 1
} -returnCodes error -match glob -result {*even grid*}

test harmonics-no-repeat {a period whose last point differs from the first fails} -body {
    set points [period_points 16]
    duty::harmonics [lreplace $points end end 0.9] 3
} -returnCodes error -match glob -result {*repeat*}

test harmonics-garbled {a value that is not a number fails} -body {
    duty::harmonics {0 0 1 x 2 0} 1
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Successive approximation
# ---------------------------------------------------------------------------
test above-sense {dout high reads above with chop low and below with chop high} -body {
    list [duty::above 1 0] [duty::above 0 0] [duty::above 1 1] [duty::above 0 1]
} -result {1 0 0 1}

test above-garbled {a level that is not 0 or 1 fails} -body {
    duty::above 0.5 0
} -returnCodes error -match glob -result {*0 or 1*}

test mean-code {the mean of two codes rounds up, in both orders} -body {
    list [duty::mean_code 10 13] [duty::mean_code 13 10] [duty::mean_code 0 31] [duty::mean_code 7 7]
} -result {12 12 16 7}

test mean-code-range {a code above 31 fails} -body {
    duty::mean_code 32 4
} -returnCodes error -match glob -result {*0 to 31*}

test level-rails {levels near the rails read, a middle level fails} -body {
    list [duty::level 0.69 0.7] [duty::level 0.01 0.7] [catch {duty::level 0.35 0.7}]
} -result {1 0 1}

test next-code {decisions walk the code as pll_ctrl does} -body {
    set code 16
    set path {}
    foreach bit {4 3 2 1 0} clear {1 0 0 1 0} {
        set code [duty::next_code $code $bit $clear]
        lappend path $code
    }
    set path
} -result {8 12 14 13 13}

test next-code-ends {all clears reach 0 and no clears reach 31} -body {
    set low 16
    set high 16
    foreach bit {4 3 2 1 0} {
        set low [duty::next_code $low $bit 1]
        set high [duty::next_code $high $bit 0]
    }
    list $low $high
} -result {0 31}

test next-code-range {a code above 31 fails} -body {
    duty::next_code 32 4 0
} -returnCodes error -match glob -result {*0 to 31*}

# ---------------------------------------------------------------------------
# Decisions against the measured duty
# ---------------------------------------------------------------------------
test decision-right {a clear above the band and a keep below it are right} -body {
    list [duty::decision_error 1 52.0 -0.2 0.1] [duty::decision_error 0 48.0 -0.2 0.1]
} -result {0 0}

test decision-wrong {a keep above the band and a clear below it count} -body {
    list [duty::decision_error 0 52.0 -0.2 0.1] [duty::decision_error 1 48.0 -0.2 0.1]
} -result {1 1}

test decision-band {inside the detector's band either decision stands} -body {
    list [duty::decision_error 0 50.05 -0.2 0.1] [duty::decision_error 1 49.9 -0.2 0.1]
} -result {0 0}

test decision-garbled {a decision that is not 0 or 1 fails} -body {
    duty::decision_error x 52.0 -0.2 0.1
} -returnCodes error -match glob -result {*0 or 1*}

# ---------------------------------------------------------------------------
# Trip points
# ---------------------------------------------------------------------------
test trip-rising {a step from low to high between 1 and 2 mV gives 1.5 mV, sense 1} -body {
    duty::trip_point {-0.002 0 -0.001 0 0.0 0 0.001 0 0.002 1 0.003 1}
} -result {0.0015 1}

test trip-falling {a falling step gives sense -1, in any order of the pairs} -body {
    duty::trip_point {0.003 0 -0.002 1 0.001 1 0.002 0 -0.001 1}
} -result {0.0015 -1}

test trip-none {a sweep that never changes fails} -body {
    duty::trip_point {-0.002 1 0.0 1 0.002 1}
} -returnCodes error -match glob -result {*0 level changes*}

test trip-noisy {two changes fail} -body {
    duty::trip_point {-0.002 0 0.0 1 0.002 0 0.004 1}
} -returnCodes error -match glob -result {*level changes*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
