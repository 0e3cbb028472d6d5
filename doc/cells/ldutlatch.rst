tilco_ldutlatch_1
=================

``tilco_ldutlatch_1`` is the library's double-node-upset-tolerant latch. It
follows the parts and node names of Section 3.1 of *Novel Design of
Low-power Double Node Upset Tolerant Latch Cell*: a self-recovery module of
three C-elements, a standard C-element and a clock-controlled C-element,
with storage nodes S1 to S5. Q follows D while GATE is high and holds while
GATE is low, as the kit's ``sg13g2_dlhq_1``. The paper's schematic (Fig. 7)
is missing from the copy the library starts from, so the netlist is the
library's own reconstruction, chosen by the pair strikes of
``doc/hardening.rst`` and by the write-path study below.

So far only the schematic exists. It is the 78-transistor circuit
``ldut_ci_faster``, which writes without contention: while GATE is high
every device that restores a written node is switched off by the clock, D
drives one inverter, and the kit's smallest inverter writes the cell. On
the schematic it recovers from every one of the ten declared pairs in every
hold state at both corners, and from every single strike at Qpair within
0.995 ns with 2 fF on Q. Q is a storage node, so a larger load on Q
lengthens the recovery and the hardened setup. Its setup meets the
library's row at fifteen of the sixteen points of the kit's constraint
grid at the slow corner and misses it by 21 ps at the sixteenth.
The sections after the study are the record of the reconstruction and of
the first schematics, which wrote by contention.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - inputs
     - output
     - transistors
   * - input inverter (1.48/2.24 um)
     - D
     - ``Db``
     - 2
   * - three clock copies, each two inverters (first 0.84/0.42 um, of low
       threshold, then 0.42/0.64 um)
     - GATE
     - ``ckb1``/``ck1`` to ``ckb3``/``ck3``
     - 12
   * - clocked write inverters, on while GATE is high (0.64/1.0 um, Q
       0.74/1.12 um)
     - ``Db``
     - S1 and S2 (copy 1), S3 and S4 (copy 2), Q (copy 3)
     - 20
   * - module C-elements (0.84/1.28 um)
     - S2, S4, Q / S1, S4, Q / S1, S2, Q
     - ``S1b``, ``S2b``, ``S4b``
     - 18
   * - clocked restoring inverters, on while GATE is low (0.64/0.96 um)
     - ``S1b``, ``S2b``, ``S4b``, and ``S1b`` for S3
     - S1, S2, S4, S3
     - 16
   * - standard C-element (0.64/0.96 um)
     - S2, S3
     - S5
     - 4
   * - clock-controlled C-element, on while GATE is low (0.84/1.6 um)
     - S5, ``S4b``
     - Q
     - 6

The restoring devices of each group take the next group's clock copy
(group 1 on copy 2, group 2 on copy 3, group 3 on copy 1). A strike on a
copy in hold then opens the writes of its own group against restoring
devices that stay on, and releases only the restoring devices of another
group, whose writes stay shut. In normal operation the copies switch
together, so the writes and the restoring devices overlap only by the skew
between copies. The low threshold of each copy's first inverter closes the
writes later on a slow GATE edge, which buys setup at the large slews of
the grid and costs hold. No transistor has its source and drain on the two
nodes of a declared pair.

Departures from the text
~~~~~~~~~~~~~~~~~~~~~~~~

1. The writes are clocked inverters from one input inverter, not the
   paper's transmission gates from D, so that nothing fights a write and D
   drives two gates. A variant that keeps the four transmission gates
   (``ldut_tg1_hold``, below) misses the recovery time.
2. Every restoring device of a written node is clocked off while GATE is
   high. The module C-elements are not clocked, because no write drives
   their outputs.
3. Q is written directly, and the clock-controlled C-element is off while
   GATE is high, with no inverter mode and no final transmission gate.
4. S3 is held from ``S1b`` through a clocked inverter. A gate from S4 would
   put one channel across the pair <S3, S4>, and ``S1b`` takes load off
   ``S4b``.
5. Q is the third input of every module C-element, so that no declared pair
   gives a module C-element three wrong inputs. The earlier schematics had
   a separate net X there, which was the slowest node to recover.
6. The gate clock is split into three copies, each enabling the writes of
   at most two nodes, so that a strike on one copy acts as a pair strike.

Write path
----------

