# ============================================================================
# loopparts.tcl : ring, pump and filter decks for the loop parameters
# ============================================================================

package require Tcl 8.6
package provide quavel::loopparts 1.0

namespace eval loopparts {
    variable fref           250e6
    variable ratios         {12 14 16 18}
    variable window_low     0.30
    variable window_guard   0.15
    variable trim_code      16
    variable parallel       2
    variable finished       {}
    variable ripple_offsets {0 -20 20}
    variable lock_rounds    2
    variable lock_tolerance 0.005
    variable step_ceiling   2e-12
    variable high_slowing   1.3
    variable ring_options   {}
    variable known_bands    4
    variable band_slowing   0.9
}

# ---------------------------------------------------------------------------
# Control window and divide ratios
# ---------------------------------------------------------------------------
proc loopparts::window {} {
    variable window_low
    variable window_guard
    set high [expr {[bench::corner vdd] - $window_guard}]
    return [list $window_low $high [expr {($window_low + $high) / 2.0}]]
}

# msel[1:0] counts N = 12, 14, 16, 18 as 0 to 3
proc loopparts::msel {ratio} {
    set code [expr {($ratio - 12) / 2}]
    if {$ratio % 2 || $code < 0 || $code > 3} { error "loopparts: no divide ratio $ratio" }
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}]]
}

# ---------------------------------------------------------------------------
# Pump code table
# ---------------------------------------------------------------------------
proc loopparts::pump_codes {path} {
    variable ratios
    if {![file readable $path]} { error "loopparts: pump code table missing: $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes [dict create]
    foreach {-> ratio code} [regexp -all -line -inline \
            {^\s*localparam\s+logic\s+\[3:0\]\s+PUMP_CODE_N(\d+)\s*=\s*4'd(\d+)\s*;} $text] {
        dict set codes $ratio $code
    }
    foreach ratio $ratios {
        if {![dict exists $codes $ratio]} { error "loopparts: $path has no pump code for N = $ratio" }
        if {[dict get $codes $ratio] > 15} { error "loopparts: pump code for N = $ratio is over 15" }
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Filter values from the netlist at the corner's scales
# ---------------------------------------------------------------------------
proc loopparts::spice_number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "loopparts: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * $scale([string tolower $suffix])}]
}

proc loopparts::filter_values {netlist res_scale cap_scale} {
    if {![file readable $netlist]} { error "loopparts: netlist missing: $netlist" }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set inside 0
    set top {}
    set body {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+lpf\s+(\S+)\s+(\S+)} $line -> top bottom]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$top eq {}} { error "loopparts: no lpf subcircuit in $netlist" }
    set resistors {}
    set capacitors {}
    foreach line $body {
        if {![regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+\{?([-+0-9.eE]+[a-zA-Z]*)\s*\*\s*(res|cap)_scale\}?} $line -> kind a b value]} continue
        set value [spice_number $value]
        if {$kind eq "R"} {
            lappend resistors [list $a $b [expr {$value * $res_scale}]]
        } else {
            lappend capacitors [list $a $b [expr {$value * $cap_scale}]]
        }
    }
    if {[llength $resistors] != 1 || [llength $capacitors] != 2} {
        error "loopparts: lpf holds [llength $resistors] scaled resistors and [llength $capacitors] scaled capacitors, not 1 and 2"
    }

    # C2 sits on vctl itself, C1 behind the resistor
    set r [lindex $resistors 0 2]
    set c1 {}
    set c2 {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$top in [list $a $b]} { set c2 $value } else { set c1 $value }
    }
    if {$c1 eq {} || $c2 eq {}} { error "loopparts: lpf has no capacitor on $top, or none behind its resistor" }
    return [dict create r_ohm $r c1_f $c1 c2_f $c2]
}

# ---------------------------------------------------------------------------
# Bench sources
# ---------------------------------------------------------------------------
proc loopparts::bit_sources {band code ratio} {
    variable trim_code
    set levels [dict create]
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels band$bit [expr {($band >> $bit) & 1}] }
    for {set bit 0} {$bit < 4} {incr bit} { dict set levels icp$bit [expr {($code >> $bit) & 1}] }
    lassign [msel $ratio] msel0 msel1
    dict set levels msel0 $msel0
    dict set levels msel1 $msel1
    for {set phase 0} {$phase < 8} {incr phase} {
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set levels t${phase}_$bit [expr {($trim_code >> $bit) & 1}]
        }
    }
    dict set levels en 1
    set lines {}
    dict for {name level} $levels {
        lappend lines [format "V%-10s %-10s 0 %s" $name $name [expr {$level ? "{vdd}" : "0"}]]
    }
    return [join $lines \n]
}

proc loopparts::trim_nodes {} {
    set nodes {}
    for {set phase 0} {$phase < 8} {incr phase} {
        for {set bit 0} {$bit < 5} {incr bit} { lappend nodes t${phase}_$bit }
    }
    return [join $nodes " "]
}

# ---------------------------------------------------------------------------
# Ring with every load it has in the core
# ---------------------------------------------------------------------------
# pll_osc with its buffers, converters and divider, the PHY's INVx8 and
# 15 fF on each phase, the bias block and the pump's reference load.
# extra holds sources or kicks added by the caller.
proc loopparts::osc_fixture {band ratio vctl extra} {
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources $band 0 $ratio] \
        "Vctl vctl 0 $vctl" \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Ncpload iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=2" \
        "Xosc vctl band0 band1 band2 en iref_vco msel0 msel1 [trim_nodes] ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vdd 0 pll_osc" \
        "Xdivload 0 vdd div divload BUFx4_ASAP7_75t_R"]
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend lines "Xload$phase 0 vdd ph$phase phy$phase INVx8_ASAP7_75t_R"
        lappend lines "Croute$phase ph$phase 0 15f"
    }
    lappend lines $extra
    return [join $lines \n]
}

# A 20 ps current pulse across one stage starts the ring, because .ic on a
# ring node fails the operating point. The d2s mirrors leave the operating
# point singular without rshunt.
proc loopparts::osc_body {name band ratio vctl stop step vectors {extra ""}} {
    variable ring_options
    return [join [list \
        [osc_fixture $band $ratio $vctl $extra] \
        "Istart xosc.on0 xosc.op0 pwl(0 0 5p 0.7m 25p 0.7m 30p 0)" \
        [string trimright ".option method=trap rshunt=1e9 $ring_options"] \
        ".tran $step $stop 0 $step" \
        ".control" \
        "run" \
        "wrdata $name.dat [join $vectors { }]" \
        ".endc"] \n]
}

