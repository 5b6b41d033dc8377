Design review
=============

The first table holds the findings of the review of the plan (R1 to R9) and the cases of the
second review (C1 and C2). The next tables hold the review of template T (V1 to V15), the
review of the characteriser (W1 to W19), what a failed build leaves (X1 to X12), the block of
the central cells (Y1 to Y10) and the router's cost of our cells beside the kit's (Z1 to Z9). Each row
names the test or run that covers it. A part that is not built yet points at its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The stick held no connectivity, so the compactor took every net from the netlist and a
       swapped stick could never fail LVS.
     - blocks a requirement
     - The stick names the gate net of each column and the nets of each diffusion strip. The
       compactor reads no netlist.
     - ``test_compactor_draws_the_stick_nets_not_the_netlist`` builds a stick whose gate net
       disagrees with the netlist, with netlist reads refused. The gt1_swapped fault waits for
       gt1 (pending ``sarto:fault:gt1_swapped``).
   * - R2
     - Absolute tracks put inv_4's input inside T's N diffusion.
     - blocks the mission
     - Wires and pins name a band slot (``n:1``, ``mid:0``, ``p:2``), and each template maps
       slots to tracks. A slot that the template lacks stops the build, naming the stick line.
     - ``test_slot_that_neither_template_folds_fails_with_its_line`` on S and T, and ``make
       lib``, which builds every stick on both templates in CI.
   * - R3
     - Magic grows npc only 0.1 um around a poly contact, which left npc gaps at the cell edge.
     - blocks DRC
     - The .mag writer adds ``MASKHINTS_NPC`` from the template's npc band, beside NSDM, PSDM
       and HVTP.
     - ``test_mag_writer_adds_every_band_hint``. ``signoff run`` abutment on S, with three kit
       cells, and on T, in every CI run.
   * - R4
     - Hdl21 and the plain writer wrote different CDL text, so a fallback broke ``[[rebuilt]]``.
     - blocks CI on fallback
     - One CDL writer of ours serialises the Hdl21 module and the stand-in alike.
     - ``tests/test_netlist.py``: byte-equal CDL in both modes, and a build with the Hdl21
       python made unusable writes the committed CDL and reports the stand-in. A build of a
       clean clone with ``SARTO_HDL21_PYTHON`` set to a missing python wrote every cell in
       stand-in mode, and ``signoff run --only rebuilt,lvs`` passed on it.
   * - R5
     - The tap rows asked for 1 ohm, which a C-only extraction can never show.
     - blocks the lock
     - The rows bound the tie resistance of the built tap's contacts at the tech file's
       per-contact values (185 and 585 ohm).
     - ``benches/tap_ties.py`` in ``signoff run`` (92.5 and 585 ohm), compared with a hand sum
       in ``tests/test_tap_ties.py``.
   * - R6
     - Datasheets written from the sign-off report fail on a clean clone.
     - blocks CI
     - Datasheets are written only from files made before sign-off.
     - ``tests/test_datasheet.py`` holds every committed datasheet to a render from the
       committed Liberty and LEF alone, in the clean-clone run of ``.ci/run``.
   * - R7
     - The characterisation budget assumed a 10 to 20 ps step.
     - blocks the mission
     - Accuracy first at a 5 ps step, cost cut by fewer resets and split by pin.
     - ``test_delay_and_slew_match_the_deck_at_a_1_ps_step`` and
       ``test_fast_lightly_loaded_point_of_inv_4_matches_the_deck_at_a_1_ps_step``; ``.ci/run``
       prints wall and CPU minutes of each stage, and Characterisation gives the cost by cell
       (section Cost, and rows W15 to W19 below).
   * - R8
     - A 5 nm width snap makes the LM objective flat to scipy's default step.
     - degrades a result
     - The step is at least 0.1 um and a zero Jacobian stops the fit.
     - ``tests/test_levenberg.py``: a step under the 5 nm grid and a flat evaluation each stop
       the fit with the zero-Jacobian error, the first Jacobian moves each width by 0.1 um, and
       a fit of a two-stage path moves the widths to a lower PDP; ``doc/levenberg_s_t.rst``
       gives every fit of the study.
   * - R9
     - T's middle band holds two poly-contact rows, not three.
     - minor
     - T's P band starts at 2.87 um.
     - ``test_p_band_bottom_meets_licon_9_from_the_last_contact_row``, and ``signoff run`` drc
       and abutment on T.
   * - C1
     - The logic cells' full-width implant bands, written as mask hints on the tap, would put
       psdm over the well tap and nsdm over the substrate tap, under the implant that Magic
       grows for each tap.
     - blocks DRC and the ties
     - Held for the plan, fixed in ours: the template carries a separate band set for taps
       (psdm 0.19 to 0.975 um over the substrate tap, nsdm 1.395 to 2.53 um over the well tap),
       which keeps 0.38 um to the logic bands beside and across the rails.
     - The ``tap_implants`` bench and rows ``tap_wrong_implant``, ``tap_both_implants`` and
       ``tap_no_implant`` read the tap's GDS in ``signoff run``. ``tests/test_tap_implants.py``
       shows that logic bands over a tap are caught, against a hand sum of areas.
   * - C2
     - A stick that fits S can never use T's extra contact rows, because a slot that S lacks
       is an error.
     - degrades a result
     - Held for the plan, fixed for the mid band: a template may map several slots to one
       track, and S maps ``mid:0`` to ``mid:2`` onto its one contact row. The compactor holds
       shapes that share a track apart in x, and stops with the stick lines where they cross.
       S also folds T's extra n and p slots (n:2 and n:3 onto track 2, p:3 to p:5 onto
       track 6).
     - ``test_s_folds_the_mid_slots_onto_its_contact_row``,
       ``test_folded_wires_that_overlap_in_x_fail``, ``test_s_folds_every_extra_slot_of_t`` and
       ``test_stick_on_the_extra_slots_of_t_builds_on_both_templates``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - B1
     - With the gate-contact row of S on track 3 (y = 1.19 um), a 1.00 um P finger leaves the
       poly contact 0.21 um from the P diffusion, under the 0.235 um that Magic checks.
     - blocks DRC
     - The S P band starts at 1.51 um (finger at most 0.975 um), and npc runs to 1.375 um.
       The kit's own contact row sits 0.03 um lower, off the routing grid.
     - ``signoff run`` drc on S, and ``tech/read_kit_template.py --check`` for the numbers that
       must equal the kit.
   * - B2
     - At the tech file's high-resistance extract variant the tap's contacts give 140 and
       840 ohm, past both tie rows. The kit's tap, with the same two and one contacts, gives
       the same.
     - open
     - None yet. The rows are set at the typical values, as the specification states them.
       A two-site tap with four and two contacts would hold at every variant.
     - ``benches/tap_ties.py --variant hrhc`` shows it.
   * - B3
     - Magic's resistance extraction crashed on the layout of the contact_to_gate fault, so a
       build that ran it could not finish and the fault could not be judged.
     - blocks a fault
     - The build runs Magic's extraction with capacitance only. Sign-off's pex extracts RC.
     - The contact_to_gate fault in ``signoff run``.
   * - B4
     - The tap drew no hvtp. Where a flipped row put a logic cell over a tap beside a logic
       cell, the hvtp bands met only at a corner on the shared rail, which KLayout reports as
       hvtp.1 and hvtp.2 (four of each in the abutment array once xor2_4 and xnor2_4 joined).
     - blocks DRC
     - The tap takes the logic cells' hvtp band (1.25 to 2.72 um on S), as the kit's
       tapvpwrvgnd_1 does.
     - ``signoff run`` abutment on S, and ``test_tap_takes_its_own_implants``.
   * - B5
     - A vertical met1 ending on a gate pad left 0.03 um of met1 round its mcon, under m1.5.
       A pad long in y on n:0 came 0.125 um from the VGND rail, under m1.2.
     - blocks DRC
     - Every mcon carries a met1 pad long along its wire (0.29 um along, 0.23 um across).
     - ``test_mcon_pad_is_long_along_a_vertical_wire``,
       ``test_mcon_pad_is_long_along_a_horizontal_wire`` and ``signoff run`` drc.
   * - B6
     - S has one gate-contact row. In xor2_4 and xnor2_4 each input reaches two gates and the
       NAND output a third, so their spans on that row cross.
     - blocks the cells
     - A joins its gates on li1 on n:1 under the core, B joins its gates over met1 on p:2 that
       drops onto both pads, and the NAND output leaves the core on li1 on p:1 to the third
       gate. B's drops and the pull-down node's met1 take A's access points near them, so A
       has 3 points in both cells.
     - ``signoff run`` drc, lvs and logic, and the ``access`` bench.
   * - B7
     - Sign-off refuses a command bench that never reads the extracted netlist it hands over,
       while the pin-access count is taken over every cell's LEF.
     - blocks the pin_access row
     - The checker requires the netlist's cell to be among the LEF files read, with its
       signal ports equal to its LEF signal pins. The count stays over every LEF file.
     - ``test_netlist_that_disagrees_with_the_lef_fails`` and
       ``test_netlist_whose_ports_are_the_lef_pins_is_accepted``.
   * - B8
     - The pin-access count takes points one by one (two points a track apart cannot both
       hold an mcon under ct.2), accepts a lone via pad under m1.6, ignores a neighbouring
       cell's met1 at the side edges, and gives a met1-only pin no points.
     - degrades a result
     - None yet. ``doc/pin_access.rst`` states each limit. The block's router figures
       (``block_pin_access``) will judge access in a placed block.
     - Not covered until the block is routed (pending ``sarto:block``).
   * - B9
     - xnor2_4 was first built on the dual core, a NOR2 into an AOI21, whose pull-ups are
       series pairs in both gates, with the AOI driving all four output fingers. A probe with
       ngspice on the extracted netlists, not kept in the tree, showed it about a fifth slower
       than xor2_4.
     - degrades a result
     - xnor2_4 takes xor2_4's XNOR core and a one-finger inverter before the output inverter,
       at 0.92 um more width.
     - The committed tt Liberty of S: at 0.122 ns and 28.9 fF the slowest rise and fall delays
       are 350.7 and 376.9 ps for xnor2_4 and 344.4 and 378.1 ps for xor2_4 (Characterisation
       against the kit, section Beside S and T).
   * - D1
     - The sizer's input sweep steps by the least finger width, but on S each core device has
       one finger, which the band holds to 0.65 um N. The sweep of xor2_4 and xnor2_4 has four
       points, and the band bounds the widths while the sensitivity is still -62 % and -24 %.
     - degrades a result
     - None in the sizer: the report says that the band, not the delay, bounds the widths, and
       names the width that logical effort asks. More fingers need a new stick; T's bands are
       wider.
     - ``doc/sizing_s.rst`` from ``make sizing``; ``make sizing-check`` in CI.
   * - D2
     - A unit inverter at the least widths (0.42 um N and P) as the output stage's unit would
       give a drive-4 cell 1.68 um of pull-up, under half of the kit's drive-4 cells.
     - degrades a result
     - The calibration inverter keeps the least widths. The load and the output stage use the
       kit's inv_1 held to the template's bands (0.65 and 0.975 um on S).
     - ``test_unit_inverter_is_the_kits_inv_1_held_to_the_s_bands``.
   * - D3
     - The load inverters shared the cell's supply, so their crowbar current went into the
       cell's energy (inv_4: 237 fJ a cycle, against 142 fJ on a supply of their own).
     - degrades a result
     - The loads have their own supply.
     - ``test_inv_4_energy_per_cycle_is_near_its_load_charged_to_the_rail``, against C V^2 of
       the load.
   * - D4
     - A pin on a horizontal wire of one column crashed the compactor with a KeyError instead
       of stopping with the pin's stick line.
     - minor
     - The pin's left edge is taken from the node being placed.
     - ``test_pin_on_a_one_column_wire_fails_with_its_line``.
   * - D5
     - The deck writer turned ``~`` into ``1^``, which Python binds looser than ``&``, so
       ``~A & B`` read as ``~(A & B)`` and would have given a wrong output edge for such a cell.
     - minor
     - Python's own ``~`` is used, whose lowest bit is the inverse.
     - ``test_not_binds_tighter_than_and`` in ``tests/test_spice_measurements.py``.
   * - D6
     - The sizing report gave logical effort against simulation with its sense swapped: on T it
       read +62 % from the prediction where the simulation is 38 % under it.
     - minor
     - The report gives the simulation's difference from the prediction.
     - ``test_report_gives_the_simulation_against_the_prediction_with_its_sign``.

