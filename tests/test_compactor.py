import math
from pathlib import Path

import pytest

from sarto import BuildError, ROOT
from sarto.layout import rules as rule_table, stick, template as template_table
from sarto.layout.compactor import compact
from sarto.layout.draw import draw
from sarto.layout.mag import write_mag
from sarto.sizing.sizes import load_nm
from sarto.units import GRID_NM

CASES = ROOT / "tests" / "cases" / "stick"


def build(name, s_template, rules, sizes, drop=()):
    parsed = stick.parse(CASES / f"{name}.stick")
    return compact(parsed, s_template, rules, sizes, drop)


# RULE TABLE AND TEMPLATE

def test_rule_table_missing_rule_fails(tmp_path):
    text = (ROOT / "tech" / "sky130_rules.toml").read_text()
    start = text.index("[licon_gate_spacing]")
    end = text.index("[polycont_diff_spacing]")
    broken = tmp_path / "rules.toml"
    broken.write_text(text[:start] + text[end:])
    with pytest.raises(BuildError, match="licon_gate_spacing"):
        rule_table.load(broken)


def test_rule_table_takes_the_standard_cell_value(rules):
    assert rules.licon_gate_spacing == 50
    assert rules.names["licon_gate_spacing"] == "licon.11"


def test_garbled_template_fails_with_its_line(tmp_path):
    text = (ROOT / "tech" / "templates" / "s.toml").read_text()
    broken = tmp_path / "s.toml"
    broken.write_text(text.replace("height = 2.72", "height = = 2.72"))
    with pytest.raises(BuildError, match=r"line \d+"):
        template_table.load(broken)


def test_template_value_off_grid_fails(tmp_path):
    text = (ROOT / "tech" / "templates" / "s.toml").read_text()
    broken = tmp_path / "s.toml"
    broken.write_text(text.replace("site_width = 0.46", "site_width = 0.462"))
    with pytest.raises(BuildError, match="site_width"):
        template_table.load(broken)


# STICK FILES

def test_garbled_stick_line_fails_with_its_line():
    with pytest.raises(BuildError, match=r"garbled\.stick:5: .*finger"):
        stick.parse(CASES / "garbled.stick")


def test_slot_the_template_lacks_fails_with_its_line(s_template, rules):
    with pytest.raises(BuildError, match=r"missing_slot\.stick:11: template s has no slot p:6"):
        build("missing_slot", s_template, rules, {"MN": (650, 1), "MP": (975, 1)})


def test_finger_count_against_sizes_fails():
    with pytest.raises(BuildError, match="3 in the sizes file"):
        stick.parse(CASES / "three_column.stick", {"MN": (650, 3), "MP": (975, 1)})


def test_unknown_device_fails(tmp_path):
    text = (CASES / "three_column.stick").read_text().replace("MN.0:A", "MX.0:A")
    path = tmp_path / "unknown.stick"
    path.write_text(text)
    with pytest.raises(BuildError, match="unknown.stick:7: unknown device MX"):
        stick.parse(path)


# COMPACTION

def test_pin_on_a_one_column_wire_fails_with_its_line(tmp_path, s_template, rules):
    path = tmp_path / "one_column_pin.stick"
    path.write_text((CASES / "three_column.stick").read_text() + "pin A mid:0\n")
    parsed = stick.parse(path)
    with pytest.raises(BuildError, match="one_column_pin.stick:12: pin A spans one column"):
        compact(parsed, s_template, rules, {"MN": (650, 1), "MP": (975, 1)})


def test_three_columns_match_a_hand_calculation(s_template, rules):
    compactor, x, width = build("three_column", s_template, rules, {"MN": (650, 1), "MP": (975, 1)})

    # diffusion keeps half of difftap.3 to the cell edge, contact enclosed by licon.5a
    half_diff = math.ceil(rules.diff_spacing / 2 / GRID_NM) * GRID_NM
    strip = half_diff + rules.licon_size // 2 + rules.diff_licon_enclosure
    # contact to gate by licon.11
    gate = strip + rules.licon_size // 2 + rules.licon_gate_spacing + rules.gate_length // 2
    # the A pad (li.5 past the poly contact) keeps li.3 to the Y riser on s1
    riser = gate + rules.licon_size // 2 + rules.li_licon_enclosure_end + rules.li_spacing \
        + rules.li_width // 2
    right = riser + rules.licon_size // 2 + rules.diff_licon_enclosure + half_diff

    assert (strip, gate, riser) == (260, 470, 890)
    assert x == [strip, gate, riser]
    assert width == math.ceil(right / 460) * 460 == 1380


