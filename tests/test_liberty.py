import pytest

from sarto.characterisation.deck import Corner
from sarto.characterisation.liberty import LibertyError, function, number, read, render, sdf, values

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLEWS = [0.01, 0.1]
LOADS = [0.0005, 0.01]
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def arc(pin, output, sense, when, base):
    """An arc whose tables differ from each other and from every other arc's."""
    found = {"pin": pin, "output": output, "sense": sense, "when": when}
    for offset, name in enumerate(TABLES):
        start = base + 0.1 * offset
        found[name] = [[start + 0.01, start + 0.02], [start + 0.03, start + 0.04]]
    return found


XOR2 = {"cell": "sarto_case__xor2_4", "area": 17.5168, "ports": ["A", "B", *SUPPLIES, "X"],
        "inputs": ["A", "B"], "outputs": {"X": "A ^ B"}, "slews": SLEWS, "loads": LOADS,
        "pins": {"A": {"rise_capacitance": 0.0043808, "fall_capacitance": 0.0044353},
                 "B": {"rise_capacitance": 0.0052363, "fall_capacitance": 0.0052068}},
        "arcs": [arc("A", "X", "positive_unate", "!B", 1.0), arc("A", "X", "negative_unate", "B", 2.0),
                 arc("B", "X", "positive_unate", "!A", 3.0), arc("B", "X", "negative_unate", "A", 4.0)],
        "leakage": [{"when": "!A&!B", "value": 0.0339767}, {"when": "!A&B", "value": 0.0312107},
                    {"when": "A&!B", "value": 0.0341127}, {"when": "A&B", "value": 0.0499057}],
        "max_capacitance": {"X": 0.01}}
INV = {"cell": "sarto_case__inv_4", "area": 6.256, "ports": ["A", *SUPPLIES, "Y"], "inputs": ["A"],
       "outputs": {"Y": "~A"}, "slews": SLEWS, "loads": LOADS,
       "pins": {"A": {"rise_capacitance": 0.0093248, "fall_capacitance": 0.009336}},
       "arcs": [arc("A", "Y", "negative_unate", None, 5.0)],
       "leakage": [{"when": "!A", "value": 0.0137849}, {"when": "A", "value": 0.0237576}],
       "max_capacitance": {"Y": 0.01}}
TIE = {"cell": "sarto_case__tie", "area": 3.68, "ports": [*SUPPLIES, "HI", "LO"], "inputs": [],
       "outputs": {"HI": "1'b1", "LO": "1'b0"}, "slews": SLEWS, "loads": [], "pins": {}, "arcs": [],
       "leakage": [{"when": None, "value": 0.0021}], "max_capacitance": {}}

# energies below 1e-3 and below zero
INV["arcs"][0]["fall_power"] = [[-1.9150046e-04, 0.0016159], [0.0, -0.3602017]]


@pytest.fixture(scope="module")
def text():
    return render("sarto_case", CORNER, [XOR2, TIE, INV], "tests")


@pytest.fixture(scope="module")
def top(text):
    return read(text)


# WRITER READ BACK

def test_library_header_names_the_corner(top):
    assert (top.kind, top.arguments) == ("library", ["sarto_case__tt_025C_1v80"])
    assert top.attributes["default_operating_conditions"] == "tt_025C_1v80"
    conditions = top.one("operating_conditions", "tt_025C_1v80")
    assert float(conditions.attributes["voltage"]) == 1.8
    assert float(conditions.attributes["temperature"]) == 25.0
    assert top.attributes["capacitive_load_unit"] == ["1.0000000", "pf"]


def test_templates_hold_the_shape_of_the_tables(top):
    assert [group.arguments for group in top.find("lu_table_template")] == [["delay_2x2"]]
    assert [group.arguments for group in top.find("power_lut_template")] == [["energy_2x2"]]


def test_cells_are_written_in_name_order(top):
    assert [group.arguments[0] for group in top.find("cell")] == [
        "sarto_case__inv_4", "sarto_case__tie", "sarto_case__xor2_4"]


