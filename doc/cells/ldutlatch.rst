tilco_ldutlatch_1
=================

``tilco_ldutlatch_1`` is the library's double-node-upset-tolerant latch. It
follows the parts and node names of Section 3.1 of *Novel Design of
Low-power Double Node Upset Tolerant Latch Cell*: four transmission gates, a
self-recovery module of three C-elements, a standard C-element and a
clock-controlled C-element, with storage nodes S1 to S5. Q follows D while
GATE is high and holds while GATE is low, as the kit's ``sg13g2_dlhq_1``.
The paper's schematic (Fig. 7) is missing from the copy the library starts
from, so the netlist below is the library's own reconstruction, chosen by
the pair strikes of ``doc/hardening.rst`` on the schematic.

So far only the schematic exists. The cell's schematic is the
54-transistor circuit of the write-path study at the end of this page,
which writes in 116 ps (D rising) and 92 ps (D falling) at the slow corner,
recovers from every one of the ten declared pairs in every hold state at
both corners, and is upset by no single strike below 897.7 fC. The sections
before the write-path study describe the 46-transistor repair that it
starts from, as the record of the reconstruction.

Circuit of the first repair
---------------------------

.. list-table::
   :header-rows: 1

   * - part
     - inputs
     - output
     - transistors
   * - two clock inverters
     - GATE
     - ``ckb1``, ``ckb2``
     - 4
   * - write gates TG1, TG2 (on while GATE is high, PMOS on ``ckb1``)
     - D
     - S1, S2
     - 4
   * - write gate TG3 (on while GATE is high, PMOS on ``ckb2``)
     - D
     - S3
     - 2
   * - hold gate TG4 (on while GATE is low, NMOS on ``ckb2``)
     - S4
     - S3
     - 2
   * - self-recovery module: three inverting 3-input C-elements, each
       followed by a narrow inverter
     - (S2, S4, Q), (S1, S4, Q), (S1, S2, Q)
     - ``S1b`` and S1, ``S2b`` and S2, ``S4b`` and S4
     - 24
   * - standard C-element, inverting
     - S2, S3
     - S5
     - 4
   * - clock-controlled C-element: an inverter of S5 while GATE is high, a
       C-element of S5 and ``S4b`` while GATE is low
     - S5, ``S4b``, GATE, ``ckb2``
     - Q
     - 6

While GATE is high, TG1 to TG3 write D into S1, S2 and S3. S5 falls to the
inverse of D, and the clock-controlled C-element, whose ``S4b`` branches are
bypassed by its GATE and ``ckb2`` transistors, drives Q to D. The module's
C-elements then see S1, S2 and Q agree and set ``S1b``, ``S2b`` and ``S4b``
to the inverse of D. When GATE falls, the write gates open and TG4 holds S3
from S4. Every storage node is then driven by a static gate, and Q is
driven by a C-element of two nodes that come from different parts of the
cell.

A pair inside the module flips two of its inverter outputs, but each
C-element still sees Q right, so no C-element input is wrong on all three
inputs, no C-element output changes, and the inverters drive the struck
nodes back. A pair that flips S5 leaves ``S4b`` right, so Q holds; S2 and
S3 are then restored by the module and TG4, and S5 follows.

.. list-table:: Sizes (every length 0.13 um)
   :header-rows: 1

   * - devices
     - NMOS width (um)
     - PMOS width (um)
   * - clock inverters
     - 0.42
     - 0.64
   * - TG1 to TG3
     - 0.64
     - 0.84
   * - TG4
     - 0.42
     - 0.64
   * - module C-elements and the standard C-element
     - 0.42
     - 0.64
   * - module inverters (S1, S2, S4)
     - 0.15
     - 0.22
   * - clock-controlled C-element
     - 0.64
     - 0.84

The module's inverters are the narrowest devices of the kit so that TG1 and
TG2 win against them on a write. A module inverter at 0.42 and 0.64 um
on S4, which no write gate drives, was tried (``ldut_repair_wide_s4``). It
recovers every pair as well, but the write check below got slower, so S4
keeps the narrow size.

