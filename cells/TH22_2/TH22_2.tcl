namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH22_2/TH22_2.cdl TH22_2]

    # The hold networks and the stacks are those of TH22_1. The output stage
    # has two fingers a side with Y on the pin column between them. In nine
    # sites the first finger shares the supply contact of the stacks and its
    # gate contact lies over the stripes, on the level of the stack contacts,
    # which leaves the output stripes the room of the stacks. Ten sites give
    # the output stage a stripe of its own, and its gate contact lies in the
    # gap left of it, 0.235 um (licon.9 with psdm.5a) from the p stripe, so
    # that both output stripes have the room of the template.
    lassign [floorplan $cdl TH22_2 {
        9 {
            hold_n  n {MNHOLD MNHOLDA MNHOLDB}    1.035
            set     n {MNSETA MNSETB}             0.97
            out_n   n {MNOUT0 MNOUT1}             0.97
            hold_p  p {MPHOLD MPHOLDA MPHOLDB}    0.685
            reset   p {MPRESETA MPRESETB}         1.185
            out_p   p {MPOUT0 MPOUT1}             1.185
        }
        10 {
            hold_n  n {MNHOLD MNHOLDA MNHOLDB}    1.035
            set     n {MNSETA MNSETB}             0.97
            out_n   n {MNOUT0 MNOUT1}             1.035
            hold_p  p {MPHOLD MPHOLDA MPHOLDB}    0.685
            reset   p {MPRESETA MPRESETB}         1.185
            out_p   p {MPOUT0 MPOUT1}             1.195
        }
    }] sites widths n_type p_type
    array set w $widths
    set names [dict keys [dict get $cdl devices]]
    foreach {prefix side} {MNOUT n MPOUT p} {
        set stage [fingers $cdl [lsearch -all -inline -glob $names $prefix*] $side]
        if {[dict get $stage count] != 2} {
            error "TH22_2 is drawn for two output fingers a side, not [dict get $stage count] on the $side side"
        }
    }

    set width [start TH22_2 $sites]

    # gate columns: hold B, hold A, hold Y, set and reset A, set and reset B
    set gates {0.6 1.08 1.56 2.205 2.685}
    lassign $gates hold_b hold_a hold_y stack_a stack_b
    set half_gate [expr {$gate_length / 2}]
    set li_space 0.17

    # hold and stack diffusion
    set stack_left 1.88
    set stack_right 3.05
    set n_hold_top [expr {$n_bottom + $w(hold_n)}]
    set n_stack_top [expr {$n_bottom + $w(set)}]
    set p_hold_bottom [expr {$p_top - $w(hold_p)}]
    set p_stack_bottom [expr {$p_top - $w(reset)}]
    paint_box ndiffusion 0.235 $n_bottom 1.925 $n_hold_top
    paint_box ndiffusion $stack_left $n_bottom $stack_right $n_stack_top
    paint_box pdiffusion 0.235 $p_hold_bottom 1.925 $p_top
    paint_box pdiffusion $stack_left $p_stack_bottom $stack_right $p_top

    # hold and stack gates
    foreach x $gates n_top [list $n_hold_top $n_hold_top $n_hold_top $n_stack_top $n_stack_top] \
        p_bottom [list $p_hold_bottom $p_hold_bottom $p_hold_bottom $p_stack_bottom $p_stack_bottom] {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # hold and stack contacts, the n contact of the stacks' supply lowered
    set n_contact 0.415
    set p_contact 2.745
    set n_contact_low 0.35
    foreach x {0.36 0.84 1.32 1.8 2.925} {
        set x1 [expr {$x - $contact / 2}]
        set y [expr {$x == 2.925 ? $n_contact_low : $n_contact}]
        paint_box ndcontact $x1 $y [expr {$x1 + $contact}] [expr {$y + $contact}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # Gate contacts, each a pad on its column with the contact's lower edge at
    # y. The contact of B of the hold network lies 0.19 um (licon.14) above the
    # top of the n side, so that the hold n stripe has the room of the template.
    set pad_y 1.45
    foreach {x y} [list $hold_b 1.515 $hold_a 1.55 $hold_y 1.95 $stack_a $pad_y $stack_b $pad_y] {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + $contact + 0.05}] [expr {$y + $contact + 0.08}]
        poly_contact $x1 $y
    }

    # Output stage: a source column, a gate, Y, a gate and the outer source
    # column. In nine sites the stacks' supply contact is the first source.
    # The outer p stripe ends 0.18 um (diff/tap.8) inside the cell edge, which
    # puts the Y contacts 15 nm left of the pin column, and the li1 of Y
    # widens to cover the column.
    set output_x [track_x [expr {$sites - 2}]]
    set out_right [expr {$width - 0.18}]
    set outer_contact [expr {$out_right - $diff_contact - $contact}]
    set second_gate [expr {$outer_contact - $contact_gate - $gate_length}]
    set y_contact [expr {$second_gate - $contact_gate - $contact}]
    set output_gates [list [expr {$y_contact - $contact_gate - $gate_length}] $second_gate]
    if {$sites == 9} {
        set out_left 2.835
        set sources [list $outer_contact]
        set gate_pad [expr {$y_contact - $li_space - $contact}]
    } else {
        set inner_contact [expr {[lindex $output_gates 0] - $contact_gate - $contact}]
        set out_left [expr {$inner_contact - $diff_contact}]
        set sources [list $inner_contact $outer_contact]
        set gate_pad [expr {$out_left - 0.235 - $contact}]
    }
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]
    paint_box ndiffusion $out_left $n_bottom $out_right $n_out_top
    paint_box pdiffusion $out_left $p_out_bottom $out_right $p_top
    foreach x1 $output_gates {
        set x2 [expr {$x1 + $gate_length}]
        paint_box $n_type $x1 $n_bottom $x2 $n_out_top
        paint_box $p_type $x1 $p_out_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }
    set y_n [contact_column ndcontact $y_contact $n_bottom $w(out_n)]
    set y_p [contact_column pdcontact $y_contact $p_out_bottom $w(out_p)]
    foreach x $sources {
        lassign [contact_column ndcontact $x $n_bottom $w(out_n)] - top
        paint_box locali $x 0 [expr {$x + $contact}] [expr {$top + $li_contact_end}]
        lassign [contact_column pdcontact $x $p_out_bottom $w(out_p)] bottom
        paint_box locali $x [expr {$bottom - $li_contact_end}] [expr {$x + $contact}] $height
    }

    # The output gates join on a poly bar between the stripes, which runs
    # under Y from the gate contact.
    paint_box poly [expr {$gate_pad - 0.05}] [expr {$pad_y - 0.08}] [expr {$gate_pad + $contact + 0.05}] [expr {$pad_y + $contact + 0.08}]
    paint_box poly [expr {$gate_pad - 0.05}] $pad_y [expr {[lindex $output_gates 1] + $gate_length}] [expr {$pad_y + $gate_length}]
    poly_contact $gate_pad $pad_y

    # supplies of the hold networks and the stacks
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

    # internal node Z, from both stacks round to the output gate contact
    set z_right [expr {$gate_pad + $contact}]
    paint_box locali 1.715 [expr {$n_contact - $li_contact_end}] 1.885 0.94
    paint_box locali 1.715 2.325 1.885 [expr {$p_contact + $contact + $li_contact_end}]
    paint_box locali 1.715 0.77 $z_right 0.94
    paint_box locali 1.715 2.325 $z_right 2.495
    paint_box locali $gate_pad 0.77 $z_right 2.495

    # inputs, B stepping down from its hold contact and under the stack contacts
    paint_box locali 0.515 1.21 0.685 1.765
    paint_box locali 0.515 1.21 1.85 1.38
    paint_box locali 1.68 1.11 2.77 1.28
    paint_box locali 2.555 1.11 2.77 1.75
    paint_box locali 0.915 1.55 2.37 1.75
    paint_box locali 2.04 1.45 2.37 1.75

    # Output Y on its pin column. The li1 of Z closes round the stacks'
    # inputs, so Y crosses it to the hold gate on met1 along track 5.
    lassign $y_n y_bottom
    lassign $y_p - y_top
    set y_right [expr {$output_x + $contact / 2}]
    paint_box locali $y_contact [expr {$y_bottom - $li_contact_end}] $y_right [expr {$y_top + $li_contact_end}]
    paint_box locali 1.395 1.95 1.765 2.12
    paint_box viali 1.475 1.95 1.645 2.12
    paint_box viali [expr {$y_right - $contact}] 1.95 $y_right 2.12
    paint_box metal1 1.415 1.92 [expr {$y_right + 0.06}] 2.15

    # ports and the internal node label
    pin_label A locali 1.115 1.58 1.285 1.75 1 input signal
    pin_label B locali 0.635 1.21 0.805 1.38 2 input signal
    pin_label Y locali $y_contact [expr {[track_y 3] - 0.085}] $y_right [expr {[track_y 3] + 0.085}] 3 output signal
    supply_labels $width 4
    place_box $gate_pad 1.7 $z_right 1.87
    label Z FreeSans 20 0 0 0 c locali
}
