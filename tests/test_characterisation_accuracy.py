import re

from sarto import ROOT, ngspice
from sarto.characterisation import characterise, deck, liberty
from sarto.library import cell_name, load_cells

TEMPLATE = "s"
CELL = "xor2_4"
FULL = cell_name(TEMPLATE, CELL)
PIN, OUTPUT = "A", "X"
WHEN = "B"                     # the negative-unate arc of A, X = !A while B is high
HELD = "A&B"                   # leakage state, well above every other

# The fast, lightly loaded corner of the tables, where an edge spans few time steps
FAST_CELL = "inv_4"
FAST_POINT = (2, 1)            # slew and load index

# BOUNDS
# The tables run at a step of at most 5 ps and the check at 1 ps. The larger of 0.5 ps and 1 % still
# fails a neighbouring load, the other edge or the other arc of A, each 3 ps or more away here.
DELAY_BOUND_PS = 0.5
DELAY_BOUND_SHARE = 0.01
# The supply current of this cell decays for microseconds after an edge, so the energy of an
# edge grows with its window (fall_power by 3 % from 0.8 ns to 50 ns at the middle point).
# 5 % covers the window and still fails a factor of 2 or a swapped edge.
ENERGY_BOUND = 0.05
# The held transient ends within 0.1 % of the operating point. 5 % still fails a factor of 2
# and tells A&B from every other state.
LEAKAGE_BOUND = 0.05

RAMP_PER_SLEW = 1 / 0.6        # rail-to-rail input ramp over its 20-80 % slew
HOLD_NS = 3                    # window of each edge; the output settles in under 1 ns
SETTLED = 1e-3                 # share of the supply left on the output at a window's end
HOLD_MS = 10
NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


# BUILT FILES

def built(path):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; make lib writes it"
    return path


def typical_corner():
    found = [corner for corner in characterise.corners(ROOT / "signoff" / f"sarto_{TEMPLATE}.toml")
             if corner.process == characterise.TYPICAL]
    assert len(found) == 1, f"sarto_{TEMPLATE}.toml has {len(found)} typical corners, not one"
    return found[0]


def library_cell(corner):
    path = built(ROOT / "build" / TEMPLATE / "lib" / f"sarto_{TEMPLATE}__{corner.name}.lib")
    return liberty.read(path.read_text()).one("cell", FULL)


def netlist():
    return built(ROOT / "build" / "extracted" / f"{FULL}.spice")


def arc_group(cell, kind):
    """The one timing or internal_power group of the arc under test."""
    found = [group for group in cell.one("pin", OUTPUT).find(kind)
             if group.attributes.get("related_pin") == PIN and group.attributes.get("when") == WHEN]
    assert len(found) == 1, f"{FULL}: {len(found)} {kind} groups from {PIN} when {WHEN}, not one"
    return found[0]


def middle(group, table):
    """Slew in ns, load in pF and value at the middle of one table."""
    slews, loads, rows = liberty.values(group.one(table))
    row, column = len(slews) // 2, len(loads) // 2
    return slews[row], loads[column], rows[row][column]


def run(folder, text, names):
    folder.mkdir(parents=True)
    path = folder / "deck.sp"
    path.write_text(text)
    return ngspice.run(path, names)


# DECKS OF OUR OWN

def instance(text):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{FULL}\s+(.+)$", joined, re.M | re.I)
    assert match, f"the netlist holds no subcircuit {FULL}"
    return f"xdut {' '.join(NODES.get(port, port.lower()) for port in match.group(1).split())} {FULL}"


def options():
    """The sign-off configuration's simulator options, which the characteriser takes too."""
    return characterise.spice_options(ROOT / "signoff" / f"sarto_{TEMPLATE}.toml")


def header(title, corner, path):
    return [f"* {title}", f'.lib "{ngspice.model_library()}" {corner.process}', f".temp {corner.temp:g}",
            f".options {options()}", ".option method=gear", f".include {path}", f"vdd vdd 0 {corner.vdd:g}"]


