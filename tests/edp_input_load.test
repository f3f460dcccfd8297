package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root study edp_input_load.tcl]

set measures {
b1_delay1           =  3.124161e-08 targ=  5.290826e-08 trig=  2.166665e-08
b1_settle1          =  9.401639e-08
b1_qcell_open1      =  1.000000e-19
b1_qcell_settle1    =  1.934900e-16
b1_delay2           =  3.183542e-08 targ=  1.053502e-06 trig=  1.021665e-06
b1_settle2          =  1.162147e-06
b1_qcell_open2      =  2.000000e-16
b1_qcell_settle2    =  -3.398150e-15
}
set names [edp::measure_names b1 ideal_ramp]

# a seed_driver bench whose Y settles after the driver output on both edges
set driven {
b1_delay1           =  5.714633e-08 targ=  7.881298e-08 trig=  2.166665e-08
b1_settle1          =  2.025810e-07
b1_dsettle1         =  1.098099e-07
b1_qcell_open1      =  -1.785002e-19
b1_qcell_settle1    =  -3.634344e-15
b1_qcell_dsettle1   =  -2.521703e-15
b1_qdriver_open1    =  -1.712125e-20
b1_qdriver_settle1  =  1.944635e-16
b1_qdriver_dsettle1 =  1.953761e-16
b1_delay2           =  5.652722e-08 targ=  1.078194e-06 trig=  1.021667e-06
b1_settle2          =  1.143005e-06
b1_dsettle2         =  1.135907e-06
b1_qcell_open2      =  -3.638111e-15
b1_qcell_settle2    =  -3.446930e-15
b1_qcell_dsettle2   =  -3.446818e-15
b1_qdriver_open2    =  1.871638e-16
b1_qdriver_settle2  =  -1.183467e-15
b1_qdriver_dsettle2 =  -1.182195e-15
}

proc driven_energy {text} {
    format %.5f [dict get [edp::figures [hebal::ngspice::values $text] b1 seed_driver] energy_fj]
}

proc first_problem {text} {
    lindex [hebal::ngspice::check $text 0 $::names] 0
}

test edp-parse-1 {every measure of a bench is read} -body {
    list [hebal::ngspice::check $measures 0 $names] [hebal::ngspice::figure [hebal::ngspice::values $measures] b1_qcell_settle2]
} -result {{} -3.39815e-15}

test edp-parse-2 {a measure missing from the output fails} -body {
    first_problem [regsub -line {^b1_settle2.*$} $measures {}]
} -result {the log prints no b1_settle2}

test edp-parse-3 {a garbled value fails} -body {
    first_problem [string map {1.162147e-06 1.16x2147e-06} $measures]
} -result {b1_settle2 is printed as '1.16x2147e-06', not as a number}

test edp-parse-4 {a nan value fails} -body {
    first_problem [string map {-3.398150e-15 nan} $measures]
} -result {b1_qcell_settle2 is printed as 'nan', not as a number}

test edp-parse-5 {empty output fails} -body {
    first_problem ""
} -result {the log prints no b1_delay1}

test edp-parse-6 {a log in which ngspice failed its measures fails} -body {
    set channel [open [file join $root tests cases edp failed_measure.out]]
    set text [read $channel]
    close $channel
    first_problem $text
} -result {Error: measure  b1_delay1  trig(TARG) : out of interval}

# The output rise draws 2.0e-16 + 3.39815e-15 = 3.59815 fC and the fall returns 1.9349e-16 - 1.0e-19 = 0.19339 fC,
# so E = 0.5 V * 3.40476 fC / 2.
test edp-figures-1 {delay and energy from measures by hand} -body {
    set figures [edp::figures [hebal::ngspice::values $measures] b1 ideal_ramp]
    list [format %.4f [dict get $figures delay_ns]] [format %.5f [dict get $figures energy_fj]]
} -result {31.5385 0.85119}

test edp-figures-2 {an output that settles after the next edge fails} -body {
    edp::figures [hebal::ngspice::values [string map {9.401639e-08 1.1e-06} $measures]] b1 ideal_ramp
} -returnCodes error -result {b1 did not settle before 1020 ns: settle1 is at 1100 ns}

# The window closes at Y's settle point on both edges. The cell draws 3.6341655 fC and returns 0.191181 fC, and the
# driver returns 0.19448062 fC and draws 1.3706308 fC, so E = 0.5 V * 4.6191347 fC / 2.
test edp-figures-3 {the charge of both supplies is read where Y settles when Y settles last} -body {
    driven_energy $driven
} -result 1.15478

