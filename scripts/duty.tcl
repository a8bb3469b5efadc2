# ============================================================================
# duty.tcl : duty, trim decisions and phase spacing of the eight phases
# ============================================================================

package require Tcl 8.6
package provide quavel::duty 1.0

namespace eval duty {
    variable start_code 16
    variable bits       5
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------
proc duty::require_numbers {name values} {
    if {[llength $values] == 0} { error "duty: $name is empty" }
    foreach value $values {
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
            error "duty: $name holds '$value', which is not a number"
        }
    }
}

proc duty::require_code {code} {
    if {![string is entier -strict $code] || $code < 0 || $code > 31} {
        error "duty: trim code must be 0 to 31, not '$code'"
    }
}

# ---------------------------------------------------------------------------
# Duty of one waveform from its threshold crossings after start
# ---------------------------------------------------------------------------
proc duty::cycle_duty {times values threshold start} {
    require_numbers start [list $start]
    set rises {}
    set falls {}
    foreach edge [measure::crossings $times $values $threshold rise] { if {$edge >= $start} { lappend rises $edge } }
    foreach edge [measure::crossings $times $values $threshold fall] { if {$edge >= $start} { lappend falls $edge } }
    if {[llength $rises] < 2} { error "duty: [llength $rises] rising edges after $start s, at least 2 needed" }
    set highs {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach edge $falls { if {$edge > $rise} { set fall $edge; break } }
        if {$fall eq {} || $fall >= $next} { error "duty: no falling edge between the rises at $rise and $next s" }
        lappend highs [expr {$fall - $rise}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    return [expr {100.0 * [tcl::mathop::+ {*}$highs] / $span}]
}

# ---------------------------------------------------------------------------
# Duty of a periodic waveform over one known period
# ---------------------------------------------------------------------------
# The window from..to must be one period of a waveform that repeats, so it
# holds exactly one rising and one falling crossing. Samples are joined by
# straight lines, as the crossings are.
proc duty::window_duty {times values threshold from to} {
    require_numbers window [list $from $to]
    if {$to <= $from} { error "duty: window from $from to $to s is empty" }
    set rises [lmap edge [measure::crossings $times $values $threshold rise] { expr {$edge >= $from && $edge < $to ? $edge : [continue]} }]
    set falls [lmap edge [measure::crossings $times $values $threshold fall] { expr {$edge >= $from && $edge < $to ? $edge : [continue]} }]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "duty: window from $from to $to s lies outside the run"
    }
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "duty: window from $from s holds [llength $rises] rising and [llength $falls] falling edges, not one of each"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall > $rise} {
        set high [expr {$fall - $rise}]
    } else {
        set high [expr {($to - $from) - ($rise - $fall)}]
    }
    return [expr {100.0 * $high / ($to - $from)}]
}

# Start of such a window: the middle of the widest gap between edges (of any
# waveform) whose middle lies from earliest to latest, so that no edge sits
# at the window's ends, where a drift of femtoseconds could count it twice
proc duty::window_start {edges earliest latest} {
    require_numbers edges $edges
    require_numbers range [list $earliest $latest]
    if {$latest < $earliest} { error "duty: window range from $earliest to $latest s is reversed" }
    set edges [lsort -real $edges]
    set start {}
    set widest 0.0
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set middle [expr {($first + $second) / 2.0}]
        if {$middle >= $earliest && $middle <= $latest && $second - $first > $widest} {
            set widest [expr {$second - $first}]
            set start $middle
        }
    }
    if {$start eq {}} { error "duty: no gap between edges has its middle from $earliest to $latest s" }
    return $start
}