def test_leakage_reads_back_per_state_with_its_mean(top):
    cell = top.one("cell", "sarto_case__xor2_4")
    assert float(cell.attributes["area"]) == 17.5168
    states = [(group.attributes["when"], float(group.attributes["value"])) for group in cell.find("leakage_power")]
    assert states == [(state["when"], state["value"]) for state in XOR2["leakage"]]
    mean = sum(state["value"] for state in XOR2["leakage"]) / 4
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(mean, abs=1e-7)


def test_cell_without_inputs_has_its_leakage_but_no_state_groups(top):
    cell = top.one("cell", "sarto_case__tie")
    assert float(cell.attributes["cell_leakage_power"]) == 0.0021
    assert cell.find("leakage_power") == []
    assert [pin.attributes["function"] for pin in cell.find("pin")] == ["1", "0"]


def test_input_capacitance_is_the_greater_of_rise_and_fall(top):
    cell = top.one("cell", "sarto_case__xor2_4")
    for name, pin in XOR2["pins"].items():
        attributes = cell.one("pin", name).attributes
        assert float(attributes["rise_capacitance"]) == pin["rise_capacitance"]
        assert float(attributes["fall_capacitance"]) == pin["fall_capacitance"]
        assert float(attributes["capacitance"]) == max(pin.values())
        assert float(attributes["max_transition"]) == 0.1


def test_output_pin_has_its_function_and_largest_load(top):
    attributes = top.one("cell", "sarto_case__xor2_4").one("pin", "X").attributes
    assert attributes["function"] == "A^B"
    assert float(attributes["max_capacitance"]) == 0.01
    assert (attributes["related_power_pin"], attributes["related_ground_pin"]) == ("VPWR", "VGND")


