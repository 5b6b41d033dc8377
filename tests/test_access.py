import os
import subprocess
import sys
from pathlib import Path

import pytest

from sarto import kit_file
from sarto.access.checker import AccessError, Grid, Via, access_points, read_lef
from sarto.layout.rules import load as load_rules
from sarto.layout.template import load as load_template

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "access"
XOR2_4 = REPO / "tests" / "fixtures" / "access" / "sky130_fd_sc_hd__xor2_4.lef"


def counts(path):
    grid, via = Grid.from_template("s"), Via.from_rules()
    return {(macro.name, pin.name): len(access_points(macro, pin, grid, via))
            for macro in read_lef(path) for pin in macro.signal_pins()}


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    command = [sys.executable, "-m", "sarto.access.checker", *map(str, arguments)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, env=environment)


def kit_lef():
    return kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "kit LEF")


# POINTS ON LI1

def test_pin_whose_li1_covers_one_grid_point_has_one():
    assert counts(CASES / "one_point.lef") == {("access_one_point", "A"): 1}


def test_pin_just_wide_enough_for_two_grid_points_has_two():
    assert counts(CASES / "two_points.lef") == {("access_two_points", "A"): 2}


def test_pin_five_nm_too_narrow_for_the_second_point_has_one():
    assert counts(CASES / "two_points_short.lef") == {("access_two_points_short", "A"): 1}


def test_rectilinear_polygon_on_li1_is_split_into_rectangles():
    # Bar along y = 1.19 holds x = 0.69 and 1.15; the leg up x = 0.69 holds y = 1.53 and 1.87.
    assert counts(CASES / "polygon_li1.lef") == {("access_polygon", "A"): 4}


# MET1 SPACING

def test_pad_five_nm_inside_rail_spacing_is_refused_and_one_at_spacing_is_counted():
    rules = load_rules()
    template = load_template("s")
    y = template.track_offset + template.track_pitch

    # half the mcon (ct.1), plus its met1 side enclosure (m1.4), plus met1 spacing (m1.2)
    rail_top = y - rules.mcon_size // 2 - rules.met1_mcon_enclosure - rules.met1_spacing

    at_spacing = read_lef(CASES / "rail_at_spacing.lef")[0]
    too_close = read_lef(CASES / "rail_too_close.lef")[0]
    assert max(rect.y1 for rect in at_spacing.pins["VGND"].met1) == rail_top
    assert max(rect.y1 for rect in too_close.pins["VGND"].met1) == rail_top + 5
    assert counts(CASES / "rail_at_spacing.lef") == {("access_rail_at_spacing", "A"): 1}
    assert counts(CASES / "rail_too_close.lef") == {("access_rail_too_close", "A"): 0}


def test_obstruction_met1_blocks_a_point():
    assert counts(CASES / "obs_met1.lef") == {("access_obs_met1", "A"): 2}


def test_met1_of_another_pin_blocks_a_point_and_a_pin_without_li1_has_none():
    assert counts(CASES / "other_pin_met1.lef") == {("access_other_pin_met1", "A"): 2,
                                                   ("access_other_pin_met1", "B"): 0}


def test_pin_own_met1_does_not_block_its_points():
    assert counts(CASES / "own_met1.lef") == {("access_own_met1", "A"): 3}


# LEAST COUNT

@pytest.mark.parametrize("files", [["one_point.lef", "two_points.lef"], ["two_points.lef", "one_point.lef"],
                                   ["pair_one_then_two.lef"], ["pair_two_then_one.lef"]])
def test_least_count_does_not_depend_on_reading_order(tmp_path, files):
    report = tmp_path / "report.md"
    result = run("--lef", *(CASES / name for name in files), "--report", report)

    assert result.returncode == 0, result.stderr
    assert result.stdout == "least_points = 1\n"
    cell = "access_one_point" if len(files) == 2 else "access_pair_one"
    assert report.read_text().splitlines()[-1] == f"Least count over our cells: 1, at {cell} A."


def test_cell_without_signal_pins_does_not_enter_the_least_count():
    result = run("--lef", CASES / "tap_only.lef", CASES / "two_points.lef")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "least_points = 2\n"


def test_kit_cells_never_enter_the_least_count(tmp_path):
    report = tmp_path / "deeper" / "report.md"
    result = run("--lef", CASES / "two_points.lef", "--kit-lef", XOR2_4,
                 "--kit-cells", "sky130_fd_sc_hd__xor2_4", "--report", report)

    assert result.returncode == 0, result.stderr
    assert result.stdout == "least_points = 2\n"
    rows = [line for line in report.read_text().splitlines() if line.startswith("| ours") or line.startswith("| kit")]
    assert rows == ["| ours | access_two_points | A | 2 |",
                    "| kit | sky130_fd_sc_hd__xor2_4 | A | 7 |",
                    "| kit | sky130_fd_sc_hd__xor2_4 | B | 4 |",
                    "| kit | sky130_fd_sc_hd__xor2_4 | X | 0 |"]


