Characterisation
================

The characteriser char/characterise.tcl simulates the ten logic cells of the
Makefile's LOGIC_CELLS, INV_1, TH22_1, TH23_1, TH34W2_1, TH12_1, TH13_1,
TIEHI, TIELO, INV_2 and BUF_2, in ngspice 45 at the two typical corners and
writes one Liberty file a corner. Each cell is simulated as extracted, from
build/extracted/CELL.spice, which ``signoff extract`` writes. The models are
the corner's section of the kit's combined library
sky130A/libs.tech/combined/sky130.lib.spice, included file by file as signoff
includes them, with the corner's temperature and VDD.
Each input is an ideal piecewise-linear source, the load is a capacitor from
the output to ground, and VPWR, VPB, VGND and VNB each have a source of their
own. The area of a cell is the product of the SIZE in build/lef/CELL.lef.

``make lib`` runs ``tclsh char/characterise.tcl build/char build/lib`` with
the ten cells and writes build/lib/hebal_tt_025C_0v50.lib and
build/lib/hebal_tt_025C_1v80.lib. ``make adopt`` copies them into lib/, and
char/verilog.tcl takes the specify delays of the Verilog models from the
0.5 V file. The option ``--corner NAME``, which may be given more than once,
limits a run to the named corners. The option ``--workers N`` sets the number
of sessions that run at once, which is otherwise the number of cores that
``nproc`` gives.

Conditions
----------

The conditions of each corner are set in char/conditions.tcl.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Corners
     - tt_025C_0v50 and tt_025C_1v80
   * - Process, temperature
     - TT, 25 C at both corners
   * - VDD
     - 0.5 V and 1.8 V
   * - Input slews at 0.5 V
     - 2, 5, 12, 30, 75, 190 and 480 ns
   * - Input slews at 1.8 V
     - 0.005, 0.012, 0.03, 0.075, 0.19, 0.48 and 1.2 ns
   * - Loads at both corners
     - 0.5, 1, 2, 4, 8, 16 and 32 fF
   * - Delay threshold
     - 50 % of VDD on the input and on the output
   * - Slew thresholds
     - 20 % and 80 % of VDD, on the input and on the output
   * - Input waveform
     - a straight ramp from rail to rail that lasts the slew / 0.6 and
       starts five maximum time steps into the transient
   * - Maximum time step
     - the corner's step, 1 ns at 0.5 V and 10 ps at 1.8 V, or a tenth of
       the ramp, whichever is smaller
   * - Settled output
     - 99.5 % of the swing, where the transient of a switching point stops
   * - Limit of the wait
     - 20 us at 0.5 V and 20 ns at 1.8 V after the end of the ramp
   * - Transient of a holding point
     - ends two ramp times after the end of the ramp
   * - Held output
     - within 10 % of VDD of its rail at the end of the transient
   * - Capacitance point
     - the fourth slew and the fourth load of the corner
   * - Specify point
     - the slew of 75 ns and the load of 8 fF at tt_025C_0v50, a
       fanout-of-four INV_1 stage
   * - Leakage transient
     - 50 times the corner's step

Arcs
----

The description cells/CELL/cell.tcl of a cell declares its arcs, with one
Liberty condition for each input and output edge. TH22_1 declares
``A {rise B fall !B}``, so Y rises after a rising A with B at 1 and falls
after a falling A with B at 0. A condition of ``1`` declares an arc without
a ``when``. char/arcs.tcl derives from the function or the statetable the
side states, the levels of the other inputs, in which each edge of the input
moves the output. A declared condition must allow exactly those side states.

Every side state that a condition allows is simulated at every slew and
load. The table holds the slowest side state at each slew and load, by its
delay, and the delay, transition and energy of an entry all come from that
one side state. The side states in which an input edge leaves the output
held are simulated once each, at the capacitance point, for the input charge
and to check that the output holds.

