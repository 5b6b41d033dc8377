"""Pin-access failures, violations, wire and CPU time from the log of OpenROAD's detailed router."""

import argparse
import re
import sys
from dataclasses import dataclass, field

from .. import BuildError, read_text

PIN_ACCESS_START = "[INFO DRT-0165] Start pin access."
PIN_ACCESS_END = "[INFO DRT-0166] Complete pin access."
ROUTING_START = "[INFO DRT-0194] Start detail routing."
ROUTING_END = "[INFO DRT-0198] Complete detail routing."

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+) \((\S+)\)\.$")
COUNTER = re.compile(r"#(\w[\w ]*?)\s*=\s*(\d+)$")
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) (?:[a-z]+ )*iteration\.$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
WIRE = re.compile(r"Total wire length on LAYER (\S+) = (\d+) um\.$")
CPU = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d), elapsed time = \d+:\d\d:\d\d, .*$")

# Counters of the pin-access summary that are pins without an access point
NO_ACCESS_COUNTERS = ("stdCellPinNoAp", "macroNoAp")


class RouterLogError(BuildError):
    """The log cannot be read as a complete run of the detailed router."""


@dataclass
class RouterFigures:
    pin_access_failures: int
    drvs: int | None                       # None where the router stopped before routing
    violations: list = field(default_factory=list)   # after each iteration, from iteration 0
    wire_um: dict = field(default_factory=dict)      # by layer, after the last iteration
    cpu_seconds: int | None = None                   # of detailed routing, iterations alone
    stopped_pins: list = field(default_factory=list)  # pins named by DRT-0073


def read_log(path):
    return parse(read_text(path, "router log", RouterLogError), str(path))


def parse(text, name="router log"):
    """The figures of the last detailed-routing run in the text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == PIN_ACCESS_START]
    if not starts:
        raise RouterLogError(f"{name}: no pin access of the detailed router (DRT-0165)")
    lines = lines[starts[-1]:]
    base = starts[-1] + 1

    stopped = []
    for index, line in enumerate(lines):
        text_line = line.strip()
        if text_line.startswith("[ERROR DRT-0073]"):
            match = NO_ACCESS.match(text_line)
            if not match:
                raise RouterLogError(f"{name}:{base + index}: cannot read '{text_line}'")
            stopped.append(match.group(1))
    if stopped:
        return RouterFigures(pin_access_failures=len(stopped), drvs=None, stopped_pins=stopped)

    end = next((index for index, line in enumerate(lines) if line.strip() == PIN_ACCESS_END), None)
    if end is None:
        raise RouterLogError(f"{name}: the pin access does not complete (no DRT-0166), "
                             "and no pin without access (DRT-0073) is named")
    counters = {}
    for index in range(1, end):
        text_line = lines[index].strip()
        if text_line.startswith("#"):
            match = COUNTER.match(text_line)
            if not match:
                raise RouterLogError(f"{name}:{base + index}: cannot read '{text_line}'")
            counters[match.group(1)] = int(match.group(2))
    missing = [counter for counter in NO_ACCESS_COUNTERS if counter not in counters]
    if missing:
        raise RouterLogError(f"{name}: the pin-access summary lacks {', '.join('#' + c for c in missing)}")
    pin_access_failures = sum(counters[counter] for counter in NO_ACCESS_COUNTERS)

    return RouterFigures(pin_access_failures=pin_access_failures, **routing(lines[end:], base + end, name))


def routing(lines, base, name):
    """Violations after each iteration, wire by layer and CPU time, from the routing that follows
    the pin access."""
    start = next((index for index, line in enumerate(lines) if line.strip() == ROUTING_START), None)
    if start is None:
        raise RouterLogError(f"{name}: the detailed routing does not start (no DRT-0194)")
    end = next((index for index, line in enumerate(lines) if line.strip() == ROUTING_END), None)
    if end is None or end < start:
        raise RouterLogError(f"{name}: the detailed routing does not complete (no DRT-0198); "
                             "the log is cut short or the router stopped")

    violations = []
    expected = 0
    for index in range(start + 1, end):
        text_line = lines[index].strip()
        where = f"{name}:{base + index}"
        if "DRT-0195" in text_line:
            match = ITERATION.match(text_line)
            if not match:
                raise RouterLogError(f"{where}: cannot read '{text_line}'")
            if int(match.group(1)) != expected or len(violations) != expected:
                raise RouterLogError(f"{where}: iteration {match.group(1)} where {expected} was due, "
                                     "or the one before has no count of violations")
            expected += 1
        elif "DRT-0199" in text_line:
            match = VIOLATIONS.match(text_line)
            if not match:
                raise RouterLogError(f"{where}: cannot read '{text_line}'")
            if len(violations) != expected - 1:
                raise RouterLogError(f"{where}: a count of violations outside an iteration")
            violations.append(int(match.group(1)))
    if not violations or len(violations) != expected:
        raise RouterLogError(f"{name}: the detailed routing has {expected} iterations and "
                             f"{len(violations)} counts of violations")

    # Figures of the whole routing, printed after DRT-0198
    wire = {}
    cpu_seconds = None
    for index in range(end + 1, len(lines)):
        text_line = lines[index].strip()
        if text_line.startswith("Total wire length on LAYER"):
            match = WIRE.match(text_line)
            if not match:
                raise RouterLogError(f"{name}:{base + index}: cannot read '{text_line}'")
            wire[match.group(1)] = int(match.group(2))
        elif "DRT-0267" in text_line:
            match = CPU.match(text_line)
            if not match:
                raise RouterLogError(f"{name}:{base + index}: cannot read '{text_line}'")
            hours, minutes, seconds = (int(group) for group in match.groups())
            cpu_seconds = 3600 * hours + 60 * minutes + seconds
            break
    if not wire:
        raise RouterLogError(f"{name}: no wire length by layer after the detailed routing")
    if cpu_seconds is None:
        raise RouterLogError(f"{name}: no CPU time (DRT-0267) after the detailed routing")
    return {"drvs": violations[-1], "violations": violations, "wire_um": wire,
            "cpu_seconds": cpu_seconds}


def figure_lines(figures):
    """The lines that the block bench prints: the pin count, and the violations where they are
    known. A stopped router gives no 'drvs =' line, so the row that needs it has no value."""
    lines = [f"pin_access_failures = {figures.pin_access_failures}"]
    if figures.drvs is None:
        lines.append(f"drvs unknown: the router stopped at pins without an access point "
                     f"({', '.join(figures.stopped_pins)})")
    else:
        lines.append(f"drvs = {figures.drvs}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarto.block.router_log",
                                     description="Print the figures of a detailed router's log.")
    parser.add_argument("log", help="OpenROAD log of the detailed routing")
    arguments = parser.parse_args(argv)

    try:
        figures = read_log(arguments.log)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(figures)))
    if figures.drvs is None:
        return 1
    print(f"violations_first = {figures.violations[0]}")
    print(f"iterations = {len(figures.violations)}")
    print(f"router_cpu_s = {figures.cpu_seconds}")
    for layer, length in figures.wire_um.items():
        print(f"wire_{layer}_um = {length}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
