Sizing loop
===========

The sizing loop, loop/tune.tcl, moves the widths of a cell's device groups and
keeps a move only when the cell stays at or above the noise-margin floor of the
specification, settles within half of signoff's ``step_ns``, and its EDP
falls. It evaluates every trial through the benches that signoff runs, so the
loop's figure of a point and the figure of signoff's goal are one figure.

Groups and clamps
-----------------

A group is a set of devices that the CDL marks as sized together, on lines of
the form ``* group NAME: DEVICE ...`` before the subcircuit. Every device lies
in exactly one group, and the devices of a group share one type and one width.
The groups of the library cells are the stripes of their floorplans (Cell
template, section Floorplans). The loop takes the room of each group from the
floorplans of the cell's paint script, as the largest width of the group's
stripe in the widest floorplan that is at most one site wider than the
narrowest one that holds the seed. A trial that needs more room than the
seed's floorplan is then painted one site wider, and its area, read from its
LEF, is larger, so that area breaks a tie of EDP in favour of the narrower
point. A cell whose paint script has no floorplans takes the room that the
template leaves on each side.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Least width
     - 0.42 um, or 0.36 um for special_nfet_01v8, from the CDL reader
   * - Largest width
     - the room of the group's stripe in the floorplans up to one site wider
       than the seed's
   * - Grid
     - 0.005 um
   * - First step
     - 10 % of the group's width on the grid, and at least 0.01 um
   * - Step after a round without a kept move
     - half the step on the grid, and at least 0.01 um
   * - Evaluations
     - 60 unless ``--evaluations`` gives another count
   * - Order of the groups
     - shuffled by Tcl's rand after ``srand`` of the seed, 1 unless
       ``--seed`` gives another
   * - Floor
     - 50 mV, the floor of the binding hold-margin rows of the specification
   * - Settle limit
     - half of ``step_ns`` in signoff/hebal.toml, 2250 ns

A group of several fingers is a group of equal parallel devices in the CDL,
one a finger, so the trial CDL carries the finger count. The loop moves every
device of the group to one width, which moves the width of each finger, and
the paint script paints one finger for each device (tests fingers-paint-4 and
tune-fingers-1). Every seed group of the library is one finger a device.

Each library cell has one floorplan, so no trial of a library cell grows.
TH22_1's floorplan was drawn again for the loop so that both of its stacks
can grow from their seed widths without a wider cell (design review R19).
tests/tune.test covers the growth with the test cell GROW, whose floorplans
are three and four sites wide, and tests/rooms.test paints every logic cell
with all groups at their largest widths and at their least, for signoff's drc
and lvs checks.

Evaluation
----------

Each worker has a run folder under build/tune/CELL, a copy of the project's
sources. A trial writes its widths into the cell's CDL in that folder, paints
the cell and writes its LEF, extracts it with ``signoff extract``, and runs
``signoff sim signoff/hebal.toml edp_CELL --corner tt_025C_0v50`` with one
ngspice run at a time. The bench prints the delay, energy and EDP, and the LEF
gives the area. A trial that fails in any step has no figure, ranks below every
measured point, and keeps the last line of its failure as its reason.

The margin of a point is the worst value of the binding rows CELL_hold_nm and
CELL_hold_nm_temp as ``signoff sim signoff/hebal.toml nm_CELL`` prints them,
which covers the five 0.5 V corners and -40 and 125 C at the typical corner.
The same run of signoff sim runs the bench settle_CELL at every corner of the
specification, and the settle time of the point is the longest of the figures
that end in ``_ns`` in the logs of its corners. signoff's logic check gives
each input vector ``step_ns``, which the library keeps at least twice the
slowest settle time, so a point may be kept only when its margin is at or
above the floor and its settle time at most half of ``step_ns``. A run without
``step_ns``, or a corner without a settle time, fails.

The loop measures the margin and the settle time of the seed and of the
PBF-driven point. In a round it measures them for the proposals in order of
EDP, and only for those whose EDP beats the best point, because only the
first of them that may be kept is kept. The other proposals of the round have
neither in the report.

Rounds
------

1. The seed and the PBF-driven point are evaluated. The best of them that may
   be kept is the best point.
2. Every group proposes a step up and a step down from the best point, each
   clamped. A proposal that the clamp leaves unchanged, or that an earlier
   evaluation already holds, is left out.
