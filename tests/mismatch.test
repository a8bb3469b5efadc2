# ============================================================================
# mismatch.test : offsets keyed to seed and instance
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts mismatch.tcl]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Offsets of every device under the body, instance name to volts
proc offsets {netlist body seed {sigma_fin 0.015}} {
    set library {}
    mismatch::read_netlist library $netlist netlist
    set top [mismatch::read_netlist library $body body]
    return [dict get [mismatch::instantiate library $top $seed $sigma_fin] offsets]
}

proc same_where_shared {first second} {
    set shared 0
    dict for {name value} $first {
        if {![dict exists $second $name]} continue
        if {[dict get $second $name] != $value} { return "$name moved" }
        incr shared
    }
    return $shared
}

set leaf [read_text [file join $cases mismatch_cells.spice]]
set body {Xa in mid vdd 0 inv
Xb mid out vdd 0 buffer}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------
test fnv-vectors {FNV-1a gives the published 64-bit values} -body {
    list [format %016llx [mismatch::fnv1a ""]] [format %016llx [mismatch::fnv1a a]] \
         [format %016llx [mismatch::fnv1a foobar]]
} -result {cbf29ce484222325 af63dc4c8601ec8c 85944171f73967e8}

# Reference values from an independent Python version of the same function
test draw-known {the draw for a seed and name is a fixed number} -body {
    list [format %.12f [mismatch::draw 1 xosc.xring.x1.n3]] \
         [format %.12f [mismatch::draw 4 xosc.xring.x1.n3]] \
         [format %.12f [mismatch::draw 1 xosc.xring.x1.n4]]
} -result {0.388969417437 -1.495785082105 -0.118138150501}

test draw-repeat {the same seed and name give the same value, in any case} -body {
    expr {[mismatch::draw 3 xosc.xbuf2.nm1] == [mismatch::draw 3 XOSC.Xbuf2.NM1]}
} -result 1

test draw-seeds {two seeds give different draws for every name} -body {
    set equal 0
    foreach name {xa.n1 xa.n2 xb.xa.n1 xosc.xring.xstage0.nmp1} {
        if {[mismatch::draw 1 $name] == [mismatch::draw 2 $name]} { incr equal }
    }
    set equal
} -result 0

test draw-moments {draws over many names have mean 0 and deviation 1} -body {
    set count 10000
    set sum 0.0
    set squares 0.0
    for {set i 0} {$i < $count} {incr i} {
        set z [mismatch::draw 5 xosc.xbuf[expr {$i % 8}].x$i.n[expr {$i % 7}]]
        set sum [expr {$sum + $z}]
        set squares [expr {$squares + $z * $z}]
    }
    set mean [expr {$sum / $count}]
    set deviation [expr {sqrt($squares / $count - $mean * $mean)}]
    list [expr {abs($mean) < 0.05}] [expr {abs($deviation - 1.0) < 0.05}]
} -result {1 1}

test offset-fins {an offset falls with the root of nfin and keeps its sign} -body {
    set z [mismatch::draw 2 xa.n1]
    list [expr {abs([mismatch::offset 2 xa.n1 1 0.015] - 0.015 * $z) < 1e-15}] \
         [expr {abs([mismatch::offset 2 xa.n1 4 0.015] - 0.0075 * $z) < 1e-15}]
} -result {1 1}

