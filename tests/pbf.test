package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root study pbf.tcl]

set cases [file join $root tests cases study]
set scratch [scratch_folder pbf]
set names {i(vs_d1) v(o_i1)}

proc ramp {top} {
    set values {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend values [expr {$top * $i / 10.0}]
    }
    return $values
}

# tables

test pbf-table-1 {a table is read by column} -body {
    set table [pbf::read_table [file join $cases table_good.txt] $names]
    list [lindex [dict get $table v-sweep] end] [lindex [dict get $table i(vs_d1)] 2] [llength [dict get $table v(o_i1)]]
} -result {3.00000000e-01 7.69929081e-11 4}

test pbf-table-2 {a column under another name fails} -body {
    pbf::read_table [file join $cases table_renamed.txt] $names
} -returnCodes error -match glob -result {*has column v(o_i2) where v(o_i1) was expected}

test pbf-table-3 {a missing column fails} -body {
    pbf::read_table [file join $cases table_missing_column.txt] $names
} -returnCodes error -match glob -result {*has 2 columns, not 3}

test pbf-table-4 {a short row fails} -body {
    pbf::read_table [file join $cases table_short_row.txt] $names
} -returnCodes error -match glob -result {*line 4 has 2 values, not 3}

test pbf-table-5 {a garbled value fails} -body {
    pbf::read_table [file join $cases table_garbled.txt] $names
} -returnCodes error -match glob -result {*line 4, column i(vs_d1) is '7.69929O81e-11', not a number}

test pbf-table-6 {a header without rows fails} -body {
    pbf::read_table [file join $cases table_header_only.txt] $names
} -returnCodes error -match glob -result {*holds no sweep}

test pbf-table-7 {a missing table fails} -body {
    pbf::read_table [file join $cases absent.txt] $names
} -returnCodes error -match glob -result {no table *absent.txt}

# device figures

proc sweep {top start s_mv} {
    set vgs [ramp $top]
    list $vgs [lmap v $vgs {expr {$start * 10 ** ($v * 1000 / $s_mv)}}]
}

test pbf-figures-1 {on- and off-current are the ends of the full sweep} -body {
    lassign [sweep 0.5 1e-13 90] vgs full
    set figures [pbf::device_figures $vgs $full $full 0.5 25]
    list [format %.3e [dict get $figures ion]] [format %.3e [dict get $figures ioff]] \
        [format %.2f [dict get $figures full s_mv]] [dict exists $figures unresolved]
} -result {3.594e-08 1.000e-13 90.00 0}

test pbf-figures-2 {an off-current just below the floor is unresolved, not zero} -body {
    lassign [sweep 0.5 [expr {$pbf::floor * 0.99}] 90] vgs full
    set figures [pbf::device_figures $vgs $full $full 0.5 25]
    list [dict exists $figures ioff] [dict get $figures unresolved] [dict get $figures reasons]
} -result {0 ioff {ioff is 9.9e-19 A, below 1e-18 A}}

test pbf-figures-3 {an off-current at the floor is kept} -body {
    lassign [sweep 0.5 $pbf::floor 90] vgs full
    dict get [pbf::device_figures $vgs $full $full 0.5 25] ioff
} -result 1e-18

test pbf-figures-4 {a sweep that stops short of VDD fails} -body {
    lassign [sweep 0.45 1e-13 90] vgs full
    pbf::device_figures $vgs $full $full 0.5 25
} -returnCodes error -match glob -result {the sweep runs from 0.0 to 0.45 V, not from 0 to 0.5 V}

test pbf-figures-5 {an on-current below the floor is unresolved, not zero} -body {
    lassign [sweep 0.5 1e-28 90] vgs full
    set figures [pbf::device_figures $vgs $full $full 0.5 25]
    list [dict exists $figures ion] [dict get $figures unresolved] [lindex [split [dict get $figures reasons] \;] 0]
} -result {0 {ion ioff full half} {ion is 3.594e-23 A, below 1e-18 A}}

# sizes

