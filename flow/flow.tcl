#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl : pll_ctrl through ORFS, sign-off timing and figures
# ============================================================================

package require Tcl 8.6

namespace eval flow {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable design pll_ctrl
    variable derate 0.05

    # Sign-off corners from the platform's NLDM views, fixed here so that
    # they do not follow the corners the flow was given
    variable liberty {
        slow {
            asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz
            asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz
            asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz
            asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
            asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz
        }
        fast {
            asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz
            asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz
            asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz
            asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib
            asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz
        }
    }
}

# ---------------------------------------------------------------------------
# Folders
# ---------------------------------------------------------------------------
proc flow::work_home {} {
    variable root
    return [file join $root build flow]
}

proc flow::stage_dir {kind} {
    variable design
    return [file join [work_home] $kind asap7 $design base]
}

proc flow::flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME does not name the ORFS flow folder"
    }
    return $::env(FLOW_HOME)
}

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------
# Every run starts from an empty work folder, so no stage is taken from an
# earlier run
proc flow::run_stock_flow {} {
    variable root
    set work [work_home]
    file delete -force $work
    file mkdir $work
    set log [file join $work make.log]
    set command [list make -C [flow_home] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    if {[catch {exec {*}$command >& $log}]} {
        error "flow: the stock flow stopped; last lines of $log:\n[tail $log 20]"
    }
}

proc flow::tail {path count} {
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# ---------------------------------------------------------------------------
# Sign-off timing (runs inside OpenROAD, one corner a session)
# ---------------------------------------------------------------------------
proc flow::signoff_timing {corner} {
    variable root
    variable liberty
    variable derate
    set folder [file join [flow_home] platforms asap7 lib NLDM]
    set results [stage_dir results]

    foreach name [dict get $liberty $corner] {
        read_liberty [file join $folder $name]
    }
    read_db [file join $results 6_final.odb]
    read_sdc [file join $root flow constraint.sdc]
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]

    set_timing_derate -cell_delay -late  [expr {1.0 + $derate}]
    set_timing_derate -cell_delay -early [expr {1.0 - $derate}]

    puts "== corner $corner"
    report_units
    puts "== setup"
    report_checks -path_delay max -fields {slew cap} -digits 2
    puts "== hold"
    report_checks -path_delay min -fields {slew cap} -digits 2
    puts "== area"
    report_design_area
    report_cell_usage
}

proc flow::run_signoff_timing {} {
    variable root
    variable liberty
    set reports {}
    foreach corner [dict keys $liberty] {
        set report [file join [work_home] signoff_$corner.rpt]
        set ::env(QUAVEL_SIGNOFF_CORNER) $corner
        set command [list openroad -no_init -no_splash -exit [file join $root flow flow.tcl]]
        if {[catch {exec {*}$command > $report 2>@1}]} {
            error "flow: sign-off timing at $corner stopped; last lines of $report:\n[tail $report 20]"
        }
        dict set reports $corner $report
    }
    unset ::env(QUAVEL_SIGNOFF_CORNER)
    return $reports
}

# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------
proc flow::read_text {path} {
    if {![file readable $path]} { error "flow: report $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::is_number {value} {
    return [string is double -strict $value]
}

# Detailed-route violations: the count that the router gives at its end, and
# the entries of its DRC report, which must agree
proc flow::route_violations {log drc_report} {
    set text [read_text $log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text] || [llength $counts] == 0} {
        error "flow: $log does not hold a completed detailed route"
    }
    set count [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
    if {$entries != $count} {
        error "flow: $drc_report lists $entries violations against $count in $log"
    }
    return $count
}

# Sections of a report, each opened by a line "== NAME"
proc flow::sections {text} {
    set sections {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^== (\w+)} $line -> name]} {
            dict set sections $name {}
        } elseif {$name ne ""} {
            dict append sections $name $line\n
        }
    }
    return $sections
}

