XOR2 and XNOR2 of drive 4
=========================

Both cells are built on one XNOR core, a NAND2 into an OAI21, followed by inverters. On S the
core takes one finger per device at about the unit inverter's widths (0.65 um N, 0.975 um P), so
each input loads two unit gates, where the kit's xor2_4 and xnor2_4 load eight. The output
inverter has inv_4's four fingers. These are the sizer's widths: on S its sweep reaches the band's
widest finger before the delay saturates, and the Levenberg-Marquardt study then trims xor2_4's
core to 0.59 um N and 0.965 um P and its output P to 0.965 um, for 0.8 % less PDP at the same
delay (``doc/sizing.rst``, ``doc/levenberg_s_t.rst``).

.. list-table::
   :header-rows: 1

   * - cell
     - after the core (xnor = !((A | B) & !(A & B)))
     - stages, input to output
   * - xor2_4
     - X = !xnor, four fingers
     - 2 (A, B to the OAI, then the inverter) or 3 (through the NAND)
   * - xnor2_4
     - xor = !xnor, one finger, then Y = !xor, four fingers
     - 3 or 4

xnor2_4 adds an inverter rather than taking the dual core (NOR2 into AOI21). The dual core pulls
up through two series P devices in the NOR and again in the AOI, and the AOI would drive all four
output fingers. Driving one finger instead, the OAI is quick enough to pay for the extra stage.

Layout on S
-----------

The NAND and the OAI share one diffusion. Every inverter sits past a diffusion break, because
the OAI's last strip holds its pull-down node. S has a single gate-contact row, where every
input reaches two gates and the NAND output a third, so their spans on that row would cross:

- A joins its two gates on li1 on n:1, under the core. Its pin is that wire.
- B rises on li1 from each of its two gate pads to p:0, and a met1 wire on p:0 joins the two
  risers. Its pin is an li1 wire on p:0 from the NAND's A gate to its B gate, so that the
  pin's access points lie on p:0, one of them on B's own mcon and the others 0.46 um or more
  from it.
- The NAND output leaves the core on li1 on p:1 and drops onto the OAI's third gate.
- The OAI pull-down node joins its two strips over met1 on n:0.
- The OAI output runs on p:1 to the break and drops to the contact row of the next inverter.

The two met1 wires are the only met1 of the cell besides the rails. Both are horizontal, on a
met1 track, of the least met1 width (0.14 um), with 0.29 x 0.23 um pads at their mcons, as the
kit draws its own in-cell met1. So each leaves the tracks beside it open to a router wire, and
the cell keeps tracks 2, 3, 5 and 6 of S and 2 to 7 and 9 to 13 of T free across its width
(``doc/met1_tracks.rst``).

The move from the earlier layout (below) changed the delays at the point of the datasheets (122 ps
input slew, 10.5 fF load) by -2.6 to +4.3 %, between the datasheets of commit d1d079d and
b440e32. The greatest rises are on S at tt: xnor2_4 A to Y falling, when !B, from 243.6 to
254.1 ps, and xor2_4 B to X falling, when !A, from 337.7 to 351.3 ps. The inputs lost 0.05 to
0.2 fF, and both cells a site.

Neither net can move to li1 on S. The pull-down node sits on both sides of the OAI output's
strip, whose li1 must climb to the P row. Below the strip there is no li1 track: n:0 would cross
the strip's contacts, because S's N diffusion ends at 0.885 um. B's two gates lie on either side
of the NAND output's and A's contacts, on S's single contact row, and every li1 path around them
crosses a VPWR strip's bar, A's wire on n:1, or the OAI output on its way up. An earlier layout
took B over met1 on p:2 with two vertical legs down to the gate pads. Each leg ended 0.125 um
from a wire on the next track below, under met1 spacing, which spoilt that track across the
cell and left most of the router's first violations of the S block on those legs.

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
     - 5.98
     - 16.27
     - 18
     - A 4, B 4, X 6
   * - sky130_fd_sc_hd__xor2_4
     - 10.12
     - 27.53
     - 40
     - A 7, B 4, X 0 (met1 only)
   * - sarto_s__xnor2_4
     - 6.90
     - 18.77
     - 20
     - A 4, B 4, Y 6
   * - sky130_fd_sc_hd__xnor2_4
     - 10.12
     - 27.53
     - 40
     - A 7, B 5, Y 14

Delay, slew, energy and leakage at tt and ss are in each template's Liberty and in the
datasheets of xor2_4 and xnor2_4, and Characterisation against the kit sets them beside the kit's
cells. The sizing report gives each cell's delay into 16 unit inverters from an ideal 100 ps ramp,
on the sizer's C-only extraction (``doc/sizing_s.rst``).
The kit's cells drive their outputs from the AOI21 (xor2_4) or OAI21 (xnor2_4) itself, with four times our input
load, so from an ideal input ramp we expect them to be quicker than ours.
