import argparse
import os
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import BuildError, read_text
from ..layout import rules as rule_table
from ..layout import template as row_template

SUPPLY_NAMES = {"VPWR", "VGND", "VPB", "VNB"}
SIGNAL_USES = {"SIGNAL", "CLOCK"}
SUPPLY_USES = {"POWER", "GROUND"}
KEPT_LAYERS = {"li1", "met1"}
OTHER_LAYERS = {"nwell", "pwell", "mcon", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"}

FILE_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN",
                   "NAMESCASESENSITIVE", "MANUFACTURINGGRID"}
FILE_BLOCKS = {"UNITS", "SITE", "PROPERTYDEFINITIONS"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "SIZE", "PROPERTY", "SOURCE", "EEQ", "LEQ"}
PIN_STATEMENTS = {"DIRECTION", "SHAPE", "PROPERTY", "MUSTJOIN"}

NO_CORNERS_REASON = ("The count is taken from the drawn LEF rectangles and the rule table alone, "
                     "so no process, voltage or temperature corner can change it.")


class AccessError(BuildError):
    """The pin-access check could not be made; the message names the file and line."""


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and other.x1 <= self.x1 and self.y0 <= other.y0 and other.y1 <= self.y1

    def clip(self, other):
        return Rect(max(self.x0, other.x0), max(self.y0, other.y0),
                    min(self.x1, other.x1), min(self.y1, other.y1))

    def square_distance(self, other):
        """Larger of the x and y gaps between two rectangles; zero or less where they touch or overlap."""
        gap_x = max(self.x0 - other.x1, other.x0 - self.x1)
        gap_y = max(self.y0 - other.y1, other.y0 - self.y1)
        return max(gap_x, gap_y)


@dataclass
class Pin:
    name: str
    line: int
    use: str | None = None
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)

    @property
    def is_signal(self):
        if self.use is None:
            return self.name not in SUPPLY_NAMES
        return self.use in SIGNAL_USES


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    pins: dict = field(default_factory=dict)
    obstruction_met1: list = field(default_factory=list)
    size: tuple | None = None     # width and height in nm

    def signal_pins(self):
        return [pin for pin in self.pins.values() if pin.is_signal]


# LEF READER

def strip_comment(text):
    quoted = False
    for index, character in enumerate(text):
        if character == '"':
            quoted = not quoted
        elif character == "#" and not quoted:
            return text[:index]
    return text


def to_nm(token, where):
    try:
        value = Decimal(token) * 1000
    except InvalidOperation:
        raise AccessError(f"{where}: {token!r} is not a number") from None
    if value != value.to_integral_value():
        raise AccessError(f"{where}: {token} um is not a whole number of nm")
    return int(value)


def statement(words, where, keyword):
    """Arguments of a one-line statement that must end with a semicolon."""
    if words[-1] != ";":
        if words[-1].endswith(";"):
            words = words[:-1] + [words[-1][:-1], ";"]
        else:
            raise AccessError(f"{where}: {keyword} statement does not end with ';'")
    return words[1:-1]


def polygon_rects(points, where):
    """Split a rectilinear polygon into horizontal slabs of rectangles (even-odd fill)."""
    count = len(points)
    if count < 4:
        raise AccessError(f"{where}: POLYGON has fewer than four points")
    edges = []
    for index in range(count):
        (xa, ya), (xb, yb) = points[index], points[(index + 1) % count]
        if xa != xb and ya != yb:
            raise AccessError(f"{where}: POLYGON has a slanted edge and cannot be split into rectangles")
        if xa == xb and ya != yb:
            edges.append((xa, min(ya, yb), max(ya, yb)))

    rects = []
    levels = sorted({y for _, y in points})
    for low, high in zip(levels, levels[1:]):
        crossings = sorted(x for x, bottom, top in edges if bottom <= low and high <= top)
        if len(crossings) % 2:
            raise AccessError(f"{where}: POLYGON is not closed into a simple outline")
        rects.extend(Rect(crossings[k], low, crossings[k + 1], high)
                     for k in range(0, len(crossings), 2) if crossings[k] < crossings[k + 1])
    return rects


