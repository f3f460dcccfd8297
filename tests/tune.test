package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root loop tune.tcl]
set cases [file join $root tests cases tune]
set scratch [scratch_folder tune]
file mkdir $scratch

# the settle limit of step_ns = 4500 in signoff/hebal.toml
set hebal::tune::settle_limit 2250.0

proc point {edp margin {area 4.8} {status measured} {settle 1000}} {
    if {$status ne "measured"} {
        return [dict create status $status reason "no model" margin "" settle ""]
    }
    dict create status measured reason "" edp $edp delay 1 energy $edp area $area margin $margin settle $settle
}

proc with_root {tree script} {
    set saved $hebal::tune::root
    set hebal::tune::root $tree
    set code [catch {uplevel 1 $script} result]
    set hebal::tune::root $saved
    return -code $code $result
}

# a copy of the cells with INV_1 and TH22_1 at their seed widths, so that the cases do not follow make accept
proc seed_tree {name} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    file copy [file join $::root cells] [file join $tree cells]
    foreach cell {INV_1 TH22_1} {
        file copy -force [file join $::cases $cell.cdl] [file join $tree cells $cell $cell.cdl]
    }
    return $tree
}

proc ranked {args} {
    lmap point [lsort -command hebal::tune::compare $args] {dict get $point edp}
}

# ranking
test tune-rank-failed {an evaluation with no figure ranks below every measured point, in both orders} -body {
    list [lmap point [lsort -command hebal::tune::compare [list [point 0 "" 4.8 failed] [point 90 10]]] {
            dict get $point status}] \
        [lmap point [lsort -command hebal::tune::compare [list [point 90 10] [point 0 "" 4.8 failed]]] {
            dict get $point status}]
} -result {{measured failed} {measured failed}}

test tune-rank-floor {a point just below the floor ranks below one at the floor, whatever their EDP, in both orders} -body {
    list [ranked [point 10 49.999] [point 90 50]] [ranked [point 90 50] [point 10 49.999]]
} -result {{90 10} {90 10}}

test tune-rank-edp {the lower EDP ranks first, in both orders} -body {
    list [ranked [point 61 60] [point 60 55]] [ranked [point 60 55] [point 61 60]]
} -result {{60 61} {60 61}}

test tune-rank-area {area breaks a tie of EDP, in both orders} -body {
    list [lmap point [lsort -command hebal::tune::compare [list [point 60 55 5.0] [point 60 55 4.8]]] {dict get $point area}] \
        [lmap point [lsort -command hebal::tune::compare [list [point 60 55 4.8] [point 60 55 5.0]]] {dict get $point area}]
} -result {{4.8 5.0} {4.8 5.0}}

test tune-keep-floor {a point at the floor may be kept and one just below it may not} -body {
    list [hebal::tune::keepable [point 60 50]] [hebal::tune::keepable [point 60 49.999]] \
        [hebal::tune::keepable [point 0 "" 4.8 failed]]
} -result {1 0 0}

test tune-keep-settle {a point settled at the limit may be kept and one 1 ns later may not} -body {
    list [hebal::tune::keepable [point 60 55 4.8 measured 2250]] \
        [hebal::tune::keepable [point 60 55 4.8 measured 2251]] \
        [hebal::tune::keepable [dict replace [point 60 55] settle ""]]
} -result {1 0 0}

test tune-rank-settle {a point that settles too late ranks below one that may be kept, whatever their EDP, in both orders} -body {
    list [ranked [point 10 55 4.8 measured 2251] [point 90 55 4.8 measured 2250]] \
        [ranked [point 90 55 4.8 measured 2250] [point 10 55 4.8 measured 2251]]
} -result {{90 10} {90 10}}

test tune-keep-no-limit {without a settle limit no point can be judged} -body {
    set saved $hebal::tune::settle_limit
    set hebal::tune::settle_limit ""
    set code [catch {hebal::tune::keepable [point 60 55]} message]
    set hebal::tune::settle_limit $saved
    list $code $message
} -result {1 {the loop has no settle limit}}

test tune-settle-limit {the limit is half of step_ns in signoff/hebal.toml} -body {
    hebal::tune::read_settle_limit
} -result 2250.0

proc limit_tree {name text} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree signoff]
    set channel [open [file join $tree signoff hebal.toml] w]
    puts -nonewline $channel $text
    close $channel
    return $tree
}

test tune-settle-limit-missing {a configuration without step_ns fails} -body {
    with_root [limit_tree limit-missing "\[library\]\ncells = \[\"INV_1\"\]\n"] {hebal::tune::read_settle_limit}
} -returnCodes error -match glob -result {*hebal.toml gives no single whole step_ns}

