Blocks
======

``blocks/central`` is a small block that places and routes every row cell
of the library with OpenROAD, so that you can see the cells work in a real
block before you use them in your own. ``make block`` builds it, and
``signoff run`` judges it with its ``routed`` check: the block uses every
row cell as now drawn, and its GDS passes the kit's DRC and LVS.

The design
----------

The block is a 16-stage Muller pipeline (``blocks/central/central.v``,
written by ``blocks/central/pipeline.tcl``). Stage k is a
``tilco_celem2_1`` whose input A takes the request of stage k-1 and whose
input B takes the acknowledge of stage k+1 through a ``tilco_inv_2``. A
last row holds a ``tilco_dicelatch_1`` that latches the join of the
outgoing request and its acknowledge (a C-element) while the join of the
incoming request and the first stage's output (a second C-element) is high.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``req_in``
     - input
     - request into stage 0
   * - ``ack_out``
     - output
     - output of stage 0, the acknowledge to the sender
   * - ``req_out``
     - output
     - output of stage 15, the request to the receiver
   * - ``ack_in``
     - input
     - acknowledge from the receiver, inverted into stage 15
   * - ``held``
     - output
     - the DICE latch's output
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 stripes, pins on the die edge

The block has 35 instances in 5 rows of 60 sites, a core of 28.80 by
25.20 um in a die of 38.40 by 35.28 um.

Rows and the NWell gap
----------------------

Every cell's NWell reaches 0.24 um past its side, so two cells n sites
apart leave 0.48 n - 0.48 um between their wells. Abutted cells (n = 0)
and cells one site apart (n = 1) have merged wells, and cells two sites
apart leave 0.48 um, under NW.b (0.62 um). From three sites on (0.96 um)
the space is legal, but a gap also breaks the tie rows. Until the library
has fill cells, every row of a block must therefore be filled exactly.
``blocks/flow/rows.tcl`` takes the instances in the order of the netlist
and puts them side by side, a row at a time, and it stops with an error
when a row would run past its last site or a last row would end short. A
stage (11 + 4 sites) fills a quarter of a 60-site row, so four stages
make one row, and the latch (38 sites) with the two C-elements of its
inputs makes the last. The placement is fixed (``FIRM``), and no placer runs.

Tracks
------

``views/openroad/tracks.tcl`` is the library's track file. Use it in place
of the ORFS platform's ``make_tracks.tcl``, which is made for the kit's
3.78 um row and puts vias off the template's landings.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - pitch (um)
     - first track (um)
   * - Metal1
     - horizontal
     - 0.42
     - 0
   * - Metal2
     - vertical
     - 0.48
     - 0.24
   * - Metal3, Metal5
     - horizontal
     - 0.42
     - 0
   * - Metal4
     - vertical
     - 0.48
     - 0.24
   * - TopMetal1
     - vertical
     - 3.28
     - 1.64
   * - TopMetal2
     - horizontal
     - 4.0
     - 2.0

The upper layers keep the technology LEF's pitches. Their vertical tracks
start on the Metal2 columns and their horizontal tracks on the Metal1
lines, so that vias stack. Offsets count from the die's lower-left corner,
so the core must start a whole number of sites (0.48 um) and of Metal1
lines (0.42 um) from it. The central block starts its core 4.80 um (10
sites) and 5.04 um (one row) in.

Flow
----

``blocks/flow/run.tcl`` runs one OpenROAD session through one small file a
step, with the block's settings from ``blocks/central/config.tcl``.

