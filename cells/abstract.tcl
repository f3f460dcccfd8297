proc fail {message} {
    puts stderr "abstract: $message"
    exit 1
}

if {[catch {
    set cell $::env(HEBAL_CELL)
    drc off
    units internal
    addpath $::env(HEBAL_MAG)
    load $cell -silent
    select top cell
    lef write [file join $::env(HEBAL_OUT) $cell.lef]
} message]} {
    fail "$::env(HEBAL_CELL): $message"
}
exit 0
