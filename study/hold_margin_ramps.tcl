#!/usr/bin/env tclsh

namespace eval hold_margin_ramps {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell TH22_1
    variable vdd 0.5
    variable corner tt
    variable restart_temp 25
    variable ramp_temp -40
    variable ramps {200e-6 2.0 20.0}

    # a step of Y between neighbouring points of the DC sweep, as a fraction of vdd, that counts as a jump
    variable jump_floor 0.25
}

source [file join $hold_margin_ramps::root benches hold_margin.tcl]
source [file join $hold_margin_ramps::root char kit.tcl]

namespace eval hold_margin_ramps {
    # the bench's own ramp is the reference, and every ramp keeps its ratio of rest to ramp
    variable reference $hebal::hold_margin::ramp
    variable rest_ratio [expr {double($hebal::hold_margin::settle) / $hebal::hold_margin::ramp}]
}

# DC restart

# B rises with A at 0, once in a DC sweep and once in a quasi-static transient with the bench's ramp and rest.
proc hold_margin_ramps::restart_deck {header netlist dc_data transient_data} {
    variable vdd
    variable cell
    set ramp $hebal::hold_margin::ramp
    set settle $hebal::hold_margin::settle
    set step [format %.9g [expr {$vdd / 1000}]]
    set time_step [format %.9g [expr {$ramp / 1000}]]
    set stop [format %.9g [expr {2 * $settle + $ramp}]]
    set lines [list "hold_margin_ramps B rising at A = 0 by a DC sweep and by a transient" \
        ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" "" \
        "v_vpwr VPWR 0 $vdd" "v_vgnd VGND 0 0" "v_vpb VPB 0 $vdd" "v_vnb VNB 0 0" "v_a A 0 0" \
        "v_b B 0 pwl 0 0 $settle 0 [expr {$settle + $ramp}] $vdd" "xdut A B Y VPWR VGND VPB VNB $cell" "" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "dc v_b 0 $vdd $step" "wrdata [file normalize $dc_data] v(y) v(xdut.z)" \
        "let dc_points = length(v(y))" "print dc_points" \
        "tran $time_step $stop 0 $time_step" "wrdata [file normalize $transient_data] v(b) v(y)" \
        "let transient_points = length(time)" "print transient_points" ".endc" ".end"]
    return [join $lines \n]\n
}

# The jump is the largest step of y between neighbouring points, as {x y_before y_after} with x the input after the
# step. A curve whose largest step is under the floor has no jump and fails.
proc hold_margin_ramps::jump {xs ys} {
    variable vdd
    variable jump_floor
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "the DC sweep holds [llength $xs] inputs and [llength $ys] outputs, not two or more of each"
    }
    set largest 0
    for {set index 1} {$index < [llength $ys]} {incr index} {
        set step [expr {abs([lindex $ys $index] - [lindex $ys $index-1])}]
        if {$step > $largest} {
            set largest $step
            set at $index
        }
    }
    if {$largest < $jump_floor * $vdd} {
        error [format "the DC sweep has no jump: its largest step of Y is %.4g V, under %.4g V" \
            $largest [expr {$jump_floor * $vdd}]]
    }
    list [lindex $xs $at] [lindex $ys $at-1] [lindex $ys $at]
}

# the figures of a restart run, in volts
proc hold_margin_ramps::read_restart {log dc_data transient_data} {
    set dc [hebal::hold_margin::read_data $dc_data {v-sweep v(y) v(xdut.z)} \
        [hebal::hold_margin::count $log dc_points]]
    set transient [hebal::hold_margin::read_data $transient_data {time v(b) v(y)} \
        [hebal::hold_margin::count $log transient_points]]
    lassign [jump [dict get $dc v-sweep] [dict get $dc v(y)]] input before after
    dict create jump_b_v $input y_before_v $before y_after_v $after \
        y_end_v [lindex [dict get $dc v(y)] end] z_end_v [lindex [dict get $dc v(xdut.z)] end] \
        transient_y_max_v [tcl::mathfunc::max {*}[dict get $transient v(y)]]
}

proc hold_margin_ramps::restart {folder} {
    variable root
    variable cell
    variable corner
    variable restart_temp
    variable vdd
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder schematic.spice]
    hebal::kit::header $header $corner $restart_temp $vdd
    hebal::kit::netlist [file join $root cells $cell $cell.cdl] $netlist
    set run [file join $folder run]
    set dc_data [file join $run dc.data]
    set transient_data [file join $run transient.data]
    file mkdir $run
    file delete $dc_data $transient_data
    set log [hebal::ngspice::run [restart_deck $header $netlist $dc_data $transient_data] $run \
        {dc_points transient_points}]
    read_restart $log $dc_data $transient_data
}

# ramp study

# the input margins of the bench at one ramp time, as a dict from figure names to mV
proc hold_margin_ramps::margins {ramp header netlist folder names} {
    variable cell
    variable vdd
    variable corner
    variable rest_ratio
    set saved [list $hebal::hold_margin::ramp $hebal::hold_margin::settle]
    set hebal::hold_margin::ramp $ramp
    set hebal::hold_margin::settle [expr {$ramp * $rest_ratio}]
    try {
        set figures [dict get [hebal::hold_margin::measure $cell $header $netlist $vdd $corner $folder] figures]
    } finally {
        lassign $saved hebal::hold_margin::ramp hebal::hold_margin::settle
    }
    set margins {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the bench prints no $name at a ramp of $ramp s"
        }
        dict set margins $name [dict get $figures $name]
    }
    return $margins
}

