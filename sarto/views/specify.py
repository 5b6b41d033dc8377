"""Verilog specify blocks whose delays are entries of a Liberty file's tables."""

from ..characterisation import liberty

POINT = (3, 3)                 # slew and load index of the entry taken


def condition(when):
    """A Liberty when condition in Verilog's operators."""
    terms = when.split("|")
    factors = [" & ".join(factor.strip().replace("!", "~") for factor in term.split("&")) for term in terms]
    if len(factors) == 1:
        return factors[0]
    return " | ".join(f"({factor})" for factor in factors)


def entry(group, point=POINT):
    first, second, rows = liberty.values(group)
    slew_index, load_index = point
    if slew_index >= len(first) or load_index >= len(second):
        raise liberty.LibertyError(f"table {group.kind} has no entry {point}")
    return rows[slew_index][load_index]


def lines(top, cell, point=POINT):
    """The specify block of a cell: one path a timing group, (cell_rise, cell_fall) at point, in ns.

    Returns no lines for a cell without timing groups."""
    group = top.one("cell", cell)
    paths = []
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            if related is None or sense not in ("positive_unate", "negative_unate"):
                raise liberty.LibertyError(f"{cell}: a timing group of {pin.arguments[0]} has no related "
                                           "pin or no unate sense")
            polarity = "+" if sense == "positive_unate" else "-"
            rise = entry(timing.one("cell_rise"), point)
            fall = entry(timing.one("cell_fall"), point)
            path = f"({related} {polarity}=> {pin.arguments[0]}) = ({rise:.3f}, {fall:.3f});"
            when = timing.attributes.get("when")
            paths.append(f"        if ({condition(when)}) {path}" if when else f"        {path}")
    if not paths:
        return []
    return ["    specify", *paths, "    endspecify"]
