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

test nodeset-lines {a long .nodeset is cut into lines of twenty nodes} -body {
    set values [dict create]
    for {set index 0} {$index < 45} {incr index} { dict set values n$index 0.$index }
    set lines [split [start::nodeset $values {n3}] \n]
    list [llength $lines] [llength [lindex $lines 0]] [llength [lindex $lines 2]] \
        [lindex $lines 0 3] [lindex $lines 0 4] [lindex $lines 1 1] [lindex $lines end end]
} -result {3 21 5 v(n2)=0.2 v(n4)=0.4 v(n21)=0.21 v(n44)=0.44}

# ---------------------------------------------------------------------------
# Starts of the loop decks
# ---------------------------------------------------------------------------
set deck_text {loop transistor run
.include /h.spice
Xcore ref div vdd 0 pll_core
.ic v(xcore.vctl)=0.36 v(xcore.xlpf.zero)=0.36
.nodeset v(xcore.xbias.vp)=0.43
.option method=trap rshunt=1e9 chgtol=1e-16
.tran 1p 6.5e-9 0 2p
.control
stop when v(xcore.dn) > 0.35
run
wrdata corestart.dat v(ref)
.endc
.end}

test placed {names are put under the instance} -body {
    start::placed [dict create xbias.vp 0.43 vmid 0.41] xcore.
} -result {xcore.xbias.vp 0.43 xcore.vmid 0.41}

test one-ps {the copy runs one picosecond and keeps the circuit and its hints} -body {
    set lines [split [start::one_ps $deck_text] \n]
    list [lsearch -inline -glob $lines .tran*] \
        [lrange $lines [lsearch $lines .control] [lsearch $lines .endc]] \
        [llength [lsearch -all -regexp $lines {^\.(ic|nodeset|option|include) }]] [lindex $lines end]
} -result {{.tran 1p 1p} {.control run .endc} 4 .end}

test one-ps-no-tran {a deck without a .tran line fails} -body {
    start::one_ps "t\nr1 a 0 1\n.op\n.end"
} -returnCodes error -result {start: the deck needs one .tran line and a closed .control block}

test one-ps-open {a .control block that is not closed fails} -body {
    start::one_ps "t\n.tran 1p 1n\n.control\nrun\n.end"
} -returnCodes error -result {start: the deck needs one .tran line and a closed .control block}

test with-options {the options replace any solver or gmin stepping choice on every .option line} -body {
    set text [start::with_options "t\n.option rshunt=1e9 gminsteps=10 klu\n.option method=trap\n.end" "gminsteps=0 klu"]
    regexp -all -inline -line {^\.option.*$} $text
} -result {{.option rshunt=1e9 gminsteps=0 klu} {.option method=trap gminsteps=0 klu}}

test with-options-none {no options leave the default sequence on Sparse} -body {
    set text [start::with_options "t\n.option rshunt=1e9 klu gminsteps=0\n.end" {}]
    regexp -all -inline -line {^\.option.*$} $text
} -result {{.option rshunt=1e9}}

test with-options-missing {a deck without an .option line fails} -body {
    start::with_options "t\n.tran 1p 1n\n.end" gminsteps=0
} -returnCodes error -result {start: the deck has no .option line}

# Canned ngspice: each run records its deck and returns the next reply; a
# reply of ERROR fails as a failed run would
proc canned {replies} {
    set ::canned_replies $replies
    set ::canned_decks {}
    rename ::bench::ngspice ::bench::real_ngspice
    proc ::bench::ngspice {deck} {
        set handle [open $deck r]
        lappend ::canned_decks [read $handle]
        close $handle
        set reply [lindex $::canned_replies 0]
        set ::canned_replies [lrange $::canned_replies 1 end]
        if {$reply eq "ERROR"} { error "bench: ngspice failed on $deck" }
        return $reply
    }
}

proc uncanned {} {
    rename ::bench::ngspice {}
    rename ::bench::real_ngspice ::bench::ngspice
}

set print_text "[read_case start_print_all.log]
xcp.vbn = 3.3300000000e-01
xcp.vbp = 4.2300000000e-01
xhold.holdb = 7.0000000000e-01
xpfd.miss = 0.0000000000e+00
iref_cp = 4.5500000000e-01
vctl = 3.6000000000e-01"

test loop-bias {the bias part keeps the bias block, pump, hold switch and the nets between} -setup {
    set bench::corner [dict create name tt vdd 0.70 temp 25 header /h.spice cells /c.spice]
    set start::bias_points [dict create]
    set here_dir [pwd]
    cd [temporaryDirectory]
    canned [list $print_text]
} -body {
    set values [start::loop_bias 11 0.36 1]
    set deck [lindex $::canned_decks 0]
    list [lsort [dict keys $values]] [dict get $values xcp.vbn] \
        [regexp -all -inline -line {^Vicp\d icp\d 0 \S+$} $deck] \
        [regexp -line {^Xhold 0 0 0 vmid vctl vdd 0 vhold$} $deck] [regexp -line {^Vstart vctl 0 0.36$} $deck]
} -cleanup {
    uncanned
    file delete start_bias_c11_360000uv_hold.cir
    cd $here_dir
} -result {{iref_cp vmid xbias.nb xbias.vp xcp.vbn xcp.vbp xhold.holdb} 3.3300000000e-01 {{Vicp0 icp0 0 {vdd}} {Vicp1 icp1 0 {vdd}} {Vicp2 icp2 0 0} {Vicp3 icp3 0 {vdd}}} 1 1}

