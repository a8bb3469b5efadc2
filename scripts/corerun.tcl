# ============================================================================
# corerun.tcl : whole transistor core started in lock
# ============================================================================

package require Tcl 8.6
package provide quavel::corerun 1.0

namespace eval corerun {
    variable fref          250e6
    variable start_lengths {6.5e-9 9.0e-9}
    variable power_up      1.5e-9
    variable trim_code     16
    variable vectors       {v(ref) v(div) v(ph0) v(xcore.vctl) v(xcore.dn) v(xcore.xlpf.zero)}
    variable tail          0.5e-9
    variable starts        [dict create]
}

# ---------------------------------------------------------------------------
# Control bits as bench sources
# ---------------------------------------------------------------------------
proc corerun::bit_sources {band code ratio} {
    variable trim_code
    set lines {}
    set levels [dict create]
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels band$bit [expr {($band >> $bit) & 1}] }
    for {set bit 0} {$bit < 4} {incr bit} { dict set levels icp$bit [expr {($code >> $bit) & 1}] }
    lassign [loopparts::msel $ratio] msel0 msel1
    dict set levels msel0 $msel0
    dict set levels msel1 $msel1
    for {set phase 0} {$phase < 8} {incr phase} {
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set levels t${phase}_$bit [expr {($trim_code >> $bit) & 1}]
        }
    }
    foreach name {dsel0 dsel1 dsel2 chop vctl_hold hold_sel0 hold_sel1} { dict set levels $name 0 }
    dict set levels en 1
    dict for {name level} $levels {
        lappend lines [format "V%-10s %-10s 0 %s" $name $name [expr {$level ? "{vdd}" : "0"}]]
    }
    return [join $lines \n]
}

proc corerun::trim_nodes {} {
    set nodes {}
    for {set phase 0} {$phase < 8} {incr phase} {
        for {set bit 0} {$bit < 5} {incr bit} { lappend nodes t${phase}_$bit }
    }
    return $nodes
}

# Output loads of the PHY: kit INVx8 and 15 fF of routing on every phase
proc corerun::phase_loads {} {
    set lines {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend lines "Xload$phase 0 vdd ph$phase phy$phase INVx8_ASAP7_75t_R"
        lappend lines "Croute$phase ph$phase 0 15f"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Reference through a kit buffer
# ---------------------------------------------------------------------------
# PWL edges of 40 ps through a source resistance and a kit buffer, whose own
# edge is what the detector sees
proc corerun::reference_source {pulses stop} {
    set points [list 0 0]
    set high [bench::corner vdd]
    set last 0
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$rise - 20e-12 <= $last || $fall - 20e-12 <= $rise + 20e-12} {
            error "corerun: reference pulse $rise to $fall s overlaps the one before"
        }
        lappend points [format %.6e [expr {$rise - 20e-12}]] 0
        lappend points [format %.6e [expr {$rise + 20e-12}]] $high
        lappend points [format %.6e [expr {$fall - 20e-12}]] $high
        lappend points [format %.6e [expr {$fall + 20e-12}]] 0
        set last [expr {$fall + 20e-12}]
    }
    if {$stop <= $last} { error "corerun: reference ends after the run" }
    lappend points [format %.6e $stop] 0
    set text "Vrefsrc refsrc 0 pwl("
    foreach {time value} $points { append text "\n+ $time $value" }
    append text ")\nRrefsrc refsrc refin 100\nXrefbuf 0 vdd refin ref BUFx4_ASAP7_75t_R"
    return $text
}

# Rising edges of a periodic reference as pulses of half a period
proc corerun::periodic_pulses {edges} {
    variable fref
    set half [expr {0.5 / $fref}]
    set pulses {}
    foreach edge $edges { lappend pulses [list $edge [expr {$edge + $half}]] }
    return $pulses
}

# Start-up state of the detector's dynamic nodes, and the start values of
# every other node (start)
proc corerun::start_state {prefix start} {
    set vdd [bench::corner vdd]
    set lines {}
    lappend lines [format ".ic v(%sxpfd.xu)=%s v(%sxpfd.xd)=%s v(%sxpfd.ybu)=%s v(%sxpfd.ybd)=%s" \
        $prefix $vdd $prefix $vdd $prefix $vdd $prefix $vdd]
    # The window flag's master holds while ref is low, as it is at the start,
    # and the window latch starts with ok set. With either left free, every
    # operating-point method failed on some whole-core deck (note 1.42).
    lappend lines [format ".ic v(%sxpfd.fm)=0 v(%sxpfd.fmb)=%s v(%sxpfd.ok)=%s v(%sxpfd.miss)=0" \
        $prefix $prefix $vdd $prefix $vdd $prefix]
    if {$start ne {}} { lappend lines $start }
    return [join $lines \n]
}

