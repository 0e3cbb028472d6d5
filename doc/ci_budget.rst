CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores. The
times below were measured on ``tilco_inv_2`` and ``tilco_celem2_1`` by
``bash .ci/run`` in a clean clone of commit 4d8d8bb with an empty HOME, once
on all 8 cores of the build machine (``nproc`` = 8) and once held to 2 cores
with ``taskset -c 0,1``. They are a benchmark, not a timed test.

Stages
------

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores (s)
     - 2 cores (s)
     - budget on 2 cores
   * - installs (packages already present)
     - 0
     - 0
     - 3 min with the tcltest suites
   * - tcltest suites (79 cases: five Magic and xschem builds, 38 of upset
       injection, one of which extracts the C-element)
     - 21.0
     - 26.1
     - 3 min with the installs
   * - schematics, layouts, LEF (``make all``)
     - 0.5
     - 0.4
     - 4 min with extraction and the ring deck
   * - ``signoff run``, with ``tilco_celem2_1_nodes`` at both corners
     - 30.3
     - 55.2
     - 13 min for the benches and 15 min for the other checks
   * - whole ``.ci/run``
     - 52
     - 81
     - 60 min

With the LDUT latch's benches on its schematic and the feedback-cut fault,
a run of ``bash .ci/run`` in a clean clone of commit ba59c8f, held to 2
cores with ``taskset -c 0,1``, took 282 s in all: 38.8 s for the tcltest
suites (95 cases), 0.3 s for ``make all`` and 242 s for ``signoff run``, of
which ``spec`` took 228 s (both corners of three benches side by side with
``drc`` at 25 s and ``abutment`` at 42 s) and ``faults`` 14 s.

With the characteriser and the Liberty and Verilog views, a run of
``bash .ci/run`` in a clean clone of commit 853b697, held to 2 cores, took
369 s in all: 97.8 s for the tcltest suites (112 cases; the characteriser's
suite builds both Liberty files, about 60 s, which ``make all`` then finds
up to date) and 270 s for ``signoff run``. Inside it ``spec`` took 256 s and
``arcs``, which simulates every table again, 244 s, side by side; ``logic``
took 44 s and ``faults`` 14 s.

With the ring deck, a run of ``bash .ci/run`` in a clean clone of commit
b8e5502 on all 8 cores took 388 s: 137.7 s for the tcltest suites (144
cases), 4.3 s for ``make rules`` on both cells and the rest in
``signoff run``, where ``faults`` took 16 s with the ring-contact fault.
The ring deck's suite alone took 58 s, because each of its 30 cases starts
KLayout, which takes about 1.8 s before the deck runs. It grows by one run
a case, not by cell size, and ``make rules`` grows by about 2 s a cell.

The central block (``make block``) was timed in a clean clone of commit
0661309 on the 8-core build machine, each part run again on its own:
1.4 s for the OpenROAD session from floorplan to parasitics, 1.8 s for the
KLayout merge and under a second for OpenSTA at both corners, about 4 s
against the 5-minute line. ``routed`` inside ``signoff run`` took 6 s.

With the DICE latch drawn and placed in the central block, a run of
``bash .ci/run`` in a clean clone of commit 1202176 on all 8 cores took
344 s: 127.9 s for the tcltest suites (160 cases), 10.9 s
for ``make all`` with the block, 6.0 s for ``make rules`` on three cells
and 198.7 s for ``signoff run``, of which ``spec`` took 185 s. The DICE
latch's node bench took 39 s and 37 s at the two corners in ``signoff sim``
runs on the layout of commit 444b649, about 125 ms a struck run for 24
devices.
Held to 2 cores with ``taskset -c 0,1``, a clean clone of commit 0265120
took 474 s: 157.7 s for the tcltest suites, 8.9 s for ``make all``, 5.4 s
for ``make rules`` and 301.5 s for ``signoff run``, of which ``spec`` took
275 s.

With the shared Tcl in ``common/``, the row table and the generated track
file, a run of ``bash .ci/run`` in a clean clone of commit ddb2445, held to
2 cores with ``taskset -c 0,1``, took 501 s: 175.4 s for the tcltest suites
(174 cases, 13 of them in the row table's suite, which builds the
C-element and the track file on a changed row), 9.6 s for ``make all``,
5.9 s for ``make rules`` and 309.9 s for ``signoff run``, of which ``spec``
took 284 s and ``arcs`` 268 s side by side.

