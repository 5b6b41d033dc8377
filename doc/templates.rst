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

Template T
----------

T is ours: 15 tracks of 0.34 um on the site ``sarto_t`` (0.46 x 5.10 um, symmetry Y). The build
writes the site to ``build/t/tlef/sarto_t.tlef`` from ``t.toml``, and the committed copy is
``lib/sarto_t/tlef/sarto_t.tlef``. The extra height goes to three gate-contact rows between the
diffusions and to longer li1 on every pin. Each edge sits on the rule that binds it, and
``tests/test_template_t.py`` repeats every sum below.

.. list-table::
   :header-rows: 1

   * - item
     - T
     - sum
   * - height
     - 5.10
     - 15 x 0.34
   * - met1 rails
     - 0.48 wide
     - a via pad on track 1 (0.51 - 0.085 - 0.03) keeps 0.155 to the rail, over m1.2 (0.14);
       the widest rail that keeps m1.2 is 0.51, and we keep the kit's 0.48
   * - li1 rails
     - 0.17 wide
     - li.1
   * - gate-contact rows
     - tracks 5, 6 and 7 (y = 1.87, 2.21, 2.55)
     - a fourth row on track 4 or 8 breaks licon.14 or licon.9
   * - N diffusion
     - 0.235 to 1.595 (finger at most 1.36)
     - bottom as on S; top 1.87 - 0.085 - 0.19 (licon.14), also 1.87 - 0.085 - 0.1 - 0.09
       (licon.15, npc.4)
   * - P diffusion
     - 2.87 to 4.865 (finger at most 1.995)
     - bottom 2.55 + 0.085 + 0.235 (licon.9 with psdm.5a); top 0.235 under the rail, as on S
   * - npc
     - 1.685 to 2.735
     - 0.1 (licon.15) around the first and last contact row
   * - nwell
     - 2.69 to 5.29, 0.19 past each side
     - P bottom less 0.18 (difftap.8), as the kit places it on hd
   * - hvtp
     - 2.69 to 5.10
     - P bottom less 0.18 (hvtp.3)
   * - nsdm, psdm
     - -0.19 to 1.72, 2.745 to 5.29
     - 0.125 (nsd.5a, psd.5a) past the diffusion
   * - pwell (VNB label only)
     - 0.105 to 1.72
     - as on S, up to nsdm
   * - tap psdm, tap nsdm
     - 0.19 to 2.365, 2.745 to 4.91
     - 0.38 (nsd.2) from the logic bands beside and across the rails
   * - substrate tap, well tap
     - 0.315 to 2.24, 2.87 to 4.785
     - 0.125 inside the tap implants; well tap 0.18 inside nwell (difftap.10)

We settled these numbers by Magic and sign-off DRC on each cell between taps and on every
abutted pair in every flip, with every finger at the band's widest (N 1.36, P 1.995) and again
at the sized widths.

Slots
-----

Both templates have four n, three mid and six p slots. n slots count up from the VGND rail and
p slots up from the middle of the cell. T has a track for each slot. S folds the slots that it
has no room for onto its innermost n track and outermost p track, as it folds the three mid
slots onto its one contact row, so one stick file builds on both. Shapes that land on one
track of S are held apart in x, or stop the build where they would cross.

.. list-table::
   :header-rows: 1

   * - band
     - S tracks
     - T tracks
   * - n
     - 1, 2, 2, 2
     - 1, 2, 3, 4
   * - mid
     - 3, 3, 3
     - 5, 6, 7
   * - p
     - 4, 5, 6, 6, 6, 6
     - 8, 9, 10, 11, 12, 13

Checks on load
--------------

The loader refuses a template whose bands do not fit together, and the message names the file
and the key. A row must meet these rules:

- The N band, the npc band and the P band rise in that order between the rails.
- nsdm and pwell cover the N band, and psdm, nwell and hvtp cover the P band. nwell, psdm and
  hvtp start above the N band, nsdm and pwell end below the P band, and nsdm ends at or below
  psdm.
- nwell, psdm and hvtp reach the VPWR rail and nsdm reaches the VGND rail, because the abutting
  row is mirrored there and its bands must meet ours. pwell carries only the VNB label and need
  not reach the rail.
- A band passes its own rail by at most 0.19 um, as the kit's cells do. The tap of the mirrored
  row starts its implant of the other type 0.19 um from the shared rail, so a longer reach would
  lay nsdm over psdm. The tap bands are held clear of the implants that pass the rails.
- Each tap diffusion lies inside its own tap implant, the substrate tap below the well tap, and
  the tap's psdm ends at or below its nsdm, all between the rails.

The stick parser refuses a net with two pin lines, and the layout step refuses a pin line on a
net that is not a signal port and a signal port without a pin line. Supply ports take their
labels on the rails and wells and have no pin lines.
