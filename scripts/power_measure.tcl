# ============================================================================
# power_measure.tcl : supply split, cycle averages and shares
# ============================================================================

package require Tcl 8.6
package provide quavel::power 1.0

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval power {
    variable supply      vdd
    variable least_amp   -1e-6
}

# ---------------------------------------------------------------------------
# Supply split: each instance's vdd through its own 0 V source
# ---------------------------------------------------------------------------
proc power::tokens {line} {
    return [regexp -all -inline {\S+} [regsub {\s*;.*$} [string trim $line] {}]]
}

# Returns the copy and a dict of subcircuit -> split instances. Only vdd
# nodes of subcircuit instances move; any other element on vdd stays there,
# so its current shows up as a gap between the total and the shares.
proc power::split_supplies {text names} {
    variable supply
    set names [string tolower $names]
    set result {}
    set current {}
    set found [dict create]
    foreach line [::logical_lines $text] {
        set tokens [tokens $line]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            set current [string tolower [lindex $tokens 1]]
            set sources {}
            set nets {}
            if {$current in $names} {
                set ports [string tolower [lrange $tokens 2 end]]
                if {$supply ni $ports} { error "power: subcircuit $current has no $supply port" }
                dict set found $current {}
            }
            lappend result $line
            continue
        }
        if {$head eq ".ends"} {
            if {$current in $names} {
                foreach net $nets {
                    if {[string match "${supply}_*" $net]} { error "power: $current already has a net $net" }
                }
                lappend result {*}$sources
            }
            set current {}
            lappend result $line
            continue
        }
        if {$current in $names && $tokens ne {} && ![string match {[.*+]*} $head]} {
            set nodes [::element_nodes $tokens]
            foreach node $nodes { lappend nets [string tolower $node] }
            if {[string index $head 0] eq "x"} {
                set moved 0
                for {set index 1} {$index <= [llength $nodes]} {incr index} {
                    if {[string tolower [lindex $tokens $index]] eq $supply} {
                        lset tokens $index ${supply}_$head
                        set moved 1
                    }
                }
                if {$moved} {
                    lappend sources "Vsup_$head $supply ${supply}_$head 0"
                    dict lappend found $current ${supply}_$head
                    set line [join $tokens " "]
                }
            }
        }
        lappend result $line
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "power: no subcircuit $name to split" }
        if {[dict get $found $name] eq {}} { error "power: no instance of $name sits on $supply" }
    }
    set split [dict create]
    dict for {name nets} $found {
        dict set split $name [lmap net $nets { string range $net [string length ${supply}_] end }]
    }
    return [list [join $result \n] $split]
}

# Ports and elements of each named subcircuit as sorted text. With merge
# set, the sense sources are dropped and their nets joined back to vdd.
proc power::wiring {text names {merge 0}} {
    variable supply
    set names [string tolower $names]
    set result [dict create]
    set current {}
    foreach line [::logical_lines $text] {
        set tokens [string tolower [tokens $line]]
        set head [lindex $tokens 0]
        if {$head eq ".subckt"} {
            set current [lindex $tokens 1]
            if {$current in $names} {
                dict set result $current ports [lrange $tokens 2 end]
                dict set result $current elements {}
                dict set result $current sensed {}
            }
            continue
        }
        if {$head eq ".ends"} { set current {}; continue }
        if {$current ni $names || $tokens eq {} || [string match {[.*+]*} $head]} continue
        if {$merge && [regexp "^vsup_(\\S+)\$" $head -> instance]} {
            if {[lrange $tokens 1 end] ne [list $supply ${supply}_$instance 0]} {
                error "power: sense source $head is not wired $supply to ${supply}_$instance"
            }
            dict with result $current { lappend sensed ${supply}_$instance }
            continue
        }
        dict with result $current { lappend elements $tokens }
    }
    dict for {name entry} $result {
        set elements {}
        set sensed [dict get $entry sensed]
        foreach element [dict get $entry elements] {
            if {$merge} {
                set element [lmap token $element { expr {$token in $sensed ? $supply : $token} }]
            }
            lappend elements [join $element " "]
        }
        dict set result $name elements [lsort $elements]
    }
    foreach name $names {
        if {![dict exists $result $name]} { error "power: no subcircuit $name in the netlist" }
    }
    return $result
}

# The copy must differ from the original by its sense sources alone
proc power::check_wiring {original copy names} {
    set before [wiring $original $names]
    set after [wiring $copy $names 1]
    foreach name [string tolower $names] {
        if {[dict get $before $name ports] ne [dict get $after $name ports]} {
            error "power: ports of $name differ in the copy"
        }
        set old [dict get $before $name elements]
        set new [dict get $after $name elements]
        foreach element $old {
            if {$element ni $new} { error "power: $name lost '$element' in the copy" }
        }
        foreach element $new {
            if {$element ni $old} { error "power: $name gained '$element' in the copy" }
        }
        if {[llength $old] != [llength $new]} { error "power: $name has a different element count in the copy" }
    }
    return 1
}

