"""The characteriser: ngspice on the netlist that `signoff extract` writes, at each corner of a
sign-off configuration, written as one Liberty file per corner.

One ngspice process takes one input pin of one cell at one corner (characterisation.deck), and
one more takes the cell's leakage. The tables are assembled here, the Liberty is written by
characterisation.liberty, and the Verilog specify blocks are written from the typical corner's Liberty."""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import ROOT, ngspice
from ..library import CellTableError, load_cells
from ..views import specify, verilog
from . import arcs as arc_table, deck, liberty

SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LEAST_LOAD_PF = 0.0005
LOAD_PER_DRIVE_PF = 0.0549     # the largest load of a drive-1 cell; the kit's xor2_4 ends at 0.2197
LOAD_POINTS = 7
STEP_PS = 5
TYPICAL = "tt"


class CharacterisationError(RuntimeError):
    pass


# CORNERS AND INDICES

def configuration(config):
    """The tables of a sign-off configuration and its includes, innermost first."""
    found = []

    def visit(path, seen):
        if path in seen:
            raise CharacterisationError(f"{path}: included twice")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacterisationError(f"{path}: {error}") from None
        if "include" in data:
            visit(ROOT / data["include"], seen | {path})
        found.append((path, data))

    visit(Path(config), frozenset())
    return found


def spice_options(config):
    """The [spice] options of a sign-off configuration, which every simulation of sign-off takes too."""
    options = [data["spice"]["options"] for _, data in configuration(config) if "options" in data.get("spice", {})]
    return " ".join(options)


