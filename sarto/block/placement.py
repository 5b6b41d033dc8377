"""The cells that a block's DEF places, counted by master."""

import re
from collections import Counter

from .. import BuildError, read_text

COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)\b.*;$")
SECTION_START = re.compile(r"COMPONENTS\s+(\d+)\s*;$")


class PlacementError(BuildError):
    """The DEF cannot be read as a placed block."""


def placed_masters(path):
    """Instances of each master in the COMPONENTS section of the DEF."""
    text = read_text(path, "DEF", PlacementError)
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if SECTION_START.match(line)]
    if len(starts) != 1:
        raise PlacementError(f"{path}: {len(starts)} COMPONENTS sections where one is due")
    start = starts[0]
    declared = int(SECTION_START.match(lines[start]).group(1))
    try:
        end = lines.index("END COMPONENTS", start)
    except ValueError:
        raise PlacementError(f"{path}: the COMPONENTS section has no end") from None

    masters = Counter()
    statement = ""
    for index in range(start + 1, end):
        statement = f"{statement} {lines[index]}".strip()
        if not statement.endswith(";"):
            continue
        match = COMPONENT.match(statement)
        if not match:
            raise PlacementError(f"{path}:{index + 1}: cannot read the component '{statement}'")
        masters[match.group(2)] += 1
        statement = ""
    if statement:
        raise PlacementError(f"{path}:{end + 1}: the last component has no ';'")
    if sum(masters.values()) != declared:
        raise PlacementError(f"{path}: {sum(masters.values())} components where the section "
                             f"declares {declared}")
    return masters


def netlist_cell(path):
    """The name of the first subcircuit of a SPICE netlist."""
    text = read_text(path, "netlist", PlacementError)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise PlacementError(f"{path}: a .subckt line names no cell")
            return words[1]
    raise PlacementError(f"{path}: no .subckt in the netlist")
