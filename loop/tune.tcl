set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] cells cdl.tcl]
source [file join [file dirname $here] cells template.tcl]
source [file join [file dirname $here] char characterise.tcl]

namespace eval hebal::tune {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The floor of the hold noise margin, in mV, at the binding corners of the specification, and the rows that
    # give them. The floor is that of signoff/hebal.limits.toml, which the tests compare.
    variable floor 50
    variable rows {hold_nm hold_nm_temp}

    # The longest settle time in ns that a kept point may have at any corner, half of step_ns in
    # signoff/hebal.toml, because signoff's logic check gives each vector step_ns and the library keeps it at
    # least twice the slowest settle time. main reads it, and a run without it fails.
    variable settle_limit ""

    variable grid 0.005
    variable least_step 0.01
    variable share 0.10
    variable evaluations 60
    variable seed 1

    # the EDP of a point counts as equal to another's within this share, so that area breaks the tie
    variable tie 1e-9
}

# groups

# The groups of a CDL, from its lines "* group NAME: DEVICE ...", as a dict of each name and its devices. Every
# device of the subcircuit must lie in exactly one group, and the devices of a group share one type and width.
proc hebal::tune::groups {path cell} {
    set cdl [hebal::cdl::read $path $cell]
    if {[catch {open $path r} channel]} {
        error "no CDL at $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set groups {}
    set owner {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\*\s*group\M} $line]} {
            continue
        }
        if {![regexp {^\*\s*group\s+(\w+):\s*(\S.*)$} $line -> name devices]} {
            error "$path:$number: a group line reads '* group NAME: DEVICE ...'"
        }
        if {[dict exists $groups $name]} {
            error "$path:$number: the group $name is given twice"
        }
        foreach device $devices {
            if {[catch {hebal::cdl::device $cdl $device}]} {
                error "$path:$number: the group $name names $device, which is no device of $cell"
            }
            if {[dict exists $owner $device]} {
                error "$path:$number: $device is in the groups [dict get $owner $device] and $name"
            }
            dict set owner $device $name
        }
        dict set groups $name $devices
    }
    foreach device [dict keys [dict get $cdl devices]] {
        if {![dict exists $owner $device]} {
            error "$path: $device is in no group"
        }
    }
    dict for {name devices} $groups {
        set first [hebal::cdl::device $cdl [lindex $devices 0]]
        foreach device [lrange $devices 1 end] {
            set other [hebal::cdl::device $cdl $device]
            foreach key {type w} {
                if {[dict get $other $key] ne [dict get $first $key]} {
                    error "$path: the group $name holds [lindex $devices 0] and $device of unequal $key"
                }
            }
        }
    }
    return $groups
}

# The room of each group: the largest width of its stripe in the floorplans of the paint script that are at most
# one site wider than the narrowest floorplan that holds the seed, or for a cell without floorplans, the room that
# the template leaves on the group's side.
proc hebal::tune::rooms {cell groups types seeds} {
    variable root
    set script [file join $root cells $cell $cell.tcl]
    if {[catch {open $script r} channel]} {
        error "no paint script at $script"
    }
    set text [read $channel]
    close $channel

    set table {}
    set start [string first "floorplan \$cdl $cell " $text]
    if {$start >= 0} {
        set open [string first "\x7b" $text $start]
        set close -1
        set depth 0
        for {set index $open} {$open >= 0 && $index < [string length $text]} {incr index} {
            switch -- [string index $text $index] {
                "\x7b" { incr depth }
                "\x7d" {
                    if {[incr depth -1] == 0} {
                        set close $index
                        break
                    }
                }
            }
        }
        if {$close < 0} {
            error "$script: the floorplans of $cell are not closed"
        }
        if {[catch {hebal::template::forms $cell [string range $text $open+1 $close-1]} forms]} {
            error "$script: $forms"
        }

        # the stripe of each group, and the seed's floorplan
        set stripes {}
        dict for {name devices} $groups {
            set found ""
            dict for {stripe entry} [lindex $forms 1] {
                if {[lsort [lindex $entry 1]] eq [lsort $devices]} {
                    set found $stripe
                }
            }
            if {$found eq ""} {
                error "$script: no stripe holds exactly the devices of the group $name, $devices"
            }
            dict set stripes $name $found
        }
        set seed_sites ""
        dict for {sites form} $forms {
            set fits 1
            dict for {name stripe} $stripes {
                if {[dict get $seeds $name] > [lindex [dict get $form $stripe] 2]} {
                    set fits 0
                }
            }
            if {$fits} {
                set seed_sites $sites
                break
            }
        }
        if {$seed_sites eq ""} {
            error "$script: the seed widths of $cell fit none of its floorplans"
        }
        dict for {sites form} $forms {
            if {$sites <= $seed_sites + 1} {
                dict for {name stripe} $stripes {
                    dict set table $name [lindex [dict get $form $stripe] 2]
                }
            }
        }
        return $table
    }

    set template [template_rooms]
    dict for {name devices} $groups {
        set side [expr {[string match *nfet* [dict get $types $name]] ? "n" : "p"}]
        dict set table $name [dict get $template $side]
    }
    return $table
}

