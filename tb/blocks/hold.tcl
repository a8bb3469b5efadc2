# ============================================================================
# hold.tcl : vctl hold levels, settling and off leakage
# ============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. scripts bench.tcl]

namespace eval hold {
    variable band_v     0.005
    variable powerup_ns 120
    variable dwell_ns   60
    variable tail_ns    4
    # level held in each dwell after power-up, with its select code
    variable steps      {{fast 1 0} {mid 0 0} {slow 0 1} {mid 0 0}}
}

# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
proc hold::check_columns {times values references} {
    if {[llength $times] < 2} { error "hold: waveform has fewer than two samples" }
    if {[llength $values] != [llength $times] || [llength $references] != [llength $times]} {
        error "hold: waveform columns differ in length"
    }
    foreach list [list $times $values $references] {
        foreach value $list {
            if {![bench::is_number $value]} { error "hold: '$value' is not a number" }
        }
    }
}

# Time from start until the error last leaves the band, interpolated at the
# crossing; an error still outside the band at stop is a failure
proc hold::settle_time {times values references start stop band} {
    check_columns $times $values $references
    set last_out {}
    set after {}
    set inside 0
    foreach time $times value $values reference $references {
        if {$time < $start} continue
        if {$time > $stop} break
        incr inside
        set error [expr {abs($value - $reference)}]
        if {$error > $band} {
            set last_out [list $time $error]
            set after {}
        } elseif {$last_out ne {} && $after eq {}} {
            set after [list $time $error]
        }
    }
    if {$inside < 2} { error "hold: no samples between [format %.4g $start] and [format %.4g $stop] s" }
    if {$last_out eq {}} { return 0.0 }
    if {$after eq {}} {
        error "hold: error still above [format %.4g $band] V at [format %.4g $stop] s"
    }
    lassign $last_out time_out error_out
    lassign $after time_in error_in
    set crossing [expr {$time_out + ($time_in - $time_out) * ($error_out - $band) / ($error_out - $error_in)}]
    return [expr {$crossing - $start}]
}

# Mean of value less reference over a window
proc hold::mean_error {times values references start stop} {
    check_columns $times $values $references
    set sum 0.0
    set count 0
    foreach time $times value $values reference $references {
        if {$time < $start || $time > $stop} continue
        set sum [expr {$sum + $value - $reference}]
        incr count
    }
    if {$count == 0} { error "hold: no samples between [format %.4g $start] and [format %.4g $stop] s" }
    return [expr {$sum / $count}]
}

