# ============================================================================
# loopparts.test : known-answer tests of the loop parameter helpers
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts noise.tcl]
source [file join $here .. scripts vco_measure.tcl]
source [file join $here .. scripts loopparts.tcl]

proc within_match {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} { return 0 }
    }
    return 1
}
customMatch relative within_match

# ---------------------------------------------------------------------------
# pump_codes
# ---------------------------------------------------------------------------
test pump-codes-project {the project's table holds a code for every ratio} -body {
    dict keys [loopparts::pump_codes [file join $here .. rtl pump_codes.svh]]
} -result {12 14 16 18}

test pump-codes-mixed {unequal codes stay with their ratios} -body {
    loopparts::pump_codes [file join $cases pump_codes_mixed.svh]
} -result {12 9 14 10 16 11 18 12}

test pump-codes-short {a table without N = 18 fails} -body {
    loopparts::pump_codes [file join $cases pump_codes_short.svh]
} -returnCodes error -match glob -result {*no pump code for N = 18}

test pump-codes-missing {a missing table fails} -body {
    loopparts::pump_codes [file join $cases no_such_table.svh]
} -returnCodes error -match glob -result {*pump code table missing*}

# ---------------------------------------------------------------------------
# filter_values
# ---------------------------------------------------------------------------
test filter-scaled {R, C1 and C2 of the lpf at res_scale 1.2 and cap_scale 0.8} -body {
    set values [loopparts::filter_values [file join $cases lpf_netlist.spice] 1.2 0.8]
    list [dict get $values r_ohm] [dict get $values c1_f] [dict get $values c2_f]
} -match relative -result {1e-9 {2400.0 80e-12 2.0e-12}}

test filter-swapped {terminals and lines in another order give the same roles} -body {
    set values [loopparts::filter_values [file join $cases lpf_swapped.spice] 1.0 1.0]
    list [dict get $values r_ohm] [dict get $values c1_f] [dict get $values c2_f]
} -match relative -result {1e-9 {1500.0 120e-12 3.0e-12}}

test filter-unscaled {a capacitor without its scale fails} -body {
    loopparts::filter_values [file join $cases lpf_garbled.spice] 1.0 1.0
} -returnCodes error -match glob -result {*1 scaled resistors and 1 scaled capacitors*}

test filter-absent {a netlist without lpf fails} -body {
    loopparts::filter_values [file join $cases ngspice_clean.log] 1.0 1.0
} -returnCodes error -match glob -result {*no lpf subcircuit*}

test spice-number {suffixes, meg before m} -body {
    list [loopparts::spice_number 4.0p] [loopparts::spice_number 1.0k] \
         [loopparts::spice_number 2meg] [loopparts::spice_number 3m] [loopparts::spice_number 5e-3]
} -match relative -result {1e-12 {4e-12 1e3 2e6 3e-3 5e-3}}

test spice-number-garbled {a value with a stray letter fails} -body {
    loopparts::spice_number 4.0px
} -returnCodes error -match glob -result {*not a SPICE number*}

# ---------------------------------------------------------------------------
# lock_point and gain
# ---------------------------------------------------------------------------
set curve {{0.30 6.0e9} {0.425 4.0e9} {0.55 3.0e9}}

test lock-point-falling {interpolation on a falling curve} -body {
    loopparts::lock_point $curve 4.5e9
} -match relative -result {1e-9 {0.39375}}

test lock-point-order {points in any order give the same lock point} -body {
    loopparts::lock_point [lreverse $curve] 3.5e9
} -match relative -result {1e-9 {0.4875}}

test lock-point-outside {a target beyond the band fails} -body {
    loopparts::lock_point $curve 7.0e9
} -returnCodes error -match glob -result {*outside the tuning points*}

test gain-negative {a falling curve gives a negative gain} -body {
    loopparts::gain {0.40 4.6e9} {0.44 4.2e9}
} -match relative -result {1e-9 {-10e9}}

test gain-swapped {points in the wrong order fail} -body {
    loopparts::gain {0.44 4.2e9} {0.40 4.6e9}
} -returnCodes error -match glob -result {*not in order*}

# ---------------------------------------------------------------------------
# ring_locks
# ---------------------------------------------------------------------------
# Ring runs replaced by a bent tuning curve that crosses 4.5 GHz at exactly
# 0.40 V with a slope of -12 GHz/V there. The three-point curve puts the
# first lock point 6.7 mV high, 1.7% slow, so a second run follows at
# 1.7 mV, and the runs 20 mV either side of that bring it to 0.1 mV.
set bench::corner [dict create name tt vdd 0.70]

proc bent_ring {band vctl} {
    set offset [expr {$vctl - 0.40}]
    return [expr {4.5e9 - 12e9 * $offset + 40e9 * $offset * $offset - 0.5e9 * $band}]
}

proc bent_runs {points} {
    lappend ::ring_runs {*}$points
    return [lmap point $points { bent_ring [lindex $point 0] [lindex $point 1] }]
}

proc bent_curve {band} {
    return [lmap vctl {0.30 0.425 0.55} { list $vctl [bent_ring $band $vctl] }]
}

test ring-locks-refined {lock point within 0.5 mV and slope within 2% of the crossing's} -setup {
    set ::ring_runs {}
} -body {
    set entry [lindex [loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] 0.02 bent_runs] 0]
    list [expr {abs([dict get $entry vlock] - 0.40) < 0.5e-3}] \
         [expr {abs([dict get $entry kvco] / -12e9 - 1.0) < 0.02}] [llength $::ring_runs]
} -result {1 1 4}

