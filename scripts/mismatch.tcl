# ============================================================================
# mismatch.tcl : threshold offsets keyed to seed and instance
# ============================================================================

package require Tcl 8.6
package provide quavel::mismatch 1.0

namespace eval mismatch {
    variable seeds {1 2 3 4 5}
    variable prepared
    variable holds
    array set prepared {}
    array set holds {}
}

# ---------------------------------------------------------------------------
# Normal draw from seed and name
# ---------------------------------------------------------------------------
# The key "seed/name" goes through 64-bit FNV-1a and the splitmix64
# finaliser. FNV-1a alone leaves names that differ in their last character
# with nearly equal high bits, so the finaliser is needed before the halves
# are read as two uniform numbers for Box-Muller.
proc mismatch::fnv1a {text} {
    set value 0xcbf29ce484222325
    binary scan [encoding convertto utf-8 $text] cu* bytes
    foreach byte $bytes {
        set value [expr {(($value ^ $byte) * 0x100000001b3) & 0xffffffffffffffff}]
    }
    return $value
}

proc mismatch::finalise {value} {
    set value [expr {(($value ^ ($value >> 30)) * 0xbf58476d1ce4e5b9) & 0xffffffffffffffff}]
    set value [expr {(($value ^ ($value >> 27)) * 0x94d049bb133111eb) & 0xffffffffffffffff}]
    return [expr {$value ^ ($value >> 31)}]
}

proc mismatch::check_seed {seed} {
    if {![regexp {^[1-9][0-9]*$} $seed]} {
        error "mismatch: seed must be a positive integer, not '$seed'"
    }
}

proc mismatch::draw {seed name} {
    check_seed $seed
    if {$name eq ""} { error "mismatch: a draw needs an instance name" }
    set value [finalise [fnv1a "$seed/[string tolower $name]"]]
    set first [expr {(($value >> 32) + 0.5) / 4294967296.0}]
    set second [expr {(($value & 0xffffffff) + 0.5) / 4294967296.0}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

proc mismatch::offset {seed name nfin sigma_fin} {
    return [expr {[draw $seed $name] * $sigma_fin / sqrt($nfin)}]
}

# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

# Continuation lines are joined and .control blocks are passed through
# untouched. Each entry is {kind text}, kind one of line, comment, control.
proc mismatch::logical_lines {text source} {
    set result {}
    set control 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$control} {
            lappend result [list control $raw]
            if {[regexp -nocase {^\.endc\y} $line]} { set control 0 }
            continue
        }
        if {[regexp -nocase {^\.control\y} $line]} {
            set control 1
            lappend result [list control $raw]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            lappend result [list comment $raw]
            continue
        }
        if {[string index $line 0] eq "+"} {
            set last [expr {[llength $result] - 1}]
            while {$last >= 0 && [lindex $result $last 0] eq "comment"} { incr last -1 }
            if {$last < 0 || [lindex $result $last 0] ne "line"} {
                error "mismatch: continuation line with no element ahead of it in $source: $line"
            }
            lset result $last 1 "[lindex $result $last 1] [string range $line 1 end]"
            continue
        }
        lappend result [list line $raw]
    }
    return $result
}

# Index and name of an X line's subcircuit, the last token ahead of any
# parameter
proc mismatch::instance_target {line} {
    set tokens [regexp -all -inline {\S+} [regsub {\s[;$].*$} $line {}]]
    set index 0
    foreach token $tokens {
        if {[string first = $token] >= 0} break
        incr index
    }
    if {$index < 3} { error "mismatch: instance line without a subcircuit: $line" }
    return [list [expr {$index - 1}] [lindex $tokens [expr {$index - 1}]]]
}

proc mismatch::is_device {line} {
    return [regexp -nocase {^\s*[mn]} $line]
}

proc mismatch::is_instance {line} {
    return [regexp -nocase {^\s*x} $line]
}

