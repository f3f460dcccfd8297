Design review
=============

Each finding of the design review of the plan was shown with a concrete
failing case before design work began. The first table gives each
finding with its fix in this project and the test or run that covers it. The
second table gives the cases from a second review of the plan. Where the test
or run that covers a row is not built yet, the row names its key in
signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A state-holding cell latches within one step of a transfer sweep, so
       its curve has no second unity-gain point, and the hold noise margin as
       first defined failed every correct TH22.
     - high
     - The input margins of a state-holding cell are read from a set sweep and
       a reset sweep, each with its own side vector and starting state.
     - Not built yet. The state-holding cells and their set and reset sweeps
       come with TH22_1, ``plan:cell:TH22_1``.
   * - R2
     - With its feedback cut, TH22 behaves as an AND gate whose input margins
       pass the floor, and a transient hold check can pass because the cut
       node keeps its charge. The th22_feedback_cut fault could not fail.
     - high
     - The hold noise margin includes the held-state margin of the storage
       loop, measured in DC at the labelled feedback node for every hold
       vector and stored value. A second fault entry of the same patch fails
       LVS.
     - Not built yet, ``plan:fault:th22_feedback_cut`` and
       ``plan:fault:th22_feedback_cut_lvs``.
   * - R3
     - signoff's logic check gives each input vector 6 ns at a corner without
       Liberty, far less than the seed INV_1 needs to settle at the slow and
       skewed 0.5 V corners, so every cell failed logic at four of the six
       corners.
     - high
     - signoff/hebal.toml sets ``step_ns = 2000`` in [library], at least twice
       the slowest settle time at the slowest 0.5 V corner.
     - signoff's logic check of INV_1 at all six corners in CI.
   * - R4
     - The stage budgets added up to more than CI's time limit on a 2-core
       machine, and the temperature stretch rows at the skewed corners made
       most of the spec runs.
     - high
     - Every stage is budgeted in core-minutes, and the skewed-corner
       temperature stretch rows were removed from the specification. .ci/run
       prints the time of each stage.
     - The stage times printed by .ci/run. The whole run timed on two cores is
       ``plan:ci:two_core_run``.
   * - R5
     - The views were written straight into their committed paths, so a
       [[rebuilt]] entry named one file on both sides and a stale commit could
       never show.
     - high
     - The build writes views under build/ only, ``make adopt`` copies them
       into the committed folders, and a [[rebuilt]] entry pairs lef/*.lef
       with build/lef/*.lef.
     - signoff's rebuilt check in CI.
   * - R6
     - signoff's routed check fails for a row cell with no instance in the
       block. The first Release 2 adder had no INV_1, and in Release 3 eight
       cells had no role.
     - high
     - A Release 2 slice of the central cells with INV_1 on the acknowledge,
       and a Release 3 adder in which every row cell has a stated role.
     - Not built yet, ``hebal:routed`` (no block yet) and
       ``plan:block:slice4``.
   * - R7
     - The planted faults patched the Tcl under cells/, but signoff judges the
       built layout, so nothing that it read changed and the faults check
       failed.
     - medium
     - Every [[fault]] entry has ``build = "make paint CELL=NAME"`` and
       rebuilds the views that its check reads.
     - Not built yet, ``plan:fault:th34w2_weight_swap``,
       ``plan:fault:th34w2_weight_swap_schematic``,
       ``plan:fault:th22_feedback_cut`` and
       ``plan:fault:th22_feedback_cut_lvs``.
   * - R8
     - The sizing loop had no rank for an evaluation that yields no figure, no
       lower bound on widths, and it kept moves below the noise-margin floor
       when the seed started there.
     - medium
     - Proposals are clamped to the minimum width, an evaluation without a
       figure ranks below every measured point and is logged, a move is kept
       only at or above the floor, and a seed below the floor puts the cell
       on the miss list.
     - Not built yet, ``plan:loop``.
   * - R9
     - A characterisation session that kept every transient grew with each
       point, so the larger cells would need gigabytes a session, and eight
       sessions at once would exceed the machine's memory.
     - medium
     - Transient steps are capped at each point's scale, and each point's
       vectors are destroyed after its measures.
     - Not built yet, ``hebal:liberty`` and ``hebal:arcs`` (no characteriser
       yet).
   * - R10
     - In the kit's combined models the sf section gives a fast nfet and a
       slow pfet, the opposite of the comment in the model file, so a study
       that trusts the corner's name reports the direction of PBF backwards.
     - medium
     - The study states which device is fast at each named corner, as
       measured.
     - The corner tables of Process balance study, section Corners and
       temperature, and test pbf-study-6, which compares the sf currents with
       a second simulation.

Cases from the second review
----------------------------

These cases were found by reading the plan. S2 was simulated. S1 and S3
concern the proof block, which is not built yet, so they were not simulated.
A case whose part is not built yet has its rule in the description of that
part (Proof blocks, Measurements) and a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 42 18

   * - Id
     - Failing case
     - Status
     - Pending row
   * - S1
     - A carry-in tied to constant 0, with TIEHI on rail 0, never returns to
       NULL. The carry and sum gates of bit 0 stay set through the NULL wave,
       completion never falls and the adder stops after its first DATA wave.
       A routed, LVS-clean adder could ship in that state, because the plan
       had no functional simulation of the block.
     - Not built yet. The rules are in Proof blocks. Carry-in is a dual-rail
       input that returns to NULL, the tie cells drive only static outputs or
       unused inputs, and adder4 is simulated DATA, NULL, DATA.
     - ``plan:review:adder_constant_carry``
   * - S2
     - With an ideal ramp at the input and a fixed load, the cell's input
       capacitance is free, so widening a cell lowers its EDP and the loop
       would widen devices up to its clamps.
     - Held in simulation. The schematic INV_1, with both widths scaled by k,
       was measured under the conditions of Measurements, once with an ideal
       ramp at its input and once driven. With the ideal ramp the EDP is 27.06,
       26.26, 22.29 and 22.08 fJ·ns at k = 1, 1.1, 2 and 4, falling 2.9 % at
       k = 1.1 and 18.4 % at k = 4. Driven through a fixed seed INV_1 whose
       delay and charge are counted, it is 65.62, 67.56, 91.69 and
       174.24 fJ·ns, rising 3.0 % at k = 1.1. The run is
       study/edp_input_load.tcl, which writes
       reports/study/edp_input_load.csv. The driven input is now the
       definition in Measurements. The benches and the loop that use it are
       not built yet. The block case, a cell driving four of its own kind,
       was not simulated.
     - ``plan:review:edp_driver``
   * - S3
     - A stray bit left in a register stage at power-up is held through NULL
       inputs, and the next DATA wave then gives both rails of a sum bit high.
       In a Verilog simulation the registers start at X and never leave it.
       The plan had no reset.
     - Not built yet. The rules are in Proof blocks. adder4 has a reset input
       ORed through TH12_1 into each acknowledge, held asserted with NULL
       inputs until both register stages clear, and is simulated from unknown
       states.
     - ``plan:review:adder_reset``
