import re
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, read_toml

CELLS_FILE = ROOT / "cells" / "cells.toml"
CELLS_SHOWN = CELLS_FILE.relative_to(ROOT).as_posix()
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}    # logic level of each supply port

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SIZED_LITERAL = re.compile(r"\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+")
EXPRESSION_CHARACTERS = re.compile(r"[A-Za-z0-9_'~!&|^()?:=<> ]+")


class CellTableError(BuildError):
    pass


def cell_name(template_name, cell):
    """The name of a cell built on a template, for its views and its subcircuit."""
    return f"sarto_{template_name}__{cell}"


@dataclass(frozen=True)
class CellModel:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: dict[str, str]
    drive: int | None = None           # drive strength, where the name gives none

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(port for port in self.ports if port not in SUPPLY_LEVELS)

    @property
    def supply_ports(self) -> tuple[str, ...]:
        return tuple(port for port in self.ports if port in SUPPLY_LEVELS)


# READING CELLS.TOML

def load_cells(path: Path = CELLS_FILE) -> dict[str, CellModel]:
    table = read_toml(path, "cell table", CellTableError)

    cells = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise CellTableError(f"{path}: [{name}] is not a table")
        cells[name] = parse_cell(path, name, entry)
    return cells


def load_cell(name: str, path: Path = CELLS_FILE) -> CellModel:
    cells = load_cells(path)
    if name not in cells:
        raise CellTableError(f"{path}: no cell '{name}'")
    return cells[name]


def parse_cell(path: Path, name: str, entry: dict) -> CellModel:
    where = f"{path}: [{name}]"
    if not IDENTIFIER.fullmatch(name):
        raise CellTableError(f"{where}: cell name is not a Verilog identifier")

    unknown_keys = set(entry) - {"ports", "inputs", "outputs", "drive"}
    if unknown_keys:
        raise CellTableError(f"{where}: unknown keys {sorted(unknown_keys)}")
    for key in ("ports", "inputs", "outputs"):
        if key not in entry:
            raise CellTableError(f"{where}: missing '{key}'")

    ports = string_list(where, "ports", entry["ports"])
    inputs = string_list(where, "inputs", entry["inputs"])
    outputs = entry["outputs"]
    if not isinstance(outputs, dict) or not all(isinstance(value, str) for value in outputs.values()):
        raise CellTableError(f"{where}: 'outputs' must map each output to an expression string")

    # Port checks
    for port in ports:
        if not IDENTIFIER.fullmatch(port):
            raise CellTableError(f"{where}: port '{port}' is not a Verilog identifier")
    duplicates = sorted({port for port in ports if ports.count(port) > 1})
    if duplicates:
        raise CellTableError(f"{where}: ports listed twice: {duplicates}")
    for kind, names in (("input", inputs), ("output", list(outputs))):
        for port in names:
            if port not in ports:
                raise CellTableError(f"{where}: {kind} '{port}' is not in ports")
            if port in SUPPLY_LEVELS:
                raise CellTableError(f"{where}: supply port '{port}' given as {kind}")
    both = sorted(set(inputs) & set(outputs))
    if both:
        raise CellTableError(f"{where}: ports both input and output: {both}")
    undriven = [port for port in ports if port not in SUPPLY_LEVELS and port not in inputs and port not in outputs]
    if undriven:
        raise CellTableError(f"{where}: ports neither input nor output: {undriven}")

    # Expression checks
    for output, expression in outputs.items():
        if not expression.strip() or not EXPRESSION_CHARACTERS.fullmatch(expression):
            raise CellTableError(f"{where}: output '{output}' has an unsupported expression '{expression}'")
        for identifier in IDENTIFIER.findall(SIZED_LITERAL.sub(" ", expression)):
            if identifier not in inputs:
                raise CellTableError(f"{where}: output '{output}' uses '{identifier}', which is not an input")

    drive = entry.get("drive")
    if drive is not None and (not isinstance(drive, int) or isinstance(drive, bool) or drive < 1):
        raise CellTableError(f"{where}: 'drive' must be a whole number of 1 or more")

    return CellModel(name, tuple(ports), tuple(inputs), dict(outputs), drive)


def string_list(where: str, key: str, value) -> list[str]:
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise CellTableError(f"{where}: '{key}' must be a list of strings")
    return list(value)
