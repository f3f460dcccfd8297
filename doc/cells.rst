Cells
=====

Every cell is painted on the template of Cell template by its script
cells/CELL/CELL.tcl, with device types and widths from its CDL
cells/CELL/CELL.cdl. Its pins, function or statetable are in
cells/CELL/cell.tcl.

The sections below describe each cell at its seed sizing, and each figure
names the commit of the layout that it was measured on. The sizing loop has
since tuned the four logic cells, and ``make accept`` wrote the tuned widths
into their CDLs, which keep the seed's widths on a comment line. Sizing loop,
section Results, gives the tuned widths and their figures.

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
   * - TH23_1
     - 2 of 3 with hysteresis
     - 20
     - 12
     - by hand, in the section TH23_1 below
   * - TH34W2_1
     - 3 of 4 with A of weight 2, with hysteresis
     - 26
     - 17
     - by hand, in the section TH34W2_1 below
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
     - 0.97
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_stack, VGND
     - 0.9
     - 0.97
   * - MPRESETA
     - pfet_01v8
     - A
     - Z, reset_stack
     - 1.08
     - 1.185
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_stack, VPWR
     - 1.08
     - 1.185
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
     - 1.185

All devices have L = 0.15 um. The seed takes the 12-device sizing of design
review R11 and narrows its stacks from 1.0 to 0.9 um (set) and from 1.19 to
1.08 um (reset), so that the gate contacts of both stacks fit in the gap
between their n and p stripes of the first floorplan. The devices of one
stripe (the two set nfets, the two reset pfets, the three hold nfets, the
three hold pfets) share one width. The paint script refuses a CDL whose stripe
is wider than the largest width of the table, or whose devices of one stripe
differ in width or type. All stripes at their largest widths together, and all
at their least, paint layouts that are clean in DRC and LVS, which
tests/rooms.test checks for every logic cell.

Layout
~~~~~~

The cell is 9 sites (4.32 um) wide. Its six gate columns, from the left, carry
B and A of the hold networks, the fed-back Y, A and B of the stacks, and Z of
the output inverter. The hold devices share one stripe on each side, which
joins the stack stripe at the contact of Z, and the stack stripe joins the
output stripe at the supply contact. The gate contacts of both stacks lie on
one level between the stripes, and the li1 of B steps down below them. The n
contacts of the supply and of Y lie 65 nm lower than the others, so that the
li1 of Z passes over them close enough to the rail to leave room for B. The
gate contact of the output inverter lies right of its column, 0.19 um from the
set stack. Z runs on li1 from both stacks to the gate of the output inverter.
Y reaches the hold gates on a met1 wire along track 5, which the LEF gives as
part of pin Y.

The first floorplan, of commit 1849894, placed the two stack contacts on
separate levels, which held the set stack at 0.9 um and the reset stack at
1.085 um, so that the sizing loop could only narrow them (design review R19).
The present floorplan leaves them 0.97 and 1.185 um. Its parasitics differ
slightly. The seed's EDP on it is 555.975 fJ·ns against 545.07 on the first
floorplan (Sizing loop, section Results).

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
     - (0.72, 1.295), (1.20, 1.295) and (1.68, 1.295)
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
4500 ns, at least twice the slowest settle time of the library, which is that
of the tuned TH34W2_1, and the sizing loop keeps no point that settles later
than half of it (Sizing loop, section Results). The bench settle_TH22_1
measures the time from the edge of the input that completes a set or a reset
to Y within 10 % of its new rail, with 2 fF on Y. The figures come from
``signoff sim signoff/hebal.toml settle_TH22_1`` on the extracted layout of
commit 1849894, the first floorplan, one run for each corner, in ns.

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

The slowest is the reset at sf, 633 ns. On the present floorplan the sizing
loop measured 639.318 ns for the seed and 756.234 ns for the tuned cell
(Sizing loop, section Results). No row reads the bench, so ``make signoff``
does not run it.

Faults
~~~~~~

tests/faults/th22_feedback_cut.patch removes the met1 wire that feeds Y back to
the hold gates and ties those gates to VPWR. The cell then loses its stored
value at a hold vector. Two [[fault]] entries of signoff/hebal.toml plant it and
repaint TH22_1. th22_feedback_cut must fail the row TH22_1_hold_nm, and in the
run above the bench read 0 mV at all five corners. th22_feedback_cut_lvs must
fail LVS, which finds the hold gates on VPWR instead of Y.

TH23_1
------

TH23_1 makes the carry rails of the dual-rail adder. Y is set when at least two
of A, B and C are 1, reset when all three are 0, and holds its value when
exactly one is 1.

