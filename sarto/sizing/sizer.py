"""The sizer: calibration, logical-effort sweep and stage count of the central cells.

`sweep` runs the whole study for one template and writes its sizes files, its record and its
report, which `report` renders again from the record alone; `check` re-simulates the committed
points. Each point is compacted, extracted by Magic and simulated by ngspice in a folder of its
own."""

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import ROOT, BuildError, build, ngspice
from ..layout import magic, stick
from ..layout import template as template_table
from ..library import cell_name, load_cell
from . import decks, effort, report as sizing_report
from . import sizes as size_table

AID_STICK = ROOT / "cells" / "aids" / "inverter.stick"
AID_PORTS = (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"A"}, {"Y"})
KIT_UNIT_NM = {"nfet": 650, "pfet": 1000}       # sky130_fd_sc_hd__inv_1, the kit's drive 1
SIZED_CELLS = ("inv_4", "xor2_4", "xnor2_4")
CHECK_TOLERANCE = 0.02                          # committed figures against a fresh run
CHECKED_FIGURES = ("delay", "input_capacitance", "energy")
FO4_TOLERANCE = 0.10                            # fitted FO4 against the FO4 chain
COMPARED_CELL = "xor2_4"                        # LE prediction and sign-off extraction
BOUND_STATES = {True: "crossed", False: "never crossed", None: "one stage"}
INPUT_SOURCES = ("layout/shapes", "layout/compactor", "layout/draw", "layout/mag", "layout/magic", "sizing/decks",
                 "sizing/effort", "ngspice", "sizing/sizer", "sizing/sizes", "layout/stick", "layout/template",
                 "layout/rules", "build", "library", "units")
PS, FF, FJ = 1e-12, 1e-15, 1e-15


class SizerError(RuntimeError):
    pass


def record_path(template_name):
    return ROOT / "sizes" / template_name / "sizing.toml"


def report_path(template_name):
    return ROOT / "doc" / f"sizing_{template_name}.rst"


def comparison_path(template_names):
    return ROOT / "doc" / f"sizing_{'_'.join(template_names)}.rst"


# DEVICES AND POINTS

def unit_widths(template):
    """The drive unit: the kit's inv_1 finger widths, as far as the template's bands hold them."""
    most = {kind: template.max_finger[band] for kind, band in (("nfet", "n"), ("pfet", "p"))}
    return {kind: min(KIT_UNIT_NM[kind], most[kind]) for kind in KIT_UNIT_NM}, most


def cell_devices(template_name, cell):
    """Device kinds, finger counts and gate nets from the stick, and the template's widths."""
    template = template_table.load(template_name)
    parsed = stick.parse(stick.stick_path(cell))
    gates = {}
    for column in parsed.columns:
        if column.kind != "gate":
            continue
        for finger in (column.p, column.n):
            if finger is None:
                continue
            known = gates.setdefault(finger.device, finger.net)
            if known != finger.net:
                raise SizerError(f"{parsed.path.name}: {finger.device} has fingers on {known} and {finger.net}")
    unit, most = unit_widths(template)
    return effort.Devices(kind={name: device.kind for name, device in parsed.devices.items()},
                          fingers={name: device.fingers for name, device in parsed.devices.items()},
                          gate=gates, least=size_table.LEAST_WIDTH_NM, most=most, unit=unit)


def full_widths(devices, widths):
    """Every device's finger width: the path's, and the least width for the others (DDVs)."""
    return {name: widths.get(name, devices.least) for name in devices.kind}


def point_sizes(devices, widths):
    return {name: (width, devices.fingers[name]) for name, width in full_widths(devices, widths).items()}


def build_point(template_name, cell, sizes_nm, folder, tap_mag, stick_file=None, ports=None):
    """Compact and extract one point in its folder; returns (netlist, subcircuit, DRC count)."""
    folder.mkdir(parents=True, exist_ok=True)
    build.layout(template_name, cell, sizes=sizes_nm, mag_dir=folder, stick_file=stick_file, ports=ports)
    name = cell_name(template_name, cell)
    result = magic.run(folder / f"{name}.mag", folder / "magic", tap_path=tap_mag)
    return Path(result["spice"]), name, result["drc_count"]


