# ============================================================================
# pfdcp.tcl : detector, pump and bias figures
# ============================================================================

source [file join [pwd] scripts bench.tcl]

namespace eval pfdcp {
    variable period     4e-9
    variable edge       15e-12
    variable offsets_ps {-100 -30 -10 0 10 30 100}
    variable code       9
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Linear interpolation of column y at x in a monotonic sweep
proc pfdcp::interp {xs ys x} {
    set count [llength $xs]
    for {set index 1} {$index < $count} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            if {$x1 == $x0} { return $y0 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "pfdcp: $x lies outside the sweep"
}

# First voltage, walking from the start index in one direction, where the
# current drops below the given floor (empty if it never does)
proc pfdcp::limit {xs ys start step floor} {
    set count [llength $xs]
    for {set index $start} {$index >= 0 && $index < $count} {incr index $step} {
        set next [expr {$index + $step}]
        if {$next < 0 || $next >= $count} break
        set y0 [lindex $ys $index]
        set y1 [lindex $ys $next]
        if {$y1 < $floor} {
            set x0 [lindex $xs $index]
            set x1 [lindex $xs $next]
            return [expr {$x0 + ($x1 - $x0) * ($floor - $y0) / ($y1 - $y0)}]
        }
    }
    return {}
}

# Least-squares line through points, returns slope and intercept
proc pfdcp::fit {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Code bits as supply levels
proc pfdcp::code_sources {code} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vicp$bit icp$bit 0 $level"
    }
    return [join $lines \n]
}

# Bias block with its two loads, shared by both decks
proc pfdcp::bias_block {} {
    return {
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en iref_bias iref_vco vmid vdd 0 bias
viref iref_bias iref 0
vivco iref_vco vco_load 0
Nvco vco_load vco_load vdd vdd pmos_lvt l=60n nfin=24
}
}

# ---------------------------------------------------------------------------
# DC: pump current against out, up and dn held on in turn
# ---------------------------------------------------------------------------
proc pfdcp::dc_run {} {
    variable code
    set vdd [bench::corner vdd]
    set body "[bias_block]
[code_sources $code]
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 [expr {$vdd / 2}]
xcp up upb dn dnb icp0 icp1 icp2 icp3 iref en out vdd 0 cp
.option rshunt=1e9
.control
unset wr_vecnames
op
let iref_cp_a = -i(viref)
let iref_vco_a = -i(vivco)
let vmid_v = v(vmid)
print iref_cp_a
print iref_vco_a
print vmid_v
dc vout 0.05 $vdd 0.005
let isink = -i(vout)
wrdata pump_up.txt isink
alter vup dc=0
alter vupb dc=$vdd
alter vdn dc=$vdd
alter vdnb dc=0
dc vout 0.05 $vdd 0.005
let isource = i(vout)
wrdata pump_dn.txt isource
.endc
"
    bench::write_deck pump_dc.cir "pfdcp pump dc" {} $body
    set log [bench::ngspice pump_dc.cir]

    set iref_cp  [bench::log_value $log iref_cp_a]
    set iref_vco [bench::log_value $log iref_vco_a]
    set vmid     [bench::log_value $log vmid_v]
    set up [bench::read_wrdata pump_up.txt 1]
    set dn [bench::read_wrdata pump_dn.txt 1]
    return [list $iref_cp $iref_vco $vmid $up $dn]
}

# ---------------------------------------------------------------------------
# Transient: clocks through kit buffers, pump into the filter
# ---------------------------------------------------------------------------

# PWL points of a clock with the given rising-edge times
proc pfdcp::clock_pwl {rises} {
    variable period
    variable edge
    set high [bench::corner vdd]
    set points [list 0 0]
    foreach rise $rises {
        set fall [expr {$rise + $period / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $high
        lappend points [format %.6e $fall] $high [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points { }])"
}

proc pfdcp::tran_run {} {
    variable period
    variable offsets_ps
    variable code
    set vdd [bench::corner vdd]
    set mid [expr {(0.30 + $vdd - 0.15) / 2}]
    set gate_p [expr {$vdd - 0.27}]

    # The dynamic nodes of the detector and the floating filter have no DC
    # solution of their own, so the operating point starts from a reset
    # detector and a filter at mid-window.

    # Two settling cycles at zero offset, two cycles for each offset, and one
    # cycle more so that the last window flag is taken.
    set first 1e-9
    set ref_rises {}
    set div_rises {}
    set cycle_offsets {0 0}
    foreach offset $offsets_ps { lappend cycle_offsets $offset $offset }
    lappend cycle_offsets 0
    set index 0
    foreach offset $cycle_offsets {
        set rise [expr {$first + $index * $period}]
        lappend ref_rises $rise
        lappend div_rises [expr {$rise + $offset * 1e-12}]
        incr index
    }
    set stop [expr {$first + $index * $period - 0.5e-9}]

    set measures {}
    set index 2
    foreach offset $offsets_ps {
        set cycle [expr {$index + 1}]
        set start [expr {$first + $cycle * $period - 1e-9}]
        set end   [expr {$start + $period}]
        set flag  [expr {$first + ($cycle + 1) * $period + 0.3e-9}]
        set tag   [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        lappend measures [format "meas tran q_%s integ i(vmeas) from=%.6e to=%.6e" $tag $start $end]
        lappend measures [format "meas tran win_%s find v(win) at=%.6e" $tag $flag]
        if {$offset == 0} {
            set edge_time [expr {$first + $cycle * $period - 0.2e-9}]
            lappend measures [format "meas tran reset_width trig v(up) val=%.4f td=%.6e rise=1 targ v(up) val=%.4f td=%.6e fall=1" \
                [expr {$vdd / 2}] $edge_time [expr {$vdd / 2}] $edge_time]
        }
        incr index 2
    }

    set body "[bias_block]
[code_sources $code]
vref_src ref_src 0 [clock_pwl $ref_rises]
vdiv_src div_src 0 [clock_pwl $div_rises]
xbuf_ref 0 vdd ref_src ref BUFx4_ASAP7_75t_R
xbuf_div 0 vdd div_src div BUFx4_ASAP7_75t_R
xpfd ref div up upb dn dnb win vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 iref en out vdd 0 cp
vmeas out vctl 0
xlpf vctl 0 lpf
.ic v(vctl)=$mid v(xlpf.zero)=$mid v(out)=$mid
.ic v(xpfd.xu)=$vdd v(xpfd.xd)=$vdd v(xpfd.ybu)=$vdd v(xpfd.ybd)=$vdd v(xpfd.ok)=$vdd v(xpfd.miss)=0
.nodeset v(xbias.vp)=$gate_p v(xbias.nb)=0.28 v(xbias.kick)=0 v(xcp.vbp)=$gate_p v(xcp.vbn)=0.28 v(iref)=$gate_p
.option method=trap rshunt=1e9
.tran 1p [format %.6e $stop] 0 3p
.control
run
[join $measures \n]
.endc
"
    bench::write_deck pfdcp_tran.cir "pfdcp transient" {} $body
    return [bench::ngspice pfdcp_tran.cir]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set vdd [bench::corner vdd]
    set mid [expr {(0.30 + $vdd - 0.15) / 2}]

    lassign [pfdcp::dc_run] iref_cp iref_vco vmid up dn
    set volts [lindex $up 0]
    set sink [lindex $up 1]
    set source [lindex $dn 1]
    if {[lindex $dn 0] ne $volts} { error "pfdcp: the two sweeps differ" }

    set up_mid [pfdcp::interp $volts $sink $mid]
    set dn_mid [pfdcp::interp $volts $source $mid]
    set worst 0.0
    foreach point [list 0.30 $mid [expr {$vdd - 0.15}]] {
        set a [pfdcp::interp $volts $sink $point]
        set b [pfdcp::interp $volts $source $point]
        set mismatch [expr {abs($a - $b) / (($a + $b) / 2) * 100}]
        if {$mismatch > $worst} { set worst $mismatch }
    }

    # Compliance: walk out from mid until either current is 10% short
    set start [expr {int(round(($mid - 0.05) / 0.005))}]
    set low_up    [pfdcp::limit $volts $sink   $start -1 [expr {0.9 * $up_mid}]]
    set low_dn    [pfdcp::limit $volts $source $start -1 [expr {0.9 * $dn_mid}]]
    set high_up   [pfdcp::limit $volts $sink   $start 1 [expr {0.9 * $up_mid}]]
    set high_dn   [pfdcp::limit $volts $source $start 1 [expr {0.9 * $dn_mid}]]
    set lows  [concat $low_up $low_dn]
    set highs [concat $high_up $high_dn]
    if {$lows eq {} || $highs eq {}} { error "pfdcp: the pump never runs out of compliance in the sweep" }
    set out_low  [tcl::mathfunc::max {*}$lows]
    set out_high [tcl::mathfunc::min {*}$highs]

    set log [pfdcp::tran_run]
    set offsets {}
    set charges {}
    foreach offset $pfdcp::offsets_ps {
        set tag [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        lappend offsets $offset
        lappend charges [expr {[bench::log_value $log q_$tag] * 1e15}]
        set win($offset) [expr {[bench::log_value $log win_$tag] > $vdd / 2 ? 1 : 0}]
    }
    set reset_ps [expr {[bench::log_value $log reset_width] * 1e12}]

    # Pump polarity: a late div lengthens up, which sinks charge
    set slope [lindex [pfdcp::fit $offsets $charges] 0]
    if {$slope >= 0} { error "pfdcp: charge rises with a late div (slope $slope fC/ps)" }
    set zero_offset {}
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        set q0 [lindex $charges [expr {$index - 1}]]
        set q1 [lindex $charges $index]
        if {$q0 >= 0 && $q1 < 0} {
            set t0 [lindex $offsets [expr {$index - 1}]]
            set t1 [lindex $offsets $index]
            set zero_offset [expr {$t0 + ($t1 - $t0) * $q0 / ($q0 - $q1)}]
            break
        }
    }
    if {$zero_offset eq {}} { error "pfdcp: net charge never crosses zero: $charges" }

    bench::figure reset_pulse_ps        $reset_ps
    bench::figure charge_slope_fc_per_ps $slope
    bench::figure zero_charge_offset_ps $zero_offset
    bench::figure icp_up_ua             [expr {$up_mid * 1e6}]
    bench::figure icp_dn_ua             [expr {$dn_mid * 1e6}]
    bench::figure icp_mismatch_pct      $worst
    bench::figure iref_cp_ua            [expr {$iref_cp * 1e6}]
    bench::figure iref_vco_ua           [expr {$iref_vco * 1e6}]
    bench::figure vmid_v                $vmid
    bench::figure win_at_zero           $win(0)
    bench::figure win_at_100ps          $win(100)
    bench::figure out_low_v             $out_low
    bench::figure out_high_v            $out_high
    foreach offset $offsets charge $charges {
        set tag [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        bench::figure charge_${tag}_fc $charge
    }
}