test tune-settle-limit-garbled {a step_ns that is no whole number fails} -body {
    with_root [limit_tree limit-garbled "step_ns = 4500ns\n"] {hebal::tune::read_settle_limit}
} -returnCodes error -match glob -result {*hebal.toml gives no single whole step_ns}

test tune-settle-limit-twice {a configuration with two step_ns fails} -body {
    with_root [limit_tree limit-twice "step_ns = 4500\nstep_ns = 4000\n"] {hebal::tune::read_settle_limit}
} -returnCodes error -match glob -result {*hebal.toml gives no single whole step_ns}

test tune-corners {the corners are the six of the locked limits file} -body {
    hebal::tune::corners
} -result {tt_025C_0v50 ss_025C_0v50 ff_025C_0v50 sf_025C_0v50 fs_025C_0v50 tt_025C_1v80}

# logs of a settle bench under a folder, one a corner
proc settle_logs {name logs} {
    set folder [file join $::scratch $name]
    foreach {corner text} $logs {
        file mkdir [file join $folder $corner]
        set channel [open [file join $folder $corner run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

set settle_log "rise_at             =   1.49711e-06\nfall_at             =   5.75668e-06\nset_ns              =  4.96612e+02\nreset_ns            =  7.56180e+02\n"

test tune-settle-longest {the settle time is the longest figure of every corner, in either order} -body {
    set fast [string map {7.56180e+02 3.1e+02} $settle_log]
    list [hebal::tune::settle_figure TH22_1 [settle_logs longest-1 [list sf $settle_log tt $fast]] {sf tt}] \
        [hebal::tune::settle_figure TH22_1 [settle_logs longest-2 [list sf $fast tt $settle_log]] {sf tt}]
} -result {7.56180e+02 7.56180e+02}

test tune-settle-names {every figure ending in _ns counts in either order, and the times of the crossings do not} -body {
    list [hebal::tune::settle_figure INV_1 [settle_logs names-1 [list tt "fall_at = 9.9e-06\nfall_ns = 12.5\nrise_ns = 30.25\n"]] tt] \
        [hebal::tune::settle_figure INV_1 [settle_logs names-2 [list tt "rise_ns = 30.25\nfall_ns = 12.5\nrise_at = 9.9e-06\n"]] tt]
} -result {30.25 30.25}

test tune-settle-missing-corner {a corner without a log fails} -body {
    hebal::tune::settle_figure TH22_1 [settle_logs missing [list sf $settle_log]] {sf tt}
} -returnCodes error -result {settle_TH22_1 has no log at tt}

test tune-settle-no-figure {a log without a settle time fails} -body {
    hebal::tune::settle_figure TH22_1 [settle_logs none [list sf "rise_at = 1.5e-06\n"]] sf
} -returnCodes error -result {settle_TH22_1 printed no settle time at sf}

test tune-settle-garbled {a settle time that is no number fails} -body {
    hebal::tune::settle_figure TH22_1 [settle_logs garbled [list sf [string map {7.56180e+02 failed} $settle_log]]] sf
} -returnCodes error -result {settle_TH22_1 printed 'failed' as reset_ns at sf, not a number}

test tune-bounds-garbled {a bounds callback that gives no settle time fails} -body {
    hebal::tune::checked_bounds {apply {{widths} {dict create margin 55}}} {n 0.65 p 1.0}
} -returnCodes error -result {the bounds 'margin 55' are no margin and settle time}

test tune-floor-locked {the floor is that of the specification's binding hold margin rows} -body {
    set text [read [set channel [open [file join $root signoff hebal.limits.toml]]]][close $channel]
    set floors {}
    foreach body [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name = "(\w+_hold_nm(_temp)?)"$} $body] && ![regexp {stretch = true} $body]
                && [regexp -line {^min = (\S+)$} $body -> floor]} {
            lappend floors $floor
        }
    }
    list [llength $floors] [lsort -unique $floors] $hebal::tune::floor
} -result {22 50 50}

# clamps and steps
test tune-clamp-least {a step down from the least width is left out, and one that passes it stops there} -body {
    set state [dict create n [dict create seed 0.420 least 0.420 most 1.035] p [dict create seed 0.460 least 0.420 most 1.195]]
    lmap proposal [hebal::tune::proposals $state {n 0.420 p 0.460} {n 0.065 p 0.065} {n p}] {
        list [dict get $proposal group] [dict get $proposal direction] [dict get $proposal widths]
    }
} -result {{n up {n 0.485 p 0.460}} {p up {n 0.420 p 0.525}} {p down {n 0.420 p 0.420}}}

test tune-clamp-room {a step up stops at the room of the stripe} -body {
    hebal::tune::clamp 1.2 0.42 1.085
} -result 1.085

test tune-first-step {the first step is 10 % of the width on the grid, and at least 0.01 um} -body {
    list [hebal::tune::first_step 0.65] [hebal::tune::first_step 1.08] [hebal::tune::first_step 0.05]
} -result {0.065 0.110 0.010}

# the loop on a synthetic table
# The EDP falls as n narrows and p widens, and the margin falls under the floor when n is under 0.6 um.
proc synthetic {trials} {
    lmap widths $trials {
        set n [dict get $widths n]
        set p [dict get $widths p]
        if {$p > 1.15} {
            dict create status failed reason "no model above 1.15 um"
        } else {
            dict create status measured reason "" edp [expr {60 + 40 * $n - 10 * $p}] delay 1 energy 1 area 4.8
        }
    }
}

proc synthetic_bounds {widths} {
    dict create margin [expr {20 + 50 * [dict get $widths n]}] settle 1000
}

set inverter [dict create \
    n [dict create devices MN0 type nfet_01v8_lvt seed 0.650 least 0.420 most 1.035] \
    p [dict create devices MP0 type pfet_01v8 seed 1.000 least 0.420 most 1.195]]

test tune-loop-better {the loop keeps only moves above the floor and ends better than its seed} -body {
    set result [hebal::tune::run $inverter synthetic synthetic_bounds {} 20 1]
    set best [dict get $result best]
    set seed [dict get $result seed]
    set n [dict get $best widths n]
    list [expr {[dict get $best edp] < [dict get $seed edp]}] [expr {[dict get $best margin] >= 50}] \
        [expr {[llength [dict get $result records]] <= 20}] [expr {$n >= 0.6 && $n < 0.65}]
} -result {1 1 1 1}

test tune-loop-never-worse {the loop never returns a point worse than its seed} -body {
    proc worse {trials} {
        lmap point [synthetic $trials] {
            if {[dict get $point status] eq "measured"} {
                dict set point edp [expr {[dict get $point edp] + 100}]
            }
            set point
        }
    }
    proc seed_first {trials} {
        set points [worse $trials]
        if {[lindex $trials 0] eq {n 0.650 p 1.000}} {
            lset points 0 [dict create status measured reason "" edp 1 delay 1 energy 1 area 4.8]
        }
        return $points
    }
    set result [hebal::tune::run $inverter seed_first synthetic_bounds {} 12 1]
    list [dict get $result best index] [dict get $result best edp]
} -result {1 1}

test tune-loop-seed-below-floor {a seed below the floor keeps only moves that land at or above it} -body {
    proc low_margin {widths} {
        dict create margin [expr {[dict get $widths n] > 0.7 ? 60 : 40}] settle 1000
    }
    set result [hebal::tune::run $inverter synthetic low_margin {} 30 1]
    list [hebal::tune::keepable [dict get $result seed]] [expr {[dict get $result best widths n] > 0.7}] \
        [hebal::tune::keepable [dict get $result best]]
} -result {0 1 1}

test tune-loop-settle {the loop keeps no move that settles later than the limit} -body {
    proc slow_narrow {widths} {
        dict create margin 100 settle [expr {2250 + 1000 * (0.55 - [dict get $widths n])}]
    }
    set result [hebal::tune::run $inverter synthetic slow_narrow {} 30 1]
    set kept {}
    set late {}
    foreach point [dict get $result records] {
        if {[hebal::tune::keepable $point]} {
            lappend kept [dict get $point widths n]
        } elseif {[dict get $point settle] ne ""} {
            lappend late [dict get $point widths n]
        }
    }
    set n [dict get $result best widths n]
    list [expr {$n >= 0.55 && $n < 0.56}] [expr {[tcl::mathfunc::min {*}$kept] >= 0.55}] \
        [expr {[llength $late] > 0 && [tcl::mathfunc::max {*}$late] < 0.55}]
} -result {1 1 1}

test tune-loop-count {the loop stops at its count of evaluations} -body {
    llength [dict get [hebal::tune::run $inverter synthetic synthetic_bounds {} 7 1] records]
} -result 7

test tune-loop-failed {a failed evaluation is recorded with its reason and never kept} -body {
    set result [hebal::tune::run $inverter synthetic synthetic_bounds {} 20 1]
    set failed [lsearch -all -inline -index 1 [lmap point [dict get $result records] {
        list [dict get $point widths p] [dict get $point status] [dict get $point reason]}] failed]
    list [expr {[llength $failed] > 0}] [lsort -unique [lmap entry $failed {lindex $entry 2}]] \
        [expr {[dict get $result best widths p] <= 1.15}]
} -result {1 {{no model above 1.15 um}} 1}

test tune-loop-seeded {the same seed gives the same records} -body {
    set first [dict get [hebal::tune::run $inverter synthetic synthetic_bounds {} 15 3] records]
    set second [dict get [hebal::tune::run $inverter synthetic synthetic_bounds {} 15 3] records]
    expr {$first eq $second}
} -result 1

test tune-loop-extra {a point given with the seed is evaluated and may be kept} -body {
    set result [hebal::tune::run $inverter synthetic synthetic_bounds [list {n 0.62 p 1.1}] 2 1]
    list [lmap point [dict get $result records] {dict get $point kind}] [dict get $result best kind]
} -result {{seed pbf} pbf}

test tune-loop-extra-below-floor {a point given with the seed is not kept below the floor, whatever its EDP, and the seed below it is a miss} -body {
    proc flat_margin {widths} {
        dict create margin 40 settle 1000
    }
    set result [hebal::tune::run $inverter synthetic flat_margin [list {n 0.620 p 1.100}] 2 1]
    lassign [dict get $result records] seed pbf
    list [dict get $pbf kind] [expr {[dict get $pbf edp] < [dict get $seed edp]}] [dict get $pbf margin] \
        [dict get $result best index] [hebal::tune::miss INV_1 $result]
} -result {pbf 1 40 1 {miss: the seed of INV_1 has no margin at or above the floor of 50 mV or settles later than 2250.0 ns}}

# evaluation records
test tune-record-missing {an evaluator that gives fewer records than trials fails} -body {
    hebal::tune::run $inverter {apply {{trials} {list}}} synthetic_bounds {} 5 1
} -returnCodes error -result {the evaluation gave 0 records for 1 trials}

test tune-record-garbled {a measured record without its EDP fails} -body {
    hebal::tune::run $inverter {apply {{trials} {list {status measured delay 1 energy 1 area 4.8}}}} \
        synthetic_bounds {} 5 1
} -returnCodes error -result {a measured evaluation record has no number edp: 'status measured delay 1 energy 1 area 4.8'}

test tune-record-no-reason {a failed record without a reason fails} -body {
    hebal::tune::run $inverter {apply {{trials} {list {status failed}}}} synthetic_bounds {} 5 1
} -returnCodes error -result {a failed evaluation record gives no reason: 'status failed'}

test tune-record-status {a record of an unknown status fails} -body {
    hebal::tune::measure {apply {{trials} {list {status skipped}}}} {{n 0.65 p 1.0}}
} -returnCodes error -result {an evaluation record has the status 'skipped'}

# one finished trial
proc trial_folder {name {log edp_run.txt}} {
    set folder [file join $::scratch $name]
    set bench [file join $folder build trial spec edp_INV_1 tt_025C_0v50]
    file mkdir [file join $folder build lef] $bench
    file copy [file join $::cases INV_1.lef] [file join $folder build lef INV_1.lef]
    if {$log ne ""} {
        file copy [file join $::cases $log] [file join $bench run.log]
    }
    return $folder
}

test tune-judge-measured {a trial that exits with 0 and leaves a whole log is measured, with the area of its LEF} -body {
    hebal::tune::judge INV_1 [trial_folder judge-measured] 0 ""
} -result {edp 9.0783391635e+01 delay 6.7725650000e+01 energy 1.3404580338e+00 area 4.7952 status measured}

test tune-judge-exit {a trial that exits with 1 after its log holds the figures fails, with the line that names the error} -body {
    hebal::tune::judge INV_1 [trial_folder judge-exit] 1 "row INV_1_edp, measured: 90.78 fJ*ns\nerror: build/trial is locked\n"
} -result {status failed reason {error: build/trial is locked}}

test tune-judge-silent {a trial that exits with 2 and prints nothing fails, with its status} -body {
    hebal::tune::judge INV_1 [trial_folder judge-silent] 2 ""
} -result {status failed reason {the trial exited with status 2 and printed nothing}}

test tune-judge-no-log {a trial that exits with 0 and leaves no log fails} -body {
    hebal::tune::judge INV_1 [trial_folder judge-no-log ""] 0 ""
} -match glob -result {status failed reason {no log of the edp bench at *edp_INV_1/tt_025C_0v50/run.log}}

# what signoff sim prints
test tune-edp-figures {the figures of the edp bench are read from the log of its run} -body {
    hebal::tune::edp_figures INV_1 "delay = 6.77e-08 targ= 8.7e-08\ndelay_ns = 6.7725650000e+01\nenergy_fj = 1.3404580338e+00\nedp_fj_ns = 9.0783391635e+01\n"
} -result {edp 9.0783391635e+01 delay 6.7725650000e+01 energy 1.3404580338e+00}

test tune-edp-missing {a log without one of the figures fails} -body {
    hebal::tune::edp_figures INV_1 "delay_ns = 6.7725650000e+01\nedp_fj_ns = 9.0783391635e+01\n"
} -returnCodes error -result {edp_INV_1 printed no single number energy_fj}

test tune-edp-twice {a log that prints a figure twice fails} -body {
    hebal::tune::edp_figures INV_1 "delay_ns = 67.7\nenergy_fj = 1.34\nedp_fj_ns = 90.7\nedp_fj_ns = 91.2\n"
} -returnCodes error -result {edp_INV_1 printed no single number edp_fj_ns}

test tune-edp-garbled {a figure that is no number fails} -body {
    hebal::tune::edp_figures INV_1 "delay_ns = 56.8\nenergy_fj = nan\nedp_fj_ns = 65.3\n"
} -returnCodes error -result {edp_INV_1 printed no single number energy_fj}

set rows "row INV_1_hold_nm, met: 55.67165 mV (at least 50) at fs_025C_0v50; 5 values from 55.672 to 158.1
row INV_1_hold_nm_temp, met: 94.79167 mV (at least 50) at tt_025C_0v50 temp=125; 2 values from 94.792 to 185.31
row INV_1_hold_nm_0v30, met: 53.28529 mV (at least 30) at tt_025C_0v50 vdd=0.3
"

test tune-margin-worst {the margin is the worst of the binding rows, and the stretch row is left out} -body {
    hebal::tune::margin_figure INV_1 $rows
} -result 55.67165

test tune-margin-order {the worst is found in either order of the rows} -body {
    hebal::tune::margin_figure INV_1 [string map {55.67165 95.5 94.79167 41.25} $rows]
} -result 41.25

test tune-margin-missing {a binding row that is not printed fails} -body {
    hebal::tune::margin_figure INV_1 [lindex [split $rows \n] 0]
} -returnCodes error -result {signoff sim printed the row INV_1_hold_nm_temp 0 times, not once}

test tune-margin-garbled {a row whose value is no number fails} -body {
    hebal::tune::margin_figure INV_1 [string map {55.67165 none} $rows]
} -returnCodes error -result {the row INV_1_hold_nm printed 'none', not a number}

# groups and rooms
test tune-groups-th22 {TH22_1's groups are the stripes of its floorplan, with their rooms} -body {
    with_root [seed_tree groups] {
        dict map {name group} [hebal::tune::cell_state TH22_1] {list [dict get $group seed] [dict get $group most]}
    }
} -result {set {0.900 0.970} reset {1.080 1.185} hold_n {0.420 1.090} hold_p {0.420 0.685} out_n {0.650 0.945} out_p {1.000 1.185}}

test tune-groups-inverter {INV_1's groups take the rooms of its floorplan} -body {
    dict map {name group} [hebal::tune::cell_state INV_1] {list [dict get $group least] [dict get $group most]}
} -result {n {0.420 0.670} p {0.420 1.195}}

proc group_case {name} {
    hebal::tune::groups [file join $::cases $name.cdl] INV_1
}

test tune-groups-none {a device in no group fails} -body {
    group_case ungrouped
} -returnCodes error -match glob -result {*ungrouped.cdl: MP0 is in no group}

test tune-groups-twice {a device in two groups fails} -body {
    group_case twice
} -returnCodes error -match glob -result {*twice.cdl:4: MN0 is in the groups n and both}

test tune-groups-unknown {a group that names no device of the cell fails} -body {
    group_case unknown
} -returnCodes error -match glob -result {*unknown.cdl:3: the group p names MP1, which is no device of INV_1}

test tune-groups-unequal {a group of devices of unequal width fails} -body {
    group_case unequal
} -returnCodes error -match glob -result {*unequal.cdl: the group all holds MN0 and MP0 of unequal type}

test tune-groups-garbled {a garbled group line fails} -body {
    group_case garbled
} -returnCodes error -match glob -result {*garbled.cdl:2: a group line reads '* group NAME: DEVICE ...'}

# growth by one site
proc grow_tree {name {map {}} {cdl ""}} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree cells]
    file copy [file join $::root cells template.tcl] [file join $tree cells]
    file copy [file join $::root tests cases paint GROW] [file join $tree cells GROW]
    set script [file join $tree cells GROW GROW.tcl]
    set text [read [set channel [open $script]]][close $channel]
    set channel [open $script w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    if {$cdl ne ""} {
        set path [file join $tree cells GROW GROW.cdl]
        set text [read [set channel [open $path]]][close $channel]
        set channel [open $path w]
        puts -nonewline $channel [string map $cdl $text]
        close $channel
    }
    return $tree
}

