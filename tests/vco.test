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

# ---------------------------------------------------------------------------
# Totals
# ---------------------------------------------------------------------------
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
