DICE latch
==========

``tilco_dicelatch_1`` is a transparent-high D latch whose storage is a dual
interlocked cell (DICE): four nodes ``X0`` to ``X3``, where each node is
pulled up by a PMOS gated by the node before it and pulled down by an NMOS
gated by the node after it. A single struck node is driven back by its two
unstruck neighbours, so no single strike on a storage node can flip the
cell. Q follows D while ``GATE`` is high, like ``sg13g2_dlhq_1``.

The layout passes the kit's DRC and LVS, the abutment check and the ring
deck inside ``make test``, the cell is placed and routed in
``blocks/central``, and its Liberty and Verilog views come from the
characteriser. The present cell writes its nodes by contention, so the kit's
smallest inverter cannot drive it (Write path, below). Its contention-free
successor, ``dice_clocked``, is chosen on the schematic and waits for the
redraw of the layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``D``
     - input
     - data, written while ``GATE`` is high
   * - ``GATE``
     - input
     - transparent while high, holds while low
   * - ``Q``
     - output
     - the stored value
   * - ``VDD``, ``VSS``
     - supply
     -

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - function
     - W (um), NMOS / PMOS
   * - ``N0``-``N3``, ``P0``-``P3``
     - DICE: ``Pi`` pulls ``Xi`` up, gated by ``X(i-1)``; ``Ni`` pulls it
       down, gated by ``X(i+1)``
     - 0.74 / 1.12
   * - ``NT0``-``NT3``, ``PT0``-``PT3``
     - transmission gates: ``D`` into ``X0`` and ``X2``, ``Db`` into ``X1``
       and ``X3``; NMOS gated by ``GATE``
     - 0.74 / 1.12
   * - ``NC0``, ``PC0``
     - clock inverter ``ckb0``, the PMOS gates of the gates into ``X0`` and
       ``X1``
     - 0.74 / 3.36 (three fingers)
   * - ``NC1``, ``PC1``
     - clock inverter ``ckb1``, the PMOS gates of the gates into ``X2`` and
       ``X3``
     - 0.74 / 3.36 (three fingers)
   * - ``ND``, ``PD``
     - ``Db``, the inverse of ``D``
     - 0.74 / 1.12
   * - ``NQ``, ``PQ``
     - output inverter from ``X1``
     - 0.74 / 1.12

The cell has 24 devices (28 gate fingers), and ``X0 = X2 = D`` and ``X1 = X3 = not D``
when it holds. Every length is 0.13 um. The two rings of each kind (``RN0``
and ``RP0`` around the devices of ``X0`` and ``X1``, ``RN1`` and ``RP1``
around those of ``X2`` and ``X3``) are ``ptap1`` and ``ntap1`` instances of
the schematic. Their sizes there are not those of the drawn rings, which
``signoff``'s LVS does not compare; the ring deck matches the rings by
name and guarded nodes.

The clock is inverted twice, once for each half of the cell, so that one
strike on a clock copy can open only the two gates of its half. Any two of
the four nodes are either neighbours in the DICE ring or hold the same
value, so the best split is into two neighbours, ``X0`` with ``X1`` and
``X2`` with ``X3``. A struck clock copy then writes ``D`` into one node and
its inverse into the neighbour, and that write decides the latch's critical
charge. The clock inverter's PMOS, which restores the copy, sets how long
the gates stay open. With a PMOS of 1.12 um the clock copies failed at
87.6 fC at ``typ_1p20V_25C``, and with 2.24 um at 166 fC and 102 fC at the
two corners, in ``signoff sim`` runs of ``tilco_dicelatch_1_nodes`` on the
schematic while the sizes were chosen. Narrowing the transmission gates'
PMOS to 0.64 um moved the figure by under 1 fC. With 3.36 um, the size of
commit eda1048, they fail at 245.8 fC and 149.2 fC (``make compare`` at
that commit). The price is the input capacitance of ``GATE``, which drives two
PMOS of 3.36 um.

Upset injection
---------------

The node bench strikes every net but the supplies and inputs of the
extracted netlist in the four hold states (stored value times ``D`` level).
The table is from the ``make compare`` run at commit 444b649.

.. include:: ../generated/tilco_dicelatch_1_nodes.rst

The four storage nodes and ``Q`` survive 1 pC in every state. The least
critical charge is at the clock copies ``ckb0`` and ``ckb1`` with the latch
holding 0 and ``D`` high, where a strike writes the opposite value into two
neighbouring nodes. The row ``dice_least_qcrit`` holds it to at least
109.5 fC, the pair charge Qpair of ``typ_1p20V_25C`` (``doc/hardening.rst``).
On the schematic, at commit eda1048, the same nodes gave 245.8 fC and
149.2 fC; the extracted wiring adds a few percent.

