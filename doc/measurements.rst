Measurements
============

The sizing loop, the spec benches and the datasheets share one definition of
each figure.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Supply, process, temperature
     - 0.5 V, TT, 25 C for delay, energy and EDP
   * - Input waveform
     - a straight ramp with a 20-80 % time of 2 ns
   * - Input driver
     - one ``seed_inv``, an inverter of kit devices at the seed sizing of
       INV_1, fed by the ramp and never resized
   * - Load
     - the inputs of four ``seed_inv`` for each unit of the cell's drive,
       which its cell.tcl gives as ``drive`` (1 when it gives none), so
       eight for INV_2 and BUF_2
   * - Delay threshold
     - 50 % of VDD on the ramp and on Y
   * - Settling band
     - within 0.1 % of VDD of the final rail

The driver, the cell and the load each have a supply source of their own, so
that the charge of each is measured apart. The seed sizing of INV_1 is that of
sky130_fd_sc_hd__inv_1, and it is the same for the driver and the load whatever
the widths of the cell under test. The bench defines ``seed_inv`` itself and
never instances the library's INV_1, because signoff puts the library's
extracted cell in place of every cell that a deck names (design review R12).

Delay
-----

The delay of an arc is the time from the 50 % point of the ramp to the 50 %
point of Y, so it includes the delay of the driver. Each arc is measured at
every side state in which the input switches Y, for a rising and a falling Y.
The delay of the cell is the mean of the slowest rising and the slowest
falling delay over all arcs and side states.

Energy
------

The energy of one output transition is the charge drawn from the cell's VPWR
and the driver's VPWR, times VDD. Its window opens at the start of the ramp and
closes when Y and the driver's output have both settled. Charge that flows back
into a supply counts negative. The load and the leakage in the window are
included, and the load's own supply is not. The charge is the integral of the
supply current over the time points of the transient by the trapezoidal rule.
The energy of the cell is the mean of the rising and the falling transition of
its delay measurement.

EDP
---

EDP is the energy times the delay, in fJ·ns. The loop ranks points by it, and
a goal of signoff bounds each cell by the EDP of its seed, as the bench
``edp_CELL`` measures it.

Why the input is driven
~~~~~~~~~~~~~~~~~~~~~~~

A cell whose input is an ideal ramp has its input capacitance charged for free.
Widening such a cell then lowers its delay into the fixed load and costs only
its own charge, so the EDP falls with every step up to the loop's width clamps,
although in a block each wider cell loads the cell that drives it. The fixed
seed driver charges the input capacitance from a supply that is measured, and
its delay grows with that capacitance. Seed and trial are measured with the
same driver. The case and its simulation are S2 of Design review, in the
section Cases from the second review.

Benches
~~~~~~~

The deck benches/edp_CELL.sp is written by ``tclsh benches/edp.tcl CELL
TARGET`` from cells/CELL/cell.tcl, and its second line says so. ``make views``
writes the decks again under build/benches, and signoff's rebuilt check
compares them with the committed ones.

The deck holds one bench for each input of the cell, each with its own driver,
cell, load and supplies. One bench could serve every input only through a
``.if``, which makes ngspice 45 lose parameters of the kit's models. Each arc,
output edge and side state that char/arcs.tcl gives has a transient of its own,
and alterparam sets it up: the input under test, the direction of the ramp,
the levels of the side inputs and, for a state-holding cell, the stored value
of Y before the edge, which ``.ic`` holds while the operating point is found.
The benches of the other inputs rest with every input low. Each transient
prints its delay and energy under the name of its edge, input and side state,
such as ``rise_a_b1_ns`` and ``rise_a_b1_fj``, and the deck then prints
``delay_ns``, ``energy_fj`` and ``edp_fj_ns``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Start of the ramp
     - 20 ns into each transient
   * - Transient
     - 1000 ns, with steps of at most 0.2 ns
   * - Transients
     - INV_1 2, TH22_1 4, TH23_1 9, TH34W2_1 16, TH12_1 4, TH13_1 6,
       INV_2 2, BUF_2 2

A failed measure, a Y or driver output that ends a transient outside the
settling band, and any ngspice error fail the run. The generator writes no deck
that instances a library cell other than the cell under test, or whose measure
windows break the rule of section Measure windows. Since every transient
simulates the bench of every input, one run at one corner took 3 s for INV_1
and 102 s for TH34W2_1.