The schematic is ``cells/tilco_ldutlatch_1/tilco_ldutlatch_1.sch``. The
reading ``tests/cases/ldut/ldut_repair.spice`` holds the same devices, and
``tests/ldut.test`` compares the two device by device. The spec file names
S1 to S5 and the module's inner outputs ``S1b``, ``S2b`` and ``S4b`` as
storage nodes, so every one of them must be right at the end of hold. It
names one ptap1 ring (``RN``) and one ntap1 ring (``RP``) around all their
drivers, with the C-element's ring sizes as placeholders until the layout is
drawn.

What Section 3.1 states
-----------------------

The text gives the parts above, the names DATA, CK, NCK, Q and S1 to S5,
and the operation. In transparent mode DATA passes the transmission gates,
precharges internal nodes and reaches Q through "the final transmission
gate". In hold mode the module's input is the precharged DATA and its output
is driven by its own C-elements, and the outputs of the module and the
standard C-element feed the clock-controlled C-element, which makes Q. Its
Case 1 says that a pair inside the module (S1, S2, S4) flips every node of
the module and that Q holds because the clock-controlled C-element sees one
wrong input. Its Case 2 says that a pair of one module node and one outer
node (S3, S5) is resolved by the module's self-recovery and the standard
C-element. The ten declared pairs are those of Fig. 10.

The text leaves open which nodes the transmission gates write, what drives
S3 in hold, which module node feeds the clock-controlled C-element, the
wiring of the module (borrowed from the DNURL latch, whose source is not at
hand), and every size. It claims only that Q is not disturbed; by its own
Case 1 the module stays flipped. The abstract claims full self-recovery
through a clock-controlled feedback loop. The library holds the cell to
recovery: every storage node and Q right when hold ends.

Readings and their pair tables
------------------------------

Each reading is a flat netlist in ``tests/cases/ldut/``, written by
``tests/cases/ldut/readings.tcl`` with the sizes above. Every reading was
run through ``inject/pairs.tcl`` at both corners at the pair charge of
``inject/qpair.txt`` (109.5 fC and 68.8 fC a node), in the four hold
states, at commit 95936e2. The module of every reading is three C-elements,
each followed by an inverter, with S1, S2 and S4 the inverter outputs.

.. list-table::
   :header-rows: 1

   * - reading
     - what changes
     - transistors
     - recovered, typ / slow
   * - A
     - TG1 to TG3 write S1, S2 and S4, TG4 writes S3 from D, and S3 floats
       in hold; one clock inverter; 2-input module C-elements
     - 38
     - no table: the control runs fail
   * - B
     - as A, with a fifth gate feeding S3 from Q in hold
     - 40
     - 50 % / 50 %
   * - repair fed from Q
     - as the chosen circuit, with TG4 feeding S3 from Q
     - 46
     - 80 % / 80 %
   * - repair with one clock inverter
     - as the chosen circuit, with one inverter driving every gate
     - 44
     - 100 % / 100 %
   * - chosen circuit (``ldut_repair``)
     - Q as third input of the module's C-elements, TG4 feeding S3 from
       S4, two clock inverters
     - 46
     - 100 % / 100 %

Reading A is not a static latch. At ``typ_1p20V_25C`` S3 is pushed to
1.33 V by the clock edge in the states that store 1, beyond the 10 % limit
of the short control run, and S3 drifts from 0 to 0.25 V in the 10 ms run
of state Q0 D0 (0.41 V at ``slow_1p08V_125C``). The bench stops there, by
design, so reading A has no pair table.

In the table below, R is a pair that recovered in every state, C one whose
Q alone was right at the end of hold in every state, and a dash one whose Q
was wrong at the end of hold in some state. A t marks a pair whose Q never
crossed half the supply in any state (tolerated).

