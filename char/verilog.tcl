source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] conditions.tcl]

namespace eval hebal::verilog {}

proc hebal::verilog::read_cell {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot read: $channel"
    }
    set text [read $channel]
    close $channel
    if {[catch {uplevel #0 $text} cell] || [catch {dict size $cell}]} {
        error "$path: not a cell description: $cell"
    }
    foreach key {inputs outputs supplies} {
        if {![dict exists $cell $key]} {
            error "$path: no $key"
        }
    }
    set logic [list [dict exists $cell function] [dict exists $cell statetable]]
    if {$logic eq {1 1}} {
        error "$path: both function and statetable"
    }
    if {$logic eq {0 0}} {
        error "$path: no function or statetable"
    }
    return $cell
}

# Liberty function syntax, less the postfix ' and the and written as a
# space, which would hide a missing operator.
proc hebal::verilog::expression {text pins} {
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $pins} {
                error "function names $token, which is no input"
            }
            lappend words $token
        } elseif {[dict exists {! ~ & & * & | | + | ^ ^ ( ( ) )} $token]} {
            lappend words [dict get {! ~ & & * & | | + | ^ ^ ( ( ) )} $token]
        } else {
            error "function holds '$token'"
        }
    }

    # Each pin as 1 and each operator as Tcl's, so that expr finds two
    # operands in a row, a dangling operator or an unbalanced bracket.
    set probe [string map {~ ! & && | ||} [lmap word $words {expr {[regexp {^[A-Za-z_]} $word] ? 1 : $word}}]]
    if {![llength $words] || [catch {expr [join $probe " "]}]} {
        error "function '$text' is not a whole expression"
    }
    return [string map {"~ " "~" "( " "(" " )" ")"} [join $words " "]]
}

# The level that a cell without inputs drives on an output, from that output's function.
proc hebal::verilog::constant {output text} {
    set level [string trim $text]
    if {$level ni {0 1}} {
        error "the function of $output is '$text', and a cell without inputs drives 0 or 1"
    }
    return $level
}

