# Sarto

Sarto compacts stick diagrams into SKY130 standard cells. One stick file gives a cell on each row
template: S (2.72 um rows that abut sky130_fd_sc_hd) and T (5.10 um, 15 tracks). The cells are
high-drive XOR, parity and comparator cells that must stay easy to reach in dense blocks.

Each cell is built from source on every run: the netlist from an Hdl21 module, the layout from
its stick file by our constraint-graph compactor, then Magic for DRC, GDS, extraction and LEF.
The S library holds inv_4, xor2_4, xnor2_4, tie and tap so far.

## Commands

| command | what it does |
| --- | --- |
| `make` | sets up the venvs on a fresh machine, then builds the libraries into `build/` |
| `make check` | the same set-up, then the tests, the build and `signoff run` on each configuration |
| `make views` | copies the built LEF, CDL and Verilog over the committed ones in `lib/` |

CI runs `.ci/run`, which calls `make check`, prints `signoff/pending` and the time of each stage.

## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it on PATH. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, each row with its reason.

| configuration | judges |
| --- | --- |
| `signoff/sarto_s.toml` | the S library, with the pin-access count of `python -m sarto.access` as its `access` bench |

## Tools and packages

Magic, Netgen, ngspice, KLayout, Yosys, OpenROAD and the sky130A kit in `$PDK_ROOT` come with the
machine. `tools/setup.sh` makes `.venv` (networkx, numpy, scipy, pytest) and `.venv-hdl21`
(sky130-hdl21 7.0.0, which needs Python 3.12 or older, so it takes `/usr/bin/python3.11` where
the machine has it). When the Hdl21 venv cannot be made, the netlists are written by our stand-in
with the same CDL writer, and `build/<template>/report/build.md` says which mode was used. No
package named in the specification was replaced.

## Layout of the repository

| path | holds |
| --- | --- |
| `sarto/` | the package: rules, templates, stick parser, compactor, Magic driver, netlist and Verilog writers, shared gate netlists, pin-access checker |
| `cells/` | one Hdl21 module and one stick file per cell, and `cells.toml` (ports and functions) |
| `tech/` | the rule table, the templates and the script that reads the S numbers off the kit's GDS |
| `sizes/` | finger widths per template and cell |
| `lib/sarto_s/` | committed views: CDL, LEF and Verilog |
| `benches/` | sign-off benches |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `tests/` | pytest tests, `cases/` (our inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |
| `doc/` | the stick format, templates, pin access, the XOR cells and the design review |
