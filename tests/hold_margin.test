package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root benches hold_margin.tcl]
namespace import hebal::ngspice::figure

set bench [file join $root benches hold_margin.tcl]
set cases [file join $root tests cases hold_margin]
set scratch [scratch_folder hold_margin]
file mkdir $scratch

proc th22 {} {
    hebal::hold_margin::read_cell [file join $::root cells TH22_1 cell.tcl]
}

proc rounded {values {format %.5f}} {
    lmap value $values {
        if {[string is double -strict $value]} {
            format $format $value
        } else {
            set value
        }
    }
}

# the derivation from the statetable

test hold_margin-table-1 {the TH22 statetable expands to every vector} -body {
    hebal::verilog::statetable [th22]
} -result {{0 0} 0 {0 1} hold {1 0} hold {1 1} 1}

test hold_margin-table-2 {rows that disagree on a vector fail} -body {
    hebal::verilog::statetable [dict create inputs {A B} statetable {{1 1} 1 {1 -} 0 {0 0} 0 {0 1} hold}]
} -returnCodes error -result {statetable row 1 ({1 1} 1) and row 2 ({1 -} 0) disagree on {1 1}}

test hold_margin-table-3 {a vector that no row matches fails} -body {
    hebal::verilog::statetable [dict create inputs {A B} statetable {{1 1} 1 {0 0} 0 {1 0} hold}]
} -returnCodes error -result {no statetable row matches {0 1}}

test hold_margin-table-4 {a row with an entry too few fails} -body {
    hebal::verilog::statetable [dict create inputs {A B} statetable {{1 1} 1 {0} 0}]
} -returnCodes error -result {statetable row 2 ({0} 0) needs one entry for each of A B}

test hold_margin-sweeps-1 {TH22 has a set and a reset sweep of each input} -body {
    set table [hebal::verilog::statetable [th22]]
    list [hebal::hold_margin::sweeps {A B} $table] [hebal::hold_margin::hold_vectors $table]
} -result {{{set A {B 1}} {set B {A 1}} {reset A {B 0}} {reset B {A 0}}} {{0 1} {1 0}}}

test hold_margin-sweeps-2 {figure names follow the input, the side vector and the stored value} -body {
    set table [hebal::verilog::statetable [th22]]
    concat [lmap sweep [hebal::hold_margin::sweeps {A B} $table] {hebal::hold_margin::sweep_name $sweep}] \
        [hebal::hold_margin::held_name {A B} Y {1 0} 1]
} -result {set_a_b1_mv set_b_a1_mv reset_a_b0_mv reset_b_a0_mv held_a1b0_y1_mv}

proc derive {case} {
    hebal::hold_margin::derive $case [hebal::hold_margin::read_cell [file join $::cases $case.tcl]]
}

test hold_margin-derive-1 {TH22 derives its statetable, its sweeps and its hold vectors} -body {
    hebal::hold_margin::derive TH22_1 [th22]
} -result [list {{0 0} 0 {0 1} hold {1 0} hold {1 1} 1} \
    {{set A {B 1}} {set B {A 1}} {reset A {B 0}} {reset B {A 0}}} {{0 1} {1 0}}]

test hold_margin-derive-2 {a statetable that holds with every input at 0 fails} -body {
    derive no_reset
} -returnCodes error -match glob -result {the statetable does not reset with every input at 0}

test hold_margin-derive-3 {a statetable that holds with every input at 1 fails} -body {
    derive no_set
} -returnCodes error -match glob -result {the statetable does not set with every input at 1}

test hold_margin-derive-4 {a statetable without a hold vector fails} -body {
    derive no_hold
} -returnCodes error -match glob -result {the statetable of no_hold has no input sweep or no hold vector}

test hold_margin-derive-5 {the no-sweep case holds at A0 B0 C1 D1 only, where no one input sets or resets} -body {
    set table [hebal::verilog::statetable [hebal::hold_margin::read_cell [file join $cases no_sweep.tcl]]]
    list [hebal::hold_margin::hold_vectors $table] [hebal::hold_margin::sweeps {A B C D} $table] \
        [lmap vector {{1 0 1 1} {0 1 1 1} {0 0 0 1} {0 0 1 0}} {dict get $table $vector}]
} -result {{{0 0 1 1}} {} {0 0 1 1}}

test hold_margin-derive-6 {a statetable whose hold vector has no input sweep fails} -body {
    derive no_sweep
} -returnCodes error -match glob -result {the statetable of no_sweep has no input sweep or no hold vector}

