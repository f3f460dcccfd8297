namespace eval hebal::block {
    namespace export um

    # lengths in nanometres
    variable tap_reach 15000
    variable tap_distance_max 13000
    variable tap_stagger_margin 400
    variable grid 5
}

proc hebal::block::um {nanometres} {
    format %.3f [expr {$nanometres / 1000.0}]
}

proc hebal::block::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc hebal::block::require_files {paths} {
    set missing [lmap path $paths {
        if {[file isfile $path]} {
            continue
        }
        set path
    }]
    if {[llength $missing]} {
        error "missing input: [join $missing {, }]"
    }
    return $paths
}

# The technology LEF comes first and the site before the cells that name it.
proc hebal::block::lef_files {tech_lef folder} {
    set site [file join $folder hebal_site.lef]
    set cells [lsort [glob -nocomplain -directory $folder *.lef]]
    set cells [lsearch -all -inline -exact -not $cells $site]
    if {![llength $cells]} {
        error "no cell LEF in $folder"
    }
    require_files [list $tech_lef $site {*}$cells]
}

# tapcell staggers the taps of neighbouring rows by D, so a core narrower than
# 2D + 0.4 um gets rows with no tap (doc/block.rst, Floorplan and flow).
proc hebal::block::tap_distance {core_width} {
    variable tap_distance_max
    variable tap_stagger_margin
    variable grid
    set distance [expr {($core_width - $tap_stagger_margin) / 2 / $grid * $grid}]
    if {$distance <= 0} {
        error "a core [um $core_width] um wide leaves no tap distance"
    }
    expr {min($distance, $tap_distance_max)}
}

# A well band is the half row on each side of a rail, which the two rows
# share. Returns a flat list of each rail's y and the band's x extent.
proc hebal::block::bands {rows} {
    set bands {}
    foreach row $rows {
        lassign $row x1 y1 x2 y2
        foreach rail [list $y1 $y2] {
            if {[dict exists $bands $rail]} {
                lassign [dict get $bands $rail] left right
                dict set bands $rail [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
            } else {
                dict set bands $rail [list $x1 $x2]
            }
        }
    }
    lsort -integer -stride 2 -index 0 $bands
}

# Rows and taps are boxes {x1 y1 x2 y2} in nanometres. Every point of a band
# must lie within the reach of the centre of a TAP in one of its two rows.
proc hebal::block::band_problems {rows taps} {
    variable tap_reach
    if {![llength $rows]} {
        return [list "the block has no row"]
    }
    set problems {}
    foreach {rail extent} [bands $rows] {
        lassign $extent left right
        set centres {}
        foreach tap $taps {
            lassign $tap x1 y1 x2 y2
            if {$y1 == $rail || $y2 == $rail} {
                lappend centres [expr {($x1 + $x2) / 2}]
            }
        }
        if {![llength $centres]} {
            lappend problems "the well band at y = [um $rail] um holds no TAP"
            continue
        }
        set centres [lsort -integer $centres]
        set far [expr {[lindex $centres 0] - $left}]
        set where $left
        foreach before [lrange $centres 0 end-1] after [lrange $centres 1 end] {
            if {($after - $before) / 2 > $far} {
                set far [expr {($after - $before) / 2}]
                set where [expr {($after + $before) / 2}]
            }
        }
        if {$right - [lindex $centres end] > $far} {
            set far [expr {$right - [lindex $centres end]}]
            set where $right
        }
        if {$far > $tap_reach} {
            lappend problems "the well band at y = [um $rail] um has a point at x = [um $where] um,\
                [um $far] um from the nearest TAP, over [um $tap_reach] um"
        }
    }
    return $problems
}

# Read the figures of the last pass from what detailed_route printed. A
# missing figure is an error, never a zero.
proc hebal::block::router_summary {text} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.$} $text]
    if {![llength $counts]} {
        error "the detailed router printed no count of violations"
    }
    set summary [dict create violations [lindex $counts end]]
    set pins 0
    foreach name {stdCellPinNoAp macroNoAp} {
        if {![regexp -line "^#$name\\s+= (\\d+)\$" $text -> count]} {
            error "the detailed router printed no #$name"
        }
        incr pins $count
    }
    dict set summary pins_without_access $pins
    dict set summary unreachable [regexp -all -inline -line {^.*No access point.*$} $text]

    set last [string last "Complete detail routing." $text]
    if {$last < 0} {
        error "the detailed router did not complete"
    }
    set tail [string range $text $last end]
    if {![regexp -line {^Total wire length = (\d+) um\.$} $tail -> length]} {
        error "the detailed router printed no total wire length"
    }
    if {![regexp -line {^Total number of vias = (\d+)\.$} $tail -> vias]} {
        error "the detailed router printed no count of vias"
    }
    set layers {}
    foreach {-> layer value} [regexp -all -inline -line {^Total wire length on LAYER (\S+) = (\d+) um\.$} $tail] {
        if {$value > 0} {
            lappend layers $layer $value
        }
    }
    dict set summary wire_length $length
    dict set summary layers $layers
    dict set summary vias $vias
}

proc hebal::block::router_problems {summary} {
    set problems {}
    set violations [dict get $summary violations]
    if {$violations > 0} {
        lappend problems "violations left by the detailed router: $violations"
    }
    set pins [dict get $summary pins_without_access]
    if {$pins > 0} {
        lappend problems "pins without an access point: $pins"
    }
    lappend problems {*}[dict get $summary unreachable]
    return $problems
}

# The instances of figures map each cell to its count.
proc hebal::block::report {figures} {
    set lines {}
    lappend lines "Generated by block/flow.tcl in make block, with OpenROAD [dict get $figures openroad]."
    lappend lines ""
    lappend lines [format "%-24s %s" cell instances]
    set total 0
    dict for {cell count} [dict get $figures instances] {
        lappend lines [format "%-24s %d" $cell $count]
        incr total $count
    }
    lappend lines [format "%-24s %d" total $total]
    lappend lines ""
    set core_area [expr {[dict get $figures core_width] * [dict get $figures core_height] / 1e6}]
    set cell_area [expr {[dict get $figures cell_area] / 1e6}]
    set layers [join [lmap {layer value} [dict get $figures layers] {string cat "$layer $value"}] {, }]
    foreach {label value} [list \
        die "[um [dict get $figures die_width]] um by [um [dict get $figures die_height]] um" \
        core "[um [dict get $figures core_width]] um by [um [dict get $figures core_height]] um, [dict get $figures rows] rows" \
        "core area" "[format %.2f $core_area] um2" \
        "cell area" "[format %.2f $cell_area] um2, FILL excluded" \
        utilisation "[format %.1f [expr {100 * $cell_area / $core_area}]] %" \
        "tap distance" "[um [dict get $figures tap_distance]] um" \
        "routed wire length" "[dict get $figures wire_length] um ($layers)" \
        vias [dict get $figures vias] \
        "router violations" [dict get $figures violations] \
        "pins without access" [dict get $figures pins_without_access]] {
        lappend lines [format "%-24s %s" $label $value]
    }
    join $lines \n
}
