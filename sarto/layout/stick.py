import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT, BuildError

CELL_DIR = ROOT / "cells"
LAYERS = ("li1", "met1")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SLOT = re.compile(r"^(n|mid|p):([0-9]+)$")
FINGER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+):([A-Za-z_][A-Za-z0-9_]*)$")


@dataclass
class Device:
    name: str
    kind: str                     # nfet or pfet
    fingers: int
    line: int


@dataclass
class Finger:
    device: str
    index: int
    net: str                      # gate net


@dataclass
class Column:
    kind: str                     # strip, gate or tap
    label: str
    p: object                     # net name, Finger or None
    n: object
    line: int


@dataclass
class Wire:
    net: str
    layer: str
    line: int
    slot: tuple = None            # horizontal: (band, index)
    start: str = None             # horizontal: column labels
    end: str = None
    column: str = None            # vertical: column label
    slots: tuple = None           # vertical: two (band, index)

    @property
    def vertical(self):
        return self.column is not None


@dataclass
class Pin:
    net: str
    slot: tuple
    line: int
    column: str = None            # a vertical pin: its li1 at this column, on the access grid


@dataclass
class Stick:
    path: Path
    cell: str = None
    devices: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def where(self, line):
        return f"{self.path}:{line}"

    def column_index(self, label, line):
        for index, column in enumerate(self.columns):
            if column.label == label:
                return index
        raise BuildError(f"{self.where(line)}: unknown column {label!r}")

    @property
    def is_tap(self):
        return any(column.kind == "tap" for column in self.columns)


def _slot(text, where):
    match = SLOT.match(text)
    if not match:
        raise BuildError(f"{where}: {text!r} is not a slot such as n:0, mid:1 or p:2")
    return (match.group(1), int(match.group(2)))


def _net(text, where):
    if text == "-":
        return None
    if not NAME.match(text):
        raise BuildError(f"{where}: {text!r} is not a net name")
    return text


def _finger(text, where):
    if text == "-":
        return None
    match = FINGER.match(text)
    if not match:
        raise BuildError(f"{where}: {text!r} is not a finger such as MN.0:A")
    return Finger(match.group(1), int(match.group(2)), match.group(3))


def parse(path, sizes=None):
    """Read a stick file. sizes maps device name to (width, fingers) and is checked when given."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BuildError(f"{path}: stick file not found") from None

    stick = Stick(path)
    labels = set()
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        where = stick.where(number)
        keyword, args = line[0], line[1:]

        if keyword == "cell":
            if len(args) != 1 or not NAME.match(args[0]) or stick.cell:
                raise BuildError(f"{where}: expected one 'cell NAME' line")
            stick.cell = args[0]

        elif keyword == "device":
            if len(args) != 3 or not NAME.match(args[0]) or args[1] not in ("nfet", "pfet") \
                    or not args[2].isdigit() or int(args[2]) < 1:
                raise BuildError(f"{where}: expected 'device NAME nfet|pfet FINGERS'")
            if args[0] in stick.devices:
                raise BuildError(f"{where}: device {args[0]} is declared twice")
            stick.devices[args[0]] = Device(args[0], args[1], int(args[2]), number)

        elif keyword in ("strip", "gate", "tap"):
            if len(args) != 3 or not NAME.match(args[0]):
                raise BuildError(f"{where}: expected '{keyword} LABEL P N'")
            if args[0] in labels:
                raise BuildError(f"{where}: column {args[0]} is declared twice")
            labels.add(args[0])
            read = _finger if keyword == "gate" else _net
            p, n = read(args[1], where), read(args[2], where)
            if p is None and n is None:
                raise BuildError(f"{where}: column {args[0]} is empty in both rows")
            if keyword == "tap" and (p is None or n is None):
                raise BuildError(f"{where}: a tap column needs a well net and a substrate net")
            stick.columns.append(Column(keyword, args[0], p, n, number))

        elif keyword == "wire":
            if len(args) != 5 or not NAME.match(args[0]) or args[1] not in LAYERS:
                raise BuildError(f"{where}: expected 'wire NET li1|met1 SLOT FROM TO' "
                                 f"or 'wire NET li1|met1 COLUMN SLOT SLOT'")
            if ":" in args[2]:
                stick.wires.append(Wire(args[0], args[1], number, slot=_slot(args[2], where),
                                        start=args[3], end=args[4]))
            else:
                stick.wires.append(Wire(args[0], args[1], number, column=args[2],
                                        slots=(_slot(args[3], where), _slot(args[4], where))))

        elif keyword == "pin":
            if len(args) not in (2, 3) or not NAME.match(args[0]):
                raise BuildError(f"{where}: expected 'pin NET SLOT [COLUMN]'")
            stick.pins.append(Pin(args[0], _slot(args[1], where), number,
                                  args[2] if len(args) == 3 else None))

        else:
            raise BuildError(f"{where}: unknown keyword {keyword!r}")

    if not stick.cell:
        raise BuildError(f"{path}: no 'cell' line")
    if not stick.columns:
        raise BuildError(f"{path}: no columns")
    _check(stick, sizes)
    return stick


def _check(stick, sizes):
    # column references
    for wire in stick.wires:
        if wire.vertical:
            stick.column_index(wire.column, wire.line)
        else:
            first = stick.column_index(wire.start, wire.line)
            last = stick.column_index(wire.end, wire.line)
            if first > last:
                raise BuildError(f"{stick.where(wire.line)}: {wire.start} lies right of {wire.end}")

    # one pin line per net
    pin_lines = {}
    for pin in stick.pins:
        if pin.net in pin_lines:
            raise BuildError(f"{stick.where(pin.line)}: pin {pin.net} is given twice, first on "
                             f"line {pin_lines[pin.net]}")
        pin_lines[pin.net] = pin.line
        if pin.column is not None:
            stick.column_index(pin.column, pin.line)

    # fingers against devices
    seen = {}
    for column in stick.columns:
        if column.kind != "gate":
            continue
        for row, finger in (("p", column.p), ("n", column.n)):
            if finger is None:
                continue
            device = stick.devices.get(finger.device)
            where = stick.where(column.line)
            if device is None:
                raise BuildError(f"{where}: unknown device {finger.device}")
            if (device.kind == "nfet") != (row == "n"):
                raise BuildError(f"{where}: {device.kind} {device.name} placed in the {row} row")
            if finger.index >= device.fingers:
                raise BuildError(f"{where}: {device.name} has {device.fingers} fingers, "
                                 f"not finger {finger.index}")
            key = (finger.device, finger.index)
            if key in seen:
                raise BuildError(f"{where}: finger {device.name}.{finger.index} placed twice")
            seen[key] = column
    for device in stick.devices.values():
        for index in range(device.fingers):
            if (device.name, index) not in seen:
                raise BuildError(f"{stick.where(device.line)}: finger {device.name}.{index} "
                                 f"is never placed")

    # device list against the sizes file
    if sizes is not None:
        for name, device in stick.devices.items():
            if name not in sizes:
                raise BuildError(f"{stick.where(device.line)}: device {name} is not in the sizes file")
            if sizes[name][1] != device.fingers:
                raise BuildError(f"{stick.where(device.line)}: {name} has {device.fingers} fingers "
                                 f"here and {sizes[name][1]} in the sizes file")
        for name in sizes:
            if name not in stick.devices:
                raise BuildError(f"{stick.path}: sizes file names {name}, which the stick lacks")


def stick_path(cell):
    return CELL_DIR / f"{cell}.stick"
