package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set bench [file join $root tests block slice4_bench.v]
set netlist [file join $root block slice4.v]
set models [lmap cell {INV_1 TH22_1 TH23_1 TH34W2_1} {file join $root verilog $cell.v}]
set slice [list $netlist {*}$models]
set scratch [scratch_folder block]
file mkdir $scratch

# Returns what the testbench prints.
proc simulate {sources {defines {}}} {
    set image [file join $::scratch slice4.vvp]
    file delete $image
    exec iverilog -g2012 {*}$defines -o $image {*}$sources
    string trim [exec vvp -n $image]
}

# a copy of slice4 or its testbench with lines changed, each of which must be
# found once
proc mutated {source name args} {
    set text [read [set channel [open $source]]][close $channel]
    foreach {from to} $args {
        set rest [string map [list $from {}] $text]
        if {[string length $text] - [string length $rest] != [string length $from]} {
            error "[file tail $source] holds '$from' other than once"
        }
    }
    set target [file join $::scratch $name.v]
    set channel [open $target w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $target
}

proc summary {printed} {
    lindex [split $printed \n] end
}

# the slice
test block-slice4 {slice4 clears from x and adds every operand pair and carry-in} -body {
    simulate [list $bench {*}$slice]
} -result {cases 512 checks 514 failed 0}

test block-slice4-power {slice4 adds every case with the power pins of the cell models declared} -body {
    simulate [list $bench {*}$slice] -DUSE_POWER_PINS
} -result {cases 512 checks 514 failed 0}

# design review case S1
# The register of carry-in rail 0 holds x through the clear, since its input
# stays high, so stage 2 never clears and ack1 never falls.
test block-tied-carry {a carry-in with rail 0 tied high fails the clear and stalls} -body {
    set printed [simulate [list $bench {*}$slice] -DTIED_CARRY]
    list [regexp -line {^\d+: clear leaves stage 1 rail 0 x00000000 rail 1 000000000, } $printed] \
        [regexp -line {^\d+: release of ack1 never completes$} $printed] [summary $printed]
} -result {1 1 {cases 0 checks 2 failed 2}}

# faults the testbench must find
test block-wrong-sum {a sum bit with its rails swapped fails every case} -body {
    set swapped [mutated $netlist swapped \
        {.A(sum0[0]), .B(request2), .Y(s0[0])} {.A(sum0[0]), .B(request2), .Y(s1[0])} \
        {.A(sum1[0]), .B(request2), .Y(s1[0])} {.A(sum1[0]), .B(request2), .Y(s0[0])}]
    set printed [simulate [list $bench $swapped {*}$models]]
    list [regexp -line {^\d+: 0 \+ 0 \+ 0 gives rail 0 11110 rail 1 00001, not 0$} $printed] [summary $printed]
} -result {1 {cases 512 checks 514 failed 512}}

test block-both-rails {a sum rail that follows an operand gives both rails high} -body {
    set printed [simulate [list $bench [mutated $netlist both {.A(sum0[0])} {.A(ra0[0])}] {*}$models]]
    list [regexp -line {^\d+: stage 2 has both rails high, rail 0 11111 rail 1 00001$} $printed] \
        [regexp -line {^cases \d+ checks \d+ failed [1-9]\d*$} [summary $printed]]
} -result {1 1}

test block-stalled-wave {an operand rail that never rises stalls the first DATA wave} -body {
    set printed [simulate [list $bench [mutated $netlist stalled {.A(a0[0])} {.A(1'b0)}] {*}$models]]
    list [regexp -line {^\d+: DATA wave 0 into stage 1 never completes$} $printed] [summary $printed]
} -result {1 {cases 0 checks 2 failed 1}}

test block-held-carry {a carry-in that stays high after a DATA wave stalls the NULL wave} -body {
    set held [mutated $bench held_carry_bench \
        {#1 {a0, a1, b0, b1, cin0, cin1} = 18'b0;} {#1 {a0, a1, b0, b1, cin0} = 17'b0;}]
    set printed [simulate [list $held {*}$slice]]
    list [regexp -line {^\d+: NULL wave 1 into stage 1 never completes$} $printed] [summary $printed]
} -result {1 {cases 2 checks 4 failed 1}}

# The sender gives each wave 100 steps of 1 ns. Its acknowledge follows
# stage 1 by 1 ns and is sampled before it changes within a step, so a rail
# that rises 98 ns late is the latest that stage 1 takes in time.
proc late_rail {delay} {
    mutated $::netlist late_$delay {wire request1, request2;} {wire request1, request2, late;} \
        {TH22_1 stage1_a0_0 (.A(a0[0])} "assign #($delay, 0) late = a0\[0\];\n    TH22_1 stage1_a0_0 (.A(late)"
}

test block-late-in-time {an operand rail that rises 98 ns late passes} -body {
    simulate [list $bench [late_rail 98] {*}$models]
} -result {cases 512 checks 514 failed 0}

test block-late-past-limit {an operand rail that rises 99 ns late stalls the first DATA wave} -body {
    set printed [simulate [list $bench [late_rail 99] {*}$models]]
    list [regexp -line {^\d+: DATA wave 0 into stage 1 never completes$} $printed] [summary $printed]
} -result {1 {cases 1 checks 3 failed 1}}

# models
test block-missing-model {a missing model fails the compile} -body {
    simulate [list $bench $netlist {*}[lrange $models 0 2]]
} -returnCodes error -match glob -result {*Unknown module type: TH34W2_1*}

test block-absent-model {a model file that is not there fails the compile} -body {
    simulate [list $bench $netlist {*}[lrange $models 0 2] [file join $scratch absent.v]]
} -returnCodes error -match glob -result {*absent.v: No such file or directory*}

test block-garbled-model {a model cut short fails the compile} -body {
    set text [read [set channel [open [lindex $models 3]]]][close $channel]
    set garbled [file join $scratch TH34W2_1.v]
    set channel [open $garbled w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    simulate [list $bench $netlist {*}[lrange $models 0 2] $garbled]
} -returnCodes error -match glob -result {*TH34W2_1.v:*syntax error*}

file delete -force $scratch
cleanupTests
