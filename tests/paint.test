package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set cases [file join $root tests cases paint]
set scratch [scratch_folder paint]

proc seed_tree {name {cell INV_1}} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    foreach item {Makefile cells} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    exec make -C $tree --no-print-directory paint CELL=$cell
    return $tree
}

# The seed is painted first, and a view of every later step is put beside
# it, so that stale views lie in build/ before the paint with the bad CDL.
proc paint_with {name cdl {cell INV_1}} {
    set tree [seed_tree $name $cell]
    stale_views $tree $cell
    if {$cdl eq ""} {
        file delete [file join $tree cells $cell $cell.cdl]
    } else {
        file copy -force $cdl [file join $tree cells $cell $cell.cdl]
    }
    set status [catch {exec make -C $tree --no-print-directory paint CELL=$cell 2>@1} output]
    list $status $output [built $tree $cell]
}

proc stale_views {tree cell} {
    foreach view [list lef/$cell.lef extracted/$cell.spice extracted/$cell.gds verilog/$cell.v] {
        set path [file join $tree build $view]
        file mkdir [file dirname $path]
        close [open $path w]
    }
}

test paint-seed {the seed paints a layout and its GDS} -body {
    built [seed_tree seed]
} -result {gds/INV_1.gds mag/INV_1.mag}

test paint-narrow {a width under the least fails and leaves no layout} -body {
    lassign [paint_with narrow [file join $cases INV_1_narrow.cdl]] status output left
    list $status [string match "*cells/INV_1/INV_1.cdl:3: MN0 nfet_01v8_lvt W=0.415 is under the least width 0.42 um*" $output] $left
} -result {1 1 {}}

