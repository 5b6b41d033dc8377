import subprocess
import sys

import pytest

from sarto import ROOT, kit_file
from sarto.access.checker import AccessError, read_macros
from sarto.access.tracks import measure_cells, parser, report

CASES = ROOT / "tests" / "cases" / "tracks"
REPORT = ROOT / "doc" / "met1_tracks.rst"
# Six inner tracks of a 1.38 um S cell, whose wires are each 1.38 um long
S_INNER = [1, 2, 3, 4, 5, 6]
S_LENGTH_NM = 6 * 1380


def measured(name):
    (tracks,) = measure_cells(read_macros([CASES / f"{name}.lef"]), "s")
    return tracks


# TRACKS

def test_a_pad_on_a_track_leaves_both_neighbouring_tracks_open():
    tracks = measured("pad_on_track")

    assert tracks.inner == S_INNER
    assert tracks.open == [1, 2, 4, 5, 6]
    assert tracks.spoilt == []


def test_a_line_end_0135_from_the_next_wire_spoils_that_track():
    tracks = measured("line_end_0135")

    assert tracks.spoilt == [2]
    assert tracks.open == [1]


def test_a_line_end_at_met1_spacing_from_the_next_wire_leaves_it_open():
    tracks = measured("line_end_0140")

    assert tracks.spoilt == []
    assert tracks.open == [1, 2]


def test_a_pad_that_the_lef_cuts_into_pieces_is_one_shape_on_its_track():
    tracks = measured("pad_in_pieces")

    assert tracks.spoilt == []
    assert tracks.open == [2, 3, 4, 5, 6]


# FREE LENGTH BY HAND

@pytest.mark.parametrize("name, blocked_nm", [
    # track 3 only: the pad from 0.300 to 0.590 plus m1.2 (0.14) on each side
    ("pad_on_track", (590 + 140) - (300 - 140)),
    # track 1 only: the wire and pads from 0.300 to 1.100 plus m1.2 on each side
    ("pad_in_pieces", (1100 + 140) - (300 - 140)),
    # tracks 2 to 6: the leg from 0.300 to 0.530 plus m1.2 on each side, five times
    ("line_end_0135", 5 * ((530 + 140) - (300 - 140))),
    # tracks 3 to 6, four times
    ("line_end_0140", 4 * ((530 + 140) - (300 - 140))),
])
def test_the_free_length_is_the_tracks_length_less_each_shape_widened_by_met1_spacing(name, blocked_nm):
    tracks = measured(name)

    assert tracks.length_nm == S_LENGTH_NM
    assert tracks.free_nm == S_LENGTH_NM - blocked_nm


# BAD INPUT

def test_a_cell_without_a_size_cannot_be_measured():
    with pytest.raises(AccessError, match="MACRO sarto_s__no_size has no SIZE"):
        measured("no_size")


def test_a_missing_lef_fails_the_report():
    result = subprocess.run([sys.executable, "-m", "sarto.access.tracks", "--s-lef", str(CASES / "absent.lef"),
                             "--t-lef", str(CASES / "pad_on_track.lef"), "--kit-lef", str(CASES / "pad_on_track.lef"),
                             "--kit-cells", "sarto_s__pad_on_track"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1
    assert "absent.lef: LEF file not found" in result.stderr


# COMMITTED REPORT

def test_the_committed_report_is_the_one_the_committed_lef_gives():
    arguments = parser().parse_args([
        "--s-lef", *map(str, sorted(ROOT.glob("lib/sarto_s/lef/*.lef"))),
        "--t-lef", *map(str, sorted(ROOT.glob("lib/sarto_t/lef/*.lef"))),
        "--kit-lef", str(kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "kit LEF")),
        "--kit-cells", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__tapvpwrvgnd_1",
        "sky130_fd_sc_hd__xnor2_4", "sky130_fd_sc_hd__xor2_4",
        "--out", str(REPORT)])

    assert report(arguments) == REPORT.read_text()


@pytest.mark.parametrize("template", ["s", "t"])
def test_no_committed_cell_spoils_a_met1_track(template):
    macros = read_macros(sorted(ROOT.glob(f"lib/sarto_{template}/lef/*.lef")))

    assert {tracks.cell: tracks.spoilt for tracks in measure_cells(macros, template) if tracks.spoilt} == {}