Pairs
-----

All six pairs of the four nodes are declared, so that the pairs that a
DICE cannot survive are counted. The pair bench (``dice_pairs``; it has no
row of its own) strikes both nodes of each pair at Qpair, 109.5 fC at
``typ_1p20V_25C`` and 68.8 fC at ``slow_1p08V_125C``, in each of the four
hold states. A pair counts as recovered only if it recovers in every state,
and no pair does, at either corner. The table gives the hold states in
which each pair recovers, from ``signoff sim`` runs of ``dice_pairs`` on the
extracted netlist of commit 444b649; "storing 1" means the two states with
Q = 1. Both corners gave the same table, and so did the schematic at commit
eda1048.

.. list-table::
   :header-rows: 1

   * - pair
     - kind
     - states recovered
     - states tolerated (Q never crosses half the supply)
   * - ``X0``, ``X2``
     - same value
     - 0 of 4
     - 0 of 4
   * - ``X1``, ``X3``
     - same value
     - 0 of 4
     - 0 of 4
   * - ``X0``, ``X1``
     - neighbours
     - 2 of 4 (storing 1)
     - 0 of 4
   * - ``X1``, ``X2``
     - neighbours
     - 2 of 4 (storing 0)
     - 0 of 4
   * - ``X2``, ``X3``
     - neighbours
     - 2 of 4 (storing 1)
     - 2 of 4
   * - ``X0``, ``X3``
     - neighbours
     - 2 of 4 (storing 0)
     - 2 of 4

A pair that holds the same value flips the cell outright, because each
unstruck node is then driven wrong by both its neighbours. A pair of
neighbours leaves each unstruck node between a right and a wrong neighbour,
and the cell recovers only for one of the two stored values. These are the
known weak pairs of a DICE, and they are listed here, not tuned away. The
LDUT latch (``doc/cells/ldutlatch.rst``) is the library's cell for
double-node upsets.

Layout
------

The cell is 38 sites wide (18.24 by 5.04 um, 91.93 um\ :sup:`2`). From left
to right it holds the output inverter, the two clock inverters with their
three PMOS fingers each, the ring of ``X0`` and ``X1`` and the ring of ``X2``
and ``X3``, which share a bar. The inverters drive no storage node and sit
outside the rings.

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - DICE and gate columns
     - one column a node, NMOS ``Ni`` below PMOS ``Pi``, with their drains on
       one Metal1 column from strip to strip; the two gates are separate poly
       with their own pads
   * - transmission gates
     - beside each node column; the NMOS gates of a ring share a poly runner
       under the NMOS strip (``GATE``), the PMOS gates of a ring share a poly
       bridge across the PMOS pad zone (``ckb0`` or ``ckb1``), each with one
       pad in the gap between the two halves of the ring
   * - clock inverters
     - one NMOS each on a runner, six PMOS fingers on one bridge, the pad of
       both at the ``GATE`` pin
   * - wiring
     - Metal1 columns only; every horizontal join runs on a Metal2 track at
       y = 0.84 to 4.20 um (0.42 um pitch), fourteen segments in all
   * - pins
     - ``D``, ``GATE`` and ``Q`` on Metal1 columns at x = 0.24 + 0.48 j, with
       landings on lines 10, 5 to 6 and 5 to 6
   * - rings
     - template rings, 5.80 um and 4.98 um between corner contacts
       (``build/rules/tilco_dicelatch_1.json``)

The layout script (``cells/tilco_dicelatch_1/tilco_dicelatch_1.tcl``)
lists the columns and their widths, and ``tilco::columns`` places them. The
script widens three spacers so that the pin columns land on Metal2 tracks,
which costs about 1.2 um of width. The Metal2 tracks were chosen so that no
two nets share a track over the same stretch and no pad stub of one net
meets the column of another; Magic's LEF writer makes the Metal2 of the
``D`` and ``GATE`` nets part of their pins.

The drains of every declared pair are at least 1.44 um apart; the ring
deck measured 1.90 um for the neighbours across the gap of a ring, 2.80 um
for ``X1`` and ``X2`` across the shared bar, and more for the rest.

Timing
------

The Liberty in ``views/lib/`` holds the DICE latch as a ``latch (IQ,IQN)``
cell with D to Q and GATE to Q arcs, the ``setup_falling`` and
``hold_falling`` tables of D and the ``min_pulse_width`` of GATE, from
``char/characterise.tcl`` on the extracted netlist. At the fastest slews of
the constraint grid (0.0186 ns on D and GATE) the setup is 87 ps and 88 ps
(D rising and falling) at ``typ_1p20V_25C`` and 136 ps for both edges at
``slow_1p08V_125C``, and the pulse width of GATE is 85 ps and 134 ps. The
setup grows quickly with the GATE slew, because the transmission gates are
driven by GATE and by its inverted copies, so a slow closing edge weakens
the write before GATE crosses half the supply. The hold grows with the D
slew, because the rule holds X0 to X3 within 10 % of the supply and the
open transmission gates pass the start of a slow D edge to them. The kit
comparison is in ``doc/comparison.rst``.