.. list-table:: Pairs at ``typ_1p20V_25C`` / ``slow_1p08V_125C``
   :header-rows: 1

   * - pair
     - B
     - repair fed from Q
     - one clock inverter
     - chosen
   * - <S1, S2>
     - - t / C t
     - R t / R t
     - R t / R t
     - R t / R t
   * - <S1, S3>
     - R / R
     - R / R
     - R t / R t
     - R t / R t
   * - <S1, S4>
     - C t / C t
     - R t / R t
     - R t / R t
     - R t / R t
   * - <S1, S5>
     - R t / R t
     - R t / R t
     - R t / R t
     - R t / R t
   * - <S2, S5>
     - R t / R t
     - R t / R t
     - R t / R t
     - R t / R t
   * - <S2, S4>
     - - t / C t
     - R t / R t
     - R t / R t
     - R t / R t
   * - <S3, S4>
     - R / R
     - R / R
     - R t / R t
     - R t / R t
   * - <S3, S5>
     - - / -
     - - / -
     - R t / R t
     - R t / R t
   * - <S2, S3>
     - - / -
     - - / -
     - R t / R t
     - R t / R t
   * - <S4, S5>
     - R t / R t
     - R t / R t
     - R t / R t
     - R t / R t

Reading B loses every module pair, as Case 1 predicts: the module flips as
a whole and nothing writes it back. At the typical corner Q ends more than
10 % of the supply off in two of them, although it never crosses half the
supply. Feeding S3 from Q in hold lets a pair that flips S3 with S2
or S5 flip Q, and Q then holds S3 wrong. Taking Q into the module's
C-elements cures the module pairs, and feeding S3 from S4 instead of Q
cures the last two.

One clock inverter recovers every pair, but a single strike on its output
rewrites the cell. In a run of ``inject/nodes.tcl`` on
``tests/cases/ldut/ldut_repair_one_clock.spice`` at ``typ_1p20V_25C`` the
one-inverter circuit fails at 85.8 fC on ``ckb`` (state Q0 D1), below the
pair charge,
because a low ``ckb`` opens all three write gates at once. With two
inverters, a strike on ``ckb1`` opens TG1 and TG2 only, which acts as the
pair <S1, S2>, and a strike on ``ckb2`` opens TG3 only. Neither clock node
then fails below 1 pC.

Departures from the text
------------------------

These are the library's own, each with the pair table before and after it
above.

1. S3 is written from D in transparent mode and held from S4 by TG4 in hold,
   instead of floating (reading A) or being fed from Q (reading B).
2. Each module C-element takes Q as a third input, so that no declared
   pair gives a module C-element three wrong inputs.
3. The gate clock is inverted by two inverters, each driving half of the
   gates, instead of one NCK.
4. No transmission gate drives Q. The clock-controlled C-element is made an
   inverter of S5 in transparent mode by its clock transistors, which gives
   Q without the "final transmission gate" of the text.
5. S4 is not written by a gate; it follows from the module.

Critical charge of every node
-----------------------------

``tilco_ldutlatch_1_nodes`` strikes every net of the schematic, clock nodes
included, at both corners inside ``signoff run``, and its row
``ldut_least_qcrit`` holds the least critical charge to at least the pair
charge at the typical corner (109.5 fC). The table below is from the
``make compare`` run at commit 444b649, on the schematic.

.. include:: ../generated/tilco_ldutlatch_1_nodes.rst

Only the pull-up stack node of the clock-controlled C-element (``Q_p1``)
fails below 1 pC. At the schematic level no net carries wiring
capacitance, so every figure here is a bound from below for the drawn cell.

Write check
-----------

The narrow module inverters slow the write. A hand-written ngspice deck of
``tests/cases/ldut/ldut_repair.spice`` at ``slow_1p08V_125C`` (2 fF on Q, 50
ps ramps) moved D at 1 ns, let GATE fall a set time later, and read Q at
8 ns. It was run once on the netlist of commit 95936e2 and is not part of
the tests.