Circuit
~~~~~~~

The cell has the structure of TH22_1. The set network is A(B + C) + BC, five
nfets, and the reset network is A, B and C in series. The hold-1 network puts
the fed-back Y in series with A, B and C in parallel, and the hold-0 network
puts Y in series with the pfet complement of the set network, which has the
same form. Z is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 8 24 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Largest W (um)
   * - MNSETA
     - nfet_01v8_lvt
     - A
     - Z, set_a
     - 0.675
     - 0.97
   * - MNSETAB
     - nfet_01v8_lvt
     - B
     - set_a, VGND
     - 0.675
     - 0.97
   * - MNSETAC
     - nfet_01v8_lvt
     - C
     - set_a, VGND
     - 0.675
     - 0.97
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - Z, set_bc
     - 0.675
     - 0.97
   * - MNSETBC
     - nfet_01v8_lvt
     - C
     - set_bc, VGND
     - 0.675
     - 0.97
   * - MPRESETA
     - pfet_01v8
     - A
     - Z, reset_a
     - 1.185
     - 1.185
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_a, reset_b
     - 1.185
     - 1.185
   * - MPRESETC
     - pfet_01v8
     - C
     - reset_b, VPWR
     - 1.185
     - 1.185
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 0.42
     - 0.97
   * - MNHOLDA, MNHOLDB, MNHOLDC
     - nfet_01v8_lvt
     - A, B, C
     - hold_n, VGND
     - 0.42
     - 0.97
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - 0.505
   * - MPHOLDA
     - pfet_01v8
     - A
     - hold_p, hold_a
     - 0.42
     - 0.505
   * - MPHOLDAB, MPHOLDAC
     - pfet_01v8
     - B, C
     - hold_a, VPWR
     - 0.42
     - 0.505
   * - MPHOLDB
     - pfet_01v8
     - B
     - hold_p, hold_bc
     - 0.42
     - 0.505
   * - MPHOLDBC
     - pfet_01v8
     - C
     - hold_bc, VPWR
     - 0.42
     - 0.505
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - 0.65
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - 1.195

All devices have L = 0.15 um. The reset pfets take the largest width that the
gate contacts below them leave. The set nfets are 0.675 um, the width at which
the slowest set (B at fs) and the slowest reset (B at sf) both settle within
1000 ns, half of the 2000 ns of ``step_ns`` when the cell was drawn, on the
extracted layout. At 0.7 um the reset at
sf took 1001.7 ns, and at 0.65 um the set at fs took 999 ns. The hold devices
are at the least width, and the output inverter at the INV_1 seed widths. The
paint script refuses a CDL whose stripe is wider than the largest width of the
table, or whose devices of one stripe differ in width or type.

Layout
~~~~~~

The cell is 12 sites (5.76 um) wide, 19.181 um² in area. Its ten gate columns,
from the left, carry B, C, A, B and C of the set and hold-0 networks, C, B and
A of the reset and hold-1 networks, the fed-back Y, and Z of the output
inverter. Each node has one diffusion contact, on the rail side of its stripe,
and the nodes inside the series stacks have none. hold_p must cross Z and
hold_a must pass the gate contact of A, so both run on met1 along track 7,
which the LEF gives as obstructions. Six tracks therefore cross TH23_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (3.60, 1.665) and (3.60, 2.035)
   * - B
     - li1
     - (3.12, 1.665)
   * - C
     - li1
     - (1.20, 1.295)
   * - Y
     - li1
     - (5.52, 0.555) to (5.52, 2.775), tracks 1 to 7

The nearest sky130_fd_sc_hd cells by area are 15 sites of that library,
18.768 um², such as sky130_fd_sc_hd__dlxbp_1. sky130_fd_sc_hd__maj3_1, the
static majority gate without state, takes 10.010 um². The comparison is of area
only.

Noise margins
~~~~~~~~~~~~~

The figures below come from a ``make signoff`` run on the layout of commit
3ed3d21 and were read from its bench logs, in mV. The least margin lies at fs,
where the least input margin is that of the reset sweep of A with B and C at 0
and the least held-state margin is that of Y = 0 at A1 B0 C0. The cell meets
the rows TH23_1_hold_nm, TH23_1_hold_nm_temp and the stretch row
TH23_1_hold_nm_0v30.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 188.884
     - 211.504
     - 188.884
   * - ss, 0.5 V, 25 C
     - 175.891
     - 202.422
     - 175.891
   * - ff, 0.5 V, 25 C
     - 201.593
     - 223.095
     - 201.593
   * - sf, 0.5 V, 25 C
     - 149.396
     - 205.338
     - 149.396
   * - fs, 0.5 V, 25 C
     - 75.494
     - 128.764
     - 75.494
   * - tt, 0.5 V, -40 C
     - 227.499
     - 239.507
     - 227.499
   * - tt, 0.5 V, 125 C
     - 134.515
     - 170.614
     - 134.515
   * - tt, 0.3 V, 25 C
     - 83.922
     - 105.250
     - 83.922