proc grow_rooms {tree} {
    with_root $tree {dict map {name group} [hebal::tune::cell_state GROW] {dict get $group most}}
}

test tune-growth-1 {a seed in three sites takes the rooms of the floorplan of four} -body {
    grow_rooms [grow_tree growth-1]
} -result {n 1.035 p 1.195}

test tune-growth-2 {a floorplan two sites wider than the seed's is out of reach} -body {
    grow_rooms [grow_tree growth-2 [list "        4 \x7b" "        5 \x7b"]]
} -result {n 0.670 p 1.195}

test tune-growth-3 {a seed that needs four sites reaches a floorplan of five} -body {
    grow_rooms [grow_tree growth-3 [list "        4 \x7b" "        5 \x7b" 1.035 1.0] {W=0.65 W=0.9}]
} -result {n 1.000 p 1.195}

test tune-growth-4 {a seed that fits no floorplan fails} -body {
    grow_rooms [grow_tree growth-4 {} {W=0.65 W=1.04}]
} -returnCodes error -match glob -result {*GROW.tcl: the seed widths of GROW fit none of its floorplans}

test tune-growth-5 {a garbled floorplan fails, naming the script} -body {
    grow_rooms [grow_tree growth-5 {"n  n {MN0}  0.67" "n  n {MN0}"}]
} -returnCodes error -match glob -result {*GROW.tcl: the GROW floorplan of 3 sites has the line 'n  n {MN0}', which does not read*}

