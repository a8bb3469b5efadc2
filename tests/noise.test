# ============================================================================
# noise.test : known-answer tests of the ISF and noise measurements
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts noise.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc within_match {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} { return 0 }
    }
    return 1
}
customMatch within within_match

# Piecewise-linear waveform from {time value} corners
proc corners {points} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc sampled {count stop script} {
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$stop * $index / double($count)}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

# Reference edges every period and kicked edges that take each shift from
# the first edge after its kick
proc kicked_train {period count kicks shifts} {
    set ref {}
    set kicked {}
    for {set index 0} {$index < $count} {incr index} {
        set edge [expr {$index * $period}]
        set total 0.0
        foreach kick $kicks shift $shifts {
            if {$kick < $edge} { set total [expr {$total + $shift}] }
        }
        lappend ref $edge
        lappend kicked [expr {$edge + $total}]
    }
    return [list $ref $kicked]
}

# ---------------------------------------------------------------------------
# integral and mean (pump current from a waveform)
# ---------------------------------------------------------------------------
lassign [corners {0 0 1e-9 0 1.1e-9 -30e-6 6e-9 -30e-6}] pump_times pump_values

test mean-pump-up {a sinking pump reads its own current after the edge} -body {
    noise::mean $pump_times $pump_values 2e-9 6e-9
} -match within -result {1e-12 {-30e-6}}

test mean-pump-edge {a window across the edge counts the ramp} -body {
    noise::mean $pump_times $pump_values 0.5e-9 1.5e-9
} -match within -result {1e-12 {-13.5e-6}}

test integral-triangle {a triangle of height 1 and base 2 holds area 1} -body {
    lassign [corners {0 0 1 1 2 0}] times values
    noise::integral $times $values 0 2
} -match within -result {1e-12 {1.0}}

test integral-part {a window inside one segment interpolates both ends} -body {
    lassign [corners {0 0 1 1 2 0}] times values
    noise::integral $times $values 0.5 1.5
} -match within -result {1e-12 {0.75}}

