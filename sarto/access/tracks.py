"""The met1 tracks that a cell leaves to the router, read from its LEF.

A track is the kit's horizontal met1 track (y = 0.17 + 0.34 k um in cell coordinates). A router
wire of least met1 width on a track is blocked wherever it would come within met1 spacing of a
met1 shape of the cell, pins, obstructions and rails alike, measured square as Magic measures it.
A track is open where such a wire can cross the whole cell. A shape spoils a track when it blocks
the track's wire without lying on it: a line end that stops between two tracks, 0.125 um from the
next wire, takes a track from the router and gives it nothing."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..layout import rules as rule_table
from ..layout import template as row_template
from ..rst import command, list_table
from .checker import AccessError, Rect, pick_kit_cells, read_macros
from .compare import add_lef_arguments, shown_files, shown_path


@dataclass(frozen=True)
class Tracks:
    cell: str
    inner: list                 # track indices k whose wire lies inside the cell and off the rails
    open: list                  # tracks a wire can cross the whole cell on
    spoilt: list                # tracks blocked by a shape that does not lie on them
    free_nm: int                # length of the inner tracks' wires left free, summed
    length_nm: int              # length of the inner tracks' wires, summed

    @property
    def free_share(self):
        return self.free_nm / self.length_nm if self.length_nm else 0.0


def met1_shapes(macro):
    """Every met1 rectangle of the cell: its obstructions, its signal pins and its rails."""
    shapes = list(macro.obstruction_met1)
    for pin in macro.pins.values():
        shapes.extend(pin.met1)
    return shapes


def touching(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def groups(shapes):
    """The shapes joined into their connected pieces of metal, because the LEF cuts a pad and its
    wire into separate rectangles."""
    group_of = list(range(len(shapes)))

    def root(index):
        while group_of[index] != index:
            group_of[index] = group_of[group_of[index]]
            index = group_of[index]
        return index

    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            if touching(shapes[first], shapes[second]):
                group_of[root(first)] = root(second)
    pieces = {}
    for index, shape in enumerate(shapes):
        pieces.setdefault(root(index), []).append(shape)
    return list(pieces.values())


def blocked_length(intervals, width):
    """Length of the union of intervals, clipped to 0..width."""
    total, reach = 0, 0
    for low, high in sorted((max(low, 0), min(high, width)) for low, high in intervals):
        if high <= low:
            continue
        low = max(low, reach)
        if high > low:
            total += high - low
            reach = high
    return total


def measure(macro, offset, pitch, wire_width, spacing):
    """Open, spoilt and free track length of one cell; a rail is a met1 shape like any other."""
    if macro.size is None:
        raise AccessError(f"{macro.path}:{macro.line}: MACRO {macro.name} has no SIZE")
    width, height = macro.size
    pieces = groups(met1_shapes(macro))
    rails = [shape for pin in macro.pins.values() if not pin.is_signal for shape in pin.met1]
    half = wire_width // 2

    inner, open_tracks, spoilt = [], [], []
    free = length = 0
    k = 0
    while offset + pitch * k + half <= height:
        y = offset + pitch * k
        wire = Rect(0, y - half, width, y + half)
        k += 1
        near = [shape for piece in pieces for shape in piece
                if max(shape.y0 - wire.y1, wire.y0 - shape.y1) < spacing and shape.x0 < width and shape.x1 > 0]
        lying = [piece for piece in pieces
                 if any(shape.y0 < wire.y1 and wire.y0 < shape.y1 and shape.x0 < width and shape.x1 > 0
                        for shape in piece)]
        # tracks under a rail belong to the rail
        if any(shape in rails and shape.x0 <= 0 and shape.x1 >= width and shape.y0 < wire.y1 and wire.y0 < shape.y1
               for shape in near):
            continue
        inner.append(k - 1)
        blocked = blocked_length([(shape.x0 - spacing, shape.x1 + spacing) for shape in near], width)
        length += width
        free += width - blocked
        if not near:
            open_tracks.append(k - 1)
        if any(all(shape not in piece for piece in lying) for shape in near):
            spoilt.append(k - 1)
    return Tracks(macro.name, inner, open_tracks, spoilt, free, length)


def measure_cells(macros, template_name, rules=None):
    rules = rules or rule_table.load()
    template = row_template.load(template_name)
    return [measure(macro, template.track_offset, template.track_pitch, rules.met1_width, rules.met1_spacing)
            for macro in macros]


# REPORT

def track_list(tracks):
    return ", ".join(str(k) for k in tracks) if tracks else "none"


def render(libraries, command_line):
    """libraries: (label, template name, [Tracks]) in the order shown."""
    lines = [f".. Generated by {command_line}",
             "   Do not edit. Run the command again after the LEF changes.", "",
             "Open met1 tracks", "================", "",
             "The met1 tracks that each cell leaves to the router, counted by ``sarto.access.tracks`` "
             "from the LEF. Track k lies at y = 0.17 + 0.34 k um. A track is open when a wire of "
             "least met1 width (0.14 um) crosses the whole cell at met1 spacing (0.14 um) from every "
             "met1 shape of the cell, and spoilt when a shape blocks it without lying on it. Tracks "
             "under the rails are not counted. The free share is the length of the inner tracks "
             "that such a wire can use, over their whole length.", ""]
    rows = []
    for label, _, measured in libraries:
        for tracks in measured:
            rows.append((label, tracks.cell, f"{len(tracks.open)} of {len(tracks.inner)}",
                         track_list(tracks.open), track_list(tracks.spoilt),
                         f"{100 * tracks.free_share:.0f} %"))
    lines += list_table(("library", "cell", "open", "open tracks", "spoilt tracks", "free share"), rows)
    return "\n".join(lines[:-1]) + "\n"


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(prog="python -m sarto.access.tracks",
                                     description="List the met1 tracks that each cell leaves open.")
    add_lef_arguments(parser)
    parser.add_argument("--out", type=Path, help="reStructuredText report to write (default: standard output)")
    return parser


def report(arguments):
    libraries = [("S", "s", measure_cells(read_macros(arguments.s_lef), "s")),
                 ("T", "t", measure_cells(read_macros(arguments.t_lef), "t")),
                 ("kit", "s", measure_cells(pick_kit_cells(read_macros([arguments.kit_lef]), arguments.kit_cells,
                                                          arguments.kit_lef), "s"))]
    words = ["python -m sarto.access.tracks", "--s-lef", shown_files(arguments.s_lef),
             "--t-lef", shown_files(arguments.t_lef), "--kit-lef", shown_path(arguments.kit_lef),
             "--kit-cells", *arguments.kit_cells]
    if arguments.out:
        words += ["--out", shown_path(arguments.out)]
    return render(libraries, " ".join(words))


def main(argv=None):
    return command(argv, parser, lambda arguments: {"report": report(arguments)}, "report", AccessError)


if __name__ == "__main__":
    sys.exit(main())