# ---------------------------------------------------------------------------
# Mean of a piecewise-linear waveform over its span
# ---------------------------------------------------------------------------
# points holds time and value pairs in rising time, as a PWL source takes them
proc duty::pwl_mean {points} {
    if {[llength $points] < 4 || [llength $points] % 2} { error "duty: a waveform needs time and value pairs" }
    require_numbers "waveform points" $points
    set area 0.0
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t2 < $t1} { error "duty: waveform time falls from $t1 to $t2 s" }
    }
    set previous {}
    foreach {time value} $points {
        if {$previous ne {}} {
            lassign $previous t1 v1
            set area [expr {$area + 0.5 * ($value + $v1) * ($time - $t1)}]
        }
        set previous [list $time $value]
    }
    set span [expr {[lindex $points end-1] - [lindex $points 0]}]
    if {$span <= 0} { error "duty: waveform spans no time" }
    return [expr {$area / $span}]
}

# ---------------------------------------------------------------------------
# Harmonic series of one period
# ---------------------------------------------------------------------------
# points holds time and value pairs of one period sampled evenly from time 0,
# with the last pair repeating the first at the period's end, as
# replay_period in the duty bench writes them. The result is the mean and,
# for k = 1 to count, {k amplitude phase}, with phase in degrees, so that
# v(t) = mean + sum of amplitude * sin(2 pi k t / period + phase).
proc duty::harmonics {points count} {
    if {[llength $points] < 4 || [llength $points] % 2} { error "duty: a waveform needs time and value pairs" }
    require_numbers "waveform points" $points
    if {![string is entier -strict $count] || $count < 1} { error "duty: harmonic count must be 1 or more, not '$count'" }
    set samples [expr {[llength $points] / 2 - 1}]
    if {$count > $samples / 2 - 1} { error "duty: $samples samples hold fewer than $count harmonics" }
    set period [lindex $points end-1]
    if {[lindex $points 0] != 0 || $period <= 0} { error "duty: one period from time 0 is needed" }
    set values {}
    foreach {time value} [lrange $points 0 end-2] {
        set expected [expr {$period * [llength $values] / $samples}]
        if {abs($time - $expected) > 1e-3 * $period / $samples} {
            error "duty: sample at $time s is not on the even grid ($expected s)"
        }
        lappend values $value
    }
    if {abs([lindex $points end] - [lindex $values 0]) > 1e-9 + 1e-6 * abs([lindex $values 0])} {
        error "duty: the last point does not repeat the first"
    }
    set pi [expr {acos(-1.0)}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($samples)}]
    set terms {}
    for {set k 1} {$k <= $count} {incr k} {
        set a 0.0
        set b 0.0
        set n 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $k * $n / $samples}]
            set a [expr {$a + $value * cos($angle)}]
            set b [expr {$b + $value * sin($angle)}]
            incr n
        }
        set a [expr {2.0 * $a / $samples}]
        set b [expr {2.0 * $b / $samples}]
        # a cos + b sin = A sin(x + phi) with A cos(phi) = b, A sin(phi) = a
        lappend terms [list $k [expr {hypot($a, $b)}] [expr {atan2($a, $b) * 180.0 / $pi}]]
    }
    return [list $mean $terms]
}