def test_supply_pins_carry_their_types(top):
    cell = top.one("cell", "sarto_case__xor2_4")
    assert {group.arguments[0]: group.attributes["pg_type"] for group in cell.find("pg_pin")} == {
        "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def test_timing_groups_read_back_with_sense_condition_and_tables(top):
    timings = top.one("cell", "sarto_case__xor2_4").one("pin", "X").find("timing")
    assert len(timings) == 4
    for group, written in zip(timings, XOR2["arcs"]):
        assert group.attributes["related_pin"] == written["pin"]
        assert group.attributes["timing_sense"] == written["sense"]
        assert group.attributes["timing_type"] == "combinational"
        assert group.attributes["when"] == written["when"]
        assert group.attributes["sdf_cond"] == written["when"].replace("!", "~")
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table = group.one(name)
            assert table.arguments == ["delay_2x2"]
            first, second, rows = values(table)
            assert (first, second) == (SLEWS, LOADS)
            assert rows == [pytest.approx(row, abs=1e-7) for row in written[name]]


def test_internal_power_reads_back_per_arc_with_its_condition(top):
    groups = top.one("cell", "sarto_case__xor2_4").one("pin", "X").find("internal_power")
    assert [(group.attributes["related_pin"], group.attributes["when"]) for group in groups] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for group, written in zip(groups, XOR2["arcs"]):
        for name in ("rise_power", "fall_power"):
            assert group.one(name).arguments == ["energy_2x2"]
            assert values(group.one(name))[2] == [pytest.approx(row, abs=1e-7) for row in written[name]]


def test_arc_without_a_condition_has_no_when_and_no_sdf_cond(top):
    timing = top.one("cell", "sarto_case__inv_4").one("pin", "Y").one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert "when" not in timing.attributes
    assert "sdf_cond" not in timing.attributes
    assert "when" not in top.one("cell", "sarto_case__inv_4").one("pin", "Y").one("internal_power").attributes


def test_small_and_negative_energies_read_back(top, text):
    assert '"-1.9150046e-04, 0.0016159"' in text
    power = top.one("cell", "sarto_case__inv_4").one("pin", "Y").one("internal_power").one("fall_power")
    assert values(power)[2] == [[-1.9150046e-04, 0.0016159], [0.0, -0.3602017]]


@pytest.mark.parametrize("value, written", [(0.001, "0.0010000"), (9.999999e-4, "9.9999990e-04"),
                                            (0.0, "0.0000000"), (-0.0012, "-0.0012000"),
                                            (-9e-4, "-9.0000000e-04")])
def test_numbers_below_one_thousandth_are_written_as_exponents(value, written):
    assert number(value) == written


@pytest.mark.parametrize("expression, written", [("~(A ^ B)", "!(A^B)"), ("A ^ B", "A^B"), ("~A", "!A"),
                                                 ("(A1 | A2) & B1", "(A1|A2)&B1"), ("1'b1", "1"),
                                                 ("1'b0", "0")])
def test_function_is_written_in_liberty_operators(expression, written):
    assert function(expression) == written


@pytest.mark.parametrize("when, written", [("!B", "~B"), ("A", "A"), ("!B&!C | B&C", "(~B && ~C) || (B && C)")])
def test_sdf_condition_is_written_in_sdf_operators(when, written):
    assert sdf(when) == written


# READER

def test_unclosed_group_fails(text):
    with pytest.raises(LibertyError, match="group library is not closed"):
        read(text.rstrip().removesuffix("}"))


def test_unclosed_inner_group_fails_with_its_kind(text):
    cut = text.index("            timing () {", text.index('cell ("sarto_case__xor2_4")'))
    with pytest.raises(LibertyError, match="group pin is not closed"):
        read(text[:cut])


def test_text_after_the_library_fails(text):
    with pytest.raises(LibertyError, match="text after the library group"):
        read(text + 'cell ("sarto_case__nand2_1") {\n}\n')


def test_library_without_its_argument_list_fails():
    with pytest.raises(LibertyError, match=r"expected '\('"):
        read('library sarto_case {\n}\n')


def test_unreadable_character_fails():
    with pytest.raises(LibertyError, match="unreadable text at character"):
        read('library ("sarto_case") {\n    time_unit : "1ns;\n}\n')


@pytest.mark.parametrize("cut_after", ["        area", '                    index_1('],
                         ids=["after_a_name", "inside_arguments"])
def test_text_that_stops_inside_a_group_fails(text, cut_after):
    cut = text.index(cut_after) + len(cut_after)
    with pytest.raises(LibertyError):
        read(text[:cut])


def first_cell_rise(text):
    return read(text).one("cell", "sarto_case__xor2_4").one("pin", "X").find("timing")[0].one("cell_rise")


def test_table_row_that_is_not_numbers_fails(text):
    garbled = text.replace('"1.0100000, 1.0200000"', '"1.0100000, 1.02O0000"', 1)
    assert garbled != text
    with pytest.raises(LibertyError, match="not a list of numbers: '1.0100000, 1.02O0000'"):
        values(first_cell_rise(garbled))


@pytest.mark.parametrize("old, new", [('"1.0100000, 1.0200000", \\', '"1.0100000, 1.0200000, 1.0250000", \\'),
                                      ('"1.0100000, 1.0200000", \\', '"1.0100000", \\'),
                                      ('"1.0100000, 1.0200000", \\', '')],
                         ids=["long_row", "short_row", "missing_row"])
def test_table_of_the_wrong_shape_fails(text, old, new):
    garbled = text.replace(old, new, 1)
    assert garbled != text
    with pytest.raises(LibertyError, match="table cell_rise is not 2 by 2"):
        values(first_cell_rise(garbled))


def test_table_without_an_index_fails(text):
    start = text.index('cell_rise ("delay_2x2")', text.index('cell ("sarto_case__xor2_4")'))
    garbled = text[:start] + text[start:].replace('index_2("5.0000000e-04, 0.0100000");', "", 1)
    with pytest.raises(LibertyError, match="table cell_rise has no 'index_2'"):
        values(first_cell_rise(garbled))


def test_missing_cell_fails_with_its_name(top):
    with pytest.raises(LibertyError, match=r'0 groups cell \("sarto_case__nand2_1"\), not one'):
        top.one("cell", "sarto_case__nand2_1")