proc loopparts::osc_deck {name band ratio vctl stop step vectors {extra ""}} {
    bench::write_deck $name.cir "ring $name" {vco_ring pll_osc} \
        [osc_body $name $band $ratio $vctl $stop $step $vectors $extra]
    return $name.cir
}

# Settled ring frequency from the ring's own differential node, empty when
# the run is too short for it. The buffers are not used because at ff they
# stop at the window's top, where the ring still runs at 0.15 V of swing.
# The first two edges belong to the start-up, after which the period holds
# within 0.05%.
proc loopparts::ring_frequency {name} {
    lassign [bench::read_wrdata $name.dat 2] time positive negative
    set ring [lmap high $positive low $negative { expr {$high - $low} }]
    set settled [lrange [vco::ring_edges $time $ring [lindex $time 0]] 2 end]
    if {[llength $settled] < 2} { return {} }
    return [measure::frequency $settled]
}

# Settled ring frequency as ring_frequency reads it, empty unless the run
# ends with two periods past the start-up that agree within spread. The
# bias holds its operating point from the start, and the first nanosecond
# reads within 0.25% of a 20 ns run at ss and at ss and -40 C, so each run
# is judged by its own last periods rather than given a longer fixed length
# (note 1.107).
proc loopparts::settled_frequency {name spread} {
    if {![bench::is_number $spread] || $spread <= 0} { error "loopparts: '$spread' is not a period spread" }
    lassign [bench::read_wrdata $name.dat 2] time positive negative
    set ring [lmap high $positive low $negative { expr {$high - $low} }]
    set settled [lrange [vco::ring_edges $time $ring [lindex $time 0]] 2 end]
    if {[llength $settled] < 3} { return {} }
    lassign [lrange $settled end-2 end] first middle last
    set earlier [expr {$middle - $first}]
    if {abs(($last - $middle) - $earlier) > $spread * $earlier} { return {} }
    return [measure::frequency $settled]
}

# Run length for about four and a half periods of a ring at the given
# frequency, the start-up included
proc loopparts::run_length {frequency {periods 4.5}} {
    return [format %.3g [expr {max(0.8e-9, $periods / $frequency)}]]
}

# Time step for a ring expected near the given frequency (Hz, or {})
proc loopparts::ring_step {frequency} {
    variable step_ceiling
    if {$frequency eq {}} { return 1e-12 }
    set step [expr {min($step_ceiling, max(1e-12, 1.0 / (60.0 * $frequency)))}]
    return [format %.3g $step]
}

# Frequencies at a list of {band vctl ?length? ?frequency? ?step?} points,
# the frequency being the expected one. The step is a 60th of the expected
# period, at most step_ceiling, and 1 ps where nothing is expected, unless
# the point gives its own. At ff every run with a 4 ps step aborted
# (timestep too small at the bias block's enb, at 4.1 and 11.6 GHz alike),
# and 3 ps read band 0 at 11.6 GHz 0.5% low against 1 ps. A run too short
# for three settled edges is run again for twice as long. pool runs the
# decks, and edit, where given, changes each deck before it runs.
proc loopparts::ring_frequencies {points {stop 1.8e-9} {pool loopparts::run_pool} {edit {}}} {
    set result {}
    set lengths {}
    foreach point $points {
        lappend result {}
        lappend lengths [expr {[llength $point] > 2 ? [lindex $point 2] : $stop}]
        set step [lindex $point 4]
        if {$step ne {} && (![bench::is_number $step] || $step <= 0)} {
            error "loopparts: '$step' is not a time step"
        }
    }
    set pending [lsearch -all $result {}]
    for {set attempt 0} {$attempt < 3 && $pending ne {}} {incr attempt} {
        set decks {}
        set names {}
        foreach index $pending {
            lassign [lindex $points $index] band vctl - expected step
            set length [lindex $lengths $index]
            set name [format "ring_b%d_%04d_%d" $band [expr {round($vctl * 10000)}] [expr {round($length * 1e12)}]]
            if {$step eq {}} {
                set step [ring_step $expected]
            } else {
                append name [format "_s%d" [expr {round($step * 1e15)}]]
            }
            lappend names $name
            set deck [osc_deck $name $band 18 $vctl $length $step {v(xosc.op0) v(xosc.on0)}]
            if {$edit ne {}} { {*}$edit $deck }
            lappend decks $deck
        }
        {*}$pool $decks
        set still {}
        foreach index $pending name $names {
            set frequency [ring_frequency $name]
            if {$frequency eq {}} {
                lappend still $index
                lset lengths $index [expr {2.0 * [lindex $lengths $index]}]
            } else {
                lset result $index $frequency
            }
        }
        set pending $still
    }
    if {$pending ne {}} {
        error "loopparts: the ring gave too few edges at [llength $pending] points, first at band and vctl [lrange [lindex $points [lindex $pending 0]] 0 1]"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Runs on a fixed number of workers
# ---------------------------------------------------------------------------
# Every run has ended before any log is judged, so a failure leaves no run
# behind
proc loopparts::run_pool {decks} {
    variable parallel
    variable finished
    set queue $decks
    set runs [dict create]
    set active 0
    set messages [dict create]
    set width [bench::pool_width $parallel]
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $width && [llength $queue] > 0} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set run [bench::ngspice_start $deck]
            dict set runs $deck $run
            set pipe [lindex $run 1]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list loopparts::drain $deck $pipe]
            incr active
        }
        vwait loopparts::finished
        set deck $finished
        set run [dict get $runs $deck]
        fconfigure [lindex $run 1] -blocking 1
        dict set messages $deck [bench::ngspice_wait $run]
        incr active -1
    }
    set texts {}
    foreach deck $decks {
        lappend texts [bench::check_log $deck [file rootname $deck].log [dict get $messages $deck]]
    }
    return $texts
}

proc loopparts::drain {deck pipe} {
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set loopparts::finished $deck
    }
}

# ---------------------------------------------------------------------------
# Band that the logic's search keeps
# ---------------------------------------------------------------------------
# The fastest band whose ring at mid-window is below the target, or band 7
# when every band is above it, so the lock point lies below mid-window.
# frequencies runs from band 0 and may stop short of band 7; the band is
# empty while none of those given is below the target.
proc loopparts::lock_band {frequencies target} {
    if {[llength $frequencies] < 1 || [llength $frequencies] > 8} {
        error "loopparts: the band search takes 1 to 8 mid-window frequencies, not [llength $frequencies]"
    }
    foreach frequency [concat $frequencies [list $target]] {
        if {![bench::is_number $frequency]} { error "loopparts: '$frequency' is not a frequency" }
    }
    set band 0
    foreach frequency $frequencies {
        if {$frequency < $target} { return $band }
        incr band
    }
    if {$band == 8} { return 7 }
    return {}
}