3. The proposals are evaluated in parallel, at most one a worker.
4. The proposal of lowest EDP that may be kept becomes the best point if it
   beats it. Area breaks a tie of EDP.
5. After a round without a kept move every step halves. The loop stops at its
   count of evaluations, or after a round without a kept move at the least
   step.

The loop returns the best point that may be kept, which is the seed unless a
kept move beat it, so it never returns a point worse than its seed. A seed
below the floor, one that settles later than the limit, or one without a
figure, is a miss. The loop still runs from it, and keeps only a move that
may be kept.

PBF-driven point
----------------

The PBF-driven point balances the currents of each complementary pair of
groups by the PBF of the base pair at 0.5 V, tt and 25 C, W = 1 um and
L = 0.15 um, which the loop reads from reports/study/pbf_width.csv. The pairs
are n with p, set with reset, hold_n with hold_p and out_n with out_p. The p
group is made 1/PBF times as wide as the n group. Where the room of the p
group stops it, the p group takes its room and the n group is narrowed to PBF
times that room. Both are then clamped.

Reports
-------

``make tune CELL=NAME`` writes reports/tune/NAME.csv, one row an evaluation,
with the command that wrote it on its first line and the best evaluation on
its last. It prints each row as the evaluation ends, and a line that starts
with ``miss:`` when the seed is below the floor or the loop found no better
point. ``make accept CELL=NAME`` writes the widths of the best evaluation into
the CDL and keeps the widths that it replaced on a comment line.
``tclsh loop/tune.tcl --summary CELL ...`` writes reports/tune/summary.csv
with the seed, the PBF-driven and the tuned row of each cell's report.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - index, round
     - the evaluation's number, and its round, 0 for the seed and the
       PBF-driven point
   * - kind
     - seed, pbf, or the moved group and its direction
   * - one column a group
     - the group's width in um
   * - delay_ns, energy_fj, edp_fj_ns
     - the figures of the edp bench at tt_025C_0v50
   * - area_um2
     - the area of the cell's LEF
   * - margin_mv
     - the worst margin of the binding rows, empty where it was not measured
   * - settle_ns
     - the longest settle time of the settle bench, empty where it was not
       measured
   * - status, reason
     - measured or failed, and the reason of a failure

Results
-------

Each cell was tuned from its seed with ``make tune`` at 60 evaluations and
seed 1, and ``make accept`` wrote the best point into its CDL.
reports/tune/CELL.csv holds each run, with the command on its first line, and
reports/tune/summary.csv the rows below. The runs of the four central cells
shared the machine's 8 cores, INV_1 with 1 worker, TH22_1 and TH23_1 with 2 and
TH34W2_1 with 4, and their reports do not give the wall time. The runs of
TH12_1 and TH13_1 started from the seeds of commit a91b84b, and those of INV_2
and BUF_2, with the eight loads of a cell of drive 2, from the seeds of commit
94c1d20. Each ran with 2 workers, two or three runs at a time on the same 8
cores, and each report's second line gives its wall time: 681 s for TH12_1,
1187 s for TH13_1, 389 s for INV_2 and 476 s for BUF_2. TH22_2, with eight
loads, started from the seed of commit 71e2b93 and TH33_1 from that of commit
416be0c, each with 3 workers beside other runs, in 726 s and 1226 s, and
TH24COMP_1 from the seed of commit b231cbd with 4 workers in 3098 s.