# Setup with the .nodeset of the whole core from its own operating point at
# this corner, code and control voltage, seeded by the loop's bias part. The
# hints fitted at tt left some decks to source stepping and stopped others
# (note 1.110). One start serves every deck of the same circuit.
proc corerun::started {setup band vlock} {
    variable starts
    set key [list [bench::corner name] [bench::corner vdd] [bench::corner temp] $band [format %.9g $vlock]]
    foreach name {code ratio levels supply extra} {
        lappend key [expr {[dict exists $setup $name] ? [dict get $setup $name] : {}}]
    }
    if {![dict exists $starts $key]} {
        set bias [start::placed [start::loop_bias [dict get $setup code] $vlock 1] xcore.]
        set seed [dict replace $setup start [start::nodeset $bias {}]]
        dict unset seed vectors
        set deck [core_deck corepoint $seed $band $vlock {} 1e-9]
        dict set starts $key [start::own_point $deck]
    }
    return [dict replace $setup start [dict get $starts $key]]
}

# ---------------------------------------------------------------------------
# Whole-core deck
# ---------------------------------------------------------------------------
# setup holds code and ratio, and may hold title, levels, supply (the node of
# the core's vdd pin), extra (lines ahead of the core), vectors and start
# (.nodeset lines from corerun::started). control replaces the plain run
# ahead of wrdata.
proc corerun::core_deck {name setup band vlock pulses stop {step 2p} {control run}} {
    variable vectors
    set title  [expr {[dict exists $setup title] ? [dict get $setup title] : "loop transistor run"}]
    set levels [expr {[dict exists $setup levels] ? [dict get $setup levels] : {vco_ring pll_osc pll_core}}]
    set supply [expr {[dict exists $setup supply] ? [dict get $setup supply] : "vdd"}]
    set saved  [expr {[dict exists $setup vectors] ? [dict get $setup vectors] : $vectors}]
    set start  [expr {[dict exists $setup start] ? [dict get $setup start] : {}}]
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources $band [dict get $setup code] [dict get $setup ratio]] \
        [reference_source $pulses $stop]]
    if {[dict exists $setup extra]} { lappend lines [dict get $setup extra] }
    lappend lines \
        "Xcore ref div band0 band1 band2 icp0 icp1 icp2 icp3 msel0 msel1 [join [trim_nodes] { }] dsel0 dsel1 dsel2 chop en vctl_hold hold_sel0 hold_sel1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dout win $supply 0 pll_core" \
        [phase_loads] \
        "Ikick xcore.xosc.on0 xcore.xosc.op0 pwl(0 0 5p 0.7m 25p 0.7m 30p 0)" \
        ".ic v(xcore.vctl)=$vlock v(xcore.xlpf.zero)=$vlock" \
        [start_state xcore. $start] \
        ".option method=trap rshunt=1e9 chgtol=1e-16" \
        ".tran 1p $stop 0 $step" \
        ".control" \
        $control \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $saved { }]" \
        ".endc"
    bench::write_deck $name.cir "$title $name" $levels [join $lines \n]
    return $name.cir
}

# ---------------------------------------------------------------------------
# Reference pulses that start the core in lock
# ---------------------------------------------------------------------------
# The detector can come up with dn set, because the divider output sits high
# at the operating point; a first reference pulse right after that clears it.
# The start run finds the power-up state and the first regular divider edge
# with the clearing pulse in place. The pulses then follow that edge, less
# the delay of the reference's buffer, for settle cycles, and lead it by lead
# seconds for more cycles after that.
proc corerun::lock_pulses {setup band vlock settle more lead} {
    variable fref
    variable start_lengths
    set period [expr {1.0 / $fref}]
    set half [expr {[bench::corner vdd] / 2.0}]
    dict unset setup vectors
    set setup [started $setup $band $vlock]

    # The first regular edge came at 3.9 to 5.2 ns over tt, ss and ff, so the
    # start run stops at 6.5 ns and goes again for 9 ns when it has none
    foreach length $start_lengths {
        set deck [core_deck corestart $setup $band $vlock {} $length 2p [clearing_control $length]]
        set clear [bench::log_value [paused_run $deck] clear_time]
        set pulses {}
        if {$clear > 0} { lappend pulses [list $clear [expr {$clear + 0.3e-9}]] }
        lassign [bench::read_wrdata corestart.dat 6] time ref div
        set regular {}
        foreach edge [measure::crossings $time $div $half rise] {
            if {$pulses eq {} || $edge > [lindex $pulses 0 1] + 0.2e-9} { lappend regular $edge }
        }
        if {[llength $regular] > 0} { break }
    }
    if {[llength $regular] < 1} { error "corerun: no regular divider edge in the first [lindex $start_lengths end] s" }

    set buffer_delay 0.0
    if {$pulses ne {}} {
        set seen [lindex [measure::crossings $time $ref $half rise] 0]
        set buffer_delay [expr {$seen - [lindex $pulses 0 0]}]
    }
    for {set cycle 0} {$cycle < $settle + $more} {incr cycle} {
        set edge [expr {[lindex $regular 0] + $cycle * $period - $buffer_delay}]
        if {$cycle >= $settle} { set edge [expr {$edge - $lead}] }
        lappend pulses [list $edge [expr {$edge + 0.5 * $period}]]
    }
    return $pulses
}

