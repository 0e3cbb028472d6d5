Comparison with the kit
=======================

Every Tilco cell is compared with its nearest kit cell through the same
benches, run on both cells' netlists from ``signoff extract``. The kit's
own Liberty is not used, because its tables come from a shaped input edge,
while Tilco characterises with a straight ramp.

Inverter
--------

``tilco_inv_2`` and ``sg13g2_inv_2`` hold the same devices (two NMOS of
0.74 um and two PMOS of 1.12 um). ``tilco_inv_2`` is drawn on the library's
5.04 um row, so its area is 33 % larger, and its longer wiring adds about
5 % of input capacitance. Delay, energy and leakage agree within 1 %.

The table comes from ``char/characterise.tcl`` run on both extracted
netlists by ``char/compare.tcl`` (``make compare``) at commit 6575aba, with
the same figures as the run at commit 444b649, at one point of the grid
(input slew 0.0966 ns from 20 % to 80 %, load 0.078 pF). Energy is the
rise plus fall energy drawn from the supply, less leakage and the load's
C V^2, and the input capacitance is the mean of the rising and falling
input charge over the swing.

.. include:: generated/inverter_comparison.rst

DICE latch
----------

``tilco_dicelatch_1`` is compared with ``sg13g2_dlhq_1`` through the same
node bench on both extracted netlists, from the ``make compare`` run at
commit 444b649 (``doc/generated/``).

.. list-table::
   :header-rows: 1

   * - figure
     - ``tilco_dicelatch_1``
     - ``sg13g2_dlhq_1``
   * - transistors
     - 24 devices, 28 gate fingers
     - 18
   * - area
     - 91.93 um\ :sup:`2` (18.24 by 5.04 um)
     - 30.84 um\ :sup:`2` (8.16 by 3.78 um)
   * - least critical charge, ``typ_1p20V_25C``
     - 252.5 fC at ``ckb0``
     - 17.1 fC at ``net9``, 17.2 fC at ``qint``
   * - least critical charge, ``slow_1p08V_125C``
     - 155.4 fC at ``ckb0``
     - 11.9 fC at ``net9`` and ``qint``
   * - storage nodes
     - none upset by 1 pC
     - ``qint`` upset at 17.2 fC

The DICE latch takes three times the area of the kit latch. Of its
18.24 um width, the two rings with their devices take 10.85 um and the
clock inverters, whose three-finger PMOS set its least critical charge
(``doc/cells/dicelatch.rst``), 3.36 um; the output inverter and the spacers
that put the pins on tracks take the rest.

The latch constraints below come from ``char/characterise.tcl`` on both
extracted netlists, through the same searches (``char/constraints.tcl``),
from a run of ``char/compare.tcl`` (the characteriser's half of ``make compare``) at commit 6575aba, beside the values of the
kit's own Liberty for ``sg13g2_dlhq_1``. The setup rule puts the kit
latch's rising-D setup at the slow corner at 157 ps, between its metastable
point (148 ps, from a probe outside the project) and its Liberty (159 ps);
for falling D the figure is 61 ps, between 50 ps and 76 ps. The hold figures
are longer than the kit's Liberty because the rule holds every storage node,
not Q alone, within 10 % of the supply. The DICE latch's setup and pulse
width are about those of the kit latch at the fastest slews, and its D to Q
and GATE to Q delays are 10 % to 15 % shorter. It leaks about twice as much
as the kit latch.

.. include:: generated/latch_comparison.rst

The DICE latch's setup grows with the GATE slew much faster than the kit
latch's: at a GATE slew of 2.5 ns the rising-D setup is 1.17 ns at
``typ_1p20V_25C`` (``views/lib/``), against 0.14 ns in the kit's Liberty.
Its transmission gates are driven by GATE and by two inverted copies, so a
slow closing edge weakens the write well before GATE crosses half the
supply.

Hardened setup
--------------

The hardened setup is the least lead of D over the closing GATE edge at
which every strike of the edge set recovers (``doc/hardening.rst``). It is
found by ``make compare`` at D and GATE slews of 0.51636 ns and stated in
each latch's spec file with its run. The kit latch has no such figure,
because many of its nets are upset below Qpair; its functional setup at the
same point is given for scale.

.. list-table:: Hardened setup (ps), D rising / falling
   :header-rows: 1

   * - latch
     - ``typ_1p20V_25C``
     - ``slow_1p08V_125C``
   * - ``tilco_dicelatch_1``
     - 504 / 609
     - 557 / 668
   * - ``tilco_ldutlatch_1`` (schematic, 2 fF on Q)
     - 486 / 481
     - 680 / 686
   * - ``sg13g2_dlhq_1``, functional setup only
     - 193 / 17
     - 279 / 43

The DICE latch's figures are at or below its functional setup at that point
(507 ps and 679 ps at ``typ_1p20V_25C``), so for the DICE latch a write that
meets the Liberty setup is also hardened. The LDUT latch needs D 171 ps
and 86 ps ahead at the fastest slews at ``typ_1p20V_25C`` before every
storage node takes the value (write-path table of
``doc/cells/ldutlatch.rst``).

Critical charge
---------------

The critical charge of every net of ``tilco_celem2_1``, ``tilco_ldutlatch_1``
and ``tilco_dicelatch_1`` against ``sg13g2_dlhq_1`` is in
``doc/hardening.rst``.
