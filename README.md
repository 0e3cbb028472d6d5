# Tilco

Tilco is an open library of upset-hardened latches, clock gates and clock
multiplexers for IHP SG13G2 at 1.2 V, for detector read-out and small-satellite
teams. Every cell is drawn on the library's own 5.04 um row, where each NMOS
row and each PMOS row that drives a storage node sits inside a closed guard
ring: a ptap1 ring around the NMOS devices and an ntap1 ring around the PMOS
devices. The row template, its rule arithmetic and its ring rules are in
[doc/template.rst](doc/template.rst).

## Cells

| cell | function | ports | storage nodes | rings | width | state |
|---|---|---|---|---|---|---|
| `tilco_inv_2` | inverter, drive 2 | A Y | none | none | 4 sites, 1.92 um | layout, LVS, LEF, Liberty, Verilog |
| `tilco_celem2_1` | static two-input C-element | A B Y | Y, Yb | ptap1 and ntap1 around all 14 devices | 11 sites, 5.28 um | layout, LVS, LEF, Liberty, Verilog, node bench |
| `tilco_ldutlatch_1` | double-node-upset-tolerant latch, 78 transistors, written without contention | D GATE Q | S1 to S5, S1b, S2b, S4b | ptap1 and ntap1 around their drivers | not drawn | schematic, node and pair benches on the schematic |
| `tilco_dicelatch_1` | DICE latch, 24 devices | D GATE Q | X0 to X3 | a ptap1 and an ntap1 ring for each half | 38 sites, 18.24 um | layout, LVS, LEF, Liberty, Verilog, node bench |

All cells use `VDD` and `VSS` on Metal1 rails centred on the bottom and top
edges. Pins are on Metal1 and each holds a full Via1 landing on a crossing of
a horizontal Metal1 track and a vertical Metal2 track. The site is
`tilco_site`, one Metal2 track wide and one row high, SYMMETRY Y. Every
figure of the row (site, row height, tracks, wells, rings) is given once in
[common/row.txt](common/row.txt), which the layout, the ring deck, the block
flow and the track file read; [doc/template.rst](doc/template.rst) gives the
reason for each.

`blocks/central`, a 16-stage Muller pipeline with a DICE latch, which uses
every drawn cell, is placed and routed with OpenROAD on the library's own tracks
(`views/openroad/tracks.tcl`); see [doc/blocks.rst](doc/blocks.rst). The
rest of the library (the LDUT latch's layout, its Liberty and Verilog,
the clock gate, the clock multiplexer, drive-4 cells, ties, tap and fill) and the
block `blocks/siso4` are not built yet. Each is a row of
[signoff/pending](signoff/pending) with its reason.

## Each cell's sources

| file | tool | holds |
|---|---|---|
| `cells/CELL/CELL.sch`, `CELL.sym` | xschem | the schematic, with `sg13_lv_nmos`, `sg13_lv_pmos`, and one `ptap1` or `ntap1` for every ring and tie row |
| `cells/CELL/CELL.tcl` | Magic, kit tech file | the layout, drawn with the procedures of `layout/template.tcl` |
| `cells/CELL/CELL.yaml` | Tcl (tcllib yaml) | function, ports, storage and sensitive nodes, declared pairs, rings and the nodes that each ring guards, tie rows |

You can write node names in a spec file as plain words, because the reader
keeps `Y` and `N` as names, not booleans. A storage node, ring or tie that
the schematic lacks stops the build.

## Build and test

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Magic,
xschem, Netgen, KLayout, ngspice, OpenROAD with OpenSTA, the
OpenROAD-flow-scripts platform `ihp-sg13g2` under `$FLOW_HOME` (default
`/opt/orfs/flow`, for its layer map and extraction rules), Tcl with tcllib,
and `signoff`, the
sign-off command installed on the build machine. The project needs `signoff`
and never copies or wraps its checks.

    make        # builds every view into build/
    make test   # tcltest suites, rebuild, then signoff run

