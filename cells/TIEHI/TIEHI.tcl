namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TIEHI/TIEHI.cdl TIEHI]

    # The two gates lie in columns of their own, so that both gate contacts
    # sit on one level between the stripes. The hold contact keeps 0.19 um,
    # the spacing of a poly contact from diffusion, above the n stripe, so
    # the n stripe has less room than the template leaves.
    lassign [floorplan $cdl TIEHI {
        3 {
            hold  n {MNHOLD}  0.96
            pull  p {MPOUT}   1.195
        }
    }] sites widths n_type p_type
    set hold [hebal::cdl::device $cdl MNHOLD]
    set pull [hebal::cdl::device $cdl MPOUT]
    set wn [dict get $widths hold]
    set wp [dict get $widths pull]

    set width [start TIEHI $sites]

    # The p stripe keeps 0.18 um from the right edge, the n-well's overlap of
    # p diffusion, so that the cell is clean in Magic on its own.
    lassign [stripe n 0.135 $n_bottom $wn [list {contact VGND} [list gate [dict get $hold type]] {contact low}]] \
        n_source n_gate n_drain
    lassign [stripe p 0.58 [expr {$p_top - $wp}] $wp [list {contact HI} [list gate [dict get $pull type]] {contact VPWR}]] \
        p_drain p_gate p_source

    # Both gate contacts lie on one level, which keeps them 0.235 um, the
    # spacing of a poly contact from p diffusion, under the p side's limit.
    # The hold contact sits on its gate column and the pull contact right of
    # its own.
    set level [expr {$p_bottom_limit - 0.235 - $contact}]
    lassign $n_gate - hold_x1 hold_x2
    lassign $p_gate - pull_x1 pull_x2
    set hold_x [expr {($hold_x1 + $hold_x2 - $contact) / 2}]
    set pull_x $pull_x2
    paint_box poly $hold_x1 [expr {$n_bottom - $gate_extension}] $hold_x2 [expr {$level + $contact + 0.08}]
    paint_box poly [expr {$hold_x - 0.05}] [expr {$level - 0.08}] [expr {$hold_x + $contact + 0.05}] \
        [expr {$level + $contact + 0.08}]
    poly_contact $hold_x $level
    paint_box poly $pull_x1 [expr {$level - 0.08}] $pull_x2 [expr {$p_top + $gate_extension}]
    paint_box poly [expr {$pull_x - 0.05}] [expr {$level - 0.08}] [expr {$pull_x + $contact + 0.05}] \
        [expr {$level + $contact + 0.08}]
    poly_contact $pull_x $level

    # supplies
    lassign $n_source - x1 x2 - - top
    paint_box locali $x1 0 $x2 [expr {$top + $li_contact_end}]
    lassign $p_source - x1 x2 - bottom
    paint_box locali $x1 [expr {$bottom - $li_contact_end}] $x2 $height

    # low, from the hold drain right and up to the pull gate
    lassign $n_drain - low_x1 low_x2 - bottom top
    set low_top [expr {$top + $li_contact_end}]
    paint_box locali $low_x1 [expr {$bottom - $li_contact_end}] $low_x2 $low_top
    paint_box locali $low_x1 [expr {$low_top - 0.17}] [expr {$pull_x + $contact}] $low_top
    paint_box locali $pull_x [expr {$low_top - 0.17}] [expr {$pull_x + $contact}] [expr {$level + $contact + $li_contact_end}]

    # HI, from the pull drain down to the hold gate, wide enough on its pin column
    set output_x [track_x 1]
    lassign $p_drain - x1 x2 - - top
    paint_box locali $x1 $level [expr {$output_x + 0.085}] [expr {$top + $li_contact_end}]
    paint_box locali [expr {$hold_x - $li_contact_end}] $level [expr {$output_x + 0.085}] [expr {$level + $contact}]

    # ports and the internal node label
    set output_y [track_y 5]
    pin_label HI locali [expr {$output_x - 0.085}] [expr {$output_y - 0.085}] [expr {$output_x + 0.085}] \
        [expr {$output_y + 0.085}] 1 output signal
    supply_labels $width 2
    place_box $pull_x $level [expr {$pull_x + $contact}] [expr {$level + $contact}]
    label low FreeSans 20 0 0 0 c locali
}
