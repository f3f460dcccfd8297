package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root char ngspice.tcl]
namespace import hebal::ngspice::values hebal::ngspice::figure

set bench [file join $root benches nm_INV_1.sp]
set tanh [file join $root tests cases nm inv_tanh.sp]
set scratch [scratch_folder nm]

# closed form of the tanh curve
# The gain is -(vdd slope/2) sech^2(slope (A - vm)), so it is -1 where cosh(slope (A - vm)) = sqrt(vdd slope/2).
proc margins {vdd slope vm} {
    set cosh [expr {sqrt($vdd*$slope/2.0)}]
    set offset [expr {log($cosh + sqrt($cosh*$cosh - 1))/$slope}]
    set swing [expr {$vdd/2.0*tanh($offset*$slope)}]
    set vil [expr {1000*($vm - $offset)}]
    set vih [expr {1000*($vm + $offset)}]
    set voh [expr {1000*($vdd/2.0 + $swing)}]
    set vol [expr {1000*($vdd/2.0 - $swing)}]
    set nml [expr {$vil - $vol}]
    set nmh [expr {$voh - $vih}]
    dict create vil_mv $vil vih_mv $vih voh_mv $voh vol_mv $vol nml_mv $nml nmh_mv $nmh hold_mv [expr {min($nml, $nmh)}]
}

proc simulate {name vdd slope vm} {
    hebal::ngspice::measure $::bench [file join $::scratch $name] hold_mv [list $::tanh] [dict create vdd $vdd slope $slope vm $vm]
}

# Return the figures that differ from the expected ones by more than the tolerance, as name, printed and expected.
proc differences {values expected tolerance} {
    set found {}
    dict for {name value} $expected {
        set printed [figure $values $name]
        if {abs($printed - $value) > $tolerance} {
            lappend found $name $printed $value
        }
    }
    return $found
}

proc smaller {values} {
    set hold [figure $values hold_mv]
    expr {$hold == [figure $values nml_mv] ? "nml" : $hold == [figure $values nmh_mv] ? "nmh" : "neither"}
}

# deck on a tanh curve

test nm-deck-vm-low {vm below vdd/2 gives the closed-form margins, NML the smaller} -body {
    set values [simulate vm-low 0.5 8 0.22]
    list [differences $values [margins 0.5 8 0.22] 0.1] [smaller $values]
} -result {{} nml}

test nm-deck-vm-high {vm above vdd/2 gives the closed-form margins, NMH the smaller} -body {
    set values [simulate vm-high 0.5 8 0.28]
    list [differences $values [margins 0.5 8 0.28] 0.1] [smaller $values]
} -result {{} nmh}

test nm-deck-0v30 {the sweep follows vdd at 0.3 V} -body {
    set values [simulate 0v30 0.3 20 0.14]
    list [differences $values [margins 0.3 20 0.14] 0.1] [smaller $values]
} -result {{} nml}

test nm-deck-just-steep {a peak gain of 1.025 still has both unity-gain points} -body {
    set values [simulate just-steep 0.5 4.1 0.25]
    list [differences $values [margins 0.5 4.1 0.25] 0.1] [expr {[figure $values hold_mv] > 0}]
} -result {{} 1}

test nm-deck-too-shallow {a peak gain of 0.99 gives 0 mV and a note} -body {
    set folder [file join $scratch too-shallow]
    set text [hebal::ngspice::deck $bench [list $tanh] {vdd 0.5 slope 3.96 vm 0.25}]
    set log [hebal::ngspice::run $text $folder hold_mv]
    list [values $log] [regexp -line {^note: input A with no side inputs has no unity-gain point} $log]
} -result {{hold_mv 0.0} 1}

test nm-deck-steep-start {a curve that starts steeper than -1 lacks VIL and gives 0 mV} -body {
    simulate steep-start 0.5 8 0.02
} -result {hold_mv 0.0}

test nm-deck-steep-end {a curve that ends steeper than -1 lacks VIH and gives 0 mV} -body {
    simulate steep-end 0.5 8 0.48
} -result {hold_mv 0.0}

test nm-deck-missing-cell {a deck without the cell yields no figures} -body {
    hebal::ngspice::measure $bench [file join $scratch missing-cell] hold_mv {} {vdd 0.5}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_INV_1.sp: Error: unknown subckt: xdut a y vpwr vgnd vpb vnb inv_1 (log *)}

