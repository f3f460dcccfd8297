package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]
set cases [file join $root tests cases cdl]

proc case_path {name} {
    return [file join $::cases $name.cdl]
}

proc read_case {name {cell X}} {
    hebal::cdl::read [case_path $name] $cell
}

proc dimensions {cdl name} {
    set device [hebal::cdl::device $cdl $name]
    list [dict get $device type] [dict get $device w] [dict get $device l]
}

# Source the reader inside a test, so that a reader that fails to source is a failed case rather than a broken file.
test cdl-source-1 {cells/cdl.tcl sources at the global level} -body {
    uplevel #0 [list source [file join $root cells cdl.tcl]]
    namespace which ::hebal::cdl::read
} -result ::hebal::cdl::read

# seeds

test cdl-inv1-1 {the INV_1 seed reads with its ports, two types and widths} -body {
    set cdl [read_case inv_1 INV_1]
    list [dict get $cdl ports] [dict keys [dict get $cdl devices]] [dimensions $cdl MN0] [dimensions $cdl MP0]
} -result {{A Y VPWR VGND VPB VNB} {MN0 MP0} {nfet_01v8_lvt 0.65 0.15} {pfet_01v8 1.0 0.15}}

test cdl-inv1-2 {a device carries its nodes and its line} -body {
    hebal::cdl::device [read_case inv_1 INV_1] MP0
} -result {type pfet_01v8 drain Y gate A source VPWR body VPB w 1.0 l 0.15 line 4}

test cdl-tap-1 {TAP reads with ports and no devices} -body {
    set cdl [read_case tap TAP]
    list [dict get $cdl ports] [dict size [dict get $cdl devices]]
} -result {{VPWR VGND VPB VNB} 0}

test cdl-cells-1 {every committed cells/*/*.cdl reads, and they are the cells of the Makefile} -body {
    set failures {}
    set read {}
    foreach path [glob -nocomplain [file join $root cells * *.cdl]] {
        set cell [file rootname [file tail $path]]
        if {[catch {hebal::cdl::read $path $cell} message]} {
            lappend failures $message
        } else {
            lappend read $cell
        }
    }
    list $failures [lsort $read]
} -result [list {} [lsort [makefile_list CELLS]]]

# least widths and lengths

test cdl-width-1 {nfet_01v8_lvt at 0.415 um fails naming file and line} -body {
    read_case lvt_w0415
} -returnCodes error -match glob \
  -result {*/cases/cdl/lvt_w0415.cdl:3: MN0 nfet_01v8_lvt W=0.415 is under the least width 0.42 um}

test cdl-width-2 {nfet_01v8_lvt at exactly 0.42 um reads} -body {
    dimensions [read_case lvt_w042] MN0
} -result {nfet_01v8_lvt 0.42 0.15}

test cdl-width-3 {nfet_01v8_lvt at 0.425 um reads} -body {
    dimensions [read_case lvt_w0425] MN0
} -result {nfet_01v8_lvt 0.425 0.15}

test cdl-width-4 {nfet_01v8 at 0.415 um fails} -body {
    read_case nfet_w0415
} -returnCodes error -match glob \
  -result {*/nfet_w0415.cdl:3: MN0 nfet_01v8 W=0.415 is under the least width 0.42 um}

test cdl-width-5 {nfet_01v8 at exactly 0.42 um reads} -body {
    dimensions [read_case nfet_w042] MN0
} -result {nfet_01v8 0.42 0.15}

test cdl-width-nfet-narrow {nfet_01v8 at 0.36 um fails, since a layout gives special_nfet_01v8 there} -body {
    read_case nfet_w036
} -returnCodes error -match glob \
  -result {*/nfet_w036.cdl:3: MN0 nfet_01v8 W=0.36 is under the least width 0.42 um}

test cdl-width-special-1 {special_nfet_01v8 at 0.355 um fails} -body {
    read_case special_w0355
} -returnCodes error -match glob \
  -result {*/special_w0355.cdl:3: MN0 special_nfet_01v8 W=0.355 is under the least width 0.36 um}

test cdl-width-special-2 {special_nfet_01v8 at exactly 0.36 um reads} -body {
    dimensions [read_case special_w036] MN0
} -result {special_nfet_01v8 0.36 0.15}

test cdl-width-special-3 {special_nfet_01v8 at 0.41 um reads} -body {
    dimensions [read_case special_w041] MN0
} -result {special_nfet_01v8 0.41 0.15}

