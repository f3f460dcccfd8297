namespace eval plot {
    variable width 680
    variable height 420
    variable left 80
    variable top 40
    variable frame_width 400
    variable frame_height 320
    variable legend_left 494
    variable styles {line dashed markers hollow}
    variable keys {name points style colour}
    variable option_keys {x_log y_log x_range y_range comment}
}

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# Compare the value with itself as well, since nan passes string is double.
proc plot::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc plot::check_range {axis range log} {
    if {![string is list $range] || [llength $range] != 2} {
        error "$axis range {$range} is not a pair of numbers"
    }
    lassign $range low high
    if {![finite $low] || ![finite $high]} {
        error "$axis range {$range} is not a pair of numbers"
    }
    if {$low >= $high} {
        error "empty $axis range {$range}, its minimum must be below its maximum"
    }
    if {$log && $low <= 0} {
        error "$axis range {$range} is not positive on a log axis"
    }
}

proc plot::position {value range length log} {
    if {![finite $value]} {
        error "value $value is not a number"
    }
    if {![finite $length]} {
        error "length $length is not a number"
    }
    check_range axis $range $log
    lassign $range low high
    if {!$log} {
        return [expr {double($value - $low) / ($high - $low) * $length}]
    }
    if {$value <= 0} {
        error "value $value is not positive on a log axis"
    }
    expr {(log10($value) - log10($low)) / (log10($high) - log10($low)) * $length}
}

proc plot::data_range {values log} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]

    # Each end is nudged by 1e-9 of a decade, so that an exact power of ten keeps its own decade.
    if {$log} {
        set first [expr {floor(log10($low) + 1e-9)}]
        set last [expr {ceil(log10($high) - 1e-9)}]
        if {$last <= $first} {
            set last [expr {$first + 1}]
        }
        return [list [expr {10.0 ** $first}] [expr {10.0 ** $last}]]
    }

    # a single value gets 10 % either side, or 1 when it is 0
    if {$high == $low} {
        set margin [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
    } else {
        set margin [expr {($high - $low) * 0.05}]
    }
    list [expr {$low - $margin}] [expr {$high + $margin}]
}

proc plot::label {value decimals} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1e-3 && abs($value) <= 1e4} {
        return [format %.*f $decimals $value]
    }
    set text [format %.6e $value]
    regsub {\.?0*e} $text e text
    regsub {e\+?(-?)0*(\d)} $text {e\1\2} text
    return $text
}

proc plot::linear_ticks {range} {
    lassign $range low high
    set magnitude [expr {10.0 ** floor(log10(($high - $low) / 6.0))}]

    # step
    set best {}
    foreach scale {0.1 0.2 0.25 0.5 1 2 2.5 5 10} {
        set step [expr {$scale * $magnitude}]
        set first [expr {int(ceil($low / $step - 1e-9))}]
        set last [expr {int(floor($high / $step + 1e-9))}]
        set count [expr {$last - $first + 1}]
        set miss [expr {$count < 5 ? 5 - $count : ($count > 8 ? $count - 8 : 0)}]
        set score [expr {$miss * 10 + abs($count - 6)}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $step $first $last]
        }
    }
    lassign $best - step first last

    # decimals
    set decimals 0
    while {$decimals < 15} {
        set scaled [expr {$step * 10.0 ** $decimals}]
        if {abs($scaled - round($scaled)) < 1e-6 * $scaled} {
            break
        }
        incr decimals
    }

    set ticks {}
    for {set index $first} {$index <= $last} {incr index} {
        set value [expr {$index * $step}]
        lappend ticks [list $value [label $value $decimals]]
    }
    return $ticks
}

proc plot::log_ticks {range} {
    lassign $range low high
    set first [expr {int(floor(log10($low) - 1e-9))}]
    set last [expr {int(ceil(log10($high) + 1e-9))}]

    # Decades first, then 1, 2 and 5 in each decade, then every mantissa, until
    # two ticks fall inside a range that is narrower than a decade.
    foreach mantissas {{1} {1 2 5} {1 2 3 4 5 6 7 8 9}} {
        set ticks {}
        for {set decade $first} {$decade <= $last} {incr decade} {
            set decimals [expr {max(0, -$decade)}]
            foreach mantissa $mantissas {
                set value [expr {$mantissa * 10.0 ** $decade}]
                if {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9)} {
                    lappend ticks [list $value [label $value $decimals]]
                }
            }
        }
        if {[llength $ticks] >= 2} {
            break
        }
    }

    # Every decade keeps its tick, but only every few decades keep their label,
    # so that a range of 12 decades does not run its labels together.
    set every [expr {([llength $ticks] + 7) / 8}]
    set thinned {}
    set index 0
    foreach tick $ticks {
        if {$index % $every != 0} {
            lset tick 1 ""
        }
        lappend thinned $tick
        incr index
    }
    return $thinned
}

