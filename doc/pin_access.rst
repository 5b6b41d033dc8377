Pin access
==========

A router reaches a cell pin by dropping an mcon onto the pin's li1 from a met1 wire on the
routing grid. We count, for every signal pin, the grid points where that drop is legal, and the
specification's ``pin_access`` row holds the least count over every pin of every cell at two or
more.

The grid is x = 0.23 + 0.46 i and y = 0.17 + 0.34 j um in cell coordinates, taken from the
template (``grid_x_offset``, ``site_width``, ``track_offset``, ``track_pitch``). Because sites
are 0.46 um wide and rows are whole multiples of 0.34 um, the grid is the same for every
placement and flip.

A grid point counts for a pin when:

- a 0.17 um mcon centred on it (ct.1) lies wholly on the union of the pin's li1 rectangles;
- a met1 pad around that mcon, with m1.4 on all sides and m1.5 on one pair of sides (0.23 x
  0.29 um, tried long in x and long in y), keeps m1.2 (0.14 um) to every met1 shape of the cell
  that is not the pin's own: the rails, the other pins and the obstructions.

Spacing is measured square at corners, which is stricter than a Euclidean measure by up to the
diagonal. Pins with USE SIGNAL or CLOCK are counted. Supply pins and cells with no signal pin
(the tap) are not.

Running it
----------

``python -m sarto.access.checker`` reads LEF files and the rule table and prints
``least_points = N``.
The ``access`` bench of ``signoff/sarto_s.toml`` runs it on the committed LEF in
``lib/sarto_s/lef`` and on the kit's sky130_fd_sc_hd__xor2_4, xnor2_4 and xor3_4 for comparison,
and writes every pin's count to ``build/s/report/pin_access.md``. Kit cells never enter the
least count.

The ``access`` bench of ``signoff/sarto_t.toml`` is the same checker on ``lib/sarto_t/lef`` with
``--template t``.

Sign-off hands every command bench the extracted netlist of one cell. The checker requires that
cell to be among the LEF files read, with its LEF signal pins equal to the netlist's signal
ports, and fails otherwise. The least count itself is taken over every LEF read.

A missing or garbled LEF, a shape on a layer the reader does not know, a POLYGON it cannot split
into rectangles and a file with no signal pin all stop the check with an error.

S beside T and the kit
----------------------

``python -m sarto.access.compare`` reuses the reader and the counter above to set every signal
pin's count on S, on T and on the kit cell of the same name side by side. It writes
``doc/pin_access_s_t.rst``, with the least count of each library and a list of the T pins under
four points. We want four on every T pin, but that figure is tracked and never fails a build. Kit
cells have the S row height and are counted on the S grid.

``make access-report`` writes the page from the committed LEF, and ``make views`` runs it after
copying new views in. ``tests/test_access_compare.py`` renders the page afresh and fails when the
committed copy differs. S and T must hold the same cells with the same signal pins, and every kit
cell named must exist and match one of ours. Anything else stops with an error naming the file or
cell, and no page is written.

Limits of the count
-------------------

.. list-table::
   :header-rows: 1

   * - what the count leaves out
     - effect
   * - Points are counted one by one. Two points one track apart cannot both hold an mcon,
       because the cuts would be 0.17 um apart, under ct.2 (0.19 um).
     - Two points are two choices for the router, not two vias at once.
   * - A lone via pad is 0.0667 um2, under m1.6 (0.083 um2).
     - Accepted, because the router's wire adds the area.
   * - A pad at the cell's left or right edge is not checked against a neighbouring cell's met1.
     - A neighbour's met1 near the shared edge can take a point away in a block.
   * - The LEF carries no cuts, so a point one track from the pin's own mcon is counted,
       though a router's via there would sit 0.17 um from that mcon, under ct.2 (0.19 um).
     - B of xor2_4 and xnor2_4 counts two points too many on S, on its gate pads under its
       mcons on p:0, and keeps 2 without them. On T the pads lie three tracks under the mcons
       (``tests/test_access_probe.py``, pending ``sarto:access:own_mcons``).
   * - A pin drawn only on met1 has no li1, so it has no points.
     - The kit's sky130_fd_sc_hd__xor2_4 X counts 0, though a router reaches it on met1.

Supply pins
-----------

The LEF writer (``sarto.views.lef``) puts only the met1 rail, and the well on the tap, in the
VPWR and VGND pins. The li1 rail and every li1 strap of the supply nets go into OBS, as the kit
writes its cells. With li1 inside the supply pins, the detailed router of the syndrome block
took 3.5 to 4 times as long over the same routes (``doc/block.rst``, Router cost beside the kit). The access count reads li1 of signal pins only, so the
move leaves it unchanged.

Open met1 tracks
----------------

A pin is only as reachable as the met1 around it. ``python -m sarto.access.tracks`` reads the
same LEF and lists, for each cell, the horizontal met1 tracks (y = 0.17 + 0.34 k um) on which a
wire of least met1 width crosses the whole cell at m1.2 from every met1 shape of the cell. A
track is spoilt when a shape comes within m1.2 of its wire without lying on it, as a line end
between two tracks does. The rectangles that the LEF cuts one shape into are joined first.
``make views`` writes ``doc/met1_tracks.rst`` for S, T and the kit's cells of the same
functions, and ``tests/test_met1_tracks.py`` requires that no committed cell spoils a track.

Every cell of S and T leaves every inner track open except xor2_4 and xnor2_4, whose two met1
wires lie on n:0 and p:0 (``doc/xor2.rst``). The kit's xor2_4 and xnor2_4 likewise give up one
or two tracks to their own met1.
