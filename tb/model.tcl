# ============================================================================
# model.tcl : block measurements and the phase-domain loop model
# ============================================================================

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts noise.tcl]
source [file join [pwd] scripts vco_measure.tcl]
source [file join [pwd] scripts loopparts.tcl]
source [file join [pwd] scripts solver.tcl]
source [file join [pwd] scripts start.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set gain_span      0.02
set kicks          20
set bias_points    16
set kick_spacing   2
set kick_share     0.02
set kick_width     6e-12
set isf_ratio      18
set noise_low      1e3
set noise_high     1e9
set pump_offset    1e6
set fast_step      2e-12

# Ring runs of a known frequency step at up to 3 ps, as the ISF runs do.
# 4 ps aborted at ff on the bias block's enb, and 3 ps moved no ring
# frequency by more than 0.06% against 2 ps (note 1.56).
set loopparts::step_ceiling 3e-12

# Ring operating points start with gmin stepping, because the plain Newton
# pass fails on every ring deck and costs about 0.5 s of CPU first
set loopparts::ring_options noopiter

# The tuning and lock runs read only the ring, so they leave out the PHY's
# inverters (note 1.92). The ISF runs keep them.
set solver::phy_loads 0

# Stated inputs, not measured
set lock_window    60e-12
set divider_floor  -150.0
set reference      {floor_dbc_hz -160.0 flicker_corner_hz 10e3}

# ---------------------------------------------------------------------------
# Ring at the ISF ratio's lock point: reference and kicked runs
# ---------------------------------------------------------------------------
proc ring_nodes {} { return {op0 op1 op2 op3 on0 on1 on2 on3} }

proc kick_times {first period} {
    global kicks kick_spacing
    set times {}
    for {set index 0} {$index < $kicks} {incr index} {
        lappend times [expr {$first + $index * ($kick_spacing * $period + $period / $kicks)}]
    }
    return $times
}

proc kick_source {times charge} {
    global kick_width
    set current [expr {$charge / ($kick_width - 2e-12)}]
    set points {0 0}
    foreach time $times {
        lappend points [format %.6e $time] 0 [format %.6e [expr {$time + 2e-12}]] $current
        lappend points [format %.6e [expr {$time + $kick_width - 2e-12}]] $current \
            [format %.6e [expr {$time + $kick_width}]] 0
    }
    return "Ikick 0 xosc.op0 pwl([join $points { }])"
}

proc isf_vectors {} {
    set vectors {}
    foreach node [ring_nodes] { lappend vectors v(xosc.$node) }
    return [concat $vectors v(ph0) v(div)]
}

# Time and ring node columns of the reference run between two instants
proc saved_state {columns start stop} {
    set saved [lrepeat 9 {}]
    set times [lindex $columns 0]
    for {set row 0} {$row < [llength $times]} {incr row} {
        set time [lindex $times $row]
        if {$time < $start || $time > $stop} continue
        for {set column 0} {$column < 9} {incr column} {
            lset saved $column end+1 [lindex $columns $column $row]
        }
    }
    if {[llength [lindex $saved 0]] < 2} { error "model: the reference run holds no samples from $start to $stop s" }
    return $saved
}

# ---------------------------------------------------------------------------
# Frozen ring: noise current into op0 and its admittance
# ---------------------------------------------------------------------------
# The reference run's ring nodes over the last cycles before the kicks give
# the bias points. Each point holds them by sources at their values at one
# instant. The frozen deck carries the ring and its bias alone, because with
# the converters and dividers on the held nodes the operating point fails at
# some instants. Their gates add a negligible noise current into op0, and
# the capacitance read here is the ring's own, which scales qmax and gamma
# alike, so the phase noise does not depend on it.
proc noise_deck {index band vctl values} {
    global noise_low noise_high
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        [loopparts::bit_sources $band 0 $::isf_ratio] \
        "Vctl vctl 0 $vctl" \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2" \
        "Xring vctl band0 band1 band2 en iref_vco op0 op1 op2 op3 on0 on1 on2 on3 vdd 0 vco_ring"]
    foreach node [ring_nodes] value $values {
        set value [format %.6f $value]
        if {$node eq "op0"} {
            lappend lines "Vh$node h$node 0 dc $value ac 1" "Vsense h$node $node 0"
        } else {
            lappend lines "Vh$node $node 0 dc $value"
        }
    }
    # noopiter: at ff one frozen point needed gmin stepping after the plain
    # Newton pass, and the noise solve then stopped on an unfactored matrix
    # (failures note 1.44). Starting with gmin stepping gives the same noise
    # at the other points to eight digits.
    lappend lines \
        "Hsense sense 0 Vsense 1" \
        ".option rshunt=1e9 noopiter" \
        ".control" \
        "noise v(sense) vhop0 lin 3 $noise_low $noise_high" \
        "setplot noise1" \
        "wrdata noise_$index.dat onoise_spectrum inoise_spectrum" \
        ".endc"
    bench::write_deck noise_$index.cir "frozen ring noise $index" {vco_ring} [join $lines \n]
    return noise_$index.cir
}

# Node capacitance from the admittance at the lowest and highest frequency
proc node_capacitance {frequencies outputs inputs} {
    set low [expr {[lindex $outputs 0] / [lindex $inputs 0]}]
    set high [expr {[lindex $outputs end] / [lindex $inputs end]}]
    if {$high <= $low} { error "model: op0 admittance does not rise with frequency ($low to $high S)" }
    return [expr {sqrt($high * $high - $low * $low) / (2.0 * acos(-1.0) * [lindex $frequencies end])}]
}

# ---------------------------------------------------------------------------
# Pump noise with both switches on and both off
# ---------------------------------------------------------------------------
proc pump_noise_deck {code vlock} {
    set vdd [bench::corner vdd]
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        [loopparts::bit_sources 0 $code 18] \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        "Vup up 0 {vdd}" "Vupb upb 0 0" "Vdn dn 0 {vdd}" "Vdnb dnb 0 0" \
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en out vdd 0 cp" \
        "Vsense out hold 0" \
        "Vhold hold 0 dc $vlock ac 1" \
        "Hsense sense 0 Vsense 1" \
        [format ".nodeset v(xbias.vp)=%.4f v(xbias.nb)=0.28 v(xbias.kick)=0 v(xcp.vbp)=%.4f v(xcp.vbn)=0.28" \
            [expr {$vdd - 0.27}] [expr {$vdd - 0.27}]] \
        ".option rshunt=1e9" \
        ".control" \
        "noise v(sense) vhold dec 1 1e3 1e9" \
        "setplot noise1" \
        "wrdata pump_noise_on.dat onoise_spectrum" \
        "destroy all" \
        "alter Vup dc=0" "alter Vupb dc=$vdd" "alter Vdn dc=0" "alter Vdnb dc=$vdd" \
        "noise v(sense) vhold dec 1 1e3 1e9" \
        "setplot noise1" \
        "wrdata pump_noise_off.dat onoise_spectrum" \
        ".endc"] \n]
    bench::write_deck pump_noise.cir "pump noise" {} $body
    return pump_noise.cir
}

# ---------------------------------------------------------------------------
# Bias start-up
# ---------------------------------------------------------------------------
# Gear, because trap leaves an undamped ringing from one step to the next on
# the sensed current (0.57% at ss with doubled wire loads, note 1.43). The
# charge tolerance sits below the kit's device charges so that the step is
# held short through the enable edge, where the default of 1e-14 C aborts.
proc startup_deck {stop} {
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        "Vensrc ensrc 0 pwl(0 0 2n 0 2.02n {vdd})" \
        "Ren ensrc en 100" \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Vsense load iref_cp 0" \
        "Ncpload load load vdd vdd pmos_lvt l=40n nfin=2" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        ".option method=gear chgtol=1e-16 rshunt=1e9" \
        ".tran 0.1n $stop 0 0.1n" \
        ".control" \
        "run" \
        "wrdata startup.dat i(vsense) v(vmid)" \
        ".endc"] \n]
    bench::write_deck startup.cir "bias start-up" {} $body
    return startup.cir
}

proc value_at {times values instant} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$instant >= $t0 && $instant <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($instant - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
    }
    error "model: $instant s lies outside the waveform"
}