test tune-growth-6 {floorplans that are not closed fail} -body {
    set tree [grow_tree growth-6]
    set channel [open [file join $tree cells GROW GROW.tcl] w]
    puts $channel "lassign \[floorplan \$cdl GROW \x7b\n    3 \x7b\n        n  n \x7bMN0\x7d  0.67"
    close $channel
    grow_rooms $tree
} -returnCodes error -match glob -result {*GROW.tcl: the floorplans of GROW are not closed}

# a group of two fingers
test tune-fingers-1 {a trial narrows both fingers of a group and keeps their count} -body {
    set tree [file join $scratch fingers]
    file mkdir [file join $tree cells]
    file copy [file join $root cells template.tcl] [file join $tree cells]
    file copy [file join $root tests cases paint FINGERS] [file join $tree cells FINGERS]
    file copy -force [file join $cases FINGERS.cdl] [file join $tree cells FINGERS FINGERS.cdl]
    set state [with_root $tree {hebal::tune::cell_state FINGERS}]
    set path [file join $tree trial.cdl]
    set channel [open $path w]
    puts $channel [hebal::tune::trial_cdl [file join $cases FINGERS.cdl] $state {n 0.450 p 1.000}]
    close $channel
    set device [hebal::template::fingers [hebal::cdl::read $path FINGERS] [dict get $state n devices] n]
    list [dict get $state n most] [dict get $device count] [dict get $device finger]
} -result {1.035 2 0.45}

