# ============================================================================
# bench.test : failure paths of the bench runner
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]

# ---------------------------------------------------------------------------
# ngspice logs
# ---------------------------------------------------------------------------
test log-timestep {a run that aborts on its time step fails, whatever the exit code} -body {
    bench::check_log core.cir [file join $cases ngspice_aborted.log] ""
} -returnCodes error -match glob -result {bench: ngspice failed on core.cir: *Timestep too small*}

test log-op {a failed operating point fails} -body {
    bench::check_log fit.cir [file join $cases ngspice_op_failed.log] ""
} -returnCodes error -match glob -result {bench: ngspice failed on fit.cir: Error: Transient op failed*}

test log-missing {a run that left no log fails} -body {
    bench::check_log x.cir [file join $cases no_such.log] "crashed"
} -returnCodes error -match glob -result {bench: ngspice left no log for x.cir*}

test log-clean {a clean log is returned} -body {
    string length [bench::check_log lock.cir [file join $cases ngspice_clean.log] ""]
} -match regexp -result {^[0-9]+$}

test log-value {a printed value is read} -body {
    set text [bench::check_log lock.cir [file join $cases ngspice_clean.log] ""]
    bench::log_value $text period
} -result 2.222100e-10

test log-value-missing {a value that was not printed fails} -body {
    bench::log_value "x = 1\n" period
} -returnCodes error -result {bench: no value period in the ngspice log}

test log-value-garbled {a value that is not a number fails} -body {
    bench::log_value "period = nan\n" period
} -returnCodes error -result {bench: period is not a number: nan}

# ---------------------------------------------------------------------------
# Set-up and figures
# ---------------------------------------------------------------------------
test setup-outside {the runner refuses to run outside signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    bench::setup
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {bench: SIGNOFF_* is not set*}

test level-missing {a missing level netlist fails} -body {
    bench::level no_such_level
} -returnCodes error -match glob -result {bench: missing netlist *no_such_level.spice*}

test figure-garbled {a figure that is not a number is never printed} -body {
    bench::figure lock_error_ps nan
} -returnCodes error -result {bench: figure lock_error_ps is not a number: nan}

test figure-printed {a figure is printed as name = value} -body {
    bench::figure count_error 0 %d
} -output "count_error = 0\n"

test main-exit {a failing bench body exits non-zero and prints no figure} -body {
    set script [makeFile {
        source [lindex $argv 0]
        bench::main { error "deliberate failure" }
    } main_exit.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $here .. scripts bench.tcl]} message]
    list $status [string match "*bench failed: deliberate failure*" $message] [string match "*=*" $message]
} -cleanup {
    removeFile main_exit.tcl
} -result {1 1 0}

# ---------------------------------------------------------------------------
# Pool of runs
# ---------------------------------------------------------------------------
proc pool_groups {decks width jobs} {
    global env groups
    set groups {}
    rename bench::ngspice_all saved_ngspice_all
    proc bench::ngspice_all {decks} { lappend ::groups $decks; return $decks }
    if {$jobs eq {}} { unset -nocomplain env(QUAVEL_JOBS) } else { set env(QUAVEL_JOBS) $jobs }
    set code [catch {bench::ngspice_pool $decks $width} result]
    unset -nocomplain env(QUAVEL_JOBS)
    rename bench::ngspice_all {}
    rename saved_ngspice_all bench::ngspice_all
    if {$code} { error $result }
    return [list $groups $result]
}

test pool-groups {runs go in groups of the width, in order} -body {
    pool_groups {a b c d e} 2 {}
} -result {{{a b} {c d} e} {a b c d e}}

test pool-lower {QUAVEL_JOBS lowers the width} -body {
    lindex [pool_groups {a b c} 3 1] 0
} -result {a b c}

test pool-never-raise {QUAVEL_JOBS never raises the width} -body {
    lindex [pool_groups {a b c} 2 8] 0
} -result {{a b} c}

# Each deck's log goes to the judge with its exit message, in deck order
proc judged_runs {judge} {
    rename bench::ngspice_start saved_ngspice_start
    rename bench::ngspice_wait saved_ngspice_wait
    rename bench::check_log saved_check_log
    proc bench::ngspice_start {deck} { return [list $deck run] }
    proc bench::ngspice_wait {run} { return [expr {[lindex $run 0] eq "b.cir" ? "exit status non-zero" : ""}] }
    proc bench::check_log {deck log message} { return "checked $deck $log {$message}" }
    set code [catch {bench::ngspice_pool {a.cir b.cir c.cir} 2 {*}$judge} result]
    rename bench::ngspice_start {}
    rename bench::ngspice_wait {}
    rename bench::check_log {}
    rename saved_ngspice_start bench::ngspice_start
    rename saved_ngspice_wait bench::ngspice_wait
    rename saved_check_log bench::check_log
    if {$code} { error $result }
    return $result
}

proc own_judge {deck message} { return "own $deck {$message}" }

test pool-judge-default {without a judge every log goes through check_log} -body {
    judged_runs {}
} -result {{checked a.cir a.log {}} {checked b.cir b.log {exit status non-zero}} {checked c.cir c.log {}}}

test pool-judge-own {a bench's own judge takes each deck and its exit message} -body {
    judged_runs own_judge
} -result {{own a.cir {}} {own b.cir {exit status non-zero}} {own c.cir {}}}

test pool-width {the width that loopparts::run_pool takes follows QUAVEL_JOBS the same way} -body {
    set env(QUAVEL_JOBS) 1
    set lowered [bench::pool_width 2]
    set env(QUAVEL_JOBS) 8
    set kept [bench::pool_width 2]
    unset env(QUAVEL_JOBS)
    list $lowered $kept [bench::pool_width 3]
} -result {1 2 3}

test pool-garbled {a garbled QUAVEL_JOBS fails} -body {
    pool_groups {a b} 2 two
} -returnCodes error -match glob -result {*positive integer*}

# ---------------------------------------------------------------------------
# Totals
# ---------------------------------------------------------------------------
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