test ring-locks-values {last run, refined point and slope as interpolated} -body {
    set entry [lindex [loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] 0.02 bent_runs] 0]
    list [lindex [dict get $entry run] 0] [dict get $entry vlock] [dict get $entry kvco]
} -match relative -result {1e-4 {0.4016949 0.4001044 -11.96596e9}}

test ring-locks-runs {the ring runs at the lock point, again where it read 1.7% slow, then 20 mV either side} -setup {
    set ::ring_runs {}
} -body {
    loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] 0.02 bent_runs
    lmap point $::ring_runs { format "%d %.4f %s %.3g" {*}$point }
} -result {{0 0.4067 1e-09 4.5e+09} {0 0.4017 1e-09 4.5e+09} {0 0.3804 1e-09 4.5e+09} {0 0.4204 1e-09 4.5e+09}}

test ring-locks-no-slope {without a span the ring runs at most twice and no slope is given} -setup {
    set ::ring_runs {}
} -body {
    set entry [lindex [loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] {} bent_runs] 0]
    list [llength $::ring_runs] [dict exists $entry kvco] [format %.4f [dict get $entry vlock]]
} -result {2 0 0.4004}

test ring-locks-bands {two bands in either order keep their own points} -body {
    set slow [list 1 [bent_curve 1] 3.8e9]
    set fast [list 0 [bent_curve 0] 4.5e9]
    set forward [loopparts::ring_locks [list $slow $fast] 0.02 bent_runs]
    set backward [loopparts::ring_locks [list $fast $slow] 0.02 bent_runs]
    lmap entry [concat $forward [lreverse $backward]] { format "%d %.4f" [dict get $entry band] [dict get $entry vlock] }
} -result {{1 0.4178} {0 0.4001} {1 0.4178} {0 0.4001}}

test ring-locks-reversed {curve points in the other order give the same lock point} -body {
    set entry [lindex [loopparts::ring_locks [list [list 0 [lreverse [bent_curve 0]] 4.5e9]] 0.02 bent_runs] 0]
    list [dict get $entry vlock] [dict get $entry kvco]
} -match relative -result {1e-4 {0.4001044 -11.96596e9}}

test ring-locks-close {a first run within half a percent of the target is not repeated} -setup {
    set ::ring_runs {}
} -body {
    set straight [lmap vctl {0.30 0.425 0.55} { list $vctl [expr {4.5e9 - 12e9 * ($vctl - 0.40)}] }]
    set entry [lindex [loopparts::ring_locks [list [list 0 $straight 4.5e9]] {} bent_runs] 0]
    list [llength $::ring_runs] [format %.4f [dict get $entry vlock]]
} -result {1 0.4000}

test ring-locks-outside {a target beyond the window's fast end fails with both ends} -body {
    loopparts::ring_locks [list [list 0 [bent_curve 0] 7.0e9 "seed 5"]] 0.02 bent_runs
} -returnCodes error -result {loopparts: no lock point inside the window: band 0, seed 5 runs 6.1000 GHz at 0.300 V and 3.6000 GHz at 0.550 V against 7.0000 GHz}

test ring-locks-held {a lock point past the window runs at its end, and the other end runs for the failure} -setup {
    set ::ring_runs {}
} -body {
    set curve [list [list 0.35 [bent_ring 0 0.35]] [list 0.425 [bent_ring 0 0.425]]]
    catch {loopparts::ring_locks [list [list 0 $curve 6.5e9]] {} bent_runs} message
    list [lmap point $::ring_runs { format %.3f [lindex $point 1] }] $message
} -result {{0.300 0.550} {loopparts: no lock point inside the window: band 0, nominal runs 6.1000 GHz at 0.300 V and 3.6000 GHz at 0.550 V against 6.5000 GHz}}

test ring-locks-end {a target reached just inside the window's end locks there} -body {
    set curve [list [list 0.35 [bent_ring 0 0.35]] [list 0.425 [bent_ring 0 0.425]]]
    set entry [lindex [loopparts::ring_locks [list [list 0 $curve [bent_ring 0 0.305]]] {} bent_runs] 0]
    format %.3f [dict get $entry vlock]
} -result 0.305

test ring-locks-garbled {a run that gives no frequency fails} -body {
    loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] 0.02 [list apply {{points} { lmap point $points { list x } }}]
} -returnCodes error -match glob -result {*'x' is not a ring frequency*}

test ring-locks-missing {a run that returns too few frequencies fails} -body {
    loopparts::ring_locks [list [list 0 [bent_curve 0] 4.5e9]] 0.02 [list apply {{points} { return {} }}]
} -returnCodes error -match glob -result {*0 ring frequencies for 1 runs*}

# ---------------------------------------------------------------------------
# Steps inside the window (tt: 0.30 to 0.55 V)
# ---------------------------------------------------------------------------
test window-clamp {values below, inside and above the window} -body {
    lmap vctl {0.25 0.42 0.60} { loopparts::window_clamp $vctl }
} -match relative -result {1e-9 {0.30 0.42 0.55}}

test window-step-known {a Newton step inside the window} -body {
    list [loopparts::window_step 0.40 4.2e9 -12e9 4.5e9] [loopparts::window_step 0.40 4.8e9 -12e9 4.5e9]
} -match relative -result {1e-9 {0.375 0.425}}

test window-step-sign {the slope's sign sets the direction} -body {
    loopparts::window_step 0.40 4.2e9 12e9 4.5e9
} -match relative -result {1e-9 0.425}