Settle time
~~~~~~~~~~~

The bench settle_TH23_1 lets each input complete one set and one reset, with
2 fF on Y. The figures come from ``signoff sim signoff/hebal.toml
settle_TH23_1`` on the extracted layout of commit 3ed3d21, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set by A
     - Set by B
     - Set by C
     - Reset by A
     - Reset by B
     - Reset by C
   * - tt_025C_0v50
     - 181.75
     - 188.33
     - 177.88
     - 306.31
     - 328.4
     - 321.75
   * - ss_025C_0v50
     - 681
     - 724.35
     - 664.83
     - 814.4
     - 859.31
     - 834.39
   * - ff_025C_0v50
     - 51.127
     - 52.086
     - 50.07
     - 115.71
     - 125.69
     - 123.61
   * - sf_025C_0v50
     - 343.15
     - 342.67
     - 341.82
     - 911.63
     - 996.47
     - 944.05
   * - fs_025C_0v50
     - 746.93
     - 934.24
     - 771.07
     - 383.09
     - 389.12
     - 386.09

The slowest is the reset by B at sf, 996.47 ns.

TH34W2_1
--------

TH34W2_1 makes the sum rails of the dual-rail adder. A is the weight-2 input.
Y is set when 2A + B + C + D reaches 3, reset when all four inputs are 0, and
holds its value otherwise.

Circuit
~~~~~~~

The cell has the structure of TH22_1. The set network is A(B + C + D) + BCD,
seven nfets, and the reset network is A, B, C and D in series. The hold-1
network puts the fed-back Y in series with the four inputs in parallel, and
the hold-0 network puts Y in series with the pfet complement of the set
network, (A' + B'C'D')(B' + C' + D'). Z is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 8 24 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Largest W (um)
   * - MNSETA
     - nfet_01v8_lvt
     - A
     - Z, set_a
     - 0.85
     - 0.89
   * - MNSETAB, MNSETAC, MNSETAD
     - nfet_01v8_lvt
     - B, C, D
     - set_a, VGND
     - 0.85
     - 0.89
   * - MNSETD
     - nfet_01v8_lvt
     - D
     - Z, set_c
     - 0.85
     - 0.89
   * - MNSETC
     - nfet_01v8_lvt
     - C
     - set_c, set_b
     - 0.85
     - 0.89
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_b, VGND
     - 0.85
     - 0.89
   * - MPRESETA
     - pfet_01v8
     - A
     - VPWR, reset_a
     - 1.19
     - 1.195
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_a, reset_b
     - 1.19
     - 1.195
   * - MPRESETC
     - pfet_01v8
     - C
     - reset_b, reset_c
     - 1.19
     - 1.195
   * - MPRESETD
     - pfet_01v8
     - D
     - reset_c, Z
     - 1.19
     - 1.195
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 0.42
     - 0.55
   * - MNHOLDA to MNHOLDD
     - nfet_01v8_lvt
     - A to D
     - hold_n, VGND
     - 0.42
     - 0.55
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - 0.585
   * - MPHOLDA
     - pfet_01v8
     - A
     - hold_p, hold_q
     - 0.42
     - 0.585
   * - MPHOLDAB
     - pfet_01v8
     - B
     - hold_p, hold_b
     - 0.42
     - 0.585
   * - MPHOLDAC
     - pfet_01v8
     - C
     - hold_b, hold_c
     - 0.42
     - 0.585
   * - MPHOLDAD
     - pfet_01v8
     - D
     - hold_c, hold_q
     - 0.42
     - 0.585
   * - MPHOLDB, MPHOLDC, MPHOLDD
     - pfet_01v8
     - B, C, D
     - hold_q, VPWR
     - 0.42
     - 0.585
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - 0.89
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - 1.195

All devices have L = 0.15 um. The set nfets and the reset pfets sit just under
the largest widths of the floorplan, where the slowest settle time was 15 ns
shorter than at the largest widths. The hold devices are at the least width,
and the output inverter at the INV_1 seed widths. The paint script refuses a
CDL whose stripe is wider than the largest width of the table, or whose devices
of one stripe differ in width or type.

Layout
~~~~~~

The cell is 17 sites (8.16 um) wide, 27.17 um² in area, the widest of the
central cells. Its thirteen gate columns, from the left, carry A of the set
network, B, C and D under A, the series B, C and D, the hold and reset inputs A
to D, the fed-back Y, and Z of the output inverter. The first eleven columns
lie on the pin grid in x. Each input runs on a li1 level of its own between the
stripes, A at y = 1.03, B at 1.37, C at 1.71 and D at 2.05 um. Those levels and
the local nets fill li1, so Z runs on met1 along track 1 and hold_p along
track 7, both obstructions in the LEF. Five tracks therefore cross TH34W2_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 1.295)
   * - B
     - li1
     - (5.04, 1.295)
   * - C
     - li1
     - (5.52, 1.295) and (5.52, 1.665)
   * - D
     - li1
     - (6.00, 1.295), (6.00, 1.665) and (6.00, 2.035)
   * - Y
     - li1
     - (7.92, 0.555) to (7.92, 2.775), tracks 1 to 7

