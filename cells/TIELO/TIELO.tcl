namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TIELO/TIELO.cdl TIELO]

    # The pull fingers' gates are joined by a poly bar above the n stripe,
    # with the contact of high at its left end, and the hold gate comes down
    # to its contact on LO's pin column above that bar. The two contacts and
    # the poly spacing between them take the room between the stripes, so the
    # p stripe has less room than the template leaves.
    lassign [floorplan $cdl TIELO {
        3 {
            pull  n {MNOUTA MNOUTB}  1.035
            hold  p {MPHOLD}         0.59
        }
    }] sites widths n_type p_type
    set width [on_grid [expr {$sites * $site}]]
    set pull [fingers $cdl {MNOUTA MNOUTB} n]
    set hold [hebal::cdl::device $cdl MPHOLD]
    set n_items [finger_items $pull -outer source -width $width]
    set wn [dict get $widths pull]
    set wp [dict get $widths hold]

    start TIELO $sites

    # devices, LO between the fingers on its pin column
    lassign [stripe n 0.165 $n_bottom $wn $n_items] n_source n_gate n_drain n_gate2 n_source2
    lassign [stripe p 0.195 [expr {$p_top - $wp}] $wp [list {contact high} [list gate [dict get $hold type]] {contact VPWR}]] \
        p_drain p_gate p_source

    # The contact of high lies left of the fingers, where its li1 keeps its
    # spacing from LO's column, and the bar that joins the fingers runs
    # through its pad. Its NPC keeps 0.135 um from the left edge, and the li1
    # around it keeps 0.17 um above the VGND li1 of the widest fingers.
    set high_x 0.235
    set high_y 1.565
    lassign $n_gate - gate_x1
    lassign $n_gate2 - - gate2_x2
    set bar_top [expr {$high_y + 0.1}]
    paint_box poly $gate_x1 [expr {$n_bottom - $gate_extension}] [expr {$gate_x1 + $gate_length}] $bar_top
    paint_box poly [expr {$gate2_x2 - $gate_length}] [expr {$n_bottom - $gate_extension}] $gate2_x2 $bar_top
    paint_box poly [expr {$high_x - 0.08}] [expr {$high_y - 0.05}] $gate2_x2 $bar_top
    paint_box poly [expr {$high_x - 0.08}] [expr {$high_y - 0.05}] [expr {$high_x + $contact + 0.08}] \
        [expr {$high_y + $contact + 0.05}]
    poly_contact $high_x $high_y

    # the hold gate's contact, right of its column and the poly spacing above the pad of high
    lassign $p_gate - hold_x1 hold_x2
    set lo_pad [expr {$high_y + $contact + 0.05 + $poly_space}]
    set lo_x $hold_x2
    set lo_y [expr {$lo_pad + 0.05}]
    paint_box poly $hold_x1 $lo_pad $hold_x2 [expr {$p_top + $gate_extension}]
    paint_box poly [expr {$lo_x - 0.05}] $lo_pad [expr {$lo_x + $contact + 0.08}] [expr {$lo_y + $contact + 0.05}]
    poly_contact $lo_x $lo_y

    # supplies
    foreach source [list $n_source $n_source2] {
        lassign $source - x1 x2 - - top
        paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    }
    lassign $p_source - x1 x2 - bottom
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height

    # high, from the hold drain down to the fingers' gates
    lassign $p_drain - x1 x2 - - top
    paint_box locali $high_x [expr {$high_y - $li_contact_end}] [expr {$high_x + $contact}] [expr {$top + $li_contact_end}]

    # LO, from the shared drain up to the hold gate, wide enough on its pin column
    set output_x [track_x 1]
    lassign $n_drain - x1 x2 - bottom
    if {$x1 > $output_x - 0.085 || $x2 < $output_x + 0.085} {
        error "the shared drain column $x1 to $x2 does not cover the pin grid at x = $output_x"
    }
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 [expr {$lo_y + $contact + $li_contact_end}]
    paint_box locali $lo_x [expr {$lo_y - $li_contact_end}] $x2 [expr {$lo_y + $contact + $li_contact_end}]

    # ports and the internal node label
    set output_y [track_y 4]
    pin_label LO locali [expr {$output_x - 0.085}] [expr {$output_y - 0.085}] [expr {$output_x + 0.085}] \
        [expr {$output_y + 0.085}] 1 output signal
    supply_labels $width 2
    place_box $high_x $high_y [expr {$high_x + $contact}] [expr {$high_y + $contact}]
    label high FreeSans 20 0 0 0 c locali
}
