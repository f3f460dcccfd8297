Cell template
=============

Every hebal cell is painted by a Magic Tcl script on the template that
cells/template.tcl defines. The template fixes the row, the rails, the wells,
the implants and the grid on which a router reaches a pin. The figures below
are given once here; the paint scripts take them from cells/template.tcl.

Row and site
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Row height
     - 3.33 um, nine met1 tracks
   * - Site
     - ``hebal_site``, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y (lef/hebal_site.lef)
   * - Cell width
     - A whole number of sites
   * - Cell symmetry
     - X Y, so a cell may be placed mirrored in either axis
   * - Origin
     - The lower left corner, on the centre line of the VGND rail

Rows are flipped in a block (MX on every other row), so neighbouring rows
share a rail. The track grid is symmetric about mid-row, so a flipped cell
keeps its pins on the grid.

Tracks and pin grid
-------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - met1 tracks
     - Horizontal, pitch 0.37 um, at y = 0.185 + 0.37·k for k = 0 to 8
   * - met2 tracks
     - Vertical, pitch 0.48 um, at x = 0.24 + 0.48·i
   * - Free met1 tracks
     - k = 1 to 7; tracks 0 and 8 lie under the rails
   * - Pin grid
     - The points (0.24 + 0.48·i, 0.185 + 0.37·k) for k = 1 to 7
   * - Pins
     - li1; each pin covers a 0.17 um square centred on at least one grid point

A router reaches a pin by placing an mcon, a 0.17 um square, centred on a
grid point that the pin covers, and a met1 pad on the track through that
point. The li1 of the pin encloses the mcon on every side. A router may land on
any grid point inside a pin, so every grid point that lies inside the li1 of a
pin has the whole 0.17 um square around it inside that li1. A pin that breaks
the rule is mended in the cell. cells/pin_grid.tcl reads each LEF and lists
every grid point that breaks it, and test pin_grid-cells-1 runs it on every
committed LEF.

A cell holds met1 only in its rails where li1 can make every wire, and then
the seven free tracks cross it. The state-holding cells need a few met1 wires.
TH22_1 feeds its output Y back to its hold gates on a met1 wire along track 5,
which its LEF gives as part of pin Y, so six tracks cross TH22_1 and a router
may reach Y on track 5. TH23_1 joins its hold-0 nodes on two met1 wires along
track 7, which its LEF gives as obstructions, so six tracks cross it. TH34W2_1
runs Z on met1 along track 1 and hold_p along track 7, which its LEF gives as
obstructions, so five tracks cross it. TH22_2 feeds Y back to its hold gates
on met1 along track 5 as TH22_1 does, from x = 1.415 to 3.745 um in 9 sites
and to 4.225 um in 10. Its LEF gives the wire as part of pin Y, so six tracks
cross it. TH33_1 runs Z on met1 along track 1, with two wires that rise from
it across the tracks above, at x = 2.4 um up to track 7 and at x = 5.14 um up
to the output gate, and hold_p along track 7. Its LEF gives these wires as
obstructions. TH33_1 feeds Y back to its hold gate on met1 between tracks 4
and 5, which its LEF gives as part of pin Y. No free track crosses TH33_1.
TH24COMP_1 joins hold_n and set_m on two met1 wires just above the VGND rail,
0.06 um below track 1, so that they cover track 1, and feeds Y back to its
hold gates on met1 along track 4. Its LEF gives the first two wires as
obstructions and the third as part of pin Y, so five tracks cross TH24COMP_1
and a router may reach Y on track 4. TH12_1, TH13_1, INV_2, BUF_2, TIEHI and
TIELO hold met1 only in their rails.

Rails
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VGND rail
     - met1, 0.48 um wide, centred on y = 0, across the whole cell
   * - VPWR rail
     - met1, 0.48 um wide, centred on y = 3.33 um, across the whole cell
   * - li1 rails
     - 0.17 um wide, under each met1 rail, across the whole cell
   * - Rail contacts
     - mcon, 0.17 um squares centred on x = 0.24 + 0.48·i

Wells and implants
------------------

The implants are drawn as Magic mask hints (MASKHINTS_NSDM, MASKHINTS_PSDM
and MASKHINTS_LVTN), so they reach the cell edges as drawn and merge with the
next cell's implants in a row and across a shared rail. areaid.standardc
(81/4) is a mask hint too (MASKHINTS_STDCELL), over the whole cell, as the
kit's cells carry it. Magic writes the placement boundary (235/4) from the
cell's fixed bounding box, and cells/marking.py checks that areaid.standardc
covers exactly that boundary in each GDS (tests/marking.test).

