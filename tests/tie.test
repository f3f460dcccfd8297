package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root char ngspice.tcl]
set scratch [scratch_folder tie]
file mkdir $scratch
set ideal [file join $root tests cases tie ideal.spice]

# The drop under the bench's 1 nA is 1 nA x r, so r = 10 Mohm sits on the
# 10 mV bound of the rows TIEHI_drop and TIELO_drop.
proc drop {cell r {cells ideal}} {
    if {$cells eq "ideal"} {
        set cells [list $::ideal]
    }
    set values [hebal::ngspice::measure [file join $::root benches tie_$cell.sp] [file join $::scratch $cell-$r] \
        drop_mv $cells [dict create vdd 0.5 r $r]]
    format %.4f [hebal::ngspice::figure $values drop_mv]
}

test tie-hi-bound {TIEHI through 10 Mohm drops 10 mV, and through 10.01 Mohm just past the bound} -body {
    list [drop TIEHI 10meg] [drop TIEHI 10.01meg]
} -result {10.0000 10.0100}

test tie-lo-bound {TIELO through 10 Mohm rises 10 mV, and through 10.01 Mohm just past the bound} -body {
    list [drop TIELO 10meg] [drop TIELO 10.01meg]
} -result {10.0000 10.0100}

test tie-hi-sense {a stronger pull drops less, so the bench reads the drop and not its complement} -body {
    drop TIEHI 1meg
} -result 1.0000

test tie-missing-cell {a deck without the cell yields no figure} -body {
    drop TIEHI 10meg {}
} -returnCodes error -match glob -result {ngspice failed on */benches/tie_TIEHI.sp: *}

file delete -force $scratch
cleanupTests
