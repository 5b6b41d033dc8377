XOR2 and XNOR2 of drive 4
=========================

Both cells put a small two-stage core in front of a four-finger output inverter, the inverter of
inv_4. The core takes one finger per device at the unit inverter's widths (0.65 um N, 0.975 um
P), so each input loads two unit gates, where the kit's xor2_4 and xnor2_4 load eight.

.. list-table::
   :header-rows: 1

   * - cell
     - core
     - output
     - stages, input to output
   * - xor2_4
     - NAND2 into OAI21: xnor = !((A | B) & !(A & B))
     - X = !xnor
     - 2 (A, B to the OAI, then the inverter) or 3 (through the NAND)
   * - xnor2_4
     - NOR2 into AOI21: xor = !((A & B) | !(A | B))
     - Y = !xor
     - 2 or 3, as above

Layout on S
-----------

The NAND (NOR) and the OAI (AOI) share one diffusion, and the output inverter sits past a
diffusion break, because the OAI's last strip holds its pull-down (pull-up) node. S has a single
gate-contact row, where every input reaches two gates and the core's first output a third, so
their spans on that row would cross:

- A joins its two gates on li1 across the core: on n:1 in xor2_4 and on p:0 in xnor2_4. Its pin
  is that wire.
- B joins its two gates over met1 (p:2 in xor2_4, n:0 in xnor2_4) that drops onto both gate pads.
  Its pin is a short li1 riser at one of its gates, moved onto the access grid.
- The NAND (NOR) output leaves the core on li1 (p:1, n:1) and drops onto the third gate.
- The OAI pull-down (AOI pull-up) node joins its two strips over met1 on the outer track.

Beside the kit
--------------

Widths and areas are from ``make lib`` on this tree, and the access points from the ``access``
bench of ``signoff run signoff/sarto_s.toml`` on the committed LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - fingers
     - access points per pin
   * - sarto_s__xor2_4
     - 6.44
     - 17.52
     - 18
     - A 3, B 3, X 6
   * - sky130_fd_sc_hd__xor2_4
     - 10.12
     - 27.53
     - 40
     - A 7, B 4, X 0 (met1 only)
   * - sarto_s__xnor2_4
     - 6.44
     - 17.52
     - 18
     - A 4, B 3, Y 6
   * - sky130_fd_sc_hd__xnor2_4
     - 10.12
     - 27.53
     - 40
     - A 7, B 5, Y 14

Delay and energy are not characterised yet. The extra stage through the NAND (NOR) makes the
slowest arc one stage longer than the kit's, which drives its output from the AOI21 (OAI21)
itself.