# Side vectors of TH23 and TH34W2, written out by hand. A set sweep of an input starts at a hold vector with that
# input at 0 where raising it alone sets Y, a reset sweep at a hold vector with the input at 1 where lowering it alone
# resets Y.
test hold_margin-derive-th23 {TH23 sweeps every input at both side vectors with one other input high, and resets each alone} -body {
    lrange [hebal::hold_margin::derive TH23_1 [hebal::hold_margin::read_cell [file join $::root cells TH23_1 cell.tcl]]] 1 2
} -result [list [list {*}{
    {set A {B 0 C 1}} {set A {B 1 C 0}} {set B {A 0 C 1}} {set B {A 1 C 0}} {set C {A 0 B 1}} {set C {A 1 B 0}}
    {reset A {B 0 C 0}} {reset B {A 0 C 0}} {reset C {A 0 B 0}}}] \
    {{0 0 1} {0 1 0} {1 0 0}}]

test hold_margin-derive-th34w2 {TH34W2 sweeps A at six side vectors, B, C and D each at two, and resets each alone} -body {
    lrange [hebal::hold_margin::derive TH34W2 \
        [hebal::hold_margin::read_cell [file join $::root cells TH34W2_1 cell.tcl]]] 1 2
} -result [list [list {*}{
    {set A {B 0 C 0 D 1}} {set A {B 0 C 1 D 0}} {set A {B 0 C 1 D 1}} {set A {B 1 C 0 D 0}} {set A {B 1 C 0 D 1}}
    {set A {B 1 C 1 D 0}} {set B {A 0 C 1 D 1}} {set B {A 1 C 0 D 0}} {set C {A 0 B 1 D 1}} {set C {A 1 B 0 D 0}}
    {set D {A 0 B 1 C 1}} {set D {A 1 B 0 C 0}}
    {reset A {B 0 C 0 D 0}} {reset B {A 0 C 0 D 0}} {reset C {A 0 B 0 D 0}} {reset D {A 0 B 0 C 0}}}] \
    {{0 0 0 1} {0 0 1 0} {0 0 1 1} {0 1 0 0} {0 1 0 1} {0 1 1 0} {1 0 0 0}}]

test hold_margin-derive-th23-entries {every hold vector and stored value of TH23 is reached by a sweep} -body {
    set cell [hebal::hold_margin::read_cell [file join $::root cells TH23_1 cell.tcl]]
    lassign [hebal::hold_margin::derive TH23 $cell] table sweeps holds
    lmap entry [dict get [hebal::hold_margin::schedule {A B C} $sweeps $holds] entries] {
        if {[lindex $entry 4] ne "an entry of its own"} {
            continue
        }
        lrange $entry 0 1
    }
} -result {}

test hold_margin-derive-garbled {a statetable with an entry other than 0, 1 or - fails} -body {
    derive garbled_table
} -returnCodes error -match glob -result {statetable row 3 ({1 x} hold) holds 'x', which is not 0, 1 or -}

test hold_margin-derive-no-reset-row {a statetable with no row whose next value is 0 fails} -body {
    hebal::hold_margin::derive X [hebal::hold_margin::read_cell [file join $::root tests cases verilog no_reset.tcl]]
} -returnCodes error -match glob -result {statetable has no reset row, one whose next value is 0}

test hold_margin-cell-1 {a cell description without its internal node fails} -body {
    hebal::hold_margin::read_cell [file join $::root tests cases verilog no_internal.tcl]
} -returnCodes error -match glob -result {the cell description */no_internal.tcl gives no internal}

test hold_margin-cell-2 {a missing cell description fails before any run} -body {
    hebal::hold_margin::measure NOSUCH_1 [file join $scratch none.spice] [file join $cases latch.sp] 0.5 stand-in \
        [file join $scratch nosuch]
} -returnCodes error -match glob -result {no cell description at */cells/NOSUCH_1/cell.tcl}

test hold_margin-cell-3 {a combinational cell fails} -body {
    hebal::hold_margin::read_cell [file join $::root cells INV_1 cell.tcl]
} -returnCodes error -match glob -result {the cell description */INV_1/cell.tcl gives no statetable}

test hold_margin-cell-4 {an internal node that is no name fails} -body {
    hebal::hold_margin::read_cell [file join $cases internal_name.tcl]
} -returnCodes error -match glob -result {the cell description */internal_name.tcl gives '1Z' as its internal node}

test hold_margin-cell-5 {an internal node named as a pin fails} -body {
    hebal::hold_margin::read_cell [file join $cases internal_pin.tcl]
} -returnCodes error -match glob -result {the cell description */internal_pin.tcl gives the pin B as its internal node}

test hold_margin-cell-6 {a cell description with two outputs fails} -body {
    hebal::hold_margin::read_cell [file join $cases two_outputs.tcl]
} -returnCodes error -match glob -result {the cell description */two_outputs.tcl gives 2 outputs, and the bench takes one}

