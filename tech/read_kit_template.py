import argparse
import math
import os
import sys
import tomllib
from collections import Counter

import klayout.db as db

KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
PREFIX = "sky130_fd_sc_hd__"
LOGIC_CELLS = ["inv_1", "inv_4", "buf_1", "nand2_1"]
TAP_CELL = "tapvpwrvgnd_1"
TOLERANCE = 0.0005            # um, half the kit's database unit

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "areaid_sc": (81, 4),
}


class KitError(Exception):
    pass


# GEOMETRY

def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def full_width_bands(shapes, left, right):
    """Y intervals over which shapes cover every x from left to right."""
    if shapes.is_empty():
        return []
    extent = shapes.bbox()
    span = db.Box(left, extent.bottom, right, extent.top)
    covered = db.Region(span)
    for hole in (db.Region(span) - shapes).each():
        box = hole.bbox()
        covered -= db.Region(db.Box(left, box.bottom, right, box.top))
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in covered.merged().each())


def y_extent(shapes):
    if shapes.is_empty():
        return None
    box = shapes.bbox()
    return (box.bottom, box.top)


# MEASUREMENT

def rail(bands, y, name, label):
    hits = [band for band in bands if band[0] < y < band[1]]
    if len(hits) != 1:
        raise KitError(f"{name}: no single full-width {label} rail across y = {y}")
    bottom, top = hits[0]
    return top - bottom, (bottom + top) / 2


def measure_cell(layout, name):
    cell = layout.cell(PREFIX + name)
    if cell is None:
        raise KitError(f"cell {PREFIX + name} is not in the GDS")
    layers = {key: region(layout, cell, key) for key in LAYERS}

    if layers["areaid_sc"].is_empty():
        raise KitError(f"{name}: no areaid.sc shape")
    outline = layers["areaid_sc"].bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise KitError(f"{name}: areaid.sc does not start at the cell origin")
    left, right = outline.left, outline.right
    height = outline.height()
    bands = {key: full_width_bands(layers[key], left, right)
             for key in ("met1", "li1", "nwell", "nsdm", "psdm", "hvtp", "npc")}

    result = {"width": outline.width(), "height": height}
    for layer in ("met1", "li1"):
        low_width, low_centre = rail(bands[layer], outline.bottom, name, layer)
        high_width, high_centre = rail(bands[layer], outline.top, name, layer)
        if low_width != high_width:
            raise KitError(f"{name}: {layer} rails differ in width ({low_width}, {high_width})")
        result[f"{layer}_rail_width"] = low_width
        result[f"{layer}_rail_centres"] = (low_centre, high_centre)

    # Nwell overhang is taken from the shape that carries the band.
    if len(bands["nwell"]) != 1:
        raise KitError(f"{name}: expected one full-width nwell band, found {len(bands['nwell'])}")
    result["nwell"] = bands["nwell"][0]
    well = layers["nwell"].interacting(db.Region(db.Box(left, bands["nwell"][0][0], right, bands["nwell"][0][1])))
    result["nwell_side"] = (left - well.bbox().left, well.bbox().right - right)

    for layer in ("nsdm", "psdm", "hvtp", "npc"):
        result[layer] = tuple(bands[layer])

    # N and P diffusion split by the nwell
    result["ndiff"] = y_extent(layers["diff"] - layers["nwell"])
    result["pdiff"] = y_extent(layers["diff"] & layers["nwell"])
    result["ptap"] = y_extent(layers["tap"] & layers["psdm"])
    result["ntap"] = y_extent(layers["tap"] & layers["nsdm"])
    return result


def band_over(bands, diffusion, name, layer):
    """The implant band that covers a tap diffusion."""
    if diffusion is None:
        raise KitError(f"{name}: no tap diffusion under {layer}")
    hits = [band for band in bands if band[0] <= diffusion[0] and diffusion[1] <= band[1]]
    if len(hits) != 1:
        raise KitError(f"{name}: no single full-width {layer} band over the tap diffusion")
    return hits[0]


def consensus(cells, key):
    """The value that most logic cells share, and the cells that differ."""
    values = Counter(cells[name][key] for name in LOGIC_CELLS)
    value, count = values.most_common(1)[0]
    if count * 2 <= len(LOGIC_CELLS):
        raise KitError(f"no value of {key} is shared by most of {', '.join(LOGIC_CELLS)}")
    return value, [name for name in LOGIC_CELLS if cells[name][key] != value]