test pbf-instances-1 {in the combined session only the narrow nfet is under 0.42 um, at the shortest length} -body {
    set plan [dict get $pbf::plans full]
    set narrow {}
    dict for {key tag} [pbf::instances $plan combined] {
        lassign $key device w l
        if {$w < 0.42} {
            lappend narrow $key
        }
    }
    set narrow
} -result {{special_nfet_01v8 0.36 0.15}}

test pbf-instances-2 {the discrete session holds the four devices at the check sizes and nothing under 0.42 um} -body {
    set plan [dict get $pbf::plans full]
    set sizes {}
    dict for {key tag} [pbf::instances $plan discrete] {
        lassign $key device w l
        dict lappend sizes $device "$w $l"
    }
    set sizes
} -result {nfet_01v8_lvt {{0.42 0.15} {1 0.15} {1 0.5}} pfet_01v8 {{0.42 0.15} {1 0.15} {1 0.5}} nfet_01v8 {{0.42 0.15} {1 0.15} {1 0.5}} pfet_01v8_hvt {{0.42 0.15} {1 0.15} {1 0.5}}}

test pbf-instances-4 {a plan without a narrow width has no narrow nfet} -body {
    set plan [dict replace [dict get $pbf::plans reduced] narrow {}]
    lsearch -all -inline -index 0 [dict keys [pbf::instances $plan combined]] special_nfet_01v8
} -result {}

test pbf-instances-5 {a plan without checks has no discrete session} -body {
    set plan [dict get $pbf::plans reduced]
    list [pbf::session_count $plan] [pbf::session_count [dict replace $plan checks {}]] \
        [pbf::session_count [dict get $pbf::plans full]]
} -result {4 2 10}

test pbf-type-1 {the narrow nfet is an nfet and an unknown device fails} -body {
    list [pbf::type special_nfet_01v8] [pbf::type pfet_01v8_hvt] [catch {pbf::type nfet_03v3_nvt}]
} -result {n p 1}

test pbf-instances-3 {every swept device reaches 5 um wide and 1 um long} -body {
    set plan [dict get $pbf::plans full]
    set widest {}
    set longest {}
    dict for {key tag} [pbf::instances $plan combined] {
        lassign $key device w l
        if {![dict exists $pbf::devices $device]} {
            continue
        }
        if {![dict exists $widest $device] || $w > [dict get $widest $device]} {
            dict set widest $device $w
        }
        if {![dict exists $longest $device] || $l > [dict get $longest $device]} {
            dict set longest $device $l
        }
    }
    list $widest $longest
} -result {{nfet_01v8_lvt 5 pfet_01v8 5 nfet_01v8 5 pfet_01v8_hvt 5} {nfet_01v8_lvt 1 pfet_01v8 1 nfet_01v8 1 pfet_01v8_hvt 1}}

proc with_kit {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $saved
    return -options $options $result
}

proc library_kit {name case} {
    set kit [file join $::scratch $name]
    file mkdir [file join $kit sky130A libs.tech combined]
    file copy -force [file join $::cases $case] [file join $kit sky130A libs.tech combined sky130.lib.spice]
    return $kit
}

test pbf-models-1 {a corner's section gives its lines with absolute paths, and no other section's} -setup {
    set kit [library_kit good library_good.spice]
} -body {
    with_kit $kit {
        string map [list [file join $kit sky130A libs.tech combined] LIB] [pbf::model_lines combined tt]
    }
} -cleanup {
    file delete -force $kit
} -result {{.param mc_mm_switch=0} {.include "LIB/corners/tt.spice"}}

test pbf-models-2 {a corner that the library lacks fails} -setup {
    set kit [library_kit good library_good.spice]
} -body {
    with_kit $kit {
        pbf::model_lines combined sf
    }
} -cleanup {
    file delete -force $kit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section sf}

test pbf-models-3 {a section without .endl fails} -setup {
    set kit [library_kit no_endl library_no_endl.spice]
} -body {
    with_kit $kit {
        pbf::model_lines combined tt
    }
} -cleanup {
    file delete -force $kit
} -returnCodes error -match glob -result {*: the section tt has no .endl}