# Every vector of a count of inputs, counting up with the first input the most significant.
proc hebal::verilog::vectors {count} {
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend vector [expr {($code >> $bit) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# The next value of a state-holding cell's one output for each input vector,
# as a dict from every vector (counting up, the first input the most
# significant) to 1, 0 or hold.
proc hebal::verilog::statetable {cell} {
    set inputs [dict get $cell inputs]
    set table [dict get $cell statetable]
    if {[catch {llength $table} size]} {
        error "statetable is not a list of rows"
    }
    if {$size % 2} {
        error "statetable row [expr {$size / 2 + 1}] ({[lindex $table end]}) has no next value"
    }

    # rows
    set names {}
    foreach {pattern next} $table {
        set name "row [expr {[llength $names] + 1}] ({$pattern} $next)"
        lappend names $name
        if {[catch {llength $pattern} entries]} {
            error "statetable $name is not a list of entries"
        }
        if {$entries != [llength $inputs]} {
            error "statetable $name needs one entry for each of [join $inputs { }]"
        }
        foreach entry $pattern {
            if {$entry ni {0 1 -}} {
                error "statetable $name holds '$entry', which is not 0, 1 or -"
            }
        }
        if {$next ni {1 0 hold}} {
            error "statetable $name has next value '$next', which is not 1, 0 or hold"
        }
    }
    set nexts [lmap {pattern next} $table {set next}]
    if {1 ni $nexts} {
        error "statetable has no set row, one whose next value is 1"
    }
    if {0 ni $nexts} {
        error "statetable has no reset row, one whose next value is 0"
    }

    # vectors
    set result {}
    set count [llength $inputs]
    foreach vector [vectors $count] {
        set first -1
        set index -1
        foreach {pattern next} $table {
            incr index
            set matched 1
            foreach entry $pattern level $vector {
                if {$entry ne "-" && $entry ne $level} {
                    set matched 0
                    break
                }
            }
            if {!$matched} {
                continue
            }
            if {$first < 0} {
                set first $index
                dict set result $vector $next
            } elseif {$next ne [dict get $result $vector]} {
                error "statetable [lindex $names $first] and [lindex $names $index] disagree on {$vector}"
            }
        }
        if {$first < 0} {
            error "no statetable row matches {$vector}"
        }
    }
    return $result
}

proc hebal::verilog::model {name cell {specify {}}} {
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set supplies [dict get $cell supplies]

    # ports
    set lines [list "`timescale 1ns/1ps" "" "module $name ([join [concat $inputs $outputs] {, }]"]
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS" "    , [join $supplies {, }]" "`endif"
    }
    lappend lines ");"
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS" "    inout [join $supplies {, }];" "`endif"
    }

    # function
    if {[dict exists $cell function]} {
        if {[llength $outputs] != [llength [dict get $cell function]] / 2} {
            error "every output needs its function"
        }
        lappend lines ""
        foreach {output function} [dict get $cell function] {
            if {$output ni $outputs} {
                error "function of $output, which is no output"
            }
            if {[llength $inputs]} {
                lappend lines "    assign $output = [expression $function $inputs];"
            } else {
                lappend lines "    assign $output = 1'b[constant $output $function];"
            }
        }
        lappend lines {*}$specify "endmodule" ""
        return [join $lines \n]
    }

    # state
    if {[llength $outputs] != 1} {
        error "a statetable drives one output, and the cell has [llength $outputs]"
    }
    set state state
    if {$state in [concat $inputs $outputs $supplies]} {
        error "a pin is named $state, which the model takes for its state"
    }
    set table [statetable $cell]
    lappend lines "" "    reg $state;" "" "    initial $state = 1'bx;" "" \
        "    always @([join $inputs { or }])" \
        "        case ({[join $inputs {, }]})"
    dict for {vector next} $table {
        set value [dict get [list 1 1'b1 0 1'b0 hold $state] $next]
        lappend lines "            [llength $inputs]'b[join $vector {}]: $state = $value;"
    }

    # An input at x or z matches no vector, so the state goes to x even where
    # every level of that input gives the same next value.
    lappend lines "            default: $state = 1'bx;" "        endcase" "" \
        "    assign [lindex $outputs 0] = $state;" {*}$specify "endmodule" ""
    return [join $lines \n]
}

# The specify block of a cell, with the delays of each input to the output at the specify point
# of the Liberty at the given path.
proc hebal::verilog::specify {name cell path} {
    set point $::hebal::char::specify
    set library [hebal::liberty::load $path]
    set output [lindex [dict get $cell outputs] 0]
    set found {}
    foreach group [hebal::liberty::groups [lindex $library 1] cell] {
        if {[lindex $group 0 0] eq $name} {
            set found [lindex $group 1]
        }
    }
    if {$found eq ""} {
        error "$path holds no cell $name"
    }
    set pins [hebal::liberty::groups $found pin]
    set pin [lsearch -inline -index {0 0} -exact $pins $output]
    if {$pin eq ""} {
        error "$path: $name has no pin $output"
    }

    # A cell without inputs has no delay to give.
    if {![llength [dict get $cell inputs]]} {
        return {}
    }

    set delays {}
    set where {}
    foreach timing [hebal::liberty::groups [lindex $pin 1] timing] {
        set statements [lindex $timing 1]
        set related [hebal::liberty::attribute $statements related_pin]
        set when [expr {[catch {hebal::liberty::attribute $statements when} text] ? "" : $text}]
        foreach edge {rise fall} {
            foreach table [hebal::liberty::groups $statements cell_$edge] {
                set values [hebal::liberty::read_table [lindex $library 1] $table]
                set row [lsearch -exact -real [dict get $values index_1] [dict get $point slew]]
                set column [lsearch -exact -real [dict get $values index_2] [dict get $point load]]
                if {$row < 0 || $column < 0} {
                    error "$path: the cell_$edge table of $related to $output in $name has no entry at\
                        slew [dict get $point slew] ns and load [dict get $point load] fF"
                }
                if {[dict exists $delays $related $edge]} {
                    error "$path: $name has two cell_$edge tables of $related to $output"
                }
                dict set delays $related $edge [lindex [dict get $values values] $row $column]
                dict set delays $related ${edge}_when $when
                set where [list [incr row] [incr column]]
            }
        }
    }

    set lines [list "" "    // delays of [file rootname [file tail $path]] at slew [dict get $point slew] ns\
        (index_1 entry [lindex $where 0]) and load [dict get $point load] fF (index_2 entry [lindex $where 1])" \
        "    specify"]
    foreach input [dict get $cell inputs] {
        foreach edge {rise fall} {
            if {![dict exists $delays $input $edge]} {
                error "$path: $name has no cell_$edge table of $input to $output"
            }
        }
        set conditions {}
        foreach edge {rise fall} {
            set when [dict get $delays $input ${edge}_when]
            lappend conditions "cell_$edge[expr {$when eq "" ? "" : " when $when"}]"
        }
        lappend lines "        // $input to $output: [join $conditions {, }]" \
            [format "        (%s => %s) = (%s, %s);" $input $output \
                [hebal::liberty::number [dict get $delays $input rise]] \
                [hebal::liberty::number [dict get $delays $input fall]]]
    }
    lappend lines "    endspecify"
    return $lines
}

proc hebal::verilog::write {name description target {liberty ""}} {
    set cell [read_cell $description]
    set block {}
    if {$liberty ne "" && [catch {specify $name $cell $liberty} block]} {
        error "$name: $block"
    }
    if {[catch {model $name $cell $block} text]} {
        error "$description: $text"
    }
    set source $description
    if {$liberty ne ""} {
        append source " and $liberty"
    }
    set text "// Generated by char/verilog.tcl from $source.\n$text"
    set channel [open $target.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $target.part $target
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh char/verilog.tcl CELL DESCRIPTION TARGET ?LIBERTY?"
        exit 2
    }
    if {[catch {hebal::verilog::write {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
