Cells
=====

The cells are specified from 0.45 to 0.55 V and from -40 to 125 C at every
process corner. Below 0.45 V, only the typical corner is specified, down to
0.3 V. The noise-margin rows of signoff/hebal.toml read fewer points, the five
process corners at 0.5 V and 25 C, and -40 C, 125 C and 0.3 V at tt only, so
each row is narrower than the range, not the function. The rows at 0.3 V,
CELL_hold_nm_0v30, are stretch rows. The walk rows read fs, the corner where
the nfets that hold or set a value are weakest against the off pfets, at
0.45 V and 125 C and at each alone (Measurements, section Walks). At fs, 0.45 V
and 125 C every state-holding cell keeps its stored values and takes every
set and reset in 20 mismatch samples, and TH12_1 and TH13_1 keep Y within 10 %
of its rail in 100, in the signoff run of commit 6a7cd86.

At fs and 0.3 V the cells fail. There every combinational cell has no margin
(hold_mv is 0 mV) in ``signoff sim`` at commit 485a128, and TH12_1 and TH13_1
at commit 6a7cd86. The walk of every state-holding cell loses stored values
there in the supply scan of commit 6a7cd86 (section Stored values of each).
Without mismatch, the state-holding cells keep both stored values at fs down
to 0.32 to 0.36 V at 25 C and down to 0.40 or 0.42 V at 125 C.

At -40 C and 0.45 V the state-holding cells are slow. At ss, sf and fs some
mismatch samples of each took more than 100 us to set or reset, and a walk
with steps of 1 ms, in a copy of commit 5172ed8, found no lost state and no
missed edge in 20 samples.

Every cell is painted on the template of Cell template by its script
cells/CELL/CELL.tcl, with device types and widths from its CDL
cells/CELL/CELL.cdl. Its pins, function or statetable are in
cells/CELL/cell.tcl.

The sections below describe each cell at its seed sizing, and each figure
names the commit of the layout that it was measured on. The sizing loop tunes
the logic cells other than the tie cells, and ``make accept`` writes the tuned
widths into a cell's CDL, which keeps the seed's widths on a comment line.
Sizing loop, section Results, gives the tuned widths and their figures, and
its section Widths set after tuning the groups that the cells hold wider.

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
   * - TH12_1
     - Y = A + B, 1 of 2
     - 6
     - 5
     - the widths of sky130_fd_sc_hd__or2_1, NOR N 0.42 um and P 0.42 um,
       output N 0.65 um and P 1.0 um
   * - TH13_1
     - Y = A + B + C, 1 of 3
     - 8
     - 6
     - the widths of sky130_fd_sc_hd__or3_1, NOR N 0.42 um and P 0.42 um,
       output N 0.65 um and P 1.0 um
   * - INV_2
     - Y = !A
     - 4
     - 3
     - N 2 × 0.65 um, P 2 × 1.0 um, the widths of sky130_fd_sc_hd__inv_2
   * - BUF_2
     - Y = A
     - 6
     - 4
     - input N 0.42 um and P 0.64 um, output N 2 × 0.65 um and
       P 2 × 1.0 um, the widths of sky130_fd_sc_hd__buf_2
   * - TIEHI
     - HI = 1
     - 2
     - 3
     - pull-up P 1.19 um, hold N 0.42 um
   * - TIELO
     - LO = 0
     - 3
     - 3
     - pull-down N 2 × 0.595 um, hold P 0.42 um
   * - TH22_2
     - TH22_1's networks with an output stage of two fingers a side
     - 14
     - 9
     - the tuned widths of TH22_1, output N 2 × 0.65 um and P 2 × 0.70 um
   * - TH33_1
     - 3 of 3 with hysteresis
     - 19
     - 12
     - by hand, in the section TH33_1 below
   * - TH24COMP_1
     - Y set by (A + B)(C + D), the completion of two dual-rail pairs, with
       hysteresis
     - 20
     - 14
     - by hand, in the section TH24COMP_1 below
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
     - 1.0
     - 1.09
   * - MNHOLDA
     - nfet_01v8_lvt
     - A
     - hold_n, VGND
     - 1.0
     - 1.09
   * - MNHOLDB
     - nfet_01v8_lvt
     - B
     - hold_n, VGND
     - 1.0
     - 1.09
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
between their n and p stripes of the first floorplan. The hold nfets are
1.0 um, so that the hold stack keeps a stored 1 at fs, 0.45 V and 125 C under
mismatch (section Stored values below). The hold pfets are at the least width
of 0.42 um, and the output inverter at the INV_1 seed widths. The devices of
one stripe (the two set nfets, the two reset pfets, the three hold nfets, the
three hold pfets) share one width. The paint script refuses a CDL whose stripe
is wider than the largest width of the table, or whose devices of one stripe
differ in width or type. All stripes at their largest widths together, and all
at their least, paint layouts that are clean in DRC and LVS, which
tests/rooms.test checks for every logic cell.

Layout
~~~~~~

The cell is 9 sites (4.32 um) wide, 14.386 um² in area. Its six gate columns,
from the left, carry B and A of the hold networks, the fed-back Y, A and B of
the stacks, and Z of the output inverter. The hold devices share one stripe on
each side, which joins the stack stripe at the contact of Z, and the stack
stripe joins the output stripe at the supply contact. The gate contacts of
both stacks lie on one level between the stripes, and the li1 of B steps down
below them. The gate contacts of B and A of the hold networks lie on one
level, at y = 1.55 um, above the li1 of B, and the li1 of B rises to its
contact left of the li1 of A. The n hold stripe starts at y = 0.235 um, 55 nm
below the other n stripes, so that it reaches 1.09 um before it comes within
0.34 um of the n-well. Its gates then end 0.105 um above the bottom edge, half
the poly spacing, so that two cells that share a VGND rail keep the poly
spacing between them. The n contacts of the supply and of Y lie 65 nm lower
than the others, so that the li1 of Z passes over them close enough to the
rail to leave room for B. The gate contact of the output inverter lies right
of its column, 0.19 um from the set stack. Z runs on li1 from both stacks to
the gate of the output inverter. Y reaches the hold gates on a met1 wire along
track 5, which the LEF gives as part of pin Y.

The first floorplan, of commit 1849894, placed the two stack contacts on
separate levels, which held the set stack at 0.9 um and the reset stack at
1.085 um, so that the sizing loop could only narrow them (design review R19).
The present floorplan leaves them 0.97 and 1.185 um.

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
     - (0.72, 1.295), (1.20, 1.295), (1.68, 1.295), (2.64, 1.295) and
       (2.64, 1.665)
   * - Y
     - li1, and met1 on track 5
     - (4.08, 0.555) to (4.08, 2.775), tracks 1 to 7, (3.60, 0.555),
       (3.60, 2.775) and (1.68, 2.035)

Noise margins
~~~~~~~~~~~~~

The bench nm_TH22_1 measures the margins of Hold noise margin, in
Measurements, on the extracted layout. The figures below come from
``signoff sim signoff/hebal.toml nm_TH22_1`` on the extracted seed, the widths
of the CDL's comment line painted by the sources of commit 6a7cd86, and were
read from the bench log of each point. All are in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 210.684
     - 209.521
     - 209.521
   * - ss, 0.5 V, 25 C
     - 208.135
     - 199.912
     - 199.912
   * - ff, 0.5 V, 25 C
     - 217.772
     - 221.301
     - 217.772
   * - sf, 0.5 V, 25 C
     - 149.940
     - 205.183
     - 149.940
   * - fs, 0.5 V, 25 C
     - 122.777
     - 123.818
     - 122.777
   * - tt, 0.5 V, -40 C
     - 239.707
     - 238.465
     - 238.465
   * - tt, 0.5 V, 125 C
     - 167.939
     - 167.460
     - 167.460
   * - tt, 0.3 V, 25 C
     - 101.701
     - 103.336
     - 101.701

The least margin lies at fs, the corner with the slow nfet and the fast pfet.
There the least input margin is NMH of the reset sweep of A with B at 0, and
the least held-state margin is that of Y = 0 at A1 B0. The cell meets the rows
TH22_1_hold_nm (50 mV), TH22_1_hold_nm_temp (50 mV) and the stretch row
TH22_1_hold_nm_0v30 (30 mV). In the signoff run of commit 6a7cd86 the built
cell reads 118.141 mV at fs on TH22_1_hold_nm, 175.449 mV at 125 C on
TH22_1_hold_nm_temp and 100.548 mV on TH22_1_hold_nm_0v30.

Settle time
~~~~~~~~~~~

signoff's logic check gives each input vector ``step_ns`` of signoff/hebal.toml,
4500 ns, at least twice the slowest settle time of the library, which is the
reset of TH34W2_1 by A at sf, and the sizing loop keeps no point that settles
later than half of it (Sizing loop, section Results). The bench settle_TH22_1
measures the time from the edge of the input that completes a set or a reset
to Y within 10 % of its new rail, with 2 fF on Y. The figures come from
``signoff sim signoff/hebal.toml settle_TH22_1`` on the extracted seed painted
by the sources of commit 6a7cd86, one run for each corner, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set
     - Reset
   * - tt_025C_0v50
     - 162.34
     - 258.75
   * - ss_025C_0v50
     - 519.7
     - 722.44
   * - ff_025C_0v50
     - 50.139
     - 94.439
   * - sf_025C_0v50
     - 409.71
     - 786.55
   * - fs_025C_0v50
     - 474.76
     - 429.89

The slowest is the reset at sf, 786.55 ns, where the built cell of commit
6a7cd86 takes 950.78 ns in the same bench. No row reads the bench, so
``make signoff`` does not run it. The bench edp_TH22_1 gave the
same seed 699.633 fJ·ns at tt_025C_0v50, and the goal on the row TH22_1_edp
bounds the cell by it. The built cell takes 677.26 fJ·ns in the signoff run of
commit 6a7cd86.

Stored values
~~~~~~~~~~~~~

The rows TH22_1_walk_fs_125C, TH22_1_walk_fs_0v45 and
TH22_1_walk_fs_0v45_125C bound the failed steps of the bench walk_TH22_1
(Measurements, section Walks) at 0 in 20 mismatch samples at fs, at 0.5 V and
125 C, at 0.45 V and 25 C and at 0.45 V and 125 C, on the built cell. The row
TH22_1_walk_fs_0v45_125C_nominal bounds them at 0 without mismatch at fs,
0.45 V and 125 C. In the signoff run of commit 6a7cd86 every sample of every
row passes. At fs, 0.45 V and 125 C the largest drift of Y from its rail at a
hold vector is 53.89 mV in that run. Without mismatch the cell keeps both
stored values at fs down to the supplies below, from the supply scan of
Measurements, section Walks, on the cells of commit 6a7cd86. At 20 mV less the
walk finds a lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.34
   * - 125 C
     - 0.42

Faults
~~~~~~

tests/faults/th22_feedback_cut.patch removes the met1 wire that feeds Y back to
the hold gates and ties those gates to VPWR. The cell then loses its stored
value at a hold vector. Two [[fault]] entries of signoff/hebal.toml plant it and
repaint TH22_1. th22_feedback_cut must fail the row TH22_1_hold_nm, and in the
signoff run of commit 6a7cd86 the bench reads 0 mV at all five corners.
th22_feedback_cut_lvs must fail LVS, which finds the hold gates on VPWR
instead of Y.

tests/faults/th22_weak_hold.patch narrows the hold nfets to 0.42 um in the
CDL, from which the layout takes its widths, so that LVS still matches. Its
[[fault]] entries th22_weak_hold and th22_weak_hold_nominal must fail the rows
TH22_1_walk_fs_125C and TH22_1_walk_fs_0v45_125C_nominal. In the signoff run of
commit 6a7cd86 the first fails in 14 of 20 samples, and the second counts 4
failed steps.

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
     - 0.97
     - 0.97
   * - MNHOLDA, MNHOLDB, MNHOLDC
     - nfet_01v8_lvt
     - A, B, C
     - hold_n, VGND
     - 0.97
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
extracted layout of that time with the hold nfets at 0.42 um. At 0.7 um the
reset at sf took 1001.7 ns, and at 0.65 um the set at fs took 999 ns. The hold
pfets are at the least width, and the output inverter at the INV_1 seed
widths. The hold nfets take 0.97 um, the room of their stripe, so that the hold
stack keeps a stored 1 at fs, 0.45 V and 125 C under mismatch (section Stored
values below). The paint script refuses a CDL whose stripe is wider than the
largest width of the table, or whose devices of one stripe differ in width or
type.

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

