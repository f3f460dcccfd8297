namespace eval hebal::kit {}

# The lines of one corner's section of a model library, with absolute include paths. A section with a line other
# than .param or .include, with no .endl or with no include fails.
proc hebal::kit::section {path corner} {
    if {[catch {open $path r} channel]} {
        error "no model library at $path"
    }
    set text [read $channel]
    close $channel

    set folder [file dirname $path]
    set lines {}
    set state before
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$state eq "before"} {
            if {[string equal -nocase $line ".lib $corner"]} {
                set state inside
            }
            continue
        }
        if {[string equal -nocase $line ".endl $corner"]} {
            set state after
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            lappend lines ".include \"[file join $folder $file]\""
        } elseif {[regexp -nocase {^\.param\s+\S} $line]} {
            lappend lines $line
        } else {
            error "$path, section $corner: '$line' is neither .param nor .include"
        }
    }
    if {$state eq "before"} {
        error "$path has no section $corner"
    }
    if {$state eq "inside"} {
        error "$path: the section $corner has no .endl"
    }
    if {[lsearch -glob $lines .include*] < 0} {
        error "$path, section $corner, includes no file"
    }
    return $lines
}

# A header as signoff writes it: one corner's section of the kit's combined library, then .temp and vdd. ngspice takes
# about 20 s longer to read the same models through .lib.
proc hebal::kit::header {path corner temp vdd} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $corner" {*}[section $library $corner] ".temp $temp" ".param vdd=$vdd"]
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
