namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH22_1/TH22_1.cdl TH22_1]

    # The floorplan fixes the gate contacts and the li1 bands between the
    # stripes, so each stripe has a largest width, and every device of a
    # stripe must share one type and one width. Both stack contacts sit on one
    # level with B's li1 below them, and the n contacts under the li1 of Z are
    # lowered to make room for it, so that both stacks can grow from their
    # seed widths. The gate contacts of the hold inputs sit on one level above
    # B's li1, so that the n hold stripe reaches up to the well spacing.
    lassign [floorplan $cdl TH22_1 {
        9 {
            hold_n  n {MNHOLD MNHOLDA MNHOLDB}    1.09
            set     n {MNSETA MNSETB}             0.97
            out_n   n {MNOUT}                     0.945
            hold_p  p {MPHOLD MPHOLDA MPHOLDB}    0.685
            reset   p {MPRESETA MPRESETB}         1.185
            out_p   p {MPOUT}                     1.185
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH22_1 $sites]

    # gate columns: hold B, hold A, hold Y, set and reset A, set and reset B, output
    set gates {0.6 1.08 1.56 2.205 2.685 3.165}
    lassign $gates hold_b hold_a hold_y stack_a stack_b output
    set half_gate [expr {$gate_length / 2}]

    # The n hold stripe starts at n_low, because from n_bottom the 0.34 um to
    # the well leaves it only 1.035 um.
    set n_hold_bottom $n_low

    # diffusion
    set stack_left 1.88
    set stack_right 3.015
    set n_hold_top [expr {$n_hold_bottom + $w(hold_n)}]
    set n_stack_top [expr {$n_bottom + $w(set)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_hold_bottom [expr {$p_top - $w(hold_p)}]
    set p_stack_bottom [expr {$p_top - $w(reset)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]
    paint_box ndiffusion 0.235 $n_hold_bottom 1.925 $n_hold_top
    paint_box ndiffusion $stack_left $n_bottom $stack_right $n_stack_top
    paint_box ndiffusion 2.835 $n_bottom 3.53 $n_out_top
    paint_box pdiffusion 0.235 $p_hold_bottom 1.925 $p_top
    paint_box pdiffusion $stack_left $p_stack_bottom $stack_right $p_top
    paint_box pdiffusion 2.835 $p_out_bottom 3.53 $p_top

    # gates
    set hold_edges [list $n_hold_bottom $n_hold_top $p_hold_bottom]
    set stack_edges [list $n_bottom $n_stack_top $p_stack_bottom]
    set output_edges [list $n_bottom $n_out_top $p_out_bottom]
    foreach x $gates edges [list $hold_edges $hold_edges $hold_edges $stack_edges $stack_edges $output_edges] {
        lassign $edges n_start n_top p_bottom
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_start $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_start - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # diffusion contacts
    set n_contact 0.415
    set p_contact 2.745
    set n_contact_low 0.35
    foreach x {0.36 0.84 1.32 1.8 2.925 3.405} {
        set x1 [expr {$x - $contact / 2}]
        set y [expr {$x in {2.925 3.405} ? $n_contact_low : $n_contact}]
        paint_box ndcontact $x1 $y [expr {$x1 + $contact}] [expr {$y + $contact}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # Gate contacts, each a pad on its column, the contact's lower edge at y
    # and its centre shifted right by the last value. The output's contact is
    # shifted to lie 0.19 um from the set stack.
    foreach {x y shift} [list $hold_b 1.55 0 $hold_a 1.55 0 $hold_y 1.95 0 $stack_a 1.45 0 $stack_b 1.45 0 \
            $output 1.425 0.125] {
        set x1 [expr {$x - $contact / 2 + $shift}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + $contact + 0.05}] [expr {$y + $contact + 0.08}]
        poly_contact $x1 $y
    }

    # supplies
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    set n_li_low [expr {$n_contact_low + $contact + $li_contact_end}]
    foreach x {0.84 2.925} top [list $n_li_top $n_li_low] {
        paint_box locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $top
        paint_box locali [expr {$x - 0.085}] $p_li_bottom [expr {$x + 0.085}] $height
    }

    # hold stack nodes
    foreach x {0.36 1.32} {
        paint_box locali [expr {$x - 0.085}] [expr {$n_contact - $li_contact_end}] [expr {$x + 0.085}] 1.005
        paint_box locali [expr {$x - 0.085}] 2.325 [expr {$x + 0.085}] [expr {$p_contact + $contact + $li_contact_end}]
    }
    paint_box locali 0.275 0.835 1.405 1.005
    paint_box locali 0.275 2.325 1.405 2.495

    # internal node Z, from both stacks to the output gate
    paint_box locali 1.715 [expr {$n_contact - $li_contact_end}] 1.885 0.94
    paint_box locali 1.715 2.325 1.885 [expr {$p_contact + $contact + $li_contact_end}]
    paint_box locali 1.715 0.77 3.25 0.94
    paint_box locali 1.715 2.325 3.25 2.495
    paint_box locali 3.08 0.77 3.25 2.495
    paint_box locali 3.08 1.425 3.455 1.595

    # inputs, B rising to its hold contact and stepping down under the stack contacts
    paint_box locali 0.515 1.21 0.685 1.80
    paint_box locali 0.515 1.21 1.85 1.38
    paint_box locali 1.68 1.11 2.77 1.28
    paint_box locali 2.555 1.11 2.77 1.75
    paint_box locali 0.915 1.55 2.37 1.75
    paint_box locali 2.04 1.45 2.37 1.75

    # output Y, and its feedback to the hold gates on met1
    paint_box locali 3.32 [expr {$n_contact_low - $li_contact_end}] 4.165 $n_li_low
    # Y reaches higher right of the corner of Z, so that the mcon square of the
    # grid point (3.60, 0.555) lies inside it.
    paint_box locali 3.42 [expr {$n_contact_low - $li_contact_end}] 4.165 0.64
    paint_box locali 3.32 $p_li_bottom 4.165 [expr {$p_contact + $contact + $li_contact_end}]
    paint_box locali 3.995 [expr {$n_contact_low - $li_contact_end}] 4.165 [expr {$p_contact + $contact + $li_contact_end}]
    paint_box locali 1.395 1.95 1.765 2.12
    paint_box viali 1.475 1.95 1.645 2.12
    paint_box viali 3.995 1.95 4.165 2.12
    paint_box metal1 1.415 1.92 4.225 2.15

    # ports and the internal node label
    pin_label A locali 1.115 1.58 1.285 1.75 1 input signal
    pin_label B locali 0.635 1.21 0.805 1.38 2 input signal
    pin_label Y locali 3.995 1.21 4.165 1.38 3 output signal
    supply_labels $width 4
    place_box 3.08 1.6 3.25 1.77
    label Z FreeSans 20 0 0 0 c locali
}
