package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set cases [file join $root tests cases paint]
set scratch [scratch_folder fingers]

# The procedures of the template run in tclsh too, as long as nothing is
# painted.
source [file join $root cells cdl.tcl]
source [file join $root cells template.tcl]

proc case_cdl {name} {
    hebal::cdl::read [file join $::cases $name] FINGERS
}

proc split_case {name names side args} {
    hebal::template::fingers [case_cdl $name] $names $side {*}$args
}

proc summary {device} {
    list [dict get $device names] [dict get $device w] [dict get $device count] [dict get $device finger]
}

# procedures

test fingers-count-1 {two parallel devices of 0.65 um are two fingers of 0.65 um} -body {
    summary [split_case FINGERS/FINGERS.cdl {MN0 MN1} n]
} -result {{MN0 MN1} 1.3 2 0.65}

test fingers-count-2 {two fingers narrowed to 0.45 um stay two fingers, though their total fits one} -body {
    summary [split_case FINGERS_narrowed.cdl {MN0 MN1} n]
} -result {{MN0 MN1} 0.9 2 0.45}

test fingers-count-3 {one device is one finger} -body {
    summary [split_case FINGERS/FINGERS.cdl MP0 p]
} -result {MP0 1.0 1 1.0}

test fingers-count-4 {four parallel devices are four fingers} -body {
    summary [split_case FINGERS_many.cdl {MN0 MN1 MN2 MN3} n]
} -result {{MN0 MN1 MN2 MN3} 3.6 4 0.9}

test fingers-room-1 {the rooms of the two sides and of a cell of four sites} -body {
    list [hebal::template::stripe_room n] [hebal::template::stripe_room p] [hebal::template::cell_room 1.92]
} -result {1.035 1.195 1.65}

test fingers-room-2 {fingers as wide as the stripe are taken} -body {
    summary [split_case FINGERS_full.cdl {MN0 MN1} n]
} -result {{MN0 MN1} 2.07 2 1.035}

test fingers-items-1 {two fingers share the drain contact between them} -body {
    hebal::template::finger_items [split_case FINGERS/FINGERS.cdl {MN0 MN1} n]
} -result {{contact VGND} {gate nfet_01v8_lvt} {contact Y} {gate nfet_01v8_lvt} {contact VGND}}

test fingers-items-2 {-outer drain puts the drain on the outer contacts} -body {
    hebal::template::finger_items [split_case FINGERS/FINGERS.cdl {MN0 MN1} n] -outer drain
} -result {{contact Y} {gate nfet_01v8_lvt} {contact VGND} {gate nfet_01v8_lvt} {contact Y}}

test fingers-items-3 {one finger is contact, gate, contact} -body {
    hebal::template::finger_items [split_case FINGERS/FINGERS.cdl MP0 p] -width 1.92
} -result {{contact VPWR} {gate pfet_01v8} {contact Y}}

test fingers-length-1 {stripe lengths of one to four fingers} -body {
    lmap count {1 2 3 4} {
        hebal::template::stripe_length [hebal::template::finger_items \
            [dict replace [split_case FINGERS/FINGERS.cdl {MN0 MN1} n] count $count]]
    }
} -result {0.68 1.11 1.54 1.97}

# refusals

test fingers-many-1 {more fingers than the cell has room for are refused, naming the device, its width and the room} -body {
    hebal::template::finger_items [split_case FINGERS_many.cdl {MN0 MN1 MN2 MN3} n] -width 1.92
} -returnCodes error -match glob \
  -result {*/FINGERS_many.cdl:3: MN0 and MN1 and MN2 and MN3 nfet_01v8_lvt W=3.6 needs 4 fingers of 0.9 um, a stripe of 1.97 um, where the room is 1.65 um (at most 3 fingers)}

test fingers-many-2 {-room gives the room along x itself} -body {
    hebal::template::finger_items [split_case FINGERS/FINGERS.cdl {MN0 MN1} n] -room 1.1
} -returnCodes error -match glob \
  -result {*: MN0 and MN1 nfet_01v8_lvt W=1.3 needs 2 fingers of 0.65 um, a stripe of 1.11 um, where the room is 1.1 um (at most 1 fingers)}

test fingers-wide-1 {one device wider than its stripe is refused, not split} -body {
    split_case FINGERS_single.cdl MN0 n
} -returnCodes error -match glob \
  -result {*/FINGERS_single.cdl:3: MN0 nfet_01v8_lvt W=1.3 is wider than the room of 1.035 um, and the CDL must give it as parallel fingers}

