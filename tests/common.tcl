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

# a list of the Makefile, such as CELLS or LOGIC_CELLS, with the lists that it names expanded
set makefile [file join [file dirname [file dirname [file normalize [info script]]]] Makefile]
proc makefile_list {name} {
    set channel [open $::makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name := (.*)\$" $text -> values] || ![llength $values]} {
        error "the Makefile gives no $name"
    }
    concat {*}[lmap value $values {
        expr {[regexp {^\$\((\w+)\)$} $value -> inner] ? [makefile_list $inner] : $value}
    }]
}

# A tree that paints one cell from the CDL text given, beside TAP, for
# signoff's drc and lvs checks. CELL in the configuration becomes the cell.
proc drawn_tree {tree cell folder cdl} {
    file delete -force $tree
    file mkdir [file join $tree cells] [file join $tree signoff] [file join $tree schematic]
    file copy [file join $::root Makefile] [file join $::root lef] $tree
    foreach path [glob -directory [file join $::root cells] *.tcl *.py] {
        file copy $path [file join $tree cells]
    }
    file copy [file join $::root cells TAP] [file join $tree cells]
    file copy $folder [file join $tree cells $cell]
    set channel [open [file join $tree cells $cell $cell.cdl] w]
    puts -nonewline $channel $cdl
    close $channel
    set channel [open [file join $::root tests cases paint drawn.toml] r]
    set text [string map [list CELL $cell] [read $channel]]
    close $channel
    set channel [open [file join $tree signoff drawn.toml] w]
    puts -nonewline $channel $text
    close $channel
    return $tree
}

# The shell script that paints a drawn tree and runs signoff's drc and lvs
# checks on it.
proc drawn_script {cell} {
    join [list \
        "make --no-print-directory paint lef CELL=$cell" \
        "make --no-print-directory paint lef CELL=TAP" \
        "cp cells/$cell/$cell.cdl cells/TAP/TAP.cdl schematic/" \
        "signoff run signoff/drawn.toml --only drc,lvs"] " && "
}

# Whether signoff passed both checks and ended in PARTIAL, from its output,
# or the lines that say otherwise.
proc drawn_verdict {status output} {
    set lines [split [string trim $output] \n]
    if {$status == 0 && [lsearch -regexp $lines {^PASS\s+drc\s}] >= 0 && [lsearch -regexp $lines {^PASS\s+lvs\s}] >= 0
            && [string match "SIGNOFF PARTIAL*" [lindex $lines end]]} {
        return clean
    }
    join [lsearch -all -inline -regexp $lines {^(FAIL|ERROR)|^\s+fail|^paint:|SIGNOFF}] \n
}
