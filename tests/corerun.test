# ============================================================================
# corerun.test : start run of the whole core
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
source [file join $here .. scripts corerun.tcl]
source [file join $here .. scripts start.tcl]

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
# Paused run: ngspice stubbed to leave a given log
# ---------------------------------------------------------------------------
proc paused_log {text} {
    set directory [temporaryDirectory]
    write_text [file join $directory start.log] $text
    rename bench::ngspice_start saved_start
    rename bench::ngspice_wait saved_wait
    proc bench::ngspice_start {deck} { return [list $deck {}] }
    proc bench::ngspice_wait {run} { return "" }
    set here_dir [pwd]
    cd $directory
    set failed [catch {corerun::paused_run start.cir} result]
    cd $here_dir
    rename bench::ngspice_start {}
    rename bench::ngspice_wait {}
    rename saved_start bench::ngspice_start
    rename saved_wait bench::ngspice_wait
    file delete [file join $directory start.log] [file join $directory start.checked.log]
    if {$failed} { error $result }
    return $result
}

test paused-clean {the pause report is left out and the printed clear time is read} -body {
    set text [paused_log [case_text ngspice_paused.log]]
    list [regexp {doAnalyses} $text] [bench::log_value $text clear_time]
} -result {0 1.5500000000e-10}

test paused-none {a run that never stopped fails} -body {
    paused_log [string map {"1 : condition met: stop  when v(xcore.dn) > 0.35\n" ""} [case_text ngspice_paused.log]]
} -returnCodes error -match glob -result {*stopped 0 times*}

test paused-twice {a run that stopped twice fails} -body {
    set text [case_text ngspice_paused.log]
    set stop "1 : condition met: stop  when v(xcore.dn) > 0.35\n"
    paused_log [string map [list $stop "$stop$stop"] $text]
} -returnCodes error -match glob -result {*stopped 2 times*}

test paused-no-resume {a stop that ends the run fails} -body {
    paused_log [string map {"run simulation interrupted\n" "run simulation(s) aborted\n"} [case_text ngspice_paused.log]]
} -returnCodes error -match glob -result {*did not pause*}

test paused-abort-later {an abort after the pause still fails the run} -body {
    set text [case_text ngspice_paused.log]
    append text "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1.25e-23: trouble with node \"refin\"\n"
    paused_log $text
} -returnCodes error -match glob -result {*Timestep too small*}

test paused-missing {a run that left no log fails} -setup {
    rename bench::ngspice_start saved_start
    rename bench::ngspice_wait saved_wait
    proc bench::ngspice_start {deck} { return [list $deck {}] }
    proc bench::ngspice_wait {run} { return "exit status non-zero" }
    set here_dir [pwd]
    cd [temporaryDirectory]
} -body {
    corerun::paused_run absent.cir
} -cleanup {
    cd $here_dir
    rename bench::ngspice_start {}
    rename bench::ngspice_wait {}
    rename saved_start bench::ngspice_start
    rename saved_wait bench::ngspice_wait
} -returnCodes error -match glob -result {*left no log*}

# ---------------------------------------------------------------------------
# Start run deck
# ---------------------------------------------------------------------------
test clearing-control {the start run stops on dn at half the corner's supply and alters the reference} -setup {
    set bench::corner [dict create name ss vdd 0.665 header /h.spice cells /c.spice]
} -body {
    set text [corerun::clearing_control 6.5e-9]
    list [regexp -line {^stop when v\(xcore\.dn\) > 0\.3325$} $text] \
         [regexp -line {^stop when time > 1\.5e-9$} $text] \
         [regexp -line {^  alter @vrefsrc\[pwl\] = \[ 0 0 \$&rise_start 0 \$&rise_end 0\.665 \$&fall_start 0\.665 \$&fall_end 0 6\.500000e-09 0 \]$} $text] \
         [regexp -line {^  let clear_time = clear_time \+ 30p$} $text] \
         [regexp -line {^resume$} $text]
} -result {1 1 1 1 1}

