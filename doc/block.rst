Block of the central cells
==========================

The first block of our own flow is the syndrome generator of a (72,64) single-error-correcting,
double-error-detecting code of Hsiao's kind. It takes a 72-bit word as read from memory and gives
the eight syndrome bits, each the parity of 27 of its bits. It is all XOR logic, so it maps onto
the five central cells alone, and every row cell is used: xor2_4 and xnor2_4 in the parity trees,
inv_4 on the inverted outputs, tie on the constant outputs and tap in the rows. The same flow will
carry the proof block, which only swaps the RTL.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - port
     - width
     - function
   * - ``data``
     - 64
     - data bits of the word
   * - ``check_n``
     - 8
     - check bits of the word, stored inverted, so that an all-zero word is not a code word
   * - ``syndrome``
     - 8
     - zero for a good word, a column of the check matrix for a single error, and of even weight
       for a double error
   * - ``syndrome_n``
     - 8
     - the complement of ``syndrome``, for the AND plane of an error decoder
   * - ``code_id``
     - 4
     - constant ``4'b0110``, naming the code to the controller

The check matrix is written once, in ``block/syndrome/hsiao_72_64.vh``, by
``block/syndrome/write_matrix.py``. It follows M. Y. Hsiao, "A Class of Optimal Minimum
Odd-weight-column SEC-DED Codes": the data bits take all 56 columns of weight 3 and 8 of weight 5
(the rotations of ``11111000``), and the check bits take the unit columns. Every column is odd and
distinct, the total weight is the least that 64 data columns allow, and each row covers 27 bits.
``tests/test_hsiao_matrix.py`` holds the header to these rules, to its generator and to the
property that matters, which is that every single error gives its own odd syndrome and every double
error a non-zero even one. The RTL (``syndrome.v``) takes the rows of the matrix, and the
behavioural model (``syndrome_model.v``) sums the columns of the set data bits.

Synthesis and proof
-------------------

ABC cannot map onto our Liberty, because the library has no buffer and no AND or NAND gate (review
row Y1). Yosys therefore lets ABC reduce the logic to its own XOR, XNOR and NOT gates, and
``block/cells_map.v`` maps those onto the cells of the template, whose names the Makefile gives.
``hilomap`` puts one tie cell on each constant output bit. The run stops when any cell other than
these four remains. The parity trees are a module of their own, which ABC maps before the design
is flattened, because a flat ABC run folds each output inverter into a copy of the last XOR
(review row Y2). The mapped block has 178 cells on each template:

.. list-table::
   :header-rows: 1

   * - cell
     - count
   * - xnor2_4
     - 123
   * - xor2_4
     - 43
   * - inv_4
     - 8
   * - tie
     - 4

``block/equiv.tcl`` proves the mapped netlist equal to the model. It reads the netlist with the
cells' Verilog models, builds a miter of netlist and model and runs Yosys's ``sat -verify`` on it
without a time-out, so the run either proves the miter or stops on a counterexample. The proof
takes about 1 s (6,275 variables). A netlist with one xor2_4 turned into an xnor2_4, or with two
outputs swapped, fails it (``tests/test_block_synthesis.py``).

Place and route
---------------

``block/place.tcl`` and ``block/route.tcl`` are our own OpenROAD flow, and ``block/stream.py``
streams the GDS in KLayout. ``make block-s`` and ``make block-t`` run them, each in its own folder
``build/block/<template>/``, which is emptied first so that a failed run leaves no database or GDS
of an earlier one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - setting
   * - floorplan
     - 70 % utilisation of the logic cells, aspect ratio 1, on the template's site (``unithd`` on
       S, ``sarto_t`` on T). The margin is two rows and ten sites, so that the core is not snapped
       smaller.
   * - tracks
     - the kit's, from ``sky130_fd_sc_hd/tracks.info``
   * - taps
     - our own tap, by tapcell at a distance of 14 um: 27.6 um apart in each row, offset by half
       in the next, so that every cell lies within 14 um of a tap
   * - power
     - met1 rails on the rows at the template's rail width (0.48 um), met4 straps 1.6 um wide at a
       27.14 um pitch
   * - pins
     - met2 on the top and bottom edges, met3 on the sides, after a first global placement
   * - placement
     - global placement at a target density 5 % above the utilisation, then detailed placement
   * - fill
     - every gap filled with the tap cell, because a gap breaks the nwell and hvtp of the cells
       beside it into islands (review row Y3); the fill cell is not built yet
   * - routing
     - global route on met1 to met5, then the detailed router with seed 42 and at most 64
       iterations
   * - GDS
     - the DEF's wires, vias and labelled pins with each cell's GDS from Magic merged in

