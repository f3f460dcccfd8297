package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set scratch [scratch_folder make]
file mkdir $scratch

# Run the signoff target with a stand-in command that prints TEXT and exits
# with STATUS. Returns 0 when the target passes.
proc gate {text status} {
    set script [file join $::scratch stand_in.sh]
    set channel [open $script w]
    puts $channel "printf '%b' '$text'\nexit $status"
    close $channel
    catch {exec make -C $::root --no-print-directory signoff "SIGNOFF=sh $script" \
        SIGNOFF_OUT=[file join $::scratch signoff.out] 2>@1}
}

test make-pass {PASS with exit 0 passes} -body {
    gate {checks\nSIGNOFF PASS hebal\n} 0
} -result 0

test make-open {OPEN with exit 0 passes} -body {
    gate {checks\nSIGNOFF OPEN hebal (not signed off): open: routed\n} 0
} -result 0

test make-fail {FAIL with exit 1 fails} -body {
    gate {checks\nSIGNOFF FAIL hebal\n} 1
} -result 1

test make-error {ERROR with exit 2 fails} -body {
    gate {SIGNOFF ERROR hebal\n} 2
} -result 1

test make-partial {PARTIAL fails even with exit 0} -body {
    gate {SIGNOFF PARTIAL hebal\n} 0
} -result 1

test make-pass-nonzero {PASS with a non-zero exit fails} -body {
    gate {SIGNOFF PASS hebal\n} 1
} -result 1

test make-not-last {PASS that is not the last line fails} -body {
    gate {SIGNOFF PASS hebal\nTraceback\n} 0
} -result 1

test make-silent {no output fails} -body {
    gate {} 0
} -result 1

# a missing kit

# Run make with PDK_ROOT unset or set to the given value. Returns the exit
# status and the lines printed.
proc without_kit {goal {value unset}} {
    set saved $::env(PDK_ROOT)
    if {$value eq "unset"} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    set status [catch {exec make -C $::root --no-print-directory {*}$goal 2>@1} output]
    set ::env(PDK_ROOT) $saved
    list $status [split [string trim $output] \n]
}

test make-kit-unset {make without PDK_ROOT stops with one line naming it} -body {
    without_kit {}
} -match glob -result {1 {{Makefile:*: \*\*\* PDK_ROOT is not set; *}}}

test make-kit-empty {make views with an empty PDK_ROOT stops with one line naming it} -body {
    without_kit views ""
} -match glob -result {1 {{Makefile:*: \*\*\* PDK_ROOT is empty; *}}}

test make-kit-nokit {make test with a PDK_ROOT that holds no kit stops with one line naming it} -body {
    without_kit test [file join $scratch nokit]
} -match glob -result {1 {{Makefile:*: \*\*\* PDK_ROOT (*/nokit) holds no sky130A kit: *}}}

test make-kit-clean {make clean needs no kit} -body {
    without_kit {-n clean}
} -result {0 {{rm -rf build}}}

# adopt

