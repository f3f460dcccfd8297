namespace eval hebal::template {
    set cdl [hebal::cdl::read cells/TH33_1/TH33_1.cdl TH33_1]

    # The floorplan fixes the gate contacts and the li1 levels of the inputs
    # between the stripes, so each stripe has a largest width, and every
    # device of a stripe must share one type and one width. MPHOLD lies in the
    # band of the other hold pfets and shares their width.
    lassign [floorplan $cdl TH33_1 {
        12 {
            set     n {MNSETA0 MNSETB0 MNSETC0 MNSETA1 MNSETB1 MNSETC1}  0.96
            hold_n  n {MNHOLD MNHOLDA MNHOLDB MNHOLDC}                   1.09
            out_n   n {MNOUT}                                           0.96
            hold_p  p {MPHOLD MPHOLDA MPHOLDB MPHOLDC}                   0.715
            reset   p {MPRESETA MPRESETB MPRESETC}                      1.195
            out_p   p {MPOUT}                                           1.195
        }
    }] sites widths n_type p_type
    array set w $widths

    set width [start TH33_1 $sites]

    # Gate columns: A B C of the first set finger under the reset stack, C B
    # A of the second finger, the fed-back Y, B C A of the hold-1 nfets under
    # the hold-0 pfets, and Z of the output inverter. The two set fingers
    # share the ground contact between them, and the second shares its Z
    # contact with MNHOLD.
    set gates {0.475 0.955 1.375 1.805 2.225 2.645 3.135 3.615 4.095 4.575 5.22}
    set n_stripes {set set set set set set hold_n hold_n hold_n hold_n out_n}
    set p_stripes {reset reset reset {} {} {} hold_p hold_p hold_p hold_p out_p}
    set half_gate [expr {$gate_length / 2}]

    # The hold nfets start at n_low, so that their stripe holds 1.09 um under
    # the n-well spacing.
    set bottom(set) $n_bottom
    set bottom(hold_n) $n_low
    set bottom(out_n) $n_bottom

    # Where a row changes height at a shared contact, each stripe runs
    # 0.25 um past its own gate and stops 0.075 um short of the next one, and
    # the output pfet also keeps 0.235 um from the gate contact of A. The p
    # row breaks over the second set finger.
    foreach {stripe side x1 x2} {
        set     n 0.135 2.97
        hold_n  n 2.795 4.9
        out_n   n 4.725 5.605
        reset   p 0.135 1.715
        hold_p  p 2.795 4.915
        out_p   p 4.895 5.605
    } {
        if {$side eq "n"} {
            paint_box ndiffusion $x1 $bottom($stripe) $x2 [expr {$bottom($stripe) + $w($stripe)}]
        } else {
            paint_box pdiffusion $x1 [expr {$p_top - $w($stripe)}] $x2 $p_top
        }
    }

    # Gates. The columns of the second set finger end in their gate
    # contacts, clear of the p row.
    set set_tops {1.69 1.69 2.17}
    foreach x $gates n_stripe $n_stripes p_stripe $p_stripes {
        set x1 [expr {$x - $half_gate}]
        set x2 [expr {$x + $half_gate}]
        set y1 $bottom($n_stripe)
        paint_box $n_type $x1 $y1 $x2 [expr {$y1 + $w($n_stripe)}]
        if {$p_stripe ne ""} {
            paint_box $p_type $x1 [expr {$p_top - $w($p_stripe)}] $x2 $p_top
            set top [expr {$p_top + $gate_extension}]
        } else {
            set set_tops [lassign $set_tops top]
        }
        paint_box poly $x1 [expr {$y1 - $gate_extension}] $x2 $top
    }

    # Each node has a diffusion contact on the rail side of its stripe, and
    # the output Y a full column on each side. The nodes inside the stacks
    # have none.
    set n_contact 0.35
    set p_contact 2.81
    foreach x {0.26 1.59 2.92 3.375 3.855 4.335 4.79} {
        set x1 [expr {$x - $contact / 2}]
        paint_box ndcontact $x1 $n_contact [expr {$x1 + $contact}] [expr {$n_contact + $contact}]
        paint_box pdcontact $x1 $p_contact [expr {$x1 + $contact}] [expr {$p_contact + $contact}]
    }
    contact_column ndcontact 5.395 $n_bottom $w(out_n)
    contact_column pdcontact 5.395 [expr {$p_top - $w(out_p)}] $w(out_p)

    # Gate contacts, each a poly pad and the lower left corner of its
    # contact. The first finger's columns take theirs on the one level that
    # keeps 0.19 um from the set stripe and 0.235 um from the reset stack,
    # and one pad bridges the two C columns. B of the second finger shares
    # that level, and A sits higher, clear of the hold stripes. The hold
    # columns share one level, and the output gate takes its contact beside
    # its column, clear of Y. The contact of C lies 5 nm left of the middle
    # of its pad, so that its NPC merges with that of B in the first finger
    # and keeps 0.27 um from that of B in the second.
    foreach {px1 py1 px2 py2 cx cy} {
        0.34  1.36  0.61  1.69  0.39  1.44
        0.82  1.36  1.09  1.69  0.87  1.44
        1.3   1.36  1.88  1.69  1.5   1.44
        2.09  1.36  2.36  1.69  2.14  1.44
        2.51  1.84  2.78  2.17  2.56  1.92
        3.0   1.715 3.27  2.045 3.05  1.795
        3.48  1.715 3.75  2.045 3.53  1.795
        3.96  1.715 4.23  2.045 4.01  1.795
        4.44  1.715 4.71  2.045 4.49  1.795
        5.005 1.36  5.275 1.69  5.055 1.44
    } {
        paint_box poly $px1 $py1 $px2 $py2
        poly_contact $cx $cy
    }

    # supplies
    set n_li_top [expr {$n_contact + $contact + $li_contact_end}]
    set p_li_bottom [expr {$p_contact - $li_contact_end}]
    foreach x {1.59 4.79} {
        paint_box locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_li_top
    }
    foreach x {0.26 3.855 4.79} {
        paint_box locali [expr {$x - 0.085}] $p_li_bottom [expr {$x + 0.085}] $height
    }

    # The ground contact between the hold_n contacts has its li1 widened
    # sideways instead of raised, so that the hold_n strap passes over it
    # low enough to leave the inputs their levels above.
    paint_box locali 3.69 0 4.02 [expr {$n_contact + $contact}]

    # hold_n, along the n side over its ground contact
    paint_box locali 3.29 0.27 3.46 0.86
    paint_box locali 4.25 0.27 4.42 0.86
    paint_box locali 3.29 0.69 4.42 0.86

    # hold_p on met1 along track 7, under which A passes on li1
    set track [track_y 7]
    foreach x {3.375 4.335} {
        paint_box locali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$p_contact + $contact + $li_contact_end}]
        paint_box viali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 3.23 [expr {$track - 0.115}] 4.48 [expr {$track + 0.115}]

    # Z joins the two set fingers on met1 along track 1, and rises on met1
    # to the contacts of the reset stack and MPHOLD, which li1 joins along
    # the p side, and to the output gate.
    set track [track_y 1]
    foreach x {0.26 2.92} {
        paint_box locali [expr {$x - 0.085}] 0.27 [expr {$x + 0.085}] 0.64
        paint_box viali [expr {$x - 0.085}] [expr {$track - $contact / 2}] [expr {$x + 0.085}] [expr {$track + $contact / 2}]
    }
    paint_box metal1 0.115 [expr {$track - 0.115}] 5.255 [expr {$track + 0.115}]
    paint_box locali 1.505 2.73 3.005 3.06
    paint_box locali 2.315 2.69 2.485 2.73
    paint_box viali 2.315 2.69 2.485 2.86
    paint_box metal1 2.33 $track 2.47 2.63
    paint_box metal1 2.285 2.63 2.515 2.92
    paint_box locali 5.055 1.36 5.225 1.69
    paint_box viali 5.055 1.44 5.225 1.61
    paint_box metal1 5.025 $track 5.255 1.41
    paint_box metal1 4.995 1.41 5.285 1.64

    # Inputs. C leaves its bridge below B, B leaves the first finger above C
    # and drops to its own level at the second, and A runs above both from
    # end to end. Each level lies between two tracks, except that of A,
    # which covers track 6, and each vertical piece that crosses a track
    # covers the mcon square of the grid point on it, as the pin grid asks.
    paint_box locali 1.42 1.44 1.765 1.61
    paint_box locali 1.595 1.03 1.765 1.61
    paint_box locali 1.595 1.03 4.18 1.2
    paint_box locali 3.995 1.03 4.18 2.12

    paint_box locali 0.87 1.36 1.04 1.95
    paint_box locali 0.87 1.78 2.31 1.95
    paint_box locali 2.075 1.37 2.31 1.95
    paint_box locali 2.06 1.44 2.39 1.61
    paint_box locali 2.06 1.37 3.7 1.54
    paint_box locali 3.515 1.37 3.7 2.12

    paint_box locali 0.39 1.36 0.56 2.49
    paint_box locali 0.39 2.32 4.66 2.49
    paint_box locali 2.555 1.84 2.73 2.49
    paint_box locali 4.475 1.715 4.66 2.49

    # Output Y, and its feedback to the hold gate on met1
    paint_box locali 3.035 1.715 3.22 2.12
    paint_box viali 3.05 1.795 3.22 1.965
    paint_box metal1 3.02 1.735 3.25 2.025
    paint_box metal1 3.02 1.795 5.595 1.995
    paint_box locali 5.395 0.27 5.605 3.06
    paint_box viali 5.395 1.9 5.565 2.07
    paint_box metal1 5.365 1.84 5.595 2.13

    # ports and the internal node label
    pin_label A locali 0.635 2.32 0.805 2.49 1 input signal
    pin_label B locali 2.075 1.58 2.245 1.75 2 input signal
    pin_label C locali 1.595 1.21 1.765 1.38 3 input signal
    pin_label Y locali 5.435 1.58 5.605 1.75 4 output signal
    supply_labels $width 5
    place_box 0.175 0.27 0.345 0.44
    label Z FreeSans 20 0 0 0 c locali
}