No placement step takes a seed in this OpenROAD: global and detailed placement and pin placement
are deterministic.

The run folder, utilisation, tap distance and placement padding are make settings
(``BLOCK_FOLDER``, ``BLOCK_UTILISATION``, ``BLOCK_TAP_DISTANCE`` and ``BLOCK_PADDING``, in sites on
each side of every cell and 0 by default), and ``block/study.sh`` runs a set of libraries and
utilisations with them.

The detailed router's log gives the two figures of the specification. ``sarto.block.router_log``
reads the pins without an access point from the pin-access summary and the violations after the
last iteration. When the router stops at its first pins without an access point (DRT-0073), it
counts those pins and gives no violation count, so the block_drv row has no value and fails. The
router names one pin for each unique instance pattern, so that count is a lower bound (review row
Y8). The bench ``block`` of each sign-off configuration prints both figures, and ``[routed]``
names the block's database and GDS.

The block on the kit's cells
----------------------------

``make block-hd`` runs the same recipe on the kit's own cells, as a reference run that is reported
in ``make check`` and judged by no sign-off. Synthesis, proof, placement, routing and the stream
take the same scripts, seed and settings, and only the library's variables in the Makefile differ:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - setting
     - S and T
     - kit (``hd``)
   * - cells
     - xor2_4, xnor2_4, inv_4, tie
     - ``sky130_fd_sc_hd__`` xor2_4, xnor2_4, inv_4, conb_1
   * - tap
     - our tap
     - ``sky130_fd_sc_hd__tapvpwrvgnd_1``
   * - fill
     - our tap
     - ``sky130_fd_sc_hd__fill_8``, ``_4``, ``_2`` and ``_1``
   * - site and rails
     - the template's
     - ``unithd``, 0.48 um
   * - LEF, Liberty and GDS
     - the build's, tt Liberty
     - the kit's merged LEF, tt Liberty and GDS
   * - cell models of the proof
     - the build's Verilog
     - the kit's tt Liberty

Yosys cannot read the kit's Verilog models, which use pullups, pulldowns and UDPs. The proof
therefore builds each kit cell from the ``function`` of its Liberty cell, because
``block/equiv.tcl`` reads a model file ending in ``.lib`` with ``read_liberty``. The kit's clock
gates have no function on ``GCLK`` and are skipped, and a used cell without a function stops the
proof at the hierarchy check. A kit netlist with one xor2_4 turned into an xnor2_4 fails the
proof (``tests/test_block_synthesis.py``).

Results
-------

Figures of ``block/study.sh -j 1 build/quiet-after s t 70`` at commit b440e32 (2026-12-20), one
run at a time on an otherwise idle 8-core machine, from ``place.log`` and from ``python -m
sarto.block.router_log``. The router's CPU time is its own figure in whole seconds, and it moves
with the machine's load (review row Z7).

.. list-table::
   :header-rows: 1

   * - figure
     - T
     - S
   * - rows
     - 17 of 197 sites
     - 24 of 144 sites
   * - die (um)
     - 100.00 x 111.20
     - 75.51 x 77.19
   * - core area (um2)
     - 7,857
     - 4,324
   * - utilisation of the logic cells
     - 73.5 %
     - 71.2 %
   * - utilisation with the 57 and 52 taps
     - 75.2 %
     - 72.7 %
   * - pin-access failures
     - 0
     - 0
   * - violations after iteration 0
     - 3
     - 7
   * - violations after the last iteration
     - 0 (iteration 1)
     - 0 (iteration 1)
   * - detailed router CPU (s)
     - 5
     - 4
   * - wire on met1 (um)
     - 2,229
     - 1,295
   * - wire on met2 (um)
     - 2,830
     - 2,018
   * - wire on met3 (um)
     - 580 (10 %)
     - 371 (10 %)
   * - wire on li1, met4 and met5 (um)
     - 0
     - 0

