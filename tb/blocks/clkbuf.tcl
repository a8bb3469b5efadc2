# ============================================================================
# clkbuf.tcl : output buffer trim and duty detector bench
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]

# ---------------------------------------------------------------------------
# Buffers driven like the ring, one source pair each
# ---------------------------------------------------------------------------
proc trim_sources {tag code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vt${tag}_$bit t${tag}_$bit 0 $level"
    }
    return [join $lines \n]
}

proc buffer_deck {name frequency vctl codes} {
    set period [expr {1.0 / $frequency}]
    set edge   [expr {0.25 * $period}]
    set width  [expr {0.5 * $period - $edge}]
    set cycles 14
    set body [list \
        ".param vctl=$vctl" \
        "vdd vdd 0 {vdd}" \
        "vsp sp 0 pulse({vctl} {vdd} 0 $edge $edge $width $period)" \
        "vsn sn 0 pulse({vdd} {vctl} 0 $edge $edge $width $period)"]
    set outputs {}
    foreach code $codes {
        set tag c$code
        lappend outputs v(out$tag)
        lappend body \
            "rp$tag sp inp$tag 1k" \
            "rn$tag sn inn$tag 1k" \
            [trim_sources $tag $code] \
            "vs$tag vdd$tag 0 {vdd}" \
            "X$tag inp$tag inn$tag [join [lmap bit {0 1 2 3 4} {string cat t${tag}_$bit}]] out$tag vdd$tag 0 clkbuf" \
            "Xload$tag 0 vdd out$tag y$tag INVx8_ASAP7_75t_R" \
            "cr$tag out$tag 0 15f"
    }
    set start [expr {($cycles - 4) * $period}]
    set stop  [expr {$cycles * $period}]
    lappend body ".option method=trap" ".tran 0.2p $stop" ".control" "run" \
        "linearize" \
        "wrdata $name.dat v(sp) [join $outputs]"
    foreach code $codes {
        set tag c$code
        lappend body \
            "meas tran i$tag avg i(vs$tag) from=$start to=$stop" \
            "let power$tag = -1e3*i$tag*$::vdd" \
            "print power$tag"
    }
    lappend body ".endc"
    bench::write_deck $name.cir "clkbuf trim at [expr {$frequency / 1e9}] GHz" {} [join $body \n]
    return $name.cir
}

# Duty and delay over the last four input cycles; a stopped output reads as
# an empty duty, so the bench counts it instead of failing on a measure
proc buffer_result {name frequency codes log} {
    set period [expr {1.0 / $frequency}]
    set columns [bench::read_wrdata $name.dat [expr {[llength $codes] + 1}]]
    set time [lindex $columns 0]
    set half [expr {$::vdd / 2.0}]
    set start [expr {[lindex $time end] - 4 * $period}]
    set inputs {}
    foreach edge [measure::crossings $time [lindex $columns 1] [expr {($::vctl_run + $::vdd) / 2.0}] rise] {
        if {$edge >= $start} { lappend inputs $edge }
    }
    set result {}
    foreach code $codes column [lrange $columns 2 end] {
        set rises {}
        set falls {}
        foreach edge [measure::crossings $time $column $half rise] { if {$edge >= $start} { lappend rises $edge } }
        foreach edge [measure::crossings $time $column $half fall] { if {$edge >= $start} { lappend falls $edge } }
        set duty {}
        set delay {}
        if {[llength $rises] >= 3 && [llength $falls] >= 2} {
            set highs {}
            foreach rise [lrange $rises 0 end-1] {
                foreach fall $falls { if {$fall > $rise} { lappend highs [expr {$fall - $rise}]; break } }
            }
            set span [expr {[lindex $rises end] - [lindex $rises 0]}]
            set mean [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]
            set duty [expr {100.0 * $mean * ([llength $rises] - 1) / $span}]
            set delay [expr {fmod([lindex $rises 0] - [lindex $inputs 0] + 2 * $period, $period) * 1e12}]
        }
        dict set result $code duty $duty
        dict set result $code delay $delay
        dict set result $code power [bench::log_value $log powerc$code]
    }
    return $result
}