test window-step-held {steps past either end stop at it} -body {
    list [loopparts::window_step 0.31 4.2e9 -1e9 4.5e9] [loopparts::window_step 0.54 4.8e9 -1e9 4.5e9]
} -match relative -result {1e-9 {0.30 0.55}}

test window-step-flat {a flat slope fails} -body {
    loopparts::window_step 0.40 4.2e9 0 4.5e9
} -returnCodes error -match glob -result {*flat slope*}

test window-step-garbled {a garbled frequency fails} -body {
    loopparts::window_step 0.40 x -12e9 4.5e9
} -returnCodes error -match glob -result {*'x' is not a number*}

test window-lock {interpolated, past the fast end, past the slow end} -body {
    set curve {{0.30 6.0e9} {0.425 4.0e9} {0.55 3.0e9}}
    concat [loopparts::window_lock $curve 4.5e9] [loopparts::window_lock $curve 7.0e9] [loopparts::window_lock $curve 2.0e9]
} -match relative -result {1e-9 {0.39375 1 0.30 0 0.55 0}}

test window-lock-outside-points {a curve point past the window gives a held lock point} -body {
    loopparts::window_lock {{0.25 6.0e9} {0.35 5.0e9}} 5.8e9
} -result {0.3 0}

# Rings of the relock: each label runs a straight line through its own lock
# point at 4.5 GHz with -12 GHz/V, seed 5 one that only reaches 3.6 GHz
proc relock_ring {label vctl} {
    switch -- $label {
        "seed 1" { return [expr {4.5e9 - 12e9 * ($vctl - 0.42)}] }
        "seed 2" { return [expr {4.5e9 - 12e9 * ($vctl - 0.36)}] }
        "seed 5" { return [expr {3.6e9 - 1e9 * ($vctl - 0.30)}] }
    }
    error "no ring $label"
}

proc relock_runs {points} {
    lappend ::relock_points {*}$points
    return [lmap point $points { relock_ring [lindex $point 0] [lindex $point 2] }]
}

proc relock_state {label vctl slope} {
    return [list $label 0 $vctl [relock_ring $label $vctl] $slope 4.5e9]
}

test relock-known {each seed reaches its own lock point in one step} -setup {
    set ::relock_points {}
} -body {
    set states [loopparts::relock [list [relock_state "seed 1" 0.40 -12e9] [relock_state "seed 2" 0.40 -12e9]] relock_runs 3 0.002]
    list [lmap state $states { lindex $state 2 }] [llength $::relock_points]
} -result {{0.42000 0.36000} 2}

test relock-order {seeds in the other order keep their own lock points} -body {
    set states [loopparts::relock [list [relock_state "seed 2" 0.40 -12e9] [relock_state "seed 1" 0.40 -12e9]] relock_runs 3 0.002]
    lmap state $states { list [lindex $state 0] [lindex $state 2] }
} -result {{{seed 2} 0.36000} {{seed 1} 0.42000}}

test relock-outside {a target past the window's end fails with both ends, and no run leaves the window} -setup {
    set ::relock_points {}
} -body {
    catch {loopparts::relock [list [relock_state "seed 5" 0.3055 -12e9]] relock_runs 3 0.002} message
    list [lmap point $::relock_points { format %.3f [lindex $point 2] }] $message
} -result {{0.300 0.550} {loopparts: no lock point inside the window: band 0, seed 5 runs 3.6000 GHz at 0.300 V and 3.3500 GHz at 0.550 V against 4.5000 GHz}}

test relock-garbled {a run that gives no frequency fails} -body {
    loopparts::relock [list [relock_state "seed 1" 0.40 -12e9]] [list apply {{points} { return {x} }}] 3 0.002
} -returnCodes error -match glob -result {*'x' is not a ring frequency*}

test relock-rounds {a ring still off after the last round fails} -body {
    loopparts::relock [list [relock_state "seed 1" 0.40 -120e9]] relock_runs 1 0.002
} -returnCodes error -match glob -result {*seed 1 stays *% off after 1 runs}

# ---------------------------------------------------------------------------
# lock_band
# ---------------------------------------------------------------------------
set middles {7.1e9 6.2e9 5.5e9 4.9e9 4.4e9 3.9e9 3.5e9 3.1e9}

test lock-band-below {the fastest band below the target at mid-window} -body {
    list [loopparts::lock_band $middles 4.5e9] [loopparts::lock_band $middles 3.0e9] \
         [loopparts::lock_band $middles 3.6e9] [loopparts::lock_band $middles 8.0e9]
} -result {4 7 6 0}

test lock-band-above {band 7 when every band is above the target} -body {
    loopparts::lock_band $middles 2.5e9
} -result 7

test lock-band-partial {bands from band 0 settle the search once one is below} -body {
    list [loopparts::lock_band [lrange $middles 0 4] 4.5e9] [loopparts::lock_band [lrange $middles 0 3] 4.5e9]
} -result {4 {}}

test lock-band-unordered {a slower band ahead of a faster one is still taken first} -body {
    loopparts::lock_band {5.0e9 4.0e9 4.6e9 4.2e9 3.9e9 3.5e9 3.1e9 2.8e9} 4.5e9
} -result 1

test lock-band-garbled {a frequency that is not a number fails} -body {
    loopparts::lock_band {7.1e9 x} 4.5e9
} -returnCodes error -match glob -result {*'x' is not a frequency*}

test lock-band-nine {nine bands fail} -body {
    loopparts::lock_band [concat $middles 2.9e9] 4.5e9
} -returnCodes error -match glob -result {*1 to 8*}

