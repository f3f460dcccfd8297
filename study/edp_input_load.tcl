#!/usr/bin/env tclsh

namespace eval edp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 0.5
    variable temp 25
    variable corner tt
    variable slew_ns 2.0
    variable first_edge_ns 20
    variable half_period_ns 1000
    variable step_cap_ns 0.2
    variable settle_band 0.001
    variable seed {n 0.65 p 1.0}
    variable scales {1 1.1 2 4}
    variable definitions {ideal_ramp seed_driver}
    variable load_inputs 4
}

source [file join $edp::root char ngspice.tcl]

proc edp::width {um k} {
    format %.3f [expr {round($um * $k / 0.005) * 0.005}]
}

proc edp::inverter {name input output supply k} {
    variable seed
    set n [width [dict get $seed n] $k]
    set p [width [dict get $seed p] $k]
    return [list \
        "x${name}_n $output $input 0 0 sky130_fd_pr__nfet_01v8_lvt w=$n l=0.15" \
        "x${name}_p $output $input $supply $supply sky130_fd_pr__pfet_01v8 w=$p l=0.15"]
}

proc edp::edges {} {
    variable vdd
    variable slew_ns
    variable first_edge_ns
    variable half_period_ns

    # an ideal ramp whose 20-80 % time is slew_ns runs from 0 to 100 % in slew_ns / 0.6
    set ramp [expr {$slew_ns / 0.6}]
    set t1 $first_edge_ns
    set t2 [expr {$t1 + $half_period_ns}]
    set stop [expr {$t2 + $half_period_ns}]
    set pwl [format "pwl(0 0 %.4fn 0 %.4fn %g %.4fn %g %.4fn 0)" \
        $t1 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}]]
    return [dict create t1 $t1 t2 $t2 stop $stop pwl $pwl]
}

# load is "inverters" (seed INV_1 inputs) or "capacitor FF"
proc edp::bench {tag k definition load} {
    variable vdd
    variable load_inputs
    set edges [edges]
    set lines [list "* $tag: k $k, $definition, load $load"]

    # sources and cell
    lappend lines "vin_$tag ${tag}_in 0 [dict get $edges pwl]"
    lappend lines "vcell_$tag ${tag}_vcell 0 $vdd"
    switch -- $definition {
        ideal_ramp {
            set input ${tag}_in
        }
        seed_driver {
            set input ${tag}_a
            lappend lines "vdriver_$tag ${tag}_vdriver 0 $vdd"
            lappend lines {*}[inverter ${tag}_driver ${tag}_in $input ${tag}_vdriver 1]
        }
        default {
            error "unknown definition $definition"
        }
    }
    lappend lines {*}[inverter ${tag}_cell $input ${tag}_y ${tag}_vcell $k]

    # load
    switch -- [lindex $load 0] {
        inverters {
            lappend lines "vload_$tag ${tag}_vload 0 $vdd"
            for {set i 1} {$i <= $load_inputs} {incr i} {
                lappend lines {*}[inverter ${tag}_load$i ${tag}_y ${tag}_l$i ${tag}_vload 1]
            }
        }
        capacitor {
            lappend lines "c_$tag ${tag}_y 0 [lindex $load 1]f"
        }
        default {
            error "unknown load $load"
        }
    }
    return $lines
}

proc edp::directions {definition} {
    # edge 1 raises the input, edge 2 lowers it
    if {$definition eq "ideal_ramp"} {
        return {1 {rise fall} 2 {fall rise}}
    }
    return {1 {rise rise} 2 {fall fall}}
}

# settle points of an edge: Y, and the driver output when there is a driver
proc edp::settles {definition} {
    if {$definition eq "seed_driver"} {
        return {settle dsettle}
    }
    return settle
}

# supplies whose charge is counted
proc edp::supplies {definition} {
    if {$definition eq "seed_driver"} {
        return {cell driver}
    }
    return cell
}

proc edp::measure_names {tag definition} {
    set names {}
    foreach edge {1 2} {
        lappend names ${tag}_delay$edge
        foreach settle [settles $definition] {
            lappend names ${tag}_$settle$edge
        }
        foreach supply [supplies $definition] {
            lappend names ${tag}_q${supply}_open$edge
            foreach settle [settles $definition] {
                lappend names ${tag}_q${supply}_$settle$edge
            }
        }
    }
    return $names
}

proc edp::settle_level {direction} {
    variable vdd
    variable settle_band
    if {$direction eq "rise"} {
        return [expr {$vdd * (1 - $settle_band)}]
    }
    return [expr {$vdd * $settle_band}]
}