test pbf-models-4 {a line that is neither .param nor .include fails} -setup {
    set kit [library_kit stray library_stray.spice]
} -body {
    with_kit $kit {
        pbf::model_lines combined tt
    }
} -cleanup {
    file delete -force $kit
} -returnCodes error -match glob -result {*section tt: 'xcell a b cell' is neither .param nor .include}

test pbf-models-5 {a section that includes nothing fails} -setup {
    set kit [library_kit no_include library_no_include.spice]
} -body {
    with_kit $kit {
        pbf::model_lines combined tt
    }
} -cleanup {
    file delete -force $kit
} -returnCodes error -match glob -result {*section tt, includes no file}

test pbf-deck-1 {a pfet sees the sweep through the controlled sources} -setup {
    set kit [library_kit deck library_good.spice]
} -body {
    with_kit $kit {
        set session [pbf::deck [dict get $pbf::plans reduced] combined tt /run]
    }
    set tag [dict get $session instances {pfet_01v8 1 0.15}]
    string map [list $tag TAG] [lsearch -inline -all -regexp [split [dict get $session text] \n] "_$tag "]
} -cleanup {
    file delete -force $kit
} -result {{vs_TAG 0 s_TAG 0} {x_TAG dp gp s_TAG 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15}}

test pbf-deck-2 {a kit without the model library fails} -body {
    with_kit [file join $scratch nokit] {
        pbf::deck [dict get $pbf::plans reduced] combined tt /run
    }
} -returnCodes error -match glob -result {no model library at *nokit*}

test pbf-deck-3 {the narrow nfet hangs on the swept node as an nfet} -setup {
    set kit [library_kit narrow library_good.spice]
} -body {
    with_kit $kit {
        set session [pbf::deck [dict get $pbf::plans reduced] combined tt /run]
    }
    set tag [dict get $session instances {special_nfet_01v8 0.36 0.15}]
    string map [list $tag TAG] [lsearch -inline -all -regexp [split [dict get $session text] \n] "_$tag "]
} -cleanup {
    file delete -force $kit
} -result {{vs_TAG s_TAG 0 0} {x_TAG dn g s_TAG 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15}}

# tables of the manual

# rows of pair, VDD, W, L, In, Ip, PBF and the linear PBF, with one point unresolved
set width_rows {
    {base 0.5 0.42 0.15 1 1 0.42 0.34} {base 0.5 1 0.15 1 1 0.34 0.34} {base 0.5 5 0.15 1 1 0.084 0.34}
    {hvt 0.5 0.42 0.15 1 1 0.16 0.081} {hvt 0.5 1 0.15 1 1 0.081 0.081} {hvt 0.5 5 0.15 1 {} {} 0.081}
}
set small_plan {vdds 0.5 lengths 0.15}

# spans of 0.42 / 0.084 = 5 and 0.16 / 0.081 = 1.975
test pbf-span-1 {the span of a column does not depend on the order of its rows} -body {
    set forward [lindex [pbf::pbf_table $small_plan $width_rows 2 {pbf::is_shortest {lengths 0.15}}] end]
    set backward [lindex [pbf::pbf_table $small_plan [lreverse $width_rows] 2 {pbf::is_shortest {lengths 0.15}}] end]
    list $forward $backward
} -result {{{largest / smallest} 5 1.98} {{largest / smallest} 5 1.98}}

test pbf-span-2 {an unresolved point shows as such and stays out of the span} -body {
    lrange [pbf::pbf_table $small_plan $width_rows 2 {pbf::is_shortest {lengths 0.15}}] 2 3
} -result {{5 0.084 unresolved} {{linear W/L} 0.34 0.081}}

# manual template

test pbf-fill-1 {each placeholder line becomes its table} -body {
    pbf::fill "Title\n\n@first@\ntext @second@ stays\n@second@" {first {table one} second {table two}}
} -result "Title\n\ntable one\ntext @second@ stays\ntable two"

