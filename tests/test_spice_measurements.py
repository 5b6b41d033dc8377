import itertools
import re

import pytest

from sarto.ngspice import SimulationError, parse, slowest, worse
from sarto.sizing.decks import evaluate, walk

DECK = "xor2_4_delay.sp"
NAMES = ["arc1", "arc2", "supply"]
LOG = """\

Note: Compatibility modes selected: hs a


Circuit: * delay of xor2_4

Doing analysis at TEMP = 25.000000 and TNOM = 25.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
a                                            0
b                                            0
out                                          0
vpwr                                       1.8
vdd#branch                        -2.31455e-10

 Reference value :  9.01000e-09
No. of Data Rows : 6124

  Measurements for Transient Analysis

arc1                =  3.158000e-10 targ=  1.015800e-09 trig=  7.000000e-10
arc2                =  2.841000e-10 targ=  2.484100e-09 trig=  2.200000e-09
supply              = -1.232460e-13 from=  5.000000e-10 to=  9.500000e-09

ngspice-42 done
"""


def must_fail(log, match):
    with pytest.raises(SimulationError, match=re.escape(DECK)) as raised:
        parse(DECK, log, NAMES)
    assert re.search(match, str(raised.value))


# LOG PARSING

def test_good_log_gives_every_measurement():
    values = parse(DECK, LOG, NAMES)
    assert values == {"arc1": pytest.approx(3.158e-10), "arc2": pytest.approx(2.841e-10),
                      "supply": pytest.approx(-1.23246e-13)}


def test_measurement_names_are_matched_without_case():
    values = parse(DECK, LOG.replace("arc1  ", "ARC1  "), NAMES)
    assert values["arc1"] == pytest.approx(3.158e-10)


def test_missing_measurement_fails_with_the_deck_name():
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("arc2"))
    must_fail(log, "arc2")


def test_failed_measurement_fails_with_the_deck_name():
    log = LOG.replace("arc2                =  2.841000e-10 targ=  2.484100e-09 trig=  2.200000e-09",
                      "arc2                =  failed")
    must_fail(log, "arc2")


def test_nan_measurement_fails_with_the_deck_name():
    log = LOG.replace("=  2.841000e-10", "=  nan")
    must_fail(log, "arc2.*not finite")


def test_measurement_printed_twice_fails_with_the_deck_name():
    log = LOG.replace("supply ", "arc1                =  3.200000e-10\nsupply ")
    must_fail(log, "arc1 printed twice")


def test_log_that_did_not_converge_fails_with_the_deck_name():
    log = LOG.replace(
        "No. of Data Rows",
        "doAnalyses: TRAN:  Timestep too small; time = 1.12e-09, timestep = 1.25e-22: "
        "trouble with node \"out\"\n\ntran simulation(s) aborted\nNo. of Data Rows")
    must_fail(log, "did not converge")


# WORSE AND SLOWEST

def test_worse_delay_is_the_rise_when_rise_is_slower():
    assert worse(3.2e-10, 2.8e-10) == 3.2e-10


def test_worse_delay_is_the_fall_when_fall_is_slower():
    assert worse(2.8e-10, 3.2e-10) == 3.2e-10


@pytest.mark.parametrize("delays", [[2.1e-10, 3.5e-10, 2.9e-10], [3.5e-10, 2.9e-10, 2.1e-10]])
def test_slowest_arc_is_taken_in_any_order(delays):
    assert slowest(delays) == 3.5e-10


def test_slowest_of_no_arcs_fails():
    with pytest.raises(SimulationError, match="no delays"):
        slowest([])


# INPUT WALK

@pytest.mark.parametrize("inputs", [["A"], ["A", "B"], ["A", "B", "C"]])
def test_walk_starts_low_and_changes_one_input_per_step(inputs):
    states = walk(inputs)
    assert states[0] == {pin: 0 for pin in inputs}
    for before, after in zip(states, states[1:]):
        assert sum(before[pin] != after[pin] for pin in inputs) == 1


@pytest.mark.parametrize("inputs", [["A"], ["A", "B"], ["A", "B", "C"]])
def test_walk_toggles_every_input_both_ways_under_every_state_of_the_others(inputs):
    states = walk(inputs)
    seen = set()
    for before, after in zip(states, states[1:]):
        pin = next(pin for pin in inputs if before[pin] != after[pin])
        others = tuple(before[other] for other in inputs if other != pin)
        seen.add((pin, others, after[pin]))
    wanted = {(pin, others, level) for pin in inputs
              for others in itertools.product((0, 1), repeat=len(inputs) - 1) for level in (0, 1)}
    assert seen == wanted


# OUTPUT EXPRESSIONS

STATES = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]


@pytest.mark.parametrize("expression, truth", [
    ("A ^ B", [0, 1, 1, 0]),
    ("~(A ^ B)", [1, 0, 0, 1]),
    ("~A", [1, 1, 0, 0]),
    ("1'b1", [1, 1, 1, 1]),
    ("1'b0", [0, 0, 0, 0]),
    ("A & B", [0, 0, 0, 1]),
    ("A | B", [0, 1, 1, 1]),
])
def test_expression_takes_its_truth_table_over_every_state(expression, truth):
    assert [evaluate(expression, state) for state in STATES] == truth


@pytest.mark.parametrize("expression, truth", [
    ("~A & B", [0, 1, 0, 0]),
    ("A & ~B", [0, 0, 1, 0]),
])
def test_not_binds_tighter_than_and(expression, truth):
    assert [evaluate(expression, state) for state in STATES] == truth


@pytest.mark.parametrize("expression", ["__import__('os')", "A.real", "A + B", "[A]"])
def test_expression_outside_the_verilog_operators_fails(expression):
    with pytest.raises(ValueError, match="cannot evaluate"):
        evaluate(expression, {"A": 0, "B": 1})
