# ============================================================================
# mismatch.test : offsets written into the cells netlist
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts mismatch.tcl]

# ---------------------------------------------------------------------------
# Device lines
# ---------------------------------------------------------------------------
set leaf {.subckt inv in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=4
N2 out in vdd vdd pmos_lvt l=20n nfin=16
C1 out vss 1f
.ends}

test leaf-sigma {sigma falls with the root of the fin count} -body {
    set text [mismatch::cells $leaf 0.015]
    list [regexp {N1 .*nfin=4 delvtrand=\{agauss\(0,0.0075,1\)\}} $text] \
         [regexp {N2 .*nfin=16 delvtrand=\{agauss\(0,0.00375,1\)\}} $text] \
         [regexp {C1 out vss 1f$} [lindex [split $text \n] 3]]
} -result {1 1 1}

test kit-comment {offset lands ahead of the kit's dollar comments} -body {
    set text [mismatch::cells "M0 d g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 \$X=0.071 \$Y=0.027" 0.015]
    regexp {nfin=3 delvtrand=\{agauss\(0,0.00866025,1\)\} \$X=0.071} $text
} -result 1

test no-fins {a device without nfin fails} -body {
    mismatch::cells "N1 d g s b nmos_lvt l=20n" 0.015
} -returnCodes error -match glob -result {*without a whole nfin*}

test expression-fins {an expression for nfin fails} -body {
    mismatch::cells "N1 d g s b nmos_lvt l=20n nfin={2*k}" 0.015
} -returnCodes error -match glob -result {*without a whole nfin*}

test twice {a second pass fails} -body {
    mismatch::cells [mismatch::cells $leaf 0.015] 0.015
} -returnCodes error -match glob -result {*already has an offset*}

test no-devices {a netlist with no transistor fails} -body {
    mismatch::cells "R1 a b 1k" 0.015
} -returnCodes error -match glob -result {*no transistor*}

test bad-sigma {a sigma that is not a positive number fails} -body {
    mismatch::cells $leaf abc
} -returnCodes error -match glob -result {*positive number*}

test missing-file {a missing cells netlist fails} -body {
    mismatch::write_cells [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice] 0.015
} -returnCodes error -match glob -result {*no cells netlist*}

# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------
test distinct {equal figures from two seeds fail, in either order} -body {
    list [catch {mismatch::check_distinct spacing {1.5 2.0 1.5}}] \
         [catch {mismatch::check_distinct spacing {2.0 1.5 2.0}}] \
         [mismatch::check_distinct spacing {2.0 1.5 1.7}]
} -result {1 1 {2.0 1.5 1.7}}

test seed-first {the seed line stands ahead of the corner header} -setup {
    set bench::corner [dict create header /tmp/header.spice]
    set file [file join [temporaryDirectory] seeded.sp]
} -body {
    mismatch::write_deck $file "* title" {} "vdd vdd 0 0.7" 3 cells_mismatch.spice
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle
    lrange $lines 0 3
} -cleanup {
    file delete $file
} -result {{* title} {.option seed=3} {.include /tmp/header.spice} {.include cells_mismatch.spice}}

test bad-seed {a seed of zero fails} -body {
    mismatch::write_deck [file join [temporaryDirectory] zero.sp] "* title" {} "" 0 cells.spice
} -returnCodes error -match glob -result {*positive integer*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
