namespace eval ::hebal::cdl {
    # sizes and grid in nanometres
    # Under areaid.standardc, which every hebal cell carries, the kit's Magic tech extracts an nfet of at most
    # 0.41 um as special_nfet_01v8 and a wider one as nfet_01v8, which the combined models simulate from 0.42 um, so
    # each type has its own range of widths and 0.415 um is neither.
    variable least_widths {
        nfet_01v8_lvt     420
        pfet_01v8         420
        pfet_01v8_hvt     420
        nfet_01v8         420
        special_nfet_01v8 360
    }
    variable widest_widths {
        special_nfet_01v8 410
    }
    variable least_length 150
    variable grid 5

    variable prefix sky130_fd_pr__
}

proc ::hebal::cdl::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {HEBAL CDL} "$path: $message"
    }
    return -code error -errorcode {HEBAL CDL} "$path:$line: $message"
}

# type without the kit prefix
proc ::hebal::cdl::bare_type {type} {
    variable prefix
    set type [string tolower $type]
    if {[string first $prefix $type] == 0} {
        set type [string range $type [string length $prefix] end]
    }
    return $type
}

# Convert micrometres to integer nanometres from the digits of the text, never through expr. In floating point 1.005
# times 1000 falls just under 1005 and fails the grid, and expr reads a fraction such as 08 as octal.
proc ::hebal::cdl::nanometres {text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text -> whole fraction] || ($whole eq "" && $fraction eq "")} {
        return {not_number {}}
    }
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        return {off_grid {}}
    }

    set whole [string trimleft $whole 0]
    if {$whole eq ""} {
        set whole 0
    }
    scan [string range ${fraction}000 0 2] %d fraction
    return [list ok [expr {$whole * 1000 + $fraction}]]
}

# Always print a decimal point, so that Tcl arithmetic on a returned W or L is never integer arithmetic.
proc ::hebal::cdl::micrometres {nanometres} {
    set whole [expr {$nanometres / 1000}]
    set fraction [string trimright [format %03d [expr {$nanometres % 1000}]] 0]
    if {$fraction eq ""} {
        set fraction 0
    }
    return $whole.$fraction
}

proc ::hebal::cdl::minimum {type} {
    variable least_widths
    set bare [bare_type $type]
    if {![dict exists $least_widths $bare]} {
        return -code error -errorcode {HEBAL CDL} \
            "unknown device type $type (allowed: [join [dict keys $least_widths] {, }])"
    }
    return [micrometres [dict get $least_widths $bare]]
}

proc ::hebal::cdl::device {cdl name} {
    if {[dict exists $cdl devices $name]} {
        return [dict get $cdl devices $name]
    }

    set cell ""
    if {[dict exists $cdl cell]} {
        set cell "cell [dict get $cdl cell] "
    }
    set message "${cell}has no device $name"
    if {[dict exists $cdl path]} {
        fail [dict get $cdl path] "" $message
    }
    return -code error -errorcode {HEBAL CDL} $message
}