# the room of the n and p stripes of the template
proc hebal::tune::template_rooms {} {
    variable root
    set path [file join $root cells template.tcl]
    if {[catch {open $path r} channel]} {
        error "no template at $path"
    }
    set text [read $channel]
    close $channel
    foreach name {n_bottom p_top n_top_limit p_bottom_limit} {
        if {![regexp -line "^\\s*variable $name (\\S+)\$" $text -> value($name)] || ![string is double -strict $value($name)]} {
            error "$path gives no $name"
        }
    }
    dict create n [snap [expr {$value(n_top_limit) - $value(n_bottom)}]] \
        p [snap [expr {$value(p_top) - $value(p_bottom_limit)}]]
}

# whether a text is a finite number, which excludes the NaN and Inf that string is double takes
proc hebal::tune::finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) != Inf}
}

# a width on the manufacturing grid, as text with three decimals
proc hebal::tune::snap {width} {
    variable grid
    format %.3f [expr {round($width / $grid) * $grid}]
}

# the state of a cell: its groups with their type, seed width, least width and room
proc hebal::tune::cell_state {cell} {
    variable root
    set path [file join $root cells $cell $cell.cdl]
    set groups [groups $path $cell]
    set cdl [hebal::cdl::read $path $cell]
    set types {}
    set widths {}
    dict for {name devices} $groups {
        set device [hebal::cdl::device $cdl [lindex $devices 0]]
        dict set types $name [dict get $device type]
        dict set widths $name [snap [dict get $device w]]
    }
    set rooms [rooms $cell $groups $types $widths]
    set state {}
    dict for {name devices} $groups {
        set type [dict get $types $name]
        set least [hebal::cdl::minimum $type]
        set most [dict get $rooms $name]
        if {[dict exists $::hebal::cdl::widest_widths [hebal::cdl::bare_type $type]]} {
            set most [expr {min($most, [hebal::cdl::micrometres [dict get $::hebal::cdl::widest_widths \
                [hebal::cdl::bare_type $type]]])}]
        }
        dict set state $name [dict create devices $devices type $type seed [dict get $widths $name] \
            least [snap $least] most [snap $most]]
    }
    return $state
}

# proposals

# A width moved by a step and clamped between the group's least width and its room.
proc hebal::tune::clamp {width least most} {
    snap [expr {min(max($width, $least), $most)}]
}

# the first step of a group, 10 % of its width on the grid and at least the least step
proc hebal::tune::first_step {width} {
    variable share
    variable least_step
    snap [expr {max($least_step, $share * $width)}]
}

# The proposals of one round, a step up and a step down for every group in the given order, each as a dict of the
# moved group, its direction and the widths of every group. A proposal that the clamp leaves at the present width is
# left out.
proc hebal::tune::proposals {state widths steps order} {
    set result {}
    foreach name $order {
        set width [dict get $widths $name]
        foreach direction {up down} {
            set step [dict get $steps $name]
            set moved [expr {$direction eq "up" ? $width + $step : $width - $step}]
            set clamped [clamp $moved [dict get $state $name least] [dict get $state $name most]]
            if {$clamped == $width} {
                continue
            }
            lappend result [dict create group $name direction $direction widths [dict replace $widths $name $clamped]]
        }
    }
    return $result
}

# ranking

# Compare two evaluated points for lsort: a point with figures that may be kept ranks first, then lower EDP, then
# smaller area. An evaluation with no figure ranks below every measured point.
proc hebal::tune::compare {first second} {
    foreach point [list $first $second] name {a b} {
        set measured($name) [expr {[dict get $point status] eq "measured"}]
        set above($name) [keepable $point]
    }
    if {$measured(a) != $measured(b)} {
        return [expr {$measured(a) ? -1 : 1}]
    }
    if {!$measured(a)} {
        return 0
    }
    if {$above(a) != $above(b)} {
        return [expr {$above(a) ? -1 : 1}]
    }
    compare_edp $first $second
}