test nm-deck-undefined-parameter {an ngspice error yields no figures} -body {
    hebal::ngspice::measure $bench [file join $scratch undefined-parameter] hold_mv [list $tanh] {vdd 0.5 slope 8}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_INV_1.sp: Undefined parameter*}

# TH12_1 deck on tanh curves
# Each input has a curve of its own, so that either input and either edge can give the least margin.

set or_bench [file join $root benches nm_TH12_1.sp]
set or_tanh [file join $root tests cases nm or_tanh.sp]

proc simulate_or {name parameters} {
    hebal::ngspice::measure $::or_bench [file join $::scratch $name] hold_mv [list $::or_tanh] [dict merge {vdd 0.5} $parameters]
}

# the closed-form figures of both inputs, each name with its input's letter
proc or_margins {vdd slope_a vm_a slope_b vm_b} {
    set result {}
    foreach pin {a b} slope [list $slope_a $slope_b] vm [list $vm_a $vm_b] {
        dict for {name value} [margins $vdd $slope $vm] {
            if {$name ne "hold_mv"} {
                dict set result [string map [list _mv _${pin}_mv] $name] $value
            }
        }
    }
    return $result
}

proc or_hold {vdd slope_a vm_a slope_b vm_b} {
    set a [margins $vdd $slope_a $vm_a]
    set b [margins $vdd $slope_b $vm_b]
    expr {min([dict get $a hold_mv], [dict get $b hold_mv])}
}

test nm-th12-a-nmh {A with vm above vdd/2 gives the least margin, its NMH, and every figure of both inputs follows the closed form} -body {
    set values [simulate_or a-nmh {slope_a 8 vm_a 0.28 slope_b 8 vm_b 0.26}]
    list [differences $values [or_margins 0.5 8 0.28 8 0.26] 0.1] \
        [expr {abs([figure $values hold_mv] - [figure $values nmh_a_mv]) < 1e-9}] \
        [expr {abs([figure $values hold_mv] - [or_hold 0.5 8 0.28 8 0.26]) < 0.1}]
} -result {{} 1 1}

test nm-th12-b-nmh {B with vm above vdd/2 gives the least margin, its NMH} -body {
    set values [simulate_or b-nmh {slope_a 8 vm_a 0.26 slope_b 8 vm_b 0.28}]
    list [differences $values [or_margins 0.5 8 0.26 8 0.28] 0.1] \
        [expr {abs([figure $values hold_mv] - [figure $values nmh_b_mv]) < 1e-9}]
} -result {{} 1}

test nm-th12-a-nml {A with vm below vdd/2 gives the least margin, its NML} -body {
    set values [simulate_or a-nml {slope_a 8 vm_a 0.22 slope_b 8 vm_b 0.24}]
    list [differences $values [or_margins 0.5 8 0.22 8 0.24] 0.1] \
        [expr {abs([figure $values hold_mv] - [figure $values nml_a_mv]) < 1e-9}]
} -result {{} 1}

test nm-th12-b-nml {B with vm below vdd/2 gives the least margin, its NML} -body {
    set values [simulate_or b-nml {slope_a 8 vm_a 0.24 slope_b 8 vm_b 0.22}]
    list [differences $values [or_margins 0.5 8 0.24 8 0.22] 0.1] \
        [expr {abs([figure $values hold_mv] - [figure $values nml_b_mv]) < 1e-9}]
} -result {{} 1}

test nm-th12-just-steep {a peak gain of 1.025 on B still has both unity-gain points} -body {
    set values [simulate_or just-steep {slope_a 8 vm_a 0.25 slope_b 4.1 vm_b 0.25}]
    list [differences $values [or_margins 0.5 8 0.25 4.1 0.25] 0.1] [expr {[figure $values hold_mv] > 0}]
} -result {{} 1}

