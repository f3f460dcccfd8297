proc fail {message} {
    puts stderr "paint: $message"
    exit 1
}

# The layout goes to a new folder, which the Makefile moves into build/ only
# after this script has finished.
if {![info exists ::env(HEBAL_CELL)] || ![info exists ::env(HEBAL_OUT)]} {
    fail "HEBAL_CELL and HEBAL_OUT must be set"
}
set cell $::env(HEBAL_CELL)
set out $::env(HEBAL_OUT)

if {[catch {
    source cells/cdl.tcl
    source cells/template.tcl
    drc off
    source cells/$cell/$cell.tcl
    hebal::template::finish $cell $out
} message]} {
    fail "$cell: $message"
}
exit 0
