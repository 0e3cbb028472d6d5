Upset injection
===============

Tilco measures the hardening of a cell as the critical charge of every node:
the least charge that, injected as one current pulse into that node, leaves a
storage node or the output wrong at the end of hold. The measurement runs on
the netlist that ``signoff extract`` writes from the layout, at both corners
of the library, inside ``signoff run``. The same benches run on the kit's
``sg13g2_dlhq_1``, so that every Tilco figure has a kit figure beside it.

Strike
------

A strike is the double-exponential current of Eq. (1) of *Novel Design of
Low-power Double Node Upset Tolerant Latch Cell* (Section 3.2):

.. math::

   I(t) = I_0 \left(e^{-t/\tau_{fall}} - e^{-t/\tau_{rise}}\right), \qquad
   I_0 = \frac{Q}{\tau_{fall} - \tau_{rise}}

The paper names its two constants the other way round against its own
formula: the constant it calls the rise time is the one in the slower term,
which sets the decay. Tilco therefore gives them by role.

.. list-table::
   :header-rows: 1

   * - constant
     - role
     - value
   * - rise time constant
     - the shorter, in the subtracted term; sets how fast the pulse rises
     - 50 ps
   * - fall time constant
     - the longer, in the leading term; sets how slowly the pulse decays
     - 200 ps

In ngspice the pulse is ``EXP(0 I0 t0 50p t0 200p)``. Its integral is
exactly Q. A node that holds 1 is struck by a current out of the node to
``VSS``, and a node that holds 0 by a current from ``VDD`` into the node.
Each strike source sits in series with a zero-volt source, and every run
integrates that current and fails if the charge delivered is more than 1 %
away from Q.

Hold states
-----------

Each cell is struck in every hold state of its kind.

.. list-table::
   :header-rows: 1

   * - kind
     - states
     - how each state is written
   * - latch (``D GATE Q``)
     - stored value 0 and 1, each with D at 0 and 1
     - D at the stored value with GATE high, GATE falls at 1 ns, D moves to
       its hold level at 2 ns, hold from 3 ns
   * - C-element (``A B Y``)
     - Y at 0 and 1, each with A and B opposite in both ways
     - both inputs at the stored value, one of them moves away at 1 ns, hold
       from 3 ns

Inputs are driven by ideal sources with 50 ps ramps, and the output carries
2 fF. The state names give the stored value first (``Q1 D0`` stores 1 with
D low; ``Y0 A0 B1`` holds Y = 0 with A low and B high).

Control runs
------------

Every state is run once with no strike, to 7.1 ns, and every storage node
and the output must then be within 10 % of the supply of a rail, with the
output at the stored value. A second unstruck run of every state lasts
10 ms with the same limit, so that a node held only by its own charge is
found. The 10 ms run lifts ngspice's step limit (``set nostepsizelimit``),
because by default the step is capped at the print step and the run would
take hours. It prints its number of time points, about 100 for the cells
measured here. A state that fails either run stops the bench with an error
that names the cell and the state, because no later figure would mean
anything.

Critical charge
---------------

Every net of the extracted netlist is struck, except the supplies and the
inputs, which ideal sources drive. The bench prints the nets that it leaves
out.

Each struck run starts in its hold state from the voltages of every net at
the end of the short control run (``.ic``), with no write phase, and hold ends
4 ns after the strike at 0.1 ns. The cell fails when any storage node or the
output is then more than 10 % of the supply from its value in the control
run. The time step is held to 20 ps.

All runs of one net share one ngspice process, which moves between states
and charges with ``alterparam`` and ``reset``. The search for one net goes
as follows.

1. Every state is screened on a ladder of nine charges from 1 fC to 1 pC,
   a factor of 1000^(1/8) (about 2.37) apart, until it fails.
2. A state that fails already at 1 fC stops the bench, because no critical
   charge can be bracketed below it. A net that survives 1 pC in every
   state is reported as above Qmax.
