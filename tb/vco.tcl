# ============================================================================
# vco.tcl : ring oscillator tuning, range and divider reach
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts vco_measure.tcl]
source [file join [pwd] scripts solver.tcl]

namespace eval vco {
    variable parallel 3
    variable ratio_m  9
    variable running  0
    variable wake     0
    variable status   [dict create]
}

# ---------------------------------------------------------------------------
# Test fixture: ring, bias block, loads, kick
# ---------------------------------------------------------------------------
proc vco::fixture {chain control {band 0}} {
    set vdd [bench::corner vdd]
    set text [format ".param b0=%d b1=%d b2=%d\n" [expr {$band & 1}] [expr {($band >> 1) & 1}] [expr {($band >> 2) & 1}]]
    append text "
vring vring 0 {vdd}
vdd   vdd   0 {vdd}
vctl  vctl  0 $control
vb0   band0 0 {b0*vdd}
vb1   band1 0 {b1*vdd}
vb2   band2 0 {b2*vdd}
Xring vctl band0 band1 band2 vdd iref_vco op0 op1 op2 op3 on0 on1 on2 on3 vring 0 vco_ring

* references
Xbias  vdd iref_cp iref_vco vmid vdd 0 bias
Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2
"
    append text [format ".nodeset v(xbias.vp)=%.4f v(xbias.nb)=0.28 v(xbias.kick)=0\n" [expr {$vdd - 0.27}]]
    append text "
* a 20 ps current pulse across op0/on0 starts the ring, because .ic on a
* ring node fails the operating point
ikick on0 op0 pwl(0 0 5p 0.7m 25p 0.7m 30p 0)

* phase buffers: pair k feeds buffers k and k+4 with the inputs swapped
vtrim1 trim_hi 0 {vdd}
vtrim0 trim_lo 0 0
"
    for {set k 0} {$k < 4} {incr k} {
        set j [expr {$k + 4}]
        append text "Xbuf$k op$k on$k trim_lo trim_lo trim_lo trim_lo trim_hi ph$k vdd 0 clkbuf\n"
        append text "Xbuf$j on$k op$k trim_lo trim_lo trim_lo trim_lo trim_hi ph$j vdd 0 clkbuf\n"
    }
    # Each phase keeps its route but not the PHY's inverter, which lies two
    # inverters past the buffer's input pair and moved the ring by 1.4e-7 of
    # its frequency, against a third of each run's CPU time (note 1.92)
    for {set k 0} {$k < 8} {incr k} {
        append text "Croute$k ph$k 0 15f\n"
    }
    append text "\n* feedback converter and three dummies, each into a divide-by-2\n"
    for {set k 0} {$k < 4} {incr k} {
        append text "Xd2s$k op$k on$k clk$k vdd vdd 0 d2s\n"
        append text "Xdiv$k clk$k half$k halfb$k vdd 0 div2\n"
    }
    if {$chain} {
        append text "Xdivm half0 vdd vdd divout vdd 0 div_m\n"
        append text "Xpfdload 0 vdd divout pfdin BUFx4_ASAP7_75t_R\n"
    }
    append text "\n* wire load on every net made here\n"
    set nets {vctl band0 band1 band2 iref_vco iref_cp vmid trim_hi trim_lo}
    for {set k 0} {$k < 4} {incr k} { lappend nets op$k on$k clk$k half$k halfb$k }
    for {set k 0} {$k < 8} {incr k} { lappend nets ph$k }
    if {$chain} { lappend nets divout pfdin }
    foreach net $nets { append text "Cwire_$net $net 0 {cwire}\n" }
    append text "
* rshunt gives every node 1 GOhm to ground. Without it the operating point
* fails at tt and ff, on nodes held only by off devices next to the kit's
* 1 mOhm contact resistors.
.option method=trap rshunt=1e9
"
    return $text
}

