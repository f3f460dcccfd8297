proc fail {message} {
    puts stderr "gds: $message"
    exit 1
}

foreach name {HEBAL_TECH_LEF HEBAL_DEF HEBAL_CELLS HEBAL_GDS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# The cells are read as read-only GDS, so that the block's GDS holds each
# cell's layout as painted, byte for byte.
if {[catch {
    drc off
    gds readonly true
    gds rescale false
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $::env(HEBAL_CELLS) *.gds]] {
        gds read $path
        lappend cells [file rootname [file tail $path]]
    }
    lef read $::env(HEBAL_TECH_LEF)
    def read $::env(HEBAL_DEF)
    set design [file rootname [file tail $::env(HEBAL_DEF)]]
    load $design
    foreach child [cellname list children $design] {
        if {$child ni $cells} {
            error "the DEF places $child, which has no GDS in $::env(HEBAL_CELLS)"
        }
    }
    select top cell
    gds write $::env(HEBAL_GDS)
} message]} {
    fail $message
}
exit 0
