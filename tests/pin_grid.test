package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells pin_grid.tcl]
set cases [file join $root tests cases pin_grid]

proc case_problems {name} {
    hebal::pin_grid::problems [file join $::cases $name.lef]
}

# the committed cells

test pin_grid-cells-1 {every signal pin of every committed LEF covers the mcon square of each grid point in its li1} -body {
    set found {}
    foreach path [lsort [glob [file join $root lef *.lef]]] {
        if {[file tail $path] ne "hebal_site.lef"} {
            lappend found {*}[hebal::pin_grid::problems $path]
        }
    }
    set found
} -result {}

test pin_grid-cells-2 {every committed cell LEF is read, with its signal pins} -body {
    lmap path [lsort [glob [file join $root lef *.lef]]] {
        if {[file tail $path] eq "hebal_site.lef"} {
            continue
        }
        set lef [hebal::pin_grid::read_lef $path]
        list [dict get $lef name] [lsort [dict keys [dict get $lef pins]]]
    }
} -result {{BUF_2 {A VGND VNB VPB VPWR Y}} {FILL {VGND VNB VPB VPWR}} {INV_1 {A VGND VNB VPB VPWR Y}} {INV_2 {A VGND VNB VPB VPWR Y}} {TAP {VGND VNB VPWR}} {TH12_1 {A B VGND VNB VPB VPWR Y}} {TH13_1 {A B C VGND VNB VPB VPWR Y}} {TH22_1 {A B VGND VNB VPB VPWR Y}} {TH22_2 {A B VGND VNB VPB VPWR Y}} {TH23_1 {A B C VGND VNB VPB VPWR Y}} {TH24COMP_1 {A B C D VGND VNB VPB VPWR Y}} {TH33_1 {A B C VGND VNB VPB VPWR Y}} {TH34W2_1 {A B C D VGND VNB VPB VPWR Y}} {TIEHI {HI VGND VNB VPB VPWR}} {TIELO {LO VGND VNB VPB VPWR}}}

# the rule at its limits

test pin_grid-fits {a bar whose edges meet the mcon squares of its grid points passes} -body {
    case_problems fits
} -result {}

test pin_grid-short-top {a bar 5 nm short of the mcon square at its top fails at each grid point} -body {
    case_problems short_top
} -result {{BAR: pin A covers the grid point (0.240, 1.665) but not the mcon square around it} {BAR: pin A covers the grid point (0.720, 1.665) but not the mcon square around it} {BAR: pin A covers the mcon square of no grid point}}

test pin_grid-short-left {a bar 5 nm short of the mcon square at its left end fails at that grid point only} -body {
    case_problems short_left
} -result {{BAR: pin A covers the grid point (0.240, 1.665) but not the mcon square around it}}

test pin_grid-th22-a {pin A of TH22_1 as it was drawn fails at the two grid points away from its tab} -body {
    case_problems th22_pin_a
} -result {{TH22_A: pin A covers the grid point (1.680, 1.665) but not the mcon square around it} {TH22_A: pin A covers the grid point (2.160, 1.665) but not the mcon square around it}}

test pin_grid-split {an mcon square covered by two rectangles together passes} -body {
    case_problems split
} -result {}

test pin_grid-no-point {a pin that covers no grid point fails} -body {
    case_problems no_point
} -result {{NONE: pin A covers the mcon square of no grid point}}

test pin_grid-no-li1 {a signal pin with no li1 fails} -body {
    case_problems no_li1
} -result {{METAL: pin A has no li1}}

# inputs that cannot be read

test pin_grid-missing {a missing LEF fails} -body {
    case_problems nosuch
} -returnCodes error -match glob -result {no LEF at */nosuch.lef}

test pin_grid-garbled {a garbled coordinate fails with its line} -body {
    case_problems garbled_rect
} -returnCodes error -match glob -result {*/garbled_rect.lef:10: '1.58O' is not a coordinate in um with at most three decimals}

test pin_grid-short-rect {a RECT with three coordinates fails with its line} -body {
    case_problems short_rect
} -returnCodes error -match glob -result {*/short_rect.lef:10: 'RECT 0.155 1.580 0.805 ;' is not a RECT statement}

test pin_grid-no-size {a LEF without SIZE fails} -body {
    case_problems no_size
} -returnCodes error -match glob -result {*/no_size.lef gives no SIZE of BAR}

test pin_grid-truncated {a LEF that ends inside a pin fails} -body {
    case_problems truncated
} -returnCodes error -match glob -result {*/truncated.lef ends inside pin A}

cleanupTests
