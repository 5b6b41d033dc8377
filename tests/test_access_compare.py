import subprocess
import sys
from pathlib import Path

import pytest

from sarto import kit_file
from sarto.access.checker import Grid, Via, access_points, read_lef
from sarto.access.compare import compare, parser, render, report
from sarto.layout.rules import load as load_rules
from sarto.provenance import read_build_record

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "access_compare"
ACCESS_CASES = REPO / "tests" / "cases" / "access"
REPORT = REPO / "doc" / "pin_access_s_t.rst"
BUILDS = ["--s-build", CASES / "build_s.toml", "--t-build", CASES / "build_t.toml"]


def builds():
    return {label: (f"{label}.toml", read_build_record(CASES / f"build_{label.lower()}.toml", LookupError))
            for label in ("S", "T")}


def kit_lef():
    return kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "kit LEF")


def cases(*names):
    return [CASES / f"{name}.lef" for name in names]


def run(*arguments):
    command = [sys.executable, "-m", "sarto.access.compare", *map(str, arguments)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def committed_arguments():
    """The arguments of the access-report target in the Makefile."""
    return parser().parse_args([
        "--s-lef", *map(str, sorted(REPO.glob("lib/sarto_s/lef/*.lef"))),
        "--t-lef", *map(str, sorted(REPO.glob("lib/sarto_t/lef/*.lef"))),
        "--kit-lef", str(kit_lef()),
        "--kit-cells", "sky130_fd_sc_hd__xor2_4", "sky130_fd_sc_hd__xnor2_4",
        "--s-build", str(REPO / "lib" / "sarto_s" / "build.toml"),
        "--t-build", str(REPO / "lib" / "sarto_t" / "build.toml"),
        "--out", str(REPORT)])


# PINS UNDER FOUR ON T

def test_t_pin_with_three_points_is_listed_and_one_with_four_is_not():
    comparison = compare(cases("sarto_s__p", "sarto_s__q"), cases("sarto_t__p", "sarto_t__q"),
                         CASES / "kit.lef", ["kitlib__p", "kitlib__q"])
    assert [(row.cell, row.pin, row.t) for row in comparison.rows] == [("p", "A", 4), ("q", "A", 3)]

    lines = render(comparison, "the test", builds()).splitlines()
    listed = [line for line in lines if line.startswith("- ")]
    assert listed == ["- q A, 3 points"]


def test_report_says_so_when_no_t_pin_is_under_four():
    comparison = compare(cases("sarto_s__p"), cases("sarto_t__p"), CASES / "kit.lef", ["kitlib__p"])
    text = render(comparison, "the test", builds())

    assert comparison.under_on_t == []
    assert not any(line.startswith("- ") for line in text.splitlines())
    assert "Every T pin has 4 or more." in text


# LEAST COUNT OF EACH LIBRARY

@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_least_count_of_each_library_holds_with_the_lower_pin_first_or_second(order):
    # S has p 1 and q 2 (lower first), T has p 4 and q 3 (lower second), the kit p 6 and q 5
    comparison = compare(cases(*(f"sarto_s__{cell}" for cell in order)),
                         cases(*(f"sarto_t__{cell}" for cell in order)),
                         CASES / "kit.lef", [f"kitlib__{cell}" for cell in order])

    assert [(row.cell, row.s, row.t, row.kit) for row in comparison.rows] == [("p", 1, 4, 6), ("q", 2, 3, 5)]
    assert comparison.least == {"S": (1, [("p", "A")]), "T": (3, [("q", "A")]), "kit": (5, [("q", "A")])}


# FAILURES

@pytest.mark.parametrize("s_lef, t_lef, kit_cells, message", [
    (["sarto_s__p"], ["sarto_t__p", "sarto_t__absent"], ["kitlib__p"],
     "sarto_t__absent.lef: LEF file not found"),
    (["sarto_s__p"], ["sarto_t__p", ACCESS_CASES / "rect_three_numbers.lef"], ["kitlib__p"],
     "rect_three_numbers.lef:17: RECT needs four numbers"),
    (["sarto_s__p", "sarto_s__r"], ["sarto_t__p"], ["kitlib__p"],
     "sarto_s__r.lef:5: cell r is on S and not on T"),
    (["sarto_s__q"], ["sarto_t__q_pin_b"], ["kitlib__q"],
     "sarto_t__q_pin_b.lef:5: cell q has signal pin B on T and not on S"),
    (["sarto_s__p"], ["sarto_t__p"], ["kitlib__p", "kitlib__nocell"],
     "kit.lef: no MACRO kitlib__nocell in the kit LEF"),
    (["sarto_t__p"], ["sarto_t__p"], ["kitlib__p"],
     "sarto_t__p.lef:5: MACRO sarto_t__p is not named sarto_s__<cell>"),
], ids=["missing LEF", "garbled LEF", "cell on S only", "pin on T only", "kit cell missing",
        "T cell given as S"])
def test_bad_input_fails_naming_the_file_or_cell_and_writes_nothing(tmp_path, s_lef, t_lef, kit_cells, message):
    def paths(names):
        return [name if isinstance(name, Path) else CASES / f"{name}.lef" for name in names]

    out = tmp_path / "report.rst"
    result = run("--s-lef", *paths(s_lef), "--t-lef", *paths(t_lef), "--kit-lef", CASES / "kit.lef",
                 "--kit-cells", *kit_cells, *BUILDS, "--out", out)

    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("record, message", [
    ("build_absent.toml", "build_absent.toml: no build record"),
    ("build_no_date.toml", "build_no_date.toml: garbled build record (no date)"),
    ("sarto_s__p.lef", "sarto_s__p.lef: garbled build record"),
], ids=["missing record", "record without a date", "record that is not TOML"])
def test_missing_or_garbled_build_record_fails_naming_it(tmp_path, record, message):
    out = tmp_path / "report.rst"
    result = run("--s-lef", CASES / "sarto_s__p.lef", "--t-lef", CASES / "sarto_t__p.lef", "--kit-lef",
                 CASES / "kit.lef", "--kit-cells", "kitlib__p", "--s-build", CASES / "build_s.toml",
                 "--t-build", CASES / record, "--out", out)

    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_report_names_the_build_of_each_library_with_its_date_and_commit():
    comparison = compare(cases("sarto_s__p"), cases("sarto_t__p"), CASES / "kit.lef", ["kitlib__p"])
    text = render(comparison, "the test", builds())

    assert ("Our LEF is that of the S build on 2026-01-02 03:04 UTC from commit 0123456789ab (``S.toml``) "
            "and the T build on 2026-01-02 05:06 UTC from commit 0123456789ab, with uncommitted changes "
            "(``T.toml``).") in text


# COMMITTED REPORT

def test_committed_report_equals_a_fresh_rendering_from_the_committed_lef():
    assert REPORT.read_text() == report(committed_arguments()), "run make access-report"


def test_committed_report_begins_by_saying_it_is_generated_and_by_which_command():
    first, second = REPORT.read_text().splitlines()[:2]
    assert first.startswith(".. Generated by python -m sarto.access.compare --s-lef lib/sarto_s/lef/*.lef ")
    assert first.endswith(" --out doc/pin_access_s_t.rst")
    assert "Do not edit" in second


# HAND COUNT

def test_xor2_4_b_on_t_matches_a_hand_count_of_grid_points():
    rules = load_rules()
    half = rules.mcon_size // 2
    pitch = 460

    # li1 of B: the pin on p:0 from 0.595 to 1.265 at 2.805-2.975, a riser 1.095-1.265 and one
    # 2.985-3.155, each under 0.17 + 2 x 0.085 wide off the grid column, and the gate pads
    # 1.015-1.345 and 2.905-3.235 at 1.785-1.955. Every run's height holds one cut exactly.
    def columns(low, high):
        """Grid columns 0.23 + 0.46 i whose cut (ct.1) lies within low to high."""
        first = -((230 - (low + half)) // pitch)
        last = (high - half - 230) // pitch
        return max(0, last - first + 1)

    pin_on_p0 = columns(595, 1265)          # 0.69 and 1.15
    risers = columns(1095, 1265) + columns(2985, 3155)
    pads = columns(1015, 1345) + columns(2905, 3235)   # 1.15 and 2.99
    # refused by m1.2: none. The nearest met1 of another net is the OBS bar with its top at 0.625,
    # far under the lowest pad (long in y by m1.5).
    lowest_pad = 1870 - half - rules.met1_mcon_enclosure_end
    assert lowest_pad - 625 >= rules.met1_spacing
    refused = 0

    assert (pin_on_p0, risers, pads) == (2, 0, 2)
    hand = pin_on_p0 + risers + pads - refused

    lef = REPO / "lib" / "sarto_t" / "lef" / "sarto_t__xor2_4.lef"
    macro = read_lef(lef)[0]
    points = access_points(macro, macro.pins["B"], Grid.from_template("t"), Via.from_rules())
    assert sorted(points) == [(690, 2890), (1150, 1870), (1150, 2890), (2990, 1870)]

    arguments = committed_arguments()
    comparison = compare(arguments.s_lef, arguments.t_lef, arguments.kit_lef, arguments.kit_cells)
    row = next(row for row in comparison.rows if (row.cell, row.pin) == ("xor2_4", "B"))
    assert row.t == hand == 4