# ---------------------------------------------------------------------------
# band_search
# ---------------------------------------------------------------------------
# Ring runs replaced by a table: each band runs 1.8 times its mid-window
# frequency at the window's fast end (0.30 V) and its middle at 0.425 V
proc table_runs {points} {
    lappend ::ring_runs {*}$points
    return [lmap point $points {
        lassign $point band vctl
        expr {[lindex $::table $band] * ($vctl < 0.35 ? 1.8 : 1.0)}
    }]
}

test band-search-stops {the search stops with the batch that holds the lock band} -setup {
    set ::table $middles
    set ::ring_runs {}
} -body {
    lassign [loopparts::band_search 4.5e9 2 table_runs] band fast runs found
    list $band [llength $fast] [llength $found] [lmap point $::ring_runs { lindex $point 0 }]
} -result {4 6 6 {0 1 0 1 2 3 2 3 4 5 4 5}}

test band-search-widths {every width and target gives the band of the whole table} -setup {
    set ::table $middles
} -body {
    set result {}
    foreach target {8.0e9 6.0e9 4.5e9 3.6e9 3.0e9 2.5e9} {
        foreach width {1 2 3 8} {
            if {[lindex [loopparts::band_search $target $width table_runs] 0] != [loopparts::lock_band $middles $target]} {
                lappend result "$target $width"
            }
        }
    }
    set result
} -result {}

test band-search-first {a target below band 0 runs two fast ends and two middles} -setup {
    set ::table $middles
    set ::ring_runs {}
} -body {
    lassign [loopparts::band_search 8.0e9 2 table_runs] band fast runs found
    list $band [lmap value [concat $fast $found] { format %.4g $value }] [llength $::ring_runs]
} -result {0 {1.278e+10 1.116e+10 7.1e+09 6.2e+09} 4}

test band-search-every {a target under every band runs all eight, band 7} -setup {
    set ::table $middles
    set ::ring_runs {}
} -body {
    lassign [loopparts::band_search 2.5e9 3 table_runs] band fast runs found
    list $band [llength $::ring_runs] [format "%d %.4f %s %.4g" {*}[lindex $runs 7]]
} -result {7 16 {7 0.4250 1.45e-09 3.1e+09}}

test band-search-unordered {a slower band ahead of a faster one is taken first in either batch} -setup {
    set ::table {5.0e9 4.0e9 4.6e9 4.2e9 3.9e9 3.5e9 3.1e9 2.8e9}
} -body {
    list [lindex [loopparts::band_search 4.5e9 1 table_runs] 0] [lindex [loopparts::band_search 4.5e9 2 table_runs] 0] \
         [lindex [loopparts::band_search 4.1e9 2 table_runs] 0] [lindex [loopparts::band_search 4.1e9 3 table_runs] 0]
} -result {1 1 1 1}

test band-search-middle-length {the middle runs take their length and step from the fast end} -setup {
    set ::table $middles
} -body {
    lmap point [lindex [loopparts::band_search 8.0e9 2 table_runs] 2] { format "%d %.4f %s %.4g" {*}$point }
} -result {{0 0.4250 8e-10 7.1e+09} {1 0.4250 8e-10 6.2e+09}}

test band-search-short {a runner that gives too few frequencies fails} -body {
    loopparts::band_search 4.5e9 2 [list apply {{points} { list 7.0e9 }}]
} -returnCodes error -match glob -result {*1 ring frequencies for 2 runs*}

test band-search-garbled {a runner that gives no number fails} -body {
    loopparts::band_search 4.5e9 2 [list apply {{points} { lmap point $points { list x } }}]
} -returnCodes error -match glob -result {*'x' is not a ring frequency*}

test band-search-width {a width below one fails} -body {
    loopparts::band_search 4.5e9 0 table_runs
} -returnCodes error -match glob -result {*positive integer*}

test msel-codes {N = 12 to 18 count msel from 0 to 3} -body {
    list [loopparts::msel 12] [loopparts::msel 14] [loopparts::msel 16] [loopparts::msel 18]
} -result {{0 0} {1 0} {0 1} {1 1}}

test msel-odd {an odd ratio fails} -body {
    loopparts::msel 13
} -returnCodes error -match glob -result {*no divide ratio 13}

# ---------------------------------------------------------------------------
# locked_ripple
# ---------------------------------------------------------------------------
# {offset_ps charge real imaginary up_width}; zero charge lies a quarter of
# the way from -20 ps to 0 ps
set cycles {{-20 -1e-15 4e-6 0 50e-12} {0 3e-15 8e-6 4e-6 60e-12} {20 7e-15 12e-6 8e-6 70e-12}}

test locked-ripple {offset, ripple and reset width at zero net charge} -body {
    loopparts::locked_ripple $cycles
} -match relative -result {1e-6 {-15.0 5.0990195e-6 52.5e-12}}

test locked-ripple-order {cycles in the other order give the same point} -body {
    loopparts::locked_ripple [lreverse $cycles]
} -match relative -result {1e-6 {-15.0 5.0990195e-6 52.5e-12}}

test locked-ripple-falling {a charge that falls with the offset is interpolated too} -body {
    loopparts::locked_ripple {{-20 2e-15 1e-6 0 50e-12} {20 -2e-15 3e-6 0 70e-12}}
} -match relative -result {1e-9 {0.0 2e-6 60e-12}}