# Index of the entry with the largest magnitude
proc hold::worst_index {values} {
    if {$values eq {}} { error "hold: no values to compare" }
    set found 0
    set index 0
    foreach value $values {
        if {![bench::is_number $value]} { error "hold: '$value' is not a number" }
        if {abs($value) > abs([lindex $values $found])} { set found $index }
        incr index
    }
    return $found
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# Logic inputs come through kit buffers, and the bias block carries the pump
# and ring reference loads as those blocks present them.
proc hold::common {} {
    return [join [list \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=60n nfin=12" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        "Xbuf_en 0 vdd en_in en BUFx4_ASAP7_75t_R" \
        "Xbuf_hold 0 vdd hold_in hold BUFx4_ASAP7_75t_R" \
        "Xbuf_sel0 0 vdd sel0_in sel0 BUFx4_ASAP7_75t_R" \
        "Xbuf_sel1 0 vdd sel1_in sel1 BUFx4_ASAP7_75t_R" \
        "Xhold hold sel0 sel1 vmid vctl vdd 0 vhold"] \n]
}

proc hold::select_pwl {bit} {
    variable powerup_ns
    variable dwell_ns
    variable steps
    set level 0
    set points [list 0 0]
    set time $powerup_ns
    foreach step $steps {
        set next [lindex $step [expr {$bit + 1}]]
        if {$next != $level} {
            set value [expr {$next ? "{vdd}" : "0"}]
            set before [expr {$level ? "{vdd}" : "0"}]
            lappend points ${time}n $before [format %.3fn [expr {$time + 0.05}]] $value
            set level $next
        }
        incr time $dwell_ns
    }
    return "PWL([join $points { }])"
}

# Supply, enable and hold rise together with every node at zero, so the
# power-up settling includes the bias start and the empty filter
proc hold::transient_deck {file} {
    variable powerup_ns
    variable dwell_ns
    variable steps
    set stop [expr {$powerup_ns + [llength $steps] * $dwell_ns}]
    set body [list \
        "Vdd vdd 0 PWL(0 0 1n {vdd})" \
        "Ven en_in 0 PWL(0 0 1n {vdd})" \
        "Vhold hold_in 0 PWL(0 0 1n {vdd})" \
        "Vsel0 sel0_in 0 [select_pwl 0]" \
        "Vsel1 sel1_in 0 [select_pwl 1]" \
        [common] \
        "Xlpf vctl 0 lpf" \
        "* a maximum step above 5 ps ends some runs with a time step too small" \
        ".option method=trap rshunt=1e9" \
        ".tran 1p ${stop}n 0 5p uic" \
        ".control" \
        "run" \
        "wrdata [file rootname $file].dat v(vctl) v(vmid) v(xhold.fast) v(xhold.slow)" \
        ".endc"]
    bench::write_deck $file "vhold levels and settling from power-up" {} [join $body \n]
    return 4
}

proc hold::leakage_deck {file} {
    set vdd [bench::corner vdd]
    set top [format %.3f [expr {$vdd - 0.15}]]
    set body [list \
        "Vdd vdd 0 {vdd}" \
        "Ven en_in 0 {vdd}" \
        "Vhold hold_in 0 0" \
        "Vsel0 sel0_in 0 0" \
        "Vsel1 sel1_in 0 0" \
        [common] \
        "Vforce vctl 0 0.3" \
        ".dc Vforce 0.30 $top 0.005" \
        ".control" \
        "run" \
        "let into_vctl = i(vforce)" \
        "wrdata [file rootname $file].dat into_vctl" \
        ".endc"]
    bench::write_deck $file "vhold off leakage into vctl across the window" {} [join $body \n]
    return 1
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
proc hold::main {} {
    variable band_v
    variable powerup_ns
    variable dwell_ns
    variable tail_ns
    variable steps
    bench::setup

    set count [transient_deck levels.cir]
    bench::ngspice levels.cir
    lassign [bench::read_wrdata levels.dat $count] times vctl vmid fast slow
    set references [dict create mid $vmid fast $fast slow $slow]

    # Power-up to vmid
    set end [expr {$powerup_ns * 1e-9}]
    bench::figure settle_powerup_ns [expr {1e9 * [settle_time $times $vctl $vmid 0.0 $end $band_v]}] %.2f
    set errors [dict create mid [list [mean_error $times $vctl $vmid [expr {$end - $tail_ns * 1e-9}] $end]]]

    # Level steps, one dwell each
    set settles {}
    set start $end
    foreach step $steps {
        set level [lindex $step 0]
        set stop [expr {$start + $dwell_ns * 1e-9}]
        set reference [dict get $references $level]
        lappend settles [settle_time $times $vctl $reference $start $stop $band_v]
        dict lappend errors $level [mean_error $times $vctl $reference [expr {$stop - $tail_ns * 1e-9}] $stop]
        set start $stop
    }
    set index 0
    foreach step $steps settle $settles {
        bench::figure settle_step[incr index]_[lindex $step 0]_ns [expr {1e9 * $settle}] %.2f
    }
    bench::figure settle_step_ns [expr {1e9 * [tcl::mathfunc::max {*}$settles]}] %.2f
    foreach level {mid fast slow} {
        set values [dict get $errors $level]
        bench::figure error_${level}_mv [expr {1e3 * [lindex $values [worst_index $values]]}] %.2f
    }
    bench::figure vmid_v [lindex $vmid end] %.4f
    bench::figure level_fast_v [lindex $fast end] %.4f
    bench::figure level_slow_v [lindex $slow end] %.4f

    # Off leakage, positive into vctl
    set count [leakage_deck leakage.cir]
    bench::ngspice leakage.cir
    lassign [bench::read_wrdata leakage.dat $count] volts currents
    set handle [open leakage.csv w]
    puts $handle "vctl_v,into_vctl_na"
    foreach volt $volts current $currents {
        puts $handle [format "%.3f,%.4f" $volt [expr {1e9 * $current}]]
    }
    close $handle
    set worst [worst_index $currents]
    bench::figure leakage_na [expr {1e9 * abs([lindex $currents $worst])}] %.3f
    bench::figure leakage_at_v [lindex $volts $worst] %.3f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main { hold::main }
}