The figures below come from ``signoff sim signoff/hebal.toml nm_TH23_1`` on
the extracted seed, the widths of the CDL's comment line painted by the
sources of commit 6a7cd86, in mV. The least margin lies at fs, where the least
input margin is that of the reset sweep of A with B and C at 0 and the least
held-state margin is that of Y = 0 at A1 B0 C0. The cell meets the rows
TH23_1_hold_nm, TH23_1_hold_nm_temp and the stretch row TH23_1_hold_nm_0v30.
In the signoff run of commit 6a7cd86 the built cell reads 116.789 mV at fs on
TH23_1_hold_nm, 175.3 mV at 125 C on TH23_1_hold_nm_temp and 101.063 mV on
TH23_1_hold_nm_0v30.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 209.895
     - 209.531
     - 209.531
   * - ss, 0.5 V, 25 C
     - 208.360
     - 199.879
     - 199.879
   * - ff, 0.5 V, 25 C
     - 216.070
     - 221.395
     - 216.070
   * - sf, 0.5 V, 25 C
     - 149.434
     - 205.343
     - 149.434
   * - fs, 0.5 V, 25 C
     - 122.153
     - 123.921
     - 122.153
   * - tt, 0.5 V, -40 C
     - 241.174
     - 238.094
     - 238.094
   * - tt, 0.5 V, 125 C
     - 166.595
     - 167.375
     - 166.595
   * - tt, 0.3 V, 25 C
     - 102.188
     - 103.126
     - 102.188

Settle time
~~~~~~~~~~~

The bench settle_TH23_1 lets each input complete one set and one reset, with
2 fF on Y. The figures come from ``signoff sim signoff/hebal.toml
settle_TH23_1`` on the extracted seed painted by the sources of commit
6a7cd86, in ns.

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
     - 197.13
     - 203.95
     - 193.3
     - 366.15
     - 388.29
     - 381.85
   * - ss_025C_0v50
     - 738.69
     - 783.26
     - 722.53
     - 970.16
     - 1015.4
     - 995.24
   * - ff_025C_0v50
     - 55.477
     - 56.488
     - 54.428
     - 138.3
     - 148.31
     - 146.28
   * - sf_025C_0v50
     - 377.37
     - 376.9
     - 376
     - 1124.6
     - 1209.6
     - 1157.5
   * - fs_025C_0v50
     - 803.71
     - 992.23
     - 828.3
     - 425.32
     - 431.43
     - 431.01

The slowest is the reset by B at sf, 1209.6 ns, where the built cell of commit
6a7cd86 takes 1667.9 ns in the same bench. The bench edp_TH23_1 gave the same
seed 1012.402 fJ·ns at tt_025C_0v50, and the goal on the row TH23_1_edp bounds
the cell by it. The built cell takes 1006.00 fJ·ns in the signoff run of commit
6a7cd86.

Stored values
~~~~~~~~~~~~~

The rows TH23_1_walk_fs_125C, TH23_1_walk_fs_0v45 and
TH23_1_walk_fs_0v45_125C bound the failed steps of the bench walk_TH23_1
(Measurements, section Walks) at 0 in 20 mismatch samples at fs, at 0.5 V and
125 C, at 0.45 V and 25 C and at 0.45 V and 125 C, on the built cell. The row
TH23_1_walk_fs_0v45_125C_nominal bounds them at 0 without mismatch at fs,
0.45 V and 125 C. The built cell keeps the hold nfets of the seed and takes
set nfets of 0.85 um, wider than at the best point of the sizing loop, so that
the set paths win against the leakage of the off hold pfets at fs, 0.45 V and
125 C (Sizing loop, section Widths set after tuning). In the signoff run of
commit 6a7cd86 every sample of every row passes. At fs, 0.45 V and 125 C the
largest drift of Y from its rail at a hold vector is 48.13 mV in that run.
Without mismatch the cell keeps both stored values at fs down to the supplies
below, from the supply scan of Measurements, section Walks, on the cells of
commit 6a7cd86. At 20 mV less the walk finds a lost state or a missed set or
reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.34
   * - 125 C
     - 0.42

Faults
~~~~~~

tests/faults/th23_weak_hold.patch narrows the hold nfets to 0.42 um in the
CDL, from which the layout takes its widths, so that LVS still matches. Its
[[fault]] entry th23_weak_hold must fail the row
TH23_1_walk_fs_0v45_125C_nominal, and in the signoff run of commit 6a7cd86 the
walk counts 13 failed steps.

TH34W2_1
--------

TH34W2_1 makes the sum rails of the dual-rail adder. A is the weight-2 input.
Y is set when 2A + B + C + D reaches 3, reset when all four inputs are 0, and
holds its value otherwise.

Circuit
~~~~~~~

The cell has the structure of TH22_1. The set network is A(B + C + D) + BCD,
seven nfets, and the reset network is B, A, C and D in series from VPWR to Z.
The hold-1 network puts the fed-back Y in series with the four inputs in
parallel, and the hold-0 network puts Y in series with the pfet complement of
the set network, (A' + B'C'D')(B' + C' + D'). Z is labelled on li1 in the top
cell.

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
     - 1.0
     - 1.065
   * - MNSETAB, MNSETAC, MNSETAD
     - nfet_01v8_lvt
     - B, C, D
     - set_a, VGND
     - 1.0
     - 1.065
   * - MNSETD
     - nfet_01v8_lvt
     - D
     - Z, set_c
     - 1.0
     - 1.065
   * - MNSETC
     - nfet_01v8_lvt
     - C
     - set_c, set_b
     - 1.0
     - 1.065
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_b, VGND
     - 1.0
     - 1.065
   * - MPRESETA
     - pfet_01v8
     - A
     - reset_b, reset_a
     - 1.19
     - 1.195
   * - MPRESETB
     - pfet_01v8
     - B
     - VPWR, reset_b
     - 1.19
     - 1.195
   * - MPRESETC
     - pfet_01v8
     - C
     - reset_a, reset_c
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
     - 1.0
     - 1.065
   * - MNHOLDA to MNHOLDD
     - nfet_01v8_lvt
     - A to D
     - hold_n, VGND
     - 1.0
     - 1.065
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - 0.52
   * - MPHOLDA
     - pfet_01v8
     - A
     - hold_p, hold_q
     - 0.42
     - 0.52
   * - MPHOLDAB
     - pfet_01v8
     - B
     - hold_p, hold_b
     - 0.42
     - 0.52
   * - MPHOLDAC
     - pfet_01v8
     - C
     - hold_b, hold_c
     - 0.42
     - 0.52
   * - MPHOLDAD
     - pfet_01v8
     - D
     - hold_c, hold_q
     - 0.42
     - 0.52
   * - MPHOLDB, MPHOLDC, MPHOLDD
     - pfet_01v8
     - B, C, D
     - hold_q, VPWR
     - 0.42
     - 0.52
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

All devices have L = 0.15 um. The set nfets are 1.0 um, the width at which
the built cell's series set path through B, C and D wins against the leakage
of the off hold pfets at fs, 0.45 V and 125 C under mismatch. The seed takes
the same width because with set nfets of 0.85 um its EDP, 1605.242 fJ·ns,
lies below the built cell's 1609.649 fJ·ns (commit 6a7cd86), and the goal on
TH34W2_1_edp bounds the cell by the seed's figure. The hold nfets are 1.0 um,
so that the hold stack keeps a stored 1 at fs, 0.45 V and 125 C under
mismatch (section Stored values below). The reset pfets sit just under the
largest width of the floorplan, the hold pfets at the least width, and the
output inverter at the INV_1 seed widths. The paint script refuses a CDL whose
stripe is wider than the largest width of the table, or whose devices of one
stripe differ in width or type.

Layout
~~~~~~

The cell is 17 sites (8.16 um) wide, 27.17 um² in area, the widest of the
central cells. Its thirteen gate columns, from the left, carry A of the set
network, B, C and D under A, the series B, C and D, the hold and reset inputs
B, A, C and D, the fed-back Y, and Z of the output inverter. The first eleven
columns lie on the pin grid in x. Every stripe but those of the output
inverter reaches 0.235 um from the cell edge, 55 nm nearer than in the
template, and its gates end 0.105 um from the edge, half the poly spacing.

Each input runs on a li1 level of its own between the tracks, A at y = 1.03,
B at 1.49, C at 1.83 and D at 2.17 um. A gate contact sits on the level of its
input, except that those of the set column of A and of the four reset columns
sit on the level of B. At their largest widths the set and hold-1 stripes end
0.19 um (licon.14) below the contacts on the level of B, the hold-0 stripes
0.235 um (licon.9 and psdm.5a) above those on the level of D, and the reset
stripe 0.24 um above those of the reset columns. The reset column of B comes
first, so that B ends on its level and A rises past it to its own contact, and
C and D step up onto tracks 5 and 6 over that contact. The gate contact of the
output inverter sits on a poly stub left of its column, 0.19 um above the
output n stripe at its largest width. The VPWR contact between the hold pfets
of B and C sits 65 nm higher than the other p contacts, so that hold_q passes
under it on li1.

Those levels and the local nets fill li1, so Z runs on met1 along track 1 and
hold_p along track 7, both obstructions in the LEF. Five tracks therefore
cross TH34W2_1. Z leaves the reset stack on li1 for the gate of the output
inverter, and Y reaches its hold gate on li1.

The pins below are those of lef/TH34W2_1.lef at commit 6a7cd86, with the grid
points that the procedures of cells/pin_grid.tcl find inside the li1 of each.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 1.295), (0.72, 1.665), (5.04, 1.295) and (5.04, 1.665)
   * - B
     - li1
     - (1.20, 1.665)
   * - C
     - li1
     - (4.08, 2.035), (4.56, 2.035), (5.04, 2.035), (5.52, 1.295),
       (5.52, 1.665) and (5.52, 2.035)
   * - D
     - li1
     - (4.08, 2.405), (4.56, 2.405), (5.04, 2.405), (5.52, 2.405),
       (6.00, 1.295), (6.00, 1.665), (6.00, 2.035) and (6.00, 2.405)
   * - Y
     - li1
     - (7.92, 0.555) to (7.92, 2.775), tracks 1 to 7

The nearest sky130_fd_sc_hd cells by area take 27.53 um², such as
sky130_fd_sc_hd__fa_4. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/hebal.toml nm_TH34W2_1`` on
the extracted seed, the widths of the CDL's comment line painted by the
sources of commit 6a7cd86, and were read from the bench log of each point. All
are in mV. The least margin lies at fs, where the least input margin is that
of the reset sweep of D with A, B and C at 0.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 211.055
     - 209.387
     - 209.387
   * - ss, 0.5 V, 25 C
     - 209.141
     - 199.776
     - 199.776
   * - ff, 0.5 V, 25 C
     - 218.110
     - 221.109
     - 218.110
   * - sf, 0.5 V, 25 C
     - 145.020
     - 205.265
     - 145.020
   * - fs, 0.5 V, 25 C
     - 123.575
     - 123.659
     - 123.575
   * - tt, 0.5 V, -40 C
     - 240.758
     - 237.903
     - 237.903
   * - tt, 0.5 V, 125 C
     - 168.787
     - 166.902
     - 166.902
   * - tt, 0.3 V, 25 C
     - 103.614
     - 102.680
     - 102.680

The built cell meets the rows TH34W2_1_hold_nm (50 mV),
TH34W2_1_hold_nm_temp (50 mV) and the stretch row TH34W2_1_hold_nm_0v30
(30 mV). Its worst figures in the signoff run of commit 6a7cd86 are
117.963 mV at fs, 172.455 mV at tt and 125 C, and 100.781 mV at tt and 0.3 V.