test cdl-width-special-4 {special_nfet_01v8 at 0.415 um fails, since Magic extracts nfet_01v8 there} -body {
    read_case special_w0415
} -returnCodes error -match glob \
  -result {*/special_w0415.cdl:3: MN0 special_nfet_01v8 W=0.415 is over the widest width 0.41 um, and a wider nfet is nfet_01v8}

test cdl-width-6 {the 0.36 um of special_nfet_01v8 does not apply to pfet_01v8} -body {
    read_case pfet_w036
} -returnCodes error -match glob \
  -result {*/pfet_w036.cdl:3: MN0 pfet_01v8 W=0.36 is under the least width 0.42 um}

test cdl-width-7 {pfet_01v8 at exactly 0.42 um reads} -body {
    dimensions [read_case pfet_w042] MN0
} -result {pfet_01v8 0.42 0.15}

test cdl-width-8 {pfet_01v8_hvt at 0.415 um fails} -body {
    read_case hvt_w0415
} -returnCodes error -match glob \
  -result {*/hvt_w0415.cdl:3: MN0 pfet_01v8_hvt W=0.415 is under the least width 0.42 um}

test cdl-width-9 {pfet_01v8_hvt at exactly 0.42 um reads} -body {
    dimensions [read_case hvt_w042] MN0
} -result {pfet_01v8_hvt 0.42 0.15}

test cdl-length-1 {an L of 0.145 um fails} -body {
    read_case l_0145
} -returnCodes error -match glob \
  -result {*/l_0145.cdl:3: MN0 nfet_01v8_lvt L=0.145 is under the least length 0.15 um}

# manufacturing grid

test cdl-grid-1 {a width of 0.4225 um is off the 0.005 um grid} -body {
    read_case w_offgrid
} -returnCodes error -match glob \
  -result {*/w_offgrid.cdl:3: MN0 nfet_01v8_lvt W=0.4225 is off the 0.005 um grid}

test cdl-grid-2 {a width of 0.421 um is off the grid though a whole nanometre} -body {
    read_case w_offgrid_nm
} -returnCodes error -match glob \
  -result {*/w_offgrid_nm.cdl:3: MN0 nfet_01v8_lvt W=0.421 is off the 0.005 um grid}

test cdl-grid-3 {a length of 0.152 um is off the grid} -body {
    read_case l_offgrid
} -returnCodes error -match glob \
  -result {*/l_offgrid.cdl:3: MN0 nfet_01v8_lvt L=0.152 is off the 0.005 um grid}

test cdl-grid-4 {a fraction with a leading zero (1.08) reads as decimal, not octal} -body {
    dimensions [read_case w_leading_zero] MN0
} -result {nfet_01v8_lvt 1.08 0.15}

# files and cells

test cdl-file-1 {a missing file fails naming it} -body {
    hebal::cdl::read [case_path no_such_file] X
} -returnCodes error -match glob -result {*/no_such_file.cdl: cannot open the CDL file: *}

test cdl-file-2 {a file without the .subckt asked for fails} -body {
    read_case several NOPE
} -returnCodes error -match glob -result {*/several.cdl: no .subckt NOPE}

test cdl-file-3 {only the asked .subckt of several is read} -body {
    set cdl [read_case several X]
    list [dimensions $cdl MN0] [dimensions $cdl MP0] [dict size [dict get [read_case several Z] devices]]
} -result {{nfet_01v8_lvt 0.5 0.15} {pfet_01v8 0.75 0.15} 0}

test cdl-file-4 {another .subckt of the file is checked when it is asked for} -body {
    read_case several A1
} -returnCodes error -match glob -result {*/several.cdl:3: MN0 nfet_01v8_lvt W=0.1 is under *}

test cdl-file-5 {a .subckt without .ends fails naming its line} -body {
    read_case no_ends
} -returnCodes error -match glob -result {*/no_ends.cdl:2: .subckt X has no .ends}

test cdl-file-6 {a .subckt running into the next .subckt fails} -body {
    read_case no_ends_next
} -returnCodes error -match glob \
  -result {*/no_ends_next.cdl:2: .subckt X has no .ends before the .subckt on line 4}

test cdl-file-7 {errors carry the error code HEBAL CDL} -body {
    catch {read_case lvt_w0415} message options
    dict get $options -errorcode
} -result {HEBAL CDL}

