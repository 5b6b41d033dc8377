import re
import tomllib

import pytest

from sarto import ROOT, build
from sarto.layout import magic, stick
from sarto.layout.column_order import ColumnOrderError, check, ext_path, layout_fingers

TEMPLATES = sorted(path.stem for path in (ROOT / "tech" / "templates").glob("*.toml"))
CELLS = [cell for cell in tomllib.loads((ROOT / "cells" / "cells.toml").read_text())
         if stick.stick_path(cell).is_file()]


def original(cell):
    return stick.parse(stick.stick_path(cell))


def built_copy(tmp_path, cell):
    """A copy of the cell's .ext from the last `make lib` on S, as (path, text)."""
    text = ext_path("s", cell).read_text()
    path = tmp_path / f"sarto_s__{cell}.ext"
    path.write_text(text)
    return path, text


def exchange_x(path, text, row, first, second):
    """Trade the x of two fingers of one row, given by their places in x order."""
    fingers = layout_fingers(path)[row]
    lines = text.splitlines(keepends=True)
    for one, other in ((fingers[first], fingers[second]), (fingers[second], fingers[first])):
        words = lines[one.line - 1].split(" ")
        words[3] = str(other.x)
        lines[one.line - 1] = " ".join(words)
    path.write_text("".join(lines))
    return fingers


def exchange_columns(text, first, second):
    """The stick with two column lines traded, and each horizontal wire from one to the other
    turned round, so that it still runs left to right."""
    lines = text.splitlines(keepends=True)
    places = [index for label in (first, second) for index, line in enumerate(lines)
              if line.split()[:2] == ["gate", label]]
    lines[places[0]], lines[places[1]] = lines[places[1]], lines[places[0]]
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["wire"] and len(words) == 6 and {words[4], words[5]} == {first, second}:
            words[4], words[5] = words[5], words[4]
            lines[index] = " ".join(words) + "\n"
    return "".join(lines)


# BUILT LIBRARY

@pytest.mark.parametrize("template", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_keeps_the_stick_column_order(template, cell):
    path = ext_path(template, cell)
    assert path.is_file(), f"{path}: not built by make lib"
    assert path.stat().st_mtime >= stick.stick_path(cell).stat().st_mtime, \
        f"{path}: older than its stick, run make lib"
    check(original(cell), path, f"{template}/{cell}")


# SWAPPED COLUMNS

def test_two_fingers_of_different_gates_exchanged_in_the_layout_fail(tmp_path):
    path, text = built_copy(tmp_path, "xor2_4")
    exchange_x(path, text, "n", 3, 4)
    with pytest.raises(ColumnOrderError, match=r"s/xor2_4 n row, finger 4 at x = \d+: "
                                               r"stick column gA \(MNOAI_A\.0, gate A,.* "
                                               r"but layout gate B,"):
        check(original("xor2_4"), path, "s/xor2_4")


def test_two_gate_columns_exchanged_in_the_stick_fail_once_built(tmp_path):
    swapped = tmp_path / "xor2_4.stick"
    swapped.write_text(exchange_columns(stick.stick_path("xor2_4").read_text(), "ga", "gb"))
    (tmp_path / "mag").mkdir()
    build.layout("s", "xor2_4", stick_file=swapped, mag_dir=tmp_path / "mag")
    magic.run(tmp_path / "mag" / "sarto_s__xor2_4.mag", tmp_path / "run")

    with pytest.raises(ColumnOrderError, match=r"s/xor2_4 n row, finger 1 .*: "
                                               r"stick column ga \(MNNAND_A\.0, gate A,.* "
                                               r"but layout gate B,"):
        check(original("xor2_4"), tmp_path / "run" / "sarto_s__xor2_4.ext", "s/xor2_4")


def test_fingers_of_one_device_on_the_same_nets_may_trade_places(tmp_path):
    path, text = built_copy(tmp_path, "xor2_4")
    before = exchange_x(path, text, "n", 5, 6)
    after = layout_fingers(path)["n"]
    assert (after[5].line, after[6].line) == (before[6].line, before[5].line)
    check(original("xor2_4"), path, "s/xor2_4")

    exchanged = tmp_path / "xor2_4.stick"
    exchanged.write_text(exchange_columns(stick.stick_path("xor2_4").read_text(), "g0", "g2"))
    check(stick.parse(exchanged), ext_path("s", "xor2_4"), "s/xor2_4")


# UNREADABLE LAYOUTS

def test_garbled_device_line_fails_with_its_file_and_line(tmp_path):
    path, text = built_copy(tmp_path, "xor2_4")
    line = next(line for line in text.splitlines() if line.startswith("device"))
    path.write_text(text.replace(line, line.rsplit('"', 2)[0]))
    with pytest.raises(ColumnOrderError, match=re.escape(str(path)) + r":\d+: cannot read"):
        check(original("xor2_4"), path, "s/xor2_4")


def test_missing_layout_fails_with_its_file(tmp_path):
    path = tmp_path / "sarto_s__xor2_4.ext"
    with pytest.raises(ColumnOrderError, match=re.escape(str(path)) + ": extracted layout not found"):
        check(original("xor2_4"), path, "s/xor2_4")


def test_unknown_device_model_fails(tmp_path):
    path, text = built_copy(tmp_path, "xor2_4")
    path.write_text(text.replace("msubckt sky130_fd_pr__pfet_01v8_hvt ",
                                 "msubckt sky130_fd_pr__pfet_01v8 ", 1))
    with pytest.raises(ColumnOrderError, match="sky130_fd_pr__pfet_01v8 is in neither row"):
        check(original("xor2_4"), path, "s/xor2_4")


def test_layout_without_devices_fails_when_the_stick_has_gates(tmp_path):
    path, text = built_copy(tmp_path, "xor2_4")
    path.write_text("".join(line for line in text.splitlines(keepends=True)
                            if not line.startswith("device")))
    with pytest.raises(ColumnOrderError, match=re.escape(str(path)) + ": no devices"):
        check(original("xor2_4"), path, "s/xor2_4")
