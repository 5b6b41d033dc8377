"""Stream a routed block to GDS: the DEF's wires and pins, with each cell's own GDS merged in."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def read_def(def_path, lef_paths, layer_map):
    """The DEF with its wires, pins and vias; each cell drawn from its LEF. The technology LEF
    comes first in lef_paths, because the vias of the wires are defined there."""
    for path in [def_path, layer_map, *lef_paths]:
        if not Path(path).is_file():
            raise StreamError(f"{path} not found")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # The reader looks for relative map and LEF files in the DEF's folder, so both are made absolute.
    config.map_file = str(Path(layer_map).resolve())
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(def_path, options)
    return layout


def merge_cells(layout, top_name, gds_paths):
    """Empty every cell that the top places, as the DEF reader drew it from LEF, and read each
    cell's own GDS into it."""
    top = layout.cell(top_name)
    if top is None:
        raise StreamError(f"the DEF holds no cell {top_name}")
    placed = [layout.cell(index) for index in top.each_child_cell()]
    cells = [cell for cell in placed if not cell.name.startswith("VIA_")]
    for cell in cells:
        cell.clear()
    for path in gds_paths:
        layout.read(path)
    empty = sorted(cell.name for cell in placed if cell.is_empty())
    if empty:
        raise StreamError(f"nothing is drawn in the placed cells or vias {', '.join(empty)}")
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--tech-lef", required=True, help="the kit's technology LEF")
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS of every placed cell")
    parser.add_argument("--map", required=True, help="DEF to GDS layer map")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        layout = read_def(args.def_path, [args.tech_lef, *args.lef], args.map)
        top = merge_cells(layout, args.top, args.gds)
    except (StreamError, RuntimeError) as error:
        print(f"block stream: {error}", file=sys.stderr)
        return 1
    # Only the top and what it places go to the stream.
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(args.top).copy_tree(top)
    out.write(args.out)
    print(f"block stream: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
