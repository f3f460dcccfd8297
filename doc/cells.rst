Cells
=====

The cells are specified from 0.45 to 0.55 V and from -40 to 125 C at every
process corner. Below 0.45 V, only the typical corner is specified, down to
0.3 V. The noise-margin rows of signoff/hebal.toml read fewer points, the five
process corners at 0.5 V and 25 C, and -40 C, 125 C and 0.3 V at tt only, so
each row is narrower than the range, not the function. The rows at 0.3 V,
CELL_hold_nm_0v30, are stretch rows. At fs and 0.3 V the cells fail. There
every combinational cell has no margin (hold_mv is 0 mV) in ``signoff sim`` at
commit 485a128, and the walk of every state-holding cell loses stored values
in the supply scan of commit 5172ed8 (section Stored values of each). Without
mismatch, the state-holding cells keep both stored values at fs down to 0.36
to 0.40 V at 25 C and down to 0.44 V at 125 C.

One case does not meet the range yet. At fs, 0.45 V and 125 C each
state-holding cell loses a stored value or misses a set or reset in 4 to 14
of 20 mismatch samples, and its row CELL_walk_fs_0v45_125C stands in
signoff/pending. At -40 C and 0.45 V the state-holding cells are slow. At ss,
sf and fs some mismatch samples of each took more than 100 us to set or
reset, and a walk with steps of 1 ms, in a copy of commit 5172ed8, found no
lost state and no missed edge in 20 samples.

Every cell is painted on the template of Cell template by its script
cells/CELL/CELL.tcl, with device types and widths from its CDL
cells/CELL/CELL.cdl. Its pins, function or statetable are in
cells/CELL/cell.tcl.

The sections below describe each cell at its seed sizing, and each figure
names the commit of the layout that it was measured on. The sizing loop tunes
the logic cells other than the tie cells, and ``make accept`` writes the tuned
widths into a cell's CDL, which keeps the seed's widths on a comment line.
Sizing loop, section Results, gives the tuned widths and their figures.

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
     - 16
     - 11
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
     - 0.73
     - 0.73
   * - MNHOLDA
     - nfet_01v8_lvt
     - A
     - hold_n, VGND
     - 0.73
     - 0.73
   * - MNHOLDB
     - nfet_01v8_lvt
     - B
     - hold_n, VGND
     - 0.73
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
between their n and p stripes of the first floorplan. The hold nfets take
0.73 um, the room of their stripe, because at the least width of 0.42 um the
hold stack lost a stored 1 at fs in mismatch samples when hot or at 0.45 V
(section Stored values below). The devices of one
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
slightly. The seed of that time, with its hold nfets at 0.42 um, took
555.975 fJ·ns on it against 545.07 on the first floorplan (Sizing loop,
section Results).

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
Measurements, on the extracted layout. The figures below come from
``signoff sim signoff/hebal.toml nm_TH22_1`` on the extracted seed, the widths
of the CDL's comment line painted by the sources of commit 4670263, and were
read from the bench log of each point. All are in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 202.932
     - 210.240
     - 202.932
   * - ss, 0.5 V, 25 C
     - 197.812
     - 200.715
     - 197.812
   * - ff, 0.5 V, 25 C
     - 211.453
     - 222.045
     - 211.453
   * - sf, 0.5 V, 25 C
     - 149.985
     - 204.962
     - 149.985
   * - fs, 0.5 V, 25 C
     - 108.350
     - 125.215
     - 108.350
   * - tt, 0.5 V, -40 C
     - 234.315
     - 239.026
     - 234.315
   * - tt, 0.5 V, 125 C
     - 156.458
     - 168.597
     - 156.458
   * - tt, 0.3 V, 25 C
     - 94.834
     - 104.120
     - 94.834

The least margin lies at fs, the corner with the slow nfet and the fast pfet.
There the least input margin is NMH of the reset sweep of A with B at 0, and
the least held-state margin is that of Y = 0 at A1 B0. The cell meets the rows
TH22_1_hold_nm (50 mV), TH22_1_hold_nm_temp (50 mV) and the stretch row
TH22_1_hold_nm_0v30 (30 mV).

Settle time
~~~~~~~~~~~

signoff's logic check gives each input vector ``step_ns`` of signoff/hebal.toml,
4500 ns, at least twice the slowest settle time of the library, which is that
of TH24COMP_1, and the sizing loop keeps no point that settles later
than half of it (Sizing loop, section Results). The bench settle_TH22_1
measures the time from the edge of the input that completes a set or a reset
to Y within 10 % of its new rail, with 2 fF on Y. The figures come from
``signoff sim signoff/hebal.toml settle_TH22_1`` on the extracted seed of
commit 4670263, one run for each corner, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set
     - Reset
   * - tt_025C_0v50
     - 155.65
     - 238.74
   * - ss_025C_0v50
     - 497.97
     - 669.08
   * - ff_025C_0v50
     - 48.062
     - 86.994
   * - sf_025C_0v50
     - 392.06
     - 715.82
   * - fs_025C_0v50
     - 456.23
     - 410.67

