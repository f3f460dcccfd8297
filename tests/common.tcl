# A scratch folder outside the repository, so that tcltest finds no files
# left behind in the working folder.
proc scratch_folder {name} {
    set top [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    file join $top hebal-$name-[pid]
}

# A header as signoff writes it: the lines of one corner's section of the
# kit's combined library, with absolute include paths, then .temp and vdd.
# ngspice takes about 20 s longer to read the same models through .lib.
proc kit_header {path corner temp vdd} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open $library r]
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

# the views of a cell under a tree's build/, as folder/file
proc built {tree {cell INV_1}} {
    lsort [lmap path [glob -nocomplain -directory [file join $tree build] */$cell.*] {
        string cat [file tail [file dirname $path]] / [file tail $path]
    }]
}