def build_tap(template_name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    build.layout(template_name, "tap", mag_dir=folder)
    return folder / f"{cell_name(template_name, 'tap')}.mag"


def build_aid(template_name, widths, folder, tap_mag, name):
    """One inverter aid, renamed to name; returns its netlist and DRC count."""
    netlist, subckt, drc = build_point(template_name, "inverter",
                                       {"MN": (widths["nfet"], 1), "MP": (widths["pfet"], 1)},
                                       folder, tap_mag, AID_STICK, AID_PORTS)
    path = folder / f"{name}.spice"
    path.write_text(decks.rename(netlist.read_text(), subckt, name))
    return path, drc


# CALIBRATION

def calibrate(folder, netlist):
    """Fanouts 1 to 8 of the calibration inverter: the line d = tau (h + p_inv) through the
    mean of rise and fall, and the FO4 delay of a separate chain."""
    folder.mkdir(parents=True, exist_ok=True)
    models = ngspice.model_library()
    text, names = decks.calibration(models, "calibration_inverter", netlist)
    deck = folder / "calibration.sp"
    deck.write_text(text)
    values = ngspice.run(deck, names)
    rows = []
    for h in decks.CALIBRATION_FANOUTS:
        rise, fall = values[f"rise{h}"], values[f"fall{h}"]
        rows.append({"fanout": h, "rise": rise, "fall": fall, "mean": (rise + fall) / 2})
    tau, p_inv = effort.fit_line([row["fanout"] for row in rows], [row["mean"] for row in rows])
    chain = fo4_direct(folder, netlist)
    return {"tau": tau, "p_inv": p_inv, "fo4_fitted": effort.fo4(tau, p_inv), "fo4_chain": chain,
            "fanouts": rows}


def fo4_direct(folder, netlist):
    """Mean of rise and fall of the third inverter of a fanout-4 chain."""
    folder.mkdir(parents=True, exist_ok=True)
    text, names = decks.fo4_chain(ngspice.model_library(), "calibration_inverter", netlist)
    deck = folder / "fo4_chain.sp"
    deck.write_text(text)
    values = ngspice.run(deck, names)
    return (values["rise"] + values["fall"]) / 2


# CELL DELAY

def measure(cell, netlist, subckt, unit_netlist, folder, drive, measured_input):
    """Worse of rise and fall over every input arc into 4 k unit inverters, with the energy per
    cycle and the input capacitance of measured_input."""
    folder.mkdir(parents=True, exist_ok=True)
    entry = load_cell(cell)
    (output, function), = entry.outputs.items()
    text, names, arcs = decks.cell_delay(ngspice.model_library(), subckt, list(entry.ports),
                                         list(entry.inputs), output, function, netlist,
                                         "unit_inverter", unit_netlist, 4 * drive, measured_input)
    deck = folder / "delay.sp"
    deck.write_text(text)
    values = ngspice.run(deck, names)
    rise = ngspice.slowest(values[name] for name, _, edge in arcs if edge == "rise")
    fall = ngspice.slowest(values[name] for name, _, edge in arcs if edge == "fall")
    charges = [abs(values[name]) for name in names if name.startswith("charge")]
    if not charges:
        raise SizerError(f"{deck.name}: no rising edge of {measured_input} was measured")
    cycles = len(arcs) / 2
    return {"rise": rise, "fall": fall, "delay": ngspice.worse(rise, fall),
            "energy": abs(values["supply"]) * decks.VDD / cycles,
            "input_capacitance": sum(charges) / len(charges) / decks.VDD}


def run_point(job):
    """One sweep point, in a worker: build, extract and simulate."""
    template_name, cell, sizes_nm, folder, tap_mag, unit_netlist, drive, measured_input = job
    netlist, subckt, drc = build_point(template_name, cell, sizes_nm, folder, tap_mag)
    result = measure(cell, netlist, subckt, unit_netlist, folder / "sim", drive, measured_input)
    return dict(result, drc=drc)


# SWEEP

def choose_bound(points):
    """The committed sweep point: the first whose sensitivity has risen to -2 %, else the last."""
    found = effort.upper_bound([(point["gate_width"], point["delay"]) for point in points])
    return (found, True) if found is not None else (len(points) - 1, False)


def least_delay(points):
    """Index of the point of least delay; the first of equals."""
    if not points:
        raise SizerError("no sweep points")
    return min(range(len(points)), key=lambda index: points[index]["delay"])


def sweep_jobs(template_name, cell, path, devices, folder, tap_mag, unit_netlist):
    jobs, plans = [], []
    has_input = any(stage.size == "input" for stage in path.stages)
    for index, width in enumerate(effort.sweep_widths(path, devices)):
        if has_input:
            widths, asked = effort.size(path, devices, n_width=width)
        else:
            widths, asked = effort.size(path, devices, p_width=width)
        sizes_nm = point_sizes(devices, widths)
        full = full_widths(devices, widths)
        plans.append({"widths": full, "asked": asked,
                      "gate_width": devices.gate_width(full, list(devices.kind), path.input)})
        jobs.append((template_name, cell, sizes_nm, folder / f"point{index}", tap_mag, unit_netlist,
                     path.drive, path.input))
    return jobs, plans


def write_sizes(template_name, cell, devices, widths, command, origin=None):
    origin = origin or f"the committed point of doc/sizing_{template_name}.rst"
    lines = [f"# Generated by {command}.",
             f"# Finger widths in um of {origin};",
             "# change cells/paths.toml or the sizer, not this file."]
    for name in devices.kind:
        lines += ["", f"[{name}]", f"w = {widths[name] / 1000:g}", f"fingers = {devices.fingers[name]}"]
    size_table.path(template_name, cell).write_text("\n".join(lines) + "\n")


def signoff_extract(template_name, cell):
    """The netlist that `signoff extract` writes for the cell as built by `make lib`."""
    name = cell_name(template_name, cell)
    result = subprocess.run(["signoff", "extract", f"signoff/sarto_{template_name}.toml", name],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SizerError(f"signoff extract {name} failed: {(result.stdout + result.stderr)[-400:]}")
    return netlist, name


def tool_versions():
    versions = {}
    for tool, argument in (("ngspice", "-v"), ("magic", "--version")):
        result = subprocess.run([tool, argument], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        text = (result.stdout + result.stderr).strip()
        words = next((line.split() for line in text.splitlines() if "ngspice-" in line or line[:1].isdigit()),
                     ["unknown"])
        versions[tool] = next((word for word in words if "ngspice-" in word or word[:1].isdigit()), words[0])
    return versions


def start(template_name, folder, pool):
    """A fresh run folder with the tap and both inverter aids built in it.

    Returns the tap's .mag and {aid: (netlist, Magic DRC count)}."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    unit, _ = unit_widths(template_table.load(template_name))
    least = size_table.LEAST_WIDTH_NM
    tap_mag = build_tap(template_name, folder / "tap")
    aids = {name: pool.submit(build_aid, template_name, widths, folder / name, tap_mag, name)
            for name, widths in (("calibration_inverter", {"nfet": least, "pfet": least}),
                                 ("unit_inverter", unit))}
    return tap_mag, {name: future.result() for name, future in aids.items()}


def sweep(template_name, jobs, command):
    folder = ROOT / "build" / template_name / "sizing"
    inputs = input_digests(template_name)
    missing = missing_inputs(inputs)
    if missing:
        raise SizerError(inputs_named(missing, "missing"))
    unit, most = unit_widths(template_table.load(template_name))
    paths = effort.load_paths()

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tap_mag, aids = start(template_name, folder, pool)
        (calibration_netlist, calibration_drc), (unit_netlist, unit_drc) = \
            aids["calibration_inverter"], aids["unit_inverter"]

        calibration = pool.submit(calibrate, folder / "calibration", calibration_netlist)
        plans, futures = {}, {}
        for cell in SIZED_CELLS:
            devices = cell_devices(template_name, cell)
            jobs_of_cell, plans[cell] = sweep_jobs(template_name, cell, paths[cell], devices,
                                                   folder / cell, tap_mag, unit_netlist)
            futures[cell] = [pool.submit(run_point, job) for job in jobs_of_cell]
        calibration = calibration.result()
        results = {}
        for cell in SIZED_CELLS:
            results[cell] = [dict(plan, **future.result()) for plan, future in zip(plans[cell], futures[cell])]

    if not effort.agrees(calibration["fo4_fitted"], calibration["fo4_chain"], FO4_TOLERANCE):
        raise SizerError(f"fitted FO4 {calibration['fo4_fitted'] * 1e12:.1f} ps is not within "
                         f"{FO4_TOLERANCE:.0%} of the chain's {calibration['fo4_chain'] * 1e12:.1f} ps")

    chosen = {}
    for cell in SIZED_CELLS:
        points = results[cell]
        if any(stage.size == "input" for stage in paths[cell].stages):
            index, crossed = choose_bound(points)
        else:
            index, crossed = least_delay(points), None
        if points[index]["drc"]:
            raise SizerError(f"{cell}: the chosen point has {points[index]['drc']} Magic DRC errors "
                             f"(see {folder / cell / f'point{index}' / 'magic' / 'magic.log'})")
        chosen[cell] = (index, crossed)
        write_sizes(template_name, cell, cell_devices(template_name, cell), points[index]["widths"], command)

    # the committed xor2_4 on the sign-off extraction, after a fresh build with its widths
    build.build(template_name, ["tap", COMPARED_CELL], jobs)
    netlist, subckt = signoff_extract(template_name, COMPARED_CELL)
    signoff_point = measure(COMPARED_CELL, netlist, subckt, unit_netlist,
                            folder / "signoff_extract", paths[COMPARED_CELL].drive,
                            paths[COMPARED_CELL].input)

    study = {"template": template_name, "command": command, "calibration": calibration,
             "aid_drc": {"calibration_inverter": calibration_drc, "unit_inverter": unit_drc},
             "aid_least": size_table.LEAST_WIDTH_NM, "compared_cell": COMPARED_CELL,
             "unit": unit, "most": most, "results": results, "chosen": chosen,
             "signoff_point": signoff_point, "versions": tool_versions(), "inputs": inputs,
             "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    write_record(template_name, study)
    report_path(template_name).write_text(render_report(template_name))
    return study


# RECORD

def input_files(template_name):
    """Every file that shapes a sizing point, relative to the root."""
    files = [f"cells/{cell}.stick" for cell in (*SIZED_CELLS, "tap")]
    files += ["cells/aids/inverter.stick", f"tech/templates/{template_name}.toml",
              "tech/sky130_rules.toml", "cells/paths.toml", "cells/cells.toml"]
    return files + [f"sarto/{module}.py" for module in INPUT_SOURCES]


def input_digests(template_name):
    """sha256 of each input; None for a missing file."""
    return file_digests(input_files(template_name))


def file_digests(names):
    """sha256 of each file named relative to the root; None for a missing file."""
    digests = {}
    for name in names:
        try:
            digests[name] = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except FileNotFoundError:
            digests[name] = None
    return digests


def missing_inputs(current):
    return sorted(name for name, digest in current.items() if digest is None)


def changed_inputs(recorded, current):
    """Inputs that are present and differ from the record, or that only one side lists."""
    missing = set(missing_inputs(current))
    return sorted(name for name in set(recorded) | set(current)
                  if name not in missing and recorded.get(name) != current.get(name))


def inputs_named(names, state):
    return f"input{'s' if len(names) > 1 else ''} {', '.join(names)} {'are' if len(names) > 1 else 'is'} {state}"


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise SizerError(f"{value} cannot be recorded")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizerError(f"{value!r} cannot be recorded")


def flat(value):
    return not isinstance(value, (dict, list)) or \
        (isinstance(value, list) and all(not isinstance(item, (dict, list)) for item in value))


def toml_table(name, table):
    """One table's lines: scalars and inline tables first, then arrays of tables.

    A list of flat tables becomes an array of inline tables, one a line; a list of tables that
    hold tables becomes an array of tables, numbered in a comment."""
    lines, later = [], []
    for key, value in table.items():
        if isinstance(value, dict):
            if not all(flat(item) for item in value.values()):
                raise SizerError(f"[{name}] {key}: a record holds no tables below its second level")
            lines.append(f"{toml_key(key)} = {toml_value(value)}")
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            if all(all(flat(field) for field in item.values()) for item in value):
                lines.append(f"{toml_key(key)} = [")
                lines += [f"    {toml_value(item)}," for item in value]
                lines.append("]")
            else:
                later.append((key, value))
        else:
            lines.append(f"{toml_key(key)} = {toml_value(value)}")
    for key, items in later:
        for number, item in enumerate(items):
            lines += ["", f"[[{name}.{toml_key(key)}]]  # {number}"] + toml_table(f"{name}.{key}", item)
    return lines


def toml_text(record, header=()):
    """The record as TOML: comment lines, top-level scalars, then a table for each table."""
    lines = [f"# {line}" for line in header]
    scalars = {key: value for key, value in record.items() if not isinstance(value, dict)}
    if scalars:
        lines += [""] + toml_table("", scalars)
    for key, value in record.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + toml_table(toml_key(key), value)
    return "\n".join(lines).lstrip("\n") + "\n"


def in_ps(seconds):
    return round(seconds / PS, 3)


def record_point(point):
    return {"gate_width": point["gate_width"], "widths": dict(point["widths"]),
            "asked": {gate: round(width, 1) for gate, width in point["asked"].items()},
            "rise": in_ps(point["rise"]), "fall": in_ps(point["fall"]), "delay": in_ps(point["delay"]),
            "energy": round(point["energy"] / FJ, 4),
            "input_capacitance": round(point["input_capacitance"] / FF, 4), "drc": point["drc"]}


def record_table(study):
    """The study in the record's units: ps, fJ, fF and nm."""
    calibration = study["calibration"]
    record = {"template": study["template"], "command": study["command"], "date": study["date"],
              "compared_cell": study["compared_cell"],
              "versions": dict(study["versions"]),
              "inputs": dict(study["inputs"]),
              "calibration": {"tau": in_ps(calibration["tau"]), "p_inv": round(calibration["p_inv"], 4),
                              "fo4_fitted": in_ps(calibration["fo4_fitted"]),
                              "fo4_chain": in_ps(calibration["fo4_chain"]),
                              "fanouts": [{"fanout": row["fanout"], "rise": in_ps(row["rise"]),
                                           "fall": in_ps(row["fall"]), "mean": in_ps(row["mean"])}
                                          for row in calibration["fanouts"]]},
              "aids": {"least_width": study["aid_least"], "unit_width": dict(study["unit"]),
                       "widest_width": dict(study["most"]), "drc": dict(study["aid_drc"])},
              "signoff": {key: in_ps(study["signoff_point"][key]) for key in ("rise", "fall", "delay")}}
    for cell in SIZED_CELLS:
        index, crossed = study["chosen"][cell]
        record[cell] = {"point": index, "bound": BOUND_STATES[crossed],
                        "points": [record_point(point) for point in study["results"][cell]]}
    return record


def write_record(template_name, study):
    header = [f"Generated by {study['command']} on {study['date']}.",
              f"doc/sizing_{template_name}.rst is rendered from this file, and `python -m sarto.sizing.sizer check` "
              "simulates its committed points again.",
              "Delays in ps, energy per cycle in fJ, capacitance in fF, widths in nm; [inputs] holds the "
              "sha256 of every file that shapes a point."]
    record_path(template_name).write_text(toml_text(record_table(study), header))


class RecordReader:
    """Typed look-ups into a parsed record; every failure names the file and the place."""

    def __init__(self, shown):
        self.shown = shown

    def fail(self, text):
        raise SizerError(f"{self.shown}: {text}")

    def section(self, table, key):
        value = table.get(key)
        if not isinstance(value, dict):
            self.fail(f"no [{key}]")
        return value

    def get(self, table, key, where, kind):
        if key not in table:
            self.fail(f"{where} has no {key}")
        value = table[key]
        number = not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
        whole = not isinstance(value, bool) and isinstance(value, int)
        checks = {"positive": (number and value > 0, "a positive number"),
                  "width": (whole and value > 0, "a width in whole nm"),
                  "count": (whole and value >= 0, "a count"),
                  "text": (isinstance(value, str), "a string"),
                  "table": (isinstance(value, dict), "a table"),
                  "list": (isinstance(value, list) and bool(value), "a list of tables")}
        good, wanted = checks[kind]
        if kind == "list" and good:
            good = all(isinstance(item, dict) for item in value)
        if not good:
            self.fail(f"{where} {key} = {value!r} is not {wanted}")
        return value

    def widths(self, table, key, where):
        value = self.get(table, key, where, "table")
        return {name: self.get(value, name, f"{where} {key}", "width") for name in value}

    def seconds(self, table, key, where):
        return self.get(table, key, where, "positive") * PS


def read_point(reader, entry, where):
    asked = reader.get(entry, "asked", where, "table")
    return {"widths": reader.widths(entry, "widths", where),
            "asked": {gate: reader.get(asked, gate, f"{where} asked", "positive") for gate in asked},
            "gate_width": reader.get(entry, "gate_width", where, "width"),
            "rise": reader.seconds(entry, "rise", where), "fall": reader.seconds(entry, "fall", where),
            "delay": reader.seconds(entry, "delay", where),
            "energy": reader.get(entry, "energy", where, "positive") * FJ,
            "input_capacitance": reader.get(entry, "input_capacitance", where, "positive") * FF,
            "drc": reader.get(entry, "drc", where, "count")}


def read_record(template_name):
    """The study of the last sweep, in seconds, joules, farads and nm, as `sweep` made it."""
    path = record_path(template_name)
    shown = path.relative_to(ROOT).as_posix()
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SizerError(f"{shown}: not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizerError(f"{shown}: not valid TOML ({error})") from None
    except OSError as error:
        raise SizerError(f"{shown}: cannot be read ({error.strerror})") from None
    reader = RecordReader(shown)

    study = {key: reader.get(table, key, "the record", "text")
             for key in ("template", "command", "date", "compared_cell")}
    if study["template"] != template_name:
        reader.fail(f"template = {study['template']!r} is not {template_name!r}")
    if study["compared_cell"] not in SIZED_CELLS:
        reader.fail(f"compared_cell = {study['compared_cell']!r} is not a sized cell")
    versions = reader.section(table, "versions")
    study["versions"] = {tool: reader.get(versions, tool, "[versions]", "text") for tool in ("ngspice", "magic")}
    inputs = reader.section(table, "inputs")
    study["inputs"] = {name: reader.get(inputs, name, "[inputs]", "text") for name in inputs}
    for name, digest in study["inputs"].items():
        if not re.fullmatch(r"[0-9a-f]{64}", digest):
            reader.fail(f"[inputs] {name} = {digest!r} is not a sha256 digest")

    calibration = reader.section(table, "calibration")
    study["calibration"] = {
        "tau": reader.seconds(calibration, "tau", "[calibration]"),
        "p_inv": reader.get(calibration, "p_inv", "[calibration]", "positive"),
        "fo4_fitted": reader.seconds(calibration, "fo4_fitted", "[calibration]"),
        "fo4_chain": reader.seconds(calibration, "fo4_chain", "[calibration]"),
        "fanouts": [{"fanout": reader.get(row, "fanout", f"[calibration] fanout row {number}", "width"),
                     **{key: reader.seconds(row, key, f"[calibration] fanout row {number}")
                        for key in ("rise", "fall", "mean")}}
                    for number, row in enumerate(reader.get(calibration, "fanouts", "[calibration]", "list"))]}

    aids = reader.section(table, "aids")
    study["aid_least"] = reader.get(aids, "least_width", "[aids]", "width")
    study["unit"] = reader.widths(aids, "unit_width", "[aids]")
    study["most"] = reader.widths(aids, "widest_width", "[aids]")
    drc = reader.get(aids, "drc", "[aids]", "table")
    study["aid_drc"] = {aid: reader.get(drc, aid, "[aids] drc", "count")
                        for aid in ("calibration_inverter", "unit_inverter")}
    signoff = reader.section(table, "signoff")
    study["signoff_point"] = {key: reader.seconds(signoff, key, "[signoff]") for key in ("rise", "fall", "delay")}

    study["results"], study["chosen"] = {}, {}
    for cell in SIZED_CELLS:
        entry = reader.section(table, cell)
        points = [read_point(reader, point, f"[{cell}] point {number}")
                  for number, point in enumerate(reader.get(entry, "points", f"[{cell}]", "list"))]
        index = reader.get(entry, "point", f"[{cell}]", "count")
        if index >= len(points):
            reader.fail(f"[{cell}] point = {index} is past its {len(points)} sweep points")
        bound = reader.get(entry, "bound", f"[{cell}]", "text")
        crossed = {state: value for value, state in BOUND_STATES.items()}.get(bound, "unknown")
        if crossed == "unknown":
            reader.fail(f"[{cell}] bound = {bound!r} is not one of {', '.join(BOUND_STATES.values())}")
        study["results"][cell] = points
        study["chosen"][cell] = (index, crossed)
    return study


def render_report(template_name):
    """doc/sizing_<template>.rst, from the record alone beside the paths and the sticks."""
    study = read_record(template_name)
    devices = {cell: cell_devices(template_name, cell) for cell in SIZED_CELLS}
    return sizing_report.write(study, effort.load_paths(), devices)


# CHECK

def moved(committed, fresh, tolerance=CHECK_TOLERANCE):
    """True when a fresh figure lies further than tolerance (a fraction) from the committed one."""
    return abs(fresh - committed) > tolerance * committed


def moved_figures(committed, fresh, tolerance=CHECK_TOLERANCE):
    """The checked figures of a point that have moved past tolerance."""
    return [figure for figure in CHECKED_FIGURES if moved(committed[figure], fresh[figure], tolerance)]


def committed_point(study, cell):
    index, _ = study["chosen"][cell]
    return index, study["results"][cell][index]


def check_inputs(template_name, study):
    """Fail before any simulation when the record was made from other inputs.

    The sizes files are held to the committed widths by the Levenberg-Marquardt study's check,
    which knows whether the fit or this record's point is committed."""
    shown = record_path(template_name).relative_to(ROOT).as_posix()
    current = input_digests(template_name)
    missing, changed = missing_inputs(current), changed_inputs(study["inputs"], current)

    # A missing file is restored, never swept around, so only a change alone asks for make sizing.
    if missing and changed:
        raise SizerError(f"{shown}: {inputs_named(missing, 'missing')}, and {', '.join(changed)} changed "
                         "since the record was made")
    if missing:
        raise SizerError(f"{shown}: {inputs_named(missing, 'missing')}")
    if changed:
        raise SizerError(f"{shown} was made from other inputs ({', '.join(changed)} changed); run make sizing")


def check(template_name, jobs):
    """Re-simulate each committed sweep point and the FO4 chain; returns (report lines, failures)."""
    study = read_record(template_name)
    check_inputs(template_name, study)
    folder = ROOT / "build" / template_name / "sizing-check"
    paths = effort.load_paths()
    lines, failures = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tap_mag, aids = start(template_name, folder, pool)
        calibration_netlist, _ = aids["calibration_inverter"]
        unit_netlist, _ = aids["unit_inverter"]
        chain = pool.submit(fo4_direct, folder / "calibration", calibration_netlist)
        futures = {}
        for cell in SIZED_CELLS:
            _, point = committed_point(study, cell)
            sizes_nm = point_sizes(cell_devices(template_name, cell), point["widths"])
            futures[cell] = pool.submit(run_point, (template_name, cell, sizes_nm, folder / cell, tap_mag,
                                                    unit_netlist, paths[cell].drive, paths[cell].input))
        fitted = study["calibration"]["fo4_fitted"]
        direct = chain.result()
        state = "agrees" if effort.agrees(fitted, direct, FO4_TOLERANCE) else "DISAGREES"
        lines.append(f"FO4: fitted {fitted * 1e12:.1f} ps, chain {direct * 1e12:.1f} ps, {state} "
                     f"within {FO4_TOLERANCE:.0%}")
        if state != "agrees":
            failures.append("fo4")
        for cell in SIZED_CELLS:
            fresh = futures[cell].result()
            _, committed = committed_point(study, cell)
            figures = moved_figures(committed, fresh)
            state = f"MOVED ({', '.join(figures)})" if figures else "holds"
            lines.append(f"{cell}: delay {committed['delay'] * 1e12:.1f} committed, {fresh['delay'] * 1e12:.1f} ps "
                         f"fresh (rise {fresh['rise'] * 1e12:.1f}, fall {fresh['fall'] * 1e12:.1f}); "
                         f"C_in {committed['input_capacitance'] * 1e15:.2f} committed, "
                         f"{fresh['input_capacitance'] * 1e15:.2f} fF fresh; "
                         f"energy {committed['energy'] * 1e15:.1f} committed, {fresh['energy'] * 1e15:.1f} fJ fresh; "
                         f"{state} within {CHECK_TOLERANCE:.0%}")
            if figures:
                failures.append(cell)
    return lines, failures


def report_check(program, lines, failures, holds):
    """Print a check's lines, then its failures on standard error or that everything holds;
    returns the exit status."""
    print("\n".join(lines))
    if failures:
        print(f"{program}: check FAILED for {', '.join(failures)}", file=sys.stderr)
        return 1
    print(f"{program}: {holds}")
    return 0


def compare(template_names, command):
    """The committed points of several templates side by side, from their records."""
    paths = effort.load_paths()
    paths = {cell: paths[cell] for cell in SIZED_CELLS}
    studies = {name: read_record(name) for name in template_names}
    devices = {name: {cell: cell_devices(name, cell) for cell in SIZED_CELLS} for name in template_names}
    return sizing_report.side_by_side(template_names, studies, devices, paths, command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.sizing.sizer",
                                     description="Size the central cells of a template by logical effort.")
    parser.add_argument("action", choices=("sweep", "report", "check", "compare"))
    parser.add_argument("--template", nargs="+", required=True,
                        help="one template, or for compare every template to set side by side")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.action != "compare" and len(args.template) != 1:
        parser.error(f"{args.action} takes one template")
    if args.action == "compare":
        command = f"make sizing (python -m sarto.sizing.sizer compare --template {' '.join(args.template)})"
        try:
            path = comparison_path(args.template)
            path.write_text(compare(args.template, command))
        except (SizerError, BuildError, effort.EffortError, size_table.SizesError) as error:
            print(f"sarto.sizing.sizer: {error}", file=sys.stderr)
            return 1
        print(f"sarto.sizing.sizer: wrote {path.relative_to(ROOT)}")
        return 0
    args.template = args.template[0]
    command = f"make sizing (python -m sarto.sizing.sizer sweep --template {args.template})"
    try:
        if args.action == "sweep":
            study = sweep(args.template, args.jobs, command)
            print(f"sarto.sizing.sizer: wrote sizes/{args.template}/*.toml, "
                  f"{record_path(args.template).relative_to(ROOT)} and "
                  f"{report_path(args.template).relative_to(ROOT)}")
            print(f"tau = {study['calibration']['tau'] * 1e12:.2f} ps, "
                  f"p_inv = {study['calibration']['p_inv']:.2f}")
            return 0
        if args.action == "report":
            report_path(args.template).write_text(render_report(args.template))
            print(f"sarto.sizing.sizer: wrote {report_path(args.template).relative_to(ROOT)}")
            return 0
        lines, failures = check(args.template, args.jobs)
        return report_check("sarto.sizing.sizer", lines, failures, "every committed point holds")
    except (SizerError, BuildError, effort.EffortError, ngspice.SimulationError,
            size_table.SizesError) as error:
        print(f"sarto.sizing.sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
