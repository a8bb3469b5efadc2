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
# Totals
# ---------------------------------------------------------------------------
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