# Return the least and the greatest difference of each ramp's margins from those of the reference ramp, in mV, as a
# dict from ramps to {least greatest}. Every ramp must give the figures of the reference and no others.
proc hold_margin_ramps::differences {margins reference} {
    if {![dict exists $margins $reference] || [dict size [dict get $margins $reference]] == 0} {
        error "no margins at the reference ramp of $reference s"
    }
    set base [dict get $margins $reference]
    set result {}
    dict for {ramp figures} $margins {
        if {[lsort [dict keys $figures]] ne [lsort [dict keys $base]]} {
            error "the ramp of $ramp s gives the figures {[dict keys $figures]}, and the reference {[dict keys $base]}"
        }
        set steps [lmap {name value} $figures {expr {$value - [dict get $base $name]}}]
        dict set result $ramp [list [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
    }
    return $result
}

proc hold_margin_ramps::sweep_names {} {
    variable root
    variable cell
    set description [hebal::hold_margin::read_cell [file join $root cells $cell cell.tcl]]
    set table [hebal::verilog::statetable $description]
    lmap sweep [hebal::hold_margin::sweeps [dict get $description inputs] $table] {
        hebal::hold_margin::sweep_name $sweep
    }
}

proc hold_margin_ramps::ramp_study {folder netlist} {
    variable ramps
    variable reference
    variable corner
    variable ramp_temp
    variable vdd
    if {$reference ni $ramps} {
        error "the bench's ramp of $reference s is none of the ramps $ramps"
    }
    if {![file exists $netlist]} {
        error "no extracted netlist at $netlist, run make views"
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    hebal::kit::header $header $corner $ramp_temp $vdd
    set names [sweep_names]
    set margins {}
    foreach ramp $ramps {
        dict set margins $ramp [margins $ramp $header $netlist [file join $folder ramp_$ramp] $names]
    }
    list $names $margins [differences $margins $reference]
}

# reports

# The commit of the sources, marked dirty when the tree differs from it, since the figures follow the cell's CDL
# and layout at the time of the run.
proc hold_margin_ramps::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        error "no commit of the sources: $commit"
    }
    return $commit
}

proc hold_margin_ramps::open_report {path commit} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# generated by study/hold_margin_ramps.tcl at commit $commit, run\
        \"tclsh study/hold_margin_ramps.tcl\" after make views, with ngspice on PATH and PDK_ROOT set"
    return $channel
}

proc hold_margin_ramps::write_restart {path commit figures} {
    variable cell
    variable corner
    variable restart_temp
    variable vdd
    set channel [open_report $path $commit]
    puts $channel "# $cell schematic, $corner, $vdd V, $restart_temp C, B rising from 0 to $vdd V with A at 0,\
        in a DC sweep of [format %g [expr {$vdd / 1000}]] V steps with ngbehavior=hsa and in a transient with a\
        ramp of [format %g $hebal::hold_margin::ramp] s, in volts"
    puts $channel [join [dict keys $figures] ,]
    puts $channel [join [lmap value [dict values $figures] {format %.4g $value}] ,]
    close $channel
}

proc hold_margin_ramps::write_ramps {path commit names margins differences} {
    variable cell
    variable corner
    variable ramp_temp
    variable vdd
    variable reference
    variable rest_ratio
    set channel [open_report $path $commit]
    puts $channel "# input margins of hebal::hold_margin::measure on the extracted $cell, $corner, $vdd V,\
        $ramp_temp C, each rest [format %g $rest_ratio] of its ramp; differences from the ramp of\
        [format %g $reference] s, in mV"
    puts $channel [join [concat ramp_s $names least_difference_mv greatest_difference_mv] ,]
    dict for {ramp figures} $margins {
        set row [list [format %g $ramp]]
        foreach name $names {
            lappend row [format %.3f [dict get $figures $name]]
        }
        foreach difference [dict get $differences $ramp] {
            lappend row [format %.3f $difference]
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc hold_margin_ramps::main {} {
    variable root
    variable cell
    set start [clock milliseconds]
    set commit [commit]
    set folder [file join $root build study hold_margin_ramps]

    set restart [restart [file join $folder restart]]
    write_restart [file join $root reports study hold_margin_dc.csv] $commit $restart
    dict for {name value} $restart {
        puts [format "%-18s %.4g V" $name $value]
    }

    set netlist [file join $root build extracted $cell.spice]
    lassign [ramp_study [file join $folder ramps] $netlist] names margins differences
    write_ramps [file join $root reports study hold_margin_ramps.csv] $commit $names $margins $differences
    dict for {ramp figures} $margins {
        lassign [dict get $differences $ramp] least greatest
        puts [format "ramp %-7g %s  difference %.3f to %.3f mV" $ramp \
            [join [lmap {name value} $figures {format "%s %.3f" $name $value}] "  "] $least $greatest]
    }
    puts [format "run time %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    hold_margin_ramps::main
}
