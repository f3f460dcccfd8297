package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root loop tune.tcl]
set scratch [scratch_folder rooms]
file mkdir $scratch

# Every logic cell is painted with all its groups at the loop's clamps, the
# largest widths together and the least together, and judged by signoff's drc
# and lvs checks, so that no trial of the loop is clamped to a width that its
# floorplan cannot paint.
set runs {}
set jobs {}
foreach cell [makefile_list LOGIC_CELLS] {
    set state [hebal::tune::cell_state $cell]
    foreach bound {most least} {
        set widths [dict map {name group} $state {dict get $group $bound}]
        set cdl [hebal::tune::trial_cdl [file join $root cells $cell $cell.cdl] $state $widths]
        set tree [drawn_tree [file join $scratch $cell-$bound] $cell [file join $root cells $cell] $cdl]
        lappend runs $cell-$bound
        lappend jobs [list $tree [drawn_script $cell]]
    }
}
set results [hebal::tune::parallel $jobs [hebal::ngspice::cores]]

proc verdict {run} {
    lassign [lindex $::results [lsearch -exact $::runs $run]] status output
    drawn_verdict $status $output
}

test rooms-cells-1 {the cases are the logic cells of the Makefile} -body {
    lsort -unique [lmap run $runs {lindex [split $run -] 0}]
} -result [lsort [makefile_list LOGIC_CELLS]]

foreach run $runs {
    test rooms-$run "$run: the trial at the clamps is clean in drc and lvs" -body {
        verdict $run
    } -result clean
}

file delete -force $scratch
cleanupTests
