import re

import pytest

from sarto import ROOT
from sarto.characterisation.arcs import walk
from sarto.characterisation.deck import (Corner, DeckError, leakage_deck, leakage_states, pin_deck, subckt_ports,
                                          switched)
from sarto.library import load_cells
from sarto.ngspice import SimulationError, parse

CASES = ROOT / "tests" / "cases" / "characterise"
CELLS = load_cells(CASES / "cells.toml")
XOR2 = CELLS["xor2_4"]
CELL = "sarto_case__xor2_4"
CORNER = Corner("ss_100C_1v60", "ss", 1.6, 100.0)
SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)
DECK = "pin.sp"


def xor2_deck(pin="A", ports=XOR2.ports):
    return pin_deck(CELL, list(ports), XOR2.inputs, XOR2.outputs, pin, CORNER, "models.lib", "xor2.spice",
                    SLEWS, LOADS, 5)


def point_blocks(text):
    """{point: its lines}, from each '* point' comment to the next."""
    blocks = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"\* point (s\d+l\d+):", line)
        if match:
            current = match.group(1)
            blocks[current] = []
        elif current:
            blocks[current].append(line)
    return blocks


def in_order(lines, wanted):
    """True when wanted appear in lines in this order, other lines between them allowed."""
    position = 0
    for line in lines:
        if position < len(wanted) and line == wanted[position]:
            position += 1
    return position == len(wanted)


# PORTS OF THE NETLIST

def test_ports_are_read_across_a_continuation_line():
    text = (CASES / "ports.spice").read_text()
    assert subckt_ports(text, CELL) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_subcircuit_whose_name_only_begins_with_the_cell_is_not_taken():
    text = (CASES / "ports.spice").read_text().replace(f".subckt {CELL} ", ".subckt other ")
    with pytest.raises(DeckError, match=f"no subcircuit {CELL} in the netlist"):
        subckt_ports(text, CELL)


def test_missing_subcircuit_fails_with_its_name():
    text = (CASES / "ports.spice").read_text()
    with pytest.raises(DeckError, match="no subcircuit sarto_case__xnor2_4 in the netlist"):
        subckt_ports(text, "sarto_case__xnor2_4")


# PIN DECK

def test_pin_deck_begins_with_its_title_models_and_supply():
    text, _ = xor2_deck()
    assert text.splitlines()[:5] == [f"* characterisation of {CELL}, pin A, ss_100C_1v60",
                                     '.lib "models.lib" ss', ".temp 100", ".include xor2.spice",
                                     "vdd vdd 0 1.6"]
    assert text.endswith("quit\n.endc\n.end\n")


def test_instance_follows_the_port_order_of_the_netlist():
    text, _ = xor2_deck(ports=["A", "VGND", "VNB", "B", "VPB", "VPWR", "X"])
    assert f"xdut i_a 0 0 i_b vdd vdd o_x {CELL}" in text.splitlines()
    assert "cx o_x 0 {load}" in text.splitlines()


def test_sources_follow_the_walk_of_pin_a():
    lines = xor2_deck()[0].splitlines()
    # the walk opens with a side window; A's events take measured windows and B's one event a side window
    assert ("va i_a 0 pwl(0 0 {0*win+1*swin} 0 {0*win+1*swin+ramp} 1.6 {1*win+1*swin} 1.6 "
            "{1*win+1*swin+ramp} 0 {2*win+2*swin} 0 {2*win+2*swin+ramp} 1.6 {3*win+2*swin} 1.6 "
            "{3*win+2*swin+ramp} 0)") in lines
    assert "vb i_b 0 pwl(0 0 {2*win+1*swin} 0 {2*win+1*swin+sramp} 1.6)" in lines


def test_points_step_slew_inside_load():
    text, _ = xor2_deck()
    comments = [line for line in text.splitlines() if line.startswith("* point")]
    assert comments == ["* point s0l0: slew 0.01 ns, load 0.001 pF", "* point s1l0: slew 0.1 ns, load 0.001 pF",
                        "* point s0l1: slew 0.01 ns, load 0.01 pF", "* point s1l1: slew 0.1 ns, load 0.01 pF"]


def test_each_point_sets_its_ramp_from_the_slew_and_its_load():
    blocks = point_blocks(xor2_deck()[0])
    # a 20-80 % slew of 0.1 ns is a rail-to-rail ramp of 0.1 / 0.6 ns
    assert blocks["s1l1"][:3] == ["alterparam ramp = 1.666667e-10", "alterparam load = 0.01p",
                                  "let ramp = 1.666667e-10"]
    assert blocks["s0l0"][:2] == ["alterparam ramp = 1.666667e-11", "alterparam load = 0.001p"]


