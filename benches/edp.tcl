source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char arcs.tcl]

namespace eval hebal::edp {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ramp into the driver, in ns
    variable ramp_start 20
    variable slew 2.0

    # length and largest step of each transient, in ns
    variable stop 1000
    variable step 0.2

    # settling band around a rail, as a fraction of vdd
    variable band 0.001

    # seed_inv, at the widths of the INV_1 seed
    variable seed_inv {
        .subckt seed_inv a y vpwr
        xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
        xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
        .ends seed_inv
    }
    # seed_inv loads for each unit of a cell's drive
    variable loads 4

    # node of each supply of the cell
    variable supply_nodes {VPWR vcell VPB vcell VGND 0 VNB 0}
}

proc hebal::edp::read_cell {path} {
    if {![file exists $path]} {
        error "no cell description at $path"
    }
    set cell [hebal::verilog::read_cell $path]
    if {[llength [dict get $cell inputs]] == 0} {
        error "the cell description $path gives no inputs"
    }
    if {[llength [dict get $cell outputs]] != 1} {
        error "the cell description $path gives [llength [dict get $cell outputs]] outputs, and the bench takes one"
    }
    variable supply_nodes
    foreach supply [dict get $cell supplies] {
        if {![dict exists $supply_nodes $supply]} {
            error "the cell description $path gives the supply $supply, which is none of VPWR, VPB, VGND and VNB"
        }
    }
    if {[catch {hebal::arcs::declared $cell} arcs]} {
        error "the cell description $path: $arcs"
    }
    if {[dict exists $cell drive] && (![string is integer -strict [dict get $cell drive]] || [dict get $cell drive] < 1)} {
        error "the cell description $path gives the drive '[dict get $cell drive]', which is no whole number from 1"
    }
    return $cell
}

# The drive of a cell is 1 unless its description gives another.
proc hebal::edp::load_count {cell} {
    variable loads
    expr {$loads * ([dict exists $cell drive] ? [dict get $cell drive] : 1)}
}

# One transient for each input, output edge and side state in which that edge of the input moves Y, as a dict of the
# input, its edge, the output edge, the side inputs and their levels, and the figure name of the transient.
proc hebal::edp::transients {cell} {
    set inputs [dict get $cell inputs]
    set arcs [hebal::arcs::declared $cell]
    set found {}
    foreach input $inputs {
        set entry [dict get $arcs $input]
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach output {rise fall} {
            if {[dict get $entry sense] eq "positive_unate"} {
                set edge $output
            } else {
                set edge [expr {$output eq "rise" ? "fall" : "rise"}]
            }
            foreach levels [dict get $entry $output] {
                set side {}
                set label ${output}_[string tolower $input]
                if {[llength $others]} {
                    append label _
                }
                foreach other $others level $levels {
                    dict set side $other $level
                    append label [string tolower $other]$level
                }
                lappend found [dict create input $input edge $edge output $output side $side label $label]
            }
        }
    }
    return $found
}

proc hebal::edp::number {value} {
    string trimright [string trimright [format %.6f $value] 0] .
}

# A transient cannot rewire the cell, and a .if anywhere in a deck makes ngspice 45 lose parameters of the kit's
# models, so the deck holds one bench for each input, in which the driver feeds that input and ideal sources the
# others. A transient moves the bench of the input numbered under, and the other benches rest with every input low.
proc hebal::edp::netlist {name cell} {
    variable seed_inv
    variable supply_nodes
    variable ramp_start
    variable slew
    set inputs [dict get $cell inputs]
    set output [string tolower [lindex [dict get $cell outputs] 0]]
    set state [dict exists $cell statetable]
    set first [lindex [transients $cell] 0]
    set idle [idle_output $cell]

    set lines {}
    lappend lines "* driver and load, of kit devices at the seed sizing of INV_1"
    lappend lines {*}[lmap line [split [string trim $seed_inv] \n] {string trim $line}] ""

    lappend lines "* values of the first transient, which alterparam changes before each transient"
    if {[llength $inputs] > 1} {
        lappend lines "* under numbers the input under test, and the benches of the other inputs rest with every input low"
    }
    set parameters [list "ramp_from=[from_level $first]"]
    if {[llength $inputs] > 1} {
        set parameters [linsert $parameters 0 "under=1"]
        foreach input $inputs {
            set level 0
            if {[dict exists $first side $input]} {
                set level [dict get $first side $input]
            }
            lappend parameters "[string tolower $input]_side=$level"
        }
    }
    if {$state} {
        lappend parameters "y_start=[start_level $first]"
    }
    lappend lines ".param [join $parameters]"

    # .control substitutes no parameter, so .csparam hands vdd to it as a vector
    lappend lines ".csparam supply={vdd}" ""

    # a straight ramp whose 20-80 % time is the slew runs from 0 to 100 % in slew / 0.6
    set end [expr {$ramp_start + $slew / 0.6}]
    foreach input $inputs {
        set index [expr {[lsearch -exact $inputs $input] + 1}]
        set x [string tolower $input]
        lappend lines "* bench of input $input"
        foreach source {vdriver vcell vload} {
            lappend lines "${source}_$x ${source}_$x 0 {vdd}"
        }
        set from [active $cell $index vdd*ramp_from vdd]
        set to [active $cell $index vdd*(1-ramp_from) vdd]
        lappend lines "vramp_$x ramp_$x 0 pwl(0 $from [number $ramp_start]n $from [number $end]n $to)"
        lappend lines "xdriver_$x ramp_$x drive_$x vdriver_$x seed_inv"
        set pins {}
        foreach other $inputs {
            set o [string tolower $other]
            if {$other eq $input} {
                lappend pins drive_$x
                continue
            }
            lappend lines "v${o}_$x ${o}_$x 0 [active $cell $index vdd*${o}_side 0]"
            lappend pins ${o}_$x
        }
        set supplies [lmap supply [dict get $cell supplies] {
            set node [dict get $supply_nodes $supply]
            expr {$node eq "0" ? 0 : "${node}_$x"}
        }]
        lappend lines "xdut_$x [join $pins] ${output}_$x [join $supplies] $name"
        for {set load 1} {$load <= [load_count $cell]} {incr load} {
            lappend lines "xload_$x$load ${output}_$x load_$x$load vload_$x seed_inv"
        }
        if {$state} {
            lappend lines ".ic v(${output}_$x)=[active $cell $index vdd*y_start [expr {$idle ? "vdd" : 0}]]"
        }
        lappend lines ""
    }
    return [lrange $lines 0 end-1]
}

