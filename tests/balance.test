package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root study balance.tcl]

# An exponential of slope s_mv from 1e-12 A at 0 V, in steps of 10 mV up to top.
proc exponential {s_mv top {start 1e-12}} {
    set vgs {}
    set currents {}
    for {set i 0} {$i * 0.01 <= $top + 1e-9} {incr i} {
        lappend vgs [expr {$i * 0.01}]
        lappend currents [expr {$start * 10 ** ($i * 10.0 / $s_mv)}]
    }
    list $vgs $currents
}

proc rounded {value {digits 4}} {
    format %.${digits}f $value
}

# slope fit

test balance-slope-1 {the slope of an exponential is its S} -body {
    lassign [exponential 85 0.5] vgs currents
    set fit [balance::slope $vgs $currents 0 0.25 1e-16]
    list [rounded [dict get $fit s_mv] 3] [rounded [dict get $fit intercept] 6] [dict get $fit points]
} -result {85.000 -12.000000 26}

test balance-slope-2 {points just outside the window do not move the fit} -body {
    lassign [exponential 85 0.5] vgs currents
    lset currents 26 1e-3
    lappend vgs -0.001
    lappend currents 1e-3
    set fit [balance::slope $vgs $currents 0 0.25 1e-16]
    list [rounded [dict get $fit s_mv] 3] [dict get $fit points]
} -result {85.000 26}

test balance-slope-3 {a point just inside the window counts} -body {
    lassign [exponential 85 0.5] vgs currents
    lset currents 25 [expr {[lindex $currents 25] * 10}]
    set fit [balance::slope $vgs $currents 0 0.25 1e-16]
    expr {[dict get $fit s_mv] < 85 && [dict get $fit residual] > 0.1}
} -result 1

test balance-slope-4 {a current just below the floor is left out, one at the floor is kept} -body {
    lassign [exponential 85 0.5 1e-16] vgs currents
    set kept [dict get [balance::slope $vgs $currents 0 0.25 1e-16] points]
    lset currents 0 0.99e-16
    set dropped [dict get [balance::slope $vgs $currents 0 0.25 1e-16] points]
    list $kept $dropped
} -result {26 25}

test balance-slope-5 {points spanning just under half the window fail} -body {
    lassign [exponential 85 0.5 1e-20] vgs currents
    balance::slope $vgs $currents 0 0.25 [lindex $currents 14]
} -returnCodes error -match glob -result {*span 0.110 V of the window*}

test balance-slope-6 {points spanning half the window pass} -body {
    lassign [exponential 85 0.5 1e-20] vgs currents
    rounded [dict get [balance::slope $vgs $currents 0 0.25 [lindex $currents 12]] s_mv] 3
} -result 85.000

test balance-slope-7 {four points fail and five pass} -body {
    set vgs {0 0.05 0.1 0.15 0.2}
    set currents {1e-12 1e-11 1e-10 1e-9 1e-8}
    set five [rounded [dict get [balance::slope $vgs $currents 0 0.2 1e-16] s_mv] 3]
    set four [catch {balance::slope [lrange $vgs 1 end] [lrange $currents 1 end] 0.05 0.2 1e-16} message]
    list $five $four $message
} -result {50.000 1 {slope: 4 points at or above 1e-16 A between 0.05 and 0.2 V, fewer than 5}}

test balance-slope-8 {a garbled current fails} -body {
    lassign [exponential 85 0.5] vgs currents
    lset currents 3 1.2x-11
    balance::slope $vgs $currents 0 0.25 1e-16
} -returnCodes error -result {slope: a current is '1.2x-11', not a number}

test balance-slope-9 {a missing current fails} -body {
    lassign [exponential 85 0.5] vgs currents
    balance::slope $vgs [lrange $currents 1 end] 0 0.25 1e-16
} -returnCodes error -result {slope: 51 voltages against 50 currents}

test balance-slope-10 {a nan voltage fails} -body {
    lassign [exponential 85 0.5] vgs currents
    lset vgs 0 nan
    balance::slope $vgs $currents 0 0.25 1e-16
} -returnCodes error -result {slope: a gate voltage is 'nan', not a number}

test balance-slope-11 {a current that falls with the gate voltage fails} -body {
    lassign [exponential 85 0.5] vgs currents
    balance::slope $vgs [lreverse $currents] 0 0.25 1e-16
} -returnCodes error -match glob -result {*does not rise*}

test balance-slope-12 {an empty window fails} -body {
    lassign [exponential 85 0.5] vgs currents
    balance::slope $vgs $currents 0.25 0.25 1e-16
} -returnCodes error -result {slope: empty window from 0.25 to 0.25 V}

# switching point