# Every code in groups of eight decks side by side
proc buffer_run {name frequency vctl codes} {
    set ::vctl_run $vctl
    set decks {}
    set groups {}
    for {set first 0} {$first < [llength $codes]} {incr first 8} {
        set group [lrange $codes $first [expr {$first + 7}]]
        lappend groups $group
        lappend decks [buffer_deck ${name}_[lindex $group 0] $frequency $vctl $group]
    }
    set logs [bench::ngspice_pool $decks 3]
    set result {}
    foreach group $groups deck $decks log $logs {
        set result [dict merge $result [buffer_result [file rootname $deck] $frequency $group $log]]
    }
    return $result
}

# Stopped codes, range, largest step and steps against the code's direction
proc trim_summary {result} {
    set stopped 0
    set duties {}
    dict for {code values} $result {
        if {[dict get $values duty] eq {}} { incr stopped } else { lappend duties $code [dict get $values duty] }
    }
    set largest 0.0
    set reversed 0
    set previous {}
    foreach {code duty} $duties {
        if {$previous ne {}} {
            set step [expr {$duty - $previous}]
            if {$step <= 0} { incr reversed }
            set largest [expr {max($largest, abs($step))}]
        }
        set previous $duty
    }
    set values [lmap {code duty} $duties {set duty}]
    if {$values eq {}} { return [list $stopped {} {} {} $reversed] }
    return [list $stopped [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $largest $reversed]
}

# ---------------------------------------------------------------------------
# Input capacitance at the balanced operating point
# ---------------------------------------------------------------------------
proc input_cap {vctl} {
    set body [join [list \
        "vdd vdd 0 {vdd}" \
        "vsp inp 0 dc {($vctl+vdd)/2} ac 1" \
        "vsn inn 0 dc {($vctl+vdd)/2}" \
        [trim_sources a 16] \
        "Xa inp inn ta_0 ta_1 ta_2 ta_3 ta_4 out vdd 0 clkbuf" \
        "Xload 0 vdd out y INVx8_ASAP7_75t_R" \
        "cr out 0 15f" \
        ".control" \
        "ac lin 1 1e9 1e9" \
        "let cin = -1e15*imag(i(vsp))/(2*pi*1e9)" \
        "print cin" \
        ".endc"] \n]
    bench::write_deck cin.cir "clkbuf input capacitance" {} $body
    return [bench::log_value [bench::ngspice cin.cir] cin]
}

# ---------------------------------------------------------------------------
# Detector: 52% and 48% clocks through kit buffers, chop low and high
# ---------------------------------------------------------------------------
# The run starts from uic, so the comparator inputs start where the chop
# switches connect them. Left at zero, they would share their charge with
# the average.
proc detector_start {instance select average reference chop} {
    lassign [expr {$chop ? [list $reference $average] : [list $average $reference]}] plus minus
    set nodes {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend nodes [format "v(%s.m%d)=%s" $instance $phase [expr {$phase == $select ? $average : 0}]]
    }
    return [format ".ic %s v(%s.avg)=%s v(%s.ref)=%s v(%s.cp)=%s v(%s.cn)=%s" [join $nodes] \
        $instance $average $instance $reference $instance $plus $instance $minus]
}

proc detector_run {} {
    set period [expr {1.0 / 4.5e9}]
    set edge   15e-12
    set stop   12e-9
    set body [list \
        "vdd vdd 0 {vdd}" \
        "vclk clkraw 0 pulse(0 {vdd} 1n $edge $edge [expr {2e-9 - $edge}] 4n)" \
        "Xclk 0 vdd clkraw clk BUFx4_ASAP7_75t_R"]
    set cases {{high 52 5 0} {highc 52 5 1} {low 48 2 0} {lowc 48 2 1}}
    foreach case $cases {
        lassign $case tag duty select chop
        set width [expr {$duty / 100.0 * $period - $edge}]
        set phases {}
        for {set index 0} {$index < 8} {incr index} {
            lappend phases [expr {$index == $select ? "ph$tag" : "0"}]
        }
        set bits [lmap bit {0 1 2} {expr {($select >> $bit) & 1 ? "vdd" : "0"}}]
        lappend body \
            "v$tag raw$tag 0 pulse(0 {vdd} 0 $edge $edge $width $period)" \
            "Xb$tag 0 vdd raw$tag ph$tag BUFx4_ASAP7_75t_R" \
            "cph$tag ph$tag 0 15f" \
            "Xd$tag [join $phases] [join $bits] [expr {$chop ? "vdd" : "0"}] clk dout$tag vdd 0 duty_det" \
            [detector_start Xd$tag $select [expr {$duty / 100.0 * $::vdd}] [expr {$::vdd / 2}] $chop]
    }
    lappend body ".option method=trap" ".tran 0.5p $stop uic" ".control" "run"
    foreach case $cases {
        set tag [lindex $case 0]
        lappend body \
            "meas tran vin$tag avg v(ph$tag) from=7n to=[expr {7e-9 + 18 * $period}]" \
            "meas tran avg$tag avg v(Xd$tag.avg) from=7n to=11n" \
            "meas tran ref$tag avg v(Xd$tag.ref) from=7n to=11n" \
            "meas tran d1$tag find v(dout$tag) at=6.5n" \
            "meas tran d2$tag find v(dout$tag) at=10.5n" \
            "let in$tag = 100*vin$tag/$::vdd" \
            "let avgpct$tag = 100*(avg$tag-ref$tag)/$::vdd + 50" \
            "print in$tag avgpct$tag d1$tag d2$tag"
    }
    lappend body ".endc"
    bench::write_deck det.cir "duty detector decisions" {} [join $body \n]
    set log [bench::ngspice det.cir]
    set result {}
    foreach case $cases {
        set tag [lindex $case 0]
        foreach key {in avgpct d1 d2} { dict set result $tag $key [bench::log_value $log $key$tag] }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set ::vdd [bench::corner vdd]

    # Both ends of the window: the fast end at 4.5 GHz, and the slow end,
    # where the swing is smallest, at 3.0 GHz
    set codes {}
    for {set code 0} {$code < 32} {incr code} { lappend codes $code }
    set fast [buffer_run fast 4.5e9 0.30 $codes]
    set slow [buffer_run slow 3.0e9 [expr {$::vdd - 0.15}] $codes]
    set cin  [input_cap 0.35]
    set det  [detector_run]

    foreach {label result} [list {} $fast _3g $slow] {
        lassign [trim_summary $result] stopped low high step reversed
        bench::figure stopped_codes$label $stopped
        bench::figure reversed_steps$label $reversed
        if {$stopped == 0} {
            bench::figure duty_mid${label}_pct  [dict get $result 16 duty]
            bench::figure duty_min${label}_pct  $low
            bench::figure duty_max${label}_pct  $high
            bench::figure duty_step${label}_pct [expr {($high - $low) / 31.0}]
            bench::figure step_max${label}_pct  $step
            bench::figure delay${label}_ps      [dict get $result 16 delay]
        }
        set listing [lmap code $codes {
            set duty [dict get $result $code duty]
            expr {$duty eq {} ? "stop" : [format %.2f $duty]}
        }]
        puts "duty by code$label: $listing"
    }
    bench::figure power_mw     [dict get $fast 16 power]
    bench::figure input_cap_ff $cin

    set threshold [expr {$::vdd / 2}]
    set ok(high) 1
    set ok(low) 1
    set error 0.0
    # dout inverts its sense with chop
    foreach tag {high highc low lowc} {
        set want [expr {[string match high* $tag] != [string match *c $tag]}]
        foreach key {d1 d2} {
            if {([dict get $det $tag $key] > $threshold) != $want} { set ok([string trimright $tag c]) 0 }
        }
        set error [expr {max($error, abs([dict get $det $tag avgpct] - [dict get $det $tag in]))}]
    }
    bench::figure det_high_ok    $ok(high)
    bench::figure det_low_ok     $ok(low)
    bench::figure det_offset_pct $error
}
