# ============================================================================
# pfdcp_paced.test : paced static decks and their charge
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tb blocks pfdcp.tcl]

proc near {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} { return 0 }
    }
    return 1
}
customMatch near near

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# Spans and control block
# ---------------------------------------------------------------------------
test spans-known {an early div opens the rising span, a late one closes it} -body {
    set spans {}
    foreach span [pfdcp::fine_spans {0 -20 30}] {
        lappend spans {*}[lmap time $span { expr {$time * 1e9} }]
    }
    set spans
} -match near -result {1e-9 {1.0 1.3 3.0 3.2 4.98 5.3 6.98 7.2 9.0 9.33 11.0 11.23}}

test control-order {the ceiling is lifted between spans and held inside them} -body {
    set lines [split [pfdcp::paced_control {{1e-9 1.3e-9} {3e-9 3.2e-9}}] \n]
    list [llength [lsearch -all $lines "stop when *"]] [lindex $lines 0] [lindex $lines 2] \
        [lsearch -all -inline $lines "*nostepsizelimit"] [lindex $lines end]
} -result {4 {set nostepsizelimit} run {{set nostepsizelimit} {unset nostepsizelimit} {set nostepsizelimit} {unset nostepsizelimit} {set nostepsizelimit}} resume}

test control-stops {each span starts just before its edge and ends at its close} -body {
    lsearch -all -inline [split [pfdcp::paced_control {{5e-9 5.3e-9}}] \n] "stop when *"
} -result {{stop when time > 4.999000e-09} {stop when time > 5.300000e-09}}

test charge-window {the charge of cycle 2 runs from 1 ns before its edge for one period} -body {
    lrange [pfdcp::charge_lines q2 2] 0 1
} -result {{meas tran q2_from find v(probe) at=8.000000e-09} {meas tran q2_to find v(probe) at=1.200000e-08}}

# ---------------------------------------------------------------------------
# Charge of a known current through a paced run
# ---------------------------------------------------------------------------

# 1 fC into the filter in cycle 1, 0.5 fC out in cycle 2, and 1 nA throughout
proc paced_charges {} {
    set pulses "0 0 5e-9 0 5.015e-9 10u 5.1e-9 10u 5.115e-9 0 9e-9 0 9.015e-9 -5u 9.1e-9 -5u 9.115e-9 0"
    set measures [concat [pfdcp::charge_lines q1 1] [pfdcp::charge_lines q2 2]]
    set deck "paced charge
ipulse 0 out pwl($pulses)
ileak 0 out 1n
vmeas out vctl 0
c1 vctl 0 1p
r1 vctl 0 1e12
[pfdcp::charge_probe]
.option method=trap
.tran 3p 12.5e-9
.control
[pfdcp::paced_control [pfdcp::fine_spans {0 0 0}]]
[join $measures \n]
.endc
.end
"
    set directory [file join [temporaryDirectory] paced]
    file mkdir $directory
    write_text [file join $directory paced.cir] $deck
    set here_dir [pwd]
    cd $directory
    set failed [catch {
        set message [bench::ngspice_wait [bench::ngspice_start paced.cir]]
        set text [pfdcp::paced_log paced.cir $message]
    } result]
    cd $here_dir
    file delete -force $directory
    if {$failed} { error $result }
    return [list [expr {[bench::log_value $text q1] * 1e15}] [expr {[bench::log_value $text q2] * 1e15}]]
}

test paced-known {a paced run reads the charge of each cycle with its sign} -body {
    paced_charges
} -match near -result {1e-3 {1.004 -0.496}}

# ---------------------------------------------------------------------------
# Logs of paced runs
# ---------------------------------------------------------------------------

# paced_log on a copy of the case deck with the given log text
proc checked {text} {
    set directory [temporaryDirectory]
    write_text [file join $directory paced_static.cir] [case_text paced_static.cir]
    write_text [file join $directory paced_static.log] $text
    set failed [catch {pfdcp::paced_log [file join $directory paced_static.cir] ""} result]
    file delete [file join $directory paced_static.cir] [file join $directory paced_static.log] \
        [file join $directory paced_static.checked.log]
    if {$failed} { error $result }
    return $result
}

test log-paced {the pause reports are left out and the charge is read} -body {
    set text [checked [case_text paced_static.log]]
    list [regexp {doAnalyses} $text] [bench::log_value $text q1]
} -result {0 7.1477680000e-16}

test log-paced-short {a run that paused fewer times than it has stops fails} -body {
    checked [string map {"2 : condition met: stop  when time > 1.3e-09\n" ""} [case_text paced_static.log]]
} -returnCodes error -match glob -result {*paused 1 times against 2 stops*}

test log-paced-aborted {a stop that ends the run fails} -body {
    checked [string map {"\nsimulation interrupted\n" "\nsimulation(s) aborted\n"} [case_text paced_static.log]]
} -returnCodes error -match glob -result {*did not pause*}

test log-paced-later {an abort after the pauses still fails the run} -body {
    set text [case_text paced_static.log]
    append text "doAnalyses: TRAN:  Timestep too small; time = 1.03e-09, timestep = 1.25e-23: trouble with node \"xbias.enb\"\n"
    checked $text
} -returnCodes error -match glob -result {*Timestep too small*}

test log-paced-missing {a run that left no log fails} -body {
    pfdcp::paced_log [file join [temporaryDirectory] absent.cir] "exit status non-zero"
} -returnCodes error -match glob -result {pfdcp: ngspice left no log*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
