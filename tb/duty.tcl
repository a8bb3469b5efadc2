# ============================================================================
# duty.tcl : duty of the eight phases after the chopped trim, five seeds
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts mismatch.tcl]
source [file join [pwd] scripts duty.tcl]
source [file join [pwd] scripts loopparts.tcl]
source [file join [pwd] scripts solver.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set fref          250e6
set window_low    0.30
set window_guard  0.15
set ratio         18
set jobs          3
# Ring and final runs stop at 2 ns: against 2.8 ns over four cycles, the
# worst duty of every seed moved by 0.009% or less and the spacing by 0.07 ps
# or less (failures note 1.50)
set osc_stop      2.0e-9
set osc_cycles    2
set osc_step      2e-12
# Band picks and lock runs read only the period, over two cycles after the
# two start-up edges, as the model bench's ring runs do. A 3 ps step is 74
# points a cycle at 4.5 GHz and reads 0.03% slow against 2 ps.
set pick_stop     1.6e-9
set pick_cycles   2
set pick_step     3e-12
# The buffers settle within one period of the replayed ring, so a run of
# two and a half periods leaves one to read after the first 1.25
set buffer_periods 2.5
set ring_harmonics 12
set replay_points 64
set decide_stop   0.25e-9
set lock_span     0.08
set trip_offsets  {-40 -20 -10 -5 -2 0 2 5 10 20 40}

# ---------------------------------------------------------------------------
# Oscillator deck: ring, eight buffers, divider, detector input, PHY loads
# ---------------------------------------------------------------------------
proc level_source {name level} {
    return [format "V%-8s %-8s 0 %s" $name $name [expr {$level ? "{vdd}" : "0"}]]
}

proc control_sources {band ratio codes} {
    set lines {}
    set msel [loopparts::msel $ratio]
    for {set bit 0} {$bit < 3} {incr bit} { lappend lines [level_source band$bit [expr {($band >> $bit) & 1}]] }
    lappend lines [level_source msel0 [lindex $msel 0]] [level_source msel1 [lindex $msel 1]] [level_source en 1]
    foreach name {dsel0 dsel1 dsel2 chop} { lappend lines [level_source $name 0] }
    for {set phase 0} {$phase < 8} {incr phase} {
        set code [lindex $codes $phase]
        duty::require_code $code
        for {set bit 0} {$bit < 5} {incr bit} { lappend lines [level_source t${phase}_$bit [expr {($code >> $bit) & 1}]] }
    }
    return [join $lines \n]
}

proc trim_ports {} {
    set ports {}
    for {set phase 0} {$phase < 8} {incr phase} {
        for {set bit 0} {$bit < 5} {incr bit} { lappend ports t${phase}_$bit }
    }
    return [join $ports]
}

# Reference through a kit buffer, as in the core
proc reference_clock {delay} {
    set period [expr {1.0 / $::fref}]
    return [join [list \
        "Vrefsrc refsrc 0 pulse(0 {vdd} $delay 20p 20p [expr {0.5 * $period - 20e-12}] $period)" \
        "Rrefsrc refsrc refin 100" \
        "Xrefbuf 0 vdd refin ref BUFx4_ASAP7_75t_R"] \n]
}

# Solver tolerance of the ring and buffer decks. With the default abstol of
# 1 pA, some seeds at ff take 10 to 14 Newton iterations at every time point
# instead of 3 to 4 and a run crawls (failures note 1.39); 100 pA, far below
# every branch current that sets an edge, brings them back to 3.5.
set solver ".option method=trap rshunt=1e9 abstol=1e-10"

# The detector decks' operating point, with the averages held at presets
# far from the reference, reached NaN in its first Newton pass for one case
# of seed 4 at ff (timestep too small); starting from gmin stepping at once
# (noopiter) solves every case, with the same decisions on the other 19
# decks of that run (failures note 1.39)
set decide_solver ".option method=trap rshunt=1e9 noopiter abstol=1e-10"

# Frequency decks read only a period, which a relative tolerance of 0.3% left
# the same to 0.001% in a quarter less CPU time (failures note 1.74)
set pick_solver ".option method=trap rshunt=1e9 abstol=1e-10 reltol=3e-3"

# The detector loads each phase with 500 kOhm into its 200 fF average and
# nothing else, so the oscillator decks carry that network in its place.
# Its comparator, clock and tree only slowed every run (failures note 1.74).
proc detector_load {} {
    set lines {}
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend lines "Rdet$phase ph$phase m$phase {500k*res_scale}" "Cdet$phase m$phase 0 {200f*cap_scale}"
    }
    lappend lines \
        "* the averages settle over microseconds; start them at the reference" \
        ".ic [join [lmap phase {0 1 2 3 4 5 6 7} {string cat "v(m$phase)={vdd/2}"}]]"
    return [join $lines \n]
}