# Band of one die by the search's rule from the bands it has run at
# mid-window, known being a dict band -> frequency over contiguous bands.
# Returns {band {}} once the band and the one faster than it have run, else
# {{} bands} with the bands still to run.
proc loopparts::seed_band {known target} {
    if {![dict size $known]} { error "loopparts: a seed's band needs at least one mid-window run" }
    set bands [lsort -integer [dict keys $known]]
    foreach band $bands {
        if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "loopparts: '$band' is not a band" }
    }
    if {[lindex $bands end] - [lindex $bands 0] != [llength $bands] - 1} {
        error "loopparts: a seed's mid-window runs must cover contiguous bands, not $bands"
    }
    set filled {}
    for {set band 0} {$band < 8} {incr band} {
        if {[dict exists $known $band]} {
            lappend filled [dict get $known $band]
        } elseif {$band < [lindex $bands 0]} {
            lappend filled [expr {2.0 * abs($target) + 1.0}]
        } else {
            lappend filled 0.0
        }
    }
    set chosen [lock_band $filled $target]
    set needed {}
    foreach band [list [expr {$chosen - 1}] $chosen] {
        if {$band >= 0 && ![dict exists $known $band]} { lappend needed $band }
    }
    if {$needed ne {}} { return [list {} $needed] }
    return [list $chosen {}]
}

# ---------------------------------------------------------------------------
# Tuning curve: linear interpolation and local slope
# ---------------------------------------------------------------------------
proc loopparts::lock_point {points target} {
    set points [lsort -real -index 0 $points]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower v1 f1
        lassign $upper v2 f2
        if {($f1 - $target) * ($f2 - $target) <= 0 && $f1 != $f2} {
            return [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
        }
    }
    error "loopparts: $target Hz lies outside the tuning points"
}

# Gain from the two points either side of the lock point (negative: the
# frequency falls as vctl rises)
proc loopparts::gain {below above} {
    lassign $below v1 f1
    lassign $above v2 f2
    if {$v2 <= $v1} { error "loopparts: gain points are not in order ($v1, $v2 V)" }
    return [expr {($f2 - $f1) / ($v2 - $v1)}]
}

# Least-squares quadratic {a b c} of points {vctl frequency}, the frequency
# being a + b x + c x^2 with x = vctl - center
proc loopparts::quadratic_fit {points center} {
    if {![bench::is_number $center]} { error "loopparts: '$center' is not a vctl" }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    set seen {}
    foreach point $points {
        if {[llength $point] != 2} { error "loopparts: tuning point '$point' is not {vctl frequency}" }
        lassign $point vctl frequency
        foreach value [list $vctl $frequency] {
            if {![bench::is_number $value]} { error "loopparts: '$value' is not a tuning value" }
        }
        set x [expr {$vctl - $center}]
        for {set power 0} {$power < 5} {incr power} { lset sums $power [expr {[lindex $sums $power] + $x ** $power}] }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $frequency * $x ** $power}]
        }
        lappend seen [format %.5f $vctl]
    }
    if {[llength [lsort -unique $seen]] < 3} {
        error "loopparts: [llength [lsort -unique $seen]] distinct tuning points, fewer than the 3 a quadratic needs"
    }

    # Normal equations by Cramer's rule
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    set matrix [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-30} { error "loopparts: the tuning points give no quadratic" }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        foreach row {0 1 2} moment [list $m0 $m1 $m2] { lset replaced $row $column $moment }
        lappend result [expr {[determinant3 $replaced] / $determinant}]
    }
    return $result
}

proc loopparts::determinant3 {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Offset x from the center where a + b x + c x^2 reaches target, the root
# that the straight line through the center would put it nearest
proc loopparts::quadratic_root {coefficients target} {
    lassign $coefficients a b c
    if {$b == 0.0} { error "loopparts: a flat tuning curve has no lock point" }
    set x [expr {($target - $a) / $b}]
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        set slope [expr {$b + 2.0 * $c * $x}]
        if {$slope * $b <= 0.0} { error "loopparts: the tuning curve turns back before it reaches $target Hz" }
        set step [expr {($a + $b * $x + $c * $x * $x - $target) / $slope}]
        set x [expr {$x - $step}]
        if {abs($step) < 1e-9} { return $x }
    }
    error "loopparts: no lock point on the quadratic after 20 steps"
}

# Time from start after which every error up to stop stays within band of
# the mean of the last ten errors before stop. An interval whose last ten
# errors leave the band fails, because its settled value is not known.
proc loopparts::settled_after {times errors start stop band} {
    measure::require_numbers times $times
    measure::require_numbers errors $errors
    if {[llength $times] != [llength $errors]} {
        error "loopparts: [llength $times] edge times but [llength $errors] phase errors"
    }
    set inside {}
    foreach time $times error $errors {
        if {$time >= $start && $time < $stop} { lappend inside [list $time $error] }
    }
    if {[llength $inside] < 20} { error "loopparts: [llength $inside] edges in the interval, fewer than 20" }
    set tail [lmap pair [lrange $inside end-9 end] { lindex $pair 1 }]
    set settled [expr {[tcl::mathop::+ {*}$tail] / 10.0}]
    foreach value $tail {
        if {abs($value - $settled) > $band} { error "loopparts: the phase error is still moving at the end of the interval" }
    }
    set first [lindex $inside 0 0]
    foreach pair $inside {
        if {abs([lindex $pair 1] - $settled) > $band} { set first {} } elseif {$first eq {}} { set first [lindex $pair 0] }
    }
    return [expr {$first - $start}]
}

proc loopparts::checked_frequencies {frequencies count} {
    if {[llength $frequencies] != $count} {
        error "loopparts: [llength $frequencies] ring frequencies for $count runs"
    }
    foreach frequency $frequencies {
        if {![bench::is_number $frequency] || $frequency <= 0} { error "loopparts: '$frequency' is not a ring frequency" }
    }
    return $frequencies
}

# ---------------------------------------------------------------------------
# Lock search inside the control window
# ---------------------------------------------------------------------------
# Every lock search steps vctl through window_step or window_lock, so no run
# leaves the window. Unheld Newton steps took the phases bench's seeds to
# 0.558 V and to 0.178 V at ss and -40 C (note 1.107).
proc loopparts::window_clamp {vctl} {
    lassign [window] low high
    if {![bench::is_number $vctl]} { error "loopparts: '$vctl' is not a vctl" }
    return [expr {min($high, max($low, $vctl))}]
}

