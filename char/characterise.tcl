set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]
source [file join $here ngspice.tcl]
source [file join $here arcs.tcl]
source [file join $here liberty.tcl]
source [file join $here conditions.tcl]

namespace eval hebal::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc hebal::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no characterisation corner $name; the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# ports of the extracted subcircuit, in order
proc hebal::char::ports {netlist cell} {
    if {[catch {open $netlist r} channel]} {
        error "no extracted netlist at $netlist"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    return $ports
}

proc hebal::char::area {lef cell} {
    if {[catch {open $lef r} channel]} {
        error "no LEF at $lef"
    }
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\\M.*?\\n\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$lef gives no SIZE of $cell"
    }
    return [format %.4f [expr {$width * $height}]]
}

# transient sessions

# One session of a cell: the edge of one input at one corner, over every side state that moves
# the output, every slew and every load, and the side states that leave it held at the
# capacitance point. Each point is a dict of its names and conditions.
proc hebal::char::points {description arcs pin edge corner} {
    set conditions [corner $corner]
    set inputs [dict get $description inputs]
    set table [hebal::arcs::table $description]
    set position [lsearch -exact $inputs $pin]
    set entry [dict get $arcs $pin]
    set positive [expr {[dict get $entry sense] eq "positive_unate"}]
    set output [expr {($edge eq "rise") == $positive ? "rise" : "fall"}]
    lassign [dict get $conditions capacitance] slew_index load_index

    set points {}
    set index 0
    foreach side [dict get $entry $output] {
        foreach slew [dict get $conditions slews] {
            foreach load [dict get $conditions loads] {
                set charge [expr {$slew == [lindex [dict get $conditions slews] $slew_index-1]
                    && $load == [lindex [dict get $conditions loads] $load_index-1]}]
                lappend points [dict create name p$index kind switch side $side slew $slew load $load \
                    output $output charge $charge]
                incr index
            }
        }
    }
    foreach side [dict get $entry hold_$edge] {
        if {[dict exists $description statetable]} {
            set held [expr {$edge eq "rise" ? 0 : 1}]
        } else {
            set held [dict get $table [linsert $side $position [expr {$edge eq "rise"}]]]
        }
        lappend points [dict create name p$index kind hold side $side held $held \
            slew [lindex [dict get $conditions slews] $slew_index-1] \
            load [lindex [dict get $conditions loads] $load_index-1] output none charge 1]
        incr index
    }
    return $points
}

