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
netlists by ``make compare`` at commit 34fe81c, at one point of the grid
(input slew 0.0966 ns from 20 % to 80 %, load 0.078 pF). Energy is the
rise plus fall energy drawn from the supply, less leakage and the load's
C V^2, and the input capacitance is the mean of the rising and falling
input charge over the swing.

.. include:: generated/inverter_comparison.rst

Critical charge
---------------

The critical charge of ``tilco_celem2_1`` and ``tilco_ldutlatch_1`` against
``sg13g2_dlhq_1`` is in ``doc/hardening.rst``.