| target | writes |
|---|---|
| `make cdl` | `build/cdl/CELL.cdl`, xschem LVS netlist with the kit's xschemrc, checked against the spec file |
| `make gds` | `build/mag/CELL.mag`, `build/gds/CELL.gds` (Magic batch, kit magicrc) |
| `make lef` | `build/lef/CELL.lef` and `build/lef/tilco_site.lef` |
| `make extract` | `build/extracted/CELL.spice` (`signoff extract`) |
| `make lib` | `build/lib/tilco_typ_1p20V_25C.lib` and `build/lib/tilco_slow_1p08V_125C.lib` (`char/characterise.tcl` on the extracted netlists) |
| `make verilog` | `build/verilog/CELL.v`, models with `specify` delays from the typical Liberty (`char/verilog.tcl`) |
| `make tracks` | `build/openroad/tracks.tcl`, the routing tracks of the row table (`layout/tracks.tcl`) |
| `make block` | `build/block/central.odb`, `.def`, `.gds`, `.spef`, the pin access report and the timing report of each corner (OpenROAD, KLayout and OpenSTA; [doc/blocks.rst](doc/blocks.rst)) |
| `make rules` | `build/rules/CELL.json`, the ring rule deck `rules/rings.drc` on every drawn cell ([doc/rings.rst](doc/rings.rst)) |
| `make views` | copies the built LEF, CDL, Liberty, Verilog and track file over `views/`, after a change to a cell or to the row table |
| `make signoff` | `signoff run signoff/tilco.toml` |
| `make suites` | runs the tcltest suites alone (`tclsh tests/all.tcl`), without the rebuild and sign-off |
| `make compare` | `char/compare.tcl` (the inverter and the DICE latch against `sg13g2_inv_2` and `sg13g2_dlhq_1`) `char/drive.tcl -write-reference` (the drive figures of `sg13g2_dlhq_1`, `char/kit_drive.txt`) and `inject/compare.tcl` (the node benches of `sg13g2_dlhq_1` and the Tilco cells through `signoff sim` at both corners, `inject/qpair.txt`, and the hardened setup of both latches into their spec files), writing `doc/generated/` (not part of CI; the parts took between 1 and 20 minutes each on 8 cores); `tclsh inject/compare.tcl -hardened CELL` finds one latch's hardened setup alone |
| `make study` | setup, hold, pulse width and D to Q of the LDUT schematic beside the extracted `sg13g2_dlhq_1`, `doc/generated/ldut_schematic_timing.rst` (`char/study.tcl`), and the write-path study of both latches on the decks of `tests/cases/dice/` and `tests/cases/ldut/`, `doc/generated/writepath_dice.rst` and `writepath_ldut.rst` (`char/writepath.tcl`: drive, node with hardened setup, pair and diagonal setup runs of every variant at both corners; about 70 minutes on 4 cores, not part of CI); `tclsh char/study.tcl CELL NETLIST SPEC ?-points 'i,j ...'?` runs one study deck, at chosen points of the constraint grid |

A missing or garbled schematic, layout script or spec file stops the build
with an error that names the file, and nothing under `views/` changes. The
environment of the build machine may set `PDK` to another kit, so every
tool call sets `PDK=ihp-sg13g2` itself.

`make test` runs the tcltest suites, `make all`, `make rules` and `signoff run`.
It prints each stage's wall time, then `signoff/pending` whole,
and ends with a line `N passed, N failed`. `.ci/run` installs what it uses, works with an empty
HOME and calls `make test`.

## Sign-off

`signoff run signoff/tilco.toml` judges the library. Only a last line
`SIGNOFF PASS` means signed off. While items of the specification are not
built, the run ends `SIGNOFF OPEN`, and every failing item stands in
`signoff/pending` with its reason. `signoff/tilco.limits.toml` is the
specification's part and is an exact copy of the locked file.

For the three drawn cells, `drc`, `abutment`, `lvs`, `pex`, `lef`,
`original` and `rebuilt` pass, and `routed` passes for all three in
`blocks/central`. `signoff`'s LVS reduces `ptap1` and `ntap1` to wires, so it
cannot show that the ring devices are drawn. The ring deck's `ring.match`
stands in for that, and a row whose reason starts with 'tool:' says so.
The planted fault `tests/faults/ring_contact.patch` removes one ring
contact of `tilco_celem2_1` and must make `make rules` fail on `ring.tie`.

