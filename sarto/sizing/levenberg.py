"""The sizer's bounded Levenberg-Marquardt fit of a cell's widths to a target delay.

The fit minimises one objective (PDP or PDAP) while it holds the delay to its target, as the
LE-versus-LM paper does in its section 2.4. It knows nothing of layout or simulation: the caller
passes a function that evaluates a batch of width sets and returns their figures.

MINPACK's Levenberg-Marquardt takes no bounds, so each width moves through the sine transform
of MINUIT (as lmfit does): width = low + (high - low) (sin p + 1) / 2 for an unbounded p.
Widths are snapped to the 5 nm grid before they are evaluated, which makes the objective flat
to a small finite-difference step, so the Jacobian is taken here, by a forward step of at least
0.1 um of width, and a zero column stops the fit with an error (design review R8).

scipy's `least_squares(method="lm")` computes one more Jacobian after MINPACK returns, which
costs a simulation for every width; `leastsq` drives the same MINPACK routine (lmder) without
it, so the fit calls `leastsq`."""

import math
from dataclasses import dataclass

import numpy
from scipy.optimize import leastsq

from ..units import GRID_NM, snap_nearest

STEP_NM = 100                   # least finite-difference step, 0.1 um (design review R8)
DELAY_WEIGHT = 20.0             # residual of the delay per unit of relative delay error
DELAY_TOLERANCE = 0.01          # a result's delay lies within 1 % of its target
FTOL = 1e-2                     # relative reduction of the sum of squares that ends the fit
XTOL = 1e-2                     # relative step in the transformed widths that ends the fit
GTOL = 0.0
STEP_BOUND = 1.0                # MINPACK's factor: the first step is at most the scaled start
CONVERGED = {1: "the sum of squares stopped falling", 2: "the widths stopped moving",
             3: "the sum of squares and the widths stopped moving", 4: "the gradient is orthogonal"}


class FitError(RuntimeError):
    pass


# SINE TRANSFORM

def to_internal(width, low, high):
    """The unbounded parameter of a width in [low, high]; each end maps to -pi/2 or pi/2."""
    if not low < high:
        raise FitError(f"the interval {low} to {high} nm is empty")
    if not low <= width <= high:
        raise FitError(f"width {width} nm lies outside {low} to {high} nm")
    return math.asin(max(-1.0, min(1.0, 2 * (width - low) / (high - low) - 1)))


def to_width(parameter, low, high):
    """The width in [low, high] of an unbounded parameter."""
    return low + (high - low) * (math.sin(parameter) + 1) / 2


def width_slope(parameter, low, high):
    """d width / d parameter."""
    return (high - low) * math.cos(parameter) / 2


def snapped(width, low, high):
    """The width on the 5 nm grid, held inside [low, high]."""
    return min(max(snap_nearest(width), low), high)


# FIT

@dataclass(frozen=True)
class Interval:
    low: int                    # nm, on the grid
    high: int

    def __post_init__(self):
        if self.low % GRID_NM or self.high % GRID_NM or not self.low < self.high:
            raise FitError(f"interval {self.low} to {self.high} nm is not a pair of grid points, low first")


@dataclass
class Fit:
    widths: dict                # variable -> nm, as evaluated
    figures: dict               # what evaluate returned for them
    objective: float
    delay_error: float          # delay over target, less one
    converged: bool
    reason: str
    evaluations: int            # MINPACK's count of residual calls
    jacobians: int              # Jacobians, each one evaluation per variable


def start_inside(width, interval):
    """A start on a bound moves one grid step inside, where the transform's slope is not zero."""
    return min(max(width, interval.low + GRID_NM), interval.high - GRID_NM)


