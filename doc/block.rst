Proof blocks
============

The library is proven by a routed block. signoff's routed check requires an
instance of every row cell in the block, so the block grows with the library
and every row cell has a stated role in it. Release 2 proves the central cells
with a slice of the adder, and Release 3 the full 4-bit dual-rail NCL ripple
adder. ``make block`` places and routes the slice, and signoff's routed check
reads it. The adder is not built yet, and its pending row is
``plan:block:adder4``.

Design
------

Both blocks are four-phase NCL pipelines with two register stages. Each bit of
an operand is a dual-rail pair, rail 0 and rail 1. A DATA wave sets exactly one
rail of every pair, and a NULL wave returns every rail to 0.

A register stage is a row of TH22 gates, one for each rail, with the rail on
one input and the stage's request on the other. The request is the stage's
acknowledge inverted, so a stage passes DATA while the stage after it has taken
NULL and passes NULL while the stage after it holds DATA.

Between the stages, each bit of the adder has two TH23 gates for the carry
rails and two TH34W2 gates for the sum rails. The weight-2 input A of each sum
gate takes the complementary carry rail.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output rail
     - Gate
   * - Co0
     - TH23(A0, B0, Cin0)
   * - Co1
     - TH23(A1, B1, Cin1)
   * - S0
     - TH34W2(Co1, A0, B0, Cin0)
   * - S1
     - TH34W2(Co0, A1, B1, Cin1)

Rules
-----

A threshold gate with hysteresis resets only when all of its inputs are low.
An input that stays high therefore holds the gate set through the NULL wave,
the completion never falls, and the pipeline stops. The blocks follow three
rules that keep every gate able to reach NULL.

1. Every dual-rail input returns to NULL between DATA waves, carry-in
   included. Carry-in is a pair of input ports, cin0 and cin1, and is never
   tied to a constant.
2. TIEHI and TIELO drive only static outputs or unused inputs that never need
   to return to NULL. TIEHI drives only a static output port, through BUF_2.
   TIELO drives only spare inputs of TH12_1 and TH13_1, which set when any
   input is high and reset when all are low, so a constant low changes neither.
3. Both register stages are cleared before the first DATA wave. A register
   holds a stray bit through NULL inputs while its request is high, so waiting
   does not clear it. adder4 has a reset input that is ORed through TH12_1
   into each acknowledge ahead of its inverter. The reset is held asserted with
   NULL inputs until every rail of both register stages is low, and is then
   released. In slice4 the acknowledges are ports, and the testbench clears
   both stages by holding both acknowledges asserted with NULL inputs.

Release 2 slice
---------------

block/slice4.v is the 4-bit adder datapath between two TH22 register stages.
It has no completion tree, because completion needs TH12_1, so the testbench
drives both acknowledges. The slice proves that the central cells place and
route before any other cell is drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Role
   * - TH22_1
     - register stages, one gate for each rail
   * - TH23_1
     - carry rails
   * - TH34W2_1
     - sum rails, with the complementary carry on input A
   * - INV_1
     - inverts the acknowledge into each register stage
   * - TAP
     - ties the n-well and the substrate
   * - FILL
     - fills the rows

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - a0[3:0], a1[3:0]
     - input
     - operand A, rail 0 and rail 1 of each bit
   * - b0[3:0], b1[3:0]
     - input
     - operand B
   * - cin0, cin1
     - input
     - carry-in
   * - s0[3:0], s1[3:0]
     - output
     - sum
   * - cout0, cout1
     - output
     - carry-out
   * - ack1
     - input
     - acknowledge into register stage 1, asserted high
   * - ack2
     - input
     - acknowledge into register stage 2, asserted high
   * - VPWR, VGND
     - supply
     - power and ground

Release 3 adder
---------------

block/adder4.v is the full 4-bit dual-rail NCL ripple adder. A completion tree
over each register stage gives that stage's completion. The completion of
stage 2 is the acknowledge into stage 1, and the completion of stage 1 is the
acknowledge to the sender.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Role
   * - TH22_1
     - register stages, one gate for each rail
   * - TH23_1
     - carry rails
   * - TH34W2_1
     - sum rails, with the complementary carry on input A
   * - TH12_1, TH13_1, TH33_1, TH24COMP_1
     - completion trees, and TH12_1 also ORs the reset into each acknowledge
   * - TH22_2
     - acknowledge fanout
   * - INV_1, INV_2
     - invert the acknowledge into each register stage
   * - BUF_2
     - output drivers, and the driver of the constant output
   * - TIEHI
     - the constant output, through BUF_2
   * - TIELO
     - spare inputs of TH12_1 and TH13_1
   * - TAP
     - ties the n-well and the substrate
   * - FILL
     - fills the rows

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - a0[3:0], a1[3:0]
     - input
     - operand A, rail 0 and rail 1 of each bit
   * - b0[3:0], b1[3:0]
     - input
     - operand B
   * - cin0, cin1
     - input
     - carry-in
   * - s0[3:0], s1[3:0]
     - output
     - sum, through BUF_2
   * - cout0, cout1
     - output
     - carry-out, through BUF_2
   * - ack
     - input
     - acknowledge from the receiver, asserted high
   * - ko
     - output
     - completion of register stage 1, the acknowledge to the sender
   * - reset
     - input
     - asserted high, clears both register stages with NULL inputs
   * - ready
     - output
     - constant 1 from TIEHI through BUF_2, which gives both cells a role
       that no handshake depends on
   * - VPWR, VGND
     - supply
     - power and ground

