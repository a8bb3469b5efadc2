# ============================================================================
# pfdcp.test : zero-charge offset, window threshold and detector gain
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts charge.tcl]

proc near {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} { return 0 }
    }
    return 1
}
customMatch near near

# Charge of a pump of gain fc_per_ps whose charge is zero at offset zero_ps
proc line {offsets fc_per_ps zero_ps} {
    set charges {}
    foreach offset $offsets { lappend charges [expr {-$fc_per_ps * ($offset - $zero_ps)}] }
    return $charges
}

# ---------------------------------------------------------------------------
# Zero-charge offset
# ---------------------------------------------------------------------------
test zero-late {zero of a line through a late offset} -body {
    charge::zero_offset {-20 0 20} [line {-20 0 20} 0.045 7.5]
} -match near -result {1e-9 7.5}

test zero-early {an early zero keeps its sign} -body {
    charge::zero_offset {-20 0 20} [line {-20 0 20} 0.045 -12.0]
} -match near -result {1e-9 -12.0}

test zero-gain {the gain of the pump does not move the zero} -body {
    list [charge::zero_offset {-20 0 20} [line {-20 0 20} 0.09 3.0]] \
         [charge::zero_offset {-20 0 20} [line {-20 0 20} 0.0225 3.0]]
} -match near -result {1e-9 {3.0 3.0}}

test zero-beyond {a zero past the sweep comes from the end segment} -body {
    list [charge::zero_offset {-20 0 20} [line {-20 0 20} 0.04 24.0]] \
         [charge::zero_offset {-20 0 20} [line {-20 0 20} 0.04 -31.0]]
} -match near -result {1e-9 {24.0 -31.0}}

test zero-far {a zero more than a sweep width away fails} -body {
    charge::zero_offset {-20 0 20} [line {-20 0 20} 0.04 90.0]
} -returnCodes error -match glob -result {*outside the sweep*}

test zero-rising {charge that rises with a late div fails} -body {
    charge::zero_offset {-20 0 20} [line {-20 0 20} -0.045 2.0]
} -returnCodes error -match glob -result {*does not fall*}

test zero-twice {two crossings fail} -body {
    charge::zero_offset {-20 -10 0 10 20} {1.0 -0.2 0.3 -0.5 -1.0}
} -returnCodes error -match glob -result {*crosses zero 3 times*}

test zero-garbled {a charge that is not a number fails} -body {
    charge::zero_offset {-20 0 20} {0.9 nan -0.9}
} -returnCodes error -match glob -result {*not a number*}

test zero-missing {a missing charge fails} -body {
    charge::zero_offset {-20 0 20} {0.9 -0.9}
} -returnCodes error -match glob -result {*3 offsets against 2 charges*}

test zero-order {offsets out of order fail} -body {
    charge::zero_offset {20 0 -20} {0.9 0.0 -0.9}
} -returnCodes error -match glob -result {*rise strictly*}

# ---------------------------------------------------------------------------
# Worst over seeds and window points
# ---------------------------------------------------------------------------
test worst-both-orders {largest magnitude wins in either order} -body {
    list [charge::worst {a b c} {3.0 -11.5 7.0}] [charge::worst {c b a} {7.0 -11.5 3.0}] \
         [charge::worst {a b} {-2.0 9.0}] [charge::worst {b a} {9.0 -2.0}]
} -result {{b 11.5} {b 11.5} {b 9.0} {b 9.0}}

