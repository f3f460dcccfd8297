namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH12_1/TH12_1.cdl TH12_1]

    # The gate contacts lie in one row between the stripes, 0.19 um above the
    # n stripes and 0.235 um below the p stripes, which fixes the room of
    # every stripe. The diffusion contacts sit at the rail end of each stripe,
    # so that the li1 of Z can cross the n stripes under the gate contacts.
    lassign [floorplan $cdl TH12_1 {
        5 {
            pull_down  n {MNA MNB}   0.96
            out_n      n {MNOUT}     0.96
            pull_up    p {MPA MPB}   1.195
            out_p      p {MPOUT}     1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH12_1 $sites]

    # gate columns: B, A, output
    set gates {0.72 1.2 1.68}
    lassign $gates gate_b gate_a output
    set half_gate [expr {$gate_length / 2}]

    # Contact columns, each as its n and its p net: VGND and Z, Z and the
    # node between the pfets, VGND and VPWR, and Y. The first lies 0.34 um
    # left of B, so that the li1 of Z above it keeps 0.17 um from the pad of B.
    set contacts {0.38 0.96 1.44 2.02}
    lassign $contacts left stack middle right
    set half_contact [expr {$contact / 2}]

    # The stripes of the NOR and of the inverter overlap over the middle
    # contact column, each ending 0.005 um past it and so 0.075 um from the
    # other's gate, so that either may be the wider.
    set stack_left [expr {$left - $half_contact - $diff_contact}]
    set stack_right [expr {$middle + $half_contact + 0.005}]
    set out_left [expr {$middle - $half_contact - 0.005}]
    set out_right [expr {$right + $half_contact + $diff_contact}]
    set n_stack_top [expr {$n_bottom + $w(pull_down)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_stack_bottom [expr {$p_top - $w(pull_up)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]
    paint_box ndiffusion $stack_left $n_bottom $stack_right $n_stack_top
    paint_box ndiffusion $out_left $n_bottom $out_right $n_out_top
    paint_box pdiffusion $stack_left $p_stack_bottom $stack_right $p_top
    paint_box pdiffusion $out_left $p_out_bottom $out_right $p_top

    # gates
    foreach x $gates n_top [list $n_stack_top $n_stack_top $n_out_top] \
        p_bottom [list $p_stack_bottom $p_stack_bottom $p_out_bottom] {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # diffusion contacts, with none on the node between the pfets
    set n_contact [expr {$n_bottom + $diff_contact_end}]
    set p_contact [expr {$p_top - $diff_contact_end - $contact}]
    foreach x $contacts {
        set x1 [expr {$x - $half_contact}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
        if {$x != $stack} {
            paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
        }
    }

    # gate contacts, each a pad on its column
    set gate_contact 1.44
    foreach x $gates {
        set x1 [expr {$x - $half_contact}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$gate_contact - 0.08}] \
            [expr {$x1 + $contact + 0.05}] [expr {$gate_contact + $contact + 0.08}]
        poly_contact $x1 $gate_contact
    }

    # supplies
    set n_li_bottom [expr {$n_contact - $li_contact_end}]
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    set p_li_top [expr {$p_contact + $contact + $li_contact_end}]
    foreach x [list $left $middle] {
        paint_box locali [expr {$x - $half_contact}] 0 [expr {$x + $half_contact}] $n_li_top
    }
    paint_box locali [expr {$middle - $half_contact}] $p_li_bottom [expr {$middle + $half_contact}] $height

    # internal node Z, from the n contact under the stack and the p contact
    # of MPB along one band to the output gate
    set z_bottom [expr {$n_li_top + 0.17}]
    set z_top [expr {$z_bottom + 0.17}]
    paint_box locali [expr {$stack - $half_contact}] $n_li_bottom [expr {$stack + $half_contact}] $z_top
    paint_box locali [expr {$left - $half_contact}] $z_bottom [expr {$output + $half_contact}] $z_top
    paint_box locali [expr {$left - $half_contact}] $z_bottom [expr {$left + $half_contact}] $p_li_top
    paint_box locali [expr {$output - $half_contact}] $z_bottom [expr {$output + $half_contact}] \
        [expr {$gate_contact + $contact + $li_contact_end}]

    # Inputs, each pad reaching down to track 3 and up past track 4, so
    # that both grid points lie inside it with their mcon squares.
    set pad_bottom [expr {[track_y 3] - 0.085}]
    set pad_top [expr {[track_y 4] + 0.085}]
    foreach x [list $gate_b $gate_a] {
        paint_box locali [expr {$x - $half_contact}] $pad_bottom [expr {$x + $half_contact}] $pad_top
    }

    # output Y, widened right to the grid column at 2.16 um
    set y_column [track_x 4]
    paint_box locali [expr {$right - $half_contact}] $n_li_bottom [expr {$y_column + 0.085}] $p_li_top

    # ports and the internal node label
    pin_label A locali [expr {$gate_a - 0.085}] $pad_bottom [expr {$gate_a + 0.085}] [expr {$pad_bottom + $contact}] 1 input signal
    pin_label B locali [expr {$gate_b - 0.085}] $pad_bottom [expr {$gate_b + 0.085}] [expr {$pad_bottom + $contact}] 2 input signal
    pin_label Y locali [expr {$y_column - 0.085}] $pad_bottom [expr {$y_column + 0.085}] [expr {$pad_bottom + $contact}] 3 output signal
    supply_labels $width 4
    place_box [expr {$output - $half_contact}] 1.0 [expr {$output + $half_contact}] 1.17
    label Z FreeSans 20 0 0 0 c locali
}
