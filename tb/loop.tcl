# ============================================================================
# loop.tcl : closed-loop lock of the PLL at one corner
# ============================================================================
# The whole transistor deck runs at about 11 s of CPU for each simulated ns,
# so a lock from a phase error and a settled 150 ps step (about 800 ns) is
# several hours. The bench therefore uses the two-run form: a settling run
# with the ring and dividers behavioural (fitted here, at this corner, to
# transistor runs of the ring with its loads) and transistor pump, detector,
# filter and bias; then ten reference cycles of the whole transistor core,
# started in lock, which give the count and the sign of the correction.

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]
source [file join [pwd] scripts start.tcl]

# ---------------------------------------------------------------------------
# Loop settings
# ---------------------------------------------------------------------------
set ratio            18
set fref             250e6
set initial_error    100e-12
set step_delay       150e-12
set settle_time      400e-9
set after_step       480e-9
set lock_cycles      20
set count_cycles     10
set transistor_error 30e-12
set settle_cycles    3
set lock_run         12.0e-9
set fit_span         0.03
set search_bands     2
set settle_ceiling   10p
set gain_span        0.02

# ---------------------------------------------------------------------------
# Deck parts of the whole-core run, at this bench's settings
# ---------------------------------------------------------------------------
source [file join [pwd] scripts corerun.tcl]
set corerun::fref $fref

proc core_setup {} {
    global ratio pump_code
    return [dict create code $pump_code ratio $ratio]
}

proc bit_sources {band} {
    global ratio pump_code
    return [corerun::bit_sources $band $pump_code $ratio]
}

proc trim_nodes {} { return [corerun::trim_nodes] }
proc phase_loads {} { return [corerun::phase_loads] }
proc reference_source {pulses stop} { return [corerun::reference_source $pulses $stop] }
proc periodic_pulses {edges} { return [corerun::periodic_pulses $edges] }
proc start_state {prefix start} { return [corerun::start_state $prefix $start] }

# ---------------------------------------------------------------------------
# Fit: ring frequency and divider delay on transistors
# ---------------------------------------------------------------------------
proc osc_deck {name band vctl stop} {
    set trims [join [trim_nodes] " "]
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources $band] \
        "Vctl vctl 0 $vctl" \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "* pump reference load as the pump presents it" \
        "Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2" \
        "Xosc vctl band0 band1 band2 en iref_vco msel0 msel1 $trims ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vdd 0 pll_osc" \
        [phase_loads] \
        "Xdivload 0 vdd div divload BUFx4_ASAP7_75t_R" \
        "* a current pulse across one stage starts the ring; .ic on a ring node fails the operating point" \
        "Ikick xosc.on0 xosc.op0 pwl(0 0 5p 0.7m 25p 0.7m 30p 0)" \
        "* rshunt holds nodes that only off devices touch, beside the kit's 1 mOhm contact resistors" \
        ".option method=trap rshunt=1e9" \
        ".tran 2p $stop" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat v(ph0) v(div)" \
        ".endc"] \n]
    bench::write_deck $name.cir "loop fit $name" {vco_ring pll_osc} $body
    return $name.cir
}

# Frequency and waveforms of finished fit runs
proc read_osc {name} {
    lassign [bench::read_wrdata $name.dat 2] time ph0 div
    set half [expr {[bench::corner vdd] / 2.0}]
    set edges [measure::crossings $time $ph0 $half rise]
    set settled {}
    foreach edge $edges { if {$edge > 1.0e-9} { lappend settled $edge } }
    if {[llength $settled] < 4} { error "loop: fit run $name gave [llength $settled] ring edges" }
    return [list [measure::frequency $settled] $time $ph0 $div $edges]
}