The goals of signoff read the figures of spec rows, so each logic cell other
than the tie cells has a stretch row ``CELL_edp`` in signoff/hebal.toml at
tt_025C_0v50, which carries ``edp_fj_ns`` and gates nothing, and a goal bounds
``spec.CELL_edp`` by the figure of the seed. A cell worse than its seed fails
the goals check. Test edp-study-inv runs the INV_1 bench on the schematic
INV_1 with signoff sim, and its delay and energy lie within 0.1 % of the
study's seed_driver row at k = 1, which measures the same circuit with both
edges in one transient.

Hold noise margin
-----------------

The hold noise margin of a cell is the smallest of its input margins and its
held-state margins, over inputs, vectors and stored values. The bench
``nm_CELL`` prints it as ``hold_mv``, and the spec rows of the specification
bound it by their floor at each of their corners.

Input margins
~~~~~~~~~~~~~

Input margins come from static transfer curves. For a combinational cell each
input is swept with the side inputs at a vector that lets it decide Y. VIL, VIH,
VOL and VOH are read at the two points where the magnitude of the gain is 1,
and NML = VIL - VOL and NMH = VOH - VIH.

A state-holding cell latches within one sweep step, so its curve has one
unity-gain point before the jump and none after it. Its input margins are read
from set and reset sweeps, each up to its jump.

Combinational cells
~~~~~~~~~~~~~~~~~~~

The bench ``nm_CELL`` of a combinational cell is the deck benches/nm_CELL.sp.
It sweeps the input in DC from 0 to VDD in steps of VDD/1000 with Y unloaded,
and takes the gain of Y against the input with ngspice's ``deriv``. VIL, VOL,
VIH and VOH are read at the first and the last sample along the sweep where
the gain passes unity, each interpolated between that sample and its
neighbour on the shallow side. The unity gain is -1 for INV_1 and INV_2 and +1
for the non-inverting BUF_2, TH12_1 and TH13_1. NML = VIL - VOL and
NMH = VOH - VIH in both cases, and ``hold_mv`` is the lesser of the two.

A cell of more than one input has one copy for each input, TH12_1 two and
TH13_1 three, and one source sweeps the input of every copy in one sweep. The
other inputs of each copy lie on VGND, and each copy's Y is unloaded. All
inputs low is the one side vector at which an input of an OR decides Y, so
each curve is that of one input with the others low. ``hold_mv`` is the least
NML and NMH over the inputs, and the deck prints the four voltages and both
margins of each input, as ``nml_a_mv`` and ``nmh_a_mv``.

A curve that starts or ends steeper than unity gain lacks one of its two
points. The deck then prints a note that names the input and the peak gain,
and ``hold_mv`` of 0 mV. nm_TH13_1 prints ``hold_mv`` only when it has read
all three curves whole, so that a failed run or a missing output prints none.

State-holding cells
~~~~~~~~~~~~~~~~~~~

The bench ``nm_CELL`` of a state-holding cell is the command
``tclsh benches/hold_margin.tcl CELL``. It takes everything that follows from
the cell description, which gives the inputs, the one output, the supplies, the
internal node and the statetable. A row of the statetable gives 0, 1 or - for
each input and a next value of 1, 0 or hold. The cell must reset with every
input at 0 and set with every input at 1. The internal node is the input of the
output inverter, so Y = 1 is stored with the node low.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Sweep
     - Taken for input i at every side vector s where
     - TH22_1 has
   * - set
     - i at 0 holds and i at 1 sets
     - A rising with B at 1, B rising with A at 1
   * - reset
     - i at 1 holds and i at 0 resets
     - A falling with B at 0, B falling with A at 0

A hold vector is a vector whose next value is hold. The hold vectors of TH22_1
are A0 B1 and A1 B0.

Input sweeps
~~~~~~~~~~~~

The input sweeps are static transfer curves along which the state is tracked.
They are taken in one quasi-static transient, not in a DC sweep. With
``ngbehavior=hsa``, which the kit needs, a DC sweep of ngspice 45 starts some
points afresh and lands on the metastable point of the loop. On the tuned
TH22_1 schematic at tt and 25 C, a DC sweep of B in steps of 0.5 mV with A at 0
takes Y from 6.5 uV to 0.473 V at B = 0.3045 V, and Y ends at 0.287 V with Z at
0.288 V. A transient with the ramp and rest of the bench holds Y at 6.5 uV. The
command ``tclsh study/hold_margin_ramps.tcl`` wrote these figures to
reports/study/hold_margin_dc.csv in its run at commit 37ad5e7. Test
hold_margin-kit-3 checks the behaviour.

