namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/FINGERS/FINGERS.cdl FINGERS]
    set names [dict keys [dict get $cdl devices]]
    set n [fingers $cdl [lsearch -all -inline -glob $names MN*] n]
    set p [fingers $cdl [lsearch -all -inline -glob $names MP*] p]

    set width [on_grid [expr {4 * $site}]]
    set n_items [finger_items $n -width $width]
    set p_items [finger_items $p -width $width]
    if {[dict get $n count] != 2 || [dict get $p count] != 1} {
        error "FINGERS is drawn for two n fingers and one p finger, not\
            [dict get $n count] and [dict get $p count]"
    }

    start FINGERS 4

    # Both stripes start at the same x, so that the p drain lies over the
    # shared n drain on the output's pin column.
    set wn [dict get $n finger]
    set wp [dict get $p finger]
    set output_x [track_x 2]
    set x_left [on_grid [expr {$output_x - $contact / 2 - ($diff_contact + $contact + 2 * $contact_gate + $gate_length)}]]
    lassign [stripe n $x_left $n_bottom $wn $n_items] n_source n_gate n_drain n_gate2 n_source2
    lassign [stripe p $x_left [expr {$p_top - $wp}] $wp $p_items] p_source p_gate p_drain

    # gates and input contact
    lassign $n_gate - gate_x1 gate_x2
    lassign $n_gate2 - gate2_x1 gate2_x2
    set pad_x [track_x 0]
    set pad_y [track_y 3]
    paint_box poly $gate_x1 [expr {$n_bottom - $gate_extension}] $gate_x2 [expr {$p_top + $gate_extension}]
    paint_box poly $gate2_x1 [expr {$n_bottom - $gate_extension}] $gate2_x2 [expr {$pad_y + 0.165}]
    paint_box poly [expr {$pad_x - 0.05}] [expr {$pad_y - 0.165}] $gate2_x2 [expr {$pad_y + 0.165}]
    poly_contact $pad_x [expr {$pad_y - 0.085}]

    # local interconnect
    foreach source [list $n_source $n_source2] {
        lassign $source - x1 x2 - - top
        paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    }
    lassign $p_source - x1 x2 - bottom
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height
    lassign $n_drain - x1 x2 - bottom
    lassign $p_drain - - - - - top
    if {$x1 > $output_x - 0.085 || $x2 < $output_x + 0.085} {
        error "the shared drain column $x1 to $x2 does not cover the pin grid at x = $output_x"
    }
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 [expr {$top + $li_contact_end}]
    paint_box locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.165}] [expr {$pad_x + $contact}] [expr {$pad_y + 0.165}]

    # ports
    pin_label A locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$pad_y + 0.085}] 1 input signal
    pin_label Y locali [expr {$output_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$output_x + 0.085}] [expr {$pad_y + 0.085}] 2 output signal
    supply_labels $width 3
}
