namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH33_1/TH33_1.cdl TH33_1]

    # The floorplan fixes the gate contacts and the li1 levels of the inputs
    # between the stripes, so each stripe has a largest width, and every
    # device of a stripe must share one type and one width. MPHOLD lies in the
    # band of the other hold pfets and shares their width.
    lassign [floorplan $cdl TH33_1 {
        11 {
            set     n {MNSETA MNSETB MNSETC}           1.035
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC}  0.73
            out_n   n {MNOUT}                          0.96
            hold_p  p {MPHOLD MPHOLDA MPHOLDB MPHOLDC}  0.715
            reset   p {MPRESETA MPRESETB MPRESETC}     1.195
            out_p   p {MPOUT}                          1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH33_1 $sites]

    # Gate columns: A B C of the set stack over the hold-0 pfets, A B C of
    # the hold-1 nfets under the reset stack, the fed-back Y, and Z of the
    # output inverter. The n and the p row share every column, so that the
    # first seven need no break in either row.
    set gates {0.475 0.955 1.435 2.16 2.64 3.12 3.6 4.55}
    set half_gate [expr {$gate_length / 2}]

    # Where a row changes height between two columns, each stripe runs
    # 0.25 um past its last gate and stops at least 0.075 um short of the
    # next one, so that the taller keeps clear of the gate of the other. Both
    # rows step between the set and the hold-1 columns, which lie 0.725 um
    # apart. The end of the set stack then lies 0.315 um from the gate
    # contact of A, and the end of the reset stack as far from that of C,
    # more than the 0.19 and 0.235 um that they need, and the hold-1 columns
    # lie on the pin grid in x.
    foreach {stripe side x1 x2} {
        set     n 0.135 1.76
        hold_n  n 1.585 3.94
        out_n   n 4.21  4.89
        hold_p  p 0.135 2.005
        reset   p 1.835 3.445
        hold_p  p 3.27  3.94
        out_p   p 4.21  4.89
    } {
        if {$side eq "n"} {
            paint_box ndiffusion $x1 $n_bottom $x2 [expr {$n_bottom + $w($stripe)}]
        } else {
            paint_box pdiffusion $x1 [expr {$p_top - $w($stripe)}] $x2 $p_top
        }
    }

    # gates
    set n_stripes {set set set hold_n hold_n hold_n hold_n out_n}
    set p_stripes {hold_p hold_p hold_p reset reset reset hold_p out_p}
    foreach x $gates n_stripe $n_stripes p_stripe $p_stripes {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        paint_box $n_type $x1 $n_bottom $x2 [expr {$n_bottom + $w($n_stripe)}]
        paint_box $p_type $x1 [expr {$p_top - $w($p_stripe)}] $x2 $p_top
        paint_box poly $x1 [expr {$n_bottom - $gate_extension}] $x2 [expr {$p_top + $gate_extension}]
    }

    # Each node has a diffusion contact on the rail side of its stripe, and Z
    # at the end of the set stack a second one above it where the stripe
    # holds it. The nodes inside the series stacks have none, and the output
    # Y a full column on each side.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.26 1.8 2.4 2.88 3.36 3.815 4.335} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
    }
    foreach x {0.26 0.715 1.195 1.8 3.36 3.815 4.335} {
        set x1 [expr {$x - $contact / 2}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }
    set upper [expr {$n_contact + 2 * $contact}]
    if {$upper + $contact + $diff_contact_end <= $n_bottom + $w(set) + 1e-9} {
        paint_box ndcontact 0.175 $upper 0.345 [expr {$upper + $contact}]
    }
    contact_column ndcontact 4.68 $n_bottom $w(out_n)
    contact_column pdcontact 4.68 [expr {$p_top - $w(out_p)}] $w(out_p)

    # Gate contacts, each a poly pad and the lower left corner of its
    # contact. The set columns take theirs above the set stack on the levels
    # of A, B and C, the hold-1 columns theirs on one level under the reset
    # stack. The contacts of Y and of the output gate sit on stubs beside
    # their columns, so that their li1 keeps clear of Z and of Y.
    foreach {px1 py1 px2 py2 cx cy} {
        0.34  1.435 0.61  1.765 0.39  1.515
        0.82  1.485 1.09  1.815 0.87  1.565
        1.3   1.84  1.57  2.17  1.35  1.92
        2.025 1.13  2.295 1.46  2.075 1.21
        2.505 1.13  2.775 1.46  2.555 1.21
        2.985 1.13  3.255 1.46  3.035 1.21
        3.525 1.84  3.945 2.17  3.725 1.92
        4.21  1.36  4.625 1.69  4.26  1.44
    } {
        paint_box poly $px1 $py1 $px2 $py2
        poly_contact $cx $cy
    }

    # supplies
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    foreach x {1.8 2.88 4.335} {
        paint_box locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_li_top
    }
    foreach x {0.715 1.8 4.335} {
        paint_box locali [expr {$x - 0.085}] $p_li_bottom [expr {$x + 0.085}] $height
    }

    # hold_n, along the n side over its ground contact
    paint_box locali 2.315 0.27 2.485 0.94
    paint_box locali 3.275 0.27 3.445 0.94
    paint_box locali 2.315 0.77 3.445 0.94

    # Z leaves the set stack at the left end of the cell and the hold-1
    # network at the right end, with the ground contacts and hold_n between,
    # so the two n contacts are joined on met1 along track 1. From the right
    # one, Z rises to the contact of the reset stack and to the output gate.
    set track [track_y 1]
    foreach x {0.26 3.815} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.94
        paint_box viali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 0.115 [expr {$track - 0.115}] 3.96 [expr {$track + 0.115}]
    paint_box locali 3.73 0.27 3.9 1.72
    paint_box locali 3.275 1.55 3.9 1.72
    paint_box locali 3.275 1.55 3.445 3.06
    paint_box locali 3.73 1.44 4.51 1.61

    # Inputs, each from its set column on a level of its own to its hold-1
    # column: A on the lowest level, dropping to it from its gate contact, B
    # on the middle one and C on the highest, each dropping at its hold-1
    # column. Each level covers the mcon squares of the track through it, A
    # of track 3, B of track 4 and C of track 5. C drops left of its column,
    # so that it keeps clear of Z.
    paint_box locali 0.39 1.21 0.56 1.765
    paint_box locali 0.39 1.21 2.325 1.38
    paint_box locali 0.79 1.55 2.725 1.75
    paint_box locali 2.555 1.13 2.725 1.75
    paint_box locali 1.27 1.92 3.065 2.12
    paint_box locali 2.895 1.21 3.065 2.12
    paint_box locali 2.955 1.21 3.285 1.38

    # output Y, and its feedback to the hold gates
    paint_box locali 3.645 1.92 5.125 2.12
    paint_box locali 4.68 0.27 5.125 3.06

    # hold_p joins the hold-0 pfets of A, B and C to the hold pfet of Y
    # across the reset stack and Z, so it runs on met1 along track 7
    set track [track_y 7]
    foreach x {0.26 1.195 3.815} {
        paint_box locali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$p_contact + $contact + $li_contact_end}]
        paint_box viali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 0.115 [expr {$track - 0.115}] 3.96 [expr {$track + 0.115}]

    # ports and the internal node label
    pin_label A locali 1.115 1.21 1.285 1.38 1 input signal
    pin_label B locali 1.595 1.58 1.765 1.75 2 input signal
    pin_label C locali 2.075 1.95 2.245 2.12 3 input signal
    pin_label Y locali 4.955 1.58 5.125 1.75 4 output signal
    supply_labels $width 5
    place_box 3.73 1.55 3.9 1.72
    label Z FreeSans 20 0 0 0 c locali
}
