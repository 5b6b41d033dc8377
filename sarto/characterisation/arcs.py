"""Timing arcs of a combinational cell, the input walk that exercises them, and the slowest side state."""

import itertools
import math
from dataclasses import dataclass

from ..sizing.decks import evaluate


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str                         # positive_unate or negative_unate
    states: tuple[tuple[int, ...], ...]  # side states that give this sense, in side-pin order
    sides: tuple[str, ...]
    conditional: bool                  # the pin has arcs of both senses, so each needs its when

    @property
    def when(self):
        """The Liberty condition of the side states, or None when every sensitising state is allowed."""
        if not self.conditional:
            return None
        return condition(self.sides, self.states)

    def edges(self, input_edge):
        """The output edge that an input edge gives on this arc."""
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def condition(pins, states):
    """A sum of products over pins, as Liberty writes it (!B&C | B&!C)."""
    if not pins:
        raise ArcError("a condition needs at least one side pin")
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in zip(pins, state)) for state in states]
    return " | ".join(terms)


def arcs(inputs, outputs):
    """Every input-to-output arc of a cell whose outputs are {name: expression}.

    A pin that drives an output one way under some side states and the other way under others
    gets one arc of each sense, each with the side states that give it."""
    found = []
    for output, expression in outputs.items():
        for pin in inputs:
            sides = tuple(other for other in inputs if other != pin)
            by_sense = {"positive_unate": [], "negative_unate": []}
            for state in itertools.product((0, 1), repeat=len(sides)):
                levels = dict(zip(sides, state))
                low = evaluate(expression, {**levels, pin: 0})
                high = evaluate(expression, {**levels, pin: 1})
                if low == high:
                    continue
                by_sense["positive_unate" if high > low else "negative_unate"].append(state)
            senses = [sense for sense, states in by_sense.items() if states]
            for sense in senses:
                found.append(Arc(pin, output, sense, tuple(by_sense[sense]), sides, len(senses) > 1))
    return found


def gray(count):
    """Every state of count bits, each one bit from the last, starting all low."""
    return [tuple((index ^ (index >> 1)) >> bit & 1 for bit in reversed(range(count)))
            for index in range(2 ** count)]


@dataclass(frozen=True)
class Event:
    pin: str                           # the input that moves
    edge: str                          # rise or fall
    before: dict
    after: dict


def sensitising(inputs, pin, outputs, side_levels):
    """True where the pin moves some output under these side levels."""
    low = {**side_levels, pin: 0}
    high = {**side_levels, pin: 1}
    return any(evaluate(expression, low) != evaluate(expression, high) for expression in outputs.values())


def walk(inputs, pin, outputs=None):
    """The input events of one pin's transient: under each side state in Gray order the pin rises
    and falls, and the side pins move one at a time between states. Starts with every input low.

    Given the outputs ({name: expression}), side states under which the pin moves no output are
    left out."""
    sides = [other for other in inputs if other != pin]
    state = {name: 0 for name in inputs}
    events = []
    for side_state in gray(len(sides)):
        if outputs is not None and not sensitising(inputs, pin, outputs, dict(zip(sides, side_state))):
            continue
        for side, level in zip(sides, side_state):
            if state[side] != level:
                after = {**state, side: level}
                events.append(Event(side, "rise" if level else "fall", state, after))
                state = after
        for level in (1, 0):
            after = {**state, pin: level}
            events.append(Event(pin, "rise" if level else "fall", state, after))
            state = after
    return events


def side_state(arc, levels):
    return tuple(levels[side] for side in arc.sides)


def slowest(values, what):
    """The key and value of the greatest of {key: value}; each value must be a number.

    Used to pick, among the side states that an arc's condition allows, the one with the
    slowest delay; what names the table for the error."""
    if not values:
        raise ArcError(f"{what}: no side state was measured")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ArcError(f"{what}: side state {key} has no number ({value!r})")
    key = max(values, key=lambda item: values[item])
    return key, values[key]