`logic`, `liberty` and `arcs` pass for the three drawn cells, with one
exception. `signoff`'s hold check on a latch watches only Q, so on the DICE
latch it finds three hold entries more than 30 % longer than where Q alone
is undisturbed. The project's hold rule also holds every storage node
within 10 % of the supply, and at those points a storage node already
leaves its value (X0 dips by 16 % of the supply at the slow corner). The
three items stand in a pending row whose reason starts with 'tool:', and
the project's rule is kept.

## Ring rule deck

`rules/rings.drc` checks that every NMOS and PMOS that drives a storage node
lies inside a closed ring of its tap kind, that each ring's own bars carry
contacts strapped to the rail at most 6.0 um apart along the ring, that the
rings match those of the spec file and the CDL, and that the drains of each
declared pair are at least 1.44 um apart. All three drawn cells pass. The rules,
the report and the test layouts are in [doc/rings.rst](doc/rings.rst).

## Liberty and Verilog

`char/characterise.tcl` characterises every laid-out cell at both corners
with ngspice on the netlist of `signoff extract`, with the kit's thresholds
(50 % delay, 20 % to 80 % slew), a straight-ramp input and the 7 by 7 slew
and load grid of the kit's inverter of the same drive. It writes delay,
slew and energy tables, pin capacitance and leakage in every input state
(ns, pF, pJ, pW). The C-element is a `statetable` cell with one arc a
related pin and edge, each with `when` on the other input.

