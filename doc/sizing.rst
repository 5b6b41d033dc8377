Sizing
======

The sizer sets the finger widths of the central cells on each template by logical effort, after
"A comprehensive comparison between LE and LM-based methodologies for optimisation of digital
circuits" (sections 2.2 and 2.4, and its appendix on calibration). Every point it tries is
compacted from the cell's stick, extracted by Magic and simulated in ngspice, so the delays
include the template's own parasitics. The stick keeps each device's finger count, and the sizer
sets only finger widths, between the least model width (0.42 um) and the widest finger that the
template's band holds. The Levenberg-Marquardt study of the paper's section 2.4 then fits the
same cells to least PDP and least PDAP at the delays of the logical-effort points, and its fit
becomes a cell's sizes where it lowers the PDP at the committed delay (Levenberg-Marquardt
study, below).

``make sizing`` runs the whole study and rewrites ``sizes/<template>/`` for inv_4, xor2_4 and
xnor2_4, the records ``sizes/<template>/sizing.toml`` and ``sizes/<template>/levenberg.toml``, the
reports ``doc/sizing_<template>.rst`` and ``doc/levenberg_s_t.rst``, and then the committed views.
``make levenberg`` runs the Levenberg-Marquardt study alone on the committed sweep records. tie
and tap keep their hand-written least widths. CI runs ``make sizing-check``, which simulates each
committed sweep point and each converged fit at a committed delay again and fails when its delay,
input capacitance or energy has moved by more than 2 %, when a sizes file leaves the committed
widths, or when the fitted FO4 delay lies more than 10 % from a fanout-4 chain.

The record holds the whole study and not only the committed points: every sweep point of every
cell with its widths and figures, how the bound was found, the calibration, the aids, the
sign-off extraction point and the tool versions. The report is rendered from the record alone, so
``python -m sarto.sizing.sizer report --template <template>`` (``make sizing-report``) rewrites it
after a change of wording without a sweep, and a test holds the committed reports equal to their
records.
The record also keeps the sha256 of every file that shapes a point: the sticks of the three cells,
the tap and the inverter aid, the template, ``tech/sky130_rules.toml``, ``cells/paths.toml``,
``cells/cells.toml`` and the sources of the compactor, the drawing, Magic and ngspice runs and the
sizer. ``make sizing-check`` compares them before it simulates anything and fails with the names of
the files that changed, because a record made from other inputs says nothing of today's layouts.
An input that is missing from the tree is named as missing and not as changed. It is restored from
the repository, and a sweep would only rewrite the committed sizes around the gap.

Two inverters
-------------

Both are sizing aids drawn from ``cells/aids/inverter.stick``, never library cells.

.. list-table::
   :header-rows: 1

   * - inverter
     - N finger (um)
     - P finger (um)
     - use
   * - calibration inverter
     - 0.42
     - 0.42
     - tau and p_inv, from fanouts 1 to 8 of itself
   * - unit inverter
     - 0.65
     - the kit's 1.0, held to the P band (0.975 on S)
     - the load: a drive-k cell drives 4 k of them, and its output stage is k of them

The unit inverter is the kit's ``sky130_fd_sc_hd__inv_1``, so a drive-4 cell drives like the
kit's drive-4 cells. The calibration fit is the straight line d = tau (h + p_inv) through the
mean of the rising and falling delays at fanouts 1 to 8, where each fanout's input is shaped by a
copy of the inverter at the same fanout. The FO4 delay tau (4 + p_inv) is then compared with the
third stage of a separate chain of five inverters at fanout 4.

Critical paths
--------------

``cells/paths.toml`` declares each cell's critical path as stages with g, p and their devices (the
IDVs). Devices on no path (the DDVs) take the least width. The stages are sized by one of three
rules:

.. list-table::
   :header-rows: 1

   * - rule
     - widths
   * - input
     - N fingers at the swept width, P at the unit inverter's P/N ratio (1.5). Input stages
       share one diffusion in the stick, so they share the width.
   * - effort
     - equal stage effort between the last input stage and the drive stage, clipped to the band
   * - drive
     - held at the unit inverter, one finger per unit of drive

Our gates are not sized as logical effort would size them: every N finger of a stage has one width
and every P finger another, at the unit inverter's ratio. Their g and p are therefore taken from
the stack depth of each edge against the unit inverter and averaged over rise and fall:

.. list-table::
   :header-rows: 1

   * - gate, input on the path
     - g falling
     - g rising
     - g
     - p (output diffusion over the inverter's)
   * - INV
     - 1
     - 1
     - 1
     - 1
   * - NAND2, A (two N in series)
     - 2
     - 1
     - 1.5
     - (1 + 2 x 1.5) / (1 + 1.5) = 1.6
   * - OAI21, the NAND's output (C in series with A or B; P alone)
     - 2
     - 1
     - 1.5
     - (2 + 2 x 1.5) / (1 + 1.5) = 2.0

The declared path of xor2_4 and xnor2_4 runs from A through the NAND into the OAI's third input,
because it has one stage more than the direct path into the OAI.

Sweep and upper bound
---------------------

The input capacitance, taken as the gate width that the input pin sees on the input stages, starts
at the least finger width and grows by the least finger width (0.42 um) at each step, snapped to
5 nm. The last point is the widest that the band holds. The load is 4 k unit inverters, each with
its output open and on a supply of its own, so that the measured energy is the cell's. Inputs are
ideal ramps of 100 ps rail to rail, the slope of the paper's test bench.

A point's delay is the worse of its slowest rising and slowest falling arc, over every input and
every state of the other inputs. Its energy per cycle is the charge from VPWR over the whole
pattern times VDD, divided by half the number of output edges. Its input capacitance is the charge
that the input source delivers on the rising edges of the declared input, over VDD.

The delay sensitivity at point i is S_i = (D_i - D_{i-1}) / (C_i - C_{i-1}) x C_i / D_i, the
backward difference of the paper's equation 10 with C as input gate width. The upper bound and
the committed point is the first point where S_i has risen to -2 %. When no point gets there, the
band bounds the widths and the widest point is committed. inv_4 has one stage, so its N fingers are
held at the unit inverter's and its P width is swept alone, and the point of least worse delay is
committed.

Stage count
-----------

The stage count follows the lecture "Optimizing the Stages for a General Circuit". For a path
effort F = G H, the best count is N-hat = ln F / ln 3.59, and the whole count N is the one of least
delay ratio among those whose stage effort F^(1/N) lies within 2.4 to 6. The delay ratio against
N-hat stages is (x / 4.59) (1 + 3.59^(1/x)) at x = N / N-hat. The report lists F, N-hat, N and the
stage effort of each central cell, beside the stage count that its stick draws.

Levenberg-Marquardt study
-------------------------

For each sized cell and template, the study takes the delays of a few sweep points as targets and
fits the widths of the path to least PDP, and separately to least PDAP, with the delay held to
the target. Every evaluation is a sweep point's: a compaction, a Magic extraction and the same
ngspice deck, each in a folder of its own.

.. list-table::
   :header-rows: 1

   * - item
     - choice
   * - targets
     - the delays of the sweep's slowest point, of the point nearest the middle of its delay
       range, of the committed point and of the fastest; each committed point here is its
       sweep's fastest, so every cell has three targets
   * - start
     - the sweep point whose delay is the target; a width on a bound starts one 5 nm grid step
       inside, where the transform's slope is not zero
   * - fitted widths
     - one for each diffusion of the declared path, because the fingers of one diffusion share a
       width: the input diffusions in N and P, the middle inverter's N and P, and the output
       stage's P. The output stage's N fingers stay at the unit inverter's, so each cell keeps
       its drive. inv_4 has one width to fit, xor2_4 three and xnor2_4 five
   * - intervals
     - from the least finger width (0.42 um) to the sweep's bound: the widest finger of the
       committed point where the sensitivity crossed -2 %, else the band's widest N or P finger
   * - bounds
     - MINUIT's sine transform, w = low + (high - low) (sin p + 1) / 2 for an unbounded p
   * - objectives
     - PDP, the energy per cycle times the paper's clock of 250 MHz, times the delay; PDAP, the
       PDP times the area as the sum of widths over every finger
   * - residuals
     - 20 (D / D_target - 1) and the objective over its value at the start. MINPACK needs at
       least as many residuals as parameters, so zeros pad them to the count of widths; they
       change neither the sum of squares nor its gradient
   * - Jacobian
     - forward differences of one 0.1 um step in each width (backward at the upper bound),
       chained through the transform; a zero column stops the fit with an error (design review
       R8)
   * - routine
     - scipy's ``leastsq``, which drives MINPACK's lmder. ``least_squares(method="lm")`` drives
       the same routine and then computes one more Jacobian at the end, a simulation for every
       width of every fit, so it is not used
   * - stop
     - ftol and xtol of 0.01 (the sum of squares falls by under 1 % in a step, or the step is
       under 1 % of the transformed widths), and at most 8 evaluations of the residuals, a count
   * - result
     - a fit that converged with its delay within 1 % of the target and no Magic DRC error; any
       other is listed as not a result, with its reason
   * - committed widths
     - the LM-PDP fit at the committed delay, where it is a result, moved the widths and has the
       lower PDP at the record's precision (1 fs, 0.1 aJ); the committed sweep point otherwise

The fits of one cell share evaluations of equal widths, so the PDP and the PDAP fit from one start
share the start and the first Jacobian. ``doc/levenberg_s_t.rst`` gives each cell's LE point of
every target beside the LM-PDP and LM-PDAP points (C_in, delay, energy, area, PDP, PDAP), the
gains, the committed widths with their stage effort, and the cost by cell and template.

Checks
------

.. list-table::
   :header-rows: 1

   * - what
     - how
     - where
   * - worse of rise and fall, slowest arc, least delay
     - unequal values in both orders
     - ``tests/test_spice_measurements.py``, ``tests/test_sizer.py``; the ``sizer_least_delay``
       fault
   * - the -2 % crossing
     - -2.01 % and -1.99 % on each side of the bound, and exactly at it
     - ``tests/test_effort.py``
   * - ngspice measurements
     - a missing, garbled, doubled or non-converged value fails with the deck's name, and one
       real ngspice run with a measure it cannot make
     - ``tests/test_spice_measurements.py``, ``tests/test_sizer.py``
   * - the tau fit
     - a synthetic straight line; the fitted FO4 against a fanout-4 chain within 10 %
     - ``tests/test_effort.py``; ``make sizing`` and ``make sizing-check``
   * - stage count
     - F = 64 and the four delay ratios of the lecture
     - ``tests/test_stages.py``
   * - energy and input capacitance
     - inv_4's committed figures against C V^2 of its load and against its gate area times the
       oxide capacitance
     - ``tests/test_sizer.py``
   * - committed delay, input capacitance and energy
     - simulated again, within 2 %, once every input still has its recorded digest
     - ``make sizing-check`` in CI; ``tests/test_sizer.py`` for the bound and the digests
   * - the record and the reports
     - a missing, garbled or incomplete record fails with its name; each report rendered again
       from its record, byte for byte
     - ``tests/test_sizer.py``, ``tests/test_levenberg_study.py``
   * - the sweep's committed point
     - the first of two points past -2 %, a crossing at the widest point labelled crossed and a
       sweep that never saturates labelled so, -2.01 % and -1.99 % on each side
     - ``tests/test_sizer.py``
   * - the sine transform
     - each bound to an end of the parameter and back, a width just past either bound fails
     - ``tests/test_levenberg.py``
   * - the Jacobian and the evaluation limit
     - a step under the 5 nm grid and a flat evaluation stop the fit; the first Jacobian moves
       each width by 0.1 um; a fit that reaches its count, or ends past 1 % of its target delay,
       is not converged; a limit that is not a count fails
     - ``tests/test_levenberg.py``
   * - ngspice measurements inside a fit
     - a garbled or missing value stops the fit with the deck's name, and the study records that
       fit as failed with it
     - ``tests/test_levenberg.py``, ``tests/test_levenberg_study.py``
   * - targets and the committed widths
     - slowest and fastest found in either order; the lower PDP in either order, a fit that did
       not move the widths, and a gain under the record's precision
     - ``tests/test_levenberg_study.py``
   * - PDP of a fit
     - inv_4's first converged fit on T against a separate deck clocked at 250 MHz, power from the
       supply's charge over two periods, within 5 %
     - ``tests/test_levenberg_study.py``
   * - the fits at each committed delay
     - simulated again within 2 %, once the study's record, the sweep's record and every input
       still have their recorded digests, and every sizes file holds the committed widths
     - ``make sizing-check`` in CI; ``tests/test_levenberg_study.py``
   * - logical effort against simulation, and the sizing extraction against ``signoff
       extract``
     - reported at xor2_4's committed point, as figures and not pass marks
     - ``doc/sizing_<template>.rst``

Findings on S
-------------

From ``make sizing`` on template S (``doc/sizing_s.rst``):

- The S bands bound every swept width before the delay saturates. At the widest point the
  sensitivity is still -62 % for xor2_4 and -24 % for xnor2_4, so the committed widths are the
  band's widest fingers, which were also the hand-written widths before.
- Logical effort asks 1.06 um of N finger for xnor2_4's middle inverter, where S holds 0.65 um.
  More fingers in the core and the middle inverter would need a new stick, and template T's wider
  bands give the same cells more room.
- xnor2_4, with its extra inverter, is quicker than xor2_4 at the same load (316 against 334 ps),
  because its OAI drives one finger and not four.
- Logical effort, with tau from the calibration inverter, predicts xor2_4 24 % slower than the
  simulation gives. The paper reports about 10 % for gates sized by logical effort. Our gates are
  not, and the calibration inverter's P/N ratio of 1 differs from the cells' 1.5.
- On the netlist that ``signoff extract`` writes, with resistance, xor2_4 is 7.5 % slower than on
  the sizing extraction, which has capacitance only.

Findings on T
-------------

From the T record ``sizes/t/sizing.toml`` (``doc/sizing_t.rst``, swept on 2026-12-20 11:58 UTC),
set beside S in ``doc/sizing_s_t.rst``:

- The calibration inverter on T gives tau = 35.8 ps against 27.6 ps on S, and an FO4 delay of
  168 ps against 132 ps. Its poly runs from the N finger at the bottom of the cell to the P
  finger at the top, about twice the length it has on S.
- T's bands still bound xor2_4 and xnor2_4 before the delay saturates. At the widest point the
  sensitivity of xnor2_4 is -23.6 %, and logical effort asks 1.498 um of N finger for its middle
  inverter, where T holds 1.36 um.
- At the same load of 16 unit inverters, the T cells are quicker than the S cells (inv_4 75
  against 108 ps, xor2_4 259 against 334 ps, xnor2_4 283 against 316 ps) and take more energy
  (xor2_4 250 against 202 fJ a cycle), because their fingers are wider.
- inv_4's N fingers stay at the unit inverter's 0.65 um, and its P fingers go to the band's
  widest, 1.995 um, because the rise is the worse edge at every point of its sweep.
- Logical effort with T's tau predicts xor2_4 62 % slower than the simulation gives (the
  simulation is 38 % under the prediction), against 24 % on S. We expect the cause to be the
  calibration inverter's long poly, which weighs more on a least-width finger than on the
  cells' wide ones, but no run has separated it.