The slowest is the reset at sf, 715.82 ns. At its tuned widths the cell resets
in 856.79 ns at sf (Sizing loop, section Hold nfets after tuning). No row
reads the bench, so ``make signoff`` does not run it.

Stored values
~~~~~~~~~~~~~

The rows TH22_1_walk_fs_125C and TH22_1_walk_fs_0v45 bound the failed steps
of the bench walk_TH22_1 (Measurements, section Stored values) at 0 in 20
mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V
and 125 C, the row TH22_1_walk_fs_0v45_125C fails, with 7 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the
supply scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a
lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.36
   * - 125 C
     - 0.44

Faults
~~~~~~

tests/faults/th22_feedback_cut.patch removes the met1 wire that feeds Y back to
the hold gates and ties those gates to VPWR. The cell then loses its stored
value at a hold vector. Two [[fault]] entries of signoff/hebal.toml plant it and
repaint TH22_1. th22_feedback_cut must fail the row TH22_1_hold_nm, and in the
``make signoff`` run of commit 1849894 the bench read 0 mV at all five
corners. th22_feedback_cut_lvs must fail LVS, which finds the hold gates on
VPWR instead of Y.

tests/faults/th22_weak_hold.patch narrows the hold nfets back to 0.42 um in the
CDL, from which the layout takes its widths, so that LVS still matches. Its
[[fault]] entry th22_weak_hold must fail the row TH22_1_walk_fs_125C.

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
     - 0.73
     - 0.97
   * - MNHOLDA, MNHOLDB, MNHOLDC
     - nfet_01v8_lvt
     - A, B, C
     - hold_n, VGND
     - 0.73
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
pfets are at the least width, the hold nfets at 0.73 um (section Stored values
below), and the output inverter at the INV_1 seed widths. The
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

The figures below come from ``signoff sim signoff/hebal.toml nm_TH23_1`` on
the extracted seed of commit 4670263, in mV. The least margin lies at fs,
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
     - 202.885
     - 210.184
     - 202.885
   * - ss, 0.5 V, 25 C
     - 198.586
     - 200.644
     - 198.586
   * - ff, 0.5 V, 25 C
     - 211.086
     - 221.972
     - 211.086
   * - sf, 0.5 V, 25 C
     - 149.477
     - 205.148
     - 149.477
   * - fs, 0.5 V, 25 C
     - 109.084
     - 125.192
     - 109.084
   * - tt, 0.5 V, -40 C
     - 236.538
     - 238.572
     - 236.538
   * - tt, 0.5 V, 125 C
     - 156.086
     - 168.421
     - 156.086
   * - tt, 0.3 V, 25 C
     - 95.963
     - 103.838
     - 95.963

Settle time
~~~~~~~~~~~

The bench settle_TH23_1 lets each input complete one set and one reset, with
2 fF on Y. The figures come from ``signoff sim signoff/hebal.toml
settle_TH23_1`` on the extracted seed of commit 4670263, in ns.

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
     - 190.62
     - 197.34
     - 186.72
     - 340.24
     - 362.34
     - 355.76
   * - ss_025C_0v50
     - 714.36
     - 758.4
     - 697.97
     - 902.77
     - 947.98
     - 926.94
   * - ff_025C_0v50
     - 53.624
     - 54.614
     - 52.563
     - 128.54
     - 138.53
     - 136.45
   * - sf_025C_0v50
     - 362.7
     - 362.23
     - 361.34
     - 1032
     - 1116.9
     - 1064.2
   * - fs_025C_0v50
     - 780.05
     - 968.08
     - 804.07
     - 407.21
     - 413.32
     - 412.72

The slowest is the reset by B at sf, 1116.9 ns, where the cell at its tuned
widths takes 1456.1 ns.

Stored values
~~~~~~~~~~~~~

The rows TH23_1_walk_fs_125C and TH23_1_walk_fs_0v45 bound the failed steps
of the bench walk_TH23_1 (Measurements, section Stored values) at 0 in 20
mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V
and 125 C, the row TH23_1_walk_fs_0v45_125C fails, with 14 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the
supply scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a
lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.38
   * - 125 C
     - 0.44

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
     - 0.73
     - 0.73
   * - MNHOLDA to MNHOLDD
     - nfet_01v8_lvt
     - A to D
     - hold_n, VGND
     - 0.73
     - 0.73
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
shorter than at the largest widths. The hold pfets are at the least width, the
hold nfets at 0.73 um (section Stored values below), and the output inverter
at the INV_1 seed widths. The paint script refuses a
CDL whose stripe is wider than the largest width of the table, or whose devices
of one stripe differ in width or type.

