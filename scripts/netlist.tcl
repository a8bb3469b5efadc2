#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl : leaf and level netlists with wire loads
# ============================================================================
# Usage: tclsh scripts/netlist.tcl [NAME ...]
# Leaves cells/NAME.sch go through xschem, levels spice/NAME.sp are read as
# they are, and both land in build/netlist/NAME.spice with one {cwire}
# capacitor on every local net of each subcircuit.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build netlist]

# ---------------------------------------------------------------------------
# Nodes of one element line
# ---------------------------------------------------------------------------
proc element_nodes {tokens} {
    set kind [string tolower [string index [lindex $tokens 0] 0]]
    set args [lrange $tokens 1 end]
    switch -- $kind {
        r - c - l - d - v - i - b - f - h { return [lrange $args 0 1] }
        e - g { return [lrange $args 0 3] }
        n - m { return [lrange $args 0 3] }
        x {
            set nodes {}
            foreach token $args {
                if {[string first = $token] >= 0} break
                lappend nodes $token
            }
            return [lrange $nodes 0 end-1]
        }
        default { error "netlist: no node rule for element '[lindex $tokens 0]'" }
    }
}

# ---------------------------------------------------------------------------
# Join continuation lines, drop comments
# ---------------------------------------------------------------------------
proc logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { lappend lines $raw; continue }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $raw
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Add the wire capacitors to every subcircuit
# ---------------------------------------------------------------------------
proc add_wire_load {text source} {
    set result {}
    set inside 0
    foreach line [logical_lines $text] {
        set trimmed [string trim $line]
        set tokens [regexp -all -inline {\S+} [regsub {\s*;.*$} $trimmed {}]]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            set inside 1
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0} break
                lappend ports [string tolower $token]
            }
            set locals {}
            lappend result $line
            continue
        }
        if {$head eq ".ends"} {
            if {!$inside} { error "netlist: $source has .ends without .subckt" }
            set index 0
            foreach net [lsort -dictionary $locals] {
                lappend result [format "Cwire%d %s 0 {cwire}" [incr index] $net]
            }
            set inside 0
            lappend result $line
            continue
        }
        if {$inside && $tokens ne {} && ![string match {[.*]*} $head]} {
            foreach node [element_nodes $tokens] {
                set node [string tolower $node]
                if {$node eq "0" || [lsearch -exact $ports $node] >= 0} continue
                if {[lsearch -exact $locals $node] < 0} { lappend locals $node }
            }
        }
        lappend result $line
    }
    if {$inside} { error "netlist: $source ends inside a subcircuit" }
    return [join $result \n]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# Leaves through xschem
# ---------------------------------------------------------------------------
proc netlist_leaf {root out name} {
    set schematic [file join $root cells $name.sch]
    set raw [file join $out $name.xschem.spice]
    file delete -force $raw
    set status [catch {
        exec xschem -n -s -q -x --rcfile [file join $root cells xschemrc] \
            -o $out -N [file tail $raw] $schematic 2>@1
    } message]
    if {![file exists $raw]} {
        error "netlist: xschem wrote no netlist for $name: $message"
    }
    set text [read_file $raw]
    if {![regexp -nocase {\.subckt\s+\S+} $text]} {
        error "netlist: xschem netlist of $name has no .subckt"
    }
    write_file [file join $out $name.spice] \
        "* $name: netlisted from cells/$name.sch by scripts/netlist.tcl\n[add_wire_load $text $name]"
    file delete $raw
}

proc netlist_level {root out name} {
    set source [file join $root spice $name.sp]
    write_file [file join $out $name.spice] \
        "* $name: spice/$name.sp with wire loads, by scripts/netlist.tcl\n[add_wire_load [read_file $source] $name]"
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    file mkdir $out
    if {![info exists env(HOME)] || $env(HOME) eq ""} { set env(HOME) [file join $root build home] }
    file mkdir [file join $env(HOME) .xschem]
    set names $argv
    if {$names eq {}} {
        foreach path [lsort [glob -nocomplain [file join $root cells *.sch]]] {
            lappend names [file rootname [file tail $path]]
        }
        foreach path [lsort [glob -nocomplain [file join $root spice *.sp]]] {
            lappend names [file rootname [file tail $path]]
        }
    }
    foreach name $names {
        if {[file exists [file join $root cells $name.sch]]} {
            netlist_leaf $root $out $name
        } elseif {[file exists [file join $root spice $name.sp]]} {
            netlist_level $root $out $name
        } else {
            puts stderr "netlist: no cells/$name.sch or spice/$name.sp"
            exit 1
        }
        puts "netlist: build/netlist/$name.spice"
    }
}