.. list-table::
   :header-rows: 1

   * - D edge
     - GATE falling this long after D, Q kept the old value
     - Q took the new value
   * - rising
     - 0.7 ns (Q at 0.65 V, mid-rail)
     - 1.0 ns
   * - falling
     - 0.4 ns
     - 0.5 ns

The rising setup time at the slow corner is thus between 0.7 and 1.0 ns,
far longer than a plain latch's. The characteriser's search below
measures it.

Write path
----------

The first repair writes slowly, because TG1 and TG2 must overpower the
module's output inverters until D has passed through S5 and Q and the
module has followed. Its hold gate TG4 also joins S4 and S3, the two nodes
of the declared pair <S3, S4>, through one channel, which no layout can
hold at the pair spacing (review R19). The write-path study compares six
circuits on the schematic, each a deck of ``tests/cases/ldut/`` written by
``readings.tcl``.

.. list-table::
   :header-rows: 1

   * - circuit
     - transistors
     - change against the one before
   * - ``ldut_repair``
     - 46
     - the first repair
   * - ``ldut_x52``
     - 52
     - a fifth write gate writes S4 from D; the module's third input is a
       net X, joined to D while GATE is high and to Q in hold; write PMOS
       1.12 um wide; module output inverters at L = 0.26 um
   * - ``ldut_x54``
     - 54
     - TG4 replaced by a clocked inverter from ``S4b`` that drives S3 in
       hold, so that no channel joins two nodes of a pair
   * - ``ldut_x54q``
     - 54
     - Q written from D through a gate while GATE is high, and the output
       stage a plain C-element of S5 and ``S4b`` without its clock bypass
   * - ``ldut_x54q_tri``
     - 60
     - the module's output inverters tri-stated while GATE is high
   * - ``ldut_x54q_wide_write``
     - 54
     - write gates of 0.84 um and 1.40 um
   * - ``ldut_x54q_long_module``
     - 54
     - module output inverters at L = 0.39 um

Gates that write D into different nodes take different clock copies where
one strike on a shared copy would write D into all of them. S1, S2 and S4
are written on ``ckb1``, S3, X and Q on ``ckb2``. With S1, S2 and X on one
copy, one strike on it would set all three inputs of the ``S4b``
C-element and flip the module. The gate that holds X from Q takes its NMOS
clock from ``ckb1``, so that a strike on ``ckb2`` that writes X does not
also weaken its hold.

