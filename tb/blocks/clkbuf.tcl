# ============================================================================
# clkbuf.tcl : output buffer trim and duty detector bench
# ============================================================================

source [file join [pwd] scripts bench.tcl]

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

proc buffer_deck {file frequency vctl codes} {
    set period [expr {1.0 / $frequency}]
    set edge   [expr {0.25 * $period}]
    set width  [expr {0.5 * $period - $edge}]
    set cycles 14
    set body [list \
        ".param vctl=$vctl" \
        "vdd vdd 0 {vdd}" \
        "vsp sp 0 pulse({vctl} {vdd} 0 $edge $edge $width $period)" \
        "vsn sn 0 pulse({vdd} {vctl} 0 $edge $edge $width $period)"]
    foreach code $codes {
        set tag c$code
        lappend body \
            "rp$tag sp inp$tag 1k" \
            "rn$tag sn inn$tag 1k" \
            [trim_sources $tag $code] \
            "vs$tag vdd$tag 0 {vdd}" \
            "X$tag inp$tag inn$tag [join [lmap bit {0 1 2 3 4} {string cat t${tag}_$bit}]] out$tag vdd$tag 0 clkbuf" \
            "Xload$tag 0 vdd out$tag y$tag INVx8_ASAP7_75t_R" \
            "cr$tag out$tag 0 15f"
    }
    lappend body ".option method=trap" ".tran 0.2p [expr {$cycles * $period}]" ".control" "run"
    set start [expr {($cycles - 4) * $period}]
    set stop  [expr {($cycles - 1) * $period}]
    foreach code $codes {
        set tag c$code
        lappend body \
            "meas tran r1$tag when v(out$tag)=\{vdd/2\} rise=1 td=$start" \
            "meas tran f1$tag when v(out$tag)=\{vdd/2\} fall=1 td=$start" \
            "meas tran f2$tag when v(out$tag)=\{vdd/2\} fall=2 td=$start" \
            "meas tran r2$tag when v(out$tag)=\{vdd/2\} rise=2 td=$start" \
            "meas tran x$tag when v(inp$tag)=v(inn$tag) rise=1 td=$start" \
            "meas tran i$tag avg i(vs$tag) from=$start to=$stop" \
            "let high$tag = f1$tag-r1$tag" \
            "if high$tag < 0" "let high$tag = f2$tag-r1$tag" "end" \
            "let duty$tag = 100*high$tag/(r2$tag-r1$tag)" \
            "let delay$tag = r1$tag-x$tag" \
            "if delay$tag < 0" "let delay$tag = delay$tag+$period" "end" \
            "let delay$tag = 1e12*delay$tag" \
            "let power$tag = -1e3*i$tag*$::vdd" \
            "print duty$tag delay$tag power$tag"
    }
    lappend body ".endc"
    bench::write_deck $file "clkbuf trim at [expr {$frequency / 1e9}] GHz" {} [join $body \n]
}

proc buffer_run {name frequency vctl codes} {
    buffer_deck $name.cir $frequency $vctl $codes
    set log [bench::ngspice $name.cir]
    set result {}
    foreach code $codes {
        foreach key {duty delay power} {
            dict set result $code $key [bench::log_value $log ${key}c$code]
        }
    }
    return $result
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
proc detector_run {} {
    set period [expr {1.0 / 4.5e9}]
    set edge   15e-12
    set stop   26e-9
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
            ".ic v(Xd$tag.f1)=[expr {$duty / 100.0 * $::vdd}] v(Xd$tag.avg)=[expr {$duty / 100.0 * $::vdd}] v(Xd$tag.ref)=[expr {$::vdd / 2}]"
    }
    lappend body ".option method=trap" ".tran 0.5p $stop uic" ".control" "run"
    foreach case $cases {
        set tag [lindex $case 0]
        lappend body \
            "meas tran vin$tag avg v(ph$tag) from=21n to=[expr {21e-9 + 18 * $period}]" \
            "meas tran avg$tag avg v(Xd$tag.avg) from=21n to=25n" \
            "meas tran ref$tag avg v(Xd$tag.ref) from=21n to=25n" \
            "meas tran d1$tag find v(dout$tag) at=20.5n" \
            "meas tran d2$tag find v(dout$tag) at=24.5n" \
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

    set fast [buffer_run fast 4.5e9 0.35 {0 16 31}]
    # Codes below about 8 stop the output at the smallest swing, so the slow run stays inside them
    set slow [buffer_run slow 3.0e9 0.55 {8 16 24}]
    set cin  [input_cap 0.35]
    set det  [detector_run]

    set low  [dict get $fast 0 duty]
    set high [dict get $fast 31 duty]
    bench::figure duty_mid_pct  [dict get $fast 16 duty]
    bench::figure duty_step_pct [expr {($high - $low) / 31.0}]
    bench::figure duty_min_pct  $low
    bench::figure duty_max_pct  $high
    bench::figure delay_ps      [dict get $fast 16 delay]
    bench::figure power_mw      [dict get $fast 16 power]
    bench::figure input_cap_ff  $cin
    bench::figure duty_mid_3g_pct  [dict get $slow 16 duty]
    bench::figure duty_step_3g_pct [expr {([dict get $slow 24 duty] - [dict get $slow 8 duty]) / 16.0}]
    bench::figure delay_3g_ps      [dict get $slow 16 delay]

    set threshold [expr {$::vdd / 2}]
    set ok(high) 1
    set ok(low) 1
    set error 0.0
    foreach tag {high highc low lowc} {
        set want [string match high* $tag]
        foreach key {d1 d2} {
            if {([dict get $det $tag $key] > $threshold) != $want} { set ok([string trimright $tag c]) 0 }
        }
        set error [expr {max($error, abs([dict get $det $tag avgpct] - [dict get $det $tag in]))}]
    }
    bench::figure det_high_ok    $ok(high)
    bench::figure det_low_ok     $ok(low)
    bench::figure det_offset_pct $error
}