# CDL rewrite
test tune-trial-cdl {a trial CDL gives each device the width of its group and keeps everything else} -body {
    set state [with_root [seed_tree trial] {hebal::tune::cell_state TH22_1}]
    set text [hebal::tune::trial_cdl [file join $cases TH22_1.cdl] $state \
        {set 0.850 reset 1.085 hold_n 0.420 hold_p 0.500 out_n 0.600 out_p 1.100}]
    list [regexp -line {^MNSETB set_stack B VGND VNB nfet_01v8_lvt W=0.850 L=0.15$} $text] \
        [regexp -line {^MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.500 L=0.15$} $text] \
        [regexp -line {^\* group set: MNSETA MNSETB$} $text] [llength [split $text \n]] \
        [llength [split [read [set channel [open [file join $cases TH22_1.cdl]]]][close $channel] \n]]
} -result {1 1 1 23 23}

proc accept_tree {name report} {
    set tree [seed_tree $name]
    file mkdir [file join $tree reports tune]
    file copy [file join $::cases $report] [file join $tree reports tune INV_1.csv]
    return $tree
}


test tune-accept {make accept writes the best widths into the CDL, keeps the earlier ones in a comment, and reads back} -body {
    set tree [accept_tree accept report.csv]
    with_root $tree {
        hebal::tune::accept INV_1
        set again [hebal::tune::cell_state INV_1]
    }
    set text [read [set channel [open [file join $tree cells INV_1 INV_1.cdl]]]][close $channel]
    list [dict map {name group} $again {dict get $group seed}] \
        [regexp -line {^\* widths before make accept: n 0.650, p 1.000$} $text]
} -result {{n 0.585 p 1.100} 1}