test start-deck {the start deck carries the control lines in place of the plain run} -setup {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
    set here_dir [pwd]
    cd [temporaryDirectory]
} -body {
    corerun::core_deck start [dict create code 11 ratio 18 levels {}] 2 0.363 {} 6.5e-9 2p [corerun::clearing_control 6.5e-9]
    set text [case_text [file join [temporaryDirectory] start.cir]]
    list [regexp -line {^run$} $text] \
         [expr {[string first "stop when" $text] < [string first "resume" $text]}] \
         [expr {[string first "resume" $text] < [string first "wrdata start.dat" $text]}] \
         [regexp -line {^Vrefsrc refsrc 0 pwl\($} $text]
} -cleanup {
    file delete [file join [temporaryDirectory] start.cir]
    cd $here_dir
} -result {1 1 1 1}

test core-start {the start lines follow the detector's .ic lines, and no fixed hint is left} -setup {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
    set here_dir [pwd]
    cd [temporaryDirectory]
} -body {
    set setup [dict create code 11 ratio 18 levels {} start ".nodeset v(xcore.xbias.vp)=0.431\n.nodeset v(xcore.xcp.vbn)=0.333"]
    corerun::core_deck started $setup 2 0.363 {} 1.5e-9
    corerun::core_deck bare [dict create code 11 ratio 18 levels {}] 2 0.363 {} 1.5e-9
    set text [case_text [file join [temporaryDirectory] started.cir]]
    set bare [case_text [file join [temporaryDirectory] bare.cir]]
    list [llength [regexp -all -inline -line {^\.nodeset .*$} $text]] \
        [expr {[string last ".ic " $text] < [string first ".nodeset" $text]}] \
        [regexp -line {^\.nodeset } $bare] [regexp {0\.28} $bare]
} -cleanup {
    file delete [file join [temporaryDirectory] started.cir] [file join [temporaryDirectory] bare.cir]
    cd $here_dir
} -result {2 1 0 0}

# Canned ngspice for the start: the bias part's print, then the copy's table
proc canned_start {} {
    set ::canned_decks {}
    rename ::bench::ngspice ::bench::real_ngspice
    proc ::bench::ngspice {deck} {
        lappend ::canned_decks $deck
        if {[string match start_bias_* $deck]} {
            return "xbias.vp = 4.3e-01\nxcp.vbn = 3.33e-01\nvmid = 4.3e-01\nvctl = 3.6e-01\n"
        }
        return "Initial Transient Solution\n----------\n\nNode Voltage\n---- -------\nxcore.xbias.vp 0.431\nxcore.vctl 0.363\nph0 0.35\n\n"
    }
}

test core-started {one start for each circuit and control voltage, read from the core's own copy} -setup {
    set bench::corner [dict create name tt vdd 0.70 temp 25 header /h.spice cells /c.spice]
    set start::bias_points [dict create]
    set corerun::starts [dict create]
    set here_dir [pwd]
    cd [temporaryDirectory]
    canned_start
} -body {
    set setup [dict create code 11 ratio 18 levels {} vectors {v(ref)}]
    set first [corerun::started $setup 2 0.363]
    corerun::started $setup 2 0.363
    corerun::started [dict replace $setup vectors {v(div)}] 2 0.363
    corerun::started $setup 2 0.364
    set seed [case_text [file join [temporaryDirectory] corepoint.cir]]
    list $::canned_decks [dict get $first start] [dict get $first vectors] \
        [regexp -line {^\.nodeset v\(xcore\.xbias\.vp\)=4\.3e-01 v\(xcore\.xcp\.vbn\)=3\.33e-01 v\(xcore\.vmid\)=4\.3e-01$} $seed]
} -cleanup {
    rename ::bench::ngspice {}
    rename ::bench::real_ngspice ::bench::ngspice
    foreach name {corepoint.cir corepoint_op.cir start_bias_c11_363000uv_hold.cir start_bias_c11_364000uv_hold.cir} {
        file delete [file join [temporaryDirectory] $name]
    }
    cd $here_dir
} -result {{start_bias_c11_363000uv_hold.cir corepoint_op.cir start_bias_c11_364000uv_hold.cir corepoint_op.cir} {.nodeset v(xcore.xbias.vp)=0.431 v(ph0)=0.35} v(ref) 1}

# ---------------------------------------------------------------------------
# Pulses from the start run
# ---------------------------------------------------------------------------
# Start run of 6.5 ns at 1 ps with 20 ps ramps: ref crosses half the supply
# at ref_rise, div at each of div_rises, and the run printed clear_time
proc start_run {clear ref_rise div_rises} {
    set directory [temporaryDirectory]
    set handle [open [file join $directory corestart.dat] w]
    puts $handle "time v(ref) v(div) v(ph0) v(xcore.vctl) v(xcore.dn) v(xcore.xlpf.zero)"
    for {set step 0} {$step <= 6500} {incr step} {
        set time [expr {$step * 1e-12}]
        set ref 0.0
        if {$ref_rise ne {}} { set ref [expr {0.7 * min(1.0, max(0.0, ($time - $ref_rise) / 20e-12 + 0.5))}] }
        set div 0.0
        foreach rise $div_rises {
            set div [expr {max($div, 0.7 * min(1.0, max(0.0, ($time - $rise) / 20e-12 + 0.5)) * ($time < $rise + 1.3e-9))}]
        }
        puts $handle [format "%.6e %.6f %.6f 0 0.36 0 0.36" $time $ref $div]
    }
    close $handle
    set ::start_text "clear_time = $clear\n"
}

proc start_pulses {settle more lead} {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
    rename corerun::paused_run saved_paused
    rename corerun::started saved_started
    proc corerun::paused_run {deck} { return $::start_text }
    proc corerun::started {setup band vlock} { return [dict replace $setup start ".nodeset v(xcore.xbias.vp)=0.431"] }
    set here_dir [pwd]
    cd [temporaryDirectory]
    set failed [catch {corerun::lock_pulses [dict create code 11 ratio 18 levels {}] 2 0.363 $settle $more $lead} result]
    cd $here_dir
    rename corerun::paused_run {}
    rename saved_paused corerun::paused_run
    rename corerun::started {}
    rename saved_started corerun::started
    file delete [file join [temporaryDirectory] corestart.cir] [file join [temporaryDirectory] corestart.dat]
    if {$failed} { error $result }
    return [lmap pulse $result { lmap time $pulse { format %.4f [expr {$time * 1e9}] } }]
}

test pulses-cleared {pulses follow the first regular div edge, less the buffer delay, and lead after settle} -body {
    start_run 1.55e-10 1.87e-10 {1.09e-10 4.003e-9}
    start_pulses 3 2 30e-12
} -result {{0.1550 0.4550} {3.9710 5.9710} {7.9710 9.9710} {11.9710 13.9710} {15.9410 17.9410} {19.9410 21.9410}}

test pulses-uncleared {without a clearing pulse the first div edge is regular and no delay is taken off} -body {
    start_run 0 {} {1.09e-10 4.003e-9}
    start_pulses 1 1 30e-12
} -result {{0.1090 2.1090} {4.0790 6.0790}}

test pulses-no-edge {a start run without a regular div edge fails} -body {
    start_run 1.55e-10 1.87e-10 {1.09e-10}
    start_pulses 3 2 30e-12
} -returnCodes error -match glob -result {*no regular divider edge*}

test pulses-garbled {a clear time that is not a number fails} -body {
    start_run 1.55e-10 1.87e-10 {1.09e-10 4.003e-9}
    set ::start_text "clear_time = nan\n"
    start_pulses 3 2 30e-12
} -returnCodes error -match glob -result {*not a number*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
