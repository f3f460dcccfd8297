package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]
set scratch [scratch_folder settle]
file mkdir $scratch

# The committed settle benches run with ideal cells, whose outputs rise with a
# time constant of 200 ns and fall with one of 100 ns into the bench's 2 fF,
# so that each rise takes 200 ns x ln 10 = 460.517 ns to 90 % and each fall
# 100 ns x ln 10 = 230.259 ns to 10 % from the input's edge.
set figures {
    INV_1     {fall_ns fall rise_ns rise}
    INV_2     {fall_ns fall rise_ns rise}
    BUF_2     {rise_ns rise fall_ns fall}
    TH22_1    {set_ns rise reset_ns fall}
    TH22_2    {set_ns rise reset_ns fall}
    TH24COMP_1 {set_a_ns rise reset_a_ns fall set_b_ns rise reset_b_ns fall set_c_ns rise reset_c_ns fall set_d_ns rise reset_d_ns fall}
    TH33_1    {set_a_ns rise reset_a_ns fall set_b_ns rise reset_b_ns fall set_c_ns rise reset_c_ns fall}
    TH23_1    {set_a_ns rise reset_a_ns fall set_b_ns rise reset_b_ns fall set_c_ns rise reset_c_ns fall}
    TH34W2_1  {set_ns rise reset_ns fall set_a_ns rise reset_b_ns fall}
    TH12_1    {rise_a_ns rise fall_a_ns fall rise_b_ns rise fall_b_ns fall}
    TH13_1    {rise_a_ns rise fall_a_ns fall rise_b_ns rise fall_b_ns fall rise_c_ns rise fall_c_ns fall}
}

# The slow cells take 950 ns x ln 10 = 2187.5 ns on every edge, just under the
# sizing loop's settle limit of 2250 ns, so that a bench whose next input edge
# comes sooner stops the output and fails the case. Each of their edges starts
# from up to 1.5 % of the swing that the edge before left, so they are held to
# 2 %.
set slow [file join $scratch slow.spice]
set channel [open $slow w]
puts -nonewline $channel [string map {1e8 4.75e8 5e7 4.75e8} [read [set ideal_channel [open [file join $root tests cases settle ideal.spice]]]]]
close $ideal_channel
close $channel

proc ideal {cell {cells ""} {rise 200} {fall 100} {tolerance 0.5}} {
    if {$cells eq ""} {
        set cells [file join $::root tests cases settle ideal.spice]
    }
    set text [hebal::ngspice::deck [file join $::root benches settle_$cell.sp] [list $cells] {vdd 0.5}]
    set names [dict keys [dict get $::figures $cell]]
    set folder [file join $::scratch $cell-[file rootname [file tail $cells]]]
    if {[catch {hebal::ngspice::values [hebal::ngspice::run $text $folder $names]} values]} {
        return "no figures"
    }
    set result {}
    dict for {name edge} [dict get $::figures $cell] {
        set expected [expr {($edge eq "rise" ? $rise : $fall) * log(10)}]
        set value [hebal::ngspice::figure $values $name]
        lappend result $name [expr {abs($value - $expected) < $tolerance ? "ok" : "$value ns against $expected"}]
    }
    return $result
}

test settle-cells {every cell that the loop sizes has a settle bench in signoff/hebal.toml} -body {
    set text [read [set channel [open [file join $root signoff hebal.toml]]]][close $channel]
    lmap cell [makefile_list SIZED_CELLS] {
        expr {[regexp "\\nname = \"settle_$cell\"\\ndeck = \"benches/settle_$cell.sp\"\\n" $text]
            && [file exists [file join $root benches settle_$cell.sp]]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test settle-figures {the figures of each bench are those of the cases} -body {
    lsort [dict keys $figures]
} -result [lsort [makefile_list SIZED_CELLS]]

foreach cell [dict keys $figures] {
    test settle-ideal-$cell "the settle bench of $cell measures an ideal cell's rise and fall from the input's edge" -body {
        ideal $cell
    } -result [concat {*}[lmap {name edge} [dict get $figures $cell] {list $name ok}]]

    test settle-window-$cell "the settle bench of $cell measures a cell that settles just within the loop's limit" -body {
        ideal $cell $slow 950 950 44
    } -result [concat {*}[lmap {name edge} [dict get $figures $cell] {list $name ok}]]
}

file delete -force $scratch
cleanupTests
