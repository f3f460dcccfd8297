source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char verilog.tcl]

namespace eval hebal::hold_margin {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each input moves by a ramp of one fixed time and then rests, and the maximum step is a thousandth of a ramp.
    # The ramps are seconds long because near the jump the node follows the input only slowly at low temperature,
    # and shorter ramps read the input margins high (Measurements, section Input sweeps). The run time does not
    # depend on the ramp time.
    variable ramp 2.0
    variable settle 1.0

    # band around a rail, as a fraction of vdd
    variable band 0.1

    # level of each supply, in units of vdd
    variable supply_levels {VPWR 1 VPB 1 VGND 0 VNB 0}
}

proc hebal::hold_margin::read_cell {path} {
    if {![file exists $path]} {
        error "no cell description at $path"
    }
    set cell [hebal::verilog::read_cell $path]
    if {![dict exists $cell statetable]} {
        error "the cell description $path gives no statetable"
    }
    if {![dict exists $cell internal]} {
        error "the cell description $path gives no internal"
    }
    if {[llength [dict get $cell outputs]] != 1} {
        error "the cell description $path gives [llength [dict get $cell outputs]] outputs, and the bench takes one"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $cell internal]]} {
        error "the cell description $path gives '[dict get $cell internal]' as its internal node"
    }
    if {[dict get $cell internal] in [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell supplies]]} {
        error "the cell description $path gives the pin [dict get $cell internal] as its internal node"
    }
    return $cell
}

# A set sweep raises input i at a side vector where i at 0 holds and i at 1 sets, a reset sweep lowers it where i at 1
# holds and i at 0 resets. Each sweep is {kind input side}, with side a dict of the other inputs and their levels.
proc hebal::hold_margin::sweeps {inputs table} {
    set found {}
    foreach kind {set reset} before {0 1} {
        foreach input $inputs {
            set index [lsearch -exact $inputs $input]
            dict for {vector next} $table {
                if {$next ne "hold" || [lindex $vector $index] != $before} {
                    continue
                }
                set after [lreplace $vector $index $index [expr {1 - $before}]]
                if {[dict get $table $after] ne [expr {1 - $before}]} {
                    continue
                }
                set side {}
                foreach name $inputs level $vector {
                    if {$name ne $input} {
                        dict set side $name $level
                    }
                }
                lappend found [list $kind $input $side]
            }
        }
    }
    return $found
}

proc hebal::hold_margin::hold_vectors {table} {
    set found {}
    dict for {vector next} $table {
        if {$next eq "hold"} {
            lappend found $vector
        }
    }
    return $found
}

# the hold vector at the start of a sweep's ramp and the value that it stores there
proc hebal::hold_margin::sweep_entry {inputs sweep} {
    lassign $sweep kind input side
    set stored [expr {$kind eq "set" ? 0 : 1}]
    set vector [lmap name $inputs {expr {$name eq $input ? $stored : [dict get $side $name]}}]
    list $vector $stored
}

proc hebal::hold_margin::sweep_name {sweep} {
    lassign $sweep kind input side
    set levels [join [lmap {name level} $side {string cat [string tolower $name] $level}] ""]
    return ${kind}_[string tolower $input]_${levels}_mv
}

proc hebal::hold_margin::held_name {inputs output vector stored} {
    set levels [join [lmap name $inputs level $vector {string cat [string tolower $name] $level}] ""]
    return held_${levels}_[string tolower $output]${stored}_mv
}

proc hebal::hold_margin::describe_sweep {sweep} {
    lassign $sweep kind input side
    set levels [join [lmap {name level} $side {string cat "$name at $level"}] " and "]
    return "the $kind sweep of $input with $levels"
}

proc hebal::hold_margin::describe_vector {inputs vector} {
    join [lmap name $inputs level $vector {string cat $name $level}] " "
}

# schedule of the quasi-static transient

proc hebal::hold_margin::move {planVar input level} {
    upvar 1 $planVar plan
    variable ramp
    variable settle
    set levels [dict get $plan levels]
    set from [dict get $levels $input]
    if {$from == $level} {
        return
    }
    set start [dict get $plan time]
    dict lappend plan moves [list $input $from $level $start]
    dict set plan levels $input $level
    dict set plan time [expr {$start + $ramp + $settle}]
}

