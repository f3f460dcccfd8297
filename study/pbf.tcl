#!/usr/bin/env tclsh

namespace eval pbf {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable devices {
        nfet_01v8_lvt {type n minimum 0.42}
        pfet_01v8 {type p minimum 0.42}
        nfet_01v8 {type n minimum 0.42}
        pfet_01v8_hvt {type p minimum 0.42}
    }
    variable pairs {
        base {n nfet_01v8_lvt p pfet_01v8}
        hvt {n nfet_01v8 p pfet_01v8_hvt}
    }

    # An nfet under 0.42 um is this device, as the kit's Magic tech extracts it under areaid.standardc. Its bins span
    # W from 0.36 to 0.42 um and L from 0.15 to 0.18 um, so it is swept at the plan's narrow width and shortest length
    # only.
    variable narrow_device special_nfet_01v8

    # The discrete library serves only to compare the two libraries. It has no special_nfet_01v8.
    variable libraries {
        combined {path sky130A/libs.tech/combined/sky130.lib.spice}
        discrete {path sky130A/libs.tech/ngspice/sky130.lib.spice}
    }

    variable plans {
        full {
            corners {tt ss ff sf fs}
            vdds {0.3 0.4 0.5}
            temps {-40 25 125}
            widths {0.42 0.45 0.5 0.55 0.6 0.65 0.75 0.84 1 1.035 1.195 1.26 1.5 1.68 2 2.5 3 4 5}
            lengths {0.15 0.18 0.2 0.25 0.3 0.35 0.4 0.5 0.65 0.8 1}
            length_widths {1 0.42}
            narrow 0.36
            checks {{0.42 0.15} {1 0.15} {1 0.5}}
        }
        reduced {
            corners {tt sf}
            vdds {0.5}
            temps {25}
            widths {0.42 1 1.195}
            lengths {0.15 0.5}
            length_widths {1}
            narrow 0.36
            checks {{1 0.15}}
        }
    }

    # conditions of the figures
    variable typical tt
    variable room_temp 25
    variable reference {1 0.15}
    variable room {n 1.035 p 1.195}

    # sweep and fit
    variable step 0.005
    variable floor 1e-18

    # figures that the page compares with
    variable paper_error 3.2
    variable probe {
        base {0.3 2.4 0.4 0.89 0.5 0.35}
        hvt {0.3 0.072 0.4 0.088 0.5 0.087}
    }
    variable long_length 0.5
}

proc pbf::size {value} {
    format %g $value
}

proc pbf::kit_path {relative} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $relative]
    if {![file readable $path]} {
        return -code error "no model library at $path"
    }
    return $path
}

proc pbf::model {device} {
    return sky130_fd_pr__$device
}

proc pbf::type {device} {
    variable devices
    variable narrow_device
    if {$device eq $narrow_device} {
        return n
    }
    dict get $devices $device type
}

# The lines that load one corner of a model library: the .param and .include lines of the corner's section, with the
# included paths made absolute. ngspice reads the same files several times as slowly through .lib.
proc pbf::model_lines {library corner} {
    variable libraries
    hebal::kit::section [kit_path [dict get $libraries $library path]] $corner
}

# sizes of each session

# Returns a dict of device instances, {device w l} to tag, for one library.
proc pbf::instances {plan library} {
    variable devices
    variable narrow_device
    set sizes {}
    set found {}
    if {$library eq "combined"} {
        foreach w [dict get $plan widths] {
            lappend sizes [list [size $w] [size [lindex [dict get $plan lengths] 0]]]
        }
        foreach w [dict get $plan length_widths] {
            foreach l [dict get $plan lengths] {
                lappend sizes [list [size $w] [size $l]]
            }
        }
        foreach device [dict keys $devices] {
            foreach dimensions [lsort -unique $sizes] {
                dict set found [list $device {*}$dimensions] {}
            }
        }
        if {[dict get $plan narrow] ne ""} {
            set l [size [lindex [dict get $plan lengths] 0]]
            dict set found [list $narrow_device [size [dict get $plan narrow]] $l] {}
        }
    } else {
        foreach check [dict get $plan checks] {
            lassign $check w l
            foreach device [dict keys $devices] {
                dict set found [list $device [size $w] [size $l]] {}
            }
        }
    }

    set tags {}
    set index 0
    foreach key [dict keys $found] {
        dict set tags $key d[incr index]
    }
    return $tags
}

# Returns a dict of inverters, {pair w l} to tag. Each pair gets an inverter of every size of its devices.
proc pbf::inverters {plan instances} {
    variable pairs
    set tags {}
    set index 0
    dict for {pair members} $pairs {
        foreach key [dict keys $instances] {
            lassign $key device w l
            if {$device ne [dict get $members n] || ![dict exists $instances [list [dict get $members p] $w $l]]} {
                continue
            }
            dict set tags [list $pair $w $l] i[incr index]
        }
    }
    return $tags
}

proc pbf::sweeps {plan} {
    set names {}
    foreach temp [dict get $plan temps] {
        foreach vdd [dict get $plan vdds] {
            lappend names [list $temp $vdd]
        }
    }
    return $names
}

proc pbf::table_name {temp vdd drain} {
    return t${temp}_v${vdd}_$drain.txt
}

# deck