Settle time
~~~~~~~~~~~

The bench settle_TH34W2_1 completes a set with B, at the VGND end of the series
set stack, a reset with A, a set through A and D with A, and a reset with B,
at the VPWR end of the reset stack, with 2 fF on Y. Each completing edge is
followed by 5 us without an input edge. The figures come from ``signoff sim
signoff/hebal.toml settle_TH34W2_1`` on the extracted seed, the widths of the
CDL's comment line painted by the sources of commit 6a7cd86, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set by B
     - Reset by A
     - Set by A
     - Reset by B
   * - tt_025C_0v50
     - 237.28
     - 630.74
     - 181.68
     - 607.04
   * - ss_025C_0v50
     - 828.42
     - 1589.8
     - 600.1
     - 1532.2
   * - ff_025C_0v50
     - 67.516
     - 246.8
     - 54.254
     - 237.08
   * - sf_025C_0v50
     - 390.83
     - 1976
     - 383.72
     - 1853.6
   * - fs_025C_0v50
     - 924.44
     - 503.39
     - 559.11
     - 498.43

The reset by A at sf, 1976 ns, is the slowest settle time of the seeds. The
built cell takes 2214.9 ns there in ``signoff sim signoff/hebal.toml
settle_TH34W2_1`` at commit 6a7cd86, the slowest settle time of the library,
under the sizing loop's limit of 2250 ns. Four trials on that reset, made with
the first form of the bench on the seed of commit 840f3c8, whose hold nfets
were 0.42 um and whose stack had A at its VPWR end, which measured 1576 ns
(schematic 838 ns, extracted without the wiring capacitance of Z 1175 ns, and
without any wiring capacitance 1096 ns, and with the reset pfets doubled as
two fingers 1075 ns), show that settling within 1000 ns would need both less
capacitance on Z and a wider reset stack, at about four more sites.

The first form of the bench raised D 1.5 us after the reset, which switched
off the reset stack of a cell that had not yet settled. tests/settle.test
runs every settle bench with ideal cells that take 2187.5 ns on each edge,
just under the sizing loop's settle limit, and the first form of this bench
fails that case.

The bench edp_TH34W2_1 gave the seed 1632.8041 fJ·ns at tt_025C_0v50 in
``signoff sim`` on the extracted seed painted by the sources of commit
6a7cd86, and the goal on the row TH34W2_1_edp bounds the cell by it.

Stored values
~~~~~~~~~~~~~

The rows TH34W2_1_walk_fs_125C, TH34W2_1_walk_fs_0v45 and
TH34W2_1_walk_fs_0v45_125C bound the failed steps of the bench walk_TH34W2_1
(Measurements, section Walks) at 0 in 20 mismatch samples at fs, at 0.5 V and
125 C, at 0.45 V and 25 C and at 0.45 V and 125 C, on the cell at its tuned
widths. The row TH34W2_1_walk_fs_0v45_125C_nominal bounds them at 0 without
mismatch at fs, 0.45 V and 125 C. In the signoff run of commit 6a7cd86 every
sample of every row passes, and at fs, 0.45 V and 125 C the largest
``drift_mv`` over the samples is 55.33 mV. Without mismatch the cell keeps
both stored values at fs down to the supplies below, from the supply scan of
Measurements at commit 6a7cd86. At 20 mV less the walk finds a lost state or
a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.36
   * - 125 C
     - 0.42

Faults
~~~~~~

tests/faults/th34w2_weight_swap.patch exchanges the pin labels of the weight-2
input A and of B in the layout script, so that the layout's pin A drives the
gates of B. Its [[fault]] entry must fail LVS. The patch
tests/faults/th34w2_weight_swap_schematic.patch makes the same exchange in the
layout script and the CDL, so that layout and schematic agree and only the
function is wrong, and its entry must fail the logic check of TH34W2_1.

tests/faults/th34w2_weak_set.patch narrows the set nfets to 0.68 um in the
CDL, from which the layout takes its widths, so that LVS still matches. Its
[[fault]] entry th34w2_weak_set must fail the row
TH34W2_1_walk_fs_0v45_125C_nominal, and in the signoff run of commit 6a7cd86
the walk counted 3 failed steps there.

TH12_1
------

TH12_1 is the threshold gate 1 of 2, the OR of A and B. A threshold of 1 sets
Y whenever an input is 1 and resets it when both are 0, so the gate holds no
state and has no hold network. In adder4 it completes the carry-out pair in
the completion tree of stage 2, and it ORs the reset into each acknowledge
ahead of its inverter.

Circuit
~~~~~~~

The cell is a NOR of A and B that drives the internal node Z, and an output
inverter that drives Y from Z. The pfets of the NOR are in series, A next to
VPWR, and its nfets are in parallel. Z is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 24 12 24

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MPA
     - pfet_01v8
     - A
     - VPWR, stack
     - 0.42
     - pull_up
   * - MPB
     - pfet_01v8
     - B
     - stack, Z
     - 0.42
     - pull_up
   * - MNA
     - nfet_01v8_lvt
     - A
     - Z, VGND
     - 0.42
     - pull_down
   * - MNB
     - nfet_01v8_lvt
     - B
     - Z, VGND
     - 0.42
     - pull_down
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - out_p

All devices have L = 0.15 um. The seed takes the widths of
sky130_fd_sc_hd__or2_1 in the base device pair, with the pfets of the NOR at
the kit's 0.42 um. The least margin of the seed is NMH at fs, and a wider
pull-up raises it little. On the schematic of commit a91b84b the seed keeps
82.10 mV at fs, and pfets of 0.63 um gave 84.3 mV and pfets of 0.84 um
88.7 mV. The schematic seed settles within 790.2 ns at sf, its slowest corner,
so the seed keeps the narrow pull-up of the kit.

Layout
~~~~~~

The cell is 5 sites (2.40 um) wide, 7.992 um² in area. Its three gate
columns, from the left, carry B, A and Z of the output inverter. The gate
contacts lie in one row between the stripes, 0.19 um above the n stripes and
0.235 um below the p stripes at their largest. The stripes of the NOR and of
the inverter overlap over the supply contact, and each diffusion contact sits
at the rail end of its stripe, so that the li1 of Z crosses the n stripes
under the gate contacts. The node between the pfets has no contact. Every
wire is on li1, met1 lies only in the rails, and seven tracks cross the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - pull_down
     - MNA, MNB
     - 0.96
     - 0.19 um from the gate contacts (licon.14 at 0.965 um)
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the gate contacts (licon.14 at 0.965 um)
   * - pull_up
     - MPA, MPB
     - 1.195
     - the template's p side
   * - out_p
     - MPOUT
     - 1.195
     - the template's p side

The cell has one floorplan.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (1.20, 1.295) and (1.20, 1.665)
   * - B
     - li1
     - (0.72, 1.295) and (0.72, 1.665)
   * - Y
     - li1
     - (2.16, 0.555) to (2.16, 2.775), tracks 1 to 7

sky130_fd_sc_hd__or2_1 takes 2.30 by 2.72 um, 6.256 um², by the SIZE of the
kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH12_1 sweeps A with B low and B with A low (Measurements,
section Combinational cells). The figures come from ``signoff sim
signoff/hebal.toml nm_TH12_1`` on the extracted seed of commit a91b84b, in
mV.

.. list-table::
   :header-rows: 1

   * - Point
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 206.89
   * - ss, 0.5 V, 25 C
     - 200.34
   * - ff, 0.5 V, 25 C
     - 216.39
   * - sf, 0.5 V, 25 C
     - 149.66
   * - fs, 0.5 V, 25 C
     - 82.10
   * - tt, 0.5 V, 125 C
     - 175.99
   * - tt, 0.3 V, 25 C
     - 97.82

The least margin is NMH at fs. The cell meets the rows TH12_1_hold_nm,
TH12_1_hold_nm_temp and the stretch row TH12_1_hold_nm_0v30. In the signoff run
of commit 6a7cd86 the built cell reads 104.208 mV at fs on TH12_1_hold_nm,
167.793 mV at 125 C on TH12_1_hold_nm_temp and 93.612 mV on
TH12_1_hold_nm_0v30.

Settle time
~~~~~~~~~~~

The bench settle_TH12_1 raises and lowers A with B low, then B with A low,
with 2 fF on Y, and measures the time from each edge to Y within 10 % of its
new rail. The figures come from ``signoff sim signoff/hebal.toml
settle_TH12_1`` on the extracted seed of commit a91b84b, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise by A
     - Fall by A
     - Rise by B
     - Fall by B
   * - tt_025C_0v50
     - 107.86
     - 229.99
     - 104.60
     - 218.68
   * - ss_025C_0v50
     - 451.55
     - 794.47
     - 431.58
     - 761.43
   * - ff_025C_0v50
     - 31.46
     - 67.72
     - 30.76
     - 64.27
   * - sf_025C_0v50
     - 264.34
     - 1352.1
     - 264.17
     - 1273.1
   * - fs_025C_0v50
     - 548.13
     - 277.08
     - 488.17
     - 275.64

The slowest is the fall after A at sf, 1352.1 ns, where the series pfets pull
Z up at the corner of the slow pfet. The bench edp_TH12_1 gave the seed
325.91 fJ·ns at tt_025C_0v50 on the same layout, and the goal on the row
TH12_1_edp bounds the cell by it. The built cell takes 307.444 fJ·ns in the
signoff run of commit 6a7cd86.

Output levels at fs
~~~~~~~~~~~~~~~~~~~

The row TH12_1_walk_fs_0v45_125C bounds the failed steps of the bench
walk_TH12_1 (Measurements, section Walks) at 0 in 100 mismatch samples at fs,
0.45 V and 125 C, on the built cell. Its pull-down nfets are 0.6 um, so that
they pull Z low against the off series pull-up there, and its output nfet is
0.96 um, the room of its stripe, so that it keeps Y within 10 % of its low
there. Both are wider than at the best point of the sizing loop (Sizing loop,
section Widths set after tuning). In the signoff run of commit 6a7cd86 every
sample passes, and Y ends every step within 28.13 mV of its rail.

Faults
~~~~~~

tests/faults/th12_narrow_pull_down.patch narrows the pull-down nfets to the
least width of 0.42 um in the CDL, from which the layout takes its widths, so
that LVS still matches. Its [[fault]] entry th12_narrow_pull_down must fail the
row TH12_1_walk_fs_0v45_125C, and in the signoff run of commit 6a7cd86 it fails
in 4 of 100 samples.

TH13_1
------

TH13_1 is the threshold gate 1 of 3, the OR of A, B and C. Like TH12_1 it
holds no state and has no hold network. In adder4 it gives the status port
``busy``, the OR of both completions and the reset, and a second TH13_1 with
its third input on TIELO completes the single pair of stage 1 in the
completion tree.

Circuit
~~~~~~~

The cell is a NOR of A, B and C that drives Z, and an output inverter that
drives Y from Z. The pfets of the NOR are in series from VPWR to Z in the
order A, B, C, and its nfets are in parallel. Z is labelled on li1 in the top
cell.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 24 12 24

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MPA
     - pfet_01v8
     - A
     - VPWR, pull_a
     - 0.42
     - pull_up
   * - MPB
     - pfet_01v8
     - B
     - pull_a, pull_b
     - 0.42
     - pull_up
   * - MPC
     - pfet_01v8
     - C
     - pull_b, Z
     - 0.42
     - pull_up
   * - MNA, MNB, MNC
     - nfet_01v8_lvt
     - A, B, C
     - Z, VGND
     - 0.42
     - pull_down
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - out_p

All devices have L = 0.15 um. The seed takes the widths of
sky130_fd_sc_hd__or3_1 in the base device pair, with the series pfets at the
kit's 0.42 um. On the extracted cell a pull-up of 0.50 um raised the margin at
fs from 82.167 to 82.224 mV and shortened the slowest settle time, at sf, from
2076.6 to 1395.4 ns. The seed's 2076.6 ns already lies under the sizing loop's
limit of 2250 ns, half of ``step_ns``, so the seed keeps the widths of the
kit.