# kind is pick for a frequency deck, ring for a run that also writes the
# ring's nodes, and final for the phases alone
proc osc_body {name band vctl codes kind} {
    switch -- $kind {
        pick        { lassign [list $::pick_stop $::pick_step $::pick_solver pll_ring] stop step solver level }
        ring -
        final       { lassign [list $::osc_stop $::osc_step $::solver pll_osc] stop step solver level }
        default     { error "duty: oscillator deck kind must be pick, ring or final, not '$kind'" }
    }
    set phases {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}
    set lines {}
    if {$kind eq "pick"} { lappend lines ".include $::ring_level" "Vdiv div 0 0" }
    lappend lines \
        "Vdd vdd 0 {vdd}" \
        [control_sources $band $::ratio $codes] \
        "Vctl vctl 0 $vctl" \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "* pump reference load as the pump presents it" \
        "Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2" \
        "Xosc vctl band0 band1 band2 en iref_vco msel0 msel1 [trim_ports] [join $phases] div vdd 0 $level" \
        [detector_load]
    # The frequency decks tie div to 0 V, so a load on it would change nothing
    if {$kind ne "pick"} { lappend lines "Xdivload 0 vdd div divload BUFx4_ASAP7_75t_R" }
    # The frequency decks keep each phase's route but not the PHY's inverter,
    # which moved the ring's period by 2e-5 or less and cost a quarter of the
    # run (note 1.92). Every deck whose duty is read keeps it.
    foreach phase $phases {
        if {$kind ne "pick"} { lappend lines "Xload$phase 0 vdd $phase phy$phase INVx8_ASAP7_75t_R" }
        lappend lines "Croute$phase $phase 0 15f"
    }
    lappend lines \
        "* a current pulse across one stage starts the ring; .ic on a ring node fails the operating point" \
        "Ikick xosc.on0 xosc.op0 pwl(0 0 5p 0.7m 25p 0.7m 30p 0)" \
        $solver \
        ".tran $step $stop" \
        ".control" \
        "run" \
        "wrdata $name.dat [join [lmap phase $phases {string cat v($phase)}]]"
    if {$kind eq "ring"} { lappend lines "wrdata ${name}_ring.dat [join [lmap node [ring_nodes] {string cat v(xosc.$node)}]]" }
    lappend lines ".endc"
    return [join $lines \n]
}

# The ring's nodes in the order that buffers 0 to 7 take as their positive
# input (ph4 to ph7 take the same nodes swapped)
proc ring_nodes {} { return {op0 op1 op2 op3 on0 on1 on2 on3} }

proc osc_deck {name band vctl codes {seed {}} {kind final}} {
    set body [osc_body $name $band $vctl $codes $kind]
    if {$seed eq {}} {
        bench::write_deck $name.cir "duty oscillator $name" {vco_ring pll_osc} $body
    } else {
        mismatch::write_deck $name.cir "duty oscillator $name" {vco_ring pll_osc} $body $seed $::mismatch_cells
    }
    return $name.cir
}

# Frequency deck at the start codes
proc pick_deck {name band vctl {seed {}}} {
    return [osc_deck $name $band $vctl [lrepeat 8 $duty::start_code] $seed pick]
}

# The divide-by-M counter loads only the divider by two, behind a converter,
# so the frequency decks leave it out, with its output tied low. A lock deck
# at tt read the same period to 0.001% in a third less CPU time (failures
# note 1.74). The ring and final runs keep it.
proc write_ring_level {path} {
    set handle [open [bench::level pll_osc] r]
    set text [read $handle]
    close $handle
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.subckt\s+pll_osc\s} $line]} {
            regsub {pll_osc} $line pll_ring line
            incr found
        } elseif {[regexp {^\s*\.ends\s+pll_osc} $line]} {
            set line ".ends pll_ring"
            incr found
        } elseif {[regexp {^Xdivm\s} $line]} {
            incr found
            continue
        }
        lappend lines $line
    }
    if {$found != 3} { error "duty: pll_osc is not laid out as pll_ring expects ($found of 3 lines found)" }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Buffer deck: the eight buffers and their loads on the replayed ring
