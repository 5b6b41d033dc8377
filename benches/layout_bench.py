import argparse
import os
import sys
from pathlib import Path


class BenchError(Exception):
    pass


def check_netlist(netlist_path, layout_path):
    """The signed-off netlist must be this layout's cell, with its two supply ports."""
    cell = Path(layout_path).stem
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise BenchError(f"{netlist_path}: cannot read the netlist ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            missing = {"VPWR", "VGND"} - set(words[2:])
            if missing:
                raise BenchError(f"{netlist_path}: {cell} lacks ports {', '.join(sorted(missing))}")
            return
    raise BenchError(f"{netlist_path}: no subcircuit {cell}, so the layout read is not the one signed off")


def parser(description):
    """Arguments shared by the benches that read a drawn layout."""
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                           help="extracted netlist of the cell (default $SIGNOFF_NETLIST)")
    arguments.add_argument("--no-corners-reason", action="store_true",
                           help="print why no corners apply, and stop")
    return arguments


def run(arguments, layout_path, measure, no_corners_reason):
    """Print each figure as 'name = value'; 0 on success, 1 on a bench error, 2 on usage."""
    if arguments.no_corners_reason:
        print(no_corners_reason)
        return 0
    if not arguments.netlist:
        print("error: no netlist: give --netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        check_netlist(arguments.netlist, layout_path)
        figures = measure()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