test locked-ripple-no-sign {a charge of one sign everywhere fails} -body {
    loopparts::locked_ripple {{-20 1e-15 0 0 50e-12} {20 5e-15 0 0 70e-12}}
} -returnCodes error -match glob -result {*does not change sign*}

# ---------------------------------------------------------------------------
# ring_start_state
# ---------------------------------------------------------------------------
# Ring on a tuning slope of -20 GHz/V, vctl 0.5 mV above the zero node and
# draining with 4 ns, so the frequency error at 3.8 ns is
# -10 MHz exp(-0.95) = -3.867 MHz
proc draining_ring {split} {
    set times {}
    set vctl {}
    set zero {}
    set edges {}
    set phase 0.0
    set count 1
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-12}]
        set offset [expr {$split * exp(-$time / 4e-9)}]
        lappend times $time
        lappend vctl [expr {0.4 + $offset}]
        lappend zero 0.4
        set frequency [expr {4.5e9 - 20e9 * $offset}]
        set next [expr {$phase + $frequency * 1e-12}]
        if {$next >= $count} {
            lappend edges [expr {$time + ($count - $phase) / $frequency}]
            incr count
        }
        set phase $next
    }
    return [list $times $edges $vctl $zero]
}

test value-at {a point between samples is interpolated} -body {
    loopparts::value_at {0 1 3} {0 10 30} 2.5
} -match relative -result {1e-12 25.0}

test value-at-outside {a time past the run fails} -body {
    loopparts::value_at {0 1 3} {0 10 30} 3.5
} -returnCodes error -match glob -result {*outside the run}

test mean-between {the mean of a ramp is its value at the middle} -body {
    loopparts::mean_between {0 1 2 3 4} {0 2 4 6 8} 0.5 3.5
} -match relative -result {1e-12 4.0}

test ring-start-draining {frequency at the edge, not the span's mean, and the split} -body {
    lassign [draining_ring 0.5e-3] times edges vctl zero
    loopparts::ring_start_state $times $edges $vctl $zero 3.8e-9 4.5e9 -20e9 1.2e-9
} -match relative -result {0.01 {-3.867e6 0.1934e-3}}

test ring-start-sign {C2 charge of the other sign gives a fast ring} -body {
    lassign [draining_ring -0.5e-3] times edges vctl zero
    loopparts::ring_start_state $times $edges $vctl $zero 3.8e-9 4.5e9 -20e9 1.2e-9
} -match relative -result {0.01 {3.867e6 -0.1934e-3}}

test ring-start-other-run {waveforms of another run's time base fail} -body {
    lassign [draining_ring 0.5e-3] times edges vctl zero
    loopparts::ring_start_state [lrange $times 0 end-1] $edges $vctl $zero 3.8e-9 4.5e9 -20e9 1.2e-9
} -returnCodes error -match glob -result {*differ in length}

test ring-start-few-edges {a span with two ring edges fails} -body {
    lassign [draining_ring 0.5e-3] times edges vctl zero
    loopparts::ring_start_state $times $edges $vctl $zero 3.8e-9 4.5e9 -20e9 0.3e-9
} -returnCodes error -match glob -result {*2 ring edges*}

# ---------------------------------------------------------------------------
# ring_frequency
# ---------------------------------------------------------------------------
# Ring nodes op0 and on0 around a common level, written as wrdata writes
# them, with a 1 ps step
proc ring_file {name frequency amplitude stop} {
    set handle [open [file join [temporaryDirectory] $name.dat] w]
    puts $handle "time v(xosc.op0) v(xosc.on0)"
    set pi [expr {acos(-1)}]
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time [expr {$step * 1e-12}]
        set half [expr {0.5 * $amplitude * sin(2 * $pi * $frequency * $time)}]
        puts $handle [format "%.6e %.6e %.6e" $time [expr {0.6 + $half}] [expr {0.6 - $half}]]
    }
    close $handle
}

proc ring_frequency_in {name} {
    set here [pwd]
    cd [temporaryDirectory]
    set failed [catch {loopparts::ring_frequency $name} result]
    cd $here
    if {$failed} { error $result }
    return $result
}

test ring-frequency-known {a 4.5 GHz ring at 0.15 V of swing} -setup {
    ring_file known 4.5e9 0.15 2e-9
} -body {
    ring_frequency_in known
} -match relative -result {0.001 4.5e9}

test ring-frequency-slow {a ring at half the frequency reads half} -setup {
    ring_file slow 2.25e9 0.15 3e-9
} -body {
    ring_frequency_in slow
} -match relative -result {0.001 2.25e9}

test ring-frequency-stalled {a ring at 10 mV gives no frequency} -setup {
    ring_file stalled 4.5e9 0.01 2e-9
} -body {
    ring_frequency_in stalled
} -result {}

test ring-frequency-short {a run of three cycles gives no frequency} -setup {
    ring_file short 4.5e9 0.15 0.6e-9
} -body {
    ring_frequency_in short
} -result {}

test ring-frequency-missing {a missing waveform file fails} -body {
    ring_frequency_in nothing_here
} -returnCodes error -match glob -result {*no waveform file*}

test ring-frequency-garbled {a waveform of one node fails} -setup {
    set handle [open [file join [temporaryDirectory] garbled.dat] w]
    puts $handle "time v(xosc.op0)\n0 0.6\n1e-12 0.61"
    close $handle
} -body {
    ring_frequency_in garbled
} -returnCodes error -match glob -result {*fields*}