test pbf-fill-2 {a placeholder without a table fails} -body {
    pbf::fill "@first@\n@third@" {first {table one}}
} -returnCodes error -result {the template places a table third that the study does not make}

test pbf-fill-3 {a table that the template never places fails} -body {
    pbf::fill "@first@" {first {table one} second {table two}}
} -returnCodes error -result {the template never places the table second}

test pbf-fill-4 {a figure is placed inside its line} -body {
    pbf::fill "PBF is {{pbf}} at {{vdd}} V." {} {pbf 0.337 vdd 0.5}
} -result {PBF is 0.337 at 0.5 V.}

test pbf-fill-5 {a figure that the study does not make fails} -body {
    pbf::fill "PBF is {{pbf}} at {{vdd}} V." {} {pbf 0.337}
} -returnCodes error -result {the template places a figure 'vdd' that the study does not make}

test pbf-fill-6 {a figure that the template never places fails} -body {
    pbf::fill "PBF is {{pbf}}." {} {pbf 0.337 vdd 0.5}
} -returnCodes error -result {the template never places the figure vdd}

test pbf-fill-7 {an unclosed figure fails} -body {
    pbf::fill "PBF is {{pbf}} at \{\{vdd V." {} {pbf 0.337 vdd 0.5}
} -returnCodes error -result "the template has an unclosed figure in ' at \{\{vdd V.'"

# Unglued, 0.42 would end the first line at 77 characters and um begin the second.
test pbf-fill-8 {a paragraph with a figure is wrapped again and keeps each number with its unit} -body {
    pbf::fill "Heading\n-------\n\nThe first line of a paragraph that runs on\nand on and on to the width of {{width}} um.\n\nuntouched\nlines" \
        {} {width 0.42}
} -result "Heading\n-------\n\nThe first line of a paragraph that runs on and on and on to the width of\n0.42 um.\n\nuntouched\nlines"

# figures of the page

test pbf-significant-1 {two significant digits without an exponent} -body {
    lmap value {26.4 9.31 0.00137 180.3 1e-5 -0.0456} {pbf::significant $value}
} -result {26 9.3 0.0014 180 0.000010 -0.046}

test pbf-significant-2 {a garbled figure fails} -body {
    pbf::significant 2.4O
} -returnCodes error -result {a figure of the page is '2.4O', not a number}

test pbf-span-text-1 {a span reads the same in both orders} -body {
    list [pbf::span_text {5.4 26.2}] [pbf::span_text {26.2 5.4}] [pbf::span_text {12.1 12.4}]
} -result {{5.4 to 26} {5.4 to 26} 12}

test pbf-span-text-2 {a span of no values fails} -body {
    pbf::span_text {}
} -returnCodes error -result {a span of no values}

test pbf-span-text-3 {a missing value in a span fails} -body {
    pbf::span_text {5.4 {} 26.2}
} -returnCodes error -result {a value of a span is '', not a number}

test pbf-direction-phrase-1 {each direction has a phrase and an unknown one fails} -body {
    list [pbf::direction_phrase away] [pbf::direction_phrase "towards, inverted"] [catch {pbf::direction_phrase aside}]
} -result {{away from 1} {past 1 and nearer to it} 1}

test pbf-side-1 {a PBF above 1 is strong-P and below 1 strong-N} -body {
    list [pbf::side 2.4] [pbf::side 0.35] [pbf::side 1]
} -result {strong-P strong-N balanced}

test pbf-speed-phrase-1 {devices of one type at one speed, and of mixed speed} -body {
    set analysis {speed {{sf 0.5 nfet_01v8_lvt 1 2 2 fast} {sf 0.5 nfet_01v8 1 2 2 fast} {sf 0.5 pfet_01v8 2 1 0.5 slow}
        {sf 0.5 pfet_01v8_hvt 1 2 2 fast}}}
    list [pbf::speed_phrase $analysis sf n] [pbf::speed_phrase $analysis sf p]
} -result {{a fast nfet} {pfets of mixed speed}}