Floorplan and flow
------------------

block/flow.tcl runs OpenROAD directly. It reads the kit's sky130_fd_sc_hd
technology LEF, lef/hebal_site.lef and the cell LEFs, the Liberty of
tt_025C_0v50 and the netlist, makes rows of hebal_site and the tracks of the
template, and places TAP cells no more than 15 um apart. It then builds a met1
rail grid with met4 straps, places, fills with FILL and routes. Magic writes
the block's GDS from the DEF and the painted GDS of the cells, which it copies
unchanged, and signoff reads the database and the GDS through its routed
check. ``make block`` runs both steps and writes build/block/slice4.odb,
slice4.def and slice4.gds, and the report reports/block/slice4.txt, which
gives the instances, the areas, the wire length and the router's figures of
the last run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Core
     - As near square as whole rows allow, for a utilisation of 0.5 by the
       cells of the netlist
   * - Core corner
     - 6 sites (2.88 um) and one row (3.33 um) from the die origin
   * - Rows
     - hebal_site, every other row flipped (FS)
   * - li1, met1 and met2 tracks
     - At x = 0.24 + 0.48·i and y = 0.185 + 0.37·k from the core corner, the
       pin grid of the template
   * - met3 to met5 tracks
     - The kit's pitches, 0.68, 0.92 and 3.40 um
   * - Pins
     - met2 on the top and bottom edges, met3 on the sides
   * - Tap distance D
     - (W − 0.4 um) / 2 for a core W wide, at most 13 um
   * - Rails
     - met1, 0.48 um wide, on the cells' rails
   * - Straps
     - met4, 0.96 um wide, VPWR and VGND alternating 9.2 um apart. They are
       the block's supply pins.
   * - Signal routing
     - met1 to met4, reaching the li1 pins through mcon

The flow stops with an error, and ``make block`` removes build/block, when an
input file is missing, when a well band (the half rows on each side of a rail)
holds no TAP or has a point more than 15 um from the centre of one, when the
detailed router leaves any violation, and when a pin has no access point. The
router stops by itself on a pin that it cannot reach and names the instance,
the pin and the cell. Such a pin is mended in the template or in the cell. The
procedures of these checks are in block/checks.tcl, and tests/flow.test tests
each of them at its limits.

Functional simulation
---------------------

Both blocks are simulated at gate level with the Verilog models of the cells,
from unknown states. Every state-holding output starts at X. The simulation
fails when a wave is not acknowledged within its bound, when a dual-rail
output has both rails high, or when a sum differs from A + B + Cin.

tests/block/slice4_bench.v simulates slice4 in Icarus Verilog, and
tests/block.test runs it. The testbench holds ack1 and ack2 asserted with NULL
inputs until every rail of both register stages is low, and then releases
them. It applies all 512 operand pairs and carry-ins as DATA, NULL, DATA. It
acts as the sender, which waits for the completion of register stage 1 after
each wave, and as the receiver, which checks each result and drives ack2. It
drives ack1 as the completion of register stage 2. Each handshake step waits
at most 100 steps of 1 ns. The specify delays of the models are not used.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case of tests/block.test
     - Printed result
   * - slice4, with and without the power pins of the models
     - ``cases 512 checks 514 failed 0``
   * - carry-in rail 0 tied high (``-DTIED_CARRY``)
     - the clear leaves the carry-in register at X, stage 2 never clears,
       ack1 never falls, and the run fails
   * - a sum bit with its rails swapped
     - all 512 cases fail
   * - a sum rail fed from an operand rail
     - both rails high
   * - an operand rail that never rises, or a carry-in that never returns to
       NULL
     - the DATA or the NULL wave never completes

With carry-in tied high the simulation stops earlier than the second review
expected of adder4. The models give X for any unknown input, so the carry-in
register, whose input stays high while its request is low, holds its X
through the clear. A carry-in that stays high after a DATA wave stops the
next NULL wave, as the review describes.

adder4 adds a reset, which its testbench asserts with NULL inputs until every
rail of both register stages is low. An adder with its carry-in tied to a
constant never acknowledges its first NULL wave, and one without a reset keeps
its outputs at X, so both fail this simulation. The pending rows of these two
cases are ``plan:review:adder_constant_carry`` and
``plan:review:adder_reset``.

Results of the slice
--------------------

reports/block/slice4.txt is written by each ``make block``. Its figures, from
the run of ``make block`` on commit 4670263, which widened the hold nfets and
moved pin B of TH34W2_1, are these. Earlier runs routed 1436 um of wire with
347 vias on the first TH22_1 floorplan and 1420 um with 342 vias on commit
6f40f2b, each with no violation.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Instances
     - 512: 28 TH22_1, 8 TH23_1, 8 TH34W2_1, 2 INV_1, 14 TAP and 452 FILL
   * - Die
     - 45.120 um by 46.620 um
   * - Core
     - 39.360 um by 39.960 um, 12 rows, 1572.83 um2
   * - Cell area, FILL excluded
     - 850.35 um2, a utilisation of 54.1 %
   * - Tap distance
     - 13.000 um
   * - Routed wire length
     - 1412 um, of which 548 um on met1, 611 um on met2 and 253 um on met3
   * - Vias
     - 342
   * - Detailed router violations
     - 0, with no pin lacking an access point

signoff's routed check finds every row cell used as now drawn, 708 devices
matched by LVS, and no violation in Magic's or KLayout's DRC of the routed GDS.