# Newton step from a ring at vctl towards the target, held to the window
proc loopparts::window_step {vctl frequency slope target} {
    foreach value [list $vctl $frequency $slope $target] {
        if {![bench::is_number $value]} { error "loopparts: '$value' is not a number for a lock step" }
    }
    if {$slope == 0} { error "loopparts: a flat slope gives no lock step" }
    return [window_clamp [expr {$vctl + ($target - $frequency) / $slope}]]
}

# {vctl inside} of a curve's lock point held to the window, inside 0 where
# it was held. Where the curve's points do not reach the target, the point
# lies past the window's end on the side of the point nearest the target.
proc loopparts::window_lock {curve target} {
    lassign [window] low high
    if {[catch {lock_point $curve $target} vlock]} {
        if {![string match "*outside the tuning points" $vlock]} { error $vlock }
        set sorted [lsort -real -index 0 $curve]
        set nearest [lindex $sorted 0]
        foreach point $sorted {
            if {abs([lindex $point 1] - $target) < abs([lindex $nearest 1] - $target)} { set nearest $point }
        }
        set centre [expr {([lindex $sorted 0 0] + [lindex $sorted end 0]) / 2.0}]
        set vlock [expr {[lindex $nearest 0] < $centre ? $low - 1.0 : $high + 1.0}]
    }
    return [list [window_clamp $vlock] [expr {$vlock >= $low && $vlock <= $high}]]
}

# Frequency of a curve {vctl frequency} at vctl, empty where it has no run
proc loopparts::curve_at {curve vctl} {
    foreach point $curve {
        if {abs([lindex $point 0] - $vctl) < 1e-6} { return [lindex $point 1] }
    }
    return {}
}

# Window ends that a curve has not run
proc loopparts::missing_ends {curve} {
    set missing {}
    foreach end [lrange [window] 0 1] {
        if {[curve_at $curve $end] eq {}} { lappend missing $end }
    }
    return $missing
}

# Fails for rings whose target lies outside the window. Each miss is
# {band label target curve}, the curve holding a run at each window end.
proc loopparts::window_miss {misses} {
    lassign [window] low high
    set texts {}
    foreach miss $misses {
        lassign $miss band label target curve
        set ends {}
        foreach end [list $low $high] {
            set frequency [curve_at $curve $end]
            if {$frequency eq {}} { error "loopparts: band $band, $label has no run at the window's end $end V" }
            lappend ends [format "%.4f GHz at %.3f V" [expr {$frequency / 1e9}] $end]
        }
        lappend texts [format "band %d, %s runs %s against %.4f GHz" $band $label [join $ends " and "] [expr {$target / 1e9}]]
    }
    error "loopparts: no lock point inside the window: [join $texts {; }]"
}

# ---------------------------------------------------------------------------
# Lock point of a band, refined by ring runs there
# ---------------------------------------------------------------------------
# requests holds {band curve target ?label?}, the curve being {vctl
# frequency} points of that band and the label naming the ring in a failure
# (nominal where none is given). The ring runs at the lock point
# interpolated on the curve, and the lock point is interpolated again with
# that run among the points, because the slope changes up to 2.6 times
# across a band and a three-point curve puts the first point some
# millivolts off. A run still more than lock_tolerance off the target is
# followed by another, at most lock_rounds runs in all. With a span, runs
# that far either side of the refined point (kept in the window) give the
# slope there as kvco, and the lock point is interpolated once more with
# them. At ff one refinement from the window's end left band 4 2.2% slow
# (note 1.45). Every run goes through run, which takes {band vctl length
# expected} points as ring_frequencies does. A lock point past the window
# runs at the window's end, and where the target still lies beyond it the
# search fails with both ends' frequencies.
proc loopparts::ring_locks {requests {span {}} {run loopparts::ring_frequencies}} {
    variable lock_rounds
    variable lock_tolerance
    lassign [window] low high
    set curves {}
    set result {}
    set inside {}
    foreach request $requests {
        lassign $request band curve target
        if {[llength $curve] < 2} { error "loopparts: band $band has [llength $curve] tuning points, fewer than 2" }
        lappend curves $curve
        lassign [window_lock $curve $target] vlock held
        lappend inside $held
        lappend result [dict create band $band target $target vlock $vlock run {}]
    }
    set open [lsearch -all $result *]
    for {set round 0} {$round < $lock_rounds && $open ne {}} {incr round} {
        set points {}
        set running {}
        set misses {}
        foreach index $open {
            set entry [lindex $result $index]
            set vctl [dict get $entry vlock]
            if {![lindex $inside $index] && [curve_at [lindex $curves $index] $vctl] ne {}} {
                lappend misses $index
                continue
            }
            lappend running $index
            lappend points [list [dict get $entry band] $vctl [run_length [dict get $entry target]] [dict get $entry target]]
        }
        if {$misses ne {}} { locks_outside $requests $curves $misses $run }
        set frequencies [checked_frequencies [{*}$run $points] [llength $points]]
        set still {}
        foreach index $running point $points frequency $frequencies {
            set target [dict get [lindex $result $index] target]
            set measured [list [lindex $point 1] $frequency]
            lset curves $index [concat [lindex $curves $index] [list $measured]]
            lassign [window_lock [lindex $curves $index] $target] vlock held
            lset inside $index $held
            lset result $index [dict merge [lindex $result $index] [dict create vlock $vlock run $measured]]
            if {!$held || abs($frequency / $target - 1.0) > $lock_tolerance} { lappend still $index }
        }
        set open $still
    }
    set misses [lsearch -all $inside 0]
    if {$misses ne {}} { locks_outside $requests $curves $misses $run }
    if {$span eq {}} { return $result }

    # Slope from runs either side of each refined point
    set pairs {}
    foreach entry $result {
        set vlock [dict get $entry vlock]
        set length [run_length [dict get $entry target]]
        lappend pairs [list [dict get $entry band] [expr {max($low, $vlock - $span)}] $length [dict get $entry target]] \
            [list [dict get $entry band] [expr {min($high, $vlock + $span)}] $length [dict get $entry target]]
    }
    set frequencies [checked_frequencies [{*}$run $pairs] [llength $pairs]]
    set index 0
    foreach entry $result curve $curves {
        set below [list [lindex $pairs $index 1] [lindex $frequencies $index]]
        set above [list [lindex $pairs $index+1 1] [lindex $frequencies $index+1]]
        set vlock [lock_point [concat $curve [list $below $above]] [dict get $entry target]]
        lset result [expr {$index / 2}] [dict merge $entry \
            [dict create vlock $vlock kvco [gain $below $above] below $below above $above]]
        incr index 2
    }
    return $result
}

