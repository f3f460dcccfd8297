package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]
set cases [file join $root tests cases char]
set scratch [scratch_folder char]
file mkdir $scratch

proc inverter {name} {
    dict create inputs {A} outputs {Y} supplies {VPWR VGND VPB VNB} function {Y {!A}} arcs {A {rise 1 fall 1}}
}

proc th22 {{arcs {A {rise B fall !B} B {rise A fall !A}}}} {
    dict create inputs {A B} outputs {Y} supplies {VPWR VGND VPB VNB} internal Z \
        statetable {{1 1} 1 {0 0} 0 {1 0} hold {0 1} hold} arcs $arcs
}

# One point of the 0.5 V corner for a cell of ideal elements, simulated by the characteriser's own deck.
proc ideal {cell netlist edge {slew 30} {load 4} {vdd 0.5}} {
    set description [inverter $cell]
    set arcs [hebal::arcs::declared $description]
    set output [expr {$edge eq "rise" ? "fall" : "rise"}]
    set points [list [dict create name p0 kind switch side {} slew $slew load $load output $output charge 1]]
    set deck [hebal::char::deck $cell $description $arcs A $edge tt_025C_0v50 $points \
        [file join $::cases no_models.sp] [file join $::cases $netlist]]
    set log [hebal::ngspice::run $deck [file join $::scratch $cell-$edge] [hebal::char::figures $points]]
    lindex [hebal::char::results $log $points $vdd] 0
}

proc rounded {value {format %.3f}} {
    format $format $value
}

# arcs
test char-arcs-inv {INV_1's arc falls and rises at every side state, and is negative} -body {
    set arcs [hebal::arcs::declared [hebal::verilog::read_cell [file join $root cells INV_1 cell.tcl]]]
    dict get $arcs A
} -result {rise {{}} fall {{}} hold_rise {} hold_fall {} sense negative_unate when_rise {} when_fall {}}

test char-arcs-th22 {TH22_1's A sets Y when B is high, resets it when B is low, and holds otherwise} -body {
    set arcs [hebal::arcs::declared [th22]]
    dict get $arcs A
} -result {rise 1 fall 0 hold_rise 0 hold_fall 1 sense positive_unate when_rise B when_fall !B}

test char-arcs-th34w2 {the A arc of TH34W2_1 rises at six side states and falls at one} -body {
    set arcs [hebal::arcs::declared [hebal::verilog::read_cell [file join $root cells TH34W2_1 cell.tcl]]]
    list [llength [dict get $arcs A rise]] [dict get $arcs A fall] [dict get $arcs B rise]
} -result {6 {{0 0 0}} {{0 1 1} {1 0 0}}}

test char-arcs-every-cell {every logic cell's declared arcs agree with its logic} -body {
    lmap cell [makefile_list LOGIC_CELLS] {
        dict size [hebal::arcs::declared [hebal::verilog::read_cell [file join $root cells $cell cell.tcl]]]
    }
} -result {1 2 3 4 2 3 0 0 1 1 2 3 4}

test char-arcs-missing {an input without a declared arc fails} -body {
    hebal::arcs::declared [th22 {A {rise B fall !B}}]
} -returnCodes error -result {input B has no declared arc}

test char-arcs-none {a cell description without arcs fails} -body {
    hebal::arcs::declared [dict remove [th22] arcs]
} -returnCodes error -result {the cell description declares no arcs}

