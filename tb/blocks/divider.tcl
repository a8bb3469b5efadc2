# ============================================================================
# divider.tcl : feedback divider chain, d2s to div_m
# ============================================================================

source [file join [pwd] scripts bench.tcl]

namespace eval divider {
    variable reach_ghz  {3.0 4.5 5.5 6.5 7.5 8.5}
    variable ratios     {6 7 8 9}
    variable periods    4
    variable settle     1
    variable source_ohm 1k
}

# ---------------------------------------------------------------------------
# Deck: ring-like source, one chain for each ratio
# ---------------------------------------------------------------------------
# The source is a trapezoid between vctl and vdd with 25% edges, and its
# complement, each through the source resistance. All four chains hang on the
# same two nodes, as the divider d2s and its three dummies do on the ring.
# Every supply ramps up from zero and the run starts from zero (uic), because
# the dynamic nodes of div2 leave no DC operating point.
proc divider::deck {file freq_ghz vctl ratios} {
    variable periods
    variable settle
    variable source_ohm
    set period [expr {1e-9 / $freq_ghz}]
    set edge   [expr {0.25 * $period}]
    set cycles [expr {2 * [tcl::mathfunc::max {*}$ratios] * ($periods + $settle + 1)}]
    set stop   [expr {$cycles * $period}]
    set step   [expr {min(1e-12, $period / 100.0)}]
    set body [list \
        ".param vctl=$vctl" \
        ".option method=trap" \
        "Vlogic logic 0 PWL(0 0 100p {vdd})" \
        "Vring_p ring_p 0 PULSE({vctl} {vdd} 0 $edge $edge $edge $period)" \
        "Vring_n ring_n 0 PULSE({vdd} {vctl} 0 $edge $edge $edge $period)" \
        "Rring_p ring_p inp $source_ohm" \
        "Rring_n ring_n inn $source_ohm"]
    set vectors {v(ring_p,ring_n) v(inp,inn)}
    foreach ratio $ratios {
        set code [expr {$ratio - 6}]
        set msel0 [expr {($code & 1) ? "logic" : "0"}]
        set msel1 [expr {($code & 2) ? "logic" : "0"}]
        lappend body \
            "Vchain$ratio supply$ratio 0 PWL(0 0 100p {vdd})" \
            "Xd2s$ratio inp inn clk$ratio logic supply$ratio 0 d2s" \
            "Xdiv2_$ratio clk$ratio half$ratio halfb$ratio supply$ratio 0 div2" \
            "Xdivm$ratio half$ratio $msel0 $msel1 div$ratio supply$ratio 0 div_m" \
            "Xpfd$ratio 0 logic div$ratio pfd$ratio BUFx4_ASAP7_75t_R"
        lappend vectors v(clk$ratio) v(half$ratio) v(div$ratio) i(Vchain$ratio)
    }
    lappend body \
        ".tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $step] uic" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "run" \
        "wrdata [file rootname $file].dat [join $vectors { }]" \
        ".endc"
    bench::write_deck $file "divider chain at $freq_ghz GHz, vctl $vctl V" {} [join $body \n]
    return [expr {[llength $vectors]}]
}

# ---------------------------------------------------------------------------
# Waveform edges
# ---------------------------------------------------------------------------
proc divider::rising {time wave level} {
    set edges {}
    set previous [lindex $wave 0]
    set before [lindex $time 0]
    foreach now $time value $wave {
        if {$previous < $level && $value >= $level} {
            lappend edges [expr {$before + ($now - $before) * ($level - $previous) / ($value - $previous)}]
        }
        set previous $value
        set before $now
    }
    return $edges
}

proc divider::count_between {edges start stop} {
    set count 0
    foreach edge $edges {
        if {$edge > $start && $edge <= $stop} { incr count }
    }
    return $count
}

proc divider::last_before {edges moment} {
    set found {}
    foreach edge $edges {
        if {$edge >= $moment} break
        set found $edge
    }
    if {$found eq {}} { error "divider: no edge before [format %.4g $moment] s" }
    return $found
}