Review of template T
--------------------

Template T and the retargeting of the five central cells onto it changed the plan: T's edges sit
on the rules that bind them rather than on the plan's proposal, S folds T's extra slots, a gate
takes a contact on every mid row its net's wires name, and a vertical wire contacts a gate only
at the mid slots it names. Three reviewers who had no part in the change each hunted one kind of
failure (ordinary operation; limits, errors and mode changes; budgets and CI) on the built
cells, with the kit and tools on this machine, and stopped at five. Rows V1 to V4 were found
while building T, before the review, and V15 while writing the test of V11. Findings that two
reviewers made are one row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - V1
     - A vertical wire at a gate column was taken to contact the gate on every mid row it
       passed. On T the tie's HI wire from mid:0 to p:0 passes all three rows, and the build
       stopped.
     - blocks the cells on T
     - A vertical wire contacts a gate only at the mid slots it names.
     - ``test_vertical_wire_contacts_a_gate_only_at_its_mid_end``, and the tie in ``signoff
       run`` on T.
   * - V2
     - inv_4's A and the tie's LO had 2 access points on T, as on S, under the four we want on
       every T pin.
     - degrades a result
     - A gate may take contacts on several mid rows under one poly pad, and inv_4's A runs on
       mid:0 and mid:1, which S folds onto one track. The tie's LO column climbs to mid:2. The
       least count on T is 4.
     - ``doc/pin_access_s_t.rst``, held to its generator by ``tests/test_access_compare.py``,
       and the ``access`` bench on T.
   * - V3
     - The first T tie closed a loop of LO's li1 round a hole 0.05 um wide, under li.3. The
       compactor exempts one net's shapes from spacing, and only Magic saw it.
     - blocks DRC
     - The drawing fills any slot under spacing between two shapes of one net (li1, met1 and
       poly).
     - ``test_loop_of_one_net_round_a_narrow_hole_is_drc_clean`` on S and T, with Magic.
   * - V4
     - The plan's T column put nwell at 2.38 um, the N band top at 1.535 um and npc near 1.69
       to 2.74 um, none of them on a rule.
     - minor
     - Each edge sits on its binding rule (``doc/templates.rst``, Template T): N top 1.595 by
       licon.14 and npc.4, nwell 2.69 by difftap.8, npc 1.685 to 2.735 by licon.15.
     - ``tests/test_template_t.py``, a hand sum for every number, and ``signoff run`` drc and
       abutment on T with fingers at the widest and at the sized widths.
   * - V5
     - A vertical met1 wire at a strip took no mcon, so a stick whose riser is on met1 built
       DRC-clean with its drains cut off from the output.
     - blocks LVS
     - A met1 wire drops an mcon onto its strip's bar and where it crosses li1 of its net, and a
       run of met1 that meets nothing of its net stops the build with its line.
     - ``test_vertical_met1_at_a_strip_drops_an_mcon_on_each_bar``,
       ``test_met1_riser_keeps_the_drains_on_y_once_extracted`` and
       ``test_met1_wire_that_meets_nothing_of_its_net_fails_with_its_line``.
   * - V6
     - On T the band bounds xor2_4 and xnor2_4 before the sensitivity reaches -2 %, as on S,
       and xnor2_4's four stages sit at a stage effort of 2.06, under 2.4.
     - degrades a result
     - None yet. The report names the band as the bound. More fingers need a new stick.
     - ``doc/sizing_t.rst``; pending ``sarto:stages:xnor2_4_t``.
   * - V7
     - ``signoff/sarto_t.toml`` planted no pin_off_grid fault, though T's access grid comes
       from its own template file.
     - minor
     - The fault is planted on T too.
     - ``signoff run`` faults on T.
   * - V8
     - A t.toml with no own_site, a symmetry of Q, a mid row outside npc or a slot on a rail
       track loaded without complaint.
     - minor
     - The template refuses each, naming it; own_site is required exactly when the site is
       not the kit's.
     - ``test_t_file_with_a_wrong_site_or_slot_fails_naming_it`` and the two tests after it.
   * - V9
     - The rows above that cited the removed pending row ``sarto:template:t`` were stale.
     - minor
     - R2, R3, R9 and C2 name their runs and tests on T.
     - This table.
   * - V10
     - With inv_4's two-row trick on an input that a met1 wire drops onto, the gate took an
       mcon on each row, 0.17 um apart, under ct.2, on T only.
     - blocks DRC on T
     - A gate takes one mcon over all its rows, and a met1 crossing that would land a second
       mcon under ct.2 stops the build.
     - ``test_gate_on_two_rows_under_a_met1_drop_takes_one_mcon_on_t``, with Magic.
   * - V11
     - Two gate pads of one net joined over met1 across a rail strip faced each other 0.09 um
       apart, under li.3, on S and T.
     - blocks DRC
     - As V3.
     - ``test_facing_pads_of_one_net_are_drc_clean`` on S and T, with Magic.
   * - V12
     - The pin-access count takes a point one track from the pin's own mcon, which a router's
       via cannot use (ct.2), because the LEF carries no cuts.
     - degrades a result
     - None in the count. Since B's pin moved onto p:0 (row Z9), B of xor2_4 and xnor2_4 keeps
       2 points clear of its own mcons on S, and on T no counted point lies one track from one.
     - ``tests/test_access_probe.py`` (expected to fail, listed); pending
       ``sarto:access:own_mcons``.
   * - V13
     - The FO4 sentence of the sizing report gave the chain against the fit with its sense
       swapped, and reports could drift from their generator because the record held only the
       committed points.
     - minor
     - The record holds every point and a digest of the sizer's inputs, the reports are
       rendered from it, and the FO4 sign is fixed.
     - ``tests/test_sizer.py`` renders every sizing report from its record; ``make
       sizing-check`` fails on a record made from other inputs.
   * - V14
     - ``make check`` stopped at its first failed part, so a failure on S hid T's sign-off
       verdict, and every fault build made both templates.
     - degrades a result
     - ``make check`` keeps going and runs both configurations, and each fault builds its own
       template.
     - ``.ci/run``, which prints each part's time.
   * - V15
     - An end strip with no contact left the diffusion 0.2 um past the gate, under poly.7.
     - blocks DRC
     - The compactor holds poly.7 at both ends of every diffusion.
     - ``test_end_strip_without_contacts_keeps_poly_7`` and
       ``test_end_strip_without_contacts_is_drc_clean``.

