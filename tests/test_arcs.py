import itertools
import re

import pytest

from sarto import ROOT
from sarto.characterisation.arcs import ArcError, arcs, condition, gray, slowest, walk
from sarto.library import load_cells

CELLS = load_cells(ROOT / "tests" / "cases" / "characterise" / "cells.toml")
TABLE = "pin.sp: A to X (positive_unate), rise, s1l0"


def arcs_of(cell):
    model = CELLS[cell]
    return {(arc.pin, arc.sense): arc for arc in arcs(list(model.inputs), model.outputs)}


# ARCS AND CONDITIONS

def test_xor2_gives_one_arc_of_each_sense_per_pin():
    found = arcs_of("xor2_4")
    assert sorted(found) == [("A", "negative_unate"), ("A", "positive_unate"),
                             ("B", "negative_unate"), ("B", "positive_unate")]
    assert found["A", "positive_unate"].when == "!B"
    assert found["A", "negative_unate"].when == "B"
    assert found["B", "positive_unate"].when == "!A"
    assert found["B", "negative_unate"].when == "A"


def test_xnor2_turns_the_senses_of_xor2_round():
    found = arcs_of("xnor2_4")
    assert found["A", "positive_unate"].when == "B"
    assert found["A", "negative_unate"].when == "!B"
    assert {arc.output for arc in found.values()} == {"Y"}


def test_xor3_conditions_are_sums_over_both_side_pins():
    found = arcs_of("xor3_4")
    assert found["A", "positive_unate"].states == ((0, 0), (1, 1))
    assert found["A", "positive_unate"].when == "!B&!C | B&C"
    assert found["A", "negative_unate"].when == "!B&C | B&!C"
    assert found["B", "positive_unate"].when == "!A&!C | A&C"
    assert found["C", "negative_unate"].when == "!A&B | A&!B"


def test_inverter_has_one_negative_arc_without_a_condition():
    found = arcs_of("inv_4")
    assert list(found) == [("A", "negative_unate")]
    arc = found["A", "negative_unate"]
    assert arc.sides == ()
    assert arc.states == ((),)
    assert arc.when is None


@pytest.mark.parametrize("cell, sense", [("nand2_1", "negative_unate"), ("and2_1", "positive_unate")])
def test_unate_gate_needs_no_condition_on_its_one_sensitising_state(cell, sense):
    found = arcs_of(cell)
    assert sorted(found) == [("A", sense), ("B", sense)]
    for arc in found.values():
        assert arc.states == ((1,),)
        assert not arc.conditional
        assert arc.when is None


def test_unate_pin_keeps_every_sensitising_side_state():
    arc = arcs_of("o21a_1")["B1", "positive_unate"]
    assert arc.sides == ("A1", "A2")
    assert arc.states == ((0, 1), (1, 0), (1, 1))
    assert arc.when is None


def test_cell_without_inputs_has_no_arcs():
    model = CELLS["tie"]
    assert arcs(list(model.inputs), model.outputs) == []


@pytest.mark.parametrize("sense, edges", [("positive_unate", ("rise", "fall")),
                                          ("negative_unate", ("fall", "rise"))])
def test_output_edge_follows_the_sense(sense, edges):
    arc = arcs_of("xor2_4")["A", sense]
    assert (arc.edges("rise"), arc.edges("fall")) == edges


def test_condition_without_side_pins_fails():
    with pytest.raises(ArcError, match="at least one side pin"):
        condition((), ((),))


# INPUT WALK

WALKS = [(["A"], "A"), (["A", "B"], "A"), (["A", "B"], "B"), (["A", "B", "C"], "A"),
         (["A", "B", "C"], "C")]


@pytest.mark.parametrize("inputs, pin", WALKS)
def test_walk_starts_with_every_input_low(inputs, pin):
    assert walk(inputs, pin)[0].before == {name: 0 for name in inputs}


@pytest.mark.parametrize("inputs, pin", WALKS)
def test_walk_moves_one_input_per_event(inputs, pin):
    events = walk(inputs, pin)
    for event in events:
        moved = [name for name in inputs if event.before[name] != event.after[name]]
        assert moved == [event.pin]
        assert event.edge == ("rise" if event.after[event.pin] else "fall")
    for first, second in zip(events, events[1:]):
        assert first.after == second.before


@pytest.mark.parametrize("inputs, pin", WALKS)
def test_walk_raises_and_lowers_the_pin_under_every_side_state(inputs, pin):
    sides = [name for name in inputs if name != pin]
    seen = [(tuple(event.before[side] for side in sides), event.edge)
            for event in walk(inputs, pin) if event.pin == pin]
    wanted = {(state, edge) for state in itertools.product((0, 1), repeat=len(sides))
              for edge in ("rise", "fall")}
    assert sorted(seen) == sorted(wanted)


def test_xor2_walk_of_pin_a_in_order():
    events = walk(["A", "B"], "A")
    assert [(event.pin, event.edge) for event in events] == [
        ("A", "rise"), ("A", "fall"), ("B", "rise"), ("A", "rise"), ("A", "fall")]


def test_walk_with_outputs_leaves_out_side_states_that_move_nothing():
    events = walk(["A", "B"], "A", {"X": "A & B"})
    assert [(event.pin, event.edge) for event in events] == [("B", "rise"), ("A", "rise"), ("A", "fall")]
    assert events[0].before == {"A": 0, "B": 0}


def test_walk_with_outputs_keeps_every_side_state_of_an_xor():
    assert walk(["A", "B", "C"], "B", {"X": "A ^ B ^ C"}) == walk(["A", "B", "C"], "B")


@pytest.mark.parametrize("count", [0, 1, 2, 3])
def test_gray_order_holds_every_state_once_one_bit_apart(count):
    states = gray(count)
    assert states[0] == (0,) * count
    assert sorted(states) == sorted(itertools.product((0, 1), repeat=count))
    for first, second in zip(states, states[1:]):
        assert sum(a != b for a, b in zip(first, second)) == 1


# SLOWEST SIDE STATE

@pytest.mark.parametrize("values", [{(0, 0): 0.21, (1, 1): 0.35}, {(1, 1): 0.35, (0, 0): 0.21}])
def test_slowest_side_state_is_taken_in_either_order(values):
    assert slowest(values, TABLE) == ((1, 1), 0.35)


def test_slowest_of_a_tie_gives_the_tied_value():
    key, value = slowest({(0, 0): 0.28, (1, 1): 0.28}, TABLE)
    assert value == 0.28
    assert key in {(0, 0), (1, 1)}


def test_slowest_of_one_side_state_is_that_state():
    assert slowest({(1,): 0.12}, TABLE) == ((1,), 0.12)


def test_slowest_of_no_side_state_fails_with_the_table_named():
    with pytest.raises(ArcError, match="^" + re.escape(TABLE) + ": no side state"):
        slowest({}, TABLE)


@pytest.mark.parametrize("bad", [None, "0.35", float("nan")], ids=["none", "text", "nan"])
def test_slowest_of_a_value_that_is_not_a_number_fails_with_the_table_named(bad):
    with pytest.raises(ArcError, match="^" + re.escape(f"{TABLE}: side state (1, 1) has no number")):
        slowest({(0, 0): 0.21, (1, 1): bad}, TABLE)


def test_slowest_of_an_infinite_value_fails_with_the_table_named():
    with pytest.raises(ArcError, match=re.escape(TABLE)):
        slowest({(0, 0): 0.21, (1, 1): float("inf")}, TABLE)