# A tree with the sources and a stand-in view of every cell, built after
# the sources.
proc adopt_tree {name} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    foreach item {Makefile cells char lef lib verilog} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    set now [clock seconds]
    foreach path [glob -directory $tree cells/* cells/*/* char/*] {
        file mtime $path [expr {$now - 100}]
    }
    file mkdir [file join $tree build lef] [file join $tree build lib] [file join $tree build verilog]
    foreach cell [makefile_list CELLS] {
        write_view [file join $tree build lef $cell.lef] "built $cell"
    }
    foreach corner [makefile_list CORNERS] {
        write_view [file join $tree build lib hebal_$corner.lib] "built $corner"
    }
    foreach cell [makefile_list LOGIC_CELLS] {
        write_view [file join $tree build verilog $cell.v] "built $cell"
    }
    return $tree
}

proc write_view {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc adopt {tree} {
    set status [catch {exec make -C $tree --no-print-directory adopt 2>@1} output]
    set adopted {}
    foreach path [lsort [glob -directory $tree lef/*.lef lib/*.lib verilog/*.v]] {
        set channel [open $path r]
        if {[string match "built *" [gets $channel]]} {
            lappend adopted [file tail $path]
        }
        close $channel
    }
    list $status [lindex [split [string trim $output] \n] 0] $adopted
}

test make-adopt-fresh {fresh views are adopted} -body {
    adopt [adopt_tree fresh]
} -result [list 0 {} [concat [lsort [lmap cell [makefile_list CELLS] {string cat $cell .lef}]] \
    [lsort [lmap corner [makefile_list CORNERS] {string cat hebal_ $corner .lib}]] \
    [lsort [lmap cell [makefile_list LOGIC_CELLS] {string cat $cell .v}]]]]

test make-adopt-missing {a missing view is refused and nothing is adopted} -body {
    set tree [adopt_tree missing]
    file delete [file join $tree build lef TAP.lef]
    adopt $tree
} -result {1 {adopt: build/lef/TAP.lef is missing; run make views} {}}

test make-adopt-missing-verilog {a missing Verilog view of a logic cell is refused} -body {
    set tree [adopt_tree missing-verilog]
    file delete [file join $tree build verilog TH22_1.v]
    adopt $tree
} -result {1 {adopt: build/verilog/TH22_1.v is missing; run make views} {}}

test make-adopt-stale-cdl {a LEF older than its CDL is refused} -body {
    set tree [adopt_tree stale-cdl]
    file mtime [file join $tree cells TH22_1 TH22_1.cdl] [clock seconds]
    file mtime [file join $tree build lef TH22_1.lef] [expr {[clock seconds] - 10}]
    adopt $tree
} -result {1 {adopt: build/lef/TH22_1.lef is older than cells/TH22_1/TH22_1.cdl; run make views} {}}

test make-adopt-stale-template {a LEF older than the template is refused} -body {
    set tree [adopt_tree stale-template]
    file mtime [file join $tree cells template.tcl] [clock seconds]
    file mtime [file join $tree build lef INV_1.lef] [expr {[clock seconds] - 10}]
    adopt $tree
} -result {1 {adopt: build/lef/INV_1.lef is older than cells/template.tcl; run make views} {}}

test make-adopt-stale-verilog {a Verilog model older than the Liberty of its delays is refused} -body {
    set tree [adopt_tree stale-verilog]
    file mtime [file join $tree build verilog INV_1.v] [expr {[clock seconds] - 10}]
    adopt $tree
} -result {1 {adopt: build/verilog/INV_1.v is older than build/lib/hebal_tt_025C_0v50.lib; run make views} {}}

test make-adopt-stale-description {a Liberty older than a cell description is refused} -body {
    set tree [adopt_tree stale-description]
    file mtime [file join $tree cells INV_1 cell.tcl] [clock seconds]
    foreach path [glob -directory [file join $tree build] lef/*.lef lib/*.lib verilog/*.v] {
        file mtime $path [expr {[clock seconds] - 10}]
    }
    adopt $tree
} -result {1 {adopt: build/lef/INV_1.lef is older than cells/INV_1/cell.tcl; run make views} {}}

test make-adopt-stale-lib {a Liberty older than the characteriser is refused} -body {
    set tree [adopt_tree stale-lib]
    file mtime [file join $tree char characterise.tcl] [clock seconds]
    file mtime [file join $tree build lib hebal_tt_025C_1v80.lib] [expr {[clock seconds] - 10}]
    adopt $tree
} -result {1 {adopt: build/lib/hebal_tt_025C_1v80.lib is older than char/characterise.tcl; run make views} {}}

test make-adopt-missing-lib {a missing Liberty is refused} -body {
    set tree [adopt_tree missing-lib]
    file delete [file join $tree build lib hebal_tt_025C_1v80.lib]
    adopt $tree
} -result {1 {adopt: build/lib/hebal_tt_025C_1v80.lib is missing; run make views} {}}

test make-adopt-missing-source {a missing source of a view is refused} -body {
    set tree [adopt_tree missing-source]
    file delete [file join $tree char conditions.tcl]
    adopt $tree
} -result {1 {adopt: char/conditions.tcl, a source of build/lib/hebal_tt_025C_0v50.lib, is missing} {}}

file delete -force $scratch
cleanupTests