def test_contact_to_gate_edge_is_in_the_graph(s_template, rules):
    compactor, x, width = build("three_column", s_template, rules, {"MN": (650, 1), "MP": (975, 1)})
    edge = compactor.graph.edges[0, 1]
    assert "licon.11" in edge["why"]
    assert edge["weight"] == 210


@pytest.mark.parametrize("weights", [(100, 200), (200, 100)])
def test_graph_keeps_the_greater_of_two_constraints_in_either_order(weights, s_template, rules):
    compactor, x, width = build("three_column", s_template, rules, {"MN": (650, 1), "MP": (975, 1)})
    compactor.graph.remove_edges_from(list(compactor.graph.edges))
    for weight in weights:
        compactor.constrain(0, 2, weight, f"case {weight}")
    assert compactor.graph.edges[0, 2]["weight"] == 200


def test_solve_takes_the_longest_path(s_template, rules):
    compactor, x, width = build("three_column", s_template, rules, {"MN": (650, 1), "MP": (975, 1)})
    compactor.constrain(0, 2, 1000, "long way round")
    column_x, width = compactor.solve()
    assert column_x[2] == column_x[0] + 1000


def test_dropping_contact_to_gate_loses_the_edge(s_template, rules):
    compactor, x, width = build("three_column", s_template, rules, {"MN": (650, 1), "MP": (975, 1)},
                                drop={"licon_gate_spacing"})
    assert all("licon.11" not in data["why"] for _, _, data in compactor.graph.edges(data=True))


def test_compactor_draws_the_stick_nets_not_the_netlist(s_template, rules, tmp_path, monkeypatch):
    # the netlist says g1 is on A; the stick says B, and B is what is drawn
    monkeypatch.setattr(Path, "read_text", _refuse_netlists(Path.read_text))
    compactor, x, width = build("gate_net_changed", s_template, rules,
                                {"MN": (650, 4), "MP": (975, 4)})
    drawn = {(shape.layer, shape.left) for shape in compactor.shapes if shape.net == "B"}
    assert ("polycont", 3) in drawn and ("gate", 3) in drawn


def _refuse_netlists(read_text):
    def guarded(path, *args, **kwargs):
        if path.suffix in (".cdl", ".spice", ".sp") or path.parent.name == "cells" and path.suffix == ".py":
            raise AssertionError(f"the compactor opened {path}")
        return read_text(path, *args, **kwargs)
    return guarded


# ACCESS GRID AND MAG

def real_cell(cell, s_template, rules):
    sizes = load_nm("s", cell)
    parsed = stick.parse(stick.stick_path(cell), sizes)
    return parsed, draw(parsed, s_template, rules, sizes)


@pytest.mark.parametrize("cell", ["inv_4", "tie", "xor2_4", "xnor2_4"])
def test_pin_segments_land_on_the_access_grid(cell, s_template, rules):
    parsed, layout = real_cell(cell, s_template, rules)
    x = layout["column_x"]
    compactor = layout["compactor"]
    for pin in parsed.pins:
        if pin.column is not None:
            assert (x[parsed.column_index(pin.column, pin.line)] - 230) % 460 == 0
            continue
        segment = next(w for w in compactor.wires if w.net == pin.net and w.kind == "horizontal"
                       and w.slot == pin.slot)
        left = x[segment.left] + segment.left_offset
        right = x[segment.right] + segment.right_offset
        points = [230 + 460 * i for i in range(20) if left <= 230 + 460 * i - 85
                  and 230 + 460 * i + 85 <= right]
        assert len(points) >= 2, (pin.net, left, right)
        assert (segment.tracks[0] - 170) % 340 == 0


def test_mag_coordinates_are_on_the_5nm_grid(s_template, rules, tmp_path):
    parsed, layout = real_cell("inv_4", s_template, rules)
    write_mag(tmp_path / "inv_4.mag", s_template, layout)
    text = (tmp_path / "inv_4.mag").read_text()
    assert "magscale 1 2" in text
    for line in text.splitlines():
        if line.startswith("rect "):
            assert all(word.lstrip("-").isdigit() for word in line.split()[1:])


def test_mag_writer_refuses_an_off_grid_coordinate(s_template, rules, tmp_path):
    parsed, layout = real_cell("inv_4", s_template, rules)
    layout["layers"]["locali"].append((0, 0, 172, 170))
    with pytest.raises(BuildError, match="off the 5 nm grid"):
        write_mag(tmp_path / "bad.mag", s_template, layout)