test worst-garbled {a value that is not a number fails} -body {
    charge::worst {a b} {1.0 {}}
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {no values fail} -body {
    charge::worst {} {}
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------------------
# Spread over seeds
# ---------------------------------------------------------------------------
test spread-known {mean, sample sigma and bound of a known set} -body {
    charge::spread {-2.0 -4.0 -6.0 -8.0}
} -match near -result {1e-9 {-5.0 2.5819888974716 12.745966692415}}

test spread-sign {a positive set of the same size gives the same bound} -body {
    charge::spread {8.0 6.0 4.0 2.0}
} -match near -result {1e-9 {5.0 2.5819888974716 12.745966692415}}

test spread-worst-first {the worst window point first} -body {
    lassign [charge::worst_spread {0.30 0.41 0.52} {{10 12 14} {1 2 3} {-3 -5 -4}}] spreads label bound
    list $label $bound {*}[lmap spread $spreads {lindex $spread 2}]
} -match near -result {1e-9 {0.30 18.0 18.0 5.0 7.0}}

test spread-worst-last {the worst window point last} -body {
    lassign [charge::worst_spread {0.30 0.41 0.52} {{10 12 14} {1 2 3} {-20 -22 -24}}] spreads label bound
    list $label $bound
} -match near -result {1e-9 {0.52 28.0}}

test spread-worst-sigma {a wide set with zero mean beats a narrow one with a larger mean} -body {
    lassign [charge::worst_spread {a b} {{15.0 15.1 14.9} {-9.0 0.0 9.0}}] spreads label bound
    list $label $bound
} -result {b 27.0}

test spread-garbled {a value that is not a number fails} -body {
    charge::spread {1.0 abc 2.0}
} -returnCodes error -match glob -result {*not a number*}

test spread-empty {an empty set fails} -body {
    charge::spread {}
} -returnCodes error -match glob -result {*empty*}

test spread-single {one seed has no spread} -body {
    charge::spread {4.2}
} -returnCodes error -match glob -result {*two values or more*}

test spread-uneven {sets of different sizes fail} -body {
    charge::worst_spread {a b} {{1 2 3} {1 2}}
} -returnCodes error -match glob -result {*sets of 3 and 2 values*}

test spread-no-sets {no window points fail} -body {
    charge::worst_spread {} {}
} -returnCodes error -match glob -result {*no sets*}

# ---------------------------------------------------------------------------
# Gain near zero
# ---------------------------------------------------------------------------
test gain-linear {a linear pump has a ratio of one} -body {
    set offsets {-40 -5 5 40}
    charge::gain_ratio $offsets [line $offsets 0.045 2.0] 5 40
} -match near -result {1e-9 {0.045 0.045 1.0}}

test gain-dead-zone {a dead zone of 10 ps each side lowers the gain near zero} -body {
    set offsets {-40 -5 5 40}
    set charges {}
    foreach offset $offsets {
        set excess [expr {abs($offset) > 10 ? abs($offset) - 10 : 0}]
        lappend charges [expr {$offset < 0 ? 0.045 * $excess : -0.045 * $excess}]
    }
    charge::gain_ratio $offsets $charges 5 40
} -match near -result {1e-9 {0.0 0.03375 0.0}}

test gain-sign {a gain of the wrong sign fails} -body {
    set offsets {-40 -5 5 40}
    charge::gain_ratio $offsets [line $offsets -0.045 0.0] 5 40
} -returnCodes error -match glob -result {*does not fall*}

test gain-missing {a sweep without the small offset fails} -body {
    charge::gain_ratio {-40 -10 10 40} {1.8 0.45 -0.45 -1.8} 5 40
} -returnCodes error -match glob -result {*lacks*}

# ---------------------------------------------------------------------------
# Window threshold
# ---------------------------------------------------------------------------
proc search {threshold start steps} {
    set bracket $start
    for {set step 0} {$step < $steps} {incr step} {
        set probe [charge::probe $bracket]
        set bracket [charge::narrow $bracket $probe [expr {$probe < $threshold ? 1 : 0}]]
    }
    return [charge::threshold $bracket $start]
}

test threshold-search {bisection lands within half a step} -body {
    list [search 61.3 {0 128} 7] [search 33.0 {0 128} 7]
} -match near -result {0.5 {61.3 33.0}}

test threshold-never-low {a flag high at every probe fails} -body {
    search 500 {0 128} 7
} -returnCodes error -match glob -result {*high at every probe*}

test threshold-never-high {a flag low at every probe fails} -body {
    search -1 {0 128} 7
} -returnCodes error -match glob -result {*low at every probe*}

test narrow-outside {a probe outside the bracket fails} -body {
    charge::narrow {0 64} 80 1
} -returnCodes error -match glob -result {*outside*}

test flag-levels {flags from levels near the rails} -body {
    list [charge::flag 0.66 0.665] [charge::flag 0.00005 0.665]
} -result {1 0}

test flag-middle {a flag halfway between the rails fails} -body {
    charge::flag 0.33 0.665
} -returnCodes error -match glob -result {*neither high nor low*}

test flag-garbled {a flag that is not a number fails} -body {
    charge::flag high 0.665
} -returnCodes error -match glob -result {*not a number*}

# Flags of a detector whose window ends at the given late and early offsets
proc sides {late early step late_probe early_probe} {
    return [list [expr {$late_probe < $late ? 1 : 0}] [expr {$early_probe < $early ? 1 : 0}]]
}

test search-sides {each side lands on its own threshold} -body {
    list {*}[charge::search {0 128} 7 {sides 47.3 71.8}] {*}[charge::search {0 128} 7 {sides 71.8 47.3}]
} -match near -result {0.5 {47.3 71.8 71.8 47.3}}

test search-beyond {an early side past the probe fails} -body {
    charge::search {0 128} 7 {sides 60.0 140.0}
} -returnCodes error -match glob -result {*high at every probe up to 128*}

test search-missing {a step with one flag fails} -body {
    charge::search {0 128} 7 {apply {{step late early} { return 1 }}}
} -returnCodes error -match glob -result {*returned 1 flags*}

test search-garbled {a flag that is not 0 or 1 fails} -body {
    charge::search {0 128} 7 {apply {{step late early} { return {1 high} }}}
} -returnCodes error -match glob -result {*must be 0 or 1*}

test search-no-steps {a search of no steps fails} -body {
    charge::search {0 128} 0 {sides 60.0 70.0}
} -returnCodes error -match glob -result {*one step or more*}

# ---------------------------------------------------------------------------
# Window threshold by a walk from a prediction
# ---------------------------------------------------------------------------

# Flags as sides gives them, counting the probes run
proc walk_sides {late early step probes} {
    set flags {}
    foreach threshold [list $late $early] probe $probes {
        if {$probe eq {}} { lappend flags {}; continue }
        incr ::probes_run
        lappend flags [expr {$probe < $threshold ? 1 : 0}]
    }
    return $flags
}

proc walk {late early guesses} {
    set ::probes_run 0
    return [charge::walk {0 128} [list walk_sides $late $early] [list list {*}$guesses]]
}

test walk-close {a close prediction lands on the thresholds of the bisection in three probes a side} -body {
    list {*}[walk 47.3 71.8 {47.6 71.2}] $::probes_run
} -result {47.5 71.5 6}

test walk-unpredicted {a side without a prediction bisects in seven probes} -body {
    list {*}[walk 56.3 70.2 {{} {}}] $::probes_run
} -result {56.5 70.5 14}

test walk-turn {a prediction 4 ps low walks past the threshold and then bisects} -body {
    list {*}[walk 56.3 70.2 {52.7 66.4}] $::probes_run
} -result {56.5 70.5 16}

test walk-sides {each side keeps its own threshold in either order} -body {
    list {*}[walk 71.8 47.3 {71.2 47.6}] {*}[walk 47.3 71.8 {71.2 47.6}]
} -result {71.5 47.5 47.5 71.5}

test walk-same-as-search {any prediction gives what the bisection gives, failures included} -body {
    set differ {}
    foreach late {0.6 12.4 50.5 63.2 64.0 77.9 127.2} {
        foreach early {3.3 62.5 64.7 99.1 126.8} {
            catch {charge::search {0 128} 7 [list sides $late $early]} want
            foreach guesses [list [list $late $early] {5 120} {120 5} {{} {}} [list [expr {$late + 3}] {}]] {
                catch {walk $late $early $guesses} got
                if {$got ne $want} { lappend differ [list $late $early $guesses $got $want] }
            }
        }
    }
    set differ
} -result {}

test walk-beyond {an early side past the bracket fails} -body {
    walk 60.0 140.0 {60 127}
} -returnCodes error -match glob -result {*high at every probe up to 128*}

test walk-below {a side low at every probe fails} -body {
    walk -2.0 60.0 {1 60}
} -returnCodes error -match glob -result {*low at every probe from 0*}

test walk-missing {a step with one flag fails} -body {
    charge::walk {0 128} {apply {{step probes} { return 1 }}} {list 50 60}
} -returnCodes error -match glob -result {*returned 1 flags*}

test walk-garbled {a prediction that is not a number fails} -body {
    walk 47.3 71.8 {47.6 high}
} -returnCodes error -match glob -result {*not a number*}

test walk-short {a prediction with one value fails} -body {
    walk 47.3 71.8 {47.6}
} -returnCodes error -match glob -result {*gave 1 values*}

test walk-bounds {bounds off the whole-picosecond grid fail} -body {
    charge::walk {0 127.5} [list walk_sides 40 50] {list {} {}}
} -returnCodes error -match glob -result {*whole-picosecond bounds*}

test predict-known {a pulse 15 ps past its critical width puts the threshold 14.3 ps below the probe} -body {
    charge::predict 64 77.5e-12 50.8e-12
} -match near -result {0.01 49.69}

test predict-narrow {a pulse short of its critical width puts the threshold above the probe} -body {
    charge::predict 64 60.0e-12 60.0e-12
} -match near -result {0.01 77.14}

test predict-garbled {a width that is not a number fails} -body {
    charge::predict 64 wide 50e-12
} -returnCodes error -match glob -result {*not a number*}

# A pulse on xor from rise to fall and its copy from copy on, in ns
proc pulse_pair {rise fall copy} {
    set times {}; set xor {}; set late {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 0.5e-12}]
        lappend times $time
        lappend xor [expr {$time >= $rise * 1e-9 && $time < $fall * 1e-9 ? 0.7 : 0.0}]
        lappend late [expr {$time >= $copy * 1e-9 ? 0.7 : 0.0}]
    }
    return [list $times $xor $late]
}