# a value of the bench of input number index, which rests at idle unless its input is under test
proc hebal::edp::active {cell index value idle} {
    if {[llength [dict get $cell inputs]] == 1} {
        return "{$value}"
    }
    return "{under == $index ? $value : $idle}"
}

# Y of a resting bench, whose inputs are all low
proc hebal::edp::idle_output {cell} {
    set table [hebal::arcs::table $cell]
    set next [dict get $table [lrepeat [llength [dict get $cell inputs]] 0]]
    if {$next ni {0 1}} {
        error "the cell holds with every input low, so a resting bench has no defined output"
    }
    return $next
}

# level of the ramp before the edge, in units of vdd; the driver inverts
proc hebal::edp::from_level {transient} {
    expr {[dict get $transient edge] eq "rise" ? 1 : 0}
}

proc hebal::edp::start_level {transient} {
    expr {[dict get $transient output] eq "rise" ? 0 : 1}
}

# The window of the charge opens at the start of the ramp and closes at the later of the two settle points, the last
# time that Y and the driver output enter the band around their final rails. Each measure reads the plot of its own
# transient, so a failed measure leaves a vector missing and the line that reads it fails.
proc hebal::edp::measures {cell index transient} {
    variable ramp_start
    variable stop
    variable step
    variable band
    set inputs [dict get $cell inputs]
    set state [dict exists $cell statetable]
    set label [dict get $transient label]
    set input [dict get $transient input]
    set input_edge [dict get $transient edge]
    set output_edge [dict get $transient output]
    set ramp_edge [expr {$input_edge eq "rise" ? "fall" : "rise"}]
    set start [number $ramp_start]n
    set x [string tolower $input]
    set output [lindex [dict get $cell outputs] 0]
    set y [string tolower $output]_$x

    set words "$input [expr {$input_edge eq "rise" ? "rises" : "falls"}]"
    if {[dict size [dict get $transient side]]} {
        set levels [lmap {pin level} [dict get $transient side] {string cat $pin " at " $level}]
        append words " with [join $levels {, }]"
    }
    set lines [list "* transient $index: $words, and $output [expr {$output_edge eq "rise" ? "rises" : "falls"}]"]
    if {[llength $inputs] > 1} {
        lappend lines "alterparam under=[expr {[lsearch -exact $inputs $input] + 1}]"
    }
    lappend lines "alterparam ramp_from=[from_level $transient]"
    dict for {pin level} [dict get $transient side] {
        lappend lines "alterparam [string tolower $pin]_side=$level"
    }
    if {$state} {
        lappend lines "alterparam y_start=[start_level $transient]"
    }

    # alterparam takes effect at the reset, which reads the sources and .ic again
    lappend lines reset "tran 0.01n [number $stop]n 0 [number $step]n"

    lappend lines "let half = supply/2" "let high = supply*[number [expr {1 - $band}]]" \
        "let low = supply*[number $band]" "let last = length(time) - 1"
    lappend lines "let drawn = -integ(i(vcell_$x)) - integ(i(vdriver_$x))"
    lappend lines "meas tran delay trig v(ramp_$x) val=\$&half td=$start $ramp_edge=1\
        targ v($y) val=\$&half td=$start $output_edge=1"
    lappend lines "meas tran q_open find drawn at=$start"
    set y_level [expr {$output_edge eq "rise" ? "high" : "low"}]
    set drive_level [expr {$input_edge eq "rise" ? "high" : "low"}]
    foreach node [list $y drive_$x] name {y drive} level [list $y_level $drive_level] {
        lappend lines "meas tran ${name}_settle when v($node)=\$&$level cross=last"
        lappend lines "meas tran q_$name find drawn when v($node)=\$&$level cross=last"
    }
    # ngspice has no command that fails a run, so an unsettled output prints a line that begins with error:, which
    # signoff and the runner both take as a failed run
    set outside {}
    foreach node [list $y drive_$x] level [list $y_level $drive_level] {
        lappend outside "(v($node)\[last\] [expr {$level eq "high" ? "lt high" : "gt low"}])"
    }
    lappend lines "if [join $outside { or }]"
    lappend lines "  echo \"error: transient $index ends with $output or the driver output outside the band of its rail\""
    lappend lines end
    lappend lines "let y_later = y_settle gt drive_settle"
    lappend lines "let q_close = y_later*q_y + (1 - y_later)*q_drive"
    lappend lines "let ${label}_ns = 1e9*delay" "let ${label}_fj = 1e15*supply*(q_close - q_open)"
    lappend lines "print ${label}_ns" "print ${label}_fj"
    return $lines
}