# ---------------------------------------------------------------------------
# Circular interpolation of samples {phase value} onto a phase
# ---------------------------------------------------------------------------
proc circular {samples phase} {
    set samples [lsort -real -index 0 $samples]
    set first [lindex $samples 0]
    set last [lindex $samples end]
    set extended [concat [list [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]] $samples \
        [list [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]]]
    foreach lower [lrange $extended 0 end-1] upper [lrange $extended 1 end] {
        lassign $lower p1 v1
        lassign $upper p2 v2
        if {$phase >= $p1 && $phase <= $p2 && $p2 > $p1} {
            return [expr {$v1 + ($phase - $p1) * ($v2 - $v1) / ($p2 - $p1)}]
        }
    }
    error "model: phase $phase lies outside the samples"
}

# ---------------------------------------------------------------------------
# Tuning points that the lock time reads
# ---------------------------------------------------------------------------
# The model's band search counts each band it tries at vmid, and keeps a
# band whose whole curve the acquisition then reads. The model names the
# points it reads and lacks, one search step at a time, until none is left.
# A band asked for gets its fast end and middle first, and its high end as
# well when vmid lies above mid-window, where the count reads it.
proc tuning_complete {vmid curves} {
    lassign [loopparts::window] low high middle
    for {set round 0} {$round < 8} {incr round} {
        set asked [missing_points $vmid $curves]
        if {$asked eq {}} { return $curves }
        set bands [lsort -unique -integer [lmap point $asked { lindex $point 0 }]]

        # Fast ends from the slowing per band over those found
        set known {}
        foreach curve $curves {
            if {[lindex $curve 0] eq {}} break
            lappend known [lindex $curve 0]
        }
        set points [loopparts::slower_fast_points $known [lmap band $bands {
            if {[lindex $curves $band 0] ne {}} continue
            set band
        }]]
        set curves [run_points $curves 0 $points]

        # Middles, then high ends
        set points {}
        foreach band $bands {
            if {[lindex $curves $band 1] ne {}} continue
            lappend points [loopparts::tuning_run $band middle [lindex $curves $band 0]]
        }
        set curves [run_points $curves 1 $points]
        set points {}
        foreach point $asked {
            lassign $point band vctl
            if {[lindex $curves $band 2] ne {}} continue
            if {abs($vctl - $high) < 1e-4 || $vmid >= $middle} {
                lappend points [loopparts::high_run $band [lindex $curves $band 1]]
            }
        }
        set curves [run_points $curves 2 [lsort -unique $points]]
    }
    error "model: model.lock still asks for tuning points after 8 rounds"
}

