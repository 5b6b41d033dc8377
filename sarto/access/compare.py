"""Pin access of every signal pin on template S, on template T and on the kit cell of the same
name, written as one reStructuredText page with the least count of each library and the T pins
under four points."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, provenance
from ..rst import command, list_table
from .checker import AccessError, Count, Grid, Via, count_pins, least, pick_kit_cells, read_macros

OUR_LIBRARIES = {"S": "sarto_s", "T": "sarto_t"}
WANTED_ON_T = 4                 # access points per T pin, reported and never enforced


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    s: int
    t: int
    kit: int | None


@dataclass(frozen=True)
class Comparison:
    rows: list
    least: dict                 # library label to (value, holders)
    under_on_t: list            # rows whose T count is under WANTED_ON_T


# CELLS BY BASE NAME

def base_name(macro, library=None):
    """The cell name after the library prefix (xor2_4 of sarto_t__xor2_4)."""
    prefix, separator, base = macro.name.partition("__")
    if not separator or not prefix or not base or (library and prefix != library):
        wanted = f"{library}__<cell>" if library else "<library>__<cell>"
        raise AccessError(f"{macro.path}:{macro.line}: MACRO {macro.name} is not named {wanted}")
    return base


def cells_by_base(macros, library=None):
    cells = {}
    for macro in macros:
        base = base_name(macro, library)
        if base in cells:
            raise AccessError(f"{macro.path}:{macro.line}: MACRO {macro.name} has the cell name {base} "
                              f"of {cells[base].name} in {cells[base].path}")
        cells[base] = macro
    return cells


def signal_pin_names(macro):
    return {pin.name for pin in macro.signal_pins()}


def check_same_cells(s_cells, t_cells):
    for base in sorted(s_cells.keys() ^ t_cells.keys()):
        on, off, macro = ("S", "T", s_cells[base]) if base in s_cells else ("T", "S", t_cells[base])
        raise AccessError(f"{macro.path}:{macro.line}: cell {base} is on {on} and not on {off}")

    for base in sorted(s_cells):
        s_macro, t_macro = s_cells[base], t_cells[base]
        s_pins, t_pins = signal_pin_names(s_macro), signal_pin_names(t_macro)
        for pin in sorted(s_pins ^ t_pins):
            on, off, macro = ("S", "T", s_macro) if pin in s_pins else ("T", "S", t_macro)
            other = t_macro if macro is s_macro else s_macro
            raise AccessError(f"{macro.path}:{macro.line}: cell {base} has signal pin {pin} on {on} "
                              f"and not on {off} ({other.path})")


def check_kit_cells(kit_cells, our_cells, kit_path):
    for base, macro in sorted(kit_cells.items()):
        if base not in our_cells:
            raise AccessError(f"{kit_path}: kit cell {macro.name} has no cell {base} on S and T to "
                              f"stand beside")
        ours, theirs = signal_pin_names(our_cells[base]), signal_pin_names(macro)
        if ours != theirs:
            raise AccessError(f"{kit_path}: kit cell {macro.name} has signal pins {' '.join(sorted(theirs))} "
                              f"and {our_cells[base].path} has {' '.join(sorted(ours))}")


# COUNTS

def library_counts(cells, label, grid, via):
    """Counts of every signal pin, with the cell named by its base name."""
    return [Count(label, base, count.pin, count.points)
            for base, macro in sorted(cells.items()) for count in count_pins([macro], label, grid, via)]


def compare(s_paths, t_paths, kit_path, kit_names):
    s_cells = cells_by_base(read_macros(s_paths), OUR_LIBRARIES["S"])
    t_cells = cells_by_base(read_macros(t_paths), OUR_LIBRARIES["T"])
    check_same_cells(s_cells, t_cells)

    kit_cells = cells_by_base(pick_kit_cells(read_macros([kit_path]), kit_names, kit_path))
    check_kit_cells(kit_cells, s_cells, kit_path)

    # kit cells have the S row height
    via = Via.from_rules()
    s_grid, t_grid = Grid.from_template("s"), Grid.from_template("t")
    counts = {"S": library_counts(s_cells, "S", s_grid, via),
              "T": library_counts(t_cells, "T", t_grid, via),
              "kit": library_counts(kit_cells, "kit", s_grid, via)}
    if not counts["S"]:
        files = ", ".join(str(path) for path in [*s_paths, *t_paths])
        raise AccessError(f"{files}: no signal pin in any MACRO")

    points = {label: {(count.cell, count.pin): count.points for count in library}
              for label, library in counts.items()}
    rows = [Row(count.cell, count.pin, count.points, points["T"][count.cell, count.pin],
                points["kit"].get((count.cell, count.pin)))
            for count in sorted(counts["S"], key=lambda count: (count.cell, count.pin))]
    return Comparison(rows=rows,
                      least={label: least(library) for label, library in counts.items() if library},
                      under_on_t=[row for row in rows if row.t < WANTED_ON_T])


# REPORT

def shown_path(path):
    """A path as it is typed: through $PDK_ROOT under the kit, relative inside the repository."""
    absolute = Path(os.path.abspath(path))
    kit_root = os.environ.get("PDK_ROOT")
    if kit_root:
        try:
            return "$PDK_ROOT/" + absolute.relative_to(os.path.abspath(kit_root)).as_posix()
        except ValueError:
            pass
    try:
        return absolute.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return absolute.as_posix()


def shown_files(paths, suffix="lef"):
    """Files as folder/*.suffix where they are every such file of their folder."""
    folders = {}
    for path in paths:
        absolute = Path(os.path.abspath(path))
        folders.setdefault(absolute.parent, set()).add(absolute)
    words = []
    for folder, files in sorted(folders.items()):
        if files == set(folder.glob(f"*.{suffix}")):
            words.append(shown_path(folder / f"*.{suffix}"))
        else:
            words.extend(sorted(shown_path(path) for path in files))
    return " ".join(words)


def command_line(arguments):
    words = ["python -m sarto.access.compare",
             "--s-lef", shown_files(arguments.s_lef),
             "--t-lef", shown_files(arguments.t_lef),
             "--kit-lef", shown_path(arguments.kit_lef),
             "--kit-cells", *arguments.kit_cells,
             "--s-build", shown_path(arguments.s_build),
             "--t-build", shown_path(arguments.t_build)]
    if arguments.out:
        words += ["--out", shown_path(arguments.out)]
    return " ".join(words)




def render(comparison, command, builds):
    """builds: the build records of S and T, as {label: (shown path, record)}."""
    made = " and ".join(f"the {label} build {provenance.describe(record)} (``{path}``)"
                        for label, (path, record) in builds.items())
    lines = [f".. Generated by {command}",
             "   Do not edit. Run the command again after the LEF changes.", "",
             "Pin access on S and T", "=====================", "",
             "Access points of every signal pin of our cells on template S, on template T and on the kit "
             "cell of the same name, counted by ``sarto.access.checker`` as ``doc/pin_access.rst`` describes. "
             "Kit cells have the S row height and are counted on the S grid. A dash marks a cell with "
             "no kit cell in the comparison.", "",
             f"Our LEF is that of {made}.", ""]
    lines += list_table(("cell", "pin", "S", "T", "kit"),
                   [(row.cell, row.pin, row.s, row.t, row.kit) for row in comparison.rows])

    lines += ["Least count", "-----------", ""]
    least_rows = []
    for label, (value, holders) in comparison.least.items():
        least_rows.append((label, value, ", ".join(f"{cell} {pin}" for cell, pin in holders)))
    lines += list_table(("library", "least", "at"), least_rows)

    lines += [f"T pins under {WANTED_ON_T}", "-" * len(f"T pins under {WANTED_ON_T}"), "",
              f"We want at least {WANTED_ON_T} access points on every T pin, and this is a figure "
              "to track, not a pass mark.", ""]
    if comparison.under_on_t:
        lines += [f"- {row.cell} {row.pin}, {row.t} points" for row in comparison.under_on_t] + [""]
    else:
        lines += [f"Every T pin has {WANTED_ON_T} or more.", ""]
    return "\n".join(lines[:-1]) + "\n"


# COMMAND LINE

def add_lef_arguments(parser):
    """The LEF files of S, T and the kit, and the kit's cells, which every side-by-side report reads."""
    parser.add_argument("--s-lef", nargs="+", type=Path, required=True, help="LEF files of our cells on S")
    parser.add_argument("--t-lef", nargs="+", type=Path, required=True, help="LEF files of our cells on T")
    parser.add_argument("--kit-lef", type=Path, required=True, help="the kit's library LEF")
    parser.add_argument("--kit-cells", nargs="+", required=True, help="kit MACROs to set beside ours")


def parser():
    parser = argparse.ArgumentParser(prog="python -m sarto.access.compare",
                                     description="Put the pin access of S, T and the kit side by side.")
    add_lef_arguments(parser)
    parser.add_argument("--s-build", type=Path, required=True, help="build record of the S LEF")
    parser.add_argument("--t-build", type=Path, required=True, help="build record of the T LEF")
    parser.add_argument("--out", type=Path, help="reStructuredText report to write (default: standard output)")
    return parser


def report(arguments):
    comparison = compare(arguments.s_lef, arguments.t_lef, arguments.kit_lef, arguments.kit_cells)
    builds = {label: (shown_path(path), provenance.read_build_record(path, AccessError))
              for label, path in (("S", arguments.s_build), ("T", arguments.t_build))}
    return render(comparison, command_line(arguments), builds)


def main(argv=None):
    return command(argv, parser, lambda arguments: {"report": report(arguments)}, "report", AccessError)


if __name__ == "__main__":
    sys.exit(main())
