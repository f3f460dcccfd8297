package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set scratch [scratch_folder runner]

set bodies {
    pass {test one {} -body {expr 1} -result 1}
    fail {test one {} -body {expr 1} -result 2}
    skip {test one {} -constraints absent -body {expr 1} -result 1}
    broken {error "stops before its cases"}
}

# Run a copy of tests/all.tcl over test files of the given kinds. Returns
# its exit status and closing line.
proc run_over {name kinds} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root tests all.tcl] $folder
    set index 0
    foreach kind $kinds {
        set channel [open [file join $folder [incr index]_$kind.test] w]
        puts $channel "package require tcltest 2.5\nnamespace import tcltest::*"
        puts $channel [dict get $::bodies $kind]
        puts $channel "cleanupTests"
        close $channel
    }
    set status [catch {exec [info nameofexecutable] [file join $folder all.tcl]} output]
    list $status [lsearch -inline -regexp [split $output \n] {^unit:}]
}

test runner-pass {passing files pass} -body {
    run_over pass {pass pass}
} -result {0 {unit: 2 passed, 0 failed}}

test runner-fail {a failing case fails the run} -body {
    run_over fail {pass fail}
} -result {1 {unit: 1 passed, 1 failed}}

test runner-skip {a skipped case fails the run} -body {
    run_over skip {pass skip}
} -result {1 {unit: 1 passed, 0 failed}}

test runner-broken {a file that stops before its totals fails the run} -body {
    run_over broken {pass broken}
} -result {1 {unit: 1 passed, 0 failed}}

test runner-empty {no test file fails the run} -body {
    run_over empty {}
} -result {1 {unit: 0 passed, 0 failed}}

file delete -force $scratch
cleanupTests