Not taken up: time limits on Magic, ngspice and sign-off runs, which the budgets reviewer asked
for. Our runs are limited by count and not by seconds, and CI's own limit ends a run that hangs.

Review of the characteriser
---------------------------

The characteriser follows the plan, with three changes found while building it: side pins move
between states on the fastest ramp of the table, a walk leaves out the side states under which
its pin moves no output, and every simulation takes the sign-off configuration's ``gmin``. Two
reviewers who had no part in it each hunted one kind of failure (ordinary operation with limits
and errors; budgets and CI) with the kit and tools on this machine, and stopped at five. Rows W1
to W4 were found while building it, W5 to W9 by the unit tests written for it, W10 to W14 by the
first reviewer and W15 to W19 by the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - W1
     - A ``meas`` that fails inside ``.control`` leaves the vector of an earlier run, so a retried
       or later point could print a stale value as its own.
     - degrades a result
     - Every measurement is named for its point, so a failed one prints no number and the log
       reader stops with the deck named. The settling checks are set to a failing level before
       each ``find``.
     - ``test_every_output_change_must_settle_to_one_percent_of_the_supply``, the pin-deck log
       tests in ``tests/test_characterisation_deck.py``.
   * - W2
     - At ngspice's default gmin of 1e-12 S every node draws about 1.8 pA at 1.8 V, which put
       xor2_4's tt leakage at 37 pW where its devices draw 9.5 pW.
     - degrades a result
     - The sign-off configurations set ``gmin = 1e-15`` in ``[spice]``, and the characteriser
       reads and takes the same options. Timing moved by less than 0.001 ps.
     - ``test_leakage_of_one_state_matches_a_held_transient``, and the arcs check of ``signoff
       run`` on S and T.
   * - W3
     - A side pin moving between states took the measured pin's ramp, up to 2.5 ns, only to set
       up the next state.
     - minor
     - Side pins ramp on the fastest slew of the table, in windows of their own.
     - ``test_sources_follow_the_walk_of_pin_a``.
   * - W4
     - A walk took every side state, also those under which the pin moves no output (B low for A
       of an AND), which cost windows and measured nothing.
     - minor
     - The walk leaves such states out.
     - ``test_walk_with_outputs_leaves_out_side_states_that_move_nothing``.
   * - W5
     - ``slowest`` refused NaN but took an infinite value, which then won as the slowest.
     - degrades a result
     - Only finite numbers are taken.
     - ``test_slowest_of_an_infinite_value_fails_with_the_table_named``.
   * - W6
     - A corner without a name or with a ``vdd`` that is not a number, a missing measurement and
       a missing leakage state failed with a bare ``KeyError`` or ``ValueError`` that named no
       file, deck or cell.
     - minor
     - Each fails with the file, corner, deck or cell named.
     - ``test_corner_without_a_name_fails_with_the_file_named`` and the three tests beside it.
   * - W7
     - ``area`` searched past a macro's ``END``, so a macro without ``SIZE`` took the next
       macro's area.
     - degrades a result
     - The size is read between the macro's ``MACRO`` and ``END`` lines.
     - ``test_macro_without_a_size_fails_even_when_a_later_macro_has_one``.
   * - W8
     - Liberty text that stops after an attribute name or inside an argument list raised
       ``IndexError`` in the reader.
     - minor
     - The reader fails with ``the text stops inside a group``.
     - ``test_text_that_stops_inside_a_group_fails``.
   * - W9
     - The energy of an event takes off the leakage of the state before it over the whole window,
       while the state after holds for most of the window.
     - minor
     - None. The difference is about 1e-19 J against edges of 1e-14 J.
     - ``test_energy_is_the_supply_charge_less_leakage_and_the_load_half`` holds the present rule.
   * - W10
     - eq2 and gt1 carry no drive in their names, and the load index is set by drive, so they
       would have stopped ``make lib``.
     - blocks CI
     - A cell may give ``drive`` in ``cells/cells.toml``; the name's number serves otherwise, and
       a cell with neither fails.
     - ``test_drive_of_the_cells_file_serves_a_name_without_one``,
       ``test_bad_cells_file_fails`` (a drive of 0).
   * - W11
     - An output that never settles (an inv_4 with 60 kohm from Y to ground, high at 1.759 V) ran
       eight windows at each of 49 points, 392 transients in 216 CPU s and 3.6 GB, and the error
       came only after every other deck had run.
     - blocks CI
     - The deck quits at the first point that gives up, naming it, and the first failed deck
       ends the run.
     - ``test_a_point_that_never_settles_stops_the_deck_with_its_name``,
       ``test_a_deck_stopped_by_a_point_that_never_settles_fails_with_the_point``.
   * - W12
     - Every transient kept its plot, so a deck the size of a 4-input XOR pin peaked at 2.0 to
       2.5 GB, and eight at once would fill the machine.
     - blocks CI
     - Each point throws its plots away after printing (``destroy all``). The settling vectors are
       made before the first transient, in the plot that stays. The reviewer's deck then peaked at
       173 MB with the same printed values.
     - ``test_every_point_throws_its_plots_away_after_printing``,
       ``test_settling_vectors_are_made_before_the_first_transient``.
   * - W13
     - In a cell with two outputs, an event that moves both gave its whole energy to each
       output's arc and took off only one load's half C V\ :sup:`2`.
     - degrades a result
     - Outputs that switch together share the event's energy, each less its own load's half.
       Each output's delay is still measured with the other output on the same swept load.
     - ``test_outputs_that_switch_together_share_the_energy_each_less_its_own_load_half``.
   * - W14
     - ``--corner`` with a name that the configuration lacks wrote no Liberty and exited 0.
     - minor
     - It fails, naming the corner and the corners there are.
     - ``test_a_corner_that_the_configuration_lacks_fails_with_its_name``.
   * - W15
     - The characterisation of the kit's three cells for hd_ref cost 26 to 29 CPU minutes, where
       the plan's budget gives it 10. The kit's RC netlists cost four to six times ours per
       simulated nanosecond (xor2_4: 40 devices and 370 resistors, against our 18 and 145).
     - degrades a result
     - None yet beyond W17. CI stays within its limits (13 minutes on 8 cores). A committed hd_ref
       Liberty, characterised again only when its inputs change, was proposed and not taken, so
       that every CI run still characterises the kit cells.
     - ``.ci/run``, which prints the time of ``characterise-hd_ref``.
   * - W16
     - The hd_ref sign-off failed one arcs item between table points: xor3_4's C to X fall slew at
       ss, at 1.075 ns and 2.59 fF, read 145.9 ps from the table where ngspice gives 135.4 ps. The
       table is flat to 0.65 ns and bends before 1.5 ns.
     - blocks CI
     - hd_ref takes one more slew point, at 1.0 ns. Our own libraries keep seven points, and
       sign-off checks their tables at grid points only, so the bend is not checked there.
     - The hd_ref configuration of ``signoff run``.
   * - W17
     - The side windows took the measured pin's settling time, which falls to 20 to 50 ps at the
       slowest slews while a side pin still moves on the fastest ramp, so those points ran two to
       five times (558 transients for 490 points on T).
     - degrades a result
     - Side windows settle on the time of the load row's first point, which has their ramp, and
       both settling times double together on a retry.
     - ``test_a_load_row_starts_from_the_step_and_settling_of_the_row_before``.
   * - W18
     - At a fixed 5 ps step a fast, lightly loaded edge spans three to five steps, and 9 of 2,744
       delays and slews lay outside 0.5 ps or 1 % of a 1 ps run (inv_4's fall slew of 13.9 ps by
       0.76 ps).
     - degrades a result
     - The step is a tenth of the fastest output slew of the point before, between 1 and 5 ps.
     - ``test_fast_lightly_loaded_point_of_inv_4_matches_the_deck_at_a_1_ps_step``,
       ``test_time_step_is_a_tenth_of_the_fastest_output_slew_between_1_and_5_ps``.
   * - W19
     - S, T and hd_ref are characterised one after another, each ending in a half-empty wave, so
       CI used about four of its eight cores through 8 minutes of characterisation.
     - minor
     - None. It costs wall time only, and CI ends in 13 minutes.
     - ``.ci/run``.