# With the settle times of edge 1 swapped, the window of edge 1 closes at the driver's settle point, where the cell
# has drawn 2.5215245 fC and the driver has returned 0.19539322 fC, so E = 0.5 V * 3.5055811 fC / 2.
test edp-figures-4 {the charge of both supplies is read where the driver settles when the driver settles last} -body {
    driven_energy [string map {2.025810e-07 1.098099e-07 1.098099e-07 2.025810e-07} $driven]
} -result 0.87640

test edp-figures-5 {a driver output that settles after the next edge fails} -body {
    driven_energy [string map {1.098099e-07 1.1e-06} $driven]
} -returnCodes error -result {b1 did not settle before 1020 ns: dsettle1 is at 1100 ns}

test edp-figures-6 {a missing settle time of the driver fails} -body {
    driven_energy [regsub -line {^b1_dsettle2.*$} $driven {}]
} -returnCodes error -result {the log prints no b1_dsettle2}

test edp-figures-7 {a missing settle time of Y fails} -body {
    edp::figures [hebal::ngspice::values [regsub -line {^b1_settle1.*$} $measures {}]] b1 ideal_ramp
} -returnCodes error -result {the log prints no b1_settle1}

# decks

proc deck_measures {definition} {
    set deck [edp::deck "measures" [list [list b1 1 $definition inverters]]]
    set names {}
    foreach {- name} [regexp -all -inline -line {^meas tran (\S+)} $deck] {
        lappend names $name
    }
    lsort $names
}

test edp-deck-1 {the deck measures exactly the figures that the study reads} -body {
    lmap definition {ideal_ramp seed_driver} {
        expr {[deck_measures $definition] eq [lsort [edp::measure_names b1 $definition]]}
    }
} -result {1 1}

test edp-deck-2 {every time of the deck's measures is static and inside its transient} -body {
    hebal::ngspice::windows [edp::deck "windows" {{b1 1 ideal_ramp inverters} {b2 2 seed_driver inverters}}]
} -result {}

# One rising and one falling output into 100 fF draw C*VDD^2 = 25 fJ in all, 12.5 fJ a transition.
# The cell's own capacitance adds about 1 %, and 5 % either way still catches a factor of 2.
test edp-energy-1 {energy into a known capacitor matches C*VDD^2/2} -setup {
    set saved $edp::half_period_ns
    set edp::half_period_ns 5000
    set folder [scratch_folder edp]
} -body {
    set result [lindex [edp::simulate $folder capacitor [list {b1 1 ideal_ramp {capacitor 100}}]] 0]
    set expected [expr {100e-15 * 0.5 * 0.5 / 2 * 1e15}]
    set ratio [expr {[dict get $result energy_fj] / $expected}]
    expr {$ratio > 0.95 && $ratio < 1.05 ? "ok" : "energy [dict get $result energy_fj] fJ against $expected fJ"}
} -cleanup {
    set edp::half_period_ns $saved
    file delete -force $folder
} -result ok

# The delay measure is compared with crossings read off the saved waveforms
# of the same run, which catches a swapped edge or a factor of 2.
proc crossing {times values level after direction} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $after} {
            continue
        }
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $direction crossing of $level after $after"
}

test edp-delay-1 {the falling delay into a capacitor matches the waveform crossings} -setup {
    set folder [scratch_folder edp-delay]
    file mkdir $folder
} -body {
    set deck [edp::deck "delay check" [list {b1 1 ideal_ramp {capacitor 10}}]]
    set waves [file join $folder waves.txt]
    set deck [string map [list ".endc" "wrdata $waves v(b1_in) v(b1_y)\n.endc"] $deck]
    set values [hebal::ngspice::values [hebal::ngspice::run $deck $folder [edp::measure_names b1 ideal_ramp]]]

    set times {}
    set inputs {}
    set outputs {}
    set channel [open $waves]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4} {
            lassign $line time input - output
            lappend times $time
            lappend inputs $input
            lappend outputs $output
        }
    }
    close $channel
    set start [expr {[dict get [edp::edges] t1] * 1e-9}]
    set trigger [crossing $times $inputs 0.25 $start rise]
    set target [crossing $times $outputs 0.25 $start fall]
    set measured [hebal::ngspice::figure $values b1_delay1]
    set ratio [expr {$measured / ($target - $trigger)}]
    expr {$ratio > 0.99 && $ratio < 1.01 ? "ok" : "measure $measured s against [expr {$target - $trigger}] s from the waveforms"}
} -cleanup {
    file delete -force $folder
} -result ok

cleanupTests