test char-arcs-wide {a condition that allows a side state where the output holds fails} -body {
    hebal::arcs::declared [th22 {A {rise 1 fall !B} B {rise A fall !A}}]
} -returnCodes error -result {the rise condition '1' of A allows side states {0 1} of B, and the cell's logic moves the output at {1}}

test char-arcs-narrow {a condition that leaves out a side state where the output moves fails} -body {
    set cell [hebal::verilog::read_cell [file join $root cells TH23_1 cell.tcl]]
    dict set cell arcs A {rise B&!C fall !B&!C}
    hebal::arcs::declared $cell
} -returnCodes error -result {the rise condition 'B&!C' of A allows side states {10} of BC, and the cell's logic moves the output at {01 10}}

test char-arcs-edge {a condition given for one edge only fails} -body {
    hebal::arcs::declared [th22 {A {rise B} B {rise A fall !A}}]
} -returnCodes error -result {the arc of A needs a condition for rise and for fall}

test char-arcs-unknown {an arc of a pin that is no input fails} -body {
    hebal::arcs::declared [th22 {A {rise B fall !B} B {rise A fall !A} C {rise 1 fall 1}}]
} -returnCodes error -result {arcs name C, which is no input}

test char-arcs-xor {an exclusive or in a condition fails} -body {
    hebal::arcs::declared [th22 {A {rise B^0 fall !B} B {rise A fall !A}}]
} -returnCodes error -result {the rise condition of A: 'B^0' holds an exclusive or}

test char-arcs-unate {an input that moves the output both ways fails} -body {
    hebal::arcs::declared [dict create inputs {A B} outputs {Y} supplies {} function {Y {A&!B|!A&B}} \
        arcs {A {rise 1 fall 1} B {rise 1 fall 1}}]
} -returnCodes error -result {input A is not unate: it moves the output both ways}

# measures of one point
test char-crossing-fall {a cell 7 ns late gives a delay of 7 ns and the ramp's slew on a falling output} -body {
    set result [ideal DELAY_LINE delay_line.spice rise]
    list [rounded [dict get $result delay]] [rounded [dict get $result transition]]
} -result {7.000 30.000}

test char-crossing-rise {the same cell gives the same delay and slew on a rising output} -body {
    set result [ideal DELAY_LINE delay_line.spice fall 12]
    list [rounded [dict get $result delay]] [rounded [dict get $result transition]]
} -result {7.000 12.000}

# The supplies charge the load and the 10 fF node, and lose 50 nA through 10 Mohm, so the internal energy
# of a rising output is 10 fF times 0.5 V squared, 2.5 fJ, and that of a falling output is zero. The
# switches' 1 Mohm keeps each charge several steps long, so that the integral of the current is exact.
test char-energy-rise {the internal energy of a rising output is the charge of the inner node alone} -body {
    set result [ideal SWITCHED switched.spice fall 30 16]
    rounded [dict get $result energy] %.2f
} -result 2.50

test char-energy-fall {a falling output draws no internal energy beyond leakage} -body {
    set result [ideal SWITCHED switched.spice rise 30 16]
    expr {abs([dict get $result energy]) < 0.01}
} -result 1

test char-capacitance-ideal {an input that drives only ideal elements takes no charge} -body {
    set result [ideal SWITCHED switched.spice rise]
    expr {abs([dict get $result capacitance]) < 1e-3}
} -result 1

test char-unsettled {an output that stops short of its rail fails} -body {
    ideal HALF_SWING half_swing.spice fall
} -returnCodes error -result {point p0: the output rose only to 0.45 V of 0.5 V within the limit}

test char-failed-measure {an output that never moves fails its measure} -body {
    ideal STUCK stuck.spice fall
} -returnCodes error -match glob -result {ngspice failed on *}

# results of a log
set point [dict create name p0 kind switch side {} slew 30 load 4 output fall charge 0]

test char-log-missing {a log without a figure of a point fails} -body {
    hebal::char::results "tp0 = 1e-7\nyp0 = 0\ndp0 = 1e-8\n" [list $point] 0.5
} -returnCodes error -result {the log prints no sp0}

test char-log-garbled {a figure printed as no number fails} -body {
    hebal::char::results "tp0 = 1e-7\nyp0 = 0\ndp0 = nan\nsp0 = 1e-8\n" [list $point] 0.5
} -returnCodes error -result {dp0 is printed as 'nan', not as a number}

test char-log-twice {a figure printed twice fails} -body {
    hebal::char::results "tp0 = 1e-7\ntp0 = 2e-7\nyp0 = 0\n" [list $point] 0.5
} -returnCodes error -result {the log prints tp0 2 times}

test char-log-slew {a slew of zero fails} -body {
    hebal::char::results "tp0 = 1e-7\nyp0 = 0\ndp0 = 1e-8\nsp0 = 0\nqp0 = 0\nbp0 = 0\nip0 = 0\njp0 = 0\n" [list $point] 0.5
} -returnCodes error -result {point p0: the slew 0 s is not positive}

test char-log-held {a held output that moves fails} -body {
    set held [dict create name p0 kind hold side {0} held 0 slew 30 load 4 output none charge 1]
    hebal::char::results "tp0 = 1e-7\nyp0 = 0.06\ncp0 = 1e-16\n" [list $held] 0.5
} -returnCodes error -result {point p0: the output did not hold at 0 V: it ends at 0.06 V}

# bands of a settled and a held output
proc settled_log {level {output rise}} {
    set point [dict create name p0 kind switch side {} slew 30 load 4 output $output charge 0]
    set log "tp0 = 1e-7\nyp0 = $level\ndp0 = 1e-8\nsp0 = 2e-8\nqp0 = -1e-14\nbp0 = -1e-16\nip0 = -1e-12\njp0 = 0\n"
    hebal::char::results $log [list $point] 0.5
}

test char-settled-rise {a rising output at 99.5 % of VDD has settled} -body {
    dict get [lindex [settled_log 0.4975] 0] delay
} -result 10.0

test char-settled-rise-short {a rising output just under 99.5 % of VDD fails} -body {
    settled_log 0.4974
} -returnCodes error -result {point p0: the output rose only to 0.4974 V of 0.5 V within the limit}

test char-settled-fall {a falling output at 0.5 % of VDD has settled} -body {
    dict get [lindex [settled_log 0.0025 fall] 0] transition
} -result 20.0

test char-settled-fall-short {a falling output just over 0.5 % of VDD fails} -body {
    settled_log 0.0026 fall
} -returnCodes error -result {point p0: the output fell only to 0.0026 V within the limit}

# 0.5 V times 10.1 fC from the supplies, less 1 pA over 100 ns and less the 4 fF load charged to 0.4975 V
test char-energy-arithmetic {the internal energy takes off the starting leakage and the load's charge} -body {
    format %.5f [dict get [lindex [settled_log 0.4975] 0] energy]
} -result 4.05495

proc held_log {level} {
    set point [dict create name p0 kind hold side {0} held 0 slew 30 load 4 output none charge 1]
    hebal::char::results "tp0 = 1e-7\nyp0 = $level\ncp0 = -1.5e-15\n" [list $point] 0.5
}

test char-held-band {a held output 10 % of VDD from its rail still holds, and gives its charge over swing} -body {
    dict get [lindex [held_log 0.05] 0] capacitance
} -result 3.0

test char-held-band-past {a held output just past 10 % of VDD from its rail fails} -body {
    held_log 0.0501
} -returnCodes error -result {point p0: the output did not hold at 0 V: it ends at 0.0501 V}

test char-leakage-band-past {a leakage state whose output leaves its stored value by just over 10 % of VDD fails} -body {
    set states [hebal::char::states [th22]]
    set log "finished = 1\n"
    set index 0
    foreach state $states {
        set level [expr {[dict get $state stored] ? 0.5 : 0}]
        if {$index == 2} {
            set level 0.4499
        }
        append log "l$index = 2e-12\no$index = $level\n"
        incr index
    }
    hebal::char::leakages $log $states 0.5
} -returnCodes error -result {state !A&B&Y: the output ends at 0.4499 V, not at 0.5 V}

# memory of a session
test char-memory {the largest size of a session is read from rusage} -body {
    hebal::char::memory "Total DRAM available = 24103.855 MB.\nMaximum ngspice program size =   73.125 MB.\n"
} -result 73.125

test char-memory-missing {a log without the size of the session fails} -body {
    hebal::char::memory "Current ngspice program size =   10.629 MB.\n"
} -returnCodes error -result {the log gives no maximum program size}

test char-largest-first {the largest session is taken when it comes first} -body {
    hebal::char::largest {tt_025C_0v50/INV_1/A_rise 73.5 tt_025C_0v50/INV_1/A_fall 61.25}
} -result {tt_025C_0v50/INV_1/A_rise 73.5}

test char-largest-second {the largest session is taken when it comes second} -body {
    hebal::char::largest {tt_025C_0v50/INV_1/A_fall 61.25 tt_025C_0v50/INV_1/A_rise 73.5}
} -result {tt_025C_0v50/INV_1/A_rise 73.5}

test char-largest-none {no session fails} -body {
    hebal::char::largest {}
} -returnCodes error -result {no list of session names and sizes: ''}

test char-largest-unpaired {a session without a size fails} -body {
    hebal::char::largest {tt_025C_0v50/INV_1/A_rise 73.5 tt_025C_0v50/INV_1/A_fall}
} -returnCodes error -result {no list of session names and sizes: 'tt_025C_0v50/INV_1/A_rise 73.5 tt_025C_0v50/INV_1/A_fall'}

test char-largest-garbled {a size that is no number fails} -body {
    hebal::char::largest {tt_025C_0v50/INV_1/A_rise 73.5 tt_025C_0v50/INV_1/A_fall MB}
} -returnCodes error -result {tt_025C_0v50/INV_1/A_fall: the size 'MB' is not a number}

# slowest side state
proc point_result {side slew load delay transition energy} {
    dict create kind switch side $side slew $slew load $load delay $delay transition $transition energy $energy
}

test char-slowest-first {the slowest side state is taken with its own transition and energy, when it comes first} -body {
    hebal::char::slowest [list [point_result 1 2 4 9.0 3.0 1.5] [point_result 0 2 4 8.0 5.0 2.5] \
        [point_result 1 2 8 6.0 3.5 0.5] [point_result 0 2 8 7.0 4.5 0.7]] 2 {4 8}
} -result {delay {{9.0 7.0}} transition {{3.0 4.5}} energy {{1.5 0.7}}}

test char-slowest-second {the slowest side state is taken when it comes second} -body {
    hebal::char::slowest [list [point_result 0 2 4 8.0 5.0 2.5] [point_result 1 2 4 9.0 3.0 1.5] \
        [point_result 0 2 8 7.0 4.5 0.7] [point_result 1 2 8 6.0 3.5 0.5]] 2 {4 8}
} -result {delay {{9.0 7.0}} transition {{3.0 4.5}} energy {{1.5 0.7}}}

test char-slowest-missing {a grid point without a simulated side state fails} -body {
    hebal::char::slowest [list [point_result 0 2 4 8.0 5.0 2.5]] {2 5} 4
} -returnCodes error -result {no side state was simulated at slew 5 ns and load 4 fF}

# pin capacitance
proc charges {switch_rise switch_fall hold_rise hold_fall} {
    set sessions {}
    foreach {edge kind value} [list rise switch $switch_rise fall switch $switch_fall rise hold $hold_rise \
            fall hold $hold_fall] {
        dict lappend sessions $edge [dict create kind $kind capacitance $value]
    }
    return $sessions
}

test char-capacitance-mean {the tabulated capacitance is the geometric mean of switching and holding} -body {
    set figures [hebal::char::capacitance [charges 4.0 4.0 1.0 1.0]]
    list [dict get $figures capacitance] [dict get $figures switching] [dict get $figures holding]
} -result {2.0 4.0 1.0}

test char-capacitance-miss {a spread just over 1.35 squared is a miss, in both orders} -body {
    list [dict get [hebal::char::capacitance [charges 1.83 1.83 1.0 1.0]] miss] \
        [dict get [hebal::char::capacitance [charges 1.0 1.0 1.83 1.83]] miss]
} -result {1 1}

test char-capacitance-met {a spread just under 1.35 squared is no miss, in both orders} -body {
    list [dict get [hebal::char::capacitance [charges 1.82 1.82 1.0 1.0]] miss] \
        [dict get [hebal::char::capacitance [charges 1.0 1.0 1.82 1.82]] miss]
} -result {0 0}

test char-capacitance-no-switch {an edge with no switching side state fails} -body {
    hebal::char::capacitance [dict create rise [list [dict create kind hold capacitance 1.0]] fall {}]
} -returnCodes error -result {no switching side state gives the input charge of the rise edge}

# leakage
test char-states-th22 {TH22_1 has a leakage state for each deciding vector and two for each holding one} -body {
    lmap state [hebal::char::states [th22]] {dict get $state when}
} -result {!A&!B !A&B&!Y !A&B&Y A&!B&!Y A&!B&Y A&B}

# 0.5 V over 10 Mohm is 25 nW, and the switches' off resistance and gmin add under 0.01 %.
test char-leakage-resistor {the leakage of a cell is the power from all its sources} -body {
    set description [inverter SWITCHED]
    set states [hebal::char::states $description]
    set deck [hebal::char::leakage_deck SWITCHED $description tt_025C_0v50 $states \
        [file join $cases no_models.sp] [file join $cases switched.spice]]
    set log [hebal::ngspice::run $deck [file join $scratch leakage] [hebal::char::leakage_figures $states]]
    lmap state [hebal::char::leakages $log $states 0.5] {format %.5g [expr {[dict get $state leakage] / 1e3}]}
} -result {25 25}

# Liberty
proc grid_cell {{rise {{1.5 2.5} {3.5 4.5}}}} {
    set rows {{1 2} {3 4}}
    dict create name X area 1.5 output Y supplies {VPWR VGND VPB VNB} function !A \
        inputs {A {capacitance 2.0 rise 2.1 fall 1.9 switching 2.0}} \
        timing [list [dict create related A sense negative_unate when "" edges [dict create \
            rise [dict create delay $rise transition {{0.1 0.2} {0.3 0.4}} energy $rows] \
            fall [dict create delay {{5 6} {7 8}} transition {{0.5 0.6} {0.7 0.8}} energy $rows]]]] \
        leakage [list [dict create when A value 1.25] [dict create when !A value 2.5]] cell_leakage 1.875
}

proc grid_library {path {cell ""}} {
    if {$cell eq ""} {
        set cell [grid_cell]
    }
    set channel [open $path w]
    puts $channel [hebal::liberty::library grid {process tt vdd 0.5 temp 25 slews {2 30} loads {1 8}} [list $cell]]
    close $channel
    return $path
}

proc cell_group {library name} {
    foreach group [hebal::liberty::groups [lindex $library 1] cell] {
        if {[lindex $group 0 0] eq $name} {
            return [lindex $group 1]
        }
    }
    error "no cell $name"
}

test char-liberty-table {a table written from a known grid reads back with its index values} -body {
    set library [hebal::liberty::load [grid_library [file join $scratch grid.lib]]]
    set pin [lindex [hebal::liberty::groups [cell_group $library X] pin] end]
    set timing [lindex [hebal::liberty::groups [lindex $pin 1] timing] 0]
    set table [lindex [hebal::liberty::groups [lindex $timing 1] cell_rise] 0]
    hebal::liberty::read_table [lindex $library 1] $table
} -result {index_1 {2 30} index_2 {1 8} values {{1.5 2.5} {3.5 4.5}}}

test char-liberty-attributes {the area and leakage written read back} -body {
    set group [cell_group [hebal::liberty::load [grid_library [file join $scratch grid.lib]]] X]
    list [hebal::liberty::attribute $group area] [hebal::liberty::attribute $group cell_leakage_power] \
        [lmap leakage [hebal::liberty::groups $group leakage_power] {hebal::liberty::attribute [lindex $leakage 1] when}]
} -result {1.5 1.875 {A !A}}

test char-liberty-short-row {a table with a short row is not written} -body {
    grid_library [file join $scratch short.lib] [grid_cell {{1.5} {3.5 4.5}}]
} -returnCodes error -result {cell_rise has a row of 1 values, not 2}

test char-liberty-nan {a figure that is no number is not written} -body {
    set cell [grid_cell]
    dict set cell cell_leakage NaN
    grid_library [file join $scratch nan.lib] $cell
} -returnCodes error -result {'NaN' is not a finite number}

test char-liberty-garbled {a Liberty with an attribute that has no ';' fails} -body {
    hebal::liberty::parse "library (x) \{\n  time_unit : \"1ns\"\n\}\n"
} -returnCodes error -result {Liberty attribute time_unit has no ';'}

test char-liberty-unclosed {a Liberty group that is never closed fails} -body {
    hebal::liberty::parse "library (x) \{\n  cell (y) \{\n    area : 1;\n\}\n"
} -returnCodes error -result "Liberty group library has no '\}'"

test char-liberty-quote {a Liberty with an unmatched quote fails} -body {
    hebal::liberty::parse "library (x) \{\n  time_unit : \"1ns;\n\}\n"
} -returnCodes error -match glob -result {Liberty does not parse near *}

test char-liberty-missing {a missing Liberty fails} -body {
    hebal::liberty::load [file join $scratch absent.lib]
} -returnCodes error -match glob -result {no Liberty at *absent.lib}

# assembly of a cell
# PAIR, a two-input cell of tests/cases/char/, is planned by the characteriser, and its logs are written here with
# charges over swing in fF and energies in fJ that differ by input and by output edge, and leakages in pW that
# differ by state.
set pair {A {switching 1.6 holding 0.9 rise 2.5 fall 0.75} B {switching 2.5 holding 1.6 rise 3.5 fall 1.25}}
set pair_leakages {1.5 2.5 3.5 8.5}

# plan reads the cell and its netlist under the characteriser's root, so the root points at a scratch tree for the call.
proc pair_sessions {} {
    set tree [file join $::scratch pair]
    file mkdir [file join $tree cells PAIR] [file join $tree build extracted]
    file copy -force [file join $::cases pair.tcl] [file join $tree cells PAIR cell.tcl]
    file copy -force [file join $::cases pair.spice] [file join $tree build extracted PAIR.spice]
    set root $::hebal::char::root
    set ::hebal::char::root $tree
    try {
        hebal::char::plan PAIR tt_025C_0v50 [file join $tree runs]
    } finally {
        set ::hebal::char::root $root
    }
}

# A session's log as ngspice prints it. The supplies give each switching point the energy of its output edge and
# the charge of its load, and the points that take the input charge give the switching or the holding charge.
proc pair_log {session vdd} {
    set figures [dict get $::pair [dict get $session pin]]
    set log ""
    foreach point [dict get $session points] {
        set k [dict get $point name]
        if {[dict get $point kind] eq "switch"} {
            set output [dict get $point output]
            set level [expr {$output eq "rise" ? $vdd : 0}]
            set drawn [expr {([dict get $figures $output] / $vdd + [dict get $point load] * $level) * 1e-15}]
            append log "t$k = 1e-07\ny$k = $level\nd$k = 1e-08\ns$k = 2e-08\nq$k = [expr {-$drawn}]\nb$k = 0\n" \
                "i$k = 0\nj$k = 0\n"
            set charge [dict get $figures switching]
        } else {
            append log "t$k = 1e-07\ny$k = [expr {[dict get $point held] ? $vdd : 0}]\n"
            set charge [dict get $figures holding]
        }
        if {[dict get $point charge]} {
            append log "c$k = [expr {-$charge * $vdd * 1e-15}]\n"
        }
    }
    return $log
}

# the 0.5 V library of PAIR, assembled from its logs, written and read back
proc pair_library {} {
    set description [hebal::verilog::read_cell [file join $::cases pair.tcl]]
    set pins {}
    foreach session [pair_sessions] {
        if {[dict get $session kind] eq "leakage"} {
            set log ""
            set index 0
            foreach state [dict get $session states] leakage $::pair_leakages {
                append log "l$index = [expr {$leakage * 1e-12}]\no$index = [expr {[dict get $state stored] ? 0.5 : 0}]\n"
                incr index
            }
            set states [hebal::char::leakages $log [dict get $session states] 0.5]
        } else {
            dict set pins [dict get $session pin] [dict get $session edge] \
                [hebal::char::results [pair_log $session 0.5] [dict get $session points] 0.5]
        }
    }
    set cell [hebal::char::cell PAIR $description [hebal::arcs::declared $description] 1.5 tt_025C_0v50 $pins $states]
    set path [file join $::scratch pair.lib]
    set channel [open $path w]
    puts $channel [hebal::liberty::library pair [hebal::char::corner tt_025C_0v50] [list $cell]]
    close $channel
    hebal::liberty::load $path
}

test char-assembly-plan {PAIR is planned as a session for each edge of each input and one for its four leakage states} -body {
    lmap session [pair_sessions] {
        set items [expr {[dict get $session kind] eq "leakage" ? "states" : "points"}]
        list [file tail [dict get $session folder]] [llength [dict get $session $items]]
    }
} -result {{A_rise 50} {A_fall 50} {B_rise 50} {B_fall 50} {leakage 4}}

test char-assembly-points {a rising A of PAIR takes its input charge at 30 ns and 4 fF with B high, where Y falls, and with B low, where Y holds} -body {
    set description [hebal::verilog::read_cell [file join $cases pair.tcl]]
    set points [hebal::char::points $description [hebal::arcs::declared $description] A rise tt_025C_0v50]
    lmap point $points {
        if {![dict get $point charge]} {
            continue
        }
        dict remove $point name
    }
} -result {{kind switch side 1 slew 30 load 4 output fall charge 1} {kind hold side 0 held 1 slew 30 load 4 output none charge 1}}

# the geometric means of 1.6 fF and 0.9 fF, and of 2.5 fF and 1.6 fF
test char-assembly-capacitance {each input of PAIR takes the capacitance of its own sessions} -body {
    lmap pin [lrange [hebal::liberty::groups [cell_group [pair_library] PAIR] pin] 0 1] {
        list [lindex $pin 0 0] [hebal::liberty::attribute [lindex $pin 1] capacitance]
    }
} -result {{A 1.2} {B 2}}

# (1.5 + 2.5 + 3.5 + 8.5) / 4 pW
test char-assembly-leakage {the cell leakage of PAIR is the mean of its states} -body {
    hebal::liberty::attribute [cell_group [pair_library] PAIR] cell_leakage_power
} -result 4

test char-assembly-energy {each energy of PAIR is written as the power of its own output edge} -body {
    set library [pair_library]
    set output [lindex [hebal::liberty::groups [cell_group $library PAIR] pin] end 1]
    lmap group [hebal::liberty::groups $output internal_power] {
        set powers [list [hebal::liberty::attribute [lindex $group 1] related_pin]]
        foreach edge {rise fall} {
            set table [lindex [hebal::liberty::groups [lindex $group 1] ${edge}_power] 0]
            lappend powers $edge [lsort -unique -real [concat {*}[dict get \
                [hebal::liberty::read_table [lindex $library 1] $table] values]]]
        }
        set powers
    }
} -result {{A rise 2.5 fall 0.75} {B rise 3.5 fall 1.25}}

# tie cells
# A tree of the tie cells of tests/cases/char/, each from the description named, with its netlist and LEF.
proc tie_tree {name cells} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir [file join $tree build extracted] [file join $tree build lef]
    foreach {cell description} $cells {
        set lower [string tolower $cell]
        file mkdir [file join $tree cells $cell]
        file copy [file join $::cases $description] [file join $tree cells $cell cell.tcl]
        file copy [file join $::cases $lower.spice] [file join $tree build extracted $cell.spice]
        file copy [file join $::cases $lower.lef] [file join $tree build lef $cell.lef]
    }
    return $tree
}

# plan and characterise read the cells under the characteriser's root, so the root points at the tree for the call.
proc in_tree {tree script} {
    set root $::hebal::char::root
    set ::hebal::char::root $tree
    try {
        uplevel 1 $script
    } finally {
        set ::hebal::char::root $root
    }
}

# TIEHI and TIELO characterised at 0.5 V by ngspice through the kit's header, once for the tests that read the library.
proc tie_library {} {
    if {![info exists ::tie_library]} {
        set tree [tie_tree tie {TIEHI tiehi.tcl TIELO tielo.tcl}]
        in_tree $tree {
            hebal::char::characterise {TIEHI TIELO} tt_025C_0v50 [file join $tree runs] [file join $tree lib] 1
        }
        set ::tie_library [hebal::liberty::load [file join $tree lib hebal_tt_025C_0v50.lib]]
    }
    return $::tie_library
}

test char-tie-arcs {a tie cell has no arcs and drives its level at its one vector} -body {
    set description [hebal::verilog::read_cell [file join $cases tiehi.tcl]]
    list [hebal::arcs::declared $description] [hebal::arcs::table $description]
} -result {{} {{} 1}}

test char-tie-states {a tie cell has one leakage state, with no condition} -body {
    hebal::char::states [hebal::verilog::read_cell [file join $cases tielo.tcl]]
} -result {{vector {} stored 0 when {}}}

test char-tie-plan {a tie cell is planned as one leakage session of one state} -body {
    set tree [tie_tree plan {TIEHI tiehi.tcl}]
    in_tree $tree {
        lmap session [hebal::char::plan TIEHI tt_025C_0v50 [file join $tree runs]] {
            list [dict get $session kind] [file tail [dict get $session folder]] [llength [dict get $session states]]
        }
    }
} -result {{leakage leakage 1}}

test char-tie-level {a cell without inputs whose function is not 0 or 1 fails} -body {
    hebal::arcs::declared [hebal::verilog::read_cell [file join $cases tie_level.tcl]]
} -returnCodes error -result {the function of HI is '2', and a cell without inputs drives 0 or 1}

test char-tie-input {a cell without inputs whose function names an input fails} -body {
    set description [hebal::verilog::read_cell [file join $cases tiehi.tcl]]
    dict set description function {HI A}
    hebal::arcs::declared $description
} -returnCodes error -result {the function of HI is 'A', and a cell without inputs drives 0 or 1}

test char-tie-output {a function of a pin that is not the cell's output fails} -body {
    set description [hebal::verilog::read_cell [file join $cases tiehi.tcl]]
    dict set description function {LO 1}
    hebal::arcs::declared $description
} -returnCodes error -result {the function drives LO, and the cell's outputs are {HI}}

test char-tie-arc {an arc declared on a cell without inputs fails} -body {
    set description [hebal::verilog::read_cell [file join $cases tiehi.tcl]]
    dict set description arcs {HI {rise 1 fall 1}}
    hebal::arcs::declared $description
} -returnCodes error -result {arcs name HI, which is no input}

test char-tie-plan-garbled {a tie cell with a function of 2 is not planned} -body {
    set tree [tie_tree garbled {TIEHI tie_level.tcl}]
    in_tree $tree {
        hebal::char::plan TIEHI tt_025C_0v50 [file join $tree runs]
    }
} -returnCodes error -result {TIEHI: the function of HI is '2', and a cell without inputs drives 0 or 1}

test char-tie-unheld {a tie-high cell whose output ends at 0 V fails its leakage} -body {
    set states [hebal::char::states [hebal::verilog::read_cell [file join $cases tiehi.tcl]]]
    hebal::char::leakages "finished = 1\nl0 = 2.5e-08\no0 = 0\n" $states 0.5
} -returnCodes error -result {the one state: the output ends at 0 V, not at 0.5 V}

test char-tie-pins {each tie cell has its output pin alone, with its level as function, and neither timing nor power} -body {
    set library [tie_library]
    lmap name {TIEHI TIELO} {
        set pins [hebal::liberty::groups [cell_group $library $name] pin]
        set found [list $name [llength $pins]]
        foreach pin $pins {
            set statements [lindex $pin 1]
            lappend found [lindex $pin 0 0] [hebal::liberty::attribute $statements direction] \
                [hebal::liberty::attribute $statements function] \
                [llength [hebal::liberty::groups $statements timing]] \
                [llength [hebal::liberty::groups $statements internal_power]]
        }
        set found
    }
} -result {{TIEHI 1 HI output 1 0 0} {TIELO 1 LO output 0 0 0}}

test char-tie-area {each tie cell takes the area of its own LEF} -body {
    set library [tie_library]
    lmap name {TIEHI TIELO} {hebal::liberty::attribute [cell_group $library $name] area}
} -result {4.7952 6.3936}

# 0.5 V squared over 10 Mohm is 25 nW and over 20 Mohm 12.5 nW. A run of this test printed both exactly to seven
# digits, so the 10 kohm to the output and gmin do not show in the five compared.
test char-tie-leakage {each tie cell has one leakage group without a condition, from its own netlist, and a cell leakage equal to it} -body {
    set library [tie_library]
    lmap name {TIEHI TIELO} {
        set cell [cell_group $library $name]
        set groups [hebal::liberty::groups $cell leakage_power]
        set value [hebal::liberty::attribute [lindex $groups 0 1] value]
        list [llength $groups] [catch {hebal::liberty::attribute [lindex $groups 0 1] when}] \
            [format %.5g [expr {$value / 1e3}]] [expr {[hebal::liberty::attribute $cell cell_leakage_power] == $value}]
    }
} -result {{1 1 25 1} {1 1 12.5 1}}

# Verilog delays
test char-specify-entry {each specify delay is the entry of its table at the specify point, which the comment names} -body {
    set path [file join $scratch specify.lib]
    set channel [open $path w]
    puts $channel [hebal::liberty::library hebal_tt_025C_0v50 [hebal::char::corner tt_025C_0v50] \
        [list [dict merge [grid_cell] [dict create name INV_1 timing [list [dict create related A \
            sense negative_unate when "" edges [dict create \
                rise [dict create delay [lrepeat 7 {1 2 3 4 55 6 7}] transition [lrepeat 7 [lrepeat 7 1]] \
                    energy [lrepeat 7 [lrepeat 7 1]]] \
                fall [dict create delay [lrepeat 7 {1 2 3 4 44 6 7}] transition [lrepeat 7 [lrepeat 7 1]] \
                    energy [lrepeat 7 [lrepeat 7 1]]]]]]]]]]
    close $channel
    set lines [hebal::verilog::specify INV_1 [inverter INV_1] $path]
    list [lindex $lines 1] [lindex $lines end-1]
} -result {{    // delays of specify at slew 75 ns (index_1 entry 5) and load 8 fF (index_2 entry 5)} {        (A => Y) = (55, 44);}}

test char-specify-missing-arc {a Liberty without the falling table of an arc fails the model} -body {
    set cell [grid_cell]
    dict unset cell timing
    dict set cell timing [list [dict create related A sense negative_unate when "" edges [dict create \
        rise [dict create delay [lrepeat 7 [lrepeat 7 1]] transition [lrepeat 7 [lrepeat 7 1]] \
            energy [lrepeat 7 [lrepeat 7 1]]]]]]
    dict set cell name INV_1
    set path [file join $scratch missing_arc.lib]
    set channel [open $path w]
    puts $channel [hebal::liberty::library hebal_tt_025C_0v50 [hebal::char::corner tt_025C_0v50] [list $cell]]
    close $channel
    hebal::verilog::specify INV_1 [inverter INV_1] $path
} -returnCodes error -match glob -result {*missing_arc.lib: INV_1 has no cell_fall table of A to Y}

test char-specify-no-cell {a Liberty without the cell fails the model} -body {
    hebal::verilog::specify TH22_1 [th22] [grid_library [file join $scratch grid.lib]]
} -returnCodes error -match glob -result {*grid.lib holds no cell TH22_1}

# INV_1 against a deck of the test's own
# INV_1 is painted and extracted in a scratch tree, and simulated at the slew of 30 ns and the load of 4 fF,
# the fourth entries of both indices of the committed 0.5 V library.
proc inv_point {} {
    set tree [file join $::scratch inv]
    file mkdir $tree
    foreach item {Makefile cells} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    file mkdir [file join $tree signoff]
    file copy [file join $::cases inv.toml] [file join $tree signoff]
    exec make -C $tree --no-print-directory paint CELL=INV_1
    set here [pwd]
    cd $tree
    set status [catch {exec signoff extract signoff/inv.toml INV_1 2>@1} output]
    cd $here
    if {$status} {
        error $output
    }
    set header [file join $::scratch inv_header.sp]
    kit_header $header tt 25 0.5
    set text [hebal::ngspice::deck [file join $::cases inv_point.sp] \
        [list $header [file join $tree build extracted INV_1.spice]]]
    hebal::ngspice::values [hebal::ngspice::run $text [file join $::scratch inv_point] {fall rise held charge settled}]
}

proc inv_entry {table} {
    set library [hebal::liberty::load [file join $::root lib hebal_tt_025C_0v50.lib]]
    set pin [lindex [hebal::liberty::groups [cell_group $library INV_1] pin] end]
    foreach group [concat [hebal::liberty::groups [lindex $pin 1] timing] \
            [hebal::liberty::groups [lindex $pin 1] internal_power]] {
        foreach found [hebal::liberty::groups [lindex $group 1] $table] {
            set values [hebal::liberty::read_table [lindex $library 1] $found]
            if {[lindex [dict get $values index_1] 3] != 30 || [lindex [dict get $values index_2] 3] != 4} {
                error "the fourth entries of $table are not 30 ns and 4 fF"
            }
            return [lindex [dict get $values values] 3 3]
        }
    }
    error "INV_1 has no $table"
}

set inv [inv_point]

test char-inv-delay {the INV_1 delays of the 0.5 V library agree with a deck of the test's own within 1 %} -body {
    list [expr {abs([inv_entry cell_fall] / ([hebal::ngspice::figure $inv fall] * 1e9) - 1) < 0.01}] \
        [expr {abs([inv_entry cell_rise] / ([hebal::ngspice::figure $inv rise] * 1e9) - 1) < 0.01}]
} -result {1 1}

test char-inv-edges {the two delays differ by more than the tolerance, so a swapped edge fails} -body {
    expr {abs([inv_entry cell_fall] / [inv_entry cell_rise] - 1) > 0.1}
} -result 1

# By hand: the charge from VPWR while Y rises, less the leakage before the edge over the window, times VDD,
# less the 4 fF load charged to VDD.
test char-inv-energy {the INV_1 energy of a rising output agrees with the charge drawn, by hand, within 3 %} -body {
    set vdd 0.5
    set charge [expr {-[hebal::ngspice::figure $inv charge] + [hebal::ngspice::figure $inv held] * 1000e-9}]
    set settled [hebal::ngspice::figure $inv settled]
    set by_hand [expr {($vdd * $charge - 4e-15 * $settled * $vdd) * 1e15}]
    list [expr {$settled > 0.999 * $vdd}] [expr {abs([inv_entry rise_power] / $by_hand - 1) < 0.03}]
} -result {1 1}

test char-corner-unknown {an unknown corner fails} -body {
    hebal::char::corner nokit_025C_0v50
} -returnCodes error -result {no characterisation corner nokit_025C_0v50; the corners are tt_025C_0v50, tt_025C_1v80}

file delete -force $scratch
cleanupTests
