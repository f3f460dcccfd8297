Sizing loop
===========

The sizing loop, loop/tune.tcl, moves the widths of a cell's device groups and
keeps a move only when the cell stays at or above the noise-margin floor of the
specification and its EDP falls. It evaluates every trial through the benches
that signoff runs, so the loop's figure of a point and the figure of signoff's
goal are one figure.

Groups and clamps
-----------------

A group is a set of devices that the CDL marks as sized together, on lines of
the form ``* group NAME: DEVICE ...`` before the subcircuit. Every device lies
in exactly one group, and the devices of a group share one type and one width.
The groups of the threshold gates are the stripes of their floorplans, and the
loop takes the room of each group from the stripe table of the cell's paint
script. INV_1 has no stripe table, and its groups take the room that the
template leaves on their side.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Least width
     - 0.42 um, or 0.36 um for special_nfet_01v8, from the CDL reader
   * - Largest width
     - the room of the group's stripe in the seed's floorplan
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

Every seed device fits its stripe as one finger, so the loop keeps the finger
count of one by clamping each group to the room of its stripe. The paint
scripts give no floorplan one site wider than the seed's, so the loop moves
widths only within the seed's floorplan.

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
The loop measures the margin of the seed and of the PBF-driven point. In a
round it measures the margin of the proposals in order of EDP, and only of
those whose EDP beats the best point, because only the first of them at or
above the floor is kept. The other proposals of the round have no margin in
the report.

Rounds
------

1. The seed and the PBF-driven point are evaluated. The best of them at or
   above the floor is the best point.
2. Every group proposes a step up and a step down from the best point, each
   clamped. A proposal that the clamp leaves unchanged, or that an earlier
   evaluation already holds, is left out.
3. The proposals are evaluated in parallel, at most one a worker.
4. The proposal of lowest EDP at or above the floor becomes the best point if
   it beats it. Area breaks a tie of EDP.
5. After a round without a kept move every step halves. The loop stops at its
   count of evaluations, or after a round without a kept move at the least
   step.

The loop returns the best point at or above the floor, which is the seed
unless a kept move beat it, so it never returns a point worse than its seed. A
seed below the floor, or one without a figure, is a miss. The loop still runs
from it, and keeps only a move that lands at or above the floor.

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
   * - status, reason
     - measured or failed, and the reason of a failure

Results
-------

Each cell was tuned with ``make tune`` at 60 evaluations and seed 1, and
``make accept`` wrote the best point into its CDL. reports/tune/CELL.csv holds
each run, and reports/tune/summary.csv the rows below. The four runs shared
the machine's 8 cores, each with the workers of its report's first line, so
their wall times are upper bounds.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Cell
     - Point
     - Delay (ns)
     - Energy (fJ)
     - EDP (fJ·ns)
     - EDP change
     - Margin (mV)
     - Evaluations, wall time
   * - INV_1
     - seed
     - 67.726
     - 1.3405
     - 90.783
     -
     - 55.672
     - 36, 445 s
   * -
     - PBF-driven
     - 73.44
     - 1.3067
     - 95.967
     - +5.71 %
     - 33.654
     -
   * -
     - tuned
     - 67.884
     - 1.2815
     - 86.995
     - -4.17 %
     - 50.447
     -
   * - TH22_1
     - seed
     - 217.29
     - 2.5085
     - 545.07
     -
     - 74.655
     - 60, 1346 s
   * -
     - PBF-driven
     - 260.38
     - 2.4712
     - 643.43
     - +18.05 %
     - 78.069
     -
   * -
     - tuned
     - 217.69
     - 2.3752
     - 517.06
     - -5.14 %
     - 70.196
     -
   * - TH23_1
     - seed
     - 303.12
     - 2.6997
     - 818.34
     -
     - 75.494
     - 60, 2270 s
   * -
     - PBF-driven
     - 339.39
     - 2.7385
     - 929.42
     - +13.57 %
     - 77.273
     -
   * -
     - tuned
     - 301.3
     - 2.5594
     - 771.13
     - -5.77 %
     - 69.035
     -
   * - TH34W2_1
     - seed
     - 437.983
     - 3.01002
     - 1318.34
     -
     - 75.556
     - 60, 3430 s
   * -
     - PBF-driven
     - 511.06
     - 2.88667
     - 1475.26
     - +11.90 %
     - 78.015
     -
   * -
     - tuned
     - 443.083
     - 2.84907
     - 1262.37
     - -4.25 %
     - 73.679
     -

The area of every point is that of its seed, because the loop stays within the
seed's floorplan. INV_1 stopped at 36 evaluations, after a round without a kept
move at the least step. Its PBF-driven point lies below the floor, and every
PBF-driven point has a higher EDP than its seed through a longer delay. With
a PBF of 0.34 the p groups would need about three times the width of their n
groups, so the room of the p stripes stops them and the n groups are
narrowed to the least width.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Tuned widths in um (seed in brackets)
   * - INV_1
     - n 0.615 (0.65), p 0.735 (1.0)
   * - TH22_1
     - set 0.81 (0.9), reset 0.75 (1.08), hold_n 0.42, hold_p 0.42,
       out_n 0.585 (0.65), out_p 0.7 (1.0)
   * - TH23_1
     - set 0.605 (0.675), reset 0.705 (1.185), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)
   * - TH34W2_1
     - set 0.68 (0.85), reset 0.95 (1.19), hold_n 0.42, hold_p 0.42,
       out_n 0.65, out_p 0.7 (1.0)

The loop ranks by EDP at tt and bounds the margin, and no figure bounds the
settle time at the other corners. The narrower pull-ups of the tuned cells
settle more slowly at sf, where the pfet is slow. The slowest settle times
into 2 fF, from ``signoff sim signoff/hebal.toml settle_TH22_1 settle_TH23_1
settle_TH34W2_1`` on the tuned layouts, are the resets at sf: 741.79 ns for
TH22_1 (633.47 ns at its seed), 1278.6 ns for TH23_1 (996.47 ns) and 2005.3 ns
for TH34W2_1 (1576 ns). ``step_ns`` in signoff/hebal.toml went from 4000 to
4500 ns to stay at least twice the slowest, and a bound on the settle time in
the loop is ``plan:loop:settle``.
