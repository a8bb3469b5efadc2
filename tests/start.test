# ============================================================================
# start.test : start values from ngspice logs and settling
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts start.tcl]

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * abs($want)} { return 0 }
    }
    return 1
}
customMatch near near

# Rise towards final with time constant tau from t0, sampled every step
proc exponential {final tau t0 stop step} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + $step / 2} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$time < $t0 ? 0.0 : $final * (1 - exp(-($time - $t0) / $tau))}]
    }
    return [list $times $values]
}

# ---------------------------------------------------------------------------
# Operating point tables
# ---------------------------------------------------------------------------
test op-values {node voltages are read from the initial transient solution} -body {
    set values [start::operating_point [read_case start_op_clean.log]]
    list [dict get $values xbias.vp] [dict get $values xbias.nb] [dict get $values vctl]
} -result {0.430761 0.274698 0.3}

test op-branches {branch currents are left out, and the table ends at the blank line} -body {
    set values [start::operating_point [read_case start_op_clean.log]]
    list [dict size $values] [llength [lsearch -all -glob [dict keys $values] *#*]]
} -result {16 0}

test op-nan {a node that reads nan fails} -body {
    start::operating_point [read_case start_op_nan.log]
} -returnCodes error -result {start: node xbias.nb reads 'nan' in the operating point}

test op-missing {a log without the table fails} -body {
    start::operating_point "Note: Starting source stepping\nError: Transient op failed\n"
} -returnCodes error -result {start: the log holds no initial transient solution}

test op-empty {a table with no rows fails} -body {
    start::operating_point "Initial Transient Solution\n------\n\nNode Voltage\n---- -------\n\n"
} -returnCodes error -result {start: the operating point table is empty}

test print-values {print all values are read, branches left out} -body {
    set values [start::printed_nodes [read_case start_print_all.log]]
    list [dict get $values xbias.vp] [dict exists $values vstart#branch] [dict exists $values n.xcp.ndload#di]
} -result {4.3076111429e-01 0 0}

test print-garbled {a printed node that is not a number fails} -body {
    start::printed_nodes "xbias.vp = 4.3e-01\nxbias.nb = -nan\n"
} -returnCodes error -result {start: node xbias.nb reads '-nan' in the operating point}

test print-missing {a log with no printed nodes fails} -body {
    start::printed_nodes "Error: no such vector\n"
} -returnCodes error -result {start: the log holds no node voltages}

# ---------------------------------------------------------------------------
# .ic and .nodeset lines
# ---------------------------------------------------------------------------
test held-nodes {nodes of every .ic line, and none of a .nodeset} -body {
    start::held_nodes "x\n.ic v(vctl)=0.3 v(out)=0.3\n.nodeset v(a)=1\n.ic v(xpfd.miss)=0\n"
} -result {vctl out xpfd.miss}

test nodeset-held {held nodes get no .nodeset} -body {
    start::nodeset [dict create vctl 0.3 xbias.vp 0.43 out 0.3 iref 0.42] {vctl out}
} -result {.nodeset v(xbias.vp)=0.43 v(iref)=0.42}

test nodeset-empty {a .nodeset with nothing left fails} -body {
    start::nodeset [dict create vctl 0.3] {vctl}
} -returnCodes error -result {start: no node is left for the .nodeset}

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
test settle-exponential {1% settling of a single pole is tau ln 100 after its start} -body {
    lassign [exponential 4e-6 100e-9 1e-6 4e-6 1e-9] times values
    start::settling $times $values 1e-6
} -match near -result {0.005 {4e-6 460.5e-9}}

test settle-tau {twice the time constant takes twice as long} -body {
    lassign [exponential 4e-6 200e-9 1e-6 4e-6 1e-9] times values
    lindex [start::settling $times $values 1e-6] 1
} -match near -result {0.005 921.0e-9}

test settle-falling {a waveform that falls to its value settles alike} -body {
    lassign [exponential 4e-6 100e-9 1e-6 4e-6 1e-9] times values
    set falling {}
    foreach value $values { lappend falling [expr {8e-6 - $value}] }
    start::settling $times $falling 1e-6
} -match near -result {0.005 {4e-6 460.5e-9}}

test settle-late {a waveform still moving at the end fails} -body {
    lassign [exponential 4e-6 2e-6 1e-6 4e-6 1e-9] times values
    start::settling $times $values 1e-6
} -returnCodes error -result {start: the waveform has not settled within 1.0% by the end of the run}

test settle-lengths {time and value lists of different lengths fail} -body {
    start::settling {0 1 2 3} {0 1 2} 0
} -returnCodes error -match glob -result {start: settling needs matching*}

test settle-start {a settling start outside the run fails} -body {
    start::settling {0 1 2 3} {0 1 1 1} 5
} -returnCodes error -result {start: settling start 5 lies outside the run}

test settle-zero {a waveform that ends at zero fails} -body {
    start::settling {0 1 2 3 4} {0 0 0 0 0} 0
} -returnCodes error -result {start: the waveform ends at zero}

# ---------------------------------------------------------------------------
# Block on or off
# ---------------------------------------------------------------------------
test on-error {the settled current's error against the operating point} -body {
    start::require_on iref_cp 3.9e-6 4.0e-6
} -match near -result {1e-9 -2.5}

test on-off {a current below half the operating point's fails} -body {
    start::require_on iref_cp 1.0e-6 4.0e-6
} -returnCodes error -match glob -result {start: iref_cp settles at 1.0e-6 against 4.0e-6*stayed off}

test on-order {the reference and the settled value are not swapped} -body {
    start::require_on iref_cp 4.0e-6 1.0e-6
} -match near -result {1e-9 300.0}

test on-garbled {a missing operating point fails} -body {
    start::require_on iref_cp 3.9e-6 {}
} -returnCodes error -result {start: iref_cp needs a settled value and a non-zero operating point}

# ---------------------------------------------------------------------------
# Oscillation at the end of a run
# ---------------------------------------------------------------------------

# Sine of the given frequency and amplitude from t0, zero before, sampled
# every step up to stop
proc sine {frequency amplitude t0 stop step} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + $step / 2} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$time < $t0 ? 0.0 : $amplitude * sin(2 * 3.141592653589793 * $frequency * ($time - $t0))}]
    }
    return [list $times $values]
}

