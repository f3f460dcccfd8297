namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/GROW/GROW.cdl GROW]

    # In three sites the input contact lies over the end of the n stripe, as
    # in INV_1. Four sites move both stripes right of it and join the contact
    # to the gate above the n stripe, which leaves the n stripe the room of
    # the template.
    lassign [floorplan $cdl GROW {
        3 {
            n  n {MN0}  0.67
            p  p {MP0}  1.195
        }
        4 {
            n  n {MN0}  1.035
            p  p {MP0}  1.195
        }
    }] sites widths n_type p_type
    set n [hebal::cdl::device $cdl MN0]
    set p [hebal::cdl::device $cdl MP0]
    set wn [dict get $widths n]
    set wp [dict get $widths p]

    set width [start GROW $sites]

    # devices
    set x_left [dict get {3 0.38 4 0.86} $sites]
    lassign [stripe n $x_left $n_bottom $wn [list {contact VGND} [list gate [dict get $n type]] {contact Y}]] \
        n_source n_gate n_drain
    lassign [stripe p $x_left [expr {$p_top - $wp}] $wp [list {contact VPWR} [list gate [dict get $p type]] {contact Y}]] \
        p_source p_gate p_drain

    # gate and input contact
    lassign $n_gate - gate_x1 gate_x2
    set pad_x [track_x 0]
    set pad_y [track_y 3]
    paint_box poly $gate_x1 [expr {$n_bottom - $gate_extension}] $gate_x2 [expr {$p_top + $gate_extension}]
    if {$sites == 3} {
        paint_box poly [expr {$pad_x - 0.05}] [expr {$pad_y - 0.165}] $gate_x2 [expr {$pad_y + 0.165}]
    } else {
        paint_box poly [expr {$pad_x - 0.05}] [expr {$pad_y - 0.165}] [expr {$pad_x + $contact + 0.05}] [expr {$pad_y + 0.165}]
        paint_box poly [expr {$pad_x - 0.05}] 1.40 $gate_x2 1.55
    }
    poly_contact $pad_x [expr {$pad_y - 0.085}]

    # local interconnect
    lassign $n_source - x1 x2 - - top
    paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    lassign $p_source - x1 x2 - bottom
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height
    lassign $n_drain - x1 x2 - bottom
    lassign $p_drain - - - - - top
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 [expr {$top + $li_contact_end}]
    set output_x [track_x [expr {$sites - 1}]]
    paint_box locali $x1 [expr {$pad_y - 0.165}] [expr {$output_x + 0.085}] [expr {[track_y 4] + 0.085}]
    paint_box locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.165}] [expr {$pad_x + $contact}] [expr {[track_y 4] + 0.085}]

    # ports
    pin_label A locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$pad_y + 0.085}] 1 input signal
    pin_label Y locali [expr {$output_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$output_x + 0.085}] [expr {$pad_y + 0.085}] 2 output signal
    supply_labels $width 3
}