test pbf-speed-phrase-2 {a corner with no row fails} -body {
    pbf::speed_phrase {speed {{sf 0.5 nfet_01v8_lvt 1 2 2 fast}}} fs n
} -returnCodes error -result {the speed table has no nfet at fs}

# run time

test pbf-timing-1 {a run time without the number of cores fails} -body {
    pbf::read_timing [file join $cases timing_no_cores.txt]
} -returnCodes error -match glob -result {*timing_no_cores.txt gives no cores}

test pbf-timing-2 {a garbled CPU time fails} -body {
    pbf::read_timing [file join $cases timing_garbled.txt]
} -returnCodes error -match glob -result {cpu_s in *timing_garbled.txt is '7S6.0', not a number}

test pbf-timing-3 {a run time that is not names and values fails} -body {
    pbf::read_timing [file join $cases timing_odd.txt]
} -returnCodes error -match glob -result {*timing_odd.txt is not a list of names and values}

test pbf-timing-4 {a missing run time fails} -body {
    pbf::read_timing [file join $cases absent.txt]
} -returnCodes error -match glob -result {no run time at *absent.txt}

test pbf-timing-5 {the CPU time counts a child that has finished} -body {
    set before [pbf::cpu_seconds]
    exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}
    expr {[pbf::cpu_seconds] - $before > 0.1}
} -result 1

# reduced study against a second simulation

# The second simulation reads each device's own drain current (@m...[id]) at single operating points, where the study
# reads source currents off DC sweeps, and finds the switching point with a measure in place of the study's
# interpolation. Its models come through .lib, where the study reads the corner's section itself.
set on_devices {
    xs nfet special_nfet_01v8 0.36 xn42 nfet nfet_01v8 0.42 xl42 nfet nfet_01v8_lvt 0.42
    xp42 pfet pfet_01v8 0.42 xp1195 pfet pfet_01v8 1.195 xh42 pfet pfet_01v8_hvt 0.42 xh1 pfet pfet_01v8_hvt 1
}

proc second_deck {corner} {
    set lines [list "* second simulation of study points, corner $corner" \
        ".lib [pbf::kit_path sky130A/libs.tech/combined/sky130.lib.spice] $corner" ".temp 25"]
    lappend lines "vn dn 0 0.5" "vgn gn 0 0.5" "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
    lappend lines "vp dp 0 0" "vgp gp 0 0" "vsp sp 0 0.5" "xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    lappend lines "von don 0 0.5" "vop dop 0 0"
    set printed {}
    foreach {instance type device w} $::on_devices {
        if {$type eq "nfet"} {
            lappend lines "$instance don don 0 0 sky130_fd_pr__$device w=$w l=0.15"
        } else {
            lappend lines "$instance dop dop sp sp sky130_fd_pr__$device w=$w l=0.15"
        }
        lappend printed @m.$instance.msky130_fd_pr__$device\[id\]
    }
    lappend lines "va a 0 0" "vsupply supply 0 0.5"
    lappend lines "xin y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15" "xip y a supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    lappend lines ".control" "option abstol=1e-18" "op"
    lappend lines "print @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.xp.msky130_fd_pr__pfet_01v8\[id\]"
    foreach name $printed {
        lappend lines "print $name"
    }
    foreach {name vgs} {off 0 low 0.05 high 0.2} {
        lappend lines "alter vgn dc=$vgs" "op" "let n_$name = @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\]" "print n_$name"
    }
    lappend lines "dc va 0 0.5 0.0005" "meas dc vm when v(y)=v(a)" ".endc" ".end"
    join $lines \n
}

# The hvt pfet in the kit's discrete models, loaded through the corner file alone.
proc discrete_deck {} {
    set corners [file join [file dirname [pbf::kit_path sky130A/libs.tech/ngspice/sky130.lib.spice]] corners]
    set lines [list "* second simulation of a study point, discrete models" ".param mc_mm_switch=0" \
        ".param mc_pr_switch=0" ".include [file join $corners tt.spice]" ".temp 25"]
    lappend lines "vp dp 0 0" "vg g 0 0" "vs s 0 0.5" "xh1 dp g s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
    lappend lines ".control" "op" "let hvt_discrete = @m.xh1.msky130_fd_pr__pfet_01v8_hvt\[id\]" "print hvt_discrete" \
        ".endc" ".end"
    join $lines \n
}