# ---------------------------------------------------------------------------
# Relock of rings near a known lock point
# ---------------------------------------------------------------------------
# Newton steps on vctl until each ring is within tolerance of its target,
# the rings of one round side by side. A state is {label band vctl frequency
# slope target}. The slope becomes the secant of a ring's last two runs
# where that has the sign of the one given. run takes points {label band
# vctl round} and gives their frequencies. A ring still off after rounds
# runs fails, and so does a ring whose step stays at the window's end it
# already runs at, once the other end has run.
proc loopparts::relock {states run rounds tolerance} {
    lassign [window] low high
    for {set round 0} {1} {incr round} {
        set open {}
        set points {}
        set misses {}
        for {set index 0} {$index < [llength $states]} {incr index} {
            lassign [lindex $states $index] label band vctl frequency slope target
            if {abs($frequency / $target - 1) <= $tolerance} continue
            set next [format %.5f [window_step $vctl $frequency $slope $target]]
            if {abs($next - $vctl) < 1e-6 && (abs($vctl - $low) < 1e-6 || abs($vctl - $high) < 1e-6)} {
                lappend misses $index
            } else {
                lappend open $index
                lappend points [list $label $band $next $round]
            }
        }
        if {$misses ne {}} { relock_outside $states $misses $run }
        if {$open eq {}} break
        if {$round == $rounds} {
            lassign [lindex $states [lindex $open 0]] label - - frequency - target
            error "loopparts: $label stays [format %.2f [expr {100 * ($frequency / $target - 1)}]]% off after $rounds runs"
        }
        foreach index $open point $points measured [checked_frequencies [{*}$run $points] [llength $points]] {
            lassign [lindex $states $index] label band vctl frequency slope target
            set next [lindex $point 2]
            if {$next != $vctl} {
                set secant [expr {($measured - $frequency) / ($next - $vctl)}]
                if {$secant * $slope > 0} { set slope $secant }
            }
            lset states $index [list $label $band $next $measured $slope $target]
        }
    }
    return $states
}

# The other window end of each ring held at one, for the failure
proc loopparts::relock_outside {states misses run} {
    lassign [window] low high
    set points {}
    foreach index $misses {
        lassign [lindex $states $index] label band vctl
        lappend points [list $label $band [expr {abs($vctl - $low) < 1e-6 ? $high : $low}] end]
    }
    set frequencies [checked_frequencies [{*}$run $points] [llength $points]]
    window_miss [lmap index $misses point $points frequency $frequencies {
        lassign [lindex $states $index] label band vctl measured - target
        list $band $label $target [list [list $vctl $measured] [list [lindex $point 2] $frequency]]
    }]
}

# Both window ends of each missed request, run where its curve lacks them,
# for the failure
proc loopparts::locks_outside {requests curves misses run} {
    set points {}
    set owners {}
    foreach index $misses {
        lassign [lindex $requests $index] band - target
        foreach end [missing_ends [lindex $curves $index]] {
            lappend points [list $band $end [run_length $target] $target]
            lappend owners $index
        }
    }
    if {$points ne {}} {
        foreach index $owners point $points frequency [checked_frequencies [{*}$run $points] [llength $points]] {
            lset curves $index [concat [lindex $curves $index] [list [list [lindex $point 1] $frequency]]]
        }
    }
    window_miss [lmap index $misses {
        lassign [lindex $requests $index] band - target label
        if {$label eq {}} { set label nominal }
        list $band $label $target [lindex $curves $index]
    }]
}

# ---------------------------------------------------------------------------
# Pump current into the filter, up and dn held on in turn
# ---------------------------------------------------------------------------
# The filter starts at mid-window. vctl steps by I R at once and then ramps
# slowly on C1, so the current is read in the second half of the run.
proc loopparts::pump_deck {name code state vstart stop} {
    set vdd [bench::corner vdd]
    if {$state eq "up"} {
        set levels [list {vdd} 0 0 {vdd}]
    } elseif {$state eq "dn"} {
        set levels [list 0 {vdd} {vdd} 0]
    } else {
        error "loopparts: pump state must be up or dn, not '$state'"
    }
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources 0 $code 18] \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2"]
    foreach net {up upb dn dnb} level $levels {
        lappend lines "V$net ${net}src 0 $level" "R$net ${net}src $net 100"
    }
    lappend lines \
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en out vdd 0 cp" \
        "Vsense out vctl 0" \
        "Xlpf vctl 0 lpf" \
        ".ic v(vctl)=$vstart v(xlpf.zero)=$vstart v(out)=$vstart" \
        [format ".nodeset v(xbias.vp)=%.4f v(xbias.nb)=0.28 v(xbias.kick)=0 v(xcp.vbp)=%.4f v(xcp.vbn)=0.28" \
            [expr {$vdd - 0.27}] [expr {$vdd - 0.27}]] \
        ".option method=trap rshunt=1e9" \
        ".tran 5p $stop 0 20p" \
        ".control" \
        "run" \
        "wrdata $name.dat i(vsense) v(vctl)" \
        ".endc"
    bench::write_deck $name.cir "pump $name" {} [join $lines \n]
    return $name.cir
}

# Pump current in amperes at each code, up (sinking, so vctl falls) and dn
# (sourcing) as positive magnitudes
proc loopparts::pump_currents {codes} {
    lassign [window] low high middle
    set stop 6e-9
    set decks {}
    set names {}
    foreach code [lsort -unique -integer $codes] {
        foreach state {up dn} {
            set name pump_${state}_$code
            lappend names $name
            lappend decks [pump_deck $name $code $state $middle $stop]
        }
    }
    run_pool $decks
    set result [dict create]
    foreach name $names {
        regexp {pump_(up|dn)_(\d+)} $name -> state code
        lassign [bench::read_wrdata $name.dat 2] time current vctl
        set mean [noise::mean $time $current [expr {$stop / 2.0}] $stop]
        # vctl steps by I R at once, so the guard is the control window itself
        set final [lindex $vctl end]
        if {$final < $low || $final > $high} {
            error "loopparts: vctl left the window in the pump run $name ($final V)"
        }
        if {$state eq "up"} { set mean [expr {-$mean}] }
        if {$mean <= 0} { error "loopparts: pump $state at code $code drives the wrong way ($mean A)" }
        dict set result $code $state $mean
    }
    return $result
}

