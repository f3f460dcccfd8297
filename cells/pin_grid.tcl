namespace eval hebal::pin_grid {
    # grid and mcon in nanometres
    variable x_offset 240
    variable x_pitch 480
    variable y_offset 185
    variable y_pitch 370
    variable tracks {1 2 3 4 5 6 7}
    variable mcon 170

    variable supplies {VPWR VGND VPB VNB}
}

# LEF coordinates are read as whole nanometres, so that every comparison is exact.
proc hebal::pin_grid::nanometres {path number text} {
    if {![regexp {^-?[0-9]+(\.[0-9]{1,3})?$} $text]} {
        error "$path:$number: '$text' is not a coordinate in um with at most three decimals"
    }
    set negative [expr {[string index $text 0] eq "-"}]
    set text [string trimleft $text -]
    lassign [split $text .] whole fraction
    set whole [string trimleft $whole 0]
    set value [expr {[scan [expr {$whole eq "" ? 0 : $whole}] %d] * 1000 + [scan [string range ${fraction}000 0 2] %d]}]
    expr {$negative ? -$value : $value}
}

# Return a dict with the macro's name, its size in nm and, for each pin, a dict from each layer to its rectangles
# {x1 y1 x2 y2} in nm. Only the PORT geometry of a pin is read.
proc hebal::pin_grid::read_lef {path} {
    if {[catch {open $path r} channel]} {
        error "no LEF at $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set macro ""
    set size {}
    set pins {}
    set pin ""
    set in_port 0
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                if {$macro ne ""} {
                    error "$path:$number: a second MACRO, where one cell a file is read"
                }
                set macro [lindex $words 1]
            }
            SIZE {
                if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"} {
                    error "$path:$number: '[string trim $line]' is not a SIZE statement"
                }
                set size [list [nanometres $path $number [lindex $words 1]] [nanometres $path $number [lindex $words 3]]]
            }
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin {}
            }
            PORT {
                if {$pin eq ""} {
                    error "$path:$number: PORT outside a PIN"
                }
                set in_port 1
                set layer ""
            }
            LAYER {
                if {$in_port} {
                    set layer [lindex $words 1]
                }
            }
            RECT {
                if {!$in_port} {
                    continue
                }
                if {$layer eq ""} {
                    error "$path:$number: RECT before any LAYER of pin $pin"
                }
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    error "$path:$number: '[string trim $line]' is not a RECT statement"
                }
                set rect [lmap value [lrange $words 1 4] {nanometres $path $number $value}]
                lassign $rect x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$path:$number: RECT of pin $pin has no area"
                }
                dict update pins $pin geometry {
                    dict lappend geometry $layer $rect
                }
            }
            END {
                if {$in_port && [llength $words] == 1} {
                    set in_port 0
                } elseif {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {$macro eq ""} {
        error "$path holds no MACRO"
    }
    if {![llength $size]} {
        error "$path gives no SIZE of $macro"
    }
    if {$pin ne "" || $in_port} {
        error "$path ends inside pin $pin"
    }
    dict create name $macro size $size pins $pins
}

proc hebal::pin_grid::inside {rects x y} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# A box lies inside a union of rectangles when the centre of every piece between the edges that cross it does.
proc hebal::pin_grid::covered {rects box} {
    lassign $box u1 v1 u2 v2
    set xs [list $u1 $u2]
    set ys [list $v1 $v2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $u1 && $x < $u2} {
                lappend xs $x
            }
        }
        foreach y [list $y1 $y2] {
            if {$y > $v1 && $y < $v2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            if {![inside $rects [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]} {
                return 0
            }
        }
    }
    return 1
}

proc hebal::pin_grid::um {nanometres} {
    format %.3f [expr {$nanometres / 1000.0}]
}

# Return the problems of one signal pin: each grid point inside its li1 whose mcon square is not wholly inside that
# li1, a pin with no li1, and a pin that covers the mcon square of no grid point. An empty list is a pin that a router
# can reach on every grid point that it covers.
proc hebal::pin_grid::pin_problems {pin geometry width} {
    variable x_offset
    variable x_pitch
    variable y_offset
    variable y_pitch
    variable tracks
    variable mcon

    if {![dict exists $geometry li1]} {
        return [list "pin $pin has no li1"]
    }
    set rects [dict get $geometry li1]
    set half [expr {$mcon / 2}]
    set problems {}
    set reachable 0
    for {set x $x_offset} {$x < $width} {incr x $x_pitch} {
        foreach k $tracks {
            set y [expr {$y_offset + $k * $y_pitch}]
            if {![inside $rects $x $y]} {
                continue
            }
            if {[covered $rects [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]} {
                incr reachable
            } else {
                lappend problems "pin $pin covers the grid point ([um $x], [um $y]) but not the mcon square around it"
            }
        }
    }
    if {!$reachable} {
        lappend problems "pin $pin covers the mcon square of no grid point"
    }
    return $problems
}

# Return the problems of every signal pin of a LEF, each naming the cell.
proc hebal::pin_grid::problems {path} {
    variable supplies
    set lef [read_lef $path]
    set name [dict get $lef name]
    set width [lindex [dict get $lef size] 0]
    set found {}
    dict for {pin geometry} [dict get $lef pins] {
        if {$pin in $supplies} {
            continue
        }
        foreach problem [pin_problems $pin $geometry $width] {
            lappend found "$name: $problem"
        }
    }
    return $found
}