proc hebal::char::deck {name description arcs pin edge corner points header netlist} {
    set conditions [corner $corner]
    set vdd [dict get $conditions vdd]
    set inputs [dict get $description inputs]
    set output [lindex [dict get $description outputs] 0]
    set index [lsearch -exact $inputs $pin]
    set others [lreplace $inputs $index $index]
    set ports [ports $netlist $name]
    foreach port [concat $inputs [list $output] [dict get $description supplies]] {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "$netlist: subcircuit $name has no port $port"
        }
    }
    set low [expr {$edge eq "rise" ? 0 : $vdd}]
    set high [expr {$edge eq "rise" ? $vdd : 0}]
    set in [string tolower $pin]
    set out [string tolower $output]

    set lines [list "* $name $pin $edge $corner" ".include \"$header\"" ".include \"$netlist\"" \
        "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "vvgnd vgnd 0 0" "vvnb vnb 0 0"]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 pwl(0 0 1 0)"
    }
    lappend lines "xdut [string tolower $ports] $name" "cload $out 0 1f"

    # A state-holding cell starts from the stored value that the edge leaves or changes. The
    # .ic holds the output only while the operating point is solved.
    if {[dict exists $description statetable]} {
        lappend lines ".ic v($out)=[expr {$edge eq "rise" ? 0 : $vdd}]"
    }

    lappend lines .control
    foreach point $points {
        set k [dict get $point name]
        set slew [expr {[dict get $point slew] * 1e-9}]
        set ramp [expr {$slew / 0.6}]
        set step [expr {min([dict get $conditions step], $ramp / 10.0)}]
        set start [expr {5 * $step}]
        set end [expr {$start + $ramp}]
        lappend lines "alter cload = [dict get $point load]f" \
            [format "alter @v%s\[pwl\] = \[ 0 %g %.6g %g %.6g %g \]" $in $low $start $low $end $high]
        foreach other $others level [dict get $point side] {
            set value [expr {$level ? $vdd : 0}]
            lappend lines "alter @v[string tolower $other]\[pwl\] = \[ 0 $value 1 $value \]"
        }

        if {[dict get $point kind] eq "switch"} {
            set direction [dict get $point output]
            if {$direction eq "rise"} {
                lappend lines [format "stop when v(%s) > %.6g" $out [expr {$::hebal::char::settled * $vdd}]]
                set first 0.2
                set second 0.8
            } else {
                lappend lines [format "stop when v(%s) < %.6g" $out [expr {(1 - $::hebal::char::settled) * $vdd}]]
                set first 0.8
                set second 0.2
            }
            lappend lines [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] \
                    [expr {$end + [dict get $conditions limit]}] $step] \
                [format "meas tran d%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1" \
                    $k $in [expr {$vdd / 2.0}] $edge $out [expr {$vdd / 2.0}] $direction] \
                [format "meas tran s%s trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1" \
                    $k $out [expr {$first * $vdd}] $direction $out [expr {$second * $vdd}] $direction] \
                [format "meas tran i%s find i(vvpwr) at=%.6g" $k $start] \
                [format "meas tran j%s find i(vvpb) at=%.6g" $k $start]
        } else {
            lappend lines [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] [expr {$end + 2 * $ramp}] $step]
        }

        # Charges are integrated by integ(), the trapezoidal rule. The integ measure of ngspice 45 mixes in
        # Simpson's rule, and put the supply charge of tests/cases/char/switched.spice 0.6 % high at a 1 ns step.
        lappend lines "let last = length(time) - 1" "let t$k = time\[last\]" "let y$k = v($out)\[last\]" \
            "print t$k y$k"
        if {[dict get $point kind] eq "switch"} {
            lappend lines "let charge = integ(i(vvpwr))" "let q$k = charge\[last\]" \
                "let charge = integ(i(vvpb))" "let b$k = charge\[last\]" "print q$k b$k"
        }
        if {[dict get $point charge]} {
            lappend lines "let charge = integ(i(v$in))" "let c$k = charge\[last\]" "print c$k"
        }
        lappend lines "destroy all" "delete all"
    }
    lappend lines "rusage space" "echo finished = 1" .endc .end
    return [join $lines \n]\n
}

# the largest size of the ngspice process in MB, as rusage prints it
proc hebal::char::memory {log} {
    if {![regexp -line {^Maximum ngspice program size =\s*([0-9.]+) MB\.?$} $log -> size]} {
        error "the log gives no maximum program size"
    }
    return $size
}

# The session of the largest ngspice process, as its name and size, from a list of session names
# and sizes in MB.
proc hebal::char::largest {sizes} {
    if {![llength $sizes] || [llength $sizes] % 2} {
        error "no list of session names and sizes: '$sizes'"
    }
    set largest {}
    foreach {name size} $sizes {
        if {![string is double -strict $size]} {
            error "$name: the size '$size' is not a number"
        }
        if {$largest eq "" || $size > [lindex $largest 1]} {
            set largest [list $name $size]
        }
    }
    return $largest
}

# the figures that a session must print
proc hebal::char::figures {points} {
    set names {finished}
    foreach point $points {
        set k [dict get $point name]
        lappend names t$k y$k
        if {[dict get $point kind] eq "switch"} {
            lappend names d$k s$k q$k b$k i$k j$k
        }
        if {[dict get $point charge]} {
            lappend names c$k
        }
    }
    return $names
}

