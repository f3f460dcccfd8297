namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH24COMP_1/TH24COMP_1.cdl TH24COMP_1]

    # The floorplan fixes the gate contacts on the li1 levels of the inputs
    # between the stripes, so each stripe has a largest width, and every
    # device of a stripe must share one type and one width. MPHOLD lies in the
    # band of the other hold pfets and shares their width.
    lassign [floorplan $cdl TH24COMP_1 {
        14 {
            set     n {MNSETA MNSETB MNSETC MNSETD}                  1.035
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC MNHOLDD}       0.73
            out_n   n {MNOUT}                                       0.96
            hold_p  p {MPHOLD MPHOLDA MPHOLDB MPHOLDC MPHOLDD}      0.845
            reset   p {MPRESETA MPRESETB MPRESETC MPRESETD}         1.185
            out_p   p {MPOUT}                                       1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH24COMP_1 $sites]

    # Gate columns: the set and hold-0 inputs A B D C, the hold-1 and reset
    # inputs B A C D, the fed-back Y, and Z of the output inverter. The first
    # three lie 0.01 um left of the pin grid and the fourth 0.01 um right of
    # it, so that the pad of D fits between B and C and the set stripe ends
    # in time for the reset columns on the grid. The li1 of A and of B in the
    # first two columns is 0.18 um wide, so that it covers both the contact
    # and the mcon square of the grid point on its track.
    set gates {0.71 1.19 1.67 2.17 3.12 3.6 4.08 4.56 5.115 6.065}
    set half_gate [expr {$gate_length / 2}]
    set n_set_top [expr {$n_bottom + $w(set)}]
    set n_hold_top [expr {$n_bottom + $w(hold_n)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_hold_bottom [expr {$p_top - $w(hold_p)}]
    set p_reset_bottom [expr {$p_top - $w(reset)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]

    # The reset stripe ends 0.25 um (poly.7) right of the gate of D, and the
    # hold band carries Z on to the gate of Y.
    paint_box ndiffusion 0.37 $n_bottom 2.51 $n_set_top
    paint_box ndiffusion 2.78 $n_bottom 5.455 $n_hold_top
    paint_box ndiffusion 5.725 $n_bottom 6.405 $n_out_top
    paint_box pdiffusion 0.37 $p_hold_bottom 2.51 $p_top
    paint_box pdiffusion 2.78 $p_reset_bottom 4.885 $p_top
    paint_box pdiffusion 4.7 $p_hold_bottom 5.455 $p_top
    paint_box pdiffusion 5.725 $p_out_bottom 6.405 $p_top

    # gates
    set n_tops [concat [lrepeat 4 $n_set_top] [lrepeat 5 $n_hold_top] [list $n_out_top]]
    set p_bottoms [concat [lrepeat 4 $p_hold_bottom] [lrepeat 4 $p_reset_bottom] [list $p_hold_bottom $p_out_bottom]]
    foreach x $gates n_top $n_tops p_bottom $p_bottoms {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Diffusion contacts, one a node, on the row next to each rail. The nodes
    # between the series hold pfets and between the reset pfets have none.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.495 0.95 1.43 1.92 2.385 2.905 3.36 3.84 4.32 4.9 5.33 5.85 6.28} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach x {0.495 1.43 2.385 2.905 4.9 5.33 5.85 6.28} {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # Each input runs on a li1 level of its own, A at 1.11, B at 1.45, C at
    # 1.79 and D at 2.13 um, between the tracks. The gate contacts of the set
    # columns sit on the level of C, where both stripes of each column leave
    # the most room, and those of the reset columns 0.19 um or more above the
    # hold stripe. The reset column of B comes first, so that B ends on its
    # level and A passes under it.
    foreach x {0.71 1.19 1.67 2.17} {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] 1.71 [expr {$x1 + $contact + 0.05}] 2.04
        poly_contact $x1 1.79
    }
    foreach {x y} {3.12 1.45 3.6 1.21 4.08 1.21 4.56 1.21} {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x1 + $contact + 0.05}] [expr {$y + $contact + 0.08}]
        poly_contact $x1 $y
    }

    # The contact of Y sits on a poly stub right of its column, clear of the
    # li1 of Z, and that of the output gate on a stub left of its column,
    # clear of the output.
    paint_box poly 5.185 1.71 5.455 2.04
    poly_contact 5.235 1.79
    paint_box poly 5.7 1.36 6.14 1.69
    poly_contact 5.75 1.44

    # supplies
    foreach x {1.92 3.36 4.32 5.85} {
        paint_box locali [expr {$x - 0.165}] 0 [expr {$x + 0.165}] [expr {$n_contact + $contact}]
    }
    foreach x {1.43 2.905 5.85} {
        paint_box locali [expr {$x - 0.165}] $p_contact [expr {$x + 0.165}] $height
    }

    # set_m and hold_n, each joined by a bar above its contacts
    foreach x {0.495 1.43 2.385} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.94
    }
    paint_box locali 0.41 0.77 2.47 0.94
    foreach x {2.905 3.84 4.9} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.86
    }
    paint_box locali 2.82 0.69 4.985 0.86

    # inputs, each on its own level
    paint_box locali 0.625 1.11 0.805 2.12
    paint_box locali 0.625 1.11 3.685 1.28
    paint_box locali 3.515 1.11 3.685 1.46
    paint_box locali 1.105 1.45 1.285 2.12
    paint_box locali 1.105 1.45 3.285 1.62
    paint_box locali 2.005 1.79 4.165 1.96
    paint_box locali 3.995 1.13 4.165 1.96
    paint_box locali 1.505 1.79 1.835 1.96
    paint_box locali 1.595 1.79 1.765 2.3
    paint_box locali 1.595 2.13 4.645 2.3
    paint_box locali 4.475 1.13 4.645 2.3

    # The node Z between the set gates of A and B is enclosed by set_m, and
    # the hold-0 pfets lie on both sides of the reset stack and of Z, so Z
    # runs on met1 over track 1 and hold_p on met1 along track 7. The met1
    # of Z lies 0.06 um below the track, so that its vias leave the li1 of Z
    # 0.17 um under the bar of set_m.

    # internal node Z, on met1 from the set stripe to the hold stripe, and
    # on li1 from the reset stripe to the output gate
    foreach x {0.95 5.33} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.6
        paint_box viali [expr {$x - 0.085}] 0.41 [expr {$x + 0.085}] 0.58
    }
    paint_box metal1 0.805 0.38 5.475 0.61
    paint_box locali 5.245 0.27 5.415 1.28
    paint_box locali 4.815 1.11 4.985 3.06
    paint_box locali 4.815 1.11 5.92 1.28
    paint_box locali 5.75 1.11 5.92 1.69

    # hold_p, from the pfets of A and of C to the Y-gated pfet, on track 7
    set track [track_y 7]
    foreach x {0.495 2.385 5.33} {
        paint_box locali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] 3.06
        paint_box viali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 0.35 [expr {$track - 0.115}] 5.475 [expr {$track + 0.115}]

    # output Y and its feedback to the hold gates
    paint_box locali 5.235 1.71 5.405 2.3
    paint_box locali 5.235 2.13 6.565 2.3
    paint_box locali 6.195 0.27 6.565 3.06

    # ports and the internal node label
    pin_label A locali 0.635 1.21 0.805 1.38 1 input signal
    pin_label B locali 1.115 1.58 1.285 1.75 2 input signal
    pin_label C locali 3.995 1.58 4.165 1.75 3 input signal
    pin_label D locali 4.475 1.95 4.645 2.12 4 input signal
    pin_label Y locali 6.395 1.58 6.565 1.75 5 output signal
    supply_labels $width 6
    place_box 4.815 1.6 4.985 1.77
    label Z FreeSans 20 0 0 0 c locali
}
