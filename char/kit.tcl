namespace eval hebal::kit {}

# A header as signoff writes it: the lines of one corner's section of the kit's combined library, with absolute
# include paths, then .temp and vdd. ngspice takes about 20 s longer to read the same models through .lib.
proc hebal::kit::header {path corner temp vdd} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {[catch {open $library r} channel]} {
        error "no model library at $library"
    }
    set text [read $channel]
    close $channel
    if {![regexp -lineanchor "^\\.lib $corner\\s*\$\n(.*?)^\\.endl $corner\\s*\$" $text -> section]} {
        error "$library has no section $corner"
    }
    set folder [file dirname $library]
    set lines [list "* $corner"]
    foreach line [split $section \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[regexp {^\.param\s} $line]} {
            lappend lines $line
        }
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the schematic of a cell with the kit's device names, as signoff writes it
proc hebal::kit::netlist {cdl path} {
    if {[catch {open $cdl r} channel]} {
        error "no schematic at $cdl"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^M(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)$} $line -> name nodes type w l]} {
            set line "XM$name $nodes sky130_fd_pr__$type w=$w l=$l"
        }
        lappend lines $line
    }
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
