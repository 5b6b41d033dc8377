"""ngspice decks of the sizer: the calibration fanouts, the FO4 chain and one cell's delay."""

import itertools
import re

VDD = 1.8
TEMPERATURE = 25
TRANSITION = 100e-12           # rail to rail, the input slope of the paper's test bench
PERIOD = 1.5e-9                # one input event; every output settles within it
MAX_STEP = 2e-12
CALIBRATION_FANOUTS = range(1, 9)
INVERTER_PORTS = "A VGND VNB VPB VPWR Y"


def supplies(models):
    return [f'.lib "{models}" tt', f".temp {TEMPERATURE}", f"vdd vpwr 0 {VDD}", "vss vgnd 0 0"]


def inverter(name, source, drain, subckt, supply="vpwr"):
    return f"x{name} {source} vgnd vgnd {supply} {supply} {drain} {subckt}"


def rename(netlist_text, old, new):
    """The extracted netlist with its subcircuit renamed, so two extractions share a deck."""
    text, count = re.subn(rf"^(\.subckt\s+){re.escape(old)}(\s)", rf"\g<1>{new}\g<2>", netlist_text,
                          flags=re.M)
    if count != 1:
        raise ValueError(f"the netlist holds {count} subcircuits named {old}, not one")
    return text


def pulse(start):
    """Input that rises at start and falls one period later, rail to rail in TRANSITION."""
    return (f"pwl(0 0 {start:.4e} 0 {start + TRANSITION:.4e} {VDD} {start + PERIOD:.4e} {VDD} "
            f"{start + PERIOD + TRANSITION:.4e} 0)")