def read_kit(gds_path):
    if not os.path.isfile(gds_path):
        raise KitError(f"kit GDS not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise KitError(f"cannot read {gds_path}: {error}") from error
    dbu = layout.dbu
    cells = {name: measure_cell(layout, name) for name in LOGIC_CELLS + [TAP_CELL]}

    tap = cells[TAP_CELL]
    tap["tap_psdm"] = band_over(tap["psdm"], tap["ptap"], TAP_CELL, "psdm")
    tap["tap_nsdm"] = band_over(tap["nsdm"], tap["ntap"], TAP_CELL, "nsdm")

    # Site width is the largest step that every cell width is a multiple of.
    widths = [cells[name]["width"] for name in cells]
    site = 0
    for width in widths:
        site = math.gcd(site, width)

    kit = {"site_width": site, "tap_psdm": tap["tap_psdm"], "tap_nsdm": tap["tap_nsdm"],
           "ptap": tap["ptap"], "ntap": tap["ntap"]}
    variants = {}
    for key in ("height", "met1_rail_width", "met1_rail_centres", "li1_rail_width", "li1_rail_centres",
                "nwell", "nwell_side", "nsdm", "psdm", "hvtp", "npc", "ndiff", "pdiff"):
        kit[key], variants[key] = consensus(cells, key)
    for key in ("height", "met1_rail_width", "li1_rail_width", "nwell", "nwell_side", "hvtp"):
        if tap[key] != kit[key]:
            variants[key].append(TAP_CELL)
    return to_um(cells, dbu), to_um(kit, dbu), variants


def to_um(value, dbu):
    if isinstance(value, dict):
        return {key: to_um(item, dbu) for key, item in value.items()}
    if isinstance(value, (tuple, list)):
        return tuple(to_um(item, dbu) for item in value)
    if value is None:
        return None
    return round(value * dbu, 4)


# REPORT

PAIRS = {"met1_rail_centres", "li1_rail_centres", "nwell_side"}   # two numbers, not an interval


def show(value, key=None):
    if value is None or value == ():
        return "-"
    if isinstance(value, (tuple, list)) and isinstance(value[0], (tuple, list)):
        return " + ".join(show(item) for item in value)
    if isinstance(value, (tuple, list)):
        joint = ", " if key in PAIRS else ".."
        return f"{value[0]:g}{joint}{value[1]:g}"
    return f"{value:g}"


ROWS = [
    ("cell width", "width"),
    ("cell height", "height"),
    ("met1 rail width", "met1_rail_width"),
    ("met1 rail centres", "met1_rail_centres"),
    ("li1 rail width", "li1_rail_width"),
    ("li1 rail centres", "li1_rail_centres"),
    ("nwell y", "nwell"),
    ("nwell overhang l, r", "nwell_side"),
    ("nsdm y (full width)", "nsdm"),
    ("psdm y (full width)", "psdm"),
    ("hvtp y (full width)", "hvtp"),
    ("npc y (full width)", "npc"),
    ("N diffusion y", "ndiff"),
    ("P diffusion y", "pdiff"),
    ("substrate tap y", "ptap"),
    ("well tap y", "ntap"),
]


def print_table(cells, kit, variants):
    names = LOGIC_CELLS + [TAP_CELL]
    header = ["", *names, "kit"]
    lines = [header]
    for label, key in ROWS:
        lines.append([label, *(show(cells[name].get(key), key) for name in names), show(kit.get(key), key)])
    lines.append(["site width", *("" for _ in names), show(kit["site_width"])])
    lines.append(["tap psdm band", *("" for _ in LOGIC_CELLS), show(kit["tap_psdm"]), ""])
    lines.append(["tap nsdm band", *("" for _ in LOGIC_CELLS), show(kit["tap_nsdm"]), ""])
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())

    print()
    print("Lengths in um, y from the cell's lower edge. The kit column is the value most logic cells share.")
    for key, names_off in variants.items():
        if names_off:
            verb = "differs" if len(names_off) == 1 else "differ"
            print(f"  {key}: {', '.join(names_off)} {verb} (a per-cell shape, not the band)")
    tap = cells[TAP_CELL]
    extra = [("nsdm", band) for band in tap["nsdm"] if band != kit["tap_nsdm"]]
    extra += [("psdm", band) for band in tap["psdm"] if band != kit["tap_psdm"]]
    for layer, band in extra:
        print(f"  the tap also has full-width {layer} at y {show(band)} (under a rail, not over its tap)")