.. list-table::
   :header-rows: 1

   * - Layer
     - Extent in every cell
   * - n-well
     - From the left edge to the right edge, from y = 1.665 um up to the top edge
   * - NSDM
     - Full width, from the bottom edge up to y = 1.665 um
   * - PSDM
     - Full width, from y = 1.665 um up to the top edge
   * - LVTN
     - Full width, from the bottom edge up to y = 1.665 um
   * - areaid.standardc
     - The whole cell

The LVTN band is continuous along a row, including TAP and FILL, because
bands that stop at a cell edge would meet the next row's band at a corner
wherever the two rows change cell at the same x. The base library therefore
uses nfet_01v8_lvt on the n side. A library of another device pair uses a
template without this band.

TAP cuts a box of the other implant out of each band, 0.38 um (the least
implant width) inside the band on every side: a PSDM box around the p-tap in
the NSDM band, and an NSDM box around the n-tap in the PSDM band. No box
reaches a cell edge, so two taps in neighbouring rows never meet at a corner
or form a narrow neck, whatever their offset. TAP is three sites wide, the
least width that leaves a frame of 0.38 um on both sides of a box of 0.68 um.

Device area
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - n-side stripes
     - From y = 0.29 um up to at most y = 1.325 um. The hold stripes of
       TH22_1, TH33_1 and TH24COMP_1 and the set and hold stripes of TH34W2_1
       start at y = 0.235 um
   * - p-side stripes
     - From y = 3.04 um down to at most y = 1.845 um. The hold and reset
       stripes of TH34W2_1 start at y = 3.095 um
   * - Device length
     - 0.15 um
   * - Widths
     - From 0.42 um for nfet_01v8_lvt, nfet_01v8, pfet_01v8 and pfet_01v8_hvt; from 0.36 to 0.41 um for special_nfet_01v8
   * - Diffusion contacts
     - 0.17 um squares at a 0.34 um pitch, centred in the stripe
   * - Fingers
     - One finger for each of equal parallel devices of the CDL, so that the CDL gives the count

The top of the n side keeps the 0.34 um spacing from n diffusion to the
n-well, which starts at y = 1.665 um. An n stripe that starts at y = 0.235 um,
``n_low`` of cells/template.tcl, therefore reaches 1.09 um, where the
template's start leaves 1.035 um. Its gates end 0.105 um above the bottom edge, half the poly
spacing, so that they keep 0.21 um from those of a flipped row across the VGND
rail. The p stripes of TH34W2_1 that start at y = 3.095 um, ``p_high``, keep
their gates 0.105 um from the top edge in the same way.

Device types and widths are read from the cell's CDL (cells/CELL/CELL.cdl)
by cells/cdl.tcl, which refuses a width outside the range of its type, a value
off the 0.005 um grid, an unknown device type and a garbled line. A paint
script refuses a width that does not fit the device area. A refused paint
leaves no view of the cell under build/.

Under areaid.standardc the kit's Magic tech extracts an nfet without LVTN of
at most 0.41 um as special_nfet_01v8 and a wider one as nfet_01v8, and the
combined models have no nfet_01v8 below 0.42 um. A narrow nfet is therefore
special_nfet_01v8 in the CDL, painted as Magic's scnmos, and no nfet is drawn
at 0.415 um. In a trial in a scratch tree, ``signoff extract`` matched a CDL
line special_nfet_01v8 W=0.5 against an extracted nfet_01v8 of 0.5 um, so the
ranges of the CDL reader are the check that keeps the two names apart. The LVTN band makes every nfet of the base
library an nfet_01v8_lvt, so the narrow nfet serves a template without that
band (tests paint-special-036 and paint-special-041).

A device wider than the room of its side (1.035 um on the n side, 1.195 um
on the p side) is given in the CDL as equal parallel devices with the same
nets and type, and each of them is painted as a finger of one stripe, with
source and drain alternating so that neighbouring fingers share a contact. The
CDL therefore gives the finger count, and the sizing loop, which moves every
device of a group to one width, moves the width of each finger and keeps their
count (design review R20). A device wider than the room is refused rather than
split, and so is a stripe longer than the room that the paint script gives
along x, with a message that names the device, its width and the room.

LVS merges parallel devices before it compares sizes, so a layout of two
fingers of 0.65 um matches a CDL of one device of 1.30 um as well (test
fingers-extract-1). Magic extracts each finger as a device of its own, without
nf or m, so ngspice bins each finger at its own width (test
fingers-extract-2). The CDL reader refuses nf, so no netlist of the project
takes the model bin and the threshold shift that the kit gives a device of
several fingers by its total width. The procedures are ``fingers`` and
``finger_items`` in cells/template.tcl, and tests/cases/paint/FINGERS is the
test cell that uses them.

