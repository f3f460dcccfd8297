package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root loop tune.tcl]
set cases [file join $root tests cases paint]
set scratch [scratch_folder floorplan]
file mkdir $scratch

set grow [file join $cases GROW]
set grow_cdl [read [set channel [open [file join $grow GROW.cdl]]]][close $channel]

proc grow_text {wn wp} {
    regsub {(?n)^(MN0 .*)W=\S+} $::grow_cdl "\\1W=$wn" text
    regsub {(?n)^(MP0 .*)W=\S+} $text "\\1W=$wp" text
    return $text
}

proc grow_cdl {wn wp} {
    set path [file join $::scratch GROW.cdl]
    set channel [open $path w]
    puts -nonewline $channel [grow_text $wn $wp]
    close $channel
    hebal::cdl::read $path GROW
}

set two {
    3 {
        n  n {MN0}  0.67
        p  p {MP0}  1.195
    }
    4 {
        n  n {MN0}  1.035
        p  p {MP0}  1.195
    }
}

proc choice {wn wp} {
    lrange [hebal::template::floorplan [grow_cdl $wn $wp] GROW $::two] 0 1
}

# the floorplans read
test floorplan-forms-1 {floorplans are read in order of width, whatever order they are given in} -body {
    dict keys [hebal::template::forms GROW [list 4 [dict get $two 4] 3 [dict get $two 3]]]
} -result {3 4}

test floorplan-forms-2 {a table line is stripe, side, devices and largest width} -body {
    dict get [hebal::template::forms GROW $two] 4
} -result {n {n MN0 1.035} p {p MP0 1.195}}

test floorplan-forms-3 {a wider floorplan may leave a stripe the same room} -body {
    dict keys [hebal::template::forms GROW [string map {1.035 0.67} $two]]
} -result {3 4}

# refusals of the floorplans
test floorplan-refuse-1 {a line of three fields is refused} -body {
    hebal::template::forms GROW {3 {n n {MN0}}}
} -returnCodes error -result {the GROW floorplan of 3 sites has the line 'n n {MN0}', which does not read STRIPE SIDE {DEVICES} LARGEST}

test floorplan-refuse-2 {a side other than n or p is refused} -body {
    hebal::template::forms GROW {3 {n x {MN0} 0.67}}
} -returnCodes error -match glob -result {the GROW floorplan of 3 sites has the line 'n x {MN0} 0.67'*}

test floorplan-refuse-3 {a largest width that is no number is refused} -body {
    hebal::template::forms GROW {3 {n n {MN0} wide}}
} -returnCodes error -match glob -result {the GROW floorplan of 3 sites has the line 'n n {MN0} wide'*}

test floorplan-refuse-4 {a stripe given twice is refused} -body {
    hebal::template::forms GROW {3 {
        n n {MN0} 0.67
        n n {MN0} 0.6
    }}
} -returnCodes error -result {the GROW floorplan of 3 sites gives the stripe n twice}

test floorplan-refuse-5 {floorplans with other stripes are refused} -body {
    hebal::template::forms GROW [list 3 [dict get $two 3] 4 {n n {MN0} 1.035}]
} -returnCodes error -result {the GROW floorplans of 3 and 4 sites have other stripes}

test floorplan-refuse-6 {a stripe that holds other devices in a wider floorplan is refused} -body {
    hebal::template::forms GROW [list 3 [dict get $two 3] 4 [string map {MN0 MN1} [dict get $two 4]]]
} -returnCodes error -result {the stripe n of the GROW floorplans of 3 and 4 sites holds other devices}

test floorplan-refuse-7 {a wider floorplan that leaves a stripe 5 nm less room is refused} -body {
    hebal::template::forms GROW [string map {1.035 0.665} $two]
} -returnCodes error -result {the stripe n leaves 0.665 um in the GROW floorplan of 4 sites, less than the 0.67 um of 3 sites}

test floorplan-refuse-8 {a width in sites that is no whole number is refused} -body {
    hebal::template::forms GROW [list three [dict get $two 3]]
} -returnCodes error -match glob -result {*floorplan of 'three' sites is no whole number of sites}

test floorplan-refuse-9 {a width in sites given twice is refused} -body {
    hebal::template::forms GROW [list 3 [dict get $two 3] 3 [dict get $two 4]]
} -returnCodes error -result {the GROW floorplans give a width in sites twice}

test floorplan-refuse-10 {no floorplan at all is refused} -body {
    hebal::template::forms GROW {}
} -returnCodes error -result {the floorplans of GROW read as no list of SITES {TABLE}}

# the floorplan that a CDL takes
test floorplan-choice-1 {an n width at the room of three sites takes three sites} -body {
    choice 0.67 1.0
} -result {3 {n 0.67 p 1.0}}

test floorplan-choice-2 {an n width 5 nm past the room of three sites takes four} -body {
    choice 0.675 1.0
} -result {4 {n 0.675 p 1.0}}

test floorplan-choice-3 {widths at the room of four sites take four} -body {
    choice 1.035 1.195
} -result {4 {n 1.035 p 1.195}}

test floorplan-choice-4 {an n width past the widest floorplan is refused, naming it} -body {
    choice 1.04 1.0
} -returnCodes error -result {MN0 at 1.04 um is wider than the 1.035 um that the GROW floorplan of 4 sites leaves}

test floorplan-choice-5 {a p width past every floorplan is refused} -body {
    choice 0.65 1.2
} -returnCodes error -result {MP0 at 1.2 um is wider than the 1.195 um that the GROW floorplan of 4 sites leaves}

# Magic and signoff: each floorplan painted at its limits, with drc and lvs
set runs {
    three   0.65  1.0
    limit   0.67  1.195
    four    0.675 1.0
    widest  1.035 1.195
    least   0.42  0.42
}
set jobs {}
foreach {name wn wp} $runs {
    set tree [drawn_tree [file join $scratch $name] GROW $grow [grow_text $wn $wp]]
    lappend jobs [list $tree [drawn_script GROW]]
}
set results [hebal::tune::parallel $jobs [hebal::ngspice::cores]]

proc result {name} {
    set index [lsearch -exact [lmap {run wn wp} $::runs {set run}] $name]
    lassign [lindex $::results $index] status output
    set tree [lindex $::jobs $index 0]
    set mag [file join $tree build mag GROW.mag]
    set width ""
    if {[file exists $mag]} {
        regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} [read [set channel [open $mag]]][close $channel] -> width
        set width [format %.2f [expr {$width * 0.005}]]
    }
    list $width [drawn_verdict $status $output]
}

test floorplan-paint-1 {GROW at its seed widths paints three sites, clean} -body {
    result three
} -result {1.44 clean}

test floorplan-paint-2 {GROW at the room of three sites paints three sites, clean} -body {
    result limit
} -result {1.44 clean}

test floorplan-paint-3 {GROW 5 nm past the room of three sites paints four sites, clean} -body {
    result four
} -result {1.92 clean}

test floorplan-paint-4 {GROW at the room of four sites paints four sites, clean} -body {
    result widest
} -result {1.92 clean}

test floorplan-paint-5 {GROW at the least widths paints three sites, clean} -body {
    result least
} -result {1.44 clean}

file delete -force $scratch
cleanupTests