proc plot::check_options {options} {
    variable option_keys
    if {![string is list $options] || [llength $options] % 2} {
        error "options {$options} are not a dict"
    }
    dict for {key value} $options {
        if {$key ni $option_keys} {
            error "unknown option $key, expected one of [join $option_keys {, }]"
        }
    }
}

proc plot::check_series {series x_log y_log} {
    variable keys
    variable styles
    if {![llength $series]} {
        error "no series to plot"
    }
    set index 0
    foreach entry $series {
        incr index
        set which "series $index"
        if {![string is list $entry] || [llength $entry] % 2} {
            error "$which is not a dict"
        }
        foreach key $keys {
            if {![dict exists $entry $key]} {
                error "$which has no key $key"
            }
        }
        set which "series \"[dict get $entry name]\""

        # style and colour
        set style [dict get $entry style]
        if {$style ni $styles} {
            error "$which has unknown style \"$style\", expected one of [join $styles {, }]"
        }
        if {[string trim [dict get $entry colour]] eq ""} {
            error "$which has no colour"
        }

        # points
        set points [dict get $entry points]
        if {![string is list $points]} {
            error "$which has points that are not a list"
        }
        if {![llength $points]} {
            error "$which has no points"
        }
        foreach point $points {
            if {![string is list $point] || [llength $point] != 2} {
                error "$which has point {$point} that is not an x y pair"
            }
            foreach axis {x y} value $point log [list $x_log $y_log] {
                if {![finite $value]} {
                    error "$which has $axis value \"$value\" that is not a number"
                }
                if {$log && $value <= 0} {
                    error "$which has $axis value $value that is not positive on a log axis"
                }
            }
        }
    }
}