# A pfet_01v8_hvt at -40 C in the study's bench, and in a bench with its source at VDD.
set cold_plan {corners tt vdds 0.5 temps -40 widths 1 lengths 0.15 length_widths {} narrow {} checks {}}

proc raised_deck {} {
    set lines [list "* pfet with its source at VDD" \
        ".lib [pbf::kit_path sky130A/libs.tech/combined/sky130.lib.spice] tt" ".temp -40" ".option abstol=1e-18"]
    lappend lines "vdd vdd 0 0.5" "vgate g 0 0" "egate gp vdd 0 g 1" "vs vdd s 0"
    lappend lines "x1 0 gp s vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
    lappend lines ".control" "dc vgate 0 0.25 0.005" "print i(vs)" "let points = length(v(g))" "print points" ".endc" ".end"
    join $lines \n
}

set study_ok [expr {![catch {
    set analysis [pbf::study reduced [file join $scratch study] [file join $scratch reports] \
        [file join $scratch study.rst] [pbf::workers]]
    set cold [pbf::deck $cold_plan combined tt [file join $scratch cold]]
    set second {n_off n_low n_high vm}
    set logs [hebal::ngspice::run_all [list [list [second_deck tt] [file join $scratch tt] $second] \
        [list [second_deck sf] [file join $scratch sf] $second] \
        [list [dict get $cold text] [file join $scratch cold] [dict keys [dict get $cold points]]] \
        [list [raised_deck] [file join $scratch raised] points] \
        [list [discrete_deck] [file join $scratch discrete] hvt_discrete]] [pbf::workers]]
} message]}]
testConstraint study $study_ok

test pbf-points-1 {each sweep of a session expects its points at 5 mV steps} -constraints study -body {
    dict get $cold points
} -result {points_1 101 points_2 101}

test pbf-points-2 {a session that prints its points passes} -body {
    pbf::check_points {points {points_1 101 points_2 61}} {points_1 101.0 points_2 61.0}
} -result {}

test pbf-points-3 {a sweep one point short fails} -body {
    pbf::check_points {points {points_1 101 points_2 61}} {points_1 101.0 points_2 60.0}
} -returnCodes error -result {sweep points_2 has 60 points, not 61}

test pbf-points-4 {a sweep that prints no points fails} -body {
    pbf::check_points {points {points_1 101 points_2 61}} {points_1 101.0}
} -returnCodes error -result {the log prints no points_2}

test pbf-study-1 {the reduced study and the second simulation run} -body {
    expr {$study_ok ? "ran" : $message}
} -result ran

proc printed {log name} {
    set pattern [string map {[ \\[ ] \\]} $name]
    if {![regexp -line "^\\s*$pattern\\s*=\\s*(\\S+)" $log -> value]} {
        error "the second simulation prints no $name"
    }
    return [expr {abs($value)}]
}

proc within {measured expected tolerance} {
    set ratio [expr {$measured / $expected}]
    expr {abs($ratio - 1) <= $tolerance ? "ok" : "$measured against $expected"}
}

# N and P swapped would give 1/PBF, about 3, and a factor of 2 would show as 0.5 or 2.
test pbf-study-2 {the PBF at the reference point matches a second simulation} -constraints study -body {
    set log [lindex $logs 0]
    set pbf [lindex [pbf::row_of [dict get $analysis width] base 0.5 1 0.15] 6]
    within $pbf [expr {[printed $log @m.xp.msky130_fd_pr__pfet_01v8\[id\]] / [printed $log @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\]]}] 0.01
} -result ok

test pbf-study-3 {the off-current matches a second simulation} -constraints study -body {
    set row [pbf::row_of [dict get $analysis slope] combined nfet_01v8_lvt 0.5 1 0.15]
    within [lindex $row 6] [printed [lindex $logs 0] n_off] 0.01
} -result ok