test hold_margin-ports-1 {the ports of the stand-in are those of TH22_1} -body {
    hebal::hold_margin::check_ports TH22_1 [th22] [file join $cases latch.sp]
} -result {}

test hold_margin-ports-2 {a netlist with the output after the supplies fails} -body {
    hebal::hold_margin::check_ports TH22_1 [th22] [file join $cases latch_ports.sp]
} -returnCodes error -match glob -result {*latch_ports.sp gives the ports of TH22_1 as {A B VPWR VGND VPB VNB Y}, and its description as {A B Y VPWR VGND VPB VNB}}

test hold_margin-supply-1 {a supply that is none of VPWR, VPB, VGND and VNB fails} -body {
    hebal::hold_margin::circuit TH22_1 [hebal::hold_margin::read_cell [file join $cases unknown_supply.tcl]] \
        [file join $scratch none.spice] [file join $cases latch.sp] 0.5 {}
} -returnCodes error -match glob -result {supply VDD of TH22_1 is none of VPWR VPB VGND VNB}

# the schedule of the transient

test hold_margin-schedule-1 {TH22 moves one input at a time, from all 0 for a set sweep and all 1 for a reset sweep} -setup {
    set saved [list $hebal::hold_margin::ramp $hebal::hold_margin::settle]
    set hebal::hold_margin::ramp 2.0
    set hebal::hold_margin::settle 1.0
} -body {
    set table [hebal::verilog::statetable [th22]]
    set plan [hebal::hold_margin::schedule {A B} [hebal::hold_margin::sweeps {A B} $table] \
        [hebal::hold_margin::hold_vectors $table]]
    list [dict get $plan moves] [lmap entry [dict get $plan entries] {lrange $entry 0 3}] [dict get $plan time]
} -cleanup {
    lassign $saved hebal::hold_margin::ramp hebal::hold_margin::settle
} -result [list [list {B 0 1 1.0} {A 0 1 4.0} {A 1 0 7.0} {B 1 0 10.0} {A 0 1 13.0} {B 0 1 16.0} {B 1 0 19.0} \
    {A 1 0 22.0} {A 0 1 25.0} {B 0 1 28.0} {A 1 0 31.0} {B 1 0 34.0}] \
    [list {{0 1} 0 1.0 4.0} {{1 0} 0 13.0 16.0} {{1 0} 1 19.0 22.0} {{0 1} 1 31.0 34.0}] 37.0]

test hold_margin-schedule-2 {TH34W2 adds an entry of its own for each stored 1 that no reset sweep reaches} -body {
    set cell [hebal::hold_margin::read_cell [file join $::root cells TH34W2_1 cell.tcl]]
    set table [hebal::verilog::statetable $cell]
    set plan [hebal::hold_margin::schedule {A B C D} [hebal::hold_margin::sweeps {A B C D} $table] \
        [hebal::hold_margin::hold_vectors $table]]
    lmap entry [dict get $plan entries] {
        if {[lindex $entry 4] ne "an entry of its own"} {
            continue
        }
        lrange $entry 0 1
    }
} -result {{{0 0 1 1} 1} {{0 1 0 1} 1} {{0 1 1 0} 1}}

# the unity-gain reader

# a straight curve from 0 to 0.5 in steps of 1 mV whose slope changes at the given points
proc broken_line {slopes} {
    set xs {}
    set ys {}
    set y 0.0
    for {set step 0} {$step <= 500} {incr step} {
        set x [expr {$step / 1000.0}]
        if {$step > 0} {
            set slope [lindex $slopes 0]
            foreach {from value} [lrange $slopes 1 end] {
                if {$x > $from + 1e-9} {
                    set slope $value
                }
            }
            set y [expr {$y + $slope * 0.001}]
        }
        lappend xs $x
        lappend ys $y
    }
    list $xs $ys
}

test hold_margin-gain-under {a gain of 0.99 has no unity-gain point} -body {
    lassign [broken_line {0.1 0.2 0.99 0.3 0.1}] xs ys
    hebal::hold_margin::unity_gain $xs $ys 0.5 0.5
} -result none

test hold_margin-gain-over {a gain of 1.01 has its point between the two gain samples that straddle 1} -body {
    lassign [broken_line {0.1 0.2 1.01 0.3 0.1}] xs ys
    rounded [hebal::hold_margin::unity_gain $xs $ys 0.5 0.5]
} -result {found 0.20049 0.02050}

test hold_margin-gain-steep {a curve that starts at a gain of 2 is steep} -body {
    lassign [broken_line {2.0 0.2 0.1}] xs ys
    hebal::hold_margin::unity_gain $xs $ys 0.5 0.5
} -result steep

test hold_margin-gain-rail {a curve that reaches the band of its rail before the gain reaches 1 has no point} -body {
    lassign [broken_line {0.95 0.49 5.0}] xs ys
    hebal::hold_margin::unity_gain $xs $ys 0.5 0.5
} -result none