# The slowest rising and the slowest falling transition, each with its energy. A tie keeps the earlier transient.
proc hebal::edp::figures {transients} {
    set lines {}
    foreach output {rise fall} {
        set first 1
        set index 0
        foreach transient $transients {
            incr index
            if {[dict get $transient output] ne $output} {
                continue
            }
            set plot tran$index.[dict get $transient label]
            if {$first} {
                lappend lines "let ${output}_ns = ${plot}_ns" "let ${output}_fj = ${plot}_fj"
                set first 0
                continue
            }
            lappend lines "let slower = ${plot}_ns gt ${output}_ns"
            lappend lines "let ${output}_ns = slower*${plot}_ns + (1 - slower)*${output}_ns"
            lappend lines "let ${output}_fj = slower*${plot}_fj + (1 - slower)*${output}_fj"
        }
        if {$first} {
            error "no transient has a [expr {$output eq "rise" ? "rising" : "falling"}] output"
        }
    }
    lappend lines "let delay_ns = (rise_ns + fall_ns)/2" "let energy_fj = (rise_fj + fall_fj)/2" \
        "let edp_fj_ns = delay_ns*energy_fj"
    lappend lines "print delay_ns" "print energy_fj" "print edp_fj_ns"
    return $lines
}

proc hebal::edp::deck {name cell {source ""}} {
    set transients [transients $cell]
    set lines [list "edp_$name delay, energy and EDP of $name, driven and loaded by seed_inv"]
    if {$source ne ""} {
        lappend lines "* generated by benches/edp.tcl from $source"
    }
    lappend lines "" {*}[netlist $name $cell] "" .control
    set index 0
    foreach transient $transients {
        lappend lines {*}[measures $cell [incr index] $transient] ""
    }
    lappend lines "* slowest rising and slowest falling transition"
    lappend lines {*}[figures $transients] .endc "" .end
    return "[join $lines \n]\n"
}

# library cells: every folder of cells/, and the kit's standard cells
proc hebal::edp::library_cell {name} {
    variable root
    set folders [lmap path [glob -nocomplain -type d -directory [file join $root cells] *] {file tail $path}]
    expr {[lsearch -exact -nocase $folders $name] >= 0 || [regexp -nocase {^sky130_(fd|ef)_sc_} $name]}
}

# signoff puts the library's extracted cell in place of every cell that a deck names, so a driver or load that is a
# library cell would follow the cell's own sizing (design review R12).
proc hebal::edp::check_cells {text cell} {
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set instanced 0
    set control 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line =] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$first eq ".subckt" && [library_cell [lindex $words 1]]} {
            error "the deck defines the library cell [lindex $words 1]"
        } elseif {[string index $first 0] eq "x"} {
            if {[string first = $line] >= 0} {
                set words [lrange $words 0 end-1]
            }
            set model [lindex $words end]
            if {[string equal -nocase $model $cell]} {
                incr instanced
            } elseif {[library_cell $model]} {
                error "[lindex $words 0] is the library cell $model, and an edp deck instances no library cell but $cell"
            }
        }
    }
    if {!$instanced} {
        error "the deck does not instance $cell"
    }
}

# The generator writes nothing unless the deck passes both checks.
proc hebal::edp::write {name target} {
    variable root
    set source cells/$name/cell.tcl
    set cell [read_cell [file join $root $source]]
    set text [deck $name $cell $source]
    check_cells $text $name
    set problems [hebal::ngspice::windows $text]
    if {[llength $problems]} {
        error "the deck of $name: [lindex $problems 0]"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/edp.tcl CELL TARGET"
        exit 2
    }
    if {[catch {hebal::edp::write {*}$argv} message]} {
        puts stderr "edp: $message"
        exit 1
    }
}
