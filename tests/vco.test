# ============================================================================
# vco.test : ring frequency, overlap and replica error of the vco bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts vco_measure.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
# Ring waveform as a wrdata file: a sine whose amplitude grows to 0.3 V by
# time grow, and a constant supply current
proc ring_file {name frequency grow stop current} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts $handle "time ring i(vring)"
    set count [expr {int($stop * $frequency * 100)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index / ($frequency * 100.0)}]
        set amplitude [expr {0.3 * min(1.0, 0.05 + $time / $grow)}]
        set value [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * $time)}]
        puts $handle [format "%.6e %.6e %.6e" $time $value $current]
    }
    close $handle
    return $path
}

proc sweep_file {name rows} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts $handle "v-sweep v(xring.xbias.vrep)"
    foreach {vctl vrep} $rows { puts $handle "$vctl $vrep" }
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Free-running point
# ---------------------------------------------------------------------------
test point-known {4 GHz and 2 mA from 0.7 V give 4 GHz and 1.4 mW} -body {
    set path [ring_file point.txt 4e9 0.5e-9 4e-9 -2e-3]
    lmap value [vco::measure_point $path 0.7] { format %.4f $value }
} -cleanup { removeFile point.txt } -result {4.0000 1.4000}

test point-growing {a ring still growing in the window gives no result} -body {
    set path [ring_file grow.txt 4e9 4e-9 4e-9 -2e-3]
    vco::measure_point $path 0.7
} -cleanup { removeFile grow.txt } -result {}

test point-short {too few cycles give no result} -body {
    set path [ring_file short.txt 4e9 0.1e-9 1.5e-9 -2e-3]
    vco::measure_point $path 0.7
} -cleanup { removeFile short.txt } -result {}

test point-garbled {a garbled waveform fails} -body {
    vco::measure_point [file join $cases wrdata_text.txt] 0.7
} -returnCodes error -match glob -result {bench: *}

# ---------------------------------------------------------------------------
# Tuning window
# ---------------------------------------------------------------------------
test window-ends {two points are the ends, as given} -body {
    vco::window 0.30 0.5500 2
} -result {0.30 0.5500}

test window-fine {eleven points step 25 mV from 0.30 to 0.55 V} -body {
    vco::window 0.30 0.5500 11
} -result {0.30 0.3250 0.3500 0.3750 0.4000 0.4250 0.4500 0.4750 0.5000 0.5250 0.5500}

test window-odd-step {eleven points at ss step 21.5 mV} -body {
    lrange [vco::window 0.30 0.5150 11] 0 2
} -result {0.30 0.3215 0.3430}

test window-one {one point fails} -body {
    vco::window 0.30 0.5500 1
} -returnCodes error -match glob -result {vco: a tuning window needs *'1'}

test window-garbled {a count that is not a whole number fails} -body {
    vco::window 0.30 0.5500 ten
} -returnCodes error -match glob -result {vco: a tuning window needs *'ten'}