The nearest sky130_fd_sc_hd cells by area take 27.53 um², such as
sky130_fd_sc_hd__fa_4. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The figures below come from a ``make signoff`` run on the layout of commit
840f3c8 and were read from its bench logs, in mV. The least margin lies at fs,
where the least input margin is that of the reset sweep of D with A, B and C
at 0. The cell meets the rows TH34W2_1_hold_nm, TH34W2_1_hold_nm_temp and the
stretch row TH34W2_1_hold_nm_0v30.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 189.128
     - 211.454
     - 189.128
   * - ss, 0.5 V, 25 C
     - 176.035
     - 202.379
     - 176.035
   * - ff, 0.5 V, 25 C
     - 202.121
     - 223.007
     - 202.121
   * - sf, 0.5 V, 25 C
     - 146.561
     - 205.237
     - 146.561
   * - fs, 0.5 V, 25 C
     - 75.556
     - 128.341
     - 75.556
   * - tt, 0.5 V, -40 C
     - 228.340
     - 239.329
     - 228.340
   * - tt, 0.5 V, 125 C
     - 135.236
     - 170.103
     - 135.236
   * - tt, 0.3 V, 25 C
     - 84.311
     - 104.925
     - 84.311

Settle time
~~~~~~~~~~~

The bench settle_TH34W2_1 completes a set with B, at the VGND end of the series
set stack, a reset with A, at the VPWR end of the reset stack, and a set
through A and D with A, with 2 fF on Y. Each completing edge is followed by
5 us without an input edge. The figures come from ``signoff sim
signoff/hebal.toml settle_TH34W2_1`` on the seed, the widths of the CDL's
comment line painted by the present paint script, whose layout is that of
commit 840f3c8, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set by B
     - Reset by A
     - Set by A
   * - tt_025C_0v50
     - 240.51
     - 520.31
     - 180.01
   * - ss_025C_0v50
     - 882.2
     - 1290.8
     - 623.19
   * - ff_025C_0v50
     - 66.099
     - 205.24
     - 52.123
   * - sf_025C_0v50
     - 353.74
     - 1573.9
     - 346.53
   * - fs_025C_0v50
     - 1076.3
     - 442.86
     - 639.57

The reset at sf, 1573.9 ns, is the slowest settle time of the seeds. Four
trials on that reset, made with the first form of the bench, which measured
1576 ns (schematic 838 ns, extracted without the wiring capacitance of Z
1175 ns, and without any wiring capacitance 1096 ns, and with the reset pfets
doubled as two fingers 1075 ns), show that settling within 1000 ns would need
both less capacitance on Z and a wider reset stack, at about four more sites.

The first form of the bench raised D 1.5 us after the reset, which switched
off the reset stack of a cell that had not yet settled. It gave the tuned
TH34W2_1 a reset of 2005.3 ns at sf, where the present bench measures it
with nothing to stop it (Sizing loop, section Results). tests/settle.test
runs every settle bench with ideal cells that take 2187.5 ns on each edge,
just under the sizing loop's settle limit, and the first form of this bench
fails that case.

Faults
~~~~~~

tests/faults/th34w2_weight_swap.patch exchanges the pin labels of the weight-2
input A and of B in the layout script, so that the layout's pin A drives the
gates of B. Its [[fault]] entry must fail LVS. The patch
tests/faults/th34w2_weight_swap_schematic.patch makes the same exchange in the
layout script and the CDL, so that layout and schematic agree and only the
function is wrong, and its entry must fail the logic check of TH34W2_1.