Each input is a piecewise-linear source, and the inputs move one at a time.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Ramp, one full swing of one input
     - 2 s
   * - Rest after each ramp
     - 1 s
   * - Maximum time step
     - the ramp time / 1000
   * - Band around a rail
     - 10 % of VDD

The transient starts with every input at 0 and rests once. A set sweep starts
from the all-0 state, raises the side inputs that are 1 in s one at a time, and
then raises i. A reset sweep starts from the all-1 state, lowers the side inputs
that are 0 in s one at a time, and then lowers i. The moves back to the all-0 or
all-1 state between sweeps are ramps too. The steps of a sweep before its ramp
are its entry, which reaches a hold vector with Y at 0 (set) or 1 (reset). Each
hold vector and stored value that no entry reaches gets an entry of its own, in
the same way, after the sweeps. TH34W2_1 is such a cell, whose reset sweeps
reach no stored 1 at A0 B1 C1 D0.

The ramps are long because near the jump the node follows the input only
slowly at low temperature. The command ``tclsh study/hold_margin_ramps.tcl``
also runs the bench on the extracted TH22_1 of ``make views`` at tt and -40 C
at three ramp times, each with a rest of half its ramp, and writes
reports/study/hold_margin_ramps.csv. In its run at commit 37ad5e7, on the tuned
cell, ramps of 200 us read the input margins 105 to 164 mV higher than ramps of
2 s, and ramps of 20 s read them 0.049 to 0.090 mV lower. Test
hold_margin-kit-2 checks the last on the schematic. The
run time does not depend on the ramp time, since the number of steps does not.

The samples of a ramp are thinned to points at least VDD/2000 apart in the
input, because the short steps that follow each corner of a source give a gain
that is mostly the solver's noise. Each gain sample of Y against the input is
taken between two neighbouring points, at their midpoint. The point of unity
gain is the first point along the sweep where the gain reaches 1, interpolated
between the two gain samples that straddle 1. A reset sweep is read on the
curve mirrored about VDD/2, so that its gain is positive too.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Sweep
     - Point of unity gain gives
     - Margin
   * - set
     - VIL and VOL
     - NML = VIL - VOL
   * - reset
     - VIH and VOH
     - NMH = VOH - VIH

A sweep reports 0 mV with a note in each of the following cases.

- Y leaves the band around its rail during the entry, and the state is lost.
- Y is not within the band of its new rail at the end of the rest after the
  ramp, and the cell did not set or reset.
- The curve starts at a gain of 1 or more.
- The gain stays under 1 until Y is within the band of its new rail, or until
  the ramp ends.

Held-state margins
~~~~~~~~~~~~~~~~~~

The input sweeps never exercise the storage loop. The static noise margin of
the loop is measured in DC at the labelled internal node, with a voltage source
from the node to ground and the current that it delivers into the node (the
N-curve). No wire of the layout is cut for the measurement. The source names
the node through the instance, as ``xdut.z`` for node Z, in lower case.

For each hold vector, with the inputs at that vector, the source is swept from
-VDD/20 to VDD + VDD/20 in steps of VDD/1000. The zero crossings of the current
are interpolated between samples and sorted by voltage. A sample at exactly
zero between samples of opposite signs is one crossing. A crossing where the
current rises through zero is stable, and one where it falls is metastable.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Crossings
     - Result
   * - stable V0, metastable Vm, stable V1
     - the margin of Y = 1 is Vm - V0, and the margin of Y = 0 is V1 - Vm
   * - one, stable
     - both stored values report 0 mV with a note
   * - none, with zero current at every sample
     - the node has no path that holds it, and both stored values report
       0 mV with a note
   * - any other
     - undecided, and the run fails

A stored value whose entry lost its state in the transient reports 0 mV with a
note, whatever its N-curve. A cell with its feedback cut therefore reports
0 mV, although its input margins alone would pass as those of an AND gate.

Figures
~~~~~~~

The bench prints each figure once, in mV with three decimals, and each note on
a line of its own that starts with ``note:`` and holds no equals sign.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - ``set_a_b1_mv``
     - NML of the set sweep of A with B at 1, one figure for each sweep,
       named by its kind, its input and its side vector
   * - ``reset_a_b0_mv``
     - NMH of the reset sweep of A with B at 0
   * - ``held_a1b0_y1_mv``
     - the held-state margin of Y = 1 at A1 B0, one figure for each hold
       vector and stored value
   * - ``input_mv``
     - the least input margin
   * - ``held_mv``
     - the least held-state margin
   * - ``hold_mv``
     - the least of all, read by the spec rows

