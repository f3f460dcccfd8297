namespace eval hebal::ngspice {
    namespace export deck run run_all reread measure check windows values figure

    # One thread a run is the project's rule, so that parallel runs share the cores one each. The kit's models need
    # HSPICE compatibility: without it a multi-finger device takes the model bin of its total width, and a 0.84 um
    # nfet_01v8 of two fingers draws 40 % less current than two 0.42 um devices. Some bins of the kit's models fail
    # the BSIM parameter check, which stops the analysis (pfet_01v8_hvt at 0.42 by 0.5 um, ss, -40 C), so the check
    # is turned off as the kit's own start-up file does.
    variable startup {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }

    # messages of a failed run
    # A failed measure, an expression on a missing vector and a misspelled control command leave the exit status
    # at 0, so the messages are matched whatever the status.
    variable messages {
        {(?i)^\s*error\y(?!\s*=)}
        {can't find model}
        {^\s*Undefined parameter}
        {Timestep too small}
        {^\s*Too (few|many) parameters for subcircuit}
        {no such command available}
    }

    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

    # scale factors of a SPICE number, meg before m
    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Return the text of a testbench deck with the given cell files included after its title and the given parameters
# set after its own, which they override because ngspice keeps the last definition of a parameter.
proc hebal::ngspice::deck {path {cells {}} {parameters {}}} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend body $line
        }
    }

    set text [list [lindex $lines 0]]
    foreach cell $cells {
        lappend text ".include \"[file normalize $cell]\""
    }
    lappend text {*}$body
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text .end
    return [join $text \n]\n
}

# Write a deck and its start-up file into a folder, and return the paths of the deck, its log and its exit status.
# ngspice 45 reads the .spiceinit beside the deck before the one in the working folder or in HOME.
proc hebal::ngspice::prepare {text folder} {
    variable startup
    file mkdir $folder
    set folder [file normalize $folder]
    file delete [file join $folder deck.log] [file join $folder deck.status]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $startup] \n] {string trim $line}] \n]
    close $channel
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    list $path [file join $folder deck.log] [file join $folder deck.status]
}

# Return the problems of a run, first the messages of a failed run, then a non-zero exit status, then each asked
# figure that is not printed once as a number. An empty list is a good run. status is the exit status of ngspice.
proc hebal::ngspice::check {output status figures} {
    variable messages
    variable number
    set found {}
    foreach line [split $output \n] {
        foreach pattern $messages {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    if {$status ne "0"} {
        lappend found "exit status $status"
    }

    if {[llength $figures] == 0} {
        lappend found "the caller asks for no figure"
    }
    set printed [printed $output]
    foreach name $figures {
        set values {}
        if {[dict exists $printed [string tolower $name]]} {
            set values [dict get $printed [string tolower $name]]
        }
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            lappend found "'$name' is not a figure name"
        } elseif {[llength $values] == 0} {
            lappend found "the log prints no $name"
        } elseif {[llength $values] > 1} {
            lappend found "the log prints $name [llength $values] times"
        } elseif {![regexp "^$number\$" [lindex $values 0]]} {
            lappend found "$name is printed as '[lindex $values 0]', not as a number"
        }
    }
    return $found
}

proc hebal::ngspice::read_file {path what} {
    if {![file exists $path]} {
        return -code error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Judge a finished run from its folder and return its log, or raise the first problem with the name of the deck.
proc hebal::ngspice::judge {folder figures name} {
    set log [file join $folder deck.log]
    set output [read_file $log "ngspice log"]
    set status [string trim [read_file [file join $folder deck.status] "exit status of ngspice"]]
    set found [check $output $status $figures]
    if {[llength $found]} {
        return -code error "ngspice failed on $name: [lindex $found 0] (log $log)"
    }
    return $output
}

# measure windows

# Return the statements of a deck after its title, each as {control line}, where control is 1 inside .control.
# Continuation lines are joined, and comments, blank lines and subcircuit definitions are left out.
proc hebal::ngspice::statements {text} {
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set statements {}
    set control 0
    set depth 0
    foreach line $lines {
        switch -- [string tolower [lindex [split $line] 0]] {
            .control {
                set control 1
            }
            .endc {
                set control 0
            }
            .subckt {
                incr depth
            }
            .ends {
                incr depth -1
            }
            .end {
                break
            }
            default {
                if {$depth == 0} {
                    lappend statements [list $control $line]
                }
            }
        }
    }
    return $statements
}

# Return the parameters of .param lines as a dict of lower-case names and their values as written, the last
# definition of a name winning as in ngspice. A name on a line that does not parse gets an empty value.
proc hebal::ngspice::parameters {statements} {
    set parameters {}
    foreach statement $statements {
        lassign $statement control line
        if {$control || ![regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        set found {}
        while {[regexp {^([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)\s*(.*)$} $rest -> name value rest]} {
            dict set found [string tolower $name] $value
        }
        if {$rest ne ""} {
            foreach {- name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} $line] {
                dict set found [string tolower $name] ""
            }
        }
        set parameters [dict merge $parameters $found]
    }
    return $parameters
}

proc hebal::ngspice::scaled {text} {
    variable scales
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)$} $text -> mantissa letters]} {
        return -code error "$text is not a number"
    }
    set value [scan $mantissa %g]
    set letters [string tolower $letters]
    if {$letters eq ""} {
        return $value
    }

    # ngspice 45 reads mil two ways
    if {[string match mil* $letters]} {
        return -code error "the scale of $text is ambiguous"
    }
    foreach {prefix factor} $scales {
        if {[string match $prefix* $letters]} {
            return [expr {$value * $factor}]
        }
    }
    return -code error "$text has no scale factor that the runner knows"
}

proc hebal::ngspice::parameter {name parameters seen} {
    set key [string tolower $name]
    if {$key in $seen} {
        return -code error "parameter $name refers to itself"
    }
    if {![dict exists $parameters $key]} {
        return -code error "no parameter $name"
    }
    set value [dict get $parameters $key]
    if {$value eq ""} {
        return -code error "the .param line of $name does not parse"
    }
    regexp {^\{(.*)\}$} $value -> value
    regexp {^'(.*)'$} $value -> value
    expression $value $parameters [linsert $seen end $key]
}

# An expression takes numbers, parameters, + - * / and parentheses, and nothing else.
proc hebal::ngspice::expression {text parameters seen} {
    set formula {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*)(.*)$} $rest -> token rest]} {
            append formula [scaled $token] " "
        } elseif {[regexp {^([A-Za-z_]\w*)\s*(\(?)(.*)$} $rest -> token call rest]} {
            if {$call ne ""} {
                return -code error "the runner evaluates no function, such as $token in '$text'"
            }
            append formula [parameter $token $parameters $seen] " "
        } elseif {[regexp {^([-+*/()])(.*)$} $rest -> token rest]} {
            append formula $token " "
        } else {
            return -code error "cannot read '$rest' in '$text'"
        }
        set rest [string trimleft $rest]
    }
    if {[catch {expr $formula} value] || ![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        return -code error "'$text' has no finite value"
    }
    return $value
}

