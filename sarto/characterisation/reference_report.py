import argparse
import bisect
import csv
import json
import math
import statistics
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import BuildError
from ..access.compare import shown_path
from ..rst import command, list_table
from . import liberty

LIMIT_PCT = 10.0               # reference check, extracted netlists
FIGURE = "kit_median_error_{corner}_extracted_pct"
COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
TABLES = {"cell_rise": "rise delay", "cell_fall": "fall delay",
          "rise_transition": "rise slew", "fall_transition": "fall slew"}
KIT_LIBRARY = "sky130_fd_sc_hd"
SIDE_CELLS = ("xor2_4", "xnor2_4")
SIDE_CORNER = "tt_025C_1v80"
SIDE_SLEW_NS = 0.1224745       # a point of the kit's own xor2_4 index at tt
SIDE_LOAD_PF = 0.0289018
INDEX_TOLERANCE = 1e-5         # the kit writes one index rounded in two ways


class ReportError(BuildError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    version: str
    finished: datetime
    figures: dict
    path: Path


@dataclass(frozen=True)
class Entry:
    cell: str
    table: str
    own_ps: float
    kit_ps: float

    @property
    def error_pct(self):
        return abs(self.own_ps - self.kit_ps) / self.kit_ps * 100

    @property
    def difference_pct(self):
        return (self.own_ps - self.kit_ps) / self.kit_ps * 100


@dataclass(frozen=True)
class CellError:
    cell: str
    entries: int
    median_pct: float
    difference_pct: float


@dataclass(frozen=True)
class CornerError:
    corner: str
    median_pct: float
    entries: int
    cells: list

    @property
    def over(self):
        return self.median_pct > LIMIT_PCT

    @property
    def furthest(self):
        return furthest(self.cells)


def furthest(cells):
    """The cell of greatest median error; the first by name among equals."""
    return max(sorted(cells, key=lambda cell: cell.cell), key=lambda cell: cell.median_pct)


# SIGN-OFF RUN

def read_run(folder):
    path = Path(folder) / "report.json"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: no sign-off report ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a sign-off report (no object at the top)")
    for key, kind in (("name", str), ("version", str), ("figures", dict)):
        if not isinstance(data.get(key), kind):
            raise ReportError(f"{path}: no '{key}' of type {kind.__name__}")
    finished = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return Run(data["name"], data["version"], finished, data["figures"], path)


def corner_median(run, corner):
    name = FIGURE.format(corner=corner)
    value = run.figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{run.path}: no figure {name}, so the reference check did not judge {corner}")
    return float(value)


def read_reference(path):
    """The entries of a models/reference.CORNER.csv that sign-off leaves."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ReportError(f"{path}: no reference table ({error.strerror})") from None
    entries = []
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: no column {', '.join(missing)} in the header")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or any(row[column] is None for column in COLUMNS):
                raise ReportError(f"{where}: the row does not have the header's {len(reader.fieldnames)} fields")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{where}: own_ps and kit_ps must be numbers") from None
            if not math.isfinite(own) or not math.isfinite(kit) or kit <= 0:
                raise ReportError(f"{where}: own_ps must be finite and kit_ps above 0")
            entries.append(Entry(row["cell"], row["table"], own, kit))
    if not entries:
        raise ReportError(f"{path}: no entries")
    return entries


def corner_error(corner, median_pct, entries):
    cells = []
    for name in sorted({entry.cell for entry in entries}):
        own = [entry for entry in entries if entry.cell == name]
        cells.append(CellError(name, len(own), statistics.median(entry.error_pct for entry in own),
                               statistics.median(entry.difference_pct for entry in own)))
    return CornerError(corner, median_pct, len(entries), cells)


def read_pending(path, name):
    """Rows of the pending list whose key belongs to the configuration, as (key, reason)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: no pending list ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not reason:
            raise ReportError(f"{path}:{number}: row {key} has no reason")
        if key.split(":")[0] == name:
            rows.append((key, reason[0].strip()))
    return rows


# LIBERTY

def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: no Liberty ({error.strerror})") from None
    try:
        return liberty.read(text)
    except liberty.LibertyError as error:
        raise ReportError(f"{path}: {error}") from None


def library_cell(top, path, cell):
    try:
        return top.one("cell", cell)
    except liberty.LibertyError as error:
        raise ReportError(f"{path}: {error}") from None


def segment(index, value, what):
    """The lower point of the index interval holding value, and the share of the way to the next."""
    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
        raise ReportError(f"{what}: the index is not two or more rising points")
    margin = INDEX_TOLERANCE * abs(index[-1])
    if value < index[0] - margin or value > index[-1] + margin:
        raise ReportError(f"{what}: {value:g} is outside the index, {index[0]:g} to {index[-1]:g}")
    value = min(max(value, index[0]), index[-1])
    position = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def interpolate(first, second, rows, slew, load, what):
    row, across = segment(first, slew, f"{what}, slew")
    column, down = segment(second, load, f"{what}, load")
    low = rows[row][column] * (1 - down) + rows[row][column + 1] * down
    high = rows[row + 1][column] * (1 - down) + rows[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def greatest(cell, table, slew, load, what):
    """The greatest value in ns of one kind of table over every timing group of the cell."""
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            for group in timing.find(table):
                try:
                    first, second, rows = liberty.values(group)
                except liberty.LibertyError as error:
                    raise ReportError(f"{what}: {error}") from None
                found.append(interpolate(first, second, rows, slew, load, f"{what}, {table}"))
    if not found:
        raise ReportError(f"{what}: no {table} table")
    return max(found)


def side_by_side(libraries, cells, slew, load):
    """{(cell, table): [ps of each library]}; libraries are (Liberty path, cell prefix) in column order."""
    values = {}
    for path, prefix in libraries:
        top = read_library(path)
        for cell in cells:
            group = library_cell(top, path, f"{prefix}{cell}")
            for table in TABLES:
                what = f"{path}: {prefix}{cell}"
                values.setdefault((cell, table), []).append(greatest(group, table, slew, load, what) * 1000)
    return values


# REPORT



def render(run, corners, pending, side, arguments, command):
    lines = [f".. Generated by {command}",
             "   Do not edit. Run make hd_ref-report again after a sign-off run of the hd_ref configuration.", "",
             "Characterisation against the kit", "================================", "",
             f"We characterise the kit's xor2_4, xnor2_4 and xor3_4 ({KIT_LIBRARY}) with "
             "``sarto.characterisation.characterise`` on their own layout, extracted with RC by sign-off, "
             "at the index points that Characterisation "
             "gives our drive-4 cells. Sign-off's reference check holds every delay and slew entry of our "
             "tables against the kit's Liberty of the same corner, and passes a corner whose median error is "
             f"at most {LIMIT_PCT:g} %.", "",
             f"The figures come from the sign-off run that finished on {run.finished:%Y-%m-%d %H:%M} UTC "
             f"(``signoff run signoff/{run.name}.toml``, signoff {run.version}). Our Liberty of the kit cells is "
             "written by ``make lib-hd_ref``.", "",
             "Median error", "------------", ""]
    rows = []
    for corner in corners:
        worst = corner.furthest
        rows.append((corner.corner, corner.entries, f"{corner.median_pct:.2f} %",
                     f"over {LIMIT_PCT:g} %" if corner.over else f"within {LIMIT_PCT:g} %",
                     f"{worst.cell} ({worst.median_pct:.1f} %)"))
    lines += list_table(("corner", "entries", "median error", "result", "furthest cell"), rows)

    lines += ["By cell", "-------", "",
              "The difference is ours less the kit's, over the kit's value, so a negative median difference "
              "means that our tables are faster than the kit's.", ""]
    rows = [(corner.corner, cell.cell, cell.entries, f"{cell.median_pct:.1f} %", f"{cell.difference_pct:+.1f} %")
            for corner in corners for cell in corner.cells]
    lines += list_table(("corner", "cell", "entries", "median error", "median difference"), rows)

    lines += ["Left out", "--------", ""]
    if pending:
        lines += ["These parts are left out of the Liberty and listed in the pending list:", ""]
        lines += [f"- ``{key}``: {reason.rstrip('.')}." for key, reason in pending] + [""]
    else:
        lines += ["Nothing is left out.", ""]

    lines += ["Beside S and T", "--------------", "",
              f"Each figure is the greatest over the cell's arcs at {arguments.side_corner}, at an input slew of "
              f"{arguments.slew_ns:.7g} ns and a load of {arguments.load_pf:.7g} pF, interpolated between a table's "
              "points where it falls between them. The kit's Liberty is its own, the kit layout column is the "
              "kit cell through our characteriser, and S and T are our own cells.", ""]
    rows = [(cell, TABLES[name], *(f"{value:.1f}" for value in values)) for (cell, name), values in side.items()]
    lines += list_table(("cell", "figure (ps)", "kit Liberty", "kit layout", "S", "T"), rows)
    return "\n".join(lines[:-1]) + "\n"


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(prog="python -m sarto.characterisation.reference_report",
                                     description="Write the characterisation report of the hd_ref sign-off run.")
    parser.add_argument("--signoff", type=Path, required=True, help="the run's folder, build/signoff/NAME")
    parser.add_argument("--kit-lib", type=Path, required=True, help="folder of the kit's Liberty files")
    parser.add_argument("--hd-ref-lib", type=Path, required=True, help="folder of our Liberty of the kit cells")
    parser.add_argument("--s-lib", type=Path, required=True, help="folder of the S library's Liberty")
    parser.add_argument("--t-lib", type=Path, required=True, help="folder of the T library's Liberty")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="the pending list")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the median table")
    parser.add_argument("--side-corner", default=SIDE_CORNER, help="corner of the side-by-side table")
    parser.add_argument("--slew-ns", type=float, default=SIDE_SLEW_NS, help="input slew of the side-by-side table")
    parser.add_argument("--load-pf", type=float, default=SIDE_LOAD_PF, help="load of the side-by-side table")
    parser.add_argument("--out", type=Path, help="reStructuredText report to write (default: standard output)")
    return parser


def command_line(arguments):
    words = ["python -m sarto.characterisation.reference_report", "--signoff", shown_path(arguments.signoff),
             "--kit-lib", shown_path(arguments.kit_lib), "--hd-ref-lib", shown_path(arguments.hd_ref_lib),
             "--s-lib", shown_path(arguments.s_lib), "--t-lib", shown_path(arguments.t_lib),
             "--pending", shown_path(arguments.pending), "--corners", *arguments.corners,
             "--side-corner", arguments.side_corner, "--slew-ns", f"{arguments.slew_ns:.7g}",
             "--load-pf", f"{arguments.load_pf:.7g}"]
    if arguments.out:
        words += ["--out", shown_path(arguments.out)]
    return " ".join(words)


def report(arguments):
    run = read_run(arguments.signoff)
    corners = []
    for corner in arguments.corners:
        entries = read_reference(arguments.signoff / "models" / f"reference.{corner}.csv")
        corners.append(corner_error(corner, corner_median(run, corner), entries))
    pending = read_pending(arguments.pending, run.name)
    corner = arguments.side_corner
    libraries = [(arguments.kit_lib / f"{KIT_LIBRARY}__{corner}.lib", f"{KIT_LIBRARY}__"),
                 (arguments.hd_ref_lib / f"{run.name}__{corner}.lib", f"{KIT_LIBRARY}__"),
                 (arguments.s_lib / f"sarto_s__{corner}.lib", "sarto_s__"),
                 (arguments.t_lib / f"sarto_t__{corner}.lib", "sarto_t__")]
    side = side_by_side(libraries, SIDE_CELLS, arguments.slew_ns, arguments.load_pf)
    return render(run, corners, pending, side, arguments, command_line(arguments))


def main(argv=None):
    return command(argv, parser, lambda arguments: {"report": report(arguments)}, "report", ReportError)


if __name__ == "__main__":
    sys.exit(main())