# Delay and slew in ns, internal energy in fJ and input charge over swing in fF for each point.
# The internal energy is the charge drawn from VPWR and VPB times VDD, less the leakage of the
# starting state over the whole transient and less the charge that the supplies put on the load.
proc hebal::char::results {log points vdd} {
    variable settled
    set values [hebal::ngspice::values $log]
    set results {}
    foreach point $points {
        set k [dict get $point name]
        set end [hebal::ngspice::figure $values t$k]
        set level [hebal::ngspice::figure $values y$k]
        set result $point
        switch [dict get $point output] {
            rise {
                if {$level < $settled * $vdd * (1 - 1e-6)} {
                    error "point $k: the output rose only to [format %.4g $level] V of $vdd V\
                        within the limit"
                }
                set moved $level
            }
            fall {
                if {$level > (1 - $settled) * $vdd + 1e-6 * $vdd} {
                    error "point $k: the output fell only to [format %.4g $level] V within the limit"
                }
                set moved 0
            }
            default {
                set held [expr {[dict get $point held] ? $vdd : 0}]
                if {abs($level - $held) > 0.1 * $vdd} {
                    error "point $k: the output did not hold at $held V: it ends at [format %.4g $level] V"
                }
                set moved 0
            }
        }
        if {[dict get $point kind] eq "switch"} {
            set delay [hebal::ngspice::figure $values d$k]
            set slew [hebal::ngspice::figure $values s$k]
            if {$slew <= 0} {
                error "point $k: the slew [format %.4g $slew] s is not positive"
            }
            set charge [expr {-([hebal::ngspice::figure $values q$k] + [hebal::ngspice::figure $values b$k])}]
            set leakage [expr {-([hebal::ngspice::figure $values i$k] + [hebal::ngspice::figure $values j$k])}]
            set load [expr {[dict get $point load] * 1e-15}]
            set energy [expr {$vdd * ($charge - $leakage * $end - $load * $moved)}]
            dict set result delay [expr {$delay * 1e9}]
            dict set result transition [expr {$slew * 1e9}]
            dict set result energy [expr {$energy * 1e15}]
        }
        if {[dict get $point charge]} {
            dict set result capacitance [expr {abs([hebal::ngspice::figure $values c$k]) / $vdd * 1e15}]
        }
        lappend results $result
    }
    return $results
}

# leakage

# Every input vector, and for each vector that holds, both stored values. Each state is a dict of
# its vector, its stored value (empty where the vector decides the output) and its condition.
proc hebal::char::states {description} {
    set inputs [dict get $description inputs]
    set output [lindex [dict get $description outputs] 0]
    set table [hebal::arcs::table $description]
    set states {}
    dict for {vector next} $table {
        set terms [lmap pin $inputs level $vector {expr {$level ? $pin : "!$pin"}}]
        if {$next eq "hold"} {
            foreach stored {0 1} {
                lappend states [dict create vector $vector stored $stored \
                    when [join [concat $terms [expr {$stored ? $output : "!$output"}]] &]]
            }
        } else {
            lappend states [dict create vector $vector stored $next when [join $terms &]]
        }
    }
    return $states
}

# One instance a state, each with supplies of its own, so that one operating point gives every
# state. The .ic sets the stored value of a holding state while the operating point is solved.
proc hebal::char::leakage_deck {name description corner states header netlist} {
    set conditions [corner $corner]
    set vdd [dict get $conditions vdd]
    set inputs [dict get $description inputs]
    set output [lindex [dict get $description outputs] 0]
    set ports [ports $netlist $name]
    set lines [list "* $name leakage $corner" ".include \"$header\"" ".include \"$netlist\""]
    set index 0
    set prints {}
    foreach state $states {
        set nodes {}
        foreach port $ports {
            set position [lsearch -exact -nocase $inputs $port]
            switch -nocase -- $port {
                VPWR - VPB { lappend nodes [string tolower $port]$index }
                VGND - VNB { lappend nodes 0 }
                default { lappend nodes [string tolower $port]$index }
            }
        }
        lappend lines "vvpwr$index vpwr$index 0 $vdd" "vvpb$index vpb$index 0 $vdd"
        set sources [list "i(vvpwr$index)\[last\]" "i(vvpb$index)\[last\]"]
        foreach pin $inputs level [dict get $state vector] {
            set node [string tolower $pin]$index
            lappend lines "v$node $node 0 [expr {$level ? $vdd : 0}]"
            if {$level} {
                lappend sources "i(v$node)\[last\]"
            }
        }
        lappend lines "x$index [join $nodes { }] $name"
        if {[dict exists $description statetable]} {
            lappend lines ".ic v([string tolower $output]$index)=[expr {[dict get $state stored] ? $vdd : 0}]"
        }
        lappend prints "let l$index = -$vdd * ([join $sources { + }])" \
            "let o$index = v([string tolower $output]$index)\[last\]" "print l$index o$index"
        incr index
    }
    set step [dict get $conditions step]
    lappend lines .control [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] [expr {50 * $step}] $step] \
        "let last = length(time) - 1" {*}$prints "rusage space" "echo finished = 1" .endc .end
    return [join $lines \n]\n
}

