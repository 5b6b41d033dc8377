Characterisation
================

Every cell is characterised by our own ngspice runs on the netlist that ``signoff extract``
writes for it, which is the netlist that sign-off simulates again. ``make lib`` builds the
layout, extracts each cell with RC parasitics (C only for the tap) and runs
``python -m sarto.characterisation.characterise`` at every corner of the template's sign-off
configuration. The result is one Liberty file per corner in ``build/<template>/lib/``, and the
Verilog models are written again with ``specify`` delays taken from the tt Liberty. ``make views``
copies both into ``lib/sarto_<template>/``, and sign-off holds the committed files to the rebuilt
ones.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - tt_025C_1v80
     - ``libs.tech/combined/sky130.lib.spice``, section tt
     - 1.80 V
     - 25 C
   * - ss_100C_1v60
     - the same, section ss
     - 1.60 V
     - 100 C

Only these two corners are characterised. The pfets are high-Vt, so at 1.6 V the cells are
slower below 100 C than at 100 C. ss_100C_1v60 therefore does not bound delay for a block that
runs colder, and no cold corner is characterised.

Runs
----

One ngspice process takes one input pin of one cell at one corner. It loads the models once,
then steps input slew and output load with ``alterparam`` inside ``.control``. Each transient
walks the pin through every side state under which it moves an output: the pin rises and
falls under one side state, then the side pins move, one at a time and on the fastest ramp of
the table, to the next state in Gray order. Every event has its own window, and each window is
measured for delay, output slew, the charge drawn from the supply and the charge drawn by the
pin.

The window of the measured pin is its ramp plus a settling time. The settling time follows
the previous point of the table (its slowest delay plus three output slews, with a margin of
30 %), and at the start of each load row it is scaled by the ratio of the loads. A side pin's
window takes the settling time of the row's first point, which has the same fast ramp. When an
output has not settled to within 1 % of its rail at the end of a window, both settling times
are doubled and the point runs again, at most eight times. A point that has not settled by
then stops its deck, and the characterisation, with the deck and point named.

The time step is a tenth of the fastest output slew of the previous point, or of the row's
first point at the start of a row, and lies between 1 ps and 5 ps. The first point of a deck
runs at 1 ps.

A further process per cell and corner takes the leakage, from an operating point in every
input state. Every process runs with one thread (``set num_threads=1``) in a run folder of its
own under ``build/<template>/characterise/<corner>/<cell>/``, and at most as many run at once
as ``make`` is given jobs.

Conventions
-----------