With the DICE latch's Liberty and its constraint searches, a run of
``bash .ci/run`` in a clean clone of commit e26d1c2, held to 2 cores with
``taskset -c 0,1``, took 1454 s: 1084.5 s for the tcltest suites (187
cases; the characteriser's suite builds both Liberty files, constraint
tables included, which ``make all`` then finds up to date), 10.9 s for
``make all``, 6.4 s for ``make rules`` and 352.4 s for ``signoff run``, of
which ``arcs`` took 311 s and ``spec`` 320 s side by side. Other work shared
the machine's 8 cores during that run, including the two cores it was held
to, so its times are upper bounds.

With the LDUT latch's 54-transistor schematic and the edge check in the
node benches of both latches, a run of ``bash .ci/run`` in a clean clone of
commit 3f4ca14, held to 2 cores with ``taskset -c 0,1``, took 1602 s:
1024.7 s for the tcltest suites (206 cases, with 413.7 s and 418.4 s for
the two corners of the Liberty build), 10.6 s for ``make all``, 7.4 s for
``make rules`` and 559.4 s for ``signoff run``, of which ``spec`` took
521 s and ``arcs`` 525 s side by side. Inside ``spec`` the LDUT latch's node
bench took 399.1 s and 393.9 s (1386 and 1370 struck runs, the edge step
and its ten pair strikes included) and the DICE latch's 59.7 s and 58.7 s
(386 struck runs). Before the edge step, in the run of commit e26d1c2, the
DICE latch's bench took 44.6 s and 43.6 s for 314 runs, so its edge step
costs about 15 s a corner. The LDUT latch's circuit changed between the two
runs, so its edge step is not separated there, and the benches now print
``edge_runs`` and ``edge_seconds`` of their own. The machine ran
the study's searches on its other six cores during this run.

Check groups of ``signoff run``
-------------------------------

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores (s)
     - 2 cores (s)
   * - spec (``tilco_celem2_1_nodes``, both corners side by side)
     - 30
     - 55
   * - drc (kit KLayout deck, each cell)
     - 7
     - 17
   * - abutment (every pair in every flip)
     - 6
     - 23
   * - lvs, pex
     - 1 each
     - 1 each
   * - lock, original, lef, rebuilt, logic, liberty, arcs, routed, spec
     - under 1 each
     - under 1 each

The checks run side by side, so on 2 cores the run takes about as long as
its slowest group.

Projection for sixteen cells
----------------------------

In the run of commit 3968952, with no bench beside them, ``drc`` took 7 s a
cell on 2 cores, so sixteen cells need about 2 minutes. The
abutment check places every pair of row cells in every flip, at most 500
junctions. Two cells give 4 ordered pairs and sixteen give 256, so the
junction count grows by up to 64 times and is then cut to 500. Scaling the
13 s of the two-cell array by the junction count gives at most about
7 minutes on 2 cores. LVS and extraction grow with the cell count and stay
under a minute. The layout part of ``signoff run`` for sixteen cells is
therefore projected at 10 minutes or less on 2 cores, inside the 15 minutes
that the plan gives to the rest of ``signoff run``. On 2 cores the checks
slow down while a bench runs beside them (``drc`` 17 s and ``abutment``
23 s in the run above). Characterisation and the block are not built yet and
have no measured time.

Characterisation
----------------

``char/characterise.tcl`` runs one ngspice process a table (the delay, slew
and energy tables of one arc share one process, and the leakage states one
more), at most ``nproc`` at once, one cell after the other. Measured on the
build machine:

.. list-table::
   :header-rows: 1

   * - cells
     - 8 cores, each corner (s)
     - 2 cores, both corners (s)
   * - ``tilco_inv_2`` (2 arcs, 2 leakage states)
     - 5.0
     -
   * - ``tilco_celem2_1`` (4 arcs, 6 leakage states)
     - 15.5
     -
   * - both
     - 16.2, 16.3
     - 61 (``taskset -c 0,1``)