# ---------------------------------------------------------------------------
# Detector and pump into the filter at a few offsets
# ---------------------------------------------------------------------------
proc loopparts::clock_pwl {rises period} {
    set high [bench::corner vdd]
    set points [list 0 0]
    foreach rise $rises {
        set fall [expr {$rise + $period / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + 15e-12}]] $high
        lappend points [format %.6e $fall] $high [format %.6e [expr {$fall + 15e-12}]] 0
    }
    return "pwl([join $points { }])"
}

# Two cycles at each offset, of which the second is read, so each read
# cycle follows one at its own offset. The zero offset comes first, so its
# first cycle also settles the detector from its initial state.
proc loopparts::ripple_schedule {period} {
    variable ripple_offsets
    set first 1e-9
    set offsets {}
    foreach offset $ripple_offsets { lappend offsets $offset $offset }
    set ref {}
    set div {}
    set index 0
    foreach offset $offsets {
        set rise [expr {$first + $index * $period}]
        lappend ref $rise
        lappend div [expr {$rise + $offset * 1e-12}]
        incr index
    }
    return [list $ref $div [expr {$first + $index * $period - 0.5e-9}]]
}

# The deck starts from its own operating point at this corner (note 1.110)
proc loopparts::ripple_deck {code vlock} {
    write_ripple $code $vlock [start::nodeset [start::loop_bias $code $vlock 0] {}]
    write_ripple $code $vlock [start::own_point ripple.cir]
    return ripple.cir
}

proc loopparts::write_ripple {code vlock start} {
    variable fref
    set period [expr {1.0 / $fref}]
    set vdd [bench::corner vdd]
    lassign [ripple_schedule $period] ref div stop
    set body [join [list \
        "Vdd vdd 0 {vdd}" \
        [bit_sources 0 $code 18] \
        "Xbias en iref_cp iref_vco vmid vdd 0 bias" \
        "Nvcoload iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=2" \
        "Vrefsrc refsrc 0 [clock_pwl $ref $period]" \
        "Vdivsrc divsrc 0 [clock_pwl $div $period]" \
        "Xbufref 0 vdd refsrc ref BUFx4_ASAP7_75t_R" \
        "Xbufdiv 0 vdd divsrc div BUFx4_ASAP7_75t_R" \
        "Xpfd ref div up upb dn dnb win vdd 0 pfd" \
        "Xcp up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en out vdd 0 cp" \
        "Vsense out vctl 0" \
        "Xlpf vctl 0 lpf" \
        ".ic v(vctl)=$vlock v(xlpf.zero)=$vlock v(out)=$vlock" \
        ".ic v(xpfd.xu)=$vdd v(xpfd.xd)=$vdd v(xpfd.ybu)=$vdd v(xpfd.ybd)=$vdd v(xpfd.ok)=$vdd v(xpfd.miss)=0" \
        ".ic v(xpfd.fm)=0 v(xpfd.fmb)=$vdd" \
        $start \
        ".option method=trap rshunt=1e9" \
        ".tran 1p [format %.6e $stop] 0 3p" \
        ".control" \
        "run" \
        "wrdata ripple.dat i(vsense) v(up) v(ref)" \
        ".endc"] \n]
    bench::write_deck ripple.cir "detector and pump ripple" {} $body
    return ripple.cir
}

# Net charge, fundamental and up pulse of the read cycle at each offset
proc loopparts::ripple_cycles {} {
    variable ripple_offsets
    variable fref
    set period [expr {1.0 / $fref}]
    lassign [bench::read_wrdata ripple.dat 3] time current up ref
    set half [expr {[bench::corner vdd] / 2.0}]
    set ref_edges [measure::crossings $time $ref $half rise]
    set up_rises [measure::crossings $time $up $half rise]
    set up_falls [measure::crossings $time $up $half fall]
    set result {}
    set cycle 1
    foreach offset $ripple_offsets {
        set edge [lindex $ref_edges $cycle]
        if {$edge eq {}} { error "loopparts: ripple run has no reference edge $cycle" }
        set start [expr {$edge - 0.25 * $period}]
        set charge [noise::integral $time $current $start [expr {$start + $period}]]
        lassign [noise::fundamental $time $current $start $period] amplitude real imaginary
        set rise {}
        foreach value $up_rises { if {$value > $start && $rise eq {}} { set rise $value } }
        set fall {}
        foreach value $up_falls { if {$rise ne {} && $value > $rise && $fall eq {}} { set fall $value } }
        if {$rise eq {} || $fall eq {}} { error "loopparts: no up pulse at the $offset ps offset" }
        lappend result [list $offset $charge $real $imaginary [expr {$fall - $rise}]]
        incr cycle 2
    }
    return $result
}

# Locked offset (zero net charge) and the values there
proc loopparts::locked_ripple {cycles} {
    set cycles [lsort -real -index 1 $cycles]
    foreach lower [lrange $cycles 0 end-1] upper [lrange $cycles 1 end] {
        lassign $lower o1 q1 r1 i1 w1
        lassign $upper o2 q2 r2 i2 w2
        if {$q1 <= 0 && $q2 >= 0 && $q2 > $q1} {
            set s [expr {-$q1 / ($q2 - $q1)}]
            return [list \
                [expr {$o1 + $s * ($o2 - $o1)}] \
                [expr {hypot($r1 + $s * ($r2 - $r1), $i1 + $s * ($i2 - $i1))}] \
                [expr {$w1 + $s * ($w2 - $w1)}]]
        }
    }
    error "loopparts: the net charge does not change sign over the offsets: $cycles"
}

# ---------------------------------------------------------------------------
# Tuning runs at the window's ends and middle
# ---------------------------------------------------------------------------
# The fast end runs first, because its frequencies set the length of the
# other runs (the ring slows about 1.8 and 2.8 times across the window).
# With a step, the first known_bands bands run at that step for 1.1 ns, and
# a band whose frequency calls for a step more than 10% finer runs again at
# the finer one, because 1 ps for every band costs twice 2 ps and only bands
# 0 and 1 at ff are fast enough to need it. The slower bands are then run
# at their own step and length from the frequency extrapolated from the
# bands before them, because at 1.1 ns they gave too few edges and ran a
# second time for 2.2 ns (band 7 at tt and bands 4 to 7 at ss, model bench
# at 1daa77e).
proc loopparts::fast_end {{step {}} {run loopparts::ring_frequencies}} {
    lassign [window] low
    set points {}
    if {$step eq {}} {
        for {set band 0} {$band < 8} {incr band} { lappend points [list $band $low 1.1e-9] }
        return [{*}$run $points]
    }
    set frequencies [first_fast_ends $step $run]
    set points [slower_fast_points $frequencies [lrange {0 1 2 3 4 5 6 7} [llength $frequencies] end]]
    set slower [checked_frequencies [{*}$run $points] [llength $points]]
    return [concat $frequencies [finer_again $slower $points $run]]
}