# ---------------------------------------------------------------------------
# Worst duty: the one farthest from 50%, printed as the duty itself
# ---------------------------------------------------------------------------
proc duty::worst {duties} {
    require_numbers duties $duties
    set worst [lindex $duties 0]
    foreach value $duties {
        if {abs($value - 50.0) > abs($worst - 50.0)} { set worst $value }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Rising-edge spacing against the ideal T/8 grid aligned to the edges' mean
# ---------------------------------------------------------------------------
# edges holds one rising edge of each phase, ph0 to ph7, where phase k lags
# ph0 by k T/8. Each edge is folded to within half a period of its place on
# the grid, so edges from different cycles give the same answer.
proc duty::spacing_error {edges period} {
    require_numbers edges $edges
    require_numbers period [list $period]
    if {[llength $edges] != 8} { error "duty: spacing needs 8 edges, got [llength $edges]" }
    if {$period <= 0} { error "duty: period must be positive, not $period" }
    set first [lindex $edges 0]
    set offsets {}
    set index 0
    foreach edge $edges {
        set offset [expr {$edge - $first - $index * $period / 8.0}]
        set offset [expr {$offset - $period * round($offset / $period)}]
        lappend offsets $offset
        incr index
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / 8.0}]
    set worst 0.0
    foreach offset $offsets { set worst [expr {max($worst, abs($offset - $mean))}] }
    return $worst
}

# ---------------------------------------------------------------------------
# Successive approximation as pll_ctrl runs it
# ---------------------------------------------------------------------------
# Detector output as a logic level; a level between the rails is no decision
proc duty::level {voltage vdd} {
    require_numbers "detector output" [list $voltage]
    if {$voltage > 0.7 * $vdd} { return 1 }
    if {$voltage < 0.3 * $vdd} { return 0 }
    error "duty: detector output $voltage V is neither low nor high"
}

# pll_ctrl reads a phase as above 50% from dout high with chop low and from
# dout low with chop high
proc duty::above {level chop} {
    foreach value [list $level $chop] {
        if {$value ni {0 1}} { error "duty: detector level and chop must be 0 or 1, not '$value'" }
    }
    return [expr {$level ^ $chop}]
}

# Final code: the mean of the two passes' codes, rounded up as pll_ctrl adds
proc duty::mean_code {direct chopped} {
    require_code $direct
    require_code $chopped
    return [expr {($direct + $chopped + 1) >> 1}]
}

# Code after the decision on bit: the bit is cleared on a clear, and the next
# lower bit is set for the next decision
proc duty::next_code {code bit clear} {
    require_code $code
    if {![string is entier -strict $bit] || $bit < 0 || $bit > 4} { error "duty: bit must be 0 to 4, not '$bit'" }
    if {$clear} { set code [expr {$code & ~(1 << $bit)}] }
    if {$bit > 0} { set code [expr {$code | (1 << ($bit - 1))}] }
    return $code
}

# ---------------------------------------------------------------------------
# Decisions against the measured duty
# ---------------------------------------------------------------------------
# A decision is wrong when the measured duty lies outside the detector's own
# dead band (low and high in % of duty about 50%, from its chopped trip points)
# and the decision points the other way. Inside the band either is accepted.
proc duty::decision_error {clear measured low high} {
    require_numbers "measured duty" [list $measured]
    require_numbers "dead band" [list $low $high]
    if {$clear ni {0 1}} { error "duty: decision must be 0 or 1, not '$clear'" }
    if {$low > $high} { error "duty: dead band $low to $high is reversed" }
    if {$measured > 50.0 + $high} { return [expr {!$clear}] }
    if {$measured < 50.0 + $low}  { return $clear }
    return 0
}

# ---------------------------------------------------------------------------
# Detector trip points from a sweep of the preset average
# ---------------------------------------------------------------------------
# levels pairs each preset offset (V, average less reference) with the logic
# level read at it. The trip point is the middle of the one step from low to
# high; a sweep with none or more than one step fails.
proc duty::trip_point {levels} {
    if {[llength $levels] < 4 || [llength $levels] % 2} { error "duty: trip sweep needs offset and level pairs" }
    set sorted [lsort -real -stride 2 -index 0 $levels]
    set steps {}
    set previous {}
    foreach {offset level} $sorted {
        require_numbers "trip offset" [list $offset]
        if {$level ni {0 1}} { error "duty: trip level must be 0 or 1, not '$level'" }
        if {$previous ne {} && $level != [lindex $previous 1]} {
            lappend steps [list [lindex $previous 0] $offset [lindex $previous 1] $level]
        }
        set previous [list $offset $level]
    }
    if {[llength $steps] != 1} { error "duty: trip sweep has [llength $steps] level changes, not 1" }
    lassign [lindex $steps 0] below above from to
    return [list [expr {($below + $above) / 2.0}] [expr {$to > $from ? 1 : -1}]]
}