.. list-table::
   :header-rows: 1
   :widths: 12 12 11 11 11 10 10 11 12

   * - Cell
     - Point
     - Delay (ns)
     - Energy (fJ)
     - EDP (fJ·ns)
     - EDP change
     - Margin (mV)
     - Settle (ns)
     - Evaluations
   * - INV_1
     - seed
     - 67.7257
     - 1.34046
     - 90.7834
     -
     - 55.672
     - 244.513
     - 35
   * -
     - PBF-driven
     - 73.4398
     - 1.30675
     - 95.9671
     - +5.71 %
     - 33.654
     - 661.855
     -
   * -
     - tuned
     - 67.8843
     - 1.28152
     - 86.995
     - -4.17 %
     - 50.447
     - 301.094
     -
   * - TH22_1
     - seed
     - 219.599
     - 2.53177
     - 555.975
     -
     - 74.655
     - 639.318
     - 60
   * -
     - PBF-driven
     - 263.244
     - 2.50761
     - 660.115
     - +18.73 %
     - 78.779
     - 1759.8
     -
   * -
     - tuned
     - 219.491
     - 2.4136
     - 529.764
     - -4.71 %
     - 69.878
     - 756.234
     -
   * - TH23_1
     - seed
     - 303.118
     - 2.69974
     - 818.34
     -
     - 75.494
     - 996.47
     - 60
   * -
     - PBF-driven
     - 339.394
     - 2.73845
     - 929.415
     - +13.57 %
     - 77.273
     - 2435.75
     -
   * -
     - tuned
     - 301.295
     - 2.5594
     - 771.134
     - -5.77 %
     - 69.035
     - 1278.62
     -
   * - TH34W2_1
     - seed
     - 437.983
     - 3.01002
     - 1318.34
     -
     - 75.556
     - 1573.91
     - 60
   * -
     - PBF-driven
     - 511.06
     - 2.88667
     - 1475.26
     - +11.90 %
     - 78.015
     - 4133.07
     -
   * -
     - tuned
     - 443.083
     - 2.84907
     - 1262.37
     - -4.25 %
     - 73.679
     - 1682.47
     -
   * - TH12_1
     - seed
     - 182.806
     - 1.78283
     - 325.912
     -
     - 82.1
     - 1352.08
     - 60
   * -
     - PBF-driven
     - 170.758
     - 1.938
     - 330.929
     - +1.54 %
     - 95.182
     - 733.637
     -
   * -
     - tuned
     - 161.335
     - 1.74154
     - 280.971
     - -13.79 %
     - 86.027
     - 607.233
     -
   * - TH13_1
     - seed
     - 242.963
     - 1.83004
     - 444.633
     -
     - 82.167
     - 2076.57
     - 60
   * -
     - PBF-driven
     - 220.444
     - 2.01975
     - 445.241
     - +0.14 %
     - 95.28
     - 851.197
     -
   * -
     - tuned
     - 208.19
     - 1.80719
     - 376.238
     - -15.38 %
     - 86.113
     - 956.945
     -
   * - INV_2
     - seed
     - 83.1725
     - 2.40428
     - 199.97
     -
     - 55.667
     - 145.446
     - 37
   * -
     - PBF-driven
     - 87.4079
     - 2.34224
     - 204.73
     - +2.38 %
     - 33.695
     - 390.825
     -
   * -
     - tuned
     - 81.5039
     - 2.27637
     - 185.533
     - -7.22 %
     - 50.765
     - 215.303
     -
   * - BUF_2
     - seed
     - 139.226
     - 2.81521
     - 391.95
     -
     - 84.424
     - 583.839
     - 60
   * -
     - PBF-driven
     - 141.497
     - 2.79829
     - 395.948
     - +1.02 %
     - 91.753
     - 566.569
     -
   * -
     - tuned
     - 132.026
     - 2.63655
     - 348.093
     - -11.19 %
     - 98.95
     - 334.572
     -
   * - TH22_2
     - seed
     - 243.763
     - 3.43494
     - 837.311
     -
     - 69.879
     - 897.497
     - 60
   * -
     - PBF-driven
     - 297.608
     - 3.52182
     - 1048.12
     - +25.18 %
     - 78.747
     - 1890.39
     -
   * -
     - tuned
     - 243.288
     - 3.30547
     - 804.182
     - -3.96 %
     - 71.565
     - 825.959
     -
   * - TH33_1
     - seed
     - 312.638
     - 2.60293
     - 813.775
     -
     - 75.418
     - 999.728
     - 60
   * -
     - PBF-driven
     - 383.007
     - 2.58245
     - 989.096
     - +21.54 %
     - 79.162
     - 3234.37
     -
   * -
     - tuned
     - 309.003
     - 2.47805
     - 765.723
     - -5.90 %
     - 68.926
     - 1321.3
     -
   * - TH24COMP_1
     - seed
     - 380.627
     - 2.7752
     - 1056.32
     -
     - 75.534
     - 1422.66
     - 60
   * -
     - PBF-driven
     - 435.065
     - 2.83444
     - 1233.17
     - +16.74 %
     - 80.264
     - 2533.17
     -
   * -
     - tuned
     - 375.282
     - 2.59309
     - 973.141
     - -7.87 %
     - 69.251
     - 1852.93
     -