test loop-bias-cached {a second call at the same point runs nothing, another code runs again without the hold switch} -setup {
    set bench::corner [dict create name tt vdd 0.70 temp 25 header /h.spice cells /c.spice]
    set start::bias_points [dict create]
    set here_dir [pwd]
    cd [temporaryDirectory]
    canned [list $print_text $print_text]
} -body {
    start::loop_bias 11 0.36 1
    start::loop_bias 11 0.36 1
    start::loop_bias 4 0.36 0
    list [llength $::canned_decks] [regexp -line {^Xhold } [lindex $::canned_decks 1]] \
        [regexp -all -inline -line {^Vicp\d icp\d 0 \S+$} [lindex $::canned_decks 1]]
} -cleanup {
    uncanned
    file delete start_bias_c11_360000uv_hold.cir start_bias_c4_360000uv.cir
    cd $here_dir
} -result {2 0 {{Vicp0 icp0 0 0} {Vicp1 icp1 0 0} {Vicp2 icp2 0 {vdd}} {Vicp3 icp3 0 0}}}

test loop-bias-lacking {a bias part without the pump's bias fails} -setup {
    set bench::corner [dict create name tt vdd 0.70 temp 25 header /h.spice cells /c.spice]
    set start::bias_points [dict create]
    set here_dir [pwd]
    cd [temporaryDirectory]
    canned [list [read_case start_print_all.log]]
} -body {
    start::loop_bias 11 0.36 1
} -cleanup {
    uncanned
    file delete start_bias_c11_360000uv_hold.cir
    cd $here_dir
} -returnCodes error -result {start: the bias part's operating point lacks xbias.vp or xcp.vbn}

test own-point {the copy runs on source stepping alone and held nodes get no .nodeset} -setup {
    set here_dir [pwd]
    cd [temporaryDirectory]
    set handle [open point.cir w]
    puts -nonewline $handle [string map {xcore.vctl vctl} $deck_text]
    close $handle
    canned [list [read_case start_op_clean.log]]
} -body {
    set line [start::own_point point.cir]
    list [llength $::canned_decks] [regexp -line {^\.option .* gminsteps=0$} [lindex $::canned_decks 0]] \
        [regexp -line {^\.tran 1p 1p$} [lindex $::canned_decks 0]] \
        [string match "*v(xbias.vp)=0.430761*" $line] [string match "*v(vctl)=*" $line] [string match "*v(out)=*" $line]
} -cleanup {
    uncanned
    file delete point.cir point_op.cir
    cd $here_dir
} -result {1 1 1 1 0 1}

test own-point-again {failed tries go on to KLU and then to the default sequence, keeping each log} -setup {
    set here_dir [pwd]
    cd [temporaryDirectory]
    set handle [open point.cir w]
    puts -nonewline $handle $deck_text
    close $handle
    foreach name {point_op.log} { close [open $name w] }
    canned [list ERROR [read_case start_op_clean.log]]
} -body {
    set line [start::own_point point.cir]
    list [llength $::canned_decks] [regexp -all -inline -line {^\.option.*$} [lindex $::canned_decks 1]] \
        [file exists point_op.1.log] [string match "*v(xbias.nb)=0.274698*" $line]
} -cleanup {
    uncanned
    file delete point.cir point_op.cir point_op.1.log
    cd $here_dir
} -output "start: point_op.cir failed with 'gminsteps=0' (log point_op.1.log)\n" \
  -result {2 {{.option method=trap rshunt=1e9 chgtol=1e-16 gminsteps=0 klu}} 1 1}

test own-point-last {the last try runs the default sequence on Sparse} -setup {
    set here_dir [pwd]
    cd [temporaryDirectory]
    set handle [open point.cir w]
    puts -nonewline $handle $deck_text
    close $handle
    canned [list ERROR ERROR [read_case start_op_clean.log]]
} -body {
    start::own_point point.cir
    regexp -all -inline -line {^\.option.*$} [lindex $::canned_decks 2]
} -cleanup {
    uncanned
    file delete point.cir point_op.cir
    cd $here_dir
} -output "start: point_op.cir failed with 'gminsteps=0' (log point_op.1.log)\nstart: point_op.cir failed with 'gminsteps=0 klu' (log point_op.2.log)\n" \
  -result {{.option method=trap rshunt=1e9 chgtol=1e-16}}

test own-point-fails {a copy that fails every try fails} -setup {
    set here_dir [pwd]
    cd [temporaryDirectory]
    set handle [open point.cir w]
    puts -nonewline $handle $deck_text
    close $handle
    canned [list ERROR ERROR ERROR]
} -body {
    start::own_point point.cir
} -cleanup {
    uncanned
    file delete point.cir point_op.cir
    cd $here_dir
} -returnCodes error -match glob -output "*failed with ''*" \
  -result {start: no operating point for point.cir in 3 tries: bench: ngspice failed on point_op.cir}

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