Layout
~~~~~~

The cell is 6 sites (2.88 um) wide, 9.5904 um² in area. Its four gate
columns, from the left, carry Z of the output inverter, A, B and C, each on a
met2 track. The gate contacts lie in one row at y = 1.44 um, and the li1 over
the gate contact of each input is its pin, at (x, 1.665). Y is a bar of li1
along the left edge. The stripe of the output inverter and that of the NOR
share the rail contact between the output gate and A. Each node has one
diffusion contact, on the rail side of its stripe, and the nodes between the
series pfets have none. Every wire is on li1, met1 lies only in the rails,
and seven tracks cross the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - pull_down
     - MNA, MNB, MNC
     - 0.96
     - 0.19 um from the gate contacts (licon.14 at 0.965 um)
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the gate contacts (licon.14 at 0.965 um)
   * - pull_up
     - MPA, MPB, MPC
     - 1.195
     - the template's p side, with the gate contacts at y = 1.44 um so that
       the p stripes keep 0.235 um from them (licon.9 and psdm.5a)
   * - out_p
     - MPOUT
     - 1.195
     - as pull_up

The cell has one floorplan.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (1.20, 1.665)
   * - B
     - li1
     - (1.68, 1.665)
   * - C
     - li1
     - (2.16, 1.665)
   * - Y
     - li1
     - (0.24, 0.555) to (0.24, 2.775), tracks 1 to 7

sky130_fd_sc_hd__or3_1 takes 2.30 by 2.72 um, 6.256 um², by the SIZE of the
kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH13_1 sweeps each input with the other two low (Measurements,
section Combinational cells). The figures come from ``signoff sim
signoff/hebal.toml nm_TH13_1`` on the extracted seed of commit a91b84b, in
mV.

.. list-table::
   :header-rows: 1

   * - Point
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 207.22
   * - ss, 0.5 V, 25 C
     - 200.62
   * - ff, 0.5 V, 25 C
     - 216.90
   * - sf, 0.5 V, 25 C
     - 147.52
   * - fs, 0.5 V, 25 C
     - 82.167
   * - tt, 0.5 V, -40 C
     - 225.62
   * - tt, 0.5 V, 125 C
     - 177.17
   * - tt, 0.3 V, 25 C
     - 98.54
   * - tt, 1.8 V, 25 C
     - 704.46

The least margin lies at fs. The cell meets the rows TH13_1_hold_nm,
TH13_1_hold_nm_temp and the stretch row TH13_1_hold_nm_0v30. In the signoff run
of commit 6a7cd86 the built cell reads 104.309 mV at fs on TH13_1_hold_nm,
169.012 mV at 125 C on TH13_1_hold_nm_temp and 94.398 mV on
TH13_1_hold_nm_0v30.

Settle time
~~~~~~~~~~~

The bench settle_TH13_1 raises and lowers A, then B, then C, each with the
other inputs low, with 2 fF on Y. The figures come from ``signoff sim
signoff/hebal.toml settle_TH13_1`` on the extracted seed of commit a91b84b,
in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise by A
     - Fall by A
     - Rise by B
     - Fall by B
     - Rise by C
     - Fall by C
   * - tt_025C_0v50
     - 112.49
     - 346.36
     - 109.59
     - 332.11
     - 107.28
     - 318.15
   * - ss_025C_0v50
     - 490.64
     - 1172.9
     - 472.2
     - 1132.3
     - 458.1
     - 1095.4
   * - ff_025C_0v50
     - 32.108
     - 104.03
     - 31.495
     - 99.349
     - 30.994
     - 94.74
   * - sf_025C_0v50
     - 256.37
     - 2076.6
     - 256.11
     - 1981
     - 256.13
     - 1896.9
   * - fs_025C_0v50
     - 635.05
     - 284.73
     - 572.91
     - 282.84
     - 526.09
     - 280.96

The slowest is the fall after A at sf, 2076.6 ns, under the sizing loop's
limit of 2250 ns, and ``step_ns`` of 4500 ns stays at least twice it. A fall
of Y needs Z pulled up through all three series pfets. The bench edp_TH13_1
gave the seed 444.63 fJ·ns at tt_025C_0v50 on the same layout, and the goal on
the row TH13_1_edp bounds the cell by it. The built cell takes 420.752 fJ·ns in
the signoff run of commit 6a7cd86.

Output levels at fs
~~~~~~~~~~~~~~~~~~~

The row TH13_1_walk_fs_0v45_125C bounds the failed steps of the bench
walk_TH13_1 (Measurements, section Walks) at 0 in 100 mismatch samples at fs,
0.45 V and 125 C, on the built cell. Its pull-down nfets are 0.6 um, so that
they pull Z low against the off series pull-up there, and its output nfet is
0.96 um, the room of its stripe, so that it keeps Y within 10 % of its low
there. Both are wider than at the best point of the sizing loop (Sizing loop,
section Widths set after tuning). In the signoff run of commit 6a7cd86 every
sample passes, and Y ends every step within 40.26 mV of its rail.

Faults
~~~~~~

tests/faults/th13_narrow_pull_down.patch narrows the pull-down nfets to the
least width of 0.42 um in the CDL, from which the layout takes its widths, so
that LVS still matches. Its [[fault]] entry th13_narrow_pull_down must fail the
row TH13_1_walk_fs_0v45_125C, and in the signoff run of commit 6a7cd86 it fails
in 10 of 100 samples.

INV_2
-----

INV_2 is an inverter with two fingers a side. In adder4 it inverts the
acknowledge of stage 2 into the 18 register inputs of stage 1.

Circuit
~~~~~~~

The cell is INV_1's pair as two fingers a side.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 24 12 24

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MN0, MN1
     - nfet_01v8_lvt
     - A
     - Y, VGND
     - 0.65
     - n
   * - MP0, MP1
     - pfet_01v8
     - A
     - Y, VPWR
     - 1.0
     - p

All devices have L = 0.15 um. The seed takes the widths of
sky130_fd_sc_hd__inv_2 in the base device pair, so that it starts as two INV_1
seeds in parallel.

Layout
~~~~~~

The cell is 3 sites (1.44 um) wide, 4.7952 um² in area. The two fingers of
each side share their drain on the pin column of Y at x = 0.72 um, and their
sources at the outer ends join the rails. The input contact lies over the left
end of the stripes, 0.11 um below the PSDM band (licon.9), and a poly bar
joins both gates to it. Every wire is on li1, met1 lies only in the rails,
and seven tracks cross the cell. Magic's DRC of the lone cell flags diff/tap.8
at its side edges, as for TH23_1, and signoff's checks, which place the cell
between taps, pass.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - n
     - MN0, MN1
     - 0.905 a finger
     - 0.19 um from the input contact (licon.14 at 0.91 um)
   * - p
     - MP0, MP1
     - 1.195 a finger
     - the template's p side

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.24, 1.665)
   * - Y
     - li1
     - (0.72, 0.555) to (0.72, 2.775), tracks 1 to 7

sky130_fd_sc_hd__inv_2 takes 1.38 by 2.72 um, 3.7536 um², by the SIZE of the
kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_INV_2 is that of INV_1 (Measurements, section Combinational
cells). The figures come from ``signoff sim signoff/hebal.toml nm_INV_2`` on
the extracted seed of commit 76915ff, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 150.94
   * - ss, 0.5 V, 25 C
     - 146.55
   * - ff, 0.5 V, 25 C
     - 158.10
   * - sf, 0.5 V, 25 C
     - 141.71
   * - fs, 0.5 V, 25 C
     - 55.667
   * - tt, 0.5 V, the lesser of -40 C and 125 C
     - 94.79
   * - tt, 0.3 V, 25 C
     - 53.29

The least margin lies at fs. The cell meets the rows INV_2_hold_nm,
INV_2_hold_nm_temp and the stretch row INV_2_hold_nm_0v30.

Settle time
~~~~~~~~~~~

The bench settle_INV_2 raises A at 1 us and lowers it at 6 us, with 2 fF on
Y. The figures come from ``signoff sim signoff/hebal.toml settle_INV_2`` on
the extracted seed of commit 76915ff, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall by A
     - Rise by A
   * - tt_025C_0v50
     - 17.475
     - 34.033
   * - ss_025C_0v50
     - 83.078
     - 85.679
   * - ff_025C_0v50
     - 4.141
     - 12.249
   * - sf_025C_0v50
     - 2.7892
     - 145.45
   * - fs_025C_0v50
     - 142.99
     - 7.8596

The slowest is the rise at sf, 145.45 ns. The bench edp_INV_2, with the
eight seed_inv loads of a cell of drive 2, gave the seed 199.970 fJ·ns at
tt_025C_0v50 on the same layout in ``signoff sim`` at commit 94c1d20, and the
goal on the row INV_2_edp bounds the cell by it.

BUF_2
-----

BUF_2 is a buffer with the output stage of INV_2. In adder4 it drives the
static output port ``ready`` from TIEHI.

Circuit
~~~~~~~

An input inverter drives the internal node ``inverted``, and an output stage
of two fingers a side drives Y from it. ``inverted`` is labelled on li1 in the
top cell.

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 20 12 22

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MNIN
     - nfet_01v8_lvt
     - A
     - inverted, VGND
     - 0.42
     - in_n
   * - MPIN
     - pfet_01v8
     - A
     - inverted, VPWR
     - 0.64
     - in_p
   * - MNOUT0, MNOUT1
     - nfet_01v8_lvt
     - inverted
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT0, MPOUT1
     - pfet_01v8
     - inverted
     - Y, VPWR
     - 1.0
     - out_p

All devices have L = 0.15 um. The seed takes the widths of
sky130_fd_sc_hd__buf_2 in the base device pair, with the input inverter at the
least n width and the output stage as INV_2's seed. The paint script refuses
a count other than two output fingers a side.

Layout
~~~~~~

The cell is 4 sites (1.92 um) wide, 6.3936 um² in area. Its columns, from the
left, carry ``inverted``, the gate of A, the source that the input inverter
and the output stage share, the two output gates with Y between them on the
pin column at x = 1.20 um, and the outer source. Both gate contacts lie side
by side on one level between the stripes, 0.11 um below the PSDM band
(licon.9), and the gate of A steps left past the contact of the output stage.
The li1 of ``inverted`` runs round the pin A, as a bar below it and a bar
above it, to the gate contact of the output stage. Every wire is on li1, met1
lies only in the rails, and seven tracks cross the cell. Magic's DRC of the
lone cell flags diff/tap.8 at its side edges, and signoff's checks, which
place the cell between taps, pass.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - in_n
     - MNIN
     - 0.58
     - the step of the gate of A (poly.4 at 0.585 um)
   * - out_n
     - MNOUT0, MNOUT1
     - 0.905 a finger
     - 0.19 um from the gate contacts (licon.14)
   * - in_p
     - MPIN
     - 0.895
     - the p contacts of the shared source keep 0.17 um from the upper bar of
       ``inverted`` (li.3 at 0.90 um)
   * - out_p
     - MPOUT0, MPOUT1
     - 1.195 a finger
     - the template's p side

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.24, 1.665)
   * - Y
     - li1
     - (1.20, 0.555) to (1.20, 2.775), tracks 1 to 7

sky130_fd_sc_hd__buf_2 takes 1.84 by 2.72 um, 5.0048 um², by the SIZE of the
kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_BUF_2 sweeps A, and it reads the points where the gain of the
non-inverting curve is +1 (Measurements, section Combinational cells). The
figures come from ``signoff sim signoff/hebal.toml nm_BUF_2`` on the extracted
seed of commit 76915ff, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 193.80
   * - ss, 0.5 V, 25 C
     - 178.37
   * - ff, 0.5 V, 25 C
     - 207.75
   * - sf, 0.5 V, 25 C
     - 179.39
   * - fs, 0.5 V, 25 C
     - 84.424
   * - tt, 0.5 V, the lesser of -40 C and 125 C
     - 154.04
   * - tt, 0.3 V, 25 C
     - 85.83