test mean-outside {a window past the waveform fails} -body {
    noise::mean $pump_times $pump_values 2e-9 7e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test mean-empty {an empty window fails} -body {
    noise::mean $pump_times $pump_values 3e-9 3e-9
} -returnCodes error -match glob -result {*is empty*}

test mean-garbled {a value that is not a number fails} -body {
    noise::mean {0 1e-9 2e-9} {0 nan 1} 0 2e-9
} -returnCodes error -match glob -result {*'nan', which is not a number*}

test mean-unequal {unequal lists fail} -body {
    noise::mean {0 1e-9 2e-9} {0 1} 0 1e-9
} -returnCodes error -match glob -result {noise: 3 times but 2 values}

# ---------------------------------------------------------------------------
# fundamental (ripple amplitude)
# ---------------------------------------------------------------------------
set period 4e-9

test fundamental-cosine {DC plus a cosine reads the cosine's amplitude and sign} -body {
    lassign [sampled 4000 $period {expr {1e-6 + 3e-6 * cos(2 * acos(-1) * $t / 4e-9)}}] times values
    noise::fundamental $times $values 0 $period
} -match within -result {1e-10 {3e-6 3e-6 0.0}}

test fundamental-sine {a sine lands in the imaginary part with its sign} -body {
    lassign [sampled 4000 $period {expr {-2e-6 * sin(2 * acos(-1) * $t / 4e-9)}}] times values
    noise::fundamental $times $values 0 $period
} -match within -result {1e-10 {2e-6 0.0 2e-6}}

# A pulse of height h and width w in period T has a fundamental of
# (2 h / pi) sin(pi w / T)
test fundamental-pulse {a 30 uA pulse of 60 ps at the cycle start} -body {
    lassign [sampled 40000 $period {expr {$t < 60e-12 ? 30e-6 : 0.0}}] times values
    lindex [noise::fundamental $times $values 0 $period] 0
} -match within -result {2e-9 {0.8997e-6}}

test fundamental-pulse-sign {up and dn pulses give opposite real parts} -body {
    lassign [corners {0 30e-6 60e-12 30e-6 60.001e-12 0 4e-9 0}] times up
    lassign [corners {0 -30e-6 60e-12 -30e-6 60.001e-12 0 4e-9 0}] times dn
    expr {[lindex [noise::fundamental $times $up 0 $period] 1] > 0
          && [lindex [noise::fundamental $times $dn 0 $period] 1] < 0}
} -result 1

test fundamental-short {a waveform shorter than the period fails} -body {
    noise::fundamental {0 1e-9 2e-9} {0 1 0} 0 $period
} -returnCodes error -match glob -result {*outside the waveform*}

test fundamental-period {a zero period fails} -body {
    noise::fundamental {0 1e-9 2e-9} {0 1 0} 0 0
} -returnCodes error -match glob -result {*period must be positive*}

# ---------------------------------------------------------------------------
# settle_time (bias start-up)
# ---------------------------------------------------------------------------
# 1 - exp(-t / 10 ns) is within 1% after 10 ns * ln(100) = 46.05 ns
test settle-rising {an exponential rise to 1%} -body {
    lassign [sampled 20000 200e-9 {expr {$t < 2e-9 ? 0.0 : 10e-6 * (1 - exp(-($t - 2e-9) / 10e-9))}}] times values
    noise::settle_time $times $values 2e-9 0.01
} -match within -result {0.02e-9 {46.05e-9}}

test settle-tolerance {a 2% band is ln(50) time constants} -body {
    lassign [sampled 20000 200e-9 {expr {$t < 2e-9 ? 0.0 : 10e-6 * (1 - exp(-($t - 2e-9) / 10e-9))}}] times values
    noise::settle_time $times $values 2e-9 0.02
} -match within -result {0.02e-9 {39.12e-9}}

test settle-falling {an overshoot that decays from above} -body {
    lassign [sampled 20000 200e-9 {expr {10e-6 * (1 + exp(-$t / 20e-9))}}] times values
    noise::settle_time $times $values 0 0.01
} -match within -result {0.2e-9 {92.10e-9}}

test settle-never {a ramp that reaches its final value only at the end fails} -body {
    noise::settle_time {0 1e-9 2e-9 3e-9} {0 1 2 10} 0 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-zero {a zero final value fails} -body {
    noise::settle_time {0 1e-9 2e-9 3e-9} {1 0.5 0 0} 0 0.01
} -returnCodes error -match glob -result {*final value is zero*}

test settle-garbled {text in the waveform fails} -body {
    noise::settle_time {0 1e-9 2e-9} {1 abc 0} 0 0.01
} -returnCodes error -match glob -result {*not a number*}

# 0.5 exp(-t / 20 ns) cos(2 pi t / 20 ns) leaves the 1% band for the last
# time 2.33 ns after its peak at 70 ns
test settle-ringing {a ringing that decays from above} -body {
    lassign [sampled 40000 400e-9 {expr {10e-6 * (1 + 0.5 * exp(-$t / 20e-9) * cos(2 * acos(-1) * $t / 20e-9))}}] times values
    noise::settle_time $times $values 0 0.01
} -match within -result {0.02e-9 {72.33e-9}}

test settle-ringing-below {the same ringing from below} -body {
    lassign [sampled 40000 400e-9 {expr {10e-6 * (1 - 0.5 * exp(-$t / 20e-9) * cos(2 * acos(-1) * $t / 20e-9))}}] times values
    noise::settle_time $times $values 0 0.01
} -match within -result {0.02e-9 {72.33e-9}}

test settle-last {the last excursion counts, not the largest} -body {
    lassign [corners {0 0 2e-9 0 10e-9 10 20e-9 10.5 20.1e-9 10 40e-9 9.7 40.1e-9 10 100e-9 10}] times values
    noise::settle_time $times $values 2e-9 0.01
} -match within -result {1e-15 {38e-9}}

test settle-last-swapped {the same excursions in the other order} -body {
    lassign [corners {0 0 2e-9 0 10e-9 10 20e-9 9.7 20.1e-9 10 40e-9 10.5 40.1e-9 10 100e-9 10}] times values
    noise::settle_time $times $values 2e-9 0.01
} -match within -result {1e-15 {38e-9}}

test settle-undamped {a ringing that never decays fails} -body {
    lassign [sampled 40000 400e-9 {expr {10e-6 * (1 + 0.05 * cos(2 * acos(-1) * $t / 20e-9))}}] times values
    noise::settle_time $times $values 0 0.01
} -returnCodes error -match glob -result {*never settles*}

# Trapezoidal integration leaves a ringing from one step to the next on a
# sensed current. At 0.4% the last sample alone sits inside a 1% band of
# every other sample.
test settle-alternating {a settled rise that alternates by 0.4% each sample fails} -body {
    lassign [sampled 800 400e-9 {expr {10e-6 * (1 - exp(-$t / 10e-9)) * (1 + 0.004 * (round($t / 0.5e-9) % 2 ? 1 : -1))}}] times values
    noise::settle_time $times $values 2e-9 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-creeping {a rise still creeping at the end of the run fails} -body {
    lassign [sampled 4000 400e-9 {expr {10e-6 * (1 - 0.5 * exp(-$t / 10e-9) - 0.5 * exp(-$t / 300e-9))}}] times values
    noise::settle_time $times $values 2e-9 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-start {a start after the waveform's end fails} -body {
    noise::settle_time {0 1e-9 2e-9} {0 1 1} 3e-9 0.01
} -returnCodes error -match glob -result {*outside the waveform*}

# Start-up files as the model bench writes them: 4.2 uA at 8 ns is the last
# sample outside 1% of 4.3 uA
test settle-startup-file {a start-up file read as the model bench reads it} -body {
    lassign [bench::read_wrdata [file join $cases startup_short.txt] 2] times iref vmid
    noise::settle_time $times $iref 2e-9 0.01
} -match within -result {1e-15 {6e-9}}

test settle-startup-garbled {a garbled start-up file fails} -body {
    lassign [bench::read_wrdata [file join $cases startup_garbled.txt] 2] times iref vmid
    noise::settle_time $times $iref 2e-9 0.01
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# isf_shifts
# ---------------------------------------------------------------------------
set ring_period 222e-12
set kicks [list [expr {3.25 * $ring_period}] [expr {6.5 * $ring_period}] [expr {9.75 * $ring_period}]]

proc shifts_of {result} {
    set shifts {}
    foreach pair $result { lappend shifts [lindex $pair 1] }
    return $shifts
}

proc phases_of {result} {
    set phases {}
    foreach pair $result { lappend phases [lindex $pair 0] }
    return $phases
}

test isf-shifts {three kicks: shifts of either sign} -body {
    lassign [kicked_train $ring_period 14 $kicks {0.5e-12 -0.3e-12 0.1e-12}] ref kicked
    shifts_of [noise::isf_shifts $ref $kicked $kicks $ring_period]
} -match within -result {1e-15 {0.5e-12 -0.3e-12 0.1e-12}}

test isf-phases {each kick's phase is read from the kicked edge before it} -body {
    lassign [kicked_train $ring_period 14 $kicks {0.5e-12 -0.3e-12 0.1e-12}] ref kicked
    phases_of [noise::isf_shifts $ref $kicked $kicks $ring_period]
} -match within -result {1e-6 {0.25 0.497748 0.749099}}

test isf-shifts-order {the same shifts in the other order stay with their kicks} -body {
    lassign [kicked_train $ring_period 14 $kicks {0.1e-12 -0.3e-12 0.5e-12}] ref kicked
    shifts_of [noise::isf_shifts $ref $kicked $kicks $ring_period]
} -match within -result {1e-15 {0.1e-12 -0.3e-12 0.5e-12}}

test isf-shifts-settle {a disturbed first edge after a kick is skipped} -body {
    lassign [kicked_train $ring_period 14 $kicks {0.5e-12 -0.3e-12 0.1e-12}] ref kicked
    lset kicked 4 [expr {[lindex $kicked 4] + 2e-12}]
    shifts_of [noise::isf_shifts $ref $kicked $kicks $ring_period]
} -match within -result {1e-15 {0.5e-12 -0.3e-12 0.1e-12}}

test isf-shifts-count {edge lists of unequal length fail} -body {
    lassign [kicked_train $ring_period 14 $kicks {0.5e-12 -0.3e-12 0.1e-12}] ref kicked
    noise::isf_shifts $ref [lrange $kicked 0 end-1] $kicks $ring_period
} -returnCodes error -match glob -result {*13 kicked edges against 14 reference edges*}

test isf-shifts-slip {an edge more than a quarter period off fails} -body {
    lassign [kicked_train $ring_period 14 $kicks {60e-12 0 0}] ref kicked
    noise::isf_shifts $ref $kicked $kicks $ring_period
} -returnCodes error -match glob -result {*more than a quarter period*}

test isf-shifts-crowded {kicks with no settled edge between them fail} -body {
    set close [list [expr {3.25 * $ring_period}] [expr {3.5 * $ring_period}]]
    lassign [kicked_train $ring_period 14 $close {0.5e-12 0.1e-12}] ref kicked
    noise::isf_shifts $ref $kicked $close $ring_period
} -returnCodes error -match glob -result {*no settled edge*}

test isf-shifts-garbled {a kick time that is not a number fails} -body {
    lassign [kicked_train $ring_period 14 $kicks {0 0 0}] ref kicked
    noise::isf_shifts $ref $kicked {1e-9 x} $ring_period
} -returnCodes error -match glob -result {*'x', which is not a number*}

# ---------------------------------------------------------------------------
# levels
# ---------------------------------------------------------------------------
proc sweep_power {path} {
    lassign [bench::read_wrdata $path 1] frequencies amplitudes
    set power {}
    foreach value $amplitudes { lappend power [expr {$value * $value}] }
    return [list $frequencies $power]
}

test levels-sweep {white 4e-24 and flicker 2e-18 from a .noise sweep} -body {
    lassign [sweep_power [file join $cases noise_sweep.txt]] frequencies power
    lassign [noise::levels $frequencies $power] white flicker
    list [expr {$white / 4e-24}] [expr {$flicker / 2e-18}]
} -match within -result {1e-6 {1.0 1.0}}

test levels-reversed {a sweep listed from high to low gives the same levels} -body {
    lassign [sweep_power [file join $cases noise_sweep.txt]] frequencies power
    lassign [noise::levels [lreverse $frequencies] [lreverse $power]] white flicker
    list [expr {$white / 4e-24}] [expr {$flicker / 2e-18}]
} -match within -result {1e-6 {1.0 1.0}}

test levels-white {a flat sweep has no flicker} -body {
    noise::levels {1e3 1e6 1e9} {5e-24 5e-24 5e-24}
} -match within -result {1e-30 {5e-24 0.0}}

test levels-narrow {a sweep of less than a decade fails} -body {
    noise::levels {1e6 2e6 5e6} {1e-24 1e-24 1e-24}
} -returnCodes error -match glob -result {*less than a decade*}

test levels-negative {a negative density fails} -body {
    noise::levels {1e3 1e9} {1e-24 -1e-24}
} -returnCodes error -match glob -result {*negative*}

test levels-garbled {a garbled density fails} -body {
    noise::levels {1e3 1e9} {1e-24 1e-2x4}
} -returnCodes error -match glob -result {*not a number*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
