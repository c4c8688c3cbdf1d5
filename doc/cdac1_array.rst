Stage-1 array layout
====================

The stage-1 array ``cdac1_array`` holds 2 x 512 ``cap_mim_m3_1`` units of
1.2 x 1.2 um, placed common-centroid inside a ring of 132 dummy units. The
top plates (``xp``, ``xn``) are routed on met4 and the bottom plates on met2
and met1, and a grounded met4 shield lies over every bottom-plate track.
``scripts/draw_cdac1_array.py`` draws it with klayout.db into
``build/gds/cdac1_array.gds``. The GDS is never committed. Build it with::

    make layout

.. image:: cdac1_array.png
   :width: 320

The picture (met4 red, capm yellow, met3 green, met2 violet, met1 blue) is
made by ``make layout-png``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - ``xp``, ``xn``
     - met4
     - Spines at the right (``xp``) and left (``xn``) edges
   * - ``pb5`` .. ``pb0``, ``pbd``, ``pbf``
     - met1
     - Buses in the left field, under the met3 ``vssa`` plane
   * - ``nb5`` .. ``nb0``, ``nbd``, ``nbf``
     - met1
     - Buses in the right field, under the met3 ``vssa`` plane
   * - ``vssa``
     - met3
     - Field planes, channel shields, dummy ring

Each label sits on its own shape in the top cell. The dummies have both
plates on ``vssa``, so LVS drops them as shorted dummies. The substrate has
no tap, and the extracted netlist ties it to the bench's ground.

Placement
---------

The 32 core rows are taken in pairs, and the two rows of a pair belong to the
same side and share one channel of bottom-plate tracks. The p side takes pairs
0, 2, 4, 6, 9, 11, 13 and 15 from the top, the n side the others, so that each
side is symmetric about the centre. Both sides use the same plan for their 16
rows, given below for the upper eight. Rows 8 to 15 are the point mirror of
rows 0 to 7, so every group's centroid lies on the array's centre.

.. list-table:: Cells per row of one side, rows 0 to 7
   :header-rows: 1

   * - Row
     - Cells
   * - 0
     - b5 16, b4 16
   * - 1
     - b4 32
   * - 2, 4, 5
     - b5 32
   * - 3
     - bf 32
   * - 6
     - b3 24, b4 8
   * - 7
     - b2 14, b1 7, b0 or dummy 7, b3 4

Mixed rows are filled in bit-reversed column order. The flip section sits at
the array's mean square distance from the centre, so its ratio to the
conversion section holds under a quadratic gradient in y as well. The small
bits sit in the centre rows, where their tracks are short. A group of 7 can't
be point-symmetric, so b0 and the dummy share 7 mirrored pairs, one cell each.
Their centroids are mirror images about the centre and lie within 2.2 um of
it on the p side and 0.3 um on the n side.

Routing
-------

Each cell's met4 strip runs along its row over a pair of via3 cuts. A row
leaves through the gap beside it, outside the dummy ring, to its spine. Rows
of opposite sides face each other across a 2.4 um gap. A cell's bottom plate
has a met3 tab that runs into its pair's channel and lands with via2 on the
met2 track of its net. A channel carries only the nets of its two rows, each
track running from the furthest cell of its net to its met1 bus. The tracks
are spread over a band that keeps 1 um of clearance from the rows beyond
what the tabs need. Over the band lies a met4 shield on ``vssa``, so the
top-plate strips don't see the tracks. The buses lie under a met3 plane on
``vssa``, which shields them from the top-plate exits that cross the field.

Spacings follow the kit's MIM rules. Plates are 1.22 um apart (capm.2b),
and met3 that is not a cell's own plate keeps 1.36 um from every capm (Magic's
capm.11, 1.34 um).

Results
-------

``signoff run signoff/cdac1_array.toml`` ends in SIGNOFF PASS, with zero DRC
errors in KLayout's deck and in Magic's full rules, an LVS match and the
planted fault caught. The figures below are from the extracted layout (Magic,
capacitance only). The bench is ``benches/cdac1_weights.sp``, which ramps the
summing nodes in opposite directions and reads the current of every
bottom-plate net. Each figure was printed by
``signoff sim signoff/cdac1_array.toml cdac1_weights --corner CORNER``.

.. list-table:: Array alone, extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``beta`` (flip section's share of the summing node)
     - at least 0.11
     - 0.1147
     - 0.1167
     - 0.1121
   * - ``max_weight_error_lsb``
     - at most 0.25 LSB
     - 0.041
     - 0.033
     - 0.053
   * - ``cxp_ff``, differential summing-node capacitance (fF)
     -
     - 2132
     - 2650
     - 1701

The schematic gives a beta of 0.125 and no weight error on the same bench
(``--schematic``, tt). The largest bit-step error at every corner is in
bit 1 (bit 5 at tt lies close behind). Magic gives the following wiring on
``xp``, apart from the units themselves (extraction of the final layout).

.. list-table:: Wiring capacitance on xp, extracted (fF)
   :header-rows: 1

   * - To
     - fF
   * - vssa (shields, planes, dummies)
     - 75.7
   * - xn
     - 27.4
   * - substrate
     - 40.9
   * - own bottom plates, per unit
     - 0.18

The bottom-plate nets carry far more wiring than the 2 fF plus 0.1 fF a cell
that the schematic estimated: about 44 to 50 fF on each of b0, the dummy and
b1, and 70 fF on the flip section.

Residue stage on the extracted array, ``signoff sim signoff/skorvi.toml
residue --corner tt`` with the array's layout key in ``signoff/skorvi.toml``
(the other blocks from their schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted array
     - Schematic array with wire estimates
   * - ``residue.gain``
     - 7.9974
     - 8.007
   * - ``residue.settle_error_mv``
     - 0.077
     - 0.018

The residue bench was run at tt only.

Run times
---------

The times below were measured on an 8-core machine, with one thread, on the
final layout.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time
   * - DRC, KLayout and Magic
     - ``signoff run signoff/cdac1_array.toml --only drc``
     - 10 s
   * - LVS
     - ``signoff run signoff/cdac1_array.toml --only lvs``
     - 2 s
   * - Extraction
     - ``signoff extract signoff/cdac1_array.toml``
     - 3 s
   * - Whole configuration, three corners and the fault
     - ``signoff run signoff/cdac1_array.toml -j 1``
     - 18 s

Planted fault
-------------

``tests/faults/cdac1_b5_on_flip_track.patch`` sends the tab of one bit-5 cell
on each side to the flip section's track, so that cell joins the flip
section. LVS fails on it with bit 5 one unit short and the flip section one
unit over.
``tests/test_cdac1_layout.py`` reads the GDS back through its own
connectivity and checks each group's count, top plate and centroid, the
dummy ring, and that the p and n groups use the same columns.