The first schematics wrote their nodes by contention: while GATE was high,
transmission gates from D overpowered the module's own narrow inverters.
The drive bench (``char/drive.tcl``, README, Liberty and Verilog) on the
last of them, ``ldut_x54q``, found D drawing 85 to 100 fF over one edge (37
times ``sg13g2_dlhq_1``, growing with the load on Q) and ``sg13g2_inv_1``
writing it only to 0 (runs of ``tilco_ldutlatch_1_drive`` on the tree of
commit 9b83545). Its setup at the slow corner grows to 1898 ps (D rising)
and 2761 ps (D falling) at the slowest point of the grid, because the
restoring inverters, which must lose every write, are too weak to settle
the module quickly, and after the pair <S2, S5> at Qpair a node was still
off its rail 1.5 ns later.

The study compares contention circuits, a shared input stage and two
families of contention-free circuits, each a deck of ``tests/cases/ldut/``
with its spec file. ``readings.tcl`` writes the first schematics,
``writepath_tg.tcl`` the shared input stage and the variants that keep the
paper's transmission gates, and ``writepath_clocked.tcl`` the variants
with clocked write inverters. Every contention-free variant splits the
clock into copies that enable at most two written nodes each (review R31).

.. list-table::
   :header-rows: 1

   * - variant
     - devices
     - circuit
   * - ``ldut_x54q``
     - 54
     - the last contention schematic (Write path of the first schematics,
       below)
   * - ``ldut_x54q_buffered``
     - 58
     - ``ldut_x54q`` behind a shared two-inverter input stage (0.55/0.84 um,
       then 1.92/2.56 um)
   * - ``ldut_tg1_hold``
     - 88
     - the paper's transmission gates into S1 to S4, X and an inverted Q,
       fed from one input inverter; the module inverters, S3's hold, X's
       hold and the Q stage clocked off while GATE is high; three clock
       copies of four inverters, the restoring devices on the third and
       fourth
   * - ``ldut_ci_probe``
     - 84
     - clocked write inverters from one input inverter into S1 to S4, X
       and Q in three groups, restoring devices on the write copies
   * - ``ldut_ci_next_s5``
     - 78
     - the cell's circuit with an input inverter of 0.74/1.12 um
   * - ``ldut_ci_faster``
     - 78
     - the cell (Circuit, above)

The other decks of ``writepath_tg.tcl`` and ``writepath_clocked.tcl`` are
steps of the search (their title lines say what each changes). They were
screened by the setup on the diagonal at the slow corner and by node
benches on chosen nets, and the figures quoted for them below come from
those screening runs on the trees of commits 902e382 to 1641d78.

.. include:: ../generated/writepath_ldut.rst

The table is written by ``char/writepath.tcl`` (``make study``) with the
benches of the DICE study (``doc/cells/dicelatch.rst``, Write path). The
hardened-setup search costs about 20 minutes of one core a corner on these
circuits, so it is run only for the contention-free variants of the paper's
gates and of the probe, and the cell's figure is the one of its spec file.
For ``ldut_x54q`` it was 510/545 ps at ``typ_1p20V_25C`` and 609/627 ps at
``slow_1p08V_125C`` (Hardened setup, below), and ``ldut_ci_next_s5`` gave
557/545 ps and 762/768 ps in the ``make compare`` run of commit 1641d78.

Neither contention remedy works alone. The shared input stage loads D as
the kit latch does, but it must be wide enough to win against the module,
and its setup then grows past the row at every point of the diagonal. The
contention-free circuits are written by ``sg13g2_inv_1`` and load D and
GATE within the rows, and every clock copy survives 1 pC. What separates
them is the setup at slow D ramps and the recovery time.

The variant that keeps the paper's transmission gates, ``ldut_tg1_hold``,
meets the setup on the diagonal with 7 ps to spare at the slowest point,
but it recovers in 1.35 ns at the slow corner. Fourteen single nets recover
in more than 1.0 ns there, the stack node ``Qb_p2`` of its clock-controlled
C-element last, with ``S4b`` the last node back, and the slowest declared
pair, <S2, S5>, takes 1.13 ns. The gates are therefore not kept.

In the clocked-inverter circuits, enabling the restoring devices later than
the writes close gained only 13 to 17 ps of setup, because the module does
not set it. At a slow D ramp the input inverter switches about 590 ps after
D crosses half the supply and the written nodes follow about 260 ps later,
with the devices near their threshold. Two changes buy the setup: a low
threshold on the first inverter of each clock copy, which closes the writes
later, and a wider input inverter. A late enable adds its delay to the
recovery from every clock-copy strike (1.35 to 1.45 ns), so the cell has
none. Dropping X for Q as the module's third input, widening the module,
and clocking each group's restoring devices from the next copy brought the
clock strikes to 0.94 ns or less.

