namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/BUF_2/BUF_2.cdl BUF_2]

    # Both gate contacts lie between the stripes on one level, 0.11 um
    # (licon.9) below the PSDM band that starts at the well edge, and the
    # output n stripe may grow to 0.19 um (licon.14) below them. The gate of
    # A steps left past the output stage's contact, and the input n stripe
    # ends 0.075 um short of that step. The li1 of the inverted node runs
    # round the input pin in a bar below it and a bar above it, and the p
    # contacts of the shared source keep 0.17 um clear of the upper bar,
    # which bounds the input p stripe.
    lassign [floorplan $cdl BUF_2 {
        4 {
            in_n   n {MNIN}           0.58
            out_n  n {MNOUT0 MNOUT1}  0.905
            in_p   p {MPIN}           0.895
            out_p  p {MPOUT0 MPOUT1}  1.195
        }
    }] sites widths n_type p_type
    array set w $widths
    set names [dict keys [dict get $cdl devices]]
    foreach {prefix side} {MNOUT n MPOUT p} {
        set stage [fingers $cdl [lsearch -all -inline -glob $names $prefix*] $side]
        if {[dict get $stage count] != 2} {
            error "BUF_2 is drawn for two output fingers a side, not [dict get $stage count] on the $side side"
        }
    }

    set width [start BUF_2 $sites]

    # Columns: the inverted node, gate A, the shared source, the output gates
    # with Y between them, and the outer source. The shared source lies
    # 0.1 um from the first output gate, so that whichever stripe is the
    # taller ends 0.25 um past its own gate and 0.075 um short of the other's.
    set inverted_x 0.21
    set gate_a 0.435
    set shared_x 0.64
    set output_gates {0.91 1.34}
    set output_pin [track_x 2]
    set output_x [expr {$output_pin - $contact / 2}]
    set outer_x 1.545
    set li_space 0.17

    # diffusion
    set n_in_top [expr {$n_bottom + $w(in_n)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_in_bottom [expr {$p_top - $w(in_p)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]
    paint_box ndiffusion 0.17 $n_bottom 0.835 $n_in_top
    paint_box ndiffusion 0.66 $n_bottom 1.755 $n_out_top
    paint_box pdiffusion 0.17 $p_in_bottom 0.835 $p_top
    paint_box pdiffusion 0.66 $p_out_bottom 1.755 $p_top

    # diffusion contacts, the shared column within the lower of its stripes
    set shared_n [expr {min($w(in_n), $w(out_n))}]
    set shared_p [expr {min($w(in_p), $w(out_p))}]
    set columns {}
    foreach {name x type y0 stripe} [list \
            inverted_n $inverted_x ndcontact $n_bottom $w(in_n) \
            shared_n $shared_x ndcontact $n_bottom $shared_n \
            output_n $output_x ndcontact $n_bottom $w(out_n) \
            outer_n $outer_x ndcontact $n_bottom $w(out_n) \
            inverted_p $inverted_x pdcontact $p_in_bottom $w(in_p) \
            shared_p $shared_x pdcontact [expr {$p_top - $shared_p}] $shared_p \
            output_p $output_x pdcontact $p_out_bottom $w(out_p) \
            outer_p $outer_x pdcontact $p_out_bottom $w(out_p)] {
        dict set columns $name [contact_column $type $x $y0 $stripe]
    }

    # gates
    set gate_a2 [expr {$gate_a + $gate_length}]
    paint_box $n_type $gate_a $n_bottom $gate_a2 $n_in_top
    paint_box $p_type $gate_a $p_in_bottom $gate_a2 $p_top
    foreach x $output_gates {
        set x2 [expr {$x + $gate_length}]
        paint_box $n_type $x $n_bottom $x2 $n_out_top
        paint_box $p_type $x $p_out_bottom $x2 $p_top
        paint_box poly $x [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Gate contacts: A over the left end of the stripes, the output stage's
    # on the first output gate, with a poly bar to the second under Y.
    set pad_y [expr {$well_bottom - 0.11 - $contact}]
    set pad_bottom [expr {$pad_y - 0.08}]
    set pad_top [expr {$pad_y + $contact + 0.08}]
    set input_x [track_x 0]
    set inverted_gate_x [expr {$output_x - $li_space - $contact}]
    paint_box poly [expr {$inverted_gate_x - 0.05}] $pad_bottom [expr {[lindex $output_gates 1] + $gate_length}] $pad_top
    poly_contact $inverted_gate_x $pad_y

    # Gate A steps left to a column that passes the output stage's pad at
    # the poly spacing. Each step is a block as wide as the gate and the
    # column together, and the floorplan keeps the input stripes 0.075 um
    # short of it.
    set column_x2 [expr {$inverted_gate_x - 0.05 - $poly_space}]
    set column_x1 [expr {$column_x2 - $gate_length}]
    set low_step [expr {$pad_bottom - $poly_space - $gate_length}]
    set high_step [expr {$pad_top + $poly_space}]
    paint_box poly $gate_a [expr {$n_bottom - $gate_extension}] $gate_a2 [expr {$low_step + $gate_length}]
    paint_box poly $column_x1 $low_step $gate_a2 [expr {$low_step + $gate_length}]
    paint_box poly $column_x1 $low_step $column_x2 [expr {$high_step + $gate_length}]
    paint_box poly $column_x1 $high_step $gate_a2 [expr {$high_step + $gate_length}]
    paint_box poly $gate_a $high_step $gate_a2 [expr {$p_top + $gate_extension}]
    paint_box poly [expr {$input_x - 0.05}] $pad_bottom $column_x2 $pad_top
    poly_contact $input_x $pad_y

    # rails
    foreach name {shared_n outer_n} x [list $shared_x $outer_x] {
        lassign [dict get $columns $name] - top
        paint_box locali $x 0 [expr {$x + $contact}] [expr {$top + $li_contact_end}]
    }
    foreach name {shared_p outer_p} x [list $shared_x $outer_x] {
        lassign [dict get $columns $name] bottom
        paint_box locali $x [expr {$bottom - $li_contact_end}] [expr {$x + $contact}] $height
    }

    # output Y
    lassign [dict get $columns output_n] bottom
    lassign [dict get $columns output_p] - top
    paint_box locali $output_x [expr {$bottom - $li_contact_end}] [expr {$output_x + $contact}] [expr {$top + $li_contact_end}]

    # input A
    set input_y [track_y 4]
    set input_bottom [expr {$pad_y - $li_contact_end}]
    set input_top [expr {$input_y + 0.085}]
    paint_box locali [expr {$input_x - 0.085}] $input_bottom [expr {$input_x + $contact}] $input_top

    # Node inverted, from both drains round the input's li1 to the output
    # stage's gate contact, a bar below and a bar above
    set low_bar [expr {$input_bottom - $li_space - $contact}]
    set high_bar [expr {$input_top + $li_space}]
    set bar_x2 [expr {$inverted_gate_x + $contact}]
    lassign [dict get $columns inverted_n] bottom
    paint_box locali $inverted_x [expr {$bottom - $li_contact_end}] [expr {$inverted_x + $contact}] [expr {$low_bar + $contact}]
    lassign [dict get $columns inverted_p] - top
    paint_box locali $inverted_x $high_bar [expr {$inverted_x + $contact}] [expr {$top + $li_contact_end}]
    paint_box locali $inverted_x $low_bar $bar_x2 [expr {$low_bar + $contact}]
    paint_box locali $inverted_x $high_bar $bar_x2 [expr {$high_bar + $contact}]
    paint_box locali $inverted_gate_x $low_bar $bar_x2 [expr {$high_bar + $contact}]

    # ports and the internal node label
    pin_label A locali [expr {$input_x - 0.085}] [expr {$input_y - 0.085}] [expr {$input_x + 0.085}] [expr {$input_y + 0.085}] 1 input signal
    pin_label Y locali [expr {$output_pin - 0.085}] [expr {$input_y - 0.085}] [expr {$output_pin + 0.085}] [expr {$input_y + 0.085}] 2 output signal
    supply_labels $width 3
    place_box $inverted_gate_x [expr {$high_bar - 0.2}] $bar_x2 [expr {$high_bar - 0.03}]
    label inverted FreeSans 20 0 0 0 c locali
}
