namespace eval hebal::template {
    variable height 3.33
    variable site 0.48
    variable rail 0.48
    variable li_rail 0.17
    variable well_bottom 1.665
    variable track_pitch 0.37
    variable track_offset 0.185

    # n side and p side of the device area
    variable n_bottom 0.29
    variable p_top 3.04
    variable n_top_limit 1.325
    variable p_bottom_limit 1.845

    # A stripe that needs more than the device area may reach 0.235 um from
    # the cell edge, where its gates end half the poly spacing from those of
    # a flipped row.
    variable n_low 0.235
    variable p_high 3.095

    # rule values used to place shapes
    variable contact 0.17
    variable gate_length 0.15
    variable contact_gate 0.055
    variable diff_contact 0.04
    variable diff_contact_end 0.06
    variable li_contact_end 0.08
    variable gate_extension 0.13
    variable poly_space 0.21
    variable mcon_pitch 0.48

    variable implant_width 0.38

    variable magic_type {
        nfet_01v8_lvt     nmoslvt
        nfet_01v8         nmos
        special_nfet_01v8 scnmos
        pfet_01v8         pmos
        pfet_01v8_hvt     pmoshvt
    }
}

proc hebal::template::on_grid {value} {
    expr {round($value * 1000.0 / 5.0) * 5 / 1000.0}
}

