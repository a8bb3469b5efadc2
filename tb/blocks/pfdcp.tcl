# ============================================================================
# pfdcp.tcl : detector, pump and bias figures
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts mismatch.tcl]
source [file join [pwd] scripts loopparts.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts charge.tcl]
source [file join [pwd] scripts start.tcl]

namespace eval pfdcp {
    variable period          4e-9
    variable edge            15e-12
    variable first           1e-9
    variable offsets_ps      {-100 -30 -10 0 10 30 100}
    variable code            9
    variable static_offsets  {-20 0 20}
    variable window_points   3
    variable threshold_start {0 128}
    variable first_probes    {}
    variable gain_offsets    {-40 -5 5 40}
    variable gain_small      5
    variable gain_large      40
    variable width           2
    variable spread_seeds    {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    variable spread_width    4
    variable settle_rise     0.3e-9
    variable settle_fall     0.2e-9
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

# Reference edges one period apart from the first, div edges offset by the
# list in ps, one cycle each
proc pfdcp::edges {offsets} {
    variable period
    variable first
    set ref_rises {}
    set div_rises {}
    set index 0
    foreach offset $offsets {
        set rise [expr {$first + $index * $period}]
        lappend ref_rises $rise
        lappend div_rises [expr {$rise + $offset * 1e-12}]
        incr index
    }
    return [list $ref_rises $div_rises]
}

proc pfdcp::edge_time {cycle} {
    variable period
    variable first
    return [expr {$first + $cycle * $period}]
}

# ---------------------------------------------------------------------------
# Start values from the corner
# ---------------------------------------------------------------------------

# Fixed hints fitted at tt stopped seeded decks at ss and -40 C, and so did
# no hints at all (failures note 1.94). Every deck now starts from the
# operating point of the nominal circuit at its own pump code and control
# voltage, since the pump's replica nodes follow vctl. That solution in turn
# starts from the bias part alone.
namespace eval pfdcp {
    variable starts  [dict create]
    variable solving {}
}

# Reset detector and filter at the deck's control voltage
proc pfdcp::held_lines {vctl} {
    set vdd [bench::corner vdd]
    return ".ic v(vctl)=$vctl v(xlpf.zero)=$vctl v(out)=$vctl
.ic v(xpfd.xu)=$vdd v(xpfd.xd)=$vdd v(xpfd.ybu)=$vdd v(xpfd.ybd)=$vdd v(xpfd.ok)=$vdd v(xpfd.miss)=0"
}

# Bias, pump, hold switch and filter with the detector's reset levels and
# vctl from sources. This part converges by gmin stepping where the whole
# circuit does not, and its nodes seed the nominal circuit's own solution.
proc pfdcp::bias_values {code vctl} {
    set body "[bias_block]
[code_sources $code]
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb icp0 icp1 icp2 icp3 iref en out vdd 0 cp
xhold 0 0 0 vmid out vdd 0 vhold
vmeas out vctl 0
xlpf vctl 0 lpf
vstart vctl 0 $vctl
.option rshunt=1e9
.control
op
print all
.endc
"
    set deck [format pfdcp_bias_c%d_%03.0fmv.cir $code [expr {$vctl * 1e3}]]
    bench::write_deck $deck "pfdcp bias start, code $code, vctl $vctl V" {} $body
    return [start::printed_nodes [bench::ngspice $deck]]
}

# .nodeset from the nominal circuit, solved from the bias part's values in a
# deck that runs a single picosecond
proc pfdcp::start_values {code vctl} {
    variable starts
    variable solving
    set key [list $code [format %.6g $vctl]]
    if {[dict exists $starts $key]} { return [dict get $starts $key] }
    set solving $key
    try {
        set body "[circuit $code $vctl {0 0} {}]
.tran 1p 1p
.control
run
.endc
"
    } finally {
        set solving {}
    }
    set deck [format pfdcp_start_c%d_%03.0fmv.cir $code [expr {$vctl * 1e3}]]
    bench::write_deck $deck "pfdcp start, code $code, vctl $vctl V" {} $body
    set line [start::nodeset [start::operating_point [bench::ngspice $deck]] [start::held_nodes $body]]
    dict set starts $key $line
    return $line
}

proc pfdcp::start_line {code vctl} {
    variable solving
    if {$solving eq [list $code [format %.6g $vctl]]} {
        return [start::nodeset [bias_values $code $vctl] [start::held_nodes [held_lines $vctl]]]
    }
    return [start_values $code $vctl]
}

# Detector, pump, filter and hold switch at one control voltage
proc pfdcp::circuit {code vctl offsets options} {
    lassign [edges $offsets] ref_rises div_rises

    # The dynamic nodes of the detector and the floating filter have no DC
    # solution of their own, so the operating point starts from a reset
    # detector and a filter at the chosen voltage. Every other node starts
    # from the nominal circuit's own operating point at this corner.

    # The hold switch is off and sits on the pump side of vmeas, so that its
    # leakage is part of the measured charge.

    # Both gmin stepping methods fail on the nominal decks at tt, ss and ff
    # before source stepping converges, so those decks skip them, which saves
    # about 3 s of CPU each. The seeded decks keep them, because at ss two
    # decks of seed 3 converged by gmin stepping and one failed without it.
    return "[bias_block]
[code_sources $code]
vref_src ref_src 0 [clock_pwl $ref_rises]
vdiv_src div_src 0 [clock_pwl $div_rises]
xbuf_ref 0 vdd ref_src ref BUFx4_ASAP7_75t_R
xbuf_div 0 vdd div_src div BUFx4_ASAP7_75t_R
xpfd ref div up upb dn dnb win vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 iref en out vdd 0 cp
xhold 0 0 0 vmid out vdd 0 vhold
vmeas out vctl 0
xlpf vctl 0 lpf
[held_lines $vctl]
[start_line $code $vctl]
.option method=trap rshunt=1e9 $options"
}

proc pfdcp::tran_body {code vctl offsets measures {stop {}} {options gminsteps=0}} {
    variable period
    if {$stop eq {}} { set stop [expr {[edge_time [llength $offsets]] - 0.5e-9}] }
    return "[circuit $code $vctl $offsets $options]
.tran 1p [format %.6e $stop] 0 3p
.control
run
[join $measures \n]
.endc
"
}

# ---------------------------------------------------------------------------
# Paced transient: 3 ps steps only around the clock edges
# ---------------------------------------------------------------------------

# Spans that need the 3 ps ceiling: each group of rising or falling edges,
# until the pulses and the pump's output have settled. The reset pulse
# reaches 110 ps at ss with doubled wire loads, well inside 0.3 ns.
proc pfdcp::fine_spans {offsets} {
    variable period
    variable settle_rise
    variable settle_fall
    lassign [edges $offsets] ref_rises div_rises
    set spans {}
    foreach ref $ref_rises div $div_rises {
        foreach shift [list 0 [expr {$period / 2}]] settle [list $settle_rise $settle_fall] {
            set early [expr {min($ref, $div) + $shift}]
            set late  [expr {max($ref, $div) + $shift}]
            lappend spans [list $early [expr {$late + $settle}]]
        }
    }
    return $spans
}

# ngspice sets the ceiling again on every resume, to tstep or, with
# nostepsizelimit, to a 50th of the run. The .tran line therefore gives
# tstep = 3 ps and no tmax, and the control block switches the variable
# between spans.
proc pfdcp::paced_control {spans} {
    set lines {"set nostepsizelimit"}
    set command run
    foreach span $spans {
        lassign $span start end

        # The edge is a corner of the clock source, so the step lands on it
        lappend lines [format "stop when time > %.6e" [expr {$start - 1e-12}]] $command \
            "delete all" "unset nostepsizelimit"
        set command resume

        lappend lines [format "stop when time > %.6e" $end] resume "delete all" "set nostepsizelimit"
    }
    lappend lines resume
    return [join $lines \n]
}

# Charge probe, v(probe) in volts being the charge through vmeas in fC. Its
# capacitor is integrated by the same rule as the filter's at every step, so
# the reading does not follow the step pattern, as meas integ and a
# trapezoidal sum of i(vmeas) do (note 1.98). The 1 nF keeps the node's
# rshunt leak below 1e-7 of the charge.
proc pfdcp::charge_probe {} {
    return "fprobe 0 probe vmeas 1e6
cprobe probe 0 1n
.ic v(probe)=0"
}

# Charge into the filter over one period from 1 ns before the cycle's
# reference edge
proc pfdcp::charge_lines {name cycle} {
    variable period
    set start [expr {[edge_time $cycle] - 1e-9}]
    return [list \
        [format "meas tran %s_from find v(probe) at=%.6e" $name $start] \
        [format "meas tran %s_to find v(probe) at=%.6e" $name [expr {$start + $period}]] \
        "let $name = (${name}_to - ${name}_from) * 1e-15" \
        "print $name"]
}

proc pfdcp::paced_body {code vctl offsets measures {stop {}} {options gminsteps=0}} {
    if {$stop eq {}} { set stop [expr {[edge_time [llength $offsets]] - 0.5e-9}] }
    return "[circuit $code $vctl $offsets $options]
[charge_probe]
.tran 3p [format %.6e $stop]
.control
[paced_control [fine_spans $offsets]]
[join $measures \n]
.endc
"
}

# Every pause prints a "doAnalyses:" line, which bench::check_log takes for a
# failed analysis. The first one repeats the operating point's last gmin
# message. Each such line between a stop's notice and "simulation
# interrupted" is left out of the log that is judged, and the deck must have
# paused once for each of its stops.
proc pfdcp::paced_log {deck message} {
    set log [file rootname $deck].log
    if {![file exists $log]} { error "pfdcp: ngspice left no log for $deck: $message" }
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $deck r]
    set expected [llength [regexp -all -inline -line {^stop when } [read $handle]]]
    close $handle

    set stops [lsearch -all -regexp $lines {condition met: stop}]
    if {[llength $stops] != $expected} {
        error "pfdcp: $deck paused [llength $stops] times against $expected stops (log $log)"
    }
    foreach stop [lreverse $stops] {
        set report [expr {$stop + 1}]
        set resumed [lsearch -start $report -regexp $lines {^(run )?simulation interrupted\s*$}]
        if {![string match "doAnalyses: *" [lindex $lines $report]] || $resumed < 0 || $resumed > $report + 2} {
            error "pfdcp: $deck did not pause on its stop at line [expr {$stop + 1}] (log $log)"
        }
        set lines [lreplace $lines $report $report]
    }
    set checked [file rootname $deck].checked.log
    set handle [open $checked w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [bench::check_log $deck $checked $message]
}

proc pfdcp::tran_run {} {
    variable offsets_ps
    variable code
    set vdd [bench::corner vdd]
    set mid [lindex [loopparts::window] 2]

    # Two settling cycles at zero offset, two cycles for each offset, and one
    # cycle more so that the last window flag is taken.
    set cycle_offsets {0 0}
    foreach offset $offsets_ps { lappend cycle_offsets $offset $offset }
    lappend cycle_offsets 0

    set measures {}
    set index 2
    foreach offset $offsets_ps {
        set cycle [expr {$index + 1}]
        set tag [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        lappend measures {*}[charge_lines q_$tag $cycle]
        lappend measures [format "meas tran win_%s find v(win) at=%.6e" $tag [expr {[edge_time [expr {$cycle + 1}]] + 0.3e-9}]]
        if {$offset == 0} {
            set edge_time [expr {[edge_time $cycle] - 0.2e-9}]
            lappend measures [format "meas tran reset_width trig v(up) val=%.4f td=%.6e rise=1 targ v(up) val=%.4f td=%.6e fall=1" \
                [expr {$vdd / 2}] $edge_time [expr {$vdd / 2}] $edge_time]
        }
        incr index 2
    }
    bench::write_deck pfdcp_tran.cir "pfdcp transient" {} [paced_body $code $mid $cycle_offsets $measures]
    return [lindex [bench::ngspice_pool pfdcp_tran.cir 1 pfdcp::paced_log] 0]
}

# ---------------------------------------------------------------------------
# Static phase error: seeds across the control window
# ---------------------------------------------------------------------------

# Control voltages from the window's low end to its high end
proc pfdcp::window_voltages {} {
    variable window_points
    lassign [loopparts::window] low high
    set points {}
    for {set index 0} {$index < $window_points} {incr index} {
        lappend points [expr {$low + ($high - $low) * $index / ($window_points - 1)}]
    }
    return $points
}

# The smallest pump code of the ratio table, where a leakage or injection
# charge costs the most time
proc pfdcp::static_code {} {
    set codes [loopparts::pump_codes [file join $bench::root rtl pump_codes.svh]]
    return [tcl::mathfunc::min {*}[dict values $codes]]
}

# One settling cycle at zero offset, then one cycle for each offset
proc pfdcp::static_deck {file seed cells code vctl} {
    variable static_offsets
    set measures {}
    set cycle 1
    foreach offset $static_offsets {
        lappend measures {*}[charge_lines q$cycle $cycle]
        incr cycle
    }
    set body [paced_body $code $vctl [concat 0 $static_offsets] $measures {} {}]
    return [mismatch::write_deck $file "pfdcp static offset, seed $seed" {} $body $seed $cells]
}

# Gate current of the ring and its replica into vctl across the window
proc pfdcp::ring_deck {file seed cells points} {
    set high [lindex $points end]
    set low [lindex $points 0]
    set step [format %.6g [expr {($high - $low) / 40.0}]]

    # At ff the ring has an operating point near the window's low end only
    # with rshunt, so the shunt's own current on ring_vctl is taken back out.
    set body "vdd vdd 0 {vdd}
ven en 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xbias en iref_cp iref_vco vmid vdd 0 bias
Ncp_load iref_cp iref_cp vdd vdd pmos_lvt l=60n nfin=12
vforce vctl 0 $high
vsense vctl ring_vctl 0
xring ring_vctl band0 band1 band2 en iref_vco op0 op1 op2 op3 on0 on1 on2 on3 vdd 0 vco_ring
.option rshunt=1e9
.dc vforce $high $low -$step
.control
run
let ring_leak = -i(vsense) + v(ring_vctl) / 1e9
wrdata [file rootname $file].dat ring_leak
.endc
"
    return [mismatch::write_deck $file "ring gate leakage into vctl, seed $seed" {vco_ring} $body $seed $cells]
}

# Leakage at each window point. A pseudo-transient operating point would
# leave the ring oscillating, so its currents are not a leakage and fail.
proc pfdcp::ring_leaks {deck log points} {
    if {[regexp {Transient op started} $log]} {
        error "pfdcp: $deck found no DC operating point of the ring"
    }
    lassign [bench::read_wrdata [file rootname $deck].dat 1] volts currents
    set step [expr {abs([lindex $volts 1] - [lindex $volts 0])}]
    set leaks {}
    foreach point $points {
        set found {}
        foreach volt $volts current $currents {
            if {abs($volt - $point) < $step / 2} { set found $current; break }
        }
        if {$found eq {}} { error "pfdcp: $deck has no point at $point V" }
        lappend leaks $found
    }
    return $leaks
}

proc pfdcp::static_run {{seeds {}} {jobs {}}} {
    variable static_offsets
    variable period
    variable width
    if {$seeds eq {}} { set seeds $mismatch::seeds }
    if {$jobs eq {}} { set jobs $width }
    set code [static_code]
    set points [window_voltages]
    set cells [mismatch::write_cells [bench::corner cells] cells_mismatch.spice [bench::corner vth_sigma_fin]]

    set decks {}
    foreach seed $seeds {
        lappend decks [ring_deck ring_s$seed.cir $seed $cells $points]
        set index 0
        foreach point $points {
            lappend decks [static_deck static_s${seed}_v$index.cir $seed $cells $code $point]
            incr index
        }
    }
    set logs [bench::ngspice_pool $decks $jobs pfdcp::paced_log]

    # Ring leakage enters as a steady current over the whole period
    set results [dict create]
    set leaks {}
    foreach seed $seeds {
        set ring_leaks [ring_leaks ring_s$seed.cir [lindex $logs 0] $points]
        set logs [lrange $logs 1 end]
        set index 0
        foreach point $points leak $ring_leaks {
            lappend leaks $leak
            set log [lindex $logs 0]
            set logs [lrange $logs 1 end]
            set charges {}
            for {set cycle 1} {$cycle <= [llength $static_offsets]} {incr cycle} {
                lappend charges [expr {([bench::log_value $log q$cycle] + $leak * $period) * 1e15}]
            }
            dict set results $seed $index [charge::zero_offset $static_offsets $charges]
            incr index
        }
    }
    return [list $code $points $results $leaks]
}

# ---------------------------------------------------------------------------
# Lock window threshold: a walk on each side at once
# ---------------------------------------------------------------------------

# Settling cycle, then one cycle at the probe offset (positive for div late,
# negative for div early). The detector samples its window flag at the
# falling reference edge, so the flag is read just after the probe cycle's
# falling edge and the run stops there.
proc pfdcp::window_deck {file offset} {
    variable code
    variable period
    set mid [lindex [loopparts::window] 2]
    set read [expr {[edge_time 1] + $period / 2 + 0.3e-9}]
    set measures [list [format "meas tran win_flag find v(win) at=%.6e" $read] \
        "wrdata [file rootname $file].txt v(xpfd.xor) v(xpfd.xor_late)"]
    set body [paced_body $code $mid [list 0 $offset] $measures [expr {$read + 0.1e-9}]]
    return [bench::write_deck $file "pfdcp window flag, div offset $offset ps" {} $body]
}

# Flags with div late by one probe and early by the other, side by side; a
# side with no probe gets no deck
proc pfdcp::window_flags {step probes} {
    variable width
    variable first_probes
    set vdd [bench::corner vdd]
    if {$step == 0} { set first_probes $probes }
    set decks {}
    foreach side {late early} sign {1 -1} probe $probes {
        if {$probe ne {}} { lappend decks [window_deck window_${side}_$step.cir [expr {$sign * $probe}]] }
    }
    set logs [bench::ngspice_pool $decks $width pfdcp::paced_log]
    set flags {}
    foreach probe $probes {
        if {$probe eq {}} { lappend flags {}; continue }
        lappend flags [charge::flag [bench::log_value [lindex $logs 0] win_flag] $vdd]
        set logs [lrange $logs 1 end]
    }
    return $flags
}

# Expected thresholds from the xor pulse and its delayed copy in the first
# probe cycle of each side
proc pfdcp::window_prediction {} {
    variable first_probes
    set vdd [bench::corner vdd]
    set after [expr {[edge_time 1] - 0.2e-9}]
    set guesses {}
    foreach side {late early} probe $first_probes {
        lassign [bench::read_wrdata window_${side}_0.txt 2] times xor late
        set timing [charge::pulse_timing $times $xor $late $vdd $after]
        if {$timing eq {}} {
            puts "The first $side probe showed no whole xor pulse, so that side bisects from it."
            lappend guesses {}
            continue
        }
        lappend guesses [charge::predict $probe {*}$timing]
    }
    return $guesses
}

proc pfdcp::window_run {} {
    variable threshold_start
    return [charge::walk $threshold_start pfdcp::window_flags pfdcp::window_prediction]
}

# ---------------------------------------------------------------------------
# Reset pulse at zero offset
# ---------------------------------------------------------------------------

# A settling cycle, then the pulses of the second cycle. The run stops half
# a nanosecond after that cycle's edge, once both pulses have ended.
proc pfdcp::reset_run {} {
    variable code
    set vdd [bench::corner vdd]
    set half [format %.4f [expr {$vdd / 2}]]
    set mid [lindex [loopparts::window] 2]
    set start [expr {[edge_time 1] - 0.2e-9}]
    set measures {}
    foreach pulse {up dn} {
        lappend measures [format "meas tran width_%s trig v(%s) val=%s td=%.6e rise=1 targ v(%s) val=%s td=%.6e fall=1" \
            $pulse $pulse $half $start $pulse $half $start]
    }
    set stop [expr {[edge_time 1] + 0.5e-9}]
    bench::write_deck pfdcp_reset.cir "pfdcp reset pulse" {} [tran_body $code $mid {0 0} $measures $stop]
    set log [bench::ngspice pfdcp_reset.cir]

    set widths [list [bench::log_value $log width_up] [bench::log_value $log width_dn]]
    return [expr {[tcl::mathfunc::min {*}$widths] * 1e12}]
}

# ---------------------------------------------------------------------------
# Gain near zero offset
# ---------------------------------------------------------------------------
proc pfdcp::gain_run {} {
    variable code
    variable gain_offsets
    set mid [lindex [loopparts::window] 2]
    set offsets [concat 0 0 $gain_offsets]
    set measures {}
    set cycle 2
    foreach offset $gain_offsets {
        lappend measures {*}[charge_lines q$cycle $cycle]
        incr cycle
    }

    # Fixed 3 ps steps: paced spans left the small charges 1.3% off at ff
    set body "[charge_probe]\n[tran_body $code $mid $offsets $measures]"
    bench::write_deck pfdcp_gain.cir "pfdcp gain near zero" {} $body
    set log [bench::ngspice pfdcp_gain.cir]

    set charges {}
    for {set cycle 2} {$cycle < [llength $offsets]} {incr cycle} {
        lappend charges [expr {[bench::log_value $log q$cycle] * 1e15}]
    }
    return $charges
}

# ---------------------------------------------------------------------------
# Bias block from a supply ramp and from its enable
# ---------------------------------------------------------------------------

# Any step that crosses a fast switching of the kit's devices can send the
# Newton iteration away without bound, since the OSDI BSIM-CMG has no
# voltage limiting, and ngspice starts every retry at a smaller step from
# the last, by then nan, iterate, so the run ends on "Timestep too small"
# (failures notes 1.96 and 1.108). The decks with an en edge therefore step
# at no more than ring_step from the start. The supply-ramp deck switches
# nothing fast (en is tied, so enb never moves) and steps freely.
namespace eval pfdcp {
    variable ramp_time    1e-6
    variable ramp_stop    5e-6
    variable en_start     5e-9
    variable en_edges     {edge1ns 1e-9 edge1us 1e-6}
    variable en_runs      {edge1ns 150e-9 edge1us 1.1e-6}
    variable en_source    1e3
    variable vctl_source  10e3
    variable ring_step    10e-12
    variable ring_window  20e-9
}

# The bias block with the two diode loads of the ring deck, and no .ic,
# .nodeset or rshunt, since a shunt on vp would start the block by itself
proc pfdcp::ramp_loads {} {
    return {xbias en iref_cp iref_vco vmid vdd 0 bias
viref iref_cp cp_load 0
Ncp_load cp_load cp_load vdd vdd pmos_lvt l=60n nfin=12
vivco iref_vco vco_load 0
Nvco_load vco_load vco_load vdd vdd pmos_lvt l=60n nfin=24}
}

# The bias block driving the ring (band 0) with iref_vco, vctl held at the
# window's middle from a source through vctl_source, and the pump's diode on
# iref_cp. The 1 GOhm rshunt of the vco bench holds the ring's nodes that
# only off devices reach when en is low (the operating point at ss and
# -40 C is singular without it); on vp it is 0.7 nA against Nvpoff while
# en is low and would take about 1 ms to move vp by 1 V through C1.
proc pfdcp::ring_loads {} {
    variable vctl_source
    set mid [lindex [loopparts::window] 2]
    set lines [list \
        "xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "viref iref_cp cp_load 0" \
        "Ncp_load cp_load cp_load vdd vdd pmos_lvt l=60n nfin=12" \
        "vivco iref_vco ring_iref 0" \
        [format "vctl_src vctl_src 0 %.4f" $mid] \
        [format "rctl vctl_src vctl %g" $vctl_source] \
        "vb0 band0 0 0" "vb1 band1 0 0" "vb2 band2 0 0" \
        "Xring vctl band0 band1 band2 en ring_iref op0 op1 op2 op3 on0 on1 on2 on3 vdd 0 vco_ring"]
    foreach net {en vctl ring_iref op0 op1 op2 op3 on0 on1 on2 on3} {
        lappend lines "Cwire_$net $net 0 {cwire}"
    }
    lappend lines ".option klu rshunt=1e9"
    return [join $lines \n]
}

# Operating point at the full supply with en high, for the settled values
# to meet; the ring sits at its balanced point
proc pfdcp::ramp_reference {loads file levels} {
    set body "vdd vdd 0 {vdd}
ven en 0 {vdd}
$loads
.control
op
let iref_cp_a = -i(viref)
let iref_vco_a = -i(vivco)
let vmid_v = v(vmid)
print iref_cp_a iref_vco_a vmid_v
.endc
"
    bench::write_deck $file "bias block operating point" $levels $body
    set log [bench::ngspice $file]
    return [list [bench::log_value $log iref_cp_a] [bench::log_value $log iref_vco_a] [bench::log_value $log vmid_v]]
}

# vdd from 0 in ramp_time with en tied to vdd and the diode loads; returns
# the time from which settling counts, the start of the supply's rise
proc pfdcp::ramp_deck {} {
    variable ramp_time
    variable ramp_stop
    set vdd [bench::corner vdd]
    set body "vdd vdd 0 pwl(0 0 [format %.6e $ramp_time] $vdd)
ven en vdd 0
[ramp_loads]
.tran 1n [format %.6e $ramp_stop]
.control
run
let iref_cp_a = -i(viref)
let iref_vco_a = -i(vivco)
wrdata ramp_tied.txt iref_cp_a iref_vco_a v(vmid)
.endc
"
    bench::write_deck ramp_tied.cir "bias block from a supply ramp, en tied" {} $body
    return 0.0
}

# Supply steady, en low, then en rising over the case's edge from en_start,
# from a source through en_source, with the ring attached; returns the time
# from which settling counts, the start of en's rise
proc pfdcp::enable_deck {case} {
    variable en_start
    variable en_edges
    variable en_runs
    variable en_source
    variable ring_step
    set vdd [bench::corner vdd]
    set edge [dict get $en_edges $case]
    set stop [expr {$en_start + [dict get $en_runs $case]}]
    set body "vdd vdd 0 {vdd}
[format {ven en_src 0 pwl(0 0 %.6e 0 %.6e %s)} $en_start [expr {$en_start + $edge}] $vdd]
[format {ren en_src en %g} $en_source]
[ring_loads]
[format {.tran %g %.6e 0 %g} $ring_step $stop $ring_step]
.control
run
let iref_cp_a = -i(viref)
let iref_vco_a = -i(vivco)
let ring = v(op0) - v(on0)
wrdata $case.txt iref_cp_a iref_vco_a v(vmid) ring
.endc
"
    bench::write_deck $case.cir "bias block and ring from an en edge of [format %g $edge] s" {vco_ring} $body
    return $en_start
}

# Settled values, their error against the reference and the settling time
# of one case
proc pfdcp::settle_figures {case columns from reference} {
    set names {iref_cp_ua iref_vco_ua vmid_v}
    set scales {1e6 1e6 1}
    set times [lindex $columns 0]
    set worst 0.0
    foreach name $names scale $scales dc $reference values [lrange $columns 1 3] {
        lassign [start::settling $times $values $from] final settle
        set error_pct [start::require_on "$name with $case" $final $dc]
        bench::figure bias_${case}_$name [expr {$final * $scale}]
        bench::figure bias_${case}_${name}_error_pct $error_pct
        set worst [expr {max($worst, $settle)}]
    }
    bench::figure bias_${case}_settle_us [expr {$worst * 1e6}]
}

proc pfdcp::ramp_figures {} {
    variable en_edges
    variable ring_window
    set names {iref_cp_ua iref_vco_ua vmid_v}
    set scales {1e6 1e6 1}
    set tied_reference [ramp_reference [ramp_loads] bias_op.cir {}]
    foreach name $names scale $scales value $tied_reference {
        bench::figure bias_op_$name [expr {$value * $scale}]
    }
    set ring_reference [ramp_reference [ring_loads] bias_ring_op.cir {vco_ring}]
    foreach name $names scale $scales value $ring_reference {
        bench::figure bias_ring_op_$name [expr {$value * $scale}]
    }

    set starts [dict create tied [ramp_deck]]
    set cases [dict keys $en_edges]
    foreach case $cases { dict set starts $case [enable_deck $case] }
    # The longest deck first, so the pool's two runs end near together
    set decks {}
    foreach case [lreverse $cases] { lappend decks $case.cir }
    bench::ngspice_pool [linsert $decks end ramp_tied.cir] 2

    settle_figures tied [bench::read_wrdata ramp_tied.txt 3] 0.0 $tied_reference
    foreach case $cases {
        set columns [bench::read_wrdata $case.txt 4]
        settle_figures $case [lrange $columns 0 3] [dict get $starts $case] $ring_reference
        lassign [start::oscillation [lindex $columns 0] [lindex $columns 4] $ring_window] frequency swing cycles
        bench::figure bias_${case}_ring_ghz [expr {$frequency * 1e-9}]
        bench::figure bias_${case}_ring_swing_v $swing
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc pfdcp::reset_figures {} {
    bench::figure reset_pulse_ps [reset_run]
}

proc pfdcp::short_figures {} {
    variable gain_offsets
    variable gain_small
    variable gain_large
    lassign [charge::gain_ratio $gain_offsets [gain_run] $gain_small $gain_large] near far ratio
    bench::figure gain_near_zero_fc_per_ps $near
    bench::figure gain_far_fc_per_ps       $far
    bench::figure gain_ratio               $ratio

    lassign [window_run] late early
    bench::figure win_threshold_late_ps    $late
    bench::figure win_threshold_early_ps   $early
}

# Each seed's offset as a figure; returns the {seed vctl} labels, the
# offsets in the same order, and one column of offsets a window point
proc pfdcp::static_offsets {seeds points results} {
    set labels {}
    set zeros {}
    set columns {}
    set index 0
    foreach point $points {
        set column {}
        foreach seed $seeds {
            set zero [dict get $results $seed $index]
            lappend column $zero
            lappend labels [list $seed $point]
            lappend zeros $zero
            bench::figure static_offset_s${seed}_v${index}_ps $zero
        }
        mismatch::check_distinct "zero-charge offset at [format %.3f $point] V" $column
        lappend columns $column
        incr index
    }
    return [list $labels $zeros $columns]
}

proc pfdcp::full_figures {} {
    set vdd [bench::corner vdd]
    set mid [lindex [loopparts::window] 2]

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

    # Static phase error, worst over seeds and window points
    lassign [static_run] code points results leaks
    lassign [static_offsets $mismatch::seeds $points $results] labels zeros
    lassign [charge::worst $labels $zeros] where magnitude
    lassign [charge::worst $leaks $leaks] -> leak
    bench::figure static_code              $code
    bench::figure ring_leak_na             [expr {$leak * 1e9}]
    bench::figure static_worst_seed        [lindex $where 0]
    bench::figure static_worst_vctl_v      [lindex $where 1]
    bench::figure static_phase_error_ps    $magnitude
}

# ---------------------------------------------------------------------------
# Spread of the static error over twenty seeds (make pump-seeds)
# ---------------------------------------------------------------------------
proc pfdcp::spread_figures {} {
    variable spread_seeds
    variable spread_width
    lassign [static_run $spread_seeds $spread_width] code points results leaks

    lassign [static_offsets $spread_seeds $points $results] labels zeros sets

    lassign [charge::worst_spread $points $sets] spreads bound_vctl bound
    set index 0
    foreach point $points spread $spreads {
        lassign $spread mean sigma point_bound
        bench::figure window_v${index}_v          $point
        bench::figure static_mean_v${index}_ps    $mean
        bench::figure static_sigma_v${index}_ps   $sigma
        bench::figure static_bound_v${index}_ps   $point_bound
        incr index
    }
    lassign [charge::worst $labels $zeros] where magnitude
    lassign [charge::worst $leaks $leaks] -> leak
    bench::figure static_code              $code
    bench::figure static_seeds             [llength $spread_seeds]
    bench::figure ring_leak_na             [expr {$leak * 1e9}]
    bench::figure static_bound_ps          $bound
    bench::figure static_bound_vctl_v      $bound_vctl
    bench::figure static_worst_seed        [lindex $where 0]
    bench::figure static_worst_vctl_v      [lindex $where 1]
    bench::figure static_worst_ps          $magnitude
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {
        bench::setup
        switch -- [lindex $argv 0] {
            ""      { pfdcp::full_figures }
            short   { pfdcp::short_figures }
            reset   { pfdcp::reset_figures }
            ramp    { pfdcp::ramp_figures }
            seeds   { pfdcp::spread_figures }
            default { error "pfdcp: unknown part '[lindex $argv 0]'" }
        }
    }
}
