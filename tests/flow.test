# ============================================================================
# flow.test : readers of the flow's route and sign-off reports
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. flow flow.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc near {expected actual} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-9}]
}
customMatch near near

# ---------------------------------------------------------------------------
# Detailed-route violations
# ---------------------------------------------------------------------------
test route-clean {a clean route gives no violation} -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_clean_drc.rpt]
} -result 0

test route-violations {the last iteration's count, matched by the DRC report} -body {
    flow::route_violations [case flow_route_violations.log] [case flow_route_violations_drc.rpt]
} -result 2

test route-mismatch {a DRC report that disagrees with the log fails} -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_violations_drc.rpt]
} -returnCodes error -match glob -result {*lists 2 violations against 0*}

test route-unfinished {a route that never completed fails} -body {
    flow::route_violations [case flow_route_unfinished.log] [case flow_route_clean_drc.rpt]
} -returnCodes error -match glob -result {*does not hold a completed detailed route*}

test route-missing {a missing DRC report fails} -body {
    flow::route_violations [case flow_route_clean.log] [case no_such_drc.rpt]
} -returnCodes error -match glob -result {*is missing*}

# ---------------------------------------------------------------------------
# One corner's sign-off report
# ---------------------------------------------------------------------------
# Setup paths of four groups (256.11, 167.31, 97.44, 556.93 ps) and hold paths
# of three (87.82, 58.46, 41.41 ps)
test signoff-met-setup {least setup slack over the groups, in ns} -body {
    dict get [flow::read_signoff [case flow_signoff_met.rpt]] setup_slack_ns
} -match near -result 0.09744

test signoff-met-hold {least hold slack over the groups, in ns} -body {
    dict get [flow::read_signoff [case flow_signoff_met.rpt]] hold_slack_ns
} -match near -result 0.04141

test signoff-met-path {the worst setup path's ends} -body {
    dict get [flow::read_signoff [case flow_signoff_met.rpt]] setup_path
} -result {{ref_lost$_DFFE_PN0P_} {hold_sel[0]}}

test signoff-met-size {cells other than fill and tap cells, and the design area} -body {
    set figures [flow::read_signoff [case flow_signoff_met.rpt]]
    list [dict get $figures cells] [dict get $figures area_um2]
} -result {1943 252}

test signoff-violated {a negative setup slack is read with its sign} -body {
    set figures [flow::read_signoff [case flow_signoff_violated.rpt]]
    list [dict get $figures setup_slack_ns] [dict get $figures setup_path]
} -result {-0.0064 {{div_count[1]$_DFF_PN0_} {div_count[7]$_DFF_PN0_}}}

test signoff-truncated {a report cut short inside a setup path fails} -body {
    flow::read_signoff [case flow_signoff_truncated.rpt]
} -returnCodes error -match glob -result {*has no hold section*}

test signoff-cut {a path that lost its slack line between two whole ones fails} -body {
    flow::read_signoff [case flow_signoff_cut.rpt]
} -returnCodes error -match glob -result {*setup path without its ends or slack*}

test signoff-garbled {a positive slack called violated fails} -body {
    flow::read_signoff [case flow_signoff_garbled.rpt]
} -returnCodes error -match glob -result {*slack of 256.11, VIOLATED*}

test signoff-missing {a missing report fails} -body {
    flow::read_signoff [case no_such_signoff.rpt]
} -returnCodes error -match glob -result {*is missing*}

# ---------------------------------------------------------------------------
# Worst of the two corners
# ---------------------------------------------------------------------------
# Setup is worst at slow (97.44 against 255.39 ps), hold at fast (14.52
# against 41.41 ps), whichever corner is read first
foreach {name order} {slow-first {slow fast} fast-first {fast slow}} {
    test worst-$name "each slack from its worst corner, $order" -body {
        set reports {}
        foreach corner $order {
            dict set reports $corner [case [expr {$corner eq "slow" ? "flow_signoff_met.rpt" : "flow_signoff_fast.rpt"}]]
        }
        set worst [flow::worst_figures $reports]
        list [format %.5f [dict get $worst setup_slack_ns]] [dict get $worst setup_corner] \
             [format %.5f [dict get $worst hold_slack_ns]] [dict get $worst hold_corner]
    } -result {0.09744 slow 0.01452 fast}
}

test worst-none {no report at all fails} -body {
    flow::worst_figures {}
} -returnCodes error -match glob -result {*no sign-off report*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
