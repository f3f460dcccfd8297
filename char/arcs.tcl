source [file join [file dirname [info script]] verilog.tcl]

namespace eval hebal::arcs {}

interp alias {} hebal::arcs::vectors {} hebal::verilog::vectors

# The value of a Liberty expression for one vector. An exclusive or is refused, because its
# precedence differs between Liberty readers.
proc hebal::arcs::evaluate {text pins vector} {
    if {[string trim $text] eq "1"} {
        return 1
    }
    if {[string first ^ $text] >= 0} {
        error "'$text' holds an exclusive or"
    }
    set words [hebal::verilog::expression $text $pins]
    set probe {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $words] {
        if {[regexp {^[A-Za-z_]} $token]} {
            lappend probe [lindex $vector [lsearch -exact $pins $token]]
        } else {
            lappend probe [string map {~ !} $token]
        }
    }
    expr [join $probe " "]
}

# The next value of the output for every input vector: 0, 1 or hold.
proc hebal::arcs::table {cell} {
    set inputs [dict get $cell inputs]
    if {[dict exists $cell statetable]} {
        return [hebal::verilog::statetable $cell]
    }
    set function [dict get $cell function]
    if {[llength $function] != 2} {
        error "a cell with arcs drives one output, and the function names [expr {[llength $function] / 2}]"
    }
    lassign $function output text
    set outputs [dict get $cell outputs]
    if {[llength $outputs] != 1 || [lindex $outputs 0] ne $output} {
        error "the function drives $output, and the cell's outputs are {$outputs}"
    }
    if {![llength $inputs]} {
        return [dict create {} [hebal::verilog::constant $output $text]]
    }
    set result {}
    foreach vector [vectors [llength $inputs]] {
        dict set result $vector [evaluate $text $inputs $vector]
    }
    return $result
}

# The arcs that the function or statetable gives, as a dict from each input to its sense and
# the side states of each output edge (rise, fall) and of each input edge that leaves the
# output held (hold_rise, hold_fall). A side state is the list of the other inputs' levels.
proc hebal::arcs::derive {cell} {
    set inputs [dict get $cell inputs]
    set table [table $cell]
    set state [dict exists $cell statetable]
    set result {}
    foreach pin $inputs {
        set index [lsearch -exact $inputs $pin]
        set others [lreplace $inputs $index $index]
        set senses {}
        set entry [dict create rise {} fall {} hold_rise {} hold_fall {}]
        foreach side [vectors [llength $others]] {
            set low [dict get $table [linsert $side $index 0]]
            set high [dict get $table [linsert $side $index 1]]

            # output edges
            if {$high eq "1" && $low in {0 hold}} {
                dict lappend entry rise $side
                lappend senses positive_unate
            }
            if {$low eq "0" && $high in {1 hold}} {
                dict lappend entry fall $side
                lappend senses positive_unate
            }
            if {$high eq "0" && $low in {1 hold}} {
                dict lappend entry fall $side
                lappend senses negative_unate
            }
            if {$low eq "1" && $high in {0 hold}} {
                dict lappend entry rise $side
                lappend senses negative_unate
            }

            # held output
            if {$state} {
                if {$high eq "hold"} {
                    dict lappend entry hold_rise $side
                }
                if {$low eq "hold"} {
                    dict lappend entry hold_fall $side
                }
            } elseif {$low eq $high} {
                dict lappend entry hold_rise $side
                dict lappend entry hold_fall $side
            }
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] == 0} {
            error "input $pin moves the output in no side state"
        }
        if {[llength $senses] > 1} {
            error "input $pin is not unate: it moves the output both ways"
        }
        dict set entry sense [lindex $senses 0]
        dict set result $pin $entry
    }
    return $result
}

# The arcs that the cell description declares, checked against those of its function or
# statetable. Each input names the condition of each output edge, and the condition must allow
# exactly the side states in which that edge of the input moves the output.
proc hebal::arcs::declared {cell} {
    if {![dict exists $cell arcs]} {
        error "the cell description declares no arcs"
    }
    set inputs [dict get $cell inputs]
    set arcs [dict get $cell arcs]
    if {[catch {dict size $arcs}]} {
        error "arcs is not a list of inputs and their conditions"
    }
    set derived [derive $cell]
    foreach pin [dict keys $arcs] {
        if {$pin ni $inputs} {
            error "arcs name $pin, which is no input"
        }
    }
    set result {}
    foreach pin $inputs {
        if {![dict exists $arcs $pin]} {
            error "input $pin has no declared arc"
        }
        set conditions [dict get $arcs $pin]
        if {[catch {dict size $conditions}] || [lsort [dict keys $conditions]] ne {fall rise}} {
            error "the arc of $pin needs a condition for rise and for fall"
        }
        set index [lsearch -exact $inputs $pin]
        set others [lreplace $inputs $index $index]
        set entry [dict get $derived $pin]
        foreach edge {rise fall} {
            set when [dict get $conditions $edge]
            set allowed {}
            foreach side [vectors [llength $others]] {
                if {[catch {evaluate $when $others $side} value]} {
                    error "the $edge condition of $pin: $value"
                }
                if {$value} {
                    lappend allowed $side
                }
            }
            set needed [dict get $entry $edge]
            if {$allowed ne $needed} {
                error "the $edge condition '$when' of $pin allows side states\
                    {[join [lmap side $allowed {join $side {}}] { }]} of [join $others {}],\
                    and the cell's logic moves the output at {[join [lmap side $needed {join $side {}}] { }]}"
            }
            dict set entry when_$edge [expr {[string trim $when] eq "1" ? "" : [string trim $when]}]
        }
        dict set result $pin $entry
    }
    return $result
}