proc hebal::hold_margin::go_to {planVar inputs vector} {
    upvar 1 $planVar plan
    foreach input $inputs level $vector {
        move plan $input $level
    }
}

# Return the moves of the inputs and the windows of the sweeps and entries. The transient starts at all inputs 0 and
# rests for one settle time. Each sweep starts from the all-0 state (set) or the all-1 state (reset) and reaches its hold
# vector one input at a time before its ramp. Each hold vector and stored value that no sweep reaches has an entry of
# its own.
proc hebal::hold_margin::schedule {inputs sweeps holds} {
    variable ramp
    variable settle
    set levels {}
    foreach input $inputs {
        dict set levels $input 0
    }
    set plan [dict create levels $levels time $settle moves {} sweeps {} entries {}]

    set reached {}
    foreach sweep $sweeps {
        lassign $sweep kind input side
        lassign [sweep_entry $inputs $sweep] vector stored
        go_to plan $inputs [lrepeat [llength $inputs] $stored]
        set entry [dict get $plan time]
        go_to plan $inputs $vector
        if {[dict get $plan time] == $entry} {
            error "[describe_sweep $sweep] starts at its hold vector"
        }
        set start [dict get $plan time]
        move plan $input [expr {1 - $stored}]
        dict lappend plan entries [list $vector $stored $entry $start [describe_sweep $sweep]]
        dict lappend plan sweeps [list $sweep $entry $start]
        lappend reached [list $vector $stored]
    }

    foreach vector $holds {
        foreach stored {0 1} {
            if {[list $vector $stored] in $reached} {
                continue
            }
            go_to plan $inputs [lrepeat [llength $inputs] $stored]
            set entry [dict get $plan time]
            go_to plan $inputs $vector
            dict lappend plan entries [list $vector $stored $entry [dict get $plan time] "an entry of its own"]
        }
    }
    return $plan
}

proc hebal::hold_margin::pwl {plan input vdd} {
    variable ramp
    set points [list 0 0]
    foreach move [dict get $plan moves] {
        lassign $move name from to start
        if {$name eq $input} {
            lappend points [format %.9g $start] [expr {$from * $vdd}] \
                [format %.9g [expr {$start + $ramp}]] [expr {$to * $vdd}]
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]] { }]"
    }
    return "PWL(\n[join $lines \n]\n+ )"
}

# decks

proc hebal::hold_margin::circuit {name cell header netlist vdd sources} {
    variable supply_levels
    set lines [list ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" "" "* supplies"]
    foreach supply [dict get $cell supplies] {
        if {![dict exists $supply_levels $supply]} {
            error "supply $supply of $name is none of [dict keys $supply_levels]"
        }
        lappend lines "v_[string tolower $supply] $supply 0 [expr {[dict get $supply_levels $supply] * $vdd}]"
    }
    lappend lines "" "* inputs" {*}$sources "" "* cell with its output unloaded"
    set ports [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell supplies]]
    lappend lines "xdut [join $ports { }] $name"
    return $lines
}

proc hebal::hold_margin::transient_deck {name cell header netlist vdd plan data} {
    variable ramp
    set inputs [dict get $cell inputs]
    set sources [lmap input $inputs {string cat "v_[string tolower $input] $input 0 " [pwl $plan $input $vdd]}]
    set step [format %.9g [expr {double($ramp) / 1000}]]
    set stop [format %.9g [dict get $plan time]]
    set probes [concat [lmap port [concat $inputs [dict get $cell outputs]] {string cat "v($port)"}] \
        "v(xdut.[string tolower [dict get $cell internal]])"]

    set lines [list "hold_margin $name quasi-static input sweeps" \
        {*}[circuit $name $cell $header $netlist $vdd $sources] "" \
        ".control" "tran $step $stop 0 $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file normalize $data] [join $probes { }]" "let points = length(time)" "print points" ".endc" ".end"]
    return [join $lines \n]\n
}

