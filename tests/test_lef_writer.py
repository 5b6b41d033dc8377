from collections import Counter
from pathlib import Path

import pytest

from sarto import ROOT
from sarto.access.checker import read_lef
from sarto.views.lef import HEADER, LefError, rewrite, write

CASES = ROOT / "tests" / "cases" / "lef_writer"


def shapes_by_block(text):
    """Each RECT line with the layer and the block (pin name or OBS) that it stands in."""
    found = Counter()
    block = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            block = words[1]
        elif words == ["OBS"]:
            block = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found[block, layer, " ".join(words[1:5])] += 1
    return found


def rewritten(name):
    return rewrite((CASES / name).read_text(), name)


# SUPPLY PINS

def test_the_supply_pins_keep_their_met1_rails_and_lose_their_li1():
    shapes = shapes_by_block(rewritten("cell_with_obs.lef"))

    for pin in ("VPWR", "VGND"):
        assert {layer for block, layer, _ in shapes if block == pin} == {"met1"}


def test_every_li1_shape_of_a_supply_pin_is_an_obstruction_afterwards():
    before = shapes_by_block((CASES / "cell_with_obs.lef").read_text())
    after = shapes_by_block(rewritten("cell_with_obs.lef"))

    moved = {rect for block, layer, rect in before if block in ("VPWR", "VGND") and layer == "li1"}
    assert len(moved) == 4
    assert moved <= {rect for block, layer, rect in after if block == "OBS" and layer == "li1"}


def test_no_shape_is_lost_or_made_and_signal_pins_stay_as_they_were():
    before = shapes_by_block((CASES / "cell_with_obs.lef").read_text())
    after = shapes_by_block(rewritten("cell_with_obs.lef"))

    assert sum(before.values()) == sum(after.values()) == 10
    assert Counter(rect for _, _, rect in before) == Counter(rect for _, _, rect in after)
    assert {key: count for key, count in before.items() if key[0] == "A"} == \
        {key: count for key, count in after.items() if key[0] == "A"}
    assert {key: count for key, count in before.items() if key[0] == "VPB"} == \
        {key: count for key, count in after.items() if key[0] == "VPB"}


def test_a_tap_without_obstructions_gets_an_obs_block_and_keeps_its_well_in_the_pin():
    text = rewritten("tap_without_obs.lef")
    shapes = shapes_by_block(text)

    assert {layer for block, layer, _ in shapes if block == "VPWR"} == {"nwell", "met1"}
    assert sum(count for (block, layer, _), count in shapes.items() if block == "OBS" and layer == "li1") == 4
    assert text.index("  OBS") < text.index("END sarto_s__tap")


def test_the_rewritten_lef_names_its_generator_and_the_access_checker_reads_it(tmp_path):
    target = tmp_path / "sarto_s__cell.lef"
    write(CASES / "cell_with_obs.lef", target)

    assert target.read_text().splitlines()[0] == HEADER
    (macro,) = read_lef(target)
    assert len(macro.obstruction_met1) == 1
    assert [len(macro.pins[name].li1) for name in ("A", "VGND", "VPWR")] == [1, 0, 0]


# COMMITTED VIEWS

@pytest.mark.parametrize("template", ["s", "t"])
def test_no_committed_supply_pin_holds_li1(template):
    for path in sorted((ROOT / "lib" / f"sarto_{template}" / "lef").glob("*.lef")):
        for macro in read_lef(path):
            for name in ("VPWR", "VGND"):
                assert macro.pins[name].li1 == [], f"{path.name} {name}"
                assert macro.pins[name].met1, f"{path.name} {name}"


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("unclosed_pin.lef", "PIN VGND' is not closed"),
    ("supply_on_li1_alone.lef", "supply pin VPWR has no shape left off li1"),
    ("rect_before_layer.lef", "RECT before any LAYER"),
    ("no_macro.lef", "no MACRO in the file"),
])
def test_a_garbled_lef_stops_the_rewrite_with_its_file_and_reason(name, message):
    with pytest.raises(LefError, match=message) as failure:
        rewritten(name)
    assert name in str(failure.value)


def test_a_missing_lef_is_named(tmp_path):
    with pytest.raises(LefError, match="LEF file not found"):
        write(tmp_path / "absent.lef", tmp_path / "out.lef")