def fit(evaluate, start, intervals, objective, target, max_evaluations, step_nm=STEP_NM,
        weight=DELAY_WEIGHT, tolerance=DELAY_TOLERANCE):
    """Fit the widths of intervals to least objective at the target delay.

    evaluate takes a list of {variable: nm} and returns a list of figures, each with a "delay"
    in seconds; objective(widths, figures) is a positive number. The residuals are the delay
    error times weight and the objective over its value at the start; MINPACK needs at least as
    many residuals as variables, so zeros pad them, which change neither the sum of squares nor
    its gradient. max_evaluations counts calls of the residuals (MINPACK's maxfev). A fit that
    ends on the count, or whose delay lies more than tolerance from the target, is returned
    with converged False; a zero Jacobian raises FitError."""
    names = list(intervals)
    if not names:
        raise FitError("there is no width to fit")
    if set(start) != set(names):
        raise FitError(f"the start names {sorted(start)}, the intervals {sorted(names)}")
    if isinstance(max_evaluations, bool) or not (isinstance(max_evaluations, int) and max_evaluations >= 1):
        raise FitError(f"the evaluation limit {max_evaluations!r} is not a positive count")
    if not (math.isfinite(target) and target > 0):
        raise FitError(f"target delay {target!r} is not a positive number")
    bounds = [intervals[name] for name in names]
    count = max(2, len(names))

    def widths_of(parameters):
        return {name: snapped(to_width(value, bound.low, bound.high), bound.low, bound.high)
                for name, value, bound in zip(names, parameters, bounds)}

    def figures_of(batch):
        results = evaluate(batch)
        if len(results) != len(batch):
            raise FitError(f"{len(batch)} width sets gave {len(results)} results")
        for widths, figures in zip(batch, results):
            delay = figures.get("delay")
            if not (isinstance(delay, float) and math.isfinite(delay) and delay > 0):
                raise FitError(f"widths {widths} gave delay {delay!r}")
        return results

    def value(widths, figures):
        result = objective(widths, figures)
        if not (math.isfinite(result) and result > 0):
            raise FitError(f"widths {widths} gave objective {result!r}")
        return result

    first = {name: snapped(start_inside(start[name], intervals[name]), intervals[name].low,
                           intervals[name].high) for name in names}
    reference = value(first, figures_of([first])[0])

    def vector(widths, figures):
        residuals = numpy.zeros(count)
        residuals[0] = weight * (figures["delay"] / target - 1)
        residuals[1] = value(widths, figures) / reference
        return residuals

    def residuals(parameters):
        widths = widths_of(parameters)
        return vector(widths, figures_of([widths])[0])

    def jacobian(parameters):
        base = widths_of(parameters)
        moved = []
        for name, bound in zip(names, bounds):
            step = step_nm if base[name] + step_nm <= bound.high else -step_nm
            widths = dict(base)
            widths[name] = snapped(base[name] + step, bound.low, bound.high)
            moved.append(widths)
        results = figures_of([base] + moved)
        here = vector(base, results[0])
        matrix = numpy.zeros((count, len(names)))
        for column, (name, widths, figures, parameter, bound) in enumerate(
                zip(names, moved, results[1:], parameters, bounds)):
            change = widths[name] - base[name]
            derivative = (vector(widths, figures) - here) / change if change else numpy.zeros(count)
            matrix[:, column] = derivative * width_slope(parameter, bound.low, bound.high)
            if not numpy.any(matrix[:, column]):
                raise FitError(f"zero Jacobian: a step of {change} nm in {name} from {base[name]} nm "
                               f"moves neither the delay nor the objective (step asked {step_nm} nm, "
                               f"grid {GRID_NM} nm)")
        return matrix

    start_parameters = numpy.array([to_internal(first[name], bound.low, bound.high)
                                    for name, bound in zip(names, bounds)])
    found, _, information, message, status = leastsq(residuals, start_parameters, Dfun=jacobian, full_output=True,
                                           ftol=FTOL, xtol=XTOL, gtol=GTOL, maxfev=max_evaluations,
                                           factor=STEP_BOUND)
    if status not in (1, 2, 3, 4, 5):
        raise FitError(f"MINPACK stopped with status {status}: {message}")
    widths = widths_of(found)
    figures = figures_of([widths])[0]
    error = figures["delay"] / target - 1
    converged = status != 5
    reason = CONVERGED.get(status, f"not converged within {max_evaluations} evaluations")
    if converged and abs(error) > tolerance:
        converged = False
        reason = f"the delay ends {error:+.2%} from its target, past {tolerance:.0%}"
    return Fit(widths=widths, figures=figures, objective=value(widths, figures), delay_error=error,
               converged=converged, reason=reason, evaluations=information["nfev"],
               jacobians=information["njev"])
