Design review
=============

Each finding of the design review of the plan was shown with a concrete
failing case before design work began. The first table gives each
finding with its fix in this project and the test or run that covers it. The
second table gives the cases from a second review of the plan, and the third
the findings of a third review, made before the state-holding cells, the
characteriser, the slice and the sizing loop. The fourth gives the findings of
a fourth review, of the template marking, the routing facts and the loop's
room, and the fifth those of a fifth review, of the Release 3 cells, adder4,
the datasheets and the release after it. The last holds a finding made after
the cells were drawn. Where the test or run that
covers a row is not built yet, the row names its key in signoff/pending.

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
     - The set and reset sweeps of benches/hold_margin.tcl, with its tests
       in tests/hold_margin.test, and the TH22_1 spec rows in signoff's spec
       check, run on the extracted TH22_1 in CI.
   * - R2
     - With its feedback cut, TH22 behaves as an AND gate whose input margins
       pass the floor, and a transient hold check can pass because the cut
       node keeps its charge. The th22_feedback_cut fault could not fail.
     - high
     - The hold noise margin includes the held-state margin of the storage
       loop, measured in DC at the labelled feedback node for every hold
       vector and stored value. A second fault entry of the same patch fails
       LVS.
     - The [[fault]] entries th22_feedback_cut (spec:TH22_1_hold_nm) and
       th22_feedback_cut_lvs (lvs:TH22_1) in signoff's faults check, and the
       cut-loop case of tests/hold_margin.test, which reads 0 mV.
   * - R3
     - signoff's logic check gives each input vector 6 ns at a corner without
       Liberty, far less than the seed INV_1 needs to settle at the slow and
       skewed 0.5 V corners, so every cell failed logic at four of the six
       corners.
     - high
     - signoff/hebal.toml sets ``step_ns`` in [library] to at least twice
       the slowest settle time at the slowest 0.5 V corner, 4500 ns since
       the cells were tuned, and the sizing loop keeps no point that settles
       later than half of it.
     - signoff's logic check of every logic cell at all six corners in CI.
       The settle benches give the resets at sf as the slowest settle times
       of the seeds, in Cells, section Settle time of each cell, and of the
       tuned cells in Sizing loop, section Results. tests/settle.test runs
       each settle bench with ideal cells, and tune-loop-settle checks the
       loop's limit.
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
     - The two th22 faults in signoff's faults check, each built with
       ``make paint CELL=TH22_1``. The TH34W2_1 faults are not built yet,
       ``plan:fault:th34w2_weight_swap`` and
       ``plan:fault:th34w2_weight_swap_schematic``.
   * - R8
     - The sizing loop had no rank for an evaluation that yields no figure, no
       lower bound on widths, and it kept moves below the noise-margin floor
       when the seed started there.
     - medium
     - Proposals are clamped to the minimum width, an evaluation without a
       figure ranks below every measured point and is logged, a move is kept
       only at or above the floor, and a seed below the floor puts the cell
       on the miss list.
     - loop/tune.tcl, and tests/tune.test: tune-rank-failed, tune-rank-floor
       and tune-rank-edp rank a failed evaluation, a point 1 uV below the
       floor and unequal EDPs in both orders, tune-clamp-least clamps at the
       least width, and tune-loop-seed-below-floor and tune-loop-never-worse
       run the loop on synthetic tables. The loop ran on the four logic
       cells, reports/tune/CELL.csv.
   * - R9
     - A characterisation session that kept every transient grew with each
       point, so the larger cells would need gigabytes a session, and eight
       sessions at once would exceed the machine's memory.
     - medium
     - Transient steps are capped at each point's scale, and each point's
       vectors are destroyed after its measures.
     - char/characterise.tcl caps the step and destroys the vectors of each
       point, and prints the largest size of any session as ngspice's rusage
       gives it. In the .ci/run of commit 1170d4e the largest session was
       the leakage session of TH34W2_1 at tt_025C_0v50, one instance for
       each of 27 states, at 390 MB. Tests char-largest-first and
       char-largest-second check the pick with unequal sizes in both
       orders.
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
       ramp at its input and once driven. With the ideal ramp the EDP is
       27.059, 26.262, 22.298 and 22.089 fJ·ns at k = 1, 1.1, 2 and 4, falling
       2.9 % at k = 1.1 and 18.4 % at k = 4. Driven through a fixed seed INV_1
       whose delay and charge are counted, it is 65.624, 67.566, 91.703 and
       174.255 fJ·ns, rising 3.0 % at k = 1.1. The run is
       study/edp_input_load.tcl, which writes
       reports/study/edp_input_load.csv. The driven input is now the
       definition in Measurements, and benches/edp_CELL.sp measure it on the
       extracted cells for the goals and the loop. The block case, a cell
       driving four of its own kind, was not simulated.
     - benches/edp.tcl and tests/edp.test, whose test edp-study-inv finds
       the bench on the schematic INV_1 within 0.1 % of the study's
       figures.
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

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Stacks scaled from INV_1 by their depth do not fit the device area. A
       two-high set stack at twice 0.65 um needs 1.30 um of nfet against
       1.035 um of room, and a four-high TH34W2 reset stack at four times
       1.0 um needs 4.0 um of pfet against 1.195 um, so every paint script
       would refuse its seed.
     - medium
     - A device wider than its stripe is given in the CDL as equal parallel
       devices, each painted as a finger, and seeds are chosen by hand within
       the room and stated in the CDL.
     - tests/fingers.test, which paints two parallel nfets of 0.65 um as two
       fingers and matches them with ``signoff extract`` against a CDL of one
       1.30 um nfet, and TH22_1, TH23_1 and TH34W2_1 drawn at seeds within
       the room of their stripes.
   * - R12
     - signoff puts the library's extracted cell in place of any cell that a
       deck names, so an edp bench whose driver and load are INV_1 measures
       with the tuned INV_1, and a TH22 made 10 % worse would still meet its
       seed bound.
     - high
     - The driver and the load are a subcircuit of kit devices at the INV_1
       seed widths, inside the bench, and the loop evaluates through the same
       deck.
     - benches/edp.tcl refuses a deck that instances a library cell other
       than the cell under test, and tests edp-cells-inv-driver,
       edp-cells-kit, edp-cells-defined and edp-cells-committed in
       tests/edp.test check it on a deck whose driver is INV_1 and on the
       committed decks. The goals of ``signoff run`` bound each logic cell by
       the EDP of its seed through these decks, and the loop evaluates every
       trial through the same deck. Test tune-reduced runs the loop on INV_1
       for three evaluations and compares its seed row with a fresh
       ``signoff sim`` of the edp bench on the committed INV_1, within 1 %.
       The committed INV_1 is the tuned point, so the test ties the loop's
       figure to the bench and does not read the goal's bound.
   * - R13
     - One specify block cannot fit both Liberty corners, because a
       fanout-of-4 INV_1 takes about 80 ns at 0.5 V and 60 ps at 1.8 V, and
       signoff judges each cell at every corner.
     - high if signoff judges specify at each corner
     - The first INV_1 Liberty is run through the liberty check at once, and
       the 1.8 V corner moves into a configuration of its own if it fails
       there.
     - The liberty check of ``signoff run`` passed with the specify delays
       of the 0.5 V Liberty in every model, with one specify item a cell and
       all four passing. No second configuration was needed, and the 1.8 V
       corner stays in signoff/hebal.toml.
   * - R14
     - The input capacitance of a TH22 depends on its state. Pin A took
       3.70 fF with B high and 2.68 fF with B low at 1.8 V, a ratio beyond the
       factor of 1.35 of the arcs check whichever state is tabulated.
     - medium
     - Each input is measured in a switching and a holding state, both are
       reported, the geometric mean is tabulated, and a spread over 1.35
       squared is a miss.
     - The characteriser measures each input in switching and holding side
       states, as Characterisation gives in the section Figures. In the
       libraries of the seeds, commit 09780a8, the largest ratio of switching
       to holding charge was 1.20, for TH23_1 pin A at 1.8 V with 4.55
       against 3.79 fF, and TH22_1 pin A at 1.8 V took 4.28 against 3.62 fF.
       In those of the tuned cells, commit 6f13ac4, the largest is 1.17, for
       TH23_1 pin A at 1.8 V with 3.96 against 3.39 fF. No pin is a miss. The
       figures of 3.70 and 2.68 fF came from a schematic simulation of the
       plan's review, which was not run in this repository.
   * - R15
     - The limit of CI on two cores holds only if each stage keeps both cores
       busy. At one busy core the 100 core-minutes take 71.5 wall minutes.
     - medium
     - Stages are also given in wall minutes on two cores, from measured
       parallelism, as the library grows.
     - The stage times printed by .ci/run. The whole run on two cores is
       ``plan:ci:two_core_run``.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Under areaid.standardc the kit's Magic tech extracts a narrow nfet as
       special_nfet_01v8, and the combined models have no nfet_01v8 below
       0.42 um. A CDL line nfet_01v8 W=0.36 names a device that no layout
       gives, and the study's 0.36 um point used the discrete nfet_01v8
       model.
     - medium
     - A narrow nfet is special_nfet_01v8 from 0.36 um, and nfet_01v8 starts
       at 0.42 um, in the CDL reader, the paint and extraction path and the
       study. Magic extracts special_nfet_01v8 only up to 0.41 um, so the
       reader takes it from 0.36 to 0.41 um.
     - The width cases of tests/cdl.test, tests paint-special-036 and
       paint-special-041, which paint and extract the narrow nfet, and the
       narrow table of Process balance study, which test pbf-study-8 compares
       with a second simulation. In a trial in a scratch tree,
       ``signoff extract`` matched a CDL line special_nfet_01v8 W=0.5 against
       an extracted nfet_01v8, so signoff does not tell the two names apart,
       and the reader's ranges are the check.
   * - R17
     - ``tapcell -distance`` staggers taps between rows, so a core narrower
       than about twice the distance gets rows without a tap, and a row count
       is the wrong test because a row pair shares its well.
     - low
     - The distance is taken from the core width and capped at 13 um, and
       the flow checks after tapcell that every well band holds a TAP.
     - block/checks.tcl, which block/flow.tcl runs after tapcell, and
       tests/flow.test, which tests the tap distance and the well bands at
       their limits. In the ``make block`` run of slice4 every well band
       holds a TAP, and signoff's routed check finds no DRC error.
   * - R18
     - Pin A of TH22_1 covered track 4 at x = 1.68 and 2.16 um but stopped
       0.03 um short of the mcon square there, and only x = 1.2 um had a tab.
     - low
     - Every grid point inside a pin's li1 has the whole 0.17 um mcon square
       inside that li1. Pin A of TH22_1 is one bar from y = 1.55 to 1.75 um,
       and the li1 of pin Y at the feedback via reaches x = 1.765 um, where
       the same test found it 0.04 um short of the square at
       (1.68, 2.035) um.
     - tests/pin_grid.test, which reads every committed LEF, with cases
       5 nm short of the rule.
   * - R19
     - Both TH22_1 stacks sit at their floorplan's limits, set 0.9 of 0.9 um
       and reset 1.08 of 1.085 um, so a wider floorplan that frees only the
       set stripe leaves the reset stack unable to grow.
     - low
     - TH22_1's floorplan is drawn again within nine sites, with both stack
       contacts on one level, and leaves the set stack 0.97 um and the reset
       stack 1.185 um. The loop paints a trial one site wider where a paint
       script gives such a floorplan, and no library cell needs one.
     - tests/rooms.test paints TH22_1 with every stripe at its largest width,
       clean in drc and lvs. paint-th22-set-wide and paint-th22-reset-wide
       refuse 5 nm more. The TH22_1 run of reports/tune/TH22_1.csv measured
       both stacks moved up (evaluations 3 and 5). tests/floorplan.test and
       tune-growth-1 to 6 cover floorplans of three and four sites.
   * - R20
     - The finger procedure chooses the fewest fingers that fit, so two
       0.5 um pfets paint as one 1.0 um device, and a loop that narrows a
       two-finger group changes its finger count.
     - low
     - The CDL gives a group of fingers as equal parallel devices, one a
       finger, and the paint script paints each as a finger. A device wider
       than its stripe is refused rather than split.
     - fingers-paint-4 paints a two-finger group narrowed to 0.45 um as two
       gates of 0.45 um, and tune-fingers-1 narrows both fingers of a group
       in a trial CDL and keeps their count.