The least margin lies at fs. The cell meets the rows BUF_2_hold_nm,
BUF_2_hold_nm_temp and the stretch row BUF_2_hold_nm_0v30.

Settle time
~~~~~~~~~~~

The bench settle_BUF_2 raises A at 1 us and lowers it at 6 us, with 2 fF on
Y. The figures come from ``signoff sim signoff/hebal.toml settle_BUF_2`` on
the extracted seed of commit 76915ff, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise by A
     - Fall by A
   * - tt_025C_0v50
     - 98.053
     - 113.23
   * - ss_025C_0v50
     - 480.95
     - 337.25
   * - ff_025C_0v50
     - 25.621
     - 36.314
   * - sf_025C_0v50
     - 151.62
     - 399.93
   * - fs_025C_0v50
     - 583.84
     - 158.37

The slowest is the rise at fs, 583.84 ns. The bench edp_BUF_2, with the
eight seed_inv loads of a cell of drive 2, gave the seed 391.950 fJ·ns at
tt_025C_0v50 on the same layout in ``signoff sim`` at commit 94c1d20, and the
goal on the row BUF_2_edp bounds the cell by it.

TIEHI
-----

TIEHI drives its output HI at 1. In adder4 it gives the static output port
``ready`` through BUF_2, the one use of TIEHI that the rules of Proof blocks
allow. The port is HI in place of Y, as in sky130_fd_sc_hd__conb_1. The cell
has logic, a constant, so signoff's logic check judges it. The sizing loop
does not tune it.

Circuit
~~~~~~~

A pfet pulls HI up to VPWR, and its gate, the internal node ``low``, is held
at VGND by an nfet whose gate is HI. No gate is tied to a rail. ``low`` is
labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 24 12 24

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MPOUT
     - pfet_01v8
     - low
     - HI, VPWR
     - 1.19
     - pull
   * - MNHOLD
     - nfet_01v8_lvt
     - HI
     - low, VGND
     - 0.42
     - hold

All devices have L = 0.15 um. The pull-up is 1.19 um, as design review R25
asks, and the hold nfet is at the least width. On the schematic of commit
76915ff a pull-up of 0.42 um drops 32.5 mV at sf under the 1 nA of the bench
tie_TIEHI, over the 10 mV bound, and one of 1.19 um drops 6.16 mV.

Layout
~~~~~~

The cell is 3 sites (1.44 um) wide, 4.7952 um² in area. The p stripe keeps
0.18 um from the right edge, the n-well's overlap of p diffusion (diff/tap.8),
so that the cell is clean in Magic on its own, and a draft of 2 sites could not
keep it. The two gates lie in columns of their own, and both
gate contacts sit on one level between the stripes, 0.235 um below the limit
of the p side. HI runs on li1 from the drain of the pull-up down to the hold
gate. Every wire is on li1, met1 lies only in the rails, and seven tracks
cross the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - hold
     - MNHOLD
     - 0.96
     - 0.19 um from the hold gate's contact (licon.14)
   * - pull
     - MPOUT
     - 1.195
     - the template's p side

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - HI
     - li1
     - (0.72, 1.665) to (0.72, 2.775), tracks 4 to 7

sky130_fd_sc_hd__conb_1, which holds both outputs in one cell and draws them
through resistors of poly, takes 1.38 by 2.72 um, 3.7536 um², by the SIZE of
the kit's LEF. The comparison is of area only.

Drop
~~~~

The bench tie_TIEHI loads HI with 1 nA into VGND and prints the drop of HI
below VPWR (Measurements, section Tie drop). The row TIEHI_drop bounds it at
10 mV. The seed's figures come from ``signoff sim signoff/hebal.toml
tie_TIEHI`` on the extracted seed of commit 76915ff, and those of a pull-up of
0.42 um from ``signoff sim --schematic`` on the CDL of that commit with the
pull-up narrowed, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed, extracted
     - Pull-up of 0.42 um, schematic
   * - tt_025C_0v50
     - 1.4632
     - 2.50
   * - ss_025C_0v50
     - 3.2690
     - 8.17
   * - ff_025C_0v50
     - 0.6483
     - 0.832
   * - sf_025C_0v50
     - 6.1568
     - 32.5
   * - fs_025C_0v50
     - 0.39131
     - 0.356

The largest drop lies at sf, the corner of the slow pfet.

Faults
~~~~~~

tests/faults/tiehi_narrow_pull.patch sets the pull-up of the CDL back to
0.42 um, as design review R25 found it. Its [[fault]] entry tiehi_narrow_pull
repaints TIEHI and must fail the row TIEHI_drop.

TIELO
-----

TIELO drives its output LO at 0. In adder4 it holds the spare third input of
the TH13_1 that completes the single pair of stage 1, a use that the rules of
Proof blocks allow because a constant low changes neither TH12_1 nor TH13_1.
The port is LO in place of Y, as in sky130_fd_sc_hd__conb_1. The cell has
logic, a constant, so signoff's logic check judges it. The sizing loop does
not tune it.

Circuit
~~~~~~~

TIELO is the mirror of TIEHI. Two nfet fingers pull LO down to VGND, and their
gate, the internal node ``high``, is held at VPWR by a pfet whose gate is LO.
``high`` is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 18 18 8 22 12 22

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MNOUTA, MNOUTB
     - nfet_01v8_lvt
     - high
     - LO, VGND
     - 0.595
     - pull
   * - MPHOLD
     - pfet_01v8
     - LO
     - high, VPWR
     - 0.42
     - hold

All devices have L = 0.15 um. The pull-down is 1.19 um, as design review R25
asks, in two fingers of 0.595 um because the n stripe holds 1.035 um. The hold
pfet is at the least width. On the schematic of commit 76915ff one nfet of
0.42 um rises 23.3 mV at fs under the 1 nA of the bench tie_TIELO, over the
10 mV bound, one nfet of 1.19 um rises 2.18 mV, and the two fingers of
0.595 um rise 4.07 mV, because each finger takes the model bin of its own
width of 0.595 um.

Layout
~~~~~~

The cell is 3 sites (1.44 um) wide, 4.7952 um² in area. LO lies between the
two fingers, on its pin column at x = 0.72 um. A poly bar above the n stripe
joins the gates of the fingers, with the contact of ``high`` at its left end,
and the hold gate comes down to its contact on the pin column of LO above that
bar. Every wire is on li1, met1 lies only in the rails, and seven tracks cross
the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - pull
     - MNOUTA, MNOUTB
     - 1.035 a finger
     - the template's n side
   * - hold
     - MPHOLD
     - 0.59
     - the two gate contacts and the poly spacing between them

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - LO
     - li1
     - (0.72, 0.555) to (0.72, 2.035), tracks 1 to 5

sky130_fd_sc_hd__conb_1 takes 1.38 by 2.72 um, 3.7536 um², by the SIZE of the
kit's LEF. The comparison is of area only.

Drop
~~~~

The bench tie_TIELO loads LO with 1 nA from VPWR and prints the rise of LO
above VGND (Measurements, section Tie drop). The row TIELO_drop bounds it at
10 mV. The seed's figures come from ``signoff sim signoff/hebal.toml
tie_TIELO`` on the extracted seed of commit 76915ff, and those of one
pull-down of 0.42 um from ``signoff sim --schematic`` on the CDL of that
commit with the pull-down as one nfet of 0.42 um, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed, extracted
     - One pull-down of 0.42 um, schematic
   * - tt_025C_0v50
     - 0.43982
     - 1.33
   * - ss_025C_0v50
     - 2.1959
     - 9.28
   * - ff_025C_0v50
     - 0.097593
     - 0.270
   * - sf_025C_0v50
     - 0.062449
     - 0.136
   * - fs_025C_0v50
     - 4.0739
     - 23.3

The largest rise lies at fs, the corner of the slow nfet.

Faults
~~~~~~

tests/faults/tielo_narrow_pull.patch sets both fingers of the CDL to 0.42 um
and leaves out the li1 that joins the source of the second finger to VGND, so
that one nfet of 0.42 um holds LO. Its [[fault]] entry tielo_narrow_pull
repaints TIELO and must fail the row TIELO_drop. With the patch on the cell of
commit 76915ff, LO rose 23.25 mV at fs on the extracted cell. Either change
alone stays under the bound. Both fingers at 0.42 um rose 9.96 mV at fs on the
schematic of that commit, and the seed with one finger cut from VGND rose
8.55 mV at fs on the extracted cell.

TH22_2
------

TH22_2 has TH22_1's networks with an output stage of two fingers a side. In
adder4 two TH22 and a TH33_1 join the partial completions of stage 1, and the
last TH22 is TH22_2 because it drives the sender's acknowledge and two ORs. Y
is set when A and B are both 1, reset when both are 0, and holds its value
otherwise.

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

The set, reset and hold networks are those of TH22_1, at the tuned widths of
TH22_1. The hold nfets are 1.0 um, as in TH22_1, so that the hold stack keeps a
stored 1 at fs, 0.45 V and 125 C under mismatch (section Stored values below).
The output inverter has two fingers a side, each at the tuned output widths of
TH22_1, so that the seed starts as TH22_1 with twice the output drive. cell.tcl
gives ``drive 2``, so the bench edp_TH22_2 loads Y with eight seed_inv
(Measurements, section Conditions). Z is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 8 24 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MNSETA
     - nfet_01v8_lvt
     - A
     - Z, set_stack
     - 0.81
     - set
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_stack, VGND
     - 0.81
     - set
   * - MPRESETA
     - pfet_01v8
     - A
     - Z, reset_stack
     - 0.75
     - reset
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_stack, VPWR
     - 0.75
     - reset
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 1.0
     - hold_n
   * - MNHOLDA, MNHOLDB
     - nfet_01v8_lvt
     - A, B
     - hold_n, VGND
     - 1.0
     - hold_n
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - hold_p
   * - MPHOLDA, MPHOLDB
     - pfet_01v8
     - A, B
     - hold_p, VPWR
     - 0.42
     - hold_p
   * - MNOUT0, MNOUT1
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT0, MPOUT1
     - pfet_01v8
     - Z
     - Y, VPWR
     - 0.70
     - out_p

All devices have L = 0.15 um. The paint script refuses a CDL whose output
stage is not two equal fingers on each side. As for TH22_1, it refuses a
stripe wider than its room, and devices of one stripe that differ in width or
type.

Layout
~~~~~~

The seed is 9 sites (4.32 um) wide, 14.386 um² in area, the same as TH22_1.
Its seven gate columns, from the left, carry B and A of the hold networks, the
fed-back Y, A and B of the stacks, and the two output fingers, with Y between
them on the pin column at x = 3.60 um. The hold networks and the stacks lie as
in TH22_1, except that the n hold stripe starts with the other n stripes at
y = 0.29 um and has the room of the template's n side. The gate contact of B
of the hold networks lies 0.19 um (licon.14) above that side, 35 nm below the
level of A's, and the li1 of B rises to it left of the li1 of A. The first
output finger shares the supply contact of the stacks. The gate contact of the
output stage lies on the level of the stack gate contacts, on a poly bar
between the stripes that joins both output gates and runs under Y. The li1 of
Z runs from both stacks round the li1 of the inputs to that contact, so Y
crosses it to the hold gate on a met1 wire along track 5, from x = 1.415 to
3.745 um, where TH22_1's runs to 4.225 um. The LEF gives the wire as part of
pin Y, and six tracks cross the cell. The output stripes end 0.18 um inside
the right edge, the n-well's overlap of p diffusion (diff/tap.8). That puts
the contacts of Y 15 nm left of the pin column, and the li1 of Y widens to
cover the column.

A second floorplan of 10 sites (4.80 um, 15.984 um²) gives the output stage a
stripe of its own. Its gate contact lies in the gap left of that stripe,
0.235 um from the p stripe (licon.9 with psdm.5a), and both output stripes
have the room of the template. There the met1 wire of Y runs to 4.225 um.

