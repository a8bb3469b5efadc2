# ============================================================================
# power.tcl : supply power of the analog core in lock at 4.5 GHz
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts noise.tcl]
source [file join [pwd] scripts vco_measure.tcl]
source [file join [pwd] scripts loopparts.tcl]
source [file join [pwd] scripts corerun.tcl]
source [file join [pwd] scripts power_measure.tcl]
source [file join [pwd] scripts start.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set ratio         18
set settle_cycles 2
set power_cycles  2
set balance_pct   0.5
set frequency_pct 1.0

# Supplies of the split core by block. pll_ctrl is digital and not in the
# transistor netlist, so no group holds it.
set groups {
    ring     {xosc.xring}
    buffers  {xosc.xbuf*}
    d2s      {xosc.xd2s*}
    divider  {xosc.xdiv2 xosc.xdummy* xosc.xdivm}
    pump     {xcp}
    detector {xpfd}
    bias     {xbias}
    hold     {xhold}
    duty     {xduty}
}

# ---------------------------------------------------------------------------
# Ring fit with every load it has in the core
# ---------------------------------------------------------------------------
proc ring_at {band vctl} {
    global ratio
    set target [expr {$ratio * $corerun::fref}]
    return [lindex [loopparts::ring_frequencies [list [list $band $vctl [loopparts::run_length $target] $target]]] 0]
}

proc mid_window {band} {
    return [ring_at $band [lindex [loopparts::window] 2]]
}

# Lock point in the searched band from the mid-window point and one window
# end, refined by a run there
proc fit_lock {band f_middle target} {
    lassign [loopparts::window] low high middle
    set end [expr {$f_middle < $target ? $low : $high}]
    set curve [list [list $middle $f_middle] [list $end [ring_at $band $end]]]
    return [dict get [lindex [loopparts::ring_locks [list [list $band $curve $target]]] 0] vlock]
}

# ---------------------------------------------------------------------------
# Core with a sense source on each block's supply
# ---------------------------------------------------------------------------
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc split_levels {} {
    set includes {}
    set supplies {}
    foreach {name prefix} {pll_osc xosc. pll_core {}} {
        set original [read_text [bench::level $name]]
        lassign [power::split_supplies $original $name] copy split
        power::check_wiring $original $copy $name
        loopparts::write_text [file join [pwd] $name.sensed.spice] $copy
        lappend includes ".include [file join [pwd] $name.sensed.spice]"
        foreach instance [dict get $split $name] { lappend supplies $prefix$instance }
    }
    # xosc is read through its own parts
    set supplies [lsearch -all -inline -exact -not $supplies xosc]
    return [list [join $includes \n] $supplies]
}

proc sense_vector {supply} {
    set parts [split $supply .]
    return "i(v.[join [concat xcore [lrange $parts 0 end-1] vsup_[lindex $parts end]] .])"
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set vdd [bench::corner vdd]
    set half [expr {$vdd / 2.0}]
    set target [expr {$ratio * $corerun::fref}]

    # Band the search keeps and the lock point in it
    lassign [power::search_band $target mid_window] band probed
    if {[dict exists $probed $band]} {
        set f_middle [dict get $probed $band]
    } else {
        set f_middle [mid_window $band]
    }
    set vlock [fit_lock $band $f_middle $target]

    # Core started in lock with the product's pump code, the PHY's loads on
    # every phase and a kit buffer on the reference. Neither the loads nor
    # the reference buffer sit behind the core's own sense source.
    set code [dict get [loopparts::pump_codes [file join $bench::root rtl pump_codes.svh]] $ratio]
    lassign [split_levels] includes supplies
    set vectors [list v(ref) v(div) v(ph0) v(xcore.vctl) i(vcore)]
    foreach supply $supplies { lappend vectors [sense_vector $supply] }
    set setup [dict create code $code ratio $ratio title "power run" \
        levels {vco_ring} supply vddcore vectors $vectors \
        extra "$includes\nVcore vdd vddcore 0"]
    set pulses [corerun::lock_pulses $setup $band $vlock $settle_cycles [expr {$power_cycles + 1}] 0.0]
    corerun::run_core power $setup $band $vlock $pulses

    # Window of whole reference cycles at the end of the run
    set columns [bench::read_wrdata power.dat [llength $vectors]]
    set time [lindex $columns 0]
    lassign [lrange $columns 1 5] ref div ph0 vctl total
    set ref_edges [measure::crossings $time $ref $half rise]
    lassign [power::window $ref_edges $settle_cycles $power_cycles] start stop
    set edges [lrange $ref_edges end-$power_cycles end]

    lassign [power::window_frequency [measure::crossings $time $ph0 $half rise] $start $stop] frequency count
    power::check_frequency $frequency $target $frequency_pct

    # Total and shares over the window
    set power_mw [power::supply_mw $time $total $start $stop $vdd]
    set per_cycle [power::cycle_mw $time $total $edges $vdd]
    set blocks [dict create]
    foreach supply $supplies current [lrange $columns 6 end] {
        dict set blocks $supply [power::supply_mw $time $current $start $stop $vdd]
    }
    set shares [power::shares $groups $blocks]
    set gap [power::balance_pct $power_mw $shares $balance_pct]

    set errors [measure::phase_errors $edges [measure::crossings $time $div $half rise]]
    set drift [expr {[loopparts::value_at $time $vctl $stop] - [loopparts::value_at $time $vctl $start]}]

    # Figures
    bench::figure power_mw $power_mw
    dict for {group value} $shares { bench::figure ${group}_mw $value }
    bench::figure share_gap_pct $gap
    bench::figure cycle_spread_pct [power::spread_pct $per_cycle $power_mw]
    bench::figure f_out_ghz [expr {$frequency / 1e9}]
    bench::figure ph0_edges $count %d
    bench::figure cycles $power_cycles %d
    bench::figure band $band %d
    bench::figure vctl_lock_v $vlock
    bench::figure pump_code $code %d
    bench::figure vctl_drift_mv [expr {$drift * 1e3}]
    bench::figure phase_error_first_ps [expr {[lindex $errors 0] * 1e12}]
    bench::figure phase_error_last_ps [expr {[lindex $errors end] * 1e12}]
}
