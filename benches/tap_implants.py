import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_bench  # noqa: E402
from layout_bench import BenchError  # noqa: E402

DEFAULT_GDS = "build/s/gds/sarto_s__tap.gds"
LAYERS = {"tap": (65, 44), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20)}

# The figures come from the GDS that Magic writes for the drawn tap, where the
# implants grow back from the mask hints, so no corner bears on them.
NO_CORNERS_REASON = "drawn-layout figure: implants over the tap diffusions in the GDS that Magic writes, no simulation"


def regions(gds_path):
    if not Path(gds_path).is_file():
        raise BenchError(f"{gds_path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise BenchError(f"{gds_path}: cannot read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BenchError(f"{gds_path}: expected one top cell, found {len(tops)}")
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        found[name] = region.merged()
    if found["tap"].is_empty():
        raise BenchError(f"{gds_path}: no tap diffusion (65/44)")
    return found, layout.dbu


def implant_figures(gds_path):
    """Tap diffusion under the wrong implant and under both, in um2."""
    found, dbu = regions(gds_path)
    well_tap = found["tap"] & found["nwell"]
    substrate_tap = found["tap"] - found["nwell"]
    if well_tap.is_empty() or substrate_tap.is_empty():
        raise BenchError(f"{gds_path}: the tap needs a well tap and a substrate tap")
    square = dbu * dbu
    wrong = (well_tap & found["psdm"]).area() + (substrate_tap & found["nsdm"]).area()
    both = (found["tap"] & found["psdm"] & found["nsdm"]).area()
    bare = (found["tap"] - found["nsdm"] - found["psdm"]).area()
    return {
        "wrong_implant_um2": wrong * square,
        "both_implants_um2": both * square,
        "no_implant_um2": bare * square,
    }


def main():
    parser = layout_bench.parser("Implants over the diffusions of a tap cell.")
    parser.add_argument("--gds", default=DEFAULT_GDS, help=f"tap GDS (default {DEFAULT_GDS})")
    arguments = parser.parse_args()
    return layout_bench.run(arguments, arguments.gds, lambda: implant_figures(arguments.gds),
                            NO_CORNERS_REASON)


if __name__ == "__main__":
    sys.exit(main())