# The charge of a supply runs from time 0 and is read at the edge and at each settle point, so that every time
# in the deck is static. edp::figures closes the window at the later settle point.
proc edp::measures {tag definition} {
    variable vdd
    set edges [edges]
    set half [expr {$vdd / 2}]
    set lines {}
    foreach supply [supplies $definition] {
        lappend lines "let ${tag}_q$supply = integ(v${supply}_$tag#branch)"
    }
    dict for {edge pair} [directions $definition] {
        lassign $pair in_dir y_dir
        set start [dict get $edges t$edge]n

        # delay and settling
        lappend lines "meas tran ${tag}_delay$edge trig v(${tag}_in) val=$half td=$start $in_dir=1\
            targ v(${tag}_y) val=$half td=$start $y_dir=1"
        set conditions [list settle "v(${tag}_y)=[settle_level $y_dir] td=$start $y_dir=1"]
        if {$definition eq "seed_driver"} {
            set a_dir [expr {$in_dir eq "rise" ? "fall" : "rise"}]
            lappend conditions dsettle "v(${tag}_a)=[settle_level $a_dir] td=$start $a_dir=1"
        }
        foreach {settle condition} $conditions {
            lappend lines "meas tran ${tag}_$settle$edge when $condition"
        }

        # supply charge
        foreach supply [supplies $definition] {
            lappend lines "meas tran ${tag}_q${supply}_open$edge find ${tag}_q$supply at=$start"
            foreach {settle condition} $conditions {
                lappend lines "meas tran ${tag}_q${supply}_$settle$edge find ${tag}_q$supply when $condition"
            }
        }
    }
    return $lines
}

proc edp::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

# benches is a list of {tag k definition load}
proc edp::deck {title benches} {
    variable corner
    variable temp
    variable step_cap_ns
    set edges [edges]
    set lines [list "* $title" ".lib [models] $corner" ".temp $temp" ""]
    foreach bench $benches {
        lappend lines {*}[bench {*}$bench] ""
    }
    lappend lines ".control"
    lappend lines "tran 0.01n [dict get $edges stop]n 0 ${step_cap_ns}n"
    foreach bench $benches {
        lassign $bench tag k definition
        lappend lines {*}[measures $tag $definition]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc edp::figures {values tag definition} {
    variable vdd
    set edges [edges]
    set charge 0.0
    set delay 0.0
    foreach edge {1 2} {
        set next [expr {$edge == 1 ? [dict get $edges t2] : [dict get $edges stop]}]

        # the window closes at the later settle point, before the next edge
        set close ""
        foreach settle [settles $definition] {
            set time [hebal::ngspice::figure $values ${tag}_$settle$edge]
            if {$time * 1e9 >= $next} {
                set at [format %g [expr {$time * 1e9}]]
                error "$tag did not settle before [format %g $next] ns: $settle$edge is at $at ns"
            }
            if {$close eq "" || $time > $close_time} {
                set close $settle
                set close_time $time
            }
        }
        set delay [expr {$delay + [hebal::ngspice::figure $values ${tag}_delay$edge] / 2}]

        # a supply source's current is positive into its + terminal, so drawn charge is its negative
        foreach supply [supplies $definition] {
            set inflow [expr {[hebal::ngspice::figure $values ${tag}_q${supply}_$close$edge]
                - [hebal::ngspice::figure $values ${tag}_q${supply}_open$edge]}]
            set charge [expr {$charge - $inflow / 2}]
        }
    }
    set delay_ns [expr {$delay * 1e9}]
    set energy_fj [expr {$charge * $vdd * 1e15}]
    return [dict create delay_ns $delay_ns energy_fj $energy_fj edp [expr {$delay_ns * $energy_fj}]]
}

proc edp::simulate {folder name benches} {
    set names {}
    foreach bench $benches {
        lassign $bench tag k definition
        lappend names {*}[measure_names $tag $definition]
    }
    set log [hebal::ngspice::run [deck "edp input load, $name" $benches] [file join $folder $name] $names]
    set values [hebal::ngspice::values $log]

    set results {}
    foreach bench $benches {
        lassign $bench tag k definition
        lappend results [dict merge [dict create k $k definition $definition] \
            [figures $values $tag $definition]]
    }
    return $results
}

proc edp::write_report {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# generated by study/edp_input_load.tcl, run \"tclsh study/edp_input_load.tcl\" with ngspice on PATH and PDK_ROOT set"
    puts $channel "# tt, 0.5 V, 25 C, delay in ns, energy in fJ, edp in fJ*ns"
    puts $channel "k,definition,delay_ns,energy_fj,edp"
    foreach row $rows {
        puts $channel [format "%s,%s,%.3f,%.4f,%.3f" [dict get $row k] [dict get $row definition] \
            [dict get $row delay_ns] [dict get $row energy_fj] [dict get $row edp]]
    }
    close $channel
}

proc edp::main {} {
    variable root
    variable scales
    variable definitions
    set folder [file join $root build study edp_input_load]
    set rows {}
    foreach definition $definitions {
        set benches {}
        set i 0
        foreach k $scales {
            lappend benches [list b[incr i] $k $definition inverters]
        }
        lappend rows {*}[simulate $folder $definition $benches]
    }
    write_report [file join $root reports study edp_input_load.csv] $rows
    foreach row $rows {
        puts [format "%-4s %-12s delay %8.3f ns  energy %7.4f fJ  edp %8.3f" [dict get $row k] \
            [dict get $row definition] [dict get $row delay_ns] [dict get $row energy_fj] [dict get $row edp]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    edp::main
}
