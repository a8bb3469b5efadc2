# ============================================================================
# power.test : known-answer tests of the power measurement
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
source [file join $here .. scripts power_measure.tcl]

proc within_match {expected actual} {
    lassign $expected tolerance values
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} { return 0 }
    }
    return 1
}
customMatch relative within_match

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Current high for the middle half of each period, low elsewhere, with two
# samples at each step
proc square {period cycles low high} {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        set rise [expr {$start + $period / 4.0}]
        set fall [expr {$start + 3.0 * $period / 4.0}]
        lappend times $start $rise $rise $fall $fall
        lappend values $low $low $high $high $low
    }
    lappend times [expr {$cycles * $period}]
    lappend values $low
    return [list $times $values]
}

# ---------------------------------------------------------------------------
# Supply split
# ---------------------------------------------------------------------------
test split-instances {each instance on vdd gets its own sense source} -body {
    lassign [power::split_supplies [case_text power_levels.spice] top] copy split
    list $split [regexp -all -line -inline {^Vsup_\S+ .*$} $copy]
} -result {{top {xleft xright}} {{Vsup_xleft vdd vdd_xleft 0} {Vsup_xright vdd vdd_xright 0}}}

test split-pins {only the vdd pin moves, continuation lines included} -body {
    lassign [power::split_supplies [case_text power_levels.spice] top] copy
    regexp -all -line -inline {^X\S+ .*$} $copy
} -result {{Xleft a mid vdd_xleft vss inv} {Xright mid out vdd_xright vss inv} {Xcap out vss lpf}}

test split-other-cells {subcircuits not named stay as they are} -body {
    lassign [power::split_supplies [case_text power_levels.spice] top] copy
    regexp -all -line -inline {^N\S+ .*$} $copy
} -result {{N1 out in vss vss nmos_lvt l=20n nfin=2} {N2 out in vdd vdd pmos_lvt l=20n nfin=2}}

test split-wiring {the copy passes the wiring check} -body {
    set text [case_text power_levels.spice]
    power::check_wiring $text [lindex [power::split_supplies $text top] 0] top
} -result 1

test split-project {both levels of the core split, and their copies keep the wiring} -body {
    set result {}
    foreach name {pll_osc pll_core} {
        set text [case_text ../../spice/$name.sp]
        lassign [power::split_supplies $text $name] copy split
        power::check_wiring $text $copy $name
        lappend result [llength [dict get $split $name]]
    }
    set result
} -result {18 6}

test wiring-moved-pin {a copy with a signal pin moved fails} -body {
    set text [case_text power_levels.spice]
    set copy [string map {{Xright mid out vdd_xright} {Xright out mid vdd_xright}} [lindex [power::split_supplies $text top] 0]]
    power::check_wiring $text $copy top
} -returnCodes error -match glob -result {*top lost 'xright mid out vdd vss inv'*}

test wiring-lost-element {a copy that drops an element fails} -body {
    set text [case_text power_levels.spice]
    set copy [string map {"Rbleed out vdd 1meg\n" ""} [lindex [power::split_supplies $text top] 0]]
    power::check_wiring $text $copy top
} -returnCodes error -match glob -result {*lost 'rbleed out vdd 1meg'*}

test wiring-bad-sense {a sense source wired to another net fails} -body {
    set text [case_text power_levels.spice]
    set copy [string map {{Vsup_xleft vdd vdd_xleft 0} {Vsup_xleft vss vdd_xleft 0}} [lindex [power::split_supplies $text top] 0]]
    power::check_wiring $text $copy top
} -returnCodes error -match glob -result {*vsup_xleft is not wired*}

test split-no-port {a subcircuit without a vdd port fails} -body {
    power::split_supplies ".subckt bare a b\nR1 a b 1k\n.ends" bare
} -returnCodes error -match glob -result {*no vdd port*}

test split-missing {a subcircuit that is not there fails} -body {
    power::split_supplies [case_text power_levels.spice] pll_core
} -returnCodes error -match glob -result {*no subcircuit pll_core*}

test split-nothing {a subcircuit with no instance on vdd fails} -body {
    power::split_supplies [case_text power_levels.spice] inv
} -returnCodes error -match glob -result {*no instance of inv*}

test split-clash {a net already named like a sense node fails} -body {
    power::split_supplies ".subckt top a vdd vss\nXa a vdd_xb vss inv\nXb a vdd vss inv\n.ends" top
} -returnCodes error -match glob -result {*already has a net vdd_xb*}

# ---------------------------------------------------------------------------
# Window of whole cycles
# ---------------------------------------------------------------------------
test window-last {the window is the last cycles, after the settling ones} -body {
    power::window {1e-9 5e-9 9e-9 13e-9 17e-9 21e-9} 2 3
} -result {9e-9 21e-9}

test window-short {too few edges for settling and window fail} -body {
    power::window {1e-9 5e-9 9e-9 13e-9} 1 3
} -returnCodes error -match glob -result {*4 reference edges*need 5*}