# ---------------------------------------------------------------------------
# Frequency guess, only to size each transient
# ---------------------------------------------------------------------------
# Fitted to the tuning runs at tt, scaled to the lowest ratio of measured to
# fitted frequency at each corner in the local CI run of 24 December. Any
# other corner takes the ss scale. A point that comes out short is run again.
# Above vdd - 0.20 V the fixed-load lift slows the ring further (note
# 1.109), and a guess that stays high there runs those points twice.
proc vco::guess {band vctl} {
    set scales {tt 1.0 ss 0.71 ff 1.6}
    set corner [bench::corner name]
    set scale [expr {[dict exists $scales $corner] ? [dict get $scales $corner] : 0.71}]
    set lift [expr {exp(-1.5 * max(0.0, $vctl - ([bench::corner vdd] - 0.20)))}]
    return [expr {$lift * $scale * 5.2 * exp(-2.0 * ($vctl - 0.425)) / pow(1.14, $band)}]
}

# Every point of the local CI run of 24 December had its eight edges and a
# settled swing within 8.9 periods, start-up included (the kick puts about
# 50 mV on the ring, near the swing of the slow end, so little growth is
# left there). A point whose amplitude has not settled is run again for
# twice as long. The stop is a whole number of steps because a stop between
# steps once ended a run on "Timestep too small" at its last time point.
proc vco::stop_time {band vctl step} {
    variable periods
    set stop [expr {($periods + 5) / ([guess $band $vctl] * 1e9)}]
    return [expr {$step * ceil($stop / $step)}]
}

# A 150th of the expected period, in whole picoseconds from 2 to 4. At
# 1.31 GHz (band 7 at the window's top at ss) 4 ps reads 0.007% below 2 ps,
# and 6 ps stopped on "Timestep too small" at 1.75 GHz at tt (note 1.53).
proc vco::step {band vctl} {
    set step [expr {floor(1e12 / (150.0 * [guess $band $vctl] * 1e9))}]
    return [expr {min(4.0, max(2.0, $step)) * 1e-12}]
}