The area of every tuned point is that of its seed. Only TH22_2 has a second
floorplan, and its PBF-driven point, 10 sites wide, was its only point there.
INV_1 stopped at 35 evaluations and INV_2 at 37, each after a round without a
kept move at the least step. Every PBF-driven point has a higher EDP than its
seed, through a longer delay in every cell but TH12_1 and TH13_1, whose
PBF-driven points are faster and draw more energy. With a PBF of 0.34 the p
groups would need about three times the width of their n groups, so the room
of the p stripes stops them and the n groups are narrowed to the least width.
The PBF-driven points of INV_1 and INV_2 lie below the floor, and those of
TH23_1, TH34W2_1 and TH33_1 settle later than the limit, so none of them may
be kept. Those of TH12_1, TH13_1, INV_2 and BUF_2 lie within 2.4 % of their
seeds' EDP.

The four combinational cells of Release 3 gained 7 to 15 % of EDP, more than
the central cells, because their seeds are the kit's widths and were not
chosen for this bench. The loop widened the series pull-ups of TH12_1 and TH13_1 from 0.42 to
0.62 um, which also brought the slowest settle time of TH13_1 at sf from
2076.57 to 956.945 ns, and it narrowed their output inverters. INV_2 and
BUF_2 drive eight seed_inv loads, twice those of the other cells, and the loop
still narrowed their pfets, INV_2's to two fingers of 0.625 um and BUF_2's
output stage to two fingers of 0.455 and 0.6 um, and widened BUF_2's input
stage. A run with four loads, before the load followed the drive, had
narrowed them further, to pfets of 0.575 um and an output stage of 0.42 and
0.495 um. BUF_2's run ended at its 59th evaluation, one before the limit, so
more evaluations may gain more.

TH22_2 gained 3.96 %, as it started from TH22_1's tuned networks. The loop
narrowed its output fingers to 0.42 and 0.56 um, which still give it 1.3 and
1.6 times the output widths of TH22_1, and widened its set stack to 0.89 um.
TH33_1 gained 5.90 % by narrowing its reset stack from 1.19 to 0.71 um and its
output pfet to 0.8 um, which took its slowest settle time from 999.728 to
1321.3 ns. TH24COMP_1 gained 7.87 % by narrowing its four-high reset stack
from 1.195 to 0.715 um and its output pfet to 0.7 um, which took its slowest
settle time from 1422.66 to 1852.93 ns, now the slowest of the library.

In every round the TH22_1 run evaluated a step up of its set stack, to
0.97 um, and in the first three a step up of its reset stack, to 1.185 um,
the largest widths of its present floorplan, and each had a higher EDP than
the best point (evaluations 3 and 5 of the first round at 557.974 and
557.846 fJ·ns against the seed's 555.975). On the first floorplan an earlier
run had found 517.06 fJ·ns from a seed of 545.07, so the present floorplan
costs TH22_1 about 2.0 % of EDP at its seed and 2.5 % tuned, through slightly
larger parasitics of Z, B and Y.

The slowest settle time of each tuned central cell is a reset at sf, where the
pfets are slow, and the narrower pull-ups of these cells settle more slowly
than their seeds. TH12_1, TH13_1 and BUF_2 settle sooner than their seeds
through their wider pull-ups or input stage. The slowest of the library is
that of TH24COMP_1, 1852.93 ns, the reset at sf through its four-high pull-up,
within the limit of 2250 ns, half of ``step_ns``. Before the settle bench of
TH34W2_1 was retimed (Cells, section TH34W2_1), an input edge 1.5 us after
the reset switched off the reset stack of the tuned cell before its output
had settled, and the bench reported 2005.3 ns, for which ``step_ns`` went from
4000 to 4500 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Tuned widths in um (seed in brackets)
   * - INV_1
     - n 0.615 (0.65), p 0.735 (1.0)
   * - TH22_1
     - set 0.81 (0.9), reset 0.75 (1.08), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)
   * - TH23_1
     - set 0.605 (0.675), reset 0.705 (1.185), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)
   * - TH34W2_1
     - set 0.68 (0.85), reset 0.95 (1.19), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)
   * - TH12_1
     - pull_up 0.62 (0.42), pull_down 0.42, out_n 0.455 (0.65),
       out_p 0.7 (1.0)
   * - TH13_1
     - pull_up 0.62 (0.42), pull_down 0.42, out_n 0.455 (0.65),
       out_p 0.7 (1.0)
   * - INV_2
     - n 2 × 0.63 (2 × 0.65), p 2 × 0.625 (2 × 1.0)
   * - BUF_2
     - in_n 0.5 (0.42), in_p 0.705 (0.64), out_n 2 × 0.455 (2 × 0.65),
       out_p 2 × 0.6 (2 × 1.0)
   * - TH22_2
     - set 0.89 (0.81), reset 0.75, hold_n 0.42, hold_p 0.42,
       out_n 2 × 0.42 (2 × 0.65), out_p 2 × 0.56 (2 × 0.7)
   * - TH33_1
     - set 0.8, reset 0.71 (1.19), hold_n 0.42, hold_p 0.42, out_n 0.65,
       out_p 0.8 (1.0)
   * - TH24COMP_1
     - set 0.65, reset 0.715 (1.195), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)

