import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import BuildError, read_text
from ..access.checker import pick_kit_cells, read_macros, statement, strip_comment, to_nm
from ..access.compare import OUR_LIBRARIES, cells_by_base, compare, shown_files, shown_path
from ..characterisation import liberty
from ..library import CELLS_FILE, CellTableError, load_cells
from ..rst import command, list_table

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SLEW_NS = "0.122474"            # fourth slew of our index, as in the specify delays
LOAD_PF = "0.0104785"           # fourth load of a drive-4 cell

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct")
TABLES = (("cell_rise", "delay, output rising"), ("cell_fall", "delay, output falling"),
          ("rise_transition", "slew, output rising"), ("fall_transition", "slew, output falling"))
KIT = "kit"


class DatasheetError(BuildError):
    """A datasheet could not be rendered; the message names the file and cell."""


# LIBERTY

@dataclass
class Liberty:
    path: Path
    corner: str
    thresholds: tuple
    cells: dict                 # cell name to its group
    templates: dict             # lu_table_template name to its group


def read_liberty(path):
    path = Path(path)
    text = read_text(path, "Liberty file", DatasheetError)
    try:
        top = liberty.read(text)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: cannot parse Liberty ({error})") from None
    if top.kind != "library":
        raise DatasheetError(f"{path}: the top group is {top.kind}, not library")

    check_units(top, path)
    corner = top.attributes.get("default_operating_conditions")
    if not isinstance(corner, str):
        raise DatasheetError(f"{path}: no default_operating_conditions to name the corner")
    thresholds = read_thresholds(top, path)

    cells = {}
    for group in top.find("cell"):
        if not group.arguments:
            raise DatasheetError(f"{path}: cell group with no name")
        name = group.arguments[0]
        if name in cells:
            raise DatasheetError(f"{path}: cell {name} appears twice")
        cells[name] = group
    templates = {group.arguments[0]: group for group in top.find("lu_table_template") if group.arguments}
    return Liberty(path, corner, thresholds, cells, templates)


def check_units(top, path):
    for name, wanted in (("time_unit", "1ns"), ("leakage_power_unit", "1nW")):
        if top.attributes.get(name) != wanted:
            raise DatasheetError(f"{path}: {name} is {top.attributes.get(name)!r}, and only {wanted} is read")
    load_unit = top.attributes.get("capacitive_load_unit")
    try:
        scale_is_one = isinstance(load_unit, list) and len(load_unit) == 2 and float(load_unit[0]) == 1
    except ValueError:
        scale_is_one = False
    if not scale_is_one or load_unit[1].lower() != "pf":
        raise DatasheetError(f"{path}: capacitive_load_unit is {load_unit!r}, and only 1 pf is read")


def read_thresholds(top, path):
    """Delay and slew thresholds in percent, and the slew derate."""
    where = f"{path}: library"
    values = []
    for name in THRESHOLDS:
        rise = attribute_number(top, f"{name}_rise", where)
        fall = attribute_number(top, f"{name}_fall", where)
        if rise != fall:
            raise DatasheetError(f"{where}: {name}_rise is {rise:g} and {name}_fall is {fall:g}, "
                                 "and the datasheet states one threshold for both edges")
        values.append(rise)
    return (*values, attribute_number(top, "slew_derate_from_library", where))


def attribute_number(group, name, where, required=True):
    if name not in group.attributes:
        if required:
            raise DatasheetError(f"{where}: no {name}")
        return None
    text = group.attributes[name]
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {name} is {text!r}, not a number") from None


def read_corners(paths, corners, label):
    """One Liberty file for each corner of a library."""
    by_corner = {}
    for path in paths:
        library = read_liberty(path)
        if library.corner not in corners:
            raise DatasheetError(f"{path}: corner {library.corner} is not among {' '.join(corners)}")
        if library.corner in by_corner:
            raise DatasheetError(f"{path}: corner {library.corner} of {label} is also in "
                                 f"{by_corner[library.corner].path}")
        by_corner[library.corner] = library
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise DatasheetError(f"{label}: no Liberty file for corner {' '.join(missing)} among "
                             f"{' '.join(str(path) for path in paths)}")
    return {corner: by_corner[corner] for corner in corners}


