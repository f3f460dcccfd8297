namespace eval hebal::template {
    hebal::cdl::read cells/TAP/TAP.cdl TAP
    set width [start TAP 3 tap]
    set x1 [expr {$width / 2 - $contact / 2}]
    set x2 [expr {$x1 + $contact}]

    # p-tap to VGND
    paint_box psubdiff [expr {$x1 - $diff_contact}] 0.505 [expr {$x2 + $diff_contact}] 0.915
    paint_box psubdiffcont $x1 0.625 $x2 0.795
    paint_box locali $x1 0 $x2 0.875

    # n-tap to VPWR
    paint_box nsubdiff [expr {$x1 - $diff_contact}] 2.415 [expr {$x2 + $diff_contact}] 2.825
    paint_box nsubdiffcont $x1 2.535 $x2 2.705
    paint_box locali $x1 2.455 $x2 $height

    supply_labels $width 1
}