class Reader:
    """Line reader for the LEF that Magic writes and for the kit's library LEF."""

    def __init__(self, path):
        self.path = Path(path)
        text = read_text(self.path, "LEF file", AccessError)
        self.lines = text.splitlines()
        self.number = 0

    def where(self, number=None):
        return f"{self.path}:{self.number if number is None else number}"

    def next_words(self):
        """Words of the next line that is not blank or comment, or None at the end of the file."""
        while self.number < len(self.lines):
            self.number += 1
            words = strip_comment(self.lines[self.number - 1]).split()
            if words:
                return words
        return None

    def read(self):
        macros = []
        ended = False
        while (words := self.next_words()) is not None:
            keyword = words[0]
            if ended:
                raise AccessError(f"{self.where()}: text after END LIBRARY")
            if keyword == "MACRO" and len(words) == 2:
                macros.append(self.read_macro(words[1]))
            elif keyword in FILE_STATEMENTS:
                statement(words, self.where(), keyword)
            elif keyword in FILE_BLOCKS:
                self.skip_block(words)
            elif words == ["END", "LIBRARY"]:
                ended = True
            else:
                raise AccessError(f"{self.where()}: cannot parse {' '.join(words)!r} outside a MACRO")
        if not macros:
            raise AccessError(f"{self.path}: no MACRO in the file")
        return macros

    def skip_block(self, words):
        """Pass over a UNITS, PROPERTYDEFINITIONS or SITE block; a SITE block ends with its own name."""
        if words[0] == "SITE":
            if len(words) != 2:
                raise AccessError(f"{self.where()}: cannot parse {' '.join(words)!r} outside a MACRO")
            name = words[1]
        elif len(words) == 1:
            name = words[0]
        else:
            raise AccessError(f"{self.where()}: cannot parse {' '.join(words)!r} outside a MACRO")
        start = self.number
        while (words := self.next_words()) is not None:
            if words == ["END", name]:
                return
        raise AccessError(f"{self.where(start)}: {name} block is not closed")

    def read_macro(self, name):
        macro = Macro(name, self.path, self.number)
        while (words := self.next_words()) is not None:
            keyword = words[0]
            where = self.where()
            if keyword == "END":
                if words != ["END", name]:
                    raise AccessError(f"{where}: MACRO {name} of line {macro.line} is not closed "
                                      f"before {' '.join(words)!r}")
                return macro
            if keyword == "MACRO":
                raise AccessError(f"{where}: MACRO {name} of line {macro.line} is not closed before "
                                  f"the next MACRO")
            if keyword == "PIN" and len(words) == 2:
                pin = self.read_pin(words[1])
                if pin.name in macro.pins:
                    raise AccessError(f"{where}: PIN {pin.name} appears twice in MACRO {name}")
                macro.pins[pin.name] = pin
            elif keyword == "OBS" and len(words) == 1:
                macro.obstruction_met1.extend(self.read_shapes("OBS")["met1"])
            elif keyword == "SIZE":
                values = statement(words, where, keyword)
                if len(values) != 3 or values[1] != "BY":
                    raise AccessError(f"{where}: SIZE takes a width BY a height")
                macro.size = (to_nm(values[0], where), to_nm(values[2], where))
            elif keyword == "ORIGIN":
                origin = statement(words, where, keyword)
                if len(origin) != 2 or any(to_nm(value, where) for value in origin):
                    raise AccessError(f"{where}: only ORIGIN 0 0 is supported")
            elif keyword in MACRO_STATEMENTS:
                statement(words, where, keyword)
            else:
                raise AccessError(f"{where}: cannot parse {' '.join(words)!r} in MACRO {name}")
        raise AccessError(f"{self.where(macro.line)}: MACRO {name} is not closed")

    def read_pin(self, name):
        pin = Pin(name, self.number)
        while (words := self.next_words()) is not None:
            keyword = words[0]
            where = self.where()
            if keyword == "END":
                if words != ["END", name]:
                    raise AccessError(f"{where}: PIN {name} of line {pin.line} is not closed "
                                      f"before {' '.join(words)!r}")
                return pin
            if keyword == "PORT" and len(words) == 1:
                shapes = self.read_shapes("PORT")
                pin.li1.extend(shapes["li1"])
                pin.met1.extend(shapes["met1"])
            elif keyword == "USE":
                values = statement(words, where, keyword)
                if len(values) != 1:
                    raise AccessError(f"{where}: USE takes one value")
                if values[0] not in SIGNAL_USES | SUPPLY_USES:
                    raise AccessError(f"{where}: USE {values[0]} is not handled by the access check")
                pin.use = values[0]
            elif keyword in PIN_STATEMENTS or keyword.startswith("ANTENNA"):
                statement(words, where, keyword)
            else:
                raise AccessError(f"{where}: cannot parse {' '.join(words)!r} in PIN {name}")
        raise AccessError(f"{self.where(pin.line)}: PIN {name} is not closed")

    def read_shapes(self, block):
        """li1 and met1 rectangles of a PORT or OBS block, up to its END."""
        start = self.number
        shapes = {"li1": [], "met1": []}
        layer = None
        while (words := self.next_words()) is not None:
            keyword = words[0]
            where = self.where()
            if words == ["END"]:
                return shapes
            if keyword == "LAYER":
                values = statement(words, where, keyword)
                if len(values) != 1 or values[0] not in KEPT_LAYERS | OTHER_LAYERS:
                    raise AccessError(f"{where}: cannot parse {' '.join(words)!r} in {block}")
                layer = values[0]
            elif keyword in ("RECT", "POLYGON"):
                numbers = [to_nm(value, where) for value in statement(words, where, keyword)]
                if layer is None:
                    raise AccessError(f"{where}: {keyword} before any LAYER in {block}")
                if keyword == "RECT":
                    if len(numbers) != 4:
                        raise AccessError(f"{where}: RECT needs four numbers, found {len(numbers)}")
                    x0, y0, x1, y1 = numbers
                    rects = [Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
                else:
                    if len(numbers) % 2:
                        raise AccessError(f"{where}: POLYGON needs x y pairs, found {len(numbers)} numbers")
                    points = list(zip(numbers[::2], numbers[1::2]))
                    rects = polygon_rects(points, where) if layer in KEPT_LAYERS else []
                if layer in KEPT_LAYERS:
                    shapes[layer].extend(rects)
            elif block == "PORT" and keyword == "CLASS":
                statement(words, where, keyword)
            else:
                raise AccessError(f"{where}: cannot parse {' '.join(words)!r} in {block}")
        raise AccessError(f"{self.where(start)}: {block} is not closed")


def read_lef(path):
    """Every MACRO of one LEF file, in file order."""
    return Reader(path).read()


def read_macros(paths):
    macros = []
    seen = {}
    for path in paths:
        for macro in read_lef(path):
            if macro.name in seen:
                raise AccessError(f"{macro.path}:{macro.line}: MACRO {macro.name} is also defined "
                                  f"in {seen[macro.name]}")
            seen[macro.name] = f"{macro.path}:{macro.line}"
            macros.append(macro)
    return macros


# ACCESS GRID AND VIA

@dataclass(frozen=True)
class Grid:
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int

    @classmethod
    def from_template(cls, name="s"):
        template = row_template.load(name)
        return cls(template.grid_x_offset, template.site_width, template.track_offset, template.track_pitch)

    def points(self, box, margin):
        """Grid points at least margin inside box, so that a square of half-width margin fits."""
        def steps(low, high, offset, pitch):
            first = -((offset - low - margin) // pitch)
            last = (high - margin - offset) // pitch
            return [offset + pitch * k for k in range(first, last + 1)]

        return [(x, y) for y in steps(box.y0, box.y1, self.y_offset, self.y_pitch)
                for x in steps(box.x0, box.x1, self.x_offset, self.x_pitch)]


@dataclass(frozen=True)
class Via:
    cut: int
    enclosure: int
    enclosure_end: int
    spacing: int

    @classmethod
    def from_rules(cls, rules=None):
        rules = rules or rule_table.load()
        via = cls(rules.mcon_size, rules.met1_mcon_enclosure, rules.met1_mcon_enclosure_end,
                  rules.met1_spacing)
        if via.cut % 2:
            raise AccessError(f"mcon_size {via.cut} nm is odd and cannot be centred on a grid point in whole nm")
        return via

    def cut_at(self, x, y):
        half = self.cut // 2
        return Rect(x - half, y - half, x + half, y + half)

    def pads_at(self, x, y):
        """The met1 pad long in x and the pad long in y."""
        short = self.cut // 2 + self.enclosure
        long = self.cut // 2 + self.enclosure_end
        return (Rect(x - long, y - short, x + long, y + short),
                Rect(x - short, y - long, x + short, y + long))


# COUNTING

def covered(target, rects):
    """True when the union of rects covers target."""
    parts = [rect.clip(target) for rect in rects if rect.overlaps(target)]
    xs = sorted({target.x0, target.x1, *(p.x0 for p in parts), *(p.x1 for p in parts)})
    ys = sorted({target.y0, target.y1, *(p.y0 for p in parts), *(p.y1 for p in parts)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            piece = Rect(x0, y0, x1, y1)
            if not any(part.contains(piece) for part in parts):
                return False
    return True


def blockers(macro, pin):
    shapes = list(macro.obstruction_met1)
    for other in macro.pins.values():
        if other is not pin:
            shapes.extend(other.met1)
    return shapes


def access_points(macro, pin, grid, via):
    """Grid points of one pin where an mcon lands wholly on its li1 and one of the two pads keeps met1 spacing."""
    if not pin.li1:
        return []
    box = Rect(min(r.x0 for r in pin.li1), min(r.y0 for r in pin.li1),
               max(r.x1 for r in pin.li1), max(r.y1 for r in pin.li1))
    others = blockers(macro, pin)

    # Corners are measured square, as Magic checks them when its Euclidean option is off (the
    # sky130A deck leaves it off), so a diagonal neighbour refuses a pad that Euclidean spacing would pass.
    points = []
    for x, y in grid.points(box, via.cut // 2):
        if not covered(via.cut_at(x, y), pin.li1):
            continue
        if any(all(pad.square_distance(shape) >= via.spacing for shape in others) for pad in via.pads_at(x, y)):
            points.append((x, y))
    return points


@dataclass(frozen=True)
class Count:
    library: str
    cell: str
    pin: str
    points: int


def count_pins(macros, library, grid, via):
    return [Count(library, macro.name, pin.name, len(access_points(macro, pin, grid, via)))
            for macro in macros for pin in macro.signal_pins()]


def least(counts):
    """Least count over the counts and every cell and pin that has it, in name order."""
    value = min(count.points for count in counts)
    holders = sorted((count.cell, count.pin) for count in counts if count.points == value)
    return value, holders


def pick_kit_cells(macros, names, path):
    by_name = {macro.name: macro for macro in macros}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise AccessError(f"{path}: no MACRO {', '.join(missing)} in the kit LEF")
    return [by_name[name] for name in dict.fromkeys(names)]


# NETLIST AGREEMENT

def subcircuit_ports(path):
    """Name and ports of the first .subckt of a SPICE netlist, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{path}: cannot read the netlist ({error})") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1], [word for word in words[2:] if "=" not in word]
    raise AccessError(f"{path}: no .subckt line")


def check_netlist(macros, path):
    """The netlist sign-off hands the bench must be one of these cells, with the LEF's signal pins
    as its signal ports, so the counts belong to the circuit that is signed off."""
    name, ports = subcircuit_ports(path)
    by_name = {macro.name: macro for macro in macros}
    if name not in by_name:
        raise AccessError(f"{path}: subcircuit {name} is not among the LEF files read")
    pins = {pin.name for pin in by_name[name].signal_pins()}
    signals = set(ports) - SUPPLY_NAMES
    if pins != signals:
        raise AccessError(f"{path}: {name} has signal ports {' '.join(sorted(signals)) or 'none'} "
                          f"in the netlist and signal pins {' '.join(sorted(pins)) or 'none'} in its LEF")


# REPORT

def render_report(counts, value, holders, template_name):
    lines = ["# Pin access", "",
             f"On-grid access points of each signal pin on the template {template_name} access grid. "
             "Kit cells are listed for comparison and do not enter the least count.", "",
             "| library | cell | pin | access points |", "| --- | --- | --- | --- |"]
    for count in sorted(counts, key=lambda c: (c.cell, c.pin, c.library)):
        lines.append(f"| {count.library} | {count.cell} | {count.pin} | {count.points} |")
    where = ", ".join(f"{cell} {pin}" for cell, pin in holders)
    lines += ["", f"Least count over our cells: {value}, at {where}."]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def measure(arguments):
    if bool(arguments.kit_lef) != bool(arguments.kit_cells):
        raise AccessError("--kit-lef and --kit-cells go together")
    grid = Grid.from_template(arguments.template)
    via = Via.from_rules()

    macros = read_macros(arguments.lef)
    if arguments.netlist:
        check_netlist(macros, arguments.netlist)
    ours = count_pins(macros, "ours", grid, via)
    if not ours:
        raise AccessError(f"{', '.join(map(str, arguments.lef))}: no signal pin in any MACRO")
    value, holders = least(ours)
    kit = []
    if arguments.kit_lef:
        cells = pick_kit_cells(read_macros([arguments.kit_lef]), arguments.kit_cells, arguments.kit_lef)
        kit = count_pins(cells, "kit", grid, via)

    if arguments.report:
        text = render_report(ours + kit, value, holders, arguments.template)
        try:
            arguments.report.parent.mkdir(parents=True, exist_ok=True)
            arguments.report.write_text(text)
        except OSError as error:
            raise AccessError(f"{arguments.report}: cannot write report ({error})") from None
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarto.access.checker",
                                     description="Count the on-grid access points of every signal pin.")
    parser.add_argument("--lef", nargs="+", type=Path, help="LEF files of our cells")
    parser.add_argument("--kit-lef", type=Path, help="the kit's library LEF")
    parser.add_argument("--kit-cells", nargs="+", help="kit MACROs to count for comparison")
    parser.add_argument("--template", default="s", help="row template (default: %(default)s)")
    parser.add_argument("--report", type=Path, help="Markdown report to write")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="extracted netlist of one of the cells, whose signal ports must be its "
                             "LEF's signal pins (default $SIGNOFF_NETLIST)")
    parser.add_argument("--no-corners-reason", action="store_true",
                        help="say why no process corner bears on the count, and stop")
    arguments = parser.parse_args(argv)

    if arguments.no_corners_reason:
        print(NO_CORNERS_REASON)
        return 0
    if not arguments.lef:
        parser.error("--lef is required")

    try:
        value = measure(arguments)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"least_points = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