# TABLE LOOKUP

@dataclass(frozen=True)
class Point:
    slew: float                 # ns
    load: float                 # pF


def bracket(index, value, what, where):
    """The index point at or below value and the fraction of the way to the next one."""
    if not index:
        raise DatasheetError(f"{where}: the {what} index is empty")
    if any(low >= high for low, high in zip(index, index[1:])):
        raise DatasheetError(f"{where}: the {what} index does not rise")
    if not index[0] <= value <= index[-1]:
        raise DatasheetError(f"{where}: the table is too small for the stated {what} {value:g}, "
                             f"its index runs from {index[0]:g} to {index[-1]:g}")
    for position, low in enumerate(index):
        if value == low:
            return position, 0.0
        if low < value < index[position + 1]:
            return position, (value - low) / (index[position + 1] - low)


def lookup(table, point, where):
    """Value of a table at the point, bilinear between index points, and whether it was interpolated."""
    slews, loads, rows = table
    row, slew_fraction = bracket(slews, point.slew, "slew", where)
    column, load_fraction = bracket(loads, point.load, "load", where)

    def along_load(row):
        low = rows[row][column]
        if load_fraction == 0:
            return low
        return low + load_fraction * (rows[row][column + 1] - low)

    value = along_load(row)
    if slew_fraction:
        value += slew_fraction * (along_load(row + 1) - value)
    return value, bool(slew_fraction or load_fraction)


def timing_table(library, group, where):
    template = group.arguments[0] if group.arguments else None
    if template not in library.templates:
        raise DatasheetError(f"{where}: template {template} is not defined in the library")
    variables = library.templates[template].attributes
    if (variables.get("variable_1"), variables.get("variable_2")) != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise DatasheetError(f"{where}: template {template} is not indexed by {SLEW_VARIABLE} "
                             f"and {LOAD_VARIABLE}")
    try:
        return liberty.values(group)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


# FIGURES OF ONE CELL

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    when: str | None

    def title(self):
        words = f"{self.pin} to {self.output}, {self.sense}"
        return f"{words}, when ``{self.when}``" if self.when else words


@dataclass
class Leakage:
    mean: float                 # nW
    least: float | None
    greatest: float | None


@dataclass
class PinFigures:
    direction: str | None
    capacitance: float | None
    max_capacitance: float | None


@dataclass
class CornerFigures:
    area: float
    leakage: Leakage
    pins: dict                  # pin name to PinFigures
    functions: dict             # output to its Liberty function
    arcs: dict                  # Arc to {table name: (value, interpolated)}


def leakage(cell, where):
    states = [attribute_number(group, "value", f"{where} leakage_power") for group in cell.find("leakage_power")]
    if states:
        return Leakage(sum(states) / len(states), min(states), max(states))
    return Leakage(attribute_number(cell, "cell_leakage_power", where), None, None)