# ---------------------------------------------------------------------------
# Whole reference cycles
# ---------------------------------------------------------------------------
# The last cycles + 1 reference edges bound the window, after at least
# settle cycles of the run
proc power::window {ref_edges settle cycles} {
    measure::require_count cycles $cycles
    if {![string is entier -strict $settle] || $settle < 0} {
        error "power: settle must be a whole number of cycles, not '$settle'"
    }
    measure::require_numbers reference $ref_edges
    measure::require_ascending reference $ref_edges
    set needed [expr {$settle + $cycles + 1}]
    if {[llength $ref_edges] < $needed} {
        error "power: [llength $ref_edges] reference edges, but $settle settling and $cycles averaged cycles need $needed"
    }
    return [list [lindex $ref_edges end-$cycles] [lindex $ref_edges end]]
}

# Mean power in mW drawn through one sense source between two instants.
# A supply that returns charge on average is read with its sign swapped.
proc power::supply_mw {times current start stop vdd} {
    variable least_amp
    if {[llength $times] != [llength $current]} {
        error "power: [llength $times] times but [llength $current] current samples"
    }
    measure::require_numbers times $times
    measure::require_numbers current $current
    set mean [loopparts::mean_between $times $current $start $stop]
    if {$mean < $least_amp} {
        error "power: mean supply current [format %.4g $mean] A is negative"
    }
    return [expr {$mean * $vdd * 1e3}]
}

# Total power of each whole cycle between consecutive edges, in mW
proc power::cycle_mw {times current edges vdd} {
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend result [supply_mw $times $current $start $stop $vdd]
    }
    return $result
}

# Largest less smallest of a list, as a percentage of a mean
proc power::spread_pct {values mean} {
    measure::require_numbers values $values
    if {[llength $values] < 1 || $mean <= 0} { error "power: no spread of '$values' about $mean" }
    return [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
}

# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------
# groups: name -> glob patterns of supplies; supplies: name -> mW. Every
# supply must fall in exactly one group, and every group must hold one.
proc power::shares {groups supplies} {
    set result [dict create]
    set owner [dict create]
    dict for {group patterns} $groups {
        dict set result $group 0.0
        foreach supply [dict keys $supplies] {
            set hit 0
            foreach pattern $patterns { if {[string match $pattern $supply]} { set hit 1 } }
            if {!$hit} continue
            if {[dict exists $owner $supply]} {
                error "power: supply $supply falls in [dict get $owner $supply] and $group"
            }
            dict set owner $supply $group
            dict set result $group [expr {[dict get $result $group] + [dict get $supplies $supply]}]
        }
        if {[lsearch -exact [dict values $owner] $group] < 0} { error "power: group $group holds no supply" }
    }
    foreach supply [dict keys $supplies] {
        if {![dict exists $owner $supply]} { error "power: supply $supply falls in no group" }
    }
    return $result
}

# Sum of the shares less the total, as a percentage of the total
proc power::balance_pct {total shares tolerance} {
    if {$total <= 0} { error "power: total power [format %.4g $total] mW is not positive" }
    set sum [tcl::mathop::+ 0.0 {*}[dict values $shares]]
    set gap [expr {100.0 * ($sum - $total) / $total}]
    if {abs($gap) > $tolerance} {
        error "power: shares add up to [format %.4f $sum] mW against [format %.4f $total] mW ([format %+.3f $gap]%)"
    }
    return $gap
}

# ---------------------------------------------------------------------------
# Output frequency over the window
# ---------------------------------------------------------------------------
# ph0 periods counted between the first and last rising edge in the window,
# over the time they span
proc power::window_frequency {edges start stop} {
    measure::require_numbers ph0 $edges
    measure::require_ascending ph0 $edges
    set inside {}
    foreach edge $edges { if {$edge >= $start && $edge < $stop} { lappend inside $edge } }
    if {[llength $inside] < 2} { error "power: [llength $inside] ph0 edges in the window" }
    return [list [measure::frequency $inside] [llength $inside]]
}

proc power::check_frequency {frequency target tolerance} {
    set error [expr {100.0 * ($frequency / $target - 1.0)}]
    if {abs($error) > $tolerance} {
        error "power: the run ran at [format %.4f [expr {$frequency / 1e9}]] GHz, [format %+.2f $error]% from [format %.4f [expr {$target / 1e9}]] GHz"
    }
    return $error
}

# ---------------------------------------------------------------------------
# Band search on a probe of mid-window frequency
# ---------------------------------------------------------------------------
# The fastest band below the target, or band 7 when none is, found in three
# probes as the logic's binary search finds it. Band frequencies fall as the
# band number rises. probe is a command prefix that takes a band.
proc power::search_band {target probe} {
    set low 0
    set high 7
    set seen [dict create]
    while {$low < $high} {
        set band [expr {($low + $high) / 2}]
        set frequency [{*}$probe $band]
        measure::require_numbers frequency [list $frequency]
        dict set seen $band $frequency
        if {$frequency < $target} { set high $band } else { set low [expr {$band + 1}] }
    }
    return [list $low $seen]
}