test nm-th12-shallow-a {a peak gain of 0.99 on A gives 0 mV and a note that names A} -body {
    set folder [file join $scratch shallow-a]
    set text [hebal::ngspice::deck $or_bench [list $or_tanh] {vdd 0.5 slope_a 3.96 vm_a 0.25 slope_b 8 vm_b 0.25}]
    set log [hebal::ngspice::run $text $folder hold_mv]
    list [figure [values $log] hold_mv] [regexp -all -line {^note: input (A|B)} $log] \
        [regexp -line {^note: input A with B low has no unity-gain point} $log]
} -result {0.0 1 1}

test nm-th12-shallow-b {a peak gain of 0.99 on B gives 0 mV and a note that names B} -body {
    set folder [file join $scratch shallow-b]
    set text [hebal::ngspice::deck $or_bench [list $or_tanh] {vdd 0.5 slope_a 8 vm_a 0.25 slope_b 3.96 vm_b 0.25}]
    set log [hebal::ngspice::run $text $folder hold_mv]
    list [figure [values $log] hold_mv] [regexp -all -line {^note: input (A|B)} $log] \
        [regexp -line {^note: input B with A low has no unity-gain point} $log]
} -result {0.0 1 1}

test nm-th12-shallow-both {peak gains of 0.99 on both inputs give 0 mV once and a note for each} -body {
    set folder [file join $scratch shallow-both]
    set text [hebal::ngspice::deck $or_bench [list $or_tanh] {vdd 0.5 slope_a 3.96 vm_a 0.25 slope_b 3.96 vm_b 0.25}]
    set log [hebal::ngspice::run $text $folder hold_mv]
    list [values $log] [regexp -all -line {^note: input (A|B)} $log]
} -result {{hold_mv 0.0} 2}

test nm-th12-steep-start {a curve of A that starts steeper than +1 lacks VIL and gives 0 mV} -body {
    figure [simulate_or steep-start {slope_a 8 vm_a 0.02 slope_b 8 vm_b 0.25}] hold_mv
} -result 0.0

test nm-th12-steep-end {a curve of B that ends steeper than +1 lacks VIH and gives 0 mV} -body {
    figure [simulate_or steep-end {slope_a 8 vm_a 0.25 slope_b 8 vm_b 0.48}] hold_mv
} -result 0.0

test nm-th12-missing-cell {a deck without the cell yields no figures} -body {
    hebal::ngspice::measure $or_bench [file join $scratch th12-missing-cell] hold_mv {} {vdd 0.5}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_TH12_1.sp: Error: unknown subckt: *th12_1 (log *)}

test nm-th12-undefined-parameter {an ngspice error yields no figures} -body {
    simulate_or undefined-parameter {slope_a 8 vm_a 0.25}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_TH12_1.sp: Undefined parameter*}

# buffer deck on a tanh curve

set buffer_bench [file join $root benches nm_BUF_2.sp]
set buffer_tanh [file join $root tests cases nm buf_tanh.sp]

# A buffer's curve vdd/2 (1 + tanh(slope (A - vm))) has gain +1 where the inverter's has -1, and its low output
# at VIL and high output at VIH, so it has the same closed-form margins.
proc simulate_buffer {name vdd slope vm {cells ""}} {
    if {$cells eq ""} {
        set cells $::buffer_tanh
    }
    hebal::ngspice::measure $::buffer_bench [file join $::scratch buffer-$name] hold_mv [list $cells] \
        [dict create vdd $vdd slope $slope vm $vm]
}

test nm-buffer-vm-low {a buffer with vm below vdd/2 gives the closed-form margins, NML the smaller} -body {
    set values [simulate_buffer vm-low 0.5 8 0.22]
    list [differences $values [margins 0.5 8 0.22] 0.1] [smaller $values]
} -result {{} nml}

test nm-buffer-vm-high {a buffer with vm above vdd/2 gives the closed-form margins, NMH the smaller} -body {
    set values [simulate_buffer vm-high 0.5 8 0.28]
    list [differences $values [margins 0.5 8 0.28] 0.1] [smaller $values]
} -result {{} nmh}

test nm-buffer-0v30 {the buffer sweep follows vdd at 0.3 V} -body {
    set values [simulate_buffer 0v30 0.3 20 0.14]
    list [differences $values [margins 0.3 20 0.14] 0.1] [smaller $values]
} -result {{} nml}

