package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set scratch [scratch_folder marking]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Paint cells in a copy of the tree whose template has the given lines
# replaced, and return the status and output of the marking check on their GDS.
proc marking {name cells {replace {}}} {
    set tree [file join $::scratch $name]
    file mkdir $tree
    foreach item {Makefile cells} {
        file copy [file join $::root $item] [file join $tree $item]
    }
    set template [file join $tree cells template.tcl]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    foreach {old new} $replace {
        if {[string first $old $text] < 0} {
            error "the template has no line '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $template w]
    puts -nonewline $channel $text
    close $channel
    exec make -C $tree --no-print-directory paint CELL=[join $cells " "]
    check [lmap cell $cells {file join $tree build gds $cell.gds}]
}

# the exit status of the check and its output, with folders cut from the paths
proc check {paths} {
    set status 0
    if {[catch {exec $::python [file join $::root cells marking.py] {*}$paths 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [regsub -all {/\S*/} $output {}]
}

test marking-cells {every cell carries areaid.standardc over exactly its placement boundary} -body {
    marking cells {INV_1 TH22_1 TH23_1 TH34W2_1 TAP FILL}
} -result {0 {}}

test marking-short {areaid.standardc 5 nm short of the right edge fails} -body {
    marking short FILL {{hint STDCELL [list 0 0 $width $height]} {hint STDCELL [list 0 0 [expr {$width - 0.005}] $height]}}
} -result {1 {FILL.gds: areaid.standardc (81/4) of FILL is (0,0;0,3.33;0.475,3.33;0.475,0), where the placement boundary is (0,0;0,3.33;0.48,3.33;0.48,0)}}

test marking-over {areaid.standardc 5 nm past the top edge fails} -body {
    marking over FILL {{hint STDCELL [list 0 0 $width $height]} {hint STDCELL [list 0 0 $width [expr {$height + 0.005}]]}}
} -result {1 {FILL.gds: areaid.standardc (81/4) of FILL is (0,0;0,3.335;0.48,3.335;0.48,0), where the placement boundary is (0,0;0,3.33;0.48,3.33;0.48,0)}}

test marking-none {a cell without areaid.standardc fails} -body {
    marking none FILL {{hint STDCELL [list 0 0 $width $height]} {}}
} -result {1 {FILL.gds: areaid.standardc (81/4) of FILL is nothing, where the placement boundary is (0,0;0,3.33;0.48,3.33;0.48,0)}}

test marking-missing {a missing GDS fails} -body {
    check [list [file join $scratch nosuch.gds]]
} -match glob -result {1 {nosuch.gds: cannot be read: *}}

test marking-garbled {a file that is no GDS fails} -setup {
    file mkdir $scratch
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "no stream"
    close $channel
} -body {
    check [list $path]
} -match glob -result {1 {garbled.gds: cannot be read: *}}

test marking-usage {a call without a GDS fails} -body {
    check {}
} -result {2 {usage: marking.py GDS ...}}

file delete -force $scratch
cleanupTests
