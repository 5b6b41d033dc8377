"""The Levenberg-Marquardt study of the sized cells, and the committed widths that follow it.

`run` fits each sized cell of one template to least PDP and to least PDAP at the delays of its
logical-effort points, each point compacted, extracted and simulated as the sweep does it, and
writes the sizes files: the fit's widths where it betters the committed sweep point, else the
sweep point's. `sarto.sizing.levenberg_record` keeps the record and re-simulates its points, and
`sarto.sizing.levenberg_report` renders it."""

import datetime
import resource
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

from .. import ROOT, BuildError, ngspice
from ..layout import stick
from . import effort, levenberg, sizer, stages

FREQUENCY = 250e6               # the paper's clock (its Table 2): power is energy per cycle times it
MAX_EVALUATIONS = 8             # residual evaluations of one fit, MINPACK's maxfev
OBJECTIVES = ("pdp", "pdap")
LOGICAL_EFFORT, FITTED = "logical effort", "levenberg-marquardt"
STATES = ("converged", "not converged", "failed")
STUDY_SOURCES = ("sarto/sizing/levenberg.py", "sarto/sizing/levenberg_study.py")
RECORD_UNITS = {"delay": (1e-12, 3), "energy": (1e-15, 4)}    # ps to 3 places, fJ to 4, as recorded


class StudyError(RuntimeError):
    pass


def record_path(template_name):
    return ROOT / "sizes" / template_name / "levenberg.toml"


# FIGURES

def area(devices, widths):
    """Area as the sum of widths over every finger, in nm."""
    return sum(widths[name] * devices.fingers[name] for name in devices.kind)


def power_delay(figures):
    """PDP in J: energy per cycle times the clock, times the delay."""
    return figures["energy"] * FREQUENCY * figures["delay"]


def power_delay_area(devices, widths, figures):
    """PDAP in J m: PDP times the area in m."""
    return power_delay(figures) * area(devices, widths) * 1e-9


def objective_value(objective, devices, widths, figures):
    if objective == "pdp":
        return power_delay(figures)
    if objective == "pdap":
        return power_delay_area(devices, widths, figures)
    raise StudyError(f"unknown objective {objective!r}")


def better(first, second, key):
    """The lesser of two points by key; the first of equals."""
    return second if key(second) < key(first) else first


# VARIABLES

def diffusions(parsed):
    """The gate devices of each diffusion of a parsed stick, as (row, devices) left to right."""
    found = []
    for row in ("p", "n"):
        devices, previous = [], None
        for column in parsed.columns:
            here = None if column.kind == "tap" else getattr(column, row)
            if here is None or (column.kind == "strip" and previous == "strip"):
                if devices:
                    found.append((row, tuple(dict.fromkeys(devices))))
                devices = []
            if here is not None and column.kind == "gate":
                devices.append(here.device)
            previous = column.kind if here is not None else None
        if devices:
            found.append((row, tuple(dict.fromkeys(devices))))
    return found


def variables(cell, path):
    """The fitted widths: one for each diffusion of the path's devices, whose fingers share a
    width, but the N diffusion of the drive stage, which holds the cell's drive.

    Returns {name: (row, devices)}, the name from the stages that the diffusion holds."""
    parsed = stick.parse(stick.stick_path(cell))
    on_path = {device: stage for stage in path.stages for device in stage.devices}
    drive = set(path.stages[-1].devices)
    found = {}
    for row, devices in diffusions(parsed):
        inside = [device for device in devices if device in on_path]
        if not inside:
            continue
        if len(inside) != len(devices):
            raise StudyError(f"{cell}: a diffusion holds path devices {inside} beside others, and its "
                             "fingers share one width")
        if row == "n" and set(devices) <= drive:
            continue
        gates = list(dict.fromkeys(on_path[device].gate for device in devices))
        found[f"{'/'.join(gates)} {row.upper()}"] = (row, devices)
    if not found:
        raise StudyError(f"{cell}: no width of its path is free to fit")
    return found


def intervals(found, devices, points, chosen):
    """Each width between the least finger width and the sweep's bound: the widest finger of
    the committed point where the sensitivity crossed -2 %, else the band's widest."""
    index, crossed = chosen
    bound = max(points[index]["widths"].values()) if crossed else None
    result = {}
    for name, (row, _) in found.items():
        high = devices.most["nfet" if row == "n" else "pfet"]
        if bound is not None:
            high = min(high, bound)
        result[name] = levenberg.Interval(devices.least, high)
    return result