Layout
~~~~~~

The cell is 17 sites (8.16 um) wide, 27.17 um² in area, the widest of the
central cells. Its thirteen gate columns, from the left, carry A of the set
network, B, C and D under A, the series B, C and D, the hold and reset inputs
B, A, C and D, the fed-back Y, and Z of the output inverter. The first eleven
columns lie on the pin grid in x. Each input runs on a li1 level of its own
between the stripes, A at y = 1.03, B at 1.37, C at 1.71 and D at 2.05 um. The
gate contacts of the reset columns lie 0.19 um or more above the hold-1
stripe, and the column of B comes first, so that B ends on its level and A
passes under it to rise to its own contact. Those levels and
the local nets fill li1, so Z runs on met1 along track 1 and hold_p along
track 7, both obstructions in the LEF. Five tracks therefore cross TH34W2_1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 1.295) and (5.04, 1.295)
   * - B
     - li1
     - (1.20, 1.665)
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

The figures below come from ``signoff sim signoff/hebal.toml nm_TH34W2_1`` on
the extracted seed of commit 4670263, in mV. The least margin lies at fs,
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
     - 203.207
     - 210.119
     - 203.207
   * - ss, 0.5 V, 25 C
     - 198.814
     - 200.594
     - 198.814
   * - ff, 0.5 V, 25 C
     - 211.690
     - 221.872
     - 211.690
   * - sf, 0.5 V, 25 C
     - 146.557
     - 205.038
     - 146.557
   * - fs, 0.5 V, 25 C
     - 109.182
     - 125.008
     - 109.182
   * - tt, 0.5 V, -40 C
     - 237.304
     - 238.427
     - 237.304
   * - tt, 0.5 V, 125 C
     - 157.034
     - 168.031
     - 157.034
   * - tt, 0.3 V, 25 C
     - 96.557
     - 103.524
     - 96.557

Settle time
~~~~~~~~~~~

The bench settle_TH34W2_1 completes a set with B, at the VGND end of the series
set stack, a reset with A, a set through A and D with A, and a reset with B,
at the VPWR end of the reset stack, with 2 fF on Y. Each completing edge is
followed by 5 us without an input edge. The figures come from ``signoff sim
signoff/hebal.toml settle_TH34W2_1`` on the seed, the widths of the CDL's
comment line painted by the sources of commit 4670263, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set by B
     - Reset by A
     - Set by A
     - Reset by B
   * - tt_025C_0v50
     - 250.4
     - 570.05
     - 188.06
     - 549.79
   * - ss_025C_0v50
     - 917.66
     - 1434.6
     - 650.37
     - 1384.3
   * - ff_025C_0v50
     - 68.892
     - 223.36
     - 54.52
     - 215.17
   * - sf_025C_0v50
     - 373.43
     - 1764.6
     - 366.06
     - 1657.1
   * - fs_025C_0v50
     - 1108.5
     - 472.88
     - 665.41
     - 468.45

The reset by A at sf, 1764.6 ns, is the slowest settle time of the seeds, and
the cell at its tuned widths takes 1905.2 ns there. Four trials on that reset,
made with the first form of the bench on the seed of commit 840f3c8, whose
hold nfets were 0.42 um and whose stack had A at its VPWR end, which measured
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

Stored values
~~~~~~~~~~~~~

The rows TH34W2_1_walk_fs_125C and TH34W2_1_walk_fs_0v45 bound the failed steps
of the bench walk_TH34W2_1 (Measurements, section Stored values) at 0 in 20
mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V
and 125 C, the row TH34W2_1_walk_fs_0v45_125C fails, with 12 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the
supply scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a
lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.36
   * - 125 C
     - 0.44

Faults
~~~~~~

tests/faults/th34w2_weight_swap.patch exchanges the pin labels of the weight-2
input A and of B in the layout script, so that the layout's pin A drives the
gates of B. Its [[fault]] entry must fail LVS. The patch
tests/faults/th34w2_weight_swap_schematic.patch makes the same exchange in the
layout script and the CDL, so that layout and schematic agree and only the
function is wrong, and its entry must fail the logic check of TH34W2_1.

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

The least margin is NMH at fs. The row TH12_1_hold_nm reads 82.1 mV, the row
TH12_1_hold_nm_temp 175.99 mV at 125 C, and the stretch row
TH12_1_hold_nm_0v30 97.82 mV, so the cell meets all three.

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
TH12_1_edp bounds the cell by it.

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
TH13_1_hold_nm_temp and the stretch row TH13_1_hold_nm_0v30.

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
the row TH13_1_edp bounds the cell by it.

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

