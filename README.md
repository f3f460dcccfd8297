# hebal

hebal is a standard-cell library of null-convention (NCL) threshold gates for
the SKY130 process. The cells are specified from 0.45 to 0.55 V and from -40 to
125 C at every process corner. Below 0.45 V, only the typical corner is
specified, down to 0.3 V. doc/cells.rst gives how each cell meets this, and
where below 0.45 V each state-holding cell stops keeping its values. Every cell
is painted by a Magic Tcl script on a common template, its device widths come
from its hand-written CDL, and the library is signed off by the machine's
`signoff` command. The process balance study of Release 1 (doc/study.rst)
measured the kit's two device pairs and confirmed nfet_01v8_lvt with pfet_01v8
for 0.5 V. The sizing loop (doc/loop.rst) tunes the widths of each cell against
its EDP under the noise-margin floor and a bound on its settle time, and the
slice of the adder (doc/block.rst) is placed and routed from the central cells.
The full 4-bit dual-rail NCL adder, adder4, completes Release 3 and is not
built yet.

## Set-up

```
make
make test
```

`make` paints every cell, writes its LEF, extracts it with `signoff extract`,
writes the two Liberty files and writes the Verilog models with their specify
delays, all under build/. `make test` runs the stages unit, views,
characterise, block and signoff, which run the unit tests, rebuild every view,
place and route the proof block and run `signoff run signoff/hebal.toml`
whole. `make test` fails when signoff ends in FAIL or ERROR, and when it
passes, its last line is the verdict of signoff. When it fails, the verdict is
the last line of build/signoff.out.

| stage | .ci/run of commit 269af51 on 8 cores | .ci/run of commit 3953d9f under `taskset -c 0,1` |
|---|---|---|
| unit | 254 s | 206 s |
| views | 18 s | 14 s |
| characterise | 122 s | 242 s |
| block | 24 s | 15 s |
| signoff | 571 s | 610 s |
| whole run | 989 s | 1087 s |

Commit 3953d9f had four logic cells, no walk benches and fewer unit tests, so
its times are lower bounds for a 2-core run of the present library.

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
signoff/pending, with its reason. That list also holds every cell, fault and
part of the plan that is not built yet.

signoff's lock check compares signoff/hebal.limits.toml with the locked copy
in ../shared/lock, so the checkout needs the folder shared/ beside it. Without
it signoff reports the lock check as not applicable and compares nothing.

Every goal but `make clean` and `make adopt` needs the kit, and stops at once
with one line naming PDK_ROOT when `$PDK_ROOT/sky130A` holds no kit.

## Needed tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, specification and rebuilt views |
| Magic 8.3 with the sky130A tech | painting, GDS and LEF |
| OpenROAD | placing and routing the proof block (block/flow.tcl) |
| ngspice 45 | benches, through signoff and the unit tests, and the characteriser |
| Netgen, KLayout, Icarus Verilog | used by signoff; Icarus Verilog also by the unit tests |
| Python 3 with KLayout's `klayout` module, as `$PYTHON_EXE` or `python3` | cells/marking.py, the check of areaid.standardc in the unit tests |
| tclsh 8.6 with tcltest | the unit tests, the characteriser and the Verilog writer |
| GNU make | the build |
| GNU patch | the unit test that every planted fault applies exactly |
| sky130A under `$PDK_ROOT` | the process kit |

.ci/run installs the Debian packages among these when they are missing and
stops with a message when any of the others is.

## Make targets