A latch is a `latch (IQ,IQN)` cell with D to Q and GATE to Q arcs, and
`char/constraints.tcl` finds its `setup_falling` and `hold_falling` tables
of D (4 by 4, D slew by GATE slew, as the kit's `CONSTRAINT_4x4`) and the
`min_pulse_width` of GATE. Every point is a bracketed secant search that
simulates both ends of its bracket first and ends at 2 ps, seeded from its
neighbour. A setup passes when Q arrives no more than 10 % later, counted
from the D edge, than with D far ahead, and Q and every storage node of the
spec file hold the new value 5 ns after the closing edge. A hold passes
while no judged node moves by more than 10 % of the supply toward the other
rail. A pulse width must write both values by the setup's two conditions,
counted from the opening edge. The Verilog model takes the worst value of
each table into `$setuphold` and `$width`. `make study` runs the same
searches on the LDUT schematic and the kit latch
([doc/cells/ldutlatch.rst](doc/cells/ldutlatch.rst)).

`views/lib/` and `views/verilog/` hold the committed copies, which
`signoff run` compares with a fresh build. The kit comparison is in
[doc/comparison.rst](doc/comparison.rst).

A latch's Liberty is only useful if the cells of a block can drive it as
the timer assumes. The drive bench (`char/drive.tcl`, the bench
`CELL_drive` at both corners) drives D from `sg13g2_inv_1` of the kit's
SPICE netlist, with a 50 ps ramp on the inverter's input, GATE high and
1 fF on Q. It prints whether Q and every storage node reach each new value
within 10 % of the supply within 4 ns (`written_rise`, `written_fall`) and
the delay from the inverter's input to Q. An edge that is not written has
no delay figure. It also drives D and GATE from ideal sources and prints
the charge over one edge divided by the swing (D with GATE high and low,
1 fF and 20 fF on Q, so that a D pin that drives Q shows), the energy of
one GATE cycle, and the ratio of the largest D and GATE charges to those of
`sg13g2_dlhq_1` on the same bench (`char/kit_drive.txt`, written by
`make compare`). Where the cell has a Liberty view, OpenSTA times the same
two cells with the kit's Liberty and the project's, GATE a clock with a
20 ns high phase, and the bench prints the difference in percent
(`sta_diff_pct`). The `[[spec]]` rows ask for both values written, the
charge on D at most 3 times and on GATE at most 4 times the kit latch's,
and STA within 10 %. For `sg13g2_dlhq_1` itself, the bench is within 2.0 %
of OpenSTA at both corners (`tests/drive.test`).

## Upset injection

`inject/` measures the critical charge of every net of a cell on its
extracted netlist, and strikes its declared pairs at the pair charge Qpair.
`signoff run` runs `tilco_celem2_1_nodes` at both corners, and its row
`celem2_least_qcrit` holds the C-element to the least critical charge of
the kit's `sg13g2_dlhq_1` at `qint` (17.2 fC). The C-element's least is
39.8 fC at `typ_1p20V_25C` and 27.4 fC at `slow_1p08V_125C`. The method,
the tables of both cells and Qpair are in
[doc/hardening.rst](doc/hardening.rst).

`tilco_ldutlatch_1` exists as a schematic of 78 transistors, chosen by the
write-path study of [doc/cells/ldutlatch.rst](doc/cells/ldutlatch.rst). It
writes without contention: clocked inverters from one input inverter write
its nodes in three clock groups, and every device that restores a written
node is clocked off while GATE is high. Its benches run on the schematic
inside `signoff run` until the layout is drawn: it recovers from all ten
declared pairs in every hold state at both corners (row
`ldut_pairs_recovered`, at least 90 %), no single strike upsets it below
the pair charge (row `ldut_least_qcrit`), every net and pair struck at
Qpair recovers within 1.0 ns with 2 fF on Q (row `ldut_recovery`), and
`sg13g2_inv_1` writes it with D and GATE charges within the drive rows.
The pair bench also strikes four undeclared pairs of a review draw and
prints them as misses where they do not recover. The planted fault
`tests/faults/ldut_feedback_cut.patch` cuts the feedback input Q of the
three module C-elements and must make the first row fail.

Each latch's spec file states its hardened setup, the least lead of D
over the closing GATE edge at which every strike of the edge set (each net
above Qpair, and each declared pair that recovers) delivered at the closing
edge or 100 ps later still leaves the new value. `make compare` finds it by
bisection, and the node bench of each latch checks it inside `signoff run`
(rows `dice_edge_*` and `ldut_edge_*`): every strike recovers at the stated
lead and one fails at 0.9 times it. The LDUT latch's figure, with 2 fF
on Q, misses its target of twice the kit latch's setup, which
`signoff/pending` records ([doc/cells/ldutlatch.rst](doc/cells/ldutlatch.rst)).

`tilco_dicelatch_1` is drawn, and its node bench runs on its extracted
netlist inside `signoff run`. Its storage nodes survive 1 pC; its least
critical charge is at its clock copies, 252.5 fC and 155.4 fC at the two
corners (row `dice_least_qcrit`, at least 109.5 fC), and none of its six
declared pairs recovers in every hold state, as a DICE is expected to fail
([doc/cells/dicelatch.rst](doc/cells/dicelatch.rst)).

## Documents

| file | contents |
|---|---|
| [doc/template.rst](doc/template.rst) | row, tracks, wells, ties, rings, and the vertical budget of a ringed cell |
| [doc/cells/dicelatch.rst](doc/cells/dicelatch.rst) | the DICE latch: circuit, sizes, clock split, node and pair strikes, layout |
| [doc/cells/ldutlatch.rst](doc/cells/ldutlatch.rst) | the LDUT latch: reconstruction from Section 3.1 of the reference paper, readings and their pair tables, departures, node table, write check |
| [doc/comparison.rst](doc/comparison.rst) | Tilco cells against the kit's, through the same benches |
| [doc/hardening.rst](doc/hardening.rst) | upset injection: strike, hold states, search, pair strikes, critical charge tables and Qpair |
| [doc/blocks.rst](doc/blocks.rst) | the central block: design, row filling, tracks, flow, pin access and timing |
| [doc/rings.rst](doc/rings.rst) | the ring rule deck: rules, exit codes, report and test layouts |
| [doc/design_review.rst](doc/design_review.rst) | findings of the design review and the tests that cover them |
| [doc/ci_budget.rst](doc/ci_budget.rst) | measured stage and check times, and the projection for sixteen cells |
| [cells/tilco_celem2_1/notes.rst](cells/tilco_celem2_1/notes.rst) | C-element topology, sizes and layout |

## Licence

Tilco is released under the Apache License 2.0, whose full text is in
[LICENSE](LICENSE). You may use the cells, scripts and views in your own
tape-out under its terms.