# whether a point may be kept: measured, at or above the floor, and settled within the limit
proc hebal::tune::keepable {point} {
    variable floor
    variable settle_limit
    if {![finite $settle_limit]} {
        error "the loop has no settle limit"
    }
    expr {[dict get $point status] eq "measured" && [dict exists $point margin] && [dict get $point margin] ne ""
        && [dict get $point margin] >= $floor && [dict exists $point settle] && [dict get $point settle] ne ""
        && [dict get $point settle] <= $settle_limit}
}

# the loop

# Run the loop from the seed widths. evaluate takes a list of width dicts and returns one point for each, a dict of
# status (measured or failed), reason, and for a measured point edp, delay, energy and area. bounds takes one width
# dict and returns a dict of its worst margin in mV and its longest settle time in ns, or raises an error when it
# has none. extra is a list of width dicts
# evaluated with the seed, such as the PBF-driven point. Returns the best point and the record of every evaluation.
proc hebal::tune::run {state evaluate bounds {extra {}} {count ""} {seed ""} {report ""}} {
    variable evaluations
    variable least_step
    if {$count eq ""} {
        set count $evaluations
    }
    if {$seed eq ""} {
        set seed $::hebal::tune::seed
    }
    expr {srand($seed)}
    set order [lsort -command {apply {{a b} {expr {rand() < 0.5 ? -1 : 1}}}} [lsort [dict keys $state]]]

    set widths [dict map {name group} $state {dict get $group seed}]
    set steps [dict map {name group} $state {first_step [dict get $group seed]}]
    set records {}
    set cache {}

    # seed and extra points
    set first [concat [list $widths] $extra]
    set kinds [concat seed [lrepeat [llength $extra] pbf]]
    set points [measure $evaluate $first]
    set index 0
    foreach point $points kind $kinds trial $first {
        dict set point kind $kind
        dict set point round 0
        dict set point index [incr index]
        dict set point widths $trial
        if {[dict get $point status] eq "measured"} {
            if {[catch {checked_bounds $bounds $trial} value]} {
                dict set point status failed
                dict set point reason "bounds: $value"
            } else {
                set point [dict merge $point $value]
            }
        }
        dict set cache $trial $point
        lappend records $point
        report_line $report $point
    }
    set seed_point [lindex $records 0]
    set best [expr {[keepable $seed_point] ? $seed_point : ""}]
    foreach point [lrange $records 1 end] {
        if {[keepable $point] && ($best eq "" || [compare $point $best] < 0)} {
            set best $point
        }
    }
    if {$best ne ""} {
        set widths [dict get $best widths]
    }

    # rounds
    set round 0
    while {$index < $count} {
        incr round
        set proposed {}
        foreach proposal [proposals $state $widths $steps $order] {
            if {![dict exists $cache [dict get $proposal widths]] && $index + [llength $proposed] < $count} {
                lappend proposed $proposal
            }
        }
        set improved 0
        if {[llength $proposed]} {
            set points [measure $evaluate [lmap proposal $proposed {dict get $proposal widths}]]
            set fresh {}
            foreach point $points proposal $proposed {
                dict set point kind "[dict get $proposal group] [dict get $proposal direction]"
                dict set point round $round
                dict set point index [incr index]
                dict set point widths [dict get $proposal widths]
                dict set point margin ""
                dict set point settle ""
                lappend fresh $point
            }

            # The margin and the settle time are measured in order of EDP, and only for points that would beat
            # the best, because only the first of them that may be kept is kept.
            set measured {}
            foreach point $fresh {
                if {[dict get $point status] eq "measured"} {
                    lappend measured $point
                }
            }
            set candidates [lsort -command [namespace which compare_edp] $measured]
            foreach candidate $candidates {
                if {$best ne "" && [compare_edp $candidate $best] >= 0} {
                    break
                }
                set position [lsearch -exact $fresh $candidate]
                if {[catch {checked_bounds $bounds [dict get $candidate widths]} value]} {
                    dict set candidate status failed
                    dict set candidate reason "bounds: $value"
                } else {
                    set candidate [dict merge $candidate $value]
                }
                lset fresh $position $candidate
                if {[keepable $candidate]} {
                    set best $candidate
                    set widths [dict get $candidate widths]
                    set improved 1
                    break
                }
            }
            foreach point $fresh {
                dict set cache [dict get $point widths] $point
                lappend records $point
                report_line $report $point
            }
        }
        if {!$improved} {
            set smallest 1
            foreach name [dict keys $steps] {
                if {[dict get $steps $name] > $least_step} {
                    set smallest 0
                }
                dict set steps $name [snap [expr {max($least_step, [dict get $steps $name] / 2.0)}]]
            }
            if {$smallest || ![llength $proposed]} {
                break
            }
        }
    }
    if {$best eq ""} {
        set best $seed_point
    }
    return [dict create best $best records $records seed $seed_point]
}

