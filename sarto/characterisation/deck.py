"""ngspice decks of the characteriser: the tables of one input pin at one corner, and a cell's leakage.

A pin deck loads the models once and steps input slew and output load with alterparam inside
.control. Each transient walks the pin through every side state (arcs.walk), one event per
window. The window of the measured pin is its ramp plus a settling time that follows the delay
measured at the previous point. A side pin moves between states on the fastest ramp of the
table, in a window whose settling time follows the first point of the load row, which has the
same ramp. Where an output has not settled to within 1 % of the rail, both settling times are
doubled and the point run again, at most MAX_TRIES times. The time step is a tenth of the
fastest output slew of the previous point (of the row's first point at the start of a row),
between LEAST_STEP_PS and the step given."""

import re
from dataclasses import dataclass

from ..sizing.decks import evaluate
from .arcs import walk

SLEW_DERATE = 0.6              # 20-80 % slew over a rail-to-rail ramp
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
THRESHOLD = 0.5
SETTLED = 0.01                 # share of the swing left at the end of a window
FIRST_SETTLE = 200e-12
LEAST_SETTLE = 20e-12
SETTLE_MARGIN = 1.3
SETTLE_SLEWS = 3               # 20-80 % slews after the 50 % crossing that settle an output
MAX_TRIES = 8
LEAST_STEP_PS = 1
STEPS_PER_SLEW = 10            # time steps across the fastest output slew of the previous point
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.I)
UNSETTLED = re.compile(r"^unsettled point (\S+)", re.M)


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def subckt_ports(text, cell):
    """Port order of subcircuit cell in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise DeckError(f"no subcircuit {cell} in the netlist")


def input_node(pin):
    return f"i_{pin.lower()}"


def output_node(pin):
    return f"o_{pin.lower()}"


def instance(cell, ports, inputs, outputs):
    nodes = []
    for port in ports:
        if port in SUPPLY_PORTS:
            nodes.append(SUPPLY_PORTS[port])
        elif port in inputs:
            nodes.append(input_node(port))
        elif port in outputs:
            nodes.append(output_node(port))
        else:
            raise DeckError(f"{cell}: port {port} is neither a supply, an input nor an output")
    missing = [pin for pin in list(inputs) + list(outputs) if pin not in ports]
    if missing:
        raise DeckError(f"{cell}: the netlist has no port {', '.join(missing)}")
    return f"xdut {' '.join(nodes)} {cell}"


def header(title, corner, models, netlist, options=""):
    lines = [f"* {title}", f'.lib "{models}" {corner.process}', f".temp {corner.temp:g}"]
    if options:
        lines.append(f".options {options}")
    return lines + [f".include {netlist}", f"vdd vdd 0 {corner.vdd:g}"]


def starts(events, pin):
    """Start of each event (1 to count + 1) as whole measured windows win and side windows swin.

    The walk opens with one side window, in which the operating point settles."""
    found = {1: (0, 1)}
    measured, side = 0, 1
    for index, event in enumerate(events, start=1):
        if event.pin == pin:
            measured += 1
        else:
            side += 1
        found[index + 1] = (measured, side)
    return found


def time_expression(counts):
    measured, side = counts
    return f"{measured}*win+{side}*swin"


def source(name, events, pin, vdd):
    """PWL of one input over the walk; the measured pin ramps in ramp, a side pin in sramp."""
    times = starts(events, pin)
    ramp = "ramp" if name == pin else "sramp"
    level = events[0].before[name]
    points = [f"0 {level * vdd:g}"]
    for index, event in enumerate(events, start=1):
        if event.pin != name:
            continue
        new = event.after[name]
        start = time_expression(times[index])
        points.append(f"{{{start}}} {level * vdd:g} {{{start}+{ramp}}} {new * vdd:g}")
        level = new
    return f"v{name.lower()} {input_node(name)} 0 pwl({' '.join(points)})"


def point_name(slew_index, load_index):
    return f"s{slew_index}l{load_index}"


def measure_names(point, index, output):
    """Names that a pin deck prints for one event and output, in the order delay, slew."""
    return f"{point}_d{index}_{output.lower()}", f"{point}_t{index}_{output.lower()}"


def event_names(point, index):
    """Names printed for one event of the measured pin: supply charge and input charge."""
    return f"{point}_q{index}", f"{point}_c{index}"


def switched(events, outputs):
    """For each event, the outputs that change with it and their new level."""
    found = []
    for event in events:
        changes = {}
        for output, expression in outputs.items():
            before, after = evaluate(expression, event.before), evaluate(expression, event.after)
            if before != after:
                changes[output] = after
        found.append(changes)
    return found


def pin_deck(cell, ports, inputs, outputs, pin, corner, models, netlist, slews_ns, loads_pf, step_ps, options=""):
    """The deck of one pin at one corner; returns its text and the names that it prints.

    Every printed name is that of a measurement with the prefix r_."""
    if pin not in inputs:
        raise DeckError(f"{cell}: {pin} is not an input")
    events = walk(list(inputs), pin, outputs)
    changes = switched(events, outputs)
    vdd = corner.vdd
    count = len(events)
    lines = header(f"characterisation of {cell}, pin {pin}, {corner.name}", corner, models, netlist, options)
    side_ramp = slews_ns[0] * 1e-9 / SLEW_DERATE
    lines.append(f".param ramp={side_ramp:.6e} sramp={side_ramp:.6e} win=1n swin=1n load={loads_pf[0]:g}p")
    lines += [source(name, events, pin, vdd) for name in inputs]
    lines.append(instance(cell, ports, inputs, outputs))
    lines += [f"c{output.lower()} {output_node(output)} 0 {{load}}" for output in outputs]
    # vectors made before the first transient live in the const plot, which destroy all keeps
    largest_step, least_step = step_ps * 1e-12, min(LEAST_STEP_PS, step_ps) * 1e-12
    lines += [".control", f"let settle = {FIRST_SETTLE:g}", f"let side_settle = {FIRST_SETTLE:g}",
              f"let row_need = {FIRST_SETTLE:g}", f"let step = {least_step:g}", f"let row_step = {least_step:g}"]

    printed = []
    for load_index, load in enumerate(loads_pf):
        for slew_index, slew in enumerate(slews_ns):
            point = point_name(slew_index, load_index)
            ramp = slew * 1e-9 / SLEW_DERATE
            lines += [f"* point {point}: slew {slew:g} ns, load {load:g} pF",
                      f"alterparam ramp = {ramp:.6e}", f"alterparam load = {load:g}p",
                      f"let ramp = {ramp:.6e}"]
            if slew_index == 0 and load_index > 0:
                ratio = load / loads_pf[load_index - 1]
                lines += [f"let settle = {SETTLE_MARGIN * ratio:.4f} * row_need", "let side_settle = settle",
                          "let step = row_step"]
            lines += settled_run(events, changes, starts(events, pin), vdd, side_ramp)
            lines += ["if unsettled > 0", f"echo \"unsettled point {point}\"", "quit", "end"]
            lines += [f"let {point}_unsettled = unsettled", f"let {point}_tries = tries",
                      f"let {point}_window = win"]
            names = [f"{point}_unsettled", f"{point}_tries", f"{point}_window"]

            # tables and charges
            need = [f"let need = {LEAST_SETTLE:g}", "let fastest = 1"]
            for index, event in enumerate(events, start=1):
                if event.pin != pin:
                    continue
                in_edge = event.edge
                for output, level in changes[index - 1].items():
                    delay, slew_name = measure_names(point, index, output)
                    out_edge = "rise" if level else "fall"
                    node = output_node(output)
                    low, high = (SLEW_LOW, SLEW_HIGH) if level else (SLEW_HIGH, SLEW_LOW)
                    lines.append(f"meas tran {delay} trig v({input_node(pin)}) val={THRESHOLD * vdd:g} "
                                 f"td=$&t{index} {in_edge}=1 targ v({node}) val={THRESHOLD * vdd:g} "
                                 f"td=$&t{index} {out_edge}=1")
                    lines.append(f"meas tran {slew_name} trig v({node}) val={low * vdd:g} td=$&t{index} "
                                 f"{out_edge}=1 targ v({node}) val={high * vdd:g} td=$&t{index} {out_edge}=1")
                    need += [f"let late = {delay} + {SETTLE_SLEWS} * {slew_name} - ramp / 2",
                             "if late > need", "let need = late", "end",
                             f"if {slew_name} < fastest", f"let fastest = {slew_name}", "end"]
                    names += [delay, slew_name]
                charge, pin_charge = event_names(point, index)
                lines += [f"meas tran {charge} integ i(vdd) from=$&t{index} to=$&t{index + 1}",
                          f"meas tran {pin_charge} integ i(v{pin.lower()}) from=$&t{index} to=$&t{index + 1}"]
                names += [charge, pin_charge]
            lines += need
            lines += [f"let settle = {SETTLE_MARGIN} * need", f"let step = fastest / {STEPS_PER_SLEW}",
                      f"if step > {largest_step:g}", f"let step = {largest_step:g}", "end",
                      f"if step < {least_step:g}", f"let step = {least_step:g}", "end"]
            if slew_index == 0:
                lines += ["let row_need = need", "let side_settle = settle", "let row_step = step"]
            lines += [f"echo \"r_{name} = $&{name}\"" for name in names]
            printed += [f"r_{name}" for name in names]
            # each transient keeps its plot; the settling and row vectors live in const and stay
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def settled_run(events, changes, times, vdd, side_ramp):
    """Control lines that run the transient until every output settles in its window."""
    count = len(events)
    measured, side = times[count + 1]
    lines = ["let tries = 0", "let unsettled = 1", "while unsettled > 0",
             f"if tries >= {MAX_TRIES}", "break", "end",
             "let win = ramp + settle", f"let swin = {side_ramp:.6e} + side_settle",
             "alterparam win = $&win", "alterparam swin = $&swin", "reset",
             f"let stop = {measured + 0.01:g} * win + {side} * swin",
             "tran $&step $&stop 0 $&step"]
    lines += [f"let t{index} = {time_expression(times[index])}" for index in range(1, count + 2)]
    lines.append("let unsettled = 0")
    for index, change in enumerate(changes, start=1):
        for output, level in change.items():
            node = output_node(output)
            # a failed find leaves the value set here, which counts as unsettled
            lines += [f"let end{index}_{output.lower()} = {-10 * vdd:g}",
                      f"meas tran end{index}_{output.lower()} find v({node}) at=$&t{index + 1}",
                      f"if abs(end{index}_{output.lower()} - {level * vdd:g}) > {SETTLED * vdd:g}",
                      "let unsettled = 1", "end"]
    lines += ["if unsettled > 0", "let settle = 2 * settle", "let side_settle = 2 * side_settle", "end",
              "let tries = tries + 1", "end"]
    return lines


def leakage_states(inputs):
    """Every input state, first input most significant."""
    count = len(inputs)
    return [{pin: (index >> (count - 1 - bit)) & 1 for bit, pin in enumerate(inputs)}
            for index in range(2 ** count)]


def leakage_deck(cell, ports, inputs, outputs, corner, models, netlist, options=""):
    """Supply power of a cell in every input state, from an operating point each."""
    vdd = corner.vdd
    lines = header(f"leakage of {cell}, {corner.name}", corner, models, netlist, options)
    lines += [f"v{pin.lower()} {input_node(pin)} 0 dc 0" for pin in inputs]
    lines.append(instance(cell, ports, inputs, outputs))
    lines.append(".control")
    printed = []
    for index, state in enumerate(leakage_states(list(inputs))):
        lines += [f"alter v{pin.lower()} dc = {level * vdd:g}" for pin, level in state.items()]
        lines += ["op", f"let leakage{index} = -i(vdd) * {vdd:g}",
                  f"echo \"r_leakage{index} = $&leakage{index}\""]
        printed.append(f"r_leakage{index}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", printed