test cdl-file-8 {a cell with a bad last device fails as a whole} -body {
    read_case half_bad
} -returnCodes error -match glob -result {*/half_bad.cdl:5: MP1 pfet_01v8 W=0.4 is under *}

# devices

test cdl-device-1 {a device that is not in the cell fails} -body {
    hebal::cdl::device [read_case inv_1 INV_1] MN9
} -returnCodes error -match glob -result {*/inv_1.cdl: cell INV_1 has no device MN9}

test cdl-device-2 {a device name used twice fails on its second line} -body {
    read_case duplicate
} -returnCodes error -match glob \
  -result {*/duplicate.cdl:5: the device name MN0 is used twice (first on line 3)}

test cdl-type-1 {an unknown device type fails} -body {
    read_case unknown_type
} -returnCodes error -match glob \
  -result {*/unknown_type.cdl:3: MN0 has the unknown device type nfet_01v8_hvt *}

test cdl-type-2 {the kit-prefixed type reads and is returned unprefixed} -body {
    dimensions [read_case prefixed] MN0
} -result {pfet_01v8_hvt 0.84 0.18}

test cdl-m-1 {m=1 reads} -body {
    dimensions [read_case m1] MN0
} -result {nfet_01v8_lvt 0.65 0.15}

test cdl-m-2 {m=2 fails} -body {
    read_case m2
} -returnCodes error -match glob -result {*/m2.cdl:3: MN0 has m=2; only m=1 is allowed*}

test cdl-param-1 {any other parameter fails} -body {
    read_case nf2
} -returnCodes error -match glob -result {*/nf2.cdl:3: MN0 has the parameter nf=2; *}

# syntax

test cdl-garbled-1 {a device with three nodes fails naming its line} -body {
    read_case garbled_nodes
} -returnCodes error -match glob \
  -result {*/garbled_nodes.cdl:4: MN0 has 4 fields after its name where a MOS device needs 5 *}

test cdl-garbled-2 {a device without W fails} -body {
    read_case garbled_no_w
} -returnCodes error -match glob -result {*/garbled_no_w.cdl:3: MN0 has no W= *}

test cdl-garbled-3 {a device without L fails} -body {
    read_case garbled_no_l
} -returnCodes error -match glob -result {*/garbled_no_l.cdl:3: MN0 has no L= *}

test cdl-garbled-4 {a value that is not a plain number fails} -body {
    read_case w_notnumber
} -returnCodes error -match glob \
  -result {*/w_notnumber.cdl:3: MN0 nfet_01v8_lvt W=0.65u is not a plain number of um}

test cdl-garbled-5 {an unknown element letter fails} -body {
    read_case garbled_letter
} -returnCodes error -match glob \
  -result {*/garbled_letter.cdl:4: R1: unknown element letter R; *}

test cdl-garbled-6 {spaces around = fail} -body {
    read_case garbled_spaced
} -returnCodes error -match glob \
  -result {*/garbled_spaced.cdl:3: MN0 has the parameter word =; write each parameter as KEY=VALUE *}

test cdl-syntax-1 {+ continuation lines read, with a comment among them} -body {
    set cdl [read_case continuation]
    list [dict get $cdl ports] [hebal::cdl::device $cdl MN0]
} -result {{A Y VPWR VGND VPB VNB} {type nfet_01v8_lvt drain Y gate A source VGND body VNB w 0.65 l 0.15 line 4}}

test cdl-syntax-2 {upper case .SUBCKT, w/l keys, $ comments and M=1 read} -body {
    set cdl [read_case syntax]
    list [dict get $cdl ports] [dimensions $cdl MN0] [dimensions $cdl MP0]
} -result {{A Y VPWR VGND VPB VNB} {nfet_01v8_lvt 0.65 0.15} {pfet_01v8 1.0 0.15}}

# minimum

test cdl-minimum-1 {least widths of the five types, bare and prefixed} -body {
    lmap type {nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt nfet_01v8 special_nfet_01v8 sky130_fd_pr__special_nfet_01v8} {
        hebal::cdl::minimum $type
    }
} -result {0.42 0.42 0.42 0.42 0.36 0.36}

test cdl-minimum-2 {minimum of an unknown type fails} -body {
    hebal::cdl::minimum nfet_g5v0d10v5
} -returnCodes error -match glob -result {unknown device type nfet_g5v0d10v5 *}

cleanupTests