The set, reset and hold networks are those of TH22_1, at the widths of the
tuned TH22_1 as committed at 71e2b93 with the hold nfets at 0.73 um (section
Stored values below). The output inverter has two fingers a
side, each at the tuned output widths of TH22_1, so that the seed starts as
TH22_1 with twice the output drive. cell.tcl gives ``drive 2``, so the bench
edp_TH22_2 loads Y with eight seed_inv (Measurements, section Conditions). Z
is labelled on li1 in the top cell.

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
     - 0.73
     - hold_n
   * - MNHOLDA, MNHOLDB
     - nfet_01v8_lvt
     - A, B
     - hold_n, VGND
     - 0.73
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
in TH22_1. The first output finger shares the supply contact of the stacks.
The gate contact of the output stage lies on the level of the stack gate
contacts, on a poly bar between the stripes that joins both output gates and
runs under Y. The li1 of Z runs from both stacks round the li1 of the inputs
to that contact, so Y crosses it to the hold gate on a met1 wire along
track 5, from x = 1.415 to 3.745 um, where TH22_1's runs to 4.225 um. The LEF
gives the wire as part of pin Y, and six tracks cross the cell. The output
stripes end 0.18 um inside the right edge, the n-well's overlap of p
diffusion (diff/tap.8). That puts the contacts of Y 15 nm left of the pin
column, and the li1 of Y widens to cover the column.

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
     - 0.73
     - 0.73
     - 0.19 um from the gate contact of B of the hold network (licon.14)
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

The pins of the seed are those of lef/TH22_2.lef of commit 71e2b93.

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
signoff/hebal.toml nm_TH22_2`` on the extracted seed of commit 4670263, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 204.523
     - 211.326
     - 204.523
   * - ss, 0.5 V, 25 C
     - 197.867
     - 201.217
     - 197.867
   * - ff, 0.5 V, 25 C
     - 214.541
     - 223.968
     - 214.541
   * - sf, 0.5 V, 25 C
     - 151.167
     - 196.419
     - 151.167
   * - fs, 0.5 V, 25 C
     - 104.103
     - 119.406
     - 104.103
   * - tt, 0.5 V, -40 C
     - 231.390
     - 234.415
     - 231.390
   * - tt, 0.5 V, 125 C
     - 164.074
     - 176.479
     - 164.074
   * - tt, 0.3 V, 25 C
     - 93.576
     - 102.139
     - 93.576

The least margin lies at fs, where the least input margin comes from the reset
sweeps. The cell meets the rows TH22_2_hold_nm (50 mV), TH22_2_hold_nm_temp
(50 mV) and the stretch row TH22_2_hold_nm_0v30 (30 mV).

Settle time
~~~~~~~~~~~

The bench settle_TH22_2 raises B before A and lowers it before A, so that A
completes the set at 1 us and the reset at 5 us, with 2 fF on Y. The figures
come from ``signoff sim signoff/hebal.toml settle_TH22_2`` on the extracted
seed of commit 4670263, and those of TH22_1 from its bench on the extracted
TH22_1 of the same commit, at its tuned widths, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - TH22_2 set
     - TH22_2 reset
     - TH22_1 set
     - TH22_1 reset
   * - tt_025C_0v50
     - 141.98
     - 264.82
     - 165.18
     - 236.22
   * - ss_025C_0v50
     - 519.9
     - 712.79
     - 549.56
     - 681.73
   * - ff_025C_0v50
     - 39.049
     - 96.241
     - 49.114
     - 83.042
   * - sf_025C_0v50
     - 291.06
     - 993.48
     - 523.64
     - 856.79
   * - fs_025C_0v50
     - 536.7
     - 240.25
     - 487.14
     - 392.26

The slowest is the reset at sf, 993.48 ns. The reset of TH22_2 is slower than
that of TH22_1 at every corner but fs, because the reset stack drives the
gates of both output fingers.

EDP beside TH22_1
~~~~~~~~~~~~~~~~~

The bench edp_TH22_2, with the eight seed_inv loads of a cell of drive 2, gave
the seed 925.957 fJ·ns at tt_025C_0v50, a delay of 258.929 ns and an energy of
3.57610 fJ, in ``signoff sim`` at commit 4670263. The goal on the row
TH22_2_edp bounds the cell by it. The bench edp_TH22_1 at the same load, run
by ``signoff sim`` at tt_025C_0v50 on the tuned TH22_1 of commit 5172ed8 in a
scratch copy whose cell.tcl of TH22_1 gives ``drive 2``, gave 882.625 fJ·ns, a
delay of 265.855 ns and an energy of 3.31995 fJ.

.. list-table::
   :header-rows: 1

   * - Cell at eight loads
     - Delay (ns)
     - Energy (fJ)
     - EDP (fJ·ns)
   * - TH22_2 seed, commit 4670263
     - 258.929
     - 3.57610
     - 925.957
   * - TH22_1 tuned, commit 5172ed8
     - 265.855
     - 3.31995
     - 882.625

At that load the seed of TH22_2 is 2.6 % faster than the tuned TH22_1 and
draws 7.7 % more energy, so its EDP is about 4.9 % worse.

