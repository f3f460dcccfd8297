namespace eval hebal::ngspice {
    namespace export deck run values figure measure

    # the start-up file that signoff gives sky130 runs
    variable startup {
        set num_threads=1
        set ng_nomodcheck
        set ngbehavior=hsa
        set norefvalue
        set numdgt=10
    }

    # These lines make a log worthless, as they do for signoff. A failed measure is among them, because ngspice goes on
    # with whatever value the name held before.
    variable patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*Undefined parameter}
        {Unable to open input file}
        {^\s*Message: .*(failed to|cannot open|mismatched)}
        {^\s*Too (few|many) parameters for subcircuit}
        {^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!}
        {^Warning from checkvalid}
        {^Warning: (upper|lower) limit}
        {^Warning : IC on non-existent node}
    }

    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# Return the text of a testbench deck with the given cell files included and parameters set after the deck's own, as
# signoff runs it. The deck's title stays the title.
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

# Write a deck and its start-up file into a folder, and return the paths of the deck and its log.
proc hebal::ngspice::prepare {text folder} {
    variable startup
    file mkdir $folder
    set folder [file normalize $folder]
    set path [file join $folder deck.sp]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $startup] \n] {string trim $line}] \n]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    list $path [file join $folder deck.log]
}

proc hebal::ngspice::read_log {log message} {
    if {![file exists $log]} {
        return -code error "ngspice did not run: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return $output
}

proc hebal::ngspice::failure {path output message} {
    set found [problems $output]
    if {[llength $found] == 0} {
        set found [list $message]
    }
    return "ngspice failed on $path: [lindex $found 0]"
}

# Run a deck in batch mode in its own folder, one thread, and return the log. A non-zero exit is an error that quotes
# the log's first problem.
proc hebal::ngspice::run {text folder} {
    lindex [run_all [list [list $text $folder]] 1] 0
}

# Run decks in parallel, each as run does, with at most the given number at once. jobs is a list of {text folder}.
# Returns the logs in the order of the jobs. Every run is waited for before the first failure is raised, so that no
# ngspice is left running behind an error.
proc hebal::ngspice::run_all {jobs workers} {
    variable pool
    if {$workers < 1} {
        return -code error "run_all: $workers workers"
    }
    set paths {}
    set indices {}
    foreach job $jobs {
        lassign $job text folder
        lappend indices [llength $paths]
        lappend paths [prepare $text $folder]
    }

    set pool [dict create waiting $indices running 0 status {}]
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[llength [dict get $pool waiting]] && [dict get $pool running] < $workers} {
            set index [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            lassign [lindex $paths $index] path log

            # Line buffering keeps a message on stderr from landing in the middle of a printed number.
            set command {env SPICE_USERINIT_DIR="$1" stdbuf -oL ngspice -b "$2" >"$3" 2>&1; echo "exit $?"}
            set channel [open |[list sh -c $command sh [file dirname $path] $path $log] r]
            fileevent $channel readable [list hebal::ngspice::finished $channel $index]
            dict incr pool running
        }
        vwait hebal::ngspice::pool
    }

    set logs {}
    set failures {}
    foreach pair $paths index $indices {
        lassign $pair path log
        set exit [dict get $pool status $index]
        set output [read_log $log "exit status $exit"]
        if {$exit ne "0"} {
            lappend failures [failure $path $output "exit status $exit"]
        }
        lappend logs $output
    }
    if {[llength $failures]} {
        return -code error [lindex $failures 0]
    }
    return $logs
}

proc hebal::ngspice::finished {channel index} {
    variable pool
    set line [gets $channel]
    if {![eof $channel] && $line eq ""} {
        return
    }
    catch {close $channel}
    set exit [expr {[regexp {^exit (\d+)$} $line -> code] ? $code : "unknown"}]
    dict set pool status $index $exit
    dict incr pool running -1
}

proc hebal::ngspice::problems {output} {
    variable patterns
    set found {}
    foreach line [split $output \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Return a dict of every name that the log prints as "name = number", each with the list of its values. Any problem in
# the log, a log that ran no analysis, or a printed value that is not a number is an error.
proc hebal::ngspice::values {output} {
    variable number
    set found [problems $output]
    if {[llength $found]} {
        return -code error "ngspice: [lindex $found 0]"
    }
    if {![regexp -line {^Doing analysis at TEMP} $output]} {
        return -code error "the deck ran no analysis"
    }

    set values {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            return -code error "$name is printed as '$value', not as a number"
        }
        dict lappend values [string tolower $name] [expr {double($value)}]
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

proc hebal::ngspice::measure {path folder {cells {}} {parameters {}}} {
    values [run [deck $path $cells $parameters] $folder]
}
