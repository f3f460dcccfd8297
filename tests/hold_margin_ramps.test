package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root study hold_margin_ramps.tcl]

set cases [file join $root tests cases hold_margin_ramps]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc restart {log dc transient} {
    hold_margin_ramps::read_restart [read_case $log] [file join $::cases $dc] [file join $::cases $transient]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

# the restart reader

test hold_margin_ramps-restart-1 {an excerpt of a run reads Y around the jump, at the end and in the transient} -body {
    rounded [restart restart.out dc.data transient.data]
} -result {jump_b_v 0.305 y_before_v 7.092e-06 y_after_v 0.4737 y_end_v 0.2868 z_end_v 0.2884 transient_y_max_v 7.093e-06}

test hold_margin_ramps-restart-2 {the greatest Y of the transient is read where it lies between lower values} -body {
    dict get [restart restart.out dc.data transient_peak.data] transient_y_max_v
} -result 0.12

test hold_margin_ramps-restart-3 {a garbled number in the DC data fails with its line} -body {
    restart restart.out dc_garbled.data transient.data
} -returnCodes error -match glob -result {*dc_garbled.data:6: '*4.73x82339e-01*' is not a line of 3 numbers}

test hold_margin_ramps-restart-4 {missing transient data fail} -body {
    restart restart.out dc.data nosuch.data
} -returnCodes error -match glob -result {no data at *nosuch.data}

test hold_margin_ramps-restart-5 {a log without the point count of the transient fails} -body {
    restart restart_no_transient.out dc.data transient.data
} -returnCodes error -result {the log prints no transient_points}

test hold_margin_ramps-restart-6 {data with another number of points than the log counts fail} -body {
    hold_margin_ramps::read_restart [string map {6.000000e+00 7.000000e+00} [read_case restart.out]] \
        [file join $cases dc.data] [file join $cases transient.data]
} -returnCodes error -match glob -result {*dc.data holds 6 lines of data, and the log counts 7 points}

# the jump

test hold_margin_ramps-jump-over {a step just over a quarter of vdd is a jump} -body {
    hold_margin_ramps::jump {0.1 0.2 0.3} {0.0 0.001 0.1261}
} -result {0.3 0.001 0.1261}

test hold_margin_ramps-jump-under {a largest step just under a quarter of vdd is no jump and fails} -body {
    hold_margin_ramps::jump {0.1 0.2 0.3} {0.0 0.001 0.1259}
} -returnCodes error -result {the DC sweep has no jump: its largest step of Y is 0.1249 V, under 0.125 V}

test hold_margin_ramps-jump-order {the larger of two steps is the jump in either order} -body {
    list [hold_margin_ramps::jump {0.1 0.2 0.3 0.4} {0.0 0.2 0.2 0.5}] \
        [hold_margin_ramps::jump {0.1 0.2 0.3 0.4} {0.0 0.3 0.3 0.5}]
} -result {{0.4 0.2 0.5} {0.2 0.0 0.3}}

test hold_margin_ramps-jump-falling {a falling step is a jump too} -body {
    hold_margin_ramps::jump {0.1 0.2 0.3} {0.5 0.49 0.02}
} -result {0.3 0.49 0.02}

test hold_margin_ramps-jump-short {a sweep of one point fails} -body {
    hold_margin_ramps::jump {0.1} {0.0}
} -returnCodes error -result {the DC sweep holds 1 inputs and 1 outputs, not two or more of each}

# the differences between ramps

test hold_margin_ramps-differences-1 {the least and the greatest difference from the reference, both orders} -body {
    set margins {
        0.0002 {set_a_b1_mv 355.0 reset_a_b0_mv 400.0}
        2.0 {set_a_b1_mv 250.0 reset_a_b0_mv 230.0}
        20.0 {set_a_b1_mv 249.9 reset_a_b0_mv 230.05}
        200.0 {set_a_b1_mv 250.05 reset_a_b0_mv 229.9}
    }
    dict map {ramp pair} [hold_margin_ramps::differences $margins 2.0] {lmap value $pair {format %.3f $value}}
} -result {0.0002 {105.000 170.000} 2.0 {0.000 0.000} 20.0 {-0.100 0.050} 200.0 {-0.100 0.050}}

test hold_margin_ramps-differences-2 {a ramp without a figure of the reference fails} -body {
    hold_margin_ramps::differences {2.0 {set_a_b1_mv 250.0 reset_a_b0_mv 230.0} 20.0 {set_a_b1_mv 249.9}} 2.0
} -returnCodes error -result {the ramp of 20.0 s gives the figures {set_a_b1_mv}, and the reference {set_a_b1_mv reset_a_b0_mv}}

test hold_margin_ramps-differences-3 {margins without the reference ramp fail} -body {
    hold_margin_ramps::differences {20.0 {set_a_b1_mv 249.9}} 2.0
} -returnCodes error -result {no margins at the reference ramp of 2.0 s}

# the set-up of the runs

test hold_margin_ramps-names-1 {the input margins of TH22_1 are those of its four sweeps} -body {
    hold_margin_ramps::sweep_names
} -result {set_a_b1_mv set_b_a1_mv reset_a_b0_mv reset_b_a0_mv}

test hold_margin_ramps-deck-1 {the transient of the restart deck rests, ramps and rests as the bench} -body {
    set deck [hold_margin_ramps::restart_deck header.spice cells.spice dc.data transient.data]
    list [lsearch -inline [split $deck \n] {v_b *}] [lsearch -inline [split $deck \n] {tran *}] \
        [lsearch -inline [split $deck \n] {dc *}] [hebal::ngspice::windows $deck]
} -result {{v_b B 0 pwl 0 0 1.0 0 3.0 0.5} {tran 0.002 4 0 0.002} {dc v_b 0 0.5 0.0005} {}}

test hold_margin_ramps-ramps-1 {the bench's ramp is one of the ramps of the study} -body {
    list [expr {$hold_margin_ramps::reference in $hold_margin_ramps::ramps}] $hold_margin_ramps::rest_ratio
} -result {1 0.5}

test hold_margin_ramps-ramps-2 {a study without the bench's ramp fails before any run} -setup {
    set saved $hold_margin_ramps::ramps
    set hold_margin_ramps::ramps {200e-6 20.0}
} -body {
    hold_margin_ramps::ramp_study [scratch_folder hold_margin_ramps] nosuch.spice
} -cleanup {
    set hold_margin_ramps::ramps $saved
} -returnCodes error -result {the bench's ramp of 2.0 s is none of the ramps 200e-6 20.0}

test hold_margin_ramps-ramps-3 {a missing extracted netlist fails before any run} -body {
    hold_margin_ramps::ramp_study [scratch_folder hold_margin_ramps] [file join $cases nosuch.spice]
} -returnCodes error -match glob -result {no extracted netlist at *nosuch.spice, run make views}

cleanupTests
