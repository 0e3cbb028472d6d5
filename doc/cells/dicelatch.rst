DICE latch
==========

``tilco_dicelatch_1`` is a transparent-high D latch whose storage is a dual
interlocked cell (DICE): four nodes ``X0`` to ``X3``, where each node is
pulled up by a PMOS gated by the node before it and pulled down by an NMOS
gated by the node after it. A single struck node is driven back by its two
unstruck neighbours, so no single strike on a storage node can flip the
cell. Q follows D while ``GATE`` is high, like ``sg13g2_dlhq_1``.

The cell exists as a schematic, a spec file and benches on the schematic.
Its layout is not drawn yet, and ``signoff/pending`` holds every check that
waits for it.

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
around those of ``X2`` and ``X3``) are named in the spec file for the layout,
and their sizes in the schematic are placeholders until it exists.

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

The node bench strikes every net but the supplies and inputs in the four
hold states (stored value times ``D`` level). The table is from the
``make compare`` run at commit eda1048, on the schematic.

.. include:: ../generated/tilco_dicelatch_1_nodes.rst

The four storage nodes and ``Q`` survive 1 pC in every state. The least
critical charge is at the clock copies ``ckb0`` and ``ckb1`` with the latch
holding 0 and ``D`` high (245.8 fC at ``typ_1p20V_25C`` and 149.2 fC at
``slow_1p08V_125C``), where a strike writes the opposite value into two
neighbouring nodes. The row ``dice_least_qcrit`` holds it to at least
109.5 fC, the pair charge Qpair of ``typ_1p20V_25C`` (``doc/hardening.rst``).

Pairs
-----

All six pairs of the four nodes are declared, so that the pairs that a
DICE cannot survive are counted. The pair bench (``dice_pairs``; it has no
row of its own) strikes both nodes of each pair at Qpair, 109.5 fC at
``typ_1p20V_25C`` and 68.8 fC at ``slow_1p08V_125C``, in each of the four
hold states. A pair counts as recovered only if it recovers in every state,
and no pair does, at either corner. The table gives the hold states in
which each pair recovers, from ``signoff sim`` runs of ``dice_pairs`` on the
schematic of commit eda1048; "storing 1" means the two states with Q = 1.
Both corners gave the same table.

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

The layout is not drawn yet. It must hold every NMOS and PMOS that drives a
storage node inside its ring, and the drains of every declared pair at
least 1.44 um apart (``doc/template.rst``), which the ring deck checks.