- On the netlist that ``signoff extract`` writes, with resistance, xor2_4 is 14.4 % slower than
  on the sizing extraction (7.5 % on S), which we take to be the resistance of T's longer poly
  and li1. This was not separated from other causes by a run.

Findings of the Levenberg-Marquardt study
-----------------------------------------

From the study records ``sizes/s/levenberg.toml`` and ``sizes/t/levenberg.toml`` (fitted on
2026-12-20 at 23:53 UTC from the sweeps of 23:40 and 23:42 UTC, ``doc/levenberg_s_t.rst``):

- Of 36 fits, 27 converged within 8 evaluations; the other nine, all of xor2_4 and xnor2_4, ran
  out of their count and are listed as not results. Seven of the nine are PDAP fits.
- The fits gain little over the sweep points: PDP by 1.7 % at most (xnor2_4 on S at its slowest
  delay, with the middle and output P fingers trimmed), PDAP by 0.7 % at most, and six
  converged fits end 0.1 to 0.3 % above their LE point. The paper finds 20 % in PDP for
  its NAND3, whose transistors it sizes one by one and without bands. Here the fingers of a
  diffusion share a width, the output N holds the drive, and the bands hold the widest points,
  so at most five widths are free.
- inv_4 has one free width, which the delay alone sets, so every fit ends on its LE point or one
  grid step from it.
