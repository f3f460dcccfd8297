namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/INV_2/INV_2.cdl INV_2]

    # The input contact lies between the stripes, over their left ends, and
    # keeps 0.11 um (licon.9) below the PSDM band that starts at the well
    # edge. The n stripe may grow until it comes within 0.19 um (licon.14) of
    # that contact.
    lassign [floorplan $cdl INV_2 {
        3 {
            n  n {MN0 MN1}  0.905
            p  p {MP0 MP1}  1.195
        }
    }] sites widths n_type p_type
    set names [dict keys [dict get $cdl devices]]
    set n [fingers $cdl [lsearch -all -inline -glob $names MN*] n]
    set p [fingers $cdl [lsearch -all -inline -glob $names MP*] p]
    set width [on_grid [expr {$sites * $site}]]
    set n_items [finger_items $n -width $width]
    set p_items [finger_items $p -width $width]

    start INV_2 $sites

    # Both stripes start at the same x, so that the shared drains lie on the
    # output's pin column.
    set wn [dict get $widths n]
    set wp [dict get $widths p]
    set output_x [track_x 1]
    set x_left [on_grid [expr {$output_x - $contact / 2 - ($diff_contact + $contact + 2 * $contact_gate + $gate_length)}]]
    lassign [stripe n $x_left $n_bottom $wn $n_items] n_source n_gate n_drain n_gate2 n_source2
    lassign [stripe p $x_left [expr {$p_top - $wp}] $wp $p_items] p_source p_gate p_drain p_gate2 p_source2

    # gates and input contact
    lassign $n_gate - gate_x1 gate_x2
    lassign $n_gate2 - gate2_x1 gate2_x2
    set pad_x [track_x 0]
    set pad_y [expr {$well_bottom - 0.11 - $contact}]
    foreach {x1 x2} [list $gate_x1 $gate_x2 $gate2_x1 $gate2_x2] {
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }
    paint_box poly [expr {$pad_x - 0.05}] [expr {$pad_y - 0.08}] $gate2_x2 [expr {$pad_y + $contact + 0.08}]
    poly_contact $pad_x $pad_y

    # local interconnect
    foreach source [list $n_source $n_source2] {
        lassign $source - x1 x2 - - top
        paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    }
    foreach source [list $p_source $p_source2] {
        lassign $source - x1 x2 - bottom
        paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height
    }
    lassign $n_drain - x1 x2 - bottom
    lassign $p_drain - - - - - top
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 [expr {$top + $li_contact_end}]
    set input_y [track_y 4]
    paint_box locali [expr {$pad_x - 0.085}] [expr {$pad_y - $li_contact_end}] [expr {$pad_x + $contact}] [expr {$input_y + 0.085}]

    # ports
    pin_label A locali [expr {$pad_x - 0.085}] [expr {$input_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$input_y + 0.085}] 1 input signal
    pin_label Y locali [expr {$output_x - 0.085}] [expr {$input_y - 0.085}] [expr {$output_x + 0.085}] [expr {$input_y + 0.085}] 2 output signal
    supply_labels $width 3
}