# The lvt nfet's slope is nearly constant from 0 to 0.25 V, so a chord from 50 to 200 mV lies within a few % of the fit.
test pbf-study-4 {S matches a chord of a second simulation} -constraints study -body {
    set log [lindex $logs 0]
    set chord [expr {150 / log10([printed $log n_high] / [printed $log n_low])}]
    within [lindex [pbf::row_of [dict get $analysis slope] combined nfet_01v8_lvt 0.5 1 0.15] 7] $chord 0.03
} -result ok

test pbf-study-5 {the switching point matches a measure of a second simulation} -constraints study -body {
    foreach row [dict get $analysis vm] {
        if {[dict get $row corner] eq "tt" && [dict get $row pair] eq "base" && [dict get $row w] == 1 && [dict get $row l] == 0.15} {
            set vm [dict get $row vm]
        }
    }
    set difference [expr {abs($vm - [printed [lindex $logs 0] vm]) * 1000}]
    expr {$difference < 0.5 ? "ok" : "$difference mV apart"}
} -result ok

# R10 of the design review: the sf corner gives a fast nfet and a slow pfet, whatever the model file's comment says.
test pbf-study-6 {the sf currents and the fast device match a second simulation} -constraints study -body {
    set sf [lindex $logs 1]
    set tt [lindex $logs 0]
    set result {}
    foreach device {nfet_01v8_lvt pfet_01v8} instance {xn xp} {
        set row [pbf::row_of [dict get $analysis speed] sf 0.5 $device]
        set current [printed $sf @m.$instance.msky130_fd_pr__$device\[id\]]
        set typical [printed $tt @m.$instance.msky130_fd_pr__$device\[id\]]
        lappend result [within [lindex $row 4] $current 0.01] [lindex $row 6] [expr {$current > $typical ? "fast" : "slow"}]
    }
    set result
} -result {ok fast fast ok slow slow}

# Below 1e-19 A the study's current is still an exponential, with each 5 mV step within a factor of 2 of the median step.
test pbf-bench-1 {the study's bench resolves a cold hvt pfet where a source at VDD does not} -constraints study -body {
    set tag [dict get $cold instances {pfet_01v8_hvt 1 0.15}]
    set table [pbf::read_table [file join $scratch cold [pbf::table_name -40 0.5 full]] \
        [concat [dict get $cold currents] [dict get $cold outputs]]]
    set currents [lrange [dict get $table i(vs_$tag)] 0 50]
    set steps {}
    foreach i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$i0 <= 0 || $i1 <= 0} {
            error "a current of [expr {min($i0, $i1)}] A"
        }
        lappend steps [expr {log10($i1 / $i0)}]
    }
    set median [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    set rough {}
    foreach step $steps {
        if {$step < $median / 2 || $step > $median * 2} {
            lappend rough $step
        }
    }

    set raised {}
    foreach line [split [lindex $logs 3] \n] {
        if {[regexp {^\d+\s+\S+\s+(\S+)\s*$} $line -> current] && $current <= 0} {
            lappend raised $current
        }
    }
    list [expr {[lindex $currents 0] < 1e-19}] [llength $rough] [expr {[llength $raised] > 0}]
} -result {1 0 1}