# statements as line and text
proc ::hebal::cdl::read_statements {path} {
    if {[catch {set channel [::open $path r]} reason]} {
        fail $path "" "cannot open the CDL file: $reason"
    }
    set status [catch {
        fconfigure $channel -encoding utf-8 -translation auto
        ::read $channel
    } text]
    ::close $channel
    if {$status} {
        fail $path "" "cannot read the CDL file: $text"
    }

    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # comments and blank lines
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {(^|\s)\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue

        # A + line is joined to the statement before it, which keeps the number of its first line for messages.
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                fail $path $number "a + continuation line with no line before it to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Split with regexp rather than as a Tcl list, so that braces and brackets in a file stay plain characters.
proc ::hebal::cdl::split_words {text} {
    return [regexp -all -inline {\S+} $text]
}

proc ::hebal::cdl::check_mos {path number words} {
    variable least_widths
    variable widest_widths
    variable least_length
    variable grid

    # fields and parameters
    set name [lindex $words 0]
    set fields {}
    set parameters {}
    foreach word $words {
        if {[regexp {^=|=$} $word]} {
            fail $path $number "$name has the parameter word $word; write each parameter as KEY=VALUE without spaces"
        }
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            fail $path $number "$name has the field $word after its parameters; expected NAME DRAIN GATE SOURCE BODY TYPE W=.. L=.."
        } else {
            lappend fields $word
        }
    }
    if {[llength $fields] != 6} {
        set count [expr {[llength $fields] - 1}]
        fail $path $number "$name has $count fields after its name where a MOS device needs 5 (drain gate source body type); expected NAME DRAIN GATE SOURCE BODY TYPE W=.. L=.."
    }
    lassign $fields name drain gate source body written

    # device type
    set type [bare_type $written]
    if {![dict exists $least_widths $type]} {
        fail $path $number "$name has the unknown device type $written (allowed: [join [dict keys $least_widths] {, }])"
    }

    # parameter values
    set values {}
    foreach parameter $parameters {
        set equals [string first = $parameter]
        set key [string tolower [string range $parameter 0 [expr {$equals - 1}]]]
        set value [string range $parameter [expr {$equals + 1}] end]
        if {$key ni {w l m}} {
            fail $path $number "$name has the parameter $parameter; only W, L and m=1 are allowed"
        }
        if {[dict exists $values $key]} {
            fail $path $number "$name gives [string toupper $key] twice"
        }
        dict set values $key $value
    }

    # multiplier
    if {[dict exists $values m]} {
        set multiplier [dict get $values m]
        if {![regexp {^0*1(\.0*)?$} $multiplier]} {
            fail $path $number "$name has m=$multiplier; only m=1 is allowed, and fingers are given as one device of the whole width or as parallel devices"
        }
    }

    # width and length
    set device [dict create type $type drain $drain gate $gate source $source body $body]
    foreach key {w l} what {width length} least [list [dict get $least_widths $type] $least_length] {
        set letter [string toupper $key]
        if {![dict exists $values $key]} {
            fail $path $number "$name has no $letter= ($what in um)"
        }
        set value [dict get $values $key]
        lassign [nanometres $value] status size
        if {$status eq "not_number"} {
            fail $path $number "$name $type $letter=$value is not a plain number of um"
        }
        if {$status eq "off_grid" || $size % $grid != 0} {
            fail $path $number "$name $type $letter=$value is off the [micrometres $grid] um grid"
        }
        if {$size < $least} {
            fail $path $number "$name $type $letter=$value is under the least $what [micrometres $least] um"
        }
        if {$key eq "w" && [dict exists $widest_widths $type] && $size > [dict get $widest_widths $type]} {
            fail $path $number "$name $type $letter=$value is over the widest $what\
                [micrometres [dict get $widest_widths $type]] um, and a wider nfet is nfet_01v8"
        }
        dict set device $key [micrometres $size]
    }
    dict set device line $number
    return $device
}

proc ::hebal::cdl::read {path cell} {
    set statements [read_statements $path]

    # find the subcircuit
    set start ""
    set inside 0
    set ports {}
    set contents {}
    foreach statement $statements {
        lassign $statement number text
        set words [split_words $text]
        set keyword [string tolower [lindex $words 0]]
        if {$inside} {
            switch -- $keyword {
                .ends {
                    if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                        fail $path $number ".ends [lindex $words 1] closes the .subckt $cell of line $start"
                    }
                    set inside 0
                }
                .subckt {
                    fail $path $start ".subckt $cell has no .ends before the .subckt on line $number"
                }
                .end {
                    fail $path $start ".subckt $cell has no .ends before the .end on line $number"
                }
                default {
                    lappend contents [list $number $words]
                }
            }
        } elseif {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$start ne ""} {
                fail $path $number ".subckt $cell is defined twice (first on line $start)"
            }
            set start $number
            set inside 1
            set ports [lrange $words 2 end]
        }
    }
    if {$start eq ""} {
        fail $path "" "no .subckt $cell"
    }
    if {$inside} {
        fail $path $start ".subckt $cell has no .ends"
    }

    # check the ports
    set seen {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            fail $path $start ".subckt $cell has the parameter $port; only port names are allowed"
        }
        if {[dict exists $seen $port]} {
            fail $path $start ".subckt $cell lists the port $port twice"
        }
        dict set seen $port 1
    }

    # check every device before returning any
    set devices {}
    set first {}
    foreach statement $contents {
        lassign $statement number words
        set name [lindex $words 0]
        set letter [string index $name 0]
        if {$letter eq "."} {
            fail $path $number "the directive $name is not allowed inside .subckt $cell"
        }
        if {[string toupper $letter] ne "M"} {
            fail $path $number "$name: unknown element letter $letter; only MOS devices (M) are allowed"
        }

        # names ignore case as in SPICE
        set folded [string tolower $name]
        if {[dict exists $first $folded]} {
            fail $path $number "the device name $name is used twice (first on line [dict get $first $folded])"
        }
        dict set first $folded $number
        dict set devices $name [check_mos $path $number $words]
    }

    return [dict create ports $ports devices $devices path $path cell $cell]
}