Stored values
~~~~~~~~~~~~~

The rows TH22_2_walk_fs_125C and TH22_2_walk_fs_0v45 bound the failed steps
of the bench walk_TH22_2 (Measurements, section Stored values) at 0 in 20
mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V
and 125 C, the row TH22_2_walk_fs_0v45_125C fails, with 4 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the
supply scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a
lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.36
   * - 125 C
     - 0.44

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
is A, B and C in series from Z to VGND, and the reset network is A, B and C in
series from VPWR to Z. The hold-1 network puts the fed-back Y in series with
A, B and C in parallel, and the hold-0 network puts Y in series with the pfets
of A, B and C in parallel, the complement of the set network. Z is labelled on
li1 in the top cell.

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
     - Z, set_a
     - 0.8
     - set
   * - MNSETB
     - nfet_01v8_lvt
     - B
     - set_a, set_b
     - 0.8
     - set
   * - MNSETC
     - nfet_01v8_lvt
     - C
     - set_b, VGND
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
     - 0.73
     - hold_n
   * - MNHOLDA, MNHOLDB, MNHOLDC
     - nfet_01v8_lvt
     - A, B, C
     - hold_n, VGND
     - 0.73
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

All devices have L = 0.15 um. The hold pfets are at the least width, the hold
nfets at 0.73 um (section Stored values below), and the output inverter at the
INV_1 seed widths. The reset pfets are 1.19 um, just under the room of
1.195 um, because the reset at sf is the slowest settle of the cell. The set
nfets are 0.8 um, the narrowest width on a 0.05 um step at which the slowest
set, by C at fs, finished before the slowest reset, by A at sf, with the hold
nfets at 0.42 um. The trials below come from ``signoff sim signoff/hebal.toml
settle_TH33_1`` at the five 0.5 V corners on the extracted layout of commit
416be0c painted at each pair of widths, in ns.

.. list-table::
   :header-rows: 1

   * - Set W (um)
     - Reset W (um)
     - Slowest set, at fs
     - Slowest reset, at sf
   * - 1.0
     - 1.19
     - 683.17
     - 1031.5
   * - 0.8, the seed
     - 1.19
     - 924.31
     - 999.73
   * - 0.75
     - 1.19
     - 1017.8
     - 991.87
   * - 0.7
     - 0.85
     - 1103.2
     - 1173.4
   * - 0.42
     - 0.42
     - 3068.2
     - 2983.9

At 0.42 um both stacks settle later than the sizing loop's limit of 2250 ns.
The schematic, without junction capacitance, is faster. At 1.0 and 1.19 um
its reset at sf took 612.79 ns, where the extracted layout took 1031.5 ns. The
paint script refuses a CDL whose stripe is wider than its room, or whose
devices of one stripe differ in width or type.

Layout
~~~~~~

The cell is 11 sites (5.28 um) wide, 17.582 um² in area. Its first seven gate
columns, from the left, carry A, B and C of the set stack over the hold-0
pfets, A, B and C of the hold-1 nfets under the reset stack, and the fed-back
Y. The n and the p row share these columns with no break in either diffusion.
The output inverter has a stripe of its own at the right. The devices would
fit in 10 sites, but both rows change height between the set columns and the
hold-1 columns, and those columns lie 0.725 um apart so that the gate
contacts keep 0.19 um from n diffusion and 0.235 um from p diffusion.

Each node has one diffusion contact, on the rail side of its stripe, and Z at
the end of the set stack has a second where the stripe holds it. The nodes
inside the series stacks have none. Each input runs from its set column to
its hold-1 column on a li1 level of its own between the stripes, A on the
lowest, B on the middle one and C on the highest. Z leaves the set stack at
the left end of the cell and the hold-1 network at the right end of the shared
columns, so the two are joined on met1 along track 1. hold_p joins the hold-0
pfets of A, B and C to the hold pfet of Y across the reset stack and Z on met1
along track 7. The LEF gives both wires, from x = 0.115 to 3.96 um, as
obstructions, so five tracks cross TH33_1, as for TH34W2_1. Y reaches its
hold gates on li1 along track 5.

.. list-table::
   :header-rows: 1
   :widths: 12 32 12 44

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - set
     - MNSETA, MNSETB, MNSETC
     - 1.035
     - the template's n side
   * - hold_n
     - MNHOLD, MNHOLDA, MNHOLDB, MNHOLDC
     - 0.73
     - 0.19 um from the gate contacts of the hold-1 columns (licon.14)
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the output gate contact (licon.14)
   * - hold_p
     - MPHOLD, MPHOLDA, MPHOLDB, MPHOLDC
     - 0.715
     - 0.235 um from the gate contacts of C and Y (licon.9 and psdm.5a)
   * - reset
     - MPRESETA, MPRESETB, MPRESETC
     - 1.195
     - the template's p side
   * - out_p
     - MPOUT
     - 1.195
     - the template's p side