Setup, hold and pulse width come from the characteriser's searches
(``char/study.tcl``, the rule of the README's Liberty section) at the
fastest slews of the constraint grid (0.0186 ns) with 1 fF on Q, the least
critical charge from the node bench and the pairs from the pair bench at
Qpair, all on the study decks. The runs were made on the tree of commit
8fb6dec by ``build/ldut_study/run_study.sh`` and ``run_benches.sh`` (the
timing on copies of the decks named with a ``_1`` drive suffix, and the
benches with ``-jobs 4``). Times are in ps and charges in fC.

.. list-table:: ``slow_1p08V_125C``
   :header-rows: 1

   * - circuit
     - setup, D rising / falling
     - hold, D rising / falling
     - pulse width, writing 1 / 0
     - D to Q, rising / falling
     - pairs recovered
     - least critical charge
   * - ``ldut_repair``
     - 1034 / 680
     - 8 / 32
     - 1057 / 699
     - 387 / 274
     - 10 of 10
     - 247.5 at ``Q_p1``
   * - ``ldut_x52``
     - 228 / 262
     - 10 / 60
     - 281 / 277
     - 345 / 265
     - 10 of 10
     - 131.3 at ``Q_p1``
   * - ``ldut_x54``
     - 238 / 259
     - 12 / 61
     - 292 / 274
     - 342 / 261
     - 10 of 10
     - above 1000
   * - ``ldut_x54q``
     - 116 / 92
     - 7 / 61
     - 171 / 110
     - 121 / 22
     - 10 of 10
     - 897.7 at ``Q_p1``
   * - ``ldut_x54q_tri``
     - 83 / 85
     - 11 / 61
     - 148 / 102
     - 105 / 22
     - 10 of 10
     - 723.4 at ``Q_p1``
   * - ``ldut_x54q_wide_write``
     - 106 / 80
     - 8 / 76
     - 167 / 96
     - 90 / 17
     - 10 of 10
     - 822.3 at ``Q_p1``
   * - ``ldut_x54q_long_module``
     - 109 / 90
     - 7 / 62
     - 164 / 107
     - 116 / 22
     - 10 of 10
     - above 1000
   * - ``sg13g2_dlhq_1``, extracted
     - 157 / 61
     - -48 / 4
     - 136
     - 278 / 245
     - 
     - 11.9 at ``qint``

.. list-table:: ``typ_1p20V_25C``
   :header-rows: 1

   * - circuit
     - setup, D rising / falling
     - hold, D rising / falling
     - pulse width, writing 1 / 0
     - D to Q, rising / falling
     - pairs recovered
     - least critical charge
   * - ``ldut_repair``
     - 610 / 424
     - 7 / 26
     - 628 / 434
     - 243 / 172
     - 10 of 10
     - 361.1 at ``Q_p1``
   * - ``ldut_x52``
     - 140 / 169
     - 9 / 43
     - 174 / 179
     - 217 / 166
     - 10 of 10
     - 378.6 at ``Q_p1``
   * - ``ldut_x54``
     - 146 / 167
     - 10 / 44
     - 181 / 176
     - 215 / 164
     - 10 of 10
     - above 1000
   * - ``ldut_x54q``
     - 70 / 61
     - 7 / 45
     - 107 / 72
     - 76 / 17
     - 10 of 10
     - above 1000
   * - ``ldut_x54q_tri``
     - 58 / 57
     - 9 / 45
     - 94 / 68
     - 66 / 16
     - 10 of 10
     - above 1000
   * - ``ldut_x54q_wide_write``
     - 72 / 55
     - 7 / 55
     - 106 / 65
     - 56 / 14
     - 10 of 10
     - above 1000
   * - ``ldut_x54q_long_module``
     - 66 / 60
     - 7 / 45
     - 102 / 71
     - 73 / 17
     - 10 of 10
     - above 1000
   * - ``sg13g2_dlhq_1``, extracted
     - 98 / 36
     - -28 / 2
     - 85
     - 176 / 154
     - 
     - 17.1 at ``net9``

The kit latch's row comes from ``make study`` (below) and its critical
charge from ``doc/hardening.rst``. Writing Q from D is what closes the gap:
``ldut_x52`` and ``ldut_x54`` still wait for the module before Q moves,
while in the ``x54q`` circuits Q follows D through its own gate while GATE
is high. Only ``ldut_repair`` and ``ldut_x52`` have a transistor across a
declared pair. The ``x54q`` circuits meet every target of the write path at
both corners: the larger setup of the two D edges at most the kit latch's
larger one (157 ps slow, 98 ps typ), the larger D to Q at most the kit
latch's (278 ps slow, 176 ps typ), ten of ten pairs, every single-node
critical charge above Qpair, and at most 60 transistors. The cell takes
``ldut_x54q``, the smallest of them that meets all targets. The Q write
gate is driven from D directly, so D carries five write gates and the X
gate, and the study's ideal D source makes the 22 ps falling D to Q
optimistic; the Liberty of the drawn cell will give the delay with a real
driver. The hold with D falling is about 61 ps at the slow corner in every
``x54q`` circuit, against 32 ps in the first repair.

X is not a storage node of the spec file. In hold it is joined to Q through
a gate that stays on, so it holds no value of its own, and a strike on X
is restored from Q at every charge up to 1 pC in every hold state
(``ldut_x54q``, both corners), where every judged node also ends right.

The schematic ``cells/tilco_ldutlatch_1/tilco_ldutlatch_1.sch`` is written
from ``tests/cases/ldut/ldut_x54q.spice`` by
``cells/tilco_ldutlatch_1/schematic.tcl``, which places every device and
joins it by net labels. The planted fault ``ldut_feedback_cut`` now cuts
the feedback input X of the three module C-elements and ties it on, so that
each falls back to two inputs. On ``ldut_x54q`` at ``typ_1p20V_25C`` the
latch then still holds in every control run and recovers 7 of 10 pairs,
losing <S1, S2>, <S1, S4> and <S2, S4>, under the 90 % of the row.

The undeclared pair <S1b, S4b_p2>, which a random draw of the review found
not recovered on the first repair, is struck by the pair bench beside the
declared pairs and printed, never counted. On the chosen circuit it is
still not recovered in the states Q0 D0 and Q0 D1 at both corners (signoff
runs of ``ldut_pairs``), a listed miss.

Setup, hold and pulse width of the cell
---------------------------------------

``make study`` puts the cell's schematic through the same searches beside
the extracted ``sg13g2_dlhq_1``, judged on Q and the eight storage nodes of
the spec file. The table is ``doc/generated/ldut_schematic_timing.rst``,
written by ``char/study.tcl`` with the run that made it.

.. include:: ../generated/ldut_schematic_timing.rst

Hardened setup
--------------

A write at the Liberty setup is not yet hardened when GATE closes
(``doc/hardening.rst``). ``make compare`` finds the hardened setup of the
cell by bisection at the second point of the constraint grid (D and GATE
slews of 0.51636 ns), and writes it into the spec file. The strike set is
every one of the 30 struck nets, each above Qpair, and the ten pairs.

.. list-table:: Hardened setup at D and GATE slews of 0.51636 ns (ps), D rising / falling
   :header-rows: 1

   * - circuit
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - ``ldut_repair``
     - 1049 / 856
     - 1477 / 1131
   * - ``ldut_x52``
     - 510 / 557
     - 609 / 650
   * - ``ldut_x54``
     - 522 / 563
     - 627 / 668
   * - ``tilco_ldutlatch_1`` (``ldut_x54q``)
     - 510 / 545
     - 609 / 627
   * - ``ldut_x54q_tri``
     - 434 / 504
     - 545 / 592
   * - ``ldut_x54q_long_module``
     - 492 / 533
     - 598 / 621
   * - twice the larger setup of ``sg13g2_dlhq_1`` by the same search
     - 387
     - 557

The cell's figures are those of its spec file, from ``signoff sim
tilco_ldutlatch_1_hardened`` on the tree of commit 02c48aa with the pair
bench's undeclared-pair option and the study generator's resizing calls
uncommitted (neither enters the run). The other circuits were searched by
``inject/nodes.tcl -find-edge`` on their study decks, ``ldut_x54q_tri`` and
``ldut_x54q_long_module`` on the tree of commit 00facf4 with two jobs and
the others on that of commit 3f4ca14 with one, with X among the judged
nodes where a circuit has it. The kit latch's setup at the
same grid point is 193 ps (typ) and 279 ps (slow), from ``char/compare.tcl``
at commit 6575aba.

No circuit meets the target of at most twice the kit latch's larger
setup. The fifth write gate and the module input X halve the first
repair's figure, but writing Q from D does not move it (``ldut_x52`` and
``ldut_x54q`` agree within 23 ps), because the window is set by the
module's C-elements and their narrow inverters settling after the write,
not by Q. The tri-stated module comes nearest (592 ps against 557 ps at the
slow corner) at 60 transistors, and the longer module inverters gain 10 to
20 ps. ``signoff/pending`` holds the figures (``ldut:hardened_setup``).
Every strike of the set recovers at the stated leads and at least one
fails at 0.9 times them, at both corners and D edges (rows
``ldut_edge_*`` of ``signoff run``, on the schematic).