test timing-known {width and delay of a 60 ps pulse with a 50 ps copy} -body {
    lassign [pulse_pair 0.05 0.11 0.10] times xor late
    lmap value [charge::pulse_timing $times $xor $late 0.7 0.01e-9] { expr {$value * 1e12} }
} -match near -result {0.6 {60 50}}

test timing-no-fall {a pulse that never ends gives nothing} -body {
    lassign [pulse_pair 0.05 0.5 0.10] times xor late
    charge::pulse_timing $times $xor $late 0.7 0.01e-9
} -result {}

test timing-garbled {a waveform that is not numbers fails} -body {
    lassign [pulse_pair 0.05 0.11 0.10] times xor late
    lset xor 3 high
    charge::pulse_timing $times $xor $late 0.7 0.01e-9
} -returnCodes error -match glob -result {*not a number*}

# Window flag as the bench reads it from one run's log
proc log_flag {name vdd} {
    set text [bench::check_log $name.cir [file join $::cases $name.log] ""]
    return [charge::flag [bench::log_value $text win_flag] $vdd]
}

test flag-logs {flags read from the logs of a high and a low run} -body {
    list [log_flag window_flag_high 0.735] [log_flag window_flag_low 0.735]
} -result {1 0}

test flag-log-failed {a run whose measure failed gives no flag} -body {
    log_flag window_flag_failed 0.735
} -returnCodes error -match glob -result {*failed on window_flag_failed.cir*}

test flag-log-missing {a clean log without the flag fails} -body {
    log_flag ngspice_clean 0.735
} -returnCodes error -match glob -result {*no value win_flag*}

test flag-log-absent {a run that left no log fails} -body {
    log_flag window_flag_none 0.735
} -returnCodes error -match glob -result {*left no log*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