Setup of the cell over the constraint grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margin below is ``sg13g2_dlhq_1``'s Liberty setup at each point plus
200 ps, less the cell's setup from ``char/study.tcl -points`` on the deck
``ldut_ci_faster`` at ``slow_1p08V_125C`` (run on the tree of commit
1641d78 with the deck's generator changed as committed in d805323). The
first index is the D slew and the second the GATE slew of the kit's
``CONSTRAINT_4x4`` template (0.0186, 0.51636, 1.263 and 2.5074 ns).

.. list-table:: Setup margin at ``slow_1p08V_125C``, D rising / falling (ps)
   :header-rows: 1

   * - D slew
     - GATE 0.0186 ns
     - GATE 0.51636 ns
     - GATE 1.263 ns
     - GATE 2.5074 ns
   * - 0.0186 ns
     - 92.7 / 133.4
     - 144.6 / 202.4
     - 86.3 / 310.5
     - -21.0 / 427.2
   * - 0.51636 ns
     - 84.6 / 108.1
     - 135.3 / 176.5
     - 169.1 / 280.7
     - 148.1 / 408.4
   * - 1.263 ns
     - 70.1 / 72.8
     - 120.3 / 140.3
     - 172.5 / 248.6
     - 228.4 / 374.4
   * - 2.5074 ns
     - 61.1 / 27.1
     - 110.4 / 94.9
     - 166.8 / 205.8
     - 273.5 / 333.1

The one miss is D rising at the fastest D slew and the slowest GATE slew,
where the cell's setup is 408 ps against the kit's 187 ps. With the
narrower input inverter of ``ldut_ci_next_s5`` that point passed by 21 ps,
but five points with a slow D ramp and a fast GATE missed by up to 172 ps.
At ``typ_1p20V_25C`` every point passes, the least margin 32.9 ps at the
same point. ``signoff/pending`` holds the miss (``ldut:setup_grid``).

Clock groups and undeclared pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A review draw of 20 undeclared pairs on ``ldut_x54q`` (seed 20261224, at
Qpair, both corners) found four that failed. ``ldut_pairs`` strikes each of
them on the cell beside the declared pairs, prints them and never counts
them (``-extra``). On ``ldut_ci_faster`` the nets keep their names.

.. list-table::
   :header-rows: 1

   * - pair
     - ``slow_1p08V_125C``
     - ``typ_1p20V_25C``
   * - <``S1b``, ``S2b``>
     - not recovered in any state, Q right
     - the same
   * - <``S2b``, ``S4b_p2``>
     - not recovered in Q0 D0 and Q0 D1, Q wrong
     - the same
   * - <``ckb1``, Q>
     - recovered, Q crosses half the supply
     - not recovered in Q1 D0, Q wrong
   * - <``ckb1``, ``ckb2``>
     - recovered
     - recovered

The reasons follow from the circuit and were not traced in the waveforms.
``S1b`` and ``S2b`` drive the restoring inverters of S1 and S2, so the
first pair writes the declared pair <S1, S2> wrong and leaves two module
outputs wrong with it, and every module C-element then has at most one
right input of its own to restore from. ``S4b_p2`` is the stack node
between the S2 and Q devices of the ``S4b`` pull-up, so a strike on it
with ``S2b`` acts on two of the three module outputs as well. ``ckb1``
opens the writes of S1 and S2 from ``Db``, and with Q, the third input of
every module C-element, struck at the same time the module has no right
majority left.

These are listed misses of pairs that the specification does not declare
(figures from the ``ldut_pairs`` runs of ``signoff sim`` on the tree of
commit 1641d78, where the circuit was ``ldut_ci_next_s5``, and from the
same bench on ``ldut_ci_faster``). X is no longer a net of the cell, so
the question whether it is a storage node is settled by its removal: the
spec file lists S1 to S5 and the three module outputs.

Feedback-cut fault
~~~~~~~~~~~~~~~~~~

The planted fault ``ldut_feedback_cut`` cuts the feedback input Q of the
three module C-elements and ties it on, so that each falls back to two
inputs. On the cell's schematic the latch then still holds in every
control run, and it recovers 7 of 10 pairs at both corners, losing
<S1, S2>, <S1, S4> and <S2, S4>, under the 90 % of the row.

Circuit of the first repair
---------------------------

This section and the ones after it are the record of the reconstruction
and of the first schematics, which wrote by contention.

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

Departures of the first repair
------------------------------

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

Write path of the first schematics
----------------------------------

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
critical charge above Qpair, and at most 60 transistors. The cell took
``ldut_x54q``, the smallest of them that met all targets, until the
contention-free write replaced it. The Q write
gate is driven from D directly, so D carries five write gates and the X
gate, and the study's ideal D source makes the 22 ps falling D to Q
optimistic; the Liberty of the drawn cell will give the delay with a real
driver. The hold with D falling is about 61 ps at the slow corner in every
``x54q`` circuit, against 32 ps in the first repair.

X was not a storage node of the spec file. In hold it was joined to Q through
a gate that stayed on, so it held no value of its own, and a strike on X
was restored from Q at every charge up to 1 pC in every hold state
(``ldut_x54q``, both corners), where every judged node also ends right.

The schematic ``cells/tilco_ldutlatch_1/tilco_ldutlatch_1.sch`` is written
from a study deck by ``cells/tilco_ldutlatch_1/schematic.tcl``, which
places every device and joins it by net labels; today the deck is
``tests/cases/ldut/ldut_ci_faster.spice``. On ``ldut_x54q`` the planted
fault cut the feedback input X of the three module C-elements, and the
latch recovered 7 of 10 pairs at ``typ_1p20V_25C``. The undeclared pair
<S1b, S4b_p2>, which a random draw of the review found not recovered on
the first repair, was still not recovered on ``ldut_x54q`` in the states
Q0 D0 and Q0 D1 at both corners.

Setup, hold and pulse width of the cell
---------------------------------------

``make study`` puts the cell's schematic through the same searches beside
the extracted ``sg13g2_dlhq_1``, judged on Q and the storage nodes of the
spec file. The table is ``doc/generated/ldut_schematic_timing.rst``,
written by ``char/study.tcl`` with the run that made it. It was made at
commit a0d7ae5, when the schematic was ``ldut_x54q``, so its rows
``tilco_ldutlatch_1 (schematic)`` give ``ldut_x54q``'s figures, not the
present cell's.

.. include:: ../generated/ldut_schematic_timing.rst

Hardened setup
--------------

A write at the Liberty setup is not yet hardened when GATE closes
(``doc/hardening.rst``). ``make compare`` finds the hardened setup of the
cell by bisection at the second point of the constraint grid (D and GATE
slews of 0.51636 ns), and writes it into the spec file. The strike set is
every struck net above Qpair (all 52 of the cell, clock copies included)
and the ten pairs, with 2 fF on Q.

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
   * - ``ldut_x54q``
     - 510 / 545
     - 609 / 627
   * - ``ldut_x54q_tri``
     - 434 / 504
     - 545 / 592
   * - ``ldut_x54q_long_module``
     - 492 / 533
     - 598 / 621
   * - ``ldut_ci_next_s5``
     - 557 / 545
     - 762 / 768
   * - ``tilco_ldutlatch_1`` (``ldut_ci_faster``)
     - 486 / 481
     - 680 / 686
   * - twice the larger setup of ``sg13g2_dlhq_1`` by the same search
     - 387
     - 557

The cell's figures are those of its spec file, from ``signoff sim
tilco_ldutlatch_1_hardened`` (``make compare``) on the tree of commit
1641d78 with the schematic of ``ldut_ci_faster`` uncommitted (committed
unchanged in d805323), and those of ``ldut_ci_next_s5`` from the same bench
on commit 1641d78 when it was the schematic. ``ldut_x54q``'s figures are
from the same bench on the tree of commit 02c48aa. The other circuits were searched by
``inject/nodes.tcl -find-edge`` on their study decks, ``ldut_x54q_tri`` and
``ldut_x54q_long_module`` on the tree of commit 00facf4 with two jobs and
the others on that of commit 3f4ca14 with one, with X among the judged
nodes where a circuit has it. The kit latch's setup at the
same grid point is 193 ps (typ) and 279 ps (slow), from ``char/compare.tcl``
at commit 6575aba.

No circuit meets the target of at most twice the kit latch's larger
setup. The contention-free cell is faster than ``ldut_x54q`` at the typical
corner and slower at the slow one, where its clock copies close the writes
late and the module settles after them. The fifth write gate and the module input X halve the first
repair's figure, but writing Q from D does not move it (``ldut_x52`` and
``ldut_x54q`` agree within 23 ps), because the window is set by the
module's C-elements and their narrow inverters settling after the write,
not by Q. The tri-stated module comes nearest (592 ps against 557 ps at the
slow corner) at 60 transistors, and the longer module inverters gain 10 to
20 ps. ``signoff/pending`` holds the figures (``ldut:hardened_setup``).
Every strike of the set recovers at the stated leads and at least one
fails at 0.9 times them, at both corners and D edges (rows
``ldut_edge_*`` of ``signoff run``, on the schematic).