Write path
----------

While GATE is high, eight transmission gates from D and its inverse ``Db``
overpower the DICE's own cross-coupled devices. The drive bench
(``char/drive.tcl``, README, Liberty and Verilog) shows what that costs on
the extracted cell: D draws 60.7 fF over one edge at ``typ_1p20V_25C`` and
57.5 fF at ``slow_1p08V_125C``, 22.6 and 22.2 times ``sg13g2_dlhq_1`` on
the same bench, GATE draws 7.8 times the kit latch's charge, and
``sg13g2_inv_1`` writes the cell in neither direction at either corner,
while OpenSTA on the cell's Liberty reports 406 to 772 ps through the same
two cells. A block built from these views would pass STA and fail in
silicon. The figures are from runs of ``tilco_dicelatch_1_drive`` on the
tree of commit 9b83545, and ``signoff/pending`` holds the five rows.

A latch that writes without contention switches off, while GATE is high,
every device that restores a node written from D, so that the write devices
can be sized for speed and the restoring devices for recovery. D then drives
only transistor gates, and GATE only the inputs of the clock copies. A
strike on a clock copy in hold opens the writes that the copy enables and
releases the restoring devices of those nodes at once. The DICE recovers
from one struck node and from no declared pair, so each written node takes
its own clock copy from GATE.

The study compares six circuits on the schematic, each written with its spec
file into ``tests/cases/dice/`` by ``tests/cases/dice/variants.tcl``.
``tests/dice_cases.test`` checks that the committed files are the
generator's output, that ``dice_contention`` holds exactly the devices of
the cell's netlist, and that in every contention-free variant D reaches
only gates, GATE only clock-copy inverters, no net enables the writes of
more than one node, and every restoring path of a written node is off
while GATE is high.

.. list-table::
   :header-rows: 1

   * - variant
     - devices
     - circuit
   * - ``dice_contention``
     - 24
     - the present cell
   * - ``dice_input_stage``
     - 26
     - the present cell behind a shared two-inverter input stage (0.55/0.84
       um, then 2.96/4.48 um); the gates into ``X1`` and ``X3`` narrowed to
       0.15/0.22 um so that the stage wins
   * - ``dice_clocked``
     - 34
     - ``X1`` and ``X3`` written, each through a clocked inverter from D,
       with their restoring devices clocked off while GATE is high; each of
       the two with its own chain of three inverters from GATE, the write
       PMOS closing one inverter after the write NMOS
   * - ``dice_clocked_two``
     - 30
     - chains of two inverters, so that the write PMOS closes one inverter
       before the NMOS
   * - ``dice_clocked_light``
     - 34
     - ``dice_clocked`` with narrow chains (0.42/0.64 um)
   * - ``dice_clocked_four``
     - 62
     - all four nodes written, each through its own clocked inverter and
       chain

The table below is written by ``char/writepath.tcl`` (``make study``):
charges from the drive bench, the least single-net critical charge, the
recovery time and the hardened setup at the second grid point from the node
bench (``-find-edge``, every clock copy struck with D opposite the stored
value), and the setup at the four diagonal points of the kit's constraint
grid, with ``sg13g2_dlhq_1``'s Liberty figure there in brackets. The
schematic has no wiring and no diffusion areas, so its figures are a bound
for the drawn cell.

.. include:: ../generated/writepath_dice.rst

``dice_clocked`` meets every row of the write path at both corners on the
schematic: it is written by ``sg13g2_inv_1``, its D charge is 2.5 times the
kit latch's and its GATE charge 1.3 times, its setup on the diagonal is at
least 119 ps (typ) and 139 ps (slow) inside the kit's figure plus 200 ps,
every clock copy survives 1 pC, and it recovers within 1.0 ns. Closing the
write PMOS before the NMOS (``dice_clocked_two``) leaves a falling write
stalled at the NMOS threshold, and its falling setup misses the row at the
two slowest diagonal points. The narrow chains of ``dice_clocked_light``
save a quarter of the clock energy for half of the setup margin, and
writing all four nodes (``dice_clocked_four``) doubles the clock energy for
no gain in setup. The cost of the contention-free write is a positive hold
(52 and 79 ps at the fastest slews at slow, against -147 and -61 ps for the
kit latch), because the chains close the writes late, and about three
times the kit latch's energy per GATE cycle. The cell takes ``dice_clocked``
in its redraw, and its Liberty will carry that hold.