def corners(config):
    """The [[corner]] entries of a sign-off configuration and its includes, merged by name."""
    found = {}
    for path, data in configuration(config):
        for entry in data.get("corner", []):
            if "name" not in entry:
                raise CharacterisationError(f"{path}: a [[corner]] has no name")
            found.setdefault(entry["name"], {}).update(entry, source=path)
    result = []
    for name, entry in found.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterisationError(f"{config}: corner {name} has no {', '.join(missing)}")
        try:
            result.append(deck.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (TypeError, ValueError):
            raise CharacterisationError(f"{entry['source']}: corner {name}: vdd and temp must be numbers, "
                                        f"not {entry['vdd']!r} and {entry['temp']!r}") from None
    if not result:
        raise CharacterisationError(f"{config}: no [[corner]]")
    return result


def drive(cell, model=None):
    """The drive strength of a cell: its cells-file entry's drive, else the number after its last _."""
    if model is not None and model.drive is not None:
        return model.drive
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise CharacterisationError(f"{cell}: neither the cells file nor the name gives a drive strength")
    return int(match.group(1))


def loads(strength):
    """Load index of a drive: LOAD_POINTS from LEAST_LOAD_PF to LOAD_PER_DRIVE_PF per unit, evenly in log."""
    largest = LOAD_PER_DRIVE_PF * strength
    ratio = (largest / LEAST_LOAD_PF) ** (1 / (LOAD_POINTS - 1))
    return tuple(float(f"{LEAST_LOAD_PF * ratio ** step:.7g}") for step in range(LOAD_POINTS))


def reference_indices(path, cell):
    """The slew and load index of a cell's first timing table in another Liberty file."""
    top = liberty.read(Path(path).read_text())
    group = top.one("cell", cell)
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            for table in timing.groups:
                if table.kind == "cell_rise":
                    first, second, _ = liberty.values(table)
                    return tuple(first), tuple(second)
    raise CharacterisationError(f"{path}: {cell} has no cell_rise table")


def area(lef_path, cell):
    text = Path(lef_path).read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not macro:
        raise CharacterisationError(f"{lef_path}: no MACRO {cell} with its END")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not match:
        raise CharacterisationError(f"{lef_path}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# RUNS

def run_deck(job):
    """One ngspice run in a worker; returns its values and the CPU seconds that ngspice took."""
    kind, cell, corner, pin, text, names, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kind}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        values = ngspice.run(path, names)
    except ngspice.SimulationError:
        log = path.with_suffix(".out")
        stopped = deck.UNSETTLED.search(log.read_text()) if log.is_file() else None
        if stopped:
            raise CharacterisationError(f"{path}: pin {pin} at {stopped.group(1)} did not settle in "
                                        f"{deck.MAX_TRIES} windows") from None
        raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return values, seconds


def jobs_of(cell, model, netlist, corner, slews, loads_pf, folder, step_ps, models, options=""):
    ports = deck.subckt_ports(Path(netlist).read_text(), cell)
    found = []
    text, names = deck.leakage_deck(cell, ports, model.inputs, model.outputs, corner, models, netlist, options)
    found.append(("leakage", cell, corner.name, None, text, names, folder / corner.name / cell / "leakage"))
    for pin in model.inputs:
        text, names = deck.pin_deck(cell, ports, model.inputs, model.outputs, pin, corner, models, netlist,
                                    slews, loads_pf, step_ps, options)
        found.append(("pin", cell, corner.name, pin, text, names, folder / corner.name / cell / pin))
    return found


# TABLES

def measured(values, name, deck_name):
    """One printed measurement of a run; a missing one fails with the deck named."""
    if name not in values:
        raise CharacterisationError(f"{deck_name}: no measurement {name}")
    return values[name]


def unsettled(values, pin, slews, loads_pf, deck_name):
    for load_index in range(len(loads_pf)):
        for slew_index in range(len(slews)):
            point = deck.point_name(slew_index, load_index)
            if measured(values, f"r_{point}_unsettled", deck_name) != 0:
                raise CharacterisationError(f"{deck_name}: pin {pin} at {point} did not settle in "
                                            f"{deck.MAX_TRIES} windows")


def leakage_by_state(values, inputs, deck_name):
    """{input state: supply power in W} from a leakage run."""
    states = deck.leakage_states(list(inputs))
    return {tuple(state[pin] for pin in inputs): measured(values, f"r_leakage{index}", deck_name)
            for index, state in enumerate(states)}


def pin_tables(values, model, pin, corner, slews, loads_pf, leakage, deck_name):
    """The arcs of one pin with their tables, and the pin's rise and fall capacitance in pF."""
    inputs = list(model.inputs)
    events = arc_table.walk(inputs, pin, model.outputs)
    changes = deck.switched(events, model.outputs)
    unsettled(values, pin, slews, loads_pf, deck_name)
    vdd = corner.vdd
    result = []
    for arc in arc_table.arcs(inputs, model.outputs):
        if arc.pin != pin:
            continue
        tables = {name: [[None] * len(loads_pf) for _ in slews]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                               "fall_power")}
        for slew_index in range(len(slews)):
            for load_index, load in enumerate(loads_pf):
                point = deck.point_name(slew_index, load_index)
                window = measured(values, f"r_{point}_window", deck_name)
                for out_edge in ("rise", "fall"):
                    delays, slews_out, energies = {}, {}, {}
                    for index, event in enumerate(events, start=1):
                        if event.pin != pin or arc.output not in changes[index - 1]:
                            continue
                        state = arc_table.side_state(arc, event.before)
                        if state not in arc.states or arc.edges(event.edge) != out_edge:
                            continue
                        delay, transition = deck.measure_names(point, index, arc.output)
                        charge, _ = deck.event_names(point, index)
                        delays[state] = measured(values, f"r_{delay}", deck_name) * 1e9
                        slews_out[state] = measured(values, f"r_{transition}", deck_name) * 1e9
                        before = tuple(event.before[name] for name in inputs)
                        supplied = -measured(values, f"r_{charge}", deck_name) * vdd - leakage[before] * window
                        # outputs that switch together share the event's energy, each less its own load's half
                        switching = len(changes[index - 1])
                        own = (supplied - switching * 0.5 * load * 1e-12 * vdd ** 2) / switching
                        energies[state] = own * 1e12
                    what = f"{deck_name}: {arc.pin} to {arc.output} ({arc.sense}), {out_edge}, {point}"
                    _, tables[f"cell_{out_edge}"][slew_index][load_index] = arc_table.slowest(delays, what)
                    _, tables[f"{out_edge}_transition"][slew_index][load_index] = arc_table.slowest(slews_out, what)
                    tables[f"{out_edge}_power"][slew_index][load_index] = sum(energies.values()) / len(energies)
        result.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": arc.when, **tables})

    # pin capacitance, charge over swing, at the middle of the table; the larger over side states
    point = deck.point_name(len(slews) // 2, len(loads_pf) // 2)
    capacitance = {"rise": 0.0, "fall": 0.0}
    for index, event in enumerate(events, start=1):
        if event.pin != pin:
            continue
        _, pin_charge = deck.event_names(point, index)
        charge = measured(values, f"r_{pin_charge}", deck_name)
        capacitance[event.edge] = max(capacitance[event.edge], abs(charge) / vdd * 1e12)
    return result, {"rise_capacitance": capacitance["rise"], "fall_capacitance": capacitance["fall"]}


def assemble(cell, model, corner, slews, loads_pf, cell_area, runs, deck_names):
    leakage = leakage_by_state(runs[None], model.inputs, deck_names.get(None, f"leakage of {cell}"))
    states = []
    for state, power in leakage.items():
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(model.inputs, state)) or None
        states.append({"when": when, "value": power * 1e9})
    result = {"cell": cell, "corner": corner.name, "area": cell_area, "ports": list(model.ports),
              "inputs": list(model.inputs), "outputs": dict(model.outputs), "slews": list(slews),
              "loads": list(loads_pf), "pins": {}, "arcs": [], "leakage": states, "max_capacitance": {}}
    for pin in model.inputs:
        found, capacitance = pin_tables(runs[pin], model, pin, corner, slews, loads_pf, leakage, deck_names[pin])
        result["arcs"] += found
        result["pins"][pin] = capacitance
    if model.inputs:
        result["max_capacitance"] = {output: loads_pf[-1] for output in model.outputs}
    return result