def energy_deck(corner, path, slew_ns, load_pf):
    """A rises and falls once with B high, each edge held for HOLD_NS, then the leakage of both
    states from a DC sweep of A."""
    vdd = corner.vdd
    ramp = slew_ns * RAMP_PER_SLEW
    up, down, end = 1, 1 + HOLD_NS, 1 + 2 * HOLD_NS
    lines = header(f"energy of {FULL}, A up and down with B high", corner, path)
    lines += [f"va a 0 pwl(0 0 {up}n 0 {up + ramp:.6g}n {vdd:g} {down}n {vdd:g} {down + ramp:.6g}n 0)",
              f"vb b 0 {vdd:g}", instance(path.read_text()), f"cload x 0 {load_pf:g}p",
              ".control", f"tran 1p {end}n 0 1p",
              f"meas tran q_up integ i(vdd) from={up}n to={down}n",
              f"meas tran q_down integ i(vdd) from={down}n to={end}n",
              f"meas tran x_up find v(x) at={down}n",
              f"meas tran x_down find v(x) at={end}n",
              f"dc va 0 {vdd:g} {vdd:g}",
              f"let power = -i(vdd) * {vdd:g}",
              "let p_low = power[0]", "let p_high = power[1]",
              'echo "p_low = $&p_low"', 'echo "p_high = $&p_high"',
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["q_up", "q_down", "x_up", "x_down", "p_low", "p_high"]


def held_deck(corner, path, state):
    """Inputs rise one by one into state, which is then held for HOLD_MS."""
    vdd = corner.vdd
    lines = header(f"leakage of {FULL} held at {state}", corner, path)
    for number, (pin, level) in enumerate(state.items(), start=1):
        if level:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {number}n 0 {number}.1n {vdd:g})")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines += [instance(path.read_text()), ".control", f"tran 1n {HOLD_MS}m 0 {HOLD_MS / 100:g}m",
              f"meas tran i_held avg i(vdd) from={HOLD_MS / 2:g}m to={HOLD_MS}m",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["i_held"]


def close(built_value, simulated, bound):
    return abs(built_value - simulated) <= bound * abs(simulated)


# DELAY AND SLEW

def test_delay_and_slew_match_the_deck_at_a_1_ps_step(tmp_path):
    """cell_rise and rise_transition of A to X when B, at the middle of the tt table, against
    the characterisation deck of that one point run again with a 1 ps step."""
    corner = typical_corner()
    timing = arc_group(library_cell(corner), "timing")
    assert timing.attributes.get("timing_sense") == "negative_unate", \
        f"{PIN} to {OUTPUT} when {WHEN} is {timing.attributes.get('timing_sense')}"
    slew, load, _ = middle(timing, "cell_rise")
    model = load_cells(ROOT / "cells" / "cells.toml")[CELL]
    path = netlist()
    ports = deck.subckt_ports(path.read_text(), FULL)
    models = ngspice.model_library()

    text, names = deck.leakage_deck(FULL, ports, model.inputs, model.outputs, corner, models, path, options())
    leakage = characterise.leakage_by_state(run(tmp_path / "leakage", text, names), model.inputs, "leakage deck")
    text, names = deck.pin_deck(FULL, ports, model.inputs, model.outputs, PIN, corner, models, path,
                                [slew], [load], step_ps=1, options=options())
    values = run(tmp_path / "pin", text, names)
    found, _ = characterise.pin_tables(values, model, PIN, corner, [slew], [load], leakage, "pin deck")
    arc = next(arc for arc in found if arc["output"] == OUTPUT and arc["when"] == WHEN)

    for table in ("cell_rise", "rise_transition"):
        _, _, built_value = middle(timing, table)
        simulated = arc[table][0][0]
        bound = max(DELAY_BOUND_PS * 1e-3, DELAY_BOUND_SHARE * simulated)
        assert abs(built_value - simulated) <= bound, \
            f"{table} at {slew} ns, {load} pF: Liberty {built_value} ns, 1 ps step {simulated} ns"