# FAILURES

def test_files_without_any_signal_pin_fail():
    result = run("--lef", CASES / "tap_only.lef")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no signal pin" in result.stderr


@pytest.mark.parametrize("name, line, phrase", [
    ("absent.lef", None, "not found"),
    ("rect_three_numbers.lef", 17, "RECT needs four numbers"),
    ("unknown_in_port.lef", 17, "cannot parse 'WIDTH 0.170 ;' in PORT"),
    ("unclosed_macro.lef", 36, "MACRO access_unclosed of line 5 is not closed"),
    ("polygon_slanted.lef", 17, "cannot be split into rectangles"),
])
def test_missing_or_garbled_lef_fails_with_file_and_line(name, line, phrase):
    result = run("--lef", CASES / name)
    location = f"{name}:{line}:" if line else f"{name}:"

    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert location in result.stderr
    assert phrase in result.stderr


def test_kit_cell_absent_from_the_kit_lef_fails():
    result = run("--lef", CASES / "two_points.lef", "--kit-lef", XOR2_4,
                 "--kit-cells", "sky130_fd_sc_hd__xor2_4", "sky130_fd_sc_hd__nocell")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no MACRO sky130_fd_sc_hd__nocell" in result.stderr


def test_reader_refuses_a_file_without_a_macro(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(AccessError, match="no MACRO"):
        read_lef(empty)


# KIT CELL BY HAND

def test_xor2_4_fixture_is_the_kit_macro_unchanged():
    def block(text):
        lines = text.splitlines()
        start = lines.index("MACRO sky130_fd_sc_hd__xor2_4")
        return lines[start:lines.index("END sky130_fd_sc_hd__xor2_4", start) + 1]

    assert block(XOR2_4.read_text()) == block(kit_lef().read_text())


def test_xor2_4_pin_a_count_matches_the_count_from_its_rectangles():
    # Cut 0.17 square, pads 0.29 x 0.23 (long in x) or 0.23 x 0.29 (long in y), met1 spacing 0.14.
    #
    # li1 of pin A, and the grid points whose cut lies on it:
    #   0.425 1.075 2.800 1.275   y = 1.19, x = 0.69 1.15 1.61 2.07 2.53
    #   5.995 1.075 7.370 1.275   y = 1.19, x = 6.21 6.67 7.13
    #   2.630 1.445 6.165 1.615   y = 1.53, x = 2.99 3.45 3.91 4.37 4.83 5.29 5.75
    #   2.630 1.275 2.800 1.445   none (no grid row between 1.275 and 1.445)
    #   5.995 1.275 6.165 1.445   none
    #
    # Refused by met1 of other nets:
    #   y = 1.53, all seven      OBS 1.925 1.460 7.735 1.600 overlaps both pads
    #   (2.07, 1.19)             OBS 1.925 1.415 2.215 1.460 is 0.11 above the pad long in x,
    #                            and 0.08 above the pad long in y
    #
    # Kept with the pad long in x, whose top edge 1.305 is 0.155 under the OBS bar at 1.460;
    # the pad long in y reaches 1.335, 0.125 under the bar, and is refused wherever the bar
    # spans x. Pin X met1: its bar 5.145 0.780 8.195 0.920 is 0.155 below the pad long in x, and
    # its end pieces, which reach 0.965, are 0.63 away in x from the pads at 6.21 and 7.13. The
    # rails are far off.
    hand = [(690, 1190), (1150, 1190), (1610, 1190), (2530, 1190), (6210, 1190), (6670, 1190), (7130, 1190)]

    macro = read_lef(XOR2_4)[0]
    points = access_points(macro, macro.pins["A"], Grid.from_template("s"), Via.from_rules())
    assert sorted(points) == sorted(hand)


# CORNERS

def test_no_corners_reason_is_one_sentence():
    result = run("--no-corners-reason")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].endswith(".")


# NETLIST FROM SIGN-OFF

def test_netlist_whose_ports_are_the_lef_pins_is_accepted():
    result = run("--lef", CASES / "two_points.lef", netlist=CASES / "two_points.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "least_points = 2\n"


@pytest.mark.parametrize("netlist, message", [
    ("two_points_extra_port.spice", "signal ports A B in the netlist and signal pins A in its LEF"),
    ("elsewhere.spice", "access_elsewhere is not among the LEF files read"),
    ("missing.spice", "cannot read the netlist"),
])
def test_netlist_that_disagrees_with_the_lef_fails(netlist, message):
    result = run("--lef", CASES / "two_points.lef", netlist=CASES / netlist)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr

