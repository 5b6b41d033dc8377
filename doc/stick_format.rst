Stick files
===========

A stick file is the symbolic layout of one cell and alone sets its connectivity. The compactor
reads it with the template, the rule table and the sizes file, and never opens the netlist, so
LVS compares two independent descriptions. Lines are whitespace separated, and ``#`` starts a
comment.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``cell NAME``
     - the cell, as named in ``cells/cells.toml``
   * - ``device NAME nfet|pfet FINGERS``
     - a netlist instance and its finger count, which must agree with the sizes file
   * - ``strip LABEL PNET NNET``
     - a diffusion strip column with its net in the P and N rows (``-`` for none)
   * - ``gate LABEL DEV.F:NET DEV.F:NET``
     - a gate column: the finger placed in the P and N rows and its gate net
   * - ``tap LABEL WELLNET SUBNET``
     - a tap column: a well tap in the nwell and a substrate tap
   * - ``wire NET LAYER SLOT FROM TO``
     - a horizontal li1 or met1 wire on a band slot, from one column to another
   * - ``wire NET LAYER COLUMN SLOT SLOT``
     - a vertical wire at a column, between two slots
   * - ``pin NET SLOT [COLUMN]``
     - a pin: the net's li1 wire on that slot, or its vertical li1 at that column, which is
       then placed on the access grid

Columns are listed left to right. In each row, strips and gates alternate inside a diffusion,
which begins and ends with a strip, and two strips side by side make a diffusion break. The
fingers of one diffusion share a width. P and N gates of one column share their net and one
poly line.

Slots are named by band and index (``n:0``, ``mid:1``, ``p:2``). Each template maps them to
tracks of the routing grid (y = 0.17 + 0.34 k um). Both templates have slots n:0 to n:3, mid:0
to mid:2 and p:0 to p:5. S maps several slots to one track (its one contact row, and the n and
p slots that T alone has room for), and the compactor then holds the shapes on that track
apart in x. A slot past the last one stops the build with its stick line.

What the compactor derives
--------------------------

- A strip is contacted when its net is the row's rail (VGND in N, VPWR in P) or when a wire of
  its net crosses its column on its own band or the mid band. Its li1 bar reaches from its
  contacts to those wires, and its contacts fill the room that other nets' li1 leaves.
- A gate takes a poly contact where a horizontal wire of its net crosses its column on a mid
  slot, or where a vertical wire of its net at its column ends on a mid slot. A vertical wire
  that only passes a contact row (on T, from mid:0 up to p:0 past mid:1 and mid:2) makes no
  contact there. A gate with no such wire hangs on the poly strap of its nearest contacted
  gate of the same net.
  Contacted gates of one net on one row are joined by a strap.
- A met1 wire takes an mcon on each strip bar of its net that it crosses on the strip's own
  band or the mid band, and on each gate pad of its net that it crosses on the contact row or
  drops onto at the gate's column.
- Every mcon has a met1 pad long along its wire: half the cut plus m1.5 along it and half the
  cut plus m1.4 across it. A pad long across a wire on the track next to a rail (n:0,
  or p:2 on S and p:5 on T) would come within m1.2 of the rail.
- Met1 wires 0.23 um wide on neighbouring tracks are 0.11 um apart, under m1.2, so met1 runs
  that overlap in x need a free track between them. The compactor stops with both stick lines
  where they would cross.
- Pins on horizontal wires are stretched until they hold two access points; pins on a column
  move that column onto the access grid (x = 0.23 + 0.46 i um).