def test_fast_lightly_loaded_point_of_inv_4_matches_the_deck_at_a_1_ps_step(tmp_path):
    """cell_fall and fall_transition of inv_4 on S at the third slew and second load of the tt
    tables, where its output falls in about 14 ps, against that one point run again with a 1 ps step."""
    corner = typical_corner()
    full = cell_name(TEMPLATE, FAST_CELL)
    path = built(ROOT / "build" / TEMPLATE / "lib" / f"sarto_{TEMPLATE}__{corner.name}.lib")
    timing = liberty.read(path.read_text()).one("cell", full).one("pin", "Y").one("timing")
    model = load_cells(ROOT / "cells" / "cells.toml")[FAST_CELL]
    netlist_path = built(ROOT / "build" / "extracted" / f"{full}.spice")
    ports = deck.subckt_ports(netlist_path.read_text(), full)
    slews, loads, _ = liberty.values(timing.one("cell_fall"))
    slew, load = slews[FAST_POINT[0]], loads[FAST_POINT[1]]

    text, names = deck.pin_deck(full, ports, model.inputs, model.outputs, "A", corner, ngspice.model_library(),
                                netlist_path, [slew], [load], step_ps=1, options=options())
    values = run(tmp_path / "pin", text, names)
    # leakage only enters the energy, which this test does not read
    found, _ = characterise.pin_tables(values, model, "A", corner, [slew], [load], {(0,): 0.0, (1,): 0.0},
                                       "pin deck")

    for table in ("cell_fall", "fall_transition"):
        _, _, rows = liberty.values(timing.one(table))
        built_value = rows[FAST_POINT[0]][FAST_POINT[1]]
        simulated = found[0][table][0][0]
        bound = max(DELAY_BOUND_PS * 1e-3, DELAY_BOUND_SHARE * simulated)
        assert abs(built_value - simulated) <= bound, \
            f"{table} of {full} at {slew} ns, {load} pF: Liberty {built_value} ns, 1 ps step {simulated} ns"


# INTERNAL ENERGY

def test_internal_energy_matches_a_deck_of_our_own(tmp_path):
    """rise_power and fall_power of A to X when B, at the middle of the tt table, against the
    supply energy of one edge of A with B high in a plain deck, less leakage and half C V^2.
    Their sum against the supply energy of both edges less C V^2."""
    corner = typical_corner()
    power = arc_group(library_cell(corner), "internal_power")
    slew, load, rise = middle(power, "rise_power")
    _, _, fall = middle(power, "fall_power")
    vdd = corner.vdd
    hold = HOLD_NS * 1e-9
    half_swing = 0.5 * load * 1e-12 * vdd ** 2

    values = run(tmp_path / "energy", *energy_deck(corner, netlist(), slew, load))
    assert abs(values["x_up"]) <= SETTLED * vdd, f"X at {values['x_up']} V after the fall"
    assert abs(values["x_down"] - vdd) <= SETTLED * vdd, f"X at {values['x_down']} V after the rise"

    # A rising gives the fall of X, A falling its rise
    supplied_fall = -values["q_up"] * vdd - values["p_low"] * hold
    supplied_rise = -values["q_down"] * vdd - values["p_high"] * hold
    simulated_fall = (supplied_fall - half_swing) * 1e12
    simulated_rise = (supplied_rise - half_swing) * 1e12
    both = (supplied_fall + supplied_rise - 2 * half_swing) * 1e12

    where = f"at {slew} ns, {load} pF"
    assert close(rise, simulated_rise, ENERGY_BOUND), \
        f"rise_power {where}: Liberty {rise} pJ, deck {simulated_rise} pJ"
    assert close(fall, simulated_fall, ENERGY_BOUND), \
        f"fall_power {where}: Liberty {fall} pJ, deck {simulated_fall} pJ"
    assert close(rise + fall, both, ENERGY_BOUND), \
        f"rise_power + fall_power {where}: Liberty {rise + fall} pJ, both edges less C V^2 {both} pJ"

    # a swapped edge must fail at this point
    assert not close(rise, simulated_fall, ENERGY_BOUND), "a swapped edge would pass: rise_power fits the fall"
    assert not close(fall, simulated_rise, ENERGY_BOUND), "a swapped edge would pass: fall_power fits the rise"


# LEAKAGE

def test_leakage_of_one_state_matches_a_held_transient(tmp_path):
    """leakage_power when A&B in the tt Liberty against the supply power at the end of a
    transient that holds A and B high for HOLD_MS."""
    corner = typical_corner()
    cell = library_cell(corner)
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in cell.find("leakage_power")}
    assert HELD in states, f"{FULL} has no leakage_power when {HELD}"
    value = states.pop(HELD)
    assert all(not close(other, value, LEAKAGE_BOUND) for other in states.values()), \
        f"{HELD} at {value} nW is within the bound of another state: {states}"

    levels = {factor.lstrip("!"): int(not factor.startswith("!")) for factor in HELD.split("&")}
    values = run(tmp_path / "held", *held_deck(corner, netlist(), levels))
    simulated = -values["i_held"] * corner.vdd * 1e9

    assert close(value, simulated, LEAKAGE_BOUND), \
        f"leakage_power when {HELD}: Liberty {value} nW, held transient {simulated} nW"