test pbf-study-7 {every report and plot says that it is generated} -constraints study -body {
    set unmarked {}
    foreach path [glob -directory [file join $scratch reports] *.csv *.svg] {
        set channel [open $path]
        set head [join [list [gets $channel] [gets $channel] [gets $channel]] \n]
        close $channel
        if {![regexp -line {^(# |<!-- )generated by study/pbf.tcl;} $head]} {
            lappend unmarked [file tail $path]
        }
    }
    list [llength [glob -directory [file join $scratch reports] *.csv *.svg]] $unmarked
} -result {13 {}}

proc on_current {log instance} {
    foreach {name type device w} [concat $::on_devices {xn nfet nfet_01v8_lvt 1 xp pfet pfet_01v8 1}] {
        if {$name eq $instance} {
            return [printed $log @m.$instance.msky130_fd_pr__$device\[id\]]
        }
    }
    error "no device $instance"
}

# Swapping the narrow and the wide nfet would give 1/1.86, and Ip over the wrong nfet the other PBF column.
test pbf-study-8 {the narrow nfet's current ratios match a second simulation} -constraints study -body {
    set log [lindex $logs 0]
    set row [pbf::row_of [dict get $analysis narrow] tt 0.5]
    list [within [lindex $row 5] [expr {[on_current $log xs] / [on_current $log xn42]}] 0.01] \
        [within [lindex $row 6] [expr {[on_current $log xh42] / [on_current $log xs]}] 0.01] \
        [within [lindex $row 7] [expr {[on_current $log xh42] / [on_current $log xn42]}] 0.01]
} -result {ok ok ok}

# At tt the discrete pfet_01v8_hvt carries about 1.65 times the current of the combined one.
test pbf-study-9 {the two libraries' ratio matches a second simulation} -constraints study -body {
    set row [pbf::row_of [dict get $analysis libraries] tt 0.5 pfet_01v8_hvt 1 0.15]
    set discrete [printed [lindex $logs 4] hvt_discrete]
    set combined [on_current [lindex $logs 0] xh1]
    list [within [lindex $row 7] [expr {$discrete / $combined}] 0.01] [within [lindex $row 5] $combined 0.01] \
        [within [lindex $row 6] $discrete 0.01]
} -result {ok ok ok}

# The reduced plan sweeps 0.42, 1 and 1.195 um, of which 1.195 um is wider than the n stripe.
test pbf-study-10 {the sizing room matches a second simulation} -constraints study -body {
    set log [lindex $logs 0]
    set row [pbf::row_of [dict get $analysis sizing] base 0.5]
    list [lrange $row 2 5] \
        [within [lindex $row 6] [expr {[on_current $log xp42] / [on_current $log xn]}] 0.01] \
        [within [lindex $row 7] [expr {[on_current $log xp1195] / [on_current $log xl42]}] 0.01]
} -result {{0.42 1 0.42 1.195} ok ok}

test pbf-study-11 {the run time counts the study's ngspice runs} -constraints study -body {
    set timing [dict get $analysis timing]
    list [expr {[dict get $timing elapsed_s] > 0}] [expr {[dict get $timing cpu_s] > 1}] \
        [expr {[dict get $timing workers] == [pbf::workers]}]
} -result {1 1 1}

test pbf-study-12 {the reduced page places every figure and names what the plan lacks} -constraints study -body {
    set channel [open [file join $scratch study.rst]]
    set text [read $channel]
    close $channel
    list [regexp {\{\{|\}\}|@\w+@} $text] [regexp {the fs\s+section \(not in this\s+run\)} $text] \
        [regexp {special_nfet_01v8 at 0.36 um carries 1.9 times} $text]
} -result {0 1 1}

test pbf-study-13 {the page's figures do not depend on the order of the rows} -constraints study -body {
    set reversed $analysis
    foreach name {width length slope vm vm_summary corners speed libraries narrow sizing} {
        dict set reversed $name [lreverse [dict get $analysis $name]]
    }
    set plan [dict get $pbf::plans reduced]
    set forward [lsort -stride 2 [pbf::figures $plan $analysis [dict get $analysis timing]]]
    set backward [lsort -stride 2 [pbf::figures $plan $reversed [dict get $analysis timing]]]
    expr {$forward eq $backward ? "same" : "differ"}
} -result same

test pbf-study-14 {a width row with an on-current below the floor fails the page's figures} -constraints study -body {
    set broken $analysis
    dict set broken width [lreplace [dict get $analysis width] 0 0 [lreplace [lindex [dict get $analysis width] 0] 5 6 {} {}]]
    pbf::figures [dict get $pbf::plans reduced] $broken [dict get $analysis timing]
} -returnCodes error -result {base at 0.5 V, W = 0.42 um, L = 0.15 um: an on-current is below the floor}

file delete -force $scratch
cleanupTests