test nm-buffer-just-steep {a buffer with a peak gain of 1.025 still has both unity-gain points} -body {
    set values [simulate_buffer just-steep 0.5 4.1 0.25]
    list [differences $values [margins 0.5 4.1 0.25] 0.1] [expr {[figure $values hold_mv] > 0}]
} -result {{} 1}

test nm-buffer-too-shallow {a buffer with a peak gain of 0.99 gives 0 mV and a note} -body {
    set folder [file join $scratch buffer-too-shallow]
    set text [hebal::ngspice::deck $buffer_bench [list $buffer_tanh] {vdd 0.5 slope 3.96 vm 0.25}]
    set log [hebal::ngspice::run $text $folder hold_mv]
    list [values $log] [regexp -line {^note: input A with no side inputs has no unity-gain point} $log]
} -result {{hold_mv 0.0} 1}

test nm-buffer-steep-start {a buffer curve that starts steeper than +1 lacks VIL and gives 0 mV} -body {
    simulate_buffer steep-start 0.5 8 0.02
} -result {hold_mv 0.0}

test nm-buffer-steep-end {a buffer curve that ends steeper than +1 lacks VIH and gives 0 mV} -body {
    simulate_buffer steep-end 0.5 8 0.48
} -result {hold_mv 0.0}

test nm-buffer-inverting {an inverting curve has no point of gain +1 and gives 0 mV} -body {
    simulate_buffer inverting 0.5 8 0.25 [file join $root tests cases nm buf_inverting.sp]
} -result {hold_mv 0.0}

test nm-buffer-missing-cell {a buffer deck without the cell yields no figures} -body {
    hebal::ngspice::measure $buffer_bench [file join $scratch buffer-missing-cell] hold_mv {} {vdd 0.5}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_BUF_2.sp: Error: unknown subckt: xdut a y vpwr vgnd vpb vnb buf_2 (log *)}

# TH13_1 deck on tanh curves
set or3_bench [file join $root benches nm_TH13_1.sp]
set or3_tanh [file join $root tests cases nm or3_tanh.sp]

proc simulate_or3 {name parameters} {
    set defaults {vdd 0.5 slope_a 8 vm_a 0.25 slope_b 8 vm_b 0.25 slope_c 8 vm_c 0.25}
    hebal::ngspice::measure $::or3_bench [file join $::scratch $name] hold_mv [list $::or3_tanh] \
        [dict merge $defaults $parameters]
}

test nm-th13-c-nmh {C with vm above vdd/2 gives the least margin, its NMH, by the closed form} -body {
    set values [simulate_or3 c-nmh {vm_a 0.26 vm_b 0.26 vm_c 0.28}]
    set expected [margins 0.5 8 0.28]
    list [expr {abs([figure $values hold_mv] - [dict get $expected nmh_mv]) < 0.1}] \
        [expr {abs([figure $values hold_mv] - [figure $values nmh_c_mv]) < 1e-9}]
} -result {1 1}

test nm-th13-a-nml {A with vm below vdd/2 gives the least margin, its NML, by the closed form} -body {
    set values [simulate_or3 a-nml {vm_a 0.22 vm_b 0.24 vm_c 0.24}]
    set expected [margins 0.5 8 0.22]
    list [expr {abs([figure $values hold_mv] - [dict get $expected nml_mv]) < 0.1}] \
        [expr {abs([figure $values hold_mv] - [figure $values nml_a_mv]) < 1e-9}]
} -result {1 1}

test nm-th13-shallow-b {a peak gain of 0.99 on B gives 0 mV and a note that names B} -body {
    set text [hebal::ngspice::deck $or3_bench [list $or3_tanh] \
        {vdd 0.5 slope_a 8 vm_a 0.25 slope_b 3.96 vm_b 0.25 slope_c 8 vm_c 0.25}]
    set log [hebal::ngspice::run $text [file join $scratch th13-shallow-b] hold_mv]
    list [figure [values $log] hold_mv] [regexp -all -nocase -line {^note: input b with the other inputs low} $log]
} -result {0.0 1}

test nm-th13-missing-cell {a deck without the cell yields no figures} -body {
    hebal::ngspice::measure $or3_bench [file join $scratch th13-missing-cell] hold_mv {} {vdd 0.5}
} -returnCodes error -match glob -result {ngspice failed on */benches/nm_TH13_1.sp: *}

file delete -force $scratch
cleanupTests
