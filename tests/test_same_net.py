import pytest

from sarto import ROOT, build
from sarto.layout import magic, stick
from sarto.layout.compactor import compact
from sarto.layout.draw import bridges
from sarto.library import cell_name
from sarto.sizing.sizes import load_nm

CASES = ROOT / "tests" / "cases" / "stick"
SUPPLIES = (["VGND", "VNB", "VPB", "VPWR"], set(), set())


def magic_errors(tmp_path, template, cell, stick_file, sizes, ports=SUPPLIES):
    """Magic's DRC errors of a cell built from stick_file, placed between two taps."""
    folder = tmp_path / "mag"
    folder.mkdir()
    build.layout(template, "tap", mag_dir=folder)
    build.layout(template, cell, sizes=sizes, mag_dir=folder, stick_file=stick_file, ports=ports)
    result = magic.run(folder / f"{cell_name(template, cell)}.mag", tmp_path / "run",
                       tap_path=folder / f"{cell_name(template, 'tap')}.mag")
    return result["drc_errors"]


# BRIDGES

def test_slot_under_spacing_between_shapes_of_one_net_is_filled():
    # li.3 is 170 nm; the pads face each other 90 nm apart over 170 nm of height
    assert bridges([("B", (0, 0, 330, 170)), ("B", (420, 0, 750, 170))], 170) == [(330, 0, 420, 170)]


def test_slot_at_spacing_is_left_open():
    assert bridges([("B", (0, 0, 330, 170)), ("B", (500, 0, 830, 170))], 170) == []


def test_slot_just_under_spacing_is_filled_in_either_order():
    pads = [("B", (0, 0, 330, 170)), ("B", (495, 0, 825, 170))]
    assert bridges(pads, 170) == bridges(pads[::-1], 170) == [(330, 0, 495, 170)]


def test_slot_between_two_nets_is_left_to_the_compactor():
    assert bridges([("A", (0, 0, 330, 170)), ("B", (420, 0, 750, 170))], 170) == []


def test_slot_that_a_third_shape_of_the_net_covers_needs_no_filler():
    pieces = [("B", (0, 0, 330, 170)), ("B", (420, 0, 750, 170)), ("B", (100, 0, 600, 170))]
    assert bridges(pieces, 170) == []


def test_slot_in_y_is_filled_where_the_shapes_overlap_in_x():
    assert bridges([("B", (0, 0, 170, 300)), ("B", (50, 400, 400, 600))], 170) == [(50, 300, 170, 400)]


# BUILT CASES

@pytest.mark.parametrize("template", ["s", "t"])
def test_loop_of_one_net_round_a_narrow_hole_is_drc_clean(template, tmp_path):
    errors = magic_errors(tmp_path, template, "same_net_loop", CASES / "same_net_loop.stick",
                          {"MN": (420, 1), "MP": (420, 1)})
    assert errors == []


@pytest.mark.parametrize("template", ["s", "t"])
def test_facing_pads_of_one_net_are_drc_clean(template, tmp_path):
    errors = magic_errors(tmp_path, template, "pads_facing", CASES / "pads_facing.stick",
                          {"MN": (420, 2), "MP": (420, 2)})
    assert errors == []


def test_gate_on_two_rows_under_a_met1_drop_takes_one_mcon_on_t(tmp_path):
    errors = magic_errors(tmp_path, "t", "xor2_4", CASES / "xor2_4_two_rows.stick", load_nm("t", "xor2_4"),
                          ports=None)
    assert errors == []


def test_end_strip_without_contacts_keeps_poly_7(rules, s_template):
    compactor, x, width = compact(stick.parse(CASES / "open_end_strip.stick"), s_template, rules,
                                  {"MN": (420, 1), "MP": (420, 1)})
    # half the gate plus poly.7, less the diffusion's reach past the strip column
    # (half of licon.1 plus licon.5a)
    extension = rules.gate_length // 2 + rules.diff_gate_extension \
        - (rules.licon_size // 2 + rules.diff_licon_enclosure)
    assert extension == 200
    assert x[1] - x[0] >= extension


@pytest.mark.parametrize("template", ["s", "t"])
def test_end_strip_without_contacts_is_drc_clean(template, tmp_path):
    errors = magic_errors(tmp_path, template, "open_end_strip", CASES / "open_end_strip.stick",
                          {"MN": (420, 1), "MP": (420, 1)})
    assert errors == []
