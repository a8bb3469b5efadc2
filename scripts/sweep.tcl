#!/usr/bin/env tclsh
# ============================================================================
# sweep.tcl : doubled wire loads and range crossings outside CI
# ============================================================================
# Usage: tclsh scripts/sweep.tcl wires|crossings [runs at a time] [benches]
#        tclsh scripts/sweep.tcl wires-table
# Both tables always cover every bench, so a bench named alone adds its runs
# to the ones already under build/wires or build/crossings. wires-table makes
# the wire-load table again from the runs already there, with the 1x figures
# of the last make test; a bench with no run shows as incomplete.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config  signoff/quavel.toml
set limits  signoff/quavel.limits.toml
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

# Benches that carry wire loads; the logic bench and the flow have none
set wire_benches {vco model loop phases duty pfdcp detector reset power}
set wire_skip    {logic "RTL, no wire load" flow "digital flow, its own parasitics"}

# Each block's shortest bench at the crossings of the specification's ranges
set crossing_benches {vco divider pfdcp clkbuf hold}
set crossings {
    slow_cold        {ss {temp=-40}}
    fast_hot_low     {ff {temp=125 vdd=0.665}}
    slow_passives_08 {ss {res_scale=0.8 cap_scale=0.8}}
    fast_passives_12 {ff {res_scale=1.2 cap_scale=1.2}}
}

# ---------------------------------------------------------------------------
# Benches named in the configuration
# ---------------------------------------------------------------------------
proc configured_benches {} {
    global config
    set handle [open $config r]
    set text [read $handle]
    close $handle
    set names {}
    foreach {- name} [regexp -all -inline {\[\[bench\]\]\s*\n\s*name\s*=\s*"([^"]+)"} $text] {
        lappend names $name
    }
    if {$names eq {}} { error "sweep: no bench in $config" }
    return $names
}

# ---------------------------------------------------------------------------
# signoff sim runs, a fixed count at a time
# ---------------------------------------------------------------------------
proc run_all {jobs width} {
    set pending $jobs
    set running {}
    set failed {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $width && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job label arguments out
            file delete -force $out
            file mkdir [file dirname $out]
            puts "sweep: $label"
            set pipe [open [list | signoff sim {*}$arguments --out $out 2>@1] r]
            fconfigure $pipe -blocking 1
            lappend running [list $label $pipe $out]
        }
        set job [lindex $running 0]
        set running [lrange $running 1 end]
        lassign $job label pipe out
        set text [read $pipe]
        set handle [open $out.log w]
        puts -nonewline $handle $text
        close $handle
        if {[catch {close $pipe}]} {
            puts "sweep: $label failed (log $out.log)"
            lappend failed $label
        }
    }
    return $failed
}

proc at_arguments {settings} {
    set arguments {}
    foreach setting $settings { lappend arguments --at $setting }
    return $arguments
}

# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------
proc wires {width only} {
    global config limits python wire_benches
    set benches [wire_bench_list]
    if {$only eq {}} { set only $benches }
    foreach bench $only {
        if {$bench ni $benches} { error "sweep: $bench is not a wire-load bench" }
    }
    single_figures
    set pairs [exec $python scripts/margins.py pairs --limits $limits --rows $config --benches {*}$only]
    set jobs {}
    foreach {bench corner} $pairs {
        lappend jobs [list "$bench $corner cwire=0.3e-15" \
            [list $config $bench --corner $corner --at cwire=0.3e-15] build/wires/${bench}_$corner]
    }
    wires_table [run_all $jobs $width]
}

proc wire_bench_list {} {
    global wire_benches
    set benches {}
    foreach bench $wire_benches {
        if {$bench in [configured_benches]} { lappend benches $bench }
    }
    return $benches
}

proc single_figures {} {
    set single build/signoff/quavel/spec/values.csv
    if {![file readable $single]} { error "sweep: no 1x figures at $single (run make test first)" }
    return $single
}

proc wires_table {failed} {
    global limits python wire_skip
    set single [single_figures]
    set doubled [glob -nocomplain build/wires/*/spec/values.csv]
    if {$doubled eq {}} { error "sweep: no doubled-load run left figures" }
    set skip {}
    foreach {bench reason} $wire_skip { lappend skip "$bench=$reason" }
    set table [exec $python scripts/margins.py wires --limits $limits --rows $config --single $single \
        --doubled {*}$doubled --benches {*}[wire_bench_list] --skip {*}$skip]
    write_table build/wires/table.md $table $failed
}

proc crossings {width only} {
    global config limits python crossing_benches crossings
    if {$only eq {}} { set only $crossing_benches }
    set jobs {}
    foreach bench $only {
        if {$bench ni $crossing_benches} { error "sweep: $bench is not a crossing bench" }
        foreach {name setting} $crossings {
            lassign $setting corner settings
            lappend jobs [list "$bench $name" \
                [list $config $bench --corner $corner {*}[at_arguments $settings]] \
                build/crossings/${bench}_$name]
        }
    }
    set failed [run_all $jobs $width]
    set logs {}
    foreach bench $crossing_benches {
        foreach {name setting} $crossings {
            set found [glob -nocomplain build/crossings/${bench}_$name/spec/$bench/*/command.log]
            if {[llength $found] != 1} { error "sweep: $bench $name left [llength $found] command logs" }
            lappend logs "$bench:$name:[lindex $found 0]"
        }
    }
    set table [exec $python scripts/margins.py crossings --limits $limits --rows $config --log {*}$logs]
    write_table build/crossings/table.md $table $failed
}

proc write_table {path table failed} {
    set handle [open $path w]
    puts $handle "<!-- made by scripts/sweep.tcl from the runs under [file dirname $path] -->"
    puts $handle $table
    close $handle
    puts $table
    if {$failed ne {}} { puts "sweep: runs that failed: [join $failed {, }]" }
}

set mode  [lindex $argv 0]
set width [lindex $argv 1]
set only  [lrange $argv 2 end]
if {$width eq {}} { set width 2 }
if {![string is integer -strict $width] || $width < 1} { puts stderr "sweep: runs at a time must be a positive integer"; exit 2 }
switch -- $mode {
    wires       { wires $width $only }
    wires-table { wires_table {} }
    crossings { crossings $width $only }
    default   { puts stderr "usage: tclsh scripts/sweep.tcl wires|crossings \[runs at a time\] \[benches\] | wires-table"; exit 2 }
}
