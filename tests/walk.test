package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root benches walk.tcl]
set scratch [scratch_folder walk]
file mkdir $scratch
set ideal [file join $root tests cases walk ideal.spice]

proc table {name} {
    set cell [hebal::walk::read_cell [file join $::root cells $name cell.tcl]]
    list [dict get $cell inputs] [hebal::walk::table $name $cell]
}

# the figures of a committed walk on the ideal cells, with the given
# parameters of tests/cases/walk/ideal.spice
proc walk {parameters {cells ideal} {name TH22_1}} {
    if {$cells eq "ideal"} {
        set cells [list $::ideal]
    }
    set folder [file join $::scratch run-[incr ::runs]]
    set figures {lost missed drift_mv worst_mv}
    set values [hebal::ngspice::measure [file join $::root benches walk_$name.sp] $folder $figures \
        $cells [dict merge {vdd 0.5} $parameters]]
    lmap figure $figures {format %.3f [hebal::ngspice::figure $values $figure]}
}

proc describe {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test walk-edges-th22 {TH22_1 moves each input from the reset, the set and both hold vectors with either stored value} -body {
    hebal::walk::edges [lindex [table TH22_1] 1] {{0 0} 0}
} -result {{{{0 0} 0} 0} {{{0 0} 0} 1} {{{1 0} 0} 0} {{{1 0} 0} 1} {{{0 1} 0} 0} {{{0 1} 0} 1} {{{1 1} 1} 0} {{{1 1} 1} 1} {{{0 1} 1} 0} {{{0 1} 1} 1} {{{1 0} 1} 0} {{{1 0} 1} 1}}

# A state is a vector with its stored value, and each state has one move for
# each input. TH23_1 has the reset, four set vectors and three hold vectors
# with either value, 11 states. TH34W2_1 has the reset, eight set vectors and
# seven hold vectors with either value, 23 states. TH12_1 has four vectors.
test walk-edges-count {the moves of TH23_1, TH34W2_1 and TH12_1 counted by hand} -body {
    list [llength [hebal::walk::edges [lindex [table TH23_1] 1] {{0 0 0} 0}]] \
        [llength [hebal::walk::edges [lindex [table TH34W2_1] 1] {{0 0 0 0} 0}]] \
        [llength [hebal::walk::edges [lindex [table TH12_1] 1] {{0 0} 0}]]
} -result {33 92 8}

test walk-th34w2-set-last {the walk of TH34W2_1 sets from A0 B1 C1 D0 as D rises, with each of B, C and D last} -body {
    lassign [table TH34W2_1] inputs table
    set state [list {0 0 0 0} 0]
    set found {}
    foreach step [hebal::walk::steps $inputs $table] {
        lassign $step input vector level
        if {$vector eq {0 1 1 1} && [lindex $state 1] == 0} {
            lappend found $input
        }
        set state [list $vector $level]
    }
    lsort -unique $found
} -result {B C D}

foreach name [makefile_list WALK_CELLS] {
    test walk-covers-$name "the walk of $name takes every move from every state, and each step follows the table" -body {
        lassign [table $name] inputs table
        set state [list [lrepeat [llength $inputs] 0] 0]
        set taken {}
        set wrong {}
        foreach step [hebal::walk::steps $inputs $table] {
            lassign $step input vector level hold
            set index [lsearch -exact $inputs $input]
            set next [dict get [hebal::walk::moves $table $state] $index]
            if {$next ne [list $vector $level] || $hold != ([dict get $table $vector] eq "hold")} {
                lappend wrong $step
            }
            lappend taken [list $state $index]
            set state $next
        }
        list [lsort -unique [lmap edge [hebal::walk::edges $table [list [lrepeat [llength $inputs] 0] 0]] {
            expr {$edge in $taken ? "taken" : $edge}
        }]] $wrong
    } -result {taken {}}
}

test walk-benches {every state-holding cell has its walk bench and its four rows in signoff/hebal.toml} -body {
    set text [read [set channel [open [file join $root signoff hebal.toml]]]][close $channel]
    lmap name [makefile_list STATE_CELLS] {
        expr {[regexp "\\nname = \"walk_$name\"\\ndeck = \"benches/walk_$name.sp\"\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_125C\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45_125C\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45_125C_nominal\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]}
    }
} -result {1 1 1 1 1 1}

test walk-benches-or {TH12_1 and TH13_1 have their walk bench and a row with mismatch at fs, 0.45 V and 125 C} -body {
    set text [read [set channel [open [file join $root signoff hebal.toml]]]][close $channel]
    lmap name {TH12_1 TH13_1} {
        expr {[regexp "\\nname = \"walk_$name\"\\ndeck = \"benches/walk_$name.sp\"\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45_125C\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]}
    }
} -result {1 1}

test walk-ideal-holds {a cell that keeps every stored value loses none} -body {
    walk {}
} -result {0.000 0.000 0.000 0.000}

# The walk enters each hold vector twice with a stored 1, once for each
# input that leaves it.
test walk-ideal-loses {a cell whose stored 1 leaks away at both hold vectors loses it at each of four entries} -body {
    walk {leak_g 1e-6}
} -result {4.000 0.000 500.000 500.000}

test walk-band-inside {Y 49 mV below its rail keeps its state even where every load misreads it} -body {
    walk {load_threshold 0.95 drop_a 0.098 drop_b 0.098}
} -result {0.000 0.000 49.000 49.000}

test walk-band-past {Y 51 mV below its rail, just past the band of 50 mV, loses its state where the loads misread it} -body {
    walk {load_threshold 0.95 drop_a 0.102 drop_b 0.102}
} -result {4.000 0.000 51.000 51.000}

test walk-load-reads {Y far off its rail keeps its state while the loads read it right} -body {
    walk {drop_a 0.4 drop_b 0.4}
} -result {0.000 0.000 200.000 200.000}

test walk-wrong-side {Y past VDD/2 from its rail loses its state even where a load that does not switch reads it right} -body {
    walk {load_threshold 0.3 drop_a 0.6 drop_b 0.6}
} -result {4.000 0.000 300.000 300.000}

test walk-drift-order {the drift and the worst are the larger of two unequal drops, in both orders} -body {
    list [walk {drop_a 0.02 drop_b 0.03}] [walk {drop_a 0.03 drop_b 0.02}]
} -result {{0.000 0.000 15.000 15.000} {0.000 0.000 15.000 15.000}}

# The walk sets three times, each after a step that ends at 0.
test walk-ideal-never-sets {a cell that never sets misses each set once, and the hold steps after it are not counted again} -body {
    walk {set_g 0}
} -result {3.000 3.000 500.000 500.000}

test walk-missing-cell {a deck without the cell yields no figure} -body {
    walk {} {}
} -returnCodes error -match glob -result {ngspice failed on */benches/walk_TH22_1.sp: *}

test walk-or-ideal {an OR that drives both rails misses nothing} -body {
    walk {} ideal TH12_1
} -result {0.000 0.000 0.000 0.000}

test walk-or-band-inside {a low 49 mV above VGND is right even where every load misreads it} -body {
    walk {low_level 0.098 load_threshold 0.05} ideal TH12_1
} -result {0.000 0.000 0.000 49.000}

test walk-or-band-past {a low 51 mV above VGND fails at each of the three steps that end with both inputs at 0} -body {
    walk {low_level 0.102 load_threshold 0.05} ideal TH12_1
} -result {3.000 3.000 0.000 51.000}

test walk-or-past-half {a low past VDD/2 fails even where the loads read it right} -body {
    walk {low_level 0.6 load_threshold 0.7} ideal TH12_1
} -result {3.000 3.000 0.000 300.000}

test walk-not-threshold {a cell that does not reset with every input at 0 has no walk} -body {
    hebal::walk::write INV_1 [file join $scratch walk_INV_1.sp]
} -returnCodes error -result {INV_1 does not reset with every input at 0}

test walk-no-description {a cell without a description has no walk} -body {
    hebal::walk::write nokit_cell [file join $scratch walk_nokit_cell.sp]
} -returnCodes error -match glob -result {no cell description at */cells/nokit_cell/cell.tcl}

test walk-no-reset {a statetable that does not reset with every input at 0 fails} -body {
    set path [describe [file join $scratch no_reset.tcl] [join {
        "dict create inputs {A B} outputs {Y} supplies {VPWR VGND VPB VNB} internal Z"
        "statetable {{1 1} 1 {0 0} hold {1 0} 0 {0 1} hold} arcs {A {rise B} B {rise A}}"} " "]]
    hebal::walk::deck TH22_1 [hebal::walk::read_cell $path]
} -returnCodes error -result {TH22_1 does not reset with every input at 0}

test walk-no-set {a statetable that does not set with every input at 1 fails} -body {
    set path [describe [file join $scratch no_set.tcl] [join {
        "dict create inputs {A B} outputs {Y} supplies {VPWR VGND VPB VNB} internal Z"
        "statetable {{1 1} 0 {0 0} 0 {1 0} 1 {0 1} hold} arcs {A {rise !B} B {rise A}}"} " "]]
    hebal::walk::deck TH22_1 [hebal::walk::read_cell $path]
} -returnCodes error -result {TH22_1 does not set with every input at 1}

test walk-usage {the generator takes a cell and a target} -body {
    list [catch {exec tclsh [file join $root benches walk.tcl] TH22_1} output] $output
} -result {1 {usage: tclsh benches/walk.tcl CELL TARGET}}

file delete -force $scratch
cleanupTests