# VIEWS

def write_verilog(liberty_path, cells, models, template, verilog_pattern, cells_file):
    """The Verilog of each cell with timing arcs again, with specify delays read from the Liberty file."""
    top = liberty.read(Path(liberty_path).read_text())
    source = f"{verilog.source_label(Path(cells_file))}, with specify delays from {Path(liberty_path).name}"
    for name, full in cells.items():
        lines = specify.lines(top, full)
        if lines:
            Path(verilog_pattern.format(cell=full)).write_text(verilog.render(models[name], template, source, lines))


def report(path, cpu, wall, cells, corners_run):
    lines = ["# Characterisation report", "",
             f"Wall time {wall:.1f} s; ngspice CPU time {sum(cpu.values()) / 60:.2f} min.", "",
             "| cell | corner | ngspice runs | CPU (s) |", "| --- | --- | --- | --- |"]
    for full in cells.values():
        for corner in corners_run:
            runs = [seconds for (cell, name, _), seconds in cpu.items() if cell == full and name == corner.name]
            lines.append(f"| {full} | {corner.name} | {len(runs)} | {sum(runs):.1f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def remove_stale(out, library, corner_names):
    """Removes the library's Liberty files of corners that the configuration no longer has, which
    make views would otherwise copy; returns their names."""
    kept = {f"{library}__{name}.lib" for name in corner_names}
    removed = []
    for stale in sorted(Path(out).glob(f"{library}__*.lib")):
        if stale.name not in kept:
            stale.unlink()
            removed.append(stale.name)
    return removed


# COMMAND LINE

def extract(config, names):
    result = subprocess.run(["signoff", "extract", str(config), *names], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in names}
    missing = [name for name, path in netlists.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise CharacterisationError(f"signoff extract {config} failed ({', '.join(missing) or 'exit'}): "
                                    f"{(result.stdout + result.stderr)[-600:]}")
    return netlists


def characterise(arguments):
    start = time.monotonic()
    models = load_cells(arguments.cells_file)
    arguments.cells = arguments.cells or list(models)
    unknown = [name for name in arguments.cells if name not in models]
    if unknown:
        raise CharacterisationError(f"{arguments.cells_file}: no cell {', '.join(unknown)}")
    cells = {name: f"{arguments.prefix}{name}" for name in arguments.cells}
    corners_run = corners(arguments.config)
    options = spice_options(arguments.config)
    if arguments.corner:
        unknown = sorted(set(arguments.corner) - {corner.name for corner in corners_run})
        if unknown:
            raise CharacterisationError(f"{arguments.config}: no corner {', '.join(unknown)}; its corners are "
                                        f"{', '.join(corner.name for corner in corners_run)}")
        corners_run = [corner for corner in corners_run if corner.name in arguments.corner]
    netlists = extract(arguments.config, list(cells.values()))
    library_models = ngspice.model_library()
    run_folder = Path(arguments.run)

    indices = {}
    for name, full in cells.items():
        model = models[name]
        if not model.inputs:
            indices[name] = (tuple(arguments.slews or SLEWS_NS), ())
        elif arguments.reference_liberty:
            indices[name] = reference_indices(arguments.reference_liberty, full)
        else:
            indices[name] = (tuple(arguments.slews or SLEWS_NS), loads(drive(name, model)))

    jobs = []
    for corner in corners_run:
        for name, full in cells.items():
            slews, loads_pf = indices[name]
            jobs += jobs_of(full, models[name], netlists[full], corner, slews, loads_pf, run_folder,
                            arguments.step_ps, library_models, options)
    # pins first, the longest runs, so that the leakage runs fill the gaps
    jobs.sort(key=lambda job: (job[0] != "pin", -len(job[5])))

    results, cpu, deck_names = {}, {}, {}
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_deck, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            kind, full, corner_name, pin, _, _, folder = job
            try:
                values, seconds = future.result()
            except Exception:
                # the first failure ends the run; queued decks would only delay its report
                pool.shutdown(wait=False, cancel_futures=True)
                raise
            results[(full, corner_name, pin)] = values
            deck_names[(full, corner_name, pin)] = str(folder / f"{kind}.sp")
            cpu[(full, corner_name, pin)] = seconds
            print(f"characterised {full} {'pin ' + pin if pin else 'leakage'} at {corner_name}: "
                  f"{seconds:.1f} s", flush=True)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    remove_stale(out, arguments.library, [corner.name for corner in corners(arguments.config)])
    written = {}
    for corner in corners_run:
        assembled = []
        for name, full in cells.items():
            model = models[name]
            slews, loads_pf = indices[name]
            runs = {pin: results[(full, corner.name, pin)] for pin in [None, *model.inputs]}
            names = {pin: deck_names[(full, corner.name, pin)] for pin in [None, *model.inputs]}
            lef = arguments.lef.format(cell=full)
            cell = assemble(full, model, corner, slews, loads_pf, area(lef, full), runs, names)
            assembled.append(cell)
            (run_folder / corner.name / full / "tables.json").write_text(json.dumps(cell, indent=1))
        path = out / f"{arguments.library}__{corner.name}.lib"
        path.write_text(liberty.render(arguments.library, corner, assembled, arguments.source))
        written[corner.name] = path
        print(f"wrote {path}")

    if arguments.verilog:
        typical = [corner for corner in corners_run if corner.process == TYPICAL]
        if len(typical) != 1:
            raise CharacterisationError("the specify delays need exactly one typical corner")
        write_verilog(written[typical[0].name], cells, models, arguments.template, arguments.verilog,
                      arguments.cells_file)
    report(run_folder / "report.md", cpu, time.monotonic() - start, cells, corners_run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.characterisation.characterise",
                                     description="Characterise cells with ngspice and write Liberty.")
    parser.add_argument("--config", required=True, type=Path, help="sign-off configuration of the cells")
    parser.add_argument("--cells-file", required=True, type=Path, help="ports and functions of the cells")
    parser.add_argument("--prefix", required=True, help="prefix of the full cell names, such as sarto_s__")
    parser.add_argument("--library", required=True, help="library name; files are LIBRARY__CORNER.lib")
    parser.add_argument("--lef", required=True, help="LEF of each cell, with {cell} for its full name")
    parser.add_argument("--out", required=True, help="folder of the Liberty files")
    parser.add_argument("--run", required=True, help="folder of the ngspice runs")
    parser.add_argument("--verilog", help="Verilog of each cell to rewrite with specify delays, with {cell}")
    parser.add_argument("--template", help="template name for the Verilog models")
    parser.add_argument("--reference-liberty", help="take each cell's indices from this Liberty file")
    parser.add_argument("--slews", type=float, nargs="+", help="slew index in ns, rising (default: SLEWS_NS)")
    parser.add_argument("--corner", action="append", help="characterise only this corner (repeatable)")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help=f"largest time step (default {STEP_PS})")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--source", default="sarto.characterisation.characterise", help="generator named in the files")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell of the cells file)")
    arguments = parser.parse_args(argv)
    if arguments.verilog and not arguments.template:
        parser.error("--verilog needs --template")
    if arguments.slews and (len(arguments.slews) < 5 or any(
            not 0 < first < second for first, second in zip(arguments.slews, arguments.slews[1:]))):
        parser.error("--slews needs five or more rising slews above zero")
    try:
        characterise(arguments)
    except (CharacterisationError, CellTableError, ngspice.SimulationError, deck.DeckError,
            arc_table.ArcError, liberty.LibertyError, OSError) as error:
        print(f"sarto.characterisation.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
