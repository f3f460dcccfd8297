set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set broken {}

# Each file runs in a tclsh of its own. A file that stops before tcltest
# prints its totals counts as broken, since its cases never ran.
foreach file [lsort [glob -nocomplain -directory $here $pattern]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output -> total passed skipped failed]} {
        lappend broken $name
        continue
    }
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
        dict incr totals $key $value
    }
}

if {[llength $broken]} {
    puts "broken test files: [join $broken {, }]"
}
# A skipped case never ran, so it counts against the run.
if {[dict get $totals Skipped]} {
    puts "skipped cases: [dict get $totals Skipped]"
}
puts "unit: [dict get $totals Passed] passed, [dict get $totals Failed] failed"
exit [expr {[dict get $totals Failed] > 0 || [dict get $totals Skipped] > 0 || [llength $broken] > 0
    || [dict get $totals Total] == 0}]