proc hebal::template::paint_box {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc hebal::template::place_box {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc hebal::template::internal {value} {
    expr {round($value * 200.0)}
}

# cell frame

proc hebal::template::start {cell sites {kind logic}} {
    variable height
    variable site

    set width [on_grid [expr {$sites * $site}]]
    units internal
    load $cell -silent
    box values 0 0 0 0
    select top cell
    erase *

    rails $width
    well $width
    implants $width $kind

    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    property LEFsite hebal_site
    property LEFsymmetry "X Y"
    property LEFclass [dict get {logic CORE fill {CORE SPACER} tap {CORE WELLTAP}} $kind]
    return $width
}

proc hebal::template::rails {width} {
    variable height
    variable rail
    variable li_rail
    variable mcon_pitch
    variable contact

    foreach y [list 0.0 $height] {
        paint_box metal1 0 [expr {$y - $rail / 2}] $width [expr {$y + $rail / 2}]
        paint_box locali 0 [expr {$y - $li_rail / 2}] $width [expr {$y + $li_rail / 2}]
        for {set x [expr {$mcon_pitch / 2}]} {$x < $width} {set x [expr {$x + $mcon_pitch}]} {
            paint_box viali [expr {$x - $contact / 2}] [expr {$y - $contact / 2}] \
                [expr {$x + $contact / 2}] [expr {$y + $contact / 2}]
        }
    }
}

proc hebal::template::well {width} {
    variable height
    variable well_bottom
    paint_box nwell 0 $well_bottom $width $height
}

# Implants are drawn as mask hints so that they reach the cell edges and
# merge with the next cell's, however Magic would have grown them. A row cell
# has an NSDM band below the well edge and a PSDM band above it. A tap cuts a
# box of the other implant out of each band and leaves a frame of the least
# implant width around it, so that no box meets the cell edge and no two
# boxes of one implant can meet at a corner or a narrow neck in a block.
proc hebal::template::implants {width kind} {
    variable height
    variable well_bottom
    variable implant_width

    set n [list 0 0 $width $well_bottom]
    set p [list 0 $well_bottom $width $height]
    if {$kind eq "tap"} {
        set p_box [inside $n $implant_width]
        set n_box [inside $p $implant_width]
        set n [concat [frame $n $p_box] $n_box]
        set p [concat [frame $p $n_box] $p_box]
    }
    hint NSDM $n
    hint PSDM $p
    hint LVTN [list 0 0 $width $well_bottom]
    hint STDCELL [list 0 0 $width $height]
}

proc hebal::template::inside {box margin} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

proc hebal::template::frame {outer inner} {
    lassign $outer x1 y1 x2 y2
    lassign $inner u1 v1 u2 v2
    list $x1 $y1 $x2 $v1  $x1 $v2 $x2 $y2  $x1 $v1 $u1 $v2  $u2 $v1 $x2 $v2
}

# Magic takes mask-hint boxes as separate words, and reads a whole list in
# one word as nothing.
proc hebal::template::hint {layer boxes} {
    property MASKHINTS_$layer {*}[lmap value $boxes {format %.3fum $value}]
}

# devices

proc hebal::template::device_type {type} {
    variable magic_type
    if {![dict exists $magic_type $type]} {
        error "no Magic device type for $type"
    }
    return [dict get $magic_type $type]
}

# The floorplans of a cell, as a dict of its width in sites and its stripe
# table, each table line {stripe side devices largest}. Every floorplan has
# the same stripes, and a wider one leaves each stripe at least the room of a
# narrower one, so that the narrowest floorplan that holds a set of widths is
# the one to paint. Returns the tables, each as a dict of stripe and
# {side devices largest}, by ascending width.
proc hebal::template::forms {cell floorplans} {
    if {[catch {dict size $floorplans} count] || $count == 0} {
        error "the floorplans of $cell read as no list of SITES {TABLE}"
    }
    foreach {sites table} $floorplans {
        if {![string is integer -strict $sites] || $sites < 1} {
            error "the $cell floorplan of '$sites' sites is no whole number of sites"
        }
    }
    if {$count != [llength $floorplans] / 2} {
        error "the $cell floorplans give a width in sites twice"
    }
    set result {}
    foreach sites [lsort -integer [dict keys $floorplans]] {
        set table {}
        foreach line [split [dict get $floorplans $sites] \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {[catch {llength $line} fields] || $fields != 4 || [lindex $line 1] ni {n p}
                    || ![string is double -strict [lindex $line 3]]} {
                error "the $cell floorplan of $sites sites has the line '[string trim $line]',\
                    which does not read STRIPE SIDE {DEVICES} LARGEST"
            }
            lassign $line stripe side names largest
            if {[dict exists $table $stripe]} {
                error "the $cell floorplan of $sites sites gives the stripe $stripe twice"
            }
            dict set table $stripe [list $side $names $largest]
        }
        if {[dict size $result]} {
            set previous [lindex [dict keys $result] end]
            set narrower [dict get $result $previous]
            if {[lsort [dict keys $table]] ne [lsort [dict keys $narrower]]} {
                error "the $cell floorplans of $previous and $sites sites have other stripes"
            }
            dict for {stripe entry} $table {
                lassign $entry side names largest
                lassign [dict get $narrower $stripe] narrow_side narrow_names narrow_largest
                if {$side ne $narrow_side || [lsort $names] ne [lsort $narrow_names]} {
                    error "the stripe $stripe of the $cell floorplans of $previous and $sites sites holds other devices"
                }
                if {$largest < $narrow_largest} {
                    error "the stripe $stripe leaves $largest um in the $cell floorplan of $sites sites,\
                        less than the $narrow_largest um of $previous sites"
                }
            }
        }
        dict set result $sites $table
    }
    return $result
}

# Check the widths of a CDL against the floorplans of its cell. The devices of
# a stripe share one type and one width, and all devices of a side share one
# type. Returns the narrowest floorplan's width in sites whose every stripe
# holds its width, the widths by stripe and the Magic types of the n and the
# p side.
proc hebal::template::floorplan {cdl cell floorplans} {
    set forms [forms $cell $floorplans]
    set widths {}
    set types {n {} p {}}
    dict for {stripe entry} [lindex $forms 1] {
        lassign $entry side names
        set width [lsort -unique [lmap name $names {dict get [hebal::cdl::device $cdl $name] w}]]
        set type [lsort -unique [lmap name $names {dict get [hebal::cdl::device $cdl $name] type}]]
        if {[llength $width] != 1 || [llength $type] != 1} {
            error "[join $names {, }] must share one type and one width"
        }
        dict set widths $stripe $width
        dict lappend types $side $type
    }
    if {[llength [lsort -unique [dict get $types n]]] != 1 || [llength [lsort -unique [dict get $types p]]] != 1} {
        error "the nfets or the pfets of $cell are of more than one type"
    }

    set chosen ""
    dict for {sites table} $forms {
        set fits 1
        dict for {stripe entry} $table {
            if {[dict get $widths $stripe] > [lindex $entry 2]} {
                set fits 0
                set wide [list $stripe $entry]
                break
            }
        }
        if {$fits} {
            set chosen $sites
            break
        }
    }
    if {$chosen eq ""} {
        lassign $wide stripe entry
        lassign $entry side names largest
        error "[join $names {, }] at [dict get $widths $stripe] um is wider than the $largest um that the $cell\
            floorplan of $sites sites leaves"
    }
    list $chosen $widths [device_type [lindex [dict get $types n] 0]] [device_type [lindex [dict get $types p] 0]]
}

# Place the items of a stripe along x without painting. Returns the list of
# {kind x1 x2 value} and the right edge of the diffusion.
proc hebal::template::place_items {x_left items} {
    variable contact
    variable contact_gate
    variable diff_contact
    variable poly_space
    variable gate_length

    set placed {}
    set x [expr {$x_left + $diff_contact}]
    set previous ""
    foreach item $items {
        lassign $item kind value
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "gate" && $kind eq "gate" ? $poly_space : $contact_gate)}]
        }
        set size [expr {$kind eq "contact" ? $contact : $gate_length}]
        lappend placed [list $kind $x [expr {$x + $size}] $value]
        set x [expr {$x + $size}]
        set previous $kind
    }
    list $placed [expr {$x + $diff_contact}]
}

