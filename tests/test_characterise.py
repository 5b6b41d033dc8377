import math
import os
import re

import pytest

from sarto import ROOT
from sarto.characterisation.arcs import ArcError
from sarto.characterisation.characterise import (CharacterisationError, area, assemble, corners, drive, loads, main,
                                                 pin_tables, reference_indices, remove_stale, run_deck)
from sarto.characterisation.deck import Corner, pin_deck
from sarto.library import load_cells

CASES = ROOT / "tests" / "cases" / "characterise"
CASES_SHOWN = "tests/cases/characterise"
CELLS = load_cells(CASES / "cells.toml")
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
VDD = 1.8
SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)
DEFAULTS = {"unsettled": 0.0, "tries": 1.0, "window": 1e-9, "d": 100e-12, "t": 50e-12, "q": -10e-15,
            "c": -5e-15}

# leakage in W, far above a real cell's so that its share of the energy shows
LEAKAGE_2 = {(0, 0): 1e-6, (0, 1): 3e-6, (1, 0): 5e-6, (1, 1): 7e-6}
LEAKAGE_3 = {state: (1 + number) * 1e-6 for number, state in
             enumerate((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))}


def deck_name(cell, pin):
    return f"tt_025C_1v80/sarto_case__{cell}/{pin}/pin.sp"


def measurements(cell, pin):
    """A value for every name that the pin deck prints, all points settled."""
    model = CELLS[cell]
    _, names = pin_deck(f"sarto_case__{cell}", list(model.ports), model.inputs, model.outputs, pin, CORNER,
                        "models.lib", "cell.spice", SLEWS, LOADS, 5)
    values = {}
    for name in names:
        kind = re.match(r"r_s\d+l\d+_(unsettled|tries|window|[dtqc])", name).group(1)
        values[name] = DEFAULTS[kind]
    return values


def rows(table):
    return [pytest.approx(row) for row in table]


def tables(cell, pin, values, leakage):
    found, capacitance = pin_tables(values, CELLS[cell], pin, CORNER, SLEWS, LOADS, leakage, deck_name(cell, pin))
    return {(arc["pin"], arc["sense"]): arc for arc in found}, capacitance


# CORNERS