.. list-table::
   :header-rows: 1

   * - step
     - file
     - does
   * - floorplan
     - ``floorplan.tcl``
     - reads the kit's technology LEF, ``tilco_site`` and the cells' LEF, the
       typical Liberty, the netlist and the SDC; sizes the core to the rows of
       the fixed placement; makes the tracks
   * - place
     - ``place.tcl``
     - places every instance in its row, flipped as the row is, and checks
       the placement
   * - pdn
     - ``pdn.tcl``
     - Metal1 rails over the cells' rails and Metal4 stripes, 1.0 um wide at
       a 9.6 um pitch, with the ``VDD`` and ``VSS`` pins
   * - pins
     - ``pins.tcl``
     - signal pins on Metal2 and Metal3 at the die edge
   * - route
     - ``route.tcl``
     - global and detailed routing on Metal2 to Metal5
   * - pin report
     - ``pin_report.tcl``
     - the access points of every cell pin, and an error if a pin has fewer
       than two on template crossings
   * - finish
     - ``finish.tcl``
     - database, DEF, netlist and parasitics (OpenRCX with the ORFS
       platform's IHP rules)

``blocks/flow/merge.py`` (KLayout) then reads the DEF with the technology
LEF, the cells' LEF and the ORFS platform's layer map, takes each cell's
layout from its GDS, and writes ``build/block/central.gds``. A missing or
garbled LEF or DEF, or a component whose cell no GDS file holds, stops it
with a message that names the file.

Results
-------

The figures below come from ``make block`` at commit 444b649.

The detailed router finished with no violation. ``signoff run`` on the same
build found the three drawn cells used as now drawn, LVS matched (340
devices) and the kit's KLayout DRC found no violation on the block.

Pin access
~~~~~~~~~~

A template crossing is a Metal2 column (x = 0.24 + 0.48 j) on a Metal1 line
(y = 0.42 k), where a Via1 lands on the cell's pin. The router's log reports
128 access points generated, 73 valid Via1 and 13 valid planar access
points for the 5 unique placements, with no pin left without one. The table lists the access points that the router kept in the
database, in the frame of the placed cell, from
``build/block/central.pin_access.txt``. Every pin has at least two on
template crossings, so no cell needed a change.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - row
     - access points
     - on crossings
   * - ``tilco_celem2_1``
     - A
     - upright, flipped
     - 3, 3
     - 2, 2
   * - ``tilco_celem2_1``
     - B
     - upright, flipped
     - 4, 4
     - 4, 4
   * - ``tilco_celem2_1``
     - Y
     - upright, flipped
     - 3, 3
     - 2, 2
   * - ``tilco_dicelatch_1``
     - D
     - upright
     - 13
     - 13
   * - ``tilco_dicelatch_1``
     - GATE
     - upright
     - 25
     - 25
   * - ``tilco_dicelatch_1``
     - Q
     - upright
     - 5
     - 5
   * - ``tilco_inv_2``
     - A
     - upright, flipped
     - 3, 3
     - 2, 2
   * - ``tilco_inv_2``
     - Y
     - upright, flipped
     - 4, 4
     - 4, 4

The library's own check of the LEF (``layout/pin_access.tcl``, run in
``tests/pins.test``) finds two crossings for every signal pin, at
y = 2.10 and 2.52 um upright, where a whole Via1 landing fits. The router
kept both of them for every pin. For the C-element's B and the inverter's
Y it found two more, at y = 1.68 and 2.94 um on the pin's Metal1 column.

The DICE latch's ``D`` and ``GATE`` pins take in the Metal2 tracks that join
their nets inside the cell, so the router reaches them on Metal2 as well
The latch stands in an upright row only; the report's flipped lines for it
count upright points that also lie on the pin's mirror image, and are left
out here. The C-element's A and Y and the inverter's A each have a third point
between the two Metal1 lines of their landing (y = 2.31 um upright), half
a pitch off the lines.

Timing
~~~~~~

OpenSTA (``blocks/flow/sta.tcl``) reads the routed netlist, the parasitics
and the Liberty of one corner. Each pair of neighbouring stages forms a
loop, through A of the later C-element and the inverter into B of the
earlier one. The SDC breaks every loop at the inverters' A to Y arcs, so
the request path from ``req_in`` through all 16 C-elements to ``req_out``
is timed, and the acknowledge path is not. The bound of 10 ns between ports
(``set_max_delay``) is only there to make the path a constrained one; the
block has no specification of its own. The DICE latch has no Liberty yet,
so OpenSTA reads it as a black box and its paths are not timed.

.. list-table::
   :header-rows: 1

   * - corner
     - longest path
     - delay (ns)
     - per stage (ns)
   * - ``typ_1p20V_25C``
     - ``req_in`` to ``req_out``, falling
     - 3.328
     - 0.20
   * - ``slow_1p08V_125C``
     - ``req_in`` to ``req_out``, falling
     - 5.341
     - 0.33

By hand, an inner stage drives the next C-element's A (5.0 fF), an
inverter's A (6.3 fF) and wire, about 13 fF. In the typical Liberty the
falling A to Y delay at 13 fF is 0.181 ns at an input slew of 0.019 ns
and 0.205 ns at 0.097 ns, so at the path's slew of 0.079 ns it is
0.199 ns. Sixteen stages give 3.19 ns, against 3.328 ns from OpenSTA. The
difference is at the ends: the first stage also drives ``cg`` and the last
drives ``cj`` and the output port, and the report gives 0.229 ns for each
of the two.

Running it
----------

``make block`` needs OpenROAD, OpenSTA and KLayout on the path and the ORFS
platform in ``$FLOW_HOME`` for its layer map and extraction rules. It
writes into ``build/block/``: ``central.odb``, ``central.def``,
``central.v``, ``central.spef``, ``central.gds``,
``central.pin_access.txt``, ``central.CORNER.sta.txt`` and the flow's log.
To build your own block on the library, copy ``blocks/central/config.tcl``
next to your netlist and SDC, and run ``blocks/flow/run.tcl`` with
``BLOCK_DIR`` pointing at it, as the ``Makefile`` does.