test hold_margin-gain-tanh {the point on a tanh curve is that of the closed form within 0.1 mV} -body {
    set xs {}
    set ys {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend xs [expr {$step * 0.0005}]
        lappend ys [expr {0.25 * (1 + tanh(40 * ($step * 0.0005 - 0.25)))}]
    }
    lassign [hebal::hold_margin::unity_gain $xs $ys 0.5 0.5] found x y
    set offset [expr {log(sqrt(10.0) + 3.0) / 40}]
    list $found [expr {abs($x - (0.25 - $offset)) < 1e-4}] [expr {abs($y - 0.25 * (1 - tanh(40 * $offset))) < 1e-4}]
} -result {found 1 1}

test hold_margin-rail-1 {the band of a rail is 10 % of vdd, both edges} -body {
    list [hebal::hold_margin::near_rail 0.0499 0 0.5] [hebal::hold_margin::near_rail 0.0501 0 0.5] \
        [hebal::hold_margin::near_rail 0.4501 0.5 0.5] [hebal::hold_margin::near_rail 0.4499 0.5 0.5]
} -result {1 0 1 0}

# the crossing reader

proc curve {expression} {
    set voltages {}
    set currents {}
    for {set step -25} {$step <= 525} {incr step} {
        set v [expr {$step / 1000.0}]
        lappend voltages $v
        lappend currents [expr $expression]
    }
    list $voltages $currents
}

test hold_margin-loop-bistable {three crossings give the margins of both stored values} -body {
    lassign [curve {($v - 0.0533) * ($v - 0.2044) * ($v - 0.4471)}] voltages currents
    set crossings [hebal::hold_margin::crossings $voltages $currents]
    lassign [hebal::hold_margin::loop_margins $voltages $currents] shape margins
    list [lmap crossing $crossings {rounded $crossing %.4f}] $shape [dict map {stored margin} $margins {format %.4f $margin}]
} -result {{{0.0533 stable} {0.2044 metastable} {0.4471 stable}} bistable {1 0.1511 0 0.2427}}

test hold_margin-loop-zero {a sample at exactly zero is one crossing, and a run of zeros one at its middle} -body {
    list [hebal::hold_margin::crossings {0.0 0.1 0.2 0.3 0.4} {-2.0 -1.0 0.0 1.0 2.0}] \
        [hebal::hold_margin::crossings {0.0 0.1 0.2 0.3 0.4} {1.0 0.0 0.0 -1.0 -2.0}] \
        [hebal::hold_margin::crossings {0.0 0.1 0.2} {-1.0 0.0 -1.0}]
} -result {{{0.2 stable}} {{0.15000000000000002 metastable}} {}}