3. The state or states that failed on the lowest rung are bisected on a
   logarithmic scale. The rungs lie on the grid of a 10-step bisection from
   1 fC to 1 pC, so the final bracket is a factor of 1000^(1/1024) wide
   (0.68 %).
4. Every other state is run at the final passing charge. A state that fails
   there (a cell can fail in a window of charge below a rung at which it
   survived) is bisected below it, and the search repeats.

The critical charge of a net is the failing end of its least bracket, and
the state reported with it is the state that failed there.

Pair strikes
------------

The declared pairs of a cell's spec file are struck with both nodes at once,
each with its own polarity, at the pair charge Qpair, in every hold state.
Two figures are kept apart.

.. list-table::
   :header-rows: 1

   * - figure
     - a pair counts when, in every hold state
   * - recovered
     - every storage node and the output are within 10 % of their right
       values when hold ends
   * - tolerated
     - the output never crosses half the supply during hold

The bench also counts pairs whose output alone is right at the end of hold,
and prints the list of pairs that miss each figure.

Qpair is the largest finite critical charge of the storage nodes ``qint``
and ``qint_b`` of ``sg13g2_dlhq_1`` over its four hold states at each
corner, times a margin of 1.1, so that each strike of a pair alone would
upset the kit's latch. The margin covers the bisection's bracket many times
over. Other nodes of the kit latch (``Q``, ``db`` and the stack nodes) do not
set Qpair, because a strike on them either never flips the stored value or
flips it at a lower charge.

Recovery time
-------------

The recovery time of a struck run is the latest time after the strike
current's peak (92.4 ps after the strike starts, from the two time
constants) at which a judged node, Q or a storage node, is more than 10 %
of the supply from its right value. Only two kinds of run give it: every
net struck alone at exactly Qpair in every hold state, in its own ngspice
session, and the declared pairs at Qpair that recover. The bisection runs of
the node bench never give one, because a 1 pC strike lasts about 535 ps
longer than one at the slow corner's Qpair and would overstate the figure.

Each judged node's largest deviation after the peak is measured first. A
node that stayed in its band reads 0. For a node that left it, the last
crossing of the band edge is measured. A node missing from the netlist, or
a crossing measure that finds nothing, stops the bench with an error. A run
whose node ends outside its band has not recovered and gives no figure. It
is counted in ``qpair_unrecovered`` instead. The last crossing is taken over
the whole run and counted from the peak, because ngspice 45 misses a
crossing shortly after the ``from`` time of ``when ... cross=LAST``. For a
node that ends inside its band the two are the same.

The node bench runs this step after its node table, and the edge step reuses
its pair runs. ``[[spec]]`` rows hold the longest recovery of each hardened
latch to 1.0 ns at both corners, and every Qpair run of the LDUT latch to
recover.

Strikes at the closing edge
---------------------------

A latch written at its Liberty setup time is not yet hardened when GATE
closes, because its redundant copies have not all taken the new value. The
hardened setup is the least lead of the D edge over the closing GATE edge
(50 % to 50 %) at which every strike of the strike set recovers. The strike
set is every net whose single critical charge in the node bench of the same
run is above Qpair, clock nodes included, and every declared pair that
recovers there. Each strike delivers Qpair with its current's peak at the
closing edge, and again with the peak 100 ps later. It pushes each net
toward the value it held before the write, and a net whose value is the
same before and after the write, such as a clock copy, is struck in both
directions. A strike recovers when Q and every storage node are within 10 %
of the supply of the values of an unstruck write far ahead, 4 ns after the
closing edge. D and GATE ramp with the slews of the second point of the
kit's constraint grid (0.51636 ns from 20 % to 80 %).