test tune-accept-twice {a second make accept keeps one comment, with the widths before it} -body {
    set tree [accept_tree accept-twice report.csv]
    with_root $tree {
        hebal::tune::accept INV_1
        hebal::tune::accept INV_1
    }
    set text [read [set channel [open [file join $tree cells INV_1 INV_1.cdl]]]][close $channel]
    regexp -all -line {^\* widths before make accept:.*$} $text
} -result 1

test tune-accept-no-best {a report that names no best evaluation fails} -body {
    with_root [accept_tree no-best no_best.csv] {hebal::tune::accept INV_1}
} -returnCodes error -match glob -result {*INV_1.csv names no single best evaluation}

test tune-accept-two-best {a report that names two best evaluations fails} -body {
    with_root [accept_tree two-best two_best.csv] {hebal::tune::accept INV_1}
} -returnCodes error -match glob -result {*INV_1.csv names no single best evaluation}

test tune-accept-garbled {a report whose best row is cut short fails} -body {
    with_root [accept_tree garbled garbled.csv] {hebal::tune::accept INV_1}
} -returnCodes error -match glob -result {*INV_1.csv: the row '2,1,n down,0.585' has 4 fields, not 13}

test tune-accept-missing {a missing report fails} -body {
    hebal::tune::best_of [file join $scratch nowhere.csv] [hebal::tune::cell_state INV_1]
} -returnCodes error -match glob -result {no tuning report at *nowhere.csv}