# Worst path of one check: report_checks gives one path for each path group,
# each from its Startpoint line to its slack line
proc flow::worst_path {path check body} {
    set worst {}
    set starts [lmap match [regexp -all -inline -indices -line {^Startpoint: } $body] {lindex $match 0}]
    foreach first $starts next [lrange $starts 1 end] {
        set last [expr {$next eq "" ? "end" : $next - 1}]
        set text [string range $body $first $last]
        if {![regexp -line {^Startpoint: (\S+)} $text -> start]
            || ![regexp -line {^Endpoint: (\S+)} $text -> end]
            || ![regexp -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $text -> slack state]} {
            error "flow: $path holds a $check path without its ends or slack"
        }
        if {![is_number $slack] || ($state eq "MET") != ($slack >= 0)} {
            error "flow: $path gives a $check slack of $slack, $state"
        }
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $start $end]
        }
    }
    if {$worst eq ""} { error "flow: $path gives no $check path" }
    return $worst
}

# One corner's sign-off report: slacks in ns, the worst paths, area and the
# count of cells that are not fill or tap cells
proc flow::read_signoff {path} {
    set text [read_text $path]
    if {![regexp -line {^\s*time\s+1(p|n)s\s*$} $text -> prefix]} {
        error "flow: $path gives no time unit"
    }
    set scale [expr {$prefix eq "p" ? 1e-3 : 1.0}]
    set sections [sections $text]
    foreach name {setup hold area} {
        if {![dict exists $sections $name]} { error "flow: $path has no $name section" }
    }

    set figures {}
    foreach check {setup hold} {
        lassign [worst_path $path $check [dict get $sections $check]] slack start end
        dict set figures ${check}_slack_ns [expr {$slack * $scale}]
        dict set figures ${check}_path [list $start $end]
    }

    set body [dict get $sections area]
    if {![regexp -line {^Design area ([0-9.]+) um\^2} $body -> area]} {
        error "flow: $path gives no design area"
    }
    set counts {}
    foreach kind {Total {Fill cell} {Tap cell}} {
        if {![regexp -line "^\\s*$kind\\s+(\\d+)\\s+\[0-9.\]+\\s*\$" $body -> count]} {
            error "flow: $path gives no $kind count"
        }
        lappend counts $count
    }
    lassign $counts total fill tap
    dict set figures area_um2 $area
    dict set figures cells [expr {$total - $fill - $tap}]
    return $figures
}

# Worst of the corners for each slack; the worst path is the setup path of
# the corner with the least setup slack
proc flow::worst_figures {reports} {
    set worst {}
    dict for {corner path} $reports {
        set figures [read_signoff $path]
        dict set figures corner $corner
        foreach check {setup hold} {
            set key ${check}_slack_ns
            if {![dict exists $worst $key] || [dict get $figures $key] < [dict get $worst $key]} {
                dict set worst $key [dict get $figures $key]
                dict set worst ${check}_path [dict get $figures ${check}_path]
                dict set worst ${check}_corner $corner
            }
        }
        dict set worst area_um2 [dict get $figures area_um2]
        dict set worst cells [dict get $figures cells]
        dict set worst corners $corner $figures
    }
    if {[dict size $worst] == 0} { error "flow: no sign-off report to read" }
    return $worst
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc flow::print_figures {violations worst} {
    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack_ns]]
    dict for {corner figures} [dict get $worst corners] {
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $figures setup_slack_ns]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $figures hold_slack_ns]]
    }
    puts "cells = [dict get $worst cells]"
    puts "area_um2 = [dict get $worst area_um2]"
    lassign [dict get $worst setup_path] start end
    puts "note: worst setup path at [dict get $worst setup_corner]: $start to $end"
    lassign [dict get $worst hold_path] start end
    puts "note: worst hold path at [dict get $worst hold_corner]: $start to $end"
}

proc flow::main {} {
    run_stock_flow
    set reports [run_signoff_timing]
    set violations [route_violations \
        [file join [stage_dir logs] 5_2_route.log] \
        [file join [stage_dir reports] 5_route_drc.rpt]]
    print_figures $violations [worst_figures $reports]
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------
if {[info exists ::env(QUAVEL_SIGNOFF_CORNER)] && [info commands read_db] ne ""} {
    flow::signoff_timing $::env(QUAVEL_SIGNOFF_CORNER)
} elseif {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
}