# order by EDP, then area, among measured points
proc hebal::tune::compare_edp {first second} {
    variable tie
    set a [dict get $first edp]
    set b [dict get $second edp]
    if {abs($a - $b) > $tie * max(abs($a), abs($b))} {
        return [expr {$a < $b ? -1 : 1}]
    }
    set a [dict get $first area]
    set b [dict get $second area]
    expr {$a < $b ? -1 : $a > $b ? 1 : 0}
}

# Evaluate width dicts and check what the evaluator returns.
proc hebal::tune::measure {evaluate trials} {
    set points [{*}$evaluate $trials]
    if {[llength $points] != [llength $trials]} {
        error "the evaluation gave [llength $points] records for [llength $trials] trials"
    }
    set result {}
    foreach point $points {
        if {[catch {dict size $point}] || ![dict exists $point status]} {
            error "an evaluation record is no dict with a status: '$point'"
        }
        switch -- [dict get $point status] {
            measured {
                foreach key {edp delay energy area} {
                    if {![dict exists $point $key] || ![finite [dict get $point $key]]} {
                        error "a measured evaluation record has no number $key: '$point'"
                    }
                }
                if {![dict exists $point reason]} {
                    dict set point reason ""
                }
            }
            failed {
                if {![dict exists $point reason] || [dict get $point reason] eq ""} {
                    error "a failed evaluation record gives no reason: '$point'"
                }
            }
            default {
                error "an evaluation record has the status '[dict get $point status]'"
            }
        }
        foreach key {margin settle} {
            if {![dict exists $point $key]} {
                dict set point $key ""
            }
        }
        lappend result $point
    }
    return $result
}

# The bounds of one trial from the bounds callback, checked: a dict of a margin in mV and a settle time in ns.
proc hebal::tune::checked_bounds {bounds widths} {
    set value [{*}$bounds $widths]
    if {[catch {dict size $value}] || ![dict exists $value margin] || ![dict exists $value settle]
            || ![finite [dict get $value margin]] || ![finite [dict get $value settle]]} {
        error "the bounds '$value' are no margin and settle time"
    }
    dict create margin [dict get $value margin] settle [dict get $value settle]
}

# records

proc hebal::tune::columns {state} {
    concat index round kind [lsort [dict keys $state]] delay_ns energy_fj edp_fj_ns area_um2 margin_mv settle_ns \
        status reason
}

proc hebal::tune::row {state point} {
    set values [list [dict get $point index] [dict get $point round] [dict get $point kind]]
    foreach name [lsort [dict keys $state]] {
        lappend values [dict get $point widths $name]
    }
    foreach key {delay energy edp area} {
        lappend values [expr {[dict exists $point $key] ? [format %.6g [dict get $point $key]] : ""}]
    }
    lappend values [expr {[dict get $point margin] eq "" ? "" : [format %.3f [dict get $point margin]]}] \
        [expr {[dict get $point settle] eq "" ? "" : [format %.6g [dict get $point settle]]}] \
        [dict get $point status] [string map {, ;} [dict get $point reason]]
    join $values ,
}

proc hebal::tune::report_line {report point} {
    if {$report ne ""} {
        {*}$report $point
    }
}

# trials