# A control command takes a plain number. A netlist line takes a number, a parameter, or an expression in braces or
# quotes.
proc hebal::ngspice::evaluate {value control parameters} {
    if {[regexp {^[-+]?\.?\d} $value]} {
        return [scaled $value]
    }
    if {$control} {
        return -code error "a control command takes a number"
    }
    if {[regexp {^\{(.*)\}$} $value -> inner] || [regexp {^'(.*)'$} $value -> inner]} {
        return [expression $inner $parameters {}]
    }
    if {[regexp {^[A-Za-z_]\w*$} $value]} {
        return [parameter $value $parameters {}]
    }
    return -code error "it is neither a number, a parameter nor an expression"
}

# Return the problems of the transient measures of a deck, each naming its measure. A measure in .control reads
# the last tran command before it, and a netlist measure needs the deck to hold exactly one transient analysis in
# all. Every time that a measure names must lie inside the analysis that it reads, and a time equal to its stop
# time within one part in 10^9 is inside. A time or stop time that cannot be evaluated is a problem too.
proc hebal::ngspice::windows {text} {
    set statements [statements $text]
    set parameters [parameters $statements]
    set analyses {}
    set measures {}
    set latest {}
    foreach statement $statements {
        lassign $statement control line

        # .tran and .meas belong to the netlist, tran and meas to .control
        if {![regexp {^(\.?)([A-Za-z]+)\s+(.*)$} $line -> dot command rest] || ($dot eq ".") == $control} {
            continue
        }
        set command [string tolower $command]
        if {$command eq "tran"} {
            set analysis [list $control [lindex [regexp -all -inline {\{[^{}]*\}|'[^']*'|\S+} $rest] 1]]
            lappend analyses $analysis
            if {$control} {
                set latest $analysis
            }
        } elseif {$command in {meas measure} && [regexp -nocase {^tran\s+(\S+)(.*)$} $rest -> name rest]} {
            lappend measures [list $control $name $rest $latest]
        }
    }

    set problems {}
    foreach measure $measures {
        lassign $measure control name rest analysis
        if {$control} {
            if {![llength $analysis]} {
                lappend problems "measure $name: no transient analysis comes before it in .control"
                continue
            }
        } elseif {[llength $analyses] == 0} {
            lappend problems "measure $name: the deck has no transient analysis"
            continue
        } elseif {[llength $analyses] > 1} {
            lappend problems "measure $name: the deck has [llength $analyses] transient analyses, not one"
            continue
        } else {
            set analysis [lindex $analyses 0]
        }
        lassign $analysis analysis_control stop_text
        if {[catch {evaluate $stop_text $analysis_control $parameters} stop]} {
            lappend problems \
                "measure $name: cannot evaluate the stop time '$stop_text' of the transient analysis: $stop"
            continue
        }
        set times [regexp -all -inline -nocase {\m(from|to|at|td)\s*=\s*(\{[^{}]*\}|'[^']*'|\S*)} $rest]
        foreach {- keyword value} $times {
            if {[catch {evaluate $value $control $parameters} time]} {
                lappend problems "measure $name: cannot evaluate $keyword=$value: $time"
            } elseif {$time > $stop + 1e-9 * abs($stop)} {
                lappend problems [format "measure %s: %s=%s (%.10g s) is past the stop time %s (%.10g s)\
                    of the transient analysis" $name $keyword $value $time $stop_text $stop]
            }
        }
    }
    return $problems
}

# Run a deck in batch mode in its own folder and return the log. A run with a problem is an error naming the deck.
proc hebal::ngspice::run {text folder figures {name ""}} {
    lindex [run_all [list [list $text $folder $figures $name]] 1] 0
}

# Run decks in parallel, each in its own folder, with at most the given number at once. jobs is a list of
# {text folder figures ?name?}, where figures are the names that the deck must print and name is what a failure
# calls the deck, its path in the folder if empty. Returns the logs in the order of the jobs. A deck whose measure
# windows have a problem is refused before any deck runs. Every run is waited for before the first failure is raised,
# so that no ngspice is left running behind an error.
proc hebal::ngspice::run_all {jobs workers} {
    variable pool
    if {$workers < 1} {
        return -code error "run_all: $workers workers"
    }
    set runs {}
    foreach job $jobs {
        lassign $job text folder figures name
        lassign [prepare $text $folder] path log status
        if {$name eq ""} {
            set name $path
        }
        set problems [windows $text]
        if {[llength $problems]} {
            return -code error "ngspice not run on $name: [lindex $problems 0]"
        }
        lappend runs [list $path $log $status $figures $name]
    }

    set waiting {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        lappend waiting $index
    }
    set pool [dict create waiting $waiting running 0]
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[llength [dict get $pool waiting]] && [dict get $pool running] < $workers} {
            set index [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            lassign [lindex $runs $index] path log status

            # Line buffering keeps a message on stderr from landing in the middle of a printed number.
            set command {stdbuf -oL ngspice -b "$1" >"$2" 2>&1; echo $? >"$3"; echo done}
            set channel [open |[list sh -c $command sh $path $log $status] r]
            fileevent $channel readable [list hebal::ngspice::finished $channel]
            dict incr pool running
        }
        vwait hebal::ngspice::pool
    }

    set logs {}
    set failures {}
    foreach run $runs {
        lassign $run path log status figures name
        if {[catch {judge [file dirname $path] $figures $name} output]} {
            lappend failures $output
            set output ""
        }
        lappend logs $output
    }
    if {[llength $failures]} {
        return -code error [lindex $failures 0]
    }
    return $logs
}

proc hebal::ngspice::finished {channel} {
    variable pool
    set line [gets $channel]
    if {![eof $channel] && $line eq ""} {
        return
    }
    catch {close $channel}
    dict incr pool running -1
}

# Judge the log of an earlier run in a folder again, as run_all judged it, and return it.
proc hebal::ngspice::reread {folder figures {name ""}} {
    set folder [file normalize $folder]
    if {$name eq ""} {
        set name [file join $folder deck.sp]
    }
    judge $folder $figures $name
}

# Return a dict of every name that a log prints as "name = value", in lower case, each with the list of its values
# as printed.
proc hebal::ngspice::printed {output} {
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend printed [string tolower $name] $value
        }
    }
    return $printed
}

# Return a dict of every name that a log prints, each with the list of its values as numbers. A printed value that
# is not a number is an error.
proc hebal::ngspice::values {output} {
    variable number
    set values {}
    dict for {name printed} [printed $output] {
        foreach value $printed {
            if {![regexp "^$number\$" $value]} {
                return -code error "$name is printed as '$value', not as a number"
            }
            dict lappend values $name [expr {double($value)}]
        }
    }
    return $values
}

# Return the one value printed under a name.
proc hebal::ngspice::figure {values name} {
    if {![dict exists $values $name]} {
        return -code error "the log prints no $name"
    }
    set printed [dict get $values $name]
    if {[llength $printed] != 1} {
        return -code error "the log prints $name [llength $printed] times"
    }
    return [lindex $printed 0]
}

# Run a testbench deck with cells and parameters, and return its values. A failure names the testbench.
proc hebal::ngspice::measure {path folder figures {cells {}} {parameters {}}} {
    values [run [deck $path $cells $parameters] $folder $figures [file normalize $path]]
}

# CPU seconds of this process and of the children that it has waited for
proc hebal::ngspice::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [string range $text [string last ")" $text]+2 end]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4 || [lsearch -not -regexp $ticks {^\d+$}] >= 0} {
        return -code error "/proc/self/stat gives no CPU times"
    }
    if {[catch {exec getconf CLK_TCK} rate] || ![string is integer -strict $rate] || $rate <= 0} {
        return -code error "getconf gives no clock rate"
    }
    expr {double([tcl::mathop::+ {*}$ticks]) / $rate}
}

proc hebal::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return -code error "nproc gives no number of cores"
    }
    return $count
}