test window-garbled {a garbled edge fails} -body {
    power::window {1e-9 5e-9 nan 13e-9 17e-9} 1 2
} -returnCodes error -match glob -result {*not a number*}

test window-order {edges out of order fail} -body {
    power::window {1e-9 9e-9 5e-9 13e-9 17e-9} 1 2
} -returnCodes error -match glob -result {*out of order*}

# ---------------------------------------------------------------------------
# Supply power
# ---------------------------------------------------------------------------
test supply-square {2 mA half the time over whole cycles is 0.7 mW at 0.7 V} -body {
    lassign [square 4e-9 5 0.0 2e-3] times values
    power::supply_mw $times $values 4e-9 16e-9 0.7
} -match relative -result {1e-9 0.7}

test supply-part-cycle {a window that ends a quarter into a cycle reads less} -body {
    lassign [square 4e-9 5 0.0 2e-3] times values
    power::supply_mw $times $values 4e-9 9e-9 0.7
} -match relative -result {1e-9 0.56}

test supply-sign {a current of the wrong sign fails} -body {
    lassign [square 4e-9 5 0.0 -2e-3] times values
    power::supply_mw $times $values 4e-9 16e-9 0.7
} -returnCodes error -match glob -result {*is negative*}

test supply-garbled {a garbled sample fails} -body {
    power::supply_mw {0 1e-9 2e-9} {1e-3 x 1e-3} 0 2e-9 0.7
} -returnCodes error -match glob -result {*not a number*}

test supply-length {unequal times and samples fail} -body {
    power::supply_mw {0 1e-9 2e-9} {1e-3 1e-3} 0 2e-9 0.7
} -returnCodes error -match glob -result {*3 times but 2*}

test supply-outside {a window past the run fails} -body {
    power::supply_mw {0 1e-9 2e-9} {1e-3 1e-3 1e-3} 0 3e-9 0.7
} -returnCodes error -match glob -result {*outside the run*}

test cycle-order {cycle powers come in time order} -body {
    set times  {0 2e-9 2e-9 6e-9 6e-9 10e-9 10e-9 12e-9}
    set values {1e-3 1e-3 5e-3 5e-3 3e-3 3e-3 1e-3 1e-3}
    power::cycle_mw $times $values {0 4e-9 8e-9 12e-9} 1.0
} -match relative -result {1e-9 {3.0 4.0 2.0}}

test spread-both-orders {spread is the largest less the smallest, in either order} -body {
    list [power::spread_pct {1.0 1.2 1.1} 1.1] [power::spread_pct {1.2 1.0 1.1} 1.1]
} -match relative -result {1e-9 {18.18181818 18.18181818}}

# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------
set groups {ring {xosc.xring} buffers {xosc.xbuf*} pump {xcp}}

test shares-sum {supplies add up within their groups} -body {
    set shares [power::shares $groups {xosc.xring 6.0 xosc.xbuf0 0.5 xosc.xbuf1 0.7 xcp 0.2}]
    list [dict get $shares ring] [dict get $shares buffers] [dict get $shares pump]
} -match relative -result {1e-9 {6.0 1.2 0.2}}

test shares-orphan {a supply in no group fails} -body {
    power::shares $groups {xosc.xring 6.0 xosc.xbuf0 0.5 xcp 0.2 xduty 0.1}
} -returnCodes error -match glob -result {*xduty falls in no group*}

test shares-twice {a supply in two groups fails} -body {
    power::shares {ring {xosc.*} buffers {xosc.xbuf*}} {xosc.xring 6.0 xosc.xbuf0 0.5}
} -returnCodes error -match glob -result {*xosc.xbuf0 falls in ring and buffers*}

test shares-empty {a group that holds no supply fails} -body {
    power::shares $groups {xosc.xring 6.0 xcp 0.2}
} -returnCodes error -match glob -result {*buffers holds no supply*}

test balance-within {a gap inside the tolerance is returned with its sign} -body {
    list [power::balance_pct 10.0 {a 6.0 b 3.98} 0.5] [power::balance_pct 10.0 {a 6.0 b 4.02} 0.5]
} -match relative -result {1e-6 {-0.2 0.2}}

test balance-double {shares twice the total fail} -body {
    power::balance_pct 5.0 {a 6.0 b 4.0} 0.5
} -returnCodes error -match glob -result {*add up to 10.0000 mW against 5.0000 mW*}

test balance-half {shares half the total fail} -body {
    power::balance_pct 20.0 {a 6.0 b 4.0} 0.5
} -returnCodes error -match glob -result {*-50.000%*}

test balance-sign {a total of the wrong sign fails} -body {
    power::balance_pct -10.0 {a -6.0 b -4.0} 0.5
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------------------
# Output frequency
# ---------------------------------------------------------------------------
proc ring_edges {frequency first count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} { lappend edges [expr {$first + $index / $frequency}] }
    return $edges
}