# A CDL with the widths of the groups put in place of the seed's, as text.
proc hebal::tune::trial_cdl {path state widths} {
    if {[catch {open $path r} channel]} {
        error "no CDL at $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set owner {}
    dict for {name group} $state {
        foreach device [dict get $group devices] {
            dict set owner [string tolower $device] $name
        }
    }
    set result {}
    set changed 0
    foreach line $lines {
        set name [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {[dict exists $owner $name]} {
            set width [dict get $widths [dict get $owner $name]]
            if {![regsub {(?i)\mW=\S+} $line "W=$width" line]} {
                error "$path: the device line of $name has no W="
            }
            incr changed
        }
        lappend result $line
    }
    set expected [llength [dict keys $owner]]
    if {$changed != $expected} {
        error "$path: $changed device lines of $expected were given widths"
    }
    join $result \n
}

# the items of the project that a run folder needs
namespace eval hebal::tune {
    variable items {Makefile cells char benches signoff lib lef verilog}
}

# A run folder for one worker: a copy of the project's sources, in which each trial paints the cell under test.
proc hebal::tune::worker {folder} {
    variable root
    variable items
    file delete -force $folder
    file mkdir $folder
    foreach item $items {
        file copy [file join $root $item] [file join $folder $item]
    }
    return $folder
}

# The shell script that paints a trial in a run folder, extracts it and runs a bench on it. The runs of signoff sim
# go to build/trial, which is emptied first, because a run that was stopped leaves its folder locked.
proc hebal::tune::script {cell bench options} {
    return [join [list \
        "rm -rf build/trial" \
        "make --no-print-directory paint lef CELL=$cell" \
        "signoff extract signoff/hebal.toml $cell" \
        "signoff sim signoff/hebal.toml $bench $options --out build/trial"] " && "]
}

# Run shell scripts in their folders, at most workers at once, and return for each its exit status and output.
proc hebal::tune::parallel {jobs workers} {
    variable pool
    set pool [dict create waiting [lsearch -all $jobs *] running 0 done {}]
    set results [lrepeat [llength $jobs] {}]
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[llength [dict get $pool waiting]] && [dict get $pool running] < $workers} {
            set index [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            lassign [lindex $jobs $index] folder script
            set log [file join $folder trial.out]
            set channel [open |[list sh -c "cd \"\$1\" && ( $script ) >\"\$2\" 2>&1; echo \$?" sh $folder $log] r]
            fileevent $channel readable [list hebal::tune::finished $channel $index $log]
            dict incr pool running
        }
        vwait hebal::tune::pool
    }
    foreach {index result} [dict get $pool done] {
        lset results $index $result
    }
    return $results
}

proc hebal::tune::finished {channel index log} {
    variable pool
    set status [string trim [read $channel]]
    catch {close $channel}
    if {[catch {open $log r} file]} {
        set output ""
    } else {
        set output [read $file]
        close $file
    }
    if {![string is integer -strict $status]} {
        set status 1
    }
    dict lappend pool done $index [list $status $output]
    dict incr pool running -1
}

# The figures of the edp bench at the typical 0.5 V corner, from the log of its run. signoff sim shortens the line
# of figures that it prints when a bench prints many, so the log is read instead. Each figure must print once.
proc hebal::tune::edp_figures {cell log} {
    set result {}
    foreach {key name} {edp edp_fj_ns delay delay_ns energy energy_fj} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
            error "edp_$cell printed no single number $name"
        }
        dict set result $key [lindex $found 1]
    }
    return $result
}