# ---------------------------------------------------------------------------
# One run: division check for every ratio, delay and power
# ---------------------------------------------------------------------------
# A ratio passes when, after the settling cycles, every one of the first
# $periods output periods holds exactly 2M source cycles and the d2s output
# toggled once for each source cycle.
proc divider::run {name freq_ghz vctl ratios} {
    variable periods
    variable settle
    set count [deck $name.cir $freq_ghz $vctl $ratios]
    bench::ngspice $name.cir
    set columns [bench::read_wrdata $name.dat $count]
    set time [lindex $columns 0]
    set vdd [bench::corner vdd]
    set half [expr {$vdd / 2.0}]
    set source [rising $time [lindex $columns 1] 0.0]
    set input  [rising $time [lindex $columns 2] 0.0]
    set period [expr {1e-9 / $freq_ghz}]
    set result [dict create]
    set column 3
    foreach ratio $ratios {
        set clk  [rising $time [lindex $columns $column] $half]
        set q    [rising $time [lindex $columns [expr {$column + 1}]] $half]
        set div  [rising $time [lindex $columns [expr {$column + 2}]] $half]
        set current [lindex $columns [expr {$column + 3}]]
        incr column 4
        set start [expr {$settle * 2 * $ratio * $period}]
        set counted {}
        foreach edge $div {
            if {$edge > $start} { lappend counted $edge }
        }
        set ok [expr {[llength $counted] >= $periods + 1}]
        set toggles 1
        if {$ok} {
            for {set index 0} {$index < $periods} {incr index} {
                set from [lindex $counted $index]
                set to   [lindex $counted [expr {$index + 1}]]
                if {[count_between $source $from $to] != 2 * $ratio} { set ok 0 }
                if {[count_between $clk $from $to] != 2 * $ratio} { set toggles 0 }
            }
        } else {
            set from $start
            set to [lindex $time end]
            set expected [count_between $source $from $to]
            set toggles [expr {$expected > 0 && abs([count_between $clk $from $to] - $expected) <= 1}]
        }
        dict set result $ratio ok $ok
        dict set result $ratio toggles $toggles
        if {!$ok} continue

        # Delay, stage by stage, each shorter than its own input period
        set total 0.0
        for {set index 1} {$index <= $periods} {incr index} {
            set out_edge [lindex $counted $index]
            set q_edge   [last_before $q $out_edge]
            set clk_edge [last_before $clk $q_edge]
            set in_edge  [last_before $input $clk_edge]
            set total [expr {$total + $out_edge - $in_edge}]
        }
        dict set result $ratio delay_ps [expr {1e12 * $total / $periods}]

        # Supply energy over the counted output periods
        set from [lindex $counted 0]
        set to   [lindex $counted $periods]
        set charge 0.0
        set previous_time {}
        foreach now $time value $current {
            if {$now >= $from && $now <= $to && $previous_time ne {}} {
                set charge [expr {$charge + 0.5 * ($value + $previous_value) * ($now - $previous_time)}]
            }
            set previous_time $now
            set previous_value $value
        }
        dict set result $ratio power_mw [expr {1e3 * $vdd * abs($charge) / ($to - $from)}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Input capacitance of one d2s input, mid-window bias
# ---------------------------------------------------------------------------
proc divider::input_cap {name vctl} {
    set body [list \
        ".param vctl=$vctl" \
        "Vlogic logic 0 {vdd}" \
        "Vin drive 0 DC {(vctl + vdd) / 2} AC 1" \
        "Vsense drive inp 0" \
        "Vref inn 0 {(vctl + vdd) / 2}" \
        "Xd2s inp inn clk logic logic 0 d2s" \
        ".ac lin 1 1e9 1e9" \
        ".control" \
        "run" \
        "let cin = imag(i(Vsense)) / (2 * pi * 1e9)" \
        "print cin" \
        ".endc"]
    bench::write_deck $name.cir "d2s input capacitance" {} [join $body \n]
    return [expr {abs([bench::log_value [bench::ngspice $name.cir] cin])}]
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set vdd [bench::corner vdd]

    # Reach with the largest ring swing, from the top of the list down
    set reach 0.0
    set top {}
    foreach freq [lreverse $divider::reach_ghz] {
        set result [divider::run reach_[string map {. p} $freq] $freq 0.10 $divider::ratios]
        if {$top eq {}} { set top $result }
        set every 1
        foreach ratio $divider::ratios {
            if {![dict get $result $ratio ok]} { set every 0 }
        }
        if {$every} {
            set reach $freq
            break
        }
    }
    foreach ratio $divider::ratios {
        bench::figure divider_ok_m$ratio [dict get $top $ratio ok]
    }
    bench::figure reach_ghz $reach

    # Smallest swing, vctl at the pump's upper limit
    set result [divider::run slow 2.5 [expr {$vdd - 0.05}] 6]
    bench::figure d2s_slow_ok [expr {[dict get $result 6 toggles] && [dict get $result 6 ok]}]

    # Top ratio in the middle of the control window
    set result [divider::run lock 4.5 [expr {(0.30 + $vdd - 0.15) / 2.0}] 9]
    if {![dict get $result 9 ok]} { error "divider: the chain does not divide by 18 at 4.5 GHz" }
    bench::figure chain_delay_ps [dict get $result 9 delay_ps] %.1f
    bench::figure power_mw [dict get $result 9 power_mw] %.4f
    bench::figure d2s_cin_ff [expr {1e15 * [divider::input_cap cin [expr {(0.30 + $vdd - 0.15) / 2.0}]]}] %.3f
}
