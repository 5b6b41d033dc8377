Characterisation
================

Every cell is characterised by our own ngspice runs on the netlist that ``signoff extract``
writes for it, which is the netlist that sign-off simulates again. ``make lib`` builds the
layout, extracts each cell with RC parasitics (C only for the tap) and runs
``python -m sarto.characterise`` at every corner of the template's sign-off configuration. The
result is one Liberty file per corner in ``build/<template>/lib/``, and the Verilog models are
written again with ``specify`` delays taken from the tt Liberty. ``make views`` copies both into
``lib/sarto_<template>/``, and sign-off holds the committed files to the rebuilt ones.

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
30 %), and at the start of each load row it is scaled by the ratio of the loads. When an
output has not settled to within 1 % of its rail at the end of a window, the settling time is
doubled and the point runs again, at most eight times. A point that has not settled by then
stops the characterisation with the deck and point named.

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
     - at most 5 ps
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