test frequency-window {edges inside the window give the frequency and their count} -body {
    lassign [power::window_frequency [ring_edges 4.5e9 0.05e-9 100] 4e-9 12e-9] frequency count
    list [expr {$frequency / 1e9}] $count
} -match relative -result {1e-9 {4.5 36}}

test frequency-near {0.5% off passes with its error} -body {
    power::check_frequency 4.5225e9 4.5e9 1.0
} -match relative -result {1e-9 0.5}

test frequency-high {1.5% above fails} -body {
    power::check_frequency 4.5675e9 4.5e9 1.0
} -returnCodes error -match glob -result {*+1.50% from 4.5000 GHz*}

test frequency-low {1.5% below fails} -body {
    power::check_frequency 4.4325e9 4.5e9 1.0
} -returnCodes error -match glob -result {*-1.50% from*}

test frequency-half {half the frequency fails} -body {
    lassign [power::window_frequency [ring_edges 2.25e9 0.05e-9 50] 4e-9 12e-9] frequency
    power::check_frequency $frequency 4.5e9 1.0
} -returnCodes error -match glob -result {*2.2500 GHz*}

test frequency-empty {a window with one edge fails} -body {
    power::window_frequency {1e-9 5e-9 9e-9} 4e-9 6e-9
} -returnCodes error -match glob -result {*1 ph0 edges*}

test frequency-garbled {a garbled edge fails} -body {
    power::window_frequency {1e-9 abc 9e-9} 0 10e-9
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Band search
# ---------------------------------------------------------------------------
set bands {7.2e9 6.4e9 5.7e9 5.1e9 4.6e9 4.1e9 3.7e9 3.3e9}
proc probe {frequencies band} { return [lindex $frequencies $band] }

# The rule of loopparts::loop_part, written out as a scan
proc scan_band {frequencies target} {
    set best 7
    for {set band 7} {$band >= 0} {incr band -1} {
        if {[lindex $frequencies $band] < $target} { set best $band }
    }
    return $best
}

test search-known {4.5 GHz falls to band 5 in three probes} -body {
    lassign [power::search_band 4.5e9 [list probe $bands]] band seen
    list $band [llength [dict keys $seen]]
} -result {5 3}

test search-every-target {the search keeps the band of the scan for targets across every band} -body {
    set differ {}
    foreach target {8e9 7.0e9 6.0e9 5.5e9 4.8e9 4.5e9 3.9e9 3.5e9 3.0e9} {
        set band [lindex [power::search_band $target [list probe $bands]] 0]
        if {$band != [scan_band $bands $target]} { lappend differ $target }
    }
    set differ
} -result {}

test search-garbled {a probe that returns no number fails} -body {
    power::search_band 4.5e9 {probe {a b c d e f g h}}
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Core deck settings
# ---------------------------------------------------------------------------
test core-supply {the core's vdd pin goes to the given node, with the extra lines ahead} -setup {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
    set here_dir [pwd]
    cd [temporaryDirectory]
} -body {
    set setup [dict create code 12 ratio 18 levels {} supply vddcore extra "Vcore vdd vddcore 0" vectors {v(ref) i(vcore)}]
    corerun::core_deck sensed $setup 1 0.41 {} 1.5e-9
    set text [case_text [file join [temporaryDirectory] sensed.cir]]
    list [regexp -line {^Xcore .* vddcore 0 pll_core$} $text] \
         [expr {[string first "Vcore vdd vddcore 0" $text] < [string first "Xcore " $text]}] \
         [regexp -line {^wrdata sensed.dat v\(ref\) i\(vcore\)$} $text] \
         [regexp -line {^Vicp2 +icp2 +0 \{vdd\}$} $text] \
         [regexp -line {^Vicp0 +icp0 +0 0$} $text]
} -cleanup {
    file delete [file join [temporaryDirectory] sensed.cir]
    cd $here_dir
} -result {1 1 1 1 1}

test core-msel {msel follows the ratio, N = 12 and N = 18 in either order} -setup {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
    set here_dir [pwd]
    cd [temporaryDirectory]
} -body {
    set found {}
    foreach ratio {12 18 14} {
        corerun::core_deck msel$ratio [dict create code 6 ratio $ratio levels {}] 1 0.41 {} 1.5e-9
        set text [case_text [file join [temporaryDirectory] msel$ratio.cir]]
        regexp -line {^Vmsel0 +msel0 +0 (\S+)$} $text -> msel0
        regexp -line {^Vmsel1 +msel1 +0 (\S+)$} $text -> msel1
        lappend found [string map {"{vdd}" 1} "$msel0 $msel1"]
    }
    set found
} -cleanup {
    foreach ratio {12 18 14} { file delete [file join [temporaryDirectory] msel$ratio.cir] }
    cd $here_dir
} -result {{0 0} {1 1} {1 0}}

test core-msel-odd {a ratio the divider does not have fails} -setup {
    set bench::corner [dict create name tt vdd 0.70 header /h.spice cells /c.spice]
} -body {
    corerun::bit_sources 1 6 15
} -returnCodes error -match glob -result {*no divide ratio 15}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