# ---------------------------------------------------------------------------
# Settling run: behavioural ring and dividers, transistor pump and detector
# ---------------------------------------------------------------------------
proc settle_deck {curve vlock fnom delay_cycles phase0 ref_edges stop ceiling start} {
    global ratio
    lassign $curve center level slope curvature
    set offset [format "(v(vctl)-%.6f)" $center]
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources 0] \
        [reference_source [periodic_pulses $ref_edges] $stop] \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "* ring reference load as the ring bias presents it" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        "Xhold vctl_hold hold_sel0 hold_sel1 vmid vctl vdd 0 vhold" \
        "Xlpf vctl 0 lpf" \
        "Xpfd ref div up upb dn dnb win vdd 0 pfd" \
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en vctl vdd 0 cp" \
        "* ring phase less the nominal phase, in cycles, fitted tuning curve" \
        [format "Bphase 0 phase I = %.6e + %.6e*%s + %.6e*%s*%s" [expr {$level - $fnom}] $slope $offset $curvature $offset $offset] \
        "Cphase phase 0 1" \
        "* divider edge when the ring phase passes each multiple of N, after the fitted delay" \
        "Bdiv divraw 0 V = {vdd}/2*(1+tanh(40*sin(2*pi*(($fnom*time + v(phase))/$ratio - $delay_cycles))))" \
        "Xdivbuf 0 vdd divraw div BUFx4_ASAP7_75t_R" \
        ".ic v(vctl)=$vlock v(xlpf.zero)=$vlock v(phase)=$phase0" \
        [start_state "" $start] \
        "* with the default chgtol the charge check does not shorten the step across the" \
        "* reference edge. trtol = 1 keeps the step short through the detector's and" \
        "* pump's events, where a ceiling alone of 5 to 10 ps stopped the run" \
        ".option method=trap rshunt=1e9 chgtol=1e-16 trtol=1" \
        ".tran 1p $stop 0 $ceiling" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata settle.dat v(ref) v(div) v(vctl)" \
        ".endc"] \n]
    bench::write_deck settle.cir "loop settling run" {} $body
    return settle.cir
}

proc wall_seconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# ---------------------------------------------------------------------------
# Model comparison: step responses against the phase-domain model
# ---------------------------------------------------------------------------
source [file join [pwd] scripts noise.tcl]
source [file join [pwd] scripts vco_measure.tcl]
source [file join [pwd] scripts loopparts.tcl]

# The transistor runs use the product's own pump code for this ratio
set pump_code [dict get [loopparts::pump_codes [file join [pwd] rtl pump_codes.svh]] $ratio]