# Tuning points {band vctl} that model.lock finds missing
proc missing_points {vmid curves} {
    lassign [loopparts::window] low high middle
    loopparts::write_text tuning.json [loopparts::json_object [list \
        fref_hz $loopparts::fref \
        vmid_v  [format %.5f $vmid] \
        tuning  [loopparts::tuning_json [list $low $middle $high] $curves]] ""]
    set here [pwd]
    cd $bench::root
    set failed [catch {exec python3 -m model.lock [file join $here tuning.json] 2>@1} output]
    cd $here
    if {$failed} { error "model: model.lock failed: $output" }
    set points {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([0-7])\s+([0-9.]+)$} $line -> band vctl]} {
            error "model: model.lock printed a line that is not 'band vctl': $line"
        }
        foreach index {0 1 2} point [list $low $middle $high] {
            if {abs($vctl - $point) < 1e-4} break
        }
        if {abs($vctl - $point) >= 1e-4 || [lindex $curves $band $index] ne {}} {
            error "model: model.lock asks for band $band at $vctl V, which is no tuning point still to run"
        }
        lappend points [list $band $vctl]
    }
    return $points
}

# Ring runs of points {band vctl length expected} into one column of the
# curves, the fast ends again at a finer step where they call for one
proc run_points {curves column points} {
    if {$points eq {}} { return $curves }
    set frequencies [loopparts::checked_frequencies [solver::ring_frequencies $points] [llength $points]]
    if {$column == 0} { set frequencies [loopparts::finer_again $frequencies $points solver::ring_frequencies] }
    foreach point $points frequency $frequencies {
        lset curves [lindex $point 0] $column $frequency
    }
    return $curves
}