# Paint one diffusion stripe from x_left along x. Items are {contact NET} or
# {gate TYPE}. A gate follows a contact at the licon-to-gate spacing and
# another gate at the poly spacing. Returns a list of {kind x1 x2 value y1 y2},
# where y1 and y2 are the extent of a contact column or of a gate.
proc hebal::template::stripe {polarity x_left y0 width items} {
    set diffusion [dict get {n ndiffusion p pdiffusion} $polarity]
    set contact_type [dict get {n ndcontact p pdcontact} $polarity]
    lassign [place_items $x_left $items] placed x_right
    paint_box $diffusion $x_left $y0 $x_right [expr {$y0 + $width}]

    set result {}
    foreach entry $placed {
        lassign $entry kind x1 x2 value
        if {$kind eq "contact"} {
            lappend entry {*}[contact_column $contact_type $x1 $y0 $width]
        } else {
            paint_box [device_type $value] $x1 $y0 $x2 [expr {$y0 + $width}]
            lappend entry $y0 [expr {$y0 + $width}]
        }
        lappend result $entry
    }
    return $result
}

# Contacts fill the column at the licon pitch, centred in the stripe.
proc hebal::template::contact_column {type x1 y0 width} {
    variable contact
    variable diff_contact_end

    set room [expr {$width - 2 * $diff_contact_end}]
    set count [expr {int(($room + $contact) / (2 * $contact) + 1e-6)}]
    if {$count < 1} {
        error "a stripe of [format %.3f $width] um has no room for a contact"
    }
    set span [expr {(2 * $count - 1) * $contact}]
    set first [on_grid [expr {$y0 + ($width - $span) / 2}]]
    set y $first
    for {set k 0} {$k < $count} {incr k} {
        paint_box $type $x1 $y [expr {$x1 + $contact}] [expr {$y + $contact}]
        set y [expr {$y + 2 * $contact}]
    }
    return [list $first [expr {$first + $span}]]
}

proc hebal::template::poly_contact {x1 y1} {
    variable contact
    paint_box pc $x1 $y1 [expr {$x1 + $contact}] [expr {$y1 + $contact}]
}

# pins and labels

proc hebal::template::track_y {k} {
    variable track_offset
    variable track_pitch
    on_grid [expr {$track_offset + $k * $track_pitch}]
}

proc hebal::template::track_x {i} {
    variable site
    on_grid [expr {$site / 2 + $i * $site}]
}

proc hebal::template::pin_label {name layer x1 y1 x2 y2 number class use} {
    place_box $x1 $y1 $x2 $y2
    label $name FreeSans 20 0 0 0 c $layer
    port make $number
    port class $class
    port use $use
}

proc hebal::template::supply_labels {width first} {
    variable height
    variable rail
    variable well_bottom
    set x1 0.155
    set x2 0.325
    pin_label VPWR metal1 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}] $first bidirectional power
    pin_label VGND metal1 0 [expr {-$rail / 2}] $width [expr {$rail / 2}] [incr first] bidirectional ground
    pin_label VPB nwell $x1 [expr {$height - 0.085}] $x2 [expr {$height - 0.01}] [incr first] bidirectional power
    paint_box pwell $x1 -0.085 $x2 0.085
    pin_label VNB pwell $x1 -0.085 $x2 0.085 [incr first] bidirectional ground
}

proc hebal::template::finish {cell folder} {
    variable height
    select top cell

    # Magic names a cell after the path that it is saved to, so save from
    # inside the folder.
    set here [pwd]
    cd $folder
    save $cell
    gds write $cell
    cd $here
}

# parallel fingers

namespace eval hebal::template {
    variable diff_edge 0.135
}

proc hebal::template::stripe_room {side} {
    variable n_bottom
    variable n_top_limit
    variable p_top
    variable p_bottom_limit
    switch -- $side {
        n {return [on_grid [expr {$n_top_limit - $n_bottom}]]}
        p {return [on_grid [expr {$p_top - $p_bottom_limit}]]}
    }
    error "side $side is neither n nor p"
}

