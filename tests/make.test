package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set scratch [scratch_folder make]
file mkdir $scratch

# Run the signoff target with a stand-in command that prints TEXT and exits
# with STATUS. Returns 0 when the target passes.
proc gate {text status} {
    set script [file join $::scratch stand_in.sh]
    set channel [open $script w]
    puts $channel "printf '%b' '$text'\nexit $status"
    close $channel
    catch {exec make -C $::root --no-print-directory signoff "SIGNOFF=sh $script" \
        SIGNOFF_OUT=[file join $::scratch signoff.out] 2>@1}
}

test make-pass {PASS with exit 0 passes} -body {
    gate {checks\nSIGNOFF PASS hebal\n} 0
} -result 0

test make-open {OPEN with exit 0 passes} -body {
    gate {checks\nSIGNOFF OPEN hebal (not signed off): open: routed\n} 0
} -result 0

test make-fail {FAIL with exit 1 fails} -body {
    gate {checks\nSIGNOFF FAIL hebal\n} 1
} -result 1

test make-error {ERROR with exit 2 fails} -body {
    gate {SIGNOFF ERROR hebal\n} 2
} -result 1

test make-partial {PARTIAL fails even with exit 0} -body {
    gate {SIGNOFF PARTIAL hebal\n} 0
} -result 1

test make-pass-nonzero {PASS with a non-zero exit fails} -body {
    gate {SIGNOFF PASS hebal\n} 1
} -result 1

test make-not-last {PASS that is not the last line fails} -body {
    gate {SIGNOFF PASS hebal\nTraceback\n} 0
} -result 1

test make-silent {no output fails} -body {
    gate {} 0
} -result 1

file delete -force $scratch
cleanupTests
