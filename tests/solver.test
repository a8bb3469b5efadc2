# ============================================================================
# solver.test : KLU runs and their Sparse reruns
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts solver.tcl]

# Decks and the fake ngspice go in a directory of their own, removed at the end
set work [makeDirectory solver_work]

# Copy of a case deck in the work directory, with its title changed
proc case_deck {name source {title {}}} {
    set handle [open [file join $::cases $source] r]
    set text [read $handle]
    close $handle
    if {$title ne {}} { set text [join [lreplace [split $text \n] 0 0 $title] \n] }
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc option_line {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    regexp -line {^\.option.*$} $text line
    return $line
}

# The fake ngspice goes first on the path for the pool tests
set fake_bin [file join $work bin]
file mkdir $fake_bin
file copy -force [file join $cases ngspice_solver_fake.sh] [file join $fake_bin ngspice]
set saved_path $env(PATH)

# ---------------------------------------------------------------------------
# Solver choice
# ---------------------------------------------------------------------------
test choose-klu {klu goes on the option line once, the other options kept} -body {
    set deck [case_deck choose.cir solver_ring.cir]
    solver::choose $deck 1
    solver::choose $deck 1
    option_line $deck
} -result {.option method=trap rshunt=1e9 noopiter klu}

test choose-sparse {klu comes off again, the other options kept} -body {
    set deck [case_deck choose.cir solver_ring.cir]
    solver::choose $deck 1
    solver::choose $deck 0
    list [option_line $deck] [solver::uses_klu $deck]
} -result {{.option method=trap rshunt=1e9 noopiter} 0}

test choose-uses {a deck on KLU reads as such, one on Sparse does not} -body {
    set deck [case_deck uses.cir solver_ring.cir]
    set before [solver::uses_klu $deck]
    solver::choose $deck 1
    list $before [solver::uses_klu $deck]
} -result {0 1}

test choose-no-option {a deck without an option line fails} -body {
    solver::choose [case_deck none.cir solver_no_option.cir] 1
} -returnCodes error -match glob -result {solver: * has no .option line}

test choose-missing {a missing deck fails} -body {
    solver::choose [file join $work no_such.cir] 1
} -returnCodes error -match glob -result {*no_such.cir*}

# ---------------------------------------------------------------------------
# PHY inverters
# ---------------------------------------------------------------------------
proc loaded_deck {name count {suffix {}}} {
    set path [file join $::work $name]
    set lines [list "ring deck" "Xosc a b pll_osc"]
    for {set phase 0} {$phase < $count} {incr phase} {
        set cell INVx8_ASAP7_75t_R[expr {$suffix eq {} ? {} : "_xload$phase"}]
        lappend lines "Xload$phase 0 vdd ph$phase phy$phase $cell" "Croute$phase ph$phase 0 15f"
    }
    lappend lines ".option method=trap" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test phy-loads {the eight inverters go and the routes stay} -body {
    set deck [solver::without_phy_loads [loaded_deck loads.cir 8]]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^Xload} $text] [regexp -all -line {^Croute} $text] [regexp -all -line {^Xosc} $text]
} -result {0 8 1}

test phy-loads-seeded {the seeded copies of the inverter go as well} -body {
    set deck [solver::without_phy_loads [loaded_deck seeded.cir 8 seeded]]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^Xload} $text] [regexp -all -line {^Croute} $text]
} -result {0 8}

test phy-loads-short {a deck with seven inverters fails} -body {
    solver::without_phy_loads [loaded_deck seven.cir 7]
} -returnCodes error -match glob -result {solver: * holds 7 PHY inverters, not 8}

# ---------------------------------------------------------------------------
# Runs with the fake ngspice
# ---------------------------------------------------------------------------
test pool-klu {clean decks stay on KLU and their logs come back in order} -setup {
    set env(PATH) "$fake_bin:$saved_path"
} -body {
    set decks [list [case_deck a.cir solver_ring.cir "first"] [case_deck b.cir solver_ring.cir "second"]]
    set logs [solver::pool $decks 2]
    list [lmap log $logs { lindex [regexp -inline {solver = \S+} $log] 0 }] [lmap deck $decks { solver::uses_klu $deck }]
} -cleanup {
    set env(PATH) $saved_path
} -result {{{solver = KLU} {solver = KLU}} {1 1}}

test pool-fallback {a deck that fails on KLU runs again on Sparse, its KLU log kept} -setup {
    set env(PATH) "$fake_bin:$saved_path"
} -body {
    set decks [list [case_deck c.cir solver_ring.cir "klu fails here"] [case_deck d.cir solver_ring.cir "runs"] \
        [case_deck e.cir solver_ring.cir "klu fails too"]]
    set logs [solver::pool $decks 2]
    list [lmap log $logs { lindex [regexp -inline {solver = \S+} $log] 0 }] [lmap deck $decks { solver::uses_klu $deck }] \
        [file exists [file join $work c.klu.log]] [file exists [file join $work d.klu.log]]
} -cleanup {
    set env(PATH) $saved_path
} -result {{{solver = Sparse} {solver = KLU} {solver = Sparse}} {0 1 0} 1 0}

test pool-sparse {a deck named for Sparse runs as written and its failure fails the pool} -setup {
    set env(PATH) "$fake_bin:$saved_path"
} -body {
    set kept [case_deck g.cir solver_ring.cir "klu fails unless sparse"]
    set logs [solver::pool [list [case_deck h.cir solver_ring.cir "runs"] $kept] 2 [list $kept]]
    set first [list [lmap log $logs { lindex [regexp -inline {solver = \S+} $log] 0 }] [solver::uses_klu $kept]]
    set failing [case_deck i.cir solver_ring.cir "both fail"]
    solver::choose $failing 1
    list $first [catch {solver::pool [list $failing] 1 [list $failing]}] [file exists [file join $work i.klu.log]]
} -cleanup {
    set env(PATH) $saved_path
} -result {{{{solver = KLU} {solver = Sparse}} 0} 1 0}

test pool-both {a deck that fails on Sparse as well fails the pool} -setup {
    set env(PATH) "$fake_bin:$saved_path"
} -body {
    solver::pool [list [case_deck f.cir solver_ring.cir "both fail"]] 1
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {bench: ngspice failed on *f.cir: Error: Transient op failed*}

removeDirectory solver_work
cleanupTests
