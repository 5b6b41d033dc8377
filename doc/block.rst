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
     - our own tap, at most 14 um apart in each row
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

Figures from ``make block`` at commit 701570a (2026-12-20), from ``place.log`` and from
``python -m sarto.block.router_log build/block/<template>/route.log``. The router's CPU time is
its own figure in whole seconds. It is the only figure that moved between runs: T took 4 to 5 s
and S 9 to 12 s over four runs on the 8-core machine, the longer ones with other jobs running.

.. list-table::
   :header-rows: 1

   * - figure
     - T
     - S
   * - rows
     - 18 of 203 sites
     - 25 of 148 sites
   * - die (um)
     - 103.01 x 114.21
     - 77.71 x 79.39
   * - core area (um2)
     - 8,572
     - 4,629
   * - utilisation of the logic cells
     - 71.9 %
     - 71.0 %
   * - utilisation with the 60 and 54 taps
     - 73.5 %
     - 72.4 %
   * - pin-access failures
     - 0
     - 0
   * - violations after iteration 0
     - 19
     - 47
   * - violations after the last iteration
     - 0 (iteration 2)
     - 0 (iteration 3)
   * - detailed router CPU (s)
     - 4
     - 9
   * - wire on met1 (um)
     - 2,402
     - 694
   * - wire on met2 (um)
     - 2,974
     - 1,952
   * - wire on met3 (um)
     - 817 (13 %)
     - 997 (27 %)
   * - wire on li1, met4 and met5 (um)
     - 0
     - 0

Both blocks route clean, and ``signoff run`` passes the routed check on each: every row cell is
used as drawn, Magic's and KLayout's DRC find nothing and LVS matches 2,262 devices. On S, the
router starts from more than twice the violations of T and spends more than twice the CPU time,
and a quarter of its wire goes to met3. The issue "The router's cost of our cells beside the
kit's, and the cell changes that lower it" takes this further, with the same block on the kit's
cells.

Not checked
-----------

Sign-off's routed check does not judge the block's timing, antennas or density, and this flow has
no timing constraints. The fill is the tap cell until the fill cell is built (pending
``sarto:cell:fill``).