test fingers-wide-2 {fingers 5 nm wider than the stripe are refused} -body {
    split_case FINGERS_wide.cdl {MN0 MN1} n
} -returnCodes error -match glob \
  -result {*/FINGERS_wide.cdl:3: MN0 and MN1 nfet_01v8_lvt W=1.04 is wider than the room of 1.035 um, and the CDL must give it as parallel fingers}

test fingers-wide-3 {a room given by the caller bounds the finger} -body {
    split_case FINGERS/FINGERS.cdl MP0 p 0.995
} -returnCodes error -match glob \
  -result {*: MP0 pfet_01v8 W=1.0 is wider than the room of 0.995 um, and the CDL must give it as parallel fingers}

test fingers-least-1 {a finger under the least width is refused} -body {
    set cdl [case_cdl FINGERS/FINGERS.cdl]
    dict set cdl devices MP0 [dict replace [hebal::cdl::device $cdl MP0] w 0.415]
    hebal::template::fingers $cdl MP0 p
} -returnCodes error -match glob \
  -result {*: MP0 pfet_01v8 W=0.415 is under the least width 0.42 um}

test fingers-parallel-1 {parallel devices of unequal width are refused} -body {
    split_case FINGERS_unequal.cdl {MN0 MN1} n
} -returnCodes error -match glob \
  -result {*/FINGERS_unequal.cdl:3: MN0 and MN1 are not equal parallel devices: MN1 has W=0.6 where MN0 has W=0.65}

test fingers-parallel-2 {devices on other nets are not parallel} -body {
    set cdl [case_cdl FINGERS/FINGERS.cdl]
    dict set cdl devices MN1 [dict replace [hebal::cdl::device $cdl MN0] drain VPWR]
    hebal::template::fingers $cdl {MN0 MN1} n
} -returnCodes error -match glob \
  -result {*: MN0 and MN1 are not equal parallel devices: MN1 joins VPWR and VGND where MN0 joins Y and VGND}

test fingers-parallel-3 {parallel devices may swap drain and source} -body {
    set cdl [case_cdl FINGERS/FINGERS.cdl]
    dict set cdl devices MN1 [dict replace [hebal::cdl::device $cdl MN1] drain VGND source Y]
    summary [hebal::template::fingers $cdl {MN0 MN1} n]
} -result {{MN0 MN1} 1.3 2 0.65}

test fingers-side-1 {a pfet is refused on the n side} -body {
    split_case FINGERS/FINGERS.cdl MP0 n
} -returnCodes error -match glob -result {*: MP0 pfet_01v8 cannot be painted on the n side}

test fingers-side-2 {special_nfet_01v8 is painted on the n side and refused on the p side} -body {
    set cdl [case_cdl FINGERS/FINGERS.cdl]
    dict set cdl devices MN0 [dict replace [hebal::cdl::device $cdl MN0] type special_nfet_01v8 w 0.36]
    list [summary [hebal::template::fingers $cdl MN0 n]] [catch {hebal::template::fingers $cdl MN0 p} message] $message
} -match glob -result {{MN0 0.36 1 0.36} 1 {*MN0 special_nfet_01v8 cannot be painted on the p side}}

# Magic and signoff, in a scratch tree with the template, the Makefile and
# the test cell only

proc tree {name cdl} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree cells] [file join $tree signoff] [file join $tree schematic]
    file copy [file join $::root Makefile] $tree
    foreach script {cdl.tcl template.tcl paint.tcl} {
        file copy [file join $::root cells $script] [file join $tree cells]
    }
    file copy [file join $::cases FINGERS] [file join $tree cells]
    file copy -force [file join $::cases $cdl] [file join $tree cells FINGERS FINGERS.cdl]
    file copy [file join $::cases fingers.toml] [file join $tree signoff]
    return $tree
}

proc paint {tree} {
    set status [catch {exec make -C $tree --no-print-directory paint CELL=FINGERS 2>@1} output]
    list $status $output [built $tree FINGERS]
}

# Run from the tree, since signoff writes under the folder that it is run from.
proc extract {tree cdl} {
    file copy -force [file join $::cases $cdl] [file join $tree schematic FINGERS.cdl]
    file delete -force [file join $tree build extracted]
    set here [pwd]
    cd $tree
    set status [catch {exec signoff extract signoff/fingers.toml FINGERS 2>@1} output]
    cd $here
    list $status [string trim $output]
}