def start_widths(found, widths):
    """The variables' widths at a sweep point, whose diffusions each hold one width."""
    start = {}
    for name, (_, devices) in found.items():
        values = {widths[device] for device in devices}
        if len(values) != 1:
            raise StudyError(f"{name}: the fingers of one diffusion hold {sorted(values)} nm")
        start[name] = values.pop()
    return start


def full_widths(found, base, fitted):
    """Every device's width: the fitted diffusions', and base's for the rest."""
    widths = dict(base)
    for name, (_, devices) in found.items():
        for device in devices:
            widths[device] = fitted[name]
    return widths


# TARGETS

def targets(points, committed):
    """The sweep points whose delays are the fit's targets, slowest first: the slowest, the
    one nearest the middle of the delay range, the committed and the fastest.

    Returns [(label, index)], one entry for each distinct point."""
    if not points:
        raise StudyError("no sweep points")
    slowest = max(range(len(points)), key=lambda index: (points[index]["delay"], -index))
    fastest = min(range(len(points)), key=lambda index: (points[index]["delay"], index))
    middle_delay = (points[slowest]["delay"] + points[fastest]["delay"]) / 2
    middle = min(range(len(points)), key=lambda index: (abs(points[index]["delay"] - middle_delay), index))
    labels = {}
    for label, index in (("slowest", slowest), ("middle", middle), ("committed", committed),
                         ("fastest", fastest)):
        labels.setdefault(index, []).append(label)
    ordered = sorted(labels, key=lambda index: (-points[index]["delay"], index))
    return [(" and ".join(labels[index]), index) for index in ordered]


def committed_target(chosen_targets, committed):
    return next(label for label, index in chosen_targets if index == committed)


# EVALUATION

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_timed(job):
    """sizer.run_point in a worker, with the CPU seconds of the worker and of Magic and ngspice."""
    before = cpu_seconds()
    result = sizer.run_point(job)
    return dict(result, cpu=cpu_seconds() - before)


def width_key(widths):
    return tuple(sorted(widths.items()))


class Evaluator:
    """Evaluations of one cell's full widths, each run once in the pool and kept for every fit."""

    def __init__(self, pool, template_name, cell, devices, path, folder, tap_mag, unit_netlist):
        self.pool, self.template_name, self.cell, self.devices = pool, template_name, cell, devices
        self.path, self.folder, self.tap_mag, self.unit_netlist = path, folder, tap_mag, unit_netlist
        self.futures, self.lock = {}, threading.Lock()

    def submit(self, widths):
        key = width_key(widths)
        with self.lock:
            if key not in self.futures:
                number = len(self.futures)
                job = (self.template_name, self.cell, sizer.point_sizes(self.devices, widths),
                       self.folder / f"evaluation{number}", self.tap_mag, self.unit_netlist,
                       self.path.drive, self.path.input)
                self.futures[key] = self.pool.submit(run_timed, job)
            return self.futures[key]

    def __call__(self, batch):
        futures = [self.submit(widths) for widths in batch]
        return [future.result() for future in futures]

    def cost(self):
        """(evaluations, CPU seconds) of every evaluation run."""
        done = [future.result() for future in self.futures.values() if future.done() and not future.exception()]
        return len(self.futures), sum(result["cpu"] for result in done)


def fit_point(evaluator, found, interval, base, target, objective):
    """One fit from the sweep point base to least objective at the target delay."""
    devices = evaluator.devices

    def evaluate(batch):
        return evaluator([full_widths(found, base, widths) for widths in batch])

    def value(widths, figures):
        return objective_value(objective, devices, full_widths(found, base, widths), figures)

    try:
        result = levenberg.fit(evaluate, start_widths(found, base), interval, value, target, MAX_EVALUATIONS)
    except (levenberg.FitError, sizer.SizerError, BuildError, ngspice.SimulationError) as error:
        return {"objective": objective, "state": "failed", "reason": str(error)}
    widths = full_widths(found, base, result.widths)
    state = "converged" if result.converged else "not converged"
    reason = result.reason
    if result.figures["drc"]:
        state, reason = "not converged", f"{result.figures['drc']} Magic DRC errors at the end point"
    return {"objective": objective, "state": state, "reason": reason, "evaluations": result.evaluations,
            "jacobians": result.jacobians, "widths": widths,
            **{key: result.figures[key] for key in ("rise", "fall", "delay", "energy", "input_capacitance",
                                                    "drc")}}


# RUN

def input_files(template_name):
    """Every file that shapes a fit, relative to the root."""
    return [sizer.record_path(template_name).relative_to(ROOT).as_posix(), *sizer.input_files(template_name),
            *STUDY_SOURCES]


def input_digests(template_name):
    """sha256 of the sweep's record, of the sweep's inputs and of the study's sources."""
    return sizer.file_digests(input_files(template_name))


