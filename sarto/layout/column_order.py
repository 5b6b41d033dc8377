import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_text
from ..library import cell_name

BUILD = ROOT / "build"
ROWS = ("n", "p")
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
GENERATED = re.compile(r"^[A-Za-z0-9]+_n?[0-9]+_n?[0-9]+#$")    # Magic's own node names
TERMINAL = r'\s+"([^"]*)"\s+-?[0-9]+\s+\S+'
DEVICE = re.compile(r'^device\s+msubckt\s+(\S+)\s+(-?[0-9]+)\s+-?[0-9]+\s+-?[0-9]+\s+-?[0-9]+'
                    r'(?:\s+\w+=\S+)*\s+"[^"]*"' + TERMINAL * 3 + r'\s*$')


class ColumnOrderError(Exception):
    """A built layout breaks the stick's device column order, or cannot be read."""


@dataclass
class LayoutFinger:
    x: int                        # Magic units, lower left corner of the gate
    gate: str
    diffusion: tuple              # source and drain, in the order Magic wrote them
    line: int


@dataclass
class StickFinger:
    column: str
    finger: object                # stick.Finger
    diffusion: tuple              # strip nets left and right of the gate

    @property
    def gate(self):
        return self.finger.net


def ext_path(template, cell):
    """The .ext that `make lib` leaves for one cell of one template."""
    return BUILD / template / "run" / cell / f"{cell_name(template, cell)}.ext"


def layout_fingers(path):
    """Gate fingers of an extracted layout, by row and sorted by x.

    Raises ColumnOrderError for a missing file, a device line it cannot read, a model that
    belongs to neither row, or two fingers of one row at the same x."""
    path = Path(path)
    text = read_text(path, "extracted layout", ColumnOrderError)

    rows = {row: [] for row in ROWS}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("device"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ColumnOrderError(f"{path}:{number}: cannot read this device line")
        model, x, gate, first, second = match.groups()
        if model not in MODELS:
            raise ColumnOrderError(f"{path}:{number}: device model {model} is in neither row")
        rows[MODELS[model]].append(LayoutFinger(int(x), gate, (first, second), number))

    for row, fingers in rows.items():
        fingers.sort(key=lambda finger: finger.x)
        for left, right in zip(fingers, fingers[1:]):
            if left.x == right.x:
                raise ColumnOrderError(f"{path}:{right.line}: two {row} row fingers at "
                                       f"x = {right.x}, so their order is undefined")
    return rows


def stick_fingers(parsed):
    """Gate fingers of a parsed stick, by row and in column order, with their strip nets."""
    rows = {}
    for row in ROWS:
        placed = [column for column in parsed.columns
                  if column.kind in ("strip", "gate") and getattr(column, row) is not None]
        fingers = []
        for index, column in enumerate(placed):
            if column.kind != "gate":
                continue
            left = placed[index - 1] if index > 0 else None
            right = placed[index + 1] if index + 1 < len(placed) else None
            if left is None or right is None or left.kind != "strip" or right.kind != "strip":
                raise ColumnOrderError(f"{parsed.where(column.line)}: gate {column.label} "
                                       f"has no strip on each side in the {row} row")
            fingers.append(StickFinger(column.label, getattr(column, row),
                                       (getattr(left, row), getattr(right, row))))
        rows[row] = fingers
    return rows


def check(parsed, path, name):
    """Hold the finger order of the extracted layout at path equal to the stick's.

    The fingers of each row must match one for one, in x order, in gate net and in the
    unordered pair of diffusion nets, under one mapping of layout nets to stick nets that is
    one-to-one and keeps every labelled net by its own name. Raises ColumnOrderError at the
    first finger where no such mapping explains the fingers so far, with name (template/cell)
    at the head of the message."""
    layout = layout_fingers(path)
    stick = stick_fingers(parsed)

    if not any(layout.values()) and any(stick.values()):
        raise ColumnOrderError(f"{path}: no devices, but {parsed.path} places "
                               f"{sum(map(len, stick.values()))} gate fingers")
    for row in ROWS:
        if len(layout[row]) != len(stick[row]):
            raise ColumnOrderError(f"{name} {row} row: the stick has {len(stick[row])} gate "
                                   f"fingers and the layout {len(layout[row])} ({path})")

    pairs = [(row, position, stick[row][position], layout[row][position])
             for row in ROWS for position in range(len(stick[row]))]

    # Labels are bound to themselves up front, so that no generated net can take a stick
    # net that the layout names elsewhere.
    forward = {}
    for finger in (finger for row in ROWS for finger in layout[row]):
        for net in (finger.gate, *finger.diffusion):
            if not GENERATED.match(net):
                forward[net] = net
    backward = {net: net for net in forward}

    deepest = [0, dict(forward)]
    if _search(pairs, 0, forward, backward, deepest):
        return
    row, position, expected, found = pairs[deepest[0]]
    raise ColumnOrderError(f"{name} {row} row, finger {position + 1} at x = {found.x}: "
                           f"{_describe_stick(expected)} but {_describe_layout(found, deepest[1])}"
                           f" ({path}:{found.line})")


def _search(pairs, index, forward, backward, deepest):
    if index == len(pairs):
        return True
    if index > deepest[0]:
        deepest[:] = [index, dict(forward)]

    _, _, expected, found = pairs[index]
    first, second = found.diffusion
    orders = [(first, second)] if first == second else [(first, second), (second, first)]
    for diffusion in orders:
        added = _bind(zip((found.gate, *diffusion), (expected.gate, *expected.diffusion)),
                      forward, backward)
        if added is None:
            continue
        if _search(pairs, index + 1, forward, backward, deepest):
            return True
        _unbind(added, forward, backward)
    return False


def _bind(pairs, forward, backward):
    added = []
    for layout_net, stick_net in pairs:
        if forward.get(layout_net, stick_net) != stick_net \
                or backward.get(stick_net, layout_net) != layout_net:
            _unbind(added, forward, backward)
            return None
        if layout_net not in forward:
            forward[layout_net] = stick_net
            backward[stick_net] = layout_net
            added.append(layout_net)
    return added


def _unbind(added, forward, backward):
    for layout_net in added:
        del backward[forward.pop(layout_net)]


def _describe_stick(finger):
    left, right = finger.diffusion
    return (f"stick column {finger.column} ({finger.finger.device}.{finger.finger.index}, "
            f"gate {finger.gate}, diffusion {left} | {right})")


def _describe_layout(finger, mapping):
    def net(name):
        known = mapping.get(name)
        return name if known in (None, name) else f"{name} (as {known})"

    first, second = finger.diffusion
    return f"layout gate {net(finger.gate)}, diffusion {net(first)} | {net(second)}"