proc hebal::char::leakage_figures {states} {
    set names {finished}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend names l$index o$index
    }
    return $names
}

# leakage of each state in pW
proc hebal::char::leakages {log states vdd} {
    set values [hebal::ngspice::values $log]
    set result {}
    set index 0
    foreach state $states {
        set level [hebal::ngspice::figure $values o$index]
        set stored [expr {[dict get $state stored] ? $vdd : 0}]
        if {abs($level - $stored) > 0.1 * $vdd} {
            set name [expr {[dict get $state when] eq "" ? "the one state" : "state [dict get $state when]"}]
            error "$name: the output ends at [format %.4g $level] V, not at $stored V"
        }
        dict set state leakage [expr {[hebal::ngspice::figure $values l$index] * 1e12}]
        lappend result $state
        incr index
    }
    return $result
}

# tables

# The slowest side state at each slew and load, with its delay, transition and energy, as three
# lists of rows, one row a slew.
proc hebal::char::slowest {results slews loads} {
    set tables {delay {} transition {} energy {}}
    foreach slew $slews {
        set rows {delay {} transition {} energy {}}
        foreach load $loads {
            set worst {}
            foreach result $results {
                if {[dict get $result kind] ne "switch" || [dict get $result slew] != $slew
                        || [dict get $result load] != $load} {
                    continue
                }
                if {$worst eq "" || [dict get $result delay] > [dict get $worst delay]} {
                    set worst $result
                }
            }
            if {$worst eq ""} {
                error "no side state was simulated at slew $slew ns and load $load fF"
            }
            foreach figure {delay transition energy} {
                dict lappend rows $figure [dict get $worst $figure]
            }
        }
        foreach figure {delay transition energy} {
            dict lappend tables $figure [dict get $rows $figure]
        }
    }
    return $tables
}

