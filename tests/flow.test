package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root block checks.tcl]

set cases [file join $root tests cases block]
set scratch [scratch_folder flow]
file mkdir $scratch

proc router_log {name} {
    set channel [open [file join $::cases $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc touch {path} {
    close [open $path w]
    return $path
}

# tap distance

test flow-tap-distance-cap {a core 26.4 um wide gives the largest distance, 13 um} -body {
    hebal::block::tap_distance 26400
} -result 13000

test flow-tap-distance-wide {a core 10 nm wider still gives 13 um} -body {
    hebal::block::tap_distance 26410
} -result 13000

test flow-tap-distance-narrow {a core 10 nm narrower gives (W - 0.4 um) / 2} -body {
    hebal::block::tap_distance 26390
} -result 12995

test flow-tap-distance-grid {the distance is rounded down to the 5 nm grid} -body {
    hebal::block::tap_distance 14417
} -result 7005

test flow-tap-distance-least {a core 0.41 um wide gives 5 nm} -body {
    hebal::block::tap_distance 410
} -result 5

test flow-tap-distance-none {a core 0.4 um wide leaves no distance and fails} -body {
    hebal::block::tap_distance 400
} -returnCodes error -result {a core 0.400 um wide leaves no tap distance}

# well bands

# two flipped rows 30 um wide that share the rail at y = 3.33 um
set two_rows {{0 0 30000 3330} {0 3330 30000 6660}}

test flow-bands {two rows give the band under each, and the one they share} -body {
    hebal::block::bands $two_rows
} -result {0 {0 30000} 3330 {0 30000} 6660 {0 30000}}

test flow-band-both-rows {a TAP in the middle of each row reaches every band} -body {
    hebal::block::band_problems $two_rows {{14280 0 15720 3330} {14280 3330 15720 6660}}
} -result {}

test flow-band-missing {a second row with no TAP leaves its outer band without one} -body {
    hebal::block::band_problems $two_rows {{14280 0 15720 3330}}
} -result {{the well band at y = 6.660 um holds no TAP}}

test flow-band-stagger {taps staggered too far apart for a narrow core leave the outer bands bare} -body {
    hebal::block::band_problems {{0 0 14400 3330} {0 3330 14400 6660} {0 6660 14400 9990}} {{0 3330 1440 6660}}
} -result {{the well band at y = 0.000 um holds no TAP} {the well band at y = 9.990 um holds no TAP}}

test flow-band-no-row {a block with no row fails} -body {
    hebal::block::band_problems {} {}
} -result {{the block has no row}}

test flow-band-reach-left {a band edge 15 um from the TAP centre passes} -body {
    hebal::block::band_problems {{0 0 30000 3330}} {{14280 0 15720 3330}}
} -result {}

test flow-band-reach-right {a right band edge 15.005 um from the TAP centre fails} -body {
    hebal::block::band_problems {{0 0 30005 3330}} {{14280 0 15720 3330}}
} -result {{the well band at y = 0.000 um has a point at x = 30.005 um, 15.005 um from the nearest TAP, over 15.000 um} {the well band at y = 3.330 um has a point at x = 30.005 um, 15.005 um from the nearest TAP, over 15.000 um}}

test flow-band-reach-left-over {a left band edge 15.005 um from the TAP centre fails} -body {
    hebal::block::band_problems {{-5 0 30000 3330}} {{14280 0 15720 3330}}
} -result {{the well band at y = 0.000 um has a point at x = -0.005 um, 15.005 um from the nearest TAP, over 15.000 um} {the well band at y = 3.330 um has a point at x = -0.005 um, 15.005 um from the nearest TAP, over 15.000 um}}

test flow-band-gap {taps 30 um apart centre to centre pass} -body {
    hebal::block::band_problems {{0 0 31440 3330}} {{30000 0 31440 3330} {0 0 1440 3330}}
} -result {}

test flow-band-gap-over {taps 30.01 um apart fail at the midpoint, in either order} -body {
    list [hebal::block::band_problems {{0 0 31450 3330}} {{0 0 1440 3330} {30010 0 31450 3330}}] \
        [hebal::block::band_problems {{0 0 31450 3330}} {{30010 0 31450 3330} {0 0 1440 3330}}]
} -result [lrepeat 2 {{the well band at y = 0.000 um has a point at x = 15.725 um, 15.005 um from the nearest TAP, over 15.000 um} {the well band at y = 3.330 um has a point at x = 15.725 um, 15.005 um from the nearest TAP, over 15.000 um}}]

test flow-band-worst {the farthest point is reported, wherever it lies} -body {
    list [hebal::block::band_problems {{0 0 50000 3330}} {{16000 0 17440 3330} {46000 0 47440 3330}}] \
        [hebal::block::band_problems {{0 0 50000 3330}} {{2560 0 4000 3330} {32560 0 34000 3330}}]
} -result {{{the well band at y = 0.000 um has a point at x = 0.000 um, 16.720 um from the nearest TAP, over 15.000 um} {the well band at y = 3.330 um has a point at x = 0.000 um, 16.720 um from the nearest TAP, over 15.000 um}} {{the well band at y = 0.000 um has a point at x = 50.000 um, 16.720 um from the nearest TAP, over 15.000 um} {the well band at y = 3.330 um has a point at x = 50.000 um, 16.720 um from the nearest TAP, over 15.000 um}}}

# the detailed router's output

test flow-router-clean {the slice's routing log gives its figures and no problem} -body {
    set summary [hebal::block::router_summary [router_log router_clean]]
    list $summary [hebal::block::router_problems $summary]
} -result {{violations 0 pins_without_access 0 unreachable {} wire_length 1436 layers {met1 568 met2 617 met3 250} vias 347} {}}

test flow-router-violations {the last count of violations is the one judged} -body {
    hebal::block::router_problems [hebal::block::router_summary [router_log router_violations]]
} -result {{violations left by the detailed router: 2}}

test flow-router-no-access {a run stopped by a pin with no access point fails} -body {
    hebal::block::router_summary [router_log router_no_access]
} -returnCodes error -result {the detailed router printed no count of violations}

test flow-router-pins {a count of pins with no access point fails, with the router's line} -body {
    regsub -line {^(#stdCellPinNoAp\s+=) 0$} [router_log router_clean] {\1 1} text
    append text "\[WARNING DRT-0073\] No access point for request1_inverter/A (INV_1).\n"
    hebal::block::router_problems [hebal::block::router_summary $text]
} -result {{pins without an access point: 1} {[WARNING DRT-0073] No access point for request1_inverter/A (INV_1).}}

test flow-router-garbled {a count that is not a number fails} -body {
    hebal::block::router_summary [string map {"Number of violations = " "Number of violations = x"} [router_log router_clean]]
} -returnCodes error -result {the detailed router printed no count of violations}

test flow-router-unfinished {a log cut off before the router completes fails} -body {
    set text [router_log router_clean]
    hebal::block::router_summary [string range $text 0 [string first "Complete detail routing." $text]-1]
} -returnCodes error -result {the detailed router did not complete}

test flow-router-no-length {a log without the total wire length fails} -body {
    set text [router_log router_clean]
    set last [string last "Total wire length = " $text]
    hebal::block::router_summary [string replace $text $last [expr {$last + 19}] "Total wire: "]
} -returnCodes error -result {the detailed router printed no total wire length}

test flow-router-no-pin-count {a log without the count of standard-cell pins with no access point fails} -body {
    hebal::block::router_summary [regsub -line {^#stdCellPinNoAp\s+= 0\n} [router_log router_clean] {}]
} -returnCodes error -result {the detailed router printed no #stdCellPinNoAp}

test flow-router-no-macro-count {a log without the count of macro pins with no access point fails} -body {
    hebal::block::router_summary [regsub -line {^#macroNoAp\s+= 0\n} [router_log router_clean] {}]
} -returnCodes error -result {the detailed router printed no #macroNoAp}

test flow-router-no-vias {a log without the count of vias after the router completes fails} -body {
    set text [router_log router_clean]
    set last [string last "Total number of vias = " $text]
    hebal::block::router_summary [string replace $text $last [string first \n $text $last] ""]
} -returnCodes error -result {the detailed router printed no count of vias}

test flow-router-empty {an empty log fails} -body {
    hebal::block::router_summary ""
} -returnCodes error -result {the detailed router printed no count of violations}

# inputs

test flow-setting-unset {an unset variable fails with its name} -body {
    unset -nocomplain ::env(HEBAL_FLOW_TEST)
    hebal::block::setting HEBAL_FLOW_TEST
} -returnCodes error -result {HEBAL_FLOW_TEST is not set}

test flow-setting-empty {an empty variable fails with its name} -body {
    set ::env(HEBAL_FLOW_TEST) ""
    hebal::block::setting HEBAL_FLOW_TEST
} -cleanup {
    unset -nocomplain ::env(HEBAL_FLOW_TEST)
} -returnCodes error -result {HEBAL_FLOW_TEST is not set}

test flow-lef-order {the technology LEF, the site and the cells are read in that order} -setup {
    set folder [file join $scratch lef]
    file mkdir $folder
    touch [file join $folder hebal_site.lef]
    touch [file join $folder TAP.lef]
    touch [file join $folder INV_1.lef]
    set tech [touch [file join $scratch tech.tlef]]
} -body {
    lmap path [hebal::block::lef_files $tech $folder] {file tail $path}
} -cleanup {
    file delete -force $folder $tech
} -result {tech.tlef hebal_site.lef INV_1.lef TAP.lef}

test flow-lef-no-site {a folder without the site fails, naming it} -setup {
    set folder [file join $scratch lef]
    file mkdir $folder
    touch [file join $folder INV_1.lef]
    set tech [touch [file join $scratch tech.tlef]]
} -body {
    hebal::block::lef_files $tech $folder
} -cleanup {
    file delete -force $folder $tech
} -returnCodes error -match glob -result {missing input: */lef/hebal_site.lef}

test flow-lef-no-cell {a folder with the site alone fails} -setup {
    set folder [file join $scratch lef]
    file mkdir $folder
    touch [file join $folder hebal_site.lef]
} -body {
    hebal::block::lef_files [file join $scratch tech.tlef] $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no cell LEF in */lef}

test flow-lef-no-tech {a missing technology LEF fails, naming it} -body {
    hebal::block::lef_files [file join $root nokit.tlef] [file join $root lef]
} -returnCodes error -match glob -result {missing input: */nokit.tlef}

test flow-committed-lef {the committed LEF folder holds the site and every cell of the Makefile} -body {
    set tech [touch [file join $scratch tech.tlef]]
    set names [lmap path [hebal::block::lef_files $tech [file join $root lef]] {file rootname [file tail $path]}]
    lsort [lrange $names 2 end]
} -result [lsort [makefile_list CELLS]]

# The flow stops on a missing input before it places anything, so this runs
# OpenROAD for about a second.
test flow-missing-liberty {the flow fails on a missing Liberty file and names it} -body {
    set env_saved [array get ::env]
    array set ::env [list HEBAL_TECH_LEF [touch [file join $scratch tech.tlef]] HEBAL_LEF [file join $root lef] \
        HEBAL_LIBERTY [file join $scratch hebal_nokit.lib] HEBAL_NETLIST [file join $root block slice4.v] \
        HEBAL_OUT $scratch HEBAL_REPORT [file join $scratch slice4.txt]]
    set status [catch {exec openroad -exit -no_init -no_splash [file join $root block flow.tcl] </dev/null 2>@1} output]
    array unset ::env HEBAL_*
    array set ::env $env_saved
    list $status [string match "*missing input: */hebal_nokit.lib*" $output] [file exists [file join $scratch slice4.txt]]
} -result {1 1 0}

# report

test flow-report {the report gives the counts, the areas and the router's figures} -body {
    hebal::block::report [dict create openroad 26Q2 instances {INV_1 2 TAP 4 FILL 10} \
        die_width 20160 die_height 13320 core_width 14400 core_height 6660 rows 2 cell_area 47952000 \
        tap_distance 7000 wire_length 120 layers {met1 70 met2 50} vias 31 violations 0 pins_without_access 0]
} -result {Generated by block/flow.tcl in make block, with OpenROAD 26Q2.

cell                     instances
INV_1                    2
TAP                      4
FILL                     10
total                    16

die                      20.160 um by 13.320 um
core                     14.400 um by 6.660 um, 2 rows
core area                95.90 um2
cell area                47.95 um2, FILL excluded
utilisation              50.0 %
tap distance             7.000 um
routed wire length       120 um (met1 70, met2 50)
vias                     31
router violations        0
pins without access      0}

file delete -force $scratch
cleanupTests