def test_unsettled_window_is_doubled_and_given_up_after_eight_runs():
    lines = point_blocks(xor2_deck()[0])["s0l0"]
    assert in_order(lines, ["let tries = 0", "let unsettled = 1", "while unsettled > 0", "if tries >= 8", "break",
                            "end", "let win = ramp + settle", "let swin = 1.666667e-11 + side_settle",
                            "alterparam win = $&win", "alterparam swin = $&swin", "reset",
                            "let stop = 4.01 * win + 2 * swin", "tran $&step $&stop 0 $&step", "let unsettled = 0",
                            "if unsettled > 0", "let settle = 2 * settle", "let side_settle = 2 * side_settle",
                            "end", "let tries = tries + 1", "end",
                            "let s0l0_unsettled = unsettled", "let s0l0_tries = tries",
                            "let s0l0_window = win"])


def test_every_output_change_must_settle_to_one_percent_of_the_supply():
    lines = point_blocks(xor2_deck()[0])["s0l0"]
    # event 3 raises the side pin B, and X must settle after it as well
    levels = {1: "1.6", 2: "0", 3: "1.6", 4: "0", 5: "1.6"}
    for index, level in levels.items():
        assert in_order(lines, [f"let end{index}_x = -16",
                                f"meas tran end{index}_x find v(o_x) at=$&t{index + 1}",
                                f"if abs(end{index}_x - {level}) > 0.016", "let unsettled = 1", "end"])
    assert not any(line.startswith("let end6") for line in lines)


def test_next_load_row_starts_from_the_last_row_need_scaled_by_the_load_ratio():
    blocks = point_blocks(xor2_deck()[0])
    assert "let settle = 13.0000 * row_need" in blocks["s0l1"]
    assert not any("row_need" in line for line in blocks["s1l0"] if line.startswith("let settle"))
    assert "let row_need = need" in blocks["s0l0"]
    assert "let row_need = need" not in blocks["s1l0"]


def test_delay_and_slew_are_measured_at_the_thresholds_of_the_corner_supply():
    lines = point_blocks(xor2_deck()[0])["s1l0"]
    assert ("meas tran s1l0_d4_x trig v(i_a) val=0.8 td=$&t4 rise=1 targ v(o_x) val=0.8 td=$&t4 fall=1"
            in lines)
    assert ("meas tran s1l0_t4_x trig v(o_x) val=1.28 td=$&t4 fall=1 targ v(o_x) val=0.32 td=$&t4 fall=1"
            in lines)
    assert ("meas tran s1l0_t5_x trig v(o_x) val=0.32 td=$&t5 rise=1 targ v(o_x) val=1.28 td=$&t5 rise=1"
            in lines)
    assert "meas tran s1l0_q4 integ i(vdd) from=$&t4 to=$&t5" in lines
    assert "meas tran s1l0_c4 integ i(va) from=$&t4 to=$&t5" in lines


def test_only_events_of_the_measured_pin_are_measured():
    _, names = xor2_deck()
    events = {int(match.group(1)) for name in names if (match := re.match(r"r_s0l0_[dtqc](\d+)", name))}
    assert events == {1, 2, 4, 5}


def test_printed_names_are_the_echo_lines_in_order():
    text, names = xor2_deck()
    echoed = re.findall(r'^echo "(r_\w+) = \$&(\w+)"$', text, re.M)
    assert [printed for printed, _ in echoed] == names
    assert all(printed == f"r_{quantity}" for printed, quantity in echoed)
    assert len(names) == len(set(names)) == 4 * (3 + 4 * 4)


def test_every_echoed_quantity_is_set_before_its_echo():
    for point, lines in point_blocks(xor2_deck()[0]).items():
        for number, line in enumerate(lines):
            match = re.match(r'echo "r_\w+ = \$&(\w+)"', line)
            if match:
                quantity = match.group(1)
                assert quantity.startswith(point)
                assert any(earlier.startswith((f"meas tran {quantity} ", f"let {quantity} = "))
                           for earlier in lines[:number]), quantity


def test_every_event_of_the_xor2_walk_changes_the_output():
    changes = switched(walk(["A", "B"], "A"), XOR2.outputs)
    assert changes == [{"X": 1}, {"X": 0}, {"X": 1}, {"X": 0}, {"X": 1}]


def test_pin_that_is_not_an_input_fails():
    with pytest.raises(DeckError, match=f"{CELL}: C is not an input"):
        xor2_deck(pin="C")


def test_port_that_is_neither_supply_nor_signal_fails():
    with pytest.raises(DeckError, match=f"{CELL}: port Z is neither"):
        xor2_deck(ports=[*XOR2.ports, "Z"])


def test_netlist_without_an_output_port_fails():
    with pytest.raises(DeckError, match=f"{CELL}: the netlist has no port X"):
        xor2_deck(ports=[port for port in XOR2.ports if port != "X"])


# LEAKAGE DECK

def test_leakage_states_take_the_first_input_as_most_significant():
    assert leakage_states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_leakage_deck_sets_every_state_and_prints_its_power():
    text, names = leakage_deck(CELL, list(XOR2.ports), XOR2.inputs, XOR2.outputs, CORNER, "models.lib",
                               "xor2.spice")
    assert names == ["r_leakage0", "r_leakage1", "r_leakage2", "r_leakage3"]
    lines = text.splitlines()
    assert in_order(lines, ["alter va dc = 1.6", "alter vb dc = 0", "op", "let leakage2 = -i(vdd) * 1.6",
                            'echo "r_leakage2 = $&leakage2"'])
    assert lines.count("op") == 4


