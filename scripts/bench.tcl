# ============================================================================
# bench.tcl : ngspice runs for the command benches
# ============================================================================

package require Tcl 8.6
package provide quavel::bench 1.0

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner {}
}

# ---------------------------------------------------------------------------
# Corner and run folder from signoff's environment
# ---------------------------------------------------------------------------
proc bench::setup {} {
    variable corner
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "bench: $key is not set; run the bench through signoff"
        }
    }
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($key)]} { error "bench: $key names a missing file: $env($key)" }
    }
    dict set corner name   $env(SIGNOFF_CORNER)
    dict set corner vdd    $env(SIGNOFF_VDD)
    dict set corner temp   $env(SIGNOFF_TEMP)
    dict set corner header $env(SIGNOFF_HEADER)
    dict set corner cells  $env(SIGNOFF_NETLIST)
    dict set corner dir    $env(SIGNOFF_DIR)
    foreach key {RES_SCALE CAP_SCALE CWIRE VTH_SIGMA_FIN} {
        if {[info exists env(SIGNOFF_$key)]} {
            dict set corner [string tolower $key] $env(SIGNOFF_$key)
        }
    }
    file mkdir $env(SIGNOFF_DIR)
    cd $env(SIGNOFF_DIR)
    write_spiceinit
    return $corner
}

proc bench::write_spiceinit {} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "bench: PDK_ROOT is not set" }
    set osdi [file join $env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    if {![file readable $osdi]} { error "bench: no BSIM-CMG model at $osdi" }
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset wr_singlescale\nset wr_vecnames\nosdi $osdi"
    close $handle
}

proc bench::corner {key} {
    variable corner
    if {![dict exists $corner $key]} { error "bench: corner has no $key" }
    return [dict get $corner $key]
}

# ---------------------------------------------------------------------------
# Level netlists above the leaves
# ---------------------------------------------------------------------------
proc bench::level {name} {
    variable root
    set path [file join $root build netlist $name.spice]
    if {![file readable $path]} { error "bench: missing netlist $path (run make netlist)" }
    return $path
}

# ---------------------------------------------------------------------------
# Deck: title, corner header, leaves, levels, body
# ---------------------------------------------------------------------------
proc bench::write_deck {file title levels body} {
    set lines [list $title ".include [corner header]" ".include [corner cells]"]
    foreach level $levels { lappend lines ".include [level $level]" }
    lappend lines $body ".end"
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $file
}

# ---------------------------------------------------------------------------
# ngspice runs; any abort is an error
# ---------------------------------------------------------------------------
proc bench::check_log {deck log message} {
    if {![file exists $log]} { error "bench: ngspice left no log for $deck: $message" }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {
        {[Tt]imestep too small} {simulation\(s\) aborted} {[Ee]rror:} {[Ff]atal}
        {doAnalyses: } {run simulation\(s\) aborted} {Circuit not parsed}
        {unknown subckt} {could not find a valid modelname}
    } {
        if {[regexp -line -- "^.*$pattern.*\$" $text line]} {
            error "bench: ngspice failed on $deck: [string trim $line] (log $log)"
        }
    }
    if {![regexp {Total analysis time|Total elapsed time|Simulation executed} $text] && $message ne ""} {
        error "bench: ngspice exited with an error on $deck: $message"
    }
    return $text
}

# One deck in the background; bench::ngspice_finish waits for it
proc bench::ngspice_start {deck} {
    set log [file rootname $deck].log
    file delete -force $log
    return [list $deck [open [list | ngspice -b $deck -o $log 2>@1] r]]
}

proc bench::ngspice_finish {run} {
    return [bench::check_log [lindex $run 0] [file rootname [lindex $run 0]].log [bench::ngspice_wait $run]]
}

# Exit message of a background run, empty when it exited cleanly
proc bench::ngspice_wait {run} {
    set pipe [lindex $run 1]
    read $pipe
    set message ""
    if {[catch {close $pipe} message]} { if {$message eq ""} { set message "exit status non-zero" } }
    return $message
}

proc bench::ngspice {deck} {
    return [lindex [bench::ngspice_all [list $deck]] 0]
}