# Control lines of the start run. It stops where dn is first seen high within
# power_up, puts the clearing pulse 30 ps after that (and no earlier than
# 0.13 ns) into the reference source, and goes on, so that one operating point
# of the whole core serves both. Where dn stays low the run goes on without
# the pulse. clear_time is 0 then.
proc corerun::clearing_control {stop} {
    variable power_up
    set high [bench::corner vdd]
    set half [expr {$high / 2.0}]
    return [join [list \
        "stop when v(xcore.dn) > $half" \
        "stop when time > $power_up" \
        "run" \
        "let last = length(time) - 1" \
        "let clear_time = 0" \
        "if v(xcore.dn)\[last\] > $half" \
        "  let clear_time = time\[last\]" \
        "  if clear_time < 0.1n" \
        "    let clear_time = 0.1n" \
        "  end" \
        "  let clear_time = clear_time + 30p" \
        "  let rise_start = clear_time - 20p" \
        "  let rise_end = clear_time + 20p" \
        "  let fall_start = clear_time + 280p" \
        "  let fall_end = clear_time + 320p" \
        "  alter @vrefsrc\[pwl\] = \[ 0 0 \$&rise_start 0 \$&rise_end $high \$&fall_start $high \$&fall_end 0 [format %.6e $stop] 0 \]" \
        "end" \
        "print clear_time" \
        "delete all" \
        "resume"] \n]
}

# A run that pauses once on a stop. ngspice reports the pause on a
# "doAnalyses:" line, which bench::check_log takes for a failed analysis, and
# on the whole core it reads "Too many iterations without convergence" there
# although the run goes on. That one line, between the stop's own notice and
# "run simulation interrupted", is left out of the log that is judged.
proc corerun::paused_run {deck} {
    set message [bench::ngspice_wait [bench::ngspice_start $deck]]
    set log [file rootname $deck].log
    if {![file exists $log]} { error "corerun: ngspice left no log for $deck: $message" }
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    set stops [lsearch -all -regexp $lines {condition met: stop}]
    if {[llength $stops] != 1} { error "corerun: $deck stopped [llength $stops] times, not once (log $log)" }
    set report [expr {[lindex $stops 0] + 1}]
    set resumed [lsearch -start $report -regexp $lines {^run simulation interrupted\s*$}]
    if {![string match "doAnalyses: *" [lindex $lines $report]] || $resumed < 0 || $resumed > $report + 2} {
        error "corerun: $deck did not pause on its stop (log $log)"
    }
    set checked [file rootname $deck].checked.log
    set handle [open $checked w]
    puts -nonewline $handle [join [lreplace $lines $report $report] \n]
    close $handle
    return [bench::check_log $deck $checked $message]
}

# ---------------------------------------------------------------------------
# Core run over the pulses
# ---------------------------------------------------------------------------
# The run steps at 2 ps at every corner, with 1 ps as the second try after
# an abort. Without a tighter charge tolerance the 2 ps run stopped at ss on
# "timestep too small" at the enable source (note 1.28), as the settling run
# did at the reference edge. Its divider then drifts from a 1 ps run's by
# some picoseconds over the run (note 1.48), a ring frequency 0.02 to 0.03%
# off that the fit's own 2 ps ring runs share at every corner.
proc corerun::run_core {name setup band vlock pulses} {
    variable tail

    # Every figure ends at the last reference edge, so the run stops soon
    # after it and that pulse is cut short to fit
    lassign [lindex $pulses end] rise fall
    lset pulses end [list $rise [expr {min($fall, $rise + 0.5 * $tail)}]]
    set stop [expr {$rise + $tail}]
    set setup [started $setup $band $vlock]
    if {[catch {bench::ngspice_pool [list [core_deck $name $setup $band $vlock $pulses $stop 2p]] 1} first]} {
        if {![string match "*Timestep too small*" $first]} { error $first }
        bench::ngspice_pool [list [core_deck $name $setup $band $vlock $pulses $stop 1p]] 1
    }
    return $name.dat
}
