package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
source [file join $root study plot.tcl]

set lines {
    {name rise points {{0 0} {5 50} {10 100}} style line colour #1f77b4}
    {name fall points {{1 80} {4 20} {8 10}} style dashed colour #d62728}
    {name samples points {{2 70} {6 30}} style markers colour #2ca02c}
    {name corners points {{3 40} {9 90}} style hollow colour #9467bd}
}
set ranges {x_range {0 10} y_range {0 100}}

proc read_text {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Every start tag must be closed by its own end tag, in order, and the text
# between tags must hold no bare < or > and no & outside an entity.
proc tag_balance {text} {
    regsub {^<\?xml[^>]*\?>} $text {} text
    set stack {}
    foreach {- slash name rest} [regexp -all -inline {<(/?)([A-Za-z][\w:-]*)([^>]*)>} $text] {
        if {$slash eq "/"} {
            if {[lindex $stack end] ne $name} {
                return "</$name> closes <[lindex $stack end]>"
            }
            set stack [lrange $stack 0 end-1]
        } elseif {[string index $rest end] ne "/"} {
            lappend stack $name
        }
    }
    if {[llength $stack]} {
        return "unclosed [join $stack]"
    }
    regsub -all {<[^<>]*>} $text {} bare
    regsub -all {&(amp|lt|gt|quot);} $bare {} bare
    if {[regexp {[<>&]} $bare]} {
        return "unescaped text"
    }
    return balanced
}

proc polyline_of {text colour} {
    if {![regexp "<polyline points=\"(\[^\"\]*)\"\[^>\]*stroke=\"$colour\"" $text -> points]} {
        return "no polyline in $colour"
    }
    return $points
}

# mapping

test plot-position-1 {a linear axis maps both ends and the middle by hand} -body {
    # (1 - -2) / (6 - -2) * 400 = 150
    lmap value {-2 6 1} {format %.3f [plot::position $value {-2 6} 400 0]}
} -result {0.000 400.000 150.000}

test plot-position-2 {a log axis maps both ends and the middle by hand} -body {
    # 1 lies 2 of the 5 decades from 0.01 to 1000, and sqrt(10) 2.5 of them
    lmap value [list 0.01 1000 1 [expr {sqrt(10)}]] {format %.3f [plot::position $value {0.01 1000} 500 1]}
} -result {0.000 500.000 200.000 250.000}

test plot-position-3 {a value at 0 on a log axis fails} -body {
    plot::position 0 {0.01 1000} 500 1
} -returnCodes error -match glob -result {*not positive on a log axis*}

test plot-position-4 {an empty range fails} -body {
    plot::position 1 {2 2} 400 0
} -returnCodes error -match glob -result {*empty axis range*}

test plot-position-5 {a nan value fails} -body {
    plot::position nan {0 1} 400 0
} -returnCodes error -match glob -result {*not a number*}

# written file

test plot-write-1 {the chart returns its path and prints nothing} -setup {
    set folder [scratch_folder plot]
} -body {
    set path [file join $folder lines.svg]
    expr {[plot::chart $path title x y $lines $ranges] eq $path && [file exists $path]}
} -cleanup {
    file delete -force $folder
} -output {} -result 1

test plot-comment-1 {a comment is written inside the svg element} -setup {
    set folder [scratch_folder plot]
} -body {
    set text [read_text [plot::chart [file join $folder lines.svg] title x y $lines [dict merge $ranges {comment {made by a test}}]]]
    regexp {<svg[^>]*>\s*<!-- made by a test -->} $text
} -cleanup {
    file delete -force $folder
} -result 1

test plot-comment-2 {a comment that XML cannot hold fails} -setup {
    set folder [scratch_folder plot]
} -body {
    plot::chart [file join $folder lines.svg] title x y $lines [dict merge $ranges {comment {a -- b}}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {comment "a -- b" holds --*}

test plot-write-2 {the file is one svg element after the XML declaration} -setup {
    set folder [scratch_folder plot]
} -body {
    set text [read_text [plot::chart [file join $folder lines.svg] title x y $lines $ranges]]
    list [regexp {^(<\?xml[^>]*\?>\s*)?<svg[\s>]} $text] [regexp {</svg>\s*$} $text]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test plot-write-3 {the tags of a linear chart balance} -setup {
    set folder [scratch_folder plot]
} -body {
    tag_balance [read_text [plot::chart [file join $folder lines.svg] title x y $lines $ranges]]
} -cleanup {
    file delete -force $folder
} -result balanced

test plot-write-4 {the tags of a log chart balance} -setup {
    set folder [scratch_folder plot]
} -body {
    set series {{name energy points {{0.02 3e-15} {40 2e-13} {900 1e-12}} style line colour #1f77b4}}
    tag_balance [read_text [plot::chart [file join $folder log.svg] title x y $series {x_log 1 y_log 1}]]
} -cleanup {
    file delete -force $folder
} -result balanced

# The frame runs from x 80 to 480 and from y 360 up to 40, so x 5 of 0..10 lands
# on 80 + 200 and y 50 of 0..100 on 360 - 160.
test plot-write-5 {the polyline of a known series holds its pixels} -setup {
    set folder [scratch_folder plot]
} -body {
    set text [read_text [plot::chart [file join $folder lines.svg] title x y $lines $ranges]]
    polyline_of $text #1f77b4
} -cleanup {
    file delete -force $folder
} -result {80.00,360.00 280.00,200.00 480.00,40.00}

test plot-write-6 {a dashed series is a dashed polyline} -setup {
    set folder [scratch_folder plot]
} -body {
    set text [read_text [plot::chart [file join $folder lines.svg] title x y $lines $ranges]]
    regexp {<polyline [^>]*stroke="#d62728"[^>]*stroke-dasharray} $text
} -cleanup {
    file delete -force $folder
} -result 1

test plot-write-7 {markers are filled circles and hollow ones open circles} -setup {
    set folder [scratch_folder plot]
} -body {
    set text [read_text [plot::chart [file join $folder lines.svg] title x y $lines $ranges]]
    # one circle a point and one more in the legend
    list [regexp -all {<circle [^>]*fill="#2ca02c"} $text] \
        [regexp -all {<circle [^>]*fill="none" stroke="#9467bd"} $text]
} -cleanup {
    file delete -force $folder
} -result {3 3}

test plot-write-8 {a log axis is labelled in decades} -setup {
    set folder [scratch_folder plot]
} -body {
    set series {{name energy points {{0.02 3e-15} {40 2e-13} {900 1e-12}} style markers colour #1f77b4}}
    set text [read_text [plot::chart [file join $folder log.svg] title x y $series {x_log 1 y_log 1}]]
    lmap label {0.01 0.1 1 10 100 1000 1e-15 1e-14 1e-13 1e-12} {regexp ">$label</text>" $text}
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1 1 1 1}

test plot-write-9 {a linear axis has 5 to 8 round ticks} -setup {
    set folder [scratch_folder plot]
} -body {
    set series {{name delay points {{0 0.13} {3.7 0.42}} style line colour #1f77b4}}
    set text [read_text [plot::chart [file join $folder ticks.svg] title x y $series]]
    set labels [regexp -all -inline {text-anchor="end">[^<]*<} $text]
    set count [llength $labels]
    expr {$count >= 5 && $count <= 8 ? "ok" : "$count y labels"}
} -cleanup {
    file delete -force $folder
} -result ok

test plot-escape-1 {a title and a name with & and < are escaped} -setup {
    set folder [scratch_folder plot]
} -body {
    set series {{name {p & n < 2} points {{1 1} {2 2}} style line colour #1f77b4}}
    set text [read_text [plot::chart [file join $folder escape.svg] {delay & energy <1 V} x y $series]]
    list [string first {delay &amp; energy &lt;1 V} $text] [string first {p &amp; n &lt; 2} $text] \
        [tag_balance $text]
} -cleanup {
    file delete -force $folder
} -match glob -result {[1-9]* [1-9]* balanced}

# errors

proc chart_error {series {options {}}} {
    set folder [scratch_folder plot]
    set code [catch {plot::chart [file join $folder error.svg] title x y $series $options} message]
    set written [file exists [file join $folder error.svg]]
    file delete -force $folder
    if {!$code} {
        return "no error"
    }
    if {$written} {
        return "a file was written"
    }
    return $message
}

test plot-error-1 {an empty series list fails} -body {
    chart_error {}
} -match glob -result {*no series*}

test plot-error-2 {a series with no points fails} -body {
    chart_error {{name empty points {} style line colour #1f77b4}}
} -match glob -result {*"empty" has no points*}

test plot-error-3 {a series without a colour fails} -body {
    chart_error {{name plain points {{1 1}} style line}}
} -match glob -result {*has no key colour*}

test plot-error-4 {a series without a name fails} -body {
    chart_error {{points {{1 1}} style line colour #1f77b4}}
} -match glob -result {*series 1 has no key name*}

test plot-error-5 {an unknown style fails} -body {
    chart_error {{name bars points {{1 1}} style bars colour #1f77b4}}
} -match glob -result {*unknown style "bars"*}

test plot-error-6 {a non-numeric coordinate fails} -body {
    chart_error {{name text points {{1 1} {2 two}} style line colour #1f77b4}}
} -match glob -result {*y value "two" that is not a number*}

test plot-error-7 {a nan coordinate fails} -body {
    chart_error {{name nan points {{nan 1} {2 2}} style line colour #1f77b4}}
} -match glob -result {*x value "nan" that is not a number*}

test plot-error-8 {an inf coordinate fails} -body {
    chart_error {{name inf points {{1 1} {2 -inf}} style line colour #1f77b4}}
} -match glob -result {*y value "-inf" that is not a number*}

test plot-error-9 {a point that is not a pair fails} -body {
    chart_error {{name triple points {{1 2 3}} style line colour #1f77b4}}
} -match glob -result {*not an x y pair*}

test plot-error-10 {a value at 0 on a log axis fails} -body {
    chart_error {{name zero points {{1 1} {0 2}} style line colour #1f77b4}} {x_log 1}
} -match glob -result {*x value 0 that is not positive on a log axis*}

test plot-error-11 {a value just below 0 on a log axis fails} -body {
    chart_error {{name below points {{1 1} {2 -1e-300}} style line colour #1f77b4}} {y_log 1}
} -match glob -result {*y value -1e-300 that is not positive on a log axis*}

test plot-error-12 {a range whose minimum equals its maximum fails} -body {
    chart_error {{name flat points {{1 1} {2 2}} style line colour #1f77b4}} {x_range {5 5}}
} -match glob -result {*empty x range*}

test plot-error-13 {a range whose minimum lies above its maximum fails} -body {
    chart_error {{name back points {{1 1} {2 2}} style line colour #1f77b4}} {y_range {3 1}}
} -match glob -result {*empty y range*}

test plot-error-14 {a log range that reaches 0 fails} -body {
    chart_error {{name log points {{1 1} {2 2}} style line colour #1f77b4}} {x_log 1 x_range {0 10}}
} -match glob -result {*not positive on a log axis*}

test plot-error-15 {an unknown option fails} -body {
    chart_error {{name log points {{1 1} {2 2}} style line colour #1f77b4}} {z_log 1}
} -match glob -result {*unknown option z_log*}

test plot-error-16 {a log flag that is not a boolean fails} -body {
    chart_error {{name log points {{1 1} {2 2}} style line colour #1f77b4}} {x_log maybe}
} -match glob -result {*not a boolean*}

cleanupTests