# One dc sweep of the node source for each hold vector, with the inputs altered between them. The current of the
# source is read, so the data of vector k go to its own file and its point count is printed as points_k.
proc hebal::hold_margin::loop_deck {name cell header netlist vdd holds data} {
    set inputs [dict get $cell inputs]
    set node xdut.[string tolower [dict get $cell internal]]
    set sources [lmap input $inputs {string cat "v_[string tolower $input] $input 0 0"}]
    lappend sources "v_node $node 0 0"
    set low [format %.9g [expr {-$vdd / 20}]]
    set high [format %.9g [expr {$vdd + $vdd / 20}]]
    set step [format %.9g [expr {$vdd / 1000}]]

    set lines [list "hold_margin $name N-curves of node [dict get $cell internal]" \
        {*}[circuit $name $cell $header $netlist $vdd $sources] "" \
        ".control" "set wr_singlescale" "set wr_vecnames"]
    set index 0
    foreach vector $holds path $data {
        incr index
        foreach input $inputs level $vector {
            lappend lines "alter v_[string tolower $input] dc=[expr {$level * $vdd}]"
        }
        lappend lines "dc v_node $low $high $step" "wrdata [file normalize $path] v($node) i(v_node)" \
            "let points_$index = length(v($node))" "print points_$index"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# reading runs

# Return the one count that a log prints under a name.
proc hebal::hold_margin::count {log name} {
    set count [hebal::ngspice::figure [hebal::ngspice::values $log] $name]
    if {$count != round($count) || $count < 2} {
        error "the log prints $name as $count, not as a count of points"
    }
    return [expr {round($count)}]
}

# Return the columns of a wrdata file as a dict from each name in the header to its values. The header must name the
# given columns, and every line must hold one number for each. A file with another number of rows fails.
proc hebal::hold_margin::read_data {path columns rows} {
    if {[catch {open $path r} channel]} {
        error "no data at $path"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne [string tolower $columns]} {
        error "$path: the header names {$header}, not {$columns}"
    }
    set values [lrepeat [llength $columns] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]
            || [llength [lsearch -all -inline -not -regexp $fields "^$hebal::ngspice::number\$"]]} {
            error "$path:$number: '$line' is not a line of [llength $columns] numbers"
        }
        set index 0
        foreach field $fields {
            lset values $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength $lines] - 1 != $rows} {
        error "$path holds [expr {[llength $lines] - 1}] lines of data, and the log counts $rows points"
    }
    set result {}
    foreach column $columns list $values {
        dict set result $column $list
    }
    return $result
}

proc hebal::hold_margin::near_rail {y rail vdd} {
    variable band
    expr {abs($y - $rail) <= $band * $vdd}
}

# Return the first point along a curve where the gain dy/dx reaches 1, as {found x y}, or {steep} when the curve
# starts at a gain of 1 or more, or {none} when the gain stays under 1 until y is within the band of the rail or the
# curve ends. Each gain sample is taken between two neighbouring points at their midpoint, and the point of unity gain
# is interpolated between the two samples that straddle 1.
proc hebal::hold_margin::unity_gain {xs ys rail vdd} {
    set previous {}
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {$x1 == $x0} {
            continue
        }
        set sample [list [expr {($y1 - $y0) / ($x1 - $x0)}] [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        if {[lindex $sample 0] >= 1} {
            if {$previous eq ""} {
                return steep
            }
            lassign $previous gain0 mid_x0 mid_y0
            lassign $sample gain1 mid_x1 mid_y1
            set part [expr {(1 - $gain0) / ($gain1 - $gain0)}]
            return [list found [expr {$mid_x0 + $part * ($mid_x1 - $mid_x0)}] [expr {$mid_y0 + $part * ($mid_y1 - $mid_y0)}]]
        }
        if {[near_rail $y1 $rail $vdd]} {
            return none
        }
        set previous $sample
    }
    return none
}

# Keep the points of a ramp that lie at least the given step of x apart. The transient takes very short steps after
# each corner of the sources, and a gain taken over such a step is mostly the solver's noise.
proc hebal::hold_margin::thin {xs ys step} {
    set kept_x [list [lindex $xs 0]]
    set kept_y [list [lindex $ys 0]]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {abs($x - [lindex $kept_x end]) >= $step} {
            lappend kept_x $x
            lappend kept_y $y
        }
    }
    list $kept_x $kept_y
}

