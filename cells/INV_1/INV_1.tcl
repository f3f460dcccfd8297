namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/INV_1/INV_1.cdl INV_1]

    # The input contact and its li1 lie over the end of the n stripe, so the
    # n stripe has less room than the template leaves. From 0.63 um on, the
    # stripe takes two contacts, and the upper one's li1 must keep clear of
    # the input's.
    lassign [floorplan $cdl INV_1 {
        3 {
            n  n {MN0}  0.67
            p  p {MP0}  1.195
        }
    }] sites widths n_type p_type
    set n [hebal::cdl::device $cdl MN0]
    set p [hebal::cdl::device $cdl MP0]
    set wn [dict get $widths n]
    set wp [dict get $widths p]

    set width [start INV_1 $sites]

    # devices
    set x_left 0.38
    lassign [stripe n $x_left $n_bottom $wn [list {contact VGND} [list gate [dict get $n type]] {contact Y}]] \
        n_source n_gate n_drain
    lassign [stripe p $x_left [expr {$p_top - $wp}] $wp [list {contact VPWR} [list gate [dict get $p type]] {contact Y}]] \
        p_source p_gate p_drain

    # gate and input contact
    lassign $n_gate - gate_x1 gate_x2
    set pad_x [track_x 0]
    set pad_y [track_y 3]
    paint_box poly $gate_x1 [expr {$n_bottom - $gate_extension}] $gate_x2 [expr {$p_top + $gate_extension}]
    paint_box poly [expr {$pad_x - 0.05}] [expr {$pad_y - 0.165}] $gate_x2 [expr {$pad_y + 0.165}]
    poly_contact $pad_x [expr {$pad_y - 0.085}]

    # local interconnect
    lassign $n_source - x1 x2 - - top
    paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    lassign $p_source - x1 x2 - bottom
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height
    lassign $n_drain - x1 x2 - bottom
    lassign $p_drain - - - - - top
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 [expr {$top + $li_contact_end}]
    set output_x [track_x 2]
    paint_box locali $x1 [expr {$pad_y - 0.165}] [expr {$output_x + 0.085}] [expr {[track_y 4] + 0.085}]
    paint_box locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.165}] [expr {$pad_x + $contact}] [expr {[track_y 4] + 0.085}]

    # ports
    pin_label A locali [expr {$pad_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$pad_y + 0.085}] 1 input signal
    pin_label Y locali [expr {$output_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$output_x + 0.085}] [expr {$pad_y + 0.085}] 2 output signal
    supply_labels $width 3
}
