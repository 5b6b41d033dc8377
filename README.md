# Sarto

Sarto compacts stick diagrams into SKY130 standard cells. One stick file gives a cell on each row
template: S (2.72 um rows that abut sky130_fd_sc_hd) and T (5.10 um, 15 tracks). The cells are
high-drive XOR, parity and comparator cells that must stay easy to reach in dense blocks.

Each cell is built from source on every run: the netlist from an Hdl21 module, the layout from
its stick file by our constraint-graph compactor, then Magic for DRC, GDS, extraction and LEF.
Our characteriser then runs ngspice on the netlist that `signoff extract` writes for each cell
and writes Liberty at tt_025C_1v80 and ss_100C_1v60, and the Verilog models take their `specify`
delays from the tt Liberty (the note Characterisation, in `doc/`). The finger widths of inv_4, xor2_4 and
xnor2_4 come from the sizer, a logical-effort sweep on extracted layout on each template and a
Levenberg-Marquardt study beside it, whose fit is committed where it lowers the PDP
(`doc/sizing.rst`). The S and T libraries each hold inv_4, xor2_4, xnor2_4, tie and tap so far.
`cells/cells.toml` is the one list of cells: every cell in it is built, characterised and copied
on both templates, and a test holds the sign-off configurations' cell lists equal to it.

Each library is also placed and routed in a block of its own cells: the syndrome generator of a
(72,64) SEC-DED code, mapped by Yosys, proved equal to its model, and placed and routed by our own
OpenROAD flow (`doc/block.rst`). Sign-off judges that block's GDS in its routed check.

## Commands

| command | what it does |
| --- | --- |
| `make` | sets up the venvs on a fresh machine, then builds and characterises the libraries into `build/` and places and routes the block on each |
| `make layout` | builds the layout, CDL, LEF and Verilog without timing |
| `make block-s`, `make block-t` | maps the syndrome block onto the built cells of the template, proves it equal to its model, places and routes it and streams its GDS into `build/block/<template>/`, then prints the router's figures (both blocks took 22 s of CPU time at commit 701570a) |
| `make block-hd` | the same block through the same recipe on the kit's xor2_4, xnor2_4, inv_4 and conb_1, proved on the functions of the kit's Liberty, into `build/block/hd/`; a reference run that sign-off does not judge |
| `block/study.sh [-j N] ROOT ITEM...` | runs `make block-<library>` for each library (`s`, `t`, `hd`) and utilisation given, each in `ROOT/<library>-<utilisation>/`, at most two at once unless `-j` gives another count, with every `NAME=VALUE` item as a make setting (for example `BLOCK_PADDING=1`), then prints a line for each run: the router's figures, or the failed step and the first error in its log |
| `make check` | the same set-up, then in this order: the build and characterisation of S and of T, the block on S and on T, the block on the kit's cells, the tests, `make sizing-check`, `signoff run` on S and on T, hd_ref's characterisation and its `signoff run`; a summary of every part comes last |
| `make views` | copies the built LEF, CDL, Liberty, Verilog, T's site LEF and the build record over the committed ones in `lib/`, and writes `doc/pin_access_s_t.rst`, the open met1 tracks of each cell in `doc/met1_tracks.rst` and the datasheets in `doc/datasheets/` |
| `make lib-hd_ref` | characterises the kit's xor2_4, xnor2_4 and xor3_4 on their extracted layout with our characteriser; `make signoff` runs it before the hd_ref configuration |
| `make hd_ref-report` | writes `doc/characterisation_report.rst` from the last sign-off run of hd_ref |
| `make sizing` | the sizer's calibration and sweep on S and on T: rewrites `sizes/`, each sweep record, `doc/sizing_<template>.rst` and the side-by-side `doc/sizing_s_t.rst`, then `make levenberg` (the sweeps that made the committed records, `sizes/s/sizing.toml` of 2026-12-20 23:40 UTC and `sizes/t/sizing.toml` of 23:42 UTC, took S 61 s of wall time and 4.3 CPU minutes, T 96 s and 9.3 CPU minutes, with `JOBS=8`) |
| `make levenberg` | the Levenberg-Marquardt study on the committed sweep records: rewrites `sizes/<template>/levenberg.toml`, the sizes files and `doc/levenberg_s_t.rst`, then the views (the study that made the committed records, `sizes/s/levenberg.toml` and `sizes/t/levenberg.toml` of 2026-12-20 23:53 UTC, took 12 minutes of wall time and 87.7 CPU minutes, S and T at once with four workers each) |
| `make sizing-report` | renders the four sizing reports again from the committed records, without a sweep |
| `make sizing-check` | simulates each committed sweep point and each converged fit at a committed delay again, and holds the sizes files to the committed widths; part of `make check` |

CI runs `.ci/run`, which calls `make check`, prints `signoff/pending` and the time of each stage.

## When a build fails

A build leaves either every view of its cells, made by that run, or no view at all.

| what happens | what the user sees |
| --- | --- |
| a stick, template, size or cell-table error, or a crash | the build stops with the file and line, `build/<template>/` is left with no views, no Liberty and no report, and the failed run is kept in `build/<template>.failed/`, which no later step reads |
| Magic finds a DRC error in any cell | every view of the run is in place and `build/<template>/report/build.md` gives the counts, but `make` ends non-zero, naming each such cell and its first error |
| a build of some cells only (`python -m sarto.build --template s tap inv_4`) | the template's folder holds those cells alone |
| `make views` after any of these | nothing is copied: it names the missing record, the cells the build lacks, each cell with DRC errors, or each missing Liberty file |
| a part of `make check` fails | the rest still run, except a sign-off whose build failed; the last lines list each part as ok, failed or not run, and each configuration's SIGNOFF line, and `make` ends non-zero |