# The worst margin of the binding rows of a cell, from what signoff sim prints. Each binding row must print once.
proc hebal::tune::margin_figure {cell output} {
    variable rows
    set worst ""
    foreach row $rows {
        set pattern "^row ${cell}_$row, (\[a-z \]+): (\\S+) mV"
        set found [regexp -all -inline -line $pattern $output]
        if {[llength $found] != 3} {
            error "signoff sim printed the row ${cell}_$row [expr {[llength $found] / 3}] times, not once"
        }
        set value [lindex $found 2]
        if {![finite $value]} {
            error "the row ${cell}_$row printed '$value', not a number"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# The evaluator of a cell: each trial is painted, extracted and measured by the edp bench in a run folder of its
# own, at most one a worker at a time.
proc hebal::tune::evaluate {cell state folders trials} {
    variable root
    set cdl [file join $root cells $cell $cell.cdl]
    set points {}
    for {set first 0} {$first < [llength $trials]} {incr first [llength $folders]} {
        set batch [lrange $trials $first [expr {$first + [llength $folders] - 1}]]
        set jobs {}
        foreach widths $batch folder $folders {
            if {$widths eq ""} {
                break
            }
            set channel [open [file join $folder cells $cell $cell.cdl] w]
            puts $channel [trial_cdl $cdl $state $widths]
            close $channel
            lappend jobs [list $folder [script $cell edp_$cell "--corner tt_025C_0v50 -j 1"]]
        }
        foreach result [parallel $jobs [llength $jobs]] job $jobs {
            lassign $result status output
            lappend points [judge $cell [lindex $job 0] $status $output]
        }
    }
    return $points
}

# The point of one finished trial, from its exit status, its run folder and what it printed. A trial that exits
# non-zero fails even when its log holds figures, because signoff sim may stop after the bench has written them.
proc hebal::tune::judge {cell folder status output} {
    if {$status != 0} {
        set reason [failure $output]
        if {$reason eq ""} {
            set reason "the trial exited with status $status and printed nothing"
        }
        return [dict create status failed reason $reason]
    }
    if {[catch {
        set path [file join $folder build trial spec edp_$cell tt_025C_0v50 run.log]
        if {[catch {open $path r} channel]} {
            error "no log of the edp bench at $path"
        }
        set log [read $channel]
        close $channel
        set figures [edp_figures $cell $log]
        dict set figures area [hebal::char::area [file join $folder build lef $cell.lef] $cell]
    } message]} {
        return [dict create status failed reason $message]
    }
    dict merge $figures {status measured}
}

# The worst margin of one trial, measured by the nm bench at every binding corner, and its longest settle time,
# measured by the settle bench at every corner, in the first run folder.
proc hebal::tune::bounds_of {cell state folders workers widths} {
    variable root
    set folder [lindex $folders 0]
    set channel [open [file join $folder cells $cell $cell.cdl] w]
    puts $channel [trial_cdl [file join $root cells $cell $cell.cdl] $state $widths]
    close $channel
    lassign [lindex [parallel [list [list $folder [script $cell "nm_$cell settle_$cell" "-j $workers"]]] 1] 0] \
        status output

    # signoff sim exits with 1 when a row is missed, which is a margin like any other
    if {[catch {margin_figure $cell $output} margin]} {
        error [expr {$status != 0 ? [failure $output] : $margin}]
    }
    if {[catch {settle_figure $cell [file join $folder build trial spec settle_$cell] [corners]} settle]} {
        error [expr {$status != 0 ? [failure $output] : $settle}]
    }
    dict create margin $margin settle $settle
}

# The longest settle time in ns of the settle bench of a cell over the corners, from the log of each corner's run
# under a folder. Every figure of a log whose name ends in _ns is a settle time, and each log must give one.
proc hebal::tune::settle_figure {cell folder corners} {
    set longest ""
    foreach corner $corners {
        set path [file join $folder $corner run.log]
        if {[catch {open $path r} channel]} {
            error "settle_$cell has no log at $corner"
        }
        set found [regexp -all -inline -line {^(\w+_ns)\s*=\s*(\S*)\s*$} [read $channel]]
        close $channel
        if {![llength $found]} {
            error "settle_$cell printed no settle time at $corner"
        }
        foreach {- name value} $found {
            if {![finite $value]} {
                error "settle_$cell printed '$value' as $name at $corner, not a number"
            }
            if {$longest eq "" || $value > $longest} {
                set longest $value
            }
        }
    }
    return $longest
}

# the corners of the specification, from the locked limits file
proc hebal::tune::corners {} {
    variable root
    set path [file join $root signoff hebal.limits.toml]
    if {[catch {open $path r} channel]} {
        error "no limits file at $path"
    }
    set names [regexp -all -inline -line {^\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} [read $channel]]
    close $channel
    if {![llength $names]} {
        error "$path gives no corner"
    }
    lmap {- name} $names {set name}
}

# half of step_ns in the project's signoff configuration
proc hebal::tune::read_settle_limit {} {
    variable root
    set path [file join $root signoff hebal.toml]
    if {[catch {open $path r} channel]} {
        error "no signoff configuration at $path"
    }
    set found [regexp -all -inline -line {^step_ns\s*=\s*(\S+)\s*$} [read $channel]]
    close $channel
    if {[llength $found] != 2 || ![string is integer -strict [lindex $found 1]] || [lindex $found 1] <= 0} {
        error "$path gives no single whole step_ns"
    }
    expr {[lindex $found 1] / 2.0}
}

# the last line of a failed trial that names an error, or its last line
proc hebal::tune::failure {output} {
    set lines [lsearch -all -inline -regexp [split [string trim $output] \n] {(?i)error|fail|refuse|does not}]
    if {![llength $lines]} {
        set lines [split [string trim $output] \n]
    }
    string trim [lindex $lines end]
}

# PBF-driven point

# The widths that balance the currents of each complementary pair of groups by the PBF: the p group is made 1/PBF
# times as wide as the n group, and where the room of the p group stops it, the n group is narrowed to PBF times
# the room, each within its clamps. The pairs are X_n with X_p, set with reset, pull_down with pull_up, and n with
# p. A series stack counts as one device of its width, as set and reset do.
proc hebal::tune::balanced {state pbf} {
    set widths [dict map {name group} $state {dict get $group seed}]
    foreach {n p} {set reset pull_down pull_up n p hold_n hold_p in_n in_p out_n out_p} {
        if {![dict exists $state $n] || ![dict exists $state $p]} {
            continue
        }
        set wn [dict get $state $n seed]
        set wp [expr {$wn / $pbf}]
        set most [dict get $state $p most]
        if {$wp > $most} {
            set wp $most
            set wn [expr {$most * $pbf}]
        }
        dict set widths $n [clamp $wn [dict get $state $n least] [dict get $state $n most]]
        dict set widths $p [clamp $wp [dict get $state $p least] $most]
    }
    return $widths
}

# the PBF of the base pair at 0.5 V, tt and 25 C, W = 1 um, L = 0.15 um, from the study's report
proc hebal::tune::pbf {} {
    variable root
    set path [file join $root reports study pbf_width.csv]
    if {[catch {open $path r} channel]} {
        error "no study report at $path"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^base,0\.5,1,0\.15,[^,]*,[^,]*,([^,]+),} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$path gives no single PBF of the base pair at 0.5 V and W = 1 um"
    }
    lindex $found 1
}

# runs

proc hebal::tune::widths_text {state widths} {
    join [lmap name [lsort [dict keys $state]] {string cat $name " " [dict get $widths $name]}] ", "
}

proc hebal::tune::main {arguments} {
    variable root
    set options [dict create evaluations $::hebal::tune::evaluations seed $::hebal::tune::seed workers "" \
        output "" folder "" pbf 1]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --evaluations - --seed - --workers - --output - --folder {
                if {![llength $arguments]} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 2 end] $value
            }
            --no-pbf {
                dict set options pbf 0
            }
            default {
                lappend cells $word
            }
        }
    }
    if {[llength $cells] != 1} {
        error "usage: tclsh loop/tune.tcl CELL ?--evaluations N? ?--seed N? ?--workers N? ?--output CSV? ?--folder RUNS? ?--no-pbf?"
    }
    set cell [lindex $cells 0]
    foreach key {evaluations seed} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 1} {
            error "--$key takes a whole number of at least 1"
        }
    }
    set workers [dict get $options workers]
    if {$workers eq ""} {
        set workers [hebal::ngspice::cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "--workers takes a whole number of at least 1"
    }
    set output [dict get $options output]
    if {$output eq ""} {
        set output [file join $root reports tune $cell.csv]
    }
    set folder [dict get $options folder]
    if {$folder eq ""} {
        set folder [file join $root build tune $cell]
    }

    set state [cell_state $cell]
    variable settle_limit [read_settle_limit]
    set extra {}
    if {[dict get $options pbf]} {
        set pbf [pbf]
        lappend extra [balanced $state $pbf]
    }
    set count [dict get $options evaluations]
    set folders {}
    for {set index 1} {$index <= min($workers, 2 * [dict size $state])} {incr index} {
        lappend folders [worker [file join $folder worker$index]]
    }

    set started [clock milliseconds]
    set result [run $state [list hebal::tune::evaluate $cell $state $folders] \
        [list hebal::tune::bounds_of $cell $state $folders $workers] $extra $count [dict get $options seed] \
        [list apply {{state point} {puts [row $state $point]; flush stdout} ::hebal::tune} $state]]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

    write_lines $output [report_lines $cell $state $result \
        [dict create evaluations $count seed [dict get $options seed] workers $workers elapsed $elapsed]]

    set best [dict get $result best]
    puts [format "tuned %s in %.0f s: %d evaluations; best is evaluation %d, %s" $cell $elapsed \
        [llength [dict get $result records]] [dict get $best index] [widths_text $state [dict get $best widths]]]
    set miss [miss $cell $result]
    if {$miss ne ""} {
        puts $miss
    }
}

