Design review
=============

The plan of the library was read three times before any cell was drawn: in
ordinary operation, at limits and mode changes, and against the CI budget.
A second reading added four cases (S1 to S4), and a reading of the changed
plan added R14 to R18. The LDUT latch study (``doc/cells/ldutlatch.rst``)
added L1 to L5. The third and fourth readings of the plan, after the DICE
latch and the LDUT study had landed, added R19 to R29 and S5. A fifth
reading, of the plan for latches that write without contention, added R30
to R34. R23 and R24
came from a probe outside the project, which ran the toggle bench and the
setup search on the extracted DICE latch and ``sg13g2_dlhq_1``, and the
findings of the fourth reading were worked by hand, not simulated. Each
finding below has its fix and the test or run that covers it. "Pending"
means that the test belongs to a part that is not built yet and that
``signoff/pending`` holds its row. Every row from R19 on but R19, R20
and R23 is pending until its part (latch characterisation, the LDUT write path, the toggle bench,
the datasheets or the clock gate) is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A ring shares its rail side with the tie row, so removing one ring
       contact leaves the ring tied and a check of the electrical tie cannot
       see the fault.
     - high
     - ``ring.tie`` counts contacts on the ring's own bars only: at least one,
       at most 6.0 um apart, on Metal1 to the rail (``doc/template.rst``).
     - planted fault ``ring_contact`` (``signoff run``, faults check);
       ``rings-bare``, ``rings-unstrapped`` and the pitch cases of
       ``tests/rings.test``
   * - R2
     - The kit's tap recognition merges a ring with its tie row, so a count
       of taps never equals the ring instances of the schematic.
     - high
     - ``ring.match`` matches rings, found as holes of the merged tap Activ,
       with the ring instances of the spec file and the CDL. A 'tool:' row
       records that ``signoff``'s LVS reduces taps to wires.
     - ``tests/spec.test`` checks that every ring of a spec file is a
       ``ptap1`` or ``ntap1`` instance of the CDL; ``rings-missing``,
       ``rings-extra``, ``rings-split`` and the netlist cases of
       ``tests/rings.test``; ``make rules`` on every drawn cell in
       ``make test``
   * - R3
     - A clock multiplexer has no storage node, so a strike can never fail it
       and a false GCLK pulse of the clock gate counts as recovered.
     - high
     - A cell whose output is a clock fails when the output crosses half the
       supply when its inputs do not call for it, struck in every input
       state with the clock high and low.
     - pending: clock-glitch test on a kit AND gate; ``tilco_ckmux2_1_nodes``
   * - R4
     - The toggle bisection never checks its bounds, so it can report a rate
       at which nothing passed.
     - high
     - Both bounds are simulated first; a failure at the longest period is an
       error, a pass at the shortest a lower bound.
     - pending: toggle-bounds tests and the ``toggle`` bench
   * - R5
     - With D equal to the stored value, a strike on the inverted clock writes
       the same value, so a node reads above Qmax.
     - high
     - Latches are struck in four hold states and the least charge is kept.
     - ``tests/inject.test``: the reported state is the one that failed
       lowest, with the lower state first and second, on the same rung in
       both orders, and when a state fails below a rung it survived; the
       kit latch's node bench in ``make compare`` (``doc/hardening.rst``);
       pending: node benches of both Tilco latches
   * - R6
     - Qpair taken as the largest critical charge of the kit latch has no
       value, because some of its nodes never flip it.
     - high
     - Qpair comes from ``qint`` and ``qint_b`` of ``sg13g2_dlhq_1`` only,
       times a stated margin.
     - ``tests/inject.test``: the largest finite charge of ``qint`` and
       ``qint_b`` is picked in both orders, a node above Qmax is passed
       over, and a table without a storage node fails; the ``make compare``
       run named in ``doc/hardening.rst``, with its linear sweep
   * - R7
     - A state that fails with no strike gives a small number as a critical
       charge.
     - medium
     - An unstruck control run for every state and corner; the bisection
       starts only when Q = 0 passes and Qmax fails.
     - ``tests/inject.test``: a latch whose feedback inverter reads ``VSS``
       fails the control run and the bench exits non-zero; the search
       refuses a node that fails at 1 fC and reports one that survives
       1 pC as above Qmax
   * - R8
     - ``blocks/siso4`` leaves some row cells unused, so ``routed`` fails.
     - high
     - The serial input is buffered by ``tilco_inv_2``, and a spare group is
       tied by the tie cells.
     - pending: ``routed`` on ``blocks/siso4``
   * - R9
     - Characterisation needs about 5,450 ngspice runs, 35 minutes on 2 cores.
     - high
     - One ngspice process a table; constraints by a secant search of about
       4 steps a point.
     - measured time of ``char/characterise.tcl`` on the first two cells
       in ``doc/ci_budget.rst``; pending: the constraint search and the
       budget of sixteen cells (``ci:characterisation_budget``)
   * - R10
     - Injection needs about 2,160 runs, and the feedback-cut fault reruns the
       whole campaign.
     - high
     - Bisection inside one process a node; benches split into
       ``CELL_nodes``, ``ldut_pairs`` and ``toggle``.
     - bench times of ``tilco_celem2_1_nodes`` in ``doc/ci_budget.rst``;
       pending: ``ldut_pairs`` and the feedback-cut fault
   * - R11
     - The stage budgets left out installs, tests, the ring deck and the kit
       comparison.
     - high
     - A budget line for every stage, measured times kept in
       ``doc/ci_budget.rst``, and ``make compare`` outside CI.
     - ``doc/ci_budget.rst``, from the CI run of this landing
   * - R12
     - A pin that only covers a track crossing can be a 0.16 um strap with no
       room for a Via1 landing.
     - medium
     - Every pin holds a full 0.29 by 0.21 um landing centred on a crossing,
       0.18 um clear of other Metal1.
     - ``tests/pins.test`` on every committed LEF; pending: the routed
       central block
   * - R13
     - NWell drawn only to the top edge leaves the ntap1 row without its NW.e
       enclosure.
     - medium
     - NWell reaches 0.24 um past each side and 0.39 um past the top edge,
       because NW.e is counted from the tie Activ, which overhangs the edge
       by 0.15 um.
     - ``drc`` and ``abutment`` in ``signoff run``, passing on both cells
   * - S1
     - In the clock gate, a recovered latch upset can still pass to GCLK as a
       false edge while CLK is high.
     - high
     - The gating stage must change only when two separate latch nodes
       agree, and the clock gate is judged by the GCLK crossing rule in
       every bench, ``toggle`` included.
     - pending: ``tilco_icg_1`` is not drawn yet
   * - S2
     - The clock gate is never struck while its stored enable differs from
       GATE, so the critical charge of its internal clock node reads too
       high.
     - high
     - With CLK high, the clock gate is set up with each stored value and
       GATE at each level, as a latch; the CLK-low states stay.
     - pending: node bench of ``tilco_icg_1``
   * - S3
     - An 8 ns unstruck run cannot tell a static latch from one that holds on
       charge, so an undriven storage node passes.
     - high
     - One unstruck run of at least 10 ms for each hold state and corner,
       with the same 10 % limit.
     - ``tests/inject.test``: a latch whose storage node is held only by its
       own charge passes the short control run and fails the 10 ms run at
       both corners
   * - S4
     - The ring deck checks storage nodes only, so a clock multiplexer without
       the rings that injection asks for passes.
     - high
     - A spec file names ringed nodes (``storage`` and ``sensitive``);
       ``ring.n``, ``ring.p`` and ``ring.match`` apply to both, and the deck
       fails when a node of ``sensitive.yaml`` is not a ringed node.
     - ``tests/spec.test`` (a ring may guard a sensitive node, and a ring that
       guards neither kind fails); pending: the deck
   * - R14
     - Node benches with a write phase in every struck run and a 14-step
       bisection of every state cost about 59 minutes on 2 cores against a
       13-minute line.
     - high
     - Struck runs start from the hold operating point and end 4 ns after
       the strike; states are screened and only the lowest is bisected, on a
       logarithmic scale from 1 fC to 1 pC in 10 steps.
     - ``tests/inject.test``: the bisection against a linear sweep at ``yb``
       of ``tilco_celem2_1``, and the search's step limit; bench times in
       ``doc/ci_budget.rst``
   * - R15
     - In the clock gate, one strike on the inverter that makes its latch's
       gate clock opens all four input gates with CLK high, and the toggle
       bench would not strike it.
     - high
     - Each half of the clock gate's latch clock comes from CLK by its own
       path, and the toggle strike set is every net above Qpair, clock nodes
       included, with the others printed as misses.
     - pending: ``tilco_icg_1`` node bench in the CLK-high states and the
       ``toggle`` bench
   * - R16
     - ngspice caps the time step at the print step by default, so a 10 ms
       hold run would take hours.
     - medium
     - Every 10 ms run lifts the step limit (``set nostepsizelimit``) and
       prints its number of time points.
     - ``tests/inject.test``: the long-hold cases at both corners; about 100
       time points a run in the bench logs
   * - R17
     - The NWell edge at 2.43 um was thought to leave no room for a ringed
       PMOS of 1.12 um.
     - none
     - No change; the template's 0.44 um contact zones leave the room.
     - ``drc`` of ``tilco_celem2_1`` in ``signoff run``
   * - R18
     - pSD generated cell by cell could leave gaps under pSD.b between
       abutted cells.
     - none
     - No change; the template's side rule keeps P+ Activ 0.18 um or at
       least 0.49 um from the side.
     - ``abutment`` in ``signoff run``
   * - L1
     - With S3 written from D and floating in hold (reading A), the clock
       edge pushes S3 past the supply and a 10 ms hold loses it, so the
       latch is not static.
     - high
     - TG4 holds S3 from S4 while GATE is low.
     - ``tests/ldut.test``: reading A stops at its control runs
   * - L2
     - A pair inside the self-recovery module flips the whole module and
       nothing writes it back (reading B: 5 of 10 pairs recover).
     - high
     - Q is a third input of every module C-element.
     - ``tests/ldut.test``: reading B at 50 %, the repair at 100 %;
       ``ldut_pairs_recovered`` on the schematic at both corners
   * - L3
     - With S3 fed from Q in hold, a pair that flips S3 with S2 or S5 flips
       Q, which then holds S3 wrong (80 %).
     - high
     - TG4 feeds S3 from S4.
     - ``tests/ldut.test``: the repair fed from Q
   * - L4
     - One clock inverter lets one strike on its output open every write
       gate and rewrite the cell (85.8 fC at ``typ_1p20V_25C``).
     - high
     - Two clock inverters, each driving half of the gates.
     - ``ldut_least_qcrit`` on the schematic (both clock nodes above 1 pC)
   * - L5
     - The narrow module inverters that let the write gates win slow the
       write: a rising D needs 0.7 to 1.0 ns before GATE falls at
       ``slow_1p08V_125C``.
     - medium
     - None yet; the sizes stay open until the characteriser measures the
       setup time.
     - pending: ``ldut:setup``
   * - R19
     - All ten pairs of S1 to S5 are declared, but the hold gate TG4 joins S3
       and S4 through one channel. Their diffusions are one gate length
       (0.13 um) apart, so ``pair.space`` fails on <S3, S4> in any placement.
     - high
     - No transistor may have its source on one node of a declared pair and
       its drain on the other. S3 is held from S4 by a gate whose output
       alone is on S3 (a clocked inverter from ``S4b``, for example), and the
       pair benches are run again before the layout is drawn.
     - ``spec-pair-channel-*`` of ``tests/spec.test`` on every cell's CDL,
       with ``spec-pair-channel-case`` on a latch that has such a gate;
       ``ldut_pairs`` and the node bench on the 54-transistor schematic,
       where S3 is held by a clocked inverter from ``S4b``; pending:
       ``pair.space`` on the drawn LDUT latch
   * - R20
     - With the faster LDUT write path (net X, 52 transistors), the setup
       time at the slow corner is 189 ps against 266 ps from D to Q. After a
       write at the Liberty setup, X holds the old Q in hold while S1 and S2
       hold the new value, so a strike at the closing edge can decide the
       stored value. In a probe at the slow corner with rising D, 59 of 80
       strikes at Qpair undid a write made at the functional setup, and all
       strikes recovered only from a lead of 328 ps.
     - high
     - The Liberty setup stays functional, because ``signoff`` checks the
       cell at it and 30 % short of it. A hardened setup, the least lead at
       which every strike at the closing edge recovers, is given for each
       corner and D edge in the spec file and on the datasheet.
       ``make compare`` finds it by bisection, and a ``CELL_edge`` bench in
       ``signoff run`` checks that every strike recovers at that lead and at
       least one fails at 0.9 times it. The toggle bench moves D a quarter
       period ahead, so that its rate respects the hardened setup.
     - the edge check in the node bench of each latch (``-edge``, rows
       ``dice_edge_*`` and ``ldut_edge_*`` at both corners), with
       ``tests/edge.test`` (a figure 30 % short fails, one 30 % long fails
       the tightness check, a missing figure is an error); the hardened
       setup found by ``make compare`` in each spec file
   * - R21
     - Datasheets built from the specification's table and the injection
       tables would find no inputs, because ``signoff run`` empties its
       folder first, and ``[[rebuilt]]`` could not compare a page that
       ``make`` builds.
     - medium
     - Pages are built from committed files only: the Liberty, the spec files
       and ``doc/figures.csv``, which ``make figures`` writes from a named
       run. ``[[rebuilt]]`` lists the pages, and ``make test`` fails when a
       figure of a run differs from ``doc/figures.csv`` by more than the
       resolution of its search.
     - pending: ``[[rebuilt]]`` on ``doc/datasheets/``; a tcltest with a
       changed figure in a copy
   * - R22
     - A toggle bisection of 10 steps with one run a strike (about 35
       strikes for the LDUT latch, both bounds, two corners) adds about 7
       minutes on 2 cores, which passes the 60-minute line once the rest of
       the core is in.
     - medium
     - One transient a period runs one cycle a strike, and the hold phase is
       searched on a logarithmic scale from 0.15 ns to 3 ns in 8 steps (the
       first lower bound of 0.6 ns was wrong, see R24). The budget is redone
       from a timed run before the bench enters CI.
     - pending: time of the ``toggle`` bench in ``doc/ci_budget.rst``
   * - S5
     - Suspected but not shown (S1 of the third reading): a strike on the
       clock gate's copy of GATE while CLK is high may leave GCLK near
       mid-rail instead of glitching it.
     - open
     - None yet. The clock gate's node bench already fails an output that
       crosses half the supply when the inputs do not call for it, and a
       level held near mid-rail is checked when the clock gate is drawn.
     - pending: ``tilco_icg_1_nodes`` in the CLK-high states
   * - R23
     - A setup time judged only at the end of a long hold is the metastable
       point. With D exactly there, the DICE latch needed a 1.31 ns period at
       the slow corner against 0.61 ns with D a quarter period ahead. A design
       at zero setup slack would get a slowly resolving latch, and a toggle
       bench that moves D at the setup time would measure resolution time.
     - high
     - The setup is the lead at which the arrival of Q, counted from the D
       edge, is 10 % later than with D far ahead, with every storage node
       still right at the end of hold. The probe found these figures 7 to
       18 ps above the metastable point on both extracted latches, and the
       latch failed to capture at 0.7 times each. A first fix (every node
       settled 300 ps after the edge) was dropped before it was used,
       because the LDUT module settles late and the figure could then lie
       more than 30 % above the functional limit, where ``signoff`` expects
       the cell to fail. The toggle bench moves D a quarter period before the
       closing edge.
     - ``constraint-setup-sweep`` and ``constraint-hold-sweep`` of
       ``tests/constraint.test`` (a 5 ps sweep of ``sg13g2_dlhq_1`` at the
       slow corner against the search); the setup of ``sg13g2_dlhq_1`` by
       the search in ``make compare`` and ``make study``, 157 ps and 61 ps
       at the slow corner, between its metastable points (148 ps and 50 ps)
       and its Liberty (167 ps and 75 ps); pending: the toggle bench
   * - R24
     - The plan put the hardened toggle rate at about 500 to 700 MHz at most,
       because of the strike's 200 ps tail, and the search's lower bound at a
       0.6 ns hold phase. The DICE latch, with every net struck at Qpair, passed at
       1.22 GHz at the typical corner (a 0.41 ns hold phase) and 0.96 GHz at
       the slow corner, so the bench would have printed only a lower bound.
     - medium
     - The lower bound is a 0.15 ns hold phase, and the plan gives the
       measured rates in place of the estimate.
     - pending: ``toggle`` on the DICE latch at both corners
   * - R25
     - When D moves a quarter period before each closing edge, D equals the
       stored value through every hold phase, so no strike meets D opposite
       the stored value. That is the state in which a clock-node strike
       writes the cell (R5), the state of the DICE latch's least critical
       charge (clock copies, 155.4 fC slow) and the master latch's normal
       state in ``blocks/siso4``, so the rate would be optimistic.
     - high
     - Each strike lands in four cycles: both stored values, with D held and
       with D moved to the other level one hold time after the closing edge.
     - pending: ``toggle`` on both latches; a tcltest in which a latch whose
       clock strike writes D only when D is opposite fails the bench
   * - R26
     - The LDUT toggle bench has about 40 strikes, so its whole-set
       transients cost about 4.6 times the 250 core-seconds of the DICE
       latch, and the edge check runs at the stated lead and at 0.9 times it
       for two D edges. With the node benches and characterisation of the
       whole library, the run passes 60 minutes on 2 cores.
     - high
     - The whole strike set runs only at the bounds and at the final period,
       and the steps between run only the strikes that failed last. The
       central cells come to about 30 minutes on 2 cores. The budget of the
       whole library is redone from timed runs before the core cells are
       drawn, and the ``ci:*`` rows stay pending until it fits.
     - pending: stage times in ``doc/ci_budget.rst`` with the run that made
       them
   * - R27
     - The toggle and edge benches need the critical charges and recovered
       pairs of the same run's node bench, but ``signoff`` empties its folder
       and runs benches side by side, so they would start with no table or
       read one from another netlist.
     - medium
     - Toggle and edge run inside the ``CELL_nodes`` command after its table
       is written, and the pair strikes are run again there. ``ldut_pairs``
       stays separate for the feedback-cut fault.
     - pending: ``signoff run`` on a clean build; a tcltest in which the
       toggle step fails on a missing node table
   * - R28
     - ``make`` wrote the datasheet pages in place. After a change to the
       Liberty without ``make datasheets``, CI would rewrite the page and
       ``[[rebuilt]]`` would compare it with itself.
     - medium
     - Pages are built into ``build/datasheets/`` and copied to
       ``doc/datasheets/`` by ``make views``, and ``[[rebuilt]]`` compares
       the two.
     - pending: ``[[rebuilt]]`` on ``doc/datasheets/*.rst``; a tcltest with a
       changed Liberty value in a copy
   * - R29
     - The node bench judges recovery about 4 ns after the strike, but the
       toggle search ended at a 3 ns hold phase. A node restored in 3.5 ns
       (a slow, weak module inverter at the slow corner) would pass the node
       bench and fail every period, and the bench would print an error
       instead of a rate.
     - low
     - The upper bound is a 4.5 ns hold phase, longer than the settle time
       of the node bench.
     - pending: the ``toggle`` bounds tests
   * - R30
     - The recovery time was to be read from every struck run, but the node
       bench never strikes a net alone at Qpair, and at 1 pC the current
       lasts about 535 ps longer than at the slow Qpair. A latch that
       recovers in 0.6 ns would print about 1.1 ns and fail the 1.0 ns row.
     - high
     - Every net is struck alone at exactly Qpair in every hold state, in
       its own session, and only these runs and the pair runs give a
       recovery time.
     - ``recovery-bench-qpair`` of ``tests/recovery.test`` (a net that
       recovers in 0.869 ns at 1 pC and 0.426 ns at Qpair prints 0.426);
       the node and pair benches of both latches at both corners in
       ``signoff run``
   * - R31
     - With restoring devices clocked off, a strike on one DICE clock copy
       would open the writes of two nodes and release their restoring
       devices at once, and no declared DICE pair recovers.
     - medium
     - No internal net enables the writes of more nodes than the cell
       recovers from together: one clock copy from GATE for each written
       DICE node, and the LDUT's copies split into groups of two.
     - the structural cases of ``tests/dice_cases.test`` (one net enables
       one write, with a shared copy in a broken netlist that fails); the
       node bench on every study schematic with every copy struck
       (``doc/cells/dicelatch.rst`` and ``doc/cells/ldutlatch.rst``, Write
       path); ``dice_least_qcrit`` after the DICE redraw is pending
   * - R32
     - The charges on D and GATE decide two rows but had no second opinion.
       A bench that measured with the write devices off would read the
       contention DICE at a few fF and pass it.
     - medium
     - An ideal 10 fF capacitor must read 10 fF within 2 %, and the
       contention DICE schematic, kept as a case, must read at least ten
       times the kit latch on D and four times on GATE and be reported not
       written through ``sg13g2_inv_1`` at the slow corner.
     - ``tests/drive.test``
   * - R33
     - The redrawn DICE would be judged against the hardened setup stated
       for the present circuit, and the bisection that sets the figure runs
       only in ``make compare``.
     - low
     - The DICE redraw and the LDUT layout find the hardened setup again on
       the new extracted netlist before the edge rows are judged, and the
       spec file names that run.
     - ``make compare`` on the new LDUT schematic (its spec file names the
       run); pending for the two redrawn layouts
   * - R34
     - ``meas`` of a last crossing fails on a node that never leaves its
       band, so the bench would stop, or read a zero that also hides a
       misspelt node.
     - low
     - Each node's largest deviation is measured first, the last crossing
       only for a node that left its band, 0 for one that stayed, and a
       missing node is an error.
     - the band cases of ``tests/recovery.test``