Each build writes `build/<template>/report/build.toml`, the record of the run (date, commit and
whether the tree had uncommitted changes, cells and DRC counts), and `make views` commits it as
`lib/sarto_<template>/build.toml`. `doc/pin_access_s_t.rst` names the builds that it was made
from, `doc/sizing_s_t.rst` names the sizing records, and `doc/levenberg_s_t.rst` names the study's
records and the sweeps that they started from. A template whose bands overlap, leave
the row or sit out of order, a pin line on a net that is not a port, and a port without a pin
line stop the build with the file and key or line.

## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it on PATH. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, each row with its reason.

| configuration | judges |
| --- | --- |
| `signoff/sarto_s.toml` | the S library, with the pin-access count of `python -m sarto.access.checker` as its `access` bench, the S block in `[routed]` and the router's figures of that block as its `block` bench |
| `signoff/sarto_t.toml` | the T library on its own site `sarto_t`, with the same benches on T's LEF and block |
| `signoff/hd_ref.toml` | our characteriser on the kit's xor2_4, xnor2_4 and xor3_4, against the kit's own Liberty |

## Tools and packages

Magic, Netgen, ngspice, KLayout, Yosys, OpenROAD and the sky130A kit in `$PDK_ROOT` come with the
machine; the block's GDS is streamed by the Python in `$PYTHON_EXE`, which has the klayout
module. `tools/setup.sh` makes `.venv` (networkx, numpy, scipy, pytest) and `.venv-hdl21`
(sky130-hdl21 7.0.0, which needs Python 3.12 or older, so it takes `/usr/bin/python3.11` where
the machine has it). When the Hdl21 venv cannot be made, the netlists are written by our stand-in
with the same CDL writer, and `build/<template>/report/build.md` says which mode was used. No
package named in the specification was replaced.

## Layout of the repository

| path | holds |
| --- | --- |
| `sarto/` | the package, in one folder for each step of the flow (below) |
| `cells/` | one Hdl21 module and one stick file per cell, `cells.toml` (ports, functions and any drive that the name lacks), `kit_cells.toml` (the same for the kit cells of hd_ref), `paths.toml` (critical paths for the sizer) and `aids/` (the sizer's inverter stick) |
| `tech/` | the rule table, the templates and the script that reads the S numbers off the kit's GDS |
| `sizes/` | finger widths per template and cell, generated by `make sizing` except tie and tap, the sweep's record `sizing.toml` and the Levenberg-Marquardt study's record `levenberg.toml` |
| `lib/sarto_s/`, `lib/sarto_t/` | committed views: CDL, LEF, Liberty (`lib/`, one file per corner) and Verilog, T's site LEF in `lib/sarto_t/tlef/`, and the record of the build that made them; `lib/README.md` gives the order in which OpenROAD reads them |
| `block/` | the syndrome block: its RTL, model and check matrix in `syndrome/`, the Yosys scripts of synthesis and proof, the OpenROAD Tcl of placement and routing, and the GDS stream |
| `benches/` | sign-off benches |
| `tools/` | `setup.sh` (venvs and packages) and `check.sh` (the parts of `make check` and their summary) |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `tests/` | pytest tests, `cases/` (our inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |
| `doc/` | the stick format, templates, pin access, the XOR cells, the sizing method, its reports and the Levenberg-Marquardt study, characterisation and its report against the kit, the datasheets, the block of the central cells, and the design review |

The package has one folder for each step of the flow. These modules have a command line of their
own (`python -m MODULE --help`): `sarto.build`, `sarto.netlists.netlist`,
`sarto.views.verilog`, `sarto.sizing.sizer`, `sarto.sizing.levenberg_record`,
`sarto.sizing.levenberg_report`, `sarto.characterisation.characterise`,
`sarto.characterisation.reference_report`, `sarto.views.copy`, `sarto.views.datasheet`,
`sarto.access.checker`, `sarto.access.compare`, `sarto.access.tracks`, `sarto.block.router_log` and `sarto.block.bench`.

| folder | holds |
| --- | --- |
| `sarto/layout/` | rule table, templates, stick parser, shape derivation, compactor, drawing, .mag writer, Magic driver, and the check that a built cell keeps its stick's column order |
| `sarto/netlists/` | the CDL writer, the Hdl21 binding and its stand-in, and the gate netlists that the cell modules share |
| `sarto/sizing/` | the sizer (logical effort, stage count, ngspice decks, report), the Levenberg-Marquardt fit, its study, record and report, and the reader of the sizes files |
| `sarto/characterisation/` | the characteriser (arcs, decks, tables), the Liberty writer and reader, and the report against the kit |
| `sarto/views/` | the cell LEF (Magic's, with the supply pins' li1 in OBS), Verilog models and their specify blocks, T's site LEF, the datasheets, and the copy of a clean build into `lib/` |
| `sarto/access/` | the pin-access checker, the comparison of S, T and the kit, and the count of the met1 tracks that each cell leaves open |
| `sarto/block/` | the reader of the detailed router's log, the reader of a placed DEF's cells, and the block bench of sign-off (`sarto.block.bench`) |
| `sarto/` | the build of one template (`sarto.build`), the cell table, the ngspice runner, and the units, provenance and reStructuredText helpers that every step shares |