# The lines of a run's report. The second line gives the wall time in s of the loop, the evaluations that it ran
# and its workers, because the documents quote them.
proc hebal::tune::report_lines {cell state result settings} {
    variable floor
    variable settle_limit
    foreach key {evaluations seed workers elapsed} {
        set $key [dict get $settings $key]
    }
    set records [dict get $result records]
    set lines [list "# generated by loop/tune.tcl, run \"tclsh loop/tune.tcl $cell --evaluations $evaluations --seed\
        $seed --workers $workers\"; widths in um, margin of the binding rows in mV, floor $floor mV, longest settle\
        time in ns, limit $settle_limit ns" \
        [format "# wall time %.0f s, evaluations %d, workers %d" $elapsed [llength $records] $workers] \
        [join [columns $state] ,]]
    foreach point $records {
        lappend lines [row $state $point]
    }
    lappend lines "# best: evaluation [dict get $result best index]"
}

# The miss line of a run, or nothing when the loop kept a point better than a seed that may be kept.
proc hebal::tune::miss {cell result} {
    variable floor
    variable settle_limit
    set seed_point [dict get $result seed]
    if {![keepable $seed_point]} {
        return "miss: the seed of $cell has no margin at or above the floor of $floor mV or settles later than\
            $settle_limit ns"
    }
    if {[dict get $result best index] == [dict get $seed_point index]} {
        return "miss: the loop found no point of $cell better than its seed"
    }
    return ""
}

# Write lines through a part file that is renamed at the end, so that a run that fails leaves the earlier file.
proc hebal::tune::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# accept