Findings of the fifth review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The hvt pair cannot meet the base library's settle limit. A TH34W2 of
       the base topology with nfet_01v8 at 0.68 um and pfet_01v8_hvt at
       1.19 um resets into 2 fF in 5.7 us at tt and 52 us at sf, against a
       limit of 2250 ns, so every hvt cell would start as a miss and the
       logic check would fail at ss and sf with step_ns 4500.
     - high
     - The hvt configuration has its own step_ns and settle limit, fixed from
       the settle times of its seeds at every 0.5 V corner before tuning, and
       its pfet groups may take several fingers.
     - Not built yet. The hvt option is plan:hvt:library in signoff/pending.
   * - R22
     - signoff's routed check needs every row cell in the block. TH12_1_HVT
       had no role in an hvt slice, and the wider drives had none in adder4.
     - high
     - The hvt block is the slice with a reset ORed through TH12_1_HVT into
       each acknowledge. The wider drives are INV_4 and BUF_4, with roles in
       adder4, and TH22_4 is dropped.
     - Not built yet. The hvt block and the wider drives are
       plan:hvt:library and plan:drives in signoff/pending. The Release 3
       cells have no role in slice4, and each has a row
       hebal:routed:uses/CELL there until adder4 (plan:block:adder4) gives
       it one.
   * - R23
     - The transistor-level adder costs 22 to 29 s of one core a simulated
       microsecond, and an addition takes about 3.2 us, so eight additions
       in CI would take 570 to 750 s against a stage budget of 120 s.
     - medium
     - CI runs two additions and compares them one by one with the committed
       report, and ``make adder-energy`` runs eight runs of eight additions
       from reset, one a core.
     - Not built yet. adder4 is plan:block:adder4 in signoff/pending.
   * - R24
     - An energy check from switched capacitance alone fails on a correct
       adder, because the internal energy of TH22_1 is two to three times its
       load's C·VDD².
     - medium
     - The estimate sums C·VDD² of every net and the Liberty internal energy
       of every cell output edge, from the Icarus toggle counts, within a
       factor of 1.5.
     - Not built yet. adder4 is plan:block:adder4 in signoff/pending.
   * - R25
     - Tie cells at the least width miss their own 10 mV bound under 1 nA of
       load, TIEHI at sf and TIELO at fs.
     - medium
     - Each pull device is seeded at 1.19 um, TIELO's as two fingers of
       0.595 um, and each CDL says why.
     - The rows TIEHI_drop and TIELO_drop, which the benches tie_TIEHI and
       tie_TIELO measure at every corner, and the faults tiehi_narrow_pull
       and tielo_narrow_pull, which narrow the pull device and fail them.
       In ``signoff sim --schematic`` on this machine, TIEHI with its pfet at
       0.42 um dropped 32.5 mV at sf and TIELO with one nfet of 0.42 um rose
       23.3 mV at fs, above the review's 27.7 and 21.1 mV. The cause of the
       difference was not found.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - At fs, 0.45 V and 125 C, hysteresis cells lost stored 1s or missed
       sets under mismatch, and the ORs lost their low.
     - high
     - Hold nfets of about 1 um, wider set paths and wider OR nfets.
     - The walk rows and their faults.
