Cells
=====

Every cell is painted on the template of Cell template by its script
cells/CELL/CELL.tcl, with device types and widths from its CDL
cells/CELL/CELL.cdl. Its pins, function or statetable are in
cells/CELL/cell.tcl.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 26

   * - Cell
     - Function
     - Devices
     - Sites
     - Seed sizing
   * - INV_1
     - Y = !A
     - 2
     - 3
     - N 0.65 um, P 1.0 um, the widths of sky130_fd_sc_hd__inv_1
   * - TH22_1
     - C-element with hysteresis
     - 12
     - 9
     - by hand, in the section TH22_1 below
   * - TAP
     - ties VPB to VPWR and VNB to VGND
     - none
     - 3
     -
   * - FILL
     - rails, well and implants of one site
     - none
     - 1
     -

TH22_1
------

TH22_1 is the register of an NCL pipeline. Y is set when A and B are both 1,
reset when both are 0, and holds its value otherwise.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Y next
   * - 1
     - 1
     - 1
   * - 0
     - 0
     - 0
   * - 1
     - 0
     - Y
   * - 0
     - 1
     - Y

Circuit
~~~~~~~

The cell has the static NCL structure with hysteresis. A set network pulls the
internal node Z to VGND when A and B are both 1, and a reset network pulls it
to VPWR when both are 0. The hold networks, driven by the fed-back output,
keep Z where it is while exactly one input is 1. The output inverter drives Y
from Z. Z is labelled on li1 in the top cell, so that the noise-margin bench
and a fault can reach it.

.. list-table::
   :header-rows: 1
   :widths: 16 16 10 28 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Largest W (um)
   * - MNSETA
     - nfet_01v8_lvt
     - A
     - Z, set_stack
     - 0.9
     - 0.9
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_stack, VGND
     - 0.9
     - 0.9
   * - MPRESETA
     - pfet_01v8
     - A
     - Z, reset_stack
     - 1.08
     - 1.085
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_stack, VPWR
     - 1.08
     - 1.085
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 0.42
     - 0.73
   * - MNHOLDA
     - nfet_01v8_lvt
     - A
     - hold_n, VGND
     - 0.42
     - 0.73
   * - MNHOLDB
     - nfet_01v8_lvt
     - B
     - hold_n, VGND
     - 0.42
     - 0.73
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - 0.685
   * - MPHOLDA
     - pfet_01v8
     - A
     - hold_p, VPWR
     - 0.42
     - 0.685
   * - MPHOLDB
     - pfet_01v8
     - B
     - hold_p, VPWR
     - 0.42
     - 0.685
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - 0.945
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - 1.195

All devices have L = 0.15 um. The seed takes the 12-device sizing of design
review R11 and narrows its stacks from 1.0 to 0.9 um (set) and from 1.19 to
1.08 um (reset), so that the gate contacts of both stacks fit in the gap
between their n and p stripes. The devices of one stripe (the two set nfets,
the two reset pfets, the three hold nfets, the three hold pfets) share one
width. The paint script refuses a CDL whose stripe is wider than the largest
width of the table, or whose devices of one stripe differ in width or type.

Layout
~~~~~~

The cell is 9 sites (4.32 um) wide. Its six gate columns, from the left, carry
B and A of the hold networks, the fed-back Y, A and B of the stacks, and Z of
the output inverter. The hold devices share one stripe on each side, which
joins the stack stripe at the contact of Z, and the stack stripe joins the
output stripe at the supply contact. A and B reach their two gate columns on
li1 bands between the stripes, and Z runs on li1 from both stacks to the gate
of the output inverter. Y reaches the hold gates on a met1 wire along track 5,
which the LEF gives as part of pin Y.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (1.20, 1.665), (1.68, 1.665) and (2.16, 1.665)
   * - B
     - li1
     - (0.72, 1.295) and the other points of its band at track 3
   * - Y
     - li1, and met1 on track 5
     - (4.08, 0.555) to (4.08, 2.775), tracks 1 to 7, and (1.68, 2.035)

Noise margins
~~~~~~~~~~~~~

The bench nm_TH22_1 measures the margins of Hold noise margin, in
Measurements, on the extracted layout. The figures below come from a
``make signoff`` run on the layout of commit 1849894 and were read from its
bench logs, build/signoff/hebal/spec/nm_TH22_1/POINT/command.log. All are in
mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 188.940
     - 211.554
     - 188.940
   * - ss, 0.5 V, 25 C
     - 174.949
     - 202.498
     - 174.949
   * - ff, 0.5 V, 25 C
     - 202.048
     - 223.162
     - 202.048
   * - sf, 0.5 V, 25 C
     - 149.912
     - 205.146
     - 149.912
   * - fs, 0.5 V, 25 C
     - 74.655
     - 128.799
     - 74.655
   * - tt, 0.5 V, -40 C
     - 224.674
     - 240.034
     - 224.674
   * - tt, 0.5 V, 125 C
     - 135.027
     - 170.763
     - 135.027
   * - tt, 0.3 V, 25 C
     - 82.785
     - 105.536
     - 82.785

The least margin lies at fs, the corner with the slow nfet and the fast pfet.
There the least input margin is NMH of the reset sweep of B with A at 0, and
the least held-state margin is that of Y = 0 at A1 B0. The cell meets the rows
TH22_1_hold_nm (50 mV), TH22_1_hold_nm_temp (50 mV) and the stretch row
TH22_1_hold_nm_0v30 (30 mV).

Settle time
~~~~~~~~~~~

signoff's logic check gives each input vector ``step_ns`` of signoff/hebal.toml,
2000 ns. The bench settle_TH22_1 measures the time from the edge of the input
that completes a set or a reset to Y within 10 % of its new rail, with 2 fF on
Y. The figures come from ``signoff sim signoff/hebal.toml settle_TH22_1`` on the
extracted layout of commit 1849894, one run for each corner, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set
     - Reset
   * - tt_025C_0v50
     - 147.12
     - 214.95
   * - ss_025C_0v50
     - 470.35
     - 604.62
   * - ff_025C_0v50
     - 45.448
     - 78.305
   * - sf_025C_0v50
     - 369.66
     - 633.47
   * - fs_025C_0v50
     - 432.73
     - 386.21

The slowest is the reset at sf, 633 ns, and twice that is within 2000 ns, so
``step_ns`` stays at 2000. No row reads the bench, so ``make signoff`` does not
run it.

Faults
~~~~~~

tests/faults/th22_feedback_cut.patch removes the met1 wire that feeds Y back to
the hold gates and ties those gates to VPWR. The cell then loses its stored
value at a hold vector. Two [[fault]] entries of signoff/hebal.toml plant it and
repaint TH22_1. th22_feedback_cut must fail the row TH22_1_hold_nm, and in the
run above the bench read 0 mV at all five corners. th22_feedback_cut_lvs must
fail LVS, which finds the hold gates on VPWR instead of Y.