A state-holding cell starts each transient with Y at 0 before a rising input
edge and at VDD before a falling one. The ``.ic`` that sets Y holds it only
while the operating point is solved.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Value
   * - Delay
     - the time from the 50 % point of the input to the first 50 % point of
       the output, in ns
   * - Transition
     - the time of the output from 20 % to 80 % of VDD, or from 80 % to
       20 %, in ns
   * - Internal energy
     - VDD times the charge drawn from VPWR and VPB over the transient, less
       the leakage current of the starting state over the transient and less
       the charge that the supplies put on the load, in fJ. The leakage
       current is read at the start of the ramp.
   * - Pin capacitance
     - the charge drawn from the input source over the transient at the
       capacitance point, over the swing, in fF
   * - Leakage
     - the power of all sources of one state, VPWR, VPB and the inputs at 1,
       at the end of the leakage transient, in pW
   * - ``cell_leakage_power``
     - the mean of the leakage of the states

The pin capacitance is measured in the side states that switch the output
and in those that hold it. For each kind of side state the figure is the mean
of the rising and the falling input edge. The table holds the geometric mean
of the switching and the holding figure, and the comment of the pin gives
both. The rise and the fall capacitance are the geometric means of one input
edge alone. A cell whose inputs never leave the output held, such as INV_1,
has the switching figure alone. A spread of the two figures over 1.35 squared
is a miss, which the characteriser prints on a line that starts with
``miss:``. A miss does not fail the run.

The leakage is given for every input vector, and for a vector that holds, for
both stored values. One deck holds one instance a state, each with sources of
its own, and a ``.ic`` on Y sets the stored value of a holding state. It runs
at ngspice's default gmin.

Liberty
-------

char/liberty.tcl writes each library.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Unit
   * - Time
     - ns
   * - Voltage
     - V
   * - Current
     - mA
   * - Pulling resistance
     - kohm
   * - Leakage power
     - pW
   * - Capacitance
     - fF
   * - Internal energy
     - fJ

The tables of a library share two templates. ``delay_template`` indexes
``input_net_transition`` by the slews and ``total_output_net_capacitance`` by
the loads, and ``energy_template`` indexes ``input_transition_time`` and
``total_output_net_capacitance`` in the same way. A table has one row a slew.
The ``max_capacitance`` of an output is the largest load, and
``default_max_transition`` is the largest slew.

A state-holding cell has a statetable over its inputs and the internal node
IQ, and its output has ``internal_node`` and ``state_function`` IQ. A
combinational cell gives its function instead. Each input has one
``timing`` group and one ``internal_power`` group for each of its conditions.
A condition other than ``1`` is the ``when`` of both groups and the
``sdf_cond`` of the timing group. The rise and fall arcs of INV_1 share one
pair of groups, and each input of a threshold gate has one pair for each
output edge. The ``when`` of a leakage state names the inputs, and for a
held state it also names Y, as ``A&!B&Y``.

Tie cells
~~~~~~~~~

TIEHI and TIELO have no input, so they have no arc and no input session. Their
description gives the constant as the function of the output, ``HI 1`` and
``LO 0``, and an empty list of arcs. The one leakage state has no vector, and
its output must end within 10 % of VDD of the constant. In each library the
cell has its area, one ``leakage_power`` group without a ``when``, a
``cell_leakage_power`` equal to it, and the output pin alone, with
``function : "1"`` for HI or ``function : "0"`` for LO and no ``timing`` or
``internal_power`` group. Both committed libraries hold TIEHI and TIELO in
this form.

Verilog delays
--------------

char/verilog.tcl writes a specify block into the Verilog model of each cell
with inputs from the Liberty of tt_025C_0v50. The block gives each input one
path to Y, with the ``cell_rise`` and the ``cell_fall`` entries at the specify
point as its rise and fall delays in ns. A comment above the block names the
library, the slew and the load with their index entries. A comment above each
path names the tables and their conditions, as ``cell_rise when B, cell_fall
when !B`` for input A of TH22_1.

The model of a tie cell assigns the constant, as ``assign HI = 1'b1;`` in
verilog/TIEHI.v and ``assign LO = 1'b0;`` in verilog/TIELO.v, and has no
specify block, since it has no input from which a delay could run.