test bad-seed {a seed that is not a positive integer fails} -body {
    lmap seed {0 -1 abc 08 1.5 {}} { catch {mismatch::draw $seed xa.n1} }
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------
# Copies for each instance path
# ---------------------------------------------------------------------------
test paths {every device under the body takes its own path} -body {
    lsort [dict keys [offsets $leaf $body 1]]
} -result {xa.n1 xa.n2 xb.xfirst.n1 xb.xfirst.n2 xb.xsecond.n1 xb.xsecond.n2}

test two-instances {two instances of one subcircuit draw apart} -body {
    set values [offsets $leaf $body 1]
    list [expr {[dict get $values xb.xfirst.n1] != [dict get $values xb.xsecond.n1]}] \
         [expr {[dict get $values xa.n2] != [dict get $values xb.xfirst.n2]}]
} -result {1 1}

test values {an offset is the draw of its path times sigma over root nfin} -body {
    set values [offsets $leaf $body 3 0.015]
    list [expr {abs([dict get $values xb.xsecond.n2] - 0.015 / 4.0 * [mismatch::draw 3 xb.xsecond.n2]) < 1e-15}] \
         [expr {abs([dict get $values xa.n1] - 0.0075 * [mismatch::draw 3 xa.n1]) < 1e-15}]
} -result {1 1}

test added-in-subckt {a device added in a subcircuit moves no other offset} -body {
    set grown [string map {"N1 out in vss vss" "N0 x in vss vss nmos_lvt l=20n nfin=2\nN1 out in vss vss"} $leaf]
    set before [offsets $leaf $body 4]
    set after [offsets $grown $body 4]
    list [same_where_shared $before $after] [expr {[dict size $after] - [dict size $before]}]
} -result {6 3}

test added-ahead {a cell and an instance added ahead in the deck move no other offset} -body {
    set grown "$leaf\n.subckt latch d q vdd vss\nN1 q d vss vss nmos_lvt l=20n nfin=1\n.ends"
    set before [offsets $leaf $body 4]
    set after [offsets $grown "Xnew a b vdd 0 latch\nXc a b vdd 0 inv\n$body" 4]
    list [same_where_shared $before $after] [expr {[dict size $after] - [dict size $before]}]
} -result {6 3}

test resized {a resized device keeps its normalised draw} -body {
    set wide [string map {"nfin=4" "nfin=9"} $leaf]
    set before [dict get [offsets $leaf $body 2] xa.n1]
    set after [dict get [offsets $wide $body 2] xa.n1]
    expr {abs($after * 3.0 - $before * 2.0) < 1e-15}
} -result 1

test deck-lines {copies carry the offsets and the body names them} -body {
    set library {}
    mismatch::read_netlist library $leaf netlist
    set top [mismatch::read_netlist library "* load\n$body\n.control\nrun\n.endc" body]
    set result [mismatch::instantiate library $top 1 0.015]
    set subckts [dict get $result subckts]
    list [regexp -line {^\.subckt inv_xa in out vdd vss$} $subckts] \
         [regexp -line {^N1 out in vss vss nmos_lvt l=20n nfin=4 delvtrand=-?[0-9.]+e[-+][0-9]+$} $subckts] \
         [regexp -line {^Xfirst in mid vdd vss inv_xb_xfirst$} $subckts] \
         [regexp -line {^R1 out vss 1k$} $subckts] \
         [regexp -all -line {^\.ends } $subckts] \
         [dict get $result body]
} -result {1 1 1 1 4 {* load
Xa in mid vdd 0 inv_xa
Xb mid out vdd 0 buffer_xb
.control
run
.endc}}

test kit-comment {the offset lands ahead of the kit's dollar comments} -body {
    set kit ".subckt INVx1 VSS VDD A Y\nMM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 \$X=0.071 \$Y=0.027\n.ends INVx1"
    set library {}
    mismatch::read_netlist library $kit kit
    set top [mismatch::read_netlist library "Xinv 0 vdd a y INVx1" body]
    set subckts [dict get [mismatch::instantiate library $top 1 0.015] subckts]
    regexp -line {^MM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 delvtrand=\S+ \$X=0.071 \$Y=0.027$} $subckts
} -result 1

test continuation {continuation lines are joined in cells and body} -body {
    set split [string map {"Xsecond mid out vdd vss inv" "Xsecond mid out\n+ vdd vss inv"} $leaf]
    dict keys [offsets $split "Xb mid out\n+ vdd 0 buffer" 1]
} -result {xb.xfirst.n1 xb.xfirst.n2 xb.xsecond.n1 xb.xsecond.n2}

test fixtures {transistors at the top of the body take no offset} -body {
    dict keys [offsets $leaf "Nload a a vdd vdd pmos_lvt l=20n nfin=2\nXa in mid vdd 0 inv" 1]
} -result {xa.n1 xa.n2}

# ---------------------------------------------------------------------------
# Garbled or missing input
# ---------------------------------------------------------------------------
test unknown-subckt {an instance of an unknown subcircuit fails} -body {
    offsets $leaf "Xa in out vdd 0 nand" 1
} -returnCodes error -match glob -result {*unknown subckt nand*}

test unknown-inside {an unknown subcircuit below the body fails} -body {
    offsets [string map {"Xsecond mid out vdd vss inv" "Xsecond mid out vdd vss nor"} $leaf] $body 1
} -returnCodes error -match glob -result {*unknown subckt nor*}

test lone-continuation {a continuation line with no element fails} -body {
    offsets "+ a b c\n$leaf" $body 1
} -returnCodes error -match glob -result {*continuation line*}

test no-fins {a device without nfin fails} -body {
    offsets [string map {"nfin=4" ""} $leaf] $body 1
} -returnCodes error -match glob -result {*without a whole nfin*}

test expression-fins {an expression for nfin fails} -body {
    offsets [string map {"nfin=4" "nfin={2*k}"} $leaf] $body 1
} -returnCodes error -match glob -result {*without a whole nfin*}

test twice {a device that already has an offset fails} -body {
    offsets [string map {"nfin=4" "nfin=4 delvtrand=0.01"} $leaf] $body 1
} -returnCodes error -match glob -result {*already has an offset*}

test no-ends {a subcircuit without .ends fails} -body {
    offsets ".subckt inv in out vdd vss\nN1 out in vss vss nmos_lvt l=20n nfin=4" "Xa a b vdd 0 inv" 1
} -returnCodes error -match glob -result {*has no .ends*}

test defined-twice {a subcircuit defined twice fails} -body {
    offsets "$leaf\n$leaf" $body 1
} -returnCodes error -match glob -result {*defined twice*}

test no-devices {a deck with no transistor in a subcircuit fails} -body {
    offsets ".subckt res a b\nR1 a b 1k\n.ends" "Xr a 0 res" 1
} -returnCodes error -match glob -result {*no transistor*}

test bad-sigma {a sigma that is not a positive number fails} -body {
    offsets $leaf $body 1 abc
} -returnCodes error -match glob -result {*positive number*}

test instance-seed {a bad seed fails before any copy is written} -body {
    offsets $leaf $body 0
} -returnCodes error -match glob -result {*positive integer*}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
test missing-file {a missing cells netlist fails} -body {
    mismatch::write_cells [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice] 0.015
} -returnCodes error -match glob -result {*no cells netlist*}

test cells-checked {write_cells fails on a device without nfin} -setup {
    set source [file join [temporaryDirectory] nofin.spice]
    set handle [open $source w]
    puts $handle [string map {"nfin=4" ""} $leaf]
    close $handle
} -body {
    mismatch::write_cells $source [file join [temporaryDirectory] nofin_out.spice] 0.015
} -cleanup {
    file delete $source
} -returnCodes error -match glob -result {*without a whole nfin*}

test unprepared {a deck on a cells netlist that write_cells never saw fails} -body {
    mismatch::write_deck [file join [temporaryDirectory] none.sp] "* title" {} $body 1 [file join $cases mismatch_cells.spice]
} -returnCodes error -match glob -result {*not written by mismatch::write_cells*}

test deck {the deck includes header and cells, then the copies and the body} -setup {
    set bench::corner [dict create header /tmp/header.spice]
    set cells [file join [temporaryDirectory] cells_mismatch.spice]
    set file [file join [temporaryDirectory] seeded.sp]
} -body {
    mismatch::write_cells [file join $cases mismatch_cells.spice] $cells 0.015
    mismatch::write_deck $file "* title" {} "$body\n.tran 1p 1n" 3 $cells
    set lines [split [read_text $file] \n]
    list [lrange $lines 0 3] [lindex $lines 4] [lsearch -all -inline $lines X*] \
         [llength [lsearch -all $lines *delvtrand=*]] [lindex $lines end-1]
} -cleanup {
    file delete $file $cells
} -result [list [list "* title" ".include /tmp/header.spice" ".include [file join [temporaryDirectory] cells_mismatch.spice]" "* instance copies with threshold offsets, seed 3"] \
    ".subckt inv_xa in out vdd vss" \
    [list "Xfirst in mid vdd vss inv_xb_xfirst" "Xsecond mid out vdd vss inv_xb_xsecond" "Xa in mid vdd 0 inv_xa" "Xb mid out vdd 0 buffer_xb"] \
    6 .end]

test deck-include {a level that the body includes is read} -setup {
    set bench::corner [dict create header /tmp/header.spice]
    set cells [file join [temporaryDirectory] cells_mismatch.spice]
    set level [file join [temporaryDirectory] level.spice]
    set file [file join [temporaryDirectory] included.sp]
    set handle [open $level w]
    puts $handle ".subckt pair in out vdd vss\nXone in mid vdd vss inv\nXtwo mid out vdd vss inv\n.ends pair"
    close $handle
} -body {
    mismatch::write_cells [file join $cases mismatch_cells.spice] $cells 0.015
    mismatch::write_deck $file "* title" {} ".include $level\nXp a b vdd 0 pair" 2 $cells
    set text [read_text $file]
    list [regexp -line {^Xp a b vdd 0 pair_xp$} $text] [regexp -line {^Xone in mid vdd vss inv_xp_xone$} $text]
} -cleanup {
    file delete $file $cells $level
} -result {1 1}

# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------
test distinct {equal figures from two seeds fail, in either order} -body {
    list [catch {mismatch::check_distinct spacing {1.5 2.0 1.5}}] \
         [catch {mismatch::check_distinct spacing {2.0 1.5 2.0}}] \
         [mismatch::check_distinct spacing {2.0 1.5 1.7}]
} -result {1 1 {2.0 1.5 1.7}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