# Fast ends of the first known_bands bands at the step, for 1.1 ns
proc loopparts::first_fast_ends {step run} {
    variable known_bands
    if {$known_bands < 2 || $known_bands > 8} { error "loopparts: known_bands must be 2 to 8, not $known_bands" }
    lassign [window] low
    set points {}
    for {set band 0} {$band < $known_bands} {incr band} { lappend points [list $band $low 1.1e-9 {} $step] }
    return [finer_again [checked_frequencies [{*}$run $points] $known_bands] $points $run]
}

# Fast-end run points of slower bands from the slowing per band over the
# fast ends found, which run from band 0
proc loopparts::slower_fast_points {fast bands} {
    variable band_slowing
    lassign [window] low
    if {[llength $fast] < 2} { error "loopparts: the slowing per band needs 2 fast ends, not [llength $fast]" }
    set last [lindex $fast end]
    set per_band [expr {pow($last / [lindex $fast 0], 1.0 / ([llength $fast] - 1))}]
    set points {}
    foreach band $bands {
        set guess [expr {$last * pow($per_band, $band - [llength $fast] + 1)}]
        lappend points [list $band $low [run_length [expr {$band_slowing * $guess}]] $guess]
    }
    return $points
}

# Fast ends and middles from band 0 up until a band runs below the target
# at mid-window, the first known_bands bands as fast_end runs them and each
# further band alone. Gives {fast middles}, both from band 0.
proc loopparts::searched_bands {step target {run loopparts::ring_frequencies}} {
    set fast [first_fast_ends $step $run]
    set points [lmap frequency $fast band [lrange {0 1 2 3 4 5 6 7} 0 [llength $fast]-1] {
        tuning_run $band middle $frequency
    }]
    set middles [checked_frequencies [{*}$run $points] [llength $points]]
    while {[lock_band $middles $target] eq {} && [llength $fast] < 8} {
        set points [slower_fast_points $fast [list [llength $fast]]]
        set frequency [lindex [finer_again [checked_frequencies [{*}$run $points] 1] $points $run] 0]
        set point [tuning_run [llength $fast] middle $frequency]
        lappend fast $frequency
        lappend middles [checked_frequencies [{*}$run [list $point]] 1]
    }
    return [list $fast $middles]
}

# Bands run again where the frequency found calls for a step more than 10%
# finer than the one used
proc loopparts::finer_again {frequencies points run} {
    set indices {}
    set again {}
    foreach frequency $frequencies point $points {
        lassign $point band vctl length expected step
        if {$step eq {}} { set step [ring_step $expected] }
        if {[ring_step $frequency] < 0.9 * $step} {
            lappend indices [llength $again]
            lappend again [list $band $vctl $length $frequency]
        } else {
            lappend indices {}
        }
    }
    if {$again eq {}} { return $frequencies }
    set found [checked_frequencies [{*}$run $again] [llength $again]]
    set result {}
    foreach frequency $frequencies index $indices {
        if {$index eq {}} { lappend result $frequency } else { lappend result [lindex $found $index] }
    }
    return $result
}

# Run point {band vctl length expected} at the middle or the high end
proc loopparts::tuning_run {band end fast} {
    lassign [window] low high middle
    switch -- $end {
        middle  { set vctl $middle; set guess [expr {$fast / 1.8}] }
        high    { set vctl $high;   set guess [expr {$fast / 2.8}] }
        default { error "loopparts: no tuning run at the window's '$end'" }
    }
    return [list $band $vctl [run_length $guess] $guess]
}

# Band search of one target from band 0 up, width bands at a time: the fast
# end, then the middle of each band, until one runs below the target at
# mid-window. Bands past that one are never run. Gives {band fast runs
# middles}, the lists running from band 0, and runs through run as
# ring_locks does.
proc loopparts::band_search {target width {run loopparts::ring_frequencies}} {
    if {![string is integer -strict $width] || $width < 1} { error "loopparts: search width must be a positive integer, not '$width'" }
    lassign [window] low
    set fast {}
    set runs {}
    set middles {}
    set band {}
    for {set first 0} {$band eq {}} {incr first $width} {
        set bands {}
        for {set next $first} {$next < min(8, $first + $width)} {incr next} { lappend bands $next }
        set points [lmap next $bands { list $next $low 1.1e-9 }]
        set batch [checked_frequencies [{*}$run $points] [llength $points]]
        set batch_runs [lmap next $bands frequency $batch { tuning_run $next middle $frequency }]
        lappend fast {*}$batch
        lappend runs {*}$batch_runs
        lappend middles {*}[checked_frequencies [{*}$run $batch_runs] [llength $batch_runs]]
        set band [lock_band $middles $target]
    }
    return [list $band $fast $runs $middles]
}

# ---------------------------------------------------------------------------
# Loop part: tuning of every band, lock points, gains and pump currents
# ---------------------------------------------------------------------------
# Run points {band vctl length expected} at the window's high end from the
# middle's frequencies of bands 0 up. From the middle the ring slowed a
# further 1.05 to 1.23 times at tt, ss and ff (model bench, local CI run of
# 24 December), where runs guessed from the fast end slowed 2.8 times, as
# tuning_run has it, were 7.6 to 8.5 periods long.
proc loopparts::high_runs {middles} {
    set points {}
    set band 0
    foreach frequency $middles {
        lappend points [high_run $band $frequency]
        incr band
    }
    return $points
}

proc loopparts::high_run {band middle} {
    variable high_slowing
    lassign [window] low high
    if {![bench::is_number $middle] || $middle <= 0} { error "loopparts: '$middle' is not a ring frequency" }
    set guess [expr {$middle / $high_slowing}]
    return [list $band $high [run_length $guess] $guess]
}