# Every device has its source current read by a source of its own, so that the drain junction's leakage, which the
# models keep at about 10 fA with no drain area, stays out of the channel current. The pfets sit with source and well
# at 0 V and see the negated gate and drain voltages through two controlled sources. With their sources at VDD instead,
# the currents below about 1e-17 A came out in steps of 2e-19 A and often negative.
proc pbf::deck {plan library corner folder} {
    variable libraries
    variable pairs
    variable step
    set instances [instances $plan $library]
    set inverters [expr {$library eq "combined" ? [inverters $plan $instances] : {}}]
    set first [lindex [sweeps $plan] 0]

    set lines [list "* process balance study, $library models, corner $corner"]
    lappend lines {*}[model_lines $library $corner]
    lappend lines ".temp [lindex $first 0]"
    lappend lines ".option abstol=1e-18" ""

    # supplies
    lappend lines "vdd vdd 0 [lindex $first 1]"
    lappend lines "vdrain dn 0 [lindex $first 1]"
    lappend lines "vgate g 0 0"
    lappend lines "egate gp 0 0 g 1"
    lappend lines "edrain dp 0 0 dn 1" ""

    # devices
    set currents {}
    dict for {key tag} $instances {
        lassign $key device w l
        if {[type $device] eq "n"} {
            lappend lines "vs_$tag s_$tag 0 0"
            lappend lines "x_$tag dn g s_$tag 0 [model $device] w=$w l=$l"
        } else {
            lappend lines "vs_$tag 0 s_$tag 0"
            lappend lines "x_$tag dp gp s_$tag 0 [model $device] w=$w l=$l"
        }
        lappend currents i(vs_$tag)
    }
    lappend lines ""

    # inverters
    set outputs {}
    dict for {key tag} $inverters {
        lassign $key pair w l
        lappend lines "xn_$tag o_$tag g 0 0 [model [dict get $pairs $pair n]] w=$w l=$l"
        lappend lines "xp_$tag o_$tag g vdd vdd [model [dict get $pairs $pair p]] w=$w l=$l"
        lappend outputs v(o_$tag)
    }

    # sweeps
    # Each sweep prints its number of points, which the run is judged by.
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
    set points {}
    foreach sweep [sweeps $plan] {
        lassign $sweep temp vdd
        set half [expr {$vdd / 2.0}]
        set count [expr {round($vdd / $step) + 1}]
        lappend lines "option temp=$temp" "alter vdd dc=$vdd"
        foreach drain [list $vdd $half] table {full half} {
            set name points_[expr {[dict size $points] + 1}]
            lappend lines "alter vdrain dc=$drain" "dc vgate 0 $vdd $step"
            lappend lines "let $name = length(v(g))" "print $name"
            set vectors $currents
            if {$table eq "full"} {
                lappend vectors {*}$outputs
            }
            lappend lines "wrdata [file join $folder [table_name $temp $vdd $table]] [join $vectors]"
            dict set points $name $count
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    dict create text [join $lines \n]\n instances $instances inverters $inverters currents $currents outputs $outputs \
        points $points
}

# tables

# Read a table that wrdata wrote with one scale column and a header of vector names. Returns a dict of each name to
# its column. A header that differs from the expected names, a short row or a value that is not a number fails.
proc pbf::read_table {path names} {
    if {![file readable $path]} {
        return -code error "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    set expected [list v-sweep {*}$names]
    if {[llength $header] != [llength $expected]} {
        return -code error "$path has [llength $header] columns, not [llength $expected]"
    }
    foreach found $header wanted $expected {
        if {$found ne $wanted} {
            return -code error "$path has column $found where $wanted was expected"
        }
    }

    set columns [lrepeat [llength $expected] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $expected]} {
            return -code error "$path line $row has [llength $line] values, not [llength $expected]"
        }
        set index 0
        foreach value $line {
            balance::number $value "$path line $row, column [lindex $expected $index]"
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$row < 3} {
        return -code error "$path holds no sweep"
    }

    set table {}
    foreach name $expected column $columns {
        dict set table $name $column
    }
    return $table
}

# analysis

# Figures of one device in one sweep: the on- and off-current, the fits at both drain voltages and the eq. (2)
# parameters. A figure that cannot be had is left out, named under the key unresolved, and its reason kept under the
# key reasons.
proc pbf::device_figures {vgs full half vdd temp} {
    variable floor
    set figures {}
    set reasons {}

    if {abs([lindex $vgs end] - $vdd) > 1e-6 || abs([lindex $vgs 0]) > 1e-6} {
        return -code error "the sweep runs from [lindex $vgs 0] to [lindex $vgs end] V, not from 0 to $vdd V"
    }
    foreach name {ion ioff} value [list [lindex $full end] [lindex $full 0]] {
        if {$value >= $floor} {
            dict set figures $name $value
        } else {
            dict set reasons $name "$name is [format %.4g $value] A, below [format %g $floor] A"
        }
    }

    set high [expr {$vdd / 2.0}]
    foreach name {full half} currents [list $full $half] {
        if {[catch {balance::slope $vgs $currents 0 $high $floor} fit]} {
            dict set reasons $name "$name: $fit"
        } else {
            dict set figures $name $fit
        }
    }
    if {[dict exists $figures full] && [dict exists $figures half]} {
        dict set figures model [balance::device [dict get $figures full s_mv] [dict get $figures full intercept] $vdd \
            [dict get $figures half intercept] [expr {$vdd / 2.0}] $temp]
    }
    if {[dict size $reasons]} {
        dict set figures unresolved [dict keys $reasons]
        dict set figures reasons [join [dict values $reasons] "; "]
    }
    return $figures
}

# Read one session's tables into figures: devices {temp vdd device w l} and switching points {temp vdd pair w l}.
proc pbf::session_figures {plan library corner folder session} {
    set devices {}
    set switching {}
    foreach sweep [sweeps $plan] {
        lassign $sweep temp vdd
        set full [read_table [file join $folder [table_name $temp $vdd full]] \
            [concat [dict get $session currents] [dict get $session outputs]]]
        set half [read_table [file join $folder [table_name $temp $vdd half]] [dict get $session currents]]
        set vgs [dict get $full v-sweep]
        if {$vgs ne [dict get $half v-sweep]} {
            return -code error "$library $corner: the two sweeps at $temp C and $vdd V have different gate voltages"
        }

        dict for {key tag} [dict get $session instances] {
            if {[catch {device_figures $vgs [dict get $full i(vs_$tag)] [dict get $half i(vs_$tag)] $vdd $temp} figures]} {
                return -code error "$library $corner, $key at $temp C and $vdd V: $figures"
            }
            dict set devices [list $temp $vdd {*}$key] $figures
        }
        dict for {key tag} [dict get $session inverters] {
            if {[catch {balance::switching_point $vgs [dict get $full v(o_$tag)]} vm]} {
                return -code error "$library $corner, inverter $key at $temp C and $vdd V: $vm"
            }
            dict set switching [list $temp $vdd {*}$key] $vm
        }
    }
    dict create devices $devices switching $switching
}

# run

proc pbf::check_points {session values} {
    dict for {name count} [dict get $session points] {
        set printed [hebal::ngspice::figure $values $name]
        if {$printed != $count} {
            return -code error "sweep $name has [format %g $printed] points, not $count"
        }
    }
}

# With run set to 0, the tables and logs of the last run in the folder are read again and nothing is simulated.
proc pbf::simulate {plan folder workers {run 1}} {
    set jobs {}
    set sessions {}
    foreach library {combined discrete} {
        if {$library eq "discrete" && [llength [dict get $plan checks]] == 0} {
            continue
        }
        foreach corner [dict get $plan corners] {
            set path [file normalize [file join $folder $library $corner]]
            if {$run} {
                file delete -force $path
                file mkdir $path
            }
            set session [deck $plan $library $corner $path]
            lappend jobs [list [dict get $session text] $path [dict keys [dict get $session points]]]
            lappend sessions [list $library $corner $path $session]
        }
    }

    # A combined session sweeps about ten times as many devices as a discrete one, which outweighs the discrete
    # library's slower load, so the combined sessions start first.
    if {$run} {
        set logs [hebal::ngspice::run_all $jobs $workers]
    } else {
        set logs [lmap job $jobs {hebal::ngspice::reread [lindex $job 1] [lindex $job 2]}]
    }

    set figures {}
    foreach entry $sessions log $logs {
        lassign $entry library corner path session
        if {[catch {check_points $session [hebal::ngspice::values $log]} message]} {
            return -code error "$library $corner: $message"
        }
        dict set figures $library $corner [session_figures $plan $library $corner $path $session]
    }
    dict set figures version [version]
    return $figures
}

# figures

proc pbf::current {figures library corner temp vdd device w l name} {
    set key [list $temp $vdd $device $w $l]
    if {![dict exists $figures $library $corner devices $key]} {
        return -code error "the $library session at $corner has no $device at W = $w um, L = $l um, $temp C and $vdd V"
    }
    set record [dict get $figures $library $corner devices $key]
    if {![dict exists $record $name]} {
        return ""
    }
    dict get $record $name
}

# Returns In, Ip and PBF, with PBF empty where an on-current is below the floor.
proc pbf::ratio {figures corner temp vdd pair w l} {
    variable pairs
    set ip [current $figures combined $corner $temp $vdd [dict get $pairs $pair p] $w $l ion]
    set in [current $figures combined $corner $temp $vdd [dict get $pairs $pair n] $w $l ion]
    if {$ip eq "" || $in eq ""} {
        return [list $in $ip ""]
    }
    list $in $ip [expr {$ip / $in}]
}

# The PBF of a point that every table needs, which fails where it cannot be had.
proc pbf::reference_ratio {figures corner temp vdd pair w l} {
    set pbf [lindex [ratio $figures $corner $temp $vdd $pair $w $l] 2]
    if {$pbf eq ""} {
        return -code error "$pair at $corner, $temp C, $vdd V, W = $w um, L = $l um: an on-current is below the floor"
    }
    return $pbf
}

# PBF of each pair and supply at each of the given sizes, {w l}, at the typical corner and room temperature, beside
# the PBF at the reference size that linear W/L scaling would keep.
proc pbf::pbf_rows {plan figures sizes} {
    variable pairs
    variable typical
    variable room_temp
    variable reference
    set rows {}
    foreach pair [dict keys $pairs] {
        foreach vdd [dict get $plan vdds] {
            set linear [reference_ratio $figures $typical $room_temp $vdd $pair {*}$reference]
            foreach dimensions $sizes {
                lassign $dimensions w l
                lassign [ratio $figures $typical $room_temp $vdd $pair $w $l] in ip pbf
                lappend rows [list $pair $vdd $w $l $in $ip $pbf $linear]
            }
        }
    }
    return $rows
}

proc pbf::width_rows {plan figures} {
    set l [size [lindex [dict get $plan lengths] 0]]
    pbf_rows $plan $figures [lmap w [dict get $plan widths] {list [size $w] $l}]
}

proc pbf::length_rows {plan figures} {
    set sizes {}
    foreach w [dict get $plan length_widths] {
        foreach l [dict get $plan lengths] {
            lappend sizes [list [size $w] [size $l]]
        }
    }
    pbf_rows $plan $figures $sizes
}

# S and DIBL of every device and size at the typical corner and room temperature.
proc pbf::slope_rows {plan figures} {
    variable typical
    variable room_temp
    set rows {}
    foreach library {combined discrete} {
        if {![dict exists $figures $library $typical]} {
            continue
        }
        dict for {key record} [dict get $figures $library $typical devices] {
            lassign $key temp vdd device w l
            if {$temp != $room_temp} {
                continue
            }
            set row [list $library $device $vdd $w $l]
            foreach name {ion ioff} {
                lappend row [expr {[dict exists $record $name] ? [dict get $record $name] : ""}]
            }
            foreach name {full half} {
                lappend row [expr {[dict exists $record $name] ? [dict get $record $name s_mv] : ""}]
            }
            lappend row [expr {[dict exists $record model] ? [dict get $record model eta] : ""}]
            lappend row [expr {[dict exists $record full] ? [dict get $record full residual] : ""}]
            lappend row [expr {[dict exists $record unresolved] ? [dict get $record unresolved] : ""}]
            lappend rows $row
        }
    }

    # lsort is stable, so the last sort gives the main order
    foreach index {4 3 2} {
        set rows [lsort -real -index $index $rows]
    }
    lsort -index 0 [lsort -index 1 $rows]
}

# Switching point of every inverter of the combined sessions, simulated and by eq. (4) and eq. (2). A point whose
# off-currents or fits cannot be had keeps its reason in place of the predictions.
proc pbf::vm_rows {plan figures} {
    variable pairs
    set rows {}
    foreach corner [dict get $plan corners] {
        set session [dict get $figures combined $corner]
        dict for {key vm} [dict get $session switching] {
            lassign $key temp vdd pair w l
            set n [dict get $session devices [list $temp $vdd [dict get $pairs $pair n] $w $l]]
            set p [dict get $session devices [list $temp $vdd [dict get $pairs $pair p] $w $l]]
            set pbf [lindex [ratio $figures $corner $temp $vdd $pair $w $l] 2]
            set row [dict create corner $corner temp $temp vdd $vdd pair $pair w $w l $l vm $vm \
                log10_pbf [expr {$pbf eq "" ? "" : log10($pbf)}]]

            set reasons {}
            foreach side {n p} record [list $n $p] {
                if {[dict exists $record unresolved]} {
                    lappend reasons "$side [dict get $record unresolved]"
                }
            }
            if {[llength $reasons] == 0} {
                set s_mv [expr {([dict get $n full s_mv] + [dict get $p full s_mv]) / 2.0}]
                dict set row s_mv $s_mv
                dict set row log10_ioff [expr {log10([dict get $p ioff] / [dict get $n ioff])}]
                dict set row eq4 [balance::vm_eq4 $vdd $s_mv [dict get $p ioff] [dict get $n ioff]]
                dict set row eq2 [balance::vm_eq2 $vdd $temp [dict get $n model] [dict get $p model]]
            } else {
                dict set row unresolved [join $reasons "; "]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Error of eq. (4) and eq. (2) over groups of rows: each pair and supply at the typical corner and room temperature,
# over the widths at the shortest length (short) and over every size (typical), then each pair over every size, corner
# and temperature (all).
proc pbf::vm_summary {plan rows} {
    variable pairs
    variable typical
    variable room_temp
    set shortest [size [lindex [dict get $plan lengths] 0]]
    set groups {}
    foreach pair [dict keys $pairs] {
        foreach scope {short typical} {
            foreach vdd [dict get $plan vdds] {
                lappend groups [list $pair $vdd $scope]
            }
        }
        lappend groups [list $pair all all]
    }

    set summary {}
    foreach group $groups {
        lassign $group pair vdd scope
        set eq4 {}
        set eq2 {}
        set unresolved 0
        foreach row $rows {
            if {[dict get $row pair] ne $pair || ($vdd ne "all" && [dict get $row vdd] ne $vdd)} {
                continue
            }
            if {$scope ne "all" && ([dict get $row corner] ne $typical || [dict get $row temp] != $room_temp)} {
                continue
            }
            if {$scope eq "short" && [dict get $row l] != $shortest} {
                continue
            }
            if {[dict exists $row unresolved]} {
                incr unresolved
                continue
            }
            lappend eq4 [list [dict get $row vm] [dict get $row eq4]]
            lappend eq2 [list [dict get $row vm] [dict get $row eq2]]
        }
        set entry [dict create pair $pair vdd $vdd scope $scope unresolved $unresolved]
        if {[llength $eq4]} {
            dict set entry eq4 [balance::errors $eq4]
            dict set entry eq2 [balance::errors $eq2]
        }
        lappend summary $entry
    }
    return $summary
}

# PBF at the reference size at each skewed corner and at each temperature, against the typical corner at room
# temperature.
proc pbf::corner_rows {plan figures} {
    variable pairs
    variable typical
    variable room_temp
    variable reference
    set conditions {}
    foreach corner [dict get $plan corners] {
        if {$corner ne $typical} {
            lappend conditions [list $corner $room_temp]
        }
    }
    foreach temp [dict get $plan temps] {
        if {$temp != $room_temp} {
            lappend conditions [list $typical $temp]
        }
    }

    set rows {}
    foreach pair [dict keys $pairs] {
        foreach vdd [dict get $plan vdds] {
            set base [reference_ratio $figures $typical $room_temp $vdd $pair {*}$reference]
            foreach condition $conditions {
                lassign $condition corner temp
                set pbf [reference_ratio $figures $corner $temp $vdd $pair {*}$reference]
                lappend rows [list $pair $vdd $corner $temp $base $pbf [balance::direction $base $pbf]]
            }
        }
    }
    return $rows
}

# On-current of each device at the reference size at every other corner, against the typical corner.
proc pbf::speed_rows {plan figures} {
    variable devices
    variable typical
    variable room_temp
    variable reference
    set rows {}
    foreach corner [dict get $plan corners] {
        if {$corner eq $typical} {
            continue
        }
        foreach vdd [dict get $plan vdds] {
            foreach device [dict keys $devices] {
                set ion [current $figures combined $corner $room_temp $vdd $device {*}$reference ion]
                set base [current $figures combined $typical $room_temp $vdd $device {*}$reference ion]
                if {$ion eq "" || $base eq ""} {
                    return -code error "$device at $corner and $vdd V, reference size: an on-current is below the floor"
                }
                lappend rows [list $corner $vdd $device $base $ion [expr {$ion / $base}] [balance::speed $ion $base]]
            }
        }
    }
    return $rows
}

# The same devices in both model libraries, at room temperature.
proc pbf::library_rows {plan figures} {
    variable room_temp
    set rows {}
    if {[llength [dict get $plan checks]] == 0} {
        return $rows
    }
    foreach corner [dict get $plan corners] {
        dict for {key record} [dict get $figures discrete $corner devices] {
            lassign $key temp vdd device w l
            if {$temp != $room_temp || ![dict exists $figures combined $corner devices $key]} {
                continue
            }
            set combined [current $figures combined $corner $temp $vdd $device $w $l ion]
            set discrete [current $figures discrete $corner $temp $vdd $device $w $l ion]
            set ratio [expr {$combined eq "" || $discrete eq "" ? "" : $discrete / $combined}]
            lappend rows [list $corner $vdd $device $w $l $combined $discrete $ratio]
        }
    }
    return $rows
}

# Ip/In for a pfet and an nfet of different widths, at the typical corner and room temperature.
proc pbf::reference_ratio_of {figures vdd p wp n wn l} {
    variable typical
    variable room_temp
    set ip [current $figures combined $typical $room_temp $vdd $p $wp $l ion]
    set in [current $figures combined $typical $room_temp $vdd $n $wn $l ion]
    if {$ip eq "" || $in eq ""} {
        return -code error "$p at $wp um against $n at $wn um, $vdd V: an on-current is below the floor"
    }
    expr {$ip / $in}
}

# The narrow nfet at the plan's narrow width against nfet_01v8 at its least width, and the hvt pfet at that width
# against both, all in the combined models at room temperature and the shortest length.
proc pbf::narrow_rows {plan figures} {
    variable room_temp
    variable pairs
    variable devices
    variable narrow_device
    set rows {}
    set narrow [dict get $plan narrow]
    if {$narrow eq ""} {
        return $rows
    }
    set l [size [lindex [dict get $plan lengths] 0]]
    set n [dict get $pairs hvt n]
    set p [dict get $pairs hvt p]
    set wide [size [dict get $devices $n minimum]]
    foreach corner [dict get $plan corners] {
        foreach vdd [dict get $plan vdds] {
            set row [list $corner $vdd]
            foreach device [list $narrow_device $n $p] w [list [size $narrow] $wide $wide] {
                set ion [current $figures combined $corner $room_temp $vdd $device $w $l ion]
                if {$ion eq ""} {
                    return -code error "$device at $w um, $corner, $vdd V: the on-current is below the floor"
                }
                lappend row $ion
            }
            lassign $row - - narrow_n wide_n wide_p
            lappend row [expr {$narrow_n / $wide_n}] [expr {$wide_p / $narrow_n}] [expr {$wide_p / $wide_n}]
            lappend rows $row
        }
    }
    return $rows
}

# The range of Ip/In that the widths of one stripe allow, from the sweep's widths inside each stripe's room, against
# the range that linear scaling of the reference PBF would give over the same widths.
proc pbf::sizing_rows {plan figures} {
    variable pairs
    variable typical
    variable room_temp
    variable reference
    variable room
    variable devices
    set l [size [lindex [dict get $plan lengths] 0]]
    set rows {}
    foreach pair [dict keys $pairs] {
        foreach vdd [dict get $plan vdds] {
            set widths {}
            foreach side {n p} {
                set device [dict get $pairs $pair $side]
                set fitting {}
                foreach w [dict get $plan widths] {
                    if {$w >= [dict get $devices $device minimum] && $w <= [dict get $room $side] + 1e-9} {
                        lappend fitting [size $w]
                    }
                }
                dict set widths $side [lsort -real $fitting]
            }
            set n [dict get $pairs $pair n]
            set p [dict get $pairs $pair p]
            set narrow_n [lindex [dict get $widths n] 0]
            set wide_n [lindex [dict get $widths n] end]
            set narrow_p [lindex [dict get $widths p] 0]
            set wide_p [lindex [dict get $widths p] end]
            set low [reference_ratio_of $figures $vdd $p $narrow_p $n $wide_n $l]
            set high [reference_ratio_of $figures $vdd $p $wide_p $n $narrow_n $l]
            set linear [reference_ratio $figures $typical $room_temp $vdd $pair {*}$reference]
            set linear_low [expr {$linear * $narrow_p / $wide_n}]
            set linear_high [expr {$linear * $wide_p / $narrow_n}]
            lappend rows [list $pair $vdd $narrow_n $wide_n $narrow_p $wide_p $low $high $linear_low $linear_high]
        }
    }
    return $rows
}

# The switching points that the report lists and plots: every size at the typical corner and room temperature, and the
# reference size at every corner and temperature. The error summary covers every point.
proc pbf::listed {row} {
    variable typical
    variable room_temp
    variable reference
    expr {([dict get $row corner] eq $typical && [dict get $row temp] == $room_temp)
        || ([dict get $row w] == [lindex $reference 0] && [dict get $row l] == [lindex $reference 1])}
}

proc pbf::analyse {plan figures} {
    set vm [vm_rows $plan $figures]
    dict create \
        width [width_rows $plan $figures] \
        length [length_rows $plan $figures] \
        slope [slope_rows $plan $figures] \
        vm $vm \
        vm_summary [vm_summary $plan $vm] \
        corners [corner_rows $plan $figures] \
        speed [speed_rows $plan $figures] \
        libraries [library_rows $plan $figures] \
        narrow [narrow_rows $plan $figures] \
        sizing [sizing_rows $plan $figures] \
        version [dict get $figures version]
}

# reports

proc pbf::write_csv {path about header rows formats} {
    set channel [open $path w]
    puts $channel "# generated by study/pbf.tcl; $about"
    puts $channel [join $header ,]
    foreach row $rows {
        set cells {}
        foreach value $row format $formats {
            if {$value eq "" || $format eq "%s"} {
                lappend cells [string map {, ;} $value]
            } else {
                lappend cells [format $format $value]
            }
        }
        puts $channel [join $cells ,]
    }
    close $channel
}

proc pbf::write_reports {analysis folder source} {
    variable reference
    variable floor
    file mkdir $folder
    set models "[dict get $analysis version], sky130A models"
    set typical "$models, typical corner, 25 C"
    set size "W = [lindex $reference 0] um, L = [lindex $reference 1] um"

    write_csv [file join $folder pbf_width.csv] "$source; $typical; |VGS| = |VDS| = VDD; pbf_linear is the PBF at $size, which linear W/L scaling keeps at every size" \
        {pair vdd_v w_um l_um in_a ip_a pbf pbf_linear} [dict get $analysis width] {%s %s %s %s %.4e %.4e %.4g %.4g}
    write_csv [file join $folder pbf_length.csv] "$source; $typical; |VGS| = |VDS| = VDD; pbf_linear as in pbf_width.csv" \
        {pair vdd_v w_um l_um in_a ip_a pbf pbf_linear} [dict get $analysis length] {%s %s %s %s %.4e %.4e %.4g %.4g}
    write_csv [file join $folder slope.csv] "$source; $typical; S fitted over 0 <= |VGS| <= VDD/2 at |VDS| = VDD (s_mv) and VDD/2 (s_half_mv), currents below [format %g $floor] A left out; eta is the DIBL coefficient of the eq. (2) model; unresolved names the figures below the floor or without a fit" \
        {library device vdd_v w_um l_um ion_a ioff_a s_mv s_half_mv eta residual_dec unresolved} [dict get $analysis slope] \
        {%s %s %s %s %s %.4e %.4e %.2f %.2f %.4f %.4f %s}

    set rows {}
    foreach row [dict get $analysis vm] {
        if {![listed $row]} {
            continue
        }
        set line [lmap name {corner temp vdd pair w l} {dict get $row $name}]
        lappend line [expr {[dict get $row vm] * 1000}] [dict get $row log10_pbf]
        if {[dict exists $row unresolved]} {
            lappend line "" "" "" "" "" [dict get $row unresolved]
        } else {
            lappend line [dict get $row log10_ioff] [dict get $row s_mv] [expr {[dict get $row eq4] * 1000}] \
                [expr {[dict get $row eq2] * 1000}] [expr {([dict get $row eq4] - [dict get $row vm]) / [dict get $row vm] * 100}] ""
        }
        lappend rows $line
    }
    write_csv [file join $folder vm.csv] "$source; $models; inverters of equal N and P size, every size at the typical corner and 25 C and $size at every corner and temperature; vm_mv simulated at Vout = Vin, eq4_mv and eq2_mv predicted; error in % of the simulated VM; unresolved names the figures of the n or p device below the floor (ion, ioff) or without a fit (full at VDS = VDD, half at VDD/2)" \
        {corner temp_c vdd_v pair w_um l_um vm_mv log10_pbf log10_ioff s_mean_mv eq4_mv eq2_mv eq4_error_pct unresolved} $rows \
        {%s %s %s %s %s %s %.2f %.4f %.4f %.2f %.2f %.2f %.2f %s}

    set rows {}
    foreach entry [dict get $analysis vm_summary] {
        set line [lmap name {pair vdd scope unresolved} {dict get $entry $name}]
        if {[dict exists $entry eq4]} {
            lappend line [dict get $entry eq4 count]
            foreach model {eq4 eq2} {
                lappend line {*}[lmap name {mean_mv max_mv mean_percent max_percent} {dict get $entry $model $name}]
            }
        } else {
            lappend line 0 {*}[lrepeat 8 ""]
        }
        lappend rows $line
    }
    write_csv [file join $folder vm_summary.csv] "$source; $models; scope short is every width at L = 0.15 um and typical every size, both at the typical corner and 25 C, and all is every size, corner and temperature; the reference paper reports a mean error of 3.2 % for eq. (4), compared only" \
        {pair vdd_v scope unresolved count eq4_mean_mv eq4_max_mv eq4_mean_pct eq4_max_pct eq2_mean_mv eq2_max_mv eq2_mean_pct eq2_max_pct} $rows \
        {%s %s %s %d %d %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f}

    write_csv [file join $folder corners.csv] "$source; $models; $size; |VGS| = |VDS| = VDD; direction compares |log10 PBF| with the typical corner at 25 C" \
        {pair vdd_v corner temp_c pbf_typical pbf direction} [dict get $analysis corners] {%s %s %s %s %.4g %.4g %s}
    write_csv [file join $folder speed.csv] "$source; $models; 25 C; $size; on-current at |VGS| = |VDS| = VDD against the typical corner" \
        {corner vdd_v device ion_typical_a ion_a ratio speed} [dict get $analysis speed] {%s %s %s %.4e %.4e %.4f %s}
    if {[llength [dict get $analysis libraries]]} {
        write_csv [file join $folder libraries.csv] "$source; $models; 25 C; on-current at |VGS| = |VDS| = VDD of the four devices of the base and hvt pairs in the discrete (libs.tech/ngspice) and the combined (libs.tech/combined) models; ratio is discrete over combined" \
            {corner vdd_v device w_um l_um ion_combined_a ion_discrete_a ratio} [dict get $analysis libraries] {%s %s %s %s %s %.4e %.4e %.4f}
    }
    if {[llength [dict get $analysis narrow]]} {
        write_csv [file join $folder narrow.csv] "$source; [dict get $analysis version], sky130A combined models; 25 C; L = 0.15 um; on-current at |VGS| = |VDS| = VDD of special_nfet_01v8 at 0.36 um (in_036_a), nfet_01v8 at 0.42 um (in_042_a) and pfet_01v8_hvt at 0.42 um (ip_042_a); in_ratio is in_036_a / in_042_a, pbf_narrow is ip_042_a / in_036_a, pbf_equal is ip_042_a / in_042_a" \
            {corner vdd_v in_036_a in_042_a ip_042_a in_ratio pbf_narrow pbf_equal} [dict get $analysis narrow] \
            {%s %s %.4e %.4e %.4e %.4g %.4g %.4g}
    }
    write_csv [file join $folder sizing.csv] "$source; $typical; L = 0.15 um; Ip/In over the swept widths that fit each stripe, against linear scaling of the PBF at $size" \
        {pair vdd_v wn_min_um wn_max_um wp_min_um wp_max_um ratio_low ratio_high linear_low linear_high} [dict get $analysis sizing] \
        {%s %s %s %s %s %s %.4f %.4f %.4f %.4f}
}

# plots

proc pbf::plots {plan analysis folder} {
    variable pairs
    set comment "generated by study/pbf.tcl; [dict get $analysis source]; [dict get $analysis version], sky130A models"
    set colours {base {0.3 #1f77b4 0.4 #2ca02c 0.5 #d62728} hvt {0.3 #9467bd 0.4 #8c564b 0.5 #e377c2}}

    # PBF against W and against L
    foreach {name rows x_index x_label x_range} [list width [dict get $analysis width] 2 "W (um), L = 0.15 um" {0.3 6} \
            length [dict get $analysis length] 3 "L (um), W = 1 um" {0.14 1.1}] {
        set series {}
        foreach pair [dict keys $pairs] {
            foreach vdd [dict get $plan vdds] {
                set points {}
                set linear {}
                foreach row $rows {
                    if {[lindex $row 0] ne $pair || [lindex $row 1] ne $vdd || ($name eq "length" && [lindex $row 2] != 1)} {
                        continue
                    }
                    lappend linear [list [lindex $row $x_index] [lindex $row 7]]
                    if {[lindex $row 6] ne ""} {
                        lappend points [list [lindex $row $x_index] [lindex $row 6]]
                    }
                }
                set label "$pair $vdd V"
                set colour [dict get $colours $pair $vdd]
                lappend series [dict create name $label points $points style line colour $colour]
                lappend series [dict create name "$label, linear" points $linear style dashed colour $colour]
            }
        }
        plot::chart [file join $folder pbf_$name.svg] "PBF against $name, typical corner, 25 C" $x_label \
            "PBF = Ip / In" $series [list x_log 1 y_log 1 x_range $x_range comment $comment]
    }

    # eq. (4) against simulation
    set series {}
    foreach vdd [dict get $plan vdds] {
        set simulated {}
        set predicted {}
        foreach row [dict get $analysis vm] {
            if {[dict get $row vdd] ne $vdd || [dict exists $row unresolved] || ![listed $row]} {
                continue
            }
            set x [dict get $row log10_ioff]
            lappend simulated [list $x [expr {([dict get $row vm] - $vdd / 2.0) * 1000}]]
            lappend predicted [list $x [expr {([dict get $row eq4] - $vdd / 2.0) * 1000}]]
        }
        set colour [dict get $colours base $vdd]
        lappend series [dict create name "simulated, $vdd V" points $simulated style markers colour $colour]
        lappend series [dict create name "eq. (4), $vdd V" points $predicted style hollow colour $colour]
    }
    plot::chart [file join $folder vm_model.svg] "Switching point against off-current ratio" \
        "log10(IOFFp / IOFFn)" "VM - VDD/2 (mV)" $series [list comment $comment]
}

# tables for the manual

proc pbf::shown {format value} {
    expr {$value eq "" ? "unresolved" : [format $format $value]}
}

proc pbf::rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines {*}[wrap $cell 79 "   [expr {$first ? "*" : " "}] - " "       "]
            set first 0
        }
    }
    return [join $lines \n]\n
}

proc pbf::pair_columns {plan} {
    variable pairs
    set columns {}
    foreach pair [dict keys $pairs] {
        foreach vdd [dict get $plan vdds] {
            lappend columns [list $pair $vdd]
        }
    }
    return $columns
}

proc pbf::pair_header {plan first} {
    list $first {*}[lmap column [pair_columns $plan] {format "%s, %s V" {*}$column}]
}

# Rows of PBF by size, one column a pair and supply, from width or length rows, with the linear W/L value and the
# span of each column below.
proc pbf::pbf_table {plan rows index select} {
    set values {}
    set order {}
    set linear {}
    foreach row $rows {
        lassign $row pair vdd w l in ip pbf reference
        if {![{*}$select $w $l]} {
            continue
        }
        set x [lindex $row $index]
        if {$x ni $order} {
            lappend order $x
        }
        dict set values $x [list $pair $vdd] $pbf
        dict set linear [list $pair $vdd] $reference
    }

    set table {}
    foreach x $order {
        set line [list $x]
        foreach column [pair_columns $plan] {
            lappend line [shown %.3g [dict get $values $x $column]]
        }
        lappend table $line
    }
    set line [list "linear W/L"]
    set span [list "largest / smallest"]
    foreach column [pair_columns $plan] {
        lappend line [format %.3g [dict get $linear $column]]
        set resolved {}
        foreach x $order {
            if {[dict get $values $x $column] ne ""} {
                lappend resolved [dict get $values $x $column]
            }
        }
        lappend span [format %.3g [expr {[tcl::mathfunc::max {*}$resolved] / [tcl::mathfunc::min {*}$resolved]}]]
    }
    lappend table $line $span
    return $table
}

proc pbf::is_shortest {plan w l} {
    expr {$l == [lindex [dict get $plan lengths] 0]}
}

proc pbf::has_width {width w l} {
    expr {$w == $width}
}

# Returns a dict of each table of the manual, by name, as reStructuredText.
proc pbf::tables {plan analysis} {
    variable pairs
    variable devices
    set tables {}
    dict set tables run [join [list "All figures on this page come from one run of ``[dict get $analysis source]``" \
        "with [dict get $analysis version] and the sky130A kit under PDK_ROOT, which wrote" \
        "the reports named with each table, except those credited to the reference" \
        "paper, to the probe of the plan, to the kit's model files and to a named" \
        "test."] \n]
    dict set tables devices [devices_table $plan]

    # PBF at the reference size
    set rows {}
    foreach pair [dict keys $pairs] {
        set row [list "[dict get $pairs $pair n] with [dict get $pairs $pair p]"]
        foreach vdd [dict get $plan vdds] {
            lappend row [format %.3f [lindex [row_of [dict get $analysis width] $pair $vdd 1] 6]]
        }
        lappend rows $row
    }
    dict set tables pbf_reference [rst_table [list pair {*}[lmap vdd [dict get $plan vdds] {format "%s V" $vdd}]] $rows]

    # PBF against W and L
    dict set tables pbf_width [rst_table [pair_header $plan "W (um)"] \
        [pbf_table $plan [dict get $analysis width] 2 [list pbf::is_shortest $plan]]]
    foreach name {pbf_length pbf_length_042} w {1 0.42} {
        if {$w ni [dict get $plan length_widths]} {
            dict set tables $name "This run sweeps no lengths at W = $w um."
            continue
        }
        dict set tables $name [rst_table [pair_header $plan "L (um)"] \
            [pbf_table $plan [dict get $analysis length] 3 [list pbf::has_width $w]]]
    }

    # sizing room
    set rows {}
    foreach entry [dict get $analysis sizing] {
        lassign $entry pair vdd narrow_n wide_n narrow_p wide_p low high linear_low linear_high
        lappend rows [list $pair $vdd [format "%.3g to %.3g" $low $high] [format "%.3g to %.3g" $linear_low $linear_high] \
            [format %.2f [expr {$high / $low}]] [format %.2f [expr {$linear_high / $linear_low}]]]
    }
    dict set tables sizing [rst_table {pair "VDD (V)" "Ip/In" "linear W/L" "span" "linear span"} $rows]

    # S at the reference size
    set rows {}
    foreach entry [dict get $analysis slope] {
        lassign $entry library device vdd w l ion ioff s s_half eta residual unresolved
        if {$library ne "combined" || $w != 1 || $l != 0.15} {
            continue
        }
        lappend rows [list $device $vdd [shown %.1f $s] [shown %.1f $s_half] [shown %.3f $eta] [shown %.3f $residual]]
    }
    dict set tables slope [rst_table {device "VDD (V)" "S at VDS = VDD (mV/dec)" "S at VDS = VDD/2 (mV/dec)" \
        "DIBL eta" "largest residual (dec)"} $rows]

    # switching point
    set rows {}
    foreach entry [dict get $analysis vm_summary] {
        set row [list [dict get $entry pair] [dict get $entry vdd] [dict get $entry scope]]
        if {[dict exists $entry eq4]} {
            lappend row [dict get $entry eq4 count]
            foreach model {eq4 eq2} {
                lappend row [format "%.1f / %.1f" [dict get $entry $model mean_mv] [dict get $entry $model max_mv]]
                lappend row [format "%.1f / %.1f" [dict get $entry $model mean_percent] [dict get $entry $model max_percent]]
            }
        } else {
            lappend row 0 - - - -
        }
        lappend row [dict get $entry unresolved]
        lappend rows $row
    }
    dict set tables vm_errors [rst_table {pair "VDD (V)" scope points "eq. (4) mean / max (mV)" "eq. (4) mean / max (%)" \
        "eq. (2) mean / max (mV)" "eq. (2) mean / max (%)" unresolved} $rows]

    # corners and temperature
    set conditions {}
    set values {}
    foreach entry [dict get $analysis corners] {
        lassign $entry pair vdd corner temp base pbf direction
        set condition [expr {$temp == 25 ? $corner : "$temp C"}]
        if {$condition ni $conditions} {
            lappend conditions $condition
        }
        dict set values [list $pair $vdd] tt [format %.3g $base]
        dict set values [list $pair $vdd] $condition "[format %.3g $pbf], $direction"
    }
    set rows {}
    dict for {key found} $values {
        lappend rows [list {*}$key {*}[lmap condition [list tt {*}$conditions] {dict get $found $condition}]]
    }
    dict set tables corners [rst_table [list pair "VDD (V)" "tt, 25 C" {*}$conditions] $rows]

    # fast device
    set values {}
    foreach entry [dict get $analysis speed] {
        lassign $entry corner vdd device base ion ratio speed
        dict set values [list $corner $device] $vdd "[format %.3g $ratio], $speed"
    }
    set rows {}
    dict for {key found} $values {
        lappend rows [list {*}$key {*}[lmap vdd [dict get $plan vdds] {dict get $found $vdd}]]
    }
    dict set tables speed [rst_table [list corner device {*}[lmap vdd [dict get $plan vdds] {format "%s V" $vdd}]] $rows]

    # narrow nfet
    dict set tables narrow "This run has no narrow nfet."
    if {[llength [dict get $analysis narrow]]} {
        set rows {}
        foreach entry [dict get $analysis narrow] {
            lassign $entry corner vdd narrow_n wide_n wide_p ratio pbf_narrow pbf_equal
            lappend rows [list $corner $vdd [format %.3g $ratio] [format %.3g $pbf_narrow] [format %.3g $pbf_equal]]
        }
        dict set tables narrow [rst_table {corner "VDD (V)" "In(special, 0.36) / In(0.42)" "Ip(0.42) / In(special, 0.36)" \
            "Ip(0.42) / In(0.42)"} $rows]
    }

    # model libraries at the reference size
    dict set tables libraries "This run has no session with the discrete models."
    if {[llength [dict get $analysis libraries]]} {
        set values {}
        foreach entry [dict get $analysis libraries] {
            lassign $entry corner vdd device w l combined discrete ratio
            if {$w == 1 && $l == 0.15} {
                dict set values [list $device $vdd] $corner [shown %.3g $ratio]
            }
        }
        set rows {}
        dict for {key found} $values {
            lappend rows [list {*}$key {*}[lmap corner [dict get $plan corners] {dict get $found $corner}]]
        }
        dict set tables libraries [rst_table [list device "VDD (V)" {*}[dict get $plan corners]] $rows]
    }
    return $tables
}

proc pbf::row_of {rows args} {
    foreach row $rows {
        if {[lrange $row 0 [llength $args]-1] eq $args} {
            return $row
        }
    }
    return -code error "no row $args"
}

# figures in the prose of the manual

# A value to the given number of significant digits, without an exponent.
proc pbf::significant {value {digits 2}} {
    balance::number $value "a figure of the page"
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set unit [expr {10.0 ** ($exponent - $digits + 1)}]
    set rounded [expr {round($value / $unit) * $unit}]
    format %.[expr {max(0, $digits - 1 - $exponent)}]f $rounded
}

# The least and greatest of some values as "least to greatest", or one value where both read the same.
proc pbf::span_text {values {digits 2}} {
    if {[llength $values] == 0} {
        return -code error "a span of no values"
    }
    foreach value $values {
        balance::number $value "a value of a span"
    }
    set low [significant [tcl::mathfunc::min {*}$values] $digits]
    set high [significant [tcl::mathfunc::max {*}$values] $digits]
    expr {$low eq $high ? $low : "$low to $high"}
}

proc pbf::words {items} {
    switch -- [llength $items] {
        0 {return -code error "a list of no items"}
        1 {return [lindex $items 0]}
        default {return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"}
    }
}

proc pbf::direction_phrase {word} {
    switch -- $word {
        towards {return "towards 1"}
        away {return "away from 1"}
        unchanged {return "nowhere"}
        "towards, inverted" {return "past 1 and nearer to it"}
        "away, inverted" {return "past 1 and further from it"}
        "unchanged, inverted" {return "past 1 to the same distance from it"}
        default {return -code error "no phrase for the direction '$word'"}
    }
}

proc pbf::side {pbf} {
    balance::number $pbf "a PBF"
    expr {$pbf > 1 ? "strong-P" : $pbf < 1 ? "strong-N" : "balanced"}
}

# Whether each device of one type is fast or slow at a corner, over every supply.
proc pbf::speed_phrase {analysis corner type} {
    set found {}
    foreach row [dict get $analysis speed] {
        lassign $row row_corner vdd device base ion ratio speed
        if {$row_corner eq $corner && [type $device] eq $type} {
            lappend found $speed
        }
    }
    if {[llength $found] == 0} {
        return -code error "the speed table has no ${type}fet at $corner"
    }
    set found [lsort -unique $found]
    expr {[llength $found] == 1 ? "a $found ${type}fet" : "${type}fets of mixed speed"}
}

proc pbf::corner_row {analysis pair vdd corner temp} {
    foreach row [dict get $analysis corners] {
        if {[lrange $row 0 3] eq [list $pair $vdd $corner $temp]} {
            return $row
        }
    }
    return -code error "no corner row of $pair at $vdd V, $corner and $temp C"
}

# Returns a dict of each figure in the prose of the manual, by name, as text. A figure whose conditions the plan does
# not hold reads "(not in this run)". A figure whose conditions the plan holds and whose value is missing fails.
proc pbf::figures {plan analysis timing} {
    variable plans
    variable pairs
    variable narrow_device
    variable typical
    variable room_temp
    variable reference
    variable room
    variable step
    variable floor
    variable paper_error
    variable probe
    variable long_length
    set absent "(not in this run)"
    set vdds [dict get $plan vdds]
    set top [tcl::mathfunc::max {*}$vdds]
    set low_vdd [tcl::mathfunc::min {*}$vdds]
    set corners [dict get $plan corners]
    set temps [dict get $plan temps]
    set coldest [tcl::mathfunc::min {*}$temps]
    set hottest [tcl::mathfunc::max {*}$temps]
    set lengths [dict get $plan lengths]
    set shortest [size [lindex $lengths 0]]
    lassign $reference reference_w reference_l
    set width [dict get $analysis width]
    set length [dict get $analysis length]
    set found {}

    # run and plan
    dict set found run_command [dict get $analysis source]
    dict set found run_elapsed_s [format %.0f [dict get $timing elapsed_s]]
    dict set found run_core_minutes [format %.1f [expr {[dict get $timing cpu_s] / 60.0}]]
    dict set found run_workers [dict get $timing workers]
    dict set found run_cores [dict get $timing cores]
    dict set found full_sessions [session_count [dict get $plans full]]
    set reduced [dict get $plans reduced]
    dict set found reduced_scope [format "%s, %s V, %s C, W of %s um, L of %s um, %d sessions" \
        [words [dict get $reduced corners]] [words [dict get $reduced vdds]] [words [dict get $reduced temps]] \
        [words [dict get $reduced widths]] [words [dict get $reduced lengths]] [session_count $reduced]]
    dict set found width_count [llength [dict get $plan widths]]
    set swept {}
    foreach side {n p} {
        if {[lsearch -real [dict get $plan widths] [dict get $room $side]] >= 0} {
            lappend swept $side
        }
    }
    dict set found rooms_swept [dict get {{} {are not among the widths} n {are among the widths for the n stripe only}
        p {are among the widths for the p stripe only} {n p} {are both among the widths}} $swept]
    dict set found length_count [llength $lengths]
    dict set found corner_list [words $corners]
    dict set found vdd_list [words $vdds]
    dict set found temp_list [words $temps]
    dict set found step_mv [format %g [expr {$step * 1000}]]
    dict set found floor [format %g $floor]
    dict set found minimum_points $balance::minimum_points
    dict set found top_vdd $top
    dict set found low_vdd $low_vdd
    dict set found coldest $coldest
    dict set found n_room [dict get $room n]
    dict set found p_room [dict get $room p]
    dict set found paper_error $paper_error

    # PBF at the reference size
    set sides {}
    set hvt_sides {}
    set hvt_factors {}
    foreach vdd $vdds {
        set base_pbf [lindex [row_of $width base $vdd $reference_w $reference_l] 6]
        dict lappend sides [side $base_pbf] $vdd
        set hvt_pbf [lindex [row_of $width hvt $vdd $reference_w $reference_l] 6]
        lappend hvt_sides [side $hvt_pbf]
        lappend hvt_factors [expr {max($hvt_pbf, 1.0 / $hvt_pbf)}]
    }
    dict set found base_balance [words [lmap {word supplies} $sides {string cat "$word at " [words $supplies] " V"}]]
    set hvt_sides [lsort -unique $hvt_sides]
    dict set found hvt_side [expr {[llength $hvt_sides] == 1 ? $hvt_sides : "on either side of 1"}]
    dict set found hvt_factor [span_text $hvt_factors]
    set base_top [lindex [row_of $width base $top $reference_w $reference_l] 6]
    set hvt_top [lindex [row_of $width hvt $top $reference_w $reference_l] 6]
    dict set found base_pbf_top [format %.3g $base_top]
    dict set found base_side_top [side $base_top]
    dict set found base_factor_top [significant [expr {max($base_top, 1.0 / $base_top)}]]
    dict set found hvt_factor_top [significant [expr {max($hvt_top, 1.0 / $hvt_top)}]]

    # the probe of the plan
    set deviations {}
    dict for {pair values} $probe {
        dict set found probe_$pair [words [dict values $values]]
        dict for {vdd value} $values {
            if {$vdd in $vdds} {
                set pbf [lindex [row_of $width $pair $vdd $reference_w $reference_l] 6]
                lappend deviations [expr {abs($pbf / $value - 1) * 100}]
            }
        }
    }
    dict set found probe_supplies [words [dict keys [dict get $probe base]]]
    dict set found probe_deviation [expr {[llength $deviations] ? [significant [tcl::mathfunc::max {*}$deviations] 1] : $absent}]

    # width and length
    foreach row [concat $width $length] {
        lassign $row pair vdd w l in ip pbf
        if {"" in [list $in $ip $pbf]} {
            return -code error "$pair at $vdd V, W = $w um, L = $l um: an on-current is below the floor"
        }
    }
    set width_spans {}
    set length_spans {}
    foreach pair [dict keys $pairs] {
        foreach vdd $vdds {
            set values {}
            foreach row $width {
                if {[lrange $row 0 1] eq [list $pair $vdd]} {
                    lappend values [lindex $row 6]
                }
            }
            lappend width_spans [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
            set values {}
            foreach row $length {
                if {[lrange $row 0 2] eq [list $pair $vdd $reference_w]} {
                    lappend values [lindex $row 6]
                }
            }
            lappend length_spans [expr {log10([tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values])}]
        }
    }
    dict set found width_span [span_text $width_spans]
    dict set found length_decades [span_text $length_spans]

    set widest [size [tcl::mathfunc::max {*}[dict get $plan widths]]]
    dict set found widest $widest
    set wide_row [row_of $width base $top $widest $shortest]
    set reference_row [row_of $width base $top $reference_w $reference_l]
    dict set found pfet_width_gain [significant [expr {[lindex $wide_row 5] / [lindex $reference_row 5]}] 3]
    dict set found nfet_width_gain [significant [expr {[lindex $wide_row 4] / [lindex $reference_row 4]}]]

    set peaks {}
    foreach pair [dict keys $pairs] {
        foreach vdd $vdds {
            set best ""
            foreach row $length {
                lassign $row row_pair row_vdd w l in
                if {$row_pair eq $pair && $row_vdd eq $vdd && $w == $reference_w && ($best eq "" || $in > [lindex $best 1])} {
                    set best [list $l $in]
                }
            }
            lappend peaks [lindex $best 0]
        }
    }
    dict set found nfet_peak_length [span_text $peaks]
    set second [size [lindex $lengths 1]]
    dict set found second_length $second
    dict set found base_pbf_second_length [format %.3g [lindex [row_of $length base $top $reference_w $second] 6]]

    set peak ""
    foreach row $width {
        lassign $row pair vdd w l in ip pbf
        if {$pair eq "hvt" && $vdd eq $top && $pbf ne "" && ($peak eq "" || $pbf > [lindex $peak 1])} {
            set peak [list $w $pbf]
        }
    }
    if {$peak eq ""} {
        return -code error "the hvt pair has no PBF at $top V"
    }
    dict set found hvt_peak_width [lindex $peak 0]

    # sizing within the stripes
    set sizing_spans {}
    set linear_spans {}
    set stripes {}
    foreach row [dict get $analysis sizing] {
        lassign $row pair vdd narrow_n wide_n narrow_p wide_p ratio_low ratio_high linear_low linear_high
        lappend sizing_spans [expr {$ratio_high / $ratio_low}]
        lappend linear_spans [expr {$linear_high / $linear_low}]
        lappend stripes [list $narrow_n $wide_n $narrow_p $wide_p]
        if {$vdd eq $top} {
            dict set found ${pair}_high_top [format %.3g $ratio_high]
            if {$pair eq "hvt"} {
                dict set found hvt_closest [significant [expr {1.0 / $ratio_high}]]
            }
        }
    }
    if {[llength [lsort -unique $stripes]] != 1} {
        return -code error "the sizing rows have different stripe widths: [lsort -unique $stripes]"
    }
    foreach name {stripe_n_low stripe_n_high stripe_p_low stripe_p_high} value [lindex $stripes 0] {
        dict set found $name $value
    }
    dict set found sizing_span [span_text $sizing_spans]
    dict set found linear_span [span_text $linear_spans]

    # slope
    set straight {}
    set curved {}
    set slopes {}
    foreach row [dict get $analysis slope] {
        lassign $row library device vdd w l ion ioff s s_half eta residual
        if {$library ne "combined" || $w != $reference_w || $l != $reference_l} {
            continue
        }
        if {$residual eq "" || $s eq ""} {
            return -code error "$device at $vdd V, reference size: no fit"
        }
        if {$device eq [dict get $pairs base p]} {
            lappend curved $residual
        } else {
            lappend straight $residual
        }
        dict set slopes $device $vdd $s
    }
    dict set found straight_residual [significant [tcl::mathfunc::max {*}$straight] 1]
    dict set found pfet_residual [significant [tcl::mathfunc::max {*}$curved] 1]
    dict set found pfet_s_excess [format %.0f [expr {([dict get $slopes [dict get $pairs base p] $top] \
        / [dict get $slopes [dict get $pairs base n] $top] - 1) * 100}]]

    # switching point
    set means {}
    set short_eq2 {}
    foreach entry [dict get $analysis vm_summary] {
        if {[dict get $entry scope] ne "short"} {
            continue
        }
        if {![dict exists $entry eq4]} {
            return -code error "[dict get $entry pair] at [dict get $entry vdd] V has no resolved switching point at L = $shortest um"
        }
        lappend means [dict get $entry eq4 mean_percent]
        dict lappend short_eq2 [dict get $entry pair] [dict get $entry eq2 max_percent]
    }
    dict set found eq4_short_mean [span_text $means]
    dict set found paper_multiple [span_text [lmap mean $means {expr {$mean / $paper_error}}]]
    foreach pair [dict keys $pairs] {
        dict set found eq2_short_$pair [significant [tcl::mathfunc::max {*}[dict get $short_eq2 $pair]]]
    }

    set row ""
    foreach candidate [dict get $analysis vm] {
        if {[dict get $candidate corner] eq $typical && [dict get $candidate temp] == $room_temp
                && [dict get $candidate pair] eq "base" && [dict get $candidate vdd] eq $top
                && [dict get $candidate w] == $reference_w && [dict get $candidate l] == $reference_l} {
            set row $candidate
        }
    }
    if {$row eq "" || [dict exists $row unresolved] || [dict get $row log10_pbf] eq ""} {
        return -code error "the base inverter at the reference size, $top V, has no resolved switching point"
    }
    dict set found base_ioff_side [expr {[dict get $row log10_ioff] * [dict get $row log10_pbf] < 0
        ? "on opposite sides of 1" : "on the same side of 1"}]

    dict set found long_length $long_length
    set simulated {}
    set predicted {}
    set unresolved 0
    set unresolved_cold 0
    foreach row [dict get $analysis vm] {
        if {[dict exists $row unresolved]} {
            incr unresolved
            if {[dict get $row temp] == $coldest} {
                incr unresolved_cold
            }
            continue
        }
        if {[dict get $row corner] eq $typical && [dict get $row temp] == $room_temp && [dict get $row pair] eq "base"
                && [dict get $row vdd] eq $low_vdd && [dict get $row w] == $reference_w && [dict get $row l] >= $long_length} {
            lappend simulated [expr {[dict get $row vm] * 1000}]
            lappend predicted [expr {[dict get $row eq4] * 1000}]
        }
    }
    dict set found rolloff_vm [expr {[llength $simulated] ? [span_text $simulated] : $absent}]
    dict set found rolloff_eq4 [expr {[llength $predicted] ? [span_text $predicted] : $absent}]
    dict set found unresolved $unresolved
    dict set found unresolved_cold $unresolved_cold

    # corners and temperature
    foreach name {base_sf_direction base_sf_pbf base_fs_direction base_fs_pbf hvt_sf_pbf} {
        dict set found $name $absent
    }
    foreach corner {sf fs} {
        if {$corner in $corners} {
            set row [corner_row $analysis base $top $corner $room_temp]
            dict set found base_${corner}_direction [direction_phrase [lindex $row 6]]
            dict set found base_${corner}_pbf [significant [lindex $row 5]]
        }
    }
    if {"sf" in $corners} {
        dict set found hvt_sf_pbf [significant [lindex [corner_row $analysis hvt $top sf $room_temp] 5] 1]
    }
    set moves {}
    foreach temp [lsort -unique -real [list $coldest $hottest]] {
        if {$temp != $room_temp} {
            lappend moves "at $temp C [direction_phrase [lindex [corner_row $analysis base $top $typical $temp] 6]]"
        }
    }
    dict set found base_temperature_moves [expr {[llength $moves] ? "It moves [words $moves]" \
        : "This run has no other temperature"}]
    set towards {}
    set lowest [list $typical $base_top]
    set highest [list $typical $base_top]
    foreach row [dict get $analysis corners] {
        lassign $row pair vdd corner temp base pbf direction
        if {$vdd ne $top} {
            continue
        }
        set condition [expr {$temp == $room_temp ? $corner : "$temp C"}]
        if {$pair eq "hvt" && [string match towards* $direction]} {
            lappend towards $condition
        }
        if {$pair eq "base"} {
            if {$pbf < [lindex $lowest 1]} {
                set lowest [list $condition $pbf]
            }
            if {$pbf > [lindex $highest 1]} {
                set highest [list $condition $pbf]
            }
        }
    }
    dict set found hvt_towards [expr {[llength $towards] ? [words $towards] : "no condition"}]
    dict set found base_lowest [lindex $lowest 0]
    dict set found base_highest [lindex $highest 0]

    foreach corner {sf fs} {
        dict set found ${corner}_speeds $absent
        if {$corner in $corners} {
            dict set found ${corner}_speeds "[speed_phrase $analysis $corner n] and [speed_phrase $analysis $corner p]"
        }
    }

    # narrow nfet
    dict set found narrow_device $narrow_device
    dict set found narrow_width [expr {[dict get $plan narrow] eq "" ? $absent : [dict get $plan narrow]}]
    dict set found narrow_ratio_tt $absent
    dict set found narrow_balance $absent
    set ratios {}
    set less 0
    foreach row [dict get $analysis narrow] {
        lassign $row corner vdd narrow_n wide_n wide_p in_ratio pbf_narrow pbf_equal
        if {$corner eq $typical} {
            lappend ratios $in_ratio
            if {abs(log10($pbf_narrow)) > abs(log10($pbf_equal))} {
                incr less
            }
        }
    }
    if {[llength $ratios]} {
        dict set found narrow_ratio_tt [span_text $ratios]
        dict set found narrow_balance [expr {$less == [llength $ratios] ? "less balanced" : $less == 0 ? "more balanced" :
            "less balanced at $less of [llength $ratios] supplies"}]
    }

    # model libraries
    foreach name {library_agreement hvt_library_tt hvt_library_top library_skew library_skew_device library_skew_corner
            library_speed_agree} {
        dict set found $name $absent
    }
    set rows [dict get $analysis libraries]
    if {[llength $rows]} {
        set agreement {}
        set hvt {}
        set skew ""
        foreach row $rows {
            lassign $row corner vdd device w l combined discrete ratio
            if {$ratio eq ""} {
                return -code error "the libraries differ at an unresolved point: $device at $w um by $l um, $corner, $vdd V"
            }
            if {$corner eq $typical && $device ne [dict get $pairs hvt p]} {
                lappend agreement [expr {abs($ratio - 1) * 100}]
            }
            if {$w != $reference_w || $l != $reference_l} {
                continue
            }
            if {$corner eq $typical && $device eq [dict get $pairs hvt p]} {
                lappend hvt $ratio
                if {$vdd eq $top} {
                    dict set found hvt_library_top [significant $ratio 3]
                }
            }
            set factor [expr {max($ratio, 1.0 / $ratio)}]
            if {$corner ne $typical && ($skew eq "" || $factor > [lindex $skew 0])} {
                set skew [list $factor $device $corner]
            }
        }
        dict set found library_agreement [significant [tcl::mathfunc::max {*}$agreement] 1]
        dict set found hvt_library_tt [span_text $hvt 3]
        if {$skew ne ""} {
            lassign $skew factor device corner
            dict set found library_skew [significant $factor]
            dict set found library_skew_device $device
            dict set found library_skew_corner $corner
        }

        # the same speed from both libraries
        set same 0
        set count 0
        foreach row $rows {
            lassign $row corner vdd device w l combined discrete
            if {$corner eq $typical || $w != $reference_w || $l != $reference_l} {
                continue
            }
            lassign [row_of $rows $typical $vdd $device $w $l] - - - - - typical_combined typical_discrete
            incr count
            if {[balance::speed $combined $typical_combined] eq [balance::speed $discrete $typical_discrete]} {
                incr same
            }
        }
        if {$count} {
            dict set found library_speed_agree "$same of $count"
        }
    }
    return $found
}

proc pbf::session_count {plan} {
    expr {[llength [dict get $plan corners]] * ([llength [dict get $plan checks]] ? 2 : 1)}
}

# Returns the devices and sizes of a plan as a table.
proc pbf::devices_table {plan} {
    variable devices
    variable pairs
    variable narrow_device
    set lengths [dict get $plan lengths]
    set widths [lsort -real [dict get $plan widths]]
    set shortest [lindex $lengths 0]
    set rows {}
    dict for {device about} $devices {
        set pair [lindex [dict keys [dict filter $pairs script {pair members} {expr {$device in [dict values $members]}}]] 0]
        lappend rows [list $device $pair combined [format "W of %s to %s um at L = %s um, and L of %s to %s um at W = %s um" \
            [lindex $widths 0] [lindex $widths end] $shortest $shortest [lindex $lengths end] \
            [words [dict get $plan length_widths]]]]
    }
    if {[dict get $plan narrow] ne ""} {
        lappend rows [list $narrow_device "hvt, under 0.42 um" combined \
            [format "W = %s um at L = %s um" [dict get $plan narrow] $shortest]]
    }
    if {[llength [dict get $plan checks]]} {
        set sizes [lmap check [dict get $plan checks] {format "%s by %s um" {*}$check}]
        lappend rows [list [words [dict keys $devices]] "base and hvt" discrete "W by L of [words $sizes]"]
    }
    rst_table {Device Pair Models Sizes} $rows
}

# Words of a text in lines of at most width characters, the first after first and the others after rest. A number
# stays on the line of its unit, an equals sign on the line of both its sides, and an inline literal on one line.
proc pbf::wrap {text width first rest} {
    set words {}
    set glue 0
    foreach word [regexp -all -inline {\S+} $text] {
        if {[llength $words] && ($glue || [regexp {^(um|mV|V|C|%|A|s|=)[,.)]*$} $word])} {
            lset words end "[lindex $words end] $word"
        } else {
            lappend words $word
        }
        set glue [expr {$word in {= Eq. eq.} || [regexp -all {``} [lindex $words end]] % 2 == 1}]
    }

    set lines {}
    set line ""
    foreach word $words {
        set lead [expr {[llength $lines] ? $rest : $first}]
        if {$line ne "" && [string length "$lead$line $word"] > $width} {
            lappend lines $lead$line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines [expr {[llength $lines] ? $rest : $first}]$line
    return $lines
}

# Wrap again each paragraph of plain text that holds a figure, and each list-table cell line that holds one. entries
# is a list of {text marked}, where marked says that the text holds a figure.
proc pbf::wrap_figures {entries width} {
    set out {}
    set block {}
    foreach entry [concat $entries {{"" 0}}] {
        lassign $entry text marked
        set plain [expr {$text ne "" && ![regexp {^(\s|\.\.|\* |- |@)} $text]
            && ![regexp {^([-=~^])\1+$} $text] && [string first \n $text] < 0}]
        if {$plain} {
            lappend block $entry
            continue
        }
        if {[llength $block]} {
            set texts [lmap item $block {lindex $item 0}]
            set heading [expr {[regexp {^([-=~^])\1+$} $text]}]
            if {!$heading && [lsearch -index 1 $block 1] >= 0} {
                lappend out {*}[wrap [join $texts] $width "" ""]
            } else {
                lappend out {*}$texts
            }
            set block {}
        }
        if {$marked && [regexp {^(\s+(?:\* )?- )(.*)$} $text -> lead rest]} {
            lappend out {*}[wrap $rest $width $lead [string repeat " " [string length $lead]]]
        } else {
            lappend out $text
        }
    }
    lrange $out 0 end-1
}

# Fill a manual template. A line that holds only @NAME@ is replaced by the table NAME, and {{NAME}} anywhere in a line
# by the figure NAME. A name with no table or figure, or a table or figure that the template never places, fails.
# Each paragraph that holds a figure is wrapped again at 79 characters.
proc pbf::fill {template tables {figures {}}} {
    set entries {}
    set placed {}
    foreach line [split $template \n] {
        if {[regexp {^@(\w+)@$} $line -> name]} {
            if {![dict exists $tables $name]} {
                return -code error "the template places a table $name that the study does not make"
            }
            lappend entries [list [string trimright [dict get $tables $name] \n] 0]
            lappend placed $name
            continue
        }
        set text ""
        set marked 0
        while {[regexp -indices {\{\{(\w*)\}\}} $line whole name]} {
            set name [string range $line {*}$name]
            if {![dict exists $figures $name]} {
                return -code error "the template places a figure '$name' that the study does not make"
            }
            append text [string range $line 0 [lindex $whole 0]-1] [dict get $figures $name]
            set line [string range $line [lindex $whole 1]+1 end]
            set marked 1
            lappend placed figure:$name
        }
        if {[string match "*\{\{*" $line] || [string match "*\}\}*" $line]} {
            return -code error "the template has an unclosed figure in '$line'"
        }
        lappend entries [list $text$line $marked]
    }
    foreach name [dict keys $tables] {
        if {$name ni $placed} {
            return -code error "the template never places the table $name"
        }
    }
    foreach name [dict keys $figures] {
        if {"figure:$name" ni $placed} {
            return -code error "the template never places the figure $name"
        }
    }
    join [wrap_figures $entries 79] \n
}

proc pbf::write_manual {plan analysis timing template path} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [fill $text [tables $plan $analysis] [figures $plan $analysis $timing]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# run time

# CPU seconds of this process and of the children it has waited for, which are every ngspice run of the study.
proc pbf::write_timing {path timing} {
    set channel [open $path w]
    puts $channel $timing
    close $channel
}

proc pbf::read_timing {path} {
    if {![file readable $path]} {
        return -code error "no run time at $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {[catch {dict size $text}]} {
        return -code error "$path is not a list of names and values"
    }
    foreach name {elapsed_s cpu_s workers cores} {
        if {![dict exists $text $name]} {
            return -code error "$path gives no $name"
        }
        balance::number [dict get $text $name] "$name in $path"
    }
    return $text
}

# main

# The run time covers the simulation and the analysis. With run set to 0 it is the time of the run that wrote the
# tables, read back from the folder.
proc pbf::study {name folder reports manual workers {run 1}} {
    variable plans
    variable root
    set plan [dict get $plans $name]
    set timing_path [file join $folder run.txt]
    if {$run} {
        file delete $timing_path
        set start [clock milliseconds]
        set cpu [cpu_seconds]
    }
    set figures [simulate $plan $folder $workers $run]
    set analysis [analyse $plan $figures]
    if {$run} {
        set timing [dict create elapsed_s [expr {([clock milliseconds] - $start) / 1000.0}] \
            cpu_s [expr {[cpu_seconds] - $cpu}] workers $workers cores [cores]]
        write_timing $timing_path $timing
    } else {
        set timing [read_timing $timing_path]
    }
    set source [expr {$name eq "full" ? "make study" : "make study-reduced"}]
    dict set analysis source $source
    write_reports $analysis $reports $source
    plots $plan $analysis $reports
    write_manual $plan $analysis $timing [file join $root study study.rst.in] $manual
    dict set analysis timing $timing
    return $analysis
}

proc pbf::version {} {
    if {[catch {exec ngspice --version} text] || ![regexp {ngspice-\d+} $text version]} {
        return -code error "ngspice gives no version"
    }
    return $version
}

proc pbf::workers {} {
    if {[catch {cores} count]} {
        return 1
    }
    return $count
}

proc pbf::main {arguments} {
    variable root
    set name full
    set workers [workers]
    set run 1
    foreach argument $arguments {
        switch -glob -- $argument {
            --reduced {set name reduced}
            --reread {set run 0}
            --workers=* {set workers [string range $argument 10 end]}
            default {return -code error "usage: study/pbf.tcl ?--reduced? ?--reread? ?--workers=N?"}
        }
    }
    set folder [file join $root build study $name]
    if {$name eq "full"} {
        set reports [file join $root reports study]
        set manual [file join $root doc study.rst]
    } else {
        set reports [file join $folder reports]
        set manual [file join $folder study.rst]
    }
    set start [clock seconds]
    study $name $folder $reports $manual $workers $run
    puts "study $name: reports in $reports, manual page $manual, [expr {[clock seconds] - $start}] s"
}

source [file join $pbf::root char ngspice.tcl]
interp alias {} pbf::cpu_seconds {} hebal::ngspice::cpu_seconds
interp alias {} pbf::cores {} hebal::ngspice::cores
source [file join $pbf::root char kit.tcl]
source [file join $pbf::root study balance.tcl]
source [file join $pbf::root study plot.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pbf::main $::argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