test window-reversed {a top below the bottom fails} -body {
    vco::window 0.55 0.30 11
} -returnCodes error -match glob -result {vco: the tuning window's top *}

# ---------------------------------------------------------------------------
# Band overlap
# ---------------------------------------------------------------------------
test overlap-known {bands 5.0-4.0 and 4.6-3.6 GHz overlap by 0.6 of 1.0 GHz} -body {
    format %.2f [vco::overlap {{0.30 5.0 0.55 4.0} {0.30 4.6 0.55 3.6}}]
} -result 60.00

test overlap-worst-first {the least overlap is taken when it comes first} -body {
    format %.2f [vco::overlap {{0.30 5.0 0.55 4.0} {0.30 4.2 0.55 3.2} {0.30 3.8 0.55 2.8}}]
} -result 20.00

test overlap-worst-last {the least overlap is taken when it comes last} -body {
    format %.2f [vco::overlap {{0.30 5.0 0.55 4.0} {0.30 4.6 0.55 3.6} {0.30 3.8 0.55 2.8}}]
} -result 20.00

test overlap-gap {bands with a gap give a negative overlap} -body {
    format %.2f [vco::overlap {{0.30 5.0 0.55 4.0} {0.30 3.8 0.55 2.8}}]
} -result -20.00

test overlap-garbled {a garbled curve fails} -body {
    vco::overlap {{0.30 5.0 0.55 nan} {0.30 4.6 0.55 3.6}}
} -returnCodes error -result {vco: 'nan' is not a number}

test overlap-odd {a curve without pairs fails} -body {
    vco::overlap {{0.30 5.0 0.55} {0.30 4.6 0.55 3.6}}
} -returnCodes error -match glob -result {vco: a tuning curve needs vctl and f pairs*}

test ramp-known {a 4 GHz ring after 1 ns reads 4 GHz} -body {
    set path [ring_file ramp.txt 4e9 0.5e-9 3e-9 0.0]
    format %.4f [vco::ramp_frequency $path 1e-9]
} -cleanup { removeFile ramp.txt } -result 4.0000

test ramp-start {edges before the start are not counted} -body {
    set path [ring_file ramp.txt 4e9 0.5e-9 3e-9 0.0]
    vco::ramp_frequency $path 2.2e-9
} -cleanup { removeFile ramp.txt } -result {}

test ramp-garbled {a garbled waveform fails} -body {
    set path [makeFile "time ring v(op0)\n0 0.1 0.3\n1e-12 x 0.3\n" ramp.txt]
    vco::ramp_frequency $path 0
} -cleanup { removeFile ramp.txt } -returnCodes error -match glob -result {bench: *}

test ramp-window {edges past the stop are not counted} -body {
    set path [ring_file ramp.txt 4e9 0.5e-9 6e-9 0.0]
    format %.4f [vco::ramp_frequency $path 1e-9 3e-9]
} -cleanup { removeFile ramp.txt } -result 4.0000

test ramp-window-short {a window with too few edges gives no result} -body {
    set path [ring_file ramp.txt 4e9 0.5e-9 6e-9 0.0]
    vco::ramp_frequency $path 1e-9 2e-9
} -cleanup { removeFile ramp.txt } -result {}

test steps-two {each window of a step deck is read on its own} -body {
    set path [makeFile {} steps.txt]
    set handle [open $path w]
    puts $handle "time ring v(op0)"
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 1e-12}]
        set frequency [expr {$time < 4e-9 ? 4e9 : 2e9}]
        set phase [expr {$time < 4e-9 ? 2.0 * acos(-1) * 4e9 * $time : 2.0 * acos(-1) * (16.0 + 2e9 * ($time - 4e-9))}]
        puts $handle [format "%.6e %.6e 0.3" $time [expr {0.3 * sin($phase)}]]
    }
    close $handle
    lmap frequency [vco::step_frequencies $path {{0.12 1e-9 4e-9} {0.10 4.5e-9 8e-9}}] { format %.3f $frequency }
} -cleanup { removeFile steps.txt } -result {4.000 2.000}

# ---------------------------------------------------------------------------
# Replica regulation
# ---------------------------------------------------------------------------
test replica-known {the largest magnitude is taken, in mV} -body {
    set path [sweep_file sweep.txt {0.65 0.640 0.40 0.401 0.10 0.103}]
    format %.2f [vco::replica_error $path 0.10 0.65]
} -cleanup { removeFile sweep.txt } -result 10.00

test replica-sign-low {a low level above vctl at the low end counts} -body {
    set path [sweep_file sweep.txt {0.65 0.648 0.40 0.401 0.10 0.130}]
    format %.2f [vco::replica_error $path 0.10 0.65]
} -cleanup { removeFile sweep.txt } -result 30.00

test replica-sign-high {a low level below vctl at the high end counts} -body {
    set path [sweep_file sweep.txt {0.65 0.620 0.40 0.401 0.10 0.105}]
    format %.2f [vco::replica_error $path 0.10 0.65]
} -cleanup { removeFile sweep.txt } -result 30.00