.. list-table::
   :header-rows: 1
   :widths: 12 28 12 12 36

   * - Stripe
     - Devices
     - Room in 9 sites (um)
     - Room in 10 sites (um)
     - Limit
   * - hold_n
     - MNHOLD, MNHOLDA, MNHOLDB
     - 1.035
     - 1.035
     - the template's n side, 0.19 um from the gate contact of B of the hold
       networks (licon.14)
   * - set
     - MNSETA, MNSETB
     - 0.97
     - 0.97
     - 0.19 um from the stack gate contacts (licon.14)
   * - out_n
     - MNOUT0, MNOUT1
     - 0.97 a finger
     - 1.035 a finger
     - in 9 sites as set, in 10 sites the template's n side
   * - hold_p
     - MPHOLD, MPHOLDA, MPHOLDB
     - 0.685
     - 0.685
     - 0.235 um from the gate contact of the fed-back Y (licon.9 and
       psdm.5a)
   * - reset
     - MPRESETA, MPRESETB
     - 1.185
     - 1.185
     - 0.235 um from the stack gate contacts (licon.9 and psdm.5a)
   * - out_p
     - MPOUT0, MPOUT1
     - 1.185 a finger
     - 1.195 a finger
     - in 9 sites as reset, in 10 sites the template's p side

The pins are those of lef/TH22_2.lef of commit 6a7cd86, where the built cell
takes 9 sites as the seed does.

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
     - (0.72, 1.295), (1.20, 1.295), (1.68, 1.295), (2.64, 1.295) and
       (2.64, 1.665)
   * - Y
     - li1, and met1 on track 5
     - (3.60, 0.555) to (3.60, 2.775), tracks 1 to 7, and (1.68, 2.035)

sky130_fd_sc_hd has no C-element. The nearest kit cell by function is
sky130_fd_sc_hd__maj3_2 with Y wired back to one input. It takes 4.14 by
2.72 um, 11.261 um², by the SIZE of the kit's LEF, and sky130_fd_sc_hd__maj3_1
takes 10.010 um². The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH22_2 is benches/hold_margin.tcl, as for TH22_1 (Measurements,
section Hold noise margin). The figures come from ``signoff sim
signoff/hebal.toml nm_TH22_2`` on the extracted seed painted by the sources of
commit 6a7cd86, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 212.363
     - 210.679
     - 210.679
   * - ss, 0.5 V, 25 C
     - 208.402
     - 200.487
     - 200.487
   * - ff, 0.5 V, 25 C
     - 220.854
     - 223.308
     - 220.854
   * - sf, 0.5 V, 25 C
     - 151.137
     - 196.617
     - 151.137
   * - fs, 0.5 V, 25 C
     - 118.790
     - 118.141
     - 118.141
   * - tt, 0.5 V, -40 C
     - 236.930
     - 233.924
     - 233.924
   * - tt, 0.5 V, 125 C
     - 175.563
     - 175.450
     - 175.450
   * - tt, 0.3 V, 25 C
     - 100.549
     - 101.433
     - 100.549

The least margin lies at fs, where the least input margin comes from the reset
sweeps and the least held-state margin, that of Y = 0 at A1 B0, is lower
still. The cell meets the rows TH22_2_hold_nm (50 mV), TH22_2_hold_nm_temp
(50 mV) and the stretch row TH22_2_hold_nm_0v30 (30 mV). In the signoff run of
commit 6a7cd86 the built cell reads 115.174 mV at fs on TH22_2_hold_nm,
175.14 mV at 125 C on TH22_2_hold_nm_temp and 100.502 mV on
TH22_2_hold_nm_0v30.

Settle time
~~~~~~~~~~~

The bench settle_TH22_2 raises B before A and lowers it before A, so that A
completes the set at 1 us and the reset at 5 us, with 2 fF on Y. The figures
come from ``signoff sim signoff/hebal.toml settle_TH22_2`` on the extracted
seed painted by the sources of commit 6a7cd86, and those of TH22_1 from its
bench on the built TH22_1 of commit 6a7cd86, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - TH22_2 set
     - TH22_2 reset
     - TH22_1 set
     - TH22_1 reset
   * - tt_025C_0v50
     - 147.33
     - 285.41
     - 172.9
     - 258.27
   * - ss_025C_0v50
     - 540.03
     - 768.28
     - 575.97
     - 742.75
   * - ff_025C_0v50
     - 40.498
     - 103.64
     - 51.39
     - 90.898
   * - sf_025C_0v50
     - 302.91
     - 1082.5
     - 548.29
     - 950.78
   * - fs_025C_0v50
     - 555.46
     - 251.05
     - 509.31
     - 411.24

The slowest is the reset at sf, 1082.5 ns, where the built TH22_2 of commit
6a7cd86 takes 1068.1 ns. The reset of TH22_2 is slower than that of TH22_1 at
every corner but fs, because the reset stack drives the gates of both output
fingers.

EDP beside TH22_1
~~~~~~~~~~~~~~~~~

The bench edp_TH22_2, with the eight seed_inv loads of a cell of drive 2, gave
the seed 1013.549 fJ·ns at tt_025C_0v50, a delay of 273.347 ns and an energy
of 3.70792 fJ, in ``signoff sim`` on the seed painted by the sources of commit
6a7cd86. The goal on the row TH22_2_edp bounds the cell by it. The figures of
the built TH22_2 come from the signoff run of that commit. Those of TH22_1 at
the same load come from the bench edp_TH22_1, run by ``signoff sim`` at
tt_025C_0v50 on the built TH22_1 of commit 6a7cd86 in a scratch copy whose
cell.tcl of TH22_1 gives ``drive 2``.

.. list-table::
   :header-rows: 1

   * - Cell at eight loads
     - Delay (ns)
     - Energy (fJ)
     - EDP (fJ·ns)
   * - TH22_2 seed
     - 273.347
     - 3.70792
     - 1013.549
   * - TH22_2 built
     - 272.469
     - 3.68140
     - 1003.067
   * - TH22_1 built
     - 281.595
     - 3.45814
     - 973.793

At that load the built TH22_2 is 3.2 % faster than the built TH22_1 and draws
6.5 % more energy, so its EDP is 3.0 % worse.

Stored values
~~~~~~~~~~~~~

The rows TH22_2_walk_fs_125C, TH22_2_walk_fs_0v45 and
TH22_2_walk_fs_0v45_125C bound the failed steps of the bench walk_TH22_2
(Measurements, section Walks) at 0 in 20 mismatch samples at fs, at 0.5 V and
125 C, at 0.45 V and 25 C and at 0.45 V and 125 C, on the built cell. The row
TH22_2_walk_fs_0v45_125C_nominal bounds them at 0 without mismatch at fs,
0.45 V and 125 C. The built cell keeps the hold nfets of the seed and its
output nfets at 2 × 0.65 um, wider than at the best point of the sizing loop,
so that they keep Y within 10 % of its low at fs, 0.45 V and 125 C (Sizing
loop, section Widths set after tuning). In the signoff run of commit 6a7cd86
every sample of every row passes. At fs, 0.45 V and 125 C the largest drift of
Y from its rail at a hold vector is 33.20 mV in that run. Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the supply
scan of Measurements, section Walks, on the cells of commit 6a7cd86. At 20 mV
less the walk finds a lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.34
   * - 125 C
     - 0.42

Faults
~~~~~~

tests/faults/th22_2_weak_hold.patch narrows the hold nfets to 0.42 um in the
CDL, from which the layout takes its widths, so that LVS still matches. Its
[[fault]] entry th22_2_weak_hold must fail the row
TH22_2_walk_fs_0v45_125C_nominal, and in the signoff run of commit 6a7cd86 the
walk counts 4 failed steps.

TH33_1
------

TH33_1 is the threshold gate 3 of 3, the C-element of three inputs. In adder4
a TH33_1 in each stage joins partial completions of the completion tree, so
that a partial completion never reaches the acknowledge early. Y is set when
A, B and C are all 1, reset when all three are 0, and holds its value
otherwise.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - C
     - Y next
   * - 1
     - 1
     - 1
     - 1
   * - 0
     - 0
     - 0
     - 0
   * - 1
     - 1
     - 0
     - Y
   * - 1
     - 0
     - 1
     - Y
   * - 0
     - 1
     - 1
     - Y
   * - 1
     - 0
     - 0
     - Y
   * - 0
     - 1
     - 0
     - Y
   * - 0
     - 0
     - 1
     - Y

Circuit
~~~~~~~

The cell has the structure of TH22_1 with three-high stacks. The set network
is two equal stacks in parallel, each A, B and C in series from Z to VGND, and
the reset network is A, B and C in series from VPWR to Z. The hold-1 network
puts the fed-back Y in series with A, B and C in parallel, and the hold-0
network puts Y in series with the pfets of A, B and C in parallel, the
complement of the set network. Z is labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 8 24 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MNSETA0
     - nfet_01v8_lvt
     - A
     - Z, set_a0
     - 0.8
     - set
   * - MNSETB0
     - nfet_01v8_lvt
     - B
     - set_a0, set_b0
     - 0.8
     - set
   * - MNSETC0
     - nfet_01v8_lvt
     - C
     - set_b0, VGND
     - 0.8
     - set
   * - MNSETA1
     - nfet_01v8_lvt
     - A
     - Z, set_a1
     - 0.8
     - set
   * - MNSETB1
     - nfet_01v8_lvt
     - B
     - set_a1, set_b1
     - 0.8
     - set
   * - MNSETC1
     - nfet_01v8_lvt
     - C
     - set_b1, VGND
     - 0.8
     - set
   * - MPRESETA
     - pfet_01v8
     - A
     - VPWR, reset_a
     - 1.19
     - reset
   * - MPRESETB
     - pfet_01v8
     - B
     - reset_a, reset_b
     - 1.19
     - reset
   * - MPRESETC
     - pfet_01v8
     - C
     - reset_b, Z
     - 1.19
     - reset
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 1.05
     - hold_n
   * - MNHOLDA, MNHOLDB, MNHOLDC
     - nfet_01v8_lvt
     - A, B, C
     - hold_n, VGND
     - 1.05
     - hold_n
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - hold_p
   * - MPHOLDA, MPHOLDB, MPHOLDC
     - pfet_01v8
     - A, B, C
     - hold_p, VPWR
     - 0.42
     - hold_p
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - out_p

All devices have L = 0.15 um. The hold pfets are at the least width and the
output inverter at the INV_1 seed widths. The reset pfets are 1.19 um, just
under the room of 1.195 um, because the reset at sf is the slowest settle of
the cell. The hold nfets are 1.05 um, so that the hold stack keeps a stored 1
at fs, 0.45 V and 125 C under mismatch (section Stored values below). The set
network has two stacks of 0.8 um in parallel, so that it sets Z against the
leakage of the off hold pfets at fs, 0.45 V and 125 C under mismatch. The
paint script refuses a CDL whose stripe is wider than its room, or whose
devices of one stripe differ in width or type.

Layout
~~~~~~

The cell is 12 sites (5.76 um) wide, 19.181 um² in area. Its eleven gate
columns, from the left, carry A, B and C of the first set stack under the
reset stack, C, B and A of the second set stack, the fed-back Y, B, C and A of
the hold-1 nfets under the hold-0 pfets, and Z of the output inverter. The n
row runs without a break from the first set column to the output. The two set
stacks share the ground contact between them, and the second shares its
contact of Z with MNHOLD. The p row breaks over the second set stack, whose
gates end in their gate contacts. The hold stripes join the output stripes at
the supply contacts left of the output gate. The n hold stripe starts at
y = 0.235 um, 55 nm below the other n stripes, so that it reaches the 0.34 um
spacing to the well at 1.09 um. Its gates end 0.105 um above the bottom edge,
half the poly spacing.