# settled_frequency on the same files, and a ring whose period shortens by
# 5% over the run, about 0.55% a period
proc settled_in {name spread} {
    set here [pwd]
    cd [temporaryDirectory]
    set failed [catch {loopparts::settled_frequency $name $spread} result]
    cd $here
    if {$failed} { error $result }
    return $result
}

proc chirp_file {name frequency amplitude stop} {
    set handle [open [file join [temporaryDirectory] $name.dat] w]
    puts $handle "time v(xosc.op0) v(xosc.on0)"
    set pi [expr {acos(-1)}]
    set rate [expr {0.05 / $stop}]
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time [expr {$step * 1e-12}]
        set half [expr {0.5 * $amplitude * sin(2 * $pi * $frequency * ($time + 0.5 * $rate * $time * $time))}]
        puts $handle [format "%.6e %.6e %.6e" $time [expr {0.6 + $half}] [expr {0.6 - $half}]]
    }
    close $handle
}

test settled-known {a steady 4.5 GHz ring} -setup {
    ring_file known 4.5e9 0.15 2e-9
} -body {
    settled_in known 0.001
} -match relative -result {0.001 4.5e9}

test settled-slow {a ring at half the frequency reads half} -setup {
    ring_file slow 2.25e9 0.15 3e-9
} -body {
    settled_in slow 0.001
} -match relative -result {0.001 2.25e9}

test settled-drifting {a ring whose last periods differ by 0.55% is not settled at 0.1%} -setup {
    chirp_file drifting 4.5e9 0.15 2e-9
} -body {
    list [settled_in drifting 0.001] [expr {[settled_in drifting 0.02] > 4.5e9}]
} -result {{} 1}

test settled-short {a run with one period past the start-up gives nothing} -setup {
    ring_file short 4.5e9 0.15 0.9e-9
} -body {
    list [format %.4g [ring_frequency_in short]] [settled_in short 0.001]
} -result {4.5e+09 {}}

test settled-missing {a missing waveform file fails} -body {
    settled_in nothing_here 0.001
} -returnCodes error -match glob -result {*no waveform file*}

test settled-spread {a spread that is not a positive number fails} -setup {
    ring_file known 4.5e9 0.15 2e-9
} -body {
    settled_in known -0.001
} -returnCodes error -match glob -result {*not a period spread*}

foreach name {known slow stalled short garbled drifting} {
    file delete [file join [temporaryDirectory] $name.dat]
}

# ---------------------------------------------------------------------------
# ring_step, fast_end and high_runs
# ---------------------------------------------------------------------------
test ring-step-ceiling {a 60th of the period, 1 ps unexpected, at most the ceiling} -body {
    set steps [lmap frequency {{} 12e9 4.5e9 2e9} { loopparts::ring_step $frequency }]
    set loopparts::step_ceiling 3e-12
    lappend steps {*}[lmap frequency {12e9 4.5e9 2e9} { loopparts::ring_step $frequency }]
    set loopparts::step_ceiling 2e-12
    set steps
} -result {1e-12 1.39e-12 2e-12 2e-12 1.39e-12 3e-12 3e-12}

test ring-frequencies-bad-step {a step that is not a number fails before any run} -body {
    loopparts::ring_frequencies {{0 0.30 1.1e-9 {} 2ps}}
} -returnCodes error -match glob -result {*'2ps' is not a time step*}

# Fast ends as at ff; a run with an expected frequency reads 0.3% higher
set fast_table {12.0e9 10.2e9 8.7e9 7.5e9 6.4e9 5.7e9 5.1e9 4.7e9}

proc fast_runs {points} {
    lappend ::ring_runs {*}$points
    return [lmap point $points {
        set frequency [lindex $::fast_table [lindex $point 0]]
        expr {[lindex $point 3] eq {} ? $frequency : 1.003 * $frequency}
    }]
}

test fast-end-plain {without a step every band runs once at 1.1 ns} -setup {
    set ::ring_runs {}
} -body {
    list [loopparts::fast_end {} fast_runs] [lsort -unique [lmap point $::ring_runs { lrange $point 1 end }]]
} -result [list $fast_table {{0.30 1.1e-9}}]

test fast-end-step {bands 0 to 3 at the step, bands 0 and 1 again at their own, bands 4 to 7 sized from the slowing per band} -setup {
    set ::ring_runs {}
} -body {
    set frequencies [loopparts::fast_end 2e-12 fast_runs]
    set expected [lmap point $::ring_runs { if {[lindex $point 3] eq {}} { list } else { format %.4g [lindex $point 3] } }]
    list [lmap point $::ring_runs guess $expected { list [lindex $point 0] [lindex $point 2] $guess [lindex $point 4] }] \
        [lmap frequency $frequencies { format %.5g $frequency }]
} -result {{{0 1.1e-9 {} 2e-12} {1 1.1e-9 {} 2e-12} {2 1.1e-9 {} 2e-12} {3 1.1e-9 {} 2e-12} {0 1.1e-9 1.2e+10 {}} {1 1.1e-9 1.02e+10 {}} {4 8e-10 6.406e+09 {}} {5 9.14e-10 5.472e+09 {}} {6 1.07e-09 4.673e+09 {}} {7 1.25e-09 3.992e+09 {}}} {1.2036e+10 1.0231e+10 8.7e+09 7.5e+09 6.4192e+09 5.7171e+09 5.1153e+09 4.7141e+09}}