def test_mag_writer_adds_every_band_hint(s_template, rules, tmp_path):
    parsed, layout = real_cell("inv_4", s_template, rules)
    write_mag(tmp_path / "inv_4.mag", s_template, layout)
    text = (tmp_path / "inv_4.mag").read_text()
    for hint in ("NSDM", "PSDM", "HVTP", "NPC"):
        assert f"string MASKHINTS_{hint} " in text
    assert "string FIXED_BBOX 0 0 460 544" in text


def test_tap_takes_its_own_implants(s_template, rules, tmp_path):
    parsed, layout = real_cell("tap", s_template, rules)
    write_mag(tmp_path / "tap.mag", s_template, layout)
    text = (tmp_path / "tap.mag").read_text()
    # substrate tap under psdm in the lower half, well tap under nsdm in the upper half
    assert "string MASKHINTS_PSDM 0 38 92 195" in text
    assert "string MASKHINTS_NSDM 0 279 92 506" in text
    # hvtp is the logic cells' band, as in the kit's tap
    assert "string MASKHINTS_HVTP 0 250 92 544" in text
    assert "MASKHINTS_NPC" not in text


# SLOT FOLDING

def test_s_folds_the_mid_slots_onto_its_contact_row(s_template, rules):
    assert {s_template.slot_track("mid", slot, "test") for slot in range(3)} == {3}
    compactor, x, width = build("folded_slots", s_template, rules, {"MN": (650, 2), "MP": (975, 2)})
    pads = [shape for shape in compactor.shapes if shape.layer == "li1" and shape.kind == "pad"]
    assert {shape.y0 for shape in pads} == {1105}
    # the two pads share the row, so li.3 holds them apart in x
    a, b = sorted(pads, key=lambda shape: shape.left)
    assert x[b.left] + b.left_offset - (x[a.right] + a.right_offset) >= rules.li_spacing


def test_folded_wires_that_overlap_in_x_fail(s_template, rules):
    with pytest.raises(BuildError, match="crosses|must cross|share a column"):
        build("folded_overlap", s_template, rules, {"MN": (650, 2), "MP": (975, 2)})


# MET1 ON GATES AND STRIPS

def test_met1_drop_takes_an_mcon_on_each_gate_pad(s_template, rules):
    compactor, x, width = build("met1_gate", s_template, rules, {"MN": (650, 2), "MP": (975, 2)})
    row = s_template.slot_y("mid", 0, "test")
    vias = sorted((shape.left, shape.y0, shape.y1) for shape in compactor.shapes if shape.layer == "mcon")
    half = rules.mcon_size // 2
    assert vias == [(1, row - half, row + half), (3, row - half, row + half)]


def test_mcon_pad_is_long_along_a_vertical_wire(s_template, rules):
    compactor, x, width = build("met1_gate", s_template, rules, {"MN": (650, 2), "MP": (975, 2)})
    row = s_template.slot_y("mid", 0, "test")
    pads = [shape for shape in compactor.shapes if shape.layer == "met1" and shape.kind == "pad"]
    # across: half the cut plus m1.4; along: half the cut plus m1.5
    across = rules.mcon_size // 2 + rules.met1_mcon_enclosure
    along = rules.mcon_size // 2 + rules.met1_mcon_enclosure_end
    assert (across, along) == (115, 145)
    assert sorted(shape.left for shape in pads) == [1, 3]
    for shape in pads:
        assert (shape.left_offset, shape.right_offset) == (-across, across)
        assert (shape.y0, shape.y1) == (row - along, row + along)


def test_mcon_pad_is_long_along_a_horizontal_wire(s_template, rules):
    parsed, layout = real_cell("xor2_4", s_template, rules)
    track = s_template.slot_y("n", 0, "test")
    pads = [shape for shape in layout["compactor"].shapes
            if shape.layer == "met1" and shape.kind == "pad" and shape.net == "pull_down"]
    assert len(pads) == 2
    for shape in pads:
        assert (shape.left_offset, shape.right_offset) == (-145, 145)
        assert (shape.y0, shape.y1) == (track - 115, track + 115)


def test_met1_on_the_contact_row_takes_an_mcon_on_each_pad_it_crosses(s_template, rules):
    compactor, x, width = build("met1_row", s_template, rules, {"MN": (650, 2), "MP": (975, 2)})
    row = s_template.slot_y("mid", 0, "test")
    vias = sorted(shape.left for shape in compactor.shapes if shape.layer == "mcon")
    assert vias == [1, 3]
    pads = [shape for shape in compactor.shapes if shape.layer == "met1" and shape.kind == "pad"]
    # a pad long in x, along the wire
    assert {(shape.left_offset, shape.y0, shape.y1) for shape in pads} == {(-145, row - 115, row + 115)}