Failures
--------

A curve that has no unity-gain point where one is required reports 0 mV, with a
note that names the input, the vector and the corner. The loop can then rank
the point, and a fault can fail its row. An ngspice error, a failed measure, an
output that has not settled before the next edge or an output line that does not
parse is not a number, and it fails the run.

The bench of a state-holding cell also fails, with a message on stderr, an exit
status of 1 and no figure, in each of the following cases.

- An environment variable that signoff sets is missing.
- The cell description is missing or cannot be read, does not evaluate to a
  dict, or gives no inputs, no outputs or no supplies.
- The cell description gives both a function and a statetable, or no
  statetable.
- The cell description gives more or fewer outputs than one.
- The cell description gives no internal node, or one that is a pin or no name.
- A supply of the cell description is none of VPWR, VPB, VGND and VNB.
- The netlist is missing or holds no ``.subckt`` line of the cell.
- The ports of the ``.subckt`` line of the netlist differ from the inputs, the
  output and the supplies of the cell description, in that order.
- The statetable is not a list of rows that each give one entry of 0, 1 or -
  for each input and a next value of 1, 0 or hold.
- The statetable has no row whose next value is 1, or none whose next value
  is 0.
- Two rows of the statetable disagree on a vector, or no row matches a vector.
- The statetable does not reset with every input at 0, or does not set with
  every input at 1.
- The statetable has no input sweep or no hold vector.
- A run of ngspice fails, as for any run of the runner. A netlist without the
  internal node fails this way, since the transient cannot write the node.
- The log of a run prints a count of points more than once, or as anything
  but a whole number of at least 2.
- The data that a run writes are missing, their header names other columns, a
  line does not parse, or they hold another number of points than the log
  prints.
- The transient ends before the rest after a move of an input, or holds fewer
  than three samples in the ramp of a sweep.
- Y still moves by more than VDD/1000 over the second half of the rest after
  any move of an input, so it has not settled before the next edge.
- An N-curve is undecided.

A command with other than one argument prints its usage on stderr and exits
with status 2.

Walks
-----

The bench ``walk_CELL``, benches/walk_CELL.sp, walks a state-holding cell or
an OR through every input move from every state and counts the steps that end
with a wrong Y. ``tclsh benches/walk.tcl CELL TARGET`` writes the deck from the
statetable or the function of cells/CELL/cell.tcl, and its second line says
so. ``make views`` writes the decks again under build/benches, and signoff's
rebuilt check compares them with the committed ones. The cells walked are
those of STATE_CELLS in the Makefile, with TH12_1 and TH13_1.

A state is an input vector with the value of Y, and the states are those that
the cell reaches from every input at 0. Each state has one move for each
input, so each set and reset is taken with each input arriving last, and each
hold vector is entered from each side with either stored value. TH22_1 has 12
moves, TH23_1 33, TH34W2_1 92 and TH12_1 8. The walk starts with every input at
0 and goes each time, by the fewest moves, to the nearest move that it has not
taken yet. The walk of TH22_1 has 18 steps and that of TH34W2_1 145.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Step
     - 100 us, one input moving at its start, and a first step that moves
       none and checks the reset
   * - Input driver
     - the library's INV_1, fed by an ideal edge of 1 ns
   * - Load
     - four INV_1 for each unit of the cell's drive
   * - Reading
     - Y and the output of every load at the end of each step, on the
       transient resampled every 1 us, which is also its largest time step
   * - Band
     - 10 % of VDD around the rail that the statetable or function gives

A step fails when Y ends it outside the band and either lies past VDD/2 from
its rail or a load reads the wrong value, which is a load output on the wrong
side of VDD/2. Y past VDD/2 fails even where the loads read it right, because
at fs, 0.3 V and 125 C INV_1 no longer switches and its output stays high
whatever its input. A step counts only when the step before it ended right, so
that a lost state is counted once and not again at the steps that follow it. A
set or reset that fails counts as well, because the steps after it would start
wrong and go uncounted.

