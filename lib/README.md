# Cell libraries

`sarto_s/` and `sarto_t/` hold the views of the S and T libraries. The build writes them and
`make views` copies them here from `build/`. Sign-off compares them with a fresh build, so they
must not be edited by hand.

| folder | holds |
| --- | --- |
| `sarto_s/lef/`, `sarto_t/lef/` | one abstract LEF per cell (size, site and pins), which defines no layer or site; VPWR and VGND hold the met1 rail alone and their li1 is in OBS, as in the kit's cells |
| `sarto_t/tlef/` | `sarto_t.tlef`, which holds only the SITE `sarto_t` (0.46 by 5.10 um) |
| `sarto_s/lib/`, `sarto_t/lib/` | Liberty, one file per corner, named by the corner (`tt_025C_1v80`, `ss_100C_1v60`). Only these two corners are characterised. The pfets are high-Vt, so at 1.6 V the cells are slower below 100 C than at 100 C. `ss_100C_1v60` therefore does not bound delay for a block that runs colder, and no cold corner is characterised. |
| `sarto_s/verilog/`, `sarto_t/verilog/` | one Verilog model per cell, with `specify` delays from the tt Liberty and power pins under `USE_POWER_PINS` |
| `sarto_s/cdl/`, `sarto_t/cdl/` | the CDL netlist of each cell, the schematic side of LVS |

Beside the folders, `build.toml` is the record of the build that made the views: its date, the
commit it was built from and whether the tree had uncommitted changes, its cells and their Magic
DRC counts. `make views` copies nothing unless that build holds every cell of
`cells/cells.toml` with no DRC error and Liberty at every corner.

## Reading the libraries in OpenROAD

Neither library defines layers. The cell LEFs and T's site LEF use the layers of the kit's tech
LEF `sky130_fd_sc_hd__nom.tlef`, so that file is read first. S cells sit on the kit's site
`unithd`, which the same file defines, and they can be read next to the kit's
`sky130_fd_sc_hd.lef`. T cells sit on `sarto_t`, so `sarto_t.tlef` is read after the tech LEF
and before the cells. Set `sarto` to the checkout of this repository.

```tcl
# S
set pdk $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set sarto /path/to/sarto
read_lef $pdk/techlef/sky130_fd_sc_hd__nom.tlef
foreach lef [glob $sarto/lib/sarto_s/lef/*.lef] { read_lef $lef }
define_corners tt ss
read_liberty -corner tt $sarto/lib/sarto_s/lib/sarto_s__tt_025C_1v80.lib
read_liberty -corner ss $sarto/lib/sarto_s/lib/sarto_s__ss_100C_1v60.lib
```

```tcl
# T
set pdk $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set sarto /path/to/sarto
read_lef $pdk/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $sarto/lib/sarto_t/tlef/sarto_t.tlef
foreach lef [glob $sarto/lib/sarto_t/lef/*.lef] { read_lef $lef }
define_corners tt ss
read_liberty -corner tt $sarto/lib/sarto_t/lib/sarto_t__tt_025C_1v80.lib
read_liberty -corner ss $sarto/lib/sarto_t/lib/sarto_t__ss_100C_1v60.lib
```

Every cell LEF gives one warning that `NOWIREEXTENSIONATPIN` is obsolete, as the kit's own cell
LEF does. OpenROAD ignores the statement. A warning about an undefined layer or an unknown site
means that the order is wrong:

- Cell LEFs read before the tech LEF give a warning for each layer and site, and then OpenROAD
  stops with `[ERROR ODB-0292] LEF data from .../sky130_fd_sc_hd__nom.tlef is discarded due to
  errors`. Reading `sarto_t.tlef` before the tech LEF ends in the same error.
- T cells read before `sarto_t.tlef` give `[WARNING ODB-0186] macro sarto_t__inv_4 references
  unknown site sarto_t`. OpenROAD goes on, but the cells are left without a site.

## LVS in netgen

The CDL in `cdl/` is the schematic for LVS. Its transistors are M lines, while Magic's
`ext2spice` writes calls (X) to the kit's device subcircuits, so the M must be changed to X
before netgen compares the two with the kit's `sky130A_setup.tcl`. The layout (.mag and GDS) is
not committed, and `make layout` writes it to `build/<template>/`.