Floorplans
----------

A paint script whose contacts or wires lie between the stripes gives the
largest width of each stripe in a table, for each cell width in sites that it
can paint. The script paints the narrowest floorplan whose every stripe holds
the CDL's widths, and refuses a CDL that none holds. Every floorplan has the
same stripes, and a wider one leaves each stripe at least the room of a
narrower one. The procedures are ``forms`` and ``floorplan`` in
cells/template.tcl.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Largest widths (um)
   * - INV_1
     - 3
     - n 0.67, p 1.195
   * - TH22_1
     - 9
     - set 0.97, reset 1.185, hold_n 1.09, hold_p 0.685, out_n 0.945,
       out_p 1.185
   * - TH23_1
     - 12
     - set 0.97, reset 1.185, hold_n 0.97, hold_p 0.505, out_n 0.65,
       out_p 1.195
   * - TH34W2_1
     - 17
     - set 1.065, reset 1.195, hold_n 1.065, hold_p 0.52, out_n 0.89,
       out_p 1.195
   * - TH12_1
     - 5
     - pull_down 0.96, out_n 0.96, pull_up 1.195, out_p 1.195
   * - TH13_1
     - 6
     - pull_down 0.96, out_n 0.96, pull_up 1.195, out_p 1.195
   * - INV_2
     - 3
     - n 0.905, p 1.195, each a finger
   * - BUF_2
     - 4
     - in_n 0.58, out_n 0.905 a finger, in_p 0.895, out_p 1.195 a finger
   * - TIEHI
     - 3
     - hold 0.96, pull 1.195
   * - TIELO
     - 3
     - pull 1.035 a finger, hold 0.59
   * - TH22_2
     - 9
     - set 0.97, reset 1.185, hold_n 1.035, hold_p 0.685, out_n 0.97 a
       finger, out_p 1.185 a finger
   * - TH22_2
     - 10
     - set 0.97, reset 1.185, hold_n 1.035, hold_p 0.685, out_n 1.035 a
       finger, out_p 1.195 a finger
   * - TH33_1
     - 12
     - set 0.96, reset 1.195, hold_n 1.09, hold_p 0.715, out_n 0.96,
       out_p 1.195
   * - TH24COMP_1
     - 14
     - set 0.97, reset 1.185, hold_n 1.09, hold_p 0.845, out_n 0.96,
       out_p 1.195

Each library cell but TH22_2 has one floorplan. TH22_2 paints its seed in 9
sites, where the first output finger shares the supply contact of the stacks
and the output gate contact lies on the level of the stack gate contacts, so
that the output stripes have the room of the stacks. Its floorplan of 10
sites gives the output stage a stripe of its own with the room of the
template.

The input contact of INV_1 lies over the end of its n stripe, whose two
contacts from 0.63 um on leave the li1 of the input room only up to 0.67 um.
The n stripes of TH12_1, TH13_1, INV_2 and TIEHI and the output n stripe of
BUF_2 stop 0.19 um (licon.14) below a gate contact between the stripes. So do
the set and output n stripes of TH22_1, TH33_1 and TH24COMP_1 and of TH22_2 in
9 sites, and the set, hold and output n stripes of TH34W2_1. The hold n
stripes of TH22_1, TH33_1 and TH24COMP_1 start at y = 0.235 um and reach the
top of the n side, and that of TH22_2 has the template's room. The p stripes
of these five cells that stop short of the template's p side keep at least
0.235 um (licon.9 and psdm.5a) above a gate contact between the stripes, the
hold p stripe of TH33_1 above the contact of A in its second set stack. The
input n stripe of BUF_2 stops short of the step in the gate of A (poly.4), and
its input p stripe keeps the p contacts of the shared source 0.17 um from the
li1 of the inverted node (li.3). The p stripe of TIELO leaves room for two
gate contacts and the poly spacing between them. Cells gives these limits in
the section of each cell. The test cell tests/cases/paint/GROW is an inverter
with floorplans of three and four sites, and tests/floorplan.test paints it on
both sides of the change and at the room of each.

Edges
-----

Shapes of signal nets keep clear of the cell's left and right edges, so that
two cells abut in any flip.

