"""The sizer: calibration, logical-effort sweep and stage count of the central cells.

`sweep` runs the whole study for one template and writes its sizes files, its record and its
report; `check` re-simulates the committed points. Each point is compacted, extracted by
Magic and simulated by ngspice in a folder of its own."""

import argparse
import datetime
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT, BuildError, build, decks, effort, magic, ngspice, sizing_report, stick
from . import sizes as size_table
from . import template as template_table
from .library import cell_name, load_cell

AID_STICK = ROOT / "cells" / "aids" / "inverter.stick"
AID_PORTS = (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"A"}, {"Y"})
KIT_UNIT_NM = {"nfet": 650, "pfet": 1000}       # sky130_fd_sc_hd__inv_1, the kit's drive 1
SIZED_CELLS = ("inv_4", "xor2_4", "xnor2_4")
CHECK_TOLERANCE = 0.02                          # committed delay against a fresh run
FO4_TOLERANCE = 0.10                            # fitted FO4 against the FO4 chain
COMPARED_CELL = "xor2_4"                        # LE prediction and sign-off extraction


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


def write_sizes(template_name, cell, devices, widths, command):
    lines = [f"# Generated by {command}.",
             f"# Finger widths in um of the committed point of doc/sizing_{template_name}.rst;",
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
             "signoff_point": signoff_point, "versions": tool_versions(),
             "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    write_record(template_name, study, paths)
    devices = {cell: cell_devices(template_name, cell) for cell in SIZED_CELLS}
    report_path(template_name).write_text(sizing_report.write(study, paths, devices))
    return study


# RECORD AND CHECK

def write_record(template_name, study, paths):
    calibration = study["calibration"]
    lines = [f"# Generated by {study['command']} on {study['date']}; "
             "`python -m sarto.sizer check` re-simulates these figures.",
             "# Delays in ps, energy in fJ, capacitance in fF.", "",
             "[calibration]",
             f"tau = {calibration['tau'] * 1e12:.3f}",
             f"p_inv = {calibration['p_inv']:.4f}",
             f"fo4_fitted = {calibration['fo4_fitted'] * 1e12:.3f}",
             f"fo4_chain = {calibration['fo4_chain'] * 1e12:.3f}"]
    for cell in SIZED_CELLS:
        index, _ = study["chosen"][cell]
        point = study["results"][cell][index]
        lines += ["", f"[{cell}]", f"point = {index}",
                  f"rise = {point['rise'] * 1e12:.3f}", f"fall = {point['fall'] * 1e12:.3f}",
                  f"delay = {point['delay'] * 1e12:.3f}",
                  f"energy = {point['energy'] * 1e15:.4f}",
                  f"input_capacitance = {point['input_capacitance'] * 1e15:.4f}"]
    record_path(template_name).write_text("\n".join(lines) + "\n")


def read_record(template_name):
    path = record_path(template_name)
    shown = path.relative_to(ROOT).as_posix()
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizerError(f"{shown}: not found; run make sizing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{shown}: not valid TOML ({error})") from None
    for section, keys in [("calibration", ("tau", "p_inv", "fo4_fitted", "fo4_chain"))] + \
            [(cell, ("delay", "rise", "fall", "energy", "input_capacitance")) for cell in SIZED_CELLS]:
        entry = table.get(section)
        if not isinstance(entry, dict):
            raise SizerError(f"{shown}: no [{section}]")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizerError(f"{shown}: [{section}] {key} = {value!r} is not a positive number")
    return table


def moved(committed, fresh, tolerance=CHECK_TOLERANCE):
    """True when a fresh delay lies further than tolerance (a fraction) from the committed one."""
    return abs(fresh - committed) > tolerance * committed


def check(template_name, jobs):
    """Re-simulate each committed point and the FO4 chain; returns (report lines, failures)."""
    record = read_record(template_name)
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
            sizes_nm = size_table.load_nm(template_name, cell)
            futures[cell] = pool.submit(run_point, (template_name, cell, sizes_nm, folder / cell, tap_mag,
                                                    unit_netlist, paths[cell].drive, paths[cell].input))
        fitted = record["calibration"]["fo4_fitted"] * 1e-12
        direct = chain.result()
        state = "agrees" if effort.agrees(fitted, direct, FO4_TOLERANCE) else "DISAGREES"
        lines.append(f"FO4: fitted {fitted * 1e12:.1f} ps, chain {direct * 1e12:.1f} ps, {state} "
                     f"within {FO4_TOLERANCE:.0%}")
        if state != "agrees":
            failures.append("fo4")
        for cell in SIZED_CELLS:
            fresh = futures[cell].result()
            committed = record[cell]["delay"] * 1e-12
            state = "moved" if moved(committed, fresh["delay"]) else "holds"
            lines.append(f"{cell}: committed {committed * 1e12:.1f} ps, fresh {fresh['delay'] * 1e12:.1f} ps "
                         f"(rise {fresh['rise'] * 1e12:.1f}, fall {fresh['fall'] * 1e12:.1f}), {state} "
                         f"within {CHECK_TOLERANCE:.0%}")
            if state != "holds":
                failures.append(cell)
    return lines, failures


def compare(template_names, command):
    """The committed points of several templates side by side, from their records and sizes."""
    paths = effort.load_paths()
    paths = {cell: paths[cell] for cell in SIZED_CELLS}
    records = {name: read_record(name) for name in template_names}
    widths = {name: {cell: {device: width for device, (width, _) in size_table.load_nm(name, cell).items()}
                     for cell in SIZED_CELLS} for name in template_names}
    devices = {name: {cell: cell_devices(name, cell) for cell in SIZED_CELLS} for name in template_names}
    return sizing_report.side_by_side(template_names, records, widths, devices, paths, command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.sizer",
                                     description="Size the central cells of a template by logical effort.")
    parser.add_argument("action", choices=("sweep", "check", "compare"))
    parser.add_argument("--template", nargs="+", required=True,
                        help="one template, or for compare every template to set side by side")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    if args.action != "compare" and len(args.template) != 1:
        parser.error(f"{args.action} takes one template")
    if args.action == "compare":
        command = f"make sizing (python -m sarto.sizer compare --template {' '.join(args.template)})"
        try:
            path = comparison_path(args.template)
            path.write_text(compare(args.template, command))
        except (SizerError, BuildError, effort.EffortError, size_table.SizesError) as error:
            print(f"sarto.sizer: {error}", file=sys.stderr)
            return 1
        print(f"sarto.sizer: wrote {path.relative_to(ROOT)}")
        return 0
    args.template = args.template[0]
    command = f"make sizing (python -m sarto.sizer sweep --template {args.template})"
    try:
        if args.action == "sweep":
            study = sweep(args.template, args.jobs, command)
            print(f"sarto.sizer: wrote sizes/{args.template}/*.toml, "
                  f"{record_path(args.template).relative_to(ROOT)} and "
                  f"{report_path(args.template).relative_to(ROOT)}")
            print(f"tau = {study['calibration']['tau'] * 1e12:.2f} ps, "
                  f"p_inv = {study['calibration']['p_inv']:.2f}")
            return 0
        lines, failures = check(args.template, args.jobs)
        print("\n".join(lines))
        if failures:
            print(f"sarto.sizer: check FAILED for {', '.join(failures)}", file=sys.stderr)
            return 1
        print("sarto.sizer: every committed point holds")
        return 0
    except (SizerError, BuildError, effort.EffortError, ngspice.SimulationError,
            size_table.SizesError) as error:
        print(f"sarto.sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