What a failed build leaves
--------------------------

A build that failed, or that only looked good, used to leave views that later steps took for
good ones. Rows X1 to X9 are the cases that a run as a new user found on the landed tree, each
with the test that reproduces it. X10 to X12 were found while repairing them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - X1
     - A garbled stick line stopped ``make lib-s`` after the .mag files of the cells before it,
       and every other view and ``build.md`` of the previous build stayed, so sign-off judged the
       previous stick. A build of some cells rewrote ``build.md`` while the other views stayed.
     - blocks a requirement
     - The build writes into ``build/<template>.partial/`` and puts every view in place only when
       every cell is built. A failure clears the template's views, its Liberty and its report, and
       keeps the run in ``build/<template>.failed/``.
     - ``test_a_garbled_stick_line_stops_make_lib_and_leaves_no_view_of_the_template``,
       ``test_a_build_of_some_cells_leaves_only_their_views_and_make_views_refuses_it``.
   * - X2
     - Magic's DRC count was only a warning, and ``make views`` copied a template with DRC errors
       over ``lib/``.
     - blocks a requirement
     - The build ends non-zero naming each such cell and its first error, with every view of the
       run in place. ``make views`` (``sarto.views.copy``) copies nothing unless the build record
       shows every cell of the cell table with no DRC error and every corner's Liberty is there.
     - ``test_magic_drc_errors_stop_make_naming_the_cell_and_its_first_error``,
       ``test_make_views_copies_a_complete_clean_build_with_its_record_and_nothing_else``.
   * - X3
     - A pin line on a net that is not a port was dropped from the LEF and .mag without a word.
     - degrades a result
     - The pins are held against the cell's signal ports before compaction. A pin on a net that
       is not a port, on a supply or given twice stops with the stick line, and a port without a
       pin line names the stick file and the port.
     - ``tests/test_stick_pins.py``.
   * - X4
     - The template loader never held its numbers against each other: an N band over the P band
       and a row of 27.2 um built cells.
     - degrades a result
     - The loader refuses bands out of order, wells and implants that do not cover their band or
       reach the band of the other type, wells and implants that stop short of their rail or
       pass it by more than 0.19 um, and tap bands out of place (the note Row templates, Checks
       on load).
     - ``tests/test_template_bands.py``: a case just past each of 38 rules and one at it.
   * - X5
     - The cell lists lived in the Makefile, so a cell added to ``cells/cells.toml`` built
       nothing and said nothing.
     - degrades a result
     - ``cells/cells.toml`` drives the build, the characterisation and ``make views``, and
       ``cells/kit_cells.toml`` drives hd_ref. Both sign-off configurations list the same cells in
       the same order.
     - ``test_each_signoff_configuration_lists_every_cell_of_the_cell_table``,
       ``test_a_cell_added_to_the_cell_table_is_built_and_a_missing_source_named``.
   * - X6
     - With ``t.toml`` missing, ``make check`` ran no test and neither sign-off, though S had
       built.
     - blocks CI
     - ``tools/check.sh`` runs every part in order, skips only a sign-off whose build failed (and
       says so), ends non-zero when any part failed or was not run, and prints a summary of the
       parts and each SIGNOFF line last. A sign-off run that prints no SIGNOFF line fails.
     - ``tests/test_check_script.py`` with stand-ins for make, Python and signoff, and
       ``test_a_missing_template_stops_make_lib_naming_the_file``.
   * - X7
     - With ``t.toml`` missing, ``make sizing-check`` said that the template had changed and asked
       for ``make sizing``, which would rewrite the committed sizes.
     - degrades a result
     - A missing input is named as missing, apart from changed ones, and without asking for a
       sweep. A sweep with a missing input does not start.
     - ``tests/test_sizer.py``, the cases of missing and changed inputs.
   * - X8
     - ``doc/sizing_s_t.rst``, ``doc/pin_access_s_t.rst`` and ``build.md`` named no run, and the
       README's ``make sizing`` row named a run that started after the S record.
     - minor
     - ``build.md`` and the build record give the date, the commit and whether the tree had
       changes. ``make views`` commits the record as ``lib/sarto_<template>/build.toml``, and the
       access comparison names the S and T records it was made from. The sizing comparison names
       each sizing record with the date of its sweep, and the README names the records.
     - ``test_build_report_and_record_name_the_run_that_made_them``,
       ``test_report_names_the_build_of_each_library_with_its_date_and_commit``,
       ``tests/test_provenance.py``, and the sizing comparison's test of record dates.
   * - X9
     - A user of ``lib/sarto_t/`` was not told which tech LEF and site LEF to read with the cells,
       or in which order.
     - minor
     - ``lib/README.md`` gives the folders and the OpenROAD read order of S and of T.
     - ``tests/test_lib_readme.py`` runs the README's Tcl in OpenROAD on S and on T and catches the
       wrong orders.
   * - X10
     - Once the build stops on DRC errors, the contact_to_gate fault's build fails, and sign-off
       counts a failed fault build as no catch.
     - blocks CI
     - The fault is given as a command (``make layout``) that must print Magic's licon.11 error,
       as sign-off's help asks for a fault that the build itself refuses. Sign-off's DRC is no
       longer planted with this fault, but it still judges every built cell.
     - The contact_to_gate fault of ``signoff run`` on S and on T.
   * - X11
     - Every cell LEF that Magic writes carries ``NOWIREEXTENSIONATPIN``, obsolete in LEF 5.6 and
       later, so OpenROAD prints one ODB-0220 warning per cell.
     - minor
     - None. The kit's own cell LEF has the same line, and OpenROAD ignores it. ``lib/README.md``
       says so.
     - ``tests/test_lib_readme.py`` lets exactly that warning through.
   * - X12
     - The committed pwell of S starts 0.105 um above the VGND rail, because it is drawn only to
       carry the VNB label, so a rule that every p-type band must reach its rail would refuse it.
     - minor
     - Only nsdm must reach the bottom rail. pwell must cover the N band and stay clear of the P
       band.
     - ``tests/test_template_bands.py``.