test tune-summary {the summary gives the seed, PBF-driven and tuned rows of a report, with the change of EDP} -body {
    set tree [accept_tree summary report.csv]
    with_root $tree {hebal::tune::summary INV_1}
} -result {{# generated by loop/tune.tcl --summary from reports/tune/CELL.csv} cell,point,index,delay_ns,energy_fj,edp_fj_ns,margin_mv,settle_ns,area_um2,edp_change_pct INV_1,seed,1,56.8,1.15,65.3,55.672,612.4,4.7952,0.00 INV_1,pbf,2,55.1,1.12,61.7,,,4.7952,-5.51 INV_1,tuned,3,54.0,1.10,59.4,53.100,598.1,4.7952,-9.04}

# a copy of the loop beside the cells, a report and the committed summary, for runs from the command line
proc summary_tree {name} {
    set tree [accept_tree $name report.csv]
    foreach item {loop char} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    file copy [file join $::root reports tune summary.csv] [file join $tree reports tune summary.csv]
    return $tree
}

test tune-summary-write {the summary from the command line writes its lines and leaves no part file} -body {
    set tree [summary_tree summary-write]
    exec tclsh [file join $tree loop tune.tcl] --summary INV_1
    set path [file join $tree reports tune summary.csv]
    set text [read [set channel [open $path]]][close $channel]
    list [expr {$text eq "[join [with_root $tree {hebal::tune::summary INV_1}] \n]\n"}] [file exists $path.part]
} -result {1 0}

test tune-summary-bad-cell {a summary that names a cell without a report exits with 1 and leaves the summary as it was} -body {
    set tree [summary_tree summary-bad-cell]
    set path [file join $tree reports tune summary.csv]
    set before [read [set channel [open $path]]][close $channel]
    set code [catch {exec tclsh [file join $tree loop tune.tcl] --summary INV_1 NOPE} message options]
    set after [read [set channel [open $path]]][close $channel]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [expr {[string length $before] > 0 && $after eq $before}] [file exists $path.part]
} -result {1 CHILDSTATUS 1 1 0}

# a report written by the loop on the synthetic table, with a PBF-driven point
proc synthetic_report {name} {
    set tree [seed_tree $name]
    set result [hebal::tune::run $::inverter synthetic synthetic_bounds [list {n 0.620 p 1.100}] 20 1]
    hebal::tune::write_lines [file join $tree reports tune INV_1.csv] [hebal::tune::report_lines INV_1 $::inverter \
        $result [dict create evaluations 60 seed 1 workers 2 elapsed 654.4]]
    list $tree $result
}

test tune-report-header {a report gives its command, then the wall time of the loop with its evaluations and workers} -body {
    lassign [synthetic_report header] tree result
    set lines [split [read [set channel [open [file join $tree reports tune INV_1.csv]]]][close $channel] \n]
    list [lindex $lines 0] [lindex $lines 1] [llength [dict get $result records]]
} -result {{# generated by loop/tune.tcl, run "tclsh loop/tune.tcl INV_1 --evaluations 60 --seed 1 --workers 2"; widths in um, margin of the binding rows in mV, floor 50 mV, longest settle time in ns, limit 2250.0 ns} {# wall time 654 s, evaluations 20, workers 2} 20}

test tune-report-readers {the rows, the best mark, the summary and make accept read a report with the wall time line} -body {
    lassign [synthetic_report readers] tree result
    set report [file join $tree reports tune INV_1.csv]
    set index [dict get $result best index]
    with_root $tree {
        set state [hebal::tune::cell_state INV_1]
        set tuned [split [lindex [hebal::tune::summary INV_1] end] ,]
        list [expr {[hebal::tune::best_index $report] == $index}] \
            [expr {[llength [hebal::tune::report_rows $report $state]] == [llength [dict get $result records]]}] \
            [expr {[lrange $tuned 0 2] eq [list INV_1 tuned $index]}] \
            [expr {[hebal::tune::accept INV_1] eq [dict get $result best widths]}]
    }
} -result {1 1 1 1}

# PBF-driven point
test tune-pbf {the balanced INV_1 is as wide in p as the room allows, with n at PBF times that, clamped} -body {
    set state [with_root [seed_tree pbf] {hebal::tune::cell_state INV_1}]
    list [hebal::tune::pbf] [hebal::tune::balanced $state [hebal::tune::pbf]] [hebal::tune::balanced $state 0.8]
} -result {0.3366 {n 0.420 p 1.195} {n 0.650 p 0.815}}

test tune-pbf-pairs {the input stage and the pull networks of a gate are balanced as pairs, each within its room} -body {
    set state {}
    foreach {name seed most} {in_n 0.42 0.6 in_p 0.64 1.195 pull_down 0.42 1.0 pull_up 0.42 0.7 out_n 0.65 1.0
            out_p 1.0 1.195} {
        dict set state $name [dict create seed $seed least 0.42 most $most]
    }
    hebal::tune::balanced $state 0.5
} -result {in_n 0.420 in_p 0.840 pull_down 0.420 pull_up 0.700 out_n 0.600 out_p 1.195}

# the reduced loop of CI
# Three evaluations of INV_1 paint, extract and measure in run folders of their own. The seed row must equal the
# figure of the edp bench on the committed INV_1, run by signoff sim in a copy of the project outside the loop. The
# loop runs once for both cases that read its report.
proc reduced_report {} {
    set report [file join $::scratch reduced.csv]
    if {![file exists $report]} {
        exec tclsh [file join $::root loop tune.tcl] INV_1 --evaluations 3 --workers 3 --seed 1 \
            --output $report --folder [file join $::scratch reduced]
    }
    return $report
}

test tune-reduced {a reduced loop of INV_1 gives the seed the EDP of its edp bench within 1 %} -body {
    set lines [split [read [set channel [open [reduced_report]]]][close $channel] \n]
    set table [lsearch -all -inline -not -glob $lines #*]
    set columns [split [lindex $table 0] ,]
    set seed [split [lindex $table 1] ,]
    set edp [lindex $seed [lsearch -exact $columns edp_fj_ns]]

    set copy [file join $scratch bench]
    file mkdir $copy
    foreach item {Makefile cells char benches signoff lib lef verilog} {
        file copy [file join $root $item] [file join $copy $item]
    }
    exec make -C $copy --no-print-directory paint CELL=INV_1
    set here [pwd]
    cd $copy
    set status [catch {exec signoff sim signoff/hebal.toml edp_INV_1 --corner tt_025C_0v50 -j 1 2>@1} output]
    cd $here
    if {$status || ![regexp -line {^row INV_1_edp, measured: (\S+) fJ\*ns} $output -> bench]} {
        error "the edp bench gave no figure: [lindex [split $output \n] end]"
    }
    list [lindex $seed 2] [llength [lsearch -all -regexp $lines {^\d+,}]] [expr {abs($edp / $bench - 1) < 0.01}]
} -result {seed 3 1}

test tune-reduced-header {the reduced loop writes its wall time, evaluations and workers under its command} -body {
    set lines [split [read [set channel [open [reduced_report]]]][close $channel] \n]
    list [string match {# generated by loop/tune.tcl, run "tclsh loop/tune.tcl INV_1 --evaluations 3 *} [lindex $lines 0]] \
        [regexp {^# wall time \d+ s, evaluations 3, workers 3$} [lindex $lines 1]]
} -result {1 1}

file delete -force $scratch
cleanupTests