``make compare`` finds the hardened setup of each corner and D edge by
bisection in 8 steps between leads of 0 and 1.5 ns (the bench
``CELL_hardened``, ``inject/nodes.tcl -find-edge``), after checking that
every strike recovers at 1.5 ns and that one fails at 0. It writes the
figures into the spec file's ``hardened_setup`` key with the run that found
them. Inside ``signoff run`` the node bench of each latch (``-edge``)
checks the stated figure: at the stated lead every strike recovers, and at
0.9 times it at least one does not, so the figure is neither optimistic nor
padded. It prints ``edge_misses_rise`` and ``edge_misses_fall`` (strikes
that fail at the stated lead) and ``edge_tight_rise`` and
``edge_tight_fall`` (1 where a strike fails at 0.9 times it), and the
``[[spec]]`` rows of ``signoff/tilco.toml`` hold them to 0 and 1. A spec
file without the figure stops the bench with an error. The nets and pairs
left out of the strike set are printed.

Running the benches
-------------------

``signoff run`` runs every bench that a ``[[spec]]`` row of
``signoff/tilco.toml`` uses, at both corners. Each bench is a Tcl script
that ``signoff`` calls with the corner header and the extracted netlist in
its environment.

.. list-table::
   :header-rows: 1

   * - script
     - measures
     - writes to ``$SIGNOFF_DIR``
   * - ``inject/nodes.tcl CELL``
     - critical charge of every net
     - ``nodes.csv`` (every net and state, with its bracket and how it was
       found), one ngspice folder a net under ``runs/``
   * - ``inject/pairs.tcl CELL``
     - pair strikes at Qpair from ``inject/qpair.txt``
     - ``pairs.csv`` (every pair and state)
   * - ``make compare``
     - the node tables of ``sg13g2_dlhq_1``, ``tilco_celem2_1`` and
       ``tilco_ldutlatch_1`` through ``signoff sim``, and Qpair
     - ``inject/qpair.txt`` and ``doc/generated/``

To debug one cell outside ``signoff``, you can run the script directly with
``-netlist``, ``-header``, ``-dir`` and ``-vdd``, and narrow it with
``-nodes``. ``-every-state`` bisects every failing state, which Qpair
needs. ``-jobs`` sets how many ngspice processes run at once. The default
is ``nproc``, which is 1 inside ``signoff``, because it sets
``OMP_NUM_THREADS=1`` and runs the corners side by side itself.

The node bench prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``least_fc``
     - least critical charge over every net and state, with the net and
       state printed above it
   * - ``median_fc``
     - median over the nets of each net's critical charge, the lower of the
       two middle values for an even count (1000 when it is a net above
       Qmax)
   * - ``struck_nodes``, ``above_qmax_nodes``
     - nets struck, and nets that survive 1 pC in every state
   * - ``recovery_ns``
     - longest recovery time over every net alone and every recovered
       declared pair at Qpair, with the net or pair and state printed above
       it
   * - ``recovery_runs``, ``qpair_unrecovered``, ``recovery_seconds``
     - Qpair runs that gave a recovery time, Qpair runs that did not
       recover (listed above), and the wall time of the step
   * - ``struck_runs``, ``bench_seconds``
     - struck ngspice runs and wall time of the bench

The pair bench prints ``qpair_fc``, ``pairs``, ``recovered_pct``,
``output_correct_pct``, ``tolerated_pct`` and its own ``recovery_ns`` over
the pairs that recover.

Results
-------

The tables below are the least critical charge of every net over its hold
states, from the ``make compare`` run at commit 444b649, which ran the node
benches through ``signoff sim`` at both corners.

``tilco_celem2_1`` is weakest at ``yb`` and at the stack nodes ``n2`` and
``n3`` under it, with Y = 0, A = 0 and B = 1 held: 39.8 fC at
``typ_1p20V_25C`` and 27.4 fC at ``slow_1p08V_125C``. No net survives 1 pC.

.. include:: generated/tilco_celem2_1_nodes.rst