With the DICE latch, ``make lib`` on the 8-core build machine (the tree of
commit 6575aba) took 389 s of wall time and 1510 s of CPU time for both
corners of the three laid-out cells. The DICE latch's constraint tables
take most of it: each 4 by 4 table of setup or hold takes 170 to 240
ngspice runs (about 11 a point, one of them the point's reference run) and
100 to 105 s of one core, and the pulse-width row of 8 searches about 110
runs. Five constraint tables, four delay tables and the leakage and
capacitance runs make about 12 minutes of one core a corner, or about
12.5 minutes on 2 cores for both corners.

The C-element costs about three inverters, because each leakage state is
held for 1 ms so that its stack nodes settle. Of the sixteen cells, the
tie, tap and fill cells have no arcs, and the inverter and buffer at drive
4 are about 1 minute together on 2 cores. Each latch and the clock gate
cost about as much as the DICE latch, 12 minutes of one core a corner, so
the LDUT latch and the clock gate add about 12 minutes on 2 cores, and
sixteen cells are projected at about 26 minutes on 2 cores, over the
14-minute line of the plan. ``signoff/pending`` holds this as
``ci:characterisation_budget``. The searches can be cut without dropping a
point: a reference run shared by the points of one table row, a step limit
of 10 ps in place of 5 ps, and seeds from the neighbouring table as well as
the neighbouring point.

Upset injection
---------------

``signoff`` runs a bench command with ``OMP_NUM_THREADS=1``, so the node
bench uses one ngspice process at a time, and ``signoff`` runs the two
corners side by side. The times below are the benches' own
``bench_seconds`` in the ``make compare`` run at commit 1379349, on the
8-core build machine with nothing else running.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - nets
     - struck runs
     - time (s)
     - per run (ms)
   * - ``tilco_celem2_1_nodes`` (14 devices)
     - ``typ_1p20V_25C``
     - 8
     - 359
     - 23.1
     - 64
   * - ``tilco_celem2_1_nodes``
     - ``slow_1p08V_125C``
     - 8
     - 353
     - 23.3
     - 66
   * - ``sg13g2_dlhq_1_nodes`` (18 devices, every state bisected)
     - ``typ_1p20V_25C``
     - 10
     - 464
     - 38.4
     - 83
   * - ``sg13g2_dlhq_1_nodes``
     - ``slow_1p08V_125C``
     - 10
     - 448
     - 37.0
     - 83

The LDUT latch's node bench, on its schematic (46 devices, 27 nets), took
207.3 s at ``typ_1p20V_25C`` and 184.5 s at ``slow_1p08V_125C`` for 986
struck runs each (about 200 ms a run) in the ``make compare`` run at commit
95936e2. Its pair bench took 12 s a corner inside ``signoff run`` (40
runs, most of the time in the control runs), and the feedback-cut fault,
which runs the pair bench alone, took 14 s to 17 s.

The per-run time includes ngspice start-up, the control runs and the 10 ms
runs, which take well under a second a state. Both cells cost about 4.6 ms
a device a run and about 45 runs a net.

Before the LDUT latch existed it was projected at about 46 devices and 25
nets: at 4.6 ms a device a run takes about 0.21 s, and 25 nets at 45 runs
cost about 240 s a corner. The measured schematic bench came in under that
(36 runs a net, because most nets survive every rung of the ladder and need
no bisection). With the corners side by side on 2 cores, the LDUT node
bench takes about 3.5 minutes, and extraction will add wiring capacitance
but no devices. That fits the 13-minute line of the node, pair and toggle
benches on its own. The clock gate, at about twice the LDUT latch with its
extra states, adds about 7 minutes, and the DICE latch and the clock
multiplexer about a minute each, so all node benches together are projected
at about 13 minutes before the toggle bench. That leaves no room for the
toggle bench under the 13-minute line, and ``signoff/pending`` holds it as
``ci:injection_budget`` until the clock gate's bench is measured.

With the drive bench, the recovery step and the contention-free LDUT
schematic (78 transistors, 52 struck nets), a run of ``bash .ci/run`` in a
clean clone of commit a36b971 held to 2 cores with ``taskset -c 0,1`` took
2353 s in all: 1029 s for the tcltest suites (281 cases, the characteriser's
suite building both Liberty files the longest), 9.4 s for ``make all``,
5.6 s for ``make rules`` and 1309 s for ``signoff run``. Inside it ``spec``
took 1254 s, side by side with ``arcs`` (1255 s) and ``logic`` (1175 s),
and ``faults`` 53 s. A second clone of the same commit, on the other six
cores at the same time as the write-path study, took 1847 s.