Block of the central cells
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Y1
     - ``abc -liberty`` on our Liberty stops in ABC's mapper (Yosys reports status B), because
       the library has no buffer and no AND2, NAND2, OR2 or NOR2, as ABC's library reader warns.
       The plan's proof block counts on this step.
     - blocks a requirement
     - ABC reduces the logic to Yosys's own XOR, XNOR and NOT gates, and ``block/cells_map.v``
       maps them onto the template's cells. The run stops when any other cell remains. The proof
       block will meet the same limit for any logic left after its instances.
     - ``test_the_block_maps_onto_the_four_row_cells_of_t_and_nothing_else``,
       ``test_logic_that_needs_a_cell_the_library_lacks_stops_the_synthesis``.
   * - Y2
     - A flat ABC run folded each inverted output into a copy of the last XOR of its tree, so
       inv_4 went unused and the block could not use every row cell.
     - blocks a requirement
     - The parity trees are a module that ABC maps on its own, and the design is flattened
       after mapping, so each inverted output keeps its inverter.
     - ``test_each_inverted_output_is_driven_by_an_inverter_from_its_syndrome_bit``, and the
       routed check's use of inv_4.
   * - Y3
     - Gaps between placed cells split the nwell and hvtp into islands. The T block at 70 % had
       51 nwell.2a, 10 nwell.4, 4 nwell.1 and 26 LU.3 errors in Magic, 53 nwell.2a, 8 nwell.1 and
       16 hvtp errors in KLayout, and LVS found pfet bodies on seven well nets apart from VPWR.
     - blocks a requirement
     - Every gap is filled with the tap cell, one site wide, until the fill cell is built
       (pending ``sarto:cell:fill``).
     - The routed check of ``signoff run`` on S and T.
   * - Y4
     - ``place_pins -random_seed`` is obsolete in this OpenROAD, which then skips pin placement,
       and global placement stops on an unplaced port (GPL-0326).
     - minor
     - Pins are placed without a seed, which is deterministic, after a first global placement
       without them.
     - ``make block`` on S and T.
   * - Y5
     - One ``make_tracks`` call for each direction of a layer left pins stacked on each other
       (PPL-0106) and pin placement failed (PPL-0107).
     - minor
     - One call for each layer with both directions. The flow stops on a line of the tracks file
       that it cannot read, or on a layer given in one direction only.
     - ``make block`` on S and T.
   * - Y6
     - The floorplan snaps the core's corner up to the next row and site, so a 2 um margin left
       76 % utilisation where 70 % was set.
     - minor
     - The margin is two rows and ten sites. The blocks come out at 71.9 % (T) and 71.0 % (S).
     - ``doc/block.rst``, Results.
   * - Y7
     - KLayout's DEF reader takes relative LEF and map files from the DEF's folder, and drew each
       cell as a dummy macro. Without the technology LEF it drops every via with a warning and
       still writes the GDS.
     - degrades a result
     - Paths are made absolute, the technology LEF is a required argument of its own, every input
       must exist, and the stream stops when a placed cell or via is empty.
     - ``tests/test_block_stream.py``.
   * - Y8
     - The detailed router stops at its first pins without an access point (DRT-0073) and names
       one pin for each unique instance pattern: two of the eight inv_4 A pins in the case.
     - minor
     - None in the reader. It counts the named pins, a lower bound, and gives no violation count,
       so the block_drv row has no value and fails with the pin row.
     - ``test_a_router_stopped_at_pins_without_access_counts_them_and_leaves_the_violations_unknown``,
       ``test_a_stopped_router_prints_its_pin_count_and_no_violation_figure``, and a sign-off run
       on that log, in which both block rows failed.
   * - Y9
     - Sign-off refuses the figures of a command bench that never reads ``$SIGNOFF_NETLIST``.
     - blocks CI
     - The block bench takes the extracted netlist of the cell that sign-off names and fails unless
       the placed block holds that cell.
     - ``test_the_bench_fails_for_a_cell_the_block_does_not_place``.
   * - Y10
     - A block run that failed would leave the database and GDS of the run before it for the
       routed check.
     - degrades a result
     - ``make block-<template>`` empties its run folder first.
     - ``test_a_block_run_empties_its_folder_before_anything_else``.