test replica-range {a sweep that stops short of the low end fails} -body {
    set path [sweep_file sweep.txt {0.65 0.650 0.40 0.401 0.20 0.200}]
    vco::replica_error $path 0.10 0.65
} -cleanup { removeFile sweep.txt } -returnCodes error -match glob -result {vco: replica sweep * does not run from 0.10 to 0.65 V}

test replica-garbled {a garbled sweep fails} -body {
    set path [sweep_file sweep.txt {0.65 0.650 0.40 nan 0.10 0.100}]
    vco::replica_error $path 0.10 0.65
} -cleanup { removeFile sweep.txt } -returnCodes error -match glob -result {bench: *'nan' is not a number}

test limits-known {the replica leaves 10 mV at 0.20 V below and 0.58 V above} -body {
    set path [sweep_file sweep.txt {0.65 0.560 0.60 0.570 0.58 0.569 0.55 0.545 0.40 0.401 0.25 0.252 0.20 0.215 0.10 0.210}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -result {0.20 0.58}

test limits-order {a sweep written from the top down gives the same limits} -body {
    set path [sweep_file sweep.txt {0.10 0.210 0.20 0.215 0.25 0.252 0.40 0.401 0.55 0.545 0.58 0.569 0.60 0.570 0.65 0.560}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -result {0.20 0.58}

test limits-whole {a replica in regulation over the sweep gives its ends} -body {
    set path [sweep_file sweep.txt {0.65 0.648 0.40 0.401 0.10 0.103}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -result {0.10 0.65}

test limits-middle {a replica out of regulation at the middle fails} -body {
    set path [sweep_file sweep.txt {0.65 0.648 0.40 0.420 0.10 0.103}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -returnCodes error -result {vco: the replica is out of regulation at the window's middle}

test limits-short {a sweep that does not hold the middle fails} -body {
    set path [sweep_file sweep.txt {0.65 0.648 0.55 0.549 0.45 0.450}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -returnCodes error -match glob -result {vco: replica sweep * does not hold the window's middle 0.40 V}

test limits-garbled {a garbled sweep fails} -body {
    set path [sweep_file sweep.txt {0.65 0.650 0.40 nan 0.10 0.100}]
    vco::replica_limits $path 0.40 0.010
} -cleanup { removeFile sweep.txt } -returnCodes error -match glob -result {bench: *'nan' is not a number}

# ---------------------------------------------------------------------------
# Tuning sign
# ---------------------------------------------------------------------------
test gain-known {4.0 to 3.9 GHz over 20 mV is 5 GHz/V} -body {
    format %.3f [vco::least_gain {0.60 4.0 0.62 3.9}]
} -result 5.000

test gain-turn {a ladder that turns back gives the negative pair} -body {
    format %.3f [vco::least_gain {0.50 4.0 0.55 3.8 0.60 3.85}]
} -result -1.000

test gain-worst-first {the least pair is taken when it comes first} -body {
    format %.3f [vco::least_gain {0.50 4.0 0.55 3.98 0.60 3.5}]
} -result 0.400

test gain-worst-last {the least pair is taken when it comes last} -body {
    format %.3f [vco::least_gain {0.50 4.0 0.55 3.5 0.60 3.48}]
} -result 0.400

test gain-any-order {pairs given out of order are sorted by vctl} -body {
    format %.3f [vco::least_gain {0.60 3.85 0.50 4.0 0.55 3.8}]
} -result -1.000

test gain-repeated {a repeated vctl fails} -body {
    vco::least_gain {0.50 4.0 0.50 3.9}
} -returnCodes error -match glob -result {vco: a tuning ladder repeats vctl 0.50}

test gain-single {one point fails} -body {
    vco::least_gain {0.50 4.0}
} -returnCodes error -match glob -result {vco: a tuning ladder needs at least two*}

test gain-garbled {a garbled frequency fails} -body {
    vco::least_gain {0.50 4.0 0.55 x}
} -returnCodes error -match glob -result {vco: 'x' is not a number}

# ---------------------------------------------------------------------------
# Totals
# ---------------------------------------------------------------------------
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