``sg13g2_dlhq_1`` is weakest at ``qint`` and the feedback stack node
``net9``: 17.1 fC to 17.2 fC at ``typ_1p20V_25C`` and 11.9 fC at
``slow_1p08V_125C``, in both cases storing 1. ``Q`` and ``db`` survive 1 pC
in every state.

.. include:: generated/sg13g2_dlhq_1_nodes.rst

``tilco_dicelatch_1`` is weakest at its clock copies ``ckb0`` and ``ckb1``
with the latch holding 0 and ``D`` high: 252.5 fC at ``typ_1p20V_25C`` and
155.4 fC at ``slow_1p08V_125C``, in the ``make compare`` run at commit
444b649. Its four storage nodes and ``Q`` survive 1 pC in every state. Its
``[[spec]]`` row ``dice_least_qcrit`` holds the least to at least 109.5 fC
at both corners, the pair charge of ``typ_1p20V_25C``, the larger of the
two, for the same reason as the LDUT latch's row: one strike of the charge
that a pair strike deposits in each node must not upset a hardened latch.
The circuit and its pair strikes are in ``doc/cells/dicelatch.rst``.

.. include:: generated/tilco_dicelatch_1_nodes.rst

The ``[[spec]]`` row ``celem2_least_qcrit`` holds the C-element's least
critical charge to at least 17.2 fC at both corners: the kit latch's least
critical charge at ``qint`` at ``typ_1p20V_25C``, the larger of its two
corners. The C-element meets it with 39.8 fC and 27.4 fC.

.. list-table:: Pair charge, from ``inject/qpair.txt`` (``make compare`` at commit 444b649)
   :header-rows: 1

   * - corner
     - largest finite critical charge of ``qint``, ``qint_b``
     - where
     - Qpair
   * - ``typ_1p20V_25C``
     - 99.55 fC
     - ``qint_b``, state Q1 D1
     - 109.5 fC
   * - ``slow_1p08V_125C``
     - 62.50 fC
     - ``qint_b``, state Q1 D1
     - 68.8 fC

``make compare`` checks the bisection that sets Qpair against a plain linear
sweep of 0.5 fC steps at the same node and state. In the run above the sweep
passed at 99.0 fC and failed at 99.5 fC at ``typ_1p20V_25C`` (bisection
98.88 to 99.55 fC), and passed at 62.0 fC and failed at 62.5 fC at
``slow_1p08V_125C`` (bisection 62.08 to 62.50 fC).

A measurement made outside the project on the same netlists gave the
C-element about 40 fC and 28 fC at ``yb`` in state Y0 A0 B1, and the kit
latch about 17 fC and 12 fC at ``qint``. The benches land within 2 % of each.

Checks of the method
--------------------

``tests/inject.test`` holds the tests of the benches. The ones that compare
a figure with a second opinion are these.

.. list-table::
   :header-rows: 1

   * - figure
     - second opinion
   * - delivered charge
     - a 50 fC strike, up and down, into an ideal 1 pF node moves it by
       50 mV, and the integral of the source current is 50 fC, both within
       1 %
   * - critical charge
     - the bisection at ``yb`` of ``tilco_celem2_1`` in every state at
       ``typ_1p20V_25C`` agrees with a linear sweep of 0.25 fC steps
   * - Qpair
     - the linear sweep inside ``make compare`` above
   * - recovery time
     - one struck run's waveform, written out and read at 50 ps steps by a
       separate script (``tests/cases/inject/recovery_wave.tcl``), agrees
       with the bench's figure within one step; ``X1`` of
       ``tests/cases/inject/case_dice.spice`` recovers in 0.869 ns at 1 pC
       and in 0.426 ns at Qpair, and the bench prints the Qpair figure
       (``tests/recovery.test``)
   * - pairs recovered
     - the only pair of a plain latch with clocked feedback
       (``tests/cases/inject/case_latch.spice``) does not recover at
       109.5 fC