test fast-end-slower-again {a slower band far above its guess runs again at its own step} -setup {
    set ::ring_runs {}
    set saved $::fast_table
    set ::fast_table {12.0e9 10.2e9 8.7e9 7.5e9 9.0e9 5.7e9 5.1e9 4.7e9}
    set loopparts::step_ceiling 3e-12
} -body {
    set frequencies [loopparts::fast_end 2e-12 fast_runs]
    list [lmap point [lrange $::ring_runs 10 end] { list [lindex $point 0] [format %.4g [lindex $point 3]] }] \
        [format %.5g [lindex $frequencies 4]]
} -cleanup {
    set ::fast_table $saved
    set loopparts::step_ceiling 2e-12
} -result {{{4 9.027e+09}} 9.027e+09}

test fast-end-missing {a run that returns too few frequencies fails} -body {
    loopparts::fast_end 2e-12 [list apply {{points} { lrange [lmap point $points { expr 5e9 }] 1 end }}]
} -returnCodes error -match glob -result {*3 ring frequencies for 4 runs*}

test fast-end-known {fewer than two bands to extrapolate from fail} -setup {
    set loopparts::known_bands 1
} -body {
    loopparts::fast_end 2e-12 fast_runs
} -cleanup {
    set loopparts::known_bands 4
} -returnCodes error -match glob -result {*known_bands must be 2 to 8*}

# ---------------------------------------------------------------------------
# quadratic_fit and quadratic_root
# ---------------------------------------------------------------------------
# 4.5 GHz at 0.40 V, -14 GHz/V and a curvature of 100 GHz/V^2
proc quadratic_ring {vctl} {
    set x [expr {$vctl - 0.40}]
    return [expr {4.5e9 - 14e9 * $x + 100e9 * $x * $x}]
}

test quadratic-fit-exact {three points give the curve's own coefficients} -body {
    loopparts::quadratic_fit [lmap vctl {0.38 0.403 0.42} { list $vctl [quadratic_ring $vctl] }] 0.40
} -match relative -result {1e-6 {4.5e9 -14e9 100e9}}

test quadratic-fit-center {the coefficients follow the center: slope -10 GHz/V at 0.42 V} -body {
    lrange [loopparts::quadratic_fit [lmap vctl {0.38 0.40 0.42 0.44} { list $vctl [quadratic_ring $vctl] }] 0.42] 1 2
} -match relative -result {1e-6 {-10e9 100e9}}

test quadratic-fit-least {a point 10 MHz off moves the level by a share of it, not all} -body {
    set points [lmap vctl {0.38 0.39 0.40 0.41 0.42} { list $vctl [quadratic_ring $vctl] }]
    lset points 2 1 [expr {[lindex $points 2 1] + 10e6}]
    set level [lindex [loopparts::quadratic_fit $points 0.40] 0]
    expr {$level - 4.5e9 > 1e6 && $level - 4.5e9 < 9e6}
} -result 1

test quadratic-fit-two {two distinct points fail} -body {
    loopparts::quadratic_fit {{0.38 4.8e9} {0.42 4.2e9} {0.38 4.8e9}} 0.40
} -returnCodes error -match glob -result {*2 distinct tuning points*}

test quadratic-fit-garbled {a frequency that is not a number fails} -body {
    loopparts::quadratic_fit {{0.38 4.8e9} {0.40 fast} {0.42 4.2e9}} 0.40
} -returnCodes error -match glob -result {*'fast' is not a tuning value*}

test quadratic-root {4.6 GHz lies 6.8 mV below the center, on the near root} -body {
    format %.6f [loopparts::quadratic_root {4.5e9 -14e9 100e9} 4.6e9]
} -result -0.006811

test quadratic-root-sign {a slower target lies above the center} -body {
    expr {[loopparts::quadratic_root {4.5e9 -14e9 100e9} 4.4e9] > 0}
} -result 1

test quadratic-root-turn {a target past the curve's turn fails} -body {
    loopparts::quadratic_root {4.5e9 -14e9 100e9} 3.9e9
} -returnCodes error -match glob -result {*turns back*}

# ---------------------------------------------------------------------------
# settled_after
# ---------------------------------------------------------------------------
# Phase errors at 4 ns edges decaying as 100 ps exp(-t / 50 ns) toward a
# settled 5 ps, optionally with a second response after a step at 400 ns.
proc decay_edges {sign {step 0.0}} {
    set times {}
    set errors {}
    for {set index 0} {$index < 200} {incr index} {
        set time [expr {$index * 4e-9}]
        set error [expr {5e-12 + $sign * 100e-12 * exp(-$time / 50e-9)}]
        if {$time >= 400e-9} { set error [expr {$error + $step * exp(-($time - 400e-9) / 20e-9)}] }
        lappend times $time
        lappend errors $error
    }
    return [list $times $errors]
}

test settled-after-decay {100 ps comes within 1 ps of its last ten edges at 228 ns, about 50 ns ln 100} -body {
    lassign [decay_edges 1] times errors
    format %.0f [expr {[loopparts::settled_after $times $errors 0 400e-9 1e-12] * 1e9}]
} -result 228

test settled-after-sign {a decay from below settles at the same time} -body {
    lassign [decay_edges -1] times errors
    format %.0f [expr {[loopparts::settled_after $times $errors 0 400e-9 1e-12] * 1e9}]
} -result 228

test settled-after-step {the second interval is timed from its own start} -body {
    lassign [decay_edges 1 150e-12] times errors
    format %.0f [expr {[loopparts::settled_after $times $errors 400e-9 800e-9 1e-12] * 1e9}]
} -result 104

test settled-after-moving {an interval still moving at its end fails} -body {
    lassign [decay_edges 1] times errors
    loopparts::settled_after $times $errors 0 120e-9 1e-12
} -returnCodes error -match glob -result {*still moving*}

