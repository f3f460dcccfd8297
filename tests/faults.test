package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases faults]

# A patch that lands only with an offset or fuzz has drifted from the file
# that it plants its bug in, and may land on the wrong lines after the next edit.
proc applies_exactly {patch tree} {
    if {![file readable $patch]} {
        error "no patch at $patch"
    }
    if {[catch {exec patch -p1 --dry-run --force --fuzz=0 -d $tree -i $patch 2>@1} output]} {
        error "[file tail $patch] does not apply: $output"
    }
    if {[regexp -line {^Hunk .*(offset|fuzz).*$} $output line]} {
        error "[file tail $patch] applies only loosely: $line"
    }
    return applied
}

proc fault_patches {} {
    set channel [open [file join $::root signoff hebal.toml] r]
    set text [read $channel]
    close $channel
    lsort -unique [lmap {match path} [regexp -all -inline -line {^patch = "([^"]+)"$} $text] {set path}]
}

# patches of the configuration
test faults-listed {every fault of the configuration names a patch under tests/faults} -body {
    set patches [fault_patches]
    list [expr {[llength $patches] > 0}] [lsearch -all -inline -not -glob $patches tests/faults/*.patch]
} -result {1 {}}

foreach path [fault_patches] {
    test faults-exact-[file rootname [file tail $path]] "$path applies without offset or fuzz" -body {
        applies_exactly [file join $root $path] $root
    } -result applied

    test faults-marked-[file rootname [file tail $path]] "$path says in its first line that it is a deliberate test bug" -body {
        set channel [open [file join $root $path] r]
        set first [gets $channel]
        close $channel
        string match -nocase "deliberate test bug*" $first
    } -result 1
}

# the check itself
test faults-check-offset {a patch whose lines moved applies only with an offset, and is refused} -body {
    applies_exactly [file join $cases moved.patch] $root
} -returnCodes error -match glob -result {moved.patch applies only loosely: Hunk #1 succeeded at * (offset * lines).}

test faults-check-fuzz {a patch whose context changed applies only with fuzz, and is refused} -body {
    applies_exactly [file join $cases fuzzy.patch] $root
} -returnCodes error -match glob -result {fuzzy.patch does not apply: *}

test faults-check-missing {a missing patch is refused} -body {
    applies_exactly [file join $cases nopatch.patch] $root
} -returnCodes error -match glob -result {no patch at *nopatch.patch}

cleanupTests