proc wall_seconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set started [clock milliseconds]
    set vdd [bench::corner vdd]
    set fref $loopparts::fref
    set period [expr {1.0 / $fref}]
    lassign [loopparts::window] low high middle
    set codes [loopparts::pump_codes [file join $bench::root rtl pump_codes.svh]]
    set filter [loopparts::filter_values [bench::corner cells] [bench::corner res_scale] [bench::corner cap_scale]]

    # Bias start-up to 1% of its final current, and vmid
    loopparts::run_pool [list [startup_deck 400e-9]]
    lassign [bench::read_wrdata startup.dat 2] time iref vmid_wave
    set settle [noise::settle_time $time $iref 2e-9 0.01]
    set vmid [lindex $vmid_wave end]

    # Tuning, lock points, gains and pump currents. make plant sets
    # QUAVEL_TUNING_FULL, because the logic bench's plant reads every band.
    set complete [list tuning_complete $vmid]
    if {[info exists ::env(QUAVEL_TUNING_FULL)] && $::env(QUAVEL_TUNING_FULL) ne ""} { set complete {} }
    # Ring runs on KLU, which took a fifth less CPU here (note 1.90)
    set part [loopparts::loop_part $codes $gain_span $fast_step $complete solver::ring_frequencies]
    set lock [dict get $part lock]
    set curves [dict get $part curves]
    set vctl_points [dict get $part vctl_points]

    # Reference ring run at the ISF ratio's lock point
    set isf_band [dict get $lock $isf_ratio band]
    set isf_vctl [dict get $lock $isf_ratio vlock]
    set ring_period [expr {1.0 / ($isf_ratio * $fref)}]
    set first_kick 1.2e-9
    set times [kick_times $first_kick $ring_period]
    set isf_stop [expr {[lindex $times end] + ($kick_spacing + 1.5) * $ring_period}]
    set ripple_vlock [dict get $lock $isf_ratio vlock]

    # The ISF runs take KLU (solver.tcl). The ripple deck's .ic lines gave
    # KLU no operating point, and KLU breaks .noise, so those decks stay on
    # Sparse (note 1.57).
    set ripple_deck [loopparts::ripple_deck [dict get $codes $isf_ratio] $ripple_vlock]
    solver::pool [list \
        [loopparts::osc_deck isf_ref $isf_band $isf_ratio $isf_vctl $isf_stop 3p [isf_vectors]] \
        $ripple_deck] 2 [list $ripple_deck]
    set columns [bench::read_wrdata isf_ref.dat 10]
    set time [lindex $columns 0]
    set op0 [lindex $columns 1]
    set top -1e9
    set bottom 1e9
    foreach t $time v $op0 {
        if {$t > $first_kick} {
            set top [expr {max($top, $v)}]
            set bottom [expr {min($bottom, $v)}]
        }
    }
    set swing [expr {$top - $bottom}]
    set level [expr {($top + $bottom) / 2.0}]
    if {$swing < 0.05} { error "model: ring node op0 swings $swing V only" }
    set ref_edges [measure::crossings $time $op0 $level rise]
    set settled {}
    foreach edge $ref_edges { if {$edge > 0.6e-9 && $edge < $first_kick} { lappend settled $edge } }
    set f0 [measure::frequency $settled]

    # Divider chain delay: last div edge after the ring edge before it
    set ph0_edges [measure::crossings $time [lindex $columns 9] [expr {$vdd / 2.0}] rise]
    set div_edges [measure::crossings $time [lindex $columns 10] [expr {$vdd / 2.0}] rise]
    if {[llength $div_edges] < 2} { error "model: the divider gave [llength $div_edges] edges" }
    set previous {}
    foreach edge $ph0_edges { if {$edge < [lindex $div_edges end]} { set previous $edge } }
    set chain_delay [expr {[lindex $div_edges end] - $previous}]

    # Bias points at even phases of one cycle before the kicks, half a step
    # off the crossings
    set saved [saved_state $columns [expr {$first_kick - 2.5 * $ring_period}] $first_kick]
    set saved_time [lindex $saved 0]
    set cycle_start [lindex [measure::crossings $saved_time [lindex $saved 1] $level rise] 0]
    if {$cycle_start eq {} || $cycle_start + 1.0 / $f0 > [lindex $saved_time end]} {
        error "model: the saved run holds no whole cycle"
    }
    set decks {}
    for {set index 0} {$index < $bias_points} {incr index} {
        set instant [expr {$cycle_start + ($index + 0.5) / $bias_points / $f0}]
        set values {}
        foreach column [lrange $saved 1 8] { lappend values [value_at $saved_time $column $instant] }
        lappend decks [noise_deck $index $isf_band $isf_vctl $values]
    }

    # Node capacitance first, as it sets the kick charge
    loopparts::run_pool $decks
    set capacitance 0.0
    for {set index 0} {$index < $bias_points} {incr index} {
        lassign [bench::read_wrdata noise_$index.dat 2] frequency output input
        set capacitance [expr {$capacitance + [node_capacitance $frequency $output $input] / $bias_points}]
    }
    set qmax [expr {$capacitance * $swing}]
    set charge [expr {$kick_share * $qmax}]

    # Kicked run beside the pump noise
    set kicked_deck [loopparts::osc_deck isf_kick $isf_band $isf_ratio $isf_vctl $isf_stop 3p \
        [isf_vectors] [kick_source $times $charge]]
    set pump_deck [pump_noise_deck [dict get $codes $isf_ratio] $ripple_vlock]
    solver::pool [list $kicked_deck $pump_deck] 2 [list $pump_deck]
    set kicked [bench::read_wrdata isf_kick.dat 10]
    set kicked_edges [measure::crossings [lindex $kicked 0] [lindex $kicked 1] $level rise]
    set count [expr {min([llength $ref_edges], [llength $kicked_edges])}]
    set centres {}
    foreach kick $times { lappend centres [expr {$kick + $kick_width / 2.0}] }
    set shifts [noise::isf_shifts [lrange $ref_edges 0 $count-1] [lrange $kicked_edges 0 $count-1] $centres \
        [expr {1.0 / $f0}]]
    set measured {}
    foreach pair $shifts {
        lassign $pair phase shift
        set pi [expr {acos(-1.0)}]
        lappend measured [list $phase [expr {-2.0 * $pi * $f0 * $shift * $qmax / $charge}]]
    }

    # ISF and device noise on one phase grid
    set phases {}
    set gammas {}
    set whites {}
    set flickers {}
    for {set index 0} {$index < $bias_points} {incr index} {
        set phase [expr {($index + 0.5) / $bias_points}]
        lappend phases [format %.6f $phase]
        lappend gammas [format %.6e [circular $measured $phase]]
        lassign [bench::read_wrdata noise_$index.dat 2] frequency density
        set power {}
        foreach value $density { lappend power [expr {$value * $value}] }
        lassign [noise::levels $frequency $power] white flicker
        lappend whites [format %.6e $white]
        lappend flickers [format %.6e $flicker]
    }

    # Pump noise in lock, weighted by the time both switches are on
    lassign [loopparts::locked_ripple [loopparts::ripple_cycles]] locked_offset ripple reset_width
    set on_share [expr {($reset_width + abs($locked_offset) * 1e-12) * $fref}]
    set pump_white 0.0
    set pump_flicker 0.0
    foreach state {on off} share [list $on_share [expr {1.0 - $on_share}]] {
        lassign [bench::read_wrdata pump_noise_$state.dat 1] frequency density
        set power {}
        foreach value $density { lappend power [expr {$value * $value}] }
        lassign [noise::levels $frequency $power] white flicker
        set pump_white [expr {$pump_white + $share * $white}]
        set pump_flicker [expr {$pump_flicker + $share * $flicker}]
    }
    set pump_psd [expr {$pump_white + $pump_flicker / $pump_offset}]

    # Parameter file
    set reference_pairs {}
    dict for {key value} $reference { lappend reference_pairs $key $value }
    set base [loopparts::base_pairs $part $filter $vmid $chain_delay $reset_width \
        "model bench at [bench::corner name], schematic netlist"]
    set text [loopparts::json_object [concat $base [list \
        lock_window_s $lock_window \
        lock_window_source [loopparts::json "stated: the detector's window flag as designed, not measured here"] \
        oscillator [loopparts::json_object [list \
            f0_hz [format %.6e $f0] \
            qmax_c [format %.6e $qmax] \
            capacitance_f [format %.6e $capacitance] \
            swing_v [format %.5f $swing] \
            nodes 8 \
            kick_c [format %.6e $charge] \
            phase [loopparts::json_list $phases] \
            gamma [loopparts::json_list $gammas] \
            white_a2_hz [loopparts::json_list $whites] \
            flicker_a2 [loopparts::json_list $flickers] \
            source [loopparts::json "estimate: ISF from charge kicks in a transient, device noise from .noise at frozen bias points, because ngspice devices are silent in transient and there is no periodic noise analysis"]] "  "] \
        pump [loopparts::json_object [list \
            noise_a2_hz [format %.6e $pump_psd] \
            noise_offset_hz $pump_offset \
            noise_white_a2_hz [format %.6e $pump_white] \
            noise_flicker_a2 [format %.6e $pump_flicker] \
            ripple_a [format %.6e $ripple] \
            locked_offset_s [format %.6e [expr {$locked_offset * 1e-12}]] \
            on_share [format %.5f $on_share] \
            source [loopparts::json "noise from .noise with both switches on and both off, weighted by the time both are on in lock, given at noise_offset_hz; ripple from a transient at the locked offset"]] "  "] \
        divider [loopparts::json_object [list floor_dbc_hz $divider_floor \
            source [loopparts::json "stated: a typical floor for CMOS dividers and detectors, not measured"]] "  "] \
        reference [loopparts::json_object $reference_pairs "  "] \
        reference_source [loopparts::json "stated: a clean 250 MHz crystal oscillator, not measured"] \
        startup [loopparts::json_object [list bias_settle_s [format %.6e $settle]] "  "]]] ""]
    loopparts::write_text params.json $text

    # Measured figures
    foreach ratio $loopparts::ratios {
        bench::figure band_n$ratio [dict get $lock $ratio band] %d
        bench::figure vctl_lock_n${ratio}_v [dict get $lock $ratio vlock]
        bench::figure kvco_n${ratio}_ghz_per_v [expr {abs([dict get $lock $ratio kvco]) / 1e9}]
        bench::figure icp_n${ratio}_ua [expr {[dict get $lock $ratio icp] * 1e6}]
    }
    bench::figure chain_delay_ps [expr {$chain_delay * 1e12}]
    bench::figure pfd_reset_ps [expr {$reset_width * 1e12}]
    bench::figure locked_offset_ps $locked_offset
    bench::figure ripple_ua [expr {$ripple * 1e6}]
    bench::figure qmax_fc [expr {$qmax * 1e15}]
    bench::figure bias_settle_ns [expr {$settle * 1e9}]
    bench::figure measure_wall_s [expr {([clock milliseconds] - $started) / 1000.0}]

    # Model figures
    set here [pwd]
    cd $bench::root
    set failed [catch {exec python3 -m model.report [file join $here params.json] 2>@1} output]
    cd $here
    loopparts::write_text model_report.log $output
    if {$failed} { error "model: model.report failed: $output" }
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^\s*$} $line]} continue
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "model: model.report printed a line that is not 'name = number': $line"
        }
        bench::figure $name $value
        incr count
    }
    if {$count == 0} { error "model: model.report printed no figures" }
}
