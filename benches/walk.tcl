source [file join [file dirname [file dirname [file normalize [info script]]]] benches edp.tcl]

namespace eval hebal::walk {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each step lasts 100 us, because a lost state drifts off its rail slowly at 0.45 V and 25 C (Measurements,
    # section Walks). At -40 C and 0.45 V a set or reset may take longer, and the walk counts it as missed.
    # The transient's largest step is also the interval at which Y and the loads are read.
    variable step_us 100
    variable sample_us 1

    # ramp of each ideal edge into a driver, in ns
    variable edge_ns 1

    # band around a rail, as a fraction of vdd
    variable band 0.1
}

proc hebal::walk::read_cell {path} {
    if {![file exists $path]} {
        error "no cell description at $path"
    }
    set cell [hebal::verilog::read_cell $path]
    if {[llength [dict get $cell outputs]] != 1} {
        error "the cell description $path gives [llength [dict get $cell outputs]] outputs, and the walk takes one"
    }
    return $cell
}

# The next value of Y for every input vector. The walk starts with every input at 0, so the cell must reset there,
# and a threshold gate sets with every input at 1.
proc hebal::walk::table {name cell} {
    set table [hebal::arcs::table $cell]
    set count [llength [dict get $cell inputs]]
    if {[dict get $table [lrepeat $count 0]] ne "0"} {
        error "$name does not reset with every input at 0"
    }
    if {[dict get $table [lrepeat $count 1]] ne "1"} {
        error "$name does not set with every input at 1"
    }
    return $table
}

# the level of Y after an input vector, from the level before it
proc hebal::walk::next_level {table vector level} {
    set next [dict get $table $vector]
    expr {$next eq "hold" ? $level : $next}
}

# the states {vector level} that one input move leads to, in the order of the inputs
proc hebal::walk::moves {table state} {
    lassign $state vector level
    set found {}
    for {set index 0} {$index < [llength $vector]} {incr index} {
        set next [lreplace $vector $index $index [expr {1 - [lindex $vector $index]}]]
        lappend found $index [list $next [next_level $table $next $level]]
    }
    return $found
}

# Return every move from every state that the walk can reach from every input at 0, as {state input}, in the order in
# which a breadth-first search finds the states. These are the edges of the statetable, so that each set and reset is
# taken with each input arriving last.
proc hebal::walk::edges {table start} {
    set seen [dict create $start 1]
    set queue [list $start]
    set found {}
    while {[llength $queue]} {
        set queue [lassign $queue state]
        foreach {index next} [moves $table $state] {
            lappend found [list $state $index]
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return $found
}

# the shortest list of input moves from a state to the nearest state that starts a wanted edge, and that state
proc hebal::walk::path {table from wanted} {
    set before [dict create $from {}]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue state]
        if {[dict exists $wanted $state]} {
            return [list [dict get $before $state] $state]
        }
        foreach {index next} [moves $table $state] {
            if {![dict exists $before $next]} {
                dict set before $next [concat [dict get $before $state] $index]
                lappend queue $next
            }
        }
    }
    error "no edge left can be reached from [lindex $from 0] with Y at [lindex $from 1]"
}

# Return the steps of a walk from every input at 0 that takes every edge at least once, each as {input vector level
# hold}: the input that moves, the vector and level of Y after the move, and whether the vector holds. The walk goes
# each time to the nearest edge not taken yet.
proc hebal::walk::steps {inputs table} {
    set state [list [lrepeat [llength $inputs] 0] 0]
    set wanted {}
    foreach edge [edges $table $state] {
        dict lappend wanted [lindex $edge 0] [lindex $edge 1]
    }
    set found {}
    while {[dict size $wanted]} {
        lassign [path $table $state $wanted] moves target
        lappend moves [lindex [dict get $wanted $target] 0]
        foreach index $moves {
            if {[dict exists $wanted $state]} {
                set left [lsearch -exact -all -inline -not [dict get $wanted $state] $index]
                if {[llength $left]} {
                    dict set wanted $state $left
                } else {
                    dict unset wanted $state
                }
            }
            set state [dict get [moves $table $state] $index]
            lassign $state vector level
            lappend found [list [lindex $inputs $index] $vector $level [expr {[dict get $table $vector] eq "hold"}]]
        }
    }
    return $found
}

# The ideal source of each input feeds an INV_1, so it carries the inverse of the input's level, and moves at the start
# of each step in which its input moves.
proc hebal::walk::edge_source {input inputs steps} {
    variable step_us
    variable edge_ns
    set column [lsearch -exact $inputs $input]
    set level 1
    set points [list 0 "{vdd}"]
    set index 0
    foreach step $steps {
        set start [expr {$index * $step_us}]
        incr index
        if {[lindex $step 0] eq $input} {
            lappend points ${start}u [expr {$level ? "{vdd}" : 0}]
            set level [expr {1 - [lindex $step 1 $column]}]
            lappend points [format %.9gu [expr {$start + $edge_ns / 1000.0}]] [expr {$level ? "{vdd}" : 0}]
        }
    }
    set lines {}
    for {set first 0} {$first < [llength $points]} {incr first 8} {
        lappend lines "+ [join [lrange $points $first [expr {$first + 7}]] { }]"
    }
    return [list "vedge_[string tolower $input] edge_[string tolower $input] 0 pwl(" {*}$lines "+ )"]
}

proc hebal::walk::deck {name cell {source ""}} {
    variable step_us
    variable sample_us
    variable band
    set inputs [dict get $cell inputs]
    set output [dict get $cell outputs]
    set table [table $name $cell]

    # The first step moves no input, and checks that the cell resets.
    set steps [linsert [steps $inputs $table] 0 [list "" [lrepeat [llength $inputs] 0] 0 0]]
    set loads [hebal::edp::load_count $cell]

    set lines [list "walk_$name $name through every input move from every state, driven and loaded by INV_1"]
    if {$source ne ""} {
        lappend lines "* generated by benches/walk.tcl from $source"
    }
    lappend lines "" "vpwr vpwr 0 {vdd}" "vgnd vgnd 0 0" ".csparam supply={vdd}" ""

    lappend lines "* inputs, each driven by INV_1 from an ideal edge, every input at 0 before the first step"
    foreach input $inputs {
        set node [string tolower $input]
        lappend lines {*}[edge_source $input $inputs $steps]
        lappend lines "xdrive_$node edge_$node $node vpwr vgnd vpwr vgnd INV_1"
    }
    lappend lines "" "* cell and its load of four INV_1 for each unit of drive"
    set ports [concat [string tolower $inputs] [string tolower $output] vpwr vgnd vpwr vgnd]
    lappend lines "xdut $ports $name"
    for {set index 1} {$index <= $loads} {incr index} {
        lappend lines "xload$index [string tolower $output] load$index vpwr vgnd vpwr vgnd INV_1"
    }

    set count [llength $steps]
    set stop [expr {$count * $step_us}]
    lappend lines "" ".control" "tran ${sample_us}u ${stop}u 0 ${sample_us}u"
    set read [list "v([string tolower $output])"]
    for {set index 1} {$index <= $loads} {incr index} {
        lappend read "v(load$index)"
    }
    lappend lines "linearize [join $read { }]" ""

    lappend lines "* level of Y at the end of each step, and whether the step ends at a hold vector"
    lappend lines "compose expected values [lmap step $steps {lindex $step 2}]"
    lappend lines "compose holds values [lmap step $steps {lindex $step 3}]" ""

    # A step fails when Y ends it outside the band of its rail, and past VDD/2 or with a load that reads the wrong
    # value. A load that does not switch at a low supply would otherwise read a lost Y as right. Only a step that
    # starts from a right value counts, so that one loss is counted once. lost counts every failed step, since a missed
    # set or reset would hide the steps after it, and missed counts those at a set or reset vector. drift is the
    # largest distance of Y from its rail at the end of a hold step, and worst that of any step.
    lappend lines "let band = $band*supply" "let half = supply/2" "let per_step = [expr {$step_us / $sample_us}]"
    lappend lines "let lost = 0" "let missed = 0" "let drift = 0" "let worst = 0" "let right = 1"
    lappend lines "let index = 0" "while index < $count"
    lappend lines "  let last = (index + 1)*per_step - 1"
    lappend lines "  let want = expected\[index\]"
    lappend lines "  let away = abs(v([string tolower $output])\[last\] - want*supply)"
    lappend lines "  let misread = 0"
    for {set index 1} {$index <= $loads} {incr index} {
        lappend lines "  let misread = misread | ((v(load$index)\[last\] gt half) eq want)"
    }
    lappend lines "  let failed = (away gt band) & (misread | (away gt half))"
    lappend lines "  let lost = lost + right*failed"
    lappend lines "  let missed = missed + right*failed*(1 - holds\[index\])"
    lappend lines "  if holds\[index\] & (away gt drift)" "    let drift = away" "  end"
    lappend lines "  if away gt worst" "    let worst = away" "  end"
    lappend lines "  let right = 1 - failed" "  let index = index + 1" "end"
    lappend lines "let drift_mv = 1000*drift" "let worst_mv = 1000*worst"
    lappend lines "print lost" "print missed" "print drift_mv" "print worst_mv" ".endc" "" ".end"
    return "[join $lines \n]\n"
}

proc hebal::walk::write {name target} {
    variable root
    set source cells/$name/cell.tcl
    set cell [read_cell [file join $root $source]]
    set text [deck $name $cell $source]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/walk.tcl CELL TARGET"
        exit 2
    }
    if {[catch {hebal::walk::write {*}$argv} message]} {
        puts stderr "walk: $message"
        exit 1
    }
}