# Return the zero crossings of a curve as {voltage sense}, sense stable where the current rises through zero and
# metastable where it falls, sorted by voltage. A crossing between two samples is interpolated. Samples at exactly
# zero between samples of opposite signs give one crossing at their middle.
proc hebal::hold_margin::crossings {voltages currents} {
    set found {}
    set last -1
    for {set index 0} {$index < [llength $currents]} {incr index} {
        set current [lindex $currents $index]
        if {$current == 0} {
            continue
        }
        if {$last >= 0 && ($current > 0) != ([lindex $currents $last] > 0)} {
            if {$last == $index - 1} {
                set v0 [lindex $voltages $last]
                set c0 [lindex $currents $last]
                set voltage [expr {$v0 - $c0 * ([lindex $voltages $index] - $v0) / ($current - $c0)}]
            } else {
                set voltage [expr {([lindex $voltages $last+1] + [lindex $voltages $index-1]) / 2}]
            }
            lappend found [list $voltage [expr {$current > 0 ? "stable" : "metastable"}]]
        }
        set last $index
    }
    lsort -real -index 0 $found
}

# Return the held-state margins of a loop from its N-curve, the current that the source delivers into the node
# against the voltage of the node, as {kind margins}. kind is bistable, with margins a dict from the stored value of Y
# to its margin, or single for a curve with a single crossing, or flat for a curve that is zero at every sample, which
# is a node with no path to hold it. The node is the input of the output inverter, so Y = 1 is stored with the node
# low. Any other curve is undecided and fails.
proc hebal::hold_margin::loop_margins {voltages currents} {
    if {[llength [lsearch -all -exact -not -real $currents 0]] == 0} {
        return {flat {}}
    }
    set found [crossings $voltages $currents]
    set senses [lmap crossing $found {lindex $crossing 1}]
    if {$senses eq "stable"} {
        return {single {}}
    }
    if {$senses ne "stable metastable stable"} {
        set listed [join [lmap crossing $found {format "%s at %.4f V" {*}[lreverse $crossing]}] ", "]
        if {$listed eq ""} {
            set listed "no crossing"
        }
        error "the N-curve is undecided, with $listed"
    }
    lassign [lmap crossing $found {lindex $crossing 0}] low middle high
    list bistable [dict create 1 [expr {$middle - $low}] 0 [expr {$high - $middle}]]
}

# Return the least input margin, the least held-state margin and the least of both. Margins are dicts from figure
# names to values.
proc hebal::hold_margin::least {inputs held} {
    if {[dict size $inputs] == 0 || [dict size $held] == 0} {
        error "the cell has no input margin or no held-state margin to pick from"
    }
    set input [tcl::mathfunc::min {*}[dict values $inputs]]
    set loop [tcl::mathfunc::min {*}[dict values $held]]
    dict create input_mv $input held_mv $loop hold_mv [expr {min($input, $loop)}]
}

# Return the first move after whose rest the output still moves by more than a thousandth of vdd over the second
# half of the rest, as {input level time}, or nothing when the output settles after every move.
proc hebal::hold_margin::unsettled {times ys moves vdd} {
    variable ramp
    variable settle
    foreach move $moves {
        lassign $move input from to start
        set end [expr {$start + $ramp + $settle}]
        set middle [expr {$end - $settle / 2}]
        set late [lsearch -sorted -real -bisect $times [expr {$end + $ramp * 1e-6}]]
        set early [lsearch -sorted -real -bisect $times $middle]
        if {$early < 0 || $late < 0 || [lindex $times $late] < $end - $ramp * 1e-6} {
            error "the transient ends before the rest after $input moves to $to"
        }
        if {abs([lindex $ys $late] - [lindex $ys $early]) > $vdd / 1000} {
            return [list $input $to $end]
        }
    }
    return {}
}

# checks before a run

proc hebal::hold_margin::check_ports {name cell netlist} {
    if {[catch {open $netlist r} channel]} {
        error "no netlist at $netlist"
    }
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s+(.*)$" $text -> rest]} {
        error "$netlist holds no .subckt $name"
    }
    set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
    set expected [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell supplies]]
    if {[string tolower $ports] ne [string tolower $expected]} {
        error "$netlist gives the ports of $name as {$ports}, and its description as {$expected}"
    }
}

