import re

import pytest

from sarto import BuildError
from sarto.layout import stick
from sarto.layout.draw import check_pins, draw
from sarto.library import load_cells
from sarto.sizing.sizer import AID_PORTS, AID_STICK
from sarto.sizing.sizes import load_nm

AID_SIZES = {"MN": (420, 1), "MP": (420, 1)}


def edited(tmp_path, source, change):
    """A copy of a stick file with change applied to its text; returns the path and line count."""
    path = tmp_path / source.name
    path.write_text(change(source.read_text()))
    return path, len(path.read_text().splitlines())


def with_line(tmp_path, source, line):
    return edited(tmp_path, source, lambda text: text.rstrip("\n") + f"\n{line}\n")


def draw_xor(path, s_template, rules):
    sizes = load_nm("s", "xor2_4")
    return draw(stick.parse(path, sizes), s_template, rules, sizes)


# PIN LINES ON NETS THAT ARE NO PORTS

def test_pin_on_a_net_that_is_no_port_stops_the_build_with_its_line(tmp_path, s_template, rules):
    path, line = with_line(tmp_path, stick.stick_path("xor2_4"), "pin nand p:1")
    with pytest.raises(BuildError, match=re.escape(f"{path}:{line}: pin nand is not a port of xor2_4")):
        draw_xor(path, s_template, rules)


def test_pin_on_a_supply_port_stops_the_build_with_its_line(tmp_path, s_template, rules):
    path, line = with_line(tmp_path, stick.stick_path("xor2_4"), "pin VPWR p:0")
    with pytest.raises(BuildError, match=re.escape(f"{path}:{line}: pin VPWR is a supply port")):
        draw_xor(path, s_template, rules)


def test_pin_on_a_net_outside_the_ports_argument_stops_with_its_line(tmp_path, s_template, rules):
    names, inputs, outputs = AID_PORTS
    ports = ([name for name in names if name != "Y"], inputs, {})
    parsed = stick.parse(AID_STICK)
    line = next(pin.line for pin in parsed.pins if pin.net == "Y")
    with pytest.raises(BuildError, match=re.escape(f"{AID_STICK}:{line}: pin Y is not a port of inverter")):
        draw(parsed, s_template, rules, AID_SIZES, ports=ports)


# PORTS WITHOUT PIN LINES

def test_port_without_a_pin_line_stops_the_build_with_the_stick_file(tmp_path, s_template, rules):
    path, _ = edited(tmp_path, stick.stick_path("xor2_4"), lambda text: text.replace("pin X p:0\n", ""))
    with pytest.raises(BuildError, match=re.escape(f"{path}: port X has no pin line")):
        draw_xor(path, s_template, rules)


def test_port_of_the_ports_argument_without_a_pin_line_stops_the_build(s_template, rules):
    names, inputs, outputs = AID_PORTS
    ports = (names + ["B"], inputs | {"B"}, outputs)
    with pytest.raises(BuildError, match=re.escape(f"{AID_STICK}: port B has no pin line")):
        draw(stick.parse(AID_STICK), s_template, rules, AID_SIZES, ports=ports)


# PINS GIVEN TWICE

def test_pin_given_twice_stops_the_parse_with_both_lines(tmp_path):
    source = stick.stick_path("xor2_4")
    first = source.read_text().splitlines().index("pin X p:0") + 1
    path, line = with_line(tmp_path, source, "pin X n:1")
    message = f"{path}:{line}: pin X is given twice, first on line {first}"
    with pytest.raises(BuildError, match=re.escape(message)):
        stick.parse(path)


# COMMITTED CELLS

@pytest.mark.parametrize("cell", sorted(load_cells()))
def test_committed_stick_has_a_pin_line_for_each_signal_port_and_no_other(cell):
    check_pins(stick.parse(stick.stick_path(cell)), load_cells()[cell].ports)


def test_sizer_aid_has_a_pin_line_for_each_signal_port_and_no_other(s_template, rules):
    layout = draw(stick.parse(AID_STICK), s_template, rules, AID_SIZES, ports=AID_PORTS)
    assert sorted(label[2] for label in layout["labels"] if label[0] == "locali") == ["A", "Y"]
