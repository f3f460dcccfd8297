package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root benches ngspice.tcl]
set scratch [scratch_folder ngspice]

proc divider {name ratio} {
    return "* divider $name\nv1 top 0 1\nr1 top out [expr {1 - $ratio}]k\nr2 out 0 ${ratio}k\n.control\nop\nprint v(out)\n.endc\n.end\n"
}

proc printed {log} {
    regexp -line {^v\(out\) = (\S+)} $log -> value
    format %.3f $value
}

test ngspice-all-1 {the logs come back in the order of the jobs} -body {
    set jobs {}
    foreach name {a b c d} ratio {0.2 0.4 0.6 0.8} {
        lappend jobs [list [divider $name $ratio] [file join $scratch order $name]]
    }
    lmap log [hebal::ngspice::run_all $jobs 3] {printed $log}
} -result {0.200 0.400 0.600 0.800}

test ngspice-all-2 {a failing deck fails the batch by name after the others have run} -body {
    set jobs [list [list [divider a 0.5] [file join $scratch fail a]] \
        [list "* broken\nx1 top 0 nosuchcell\n.end\n" [file join $scratch fail b]] \
        [list [divider c 0.25] [file join $scratch fail c]]]
    set status [catch {hebal::ngspice::run_all $jobs 1} message]
    set finished [file exists [file join $scratch fail c deck.log]]
    list $status [string match "ngspice failed on *fail/b/deck.sp: *" $message] $finished
} -result {1 1 1}

test ngspice-all-3 {no workers fail} -body {
    hebal::ngspice::run_all [list [list [divider a 0.5] [file join $scratch none a]]] 0
} -returnCodes error -result {run_all: 0 workers}

file delete -force $scratch
cleanupTests