Widths set after tuning
-----------------------

The loop's margin floor reads fs only at 0.5 V and 25 C, so the runs above
left some groups too narrow for fs at 0.45 V and 125 C, where a mismatch
sample then lost a stored value, missed a set or left Y off its rail
(Measurements, section Walks). Each cell of the table below has the widths of
its best point with the groups of the table set wider. ``make accept`` from
these reports would narrow those groups again, and so would a new ``make
tune``.

The seed of each state-holding cell, the widths of the CDL's comment line, has
the hold nfets of the table. That of TH34W2_1 also has its set nfets of 1.0 um,
because the cell's EDP lies above that of a seed with the old 0.85 um, and
that of TH33_1 has the two set stacks of the cell. TH12_1 and TH13_1 keep
their seeds. The goals bound each cell by its seed.

The table gives each group as built, with its width at the best point in
brackets, in um. The EDPs come from ``signoff sim`` at tt_025C_0v50 on the
cells and seeds of commit 6a7cd86. The margin is the worst of the binding rows
CELL_hold_nm and CELL_hold_nm_temp in the ``signoff run`` of that commit, and
the settle time is the slowest of the cell's settle bench over the five 0.5 V
corners, always the last edge at sf.

.. list-table::
   :header-rows: 1
   :widths: 12 28 12 12 10 12 14

   * - Cell
     - Groups set wider (um)
     - Seed EDP (fJ·ns)
     - EDP (fJ·ns)
     - EDP change
     - Margin (mV)
     - Settle (ns)
   * - TH22_1
     - hold_n 1.0 (0.42)
     - 699.633
     - 677.26
     - -3.20 %
     - 118.14
     - 950.78
   * - TH23_1
     - hold_n 0.97 (0.42), set 0.85 (0.605)
     - 1012.403
     - 1006.00
     - -0.63 %
     - 116.79
     - 1667.9
   * - TH34W2_1
     - hold_n 1.0 (0.42), set 1.0 (0.68)
     - 1632.805
     - 1609.65
     - -1.42 %
     - 117.96
     - 2214.9
   * - TH12_1
     - pull_down 0.6 (0.42), out_n 0.96 (0.455)
     - 325.913
     - 307.44
     - -5.67 %
     - 104.21
     - 709.01
   * - TH13_1
     - pull_down 0.6 (0.42), out_n 0.96 (0.455)
     - 444.634
     - 420.75
     - -5.37 %
     - 104.31
     - 1120.2
   * - TH22_2
     - hold_n 1.0 (0.42), out_n 2 × 0.65 (2 × 0.42)
     - 1013.549
     - 1003.07
     - -1.03 %
     - 115.17
     - 1068.1
   * - TH33_1
     - hold_n 1.05 (0.42), set two stacks of 0.8 (one of 0.8)
     - 1274.846
     - 1246.34
     - -2.24 %
     - 119.92
     - 2023.0
   * - TH24COMP_1
     - hold_n 1.05 (0.42), set 0.8 (0.65), reset 0.95 (0.715)
     - 1471.077
     - 1453.18
     - -1.22 %
     - 117.71
     - 2185.8

The settle time of TH34W2_1, 2214.9 ns, is the slowest of the library and
lies within the limit of 2250 ns.