# LOG OF A PIN DECK

def pin_log(names):
    values = "\n".join(f"{name} = {1.5e-11 * (number + 1):.5E}" for number, name in enumerate(names))
    return ("\nNote: Compatibility modes selected: hs a\n\n\n"
            f"Circuit: * characterisation of {CELL.lower()}, pin a, ss_100c_1v60\n\n"
            "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n\n"
            f"{values}\n")


def test_pin_deck_log_gives_every_printed_name():
    _, names = xor2_deck()
    values = parse(DECK, pin_log(names), names)
    assert sorted(values) == sorted(names)
    assert values["r_s0l0_unsettled"] == pytest.approx(1.5e-11)


@pytest.mark.parametrize("line, reason", [
    ("r_s1l0_d4_x = ", r"no value for r_s1l0_d4_x \(a failed measure\?\)"),
    ("", r"no value for r_s1l0_d4_x"),
    ("r_s1l0_d4_x = 2.15l28E-10", r"measurement r_s1l0_d4_x = '2.15l28E-10' is not a number"),
    ("r_s1l0_d4_x = nan", r"measurement r_s1l0_d4_x = nan is not finite"),
], ids=["failed", "missing", "garbled", "nan"])
def test_failed_or_garbled_measurement_of_a_pin_deck_fails_with_the_deck_name(line, reason):
    _, names = xor2_deck()
    log = re.sub(r"^r_s1l0_d4_x = .*$", line, pin_log(names), flags=re.M)
    assert log != pin_log(names)
    with pytest.raises(SimulationError, match=rf"^{re.escape(DECK)}: {reason}"):
        parse(DECK, log, names)


def test_measurement_of_a_pin_deck_printed_twice_fails_with_the_deck_name():
    _, names = xor2_deck()
    log = pin_log(names) + "r_s1l1_c5 = 6.6069E-15\n"
    with pytest.raises(SimulationError, match=rf"^{re.escape(DECK)}: measurement r_s1l1_c5 printed twice"):
        parse(DECK, log, names)


def test_a_point_that_never_settles_stops_the_deck_with_its_name():
    lines = point_blocks(xor2_deck()[0])["s1l0"]
    assert in_order(lines, ["let tries = tries + 1", "end", "if unsettled > 0", 'echo "unsettled point s1l0"',
                            "quit", "end", "let s1l0_unsettled = unsettled"])


def test_every_point_throws_its_plots_away_after_printing():
    blocks = point_blocks(xor2_deck()[0])
    for point, lines in blocks.items():
        echoes = [number for number, line in enumerate(lines) if line.startswith('echo "r_')]
        assert lines.count("destroy all") == 1, point
        assert lines.index("destroy all") > max(echoes), point


def test_settling_vectors_are_made_before_the_first_transient():
    lines = xor2_deck()[0].splitlines()
    control = lines.index(".control")
    first_tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    # vectors made before any transient live in the const plot, which destroy all keeps
    assert {"let settle = 2e-10", "let side_settle = 2e-10", "let row_need = 2e-10", "let step = 1e-12",
            "let row_step = 1e-12"} <= set(lines[control:first_tran])


def test_time_step_is_a_tenth_of_the_fastest_output_slew_between_1_and_5_ps():
    lines = point_blocks(xor2_deck()[0])["s1l0"]
    # each measured output slew of the point may lower the fastest
    assert in_order(lines, ["let fastest = 1", "if s1l0_t1_x < fastest", "let fastest = s1l0_t1_x", "end",
                            "if s1l0_t5_x < fastest", "let fastest = s1l0_t5_x", "end",
                            "let step = fastest / 10", "if step > 5e-12", "let step = 5e-12", "end",
                            "if step < 1e-12", "let step = 1e-12", "end"])


def test_a_load_row_starts_from_the_step_and_settling_of_the_row_before():
    blocks = point_blocks(xor2_deck()[0])
    assert in_order(blocks["s0l0"], ["let row_need = need", "let side_settle = settle", "let row_step = step"])
    assert not any(line == "let row_step = step" for line in blocks["s1l0"])
    # the load steps by 10, so the settling time is 1.3 x 10 x the row's need
    assert blocks["s0l1"][3:6] == ["let settle = 13.0000 * row_need", "let side_settle = settle",
                                   "let step = row_step"]


def test_a_step_of_1_ps_holds_every_point_at_1_ps():
    text, _ = pin_deck(CELL, list(XOR2.ports), XOR2.inputs, XOR2.outputs, "A", CORNER, "models.lib", "xor2.spice",
                       SLEWS, LOADS, 1)
    lines = text.splitlines()
    assert "let step = 1e-12" in lines and "let step = 5e-12" not in lines
    assert all(line in ("let step = 1e-12", "let step = fastest / 10", "let step = row_step")
               for line in lines if line.startswith("let step ="))
