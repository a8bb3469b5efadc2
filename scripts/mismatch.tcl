# ============================================================================
# mismatch.tcl : threshold mismatch from fixed seeds
# ============================================================================

package require Tcl 8.6
package provide quavel::mismatch 1.0

namespace eval mismatch {
    variable seeds {1 2 3 4 5}
}

# ---------------------------------------------------------------------------
# Cells netlist with an offset on every transistor
# ---------------------------------------------------------------------------

# Each device line (N for the leaves, M for the kit cells) takes
# delvtrand = agauss(0, sigma_fin / sqrt(nfin), 1) beside its nfin, because
# the kit lines end in $X/$Y comments that would swallow an appended field.
proc mismatch::cells {text sigma_fin} {
    if {![string is double -strict $sigma_fin] || $sigma_fin <= 0} {
        error "mismatch: sigma per fin must be a positive number, not '$sigma_fin'"
    }
    set lines {}
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\+} $line]} {
            error "mismatch: continuation lines are not read: $line"
        }
        if {[regexp -nocase {^\s*[mn]\S*\s} $line]} {
            if {[regexp -nocase {delvtrand} $line]} {
                error "mismatch: device already has an offset: $line"
            }
            if {![regexp -nocase -indices {\ynfin\s*=\s*([0-9]+)(?=\s|$)} $line whole digits]} {
                error "mismatch: device without a whole nfin: $line"
            }
            set nfin [string range $line {*}$digits]
            if {$nfin < 1} { error "mismatch: device with nfin 0: $line" }
            set sigma [format %.6g [expr {$sigma_fin / sqrt($nfin)}]]
            set end [lindex $whole 1]
            set line "[string range $line 0 $end] delvtrand={agauss(0,$sigma,1)}[string range $line [expr {$end + 1}] end]"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} { error "mismatch: the netlist holds no transistor" }
    return [join $lines \n]
}

proc mismatch::write_cells {source target sigma_fin} {
    if {![file readable $source]} { error "mismatch: no cells netlist $source" }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts $handle [mismatch::cells $text $sigma_fin]
    close $handle
    return $target
}

# ---------------------------------------------------------------------------
# Seeded deck
# ---------------------------------------------------------------------------

# ngspice keeps the first seed option it reads, so the seed goes ahead of
# the corner header and its own seed line.
proc mismatch::write_deck {file title levels body seed cells} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "mismatch: seed must be a positive integer, not '$seed'"
    }
    set lines [list $title ".option seed=$seed" ".include [bench::corner header]" ".include $cells"]
    foreach level $levels { lappend lines ".include [bench::level $level]" }
    lappend lines $body ".end"
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $file
}

# Two seeds with equal figures mean the offsets never reached the devices
proc mismatch::check_distinct {label values} {
    if {[llength $values] < 2} { error "mismatch: $label needs two seeds or more" }
    if {[llength [lsort -unique -real $values]] != [llength $values]} {
        error "mismatch: $label is equal for two seeds ($values), so the offsets were not applied"
    }
    return $values
}
