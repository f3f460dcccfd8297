# A scratch folder outside the repository, so that tcltest finds no files
# left behind in the working folder.
proc scratch_folder {name} {
    set top [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    file join $top hebal-$name-[pid]
}

# the kit's header and schematic netlist as signoff writes them
source [file join [file dirname [file dirname [file normalize [info script]]]] char kit.tcl]
interp alias {} kit_header {} hebal::kit::header

# the views of a cell under a tree's build/, as folder/file
proc built {tree {cell INV_1}} {
    lsort [lmap path [glob -nocomplain -directory [file join $tree build] */$cell.*] {
        string cat [file tail [file dirname $path]] / [file tail $path]
    }]
}

# a list of the Makefile, such as CELLS or LOGIC_CELLS
set makefile [file join [file dirname [file dirname [file normalize [info script]]]] Makefile]
proc makefile_list {name} {
    set channel [open $::makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name := (.*)\$" $text -> values] || ![llength $values]} {
        error "the Makefile gives no $name"
    }
    return $values
}
