namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH23_1/TH23_1.cdl TH23_1]

    # The floorplan fixes the gate contacts and the li1 wires between the
    # stripes, so each stripe has a largest width, and every device of a
    # stripe must share one type and one width. MPHOLD lies in the band of the
    # other hold pfets and shares their width.
    lassign [floorplan $cdl TH23_1 {
        12 {
            set     n {MNSETA MNSETAB MNSETAC MNSETB MNSETBC}               0.97
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC}                     0.97
            out_n   n {MNOUT}                                              0.65
            hold_p  p {MPHOLD MPHOLDA MPHOLDAB MPHOLDAC MPHOLDB MPHOLDBC}  0.505
            reset   p {MPRESETA MPRESETB MPRESETC}                         1.185
            out_p   p {MPOUT}                                              1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH23_1 $sites]

    # gate columns: the set and hold-0 inputs B C A B C, the reset and hold-1
    # inputs C B A, the fed-back Y, and Z of the output inverter
    set gates {0.475 0.905 1.335 1.815 2.235 2.71 3.14 3.64 4.275 5.285}
    set half_gate [expr {$gate_length / 2}]

    # diffusion
    foreach {stripe side x1 x2} {
        set     n 0.135 2.56
        hold_n  n 2.385 4.615
        out_n   n 4.945 5.625
        hold_p  p 0.135 2.56
        reset   p 2.385 3.965
        hold_p  p 3.79  4.615
        out_p   p 4.945 5.625
    } {
        if {$side eq "n"} {
            paint_box ndiffusion $x1 $n_bottom $x2 [expr {$n_bottom + $w($stripe)}]
        } else {
            paint_box pdiffusion $x1 [expr {$p_top - $w($stripe)}] $x2 $p_top
        }
    }

    # gates
    set n_stripes {set set set set set hold_n hold_n hold_n hold_n out_n}
    set p_stripes {hold_p hold_p hold_p hold_p hold_p reset reset reset hold_p out_p}
    foreach x $gates n_stripe $n_stripes p_stripe $p_stripes {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 [expr {$n_bottom + $w($n_stripe)}]
        paint_box $p_type $x1 [expr {$p_top - $w($p_stripe)}] $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Each node has one diffusion contact, on the rail side of its stripe. The
    # nodes between the series gates B and C of the set stack and of the hold-0
    # network, and those between the reset gates, have none.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.26 0.69 1.12 1.575 2.495 2.925 3.39 3.855 4.49 5.07 5.5} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach x {0.26 0.69 1.12 1.575 2.495 4.06 4.49 5.07 5.5} {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }

    # Gate contacts, each a poly pad and the lower left corner of its contact.
    # C reaches its two middle columns through one pad on a poly bridge.
    foreach {px1 py1 px2 py2 cx cy} {
        0.34  1.91  0.61  2.24  0.39  1.99
        0.77  1.37  1.04  1.70  0.82  1.45
        1.20  2.05  1.47  2.38  1.25  2.13
        1.68  1.71  1.95  2.04  1.73  1.79
        2.16  1.37  2.785 1.70  2.41  1.45
        3.005 1.37  3.275 1.70  3.055 1.45
        3.505 1.37  3.775 1.70  3.555 1.45
        4.345 2.05  4.615 2.38  4.395 2.13
        4.915 1.08  5.245 1.35  4.995 1.13
    } {
        paint_box poly $px1 $py1 $px2 $py2
        poly_contact $cx $cy
    }

    # supplies
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    foreach x {0.69 2.495 3.39 5.07} {
        paint_box locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_li_top
    }
    foreach x {0.69 2.495 5.07} {
        paint_box locali [expr {$x - 0.085}] $p_li_bottom [expr {$x + 0.085}] $height
    }

    # set_a and hold_n, each along the n side over its ground contact
    paint_box locali 0.175 0.27 0.345 0.94
    paint_box locali 1.035 0.27 1.205 0.94
    paint_box locali 0.175 0.77 1.205 0.94
    paint_box locali 2.84 0.27 3.01 0.94
    paint_box locali 3.77 0.27 3.94 0.94
    paint_box locali 2.84 0.77 3.94 0.94

    # internal node Z, from the set stack over hold_n to the hold devices, the
    # reset stack and the output gate
    paint_box locali 1.49 0.27 1.66 0.94
    paint_box locali 1.49 0.77 2.5 0.94
    paint_box locali 2.33 0.77 2.5 1.28
    paint_box locali 2.33 1.11 5.245 1.28
    paint_box locali 4.915 1.11 5.245 1.30
    paint_box locali 4.405 0.27 4.575 1.28
    paint_box locali 3.975 1.11 4.145 3.06

    # output Y, and its feedback to the hold gates, whose pad sits right of
    # its column so that its li1 keeps clear of Z
    paint_box locali 4.315 2.13 5.415 2.30
    paint_box locali 5.415 0.27 5.605 3.06

    # inputs
    paint_box locali 1.17 2.13 3.725 2.30
    paint_box locali 3.515 1.45 3.725 2.30
    paint_box locali 3.475 1.45 3.805 1.62
    paint_box locali 0.39 1.79 0.56 2.24
    paint_box locali 0.39 1.79 3.225 1.96
    paint_box locali 3.035 1.45 3.225 1.96
    paint_box locali 2.975 1.45 3.305 1.62
    paint_box locali 0.74 1.45 2.66 1.62
    paint_box locali 1.115 1.21 1.285 1.62

    # hold_p must cross Z, and hold_a the pad of A, so both run on met1 along
    # track 7
    set track [track_y 7]
    foreach x {0.26 1.12 1.575 4.49} {
        set x1 [expr {$x - $contact / 2}]
        paint_box locali $x1 [expr {$track - $contact / 2}] [expr {$x1 + $contact}] [expr {$p_contact + $contact + $li_contact_end}]
        paint_box viali $x1 [expr {$track - $contact / 2}] [expr {$x1 + $contact}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 0.115 [expr {$track - 0.115}] 1.265 [expr {$track + 0.115}]
    paint_box metal1 1.43 [expr {$track - 0.115}] 4.635 [expr {$track + 0.115}]

    # ports and the internal node label
    pin_label A locali 3.515 1.58 3.685 1.75 1 input signal
    pin_label B locali 3.035 1.58 3.205 1.75 2 input signal
    pin_label C locali 1.115 1.21 1.285 1.38 3 input signal
    pin_label Y locali 5.435 1.58 5.605 1.75 4 output signal
    supply_labels $width 5
    place_box 1.9 0.77 2.07 0.94
    label Z FreeSans 20 0 0 0 c locali
}