# fast_step goes to fast_end, and the high end runs after the middle. With
# complete, the fast ends and middles run from band 0 up to the band of the
# slowest target, the high end only in the bands that the ratios lock in,
# and {*}$complete is given the curves, {} at each point not run, and
# returns them with the points that its caller reads. run takes the ring runs.
proc loopparts::loop_part {codes {gain_span 0.02} {fast_step {}} {complete {}} {run loopparts::ring_frequencies}} {
    variable ratios
    variable fref
    lassign [window] low high middle
    set vctl_points [list $low $middle $high]
    if {$complete eq {}} {
        set fast [fast_end $fast_step $run]
        set points {}
        foreach frequency $fast band {0 1 2 3 4 5 6 7} { lappend points [tuning_run $band middle $frequency] }
        set middles [$run $points]
    } else {
        set slowest [expr {[tcl::mathfunc::min {*}$ratios] * $fref}]
        lassign [searched_bands $fast_step $slowest $run] fast middles
    }
    set bands [lmap ratio $ratios { lock_band $middles [expr {$ratio * $fref}] }]

    # High ends
    if {$complete eq {}} {
        set runs [high_runs $middles]
    } else {
        set runs [lmap band [lsort -unique -integer $bands] { high_run $band [lindex $middles $band] }]
    }
    set curves {}
    for {set band 0} {$band < 8} {incr band} { lappend curves [list [lindex $fast $band] [lindex $middles $band] {}] }
    foreach point $runs frequency [checked_frequencies [$run $runs] [llength $runs]] {
        lset curves [lindex $point 0] 2 $frequency
    }
    if {$complete ne {}} { set curves [{*}$complete $curves] }

    # Lock points and gains
    set requests {}
    foreach ratio $ratios band $bands {
        set curve {}
        foreach vctl $vctl_points frequency [lindex $curves $band] { lappend curve [list $vctl $frequency] }
        lappend requests [list $band $curve [expr {$ratio * $fref}]]
    }
    set lock [dict create]
    foreach ratio $ratios entry [ring_locks $requests $gain_span $run] {
        dict set lock $ratio $entry
    }

    # Pump current at each ratio's code
    set currents [pump_currents [dict values $codes]]
    foreach ratio $ratios {
        set code [dict get $codes $ratio]
        dict set lock $ratio code $code
        dict set lock $ratio up [dict get $currents $code up]
        dict set lock $ratio dn [dict get $currents $code dn]
        dict set lock $ratio icp [expr {([dict get $currents $code up] + [dict get $currents $code dn]) / 2.0}]
    }
    return [dict create vctl_points $vctl_points curves $curves lock $lock]
}

# ---------------------------------------------------------------------------
# Ring state at the start of a transistor run
# ---------------------------------------------------------------------------
# Linear interpolation of a sampled waveform
proc loopparts::value_at {times values at} {
    set last [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times $last]} {
        error "loopparts: $at s lies outside the run"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    if {$t2 == $t1} { return $v1 }
    return [expr {$v1 + ($at - $t1) * ([lindex $values $high] - $v1) / ($t2 - $t1)}]
}

# Time average of a sampled waveform between two instants
proc loopparts::mean_between {times values from to} {
    if {$to <= $from} { error "loopparts: empty span from $from to $to s" }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} { continue }
        if {$time >= $to} { break }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set final [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($final + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Ring state at the first reference edge of the whole-core run, from the
# pump's idle span just before it: {frequency error Hz, vctl less zero V}.
# Power-up leaves charge on C2 that drains into C1 over R C2, so the ring is
# off frequency by an amount that fades. The mean ring frequency over the
# span is carried to the edge along the tuning slope.
proc loopparts::ring_start_state {time ph0 vctl zero start target kvco span} {
    if {[llength $vctl] != [llength $time] || [llength $zero] != [llength $time]} {
        error "loopparts: vctl, zero and time of the start state differ in length"
    }
    set edges {}
    foreach edge $ph0 { if {$edge >= $start - $span && $edge < $start} { lappend edges $edge } }
    if {[llength $edges] < 3} {
        error "loopparts: [llength $edges] ring edges in the $span s before the first reference edge"
    }
    set mean_vctl [mean_between $time $vctl [lindex $edges 0] [lindex $edges end]]
    set edge_vctl [value_at $time $vctl $start]
    set frequency [expr {[measure::frequency $edges] + $kvco * ($edge_vctl - $mean_vctl) - $target}]
    return [list $frequency [expr {$edge_vctl - [value_at $time $zero $start]}]]
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
proc loopparts::json {value} {
    if {[bench::is_number $value]} { return $value }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc loopparts::json_list {values} {
    set items {}
    foreach value $values { lappend items [json $value] }
    return "\[[join $items {, }]\]"
}

proc loopparts::json_object {pairs {indent "  "}} {
    set items {}
    foreach {key value} $pairs { lappend items "$indent  \"$key\": $value" }
    return "\{\n[join $items ",\n"]\n$indent\}"
}

proc loopparts::write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Lock entry of one ratio and the filter as JSON objects
proc loopparts::lock_json {entry indent} {
    return [json_object [list \
        band          [dict get $entry band] \
        vctl_v        [format %.5f [dict get $entry vlock]] \
        kvco_hz_per_v [format %.6e [dict get $entry kvco]] \
        icp_a         [format %.6e [dict get $entry icp]] \
        icp_up_a      [format %.6e [dict get $entry up]] \
        icp_dn_a      [format %.6e [dict get $entry dn]] \
        code          [dict get $entry code]] $indent]
}

proc loopparts::filter_json {filter} {
    return [json_object [list \
        r_ohm [format %.6e [dict get $filter r_ohm]] \
        c1_f  [format %.6e [dict get $filter c1_f]] \
        c2_f  [format %.6e [dict get $filter c2_f]]] "  "]
}

# Tuning points of every band, null where a point was not run
proc loopparts::tuning_json {vctl_points curves} {
    set rows {}
    foreach curve $curves {
        set row {}
        foreach value $curve {
            if {$value eq {}} { lappend row null } else { lappend row [format %.6e $value] }
        }
        lappend rows "\[[join $row {, }]\]"
    }
    return [json_object [list \
        vctl_v [json_list [lmap vctl $vctl_points {format %.4f $vctl}]] \
        f_hz "\[\n      [join $rows ",\n      "]\n    \]"] "  "]
}

# Base keys of the parameter file as {key json} pairs
proc loopparts::base_pairs {part filter vmid chain_delay reset_width source} {
    variable fref
    variable ratios
    lassign [window] low high middle
    set lock_pairs {}
    foreach ratio $ratios { lappend lock_pairs $ratio [lock_json [dict get $part lock $ratio] "    "] }
    return [list \
        corner  [json [bench::corner name]] \
        source  [json $source] \
        vdd_v   [bench::corner vdd] \
        temp_c  [bench::corner temp] \
        fref_hz $fref \
        window_v [json_list [list [format %.4f $low] [format %.4f $high]]] \
        vmid_v  [format %.5f $vmid] \
        tuning  [tuning_json [dict get $part vctl_points] [dict get $part curves]] \
        lock    [json_object $lock_pairs "  "] \
        filter  [filter_json $filter] \
        delay   [json_object [list \
            divider_s   [format %.6e $chain_delay] \
            pfd_reset_s [format %.6e $reset_width]] "  "]]
}