.. list-table::
   :header-rows: 1

   * - Layer
     - Least distance from a side edge
   * - Diffusion
     - 0.135 um
   * - Poly
     - 0.105 um
   * - NPC around a poly contact
     - 0.135 um
   * - li1
     - 0.085 um

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - A, B, C, D
     - Inputs on li1; A is the weight-2 input where there is one
   * - Y
     - Output on li1
   * - HI, LO
     - Output on li1 of TIEHI and of TIELO, in place of Y, as
       sky130_fd_sc_hd__conb_1 names its outputs
   * - VPWR
     - met1 rail at the top edge
   * - VGND
     - met1 rail at the bottom edge
   * - VPB
     - Label on the n-well, tied by TAP
   * - VNB
     - Label on a pwell box under the VGND rail, tied by TAP

Port numbers in the layout follow the order of the .subckt line of the CDL:
inputs, output, VPWR, VGND, VPB, VNB. Logic cells hold no tap. TAP ties VPB
to VPWR through an n-tap and VNB to VGND through a p-tap. Its n-tap joins VPB
to VPWR in its own layout, so Magic writes the n-well into the VPWR pin of
its LEF and TAP has no VPB pin there.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - LEF class
     - Devices at the seed
   * - INV_1
     - 3
     - CORE
     - MN0 nfet_01v8_lvt 0.65 um, MP0 pfet_01v8 1.0 um
   * - TH12_1
     - 5
     - CORE
     - MNA, MNB nfet_01v8_lvt 0.42 um, MPA, MPB pfet_01v8 0.42 um,
       MNOUT nfet_01v8_lvt 0.65 um, MPOUT pfet_01v8 1.0 um
   * - TH13_1
     - 6
     - CORE
     - MNA, MNB, MNC nfet_01v8_lvt 0.42 um, MPA, MPB, MPC pfet_01v8
       0.42 um, MNOUT nfet_01v8_lvt 0.65 um, MPOUT pfet_01v8 1.0 um
   * - INV_2
     - 3
     - CORE
     - MN0, MN1 nfet_01v8_lvt 0.65 um, MP0, MP1 pfet_01v8 1.0 um
   * - BUF_2
     - 4
     - CORE
     - MNIN nfet_01v8_lvt 0.42 um, MPIN pfet_01v8 0.64 um, MNOUT0, MNOUT1
       nfet_01v8_lvt 0.65 um, MPOUT0, MPOUT1 pfet_01v8 1.0 um
   * - TIEHI
     - 3
     - CORE
     - MPOUT pfet_01v8 1.19 um, MNHOLD nfet_01v8_lvt 0.42 um
   * - TIELO
     - 3
     - CORE
     - MNOUTA, MNOUTB nfet_01v8_lvt 0.595 um, MPHOLD pfet_01v8 0.42 um
   * - TH22_2
     - 9
     - CORE
     - MNSETA, MNSETB nfet_01v8_lvt 0.81 um, MPRESETA, MPRESETB pfet_01v8
       0.75 um, MNHOLD, MNHOLDA, MNHOLDB nfet_01v8_lvt 1.0 um, MPHOLD,
       MPHOLDA, MPHOLDB pfet_01v8 0.42 um, MNOUT0, MNOUT1 nfet_01v8_lvt
       0.65 um, MPOUT0, MPOUT1 pfet_01v8 0.70 um
   * - TH33_1
     - 12
     - CORE
     - MNSETA0, MNSETB0, MNSETC0, MNSETA1, MNSETB1, MNSETC1 nfet_01v8_lvt
       0.8 um, MPRESETA, MPRESETB, MPRESETC pfet_01v8 1.19 um, MNHOLD,
       MNHOLDA, MNHOLDB, MNHOLDC nfet_01v8_lvt 1.05 um, MPHOLD, MPHOLDA,
       MPHOLDB, MPHOLDC pfet_01v8 0.42 um, MNOUT nfet_01v8_lvt 0.65 um,
       MPOUT pfet_01v8 1.0 um
   * - TH24COMP_1
     - 14
     - CORE
     - MNSETA, MNSETB, MNSETC, MNSETD nfet_01v8_lvt 0.65 um, MPRESETA,
       MPRESETB, MPRESETC, MPRESETD pfet_01v8 1.185 um, MNHOLD, MNHOLDA,
       MNHOLDB, MNHOLDC, MNHOLDD nfet_01v8_lvt 1.05 um, MPHOLD, MPHOLDA,
       MPHOLDB, MPHOLDC, MPHOLDD pfet_01v8 0.42 um, MNOUT nfet_01v8_lvt
       0.65 um, MPOUT pfet_01v8 1.0 um
   * - TAP
     - 3
     - CORE WELLTAP
     - none
   * - FILL
     - 1
     - CORE SPACER
     - none