# Log of one finished deck, judged by check_log
proc bench::judge_log {deck message} {
    return [bench::check_log $deck [file rootname $deck].log $message]
}

# Several decks at once, one thread each; every run has ended before any log
# is judged, so a failure leaves no run behind. judge is called with the
# deck and its exit message and returns the log's text.
proc bench::ngspice_all {decks {judge bench::judge_log}} {
    set runs {}
    foreach deck $decks { lappend runs [bench::ngspice_start $deck] }
    set messages {}
    foreach run $runs { lappend messages [bench::ngspice_wait $run] }
    set texts {}
    foreach deck $decks message $messages {
        lappend texts [{*}$judge $deck $message]
    }
    return $texts
}

# Runs at a time: QUAVEL_JOBS may lower the width on a shared machine, never
# raise it
proc bench::pool_width {width} {
    global env
    if {[info exists env(QUAVEL_JOBS)] && $env(QUAVEL_JOBS) ne ""} {
        if {![string is integer -strict $env(QUAVEL_JOBS)] || $env(QUAVEL_JOBS) < 1} {
            error "bench: QUAVEL_JOBS must be a positive integer, not '$env(QUAVEL_JOBS)'"
        }
        set width [expr {min($width, $env(QUAVEL_JOBS))}]
    }
    if {![string is integer -strict $width] || $width < 1} { error "bench: pool width must be a positive integer" }
    return $width
}

# Decks in groups of at most width runs at a time
proc bench::ngspice_pool {decks width {judge {}}} {
    set width [bench::pool_width $width]
    set texts {}
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        lappend texts {*}[bench::ngspice_all [lrange $decks $first [expr {$first + $width - 1}]] {*}$judge]
    }
    return $texts
}

# Decimal numbers only: 'string is double' also takes NaN, Inf and hex
proc bench::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Values printed by 'print' or 'meas' as NAME = NUMBER
proc bench::log_value {text name} {
    if {![regexp -line -nocase -- "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "bench: no value $name in the ngspice log"
    }
    if {![bench::is_number $value]} { error "bench: $name is not a number: $value" }
    return $value
}

# ---------------------------------------------------------------------------
# wrdata files: time and one column for each vector
# ---------------------------------------------------------------------------
proc bench::read_wrdata {path count} {
    if {![file readable $path]} { error "bench: no waveform file $path" }
    set handle [open $path r]
    set columns {}
    for {set index 0} {$index <= $count} {incr index} { lappend columns {} }
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} continue
        # wr_vecnames header: one name for each column
        if {$number == 1 && [regexp {^[A-Za-z]} [lindex $fields 0]]} {
            if {[llength $fields] != $count + 1} {
                close $handle
                error "bench: $path header has [llength $fields] fields, not [expr {$count + 1}]"
            }
            if {[lsearch -regexp $fields {^[-+.0-9]}] >= 0} {
                close $handle
                error "bench: $path has a garbled header: $line"
            }
            continue
        }
        if {[llength $fields] != $count + 1} {
            close $handle
            error "bench: $path line $number has [llength $fields] fields, not [expr {$count + 1}]"
        }
        for {set index 0} {$index <= $count} {incr index} {
            set value [lindex $fields $index]
            if {![bench::is_number $value]} {
                close $handle
                error "bench: $path line $number: '$value' is not a number"
            }
            lset columns $index end+1 $value
        }
    }
    close $handle
    if {[llength [lindex $columns 0]] < 2} { error "bench: $path holds no waveform" }
    return $columns
}

# ---------------------------------------------------------------------------
# Figures for signoff
# ---------------------------------------------------------------------------
proc bench::figure {name value {format %.4g}} {
    if {![bench::is_number $value]} { error "bench: figure $name is not a number: $value" }
    puts "$name = [format $format $value]"
}

# Run a bench body; any error ends the command with a non-zero exit
proc bench::main {body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "bench failed: $message"
        if {[info exists ::env(QUAVEL_DEBUG)]} { puts stderr [dict get $options -errorinfo] }
        exit 1
    }
    exit 0
}