# gate boxes of a device type in a .mag as {width length} in um, the width
# across the row
proc gates {mag layer} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$mag is not at magscale 1 2"
    }
    set boxes {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend boxes [list [format %.3f [expr {($y2 - $y1) * 0.005}]] [format %.3f [expr {($x2 - $x1) * 0.005}]]]
        }
    }
    return $boxes
}

# the width along x of all boxes of these layers in a .mag, in um
proc extent {mag layers} {
    set channel [open $mag]
    set lines [split [read $channel] \n]
    close $channel
    set xs {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name in $layers}]
        } elseif {$inside && [regexp {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x1 x2]} {
            lappend xs $x1 $x2
        }
    }
    format %.3f [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * 0.005}]
}

# the geometry of a .mag without its time stamp
proc shapes {mag} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp .*$} $text {} text
    return $text
}

set one [tree one FINGERS/FINGERS.cdl]

test fingers-paint-1 {FINGERS paints a layout and its GDS} -body {
    paint $one
} -match glob -result {0 * {gds/FINGERS.gds mag/FINGERS.mag}}

test fingers-paint-2 {the n device is two gates of 0.65 um, the p device one of 1.0 um} -body {
    set mag [file join $one build mag FINGERS.mag]
    list [gates $mag nmoslvt] [gates $mag pmos]
} -result {{{0.650 0.150} {0.650 0.150}} {{1.000 0.150}}}

test fingers-paint-3 {stripe_length gives the length of the stripes that stripe paints} -body {
    set mag [file join $one build mag FINGERS.mag]
    set cdl [case_cdl FINGERS/FINGERS.cdl]
    list [extent $mag {ndiff ndiffc nmoslvt}] \
        [hebal::template::stripe_length [hebal::template::finger_items [hebal::template::fingers $cdl {MN0 MN1} n]]] \
        [extent $mag {pdiff pdiffc pmos}] \
        [hebal::template::stripe_length [hebal::template::finger_items [hebal::template::fingers $cdl MP0 p]]]
} -result {1.110 1.11 0.680 0.68}

test fingers-paint-4 {a two-finger group narrowed to 0.45 um paints two gates of 0.45 um} -body {
    set narrowed [tree narrowed FINGERS_narrowed.cdl]
    lassign [paint $narrowed] status output
    list $status [gates [file join $narrowed build mag FINGERS.mag] nmoslvt]
} -result {0 {{0.450 0.150} {0.450 0.150}}}

test fingers-extract-1 {the extraction matches the CDL of one 1.30 um device} -body {
    extract $one FINGERS_single.cdl
} -result {0 {wrote build/extracted/FINGERS.spice}}

test fingers-extract-2 {Magic writes the fingers as two devices of 0.65 um, with no nf and no m} -body {
    set channel [open [file join $one build extracted FINGERS.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set devices [lsearch -all -inline -glob $lines X*]
    list [llength $devices] \
        [lmap line [lsearch -all -inline $devices *nfet_01v8_lvt*] {
            regexp -inline {w=\S+} $line
        }] \
        [lsearch -all -inline -regexp $devices {(?i)\s(nf|m)=}]
} -result {3 {w=0.65 w=0.65} {}}

test fingers-extract-3 {the extraction matches the CDL of two parallel 0.65 um devices} -body {
    extract $one FINGERS/FINGERS.cdl
} -result {0 {wrote build/extracted/FINGERS.spice}}

test fingers-extract-4 {the extraction does not match a CDL of 1.20 um} -body {
    extract $one FINGERS_narrow.cdl
} -match glob -result {1 {*MN0 is nfet_01v8_lvt W=1.2 L=0.15 in the schematic and W=1.3 L=0.15 in the layout*}}

test fingers-paint-5 {more fingers than four sites hold fail the paint and leave no layout} -body {
    lassign [paint [tree many FINGERS_many.cdl]] status output left
    list $status [string match "*paint: FINGERS: cells/FINGERS/FINGERS.cdl:3: MN0 and MN1 and MN2 and MN3 nfet_01v8_lvt W=3.6 needs 4 fingers of 0.9 um, a stripe of 1.97 um, where the room is 1.65 um*" $output] $left
} -result {1 1 {}}

test fingers-paint-6 {one device wider than its stripe fails the paint and leaves no layout} -body {
    lassign [paint [tree single FINGERS_single.cdl]] status output left
    list $status [string match "*paint: FINGERS: cells/FINGERS/FINGERS.cdl:3: MN0 nfet_01v8_lvt W=1.3 is wider than the room of 1.035 um, and the CDL must give it as parallel fingers*" $output] $left
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