# Adds every subcircuit of text to the library, a dict from the lower-case
# name to {name header lines}, and returns the text's entries. .include
# lines outside subcircuits are read too, since a body may include a level.
proc mismatch::read_netlist {libraryName text source {depth 0}} {
    upvar 1 $libraryName library
    if {$depth > 8} { error "mismatch: .include nested too deep at $source" }
    set top {}
    set current {}
    foreach entry [logical_lines $text $source] {
        lassign $entry kind line
        set trimmed [string trim $line]
        if {$kind ne "line"} {
            lappend top [expr {$current eq "" ? $entry : [list inside $line]}]
            continue
        }
        set head [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} { error "mismatch: .subckt inside $current in $source" }
            set name [lindex [regexp -all -inline {\S+} $trimmed] 1]
            if {$name eq ""} { error "mismatch: .subckt without a name in $source" }
            set current [string tolower $name]
            if {[dict exists $library $current]} {
                error "mismatch: subcircuit $name is defined twice ($source)"
            }
            set header $trimmed
            set lines {}
            lappend top [list inside $line]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} { error "mismatch: .ends without .subckt in $source" }
            dict set library $current [list $name $header $lines]
            set current {}
            lappend top [list inside $line]
            continue
        }
        if {$current ne ""} {
            lappend lines $trimmed
            lappend top [list inside $line]
            continue
        }
        if {$head eq ".include" || $head eq ".inc"} {
            set path [string trim [lindex [regexp -all -inline {\S+} $trimmed] 1] {"'}]
            if {![file readable $path]} { error "mismatch: $source includes a missing file $path" }
            set handle [open $path r]
            set included [read $handle]
            close $handle
            read_netlist library $included $path [expr {$depth + 1}]
        }
        lappend top $entry
    }
    if {$current ne ""} { error "mismatch: subcircuit $current in $source has no .ends" }
    return $top
}

# ---------------------------------------------------------------------------
# Copies with offsets
# ---------------------------------------------------------------------------

# Whether a subcircuit holds a transistor at any depth
proc mismatch::holds_devices {libraryName name {trail {}}} {
    upvar 1 $libraryName library
    variable holds
    set key [string tolower $name]
    if {[info exists holds($key)]} { return $holds($key) }
    if {![dict exists $library $key]} { error "mismatch: unknown subckt $name" }
    if {$key in $trail} { error "mismatch: subcircuit $name instantiates itself" }
    set result 0
    foreach line [lindex [dict get $library $key] 2] {
        if {[is_device $line]} {
            set result 1
        } elseif {[is_instance $line]} {
            set target [lindex [instance_target $line] 1]
            if {[holds_devices library $target [concat $trail $key]]} { set result 1 }
        }
    }
    set holds($key) $result
    return $result
}

# A device line with its offset beside nfin, ahead of any dollar comment
proc mismatch::device_line {line name seed sigma_fin} {
    if {[regexp -nocase {delvtrand} $line]} {
        error "mismatch: device already has an offset: $line"
    }
    if {![regexp -nocase -indices {\ynfin\s*=\s*([0-9]+)(?=\s|$)} $line whole digits]} {
        error "mismatch: device without a whole nfin: $line"
    }
    set nfin [scan [string range $line {*}$digits] %d]
    if {$nfin < 1} { error "mismatch: device with nfin 0: $line" }
    set offset [offset $seed $name $nfin $sigma_fin]
    set end [lindex $whole 1]
    return [list "[string range $line 0 $end] delvtrand=[format %.6e $offset][string range $line [expr {$end + 1}] end]" $offset]
}