# ---------------------------------------------------------------------------
# A trim code changes only its buffer, so the trim's steps need no ring run:
# one ring run per seed at the start codes gives one period of the ring's
# nodes, and each step replays it into the buffers. The buffers must draw the
# same offsets as in the ring run, and each offset follows its instance path,
# so the buffer deck is the oscillator deck with the ring cut from the
# buffers: pll_bufs is pll_osc whose buffers take the replayed nodes as
# ports, without the ring and the divider. The bias block, which feeds only
# the ring, is left out as well. Held off in the deck, the ring and the bias
# read the same duties to 1e-4% and took a third of the run (note 1.90).
proc write_bufs_level {path} {
    set handle [open [bench::level pll_osc] r]
    set text [read $handle]
    close $handle
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.subckt\s+pll_osc\s.*\sph7 div vdd vss\s*$} $line]} {
            regsub {pll_osc} $line pll_bufs line
            append line " [join [lmap node [ring_nodes] {string cat r$node}]]"
            incr found
        } elseif {[regexp {^\s*\.ends\s+pll_osc} $line]} {
            set line ".ends pll_bufs"
            incr found
        } elseif {[regexp {^X(d2s|div2|dummy|divm)} $line]} {
            continue
        } elseif {[regexp {^Xring\s} $line]} {
            incr found
            continue
        } elseif {[regexp {^Xbuf} $line]} {
            set line [join [lmap token $line {expr {$token in [ring_nodes] ? "r$token" : $token}}]]
            incr found
        }
        lappend lines $line
    }
    if {$found != 11} { error "duty: pll_osc is not laid out as pll_bufs expects ($found of 11 lines found)" }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc buffer_deck {name vctl band codes ring_replay period seed} {
    set body [osc_body $name $band $vctl $codes final]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^(Xdivload|Xbias|Ncpload|\* pump reference load)\s} $line]} continue
        if {[regexp {^Ven\s} $line]} {
            set line [level_source en 0]
        } elseif {[regexp {^Xosc\s} $line]} {
            regsub {pll_osc$} $line "[join [lmap node [ring_nodes] {string cat r$node}]] pll_bufs" line
        } elseif {[regexp {^(Ikick|\* a current pulse)} $line]} {
            continue
        } elseif {[regexp {^\.tran} $line]} {
            set line [format ".tran %s %.6e" $::osc_step [expr {$::buffer_periods * $period}]]
        }
        lappend lines $line
    }
    # Each node is the sum of its first harmonics, a chain of sine sources:
    # a PWL replay would put a breakpoint every few picoseconds and take
    # three times the points (harmonics beyond the twelfth are below 0.1 mV)
    foreach node [ring_nodes] points $ring_replay {
        lassign [duty::harmonics $points $::ring_harmonics] mean terms
        set from r$node
        foreach term $terms {
            lassign $term k amplitude phase
            set to [expr {$k == $::ring_harmonics ? "0" : "r${node}_$k"}]
            set offset [expr {$k == 1 ? $mean : 0.0}]
            lappend lines [format "Vr%s_%d %s %s sin(%.6e %.6e %.6e 0 0 %.4f)" \
                $node $k $from $to $offset $amplitude [expr {$k / $period}] $phase]
            set from $to
        }
    }
    # the divider's output has no driver here
    lappend lines "Vdiv div 0 0"
    set body [join $lines \n]
    mismatch::write_deck $name.cir "duty buffers $name" {} \
        [string cat ".include $::bufs_level\n.include [bench::level vco_ring]\n" $body] $seed $::mismatch_cells
    return $name.cir
}

# One period of the ring's nodes from a run made with ring 1
proc read_ring {name t0 period} {
    return [replay_period [bench::read_wrdata ${name}_ring.dat 8] $t0 $period]
}

# Duty and one period of every phase from a buffer deck, whose period is
# that of its replayed ring. The window starts between edges within a
# quarter period before the last full period, so it ends a step or more
# before the run does.
proc read_buffers {name period} {
    set columns [bench::read_wrdata $name.dat 8]
    set time [lindex $columns 0]
    set half [expr {[bench::corner vdd] / 2.0}]
    set latest [expr {[lindex $time end] - $::osc_step - $period}]
    set edges {}
    foreach column [lrange $columns 1 end] {
        lappend edges {*}[measure::crossings $time $column $half rise] {*}[measure::crossings $time $column $half fall]
    }
    set from [duty::window_start $edges [expr {$latest - 0.25 * $period}] $latest]
    set to [expr {$from + $period}]
    set duties [lmap column [lrange $columns 1 end] { duty::window_duty $time $column $half $from $to }]
    return [dict create period $period duties $duties replay [replay_period $columns $from $period]]
}

