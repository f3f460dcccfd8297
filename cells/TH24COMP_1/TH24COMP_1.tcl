namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH24COMP_1/TH24COMP_1.cdl TH24COMP_1]

    # The floorplan fixes the gate contacts on the li1 levels of the inputs
    # between the stripes, so each stripe has a largest width, and every
    # device of a stripe must share one type and one width. MNHOLD and MPHOLD
    # lie in the stripes of the other hold devices and share their widths.
    lassign [floorplan $cdl TH24COMP_1 {
        14 {
            set     n {MNSETA MNSETB MNSETC MNSETD}                  0.97
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC MNHOLDD}       1.09
            out_n   n {MNOUT}                                       0.96
            hold_p  p {MPHOLD MPHOLDA MPHOLDB MPHOLDC MPHOLDD}      0.845
            reset   p {MPRESETA MPRESETB MPRESETC MPRESETD}         1.185
            out_p   p {MPOUT}                                       1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH24COMP_1 $sites]

    # Gate columns: the fed-back Y and the hold inputs A B D C, the set and
    # reset inputs B A C D, and Z of the output inverter. Y comes first, so
    # that Z leaves both hold stripes at the left edge and no input crosses
    # it. A, B and D lie 0.01 um left of the pin grid and C 0.01 um right of
    # it, so that the pad of D fits between B and C. The li1 of A and of B in
    # the hold columns is 0.18 um wide, so that it covers both the contact and
    # the mcon square of the grid point on its track.
    set gates {0.71 1.19 1.67 2.15 2.65 3.6 4.08 4.56 5.04 6.15}
    set half_gate [expr {$gate_length / 2}]

    # The hold nfets start at n_low, so that the spacing to the well leaves
    # them 1.09 um.
    set n_hold_bottom $n_low
    set n_hold_top [expr {$n_hold_bottom + $w(hold_n)}]
    set n_set_top [expr {$n_bottom + $w(set)}]
    set n_out_top [expr {$n_bottom + $w(out_n)}]
    set p_hold_bottom [expr {$p_top - $w(hold_p)}]
    set p_reset_bottom [expr {$p_top - $w(reset)}]
    set p_out_bottom [expr {$p_top - $w(out_p)}]

    # diffusion
    paint_box ndiffusion 0.37 $n_hold_bottom 2.99 $n_hold_top
    paint_box ndiffusion 3.26 $n_bottom 5.38 $n_set_top
    paint_box ndiffusion 5.81 $n_bottom 6.49 $n_out_top
    paint_box pdiffusion 0.37 $p_hold_bottom 2.99 $p_top
    paint_box pdiffusion 3.26 $p_reset_bottom 5.38 $p_top
    paint_box pdiffusion 5.81 $p_out_bottom 6.49 $p_top

    # gates
    set n_bottoms [concat [lrepeat 5 $n_hold_bottom] [lrepeat 5 $n_bottom]]
    set n_tops [concat [lrepeat 5 $n_hold_top] [lrepeat 4 $n_set_top] [list $n_out_top]]
    set p_bottoms [concat [lrepeat 5 $p_hold_bottom] [lrepeat 4 $p_reset_bottom] [list $p_out_bottom]]
    foreach x $gates n_start $n_bottoms n_top $n_tops p_bottom $p_bottoms {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_start $x2 $n_top
        paint_box $p_type $x1 $p_bottom $x2 $p_top
        paint_box poly $x1 [expr {$n_start - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Diffusion contacts, one a node, on the row next to each rail. The nodes
    # between the series hold pfets and between the reset pfets have none.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.495 0.975 1.43 1.91 2.4 2.865 3.385 3.84 4.32 4.8 5.255 5.935 6.365} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach x {0.495 0.975 1.91 2.865 3.385 5.255 5.935 6.365} {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # Each input runs on a li1 level of its own, A at 1.11, B at 1.45, C at
    # 1.79 and D at 2.13 um, between the tracks, and C and D step up by
    # 0.16 and 0.19 um past the hold stripes. The gate contacts of the hold
    # columns sit on the level of C, where both hold stripes leave the most
    # room, and those of the set columns on the level of B, 0.19 um above the
    # set stripe. B comes first in the set columns, so that B ends on its
    # level and A rises past it.
    foreach x {1.19 1.67 2.15 2.65} {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] 1.71 [expr {$x1 + $contact + 0.05}] 2.04
        poly_contact $x1 1.79
    }
    foreach x {3.6 4.08 4.56 5.04} {
        set x1 [expr {$x - $contact / 2}]
        paint_box poly [expr {$x1 - 0.05}] 1.37 [expr {$x1 + $contact + 0.05}] 1.7
        poly_contact $x1 1.45
    }

    # The contact of Y sits on its column on track 4, where Y comes in on
    # met1, and that of the output gate on a stub left of its column, clear
    # of the output.
    paint_box poly 0.575 1.5 0.845 1.83
    poly_contact 0.625 1.58
    paint_box poly 5.785 1.36 6.225 1.69
    poly_contact 5.835 1.44

    # supplies
    foreach x {1.43 2.4 4.8 5.935} {
        paint_box locali [expr {$x - 0.165}] 0 [expr {$x + 0.165}] [expr {$n_contact + $contact}]
    }
    foreach x {1.91 3.385 5.935} {
        paint_box locali [expr {$x - 0.165}] $p_contact [expr {$x + 0.165}] $height
    }

    # hold_n and set_m, each joined on met1 just above the VGND rail, so that
    # Z passes over their contacts on li1. The met1 lies 0.06 um below
    # track 1, so that the li1 under its vias stays 0.17 um below that of Z.
    foreach x {0.975 1.91 2.865 3.385 4.32 5.255} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.6
        paint_box viali [expr {$x - 0.085}] 0.41 [expr {$x + 0.085}] 0.58
    }
    paint_box metal1 0.83 0.38 3.01 0.61
    paint_box metal1 3.24 0.38 5.4 0.61

    # hold_p, on a level of its own above D and under the VPWR pad
    foreach x {0.975 2.865} {
        paint_box locali [expr {$x - 0.085}] 2.47 [expr {$x + 0.085}] 3.06
    }
    paint_box locali 0.89 2.47 2.95 2.64

    # inputs, each on its own level
    paint_box locali 1.105 1.11 1.285 2.12
    paint_box locali 1.105 1.11 4.165 1.28
    paint_box locali 3.995 1.11 4.165 1.75
    paint_box locali 1.585 1.45 1.765 2.12
    paint_box locali 1.585 1.45 3.765 1.62
    paint_box locali 2.485 1.79 3.685 1.96
    paint_box locali 3.465 1.79 3.685 2.12
    paint_box locali 3.465 1.95 4.645 2.12
    paint_box locali 4.475 1.37 4.645 2.12
    paint_box locali 1.985 1.79 2.315 1.96
    paint_box locali 2.075 1.79 2.245 2.3
    paint_box locali 2.075 2.13 3.295 2.3
    paint_box locali 3.125 2.13 3.295 2.49
    paint_box locali 3.125 2.32 5.125 2.49
    paint_box locali 4.955 1.37 5.125 2.49

    # internal node Z, up the left edge from both hold stripes, along the
    # bottom past the set stripe, and up to the reset stripe and the output
    # gate
    paint_box locali 0.285 0.27 0.58 0.6
    paint_box locali 0.285 0.27 0.455 3.06
    paint_box locali 0.285 2.73 0.58 3.06
    paint_box locali 3.755 0.27 3.925 0.94
    paint_box locali 0.285 0.77 6.005 0.94
    paint_box locali 5.17 2.73 5.465 3.06
    paint_box locali 5.295 0.77 5.465 3.06
    paint_box locali 5.835 0.77 6.005 1.69

    # output Y and its feedback to the hold gates on met1 along track 4
    paint_box locali 6.28 0.27 6.565 3.06
    paint_box locali 0.625 1.5 0.805 1.83
    paint_box viali 0.635 1.58 0.805 1.75
    paint_box viali 6.395 1.58 6.565 1.75
    paint_box metal1 0.575 1.55 6.625 1.78

    # ports and the internal node label
    pin_label A locali 1.115 1.21 1.285 1.38 1 input signal
    pin_label B locali 1.595 1.58 1.765 1.75 2 input signal
    pin_label C locali 4.475 1.58 4.645 1.75 3 input signal
    pin_label D locali 4.955 1.95 5.125 2.12 4 input signal
    pin_label Y locali 6.395 1.58 6.565 1.75 5 output signal
    supply_labels $width 6
    place_box 5.295 1.6 5.465 1.77
    label Z FreeSans 20 0 0 0 c locali
}