Both blocks route clean, and ``signoff run`` passes the routed check on each: every row cell is
used as drawn, Magic's and KLayout's DRC find nothing and LVS matches the block.

Router cost beside the kit
--------------------------

The same block on the kit's cells (``make block-hd``) is the measure of what our cells cost the
router. We routed it beside three states of our libraries, each with the flow, seed and
settings of commit 7382280, which b440e32 keeps:

- before: the cells and LEF of commit d1d079d;
- supply pins: the LEF writer of 92d1f68 (li1 of VPWR and VGND in OBS, review row Z1) on the
  cells of d1d079d, that is 92d1f68 with ``cells/xor2_4.stick``, ``cells/xnor2_4.stick`` and
  ``sarto/layout/shapes.py`` of d1d079d;
- after: commit b440e32, which also draws B of xor2_4 and xnor2_4 on a horizontal met1 track
  with its pin on p:0, and every met1 wire at the least width (rows Z2, Z3 and Z9,
  ``doc/xor2.rst``). xor2_4 is one site narrower (13 sites) and xnor2_4 too (15 sites).

The kit block and the first two states ran at 92d1f68 or 7382280, before B's pin moved.

At 70 %, one run at a time on an idle machine (``block/study.sh -j 1 ROOT s t hd 70`` in each
state):

.. list-table::
   :header-rows: 1

   * - block
     - violations after iteration 0
     - last iteration
     - router CPU (s)
     - met1 / met2 / met3 wire (um)
     - met3 share
   * - kit
     - 8
     - 2
     - 4
     - 1,855 / 2,951 / 625
     - 12 %
   * - S before
     - 47
     - 3
     - 28
     - 694 / 1,952 / 997
     - 27 %
   * - S supply pins
     - 47
     - 3
     - 7
     - 694 / 1,952 / 997
     - 27 %
   * - S after
     - 7
     - 1
     - 4
     - 1,295 / 2,018 / 371
     - 10 %
   * - T before
     - 19
     - 2
     - 14
     - 2,402 / 2,974 / 817
     - 13 %
   * - T supply pins
     - 19
     - 2
     - 4
     - 2,402 / 2,974 / 817
     - 13 %
   * - T after
     - 3
     - 1
     - 5
     - 2,229 / 2,830 / 580
     - 10 %

Every run ends with no pin-access failure and no violation. The supply pins alone cut the
router's time by a factor of 3.5 to 4 on both templates, and the same wire comes out. B's met1
on its track then takes the first violations of S from 47 to 7 and of T from 19 to 3, and S's
met3 wire falls from 997 to 371 um while its met1 wire nearly doubles, with track 2 of both XOR
cells is open again (``doc/met1_tracks.rst``). The router's CPU time is counted in whole
seconds, and T after took 4 to 5 s over three runs of the same routes, so its margin to 1.5
times the kit's is one second.

.. list-table::
   :header-rows: 1

   * - target (kit block at 70 %)
     - S after
     - T after
   * - violations after iteration 0 at most the kit's 8
     - 7, met
     - 3, met
   * - router CPU within 1.5 times the kit's 4 s
     - 4 s, met
     - 5 s, met
   * - met3 share within twice the kit's 12 %
     - 10 %, met
     - 10 %, met
   * - clean at 85 %
     - not a target on S
     - not met, placement fails (below)

Higher utilisation
~~~~~~~~~~~~~~~~~~

``block/study.sh -j 2 ROOT s t 70 75 80 85`` in each state, and ``hd`` with the first. The
before and supply-pin states ran side by side with the kit's runs, and the after state later on
its own. A dash is a run whose detailed placement failed (DPL-0036), with the number of
instances that it could not place.

