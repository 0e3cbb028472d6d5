Ring rule deck
==============

``rules/rings.drc`` is a KLayout deck that checks the library's own ring and
pair rules on a cell's layout, beside the kit's DRC and LVS. It reads the
cell's GDS, its spec file (``cells/CELL/CELL.yaml``) and its CDL, extracts
nets with the kit's layers, and finds every storage node by its Metal1
label. ``make rules`` runs it on every drawn cell and writes
``build/rules/CELL.json``. ``make test`` runs it after the build.

You can run it on one cell by hand::

    klayout -b -r rules/rings.drc -rd gds=build/gds/tilco_celem2_1.gds \
        -rd spec=cells/tilco_celem2_1/tilco_celem2_1.yaml \
        -rd cdl=build/cdl/tilco_celem2_1.cdl -rd report=build/rules/tilco_celem2_1.json

Rules
-----

A guarded node is a storage or sensitive node of the spec file, or a node
that one of its rings guards. A driver is a transistor with its source or
drain on a guarded node. Rings are found as the holes of the merged tap
Activ: ptap1 is Activ under pSD outside NWell, ntap1 is Activ in NWell
without pSD, both less GatPoly.

.. list-table::
   :header-rows: 1

   * - rule
     - fails when
   * - ``ring.n``
     - an NMOS driver, gate and diffusions, does not lie inside the hole of a
       closed ptap1 ring
   * - ``ring.p``
     - a PMOS driver does not lie inside the hole of a closed ntap1 ring
   * - ``ring.tie``
     - a ring carries no contact on its own bars that Metal1 joins to its rail
       (``VSS`` for ptap1, ``VDD`` for ntap1); a contact on its own bars is not
       joined to the rail; or two neighbouring strapped contacts are more than
       6.0 um apart along the ring
   * - ``ring.match``
     - the rings that hold drivers do not match the spec file's rings one to
       one, by tap kind and by the guarded nodes whose drivers they hold; a
       ring of the spec file is not an instance ``R<name>`` of that tap kind in
       the CDL; or the CDL holds a ptap1 or ntap1 instance that is neither a
       ring nor a tie row of the spec file
   * - ``pair.space``
     - the drain diffusions of the two nodes of a declared pair are less than
       1.44 um apart, edge to edge in any direction

A ring's own bars are the tap Activ within one bar width (0.30 um) of its
hole, less the tie rows, which are the bands 0.15 um either side of each
rail line (y = 5.04 k). Contacts in a tie row are never counted for a ring,
because the tie row keeps the ring tied without them and only the ring's own
contacts show that it is strapped (R1 in ``doc/design_review.rst``).
Contact positions are measured along the ring's centre line, half a bar
from the hole. Where the centre line passes through a tie row, the ring is
cut there, so the distance from the last contact on one side bar to the
first on the other is taken around the far bar, never through the tie row.
The figures come from ``doc/template.rst``.

The ring instances of the spec file stand for the part of LVS that
``signoff`` cannot do, because its LVS reduces ``ptap1`` and ``ntap1`` to
wires. ``ring.match`` is that stand-in, and ``signoff/pending`` keeps the
row ``rings:lvs`` whose reason starts with 'tool:'.

Exit codes and the report
-------------------------

The deck prints one line a rule (``ring.tie: pass``, or one ``fail`` line a
finding) and a last line ``rings CELL: pass`` or ``fail``. It exits 1 on any
violation. It exits 2 and writes a report with ``status: error`` when an
input cannot be judged: a missing or garbled spec file, a missing netlist or
layout, a cell that the layout or netlist lacks, a guarded or pair node with
no Metal1 label or no diffusion, or a missing layer (Activ, GatPoly, Cont,
Metal1, pSD, NWell or Metal1 text).

.. list-table::
   :header-rows: 1

   * - key
     - holds
   * - ``status``
     - ``pass``, ``fail`` or ``error``
   * - ``rules``
     - every finding, by rule
   * - ``rings``
     - for each ring found: its spec instance (null for a ring that matches
       none), tap kind, hole in um, guarded nodes, every contact on its own
       bars with its position along the ring and whether Metal1 straps it, and
       the largest gap between strapped neighbours
   * - ``pairs``
     - the measured spacing of every declared pair, in um

For ``tilco_celem2_1`` both rings run from 0.185 to 5.095 um with contacts
in the inner corners, so the largest gap is the far bar,
5.095 - 0.185 - 0.30 = 4.61 um. The deck reports 4.61 um for both rings
(``tests/rings.test``). ``tilco_celem2_1`` declares no pair.
``tilco_dicelatch_1`` declares all six pairs of its four nodes, and the
deck measures 1.90 um for ``X0``, ``X1`` and for ``X2``, ``X3``, which is
the transmission gate, its source, the gap and the next source and gate
drawn between them (0.13 + 0.34 + 0.96 + 0.34 + 0.13 um).

Test layouts
------------

``tests/cases/rings/generate.py`` draws the test layouts with KLayout
(``klayout -b -r generate.py -rd out=DIR``): two inverters that store ``X``
and ``Xb``, drains facing, inside one ptap1 and one ntap1 ring drawn as the
template draws them. Each case changes one thing, and ``tests/rings.test``
runs the deck on it with the spec files and netlists beside the generator.

.. list-table::
   :header-rows: 1

   * - case
     - change
     - deck says
   * - ``ring_pass``
     - none
     - pass
   * - ``ptap_open``, ``ntap_open``
     - one 0.30 um cut through the far bar
     - ``ring.n``, ``ring.p``
   * - ``ptap_bare``
     - no contact on the ptap1 ring's own bars
     - ``ring.tie``
   * - ``ptap_unstrapped``
     - contacts on the bars with Metal1 pads only
     - ``ring.tie``
   * - ``pitch_edge``, ``pitch_past``
     - corner contacts 6.00 and 6.01 um apart
     - pass, ``ring.tie``
   * - ``pitch_first``, ``pitch_last``
     - a third contact on the far bar, gaps 6.01 then 1.99 um, and 1.99 then
       6.01 um
     - ``ring.tie`` at 6.01 um
   * - ``pair_edge``, ``pair_close``
     - drains 1.44 and 1.43 um apart, the pair named in both orders
     - pass, ``pair.space``
   * - ``pair_nmos_closer``, ``pair_pmos_closer``
     - NMOS drains 1.43 and PMOS drains 1.60 um apart, and the other way
     - ``pair.space`` at 1.43 um
   * - ``pair_diagonal``
     - drains 1.40 um apart across and 0.30 um apart up
     - ``pair.space`` at 1.432 um, the distance of the drawn boxes
   * - ``ntap_missing``
     - no ntap1 ring
     - ``ring.match``
   * - ``ptap_split``
     - the ptap1 ring split in two by a shared bar
     - ``ring.match``; pass with ``ringcase_split.yaml`` and its netlist
   * - ``label_missing``, ``nwell_missing``
     - no label on ``X``, no NWell
     - error

The netlists ``ringcase_extra_tap.cdl`` and ``ringcase_no_rp.cdl`` fail
``ring.match`` on ``ring_pass``, and a missing or garbled spec file, a
missing netlist and a missing layout each end in an error.
