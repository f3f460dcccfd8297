package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root benches walk.tcl]
set scratch [scratch_folder walk]
file mkdir $scratch
set ideal [file join $root tests cases walk ideal.spice]

proc table {name} {
    set cell [hebal::hold_margin::read_cell [file join $::root cells $name cell.tcl]]
    list [dict get $cell inputs] [lindex [hebal::hold_margin::derive $name $cell] 0]
}

# the figures of the committed TH22_1 walk on the ideal cells, with the given
# parameters of tests/cases/walk/ideal.spice
proc walk {parameters {cells ideal}} {
    if {$cells eq "ideal"} {
        set cells [list $::ideal]
    }
    set folder [file join $::scratch run-[incr ::runs]]
    set values [hebal::ngspice::measure [file join $::root benches walk_TH22_1.sp] $folder {lost missed drift_mv} \
        $cells [dict merge {vdd 0.5} $parameters]]
    lmap name {lost missed drift_mv} {format %.3f [hebal::ngspice::figure $values $name]}
}

proc describe {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test walk-entries-th22 {TH22_1 enters a hold vector from the reset with one input high, and from the set with one input low} -body {
    hebal::walk::entries [lindex [table TH22_1] 1] {{0 0} 0}
} -result {{{{0 0} 0} 0} {{{0 0} 0} 1} {{{1 1} 1} 0} {{{1 1} 1} 1}}

# TH23_1 enters each of its three hold vectors from the reset and from two
# set vectors. TH34W2_1 enters 1000 from the reset and three set vectors, and
# each of its other six hold vectors from the reset or a set vector and from
# two hold vectors, each with either stored value, so six times six more.
test walk-entries-count {the entries of TH23_1 and TH34W2_1 counted by hand} -body {
    list [llength [hebal::walk::entries [lindex [table TH23_1] 1] {{0 0 0} 0}]] \
        [llength [hebal::walk::entries [lindex [table TH34W2_1] 1] {{0 0 0 0} 0}]]
} -result {9 40}

foreach name [makefile_list STATE_CELLS] {
    test walk-covers-$name "the walk of $name takes every entry into a hold vector, and each step follows the statetable" -body {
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
        list [lmap entry [hebal::walk::entries $table [list [lrepeat [llength $inputs] 0] 0]] {
            expr {$entry in $taken ? "taken" : $entry}
        }] $wrong
    } -match glob -result {{taken*} {}}
}

test walk-benches {every state-holding cell has its walk bench and its three rows in signoff/hebal.toml} -body {
    set text [read [set channel [open [file join $root signoff hebal.toml]]]][close $channel]
    lmap name [makefile_list STATE_CELLS] {
        expr {[regexp "\\nname = \"walk_$name\"\\ndeck = \"benches/walk_$name.sp\"\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_125C\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]
            && [regexp "\\nname = \"${name}_walk_fs_0v45_125C\"\\nfigure = \"walk_$name.lost\"\\nmax = 0\\n" $text]}
    }
} -result {1 1 1 1 1 1}

test walk-ideal-holds {a cell that keeps every stored value loses none} -body {
    walk {}
} -result {0.000 0.000 0.000}

test walk-ideal-loses {a cell whose stored 1 leaks away at both hold vectors loses two states} -body {
    walk {leak_g 1e-6}
} -result {2.000 0.000 500.000}

test walk-band-inside {Y 49 mV below its rail keeps its state even where every load misreads it} -body {
    walk {load_threshold 0.95 drop_a 0.098 drop_b 0.098}
} -result {0.000 0.000 49.000}

test walk-band-past {Y 51 mV below its rail, just past the band of 50 mV, loses its state where the loads misread it} -body {
    walk {load_threshold 0.95 drop_a 0.102 drop_b 0.102}
} -result {2.000 0.000 51.000}

test walk-load-reads {Y far off its rail keeps its state while the loads read it right} -body {
    walk {drop_a 0.4 drop_b 0.4}
} -result {0.000 0.000 200.000}

test walk-wrong-side {Y past VDD/2 from its rail loses its state even where a load that does not switch reads it right} -body {
    walk {load_threshold 0.3 drop_a 0.6 drop_b 0.6}
} -result {2.000 0.000 300.000}

test walk-drift-order {the drift is the larger of two unequal drops, in both orders} -body {
    list [walk {drop_a 0.02 drop_b 0.03}] [walk {drop_a 0.03 drop_b 0.02}]
} -result {{0.000 0.000 15.000} {0.000 0.000 15.000}}

test walk-ideal-never-sets {a cell that never sets misses one set, and the steps after it are not counted again} -body {
    walk {set_g 0}
} -result {1.000 1.000 500.000}

test walk-missing-cell {a deck without the cell yields no figure} -body {
    walk {} {}
} -returnCodes error -match glob -result {ngspice failed on */benches/walk_TH22_1.sp: *}

test walk-no-statetable {a combinational cell has no walk} -body {
    hebal::walk::write INV_1 [file join $scratch walk_INV_1.sp]
} -returnCodes error -match glob -result {the cell description */cells/INV_1/cell.tcl gives no statetable}

test walk-no-description {a cell without a description has no walk} -body {
    hebal::walk::write nokit_cell [file join $scratch walk_nokit_cell.sp]
} -returnCodes error -match glob -result {no cell description at */cells/nokit_cell/cell.tcl}

test walk-no-reset {a statetable that does not reset with every input at 0 fails} -body {
    set path [describe [file join $scratch no_reset.tcl] [join {
        "dict create inputs {A B} outputs {Y} supplies {VPWR VGND VPB VNB} internal Z"
        "statetable {{1 1} 1 {0 0} hold {1 0} 0 {0 1} hold} arcs {A {rise B} B {rise A}}"} " "]]
    hebal::walk::deck TH22_1 [hebal::hold_margin::read_cell $path]
} -returnCodes error -result {the statetable does not reset with every input at 0}

test walk-usage {the generator takes a cell and a target} -body {
    list [catch {exec tclsh [file join $root benches walk.tcl] TH22_1} output] $output
} -result {1 {usage: tclsh benches/walk.tcl CELL TARGET}}

file delete -force $scratch
cleanupTests