# An inverter curve vdd/2 (1 - tanh(k (vin - vm))) crosses vout = vin where the two sides meet. With vm = 0.3 and
# vdd = 0.5 the crossing lies where vin = 0.25 (1 - tanh(20 (vin - 0.3))), which is 0.2916016 V by bisection.
proc curve {vm} {
    set vin {}
    set vout {}
    for {set i 0} {$i <= 250} {incr i} {
        set x [expr {$i * 0.002}]
        lappend vin $x
        lappend vout [expr {0.25 * (1 - tanh(20 * ($x - $vm)))}]
    }
    list $vin $vout
}

test balance-vm-1 {the switching point of a tanh curve} -body {
    rounded [balance::switching_point {*}[curve 0.3]] 5
} -result 0.29160

test balance-vm-2 {a curve that never crosses fails} -body {
    lassign [curve 0.3] vin vout
    balance::switching_point $vin [lmap v $vout {expr {$v + 1}}]
} -returnCodes error -result {switching point: the curve never crosses Vout = Vin}

test balance-vm-3 {a curve that crosses twice fails} -body {
    balance::switching_point {0 0.1 0.2} {0.1 0.05 0.3}
} -returnCodes error -result {switching point: the curve crosses Vout = Vin 2 times}

test balance-vm-4 {a point exactly on the line is the crossing} -body {
    balance::switching_point {0 0.1 0.2 0.3} {0.3 0.2 0.2 0.1}
} -result 0.2

test balance-vm-5 {a garbled output fails} -body {
    balance::switching_point {0 0.1 0.2} {0.3 -nan 0.1}
} -returnCodes error -result {switching point: an output is '-nan', not a number}

test balance-vm-6 {a missing output fails} -body {
    balance::switching_point {0 0.1 0.2} {0.3 0.2}
} -returnCodes error -result {switching point: 3 inputs against 2 outputs}

test balance-vm-7 {a one-point curve fails} -body {
    balance::switching_point {0.1} {0.1}
} -returnCodes error -result {switching point: a curve of 1 points}

# eq. (4)

# VDD/2 + S/2 log10(IOFFp/IOFFn) = 0.25 + 0.045 * log10(0.1) = 0.25 - 0.045 = 0.205 V
test balance-eq4-1 {eq. (4) against a hand calculation} -body {
    rounded [balance::vm_eq4 0.5 90 1e-13 1e-12] 6
} -result 0.205000

# 0.15 + 0.04 * log10(1e-11 / 1e-13) = 0.15 + 0.08 = 0.23 V
test balance-eq4-2 {eq. (4) with a stronger pfet} -body {
    rounded [balance::vm_eq4 0.3 80 1e-11 1e-13] 6
} -result 0.230000

test balance-eq4-3 {a zero off-current fails} -body {
    balance::vm_eq4 0.5 90 0 1e-12
} -returnCodes error -result {eq. (4): the pfet off-current is 0, not positive}

test balance-eq4-4 {a garbled S fails} -body {
    balance::vm_eq4 0.5 9O 1e-13 1e-12
} -returnCodes error -result {eq. (4): S is '9O', not a number}

# eq. (2)

# currents of the weak-inversion model, for checking a root by a second route
proc model_current {device vgs vds temp} {
    set vth [balance::thermal_voltage $temp]
    expr {10 ** ([dict get $device log10_a] + ($vgs + [dict get $device eta] * $vds) / ([dict get $device s_mv] / 1000.0)) \
        * (1 - exp(-$vds / $vth))}
}

test balance-eq2-1 {matched devices switch at VDD/2} -body {
    set device {s_mv 80 eta 0.05 log10_a -12}
    rounded [balance::vm_eq2 0.4 25 $device $device] 9
} -result 0.200000000

# The roll-off term of eq. (2), which eq. (4) drops, adds about 6 uV here.
test balance-eq2-2 {equal S and no DIBL give eq. (4) away from the rails} -body {
    set n {s_mv 90 eta 0 log10_a -12}
    set p {s_mv 90 eta 0 log10_a -13}
    list [rounded [balance::vm_eq2 0.5 25 $n $p] 4] [rounded [balance::vm_eq4 0.5 90 1e-13 1e-12] 4]
} -result {0.2050 0.2050}

# nn = 0.1 / (0.0256926 ln 10) = 1.690244, np = 0.08 / (0.0256926 ln 10) = 1.352195
# numerator = 0.5 nn 1.1 + nn np Vth ln(10^-0.5) = 0.929634 - 0.067608 = 0.862026 (roll-off term under 1e-6 V here)
# denominator = nn 1.1 + np 1.05 = 1.859268 + 1.419805 = 3.279073, so VM = 0.262887 V
test balance-eq2-3 {eq. (2) against a hand calculation with DIBL and unequal S} -body {
    set n {s_mv 100 eta 0.05 log10_a -12}
    set p {s_mv 80 eta 0.1 log10_a -12.5}
    rounded [balance::vm_eq2 0.5 25 $n $p] 5
} -result 0.26289