Each diffusion contact lies on the rail side of its stripe, and Y has a full
column on each side. The nodes inside the series stacks have none. The gate
contacts of the first set stack and of B of the second lie on one level,
0.19 um above the set stripe and 0.235 um below the reset stripe at their
rooms, and one pad bridges the C columns of both stacks. A of the second stack
takes its contact higher, 0.235 um below the hold p stripe at its room. The
gate contacts of Y and of the hold columns share one level, and the output gate
takes its contact left of its column, clear of Y.

The inputs run on li1 between the stripes. C leaves its bridge below the
level of B and runs on the lowest level, between tracks 2 and 3, to its hold
column. B leaves the first stack above C, between tracks 4 and 5, drops to
its contact in the second stack and runs between tracks 3 and 4 to its hold
column. A runs above both, on a level that covers track 6, from the first set
column to its hold column, and drops to its contact in the second stack. Each
piece of li1 that crosses a track covers the mcon square of the grid point on
it.

Z joins the n contacts of the two set stacks on met1 along track 1, from
x = 0.115 to 5.255 um. From that wire, met1 rises at x = 2.4 um to the li1
that joins the p contacts of the reset stack and MPHOLD along the p side, and
at x = 5.14 um to the output gate contact. hold_n joins its two contacts on
li1 along the n side, over the ground contact between them, whose li1 widens
sideways instead of rising. hold_p joins its two contacts on met1 along
track 7, from x = 3.23 to 4.48 um, over the VPWR contact between them. The LEF
gives the met1 of Z and of hold_p as obstructions. Y reaches its hold gate on
a met1 wire between tracks 4 and 5, from x = 3.02 to 5.595 um, which the LEF
gives as part of pin Y. The rising wires of Z cross every free track, so no
met1 track crosses TH33_1.

.. list-table::
   :header-rows: 1
   :widths: 12 32 12 44

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - set
     - MNSETA0, MNSETB0, MNSETC0, MNSETA1, MNSETB1, MNSETC1
     - 0.96
     - 0.19 um from the gate contacts of the first stack and of B of the
       second (licon.14)
   * - hold_n
     - MNHOLD, MNHOLDA, MNHOLDB, MNHOLDC
     - 1.09
     - 0.34 um from the well, from y = 0.235 um
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the output gate contact (licon.14)
   * - hold_p
     - MPHOLD, MPHOLDA, MPHOLDB, MPHOLDC
     - 0.715
     - 0.235 um from the gate contact of A of the second set stack (licon.9
       and psdm.5a)
   * - reset
     - MPRESETA, MPRESETB, MPRESETC
     - 1.195
     - the template's p side
   * - out_p
     - MPOUT
     - 1.195
     - the template's p side

The cell has one floorplan. The pins below are those of the LEF that Magic
writes of the layout of commit 6a7cd86.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 2.405) to (4.56, 2.405), the nine points on track 6, and
       (2.64, 2.035) and (4.56, 2.035)
   * - B
     - li1
     - (2.16, 1.665), (3.60, 1.665) and (3.60, 2.035)
   * - C
     - li1
     - (1.68, 1.295), (4.08, 1.295), (4.08, 1.665) and (4.08, 2.035)
   * - Y
     - li1, and met1 between tracks 4 and 5
     - (5.52, 0.555) to (5.52, 2.775), tracks 1 to 7, and (3.12, 2.035)

The kit has no C-element of three inputs. The nearest kit cells by function
hold no state, sky130_fd_sc_hd__and3_1 with 6.256 um² and
sky130_fd_sc_hd__maj3_1 with 10.010 um². The nearest by area take 15 of the
kit's sites, 18.768 um², such as sky130_fd_sc_hd__dlxbp_1. The comparison is
of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH33_1 is benches/hold_margin.tcl, as for TH22_1. The figures
come from ``signoff sim signoff/hebal.toml nm_TH33_1`` on the extracted seed
painted by the sources of commit 6a7cd86, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 212.54
     - 209.29
     - 209.29
   * - ss, 0.5 V, 25 C
     - 210.9
     - 199.66
     - 199.66
   * - ff, 0.5 V, 25 C
     - 219.09
     - 221.04
     - 219.09
   * - sf, 0.5 V, 25 C
     - 134.75
     - 205.22
     - 134.75
   * - fs, 0.5 V, 25 C
     - 126.33
     - 123.39
     - 123.39
   * - tt, 0.5 V, -40 C
     - 235.62
     - 237.66
     - 235.62
   * - tt, 0.5 V, 125 C
     - 170.76
     - 166.8
     - 166.8
   * - tt, 0.3 V, 25 C
     - 104.37
     - 102.73
     - 102.73

The least margin lies at fs. The least input margin at the 0.5 V corners is
that of the reset sweep of C, except at sf, where it is that of the set sweep
of A. The cell meets the rows TH33_1_hold_nm (50 mV), TH33_1_hold_nm_temp
(50 mV) and the stretch row TH33_1_hold_nm_0v30 (30 mV). In the signoff run of
commit 6a7cd86 the cell at its tuned widths gives 119.92 mV at fs,
171.457 mV at 125 C and 101.294 mV at 0.3 V.

Settle time
~~~~~~~~~~~

The bench settle_TH33_1 lets each input complete one set and one reset, 0.5 us
after the other two, with 2 fF on Y. Each completing edge is followed by 5 us
without an input edge. The figures come from ``signoff sim signoff/hebal.toml
settle_TH33_1`` on the extracted seed painted by the sources of commit
6a7cd86, in ns.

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
     - 179.21
     - 183.44
     - 184.55
     - 472.04
     - 450.02
     - 424.21
   * - ss_025C_0v50
     - 609.64
     - 618.79
     - 617.07
     - 1217.6
     - 1160.7
     - 1126.4
   * - ff_025C_0v50
     - 53.276
     - 54.65
     - 55.298
     - 182.43
     - 173.71
     - 159.15
   * - sf_025C_0v50
     - 414.22
     - 414.62
     - 415.04
     - 1483.9
     - 1433
     - 1286.5
   * - fs_025C_0v50
     - 596.9
     - 628.73
     - 622.42
     - 488.4
     - 480.25
     - 475.42

The slowest is the reset by A at sf, 1483.9 ns. The cell at its tuned widths
takes 2023 ns there in ``signoff sim`` at commit 6a7cd86, under the sizing
loop's limit of 2250 ns. The bench edp_TH33_1 gave the seed 1274.8459 fJ·ns
at tt_025C_0v50 in ``signoff sim`` on the extracted seed painted by the
sources of commit 6a7cd86, and the goal on the row TH33_1_edp bounds the cell
by it, at 1274.846 fJ·ns.

Stored values
~~~~~~~~~~~~~

The rows TH33_1_walk_fs_125C, TH33_1_walk_fs_0v45 and TH33_1_walk_fs_0v45_125C
bound the failed steps of the bench walk_TH33_1 (Measurements, section Walks)
at 0 in 20 mismatch samples at fs, at 0.5 V and 125 C, at 0.45 V and 25 C and
at 0.45 V and 125 C. The row TH33_1_walk_fs_0v45_125C_nominal bounds them at 0
without mismatch at fs, 0.45 V and 125 C. In the signoff run of commit 6a7cd86
every sample of every row passes on the cell at its tuned widths. At fs,
0.45 V and 125 C the largest drift of Y from its rail at a hold vector is
83.88 mV in that run, outside the band of 45 mV but short of VDD/2, and every
load reads Y right.

Without mismatch the cell keeps both stored values at fs down to the supplies
below, from the supply scan of Measurements on the cell of commit 6a7cd86. At
20 mV less the walk finds a lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.34
   * - 125 C
     - 0.40

Faults
~~~~~~

tests/faults/th33_weak_hold.patch narrows the hold nfets to the least width of
0.42 um in the CDL, from which the layout takes its widths, so that LVS still
matches. Its
[[fault]] entry th33_weak_hold must fail the row
TH33_1_walk_fs_0v45_125C_nominal, and in the signoff run of commit 6a7cd86 the
row read 8 failed steps.

TH24COMP_1
----------

TH24COMP_1 detects the completion of two dual-rail pairs at once. In adder4 A
and B take the two rails of one pair and C and D those of another, so that Y
rises when both pairs hold DATA and falls when both are NULL. Stage 1 of
adder4 takes four TH24COMP_1 and stage 2 two, and state-holding gates join
their partial completions (Proof blocks, section Release 3 adder). Y is set
when A or B is 1 and C or D is 1, reset when all four inputs are 0, and holds
its value otherwise. The table gives the statetable of
cells/TH24COMP_1/cell.tcl, in which ``any`` stands for either value.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - C
     - D
     - Y next
   * - 1
     - any
     - 1
     - any
     - 1
   * - 1
     - any
     - any
     - 1
     - 1
   * - any
     - 1
     - 1
     - any
     - 1
   * - any
     - 1
     - any
     - 1
     - 1
   * - 0
     - 0
     - 0
     - 0
     - 0
   * - 1
     - 0
     - 0
     - 0
     - Y
   * - 0
     - 1
     - 0
     - 0
     - Y
   * - 1
     - 1
     - 0
     - 0
     - Y
   * - 0
     - 0
     - 1
     - 0
     - Y
   * - 0
     - 0
     - 0
     - 1
     - Y
   * - 0
     - 0
     - 1
     - 1
     - Y

Circuit
~~~~~~~

The cell has the structure of TH22_1. The set network puts A and B in
parallel from Z to the node set_m, in series with C and D in parallel from
set_m to VGND, so that it pulls Z down when (A + B)(C + D). The reset network
is B, A, C and D in series from VPWR to Z. The hold-1 network puts the
fed-back Y in series with the four inputs in parallel. The hold-0 network puts
Y in series with the pfet complement of the set function, A'B' + C'D', which
is the pfets of A and B in series beside the pfets of C and D in series. Z is
labelled on li1 in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 16 8 24 12 18

   * - Device
     - Type
     - Gate
     - Between
     - Seed W (um)
     - Group
   * - MNSETA, MNSETB
     - nfet_01v8_lvt
     - A, B
     - Z, set_m
     - 0.65
     - set
   * - MNSETC, MNSETD
     - nfet_01v8_lvt
     - C, D
     - set_m, VGND
     - 0.65
     - set
   * - MPRESETA
     - pfet_01v8
     - A
     - reset_b, reset_a
     - 1.185
     - reset
   * - MPRESETB
     - pfet_01v8
     - B
     - VPWR, reset_b
     - 1.185
     - reset
   * - MPRESETC
     - pfet_01v8
     - C
     - reset_a, reset_c
     - 1.185
     - reset
   * - MPRESETD
     - pfet_01v8
     - D
     - reset_c, Z
     - 1.185
     - reset
   * - MNHOLD
     - nfet_01v8_lvt
     - Y
     - Z, hold_n
     - 1.05
     - hold_n
   * - MNHOLDA to MNHOLDD
     - nfet_01v8_lvt
     - A to D
     - hold_n, VGND
     - 1.05
     - hold_n
   * - MPHOLD
     - pfet_01v8
     - Y
     - Z, hold_p
     - 0.42
     - hold_p
   * - MPHOLDA
     - pfet_01v8
     - A
     - hold_p, hold_ab
     - 0.42
     - hold_p
   * - MPHOLDB
     - pfet_01v8
     - B
     - hold_ab, VPWR
     - 0.42
     - hold_p
   * - MPHOLDC
     - pfet_01v8
     - C
     - hold_p, hold_cd
     - 0.42
     - hold_p
   * - MPHOLDD
     - pfet_01v8
     - D
     - hold_cd, VPWR
     - 0.42
     - hold_p
   * - MNOUT
     - nfet_01v8_lvt
     - Z
     - Y, VGND
     - 0.65
     - out_n
   * - MPOUT
     - pfet_01v8
     - Z
     - Y, VPWR
     - 1.0
     - out_p

All devices have L = 0.15 um. The hold pfets are at the least width, the hold
nfets at 1.05 um, so that the hold stack keeps a stored 1 at fs, 0.45 V and
125 C under mismatch (section Stored values below), and the output inverter at
the INV_1 seed widths. The reset pfets are one finger each at the room of
1.185 um. The four-high reset stack is the slowest network of
the cell at sf, and fingers were tried for it before the seed was fixed. The
trials below ran the settle bench at sf on the schematic, the CDL of commit
b231cbd with its set nfets of 0.65 um and the reset pfets of the table, in
ns.