test osc-frequency {frequency, swing and cycles over the last window} -body {
    lassign [sine 5e9 0.2 10e-9 50e-9 2e-12] times values
    start::oscillation $times $values 20e-9
} -match near -result {0.002 {5e9 0.4 99}}

test osc-window {only the window counts, so a late start is still read} -body {
    lassign [sine 2e9 0.1 45e-9 50e-9 2e-12] times values
    lrange [start::oscillation $times $values 4e-9] 1 2
} -match near -result {0.002 {0.2 7}}

test osc-stopped {a ring that stopped before the window fails} -body {
    lassign [sine 5e9 0.2 0 50e-9 2e-12] times values
    set quiet {}
    foreach time $times value $values { lappend quiet [expr {$time < 25e-9 ? $value : 0.0}] }
    start::oscillation $times $quiet 20e-9
} -returnCodes error -result {start: no oscillation at the end of the run (0 cycles and 0 V of swing in the last 2e-08 s)}

test osc-small {a swing below the floor fails} -body {
    lassign [sine 5e9 0.01 0 50e-9 2e-12] times values
    start::oscillation $times $values 20e-9
} -returnCodes error -match glob -result {start: no oscillation at the end of the run (99 cycles and 0.02 V of swing*}

test osc-few {too few cycles in the window fails} -body {
    lassign [sine 1.3e8 0.2 0 50e-9 1e-11] times values
    start::oscillation $times $values 20e-9
} -returnCodes error -match glob -result {start: no oscillation at the end of the run (2 cycles*}

test osc-long {a window longer than the run fails} -body {
    start::oscillation {0 1e-9 2e-9} {0 1 0} 5e-9
} -returnCodes error -result {start: the oscillation window is longer than the run}

test osc-lengths {time and value lists of different lengths fail} -body {
    start::oscillation {0 1 2 3} {0 1 2} 1
} -returnCodes error -match glob -result {start: an oscillation needs matching*}

cleanupTests