proc plot::sample {style colour x y} {
    set x1 [expr {$x - 12}]
    set x2 [expr {$x + 12}]
    switch -- $style {
        line {
            return "<line x1=\"$x1\" y1=\"$y\" x2=\"$x2\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        }
        dashed {
            return "<line x1=\"$x1\" y1=\"$y\" x2=\"$x2\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"1.5\" stroke-dasharray=\"6 4\"/>"
        }
        markers {
            return [circle $x $y $colour]
        }
        hollow {
            return [circle $x $y none $colour]
        }
    }
}

proc plot::circle {x y fill {stroke ""}} {
    if {$stroke eq ""} {
        return "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\" fill=\"$fill\"/>"
    }
    return "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\" fill=\"$fill\" stroke=\"$stroke\" stroke-width=\"1.5\"/>"
}

proc plot::chart {path title x_label y_label series {options {}}} {
    variable width
    variable height
    variable left
    variable top
    variable frame_width
    variable frame_height
    variable legend_left
    set right [expr {$left + $frame_width}]
    set bottom [expr {$top + $frame_height}]

    # options
    check_options $options
    set log {}
    foreach axis {x y} {
        set flag 0
        if {[dict exists $options ${axis}_log]} {
            set flag [dict get $options ${axis}_log]
            if {![string is boolean -strict $flag]} {
                error "option ${axis}_log \"$flag\" is not a boolean"
            }
            set flag [expr {$flag ? 1 : 0}]
        }
        dict set log $axis $flag
    }
    check_series $series [dict get $log x] [dict get $log y]
    set comment [expr {[dict exists $options comment] ? [dict get $options comment] : ""}]
    if {[string match *--* $comment] || [string match *- $comment]} {
        error "comment \"$comment\" holds -- or ends in -, which an XML comment cannot"
    }

    # ranges
    set ranges {}
    foreach axis {x y} column {0 1} {
        if {[dict exists $options ${axis}_range]} {
            set range [dict get $options ${axis}_range]
        } else {
            set values {}
            foreach entry $series {
                foreach point [dict get $entry points] {
                    lappend values [lindex $point $column]
                }
            }
            set range [data_range $values [dict get $log $axis]]
        }
        check_range $axis $range [dict get $log $axis]
        dict set ranges $axis $range
    }
    set x_range [dict get $ranges x]
    set y_range [dict get $ranges y]
    set x_log [dict get $log x]
    set y_log [dict get $log y]

    # The XML declaration must be the very first bytes of the file.
    set lines [list {<?xml version="1.0" encoding="UTF-8"?>}]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">"
    if {$comment ne ""} {
        lappend lines "<!-- $comment -->"
    }
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines "<defs><clipPath id=\"frame\"><rect x=\"$left\" y=\"$top\"\
        width=\"$frame_width\" height=\"$frame_height\"/></clipPath></defs>"

    # title and axis labels
    lappend lines "<text x=\"[expr {$left + $frame_width / 2}]\" y=\"24\" text-anchor=\"middle\"\
        font-size=\"14\">[escape $title]</text>"
    lappend lines "<text x=\"[expr {$left + $frame_width / 2}]\" y=\"[expr {$bottom + 42}]\"\
        text-anchor=\"middle\" font-size=\"12\">[escape $x_label]</text>"
    set middle [expr {$top + $frame_height / 2}]
    lappend lines "<text x=\"16\" y=\"$middle\" text-anchor=\"middle\" font-size=\"12\"\
        transform=\"rotate(-90 16 $middle)\">[escape $y_label]</text>"

    # x ticks
    set ticks [expr {$x_log ? [log_ticks $x_range] : [linear_ticks $x_range]}]
    lappend lines "<g stroke=\"black\">"
    set labels {}
    foreach tick $ticks {
        lassign $tick value text
        set x [format %.2f [expr {$left + [position $value $x_range $frame_width $x_log]}]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 5}]\"/>"
        if {$text ne ""} {
            lappend labels "<text x=\"$x\" y=\"[expr {$bottom + 18}]\" text-anchor=\"middle\">$text</text>"
        }
    }

    # y ticks
    set ticks [expr {$y_log ? [log_ticks $y_range] : [linear_ticks $y_range]}]
    foreach tick $ticks {
        lassign $tick value text
        set y [format %.2f [expr {$bottom - [position $value $y_range $frame_height $y_log]}]]
        lappend lines "<line x1=\"[expr {$left - 5}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
        if {$text ne ""} {
            lappend labels "<text x=\"[expr {$left - 8}]\" y=\"$y\" dy=\"0.35em\" text-anchor=\"end\">$text</text>"
        }
    }
    lappend lines "</g>" {*}$labels

    # series
    lappend lines "<g clip-path=\"url(#frame)\">"
    foreach entry $series {
        set colour [escape [dict get $entry colour]]
        set pixels {}
        foreach point [dict get $entry points] {
            lassign $point x y
            set x [format %.2f [expr {$left + [position $x $x_range $frame_width $x_log]}]]
            set y [format %.2f [expr {$bottom - [position $y $y_range $frame_height $y_log]}]]
            lappend pixels $x,$y
        }
        switch -- [dict get $entry style] {
            line {
                lappend lines "<polyline points=\"[join $pixels]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
            }
            dashed {
                lappend lines "<polyline points=\"[join $pixels]\" fill=\"none\" stroke=\"$colour\"\
                    stroke-width=\"1.5\" stroke-dasharray=\"6 4\"/>"
            }
            markers {
                foreach pixel $pixels {
                    lappend lines [circle {*}[split $pixel ,] $colour]
                }
            }
            hollow {
                foreach pixel $pixels {
                    lappend lines [circle {*}[split $pixel ,] none $colour]
                }
            }
        }
    }
    lappend lines "</g>"

    # frame, drawn last so that it lies over the data
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$frame_width\" height=\"$frame_height\"\
        fill=\"none\" stroke=\"black\"/>"

    # legend
    set legend_height [expr {12 + 20 * [llength $series]}]
    lappend lines "<rect x=\"$legend_left\" y=\"$top\" width=\"[expr {$width - $legend_left - 6}]\"\
        height=\"$legend_height\" fill=\"none\" stroke=\"#999999\"/>"
    set y [expr {$top + 16}]
    foreach entry $series {
        set colour [escape [dict get $entry colour]]
        lappend lines [sample [dict get $entry style] $colour [expr {$legend_left + 20}] $y]
        lappend lines "<text x=\"[expr {$legend_left + 38}]\" y=\"$y\" dy=\"0.35em\">[escape [dict get $entry name]]</text>"
        incr y 20
    }
    lappend lines "</svg>"

    # write
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts $channel [join $lines \n]
    close $channel
    return $path
}