.. list-table::
   :header-rows: 1

   * - Reset pfets
     - Slowest reset at sf, schematic
   * - one finger of 1.19 um
     - 796.91
   * - two fingers of 1.0 um
     - 536.32
   * - two fingers of 1.19 um
     - 497.69
   * - three fingers of 1.0 um
     - 419.76

On the extracted seed painted by the sources of commit 6a7cd86, with one
finger of 1.185 um for each reset pfet, the cell resets in 1921.6 ns at sf,
within the sizing loop's limit of 2250 ns, so no fingered reset is drawn.

The set nfets are 0.65 um, at which the slowest set, by C at fs, takes
1083.7 ns on that seed. The comment line of the CDL records why they are not
wider. On the layout of commit b231cbd, with the reset pfets at 1.19 um, set
nfets of 0.85 um slowed the extracted reset by A at sf from 1425.9 to
1477.1 ns. The sizing loop has since tuned the cell, and Sizing loop, section
Results, gives its tuned widths. The built cell of commit 6a7cd86 takes set
nfets of 0.8 um, so that its set paths win against the leakage of the off
hold pfets at fs, 0.45 V and 125 C, and reset pfets of 0.95 um, which keep its
reset at sf under 2250 ns with the wider set and hold nfets. The paint script
refuses a CDL whose stripe is wider than its room, or whose devices of one
stripe differ in width or type.

Layout
~~~~~~

The cell is 14 sites (6.72 um) wide, 22.378 um² in area. Its ten gate
columns, from the left, carry the fed-back Y and A, B, D and C of the hold
networks, B, A, C and D of the set network and the reset stack, and Z of the
output inverter. The hold devices share one stripe on each side, the set
nfets and the reset pfets the next pair, and the output inverter has a stripe
of its own on each side. Y comes first, so that Z leaves both hold stripes at
the left edge and no input crosses it. The columns of Y, A, B and D lie
0.01 um left of the pin grid and that of C 0.01 um right of it, so that the
pad of D fits between B and C, and the set columns lie on the grid. The hold-1
stripe starts at y = 0.235 um, 55 nm below the template's n side, so that it
reaches the 0.34 um spacing to the well at 1.09 um. Its gates end 0.105 um
above the bottom edge, half the poly spacing.

Each input runs on a li1 level of its own between the tracks, A at
y = 1.11 um, B at 1.45, C at 1.79 and D at 2.13 um. The gate contacts of the
hold columns sit on the level of C, where both hold stripes leave the most
room, and those of the set columns on the level of B. B comes first in the
set columns, so that B ends on its level and A rises past it to its contact.
Right of the hold stripes C and D step up by 0.16 and 0.19 um, clear of the
rise of A. The li1 of A and of B in the hold columns is 0.18 um wide, so that
it covers both the contact and the mcon square of the grid point on its
track. The gate contact of Y sits on its column on track 4, and that of the
output inverter on a poly stub left of its column. Each node has one
diffusion contact, on the rail side of its stripe, and the nodes between the
series hold pfets and between the reset pfets have none.

The contacts of hold_n alternate with those of VGND along the hold-1 stripe,
and set_m encloses the node Z between the set gates of B and A. hold_n and
set_m are therefore each joined on met1 just above the VGND rail, 0.06 um
below track 1, so that Z passes over their contacts on li1 and the li1 under
their vias stays 0.17 um below that of Z. Z runs on li1 up the left edge from
both hold stripes, along the bottom past the set stripe, and up to the reset
stack and the gate of the output inverter. hold_p runs on a li1 level of its
own above D and under the VPWR pad. Y feeds back to its hold gates on met1
along track 4, which the LEF gives as part of pin Y. The LEF gives the met1 of
hold_n, from x = 0.83 to 3.01 um, and that of set_m, from 3.24 to 5.40 um, as
obstructions over track 1, so five tracks cross TH24COMP_1. Every other wire
is on li1.

.. list-table::
   :header-rows: 1
   :widths: 12 32 12 44

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - set
     - MNSETA, MNSETB, MNSETC, MNSETD
     - 0.97
     - 0.19 um from the gate contacts of the set columns (licon.14)
   * - hold_n
     - MNHOLD, MNHOLDA to MNHOLDD
     - 1.09
     - 0.34 um from the well (diff/tap.9), from y = 0.235 um
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the output gate contact (licon.14)
   * - hold_p
     - MPHOLD, MPHOLDA to MPHOLDD
     - 0.845
     - 0.235 um from the gate contacts of the hold columns of A, B, D and C
       (licon.9 and psdm.5a)
   * - reset
     - MPRESETA, MPRESETB, MPRESETC, MPRESETD
     - 1.185
     - 0.235 um from the gate contacts of the set columns (licon.9 and
       psdm.5a)
   * - out_p
     - MPOUT
     - 1.195
     - the template's p side, and 0.235 um from the output gate contact
       (licon.9 and psdm.5a)

The cell has one floorplan. Every group at its room together, and every group
at the least width together, paints a layout that is clean in DRC and LVS. In
a copy of the sources of commit 6a7cd86, the lone cell painted with any one
stripe 0.005 um wider than its room broke the rule that the table gives for
that stripe in Magic's DRC.

The pins below are those of lef/TH24COMP_1.lef, which Magic wrote of the
layout of commit 6a7cd86. The grid points of each pin are those that the
procedures of cells/pin_grid.tcl find inside its li1, and each of them holds
the whole mcon square around it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (1.20, 1.295), (1.20, 1.665), (1.20, 2.035), (4.08, 1.295) and
       (4.08, 1.665)
   * - B
     - li1
     - (1.68, 1.665) and (1.68, 2.035)
   * - C
     - li1
     - (3.60, 2.035), (4.08, 2.035), (4.56, 1.665) and (4.56, 2.035)
   * - D
     - li1
     - (2.16, 2.035), (3.60, 2.405), (4.08, 2.405), (4.56, 2.405),
       (5.04, 1.665), (5.04, 2.035) and (5.04, 2.405)
   * - Y
     - li1, and met1 on track 4
     - (6.48, 0.555) to (6.48, 2.775), tracks 1 to 7, and (0.72, 1.665)

The nearest sky130_fd_sc_hd cell by function is sky130_fd_sc_hd__o22a_1,
X = (A1 + A2)(B1 + B2) without state. It takes 3.22 by 2.72 um, 8.758 um², by
the SIZE of the kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH24COMP_1 is benches/hold_margin.tcl, as for TH22_1. The figures
come from ``signoff sim signoff/hebal.toml nm_TH24COMP_1`` on the extracted
seed, the widths of the CDL's comment line painted by the sources of commit
6a7cd86, and were read from the bench log of each point. All are in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 213.025
     - 209.254
     - 209.254
   * - ss, 0.5 V, 25 C
     - 211.177
     - 199.668
     - 199.668
   * - ff, 0.5 V, 25 C
     - 219.898
     - 220.974
     - 219.898
   * - sf, 0.5 V, 25 C
     - 149.500
     - 205.502
     - 149.500
   * - fs, 0.5 V, 25 C
     - 126.419
     - 123.385
     - 123.385
   * - tt, 0.5 V, -40 C
     - 242.822
     - 238.143
     - 238.143
   * - tt, 0.5 V, 125 C
     - 172.124
     - 166.632
     - 166.632
   * - tt, 0.3 V, 25 C
     - 105.322
     - 102.677
     - 102.677

The least margin lies at fs. At the 0.5 V corners other than sf, the least
input margin is that of the reset sweep of D, and the least held-state margin
that of Y = 0 at A1 B1 C0 D0. At sf the least input margin is that of the set
sweep of A with B at 0 and C and D at 1, and the least held-state margin that
of Y = 1 at A0 B1 C0 D0. The built cell meets the rows TH24COMP_1_hold_nm
(50 mV), TH24COMP_1_hold_nm_temp (50 mV) and the stretch row
TH24COMP_1_hold_nm_0v30 (30 mV). Its worst figures in the signoff run of
commit 6a7cd86 are 117.714 mV at fs, 174.718 mV at tt and 125 C, and
100.78 mV at tt and 0.3 V.

Settle time
~~~~~~~~~~~

The bench settle_TH24COMP_1 lets each input complete one set and one reset
after an input of the other pair, with 2 fF on Y. Each completing edge is
followed by 5 us without an input edge. The figures come from ``signoff sim
signoff/hebal.toml settle_TH24COMP_1`` on the extracted seed painted by the
sources of commit 6a7cd86, in ns. The input whose edge completed the slowest
set or reset is in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest set
     - Slowest reset
   * - tt_025C_0v50
     - 238.7 (C)
     - 607.95 (A)
   * - ss_025C_0v50
     - 910.65 (C)
     - 1540.8 (A)
   * - ff_025C_0v50
     - 66.533 (C)
     - 238.5 (A)
   * - sf_025C_0v50
     - 446.2 (A)
     - 1921.6 (A)
   * - fs_025C_0v50
     - 1083.7 (C)
     - 550.41 (A)

The slowest is the reset by A at sf, 1921.6 ns, although B lies at the VPWR
end of the reset stack. The built cell resets by A in 2185.8 ns at sf in
``signoff sim signoff/hebal.toml settle_TH24COMP_1`` at commit 6a7cd86, under
the sizing loop's limit of 2250 ns, and its slowest set, by C at ss, takes
748.91 ns. The bench edp_TH24COMP_1 gave the seed 1471.0766 fJ·ns at
tt_025C_0v50 in ``signoff sim`` on the extracted seed painted by the sources
of commit 6a7cd86, and the goal on the row TH24COMP_1_edp bounds the cell by
it.

Stored values
~~~~~~~~~~~~~

The rows TH24COMP_1_walk_fs_125C, TH24COMP_1_walk_fs_0v45 and
TH24COMP_1_walk_fs_0v45_125C bound the failed steps of the bench
walk_TH24COMP_1 (Measurements, section Walks) at 0 in 20 mismatch samples at
fs, at 0.5 V and 125 C, at 0.45 V and 25 C and at 0.45 V and 125 C, on the
cell at its tuned widths. The row TH24COMP_1_walk_fs_0v45_125C_nominal bounds
them at 0 without mismatch at fs, 0.45 V and 125 C. In the signoff run of
commit 6a7cd86 every sample of every row passes, and at fs, 0.45 V and 125 C
the largest ``drift_mv`` over the samples is 42.39 mV and the largest
``worst_mv`` 42.58 mV. Without mismatch the cell keeps both stored values at
fs down to the supplies below, from the supply scan of Measurements at commit
6a7cd86. At 20 mV less the walk finds a lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.32
   * - 125 C
     - 0.40

Faults
~~~~~~

tests/faults/th24comp_group_swap.patch exchanges the pin labels of B and C in
the layout script, so that the layout's pin B drives the gates of C and its
pin C those of B, and the cell sets when (A + C)(B + D). Its [[fault]] entry
th24comp_group_swap repaints TH24COMP_1 and must fail LVS. The patch
tests/faults/th24comp_group_swap_schematic.patch makes the same exchange in
the layout script and the CDL, so that layout and schematic agree and only the
function is wrong, and its entry th24comp_group_swap_schematic must fail the
logic check of TH24COMP_1. In the signoff run of commit 6a7cd86,
lvs:TH24COMP_1 caught the first, finding the devices wired differently, and
logic:TH24COMP_1/tt_025C_0v50/liberty/Y caught the second, where 20 of 138
steps differed.

tests/faults/th24comp_weak_hold.patch narrows the hold nfets, MNHOLD and
MNHOLDA to MNHOLDD, to 0.42 um in the CDL, from which the layout takes its
widths, so that LVS still matches. Its [[fault]] entry th24comp_weak_hold must
fail the row TH24COMP_1_walk_fs_0v45_125C_nominal, and in the signoff run of
commit 6a7cd86 the walk counted 25 failed steps there.
