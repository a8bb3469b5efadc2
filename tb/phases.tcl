# ============================================================================
# phases.tcl : phase spacing at 4.5 GHz with threshold mismatch
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts vco_measure.tcl]
source [file join [pwd] scripts loopparts.tcl]
source [file join [pwd] scripts mismatch.tcl]
source [file join [pwd] scripts phases.tcl]
source [file join [pwd] scripts solver.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set ratio       18
set jobs        2
set band_length 1.8e-9
set step        1e-12
set ring_step   2e-12
set settle      1.5e-9
set stop        3.5e-9
set tolerance   0.002
set spread      0.001
set ring_periods 6
set drift       0.01
set lock_runs   3
set least       6
set solver::phy_loads 0

# ---------------------------------------------------------------------------
# Short ring runs for frequency
# ---------------------------------------------------------------------------
# The frequency runs take 2 ps, which reads about 0.05% low at 4.5 GHz
# (note 1.40), a quarter of the lock tolerance. The spacing runs keep 1 ps
# and read their edges from 1.5 ns, where the ring's periods already agree
# within 0.05% at ss and 0.07% at ss and -40 C. From 1.0 ns they spread by
# 0.1% at ss and fail the check below.
proc ring_deck {name band vctl length vectors seed {step {}}} {
    global ratio ring_step
    if {$step eq {}} { set step $ring_step }
    if {$seed eq {}} {
        return [loopparts::osc_deck $name $band $ratio $vctl $length $step $vectors]
    }
    set body [loopparts::osc_body $name $band $ratio $vctl $length $step $vectors]
    return [mismatch::write_deck $name.cir "phases $name" {vco_ring pll_osc} $body $seed cells_mismatch.spice]
}

# Each point is {name band vctl length seed}, seed empty for the nominal
# ring. A run without two settled periods that agree within spread is run
# once more for twice as long. These runs read only the ring, so they leave
# out the PHY's inverters and keep the routes (note 1.92). The spacing runs
# keep them.
proc frequencies {points} {
    global jobs spread
    set result [lrepeat [llength $points] {}]
    set lengths [lmap point $points { lindex $point 3 }]
    set pending {}
    for {set index 0} {$index < [llength $points]} {incr index} { lappend pending $index }
    for {set attempt 0} {$attempt < 2 && $pending ne {}} {incr attempt} {
        set decks {}
        foreach index $pending {
            lassign [lindex $points $index] name band vctl - seed
            set deck [ring_deck ${name}_$attempt $band $vctl [lindex $lengths $index] {v(xosc.op0) v(xosc.on0)} $seed]
            lappend decks [solver::without_phy_loads $deck]
        }
        solver::pool $decks $jobs
        set still {}
        foreach index $pending deck $decks {
            set frequency [loopparts::settled_frequency [file rootname $deck] $spread]
            if {$frequency eq {}} {
                lappend still $index
                lset lengths $index [expr {2 * [lindex $lengths $index]}]
            } else {
                lset result $index $frequency
            }
        }
        set pending $still
    }
    if {$pending ne {}} {
        error "phases: the ring gave no two settled periods at [lrange [lindex $points [lindex $pending 0]] 0 2]"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Band and lock point
# ---------------------------------------------------------------------------
# Bands at mid-window in pairs from band 0 until the search's rule settles
proc search_band {middle target} {
    global jobs band_length
    set found {}
    for {set band 0} {$band < 8} {incr band $jobs} {
        set points {}
        for {set trial $band} {$trial < min(8, $band + $jobs)} {incr trial} {
            lappend points [list mid_b$trial $trial $middle $band_length]
        }
        lappend found {*}[frequencies $points]
        set chosen [loopparts::lock_band $found $target]
        if {$chosen ne {}} { return [list $chosen $found] }
    }
    error "phases: the band search did not settle"
}

# Each seed's band by the search's rule, from its rings at mid-window in
# the nominal band and the one faster, and more bands where those do not
# settle the pick. Returns seed -> {band frequency at mid-window}.
proc seed_bands {band middle target} {
    global band_length
    set known [dict create]
    set wanted [dict create]
    foreach seed $mismatch::seeds {
        dict set known $seed [dict create]
        dict set wanted $seed [lsort -integer -unique [list [expr {max(0, $band - 1)}] $band]]
    }
    set chosen [dict create]
    for {set round 0} {[dict size $wanted]} {incr round} {
        if {$round == 4} { error "phases: no band found for seeds [dict keys $wanted] in four rounds" }
        set points {}
        dict for {seed bands} $wanted {
            foreach candidate $bands { lappend points [list seed${seed}_mid_b$candidate $candidate $middle $band_length $seed] }
        }
        foreach point $points frequency [frequencies $points] {
            lassign $point - candidate - - seed
            dict set known $seed $candidate $frequency
        }
        set wanted [dict create]
        foreach seed $mismatch::seeds {
            lassign [loopparts::seed_band [dict get $known $seed] $target] pick needed
            if {$pick eq {}} {
                dict set wanted $seed $needed
            } else {
                dict set chosen $seed [list $pick [dict get $known $seed $pick]]
            }
        }
    }
    return $chosen
}

# Seeds relocked through the shared Newton steps, each state {seed band
# vctl frequency slope}
proc lock_rings {prefix states target} {
    global lock_runs tolerance
    set labelled [lmap state $states {
        lassign $state seed band vctl frequency slope
        list "seed $seed" $band $vctl $frequency $slope $target
    }]
    set result {}
    foreach state [loopparts::relock $labelled [list relock_runs $prefix $target] $lock_runs $tolerance] {
        lassign $state label band vctl frequency slope
        lappend result [list [lindex $label 1] $band $vctl $frequency $slope]
    }
    return $result
}

proc relock_runs {prefix target points} {
    global ring_periods
    set length [loopparts::run_length $target $ring_periods]
    return [frequencies [lmap point $points {
        lassign $point label band vctl round
        set seed [lindex $label 1]
        list $prefix${seed}_$round $band $vctl $length $seed
    }]]
}

# Runs of the nominal lock search, points {band vctl length expected}
proc nominal_runs {points} {
    global ring_periods
    return [frequencies [lmap point $points {
        lassign $point band vctl - expected
        set name [format "ring_b%d_%04d" $band [expr {round($vctl * 10000)}]]
        list $name $band $vctl [loopparts::run_length $expected $ring_periods] {}
    }]]
}

# ---------------------------------------------------------------------------
# Spacing runs
# ---------------------------------------------------------------------------
proc spacing_vectors {} {
    set vectors {}
    for {set phase 0} {$phase < 8} {incr phase} { lappend vectors v(ph$phase) }
    foreach side {op on} {
        for {set stage 0} {$stage < 4} {incr stage} { lappend vectors v(xosc.$side$stage) }
    }
    return $vectors
}

# Worst output and ring error of each cycle (s) and the ring frequency. The
# ring's periods must agree within 0.1%, or the run has not settled. The
# short lock runs end while the ring still slows by about 0.2%, so the
# spacing run is held to drift, not to the lock tolerance.
proc spacing {name target} {
    global settle least drift
    set edges [phases::read_run $name.dat [bench::corner vdd] $settle]
    set periods [phases::periods [phases::cycles [dict get $edges ring]]]
    set longest [tcl::mathfunc::max {*}$periods]
    set shortest [tcl::mathfunc::min {*}$periods]
    if {$longest - $shortest > 0.001 * $shortest} {
        error "phases: $name periods run from [format %.5g $shortest] to [format %.5g $longest] s, so the ring has not settled"
    }
    set frequency [measure::frequency [lindex [dict get $edges ring] 0]]
    if {abs($frequency / $target - 1) > $drift} {
        error "phases: $name runs at [format %.5g $frequency] Hz, away from the lock of its short runs"
    }
    set output [phases::cycle_errors [dict get $edges outputs] $least]
    set ring [phases::cycle_errors [dict get $edges ring] $least]
    return [dict create output $output ring $ring frequency $frequency]
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set target [expr {$ratio * $loopparts::fref}]
    lassign [loopparts::window] low high middle
    set sigma [bench::corner vth_sigma_fin]

    # -----------------------------------------------------------------------
    # Nominal fit: band as the search keeps it, then the refined lock point
    # -----------------------------------------------------------------------
    lassign [search_band $middle $target] band found
    set fmid [lindex $found $band]
    set edge [expr {$fmid < $target ? $low : $high}]
    set length [loopparts::run_length $target $ring_periods]
    set fedge [lindex [frequencies [list [list edge_b$band $band $edge $length {}]]] 0]
    set curve [list [list $middle $fmid] [list $edge $fedge]]
    set lock [lindex [loopparts::ring_locks [list [list $band $curve $target]] {} nominal_runs] 0]
    set vlock [format %.5f [dict get $lock vlock]]

    # Slope for the relock: the secant that gave the refined point
    lassign [dict get $lock run] vrun frun
    set slope [expr {($fmid - $fedge) / ($middle - $edge)}]
    if {abs($vrun - [dict get $lock vlock]) > 1e-4} {
        set slope [expr {($frun - $target) / ($vrun - [dict get $lock vlock])}]
    }

    # -----------------------------------------------------------------------
    # Each seed in its own band, relocked to 4.5 GHz as the loop would
    # -----------------------------------------------------------------------
    # Mismatch moves the ring by up to 21% at a fixed vctl (ss at -40 C,
    # note 1.111), and its swing at lock with it, which sets how much buffer
    # offset turns into time. The search keeps a neighbour of the nominal
    # band for such a die, and the relock starts at mid-window in that band
    # with the nominal slope scaled to the seed's frequency.
    mismatch::write_cells [bench::corner cells] cells_mismatch.spice $sigma
    set seed_band [seed_bands $band $middle $target]
    set states [lmap seed $mismatch::seeds {
        lassign [dict get $seed_band $seed] pick frequency
        list $seed $pick $middle $frequency [expr {$slope * $frequency / $fmid}]
    }]
    set seed_vctl [dict create]
    foreach state [lock_rings seed $states $target] {
        dict set seed_vctl [lindex $state 0] [lindex $state 2]
    }

    # -----------------------------------------------------------------------
    # Spacing runs: the nominal ring and every seed
    # -----------------------------------------------------------------------
    set decks [list [ring_deck nominal $band $vlock $stop [spacing_vectors] {} $step]]
    foreach seed $mismatch::seeds {
        lappend decks [ring_deck seed$seed [lindex [dict get $seed_band $seed] 0] [dict get $seed_vctl $seed] $stop [spacing_vectors] $seed $step]
    }
    solver::pool $decks $jobs

    set nominal [spacing nominal $target]
    set results [dict create]
    set worst_output {}
    set worst_ring {}
    foreach seed $mismatch::seeds {
        set result [spacing seed$seed $target]
        dict set results $seed $result
        lappend worst_output [lindex [phases::worst [dict get $result output]] 1]
        lappend worst_ring [lindex [phases::worst [dict get $result ring]] 1]
    }
    mismatch::check_distinct "spacing error" $worst_output
    lassign [phases::worst $worst_output] worst_index worst
    lassign [phases::worst $worst_ring] - ring_worst

    # -----------------------------------------------------------------------
    # Report
    # -----------------------------------------------------------------------
    puts "Mismatch is delvtrand on every transistor of the blocks, drawn from the seed and the instance path, with sigma [format %.4g $sigma] V for one fin divided by the square root of nfin."
    puts "Seeds [join $mismatch::seeds {, }], one run each; every seed is relocked to [format %.4g [expr {$target / 1e9}]] GHz within [format %.2g [expr {100 * $tolerance}]]% before its spacing run."
    puts "Edges are read from [format %.3g [expr {$settle * 1e9}]] ns to [format %.3g [expr {$stop * 1e9}]] ns at a [format %.3g [expr {$step * 1e12}]] ps step, trim code $loopparts::trim_code on every buffer."
    foreach seed $mismatch::seeds output $worst_output ring $worst_ring {
        set result [dict get $results $seed]
        puts [format "Seed %d: %.3f ps at the buffer outputs, %.3f ps at the ring nodes, band %d, vctl %.4f V, %.4f GHz." \
            $seed [expr {$output * 1e12}] [expr {$ring * 1e12}] [lindex [dict get $seed_band $seed] 0] \
            [dict get $seed_vctl $seed] [expr {[dict get $result frequency] / 1e9}]]
    }
    puts "The worst seed is [lindex $mismatch::seeds $worst_index]."

    bench::figure band $band %d
    bench::figure vctl_v $vlock %.5f
    bench::figure frequency_ghz [expr {[dict get $nominal frequency] / 1e9}] %.5f
    bench::figure nominal_error_ps [expr {[lindex [phases::worst [dict get $nominal output]] 1] * 1e12}]
    bench::figure nominal_ring_error_ps [expr {[lindex [phases::worst [dict get $nominal ring]] 1] * 1e12}]
    foreach seed $mismatch::seeds output $worst_output ring $worst_ring {
        bench::figure seed${seed}_error_ps [expr {$output * 1e12}]
        bench::figure seed${seed}_ring_error_ps [expr {$ring * 1e12}]
        bench::figure seed${seed}_band [lindex [dict get $seed_band $seed] 0] %d
        bench::figure seed${seed}_vctl_v [dict get $seed_vctl $seed] %.5f
    }
    bench::figure ring_error_ps [expr {$ring_worst * 1e12}]
    bench::figure spacing_error_ps [expr {$worst * 1e12}]
}