# Renames the subcircuit of an X line that leads to transistors, after
# writing that instance's own copy
proc mismatch::instance_line {line path state} {
    upvar 1 $state context
    upvar 1 library library
    lassign [instance_target $line] index target
    if {![holds_devices library $target]} { return $line }
    set instance [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
    set child [expr {$path eq "" ? $instance : "$path.$instance"}]
    set copy [write_copy library $target $child context]
    set tokens [regexp -all -inline {\S+} $line]
    return [join [lreplace $tokens $index $index $copy]]
}

proc mismatch::write_copy {libraryName name path state} {
    upvar 1 $libraryName library
    upvar 1 $state context
    lassign [dict get $library [string tolower $name]] original header lines
    set copy "${original}_[string map {. _} $path]"
    set key [string tolower $copy]
    if {[dict exists $library $key] || [dict exists $context names $key]} {
        error "mismatch: copy name $copy is taken"
    }
    dict set context names $key 1

    set text [list [join [lreplace [regexp -all -inline {\S+} $header] 1 1 $copy]]]
    foreach line $lines {
        if {[is_device $line]} {
            set device $path.[string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
            lassign [device_line $line $device [dict get $context seed] [dict get $context sigma_fin]] line offset
            dict set context offsets $device $offset
        } elseif {[is_instance $line]} {
            set line [instance_line $line $path context]
        }
        lappend text $line
    }
    lappend text ".ends $copy"
    dict append context subckts [join $text \n] \n
    return $copy
}

# Copies for every instance path that holds transistors, and the body with
# its X lines naming them. Returns a dict of subckts, body and offsets
# (instance name to volts). Transistors at the top of the body are the
# bench's own fixtures and take no offset.
proc mismatch::instantiate {libraryName top seed sigma_fin} {
    upvar 1 $libraryName library
    variable holds
    array unset holds
    check_seed $seed
    if {![string is double -strict $sigma_fin] || $sigma_fin <= 0} {
        error "mismatch: sigma per fin must be a positive number, not '$sigma_fin'"
    }
    set context [dict create seed $seed sigma_fin $sigma_fin offsets {} names {} subckts {}]
    set body {}
    foreach entry $top {
        lassign $entry kind line
        if {$kind eq "line" && [is_instance $line]} {
            set line [instance_line [string trim $line] "" context]
        }
        lappend body $line
    }
    if {[dict size [dict get $context offsets]] == 0} {
        error "mismatch: the deck holds no transistor inside a subcircuit"
    }
    return [dict create subckts [dict get $context subckts] body [join $body \n] \
        offsets [dict get $context offsets]]
}

# ---------------------------------------------------------------------------
# Cells netlist and seeded deck
# ---------------------------------------------------------------------------

# Checks every transistor of the cells netlist, copies it to target and
# keeps the sigma per fin for the decks that include it
proc mismatch::write_cells {source target sigma_fin} {
    variable prepared
    if {![file readable $source]} { error "mismatch: no cells netlist $source" }
    if {![string is double -strict $sigma_fin] || $sigma_fin <= 0} {
        error "mismatch: sigma per fin must be a positive number, not '$sigma_fin'"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle

    set library {}
    read_netlist library $text $source
    set devices 0
    dict for {key definition} $library {
        foreach line [lindex $definition 2] {
            if {[is_device $line]} {
                device_line $line $key 1 $sigma_fin
                incr devices
            }
        }
    }
    if {$devices == 0} { error "mismatch: the netlist holds no transistor" }

    if {[file normalize $source] ne [file normalize $target]} { file copy -force $source $target }
    set prepared([file normalize $target]) $sigma_fin
    return $target
}

proc mismatch::write_deck {file title levels body seed cells} {
    variable prepared
    check_seed $seed
    set key [file normalize $cells]
    if {![info exists prepared($key)]} {
        error "mismatch: $cells was not written by mismatch::write_cells"
    }

    set library {}
    set paths [list $cells]
    foreach level $levels { lappend paths [bench::level $level] }
    foreach path $paths {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        read_netlist library $text $path
    }
    set top [read_netlist library $body "the deck body of $file"]
    set result [instantiate library $top $seed $prepared($key)]

    set lines [list $title ".include [bench::corner header]" ".include $cells"]
    foreach level $levels { lappend lines ".include [bench::level $level]" }
    lappend lines "* instance copies with threshold offsets, seed $seed" \
        [string trimright [dict get $result subckts] \n] [dict get $result body] ".end"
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