The steps are long because a lost state leaves its rail slowly at a low
supply. In sample 6 of the walk of TH22_1 at fs, 0.45 V and 25 C, on the cell
of commit 9cf1c48, Y took 25 us after one entry into a hold vector and 45 us
after the other to fall from its rail. At -40 C and 0.45 V, some mismatch
samples take more than 100 us to set or reset at ss, sf and fs, so a walk there
counts a slow edge as missed (Cells).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - ``lost``
     - the failed steps that started right, read by the rows
   * - ``missed``
     - those of them that end at a set or reset vector
   * - ``drift_mv``
     - the largest distance of Y from its rail at the end of a step at a
       hold vector, in mV
   * - ``worst_mv``
     - the largest distance of Y from its rail at the end of any step, in mV

The rows of signoff/hebal.toml bound ``lost`` at 0 at fs. Each row with
mismatch draws its samples from the kit's fs_mm section with fixed seeds.
signoff refuses samples that all print the same figures, so the bench prints
``drift_mv`` and ``worst_mv`` beside the counts.

.. list-table::
   :header-rows: 1
   :widths: 36 22 14 28

   * - Row
     - Condition at fs
     - Samples
     - Cells
   * - ``CELL_walk_fs_125C``
     - 0.5 V, 125 C
     - 20
     - state-holding
   * - ``CELL_walk_fs_0v45``
     - 0.45 V, 25 C
     - 20
     - state-holding
   * - ``CELL_walk_fs_0v45_125C``
     - 0.45 V, 125 C
     - 20
     - state-holding
   * - ``CELL_walk_fs_0v45_125C_nominal``
     - 0.45 V, 125 C
     - none
     - state-holding
   * - ``CELL_walk_fs_0v45_125C``
     - 0.45 V, 125 C
     - 100
     - TH12_1, TH13_1

The lowest supply at which a cell keeps both stored values comes from the
supply scan, the walk without mismatch at fs in steps of 20 mV from 0.5 to
0.3 V, at 25 and 125 C: ``signoff sim signoff/hebal.toml walk_CELL --corner
fs_025C_0v50 --samples 0 --at vdd=0.5,0.48,0.46,0.44,0.42,0.4,0.38,0.36,0.34,0.32,0.3
--at temp=25,125``. Cells gives the result in the section Stored values of each
state-holding cell.

The generator fails, and writes no deck, when the cell description is missing
or the cell does not reset with every input at 0 or set with every input at 1.
A run fails as any run of ngspice does. Tests walk-ideal-holds to
walk-or-past-half run the committed decks of TH22_1 and TH12_1 on the ideal
cells of tests/cases/walk/ideal.spice.

Tie drop
--------

The bench ``tie_CELL`` of a tie cell, benches/tie_TIEHI.sp and
benches/tie_TIELO.sp, loads the output with an ideal current source of 1 nA
towards the other rail, from HI into VGND for TIEHI and from VPWR into LO for
TIELO. A gate input draws no DC current, so 1 nA stands for the leakage of
many gate inputs. The bench prints ``drop_mv``, the distance in mV of the
output from its rail, and the rows TIEHI_drop and TIELO_drop of
signoff/hebal.toml bound it at 10 mV at every corner. Cells gives the figures
in the section Drop of each tie cell.

The bench solves the DC operating point with ``op``, and ``.nodeset`` starts
the output and the internal node at the tie's own value, HI at VDD and
``low`` at 0 for TIEHI, LO at 0 and ``high`` at VDD for TIELO. A power-up
transient does not serve, because the ideal load holds the output near the
other rail for a long time. On the extracted seeds of commit 76915ff, after a
power-up with the load, HI of TIEHI reached 90 % of VDD at 31 us at tt,
402 us at ss, 1.2 us at ff, 248 us at sf and 1.6 us at fs, and LO of TIELO
fell below 10 % at 323 us, 2.59 ms, 1.7 us, 38 us and 136 us. Without the
load both settled within about 2.3 us. No second DC solution was found in
those runs.

The bench sets ``reltol=1e-6``, ``vntol=1e-9`` and ``abstol=1e-15``. A drop
of a few mV lies within the default tolerances of ngspice, under which the
drop of TIEHI at sf moved between 5.74 and 6.16 mV with the starting value,
on the schematic at commit 76915ff.

Runs of ngspice
---------------