# Waveforms of a finished run: frequency, duty, rising edges and one period
# of every phase for the detector deck
proc read_osc {name {cycles {}}} {
    if {$cycles eq {}} { set cycles $::osc_cycles }
    set columns [bench::read_wrdata $name.dat 8]
    set time [lindex $columns 0]
    set half [expr {[bench::corner vdd] / 2.0}]
    set rises [measure::crossings $time [lindex $columns 1] $half rise]
    if {[llength $rises] < $cycles + 2} { error "duty: run $name gave [llength $rises] edges of ph0" }
    set last [lrange $rises end-$cycles end]
    set period [expr {([lindex $last end] - [lindex $last 0]) / $cycles}]
    set start [lindex $last 0]
    set duties {}
    set edges {}
    foreach column [lrange $columns 1 end] {
        lappend duties [duty::cycle_duty $time $column $half $start]
        set phase_rises [measure::crossings $time $column $half rise]
        set edge {}
        foreach rise $phase_rises { if {$rise >= $start} { set edge $rise; break } }
        lappend edges $edge
    }
    return [dict create period $period duties $duties edges $edges t0 [expr {[lindex $last end] - $period}] \
        spacing [duty::spacing_error $edges $period] \
        replay [replay_period $columns [expr {[lindex $last end] - $period}] $period]]
}

# One period of each phase from t0, resampled at replay_points points, as PWL
# points that repeat. The solver's own points would put a breakpoint every
# picosecond or two into the detector deck and slow it several times over.
proc replay_period {columns t0 period} {
    set time [lindex $columns 0]
    if {$t0 < [lindex $time 0] || $t0 + $period > [lindex $time end]} {
        error "duty: replay period from $t0 s lies outside the run"
    }
    set points {}
    for {set phase 0} {$phase < 8} {incr phase} { lappend points {} }
    set index 0
    for {set sample 0} {$sample <= $::replay_points} {incr sample} {
        set offset [expr {$sample == $::replay_points ? 0.0 : $period * $sample / $::replay_points}]
        set now [expr {$t0 + $offset}]
        while {[lindex $time $index+1] < $now} { incr index }
        set t1 [lindex $time $index]
        set t2 [lindex $time $index+1]
        set weight [expr {$t2 > $t1 ? ($now - $t1) / ($t2 - $t1) : 0.0}]
        set stamp [format %.5e [expr {$period * $sample / $::replay_points}]]
        for {set phase 0} {$phase < 8} {incr phase} {
            set column [lindex $columns $phase+1]
            set value [expr {[lindex $column $index] + $weight * ([lindex $column $index+1] - [lindex $column $index])}]
            lset points $phase end+1 $stamp
            lset points $phase end+1 [format %.5f $value]
        }
        # the last point repeats the first, at the end of the period
        if {$sample == $::replay_points - 1} { set index 0 }
    }
    return $points
}

