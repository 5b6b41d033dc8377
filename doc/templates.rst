Row templates
=============

A template is a file of numbers in ``tech/templates`` that fixes every y coordinate of a cell.
Lengths are in um and must lie on the 5 nm grid.

Template S
----------

S abuts sky130_fd_sc_hd, so its height, site, rails, nwell and implant bands are the kit's.
``tech/read_kit_template.py`` reads them off the kit's GDS with KLayout (inv_1, inv_4, buf_1,
nand2_1 and tapvpwrvgnd_1), and ``--check tech/templates/s.toml`` fails on any difference.

.. list-table::
   :header-rows: 1

   * - item
     - S
     - source
   * - height, site
     - 2.72, unithd 0.46
     - kit
   * - met1 rails, li1 rails
     - 0.48 and 0.17 wide, centred on y = 0 and y = 2.72
     - kit
   * - nwell
     - 1.305 to 2.91, 0.19 past each side
     - kit
   * - nsdm, psdm, hvtp
     - -0.19 to 1.015, 1.355 to 2.91, 1.25 to 2.72
     - kit
   * - N diffusion
     - 0.235 to 0.885 (finger at most 0.65)
     - kit
   * - P diffusion
     - 1.51 to 2.485 (finger at most 0.975)
     - ours
   * - gate-contact row
     - track 3, y = 1.19
     - ours
   * - npc
     - 0.975 to 1.375
     - ours
   * - tap psdm, tap nsdm
     - 0.19 to 0.975, 1.395 to 2.53
     - kit
   * - substrate tap, well tap
     - 0.315 to 0.85, 1.52 to 2.405
     - ours

The gate-contact row lies on a track of the routing grid, so input pins on it are on the access
grid. The kit's contacts sit at y = 1.16, off the grid. A poly contact on our row must keep
0.235 um to P diffusion (licon.9 with psdm.5a), which moves the P band's lower edge from the
kit's 1.485 to 1.51 um. The npc band then covers the contact with 0.1 um to spare.

Taps take their own implant bands: psdm over the substrate tap and nsdm over the well tap.
Their edges keep 0.38 um (nsd.2) to the logic cells' bands beside them and across the shared
rails, so a tap is clean beside any cell in either flip.

Slots
-----

.. list-table::
   :header-rows: 1

   * - band
     - S tracks
   * - n
     - 1, 2
   * - mid
     - 3, 3, 3 (one contact row)
   * - p
     - 4, 5, 6