The project's own runs of ngspice 45, in the unit tests, the studies, the
benches run outside signoff and the bench commands that signoff runs, go
through the runner in char/ngspice.tcl. Each
run has a folder of its own that holds the deck, its start-up file, its log and
the exit status of ngspice. Runs in parallel take one core each.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Start-up option
     - Reason
   * - ``set num_threads=1``
     - one thread a run, so that parallel runs share the cores one each
   * - ``set ngbehavior=hsa``
     - without HSPICE compatibility a multi-finger device takes the model bin
       of its total width, and a 0.84 um nfet_01v8 of two fingers draws 8.11 nA
       against 13.65 nA for two 0.42 um devices (tt, 25 C, 0.5 V)
   * - ``set ng_nomodcheck``
     - the BSIM parameter check stops the analysis on some bins of the kit's
       models, such as pfet_01v8_hvt at 0.42 by 0.5 um at ss and -40 C, and the
       kit's own start-up file turns the check off

The caller of a run names the figures that the deck must print. A run fails
when any of the following holds. The failure names the deck and quotes one
problem, the first message of the log if there is one, else the exit status,
else the first figure that is missing.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Deck that shows it (tests/cases/ngspice)
   * - a line of the log begins with ``Error``
     - missing_include.sp, never_crosses.sp, missing_vector.sp
   * - ngspice cannot find a model
     - missing_model.sp
   * - an undefined parameter
     - undefined_parameter.sp
   * - ``Timestep too small``
     - timestep_too_small.sp
   * - a subcircuit called with too few or too many nodes
     - too_few_nodes.sp, too_many_nodes.sp
   * - a control command that ngspice does not know
     - misspelled_command.sp
   * - an exit status other than 0
     - every deck above except never_crosses.sp, missing_vector.sp and
       misspelled_command.sp
   * - an asked figure that is not printed exactly once as a number, or a
       caller that asks for none
     - divider.sp with a name that it does not print

A failed measure, an expression on a missing vector and a misspelled command
leave the exit status at 0, so the messages are read whatever the status.
Warnings, such as those of the kit's model checks, do not fail a run.

Measure windows
~~~~~~~~~~~~~~~

ngspice 45 prints 0 for a ``max`` measure whose window lies past the end of
the transient analysis, and it ends an ``integ`` measure at the stop time, in
both cases without a message. The runner therefore reads each deck before
ngspice runs. Every time that a transient measure names with ``from``, ``to``,
``at`` or ``td`` must be no later than the stop time of the transient
analysis that the measure reads. A measure in ``.control`` reads the last
``tran`` command before it in ``.control``, so a deck may run several
analyses in sequence. A measure in the netlist needs exactly one transient
analysis in the deck, in the netlist and ``.control`` together. A time equal
to the stop time passes, and so does a time that exceeds it by less than one
part in 10^9, the rounding of two ways of writing the same number.
Tests ngspice-window-max-direct and ngspice-window-integ-direct show what
ngspice 45 prints for the decks past_max.sp and past_integ.sp when they run
without the check.

The runner reads the ``.tran``, ``.meas tran``, ``.measure tran`` and
``.param`` lines of the netlist and the ``tran``, ``meas tran`` and
``measure tran`` commands of ``.control``, with continuation lines joined. It
does not read included files or the lines of a subcircuit definition.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Where the time is
     - What the runner evaluates
   * - a line of the netlist
     - a number, a parameter, or an expression in braces or quotes over
       numbers and parameters with ``+``, ``-``, ``*``, ``/`` and
       parentheses, the last ``.param`` definition of a name counting
   * - a command of ``.control``
     - a number only, since ngspice 45 substitutes no parameter there
   * - a number
     - the scale factors f, p, n, u, m, k, meg, g and t in any case, with any
       unit letters after them, as in ``20ns``

A deck is refused in each of the following cases, before any deck of the same
call runs. The failure names the deck and the measure, and it quotes the first
problem.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Deck that shows it (tests/cases/ngspice)
   * - a time past the stop time
     - past_max.sp, past_integ.sp, failed_measure.sp
   * - a time or stop time that the runner cannot evaluate, such as a control
       variable (``$&name``), an undefined parameter, a function, a parameter
       of a subcircuit, a number whose letters begin with none of the scale
       factors above (``5a`` is atto to ngspice 45), or a number in mil, which
       ngspice 45 reads as 25.4 um in a device line and as milli in a
       parameter
     - unevaluable_time.sp
   * - a measure in ``.control`` with no ``tran`` command before it, or a
       measure in the netlist of a deck without a transient analysis or with
       more than one
     - no_transient.sp

The deck inside.sp, whose windows end at the stop time, runs.