# At the start codes the buffer deck must give the ring run's duties, as the
# replay and the buffers' offsets are the same. The check runs from make
# duty-replay (failures note 1.50), not in the signed-off bench.
proc replay_check {ratio ring_run ring_replay bseed vseed} {
    set decks {}
    foreach seed $mismatch::seeds {
        lappend decks [buffer_deck replay_n${ratio}_s${seed} [dict get $vseed $seed] [dict get $bseed $seed] \
            [lrepeat 8 $duty::start_code] [dict get $ring_replay $seed] [dict get $ring_run $seed period] $seed]
    }
    solver::pool $decks $::jobs
    set worst 0.0
    foreach seed $mismatch::seeds deck $decks {
        set ring_duties [dict get $ring_run $seed duties]
        set buffer_duties [dict get [read_buffers [file rootname $deck] [dict get $ring_run $seed period]] duties]
        set gap [tcl::mathfunc::max {*}[lmap a $ring_duties b $buffer_duties {expr {abs($a - $b)}}]]
        set worst [expr {max($worst, $gap)}]
        puts [format "replay N = %d seed %d: buffer deck against ring run at code %d, largest duty gap %.3f%%" \
            $ratio $seed $duty::start_code $gap]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Fit: band and lock point of each ratio, as the logic's search keeps them
# ---------------------------------------------------------------------------
# Nominal ring frequencies at {band vctl ...} points, as short as the band
# picks
proc frequencies {points} {
    set decks {}
    foreach point $points {
        lassign $point band vctl
        lappend decks [pick_deck [format fit_b%d_%03d $band [expr {round($vctl * 1000)}]] $band $vctl]
    }
    solver::pool $decks $::jobs
    return [lmap deck $decks { expr {1.0 / [dict get [read_osc [file rootname $deck] $::pick_cycles] period]} }]
}

# Ring frequencies of one seed at {band vctl ...} points, for the shared
# lock-point procedure; the runs are as short as the band picks
proc seed_frequencies {ratio seed points} {
    set decks {}
    foreach point $points {
        lassign $point band vctl
        set name [format n%d_s%d_fix%d_%04d $ratio $seed $band [expr {round($vctl * 10000)}]]
        lappend decks [pick_deck $name $band $vctl $seed]
    }
    solver::pool $decks $::jobs
    return [lmap deck $decks { expr {1.0 / [dict get [read_osc [file rootname $deck] $::pick_cycles] period]} }]
}

# Fastest band below the target at mid-window (the slower band of the
# search's last pair), band 7 when every band is above it
proc pick_band {mid_frequencies target} {
    set best 7
    for {set band 7} {$band >= 0} {incr band -1} {
        if {[lindex $mid_frequencies $band] < $target} { set best $band }
    }
    return $best
}

# The same band by bisection of the nominal ring at mid-window: the bands
# slow as their index rises, so three runs find the fastest band below the
# target where pick_band needs all eight (band 7 when every band is above)
proc nominal_band {middle target} {
    set low 0
    set high 7
    set seen {}
    while {$low < $high} {
        set band [expr {($low + $high) / 2}]
        set frequency [lindex [frequencies [list [list $band $middle]]] 0]
        lappend seen $band $frequency
        if {$frequency < $target} { set high $band } else { set low [expr {$band + 1}] }
    }
    return [list $low $seen]
}

# ---------------------------------------------------------------------------
# Detector deck: the detector alone on the replayed phases, one seed
# ---------------------------------------------------------------------------
# Every detector deck of a seed holds the same devices in the same order, so
# each draws the same offsets. The averaging poles are 100 ns, beyond a short
# run, and pll_ctrl waits ten of them after each code, so each case starts
# every phase's average and the second pole settled at its preset and reads
# dout after one reference edge. cases holds {label dsel chop preset}.
proc decide_deck {name replay seed cases} {
    set vdd [bench::corner vdd]
    set lines [list "Vdd vdd 0 {vdd}" [reference_clock 0.05n] \
        "Xd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dsel0 dsel1 dsel2 chop ref dout vdd 0 duty_det"]
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend lines "Vph$phase ph$phase 0 pwl([join [lindex $replay $phase]]) r=0"
    }
    for {set bit 0} {$bit < 3} {incr bit} { lappend lines "Vdsel$bit dsel$bit 0 0" }
    lappend lines "Vchop chop 0 0" ".param vpre={vdd/2}" \
        ".ic [join [lmap phase {0 1 2 3 4 5 6 7} {string cat "v(xd.m$phase)={vpre}"}]] v(xd.avg)={vpre} v(xd.ref)={vdd/2}" \
        $::decide_solver ".control"
    # reset drops every alter, so the sources are set after it
    foreach case $cases {
        lassign $case label dsel chop preset
        set select [lmap bit {0 1 2} {format "alter vdsel%d dc=%s" $bit [expr {($dsel >> $bit) & 1 ? $vdd : 0}]}]
        lappend lines [format "alterparam vpre = %.6f" $preset] \
            "reset" {*}$select "alter vchop dc=[expr {$chop ? $vdd : 0}]" "tran 5p $::decide_stop" \
            "meas tran $label find v(dout) at=[expr {$::decide_stop - 0.01e-9}]" "print $label"
    }
    lappend lines ".endc"
    mismatch::write_deck $name.cir "duty detector decisions $name" {} [join $lines \n] $seed $::mismatch_cells
    return $name.cir
}

# Trip points of both chop states, as offsets of the average from the
# reference, from a sweep of the preset
proc trip_cases {} {
    set half [expr {[bench::corner vdd] / 2.0}]
    set cases {}
    foreach chop {0 1} {
        set index 0
        foreach offset $::trip_offsets {
            lappend cases [list trip${chop}_$index 0 $chop [expr {$half + 1e-3 * $offset}]]
            incr index
        }
    }
    return $cases
}

proc read_trips {log} {
    set vdd [bench::corner vdd]
    set result {}
    foreach chop {0 1} {
        set levels {}
        set index 0
        foreach offset $::trip_offsets {
            lappend levels [expr {1e-3 * $offset}] [duty::level [bench::log_value $log trip${chop}_$index] $vdd]
            incr index
        }
        lassign [duty::trip_point $levels] trip sense
        # pll_ctrl counts dout low in the chopped half as above
        if {$chop} { set sense [expr {-$sense}] }
        dict set result $chop [list [expr {100.0 * $trip / $vdd}] $sense]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set vdd [bench::corner vdd]
    set window_high [expr {$vdd - $window_guard}]
    set middle [expr {($window_low + $window_high) / 2.0}]
    set started [clock seconds]
    set replay_check 0
    if {[info exists ::env(QUAVEL_DUTY_REPLAY)] && $::env(QUAVEL_DUTY_REPLAY) ne ""} {
        if {$::env(QUAVEL_DUTY_REPLAY) ni {0 1}} { error "duty: QUAVEL_DUTY_REPLAY must be 0 or 1, not '$::env(QUAVEL_DUTY_REPLAY)'" }
        set replay_check $::env(QUAVEL_DUTY_REPLAY)
    }

    set ::ring_level [write_ring_level [file join [pwd] pll_ring.spice]]
    set ::bufs_level [write_bufs_level [file join [pwd] pll_bufs.spice]]

    # N = 18, the speed extreme. The search keeps the slower band of its last
    # pair, so every lock point lies below mid-window, and at tt the N = 18
    # lock point is also the highest of the four ratios, where the swing is
    # smallest (N = 12 to 18 at 0.378, 0.379, 0.388 and 0.414 V, duty bench
    # fit at tt). The nominal ring at mid-window, bisected over the bands,
    # picks the band.
    set target [expr {$ratio * $fref}]
    lassign [nominal_band $middle $target] band seen
    puts "band $band for N = $ratio; mid-window GHz by band: [join [lmap {b f} $seen {format %d:%.3f $b [expr {$f / 1e9}]}]]"

    set ::mismatch_cells [file join [pwd] cells_mismatch.spice]
    mismatch::write_cells [bench::corner cells] $::mismatch_cells [bench::corner vth_sigma_fin]

    set all_final {}
    set errors 0
    set inside 0
    set spacing_worst 0.0
    foreach ratio [list $ratio] {
        # Each seed's own band and lock point. Mismatch moves a ring by
        # several percent at a fixed vctl, so the logic's search may keep a
        # neighbour of the nominal band for a seed, and the loop then moves
        # vctl to the lock point. The band comes from the seed's rings at
        # mid-window, and the lock point from there and a point below it,
        # refined by a run at the interpolated point.
        set mids [dict create]
        foreach seed $mismatch::seeds {
            dict set mids $seed [lrepeat 8 {}]
            foreach candidate [lsort -integer -unique [list [expr {max(0, $band - 1)}] $band]] {
                dict set wanted $seed $candidate 1
            }
        }
        for {set round 0} {[dict size $wanted]} {incr round} {
            if {$round == 4} { error "duty: no band found for seeds [dict keys $wanted] in four rounds" }
            set decks {}
            set runs {}
            dict for {seed bands} $wanted {
                foreach candidate [dict keys $bands] {
                    lappend decks [pick_deck n${ratio}_s${seed}_b${candidate}_mid $candidate $middle $seed]
                    lappend runs [list $seed $candidate]
                }
            }
            solver::pool $decks $jobs
            foreach run $runs deck $decks {
                lassign $run seed candidate
                dict set mids $seed [lreplace [dict get $mids $seed] $candidate $candidate \
                    [expr {1.0 / [dict get [read_osc [file rootname $deck] $pick_cycles] period]}]]
            }

            # A band not run counts as above the target when it is faster
            # than every band run, and below it when slower; the pick must
            # have run itself and the band just faster than it
            set wanted [dict create]
            foreach seed $mismatch::seeds {
                set seen [dict get $mids $seed]
                set known [lsearch -all -not -exact $seen {}]
                set filled {}
                for {set candidate 0} {$candidate < 8} {incr candidate} {
                    set value [lindex $seen $candidate]
                    if {$value eq {}} { set value [expr {$candidate < [lindex $known 0] ? "Inf" : 0.0}] }
                    lappend filled $value
                }
                set chosen [pick_band $filled $target]
                foreach needed [list $chosen [expr {$chosen - 1}]] {
                    if {$needed >= 0 && [lindex $seen $needed] eq {}} { dict set wanted $seed $needed 1 }
                }
                dict set bseed $seed $chosen
            }
        }
        set decks {}
        foreach seed $mismatch::seeds {
            set chosen [dict get $bseed $seed]
            dict set fmid $seed [lindex [dict get $mids $seed] $chosen]
            lappend decks [pick_deck n${ratio}_s${seed}_lock $chosen [expr {$middle - $lock_span}] $seed]
        }
        solver::pool $decks $jobs
        foreach seed $mismatch::seeds {
            set f0 [dict get $fmid $seed]
            set f1 [expr {1.0 / [dict get [read_osc n${ratio}_s${seed}_lock $pick_cycles] period]}]
            if {$f1 <= $f0} { error "duty: seed $seed does not speed up as vctl falls ($f0 and $f1 Hz)" }
            set curve [list [list $middle $f0] [list [expr {$middle - $lock_span}] $f1]]
            if {$f1 < $target} {
                set below [expr {$middle - 2.0 * $lock_span}]
                lappend curve [list $below [lindex [seed_frequencies $ratio $seed [list [list [dict get $bseed $seed] $below]]] 0]]
            }
            set lock [lindex [loopparts::ring_locks [list [list [dict get $bseed $seed] $curve $target "seed $seed"]] {} \
                [list seed_frequencies $ratio $seed]] 0]
            dict set vseed $seed [dict get $lock vlock]
        }

        # Two passes per seed, chop low and chop high, side by side. Runs at
        # the same seed and codes are shared, as both passes start at 16.
        set codes [dict create]
        foreach seed $mismatch::seeds {
            foreach pass {0 1} { dict set codes $seed $pass [lrepeat 8 $duty::start_code] }
        }

        # One ring run per seed at the start codes; its last period drives
        # the buffer decks of every step
        set decks {}
        foreach seed $mismatch::seeds {
            lappend decks [osc_deck n${ratio}_s${seed}_ring [dict get $bseed $seed] [dict get $vseed $seed] \
                [lrepeat 8 $duty::start_code] $seed ring]
        }
        solver::pool $decks $jobs
        foreach seed $mismatch::seeds {
            set run [read_osc n${ratio}_s${seed}_ring]
            dict set ring_run $seed $run
            dict set ring_replay $seed [read_ring n${ratio}_s${seed}_ring [dict get $run t0] [dict get $run period]]
        }

        # The ring runs are the start codes' waveforms, so every step's
        # decisions at code 16 read the ring run itself
        set osc [dict create]
        foreach seed $mismatch::seeds {
            dict set osc [list $seed [lrepeat 8 $duty::start_code]] [dict get $ring_run $seed]
        }
        if {$replay_check} { set replay_error [replay_check $ratio $ring_run $ring_replay $bseed $vseed] }

        for {set step 0} {$step < $duty::bits} {incr step} {
            set decks {}
            set names {}
            foreach seed $mismatch::seeds {
                foreach pass {0 1} {
                    set key [list $seed [dict get $codes $seed $pass]]
                    if {[dict exists $osc $key] || $key in $names} continue
                    lappend names $key
                    lappend decks [buffer_deck buf_n${ratio}_s${seed}_$step$pass [dict get $vseed $seed] [dict get $bseed $seed] \
                        [lindex $key 1] [dict get $ring_replay $seed] [dict get $ring_run $seed period] $seed]
                }
            }
            solver::pool $decks $jobs
            foreach key $names deck $decks {
                dict set osc $key [read_buffers [file rootname $deck] [dict get $ring_run [lindex $key 0] period]]
            }

            # Detector decisions for every phase in each pass's chop state,
            # and its trip points once. Passes at the same codes share a deck,
            # as they share the replayed phases.
            set decks {}
            set deck_of [dict create]
            foreach seed $mismatch::seeds {
                set groups [dict create]
                foreach pass {0 1} { dict lappend groups [dict get $codes $seed $pass] $pass }
                dict for {key passes} $groups {
                    set run [dict get $osc [list $seed $key]]
                    set cases_now {}
                    foreach pass $passes {
                        for {set phase 0} {$phase < 8} {incr phase} {
                            set mean [duty::pwl_mean [lindex [dict get $run replay] $phase]]
                            lappend cases_now [list pass${pass}_$phase $phase $pass $mean]
                        }
                        dict set deck_of $seed $pass [llength $decks]
                    }
                    if {$step == 0 && 0 in $passes} { lappend cases_now {*}[trip_cases] }
                    lappend decks [decide_deck dec_n${ratio}_s${seed}_$step[join $passes {}] [dict get $run replay] $seed $cases_now]
                }
            }
            set logs [bench::ngspice_pool $decks $jobs]

            # Decisions read from dout, checked against the measured duty
            set bit [expr {$duty::bits - 1 - $step}]
            foreach seed $mismatch::seeds {
                set log0 [lindex $logs [dict get $deck_of $seed 0]]
                set log1 [lindex $logs [dict get $deck_of $seed 1]]
                if {$step == 0} {
                    set trips [read_trips $log0]
                    dict set band_of $seed $trips
                    lassign [dict get $trips 0] trip0 sense0
                    lassign [dict get $trips 1] trip1 sense1
                    dict set offset_of $ratio $seed [expr {($trip0 + $trip1) / 2.0}]
                    puts [format "detector N = %d seed %d: trip %.3f%% direct, %.3f%% chopped, sense %d %d" \
                        $ratio $seed $trip0 $trip1 $sense0 $sense1]
                    if {$sense0 != 1 || $sense1 != 1} {
                        puts "detector N = $ratio seed $seed: a chop state reads the average the wrong way"
                    }
                    puts [format "ring N = %d seed %d: band %d, vctl %.4f V, %.4f GHz" $ratio $seed \
                        [dict get $bseed $seed] [dict get $vseed $seed] \
                        [expr {1e-9 / [dict get $ring_run $seed period]}]]
                }
                lassign [dict get $band_of $seed 0] trip0
                lassign [dict get $band_of $seed 1] trip1
                set low [expr {min($trip0, $trip1)}]
                set high [expr {max($trip0, $trip1)}]
                foreach pass {0 1} log [list $log0 $log1] {
                    set run [dict get $osc [list $seed [dict get $codes $seed $pass]]]
                    set next {}
                    for {set phase 0} {$phase < 8} {incr phase} {
                        set clear [duty::above [duty::level [bench::log_value $log pass${pass}_$phase] $vdd] $pass]
                        set measured [lindex [dict get $run duties] $phase]
                        set seen [expr {100.0 * [duty::pwl_mean [lindex [dict get $run replay] $phase]] / $vdd}]
                        set wrong [duty::decision_error $clear $measured $low $high]
                        incr errors $wrong
                        if {$measured >= 50.0 + $low && $measured <= 50.0 + $high} { incr inside }
                        set code [lindex [dict get $codes $seed $pass] $phase]
                        puts [format "decision N = %d seed %d pass %d ph%d bit %d code %2d: duty %.3f%%, mean %.3f%%, clear %d%s" \
                            $ratio $seed $pass $phase $bit $code $measured $seen $clear [expr {$wrong ? ", wrong" : ""}]]
                        lappend next [duty::next_code $code $bit $clear]
                    }
                    dict set codes $seed $pass $next
                }
            }
        }

        # Final codes, the mean of the two passes, run once more
        set decks {}
        foreach seed $mismatch::seeds {
            set final [lmap direct [dict get $codes $seed 0] chopped [dict get $codes $seed 1] {duty::mean_code $direct $chopped}]
            dict set codes $seed final $final
            lappend decks [osc_deck n${ratio}_s${seed}_final [dict get $bseed $seed] [dict get $vseed $seed] $final $seed]
        }
        solver::pool $decks $jobs
        foreach seed $mismatch::seeds {
            dict set final_run $seed [read_osc n${ratio}_s${seed}_final]
        }

        # Final codes: duty and spacing of each seed
        set seed_worst {}
        foreach seed $mismatch::seeds {
            set run [dict get $final_run $seed]
            set duties [dict get $run duties]
            lappend all_final {*}$duties
            lappend seed_worst [duty::worst $duties]
            set spacing_worst [expr {max($spacing_worst, [dict get $run spacing])}]
            puts [format "final N = %d seed %d: codes %s (passes %s and %s), duty %s %%, spacing %.3f ps" $ratio $seed \
                [dict get $codes $seed final] [dict get $codes $seed 0] [dict get $codes $seed 1] \
                [join [lmap value $duties {format %.2f $value}]] [expr {1e12 * [dict get $run spacing]}]]
        }
        mismatch::check_distinct "worst duty at N = $ratio" $seed_worst
        bench::figure duty_n${ratio}_pct [duty::worst $seed_worst]
    }

    set offset 0.0
    dict for {ratio seeds} $offset_of { dict for {seed value} $seeds { set offset [expr {max($offset, abs($value))}] } }
    bench::figure duty_pct               [duty::worst $all_final]
    bench::figure decision_errors        $errors
    bench::figure decisions_in_dead_band $inside
    bench::figure spacing_error_ps       [expr {1e12 * $spacing_worst}]
    bench::figure detector_offset_pct    $offset
    if {$replay_check} { bench::figure replay_error_pct $replay_error }
    puts [format "wall time %.1f minutes" [expr {([clock seconds] - $started) / 60.0}]]
}