def calibration(models, subckt, include):
    """Inverters of subckt driving fanouts 1 to 8 of themselves, in one deck.

    Each fanout h has a shaping inverter driving the inverter under test and h - 1 others, so
    its input slope is that of a fanout of h. The loads' outputs are left open."""
    start = 0.2e-9
    lines = [f"* calibration of {subckt}, fanouts 1 to 8", *supplies(models), f".include {include}",
             f"vin in 0 {pulse(start)}"]
    names = []
    for h in CALIBRATION_FANOUTS:
        lines.append(inverter(f"shape{h}", "in", f"a{h}", subckt))
        lines += [inverter(f"side{h}_{j}", f"a{h}", f"side{h}_{j}", subckt) for j in range(1, h)]
        lines.append(inverter(f"dut{h}", f"a{h}", f"y{h}", subckt))
        lines += [inverter(f"load{h}_{j}", f"y{h}", f"z{h}_{j}", subckt) for j in range(1, h + 1)]
    lines += [".control", f"tran 1p {start + 2 * PERIOD:.4e} 0 {MAX_STEP:.1e}"]
    for h in CALIBRATION_FANOUTS:
        # a falls, y rises: the rising delay; then the reverse
        lines.append(f"meas tran rise{h} trig v(a{h}) val={VDD / 2} fall=1 targ v(y{h}) val={VDD / 2} rise=1")
        lines.append(f"meas tran fall{h} trig v(a{h}) val={VDD / 2} rise=1 targ v(y{h}) val={VDD / 2} fall=1")
        names += [f"rise{h}", f"fall{h}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def fo4_chain(models, subckt, include):
    """Five inverters in a chain, each driving the next and three more; the third is measured."""
    start = 0.2e-9
    lines = [f"* fanout-4 chain of {subckt}", *supplies(models), f".include {include}",
             f"vin n0 0 {pulse(start)}"]
    for stage in range(1, 6):
        lines.append(inverter(f"stage{stage}", f"n{stage - 1}", f"n{stage}", subckt))
        count = 3 if stage < 5 else 4
        lines += [inverter(f"side{stage}_{j}", f"n{stage}", f"side{stage}_{j}", subckt)
                  for j in range(1, count + 1)]
    lines += [".control", f"tran 1p {start + 2 * PERIOD:.4e} 0 {MAX_STEP:.1e}",
              f"meas tran rise trig v(n2) val={VDD / 2} fall=1 targ v(n3) val={VDD / 2} rise=1",
              f"meas tran fall trig v(n2) val={VDD / 2} rise=1 targ v(n3) val={VDD / 2} fall=1",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["rise", "fall"]


# CELL DELAY

def walk(inputs):
    """Input states that toggle every input both ways under every state of the others.

    Each step changes one input; returns the list of states, the first all low."""
    state = {pin: 0 for pin in inputs}
    states = [dict(state)]
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            target = dict(zip(others, side), **{pin: 0})
            for other in inputs:
                if state[other] != target[other]:
                    state[other] = target[other]
                    states.append(dict(state))
            for level in (1, 0):
                state[pin] = level
                states.append(dict(state))
    return states


def evaluate(expression, state):
    """The value of a cells.toml output expression (~ & | ^ and 1'b0, 1'b1) in a state."""
    text = expression.replace("1'b1", "1").replace("1'b0", "0")
    if not re.fullmatch(r"[A-Za-z0-9_ ()~&|^]+", text):
        raise ValueError(f"cannot evaluate {expression!r}")
    # Python's operators bind as Verilog's do, and ~ on 0 or 1 keeps the
    # inverse in the lowest bit
    try:
        return eval(text, {"__builtins__": {}}, dict(state)) & 1
    except (NameError, SyntaxError) as error:
        raise ValueError(f"cannot evaluate {expression!r} ({error})") from None


def cell_delay(models, cell, ports, inputs, output, function, include, unit_subckt, unit_include,
               loads, measured_input):
    """Every input arc of a cell driving loads unit inverters, with its supply charge and input charge.

    Returns the deck, the measurement names, and for each arc its name and output edge."""
    states = walk(inputs)
    start = 0.5e-9
    events = len(states) - 1
    stop = start + (events + 1) * PERIOD
    # the loads have a supply of their own, so that the energy is the cell's alone
    lines = [f"* delay of {cell}", *supplies(models), f"vload vload 0 {VDD}", f".include {include}",
             f".include {unit_include}"]
    for pin in inputs:
        points = ["0", "0"] if states[0][pin] == 0 else ["0", f"{VDD}"]
        level = states[0][pin]
        for index in range(1, len(states)):
            if states[index][pin] != level:
                time = start + (index - 1) * PERIOD
                points += [f"{time:.4e}", f"{level * VDD}", f"{time + TRANSITION:.4e}",
                           f"{states[index][pin] * VDD}"]
                level = states[index][pin]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    nets = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", output: "out"}
    nets.update({pin: pin.lower() for pin in inputs})
    lines.append(f"xdut {' '.join(nets[port] for port in ports)} {cell}")
    lines += [inverter(f"load{j}", "out", f"open{j}", unit_subckt, "vload") for j in range(1, loads + 1)]
    lines += [".control", f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}"]

    arcs, names = [], []
    for index in range(1, len(states)):
        before, after = states[index - 1], states[index]
        pin = next(p for p in inputs if before[p] != after[p])
        old, new = evaluate(function, before), evaluate(function, after)
        if old == new:
            continue
        time = start + (index - 1) * PERIOD
        name = f"arc{index}"
        edge = "rise" if new else "fall"
        lines.append(f"meas tran {name} trig v({pin.lower()}) val={VDD / 2} td={time - 0.05e-9:.4e} "
                     f"cross=1 targ v(out) val={VDD / 2} td={time:.4e} {edge}=1")
        names.append(name)
        arcs.append((name, pin, edge))
        if pin == measured_input and after[pin] == 1:
            charge = f"charge{index}"
            lines.append(f"meas tran {charge} integ i(v{pin.lower()}) from={time:.4e} "
                         f"to={time + PERIOD / 2:.4e}")
            names.append(charge)
    lines.append(f"meas tran supply integ i(vdd) from={start:.4e} to={stop:.4e}")
    names.append("supply")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, arcs