- At the committed delay, the LM-PDP fit of xor2_4 on S lowers PDP by 0.8 % (333.7 to 332.7 ps,
  200.9 to 199.8 fJ) with the core at 0.59 um N and 0.965 um P and the output P at 0.965 um, and
  it is now xor2_4's sizes on S. Every other cell keeps its sweep point: the fit ended on the
  same widths (inv_4, xor2_4 on T), above it in PDP (xnor2_4 on S) or did not converge (xnor2_4
  on T).
- xnor2_4 on T keeps a stage effort of 2.06 as drawn, under 2.4 (pending
  ``sarto:stages:xnor2_4_t``). Both of its fits at the committed delay ran out of count.
- The study took 87.7 CPU minutes on the 8-core machine, S 44.8 and T 42.9 with both templates
  at once and four workers each, in 12 minutes of wall time; xnor2_4's evaluations took 58 of
  them. Two earlier runs, before refactorings that left every evaluation unchanged, gave the same
  fits in 90.8 and 89.1 CPU minutes. What was
  cut to fit the 120 CPU-minute budget: three targets a cell (each committed point is also its
  sweep's fastest), 8 evaluations a fit, ``leastsq`` in place of ``least_squares`` (no final
  Jacobian), widths shared within a diffusion, and evaluations shared between fits of equal
  widths.