The cell has one floorplan. The pins below are those of the LEF that Magic
writes of the layout of commit 416be0c.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 1.295), (1.20, 1.295), (1.68, 1.295) and (2.16, 1.295)
   * - B
     - li1
     - (1.20, 1.665), (1.68, 1.665), (2.16, 1.665), (2.64, 1.665) and
       (2.64, 1.295)
   * - C
     - li1
     - (1.68, 2.035), (2.16, 2.035), (2.64, 2.035) and (3.12, 1.295)
   * - Y
     - li1
     - (5.04, 0.555) to (5.04, 2.775), tracks 1 to 7, and (4.08, 2.035) and
       (4.56, 2.035)

The kit has no C-element of three inputs. The nearest kit cells by function
hold no state, sky130_fd_sc_hd__and3_1 with 6.256 um² and
sky130_fd_sc_hd__maj3_1 with 10.010 um². The nearest by area take 14 of the
kit's sites, 17.517 um², such as sky130_fd_sc_hd__dlrtn_1. The comparison is
of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH33_1 is benches/hold_margin.tcl, as for TH22_1. The figures
come from ``signoff sim signoff/hebal.toml nm_TH33_1`` on the extracted seed
of commit 4670263, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 202.806
     - 210.213
     - 202.806
   * - ss, 0.5 V, 25 C
     - 198.416
     - 200.690
     - 198.416
   * - ff, 0.5 V, 25 C
     - 210.972
     - 222.001
     - 210.972
   * - sf, 0.5 V, 25 C
     - 150.769
     - 204.860
     - 150.769
   * - fs, 0.5 V, 25 C
     - 109.048
     - 125.022
     - 109.048
   * - tt, 0.5 V, -40 C
     - 234.747
     - 238.998
     - 234.747
   * - tt, 0.5 V, 125 C
     - 155.869
     - 168.248
     - 155.869
   * - tt, 0.3 V, 25 C
     - 95.373
     - 103.878
     - 95.373

The least margin lies at fs. The least input margin at the 0.5 V corners is
that of the reset sweep of C, except at sf, where it is that of the set sweep
of A. The cell meets the rows TH33_1_hold_nm (50 mV), TH33_1_hold_nm_temp
(50 mV) and the stretch row TH33_1_hold_nm_0v30 (30 mV).

Settle time
~~~~~~~~~~~

The bench settle_TH33_1 lets each input complete one set and one reset, 0.5 us
after the other two, with 2 fF on Y. Each completing edge is followed by 5 us
without an input edge. The figures come from ``signoff sim signoff/hebal.toml
settle_TH33_1`` on the extracted seed of commit 4670263, in ns.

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
     - 217.58
     - 224.46
     - 227.94
     - 368.47
     - 357.55
     - 336.19
   * - ss_025C_0v50
     - 794.3
     - 813.73
     - 822.63
     - 957.07
     - 932.61
     - 899.15
   * - ff_025C_0v50
     - 60.718
     - 62.789
     - 64.018
     - 142.15
     - 137.53
     - 126.17
   * - sf_025C_0v50
     - 378.08
     - 379.14
     - 379.89
     - 1118.1
     - 1101.6
     - 1000.7
   * - fs_025C_0v50
     - 897.42
     - 958.6
     - 962.28
     - 426.66
     - 422.63
     - 417.4

The slowest is the reset by A at sf, 1118.1 ns, and the cell at its tuned
widths takes 1494.8 ns there, under the sizing loop's limit of 2250 ns. The
bench edp_TH33_1 gave the seed 922.333 fJ·ns at tt_025C_0v50 in ``signoff
sim`` at commit 4670263, and the goal on the row TH33_1_edp bounds the cell by
it.

Stored values
~~~~~~~~~~~~~

The rows TH33_1_walk_fs_125C and TH33_1_walk_fs_0v45 bound the failed steps
of the bench walk_TH33_1 (Measurements, section Stored values) at 0 in 20
mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V
and 125 C, the row TH33_1_walk_fs_0v45_125C fails, with 9 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the
supply scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a
lost state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.40
   * - 125 C
     - 0.44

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
     - 0.73
     - hold_n
   * - MNHOLDA to MNHOLDD
     - nfet_01v8_lvt
     - A to D
     - hold_n, VGND
     - 0.73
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
nfets at 0.73 um (section Stored values below), and the output inverter at the
INV_1 seed widths. The reset pfets are one finger each at the room of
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

On the extracted seed of commit 4670263, with one finger of 1.185 um for each
reset pfet, the cell resets in 1621.2 ns at sf, within the sizing loop's limit
of 2250 ns, so no fingered reset is drawn.