proc hebal::template::cell_room {width} {
    variable diff_edge
    on_grid [expr {$width - 2 * $diff_edge}]
}

# the diffusion length that stripe would paint
proc hebal::template::stripe_length {items} {
    on_grid [lindex [place_items 0 $items] 1]
}

# The fingers of one device, or of equal parallel devices of the CDL, each
# device one finger. The CDL gives the finger count, so that a loop that
# narrows a group of several fingers keeps their count, and a device wider
# than its stripe is refused rather than split. Returns the first device's
# fields with the total w, names, where, count and finger.
proc hebal::template::fingers {cdl names side {room ""}} {
    if {![llength $names]} {
        error "no device to paint as fingers"
    }
    if {$room eq ""} {
        set room [stripe_room $side]
    }
    set first [lindex $names 0]
    set device [hebal::cdl::device $cdl $first]
    set where [expr {[dict exists $cdl path] ? "[dict get $cdl path]:[dict get $device line]" : ""}]
    set prefix [expr {$where eq "" ? "" : "$where: "}]
    set type [dict get $device type]
    set label [join $names " and "]

    if {[string match *nfet* $type] != ($side eq "n")} {
        error "$prefix$first $type cannot be painted on the $side side"
    }

    # parallel devices
    foreach name [lrange $names 1 end] {
        set other [hebal::cdl::device $cdl $name]
        foreach key {type gate body w l} {
            set mine [dict get $device $key]
            set theirs [dict get $other $key]
            if {$theirs ne $mine} {
                set form [dict get {type "type %s" gate "gate %s" body "body %s" w W=%s l L=%s} $key]
                error "$prefix$label are not equal parallel devices:\
                    $name has [format $form $theirs] where $first has [format $form $mine]"
            }
        }
        set ends [list [dict get $device drain] [dict get $device source]]
        set other_ends [list [dict get $other drain] [dict get $other source]]
        if {$other_ends ne $ends && $other_ends ne [lreverse $ends]} {
            error "$prefix$label are not equal parallel devices: $name joins [join $other_ends { and }] where $first joins [join $ends { and }]"
        }
    }

    # widths in nanometres, so that the comparisons are exact
    set count [llength $names]
    set finger_nm [lindex [hebal::cdl::nanometres [dict get $device w]] 1]
    set finger [hebal::cdl::micrometres $finger_nm]
    if {$finger_nm > round($room * 1000.0)} {
        error "$prefix$label $type W=$finger is wider than the room of $room um,\
            and the CDL must give it as parallel fingers"
    }
    set least [hebal::cdl::minimum $type]
    if {$finger_nm < [lindex [hebal::cdl::nanometres $least] 1]} {
        error "$prefix$label $type W=$finger is under the least width $least um"
    }

    dict set device w [hebal::cdl::micrometres [expr {$finger_nm * $count}]]
    dict set device names $names
    dict set device where $where
    dict set device count $count
    dict set device finger $finger
    return $device
}

# Stripe items of the fingers, source and drain alternating so that the
# fingers share their inner contacts. A stripe longer than -room, or than the
# room of a cell of -width, is refused.
proc hebal::template::finger_items {device args} {
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    set outer source
    set room ""
    foreach {option value} $args {
        switch -- $option {
            -outer {
                if {$value ni {source drain}} {
                    error "-outer is source or drain, not $value"
                }
                set outer $value
            }
            -room {set room $value}
            -width {set room [cell_room $value]}
            default {error "unknown option $option: use -outer, -room or -width"}
        }
    }

    set type [dict get $device type]
    set nets [list [dict get $device $outer] \
        [dict get $device [expr {$outer eq "source" ? "drain" : "source"}]]]
    set items [list [list contact [lindex $nets 0]]]
    for {set k 1} {$k <= [dict get $device count]} {incr k} {
        lappend items [list gate $type] [list contact [lindex $nets [expr {$k % 2}]]]
    }

    if {$room ne ""} {
        set length [stripe_length $items]
        if {$length > $room + 1e-9} {
            # the most fingers of a stripe that fits
            set most 0
            set fit [list [list contact -]]
            while {[stripe_length [concat $fit {{gate -} {contact -}}]] <= $room + 1e-9} {
                lappend fit {gate -} {contact -}
                incr most
            }
            set where [dict get $device where]
            error "[expr {$where eq "" ? "" : "$where: "}][join [dict get $device names] { and }] $type\
                W=[dict get $device w] needs [dict get $device count] fingers of [dict get $device finger] um,\
                a stripe of $length um, where the room is $room um (at most $most fingers)"
        }
    }
    return $items
}