| target | result |
|---|---|
| `make` or `make views` | build/mag, build/gds, build/lef and build/extracted for every cell, the Liberty files in build/lib, the Verilog models with specify delays in build/verilog and the edp and walk benches in build/benches |
| `make paint CELL=NAME` | the layout of one cell (all cells without CELL) |
| `make lib` | build/lib/hebal_tt_025C_0v50.lib and hebal_tt_025C_1v80.lib, by char/characterise.tcl (doc/characterisation.rst) |
| `make adopt` | copies the LEF and Verilog views of every cell and the Liberty files from build/ into the committed lef/, verilog/ and lib/, and refuses, copying nothing, when a view is missing or older than its sources, or a source is missing |
| `make unit` | the tcltest suite (tests/*.test), which runs the reduced study |
| `make study` | the process balance study: reports/study/*.csv, its plots and doc/study.rst, in under a minute on 8 cores (doc/study.rst gives the time of the run that wrote it) |
| `make study-reduced` | the study at tt and sf, 0.5 V and 25 C for a few sizes, into build/study/reduced |
| `make benches` | the edp benches build/benches/edp_CELL.sp of every logic cell but the tie cells, by benches/edp.tcl, and the walk benches build/benches/walk_CELL.sp of every state-holding cell, by benches/walk.tcl |
| `make tune CELL=NAME` | the sizing loop on one cell, reports/tune/NAME.csv (doc/loop.rst) |
| `make accept CELL=NAME` | the widths of the best point of reports/tune/NAME.csv written into the cell's CDL |
| `make block` | the proof block slice4 placed and routed in build/block (odb, DEF and GDS) and its report reports/block/slice4.txt, in about 15 s (doc/block.rst) |
| `make signoff` | `signoff run signoff/hebal.toml`, passing on SIGNOFF PASS or OPEN |
| `make test` | the stages unit, views (paint, lef, extract and benches), characterise (lib and verilog), block and signoff, with the time of each stage |

The committed views in lef/, lib/ and verilog/ must equal the ones just built,
and signoff's rebuilt check compares them. A paint that fails removes every
view of its cell under build/.

## Studies

| command | result |
|---|---|
| `make study` | the process balance study, as in the table above |
| `tclsh study/pbf.tcl --reread` | the reports and doc/study.rst written again from the logs of the last `make study` in build/study/full, with no simulation |
| `tclsh study/edp_input_load.tcl` | the EDP input-load study, reports/study/edp_input_load.csv, in about 10 s |
| `tclsh study/hold_margin_ramps.tcl`, after `make views` | the DC restart and the ramp times of the state-holding bench, reports/study/hold_margin_dc.csv and hold_margin_ramps.csv, in about 15 s |

## Repository

| folder | content |
|---|---|
| cells/ | template.tcl, the CDL reader, the paint and abstract drivers, and one folder a cell |
| char/ | the ngspice runner, the characteriser, the Liberty writer and the Verilog model writer |
| block/ | the proof block's netlist, the OpenROAD flow, its checks and the Magic script that writes its GDS |
| benches/ | specification benches (noise margin of combinational and state-holding cells, settle time, drop of the tie cells, TAP and FILL supply current), the edp benches and the walk benches of stored values, each with its generator |
| loop/ | the sizing loop |
| signoff/ | hebal.toml, the locked hebal.limits.toml and the list of open items |
| lef/, verilog/ | committed views |
| lib/ | committed Liberty files, one a corner |
| tests/ | tcltest files, cases/ written by the project and faults/ with the patches of the planted faults |
| doc/ | reference manual: template, cells, measurements, characterisation, process balance study, proof blocks, design review |
| study/ | the process balance study (pbf.tcl, balance.tcl, plot.tcl and the template of doc/study.rst) and the EDP input-load study |
| reports/ | short committed reports of the studies, the block and the tuning runs, each naming its generator |

## Cells

| cell | function | state |
|---|---|---|
| INV_1 | Y = !A | drawn |
| TH22_1 | C-element with hysteresis: Y sets when A and B are 1, resets when both are 0, and holds otherwise | drawn |
| TH23_1 | threshold gate 2 of 3 with hysteresis: Y sets when at least two of A, B and C are 1, resets when all are 0, and holds otherwise | drawn |
| TH34W2_1 | threshold gate 3 of 4 with A of weight 2 and hysteresis: Y sets when 2A + B + C + D reaches 3, resets when all are 0, and holds otherwise | drawn |
| TH12_1 | threshold gate 1 of 2, the OR Y = A + B | drawn |
| TH13_1 | threshold gate 1 of 3, the OR Y = A + B + C | drawn |
| INV_2 | Y = !A, with two fingers a side | drawn |
| BUF_2 | Y = A, an inverter driving an output stage of two fingers a side | drawn |
| TIEHI | HI = 1, the output port HI in place of Y | drawn |
| TIELO | LO = 0, the output port LO in place of Y | drawn |
| TH22_2 | TH22_1's networks with an output stage of two fingers a side | drawn |
| TH33_1 | threshold gate 3 of 3 with hysteresis: Y sets when A, B and C are 1, resets when all are 0, and holds otherwise | drawn |
| TH24COMP_1 | completion of two dual-rail pairs with hysteresis: Y sets when (A or B) and (C or D), resets when all are 0, and holds otherwise | drawn |
| TAP | ties VPB to VPWR and VNB to VGND | drawn |
| FILL | one site of rails, well and implants | drawn |

Every cell of Release 3 is drawn. adder4, the adder that uses them, is still
to be built, and signoff/pending lists it as plan:block:adder4. doc/cells.rst
describes the drawn cells.
