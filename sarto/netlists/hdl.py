import argparse
import contextlib
import functools
import importlib.util
import json
import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

from sarto import ROOT

MODE_VARIABLE = "SARTO_HDL"                # hdl21 or standin, read once at import
PYTHON_VARIABLE = "SARTO_HDL21_PYTHON"     # overrides .venv-hdl21/bin/python
LENGTH_UM = 0.15

MODE = os.environ.get(MODE_VARIABLE, "standin")
if MODE == "hdl21":
    import hdl21 as h
    import sky130_hdl21 as sky130
    ELABORATION_ERRORS = (RuntimeError,)
elif MODE == "standin":
    from sarto.netlists import hdl_standin as h
    sky130 = h.sky130
    ELABORATION_ERRORS = (h.ElaborationError,)
else:
    raise ImportError(f"{MODE_VARIABLE} must be hdl21 or standin, not {MODE!r}")


class CellError(Exception):
    pass


# DEVICES FOR CELL MODULES

def nfet(size):
    width, fingers = size
    return sky130.primitives.NMOS_1p8V_STD(sky130.Sky130MosParams(w=width, l=LENGTH_UM, m=fingers))


def pfet_hvt(size):
    width, fingers = size
    return sky130.primitives.PMOS_1p8V_HIGH(sky130.Sky130MosParams(w=width, l=LENGTH_UM, m=fingers))


class SizeTable(dict):
    def __missing__(self, device):
        raise CellError(f"the module asks for device {device}, which the sizes file lacks")


# MODE SELECTION

def shown(path):
    try:
        return Path(path).absolute().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def hdl21_python():
    return Path(os.environ.get(PYTHON_VARIABLE) or ROOT / ".venv-hdl21" / "bin" / "python")


@functools.lru_cache(maxsize=None)
def probe(python):
    """Return (True, package versions) when python imports hdl21 and sky130_hdl21, else (False, reason)."""
    if not os.path.lexists(python):
        return False, f"no {shown(python)}"
    script = ("import importlib.metadata as metadata, hdl21, sky130_hdl21; "
              "print('hdl21', metadata.version('hdl21') + ',', 'sky130-hdl21', metadata.version('sky130-hdl21'))")
    try:
        result = subprocess.run([str(python), "-c", script], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        return False, f"{shown(python)} does not run ({error.strerror})"
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or [f"exit status {result.returncode}"]
        return False, f"{shown(python)} cannot import hdl21 and sky130_hdl21 ({lines[-1]})"
    return True, result.stdout.strip()


def choose(mode="auto"):
    """Return (mode used, detail) for a requested mode of auto, hdl21 or standin."""
    if mode == "standin":
        return "standin", "requested"
    if mode not in ("auto", "hdl21"):
        raise CellError(f"netlist mode must be auto, hdl21 or standin, not {mode!r}")

    usable, detail = probe(str(hdl21_python()))
    if usable:
        return "hdl21", detail
    if mode == "hdl21":
        raise CellError(f"hdl21 venv unusable: {detail}")
    return "standin", f"hdl21 venv unusable: {detail}"


# ELABORATION AND RECORD

def load_cell(cell):
    file = ROOT / "cells" / f"{cell}.py"
    if not file.is_file():
        raise CellError(f"no cell module cells/{cell}.py")
    spec = importlib.util.spec_from_file_location(f"sarto_cell_{cell}", file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    generator = getattr(module, cell, None)
    if not callable(generator):
        raise CellError(f"cells/{cell}.py has no generator function {cell}")
    return generator


def quantity(value, what):
    if hasattr(value, "number") and hasattr(value, "prefix"):
        return Decimal(value.number).scaleb(value.prefix.value)
    if isinstance(value, (Decimal, int, float)) and not isinstance(value, bool):
        return Decimal(str(value))
    raise CellError(f"{what} = {value!r} is not a number")


def nanometres(value, what):
    exact = quantity(value, what) * 1000
    whole = exact.to_integral_value()
    if exact != whole:
        raise CellError(f"{what} = {exact} nm is not a whole number of nanometres")
    return int(whole)


def whole(value, what):
    exact = quantity(value, what)
    if exact != exact.to_integral_value():
        raise CellError(f"{what} = {exact} is not a whole number")
    return int(exact)


def record(module):
    """Elaborate a module and return its ports and devices as plain data."""
    h.elaborate(module)
    nets = set(module.ports) | set(module.signals)

    devices = []
    for name, instance in module.instances.items():
        call = instance.of
        if not hasattr(call, "module") or not hasattr(call, "params"):
            raise CellError(f"instance {name} is not a device of the PDK")
        params = call.params

        pins = {}
        for pin, signal in instance.conns.items():
            net = getattr(signal, "name", None)
            if net not in nets or getattr(signal, "width", 1) != 1:
                raise CellError(f"instance {name} pin {pin} is tied to {signal!r}, not a one-bit net of the module")
            pins[pin] = net

        devices.append({
            "name": name,
            "model": call.module.name,
            "pins": pins,
            "w_nm": nanometres(params.w, f"{name} w"),
            "l_nm": nanometres(params.l, f"{name} l"),
            "nf": whole(params.nf, f"{name} nf"),
            "mult": whole(params.mult, f"{name} mult"),
            "m": whole(params.m, f"{name} m"),
        })
    return {"module": module.name, "ports": list(module.ports), "devices": devices}


def size_table(sizes_nm):
    return SizeTable({device: (width_nm / 1000, fingers) for device, (width_nm, fingers) in sizes_nm.items()})


def record_here(cell, sizes_nm):
    """Build and record a cell with the library bound in this process."""
    generator = load_cell(cell)
    try:
        return record(generator(size_table(sizes_nm)))
    except ELABORATION_ERRORS as error:
        raise CellError(str(error)) from None


def record_hdl21(cell, sizes_nm, python=None):
    """Build and record a cell with the real Hdl21 in the venv's own interpreter."""
    python = str(python or hdl21_python())
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **{MODE_VARIABLE: "hdl21"})
    request = json.dumps({"cell": cell, "sizes": sizes_nm})
    try:
        result = subprocess.run([python, "-m", "sarto.netlists.hdl", "--record"], input=request, capture_output=True,
                                text=True, env=environment, cwd=ROOT)
    except OSError as error:
        raise CellError(f"{shown(python)} does not run ({error.strerror})") from None
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-12:])
        raise CellError(f"Hdl21 elaboration failed:\n{tail}")
    try:
        return json.loads(result.stdout)
    except json.JSONDecodeError:
        raise CellError("Hdl21 elaboration printed no device list") from None


def main():
    parser = argparse.ArgumentParser(prog="python -m sarto.netlists.hdl")
    parser.add_argument("--record", action="store_true", required=True,
                        help="read {cell, sizes} as JSON on stdin and print the device list as JSON")
    parser.parse_args()

    request = json.load(sys.stdin)
    sizes_nm = {device: tuple(size) for device, size in request["sizes"].items()}
    try:
        with contextlib.redirect_stdout(sys.stderr):
            result = record_here(request["cell"], sizes_nm)
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 3
    json.dump(result, sys.stdout)
    print()
    return 0


# Run as a script, this file is a second copy of sarto.netlists.hdl, so hand over to the imported one
# that the cell modules share.
if __name__ == "__main__":
    from sarto.netlists.hdl import main as imported_main
    sys.exit(imported_main())