test hold_margin-loop-single {a single crossing has no margin} -body {
    lassign [curve {$v - 0.25}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -result {single {}}

test hold_margin-loop-flat {a curve with no current at any sample has no margin} -body {
    lassign [curve {0.0}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -result {flat {}}

test hold_margin-loop-two {two crossings are undecided} -body {
    lassign [curve {($v - 0.1) * ($v - 0.4)}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -returnCodes error -result {the N-curve is undecided, with metastable at 0.1000 V, stable at 0.4000 V}

test hold_margin-loop-order {three crossings that start metastable are undecided} -body {
    lassign [curve {-($v - 0.0533) * ($v - 0.2044) * ($v - 0.4471)}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -returnCodes error -match glob -result {the N-curve is undecided, with metastable at 0.0533 V, stable at 0.2044 V, metastable at 0.4471 V}

test hold_margin-loop-five {five crossings are undecided though they alternate from a stable one} -body {
    lassign [curve {($v - 0.05) * ($v - 0.1) * ($v - 0.2) * ($v - 0.3) * ($v - 0.45)}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -returnCodes error -match glob -result {the N-curve is undecided, with stable at 0.0500 V, *, stable at 0.4500 V}

test hold_margin-loop-none {a curve without a crossing is undecided} -body {
    lassign [curve {$v + 0.1}] voltages currents
    hebal::hold_margin::loop_margins $voltages $currents
} -returnCodes error -result {the N-curve is undecided, with no crossing}

# the least-of picker

test hold_margin-least-input {an input margin under every held-state margin is the hold margin} -body {
    hebal::hold_margin::least {set_a_b1_mv 40.0 reset_a_b0_mv 90.0} {held_a0b1_y0_mv 60.0 held_a0b1_y1_mv 70.0}
} -result {input_mv 40.0 held_mv 60.0 hold_mv 40.0}

test hold_margin-least-held {a held-state margin under every input margin is the hold margin} -body {
    hebal::hold_margin::least {set_a_b1_mv 80.0 reset_a_b0_mv 90.0} {held_a0b1_y0_mv 60.0 held_a0b1_y1_mv 30.0}
} -result {input_mv 80.0 held_mv 30.0 hold_mv 30.0}

test hold_margin-least-inputs {the smaller of two input margins is picked in either order} -body {
    list [dict get [hebal::hold_margin::least {set_a_b1_mv 45.0 reset_a_b0_mv 55.0} {held_a0b1_y1_mv 80.0}] input_mv] \
        [dict get [hebal::hold_margin::least {set_a_b1_mv 55.0 reset_a_b0_mv 45.0} {held_a0b1_y1_mv 80.0}] input_mv]
} -result {45.0 45.0}

test hold_margin-least-vectors {the smaller of two hold vectors is picked in either order} -body {
    list [dict get [hebal::hold_margin::least {set_a_b1_mv 80.0} {held_a0b1_y1_mv 45.0 held_a1b0_y1_mv 55.0}] held_mv] \
        [dict get [hebal::hold_margin::least {set_a_b1_mv 80.0} {held_a0b1_y1_mv 55.0 held_a1b0_y1_mv 45.0}] held_mv]
} -result {45.0 45.0}

test hold_margin-least-none {nothing to pick from fails} -body {
    hebal::hold_margin::least {} {held_a0b1_y1_mv 55.0}
} -returnCodes error -result {the cell has no input margin or no held-state margin to pick from}

# the readers of a run

test hold_margin-data-1 {a wrdata file reads by its columns} -body {
    dict get [hebal::hold_margin::read_data [file join $cases sweeps.data] {time v(A) v(B) v(Y) v(xdut.z)} 3] v(B)
} -result {0.0 0.0 0.0005}

test hold_margin-data-2 {a garbled number fails with its line} -body {
    hebal::hold_margin::read_data [file join $cases sweeps_garbled.data] {time v(A) v(B) v(Y) v(xdut.z)} 3
} -returnCodes error -match glob -result {*sweeps_garbled.data:3: '*7.0905x271e-06*' is not a line of 5 numbers}

test hold_margin-data-3 {a line with a number missing fails} -body {
    hebal::hold_margin::read_data [file join $cases sweeps_short_line.data] {time v(A) v(B) v(Y) v(xdut.z)} 3
} -returnCodes error -match glob -result {*sweeps_short_line.data:4: * is not a line of 5 numbers}

test hold_margin-data-4 {a header that names other columns fails} -body {
    hebal::hold_margin::read_data [file join $cases sweeps_renamed.data] {time v(A) v(B) v(Y) v(xdut.z)} 3
} -returnCodes error -match glob -result {*sweeps_renamed.data: the header names {time v(A) v(B) v(Q) v(xdut.z)}, not *}

test hold_margin-data-5 {a file with fewer lines than the log counts fails} -body {
    hebal::hold_margin::read_data [file join $cases sweeps.data] {time v(A) v(B) v(Y) v(xdut.z)} 4
} -returnCodes error -match glob -result {*sweeps.data holds 3 lines of data, and the log counts 4 points}

test hold_margin-data-6 {a missing file fails} -body {
    hebal::hold_margin::read_data [file join $cases nosuch.data] {time v(Y)} 3
} -returnCodes error -match glob -result {no data at *nosuch.data}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test hold_margin-count-1 {the point count of a log reads} -body {
    hebal::hold_margin::count [read_case points.out] points
} -result 3

test hold_margin-count-2 {a garbled point count fails} -body {
    hebal::hold_margin::count [read_case points_garbled.out] points
} -returnCodes error -result {points is printed as '3.00000e+0x', not as a number}

# the latch stand-in

set defaults {vdd 0.5 s1 40 m1 0.15 s2 40 m2 0.25 d 0 g 1u set_pull 100u reset_pull 100u k 100 loop 1}

proc stand_in {name {changes {}} {netlist latch.sp}} {
    set parameters [dict merge $::defaults $changes]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* stand-in $name\n.temp 25"
    dict for {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    close $channel
    hebal::hold_margin::measure TH22_1 $header [file join $::cases $netlist] [dict get $parameters vdd] stand-in $folder
}

proc inverter {vdd slope middle x} {
    expr {$vdd / 2.0 * (1 - tanh($slope * ($x - $middle)))}
}

proc residual {parameters vector v} {
    lassign $vector a b
    set vdd [dict get $parameters vdd]
    set middle [expr {[dict get $parameters m2] + [dict get $parameters d] * ($a - $b)}]
    set y [inverter $vdd [dict get $parameters s1] [dict get $parameters m1] $v]
    expr {[inverter $vdd [dict get $parameters s2] $middle $y] - $v}
}

# held-state margins by hand, in mV, from the three points where f2(f1(V)) = V, each bracketed on a grid of 0.25 mV
# and found by bisection
proc by_hand {changes vector} {
    set parameters [dict merge $::defaults $changes]
    set vdd [dict get $parameters vdd]
    set roots {}
    set low [expr {-$vdd / 20}]
    set before [residual $parameters $vector $low]
    for {set step 1} {$step <= 2200} {incr step} {
        set high [expr {-$vdd / 20 + $step * $vdd / 2000}]
        set after [residual $parameters $vector $high]
        if {($before > 0) != ($after > 0)} {
            set left $low
            set right $high
            for {set round 0} {$round < 60} {incr round} {
                set middle [expr {($left + $right) / 2}]
                if {([residual $parameters $vector $middle] > 0) == ($before > 0)} {
                    set left $middle
                } else {
                    set right $middle
                }
            }
            lappend roots [expr {($left + $right) / 2}]
        }
        set low $high
        set before $after
    }
    if {[llength $roots] != 3} {
        error "the loop has [llength $roots] points of balance: $roots"
    }
    lassign $roots v0 vm v1
    dict create 0 [expr {1000 * ($v1 - $vm)}] 1 [expr {1000 * ($vm - $v0)}]
}

# Return each held-state figure that differs from the hand calculation by more than the fraction, with both values.
proc held_differences {result changes fraction} {
    set found {}
    foreach vector {{0 1} {1 0}} {
        set hand [by_hand $changes $vector]
        foreach stored {0 1} {
            set name [hebal::hold_margin::held_name {A B} Y $vector $stored]
            set printed [dict get $result figures $name]
            if {abs($printed - [dict get $hand $stored]) > $fraction * [dict get $hand $stored]} {
                lappend found $name $printed [dict get $hand $stored]
            }
        }
    }
    return $found
}

# the held-state figures equal to the least one
proc least_held {result} {
    set figures [dict get $result figures]
    dict keys [dict filter [dict remove $figures input_mv held_mv hold_mv] script {name value} {
        expr {[string match held_* $name] && $value == [dict get $figures held_mv]}
    }]
}

test hold_margin-stand-in-a {with A high the smaller margin, the held-state figures match the hand calculation} -body {
    set result [stand_in a-high {d 0.05}]
    list [held_differences $result {d 0.05} 0.02] [least_held $result] \
        [expr {[dict get [by_hand {d 0.05} {1 0}] 1] < [dict get [by_hand {d 0.05} {0 1}] 1]}] \
        [expr {[dict get $result figures hold_mv] == [dict get $result figures held_mv]}] [dict get $result notes]
} -result {{} held_a1b0_y1_mv 1 1 {}}

test hold_margin-stand-in-b {with B high the smaller margin, the other hold vector is the least} -body {
    set result [stand_in b-high {d -0.05}]
    list [held_differences $result {d -0.05} 0.02] [least_held $result] \
        [expr {[dict get [by_hand {d -0.05} {0 1}] 1] < [dict get [by_hand {d -0.05} {1 0}] 1]}]
} -result {{} held_a0b1_y1_mv 1}

test hold_margin-stand-in-under {a least margin just under 50 mV reads under 50} -body {
    set result [stand_in under {m1 0.051}]
    list [format %.1f [dict get [by_hand {m1 0.051} {0 1}] 1]] [expr {[dict get $result figures hold_mv] < 50}] \
        [held_differences $result {m1 0.051} 0.02]
} -result {48.2 1 {}}

test hold_margin-stand-in-over {a least margin just over 50 mV reads over 50} -body {
    set result [stand_in over {m1 0.054}]
    list [format %.1f [dict get [by_hand {m1 0.054} {0 1}] 1]] [expr {[dict get $result figures hold_mv] > 50}] \
        [held_differences $result {m1 0.054} 0.02]
} -result {51.3 1 {}}

test hold_margin-stand-in-cut {a loop cut by a constant f2 reports 0 mV with notes} -body {
    set result [stand_in cut {loop 0}]
    list [dict values [dict filter [dict get $result figures] key held_*]] \
        [llength [lsearch -all [dict get $result notes] "*has a single crossing*"]] \
        [llength [lsearch -all [dict get $result notes] "*is lost on entry*"]]
} -result {{0 0 0 0 0} 2 2}

test hold_margin-stand-in-open {a loop cut by g = 0 reports 0 mV with notes} -body {
    set result [stand_in open {g 0}]
    list [dict values [dict filter [dict get $result figures] key held_*]] [dict get $result figures hold_mv] \
        [llength [lsearch -all [dict get $result notes] "*carries no current*"]]
} -result {{0 0 0 0 0} 0 4}

test hold_margin-stand-in-weak {a set pull too weak to set reports 0 mV with a note} -body {
    set result [stand_in weak {set_pull 0.3u}]
    list [dict get $result figures set_a_b1_mv] [dict get $result figures hold_mv] \
        [lsearch -inline [dict get $result notes] "*does not set*"]
} -result {0 0 {note: Y does not set in the set sweep of A with B at 1 at stand-in, so its margin is 0 mV}}

test hold_margin-stand-in-renamed {a stand-in without the node Z fails with the message of ngspice} -body {
    stand_in renamed {} latch_renamed.sp
} -returnCodes error -match glob -result {ngspice failed on *: Error: no such vector xdut.z (log *)}

# the command that signoff runs

proc command {name changes netlist unset} {
    set folder [file join $::scratch command-$name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* stand-in\n.temp 25"
    dict for {parameter value} [dict merge $::defaults $changes] {
        puts $channel ".param $parameter=$value"
    }
    close $channel
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::cases $netlist] \
        SIGNOFF_VDD 0.5 SIGNOFF_TEMP 25 SIGNOFF_CORNER tt_025C_0v50]
    foreach variable $unset {
        unset ::env($variable)
    }
    set status [catch {exec [info nameofexecutable] $::bench TH22_1 >[file join $folder stdout] \
        2>[file join $folder stderr]}]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set printed {}
    foreach stream {stdout stderr} {
        set channel [open [file join $folder $stream] r]
        lappend printed [read $channel]
        close $channel
    }
    list $status {*}$printed
}

test hold_margin-command-1 {the command prints each figure once as a number, and notes without an equals sign} -body {
    lassign [command good {d 0.05} latch.sp {}] status stdout stderr
    set lines [split [string trimright $stdout \n] \n]
    set odd [lsearch -all -inline -not -regexp $lines {^(note: [^=]*|[a-z0-9_]+ = -?[0-9]+\.[0-9]{3})$}]
    set names [lmap line [lsearch -all -inline $lines {* = *}] {lindex $line 0}]
    list $status $odd [llength $names] [llength [lsort -unique $names]] [lsearch -inline $lines hold_mv*] $stderr
} -result {0 {} 11 11 {hold_mv = 143.727} {}}

test hold_margin-command-2 {a missing environment variable fails with nothing printed} -body {
    command unset {} latch.sp SIGNOFF_NETLIST
} -returnCodes ok -result {1 {} {hold_margin: SIGNOFF_NETLIST is not set
}}

test hold_margin-command-3 {a failed run fails with nothing printed} -body {
    lassign [command renamed {} latch_renamed.sp {}] status stdout stderr
    list $status $stdout [string match "hold_margin: ngspice failed on *: Error: no such vector xdut.z (log *)" [string trim $stderr]]
} -result {1 {} 1}

test hold_margin-command-4 {a netlist whose ports are in another order fails with nothing printed} -body {
    lassign [command ports {} latch_ports.sp {}] status stdout stderr
    list $status $stdout [string match "hold_margin: *latch_ports.sp gives the ports of TH22_1 as *" $stderr]
} -result {1 {} 1}

# TH22_1 against a plain DC sweep

# the schematic with the kit's device names, as signoff writes it
proc kit_netlist {path} {
    hebal::kit::netlist [file join $::root cells TH22_1 TH22_1.cdl] $path
}

# The reference is a .dc sweep without ngbehavior=hsa, which tracks the state along the sweep. It starts at a hold
# vector, so a nodeset on Z starts it in the stored 0 of the set sweep.
proc plain_sweep {folder header netlist} {
    file mkdir $folder
    close [open [file join $folder .spiceinit] w]
    set data [file join $folder sweep.data]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "set sweep of A with B at 1 by a plain DC sweep" ".include \"$header\"" \
        ".include \"$netlist\"" "v_vpwr VPWR 0 0.5" "v_vgnd VGND 0 0" "v_vpb VPB 0 0.5" "v_vnb VNB 0 0" "v_a A 0 0" \
        "v_b B 0 0.5" "xdut A B Y VPWR VGND VPB VNB TH22_1" ".nodeset v(xdut.z)=0.5" ".dc v_a 0 0.5 0.0005" \
        ".control" "set num_threads=1" "run" "set wr_singlescale" "set wr_vecnames" "wrdata $data v(y)" \
        "let points = length(v(y))" "print points" ".endc" ".end"] \n]
    close $channel
    set status [catch {exec sh -c {cd "$1" && ngspice -b deck.sp >deck.log 2>&1} sh $folder}]
    set channel [open [file join $folder deck.log] r]
    set log [read $channel]
    close $channel
    set problems [hebal::ngspice::check $log $status points]
    if {[llength $problems]} {
        error "the plain DC sweep failed: [lindex $problems 0]"
    }
    set curve [hebal::hold_margin::read_data $data {v-sweep v(y)} [hebal::hold_margin::count $log points]]
    lrange [hebal::hold_margin::unity_gain [dict get $curve v-sweep] [dict get $curve v(y)] 0.5 0.5] 1 2
}

test hold_margin-kit-1 {VIL and VOL of TH22_1 at tt and 0.5 V match a plain DC sweep within 2 mV} -body {
    set folder [file join $scratch kit]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    kit_header $header tt 25 0.5
    kit_netlist $netlist
    set result [hebal::hold_margin::measure TH22_1 $header $netlist 0.5 tt_025C_0v50 [file join $folder bench]]
    lassign [dict get $result unity set_a_b1_mv] vil vol
    lassign [plain_sweep [file join $folder plain] $header $netlist] plain_vil plain_vol
    set found {}
    if {abs($vil - $plain_vil) > 0.002 || abs($vol - $plain_vol) > 0.002} {
        set found [rounded [list $vil $plain_vil $vol $plain_vol]]
    }
    list $found [expr {$vil > 0.1}]
} -result {{} 1}

test hold_margin-kit-2 {at tt and -40 C, ramps ten times longer move no input margin of TH22_1 by 0.5 mV} -body {
    set folder [file join $scratch kit-cold]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    kit_header $header tt -40 0.5
    kit_netlist $netlist
    set bench [dict get [hebal::hold_margin::measure TH22_1 $header $netlist 0.5 tt [file join $folder bench]] figures]
    set ramp $hebal::hold_margin::ramp
    set settle $hebal::hold_margin::settle
    set hebal::hold_margin::ramp [expr {10 * $ramp}]
    set hebal::hold_margin::settle [expr {10 * $settle}]
    set slow [dict get [hebal::hold_margin::measure TH22_1 $header $netlist 0.5 tt [file join $folder slow]] figures]
    set found {}
    foreach name {set_a_b1_mv set_b_a1_mv reset_a_b0_mv reset_b_a0_mv} {
        if {abs([dict get $bench $name] - [dict get $slow $name]) > 0.5} {
            lappend found $name [rounded [list [dict get $bench $name] [dict get $slow $name]] %.3f]
        }
    }
    set found
} -cleanup {
    set hebal::hold_margin::ramp $ramp
    set hebal::hold_margin::settle $settle
} -result {}

# This is the behaviour of ngspice that rules out a DC sweep for the input sweeps. If it stops, the test fails, and
# the input sweeps could return to DC.
test hold_margin-kit-3 {with ngbehavior=hsa a DC sweep of B at A = 0 loses the stored 0 of TH22_1, which a transient keeps} -body {
    set folder [file join $scratch kit-dc]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    kit_header $header tt 25 0.5
    kit_netlist $netlist
    set deck [join [list "B rising at A = 0 by a DC sweep and by a transient" ".include \"$header\"" \
        ".include \"$netlist\"" "v_vpwr VPWR 0 0.5" "v_vgnd VGND 0 0" "v_vpb VPB 0 0.5" "v_vnb VNB 0 0" "v_a A 0 0" \
        "v_b B 0 pwl 0 0 1u 0.5" "xdut A B Y VPWR VGND VPB VNB TH22_1" ".control" "dc v_b 0 0.5 0.0005" \
        "let dc_mv = 1000*vecmax(v(y))" "print dc_mv" "tran 1n 1u" "let tran_mv = 1000*vecmax(v(y))" "print tran_mv" \
        ".endc" ".end"] \n]
    set values [hebal::ngspice::values [hebal::ngspice::run $deck [file join $folder run] {dc_mv tran_mv}]]
    list [expr {[figure $values dc_mv] > 250}] [expr {[figure $values tran_mv] < 1}]
} -result {1 1}

# settling after each move
proc rest {change} {
    # one move of A at 1 s, ramp 2 s and rest 1 s, so its rest ends at 4 s
    set times {0 1 2 3 3.5 3.75 4 4.5}
    set ys [list 0 0 0.2 0.5 0.5 0.5 [expr {0.5 + $change}] 0.5]
    hebal::hold_margin::unsettled $times $ys {{A 0 1 1.0}} 0.5
}

test hold_margin-settle-1 {a change just under vdd/1000 over the second half of the rest is settled} -body {
    rest 0.00049
} -result {}

test hold_margin-settle-2 {a change just over vdd/1000 is not settled and names the move} -body {
    rest 0.00051
} -result {A 1 4.0}

test hold_margin-settle-3 {a transient that ends before the rest fails} -body {
    hebal::hold_margin::unsettled {0 1 2 3} {0 0 0.2 0.5} {{A 0 1 1.0}} 0.5
} -returnCodes error -result {the transient ends before the rest after A moves to 1}

file delete -force $scratch
cleanupTests
