import re
from pathlib import Path

from .. import BuildError
from ..library import cell_name
from ..units import GRID_NM, on_grid

CONTACTS = ("ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont")
DEVICES = ("scnmos", "scpmoshvt")
DIFFUSIONS = ("ndiff", "pdiff", "nsubdiff", "psubdiff")
ORDER = ("nwell", "pwell") + DEVICES + DIFFUSIONS + ("poly",) + CONTACTS + \
        ("locali", "viali", "metal1")

ROW = """\
magic
tech sky130A
magscale 1 2
timestamp 0
use {tap} tap_left
timestamp 0
transform 1 0 0 0 1 0
box 0 0 {tap_width} {height}
use {cell} cell
timestamp 0
transform 1 0 {tap_width} 0 1 0
box 0 0 {width} {height}
use {tap} tap_right
timestamp 0
transform 1 0 {right} 0 1 0
box 0 0 {tap_width} {height}
<< end >>
"""


# CELL

def hints(template, layout):
    width = layout["width"]
    if layout["is_tap"]:
        # hvtp runs through the tap as through the kit's, so rows of taps and logic cells
        # never leave hvtp corners touching across a shared rail
        bands = {"PSDM": template.tap_bands["psdm"], "NSDM": template.tap_bands["nsdm"],
                 "HVTP": template.bands["hvtp"]}
    else:
        bands = {"NSDM": template.bands["nsdm"], "PSDM": template.bands["psdm"],
                 "HVTP": template.bands["hvtp"], "NPC": template.bands["npc"]}
    return {name: (0, low, width, high) for name, (low, high) in bands.items()}


def write_mag(path, template, layout):
    """Write the layout as a Magic .mag in 5 nm units (magscale 1 2); returns the cell name."""
    def units(values):
        for value in values:
            if not on_grid(value):
                raise BuildError(f"{path}: coordinate {value} nm is off the 5 nm grid")
        return " ".join(str(value // GRID_NM) for value in values)

    name = cell_name(template.name, layout["cell"])
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in ORDER:
        rects = sorted(set(layout["layers"].get(layer, [])))
        rects = [r for r in rects if r[0] < r[2] and r[1] < r[3]]
        if not rects:
            continue
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {units(rect)}" for rect in rects)
    lines.append("<< labels >>")
    for layer, rect, text, number, port_class in layout["labels"]:
        lines.append(f"flabel {layer} s {units(rect)} 0 FreeSans 200 0 0 0 {text}")
        lines.append(f"port {number} nsew {port_class}")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {units((layout['width'], layout['height']))}")
    lines.append("string LEFclass CORE WELLTAP" if layout["is_tap"] else "string LEFclass CORE")
    lines.append(f"string LEFsite {template.site}")
    lines.append("string LEFsymmetry X Y")
    for hint, rect in sorted(hints(template, layout).items()):
        lines.append(f"string MASKHINTS_{hint} {units(rect)}")
    lines.append("<< end >>")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return name


# ROW

def bbox(mag_path):
    match = re.search(r"^string FIXED_BBOX 0 0 (\d+) (\d+)$", Path(mag_path).read_text(), re.M)
    if not match:
        raise BuildError(f"{mag_path}: no FIXED_BBOX")
    return int(match.group(1)), int(match.group(2))


def write_row(mag_path, tap_path, run_dir):
    """A row of tap, cell and tap, so that DRC sees the cell as placed; returns its name."""
    width, height = bbox(mag_path)
    tap_width, _ = bbox(tap_path)
    name = f"row_{Path(mag_path).stem}"
    text = ROW.format(tap=Path(tap_path).stem, cell=Path(mag_path).stem, tap_width=tap_width,
                      width=width, height=height, right=tap_width + width)
    (Path(run_dir) / f"{name}.mag").write_text(text)
    return name