The set nfets are 0.65 um, at which the slowest set, by C at fs, takes
1035.1 ns on the extracted seed of commit 4670263. The comment line of the CDL
records why they are not wider. On the layout of commit b231cbd, with the
reset pfets at 1.19 um, set nfets of 0.85 um slowed the extracted reset by A
at sf from 1425.9 to 1477.1 ns. The
sizing loop has since tuned the cell, and Sizing loop, section Results, gives
its tuned widths. The paint script refuses a CDL
whose stripe is wider than its room, or whose devices of one stripe differ in
width or type.

Layout
~~~~~~

The cell is 14 sites (6.72 um) wide, 22.378 um² in area. Its ten gate
columns, from the left, carry A, B, D and C of the set network over the
hold-0 pfets, B, A, C and D of the hold-1 nfets under the reset stack, the
fed-back Y, and Z of the output inverter. The first three columns lie 0.01 um
left of the pin grid and the fourth 0.01 um right of it, so that the pad of D
fits between B and C and the set stripe ends in time for the reset columns on
the grid. The hold devices of Y continue the stripes of the hold-1 nfets and
of the reset stack, and the output inverter has a stripe of its own on each
side.

Each input runs on a li1 level of its own between the stripes, A at
y = 1.11 um, B at 1.45, C at 1.79 and D at 2.13 um. The gate contacts of the
set columns sit on the level of C, where both stripes of each column leave the
most room, and those of the reset columns 0.19 um or more above the hold-1
stripe. The reset column of B comes first, with its contact on the level of B,
so that B ends there and A passes under it to its own contact. Each node has
one diffusion contact, on the rail side of its stripe, and the nodes between
the series hold pfets and between the reset pfets have none.

set_m encloses the node Z between the set gates of A and B, and the hold-0
pfets lie on both sides of the reset stack and of Z. Z therefore runs on met1
from the set stripe to the hold-1 stripe just above the VGND rail, 0.06 um
below track 1, so that its vias leave the li1 of Z 0.17 um under the bar of
set_m. hold_p joins the pfets of A and of C to the hold pfet of Y on met1
along track 7. The LEF gives both wires as obstructions, Z from x = 0.805 um
and hold_p from 0.35 um, both to 5.475 um, so five tracks cross TH24COMP_1, as
for TH33_1 and TH34W2_1. Z leaves the reset stack on li1 for the gate of the
output inverter, and Y reaches its hold gates on li1. Every other wire is on
li1.

.. list-table::
   :header-rows: 1
   :widths: 12 32 12 44

   * - Stripe
     - Devices
     - Room (um)
     - Limit
   * - set
     - MNSETA, MNSETB, MNSETC, MNSETD
     - 1.035
     - the template's n side
   * - hold_n
     - MNHOLD, MNHOLDA to MNHOLDD
     - 0.73
     - 0.19 um from the gate contacts of the reset columns (licon.14)
   * - out_n
     - MNOUT
     - 0.96
     - 0.19 um from the output gate contact (licon.14)
   * - hold_p
     - MPHOLD, MPHOLDA to MPHOLDD
     - 0.845
     - 0.235 um from the gate contacts of the set columns and of Y (licon.9
       and psdm.5a)
   * - reset
     - MPRESETA, MPRESETB, MPRESETC, MPRESETD
     - 1.185
     - 0.235 um from the gate contact of the reset column of B (licon.9 and
       psdm.5a)
   * - out_p
     - MPOUT
     - 1.195
     - the template's p side

The cell has one floorplan. Every group at its room together, and every group
at the least width together, paints a layout that is clean in DRC and LVS, and
each stripe 0.005 um wider than its room fails Magic's DRC. In a copy of the
sources of commit b231cbd, the lone cell painted with out_n or hold_p
0.005 um wider broke the rule that the table gives for that stripe, and in a
copy of those of commit 4670263 so did hold_n and reset.

The pins below are those of lef/TH24COMP_1.lef, which Magic wrote of the
layout of commit 4670263. The grid points of each pin are those that the
procedures of cells/pin_grid.tcl find inside its li1, and each of them holds
the whole mcon square around it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Pin grid points
   * - A
     - li1
     - (0.72, 1.295), (0.72, 1.665), (0.72, 2.035) and (3.60, 1.295)
   * - B
     - li1
     - (1.20, 1.665) and (1.20, 2.035)
   * - C
     - li1
     - (4.08, 1.295) and (4.08, 1.665)
   * - D
     - li1
     - (1.68, 2.035), (4.56, 1.295), (4.56, 1.665) and (4.56, 2.035)
   * - Y
     - li1
     - (6.48, 0.555) to (6.48, 2.775), tracks 1 to 7

The nearest sky130_fd_sc_hd cell by function is sky130_fd_sc_hd__o22a_1,
X = (A1 + A2)(B1 + B2) without state. It takes 3.22 by 2.72 um, 8.758 um², by
the SIZE of the kit's LEF. The comparison is of area only.