# CHECK

ABUTMENT = [
    ("height", "height"),
    ("site_width", "site_width"),
    ("rails.met1_width", "met1_rail_width"),
    ("rails.li1_width", "li1_rail_width"),
    ("bands.nwell", "nwell"),
    ("bands.nwell_side", "nwell_side"),
    ("bands.nsdm", "nsdm"),
    ("bands.psdm", "psdm"),
    ("bands.hvtp", "hvtp"),
    ("tap.psdm", "tap_psdm"),
    ("tap.nsdm", "tap_nsdm"),
]

INFORMATION = [
    ("bands.n", "ndiff"),
    ("bands.p", "pdiff"),
    ("bands.npc", "npc"),
    ("tap.ptap", "ptap"),
    ("tap.ntap", "ntap"),
]


def lookup(template, key):
    value = template
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise KitError(f"template has no {key}")
        value = value[part]
    return value


def flatten(value):
    if isinstance(value, (tuple, list)):
        return [number for item in value for number in flatten(item)]
    return [value]


def kit_value(kit, key):
    value = kit[key]
    if key == "nwell_side":
        if value[0] != value[1]:
            raise KitError(f"kit nwell overhang differs between sides: {show(value)}")
        return value[0]
    if key in ("nsdm", "psdm", "hvtp", "npc"):
        if len(value) != 1:
            raise KitError(f"kit has {len(value)} full-width {key} bands, expected one")
        return value[0]
    return value


def same(measured, ours):
    measured, ours = flatten(measured), flatten(ours)
    if len(measured) != len(ours):
        return False
    try:
        return all(abs(float(a) - float(b)) <= TOLERANCE for a, b in zip(measured, ours))
    except (TypeError, ValueError):
        return False


def check(kit, template_path):
    try:
        with open(template_path, "rb") as handle:
            template = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read template {template_path}: {error}") from error

    print()
    print(f"Abutment numbers of {template_path} against the kit:")
    failed = []
    for key, measured_key in ABUTMENT:
        measured = kit_value(kit, measured_key)
        ours = lookup(template, key)
        verdict = "ok" if same(measured, ours) else "DIFFERS"
        if verdict != "ok":
            failed.append(key)
        print(f"  {key:<18} kit {show(measured):<14} template {show(ours):<14} {verdict}")

    # Rails are centred on the cell edges in the template by construction.
    height = lookup(template, "height")
    for layer in ("met1", "li1"):
        centres = kit[f"{layer}_rail_centres"]
        key = f"{layer}_rail_centres"
        verdict = "ok" if same(centres, (0.0, height)) else "DIFFERS"
        if verdict != "ok":
            failed.append(f"height ({layer} rail centres)")
        print(f"  {layer + ' rail centres':<18} kit {show(centres, key):<14} template {show((0.0, height), key):<14} {verdict}")

    print()
    print("For information, not compared:")
    for key, measured_key in INFORMATION:
        measured = kit_value(kit, measured_key)
        ours = lookup(template, key)
        print(f"  {key:<18} kit {show(measured):<14} ours {show(ours)}")
    gate_row = lookup(template, "track_offset") + lookup(template, "track_pitch") * lookup(template, "slots.mid")[0]
    print("  Our diffusion and npc bands differ from the kit's on purpose: the gate-contact row is on the track at")
    print(f"  y = {gate_row:g}, so the P band starts at {lookup(template, 'bands.p')[0]:g} and npc runs to "
          f"{lookup(template, 'bands.npc')[1]:g}.")

    print()
    if failed:
        print(f"FAIL: the template differs from the kit at {', '.join(failed)}")
        return 1
    print("PASS: every abutment number equals the kit")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Measure template S numbers in the sky130_fd_sc_hd GDS.")
    parser.add_argument("--gds", help="kit GDS (default: the hd library under $PDK_ROOT)")
    parser.add_argument("--check", metavar="TEMPLATE", help="compare the abutment numbers with this template")
    arguments = parser.parse_args()

    gds_path = arguments.gds
    if gds_path is None:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set and no --gds given", file=sys.stderr)
            return 2
        gds_path = os.path.expandvars(KIT_GDS)

    try:
        cells, kit, variants = read_kit(gds_path)
        print_table(cells, kit, variants)
        if arguments.check:
            return check(kit, arguments.check)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