Sessions and runs
-----------------

A session is one run of ngspice through the runner char/ngspice.tcl. Each
cell has at each corner one session for each input and input edge, and one
leakage session. A tie cell has the leakage session alone. The runner runs
the sessions of both corners in parallel over the cores, one thread each, and
each session runs in a folder of its own under build/char, as
build/char/tt_025C_0v50/TH22_1/A_rise and
build/char/tt_025C_0v50/TH22_1/leakage.

An input-edge session runs one transient a point in sequence, and it destroys
the vectors of each point after its measures, so that the session's memory
does not grow with the points. Each measure reads the transient before it, as
Measurements gives in the section Measure windows. A switching side state
gives 49 points, one at each slew and load, and a holding side state one. The
leakage session runs one transient. The counts follow from the arcs and the
grid of seven slews by seven loads, and they are the same at both corners.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Sessions a corner
     - Switching points
     - Holding points
     - Transients a corner
   * - INV_1
     - 3
     - 98
     - 0
     - 99
   * - TH22_1
     - 5
     - 196
     - 4
     - 201
   * - TH23_1
     - 7
     - 441
     - 9
     - 451
   * - TH34W2_1
     - 9
     - 784
     - 28
     - 813
   * - TH12_1
     - 5
     - 196
     - 4
     - 201
   * - TH13_1
     - 7
     - 294
     - 18
     - 313
   * - TIEHI
     - 1
     - 0
     - 0
     - 1
   * - TIELO
     - 1
     - 0
     - 0
     - 1
   * - INV_2
     - 3
     - 98
     - 0
     - 99
   * - BUF_2
     - 3
     - 98
     - 0
     - 99

An input edge of TH12_1 or TH13_1 that finds another input at 1 leaves Y at 1,
so each such side state is a holding point, two an input of TH12_1 and six an
input of TH13_1. The ten cells at both corners make 88 sessions and 4556
transients. The ``make views`` run at commit 9da1225 printed::

    characterised INV_1 TH22_1 TH23_1 TH34W2_1 TH12_1 TH13_1 TIEHI TIELO INV_2 BUF_2: 88 sessions, 4556 transients, 103.0 s on 8 workers, 548.4 CPU s, 0.120 s a transient, largest session 390 MB (tt_025C_1v80/TH34W2_1/leakage)

That run shared the machine with other runs. The four central cells alone,
48 sessions and 3128 transients, took 68.2 s and 371 CPU seconds in the
.ci/run of commit 09780a8 on 8 cores, 0.119 s a transient. The budget of the
characterisation stage is 30 core-minutes.

Failures
--------

The characteriser fails, with its message on stderr after ``characterise:``
and an exit status of 1, in each of the following cases. ``make lib`` then
removes every library from build/lib, so that no model takes the delays of an
older layout.

- A cell description declares no arcs (a cell without inputs declares an
  empty list), leaves an input without an arc, names an arc of a pin that is
  no input, or gives an arc without a condition for both edges.
- A cell without inputs gives its output a function other than 0 or 1.
- A condition allows other side states than those in which the cell's logic
  moves the output, or holds an exclusive or.
- An input moves the output in no side state, or moves it both ways.
- A corner is not one of char/conditions.tcl.
- The extracted netlist is missing, holds no subcircuit of the cell, or lacks
  a port of the cell.
- The LEF is missing or gives no SIZE of the cell.
- A run of ngspice fails, as for any run of the runner in Measurements,
  section Runs of ngspice. A failed measure, a measure whose window lies
  past its transient and a figure that the log does not print exactly once
  are such failures.
- A log prints a figure that does not parse as a number.
- The output of a switching point has not settled at the end of the limit of
  the wait, or its transition is not positive.
- The output of a holding point or of a leakage state ends outside the band
  of its held value.
- A figure of a library is not a finite number.

char/verilog.tcl fails, and writes no model, when the Liberty is missing or
does not parse, lacks the cell or its output, has no ``cell_rise`` or
``cell_fall`` table of an input, has two of one edge, or has no entry at the
specify point.