def corner_figures(library, name, point):
    where = f"{library.path}: cell {name}"
    cell = library.cells[name]
    pins, functions, arcs = {}, {}, {}
    for group in cell.find("pin"):
        if not group.arguments:
            raise DatasheetError(f"{where}: pin group with no name")
        pin = group.arguments[0]
        pin_where = f"{where} pin {pin}"
        pins[pin] = PinFigures(group.attributes.get("direction"),
                               attribute_number(group, "capacitance", pin_where, required=False),
                               attribute_number(group, "max_capacitance", pin_where, required=False))
        if "function" in group.attributes:
            functions[pin] = group.attributes["function"]

        for timing in group.find("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            kind = timing.attributes.get("timing_type", "combinational")
            if not related or not sense:
                raise DatasheetError(f"{pin_where}: timing group with no related_pin or timing_sense")
            if kind != "combinational":
                raise DatasheetError(f"{pin_where}: timing_type {kind} from {related} is not read")
            arc = Arc(related, pin, sense, timing.attributes.get("when"))
            if arc in arcs:
                raise DatasheetError(f"{pin_where}: arc {arc.title()} appears twice")
            arc_where = f"{pin_where} arc {arc.title()}"
            found = {}
            for table_name, _ in TABLES:
                tables = timing.find(table_name)
                if len(tables) != 1:
                    raise DatasheetError(f"{arc_where}: {len(tables)} {table_name} tables, not one")
                table_where = f"{arc_where} {table_name}"
                found[table_name] = lookup(timing_table(library, tables[0], table_where), point, table_where)
            arcs[arc] = found

    return CornerFigures(attribute_number(cell, "area", where), leakage(cell, where), pins, functions, arcs)


# LEF OUTLINE

@dataclass(frozen=True)
class Outline:
    width: int                  # nm
    height: int
    site: str


def outline(macro, lines_of):
    """SIZE and SITE of a MACRO, from its own lines of the LEF that the access reader has read."""
    if macro.path not in lines_of:
        lines_of[macro.path] = macro.path.read_text().splitlines()
    lines = lines_of[macro.path]
    size = site = None
    for number in range(macro.line, len(lines)):
        words = strip_comment(lines[number]).split()
        where = f"{macro.path}:{number + 1}"
        if words == ["END", macro.name]:
            break
        if words[:1] == ["SIZE"]:
            values = statement(words, where, "SIZE")
            if len(values) != 3 or values[1] != "BY":
                raise DatasheetError(f"{where}: SIZE is not given as width BY height")
            size = to_nm(values[0], where), to_nm(values[2], where)
        elif words[:1] == ["SITE"]:
            values = statement(words, where, "SITE")
            if len(values) != 1:
                raise DatasheetError(f"{where}: SITE takes one name")
            site = values[0]
    if size is None or site is None:
        raise DatasheetError(f"{macro.path}:{macro.line}: MACRO {macro.name} has no "
                             f"{'SIZE' if size is None else 'SITE'}")
    return Outline(size[0], size[1], site)


# ONE CELL IN ONE LIBRARY

@dataclass
class Side:
    label: str                  # S, T or kit
    name: str
    outline: Outline
    drive: int | None
    functions: dict             # output to the expression shown
    corners: dict               # corner to CornerFigures
    access: dict                # pin to access points

    @property
    def area(self):
        return next(iter(self.corners.values())).area


def drive(base):
    match = re.search(r"_(\d+)$", base)
    return int(match.group(1)) if match else None


def side(label, macro, base, libraries, point, functions, access, lines_of):
    corners = {}
    for corner, library in libraries.items():
        if macro.name not in library.cells:
            raise DatasheetError(f"{library.path}: no cell {macro.name}, which "
                                 f"{macro.path}:{macro.line} defines")
        figures = corner_figures(library, macro.name, point)
        if set(figures.pins) != set(access):
            raise DatasheetError(f"{library.path}: cell {macro.name} has pins "
                                 f"{' '.join(figures.pins) or 'none'} and its LEF has signal pins "
                                 f"{' '.join(sorted(access)) or 'none'}")
        corners[corner] = figures
    areas = {figures.area for figures in corners.values()}
    if len(areas) > 1:
        raise DatasheetError(f"{macro.name}: the area differs between corners of {label}")
    if functions is None:
        functions = {output: f"{output} = {expression}"
                     for output, expression in next(iter(corners.values())).functions.items()}
    return Side(label, macro.name, outline(macro, lines_of), drive(base), functions, corners, access)


# ALL DATASHEETS

@dataclass
class Sheet:
    cell: str
    sides: list                 # Side of S, of T, and of the kit where it has the cell
    corners: dict               # corner name to its label in the tables
    point: tuple                # stated slew and load as given, ns and pF
    thresholds: tuple


def corner_labels(corners):
    short = [corner.split("_")[0] for corner in corners]
    if len(set(short)) == len(short):
        return dict(zip(corners, short))
    return {corner: corner for corner in corners}


def decimal_argument(text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above zero")
    return value


def sheets(arguments):
    corners = list(dict.fromkeys(arguments.corners))
    point = Point(float(arguments.slew), float(arguments.load))
    try:
        models = load_cells(arguments.cells)
    except CellTableError as error:
        raise DatasheetError(str(error)) from None

    # pin access, which also holds S, T and the kit to the same cells and pins
    comparison = compare(arguments.s_lef, arguments.t_lef, arguments.kit_lef, arguments.kit_cells)
    access = {"S": {}, "T": {}, KIT: {}}
    for row in comparison.rows:
        for label, points in (("S", row.s), ("T", row.t), (KIT, row.kit)):
            if points is not None:
                access[label].setdefault(row.cell, {})[row.pin] = points

    macros = {"S": cells_by_base(read_macros(arguments.s_lef), OUR_LIBRARIES["S"]),
              "T": cells_by_base(read_macros(arguments.t_lef), OUR_LIBRARIES["T"]),
              KIT: cells_by_base(pick_kit_cells(read_macros([arguments.kit_lef]), arguments.kit_cells,
                                                arguments.kit_lef))}
    libraries = {"S": read_corners(arguments.s_lib, corners, "S"),
                 "T": read_corners(arguments.t_lib, corners, "T"),
                 KIT: read_corners(arguments.kit_lib, corners, "the kit")}

    thresholds = {}
    for by_corner in libraries.values():
        for library in by_corner.values():
            thresholds.setdefault(library.thresholds, library.path)
    if len(thresholds) > 1:
        first, second = list(thresholds.values())[:2]
        raise DatasheetError(f"{second}: delay and slew thresholds differ from those of {first}, "
                             f"so the figures would not compare")

    for label in ("S", "T"):
        names = {macro.name for macro in macros[label].values()}
        for library in libraries[label].values():
            extra = sorted(set(library.cells) - names)
            if extra:
                raise DatasheetError(f"{library.path}: cell {extra[0]} has no LEF among the {label} LEF files")

    lines_of = {}
    result = []
    for base in sorted(macros["S"]):
        if base not in models:
            raise DatasheetError(f"{arguments.cells}: no cell {base}, which {macros['S'][base].path} defines")
        functions = {output: f"{output} = {expression}" for output, expression in models[base].outputs.items()}
        sides = [side(label, macros[label][base], base, libraries[label], point, functions,
                      access[label].get(base, {}), lines_of) for label in ("S", "T")]
        if base in macros[KIT]:
            sides.append(side(KIT, macros[KIT][base], base, libraries[KIT], point, None,
                              access[KIT].get(base, {}), lines_of))
        result.append(Sheet(base, sides, corner_labels(corners), (arguments.slew, arguments.load),
                            next(iter(thresholds))))
    return result


# RENDERING

def shown(value, scale, digits):
    if value is None:
        return None
    text = f"{value * scale:.{digits}f}"
    if text.startswith("-") and not text.strip("-0."):
        return text[1:]
    return text


def shown_decimal(value, scale):
    return format((value * scale).normalize(), "f")




def render(sheet, command):
    lines = [f".. Generated by {command}",
             "   Do not edit. Run the command again after the Liberty or LEF changes.", "",
             sheet.cell, "=" * len(sheet.cell), ""]
    lines += intro_lines(sheet)
    lines += ["Cell", "----", ""] + cell_lines(sheet)
    lines += ["Pins", "----", ""] + pin_lines(sheet)
    lines += ["Timing", "------", ""] + timing_lines(sheet)
    return "\n".join(lines[:-1]) + "\n"


def kit_side(sheet):
    return next((side for side in sheet.sides if side.label == KIT), None)


def intro_lines(sheet):
    kit = kit_side(sheet)
    names = " and ".join(f"on template {side.label} (``{side.name}``)" for side in sheet.sides
                         if side.label != KIT)
    beside = f", beside the kit's ``{kit.name}``." if kit else "."
    lines = [f"Our {sheet.cell} is shown {names}{beside} Our figures are read from the committed Liberty "
             "and LEF of each template, and the function from the cell table. Access points are counted "
             "by ``sarto.access.checker`` on the committed LEF with the rule table, as Pin access describes.", ""]
    if kit:
        lines += ["The kit's figures come from its own Liberty and LEF. The kit cell has the S row "
                  "height, so its access points are counted on the S grid, as in Pin access on S and T.", ""]
    corners = " and ".join(corner if label == corner else f"{label} ({corner})"
                           for corner, label in sheet.corners.items())
    return lines + [f"These are reported figures, not pass marks. The corners are {corners}, and a dash "
                    "marks a figure that the library does not give.", ""]


def cell_lines(sheet):
    sides = sheet.sides
    rows = [("cell", *(f"``{side.name}``" for side in sides)),
            ("function", *(", ".join(f"``{text}``" for text in side.functions.values()) or None
                           for side in sides)),
            ("size (um)", *(f"{side.outline.width / 1000:.2f} x {side.outline.height / 1000:.2f}"
                            for side in sides)),
            ("area (um2)", *(f"{side.area:.4f}" for side in sides)),
            ("site", *(side.outline.site for side in sides)),
            ("drive", *(side.drive for side in sides))]
    for corner, label in sheet.corners.items():
        rows.append((f"leakage at {label}, mean (pW)",
                     *(shown(side.corners[corner].leakage.mean, 1e3, 2) for side in sides)))
        rows.append((f"leakage at {label}, range (pW)",
                     *(leakage_range(side.corners[corner].leakage) for side in sides)))
    lines = list_table(("figure", *(side.label for side in sides)), rows)

    note = ("Leakage is the mean over the Liberty's leakage_power states, and its range runs from the "
            "least state to the greatest.")
    if any(figures.leakage.least is None for side in sides for figures in side.corners.values()):
        note += " A cell with no state shows its cell_leakage_power and no range."
    return lines + [note, ""]


def leakage_range(figures):
    if figures.least is None:
        return None
    return f"{shown(figures.least, 1e3, 2)} to {shown(figures.greatest, 1e3, 2)}"


def pin_lines(sheet):
    sides = sheet.sides
    pins = list(dict.fromkeys(pin for side in sides for figures in side.corners.values() for pin in figures.pins))
    if not pins:
        return ["The cell has no signal pin.", ""]

    def figure(side, corner, pin, name):
        figures = side.corners[corner].pins.get(pin)
        return getattr(figures, name) if figures else None

    first = next(iter(sheet.corners))
    rows = []
    for pin in pins:
        directions = [figure(side, first, pin, "direction") for side in sides]
        rows.append((pin, "direction", *directions))
        loads = []
        if {"input", "inout"} & set(directions):
            loads.append("capacitance")
        if {"output", "inout"} & set(directions):
            loads.append("max_capacitance")
        for name in loads:
            for corner, label in sheet.corners.items():
                rows.append((pin, f"{name} at {label} (fF)",
                             *(shown(figure(side, corner, pin, name), 1e3, 2) for side in sides)))
        rows.append((pin, "access points", *(side.access.get(pin) for side in sides)))
    return list_table(("pin", "figure", *(side.label for side in sides)), rows)


def matched_arcs(sheet):
    """Our arcs in Liberty order, each with the kit arc of the same pin and sense beside it."""
    ours = list(dict.fromkeys(arc for side in sheet.sides if side.label != KIT
                              for figures in side.corners.values() for arc in figures.arcs))
    kit = kit_side(sheet)
    if kit is None:
        return ours, {}
    kit_arcs = [arc for figures in kit.corners.values() for arc in figures.arcs]
    matches = {}
    for arc in ours:
        found = set(other for other in kit_arcs
                    if (other.pin, other.output, other.sense) == (arc.pin, arc.output, arc.sense)
                    and other.when in (None, arc.when))
        if len(found) > 1:
            raise DatasheetError(f"{kit.name}: {len(found)} kit arcs stand beside {arc.title()}")
        if found:
            matches[arc] = found.pop()
    return ours, matches


def interpolation_note(sheet, ours, matches):
    interpolated = {}
    for side in sheet.sides:
        shown_arcs = [matches[arc] for arc in ours if arc in matches] if side.label == KIT else ours
        for corner, figures in side.corners.items():
            if any(interpolated_value for arc in shown_arcs if arc in figures.arcs
                   for _, interpolated_value in figures.arcs[arc].values()):
                interpolated.setdefault(side.label, []).append(sheet.corners[corner])
    if not interpolated:
        return "Every figure is read at an index point of its table."
    named = " and of ".join(f"{'the kit' if label == KIT else label} at {' and '.join(labels)}"
                            for label, labels in interpolated.items())
    return (f"The tables of {named} do not hold this point on their index, so those figures are "
            "interpolated bilinearly between the nearest index points. Every other figure is read at "
            "an index point of its table.")


def threshold_sentence(thresholds):
    given, taken, lower, upper, derate = (f"{value:g}" for value in thresholds)
    return (f"Delay runs from {given} % of the input swing to {taken} % of the output swing, and slew "
            f"from {lower} % to {upper} % with a slew derate of {derate}, in every library read.")


def timing_lines(sheet):
    arcs, matches = matched_arcs(sheet)
    if not arcs:
        return ["The cell has no timing arc.", ""]

    slew, load = sheet.point
    lines = [f"Delay and output slew of every timing arc, in ps, at an input slew of "
             f"{shown_decimal(slew, 1000)} ps and a load of {shown_decimal(load, 1000)} fF. "
             + threshold_sentence(sheet.thresholds), "",
             interpolation_note(sheet, arcs, matches), ""]
    if any(match.when is None and arc.when for arc, match in matches.items()):
        lines += ["The kit's arcs carry no when condition and stand beside ours of the same pin and "
                  "sense.", ""]

    header = ("figure", *(f"{side.label} {label}" for side in sheet.sides for label in sheet.corners.values()))
    for arc in arcs:
        rows = []
        for table_name, figure in TABLES:
            values = []
            for side in sheet.sides:
                shown_arc = matches.get(arc) if side.label == KIT else arc
                for corner in sheet.corners:
                    found = side.corners[corner].arcs.get(shown_arc)
                    values.append(shown(found[table_name][0], 1e3, 1) if found else None)
            rows.append((figure, *values))
        lines += list_table(header, rows, arc.title())
    return lines


# COMMAND LINE

def command_line(arguments):
    words = ["python -m sarto.views.datasheet",
             "--s-lib", shown_files(arguments.s_lib, "lib"),
             "--t-lib", shown_files(arguments.t_lib, "lib"),
             "--s-lef", shown_files(arguments.s_lef, "lef"),
             "--t-lef", shown_files(arguments.t_lef, "lef"),
             "--kit-lib", *(shown_path(path) for path in arguments.kit_lib),
             "--kit-lef", shown_path(arguments.kit_lef),
             "--kit-cells", *arguments.kit_cells,
             "--cells", shown_path(arguments.cells),
             "--corners", *arguments.corners,
             "--slew", str(arguments.slew), "--load", str(arguments.load)]
    if arguments.out:
        words += ["--out", shown_path(arguments.out)]
    return " ".join(words)


def parser():
    parser = argparse.ArgumentParser(prog="python -m sarto.views.datasheet",
                                     description="Render one datasheet per cell from the committed views.")
    parser.add_argument("--s-lib", nargs="+", type=Path, required=True, help="Liberty files of S, one a corner")
    parser.add_argument("--t-lib", nargs="+", type=Path, required=True, help="Liberty files of T, one a corner")
    parser.add_argument("--s-lef", nargs="+", type=Path, required=True, help="LEF files of our cells on S")
    parser.add_argument("--t-lef", nargs="+", type=Path, required=True, help="LEF files of our cells on T")
    parser.add_argument("--kit-lib", nargs="+", type=Path, required=True, help="the kit's Liberty, one a corner")
    parser.add_argument("--kit-lef", type=Path, required=True, help="the kit's library LEF")
    parser.add_argument("--kit-cells", nargs="+", required=True, help="kit cells to set beside ours")
    parser.add_argument("--cells", type=Path, default=CELLS_FILE, help="cell table (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners in the order shown")
    parser.add_argument("--slew", type=decimal_argument, default=Decimal(SLEW_NS), help="input slew in ns")
    parser.add_argument("--load", type=decimal_argument, default=Decimal(LOAD_PF), help="output load in pF")
    parser.add_argument("--out", type=Path, help="folder of the datasheets (default: standard output)")
    return parser


def datasheets(arguments):
    """Text of every datasheet by file name."""
    command = command_line(arguments)
    return {f"{sheet.cell}.rst": render(sheet, command) for sheet in sheets(arguments)}


def main(argv=None):
    return command(argv, parser, datasheets, "datasheets", DatasheetError, folder=True)


if __name__ == "__main__":
    sys.exit(main())