# ---------------------------------------------------------------------------
# Parallel ngspice runs
# ---------------------------------------------------------------------------
proc vco::launch {deck} {
    variable running
    set log [file rootname $deck].log
    file delete $log
    # ngspice -o gives up its standard output at once, so the pipe would
    # reach end of file while the run goes on and the close in vco::drain
    # would hold the bench until that deck ends, with no other deck started
    # (note 1.40). The shell keeps the pipe open until ngspice exits and
    # passes on its exit status.
    set pipe [open |[list sh -c {ngspice -b "$1" -o "$2"} sh $deck $log 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list vco::drain $pipe $deck]
    incr running
}

proc vco::drain {pipe deck} {
    variable running
    variable status
    variable wake
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    dict set status $deck [list $failed $message]
    incr running -1
    incr wake
}

# Abort check of bench::ngspice, applied to every log
proc vco::check {deck} {
    variable status
    lassign [dict get $status $deck] failed message
    if {!$failed} { set message "" }
    bench::check_log $deck [file rootname $deck].log $message
}

# Decks start in the order given, at most $parallel at a time with any
# deck already running; returns when all of these have finished
proc vco::run_decks {decks} {
    run_decks_unchecked $decks
    rerun_failed $decks
    foreach deck $decks { check $deck }
}

# Decks whose run on KLU failed run once more on Sparse, with the KLU log
# kept as .klu.log (solver.tcl). Decks written for Sparse are left as they
# are, for the caller's checks.
proc vco::rerun_failed {decks} {
    set again {}
    foreach deck $decks {
        if {[catch {check $deck}] && [solver::uses_klu $deck]} {
            set log [file rootname $deck].log
            if {[file exists $log]} { file rename -force $log [file rootname $deck].klu.log }
            solver::choose $deck 0
            lappend again $deck
        }
    }
    if {$again ne {}} {
        puts "vco: [llength $again] decks failed on KLU and run on Sparse: [join [lmap deck $again {file tail $deck}] {, }]"
        run_decks_unchecked $again
    }
}

# Queue of vco::run_decks, with the log checks left to the caller
proc vco::run_decks_unchecked {decks} {
    variable parallel
    variable running
    variable status
    foreach deck $decks { dict unset status $deck }
    set queue $decks
    while {1} {
        while {$running < $parallel && [llength $queue] > 0} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        set open [llength $queue]
        foreach deck $decks {
            if {![dict exists $status $deck]} { incr open }
        }
        if {$open == 0} break
        vwait ::vco::wake
    }
}

proc vco::finish {deck} {
    variable status
    while {![dict exists $status $deck]} { vwait ::vco::wake }
    rerun_failed [list $deck]
    check $deck
}

# ---------------------------------------------------------------------------
# Free-running points: one deck for each {band vctl}
# ---------------------------------------------------------------------------
proc vco::write_point {name band vctl stop step} {
    set body [fixture 0 $vctl $band]
    append body ".control\n"
    append body [format "tran %dp %dp\n" [expr {round($step * 1e12)}] [expr {round($stop * 1e12)}]]
    append body "let ring = v(op0)-v(on0)\nwrdata $name.txt ring i(vring)\n.endc\n"
    bench::write_deck $name.cir "vco bench: $name" {vco_ring} $body
    return [solver::choose $name.cir 1]
}

# Deck name of a point
proc vco::point_name {band vctl attempt} {
    return [format "band%d_%04d_%d" $band [expr {round($vctl * 1e4)}] $attempt]
}

# Runs every {band vctl} point and returns {band vctl} -> {frequency power}.
# A short point is run once more, twice as long. A point that stops on
# "Timestep too small" is run again at half its step, at least 1 ps, with
# its first log kept beside it as .coarse.log (note 1.40).
proc vco::run_points {points} {
    set results [dict create]
    set pending [dict create]
    foreach point $points {
        lassign $point band vctl
        set step [step $band $vctl]
        dict set pending $point [list [stop_time $band $vctl $step] $step]
    }
    set vdd [bench::corner vdd]
    for {set attempt 0} {$attempt < 2 && [dict size $pending] > 0} {incr attempt} {
        set order [lsort -real -decreasing -index 1 [lmap {point run} $pending {
            list $point [expr {[lindex $run 0] / [lindex $run 1]}]
        }]]
        set decks [dict create]
        foreach entry $order {
            set point [lindex $entry 0]
            lassign $point band vctl
            lassign [dict get $pending $point] stop step
            set name [point_name $band $vctl $attempt]
            file delete $name.txt
            dict set decks $point [write_point $name $band $vctl $stop $step]
        }
        run_decks_unchecked [dict values $decks]
        rerun_failed [dict values $decks]

        set finer [dict create]
        dict for {point deck} $decks {
            if {[catch {check $deck} message options]} {
                lassign [dict get $pending $point] stop step
                if {![string match "*imestep too small*" $message] || $step < 1.5e-12} {
                    return -options $options $message
                }
                set step [expr {max(1e-12, 1e-12 * floor($step / 2e-12))}]
                file rename -force [file rootname $deck].log [file rootname $deck].coarse.log
                lassign $point band vctl
                dict set finer $point [write_point [file rootname $deck] $band $vctl $stop $step]
                dict set pending $point [list $stop $step]
            }
        }
        if {[dict size $finer] > 0} { run_decks [dict values $finer] }

        set retry [dict create]
        dict for {point deck} $decks {
            set value [measure_point [file rootname $deck].txt $vdd]
            if {$value eq {}} {
                lassign [dict get $pending $point] stop step
                dict set retry $point [list [expr {2 * $stop}] $step]
            } else {
                dict set results $point $value
            }
        }
        set pending $retry
    }
    if {[dict size $pending] > 0} {
        error "vco: no steady ring over $vco::periods cycles at [join [dict keys $pending] {, }]"
    }
    return $results
}

# ---------------------------------------------------------------------------
# Ramp decks: divider reach and the pump's lower limit
# ---------------------------------------------------------------------------
# The operating point below about 0.2 V does not converge while the replica
# is out of regulation there, so these runs start at 0.30 V and vctl falls to
# its target in 100 ps, as the pump would drive it. vbn then slews for about
# 4 ns on the tail gates, and the measure starts after that. Only the reach
# deck carries the divider chain.
proc vco::write_ramp {name band target chain stop step} {
    set control [expr {[string match PWL(* $target] ? $target : "PWL(0 0.30 100p 0.30 200p $target)"}]
    set body [fixture $chain $control $band]
    append body "
.control
tran [format %dp [expr {round($step * 1e12)}]] [format %dp [expr {round($stop * 1e12)}]]
let ring = v(op0)-v(on0)
wrdata $name.txt ring [expr {$chain ? {v(divout)} : {v(op0)}}]
.endc
"
    bench::write_deck $name.cir "vco bench: $name" {vco_ring} $body
    return [solver::choose $name.cir 1]
}

proc vco::write_reach {name stop step} {
    return [write_ramp $name 0 0.10 1 $stop $step]
}

# Ramp deck that holds vctl at each level of windows {level from to} up to
# that window's end, moving to the next level in 100 ps
proc vco::write_steps {name band windows step} {
    set pwl "0 0.30 100p 0.30 200p [lindex $windows 0 0]"
    foreach window [lrange $windows 0 end-1] next [lrange $windows 1 end] {
        set to [lindex $window 2]
        append pwl [format " %.4e %s %.4e %s" $to [lindex $window 0] [expr {$to + 100e-12}] [lindex $next 0]]
    }
    set stop [expr {$step * ceil([lindex $windows end 2] / $step)}]
    return [write_ramp $name $band "PWL($pwl)" 0 $stop $step]
}

# Ring frequency and the check that every div_m period after start-up
# holds exactly 2M ring cycles, over at least three periods
proc vco::measure_reach {file start} {
    variable ratio_m
    lassign [bench::read_wrdata $file 2] time ring divout
    set half [expr {[bench::corner vdd] / 2.0}]
    set ring_edges [ring_edges $time $ring $start]
    set div_edges {}
    foreach edge [measure::crossings $time $divout $half rise] {
        if {$edge > $start} { lappend div_edges $edge }
    }
    if {[llength $ring_edges] < 2} { return {} }
    set frequency [expr {[measure::frequency $ring_edges] / 1e9}]
    if {[llength $div_edges] < 4} { return [list $frequency {}] }
    set reach 1
    foreach first [lrange $div_edges 0 end-1] second [lrange $div_edges 1 end] {
        set cycles 0
        foreach edge $ring_edges {
            if {$edge > $first && $edge <= $second} { incr cycles }
        }
        if {$cycles != 2 * $ratio_m} { set reach 0 }
    }
    return [list $frequency $reach]
}

# ---------------------------------------------------------------------------
# Replica regulation: DC sweep of vctl over the pump's range
# ---------------------------------------------------------------------------
# The replica is swept alone, with the bias block for its reference, because
# the whole ring loses the DC solution below about 0.2 V where the replica is
# out of regulation; vbn only drives gates, so nothing else sets its level.
proc vco::write_replica {name low high} {
    set vdd [bench::corner vdd]
    set steps [expr {int(ceil(($high - $low) / 0.01 - 1e-9))}]

    # ngspice drops a last point that rounding puts just past the stop value,
    # so the sweep is told to run 1 mV beyond it
    set body "
vdd   vdd   0 {vdd}
vctl  vctl  0 0.40
Xbias  vdd iref_cp iref_vco vmid vdd 0 bias
Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2
[format {.nodeset v(xbias.vp)=%.4f v(xbias.nb)=0.28 v(xbias.kick)=0} [expr {$vdd - 0.27}]]
Xrep  vctl vbn vdd vfix iref_vco vdd 0 vco_bias
"
    foreach net {vctl vbn vfix iref_vco iref_cp vmid} { append body "Cwire_$net $net 0 {cwire}\n" }
    append body "
.option method=trap rshunt=1e9
.control
dc vctl [format %.4f $high] [format %.4f [expr {$low - 0.001}]] -[format %.10f [expr {($high - $low) / $steps}]]
wrdata $name.txt v(xrep.vrep)
.endc
"
    bench::write_deck $name.cir "vco bench: replica regulation" {} $body
    return $name.cir
}

bench::main {
    bench::setup
    set vco::parallel [bench::pool_width $vco::parallel]
    set vdd    [bench::corner vdd]
    set low    0.30
    set high   [format %.4f [expr {$vdd - 0.15}]]
    set slow   [format %.4f [expr {$vdd - 0.05}]]

    # -----------------------------------------------------------------------
    # Tuning ends, ring_min, divider reach and replica sweep
    # -----------------------------------------------------------------------
    # Rows read only the ends of each band. QUAVEL_TUNING_POINTS=N runs N
    # points evenly across the window for the tuning plot (make vco).
    set count 2
    if {[info exists env(QUAVEL_TUNING_POINTS)]} { set count $env(QUAVEL_TUNING_POINTS) }
    set window [vco::window $low $high $count]
    set points {}
    for {set band 0} {$band < 8} {incr band} {
        set tuning($band) {}
        foreach vctl $window {
            lappend tuning($band) [list $band $vctl]
            lappend points [list $band $vctl]
        }
    }
    lappend points [list 7 $slow]

    # Band 7 at the window's middle, where the band search holds vctl, must
    # stay below the smallest target so that N = 12 is not searched past
    set middle [format %.4f [expr {($low + $high) / 2.0}]]
    if {[list 7 $middle] ni $points} { lappend points [list 7 $middle] }

    # Tuning sign above the window: a ladder from 50 mV below the window's
    # top to the pump's upper limit in bands 0 and 7, closing in 20 mV steps
    set ladder [lmap offset {0.20 0.15 0.07 0.05} { format %.4f [expr {$vdd - $offset}] }]
    foreach band {0 7} {
        foreach vctl $ladder {
            if {[list $band $vctl] ni $points} { lappend points [list $band $vctl] }
        }
    }

    # The reach deck is sized for the faster of 8 GHz and the guess at
    # vctl = 0.10 V, which lay 17 to 21% below the ring at tt and ff. Its
    # step is a 60th of the guessed period in whole picoseconds, so 2 ps at
    # ss, where the ring read 0.11% below 1 ps, and 1 ps at tt and ff, where
    # 2 ps read 0.7% low at ff (note 1.53).
    set reach_start 5e-9
    set reach_guess [expr {[vco::guess 0 0.10] * 1e9}]
    set reach_step  [expr {1e-12 * min(2.0, max(1.0, floor(1e12 / (60.0 * $reach_guess))))}]
    set reach_stop  [expr {$reach_start + 4.5 * 2 * $vco::ratio_m / max(8e9, $reach_guess)}]
    set reach_stop  [expr {$reach_step * ceil($reach_stop / $reach_step)}]

    set replica_deck [vco::write_replica replica 0.10 $slow]
    set reach_deck [vco::write_reach reach0 $reach_stop $reach_step]
    vco::launch $reach_deck

    # Tuning sign below the window: bands 0 and 7 at 0.12 V then 0.10 V, each
    # pair in one deck at one step, whose second level settles in well under
    # the 1.5 ns given, being 20 mV. The reach deck's 0.10 V runs at another
    # step and with the divider chain, so it is not paired with these.
    set bottom_decks [dict create]
    foreach {band levels} {0 {0.12 0.10} 7 {0.12 0.10}} {
        set windows {}
        set from $reach_start
        foreach level $levels {
            set guess [expr {[vco::guess $band $level] * 1e9}]
            set to [expr {$from + ($vco::periods + 3) / $guess}]
            lappend windows [list $level $from $to]
            set from [expr {$to + 1.5e-9}]
        }
        set guess [expr {[vco::guess $band [lindex $levels 0]] * 1e9}]
        set step [expr {1e-12 * min(2.0, max(1.0, floor(1e12 / (30.0 * $guess))))}]
        dict set bottom_decks $band [list [vco::write_steps bottom$band $band $windows $step] $windows $step]
    }
    foreach entry [dict values $bottom_decks] { vco::launch [lindex $entry 0] }
    set results [vco::run_points $points]
    vco::run_decks [list $replica_deck]
    set slowest [lindex [dict get $results [list 7 $slow]] 0]

    set csv [open tuning.csv w]
    puts $csv "band,vctl_v,f_ghz"
    set curves {}
    for {set band 0} {$band < 8} {incr band} {
        set curve {}
        foreach point $tuning($band) {
            lassign $point band vctl
            set f [lindex [dict get $results [list $band $vctl]] 0]
            lappend curve $vctl $f
            puts $csv "$band,$vctl,[format %.4f $f]"
        }
        lappend curves $curve
    }
    close $csv

    bench::figure f_low_ghz   [lindex $curves 7 end]
    bench::figure f_high_ghz  [lindex $curves 0 1]
    bench::figure overlap_pct [vco::overlap $curves]
    bench::figure f_middle_band7_ghz [lindex [dict get $results [list 7 $middle]] 0]
    bench::figure replica_error_mv [vco::replica_error replica.txt 0.10 $slow]
    lassign [vco::replica_limits replica.txt $middle 0.010] leave_low leave_high
    bench::figure replica_leave_low_v  $leave_low
    bench::figure replica_leave_high_v $leave_high

    set top_gain {}
    foreach band {0 7} {
        set pairs {}
        foreach vctl $ladder { lappend pairs $vctl [lindex [dict get $results [list $band $vctl]] 0] }
        set gain [vco::least_gain $pairs]
        bench::figure tuning_gain_top_band${band} $gain
        if {$top_gain eq {} || $gain < $top_gain} { set top_gain $gain }
    }
    bench::figure tuning_gain_top $top_gain

    # -----------------------------------------------------------------------
    # Pump limits and divider reach
    # -----------------------------------------------------------------------
    vco::finish $reach_deck
    set reach [vco::measure_reach reach0.txt $reach_start]
    if {[llength $reach] < 2 || [lindex $reach 1] eq {}} {
        vco::run_decks [list [vco::write_reach reach1 [expr {2 * $reach_stop}] $reach_step]]
        set reach [vco::measure_reach reach1.txt $reach_start]
    }
    if {$reach eq {}} { error "vco: the ring did not start at vctl = 0.10 V" }
    lassign $reach fastest reach_ok
    if {$reach_ok eq {}} { set reach_ok 0 }
    bench::figure ring_max_ghz $fastest
    bench::figure ring_min_ghz $slowest
    bench::figure divider_reach_ok $reach_ok %d

    # A bottom deck too short for its ring runs once more, twice as long
    set bottom [dict create]
    dict for {band entry} $bottom_decks {
        lassign $entry deck windows step
        vco::finish $deck
        set frequencies [vco::step_frequencies [file rootname $deck].txt $windows]
        if {{} in $frequencies} {
            set windows [lmap window $windows {
                lassign $window level from to
                list $level [expr {$reach_start + 2 * ($from - $reach_start)}] [expr {$reach_start + 2 * ($to - $reach_start)}]
            }]
            set deck [vco::write_steps bottom${band}_long $band $windows $step]
            vco::run_decks [list $deck]
            set frequencies [vco::step_frequencies [file rootname $deck].txt $windows]
        }
        foreach window $windows frequency $frequencies {
            if {$frequency eq {}} { error "vco: no steady ring in band $band at [lindex $window 0] V" }
            dict set bottom [list $band [lindex $window 0]] $frequency
        }
    }
    set bottom_gain {}
    foreach band {0 7} {
        set pairs [list $low [lindex [dict get $results [list $band $low]] 0]]
        foreach vctl {0.10 0.12} { lappend pairs $vctl [dict get $bottom [list $band $vctl]] }
        set gain [vco::least_gain $pairs]
        bench::figure tuning_gain_bottom_band${band} $gain
        if {$bottom_gain eq {} || $gain < $bottom_gain} { set bottom_gain $gain }
    }
    bench::figure tuning_gain_bottom $bottom_gain
}