test balance-eq2-4 {the root of eq. (2) balances the two currents} -body {
    set n {s_mv 100 eta 0.05 log10_a -12}
    set p {s_mv 80 eta 0.1 log10_a -14}
    set vm [balance::vm_eq2 0.3 -40 $n $p]
    set in [model_current $n $vm $vm -40]
    set ip [model_current $p [expr {0.3 - $vm}] [expr {0.3 - $vm}] -40]
    expr {abs($in / $ip - 1) < 1e-6 ? "balanced" : "In $in A against Ip $ip A at $vm V"}
} -result balanced

test balance-device-1 {DIBL and prefactor come back from currents of the model} -body {
    set known {s_mv 85 eta 0.08 log10_a -12.3}
    foreach vds {0.5 0.25} {
        set vgs {}
        set currents {}
        for {set i 0} {$i <= 25} {incr i} {
            lappend vgs [expr {$i * 0.01}]
            lappend currents [model_current $known [lindex $vgs end] $vds 25]
        }
        set fits($vds) [balance::slope $vgs $currents 0 0.25 1e-20]
    }
    set device [balance::device [dict get $fits(0.5) s_mv] [dict get $fits(0.5) intercept] 0.5 [dict get $fits(0.25) intercept] 0.25 25]
    list [rounded [dict get $device s_mv] 3] [rounded [dict get $device eta] 5] [rounded [dict get $device log10_a] 5]
} -result {85.000 0.08000 -12.30000}

test balance-device-2 {drain voltages out of order fail} -body {
    balance::device 85 -12 0.25 -12.1 0.5 25
} -returnCodes error -match glob -result {*not in order}

# direction

test balance-direction-1 {a strong-n PBF moving up moves towards 1} -body {
    balance::direction 0.3 0.5
} -result towards

test balance-direction-2 {the same PBFs in the other order move away} -body {
    balance::direction 0.5 0.3
} -result away

test balance-direction-3 {a strong-p PBF moving up moves away} -body {
    list [balance::direction 2 3] [balance::direction 3 2]
} -result {away towards}

test balance-direction-4 {crossing 1 is towards when nearer, and says so} -body {
    list [balance::direction 0.4 1.5] [balance::direction 0.4 4]
} -result {{towards, inverted} {away, inverted}}

test balance-direction-5 {an equal PBF is unchanged} -body {
    balance::direction 0.35 0.35
} -result unchanged

test balance-direction-6 {a zero PBF fails} -body {
    balance::direction 0.35 0
} -returnCodes error -result {direction: a PBF of 0}

test balance-direction-7 {a garbled PBF fails} -body {
    balance::direction {} 0.35
} -returnCodes error -result {direction: a PBF is '', not a number}

# speed

test balance-speed-1 {fast and slow in both orders} -body {
    list [balance::speed 7.4e-7 1.4e-7] [balance::speed 1.4e-7 7.4e-7] [balance::speed 1e-7 1e-7]
} -result {fast slow typical}

test balance-speed-2 {a zero current fails} -body {
    balance::speed 0 1.4e-7
} -returnCodes error -result {speed: an on-current of 0 A}

# errors

# errors of 10, 10 and 30 mV, which are 5, 4 and 30 % of the simulated values
test balance-errors-1 {mean and largest error in mV and %} -body {
    set result [balance::errors {{0.2 0.21} {0.25 0.24} {0.1 0.13}}]
    lmap name {count mean_mv max_mv mean_percent max_percent} {rounded [dict get $result $name] 3}
} -result {3.000 16.667 30.000 13.000 30.000}

test balance-errors-2 {the largest error does not depend on the order} -body {
    set forward [balance::errors {{0.1 0.13} {0.2 0.21}}]
    set backward [balance::errors {{0.2 0.21} {0.1 0.13}}]
    list [rounded [dict get $forward max_mv] 3] [rounded [dict get $backward max_mv] 3] \
        [rounded [dict get $forward max_percent] 3] [rounded [dict get $backward max_percent] 3]
} -result {30.000 30.000 30.000 30.000}

test balance-errors-3 {the largest error in mV and in % may come from different points} -body {
    set result [balance::errors {{0.4 0.44} {0.05 0.06}}]
    list [rounded [dict get $result max_mv] 3] [rounded [dict get $result max_percent] 3]
} -result {40.000 20.000}

test balance-errors-4 {no points fail} -body {
    balance::errors {}
} -returnCodes error -result {errors: no points}

test balance-errors-5 {a garbled prediction fails} -body {
    balance::errors {{0.2 abc}}
} -returnCodes error -result {errors: a predicted value is 'abc', not a number}

cleanupTests