The Liberty files follow the kit's ``sky130_fd_sc_hd`` libraries.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - units
     - ns, pF, V, mA, kohm, nW; internal energy in pJ
   * - delay thresholds
     - 50 % of the supply on input and output
   * - slew
     - 20 % to 80 %, slew derate 1; an input of index slew s is a straight ramp from rail to
       rail in s / 0.6
   * - slew index
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns
   * - load index
     - 7 points, evenly spaced in log from 0.0005 pF to 0.0549 pF per unit of drive (0.2196 pF
       for a drive-4 cell, where the kit's xor2_4 ends at 0.2197 pF)
   * - time step
     - a tenth of the fastest output slew of the point before, from 1 ps to 5 ps
   * - internal energy
     - for each output edge, the supply energy over the window, less leakage over the window and
       less half of C V\ :sup:`2` of the load, so rise plus fall is the supply energy less the
       load's C V\ :sup:`2`; the mean over the side states of the arc
   * - leakage
     - supply power from an operating point in each input state; the cell's figure is the mean
   * - pin capacitance
     - charge drawn by the pin over the swing, at the middle point of the table, the larger over
       the side states; ``capacitance`` is the larger of rise and fall
   * - max_capacitance
     - the largest load of the table
   * - max_transition
     - the largest slew of the table, on every input

Arcs
----

Every input has an arc to every output that it can move. A pin that moves an output the same
way under every side state (the inverter) gets one arc with no condition. An XOR-like pin gets a
positive-unate arc and a negative-unate arc, each with the ``when`` condition of the side states
that give its sense (``!B`` and ``B`` for A of xor2_4), and each delay is that of the slowest of
those states at that point of the table. The output slew is the greatest over the same states.
Internal power is written per arc, with the same condition.

The Verilog ``specify`` block has one path per timing group, with the group's condition, a
``+=>`` or ``-=>`` polarity from its sense, and the rise and fall delays of ``cell_rise`` and
``cell_fall`` at the fourth slew and the fourth load of the tt tables (0.122474 ns and, for a
drive-4 cell, 0.0105 pF).

Against the kit
---------------

The sign-off configuration ``signoff/hd_ref.toml`` runs the same characteriser on the kit's
``sky130_fd_sc_hd__xor2_4``, ``xnor2_4`` and ``xor3_4``, on their own layout extracted with RC,
and sign-off compares our tables with the kit's Liberty. The kit cells take our drive-4 index
with one more slew point at 1.0 ns (W16 of the design review). The median errors per corner, and
our xor2_4 and xnor2_4 beside the kit's at one slew and load, are in Characterisation against
the kit.

Accuracy
--------

Sign-off simulates each table again at grid points and holds it to 5 % or 2 ps. Our own tests hold three kinds of figure to a second simulation at one point, the
middle of the tt tables of xor2_4 on S (slew 0.122474 ns, load 0.0104785 pF), on the arc from A
to X when B. The figures below are from the Liberty of ``make views`` at commit 3836aa8, 2026-12-20, and from
the decks of ``tests/test_characterisation_accuracy.py`` run on it. One more test holds the fast,
lightly loaded corner of the tables to a 1 ps run: inv_4 on S at the third slew and second load,
where its output falls in 14 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - second simulation
     - difference
     - bound
   * - xor2_4 cell_rise, against our deck at a 1 ps step
     - 293.473 ps
     - 293.258 ps
     - 0.22 ps
     - 0.5 ps or 1 %
   * - xor2_4 rise_transition, against our deck at a 1 ps step
     - 67.037 ps
     - 66.892 ps
     - 0.15 ps
     - 0.5 ps or 1 %
   * - inv_4 cell_fall at 0.0531 ns and 1.38 fF, against our deck at a 1 ps step
     - 23.196 ps
     - 23.196 ps
     - 0.00 ps
     - 0.5 ps or 1 %
   * - inv_4 fall_transition at the same point
     - 13.933 ps
     - 13.933 ps
     - 0.00 ps
     - 0.5 ps or 1 %
   * - xor2_4 rise_power, against a plain deck of one edge
     - 0.05913 pJ
     - 0.05869 pJ
     - 0.7 %
     - 5 %
   * - xor2_4 fall_power, against the same deck
     - 0.01939 pJ
     - 0.01967 pJ
     - 1.4 %
     - 5 %
   * - xor2_4 leakage when A&B, against a transient held for 10 ms
     - 16.384 pW
     - 16.379 pW
     - 0.03 %
     - 5 %

Before the step followed the output slew, a fixed 5 ps step left this inv_4 fall slew at 14.691
ps, 0.76 ps from the 1 ps run (W18 of the design review).

The energy and leakage bounds catch a factor of 2, a rise put for a fall and a leakage state put
for another, and each test asserts that it does at its point. The energy bound is 5 % and not
tighter because the supply current of this cell keeps decaying for microseconds after an edge,
so an edge's energy grows with its window. In a probe at commit 6b0b637 the fall edge's supply
energy at this point rose by 1.5 % (fall_power by about 3 %) from a 0.8 ns window, the
characteriser's once the output has settled to 1 %, to a 50 ns window.

Leakage and every other simulation, in the characteriser and in sign-off, take
``gmin = 1e-15`` from the ``[spice]`` options of the sign-off configuration. At ngspice's default
of 1e-12 S, the conductance that gmin adds from every node drew about 1.8 pA a node at 1.8 V,
which put xor2_4's tt leakage at 37 pW where its devices draw 9.5 pW. Timing moved by less than
0.001 ps.

Limits
------

- Each table holds the slowest side state that its condition allows, as sign-off asks. A
  minimum-delay (hold) analysis that reads the same tables is therefore optimistic where the
  side states of one arc differ: by up to 266 ps (about 35 %) on a 4-input XOR made of three
  xor2_4, in the characteriser's review. The xor2 cells have one side state an arc, so their
  tables are exact for both.
- Outputs of one cell are loaded alike at every point of the table.
- A drive-8 cell's load index ends at 0.4392 pF, where the kit's buf_8 goes to 5 pF.

Cost
----

The table below is from ``make views JOBS=8`` at commit 3365237 (2026-12-20), in CPU seconds of
ngspice from each run folder's ``report.md``. A pin's deck of a 7 x 7 table runs 49 or 50
transients, and a leakage deck costs about 1.7 s, nearly all of it loading the models.

.. list-table::
   :header-rows: 1

   * - cell
     - S tt
     - S ss
     - T tt
     - T ss
   * - tap
     - 1.7
     - 1.7
     - 1.7
     - 1.7
   * - tie
     - 1.7
     - 1.7
     - 1.7
     - 1.7
   * - inv_4
     - 5.5
     - 5.8
     - 5.0
     - 5.3
   * - xor2_4
     - 39.6
     - 47.1
     - 40.0
     - 44.1
   * - xnor2_4
     - 56.9
     - 64.7
     - 52.9
     - 57.4
   * - library
     - 3.77 min
     -
     - 3.53 min
     -

The five central cells cost 7.3 CPU minutes on both templates at both corners. The budget is 100
CPU minutes for all 13 cells. The review of the characteriser timed one pin's deck of stand-ins
for the cells to come, built from the kit's cells, and scaled them to our netlists; with the
side windows of W17 the estimate is about 50 to 95 CPU minutes for both libraries, of which a
4-input XOR is about half, and CPU time rises by about a fifth at CI's eight jobs. The estimate
holds the budget with little margin, so each cell's figure is to be measured as it lands. Tables
of 5 x 5 over the same range are the cut in hand: they took 40 % off xnor2_4's pin A, with the
same agreement against a 1 ps run.

The kit's three cells for hd_ref cost far more than ours for their size, because their RC
netlists cost four to six times ours per simulated nanosecond (W15 of the design review).