# Phase error at each reference edge, as model.step reads it
proc write_response {path ref_edges errors} {
    set handle [open $path w]
    puts $handle "time_ns,phase_error_ps"
    foreach edge $ref_edges error $errors {
        puts $handle [format "%.5f,%.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}]]
    }
    close $handle
}

# step_error_pct printed by model.step for one measured response. Values go
# as --name=value, because argparse takes a bare negative exponent form such
# as -3.5e6 for an option.
proc model_step {arguments} {
    set here [pwd]
    cd $bench::root
    set failed [catch {exec python3 -m model.step {*}$arguments 2>@1} output]
    cd $here
    if {$failed} { error "loop: model.step failed: $output" }
    if {![regexp -line {^\s*step_error_pct\s*=\s*(\S+)\s*$} $output -> value] || ![bench::is_number $value]} {
        error "loop: model.step printed no step_error_pct: $output"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
bench::main {
    bench::setup
    set vdd [bench::corner vdd]
    set half [expr {$vdd / 2.0}]
    set target [expr {$ratio * $fref}]

    # Band, lock point and gain as the model bench finds them
    set fit_wall [wall_seconds {
        lassign [loopparts::band_search $target $search_bands] band fast runs middles
        set curve [list [list [lindex [loopparts::window] 0] [lindex $fast $band]] \
            [list [lindex $runs $band 1] [lindex $middles $band]]]
        if {[lindex $middles $band] > $target} {
            set run [loopparts::tuning_run $band high [lindex $fast $band]]
            lappend curve [list [lindex $run 1] [lindex [loopparts::ring_frequencies [list $run]] 0]]
        }
        set lock_entry [lindex [loopparts::ring_locks [list [list $band $curve $target]] $gain_span] 0]
        set vlock [dict get $lock_entry vlock]
        set kvco [dict get $lock_entry kvco]

        # Divider delay and settled frequency at the lock point
        bench::ngspice_pool [list [osc_deck lockpoint $band $vlock $lock_run]] 1
        lassign [read_osc lockpoint] flock time ph0 div ring_edges
        set div_edges {}
        foreach edge [measure::crossings $time $div $half rise] {
            if {$edge > 2.0e-9} { lappend div_edges $edge }
        }
        if {[llength $div_edges] < 2} { error "loop: the divider gave [llength $div_edges] edges at the lock point" }
    }]

    # Behavioural ring: a quadratic through the runs near the lock point,
    # raised or lowered to the 12 ns run there. The short runs read their
    # first cycles, up to 0.7% fast at ff, and a transistor run started where
    # they read the target ran 14.5 MHz slow at tt.
    set near {}
    foreach point [concat $curve [list [dict get $lock_entry run] [dict get $lock_entry below] [dict get $lock_entry above]]] {
        if {abs([lindex $point 0] - $vlock) <= $fit_span} { lappend near $point }
    }
    lassign [loopparts::quadratic_fit $near $vlock] level slope curvature
    set ring_curve [list $vlock $flock $slope $curvature]
    set vstart [expr {$vlock + [loopparts::quadratic_root [lrange $ring_curve 1 end] $target]}]

    set last_div [lindex $div_edges end]
    set previous {}
    foreach edge $ring_edges { if {$edge < $last_div} { set previous $edge } }
    set chain_delay [expr {$last_div - $previous}]
    set delay_cycles [expr {$chain_delay * $target / $ratio}]

    # Settling run from a preset phase error, then the reference step
    set period [expr {1.0 / $fref}]
    # The first div edge falls inside the first half of a reference period,
    # so the behavioural div starts low and the detector starts clear
    set first_ref 1.0e-9
    set stop [expr {$settle_time + $after_step}]
    set ref_edges {}
    for {set edge $first_ref} {$edge < $stop - $period} {set edge [expr {$edge + $period}]} {
        if {$edge >= $settle_time} {
            lappend ref_edges [expr {$edge + $step_delay}]
        } else {
            lappend ref_edges $edge
        }
    }
    # div edges at first_ref + initial_error: the reference leads
    set phase0 [expr {$ratio * ($delay_cycles + 1.0) - $target * ($first_ref + $initial_error)}]

    # Settling run in the background. With the default trtol a 4 to 10 ps
    # ceiling stopped it on "timestep too small" just after an edge (notes
    # 1.72 and 1.87). A stop fails the bench.
    set ceiling $settle_ceiling
    # It starts from its own operating point, seeded by the bias part (note 1.110)
    set settle_setup [list $ring_curve $vstart $target $delay_cycles $phase0 $ref_edges $stop $ceiling]
    settle_deck {*}$settle_setup [start::nodeset [start::loop_bias $pump_code $vstart 1] {}]
    set settle [bench::ngspice_start [settle_deck {*}$settle_setup [start::own_point settle.cir]]]

    # Transistor run, started in lock, with the reference a little ahead of
    # div after settle_cycles. The ring still drifts by about 1 MHz at a fixed
    # vctl for some 10 ns after power-up, so the step waits that long. The
    # count and the model comparison both start at the first led edge, so
    # the run holds count_cycles led cycles and no more.
    set failed [catch {set run_wall [wall_seconds {
        set pulses [corerun::lock_pulses [core_setup] $band $vstart $settle_cycles \
            [expr {$count_cycles + 1}] $transistor_error]
        corerun::run_core core [core_setup] $band $vstart $pulses
    }]} message options]

    # A failed transistor run stops the settling run too, so none outlives the bench
    if {$failed} {
        catch {exec kill {*}[pid [lindex $settle 1]]}
        catch {bench::ngspice_wait $settle}
        error $message [dict get $options -errorinfo]
    }
    bench::ngspice_finish $settle

    lassign [bench::read_wrdata settle.dat 3] time ref div vctl
    set ref_times [measure::crossings $time $ref $half rise]
    set div_times [measure::crossings $time $div $half rise]
    set lock_error [measure::lock_error $ref_times $div_times $lock_cycles]
    set errors [measure::phase_errors $ref_times $div_times]

    # Settling read from the run, within 1% of the step
    set settled_band [expr {0.01 * $step_delay}]
    set settled_start [loopparts::settled_after $ref_times $errors 0 $settle_time $settled_band]
    set settled_step [loopparts::settled_after $ref_times $errors $settle_time $stop $settled_band]

    # Lock transient for the plot
    set handle [open lock.csv w]
    puts $handle "time_ns,vctl_v,phase_error_ps"
    set index 0
    set count [llength $time]
    foreach edge $ref_times error $errors {
        while {$index < $count - 1 && [lindex $time $index] < $edge} { incr index }
        puts $handle [format "%.3f,%.5f,%.2f" [expr {$edge * 1e9}] [lindex $vctl $index] [expr {$error * 1e12}]]
    }
    close $handle

    lassign [bench::read_wrdata core.dat 6] time ref div ph0 vctl_core dn_core zero_core
    set core_time $time
    set ref_times [measure::crossings $time $ref $half rise]
    set div_times [measure::crossings $time $div $half rise]
    set ph0_times [measure::crossings $time $ph0 $half rise]
    set count_error [measure::count_error $ph0_times $ref_times $count_cycles $ratio]
    set core_errors [measure::phase_errors $ref_times $div_times]
    set core_move [expr {[lindex $vctl_core end] - [lindex $vctl_core 0]}]

    # Figures
    bench::figure lock_error_ps [expr {$lock_error * 1e12}]
    bench::figure count_error $count_error %d
    bench::figure band $band %d
    bench::figure vctl_lock_v $vstart
    bench::figure vctl_shared_lock_v $vlock
    bench::figure kvco_ghz_per_v [expr {abs($kvco) / 1e9}]
    bench::figure ring_lock_ghz [expr {$flock / 1e9}]
    bench::figure fit_level_shift_mhz [expr {($flock - $level) / 1e6}]
    bench::figure fit_points [llength $near] %d
    bench::figure settle_kvco_ghz_per_v [expr {abs($slope + 2.0 * $curvature * ($vstart - $vlock)) / 1e9}]
    bench::figure chain_delay_ps [expr {$chain_delay * 1e12}]
    bench::figure settle_static_error_ps [expr {[lindex $errors end] * 1e12}]
    bench::figure core_error_first_ps [expr {[lindex $core_errors end-$count_cycles] * 1e12}]
    bench::figure core_error_last_ps [expr {[lindex $core_errors end] * 1e12}]
    bench::figure core_vctl_move_mv [expr {$core_move * 1e3}]
    bench::figure settled_start_ns [expr {$settled_start * 1e9}]
    bench::figure settled_step_ns [expr {$settled_step * 1e9}]
    bench::figure settle_ceiling_ps [string trimright $ceiling p] %d
    bench::figure fit_wall_s $fit_wall
    bench::figure runs_wall_s $run_wall

    # Model comparison with the loop's own fit and pump current at this corner
    set current [dict get [loopparts::pump_currents [list $pump_code]] $pump_code]
    set filter [loopparts::filter_values [bench::corner cells] [bench::corner res_scale] [bench::corner cap_scale]]
    set entry [dict create band $band vlock $vlock kvco $kvco code $pump_code \
        up [dict get $current up] dn [dict get $current dn] \
        icp [expr {([dict get $current up] + [dict get $current dn]) / 2.0}]]
    loopparts::write_text model_params.json [loopparts::json_object [list \
        corner  [loopparts::json [bench::corner name]] \
        source  [loopparts::json "loop bench fit at [bench::corner name], schematic netlist; N = $ratio only"] \
        fref_hz $fref \
        lock    [loopparts::json_object [list $ratio [loopparts::lock_json $entry "    "]] "  "] \
        filter  [loopparts::filter_json $filter] \
        delay   [loopparts::json_object [list divider_s [format %.6e $chain_delay]] "  "]] ""]

    # (a) settling run from the reference step on, less its own settled value
    lassign [bench::read_wrdata settle.dat 3] time ref div
    set settle_refs [measure::crossings $time $ref $half rise]
    set settle_errors [measure::phase_errors $settle_refs [measure::crossings $time $div $half rise]]
    set step_start {}
    foreach edge $settle_refs { if {$edge > $settle_time && $step_start eq {}} { set step_start $edge } }
    if {$step_start eq {}} { error "loop: no reference edge after the step" }
    set tail [lrange $settle_errors end-9 end]
    set settled [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    write_response step_settling.csv $settle_refs $settle_errors
    set error_settling [model_step [list [file join [pwd] model_params.json] --ratio $ratio \
        --measured [file join [pwd] step_settling.csv] --step-ps=[expr {$step_delay * 1e12}] \
        --start-ns=[expr {$step_start * 1e9}] --settled-ps=[expr {$settled * 1e12}]]]

    # (b) transistor run from its own phase error, ring frequency and C2
    # charge at the first reference edge, less the settling run's settled value
    set core_refs [lrange $ref_times end-$count_cycles end]
    write_response step_transistor.csv $ref_times $core_errors
    lassign [loopparts::ring_start_state $core_time $ph0_times $vctl_core $zero_core [lindex $core_refs 0] $target \
        $kvco 1.2e-9] frequency_error split
    set start_error [lindex [measure::phase_errors [list [lindex $core_refs 0]] $div_times] 0]
    set error_transistor [model_step [list [file join [pwd] model_params.json] --ratio $ratio \
        --measured [file join [pwd] step_transistor.csv] --step-ps=0 \
        --start-ns=[expr {[lindex $core_refs 0] * 1e9}] \
        --initial-error-ps=[expr {($start_error - $settled) * 1e12}] \
        --initial-frequency-hz=$frequency_error --initial-split-mv=[expr {$split * 1e3}] \
        --settled-ps=[expr {$settled * 1e12}] --response [file join [pwd] step_transistor_model.csv]]]

    bench::figure core_frequency_error_mhz [expr {$frequency_error / 1e6}]
    bench::figure core_split_mv [expr {$split * 1e3}]
    bench::figure step_error_settling_pct $error_settling
    bench::figure step_error_transistor_pct $error_transistor
    bench::figure step_error_pct [expr {max($error_settling, $error_transistor)}]
}