test paint-wide {an n device 5 nm wider than the floorplan fails and leaves no layout} -body {
    lassign [paint_with wide [file join $cases INV_1_wide.cdl]] status output left
    list $status [string match "*MN0 at 0.675 um is wider than the 0.67 um that the INV_1 floorplan of 3 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-p-wide {a p device 5 nm wider than the floorplan fails and leaves no layout} -body {
    lassign [paint_with p-wide [file join $cases INV_1_p_wide.cdl]] status output left
    list $status [string match "*MP0 at 1.2 um is wider than the 1.195 um that the INV_1 floorplan of 3 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-missing {a missing CDL fails and leaves no layout} -body {
    lassign [paint_with missing ""] status output left
    list $status [string match "*cells/INV_1/INV_1.cdl: cannot open the CDL file*" $output] $left
} -result {1 1 {}}

# TH22_1 floorplan
test paint-th22-seed {the TH22_1 seed paints a layout and its GDS} -body {
    built [seed_tree th22-seed TH22_1] TH22_1
} -result {gds/TH22_1.gds mag/TH22_1.mag}

test paint-th22-set-wide {a set stack just wider than the floorplan fails and leaves no layout} -body {
    lassign [paint_with th22-set-wide [file join $cases TH22_1_set_wide.cdl] TH22_1] status output left
    list $status [string match "*MNSETA, MNSETB at 0.975 um is wider than the 0.97 um that the TH22_1 floorplan of 9 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-th22-reset-wide {a reset stack just wider than the floorplan fails} -body {
    lassign [paint_with th22-reset-wide [file join $cases TH22_1_reset_wide.cdl] TH22_1] status output left
    list $status [string match "*MPRESETA, MPRESETB at 1.19 um is wider than the 1.185 um*" $output] $left
} -result {1 1 {}}

test paint-th22-hold-n-wide {an n hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th22-hold-n-wide [file join $cases TH22_1_hold_n_wide.cdl] TH22_1] status output left
    list $status [string match "*MNHOLD, MNHOLDA, MNHOLDB at 1.095 um is wider than the 1.09 um*" $output] $left
} -result {1 1 {}}

test paint-th22-hold-p-wide {a p hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th22-hold-p-wide [file join $cases TH22_1_hold_p_wide.cdl] TH22_1] status output left
    list $status [string match "*MPHOLD, MPHOLDA, MPHOLDB at 0.69 um is wider than the 0.685 um*" $output] $left
} -result {1 1 {}}

test paint-th22-out-n-wide {an output nfet just wider than the floorplan fails} -body {
    lassign [paint_with th22-out-n-wide [file join $cases TH22_1_out_n_wide.cdl] TH22_1] status output left
    list $status [string match "*MNOUT at 0.95 um is wider than the 0.945 um*" $output] $left
} -result {1 1 {}}

test paint-th22-out-p-wide {an output pfet just wider than the floorplan fails} -body {
    lassign [paint_with th22-out-p-wide [file join $cases TH22_1_out_p_wide.cdl] TH22_1] status output left
    list $status [string match "*MPOUT at 1.19 um is wider than the 1.185 um*" $output] $left
} -result {1 1 {}}

test paint-th22-unequal {hold devices of one stripe with unequal widths fail} -body {
    lassign [paint_with th22-unequal [file join $cases TH22_1_unequal.cdl] TH22_1] status output left
    list $status [string match "*MNHOLD, MNHOLDA, MNHOLDB must share one type and one width*" $output] $left
} -result {1 1 {}}

# TH23_1 floorplan
test paint-th23-seed {the TH23_1 seed paints a layout and its GDS} -body {
    built [seed_tree th23-seed TH23_1] TH23_1
} -result {gds/TH23_1.gds mag/TH23_1.mag}

test paint-th23-set-wide {a set stack just wider than the floorplan fails and leaves no layout} -body {
    lassign [paint_with th23-set-wide [file join $cases TH23_1_set_wide.cdl] TH23_1] status output left
    list $status [string match "*MNSETA, MNSETAB, MNSETAC, MNSETB, MNSETBC at 0.975 um is wider than the 0.97 um that the TH23_1 floorplan of 12 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-th23-hold-n-wide {an n hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th23-hold-n-wide [file join $cases TH23_1_hold_n_wide.cdl] TH23_1] status output left
    list $status [string match "*MNHOLD, MNHOLDA, MNHOLDB, MNHOLDC at 0.975 um is wider than the 0.97 um*" $output] $left
} -result {1 1 {}}

test paint-th23-out-n-wide {an output nfet just wider than the floorplan fails} -body {
    lassign [paint_with th23-out-n-wide [file join $cases TH23_1_out_n_wide.cdl] TH23_1] status output left
    list $status [string match "*MNOUT at 0.655 um is wider than the 0.65 um*" $output] $left
} -result {1 1 {}}

test paint-th23-hold-p-wide {a p hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th23-hold-p-wide [file join $cases TH23_1_hold_p_wide.cdl] TH23_1] status output left
    list $status [string match "*MPHOLD, MPHOLDA, MPHOLDAB, MPHOLDAC, MPHOLDB, MPHOLDBC at 0.51 um is wider than the 0.505 um*" $output] $left
} -result {1 1 {}}

test paint-th23-reset-wide {a reset stack just wider than the floorplan fails} -body {
    lassign [paint_with th23-reset-wide [file join $cases TH23_1_reset_wide.cdl] TH23_1] status output left
    list $status [string match "*MPRESETA, MPRESETB, MPRESETC at 1.19 um is wider than the 1.185 um*" $output] $left
} -result {1 1 {}}

test paint-th23-out-p-wide {an output pfet just wider than the floorplan fails} -body {
    lassign [paint_with th23-out-p-wide [file join $cases TH23_1_out_p_wide.cdl] TH23_1] status output left
    list $status [string match "*MPOUT at 1.2 um is wider than the 1.195 um*" $output] $left
} -result {1 1 {}}

test paint-th23-unequal {hold devices of one stripe with unequal widths fail} -body {
    lassign [paint_with th23-unequal [file join $cases TH23_1_unequal.cdl] TH23_1] status output left
    list $status [string match "*MNHOLD, MNHOLDA, MNHOLDB, MNHOLDC must share one type and one width*" $output] $left
} -result {1 1 {}}

# TH34W2_1 floorplan
test paint-th34w2-seed {the TH34W2_1 seed paints a layout and its GDS} -body {
    built [seed_tree th34w2-seed TH34W2_1] TH34W2_1
} -result {gds/TH34W2_1.gds mag/TH34W2_1.mag}

test paint-th34w2-set-wide {set nfets just wider than the floorplan fail and leave no layout} -body {
    lassign [paint_with th34w2-set-wide [file join $cases TH34W2_1_set_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MNSETA, MNSETAB, MNSETAC, MNSETAD, MNSETB, MNSETC, MNSETD at 1.07 um is wider than the 1.065 um that the TH34W2_1 floorplan of 17 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-th34w2-hold-n-wide {an n hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th34w2-hold-n-wide [file join $cases TH34W2_1_hold_n_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MNHOLD, MNHOLDA, MNHOLDB, MNHOLDC, MNHOLDD at 1.07 um is wider than the 1.065 um*" $output] $left
} -result {1 1 {}}

test paint-th34w2-out-n-wide {an output nfet just wider than the floorplan fails} -body {
    lassign [paint_with th34w2-out-n-wide [file join $cases TH34W2_1_out_n_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MNOUT at 0.895 um is wider than the 0.89 um*" $output] $left
} -result {1 1 {}}

test paint-th34w2-hold-p-wide {a p hold stripe just wider than the floorplan fails} -body {
    lassign [paint_with th34w2-hold-p-wide [file join $cases TH34W2_1_hold_p_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MPHOLD, MPHOLDA, MPHOLDAB, MPHOLDAC, MPHOLDAD, MPHOLDB, MPHOLDC, MPHOLDD at 0.525 um is wider than the 0.52 um*" $output] $left
} -result {1 1 {}}

test paint-th34w2-reset-wide {a reset stack just wider than the floorplan fails} -body {
    lassign [paint_with th34w2-reset-wide [file join $cases TH34W2_1_reset_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MPRESETA, MPRESETB, MPRESETC, MPRESETD at 1.2 um is wider than the 1.195 um*" $output] $left
} -result {1 1 {}}

test paint-th34w2-out-p-wide {an output pfet just wider than the floorplan fails} -body {
    lassign [paint_with th34w2-out-p-wide [file join $cases TH34W2_1_out_p_wide.cdl] TH34W2_1] status output left
    list $status [string match "*MPOUT at 1.2 um is wider than the 1.195 um*" $output] $left
} -result {1 1 {}}

test paint-th34w2-unequal {set nfets of unequal widths fail} -body {
    lassign [paint_with th34w2-unequal [file join $cases TH34W2_1_unequal.cdl] TH34W2_1] status output left
    list $status [string match "*MNSETA, MNSETAB, MNSETAC, MNSETAD, MNSETB, MNSETC, MNSETD must share one type and one width*" $output] $left
} -result {1 1 {}}

# INV_2 floorplan
test paint-inv2-seed {the INV_2 seed paints a layout and its GDS} -body {
    built [seed_tree inv2-seed INV_2] INV_2
} -result {gds/INV_2.gds mag/INV_2.mag}

test paint-inv2-n-wide {n fingers just wider than the floorplan fail and leave no layout} -body {
    lassign [paint_with inv2-n-wide [file join $cases INV_2_n_wide.cdl] INV_2] status output left
    list $status [string match "*MN0, MN1 at 0.91 um is wider than the 0.905 um that the INV_2 floorplan of 3 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-inv2-p-wide {p fingers just wider than the floorplan fail} -body {
    lassign [paint_with inv2-p-wide [file join $cases INV_2_p_wide.cdl] INV_2] status output left
    list $status [string match "*MP0, MP1 at 1.2 um is wider than the 1.195 um*" $output] $left
} -result {1 1 {}}

test paint-inv2-unequal {n fingers of unequal widths fail} -body {
    lassign [paint_with inv2-unequal [file join $cases INV_2_unequal.cdl] INV_2] status output left
    list $status [string match "*MN0, MN1 must share one type and one width*" $output] $left
} -result {1 1 {}}

test paint-inv2-one-finger {an n side given as one device fails} -body {
    lassign [paint_with inv2-one-finger [file join $cases INV_2_one_finger.cdl] INV_2] status output left
    list $status [string match "*cells/INV_2/INV_2.cdl: cell INV_2 has no device MN1*" $output] $left
} -result {1 1 {}}

test paint-inv2-three-fingers {a third n finger fails, as the stripe has room for two} -body {
    lassign [paint_with inv2-three-fingers [file join $cases INV_2_three_fingers.cdl] INV_2] status output left
    list $status [string match "*needs 3 fingers of 0.65 um, a stripe of 1.54 um, where the room is 1.17 um (at most 2 fingers)*" $output] $left
} -result {1 1 {}}

# BUF_2 floorplan
test paint-buf2-seed {the BUF_2 seed paints a layout and its GDS} -body {
    built [seed_tree buf2-seed BUF_2] BUF_2
} -result {gds/BUF_2.gds mag/BUF_2.mag}

test paint-buf2-in-n-wide {an input nfet just wider than the floorplan fails and leaves no layout} -body {
    lassign [paint_with buf2-in-n-wide [file join $cases BUF_2_in_n_wide.cdl] BUF_2] status output left
    list $status [string match "*MNIN at 0.585 um is wider than the 0.58 um that the BUF_2 floorplan of 4 sites leaves*" $output] $left
} -result {1 1 {}}

test paint-buf2-out-n-wide {output nfets just wider than the floorplan fail} -body {
    lassign [paint_with buf2-out-n-wide [file join $cases BUF_2_out_n_wide.cdl] BUF_2] status output left
    list $status [string match "*MNOUT0, MNOUT1 at 0.91 um is wider than the 0.905 um*" $output] $left
} -result {1 1 {}}

test paint-buf2-in-p-wide {an input pfet just wider than the floorplan fails} -body {
    lassign [paint_with buf2-in-p-wide [file join $cases BUF_2_in_p_wide.cdl] BUF_2] status output left
    list $status [string match "*MPIN at 0.9 um is wider than the 0.895 um*" $output] $left
} -result {1 1 {}}

test paint-buf2-out-p-wide {output pfets just wider than the floorplan fail} -body {
    lassign [paint_with buf2-out-p-wide [file join $cases BUF_2_out_p_wide.cdl] BUF_2] status output left
    list $status [string match "*MPOUT0, MPOUT1 at 1.2 um is wider than the 1.195 um*" $output] $left
} -result {1 1 {}}

test paint-buf2-unequal {output pfets of unequal widths fail} -body {
    lassign [paint_with buf2-unequal [file join $cases BUF_2_unequal.cdl] BUF_2] status output left
    list $status [string match "*MPOUT0, MPOUT1 must share one type and one width*" $output] $left
} -result {1 1 {}}

test paint-buf2-three-fingers {a third output nfet fails} -body {
    lassign [paint_with buf2-three-fingers [file join $cases BUF_2_three_fingers.cdl] BUF_2] status output left
    list $status [string match "*BUF_2 is drawn for two output fingers a side, not 3 on the n side*" $output] $left
} -result {1 1 {}}

# the narrow nfet

# The LVTN band of the template makes every nfet an nfet_01v8_lvt, so the
# narrow nfet is painted on a copy of the template without it, as the hvt
# option will be.
proc narrow_extract {name cdl} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    foreach item {Makefile cells} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    set template [file join $tree cells template.tcl]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set band {    hint LVTN [list 0 0 $width $well_bottom]}
    if {[string first $band $text] < 0} {
        error "the template has no LVTN band"
    }
    set channel [open $template w]
    puts -nonewline $channel [string map [list $band {}] $text]
    close $channel
    file copy -force [file join $::cases $cdl] [file join $tree cells INV_1 INV_1.cdl]
    file mkdir [file join $tree signoff]
    file copy [file join $::cases narrow.toml] [file join $tree signoff]
    exec make -C $tree --no-print-directory paint CELL=INV_1

    # signoff writes under the folder that it runs from
    set here [pwd]
    cd $tree
    set status [catch {exec signoff extract signoff/narrow.toml INV_1 2>@1} output]
    cd $here
    if {$status} {
        error $output
    }
    set channel [open [file join $tree build extracted INV_1.spice] r]
    set devices [lsearch -all -inline -regexp [split [read $channel] \n] {^X\S*\s+Y A VGND}]
    close $channel
    lmap line $devices {regexp -inline {sky130_fd_pr__\S+} $line}
}

test paint-special-036 {a special_nfet_01v8 of 0.36 um extracts as special_nfet_01v8} -body {
    narrow_extract special-036 INV_1_special.cdl
} -result {sky130_fd_pr__special_nfet_01v8}

test paint-special-041 {a special_nfet_01v8 of 0.41 um, the widest, extracts as special_nfet_01v8} -body {
    narrow_extract special-041 INV_1_special_wide.cdl
} -result {sky130_fd_pr__special_nfet_01v8}

# a failed abstract
test paint-abstract-failed {a failed abstract removes the LEF of the cell} -body {
    set tree [seed_tree abstract-failed]
    stale_views $tree INV_1
    set channel [open [file join $tree cells abstract.tcl] w]
    puts $channel "puts stderr {abstract: stand-in failure}\nexit 1"
    close $channel
    set status [catch {exec make -C $tree --no-print-directory lef CELL=INV_1 2>@1} output]
    list $status [string match "*abstract: stand-in failure*" $output] [built $tree]
} -result {1 1 {extracted/INV_1.gds extracted/INV_1.spice gds/INV_1.gds mag/INV_1.mag verilog/INV_1.v}}

file delete -force $scratch
cleanupTests
