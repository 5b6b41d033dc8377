"""Logical effort of a cell's critical path: declarations, sizing, delay and sensitivity.

Capacitances are gate widths in nm, which logical effort takes as proportional to
capacitance. The method follows "A comprehensive comparison between LE and LM-based
methodologies for optimisation of digital circuits", sections 2.1 and 2.2 and its appendix."""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_toml
from ..units import snap_down, snap_nearest

PATHS = ROOT / "cells" / "paths.toml"
SIZE_RULES = ("input", "effort", "drive")
SENSITIVITY_BOUND = -0.02      # the upper bound on width, from the paper's section 2.2


class EffortError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    gate: str
    g: float
    p: float                   # in units of the inverter's parasitic delay
    net: str                   # the path's net into this stage
    devices: tuple
    size: str


@dataclass(frozen=True)
class CriticalPath:
    cell: str
    drive: int
    stages: tuple

    @property
    def input(self):
        return self.stages[0].net


def _number(value, where, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EffortError(f"{where} = {value!r} is not a number")
    if low is not None and value < low:
        raise EffortError(f"{where} = {value} is under {low}")
    return float(value)


def load_paths(path=PATHS):
    """Read the critical path of every cell from cells/paths.toml."""
    path = Path(path)
    table = read_toml(path, "critical paths", EffortError, shown=path.name)

    paths = {}
    for cell, entry in table.items():
        where = f"{path.name}: [{cell}]"
        if not isinstance(entry, dict) or set(entry) != {"drive", "stage"}:
            raise EffortError(f"{where} must hold exactly drive and [[{cell}.stage]]")
        drive = entry["drive"]
        if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
            raise EffortError(f"{where} drive = {drive!r} is not a positive whole number")
        stages = []
        for number, stage in enumerate(entry["stage"], start=1):
            here = f"{where} stage {number}"
            keys = {"gate", "g", "p", "net", "devices", "size"}
            if not isinstance(stage, dict) or set(stage) != keys:
                raise EffortError(f"{here} must hold exactly {', '.join(sorted(keys))}")
            if stage["size"] not in SIZE_RULES:
                raise EffortError(f"{here} size = {stage['size']!r} is not one of {', '.join(SIZE_RULES)}")
            devices = stage["devices"]
            if not isinstance(devices, list) or not devices or not all(isinstance(d, str) for d in devices):
                raise EffortError(f"{here} devices must be a list of device names")
            stages.append(Stage(str(stage["gate"]), _number(stage["g"], f"{here} g", 1.0),
                                _number(stage["p"], f"{here} p", 0.0), str(stage["net"]),
                                tuple(devices), stage["size"]))
        rules = [stage.size for stage in stages]
        if not rules or rules[-1] != "drive" or rules.count("drive") != 1:
            raise EffortError(f"{where}: the last stage, and only it, must be the drive stage")
        order = "".join({"input": "i", "effort": "e", "drive": "d"}[rule] for rule in rules)
        if order.lstrip("i").lstrip("e") != "d":
            raise EffortError(f"{where}: stages must run input, then effort, then drive")
        if "e" in order and "i" not in order:
            raise EffortError(f"{where}: an effort stage needs an input stage before it")
        paths[cell] = CriticalPath(cell, drive, tuple(stages))
    return paths


# SIZING

@dataclass(frozen=True)
class Devices:
    """What the stick and template say of a cell's devices, widths in nm."""
    kind: dict                 # device -> nfet or pfet
    fingers: dict              # device -> finger count
    gate: dict                 # device -> gate net
    least: int                 # least finger width
    most: dict                 # nfet or pfet -> widest finger that the band holds
    unit: dict                 # nfet or pfet -> the drive unit's finger width

    @property
    def ratio(self):
        return self.unit["pfet"] / self.unit["nfet"]

    def clip(self, kind, width_nm):
        return min(max(snap_nearest(width_nm), self.least), self.most[kind])

    def gate_width(self, widths, devices, net):
        """Gate width that net sees on devices, over every finger."""
        return sum(widths[d] * self.fingers[d] for d in devices if self.gate[d] == net)

    def per_n_width(self, devices, net):
        """Gate width on net per nm of N finger width, with P at the unit ratio."""
        return sum(self.fingers[d] * (1 if self.kind[d] == "nfet" else self.ratio)
                   for d in devices if self.gate[d] == net)


def stage_widths(devices, stage_devices, n_width):
    """Finger widths of a stage whose N fingers are n_width nm, P at the unit ratio."""
    n_clipped = devices.clip("nfet", n_width)
    widths = {}
    for name in stage_devices:
        kind = devices.kind[name]
        widths[name] = n_clipped if kind == "nfet" else devices.clip(kind, n_clipped * devices.ratio)
    return widths


def load_width(path, devices):
    """The load of a drive-k cell: 4 k unit inverter inputs, as gate width."""
    return 4 * path.drive * (devices.unit["nfet"] + devices.unit["pfet"])


def size(path, devices, n_width=None, p_width=None):
    """Finger widths of every device on the path for one sweep point.

    n_width sets the N fingers of the input stages (P at the unit ratio). Effort stages are
    sized by logical effort between the last input stage and the drive stage, which is held at
    the drive unit. For a path with no input stage, p_width sets the drive stage's P fingers.
    Returns (widths, asked), where asked is the N width that logical effort asked of each
    effort stage before the band clipped it."""
    widths, asked = {}, {}
    drive_stage = path.stages[-1]
    for name in drive_stage.devices:
        kind = devices.kind[name]
        widths[name] = devices.clip(kind, devices.unit[kind])
    inputs = [stage for stage in path.stages if stage.size == "input"]
    if not inputs:
        if p_width is None:
            raise EffortError(f"{path.cell}: a path with no input stage is swept in P width")
        for name in drive_stage.devices:
            if devices.kind[name] == "pfet":
                widths[name] = devices.clip("pfet", p_width)
        return widths, asked
    if n_width is None:
        raise EffortError(f"{path.cell}: an input width is needed")
    for stage in inputs:
        widths.update(stage_widths(devices, stage.devices, n_width))

    # effort stages, backward from the drive stage at equal stage effort
    efforts = [stage for stage in path.stages if stage.size == "effort"]
    if efforts:
        last_input = inputs[-1]
        segment = [last_input] + efforts
        load = devices.gate_width(widths, drive_stage.devices, drive_stage.net)
        start = devices.gate_width(widths, last_input.devices, last_input.net)
        effort = math.prod(stage.g for stage in segment) * load / start
        stage_effort = effort ** (1 / len(segment))
        following = load
        for stage in reversed(efforts):
            capacitance = stage.g * following / stage_effort
            n_asked = capacitance / devices.per_n_width(stage.devices, stage.net)
            asked[stage.gate] = n_asked
            widths.update(stage_widths(devices, stage.devices, n_asked))
            following = devices.gate_width(widths, stage.devices, stage.net)
    return widths, asked


def sweep_widths(path, devices, step=None):
    """The sweep's input N widths (or drive P widths), from the least width up.

    The input capacitance, as gate width on the input net, grows by the least finger width at
    each step; the last point is the widest that the band holds."""
    step = devices.least if step is None else step
    inputs = [stage for stage in path.stages if stage.size == "input"]
    if inputs:
        stage_devices = [name for stage in inputs for name in stage.devices]
        per_nm = devices.per_n_width(stage_devices, path.input)
        if per_nm <= 0:
            raise EffortError(f"{path.cell}: no input stage device is gated by {path.input}")
        start = max(devices.least, math.ceil(devices.least / devices.ratio))
        widest = min(devices.most["nfet"], devices.most["pfet"] / devices.ratio)
        start_width = start * per_nm
    else:
        drive = path.stages[-1]
        p_fingers = sum(devices.fingers[d] for d in drive.devices if devices.kind[d] == "pfet")
        per_nm, start, widest = p_fingers, devices.least, devices.most["pfet"]
        start_width = start * per_nm
    points = []
    index = 0
    while True:
        width = snap_nearest((start_width + index * step) / per_nm)
        if width > widest:
            break
        points.append(width)
        index += 1
    last = snap_down(widest)
    if not points or last > points[-1]:
        points.append(last)
    return points


# DELAY

def path_effort(path, devices, widths):
    """F = G H of the path at these widths (branching taken as one)."""
    start = devices.gate_width(widths, path.stages[0].devices, path.input)
    return math.prod(stage.g for stage in path.stages) * load_width(path, devices) / start


def predicted_delay(path, devices, widths, tau, p_inv):
    """Delay that logical effort predicts, tau times the sum of g h + p over the stages."""
    total = 0.0
    for index, stage in enumerate(path.stages):
        own = devices.gate_width(widths, stage.devices, stage.net)
        if index + 1 < len(path.stages):
            following = path.stages[index + 1]
            load = devices.gate_width(widths, following.devices, following.net)
        else:
            load = load_width(path, devices)
        total += stage.g * load / own + stage.p * p_inv
    return tau * total


def sensitivities(points):
    """Delay sensitivity to input capacitance at each point after the first.

    points are (capacitance, delay) in sweep order; S_i = (dD / dC) (C_i / D_i) by the
    backward difference, as equation 10 of the paper."""
    for capacitance, delay in points:
        if not all(math.isfinite(value) for value in (capacitance, delay)):
            raise EffortError(f"point ({capacitance}, {delay}) is not a pair of finite numbers")
        if delay <= 0:
            raise EffortError(f"delays must be positive, not {delay}")
    values = []
    for (c_before, d_before), (c_here, d_here) in zip(points, points[1:]):
        if c_here <= c_before:
            raise EffortError(f"input capacitance must grow along the sweep, not {c_before} to {c_here}")
        values.append((d_here - d_before) / (c_here - c_before) * c_here / d_here)
    return values


def upper_bound(points, bound=SENSITIVITY_BOUND):
    """Index of the first point whose sensitivity has risen to the bound, or None."""
    for index, value in enumerate(sensitivities(points), start=1):
        if value >= bound:
            return index
    return None


# CALIBRATION

def fit_line(efforts, delays):
    """Least-squares line d = tau (h + p_inv); returns (tau, p_inv)."""
    if len(efforts) != len(delays) or len(set(efforts)) < 2:
        raise EffortError("the fit needs at least two distinct electrical efforts, one delay each")
    for value in list(efforts) + list(delays):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EffortError(f"{value!r} is not a number")
    count = len(efforts)
    mean_h = sum(efforts) / count
    mean_d = sum(delays) / count
    spread = sum((h - mean_h) ** 2 for h in efforts)
    slope = sum((h - mean_h) * (d - mean_d) for h, d in zip(efforts, delays)) / spread
    if slope <= 0:
        raise EffortError(f"delay does not grow with fanout (slope {slope})")
    intercept = mean_d - slope * mean_h
    return slope, intercept / slope


def fo4(tau, p_inv):
    return tau * (4 + p_inv)


def agrees(fitted, simulated, tolerance):
    """True when fitted lies within tolerance (a fraction) of simulated."""
    if simulated <= 0 or fitted <= 0:
        raise EffortError(f"delays must be positive, not {fitted} and {simulated}")
    return abs(fitted - simulated) <= tolerance * simulated