def as_recorded(figures):
    """Delay and energy rounded as the records hold them, so that a choice made here is the
    one that the records give again."""
    return {key: round(figures[key] / unit, places) * unit for key, (unit, places) in RECORD_UNITS.items()}


def choose_committed(point, fit):
    """LOGICAL_EFFORT or FITTED: the fit where it converged, moved the widths and has the
    lower PDP at the records' precision."""
    if fit.get("state") != "converged" or fit["widths"] == point["widths"]:
        return LOGICAL_EFFORT
    chosen = better(point, fit, lambda candidate: power_delay(as_recorded(candidate)))
    return FITTED if chosen is fit else LOGICAL_EFFORT


def run(template_name, jobs, command):
    """The study of one template from its sweep record, in seconds, joules, farads and nm."""
    sweep = sizer.read_record(template_name)
    sizer.check_inputs(template_name, sweep)
    inputs = input_digests(template_name)
    missing = sorted(name for name, digest in inputs.items() if digest is None)
    if missing:
        raise StudyError(f"{', '.join(missing)} missing")
    paths = effort.load_paths()
    folder = ROOT / "build" / template_name / "levenberg"
    cells = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tap_mag, aids = sizer.start(template_name, folder, pool)
        unit_netlist, _ = aids["unit_inverter"]
        plans, evaluators = [], {}
        for cell in sizer.SIZED_CELLS:
            devices = sizer.cell_devices(template_name, cell)
            points = sweep["results"][cell]
            committed, _ = sweep["chosen"][cell]
            found = variables(cell, paths[cell])
            interval = intervals(found, devices, points, sweep["chosen"][cell])
            chosen_targets = targets(points, committed)
            evaluators[cell] = Evaluator(pool, template_name, cell, devices, paths[cell], folder / cell, tap_mag,
                                         unit_netlist)
            cells[cell] = {"variables": found, "intervals": interval, "targets": chosen_targets, "fits": []}
            for label, index in chosen_targets:
                for objective in OBJECTIVES:
                    plans.append((cell, label, index, objective))
        with ThreadPoolExecutor(max_workers=len(plans)) as threads:
            futures = [threads.submit(fit_point, evaluators[cell], cells[cell]["variables"],
                                      cells[cell]["intervals"], sweep["results"][cell][index]["widths"],
                                      sweep["results"][cell][index]["delay"], objective)
                       for cell, label, index, objective in plans]
            for (cell, label, index, _), future in zip(plans, futures):
                cells[cell]["fits"].append(dict(future.result(), target=label, point=index))
        for cell in sizer.SIZED_CELLS:
            cells[cell]["evaluations"], cells[cell]["cpu"] = evaluators[cell].cost()

    for cell in sizer.SIZED_CELLS:
        committed, _ = sweep["chosen"][cell]
        label = committed_target(cells[cell]["targets"], committed)
        fit = find_fit(cells[cell]["fits"], label, "pdp")
        cells[cell]["committed"] = choose_committed(sweep["results"][cell][committed], fit)
    return {"template": template_name, "command": command, "sweep_date": sweep["date"], "inputs": inputs,
            "versions": sizer.tool_versions(), "cells": cells,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def write_sizes(template_name, sweep, study, command):
    """Each cell's sizes file at its committed widths."""
    for cell in sizer.SIZED_CELLS:
        entry = study["cells"][cell]
        origin = ("the LM-PDP point at the committed delay of doc/levenberg_s_t.rst" if entry["committed"] == FITTED
                  else f"the committed point of doc/sizing_{template_name}.rst, which the fit did not better")
        sizer.write_sizes(template_name, cell, sizer.cell_devices(template_name, cell),
                          committed_widths_of(sweep, entry, cell), command, origin)


def find_fit(fits, label, objective):
    for fit in fits:
        if fit["target"] == label and fit["objective"] == objective:
            return fit
    raise StudyError(f"no {objective} fit at the {label} target")


def committed_widths_of(sweep, entry, cell):
    committed, _ = sweep["chosen"][cell]
    if entry["committed"] == FITTED:
        label = committed_target(entry["targets"], committed)
        return find_fit(entry["fits"], label, "pdp")["widths"]
    return sweep["results"][cell][committed]["widths"]


# STAGE EFFORT

def drawn_stage_effort(template_name, cell, widths):
    """(F, stage effort as drawn) of a cell's declared path at these widths."""
    path = effort.load_paths()[cell]
    devices = sizer.cell_devices(template_name, cell)
    path_effort = effort.path_effort(path, devices, widths)
    return path_effort, stages.stage_effort(path_effort, len(path.stages))