def test_corners_merge_the_limits_file_with_the_lib_entries():
    assert corners(CASES / "config.toml") == [Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                                              Corner("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_corner_without_vdd_fails_with_its_name():
    with pytest.raises(CharacterisationError, match=r"no_vdd\.toml: corner ss_100C_1v60 has no vdd$"):
        corners(CASES / "no_vdd.toml")


def test_corner_missing_from_the_limits_file_fails_with_its_name(tmp_path):
    config = tmp_path / "extra.toml"
    config.write_text((CASES / "config.toml").read_text()
                      + '\n[[corner]]\nname = "ff_n40C_1v95"\nlib = ["ff.lib"]\n')
    with pytest.raises(CharacterisationError, match="corner ff_n40C_1v95 has no process, vdd, temp"):
        corners(config)


def test_missing_include_fails_with_its_path():
    with pytest.raises(CharacterisationError, match=re.escape(f"{CASES_SHOWN}/absent.limits.toml")):
        corners(CASES / "missing_include.toml")


def test_missing_configuration_fails_with_its_path():
    with pytest.raises(CharacterisationError, match=re.escape(f"{CASES_SHOWN}/absent.toml")):
        corners(CASES / "absent.toml")


def test_garbled_configuration_fails_with_its_path(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text((CASES / "limits.toml").read_text().replace("vdd = 1.60", "vdd = = 1.60"))
    with pytest.raises(CharacterisationError, match=r"garbled\.toml: .*line 12"):
        corners(config)


def test_configuration_that_includes_itself_fails():
    with pytest.raises(CharacterisationError, match=r"loop\.toml: included twice"):
        corners(CASES / "loop.toml")


def test_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "bare.toml"
    config.write_text('name = "sarto_case"\n')
    with pytest.raises(CharacterisationError, match=r"bare\.toml: no \[\[corner\]\]"):
        corners(config)


def test_corner_without_a_name_fails_with_the_file_named(tmp_path):
    config = tmp_path / "unnamed.toml"
    config.write_text('[[corner]]\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(CharacterisationError, match=r"unnamed\.toml"):
        corners(config)


def test_vdd_that_is_not_a_number_fails_with_the_corner_named(tmp_path):
    config = tmp_path / "volts.toml"
    config.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "1.8V"\ntemp = 25\n')
    with pytest.raises(CharacterisationError, match=r"volts\.toml: corner tt_025C_1v80"):
        corners(config)


# INDICES

@pytest.mark.parametrize("strength, largest", [(1, 0.0549), (4, 0.2196), (8, 0.4392)])
def test_load_index_runs_from_the_least_load_to_the_drive_share_evenly_in_log(strength, largest):
    index = loads(strength)
    assert len(index) == 7
    assert index[0] == 0.0005
    assert index[-1] == pytest.approx(largest, rel=1e-9)
    ratios = [second / first for first, second in zip(index, index[1:])]
    assert ratios == pytest.approx([(largest / 0.0005) ** (1 / 6)] * 6, rel=1e-6)


@pytest.mark.parametrize("cell, strength", [("xor2_4", 4), ("inv_16", 16), ("sarto_s__xnor2_1", 1)])
def test_drive_is_the_number_at_the_end_of_the_name(cell, strength):
    assert drive(cell) == strength


@pytest.mark.parametrize("cell", ["tie", "xor2", "xor2_4b"])
def test_name_without_a_drive_fails(cell):
    with pytest.raises(CharacterisationError,
                       match=f"^{cell}: neither the cells file nor the name gives a drive strength"):
        drive(cell)


def test_drive_of_the_cells_file_serves_a_name_without_one():
    assert drive("eq2", CELLS["eq2"]) == 4
    assert loads(drive("eq2", CELLS["eq2"]))[-1] == pytest.approx(0.2196)


def test_drive_of_the_name_serves_where_the_cells_file_has_none():
    assert CELLS["xor2_4"].drive is None
    assert drive("xor2_4", CELLS["xor2_4"]) == 4


def test_reference_indices_are_those_of_the_first_cell_rise_table():
    assert reference_indices(CASES / "specify.lib", "sarto_case__xor2_4") == (
        (0.01, 0.02, 0.04, 0.08), (0.001, 0.003, 0.009, 0.027))


def test_reference_cell_without_a_cell_rise_table_fails():
    with pytest.raises(CharacterisationError, match="sarto_case__tie has no cell_rise table"):
        reference_indices(CASES / "specify.lib", "sarto_case__tie")


# AREA

@pytest.mark.parametrize("cell, expected", [("sarto_case__xor2_4", 6.44 * 2.72), ("sarto_case__xor2_4b", 7.36 * 2.72),
                                            ("sarto_case__inv_4", 2.3 * 2.72)])
def test_area_is_the_size_of_the_cell_own_macro(cell, expected):
    assert area(CASES / "cells.lef", cell) == pytest.approx(expected, abs=1e-6)


def test_cell_missing_from_the_lef_fails():
    with pytest.raises(CharacterisationError, match=r"cells\.lef: no MACRO sarto_case__tap with its END"):
        area(CASES / "cells.lef", "sarto_case__tap")


def test_missing_lef_fails_with_its_path():
    with pytest.raises(OSError, match=r"absent\.lef"):
        area(CASES / "absent.lef", "sarto_case__inv_4")


def test_macro_without_a_size_fails_even_when_a_later_macro_has_one():
    with pytest.raises(CharacterisationError, match=r"no_size\.lef: no SIZE for sarto_case__tap"):
        area(CASES / "no_size.lef", "sarto_case__tap")


# DELAY AND SLEW TABLES

# Pin A of xor2 moves at events 1 and 2 with B low (positive arc) and at events 4 and 5 with B high
# (negative arc). Event 3 raises B.

def test_xor2_delays_and_slews_are_the_measurements_of_their_own_arc_in_ns():
    values = measurements("xor2_4", "A")
    values["r_s1l0_d1_x"], values["r_s1l0_t1_x"] = 0.31e-9, 0.12e-9
    values["r_s1l0_d5_x"], values["r_s1l0_t5_x"] = 0.27e-9, 0.09e-9
    values["r_s0l1_d4_x"], values["r_s0l1_t4_x"] = 0.44e-9, 0.15e-9
    found, _ = tables("xor2_4", "A", values, LEAKAGE_2)
    positive, negative = found["A", "positive_unate"], found["A", "negative_unate"]
    assert (positive["when"], negative["when"]) == ("!B", "B")
    assert positive["cell_rise"] == rows([[0.1, 0.1], [0.31, 0.1]])
    assert positive["rise_transition"] == rows([[0.05, 0.05], [0.12, 0.05]])
    assert negative["cell_rise"] == rows([[0.1, 0.1], [0.27, 0.1]])
    assert negative["rise_transition"] == rows([[0.05, 0.05], [0.09, 0.05]])
    assert negative["cell_fall"] == rows([[0.1, 0.44], [0.1, 0.1]])
    assert negative["fall_transition"] == rows([[0.05, 0.15], [0.05, 0.05]])


# The positive arc of xor3's pin A rises at event 1 (B and C low) and at event 7 (B and C high)

@pytest.mark.parametrize("first, second", [(0.35e-9, 0.21e-9), (0.21e-9, 0.35e-9)],
                         ids=["slower_first", "slower_second"])
def test_slowest_side_state_is_taken_for_the_delay_in_either_order(first, second):
    values = measurements("xor3_4", "A")
    values["r_s1l0_d1_x"], values["r_s1l0_d7_x"] = first, second
    found, _ = tables("xor3_4", "A", values, LEAKAGE_3)
    assert found["A", "positive_unate"]["when"] == "!B&!C | B&C"
    assert found["A", "positive_unate"]["cell_rise"][1][0] == pytest.approx(0.35)
    assert found["A", "negative_unate"]["cell_fall"][1][0] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.18e-9, 0.06e-9), (0.06e-9, 0.18e-9)],
                         ids=["greater_first", "greater_second"])
def test_greater_slew_is_taken_in_either_order_apart_from_the_delay(first, second):
    values = measurements("xor3_4", "A")
    values["r_s0l1_d1_x"], values["r_s0l1_d7_x"] = 0.3e-9, 0.2e-9
    values["r_s0l1_t1_x"], values["r_s0l1_t7_x"] = first, second
    found, _ = tables("xor3_4", "A", values, LEAKAGE_3)
    assert found["A", "positive_unate"]["cell_rise"][0][1] == pytest.approx(0.3)
    assert found["A", "positive_unate"]["rise_transition"][0][1] == pytest.approx(0.18)


# B1 of o21a raises X at events 2, 5 and 8 (A1 A2 = 01, 11, 10); the walk leaves out A1 A2 = 00,
# under which B1 moves nothing

@pytest.mark.parametrize("event", [2, 5, 8])
def test_slowest_of_three_side_states_is_taken_without_a_condition(event):
    values = measurements("o21a_1", "B1")
    values[f"r_s1l1_d{event}_x"] = 0.52e-9
    found, _ = tables("o21a_1", "B1", values, LEAKAGE_3)
    assert list(found) == [("B1", "positive_unate")]
    assert found["B1", "positive_unate"]["when"] is None
    assert found["B1", "positive_unate"]["cell_rise"] == rows([[0.1, 0.1], [0.1, 0.52]])


def test_unsettled_point_fails_with_the_deck_and_point():
    values = measurements("xor2_4", "A")
    values["r_s1l0_unsettled"] = 1.0
    with pytest.raises(CharacterisationError,
                       match=re.escape(f"{deck_name('xor2_4', 'A')}: pin A at s1l0 did not settle in 8 windows")):
        tables("xor2_4", "A", values, LEAKAGE_2)


def test_delay_that_is_not_a_number_fails_with_the_deck_arc_and_point():
    values = measurements("xor2_4", "A")
    values["r_s0l1_d1_x"] = math.nan
    with pytest.raises(ArcError, match=re.escape(f"{deck_name('xor2_4', 'A')}: A to X (positive_unate), rise, "
                                                 "s0l1: side state (0,) has no number")):
        tables("xor2_4", "A", values, LEAKAGE_2)


def test_missing_measurement_fails_with_the_deck_and_its_name():
    values = measurements("xor2_4", "A")
    del values["r_s1l1_d4_x"]
    with pytest.raises(CharacterisationError, match=re.escape(deck_name("xor2_4", "A")) + ".*r_s1l1_d4_x"):
        tables("xor2_4", "A", values, LEAKAGE_2)


# ENERGY

def test_energy_is_the_supply_charge_less_leakage_and_the_load_half():
    values = measurements("xor2_4", "A")
    values["r_s0l1_window"] = 2e-9
    values["r_s0l1_q1"] = -20e-15
    found, _ = tables("xor2_4", "A", values, LEAKAGE_2)

    # A rises at event 1 from A B = 00, and X rises into 0.01 pF
    supplied = 20e-15 * VDD                        # J, from the supply charge
    leaked = LEAKAGE_2[0, 0] * 2e-9                # J, leakage of the state before the event over the window
    stored = 0.5 * 0.01e-12 * VDD ** 2             # J, left on the load
    expected = (supplied - leaked - stored) * 1e12
    assert expected == pytest.approx(0.0178)
    assert found["A", "positive_unate"]["rise_power"][0][1] == pytest.approx(expected)


def test_energy_of_a_falling_output_also_loses_the_load_half():
    values = measurements("xor2_4", "A")
    values["r_s0l1_window"] = 2e-9
    values["r_s0l1_q4"] = -12e-15
    found, _ = tables("xor2_4", "A", values, LEAKAGE_2)

    # A rises at event 4 from A B = 01, and X falls
    supplied = 12e-15 * VDD
    leaked = LEAKAGE_2[0, 1] * 2e-9
    stored = 0.5 * 0.01e-12 * VDD ** 2
    expected = (supplied - leaked - stored) * 1e12
    assert expected == pytest.approx(-0.0006)
    assert found["A", "negative_unate"]["fall_power"][0][1] == pytest.approx(expected)


def test_energy_of_an_arc_is_the_mean_over_its_side_states():
    values = measurements("xor3_4", "A")
    values["r_s0l1_window"] = 2e-9
    values["r_s0l1_q1"], values["r_s0l1_q7"] = -20e-15, -30e-15
    found, _ = tables("xor3_4", "A", values, LEAKAGE_3)

    # A rises at events 1 and 7, from A B C = 000 and 011
    supplied_000 = 20e-15 * VDD
    supplied_011 = 30e-15 * VDD
    leaked_000 = LEAKAGE_3[0, 0, 0] * 2e-9
    leaked_011 = LEAKAGE_3[0, 1, 1] * 2e-9
    stored = 0.5 * 0.01e-12 * VDD ** 2
    expected = ((supplied_000 - leaked_000 + supplied_011 - leaked_011) / 2 - stored) * 1e12
    assert expected == pytest.approx(0.0238)
    assert found["A", "positive_unate"]["rise_power"][0][1] == pytest.approx(expected)


def test_outputs_that_switch_together_share_the_energy_each_less_its_own_load_half():
    values = measurements("half_adder", "A")
    values["r_s0l1_window"] = 2e-9
    values["r_s0l1_q4"] = -30e-15
    found, _ = pin_tables(values, CELLS["half_adder"], "A", CORNER, SLEWS, LOADS, LEAKAGE_2,
                          deck_name("half_adder", "A"))
    arcs = {(arc["output"], arc["sense"]): arc for arc in found}

    # A rises at event 4 from A B = 01: COUT rises and SUM falls, each into 0.01 pF
    supplied = 30e-15 * VDD
    leaked = LEAKAGE_2[0, 1] * 2e-9
    stored = 0.5 * 0.01e-12 * VDD ** 2             # J, on each output's load
    expected = (supplied - leaked - 2 * stored) / 2 * 1e12
    assert expected == pytest.approx(0.0078)
    assert arcs["COUT", "positive_unate"]["rise_power"][0][1] == pytest.approx(expected)
    assert arcs["SUM", "negative_unate"]["fall_power"][0][1] == pytest.approx(expected)


# PIN CAPACITANCE

# A rises at events 1 and 4 and falls at events 2 and 5, and the middle of a 2 x 2 table is s1l1

@pytest.mark.parametrize("first, second", [(-9e-15, -7.2e-15), (-7.2e-15, -9e-15)],
                         ids=["greater_first", "greater_second"])
def test_capacitance_is_the_greater_charge_over_the_swing_at_the_middle_point(first, second):
    values = measurements("xor2_4", "A")
    for point in ("s0l0", "s1l0", "s0l1"):
        for index in (1, 2, 4, 5):
            values[f"r_{point}_c{index}"] = 50e-15
    values["r_s1l1_c1"], values["r_s1l1_c4"] = first, second
    values["r_s1l1_c2"], values["r_s1l1_c5"] = -second * 0.5, -first * 0.5
    _, capacitance = tables("xor2_4", "A", values, LEAKAGE_2)
    assert capacitance == {"rise_capacitance": pytest.approx(9e-15 / VDD * 1e12),
                           "fall_capacitance": pytest.approx(4.5e-15 / VDD * 1e12)}
    assert capacitance["rise_capacitance"] == pytest.approx(0.005)


# ASSEMBLY

def test_assembly_gives_leakage_per_state_in_nw_and_every_arc_of_both_pins():
    leakage = {"r_leakage0": 30e-12, "r_leakage1": 31e-12, "r_leakage2": 34e-12, "r_leakage3": 50e-12}
    runs = {None: leakage, "A": measurements("xor2_4", "A"), "B": measurements("xor2_4", "B")}
    names = {pin: deck_name("xor2_4", pin) for pin in ("A", "B")}
    cell = assemble("sarto_case__xor2_4", CELLS["xor2_4"], CORNER, SLEWS, LOADS, 17.5168, runs, names)
    assert cell["leakage"] == [{"when": "!A&!B", "value": pytest.approx(0.030)},
                               {"when": "!A&B", "value": pytest.approx(0.031)},
                               {"when": "A&!B", "value": pytest.approx(0.034)},
                               {"when": "A&B", "value": pytest.approx(0.050)}]
    assert [(arc["pin"], arc["sense"], arc["when"]) for arc in cell["arcs"]] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    assert set(cell["pins"]) == {"A", "B"}
    assert cell["max_capacitance"] == {"X": 0.01}
    assert (cell["area"], cell["slews"], cell["loads"]) == (17.5168, list(SLEWS), list(LOADS))


def test_assembly_of_an_unsettled_second_pin_names_its_own_deck():
    runs = {None: {f"r_leakage{index}": 30e-12 for index in range(4)}, "A": measurements("xor2_4", "A"),
            "B": measurements("xor2_4", "B")}
    runs["B"]["r_s0l1_unsettled"] = 1.0
    names = {pin: deck_name("xor2_4", pin) for pin in ("A", "B")}
    with pytest.raises(CharacterisationError, match=re.escape(f"{names['B']}: pin B at s0l1")):
        assemble("sarto_case__xor2_4", CELLS["xor2_4"], CORNER, SLEWS, LOADS, 17.5168, runs, names)


def test_assembly_of_a_cell_without_inputs_has_one_leakage_without_a_condition():
    cell = assemble("sarto_case__tie", CELLS["tie"], CORNER, SLEWS, (), 3.68, {None: {"r_leakage0": 2e-12}}, {})
    assert cell["leakage"] == [{"when": None, "value": pytest.approx(0.002)}]
    assert (cell["arcs"], cell["pins"], cell["max_capacitance"]) == ([], {}, {})


def test_missing_leakage_measurement_fails_with_the_cell_and_its_name():
    runs = {None: {"r_leakage0": 30e-12, "r_leakage1": 31e-12, "r_leakage3": 50e-12},
            "A": measurements("xor2_4", "A"), "B": measurements("xor2_4", "B")}
    names = {pin: deck_name("xor2_4", pin) for pin in ("A", "B")}
    with pytest.raises(CharacterisationError, match="sarto_case__xor2_4.*r_leakage2"):
        assemble("sarto_case__xor2_4", CELLS["xor2_4"], CORNER, SLEWS, LOADS, 17.5168, runs, names)


# RUNS

def test_a_deck_stopped_by_a_point_that_never_settles_fails_with_the_point(tmp_path, monkeypatch):
    # a stand-in ngspice that prints what a pin deck prints when a point gives up
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text('#!/bin/sh\necho "unsettled point s1l0"\n')
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    job = ("pin", "sarto_case__xor2_4", "tt_025C_1v80", "A", "* deck\n", ["r_s0l0_unsettled"], tmp_path / "run")
    with pytest.raises(CharacterisationError, match=r"pin\.sp: pin A at s1l0 did not settle in 8 windows"):
        run_deck(job)


def test_a_corner_that_the_configuration_lacks_fails_with_its_name(capsys):
    status = main(["--config", str(CASES / "config.toml"), "--cells-file", str(CASES / "cells.toml"),
                   "--prefix", "sarto_case__", "--library", "sarto_case", "--lef", "{cell}.lef", "--out", "out",
                   "--run", "run", "--corner", "tt_25C_1v80", "xor2_4"])
    assert status == 1
    error = capsys.readouterr().err
    assert "no corner tt_25C_1v80; its corners are tt_025C_1v80, ss_100C_1v60" in error


def test_liberty_of_a_corner_that_the_configuration_lost_is_removed(tmp_path):
    for name in ("sarto_case__tt_025C_1v80.lib", "sarto_case__tt_25C_1v80.lib", "other__tt_25C_1v80.lib"):
        (tmp_path / name).write_text("library ()\n")
    assert remove_stale(tmp_path, "sarto_case", ["tt_025C_1v80", "ss_100C_1v60"]) == ["sarto_case__tt_25C_1v80.lib"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["other__tt_25C_1v80.lib",
                                                               "sarto_case__tt_025C_1v80.lib"]


@pytest.mark.parametrize("slews", [["0.01", "0.1", "0.05", "0.2", "0.5"], ["0.01", "0.02", "0.05", "0.1"],
                                   ["0", "0.02", "0.05", "0.1", "0.2"]],
                         ids=["falling", "four_points", "zero"])
def test_a_slew_index_that_does_not_rise_from_above_zero_over_five_points_fails(slews, capsys):
    with pytest.raises(SystemExit):
        main(["--config", str(CASES / "config.toml"), "--cells-file", str(CASES / "cells.toml"),
              "--prefix", "sarto_case__", "--library", "sarto_case", "--lef", "{cell}.lef", "--out", "out",
              "--run", "run", "xor2_4", "--slews", *slews])
    assert "--slews needs five or more rising slews above zero" in capsys.readouterr().err