Noise margins
~~~~~~~~~~~~~

The bench nm_TH24COMP_1 is benches/hold_margin.tcl, as for TH22_1. The figures
come from ``signoff sim signoff/hebal.toml nm_TH24COMP_1`` on the extracted
seed of commit 4670263, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - Least input margin
     - Least held-state margin
     - hold_mv
   * - tt, 0.5 V, 25 C
     - 203.208
     - 210.165
     - 203.208
   * - ss, 0.5 V, 25 C
     - 198.711
     - 200.643
     - 198.711
   * - ff, 0.5 V, 25 C
     - 211.750
     - 221.928
     - 211.750
   * - sf, 0.5 V, 25 C
     - 149.599
     - 205.155
     - 149.599
   * - fs, 0.5 V, 25 C
     - 109.131
     - 125.010
     - 109.131
   * - tt, 0.5 V, -40 C
     - 236.545
     - 238.830
     - 236.545
   * - tt, 0.5 V, 125 C
     - 157.070
     - 168.066
     - 157.070
   * - tt, 0.3 V, 25 C
     - 96.384
     - 103.649
     - 96.384

The least margin lies at fs. At the 0.5 V corners other than sf, the least
input margin is that of the reset sweep of D, and the least held-state margin
that of Y = 0 at A1 B1 C0 D0. At sf the least input margin is that of the set
sweep of A with B at 0 and C and D at 1, and the least held-state margin that
of Y = 1 at A0 B1 C0 D0. The cell meets the rows TH24COMP_1_hold_nm (50 mV),
TH24COMP_1_hold_nm_temp (50 mV) and the stretch row TH24COMP_1_hold_nm_0v30
(30 mV).

Settle time
~~~~~~~~~~~

The bench settle_TH24COMP_1 lets each input complete one set and one reset
after an input of the other pair, with 2 fF on Y. Each completing edge is
followed by 5 us without an input edge. The figures come from ``signoff sim
signoff/hebal.toml settle_TH24COMP_1`` on the extracted seed of commit
4670263, in ns. The input whose edge completed the slowest set or reset is in
brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest set
     - Slowest reset
   * - tt_025C_0v50
     - 214.88 (C)
     - 519.36 (A)
   * - ss_025C_0v50
     - 834.27 (C)
     - 1309 (A)
   * - ff_025C_0v50
     - 58.895 (C)
     - 204.54 (A)
   * - sf_025C_0v50
     - 373.18 (C)
     - 1621.2 (A)
   * - fs_025C_0v50
     - 1035.1 (C)
     - 465.25 (A)

The slowest is the reset by A at sf, 1621.2 ns, although B lies at the VPWR
end of the reset stack. At its tuned widths the cell resets by A in 2123.5 ns
at sf, the slowest settle time of the library, under the sizing loop's limit of
2250 ns, and ``step_ns`` of 4500 ns stays at least twice it. The bench
edp_TH24COMP_1 gave the seed 1191.039 fJ·ns at tt_025C_0v50 in ``signoff
sim`` at commit 4670263, and the goal on the row TH24COMP_1_edp bounds the
cell by it.

Stored values
~~~~~~~~~~~~~

The rows TH24COMP_1_walk_fs_125C and TH24COMP_1_walk_fs_0v45 bound the failed
steps of the bench walk_TH24COMP_1 (Measurements, section Stored values) at 0
in 20 mismatch samples at fs, at 0.5 V and 125 C and at 0.45 V and 25 C, on the
cell at its tuned widths, and no sample loses a state. At both, fs, 0.45 V and
125 C, the row TH24COMP_1_walk_fs_0v45_125C fails, with 10 of 20 samples that
lose a state or miss a set or reset (signoff/pending). Without mismatch the
cell keeps both stored values at fs down to the supplies below, from the supply
scan of Measurements at commit 5172ed8. At 20 mV less the walk finds a lost
state or a missed set or reset.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lowest supply (V)
   * - 25 C
     - 0.36
   * - 125 C
     - 0.44

Faults
~~~~~~

tests/faults/th24comp_group_swap.patch exchanges the pin labels of B and C in
the layout script, so that the layout's pin B drives the gates of C and its
pin C those of B, and the cell sets when (A + C)(B + D). Its [[fault]] entry
th24comp_group_swap repaints TH24COMP_1 and must fail LVS. The patch
tests/faults/th24comp_group_swap_schematic.patch makes the same exchange in
the layout script and the CDL, so that layout and schematic agree and only the
function is wrong, and its entry th24comp_group_swap_schematic must fail the
logic check of TH24COMP_1. In ``signoff run --only faults`` on a scratch tree
with the sources of commit b231cbd, lvs:TH24COMP_1 caught the first, finding
the devices wired differently, and logic:TH24COMP_1/tt_025C_0v50/liberty/Y
caught the second, where 20 of 138 steps differed.
