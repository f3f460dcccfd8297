namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH34W2_1/TH34W2_1.cdl TH34W2_1]

    # The floorplan fixes the gate contacts on the li1 levels of the inputs
    # between the stripes, so each stripe has a largest width, and every
    # device of a stripe must share one type and one width.
    lassign [floorplan $cdl TH34W2_1 {
        17 {
            set     n {MNSETA MNSETAB MNSETAC MNSETAD MNSETB MNSETC MNSETD}                  1.065
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC MNHOLDD}                             1.065
            out_n   n {MNOUT}                                                              0.89
            hold_p  p {MPHOLD MPHOLDA MPHOLDAB MPHOLDAC MPHOLDAD MPHOLDB MPHOLDC MPHOLDD}   0.52
            reset   p {MPRESETA MPRESETB MPRESETC MPRESETD}                                1.195
            out_p   p {MPOUT}                                                              1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH34W2_1 $sites]

    # gate columns: set A, set B C D under A, series set B C D, hold and reset B A C D, hold Y, output
    # Columns 0 to 10 lie on the pin grid in x, so that the li1 of an input
    # that crosses a track at its gate contact covers the whole mcon square.
    set gates {0.72 1.2 1.68 2.16 2.64 3.12 3.6 4.56 5.04 5.52 6.0 6.68 7.63}
    set half_gate [expr {$gate_length / 2}]

    # All stripes but the output's reach n_low and p_high, so that the gate
    # contacts between the wide stripes keep 0.19 um from the nfets and
    # 0.235 um from the pfets.
    set n_set_top [expr {$n_low + $w(set)}]
    set n_hold_top [expr {$n_low + $w(hold_n)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_hold_bottom [expr {$p_high - $w(hold_p)}]
    set p_reset_bottom [expr {$p_high - $w(reset)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]

    # diffusion
    paint_box ndiffusion 0.38 $n_low 3.94 $n_set_top
    paint_box ndiffusion 4.21 $n_low 7.02 $n_hold_top
    paint_box ndiffusion 7.29 $n_bottom 7.97 $n_out_top
    paint_box pdiffusion 0.38 $p_hold_bottom 4.3 $p_high
    paint_box pdiffusion 3.92 $p_reset_bottom 6.36 $p_high
    paint_box pdiffusion 6.215 $p_hold_bottom 7.02 $p_high
    paint_box pdiffusion 7.29 $p_out_bottom 7.97 $p_top

    # gates
    set n_bottoms [concat [lrepeat 12 $n_low] [list $n_bottom]]
    set n_tops [concat [lrepeat 7 $n_set_top] [lrepeat 5 $n_hold_top] [list $n_out_top]]
    set p_bottoms [concat [lrepeat 7 $p_hold_bottom] [lrepeat 4 $p_reset_bottom] [list $p_hold_bottom $p_out_bottom]]
    set p_tops [concat [lrepeat 12 $p_high] [list $p_top]]
    foreach x $gates n_gate_bottom $n_bottoms n_top $n_tops p_bottom $p_bottoms p_gate_top $p_tops {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_gate_bottom $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_gate_top
        paint_box poly $x1 [expr {$n_gate_bottom - $gate_extension}] $x2 [expr {$p_gate_top + $gate_extension}]
    }

    # diffusion contacts, one a node, on the row next to each rail
    # The VPWR contact between the pfets of B and C sits 65 nm higher than the
    # others, so that hold_q passes under it.
    set n_contact 0.35
    set p_contact 2.81
    set p_supply_contact 2.875
    foreach x {0.505 0.96 1.44 1.92 2.4 3.815 4.335 4.8 5.28 5.76 6.215 6.895 7.415 7.845} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach {x y} [list 0.505 $p_contact 0.96 $p_contact 2.4 $p_contact 2.88 $p_supply_contact 3.36 $p_contact \
            4.08 $p_contact 6.34 $p_contact 6.895 $p_contact 7.415 $p_contact 7.845 $p_contact] {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $y [expr {$x1 + $contact}] [expr {$y + $contact}]
    }

    # Each input runs on a li1 level of its own between the tracks, A at 1.03,
    # B at 1.49, C at 1.83 and D at 2.17 um. A gate contact sits on its
    # input's level, except that the contact of column 0 sits on the level of
    # B, and so do those of the reset columns, 0.19 um above the hold stripe
    # and 0.24 um under the reset stripe at their rooms. The reset column of B
    # comes first, so that B ends on its level and A rises past it, and C and
    # D step up onto tracks 5 and 6 over the contact of A. The contact of the
    # output gate sits on a poly stub left of the gate, so that its li1 keeps
    # clear of the output.
    foreach {x y} {0.72 1.49 1.2 1.49 1.68 1.83 2.16 2.17 2.64 1.49 3.12 1.83 3.6 2.17 4.56 1.49 5.04 1.49 5.52 1.49 6.0 1.49 6.68 2.05} {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + $contact + 0.05}] [expr {$y + $contact + 0.08}]
        poly_contact $x1 $y
    }
    paint_box poly 7.265 1.29 7.705 1.62
    poly_contact 7.315 1.37

    # supplies
    foreach x {1.44 2.4 4.8 5.76 7.415} {
        paint_box locali [expr {$x - 0.165}] 0 [expr {$x + 0.165}] [expr {$n_contact + $contact}]
    }
    foreach {x y} [list 2.88 $p_supply_contact 4.08 $p_contact 7.415 $p_contact] {
        paint_box locali [expr {$x - 0.165}] $y [expr {$x + 0.165}] $height
    }

    # set_a and hold_n on the lowest level
    foreach x {0.96 1.92 4.335 5.28 6.215} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.86
    }
    paint_box locali 0.875 0.69 2.005 0.86
    paint_box locali 4.25 0.69 6.3 0.86

    # hold_q on the highest level, lowered under the contact of hold_p
    paint_box locali 0.42 2.35 0.59 3.06
    foreach x {2.4 3.36} {
        paint_box locali [expr {$x - 0.085}] 2.51 [expr {$x + 0.085}] 3.06
    }
    paint_box locali 0.42 2.35 1.8 2.52
    paint_box locali 1.6 2.35 1.8 2.68
    paint_box locali 1.6 2.51 3.445 2.68

    # inputs, each on its own level, B with a tab up to the pin grid
    paint_box locali 0.635 1.03 0.805 1.75
    paint_box locali 0.635 1.03 5.125 1.2
    paint_box locali 4.955 1.03 5.125 1.75
    paint_box locali 1.035 1.49 4.725 1.66
    paint_box locali 1.115 1.49 1.285 1.75
    paint_box locali 1.515 1.83 4.125 2.0
    paint_box locali 3.955 1.83 4.125 2.12
    paint_box locali 3.955 1.95 5.605 2.12
    paint_box locali 5.435 1.21 5.605 2.12
    paint_box locali 1.995 2.17 3.785 2.34
    paint_box locali 3.615 2.17 3.785 2.49
    paint_box locali 3.615 2.32 6.085 2.49
    paint_box locali 5.915 1.21 6.085 2.49

    # Z and hold_p cross the cell, where the input levels and the local nets
    # fill li1, so each joins its contacts on met1 along the track over its
    # contact row, which takes no li1 across the input levels.

    # internal node Z, on track 1 and on li1 from its pfet contact to the output gate
    foreach x {0.505 3.815 6.895} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.64
        paint_box viali [expr {$x - 0.085}] 0.47 [expr {$x + 0.085}] 0.64
    }
    paint_box metal1 0.36 0.44 7.04 0.67
    paint_box locali 6.255 1.37 6.425 3.06
    paint_box locali 6.81 0.27 6.98 1.54
    paint_box locali 6.255 1.37 7.565 1.54

    # hold_p, from the pfets of A and of B C D in series to the Y-gated pfet, on track 7
    foreach x {0.96 6.895} {
        paint_box locali [expr {$x - 0.085}] 2.69 [expr {$x + 0.085}] 3.06
        paint_box viali [expr {$x - 0.085}] 2.69 [expr {$x + 0.085}] 2.86
    }
    paint_box metal1 0.815 2.66 7.04 2.89

    # output Y and its feedback to the hold gates
    paint_box locali 6.595 1.97 6.765 2.3
    paint_box locali 6.595 2.05 7.76 2.22
    paint_box locali 7.76 0.27 8.005 3.06

    # ports and the internal node label
    pin_label A locali 0.635 1.21 0.805 1.38 1 input signal
    pin_label B locali 1.115 1.58 1.285 1.75 2 input signal
    pin_label C locali 5.435 1.21 5.605 1.38 3 input signal
    pin_label D locali 5.915 1.58 6.085 1.75 4 input signal
    pin_label Y locali 7.835 1.58 8.005 1.75 5 output signal
    supply_labels $width 6
    place_box 6.255 2.0 6.425 2.17
    label Z FreeSans 20 0 0 0 c locali
}
