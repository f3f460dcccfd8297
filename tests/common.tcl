# A scratch folder outside the repository, so that tcltest finds no files
# left behind in the working folder.
proc scratch_folder {name} {
    set top [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    file join $top hebal-$name-[pid]
}