.. list-table::
   :header-rows: 1

   * - block
     - 70 %
     - 75 %
     - 80 %
     - 85 %
   * - kit
     - clean, 8 first violations
     - \- (27)
     - \- (32)
     - \- (40)
   * - S before
     - clean, 47
     - clean, 63
     - \- (14)
     - \- (23)
   * - S after
     - clean, 7
     - clean, 12
     - \- (9)
     - \- (27)
   * - T before
     - clean, 19
     - \- (5)
     - \- (19)
     - \- (30)
   * - T after
     - clean, 3
     - clean, 7
     - \- (5)
     - \- (5)

The highest clean utilisation is 70 % on the kit's cells and 75 % on S and on T, so the T
block misses its target of 85 % (pending ``sarto:block:t_utilisation_85``). Every instance that
detailed placement gives up is an xor2_4 or xnor2_4, the widest cells, and at 85 % on T after,
all are xnor2_4. ``tapcell`` at a distance of 14 um stands a tap every 27.6 um in a row and
offsets the next row by half, so each row is cut into segments of 60 sites with shorter ones at
its ends. The kit's xor2_4 and xnor2_4 are 22 sites wide and only two fit a segment, with 16
sites left over, so the kit block fails from 75 % on. Ours are now 13 and 15 sites. For the
cells of d1d079d (14 and 16 sites), a count of the segments of each floorplan, made once for
this study from the placed taps and not kept as a tool, found no packing at 85 % on S or T and a
packing at 80 % that the placer's search does not reach. T at 75 % failed before and places
after. The counts of unplaced instances are those of these runs. At the edge they are not
repeatable: T after at 85 % left 5 in the study's run and 6 in two further runs of
``make block-t BLOCK_UTILISATION=85``, and the runs of the flow as it was being written gave
counts up to 4 apart from the before column.

Two remedies that a block designer would try, in ``block/study.sh`` runs on the cells of
b440e32 and, for the kit, of 92d1f68:

.. list-table::
   :header-rows: 1

   * - try
     - 75 %
     - 80 %
     - 85 %
   * - taps at 15 um (``BLOCK_TAP_DISTANCE=15``), the most that sign-off's 15 um from a cell to
       a tap allows
     - T clean (8 first violations); S (8) and kit (27) fail
     - S (16), T (4) and kit (31) fail
     - S (9), T (6) and kit (32) fail
   * - one site of padding on each side of every cell (``BLOCK_PADDING=1``)
     - S (28), T (29) and kit (39) fail
     - S (47), T (39) and kit (45) fail
     - not run

Longer segments left fewer cells unplaced on T but placed no utilisation that failed with taps
at 14 um, and padding takes room that these utilisations do not have. Four more tries on T at
85 %, from a copy of ``block/place.tcl`` that is not kept, changed the global placement's target
density (the utilisation plus 0 or 10 % in place of 5 %) and the aspect ratio (0.5 or 2), and
each left 9 to 12 xnor2_4 unplaced. The block at 85 % on T needs a narrower XOR cell or another
placement of the taps, and neither is part of this study.

Pin access before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m sarto.access.checker`` on the committed LEF of d1d079d, of 92d1f68 and of b440e32:

.. list-table::
   :header-rows: 1

   * - pin
     - d1d079d S / T
     - 92d1f68 S / T
     - b440e32 S / T
   * - A of xor2_4 and xnor2_4
     - 3 / 4
     - 4 / 4
     - 4 / 4
   * - B of xor2_4 and xnor2_4
     - 3 / 5
     - 3 / 5
     - 4 / 4
   * - every other pin
     - equal in all three
     - equal
     - equal
   * - least count
     - 2 / 4
     - 2 / 4
     - 2 / 4

A gains a point on S because the met1 on n:0 is now 0.14 um wide. B's pin moved to p:0 (review
row Z9), which gives it one more point on S and one fewer on T. The least counts hold, at inv_4
A on S and at several pins of 4 on T. A probe that draws a via at each counted point in Magic
finds that B on S still counts two points that sit one track under B's own mcons, under ct.2,
and keeps 2 without them; on T it finds none (pending ``sarto:access:own_mcons``).

Not checked
-----------

Sign-off's routed check does not judge the block's timing, antennas or density, and this flow has
no timing constraints. No sign-off judges the kit block or the study's runs at other utilisations
and tap distances. The fill is the tap cell until the fill cell is built (pending
``sarto:cell:fill``).
