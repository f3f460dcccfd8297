namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH13_1/TH13_1.cdl TH13_1]

    # Every gate column lies on a met2 track, and its gate contact is the pin
    # of that input, so no pin needs a tab. The gate contacts lie in one row,
    # 0.19 um above the largest n stripes and 0.235 um below the largest p
    # stripes, which the p implant around a poly contact needs.
    lassign [floorplan $cdl TH13_1 {
        6 {
            pull_down  n {MNA MNB MNC}  0.96
            out_n      n {MNOUT}        0.96
            pull_up    p {MPA MPB MPC}  1.195
            out_p      p {MPOUT}        1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH13_1 $sites]

    # gate columns: the output inverter, then A, B and C
    set gates {0.72 1.2 1.68 2.16}
    lassign $gates output input_a input_b input_c
    set half_gate [expr {$gate_length / 2}]

    # The output stripe and the input stripe share the rail contact between
    # the output gate and A, and each ends 0.075 um from the other's gate, so
    # that the taller of the two keeps clear of the poly beside it.
    set n_pull_top [expr {$n_bottom + $w(pull_down)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_pull_bottom [expr {$p_top - $w(pull_up)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]
    paint_box ndiffusion 0.355 $n_bottom 1.05 $n_out_top
    paint_box ndiffusion 0.87 $n_bottom 2.525 $n_pull_top
    paint_box pdiffusion 0.355 $p_out_bottom 1.05 $p_top
    paint_box pdiffusion 0.87 $p_pull_bottom 2.525 $p_top

    # gates
    foreach x $gates n_top [list $n_out_top $n_pull_top $n_pull_top $n_pull_top] \
        p_bottom [list $p_out_bottom $p_pull_bottom $p_pull_bottom $p_pull_bottom] {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Each node has one diffusion contact, on the rail side of its stripe.
    # The nodes between the series pfets have none.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.48 0.96 1.44 1.92 2.4} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach x {0.48 0.96 2.4} {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # gate contacts, each centred on its column
    set gate_contact 1.44
    foreach x $gates {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$gate_contact - 0.08}] [expr {$x1 + $contact + 0.05}] \
            [expr {$gate_contact + $contact + 0.08}]
        poly_contact $x1 $gate_contact
    }

    # supplies
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    set p_li_top [expr {$p_contact + $contact + $li_contact_end}]
    foreach x {0.96 1.92} {
        paint_box locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_li_top
    }
    paint_box locali 0.875 $p_li_bottom 1.045 $height

    # internal node Z, along the n stripe above the rail contacts, up to the
    # output gate and along the right edge to the p stripe
    set n_li_bottom [expr {$n_contact - $li_contact_end}]
    set gate_li_bottom [expr {$gate_contact - $li_contact_end}]
    set gate_li_top [expr {$gate_contact + $contact + $li_contact_end}]
    foreach x {1.44 2.4} {
        paint_box locali [expr {$x - 0.085}] $n_li_bottom [expr {$x + 0.085}] 0.94
    }
    paint_box locali 0.635 0.77 2.585 0.94
    paint_box locali 0.635 0.77 0.805 $gate_li_top
    paint_box locali 2.415 0.77 2.585 $p_li_top
    paint_box locali 2.315 $p_li_bottom 2.585 $p_li_top

    # output Y, a bar along the left edge that holds the mcon square of
    # every grid point in it
    paint_box locali 0.395 $n_li_bottom 0.565 $n_li_top
    paint_box locali 0.395 $p_li_bottom 0.565 $p_li_top
    paint_box locali 0.155 $n_li_bottom 0.465 $p_li_top

    # inputs, each over its gate contact and the grid point above it
    foreach x [list $input_a $input_b $input_c] {
        paint_box locali [expr {$x - 0.085}] $gate_li_bottom [expr {$x + 0.085}] 1.75
    }

    # ports and the internal node label
    set pin_y [track_y 4]
    foreach name {A B C} x [list $input_a $input_b $input_c] number {1 2 3} {
        pin_label $name locali [expr {$x - 0.085}] [expr {$pin_y - 0.085}] [expr {$x + 0.085}] \
            [expr {$pin_y + 0.085}] $number input signal
    }
    pin_label Y locali 0.155 [expr {$pin_y - 0.085}] 0.325 [expr {$pin_y + 0.085}] 4 output signal
    supply_labels $width 5
    place_box 1.1 0.77 1.27 0.94
    label Z FreeSans 20 0 0 0 c locali
}