proc hebal::hold_margin::check_table {table count} {
    if {[dict get $table [lrepeat $count 0]] ne "0"} {
        error "the statetable does not reset with every input at 0"
    }
    if {[dict get $table [lrepeat $count 1]] ne "1"} {
        error "the statetable does not set with every input at 1"
    }
}

# the expanded statetable of a cell, its sweeps and its hold vectors
proc hebal::hold_margin::derive {name cell} {
    set inputs [dict get $cell inputs]
    set table [hebal::verilog::statetable $cell]
    check_table $table [llength $inputs]
    set sweeps [sweeps $inputs $table]
    set holds [hold_vectors $table]
    if {[llength $sweeps] == 0 || [llength $holds] == 0} {
        error "the statetable of $name has no input sweep or no hold vector"
    }
    list $table $sweeps $holds
}

# measurement

# Indices of the samples at times from start to end, both included.
proc hebal::hold_margin::window {times start end} {
    variable ramp
    set slack [expr {$ramp * 1e-6}]
    set first [expr {[lsearch -sorted -real -bisect $times [expr {$start - $slack}]] + 1}]
    set last [lsearch -sorted -real -bisect $times [expr {$end + $slack}]]
    list $first $last
}

# Return the figures and notes of a cell as a dict with the keys figures (name and value in mV, in the order of
# printing), notes, and unity, which holds the input and Y in volts at the point of unity gain of each sweep that has
# one, under the name of its figure. Any failure of a run, a reader or a check is an error, and no figure is returned.
proc hebal::hold_margin::measure {name header netlist vdd corner folder} {
    variable ramp
    variable settle
    variable root
    set cell [read_cell [file join $root cells $name cell.tcl]]
    check_ports $name $cell $netlist
    set inputs [dict get $cell inputs]
    set output [dict get $cell outputs]
    lassign [derive $name $cell] - sweeps holds
    set plan [schedule $inputs $sweeps $holds]
    set folder [file normalize $folder]

    # transient
    set run [file join $folder inputs]
    set data [file join $run sweeps.data]
    file mkdir $run
    file delete $data
    set log [hebal::ngspice::run [transient_deck $name $cell $header $netlist $vdd $plan $data] $run points]
    set columns [concat time [lmap port [concat $inputs $output] {string cat "v($port)"}] \
        "v(xdut.[string tolower [dict get $cell internal]])"]
    set samples [read_data $data $columns [count $log points]]
    set times [dict get $samples time]
    set ys [dict get $samples v($output)]
    set moving [unsettled $times $ys [dict get $plan moves] $vdd]
    if {[llength $moving]} {
        lassign $moving input level time
        error "$output has not settled at [format %.6g $time] s, the end of the rest after $input moves to $level"
    }

    # N-curves
    set run [file join $folder held]
    file mkdir $run
    set paths {}
    set figures {}
    for {set index 1} {$index <= [llength $holds]} {incr index} {
        lappend paths [file join $run vector_$index.data]
        lappend figures points_$index
    }
    file delete {*}$paths
    set log [hebal::ngspice::run [loop_deck $name $cell $header $netlist $vdd $holds $paths] $run $figures]
    set node v(xdut.[string tolower [dict get $cell internal]])
    set loops {}
    foreach vector $holds path $paths figure $figures {
        set curve [read_data $path [list v-sweep $node i(v_node)] [count $log $figure]]
        set delivered [lmap current [dict get $curve i(v_node)] {expr {-$current}}]
        if {[catch {loop_margins [dict get $curve v-sweep] $delivered} loop]} {
            error "$name at [describe_vector $inputs $vector]: $loop"
        }
        dict set loops $vector $loop
    }

    # entries
    set notes {}
    set lost {}
    foreach entry [dict get $plan entries] {
        lassign $entry vector stored start end source
        lassign [window $times $start $end] first last
        foreach y [lrange $ys $first $last] {
            if {![near_rail $y [expr {$stored * $vdd}] $vdd]} {
                dict set lost [list $vector $stored] 1
                lappend notes "note: $output loses its stored $stored on the way to [describe_vector $inputs $vector]\
                    in $source at $corner"
                break
            }
        }
    }

    # input margins
    set margins {}
    set unity {}
    foreach entry [dict get $plan sweeps] {
        lassign $entry sweep entry_start start
        lassign $sweep kind input
        set figure [sweep_name $sweep]
        set described [describe_sweep $sweep]
        set stored [expr {$kind eq "set" ? 0 : 1}]
        lassign [window $times $start [expr {$start + $ramp}]] first last
        lassign [window $times $start [expr {$start + $ramp + $settle}]] - end
        if {$last - $first < 2} {
            error "the transient holds no samples in the ramp of [describe_sweep $sweep]"
        }
        set xs [lrange [dict get $samples v($input)] $first $last]
        lassign [thin $xs [lrange $ys $first $last] [expr {$vdd / 2000}]] xs sweep_ys
        if {$kind eq "reset"} {
            set xs [lmap x $xs {expr {$vdd - $x}}]
            set sweep_ys [lmap y $sweep_ys {expr {$vdd - $y}}]
        }

        if {[dict exists $lost [sweep_entry $inputs $sweep]]} {
            lappend notes "note: $described starts from a lost state at $corner, so its margin is 0 mV"
            dict set margins $figure 0
        } elseif {![near_rail [lindex $ys $end] [expr {(1 - $stored) * $vdd}] $vdd]} {
            lappend notes "note: $output does not [expr {$kind eq "set" ? "set" : "reset"}] in $described at $corner,\
                so its margin is 0 mV"
            dict set margins $figure 0
        } else {
            set point [unity_gain $xs $sweep_ys $vdd $vdd]
            switch [lindex $point 0] {
                found {
                    lassign $point - x y
                    # NML = VIL - VOL, and NMH = VOH - VIH, which is the same on the curve mirrored about vdd/2
                    dict set margins $figure [expr {1000 * ($x - $y)}]
                    if {$kind eq "reset"} {
                        dict set unity $figure [list [expr {$vdd - $x}] [expr {$vdd - $y}]]
                    } else {
                        dict set unity $figure [list $x $y]
                    }
                }
                steep {
                    lappend notes "note: $described starts at a gain of 1 or more at $corner, so its margin is 0 mV"
                    dict set margins $figure 0
                }
                none {
                    lappend notes "note: $described reaches no gain of 1 before $output settles at $corner,\
                        so its margin is 0 mV"
                    dict set margins $figure 0
                }
            }
        }
    }

    # held-state margins
    set held {}
    foreach vector $holds {
        foreach stored {0 1} {
            set figure [held_name $inputs $output $vector $stored]
            set described "$output at $stored with [describe_vector $inputs $vector]"
            if {[dict exists $lost [list $vector $stored]]} {
                lappend notes "note: $described is lost on entry at $corner, so its held-state margin is 0 mV"
                dict set held $figure 0
            } else {
                lassign [dict get $loops $vector] shape values
                switch $shape {
                    bistable {
                        dict set held $figure [expr {1000 * [dict get $values $stored]}]
                    }
                    single {
                        lappend notes "note: the N-curve of [describe_vector $inputs $vector] has a single crossing at\
                            $corner, so $described has no held-state margin"
                        dict set held $figure 0
                    }
                    flat {
                        lappend notes "note: the N-curve of [describe_vector $inputs $vector] carries no current at\
                            $corner, so $described has no held-state margin"
                        dict set held $figure 0
                    }
                }
            }
        }
    }

    dict create figures [dict merge $margins $held [least $margins $held]] notes $notes unity $unity
}

proc hebal::hold_margin::report {result} {
    set lines [dict get $result notes]
    dict for {name value} [dict get $result figures] {
        lappend lines [format "%s = %.3f" $name $value]
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/hold_margin.tcl CELL"
        exit 2
    }
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            puts stderr "hold_margin: $variable is not set"
            exit 1
        }
    }
    set corner "$env(SIGNOFF_CORNER) ($env(SIGNOFF_TEMP) C, $env(SIGNOFF_VDD) V)"
    if {[catch {hebal::hold_margin::measure [lindex $argv 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_VDD) $corner $env(SIGNOFF_DIR)} result]} {
        puts stderr "hold_margin: $result"
        exit 1
    }
    puts [hebal::hold_margin::report $result]
}