# Rewrite the widths of a cell's CDL from the best point of its tuning report, and keep the widths that it had
# in a comment line.
proc hebal::tune::accept {cell {report ""}} {
    variable root
    if {$report eq ""} {
        set report [file join $root reports tune $cell.csv]
    }
    set state [cell_state $cell]
    set best [best_of $report $state]
    set path [file join $root cells $cell $cell.cdl]
    set text [trial_cdl $path $state $best]
    set previous "* widths before make accept: [widths_text $state [dict map {name group} $state {dict get $group seed}]]"
    set lines [split $text \n]
    set position [lsearch -regexp $lines {^\.subckt}]
    set lines [linsert [lsearch -all -inline -not -glob $lines {\* widths before make accept:*}] \
        [expr {$position - [llength [lsearch -all -glob [lrange $lines 0 $position] {\* widths before make accept:*}]]}] $previous]
    set channel [open $path.part w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $best
}

# the widths of the best evaluation of a tuning report
proc hebal::tune::best_of {report state} {
    set index [best_index $report]
    foreach row [report_rows $report $state] {
        if {[dict get $row index] ne $index} {
            continue
        }
        set widths {}
        foreach name [lsort [dict keys $state]] {
            set value [dict get $row $name]
            if {![finite $value]} {
                error "$report: evaluation $index gives '$value' as the width of $name"
            }
            dict set widths $name [snap $value]
        }
        return $widths
    }
    error "$report has no row of evaluation $index"
}

# The seed, PBF-driven and best rows of each cell's report, as the lines of a CSV table.
proc hebal::tune::summary {cells} {
    variable root
    set lines [list "# generated by loop/tune.tcl --summary from reports/tune/CELL.csv" \
        "cell,point,index,delay_ns,energy_fj,edp_fj_ns,margin_mv,settle_ns,area_um2,edp_change_pct"]
    foreach cell $cells {
        set report [file join $root reports tune $cell.csv]
        set state [cell_state $cell]
        set best [best_index $report]
        set rows [report_rows $report $state]
        set seed ""
        foreach {point test} [list seed {[dict get $row kind] eq "seed"} pbf {[dict get $row kind] eq "pbf"} \
                tuned {[dict get $row index] == $best}] {
            set matches {}
            foreach row $rows {
                if {[expr $test]} {
                    lappend matches $row
                }
            }
            if {[llength $matches] != 1} {
                error "$report has [llength $matches] $point rows, not one"
            }
            set row [lindex $matches 0]
            if {$point eq "seed"} {
                set seed $row
            }
            set change ""
            if {[dict get $row edp_fj_ns] ne ""} {
                set change [format %.2f [expr {100.0 * ([dict get $row edp_fj_ns] / [dict get $seed edp_fj_ns] - 1)}]]
            }
            lappend lines [join [list $cell $point [dict get $row index] [dict get $row delay_ns] \
                [dict get $row energy_fj] [dict get $row edp_fj_ns] [dict get $row margin_mv] [dict get $row settle_ns] \
                [dict get $row area_um2] $change] ,]
        }
    }
    return $lines
}

# the number of the best evaluation that a report names
proc hebal::tune::best_index {report} {
    if {[catch {open $report r} channel]} {
        error "no tuning report at $report"
    }
    set marks [regexp -all -inline -line {^# best: evaluation (\d+)$} [read $channel]]
    close $channel
    if {[llength $marks] != 2} {
        error "$report names no single best evaluation"
    }
    lindex $marks 1
}

# the rows of a report, each as a dict of its columns
proc hebal::tune::report_rows {report state} {
    if {[catch {open $report r} channel]} {
        error "no tuning report at $report"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [columns $state]
    set header [lindex [lsearch -all -inline -not -glob $lines {#*}] 0]
    if {$header ne [join $names ,]} {
        error "$report: the columns are '$header', not '[join $names ,]'"
    }
    set rows {}
    foreach line $lines {
        if {[string match #* $line] || $line eq $header} {
            continue
        }
        set values [split $line ,]
        if {[llength $values] != [llength $names]} {
            error "$report: the row '$line' has [llength $values] fields, not [llength $names]"
        }
        set row {}
        foreach name $names value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--summary"} {
        set code [catch {
            set lines [hebal::tune::summary [lrange $argv 1 end]]
            hebal::tune::write_lines [file join $hebal::tune::root reports tune summary.csv] $lines
        } message]
    } elseif {[lindex $argv 0] eq "--accept"} {
        set code [catch {hebal::tune::accept [lindex $argv 1]} message]
    } else {
        set code [catch {hebal::tune::main $argv} message]
    }
    if {$code} {
        puts stderr "tune: $message"
        exit 1
    }
}