test settled-after-garbled {an error that is not a number fails} -body {
    loopparts::settled_after {0 4e-9} {1e-12 late} 0 1e-8 1e-12
} -returnCodes error -match glob -result {*'late', which is not a number*}

test settled-after-short {too few edges in the interval fail} -body {
    lassign [decay_edges 1] times errors
    loopparts::settled_after $times $errors 0 40e-9 1e-12
} -returnCodes error -match glob -result {*fewer than 20*}

test high-runs {the middle slowed 1.3 times, 4.5 periods, at least 0.8 ns} -body {
    lmap point [loopparts::high_runs {10.4e9 3.9e9 2.6e9}] { format "%d %.3f %s %.4g" {*}$point }
} -result {{0 0.550 8e-10 8e+09} {1 0.550 1.5e-09 3e+09} {2 0.550 2.25e-09 2e+09}}

test high-runs-garbled {a middle frequency that is not a number fails} -body {
    loopparts::high_runs {3.9e9 fast}
} -returnCodes error -match glob -result {*'fast' is not a ring frequency*}

# ---------------------------------------------------------------------------
# searched_bands and slower_fast_points
# ---------------------------------------------------------------------------
test searched-bands-stop {bands 0 to 3, then one band at a time until one runs below the target} -setup {
    set ::table $middles
    set ::ring_runs {}
} -body {
    lassign [loopparts::searched_bands 2e-12 3.6e9 table_runs] fast found
    list [llength $fast] [lmap value $found { format %.2g $value }] [lmap point $::ring_runs { lindex $point 0 }]
} -result {7 {7.1e+09 6.2e+09 5.5e+09 4.9e+09 4.4e+09 3.9e+09 3.5e+09} {0 1 2 3 0 1 2 0 1 2 3 4 4 5 5 6 6}}

test searched-bands-first {a target that band 3 runs below needs no further band} -setup {
    set ::table $middles
    set ::ring_runs {}
} -body {
    lassign [loopparts::searched_bands 2e-12 5.0e9 table_runs] fast found
    list [llength $fast] [llength $found] [llength $::ring_runs]
} -result {4 4 11}

test searched-bands-every {a target under every band runs all eight} -setup {
    set ::table $middles
} -body {
    lassign [loopparts::searched_bands 2e-12 2.5e9 table_runs] fast found
    list [llength $fast] [loopparts::lock_band $found 2.5e9]
} -result {8 7}

test slower-fast-points {guesses from the slowing per band, runs 0.9 of the guess long} -body {
    lmap point [loopparts::slower_fast_points {8.0e9 6.4e9 5.12e9} {3 5}] { format "%d %.2f %s %.4g" {*}$point }
} -result {{3 0.30 1.22e-09 4.096e+09} {5 0.30 1.91e-09 2.621e+09}}

test slower-fast-points-one {a single fast end gives no slowing} -body {
    loopparts::slower_fast_points {8.0e9} {1}
} -returnCodes error -match glob -result {*needs 2 fast ends*}

# ---------------------------------------------------------------------------
# tuning_json
# ---------------------------------------------------------------------------
test tuning-json-null {a high end not run is written as null, the others in order} -body {
    loopparts::tuning_json {0.3 0.425 0.55} {{7.6e9 5.5e9 {}} {6.4e9 4.5e9 3.9e9}}
} -result "\{\n    \"vctl_v\": \[0.3000, 0.4250, 0.5500\],\n    \"f_hz\": \[\n      \[7.600000e+09, 5.500000e+09, null\],\n      \[6.400000e+09, 4.500000e+09, 3.900000e+09\]\n    \]\n  \}"

test tuning-json-garbled {a frequency that is not a number fails} -body {
    loopparts::tuning_json {0.3 0.425 0.55} {{7.6e9 fast 4.9e9}}
} -returnCodes error -match glob -result {*expected floating-point number*}

test seed-band-known {the fastest band below the target at mid-window, its faster neighbour run} -body {
    loopparts::seed_band {0 5.1e9 1 4.4e9 2 3.8e9} 4.5e9
} -result {1 {}}

test seed-band-faster {a die slow in the lowest band run needs the band above it} -body {
    loopparts::seed_band {1 4.4e9 2 3.8e9} 4.5e9
} -result {{} 0}

test seed-band-slower {a die fast in every band run needs the next slower band} -body {
    loopparts::seed_band {0 5.9e9 1 5.0e9} 4.5e9
} -result {{} 2}

test seed-band-zero {band 0 below the target is kept} -body {
    loopparts::seed_band {0 4.2e9 1 3.6e9} 4.5e9
} -result {0 {}}

test seed-band-order {the dict's order does not matter} -body {
    loopparts::seed_band {2 3.8e9 0 5.1e9 1 4.4e9} 4.5e9
} -result {1 {}}

test seed-band-gap {runs with a gap between bands fail} -body {
    loopparts::seed_band {0 5.1e9 2 3.8e9} 4.5e9
} -returnCodes error -match glob -result {loopparts: a seed's mid-window runs must cover contiguous bands*}

test seed-band-empty {no run fails} -body {
    loopparts::seed_band {} 4.5e9
} -returnCodes error -result {loopparts: a seed's band needs at least one mid-window run}

test seed-band-garbled {a garbled frequency fails} -body {
    loopparts::seed_band {0 5.1e9 1 x} 4.5e9
} -returnCodes error -match glob -result {loopparts: 'x' is not a frequency}


set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
