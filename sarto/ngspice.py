import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit_file

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NOT_CONVERGED = ("timestep too small", "singular matrix", "gmin stepping failed",
                 "source stepping failed", "simulation interrupted", "transient analysis aborted")


class SimulationError(RuntimeError):
    pass


def model_library():
    return kit_file("libs.tech/combined/sky130.lib.spice", "model library", SimulationError)


def parse(deck, log, names):
    """Read 'name = value' lines of an ngspice log; every name must be there once, as a number.

    A failed measure, a run that did not converge or a value that is not a number is an
    error that names the deck."""
    lowered = log.lower()
    for phrase in NOT_CONVERGED:
        if phrase in lowered:
            raise SimulationError(f"{deck}: ngspice did not converge ({phrase})")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise SimulationError(f"{deck}: measurement {name} printed twice")
        try:
            number = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{deck}: measurement {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{deck}: measurement {name} = {match.group(2)} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)} (a failed measure?)")
    return values


def run(deck_path, names):
    """Run one deck in batch in its own folder with one thread; returns {name: value}.

    names are the measurements that the deck must print, in lower case."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    deck_path = Path(deck_path)
    folder = deck_path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{deck_path.stem}.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited with {result.returncode} "
                              f"(see {folder / (deck_path.stem + '.out')})")
    return parse(deck_path.name, log, [name.lower() for name in names])


def worse(rise, fall):
    """The worse of a rising and a falling delay, which is the slower."""
    return max(rise, fall)


def slowest(delays):
    """The slowest of several arcs' delays."""
    delays = list(delays)
    if not delays:
        raise SimulationError("no delays to take the slowest of")
    return max(delays)
