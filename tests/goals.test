package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set scratch [scratch_folder goals]
file mkdir $scratch

# signoff's faults check takes no goal as the check that catches a fault, so
# this case stands in for a [[fault]] entry of the EDP goals (signoff/pending,
# plan:fault:edp_goals). It plants the patch in a copy, measures the bench with
# signoff sim and compares the figure with the goal's bound.
proc goal_bound {figure} {
    set text [read [set channel [open [file join $::root signoff hebal.toml]]]][close $channel]
    set found [regexp -all -inline "\\n\\\[\\\[goal\\\]\\\]\\nfigure = \"$figure\"\\nmax = (\\S+)\\n" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "signoff/hebal.toml gives no single bound of $figure"
    }
    lindex $found 1
}

proc planted_edp {name patch cell} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    foreach item {Makefile cells char benches signoff lib lef verilog tests} {
        file copy [file join $::root $item] [file join $copy $item]
    }
    exec patch -p1 --fuzz=0 -d $copy -i [file join $::root $patch]
    exec make -C $copy --no-print-directory paint CELL=$cell
    set here [pwd]
    cd $copy
    set status [catch {exec signoff sim signoff/hebal.toml edp_$cell --corner tt_025C_0v50 -j 1 2>@1} output]
    cd $here
    if {$status || ![regexp -line "^row ${cell}_edp, measured: (\\S+) fJ\\*ns" $output -> edp]} {
        error "the edp bench of $cell gave no figure: [lindex [split $output \n] end]"
    }
    return $edp
}

test goals-bound-read {the bound of a goal is read from the configuration} -body {
    goal_bound spec.TH12_1_edp
} -result 325.913

test goals-bound-missing {a goal that the configuration does not give fails} -body {
    goal_bound spec.NOCELL_edp
} -returnCodes error -result {signoff/hebal.toml gives no single bound of spec.NOCELL_edp}

test goals-fault-th12-wide-output {TH12_1 with the output inverter at its room and the seed's pull-up misses its EDP goal} -body {
    set edp [planted_edp th12-wide-output tests/faults/th12_wide_output.patch TH12_1]
    list [expr {$edp > [goal_bound spec.TH12_1_edp]}] [format %.1f $edp]
} -result {1 365.3}

file delete -force $scratch
cleanupTests