Router cost beside the kit
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Z1
     - Magic's LEF put the li1 rails and li1 straps inside VPWR and VGND, where the kit keeps them
       in OBS. On the same routes, the S block's detailed router took 28 s of CPU against 7 s with
       the kit's form, one run at a time on an idle machine.
     - degrades a result
     - ``sarto.views.lef`` rewrites Magic's LEF with only met1 (and the tap's well) in the supply
       pins and their li1 in OBS.
     - ``tests/test_lef_writer.py``, ``test_no_committed_supply_pin_holds_li1``, and the study in
       ``doc/block.rst``.
   * - Z2
     - B of xor2_4 and xnor2_4 ran over met1 on p:2 with two legs down to the gate pads. Each leg
       ended 0.125 um from a wire on the track below, under m1.2, which spoilt that track across
       the cell and held most of the first violations of the S block (47 on S, 19 on T).
     - degrades a result
     - B rises on li1 to p:0 at both gates and a horizontal met1 on p:0 joins the risers; the OAI
       output moves to p:1. The first violations fell to 7 on S and 3 on T, against the kit's 8.
     - ``test_a_line_end_0135_from_the_next_wire_spoils_that_track``,
       ``test_no_committed_cell_spoils_a_met1_track``, and the study.
   * - Z3
     - Met1 wires were drawn as wide as a via pad (0.23 um), which leaves 0.11 um to a router's via
       pad on the next track, under m1.2.
     - degrades a result
     - Met1 wires take the least width (0.14 um, m1.1), with pads only at their mcons, as the kit
       draws them. A of xor2_4 and xnor2_4 on S gained an access point (3 to 4).
     - ``test_a_pad_on_a_track_leaves_both_neighbouring_tracks_open``, and
       ``doc/pin_access_s_t.rst``.
   * - Z4
     - The LEF cuts a via pad and its wire into separate rectangles, so a track count by rectangle
       called a track spoilt by a sliver of the pad that lies on it.
     - minor
     - The count joins touching rectangles into one shape before it asks whether a shape lies on
       a track.
     - ``test_a_pad_that_the_lef_cuts_into_pieces_is_one_shape_on_its_track``.
   * - Z5
     - Yosys cannot read the kit's Verilog models, which use pullups, pulldowns and UDPs, so the
       kit block could not be proved with the models of our flow.
     - blocks a requirement
     - The proof reads a model file ending in ``.lib`` with ``read_liberty``, which builds each
       kit cell from its Liberty function.
     - The four kit cases of ``tests/test_block_synthesis.py``, among them one xor2_4 turned into
       an xnor2_4.
   * - Z6
     - Detailed placement fails (DPL-0036) at 75 % and above on the kit's cells and at 80 and
       85 % on S and on T. ``tapcell`` at 14 um cuts every row into segments of 60 sites
       (27.6 um), shorter at the row ends, and the failed instances are all xor2_4 and xnor2_4,
       the widest cells.
     - degrades a result
     - None in the cells. Taps at 15 um and one site of padding were tried, and neither placed a
       failed utilisation. The T block at 85 % stays open (pending
       ``sarto:block:t_utilisation_85``).
     - ``block/study.sh`` runs in ``doc/block.rst``, Router cost beside the kit.
   * - Z7
     - The router's CPU time moves with the machine's load: the S routes of d1d079d took 28 s on
       an idle machine and 32 to 35 s beside other runs, against 9 to 12 s in the runs of commit
       701570a in an earlier session.
     - minor
     - The study compares figures of runs made one at a time on an idle machine, and says which.
     - The study in ``doc/block.rst``.
   * - Z8
     - The Makefile and the block note said that taps stand at most 14 um apart in a row, where
       ``tapcell -distance 14`` sets them 27.6 um apart and offsets the next row by half.
     - minor
     - The comment and the note now say so.
     - Reading the placed taps of a run.
   * - Z9
     - With B's met1 on p:0, B's pin was the riser at its NAND gate, whose mcon on p:0 lies one
       track above the gate pad. A Magic probe of the counted points left one on S that a
       router's via could use (ct.2), under the pin_access row's 2, and the pin column took a
       site of its own for the access grid.
     - degrades a result
     - B's pin is an li1 wire on p:0 from the NAND's A gate to its B gate, with its points on p:0
       on B's own mcon and 0.46 um from it. xor2_4 narrows from 6.44 to 5.98 um and xnor2_4
       from 7.36 to 6.90 um.
     - ``test_counted_points_hold_ct_2_to_the_pins_own_mcons``, which now passes on T and is
       listed on S (pending ``sarto:access:own_mcons``). The probe's lone pad is under m1.6
       (0.083 um2), which the count accepts because the router's wire adds the area, so the test
       no longer refuses a point for that error alone; every other error still refuses it.
   * - LM1
     - scipy's ``least_squares(method="lm")`` computes one more Jacobian after MINPACK returns,
       a simulation for every fitted width of every fit: 20 more simulations for xnor2_4 alone
       on each template.
     - minor
     - The fit calls ``leastsq``, which drives the same MINPACK routine (lmder) without it.
     - The cost table of ``doc/levenberg_s_t.rst``.
   * - LM2
     - A start on a bound sits where the sine transform's slope is zero, so that width's column
       of the Jacobian is zero and the fit would stop with R8's error at the slowest and the
       fastest target, whose widths lie on bounds.
     - degrades a result
     - A width on a bound starts one 5 nm grid step inside.
     - ``test_a_start_on_a_bound_moves_one_grid_step_inside``.
   * - LM3
     - MINPACK refuses fewer residuals than parameters, and the fit has two (delay and
       objective), so xor2_4 (three widths) and xnor2_4 (five) could not be fitted.
     - blocks a requirement
     - Zeros pad the residuals to the count of widths; they change neither the sum of squares
       nor its gradient.
     - ``test_a_fit_of_more_widths_than_residuals_runs_on_padded_residuals``; the xnor2_4 fits
       of the study.
   * - LM4
     - In a first trial run the LM-PDP fit of xor2_4 on T at the committed delay ended on its
       start's widths, and its fresh delay of 254.1186 ps beat the record's 254.119 ps by
       rounding alone, so the fit was committed.
     - degrades a result
     - A fit is committed only where it moved the widths and its PDP is lower at the records'
       precision.
     - ``test_a_fit_that_did_not_move_the_widths_or_did_not_converge_is_not_committed`` and
       ``test_a_gain_under_the_records_precision_is_no_gain``.
   * - LM5
     - With ftol and xtol at 0.001 and at most 3 evaluations, none of xor2_4's six fits on T
       converged in a first trial run: after its first Jacobian each spent its count on steps
       that MINPACK rejected. The tolerances ask for relative changes of 0.1 %, where one
       step of the 5 nm grid moves a 1 um width by 0.5 %.
     - degrades a result
     - ftol and xtol of 0.01, and at most 8 evaluations a fit, which the 120 CPU-minute budget
       of the study holds (cost table of ``doc/levenberg_s_t.rst``).
     - The fits of ``doc/levenberg_s_t.rst``, each converged or listed with its reason.
   * - D1
     - No document said that ss_100C_1v60 does not bound delay in the cold, nor that the sizing
       report's delays are on a C-only extraction.
     - minor
     - Both are stated where the corners and those delays are given.
     - ``test_side_by_side_report_names_the_sizers_extraction_and_each_templates_comparison_with_sign_off``.