proc hebal::char::mean {values} {
    if {![llength $values]} {
        error "no value to average"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Charge over swing of one input, in fF, in the side states that switch the output and in those
# that hold it, for each input edge. The tabulated value is the geometric mean of the two.
proc hebal::char::capacitance {sessions} {
    variable spread
    set result {}
    foreach edge {rise fall} {
        set results [dict get $sessions $edge]
        foreach kind {switch hold} {
            set values {}
            foreach point $results {
                if {[dict get $point kind] eq $kind && [dict exists $point capacitance]} {
                    lappend values [dict get $point capacitance]
                }
            }
            if {[llength $values]} {
                dict set result ${kind}_$edge [mean $values]
            }
        }
        if {![dict exists $result switch_$edge]} {
            error "no switching side state gives the input charge of the $edge edge"
        }
    }
    set switching [mean [list [dict get $result switch_rise] [dict get $result switch_fall]]]
    dict set result switching $switching
    if {[dict exists $result hold_rise] && [dict exists $result hold_fall]} {
        set holding [mean [list [dict get $result hold_rise] [dict get $result hold_fall]]]
        dict set result holding $holding
        dict set result capacitance [expr {sqrt($switching * $holding)}]
        foreach edge {rise fall} {
            dict set result $edge [expr {sqrt([dict get $result switch_$edge] * [dict get $result hold_$edge])}]
        }
        set ratio [expr {max($switching, $holding) / min($switching, $holding)}]
    } else {
        dict set result capacitance $switching
        foreach edge {rise fall} {
            dict set result $edge [dict get $result switch_$edge]
        }
        set ratio 1.0
    }
    dict set result spread $ratio
    dict set result miss [expr {$ratio > $spread}]
    return $result
}

# The Liberty description of one cell at one corner from its sessions. sessions maps each input
# to the results of its rise and fall edges.
proc hebal::char::cell {name description arcs area corner sessions states} {
    set conditions [corner $corner]
    set slews [dict get $conditions slews]
    set loads [dict get $conditions loads]
    set cell [dict create name $name area $area inputs {} timing {} power {}]
    dict set cell output [lindex [dict get $description outputs] 0]
    dict set cell supplies [dict get $description supplies]
    if {[dict exists $description statetable]} {
        dict set cell statetable [dict get $description statetable]
    } elseif {[llength [dict get $description inputs]]} {
        dict set cell function [lindex [dict get $description function] 1]
    } else {
        set output [dict get $cell output]
        dict set cell function [hebal::verilog::constant $output [lindex [dict get $description function] 1]]
    }

    foreach pin [dict get $description inputs] {
        set entry [dict get $arcs $pin]
        dict set cell inputs $pin [capacitance [dict get $sessions $pin]]

        # Each output edge comes from one input edge, and takes that session's tables.
        set positive [expr {[dict get $entry sense] eq "positive_unate"}]
        set groups {}
        foreach output {rise fall} {
            set edge [expr {($output eq "rise") == $positive ? "rise" : "fall"}]
            set tables [slowest [dict get $sessions $pin $edge] $slews $loads]
            dict lappend groups [dict get $entry when_$output] \
                $output [dict create delay [dict get $tables delay] transition [dict get $tables transition] \
                    energy [dict get $tables energy]]
        }
        dict for {when edges} $groups {
            dict lappend cell timing [dict create related $pin sense [dict get $entry sense] when $when edges $edges]
        }
    }

    dict set cell leakage [lmap state $states {dict create when [dict get $state when] value [dict get $state leakage]}]
    dict set cell cell_leakage [mean [lmap state $states {dict get $state leakage}]]
    return $cell
}

# runs

# The sessions of the given cells at one corner, each a dict of its job for the runner and what
# it measures.
proc hebal::char::plan {cells corner folder} {
    variable root
    set conditions [corner $corner]
    set header [file normalize [file join $folder $corner header.sp]]
    file delete -force [file join $folder $corner]
    file mkdir [file dirname $header]
    hebal::kit::header $header [dict get $conditions process] [dict get $conditions temp] [dict get $conditions vdd]

    set sessions {}
    foreach name $cells {
        set description [hebal::verilog::read_cell [file join $root cells $name cell.tcl]]
        if {[catch {hebal::arcs::declared $description} arcs]} {
            error "$name: $arcs"
        }
        set netlist [file normalize [file join $root build extracted $name.spice]]
        foreach pin [dict get $description inputs] {
            foreach edge {rise fall} {
                set points [points $description $arcs $pin $edge $corner]
                set job [file join $folder $corner $name ${pin}_$edge]
                lappend sessions [dict create cell $name corner $corner kind arc pin $pin edge $edge \
                    points $points folder $job \
                    deck [deck $name $description $arcs $pin $edge $corner $points $header $netlist] \
                    figures [figures $points]]
            }
        }
        set states [states $description]
        set job [file join $folder $corner $name leakage]
        lappend sessions [dict create cell $name corner $corner kind leakage states $states folder $job \
            deck [leakage_deck $name $description $corner $states $header $netlist] \
            figures [leakage_figures $states]]
    }
    return $sessions
}

# Characterise the cells at every corner and write one library a corner into the output folder.
# Each session runs in a folder of its own under the run folder.
proc hebal::char::characterise {cells corners folder output workers} {
    set sessions {}
    foreach corner $corners {
        lappend sessions {*}[plan $cells $corner $folder]
    }
    set jobs [lmap session $sessions {
        list [dict get $session deck] [dict get $session folder] [dict get $session figures] \
            [file join [dict get $session folder] deck.sp]
    }]
    set started [clock milliseconds]
    set cpu [hebal::ngspice::cpu_seconds]
    set logs [hebal::ngspice::run_all $jobs $workers]
    set cpu [expr {[hebal::ngspice::cpu_seconds] - $cpu}]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

    # results
    set found {}
    set transients 0
    set sizes {}
    foreach session $sessions log $logs {
        set where "[dict get $session cell] at [dict get $session corner]"
        set vdd [dict get [corner [dict get $session corner]] vdd]
        set name [file join {*}[lrange [file split [dict get $session folder]] end-2 end]]
        if {[catch {memory $log} size]} {
            error "$name: $size"
        }
        lappend sizes $name $size
        if {[dict get $session kind] eq "leakage"} {
            if {[catch {leakages $log [dict get $session states] $vdd} states]} {
                error "$where, leakage: $states"
            }
            dict set found [dict get $session corner] [dict get $session cell] states $states
            incr transients
        } else {
            set what "$where, [dict get $session pin] [dict get $session edge]"
            if {[catch {results $log [dict get $session points] $vdd} results]} {
                error "$what: $results"
            }
            dict set found [dict get $session corner] [dict get $session cell] \
                pins [dict get $session pin] [dict get $session edge] $results
            incr transients [llength [dict get $session points]]
        }
    }

    lassign [largest $sizes] largest memory

    # libraries
    variable root
    variable spread
    set misses {}
    file mkdir $output
    foreach corner $corners {
        set cells_data {}
        foreach name $cells {
            set description [hebal::verilog::read_cell [file join $root cells $name cell.tcl]]
            set arcs [hebal::arcs::declared $description]
            set area [area [file join $root build lef $name.lef] $name]
            set data [dict merge {pins {}} [dict get $found $corner $name]]
            set cell [cell $name $description $arcs $area $corner [dict get $data pins] [dict get $data states]]
            dict for {pin figures} [dict get $cell inputs] {
                if {[dict get $figures miss]} {
                    lappend misses [format "%s %s at %s: switching %.3f fF and holding %.3f fF differ by %.2f times,\
                        over %.4g" $name $pin $corner [dict get $figures switching] [dict get $figures holding] \
                        [dict get $figures spread] $spread]
                }
            }
            lappend cells_data $cell
        }
        set name hebal_$corner
        set path [file join $output $name.lib]
        set channel [open $path.part w]
        puts -nonewline $channel "/* Generated by char/characterise.tcl from the extracted netlists. */\n"
        puts -nonewline $channel [hebal::liberty::library $name [corner $corner] $cells_data]
        close $channel
        file rename -force $path.part $path
    }
    return [dict create sessions [llength $sessions] transients $transients elapsed $elapsed cpu $cpu misses $misses \
        memory $memory largest $largest]
}

proc hebal::char::main {arguments} {
    set workers ""
    set corners {}
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --workers { set workers $value }
            --corner { lappend corners $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $arguments] < 3} {
        error "usage: tclsh char/characterise.tcl ?--workers N? ?--corner NAME? RUNS OUTPUT CELL..."
    }
    set cells [lassign $arguments folder output]
    if {$workers eq ""} {
        set workers [hebal::ngspice::cores]
    }
    if {![llength $corners]} {
        set corners [dict keys $::hebal::char::corners]
    }
    foreach corner $corners {
        corner $corner
    }
    set summary [characterise $cells $corners $folder $output $workers]
    puts [format "characterised %s: %d sessions, %d transients, %.1f s on %d workers, %.1f CPU s, %.3f s a transient,\
        largest session %.0f MB (%s)" [join $cells " "] [dict get $summary sessions] [dict get $summary transients] \
        [dict get $summary elapsed] $workers [dict get $summary cpu] \
        [expr {[dict get $summary cpu] / max(1, [dict get $summary transients])}] [dict get $summary memory] \
        [dict get $summary largest]]
    foreach miss [dict get $summary misses] {
        puts "miss: $miss"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hebal::char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
