source [file join [file dirname [info script]] checks.tcl]
namespace import hebal::block::um

set design slice4
set out [hebal::block::setting HEBAL_OUT]
set lefs [hebal::block::lef_files [hebal::block::setting HEBAL_TECH_LEF] [hebal::block::setting HEBAL_LEF]]
set liberty [hebal::block::require_files [list [hebal::block::setting HEBAL_LIBERTY]]]
set netlist [hebal::block::require_files [list [hebal::block::setting HEBAL_NETLIST]]]
set report [hebal::block::setting HEBAL_REPORT]

# template, in nanometres
set site_width 480
set row_height 3330
set met1_offset 185
set met1_pitch 370
set met2_offset 240
set met2_pitch 480

set utilisation 0.5
set margin_sites 6
set margin_rows 1

# read
foreach path $lefs {
    read_lef $path
}
read_liberty $liberty
read_verilog $netlist
link_design $design
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
if {$dbu != 1000} {
    error "the flow counts in nanometres, and the technology LEF gives $dbu database units a micron"
}

# floorplan
set cell_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set core_area [expr {$cell_area / $utilisation}]
set rows [expr {max(2, int(ceil(sqrt($core_area) / $row_height)))}]
set core_width [expr {int(ceil($core_area / ($rows * $row_height) / $site_width)) * $site_width}]
set core_height [expr {$rows * $row_height}]
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]
initialize_floorplan -site hebal_site \
    -die_area [list 0 0 [um $die_width] [um $die_height]] \
    -core_area [list [um $core_x] [um $core_y] [um [expr {$core_x + $core_width}]] [um [expr {$core_y + $core_height}]]]

# tracks
set x_offset [um [expr {($core_x + $met2_offset) % $met2_pitch}]]
set y_offset [um [expr {($core_y + $met1_offset) % $met1_pitch}]]
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset $x_offset -x_pitch [um $met2_pitch] -y_offset $y_offset -y_pitch [um $met1_pitch]
}
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2

# taps
set tap_distance [hebal::block::tap_distance $core_width]
tapcell -tapcell_master TAP -distance [um $tap_distance]

set row_boxes [lmap row [$block getRows] {
    set box [$row getBBox]
    list [$box xMin] [$box yMin] [$box xMax] [$box yMax]
}]
set tap_boxes {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "TAP"} {
        set box [$inst getBBox]
        lappend tap_boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
}
set problems [hebal::block::band_problems $row_boxes $tap_boxes]
if {[llength $problems]} {
    error "taps: [join $problems {; }]"
}

# power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width [um $site_width] -followpins
add_pdn_stripe -grid core -layer met4 -width 0.96 -pitch 18.40 -offset 4.60
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# place
global_placement -density [expr {$utilisation + 0.1}]
detailed_placement
filler_placement FILL
check_placement

# route
set_routing_layers -signal met1-met4
global_route
tee -variable router_log [list detailed_route -output_drc [file join $out $design.drc]]
set summary [hebal::block::router_summary $router_log]
set problems [hebal::block::router_problems $summary]
if {[llength $problems]} {
    error "route: [join $problems {; }]"
}

write_db [file join $out $design.odb]
write_def [file join $out $design.def]

# report
set instances {}
set placed_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr instances [$master getName]
    if {[$master getName] ne "FILL"} {
        set placed_area [expr {$placed_area + [$master getWidth] * [$master getHeight]}]
    }
}
set instances [lsort -stride 2 -index 0 $instances]
set figures [dict merge $summary [dict create openroad [ord::openroad_version] instances $instances \
    die_width $die_width die_height $die_height core_width $core_width core_height $core_height rows $rows \
    cell_area $placed_area tap_distance $tap_distance]]
set channel [open $report w]
puts $channel [hebal::block::report $figures]
close $channel
