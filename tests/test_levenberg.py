import math

import pytest

from sarto.ngspice import SimulationError, parse
from sarto.sizing import levenberg
from sarto.sizing.levenberg import FitError, Interval


# SINE TRANSFORM

def test_each_bound_maps_to_an_end_of_the_parameter_and_back():
    assert levenberg.to_internal(420, 420, 1360) == pytest.approx(-math.pi / 2)
    assert levenberg.to_internal(1360, 420, 1360) == pytest.approx(math.pi / 2)
    assert levenberg.to_width(-math.pi / 2, 420, 1360) == pytest.approx(420)
    assert levenberg.to_width(math.pi / 2, 420, 1360) == pytest.approx(1360)


def test_a_width_inside_comes_back_from_its_parameter():
    # the middle of 420 to 1360 is 890: sin p = 0
    assert levenberg.to_internal(890, 420, 1360) == pytest.approx(0)
    for width in (425, 700, 1355):
        parameter = levenberg.to_internal(width, 420, 1360)
        assert levenberg.to_width(parameter, 420, 1360) == pytest.approx(width)


def test_any_parameter_gives_a_width_inside_the_interval():
    for parameter in (-40.0, -3.0, 2.0, 7.5, 100.0):
        assert 420 <= levenberg.to_width(parameter, 420, 1360) <= 1360


def test_a_width_just_past_either_bound_fails():
    with pytest.raises(FitError, match="outside 420 to 1360 nm"):
        levenberg.to_internal(415, 420, 1360)
    with pytest.raises(FitError, match="outside 420 to 1360 nm"):
        levenberg.to_internal(1365, 420, 1360)


def test_an_interval_off_the_grid_or_upside_down_fails():
    with pytest.raises(FitError, match="not a pair of grid points"):
        Interval(420, 1362)
    with pytest.raises(FitError, match="not a pair of grid points"):
        Interval(1360, 420)


# A PATH OF TWO STAGES, BY HAND

def two_stages(calls):
    """delay = (1 / x + y / (2 x) + 4 / y) 10 ps with x and y in um, energy = (x + y) fJ."""
    def evaluate(batch):
        results = []
        for widths in batch:
            calls.append(dict(widths))
            x, y = widths["x"] / 1000, widths["y"] / 1000
            results.append({"delay": (1 / x + y / (2 * x) + 4 / y) * 1e-11, "energy": (x + y) * 1e-15})
        return results
    return evaluate


def pdp(widths, figures):
    return figures["energy"] * figures["delay"]


INTERVALS = {"x": Interval(420, 2000), "y": Interval(420, 2000)}
START = {"x": 1000, "y": 1000}
TARGET = 5.5e-11          # at the start: 1 + 0.5 + 4 = 5.5, times 10 ps


def test_fit_moves_the_widths_to_a_lower_pdp_at_its_target_delay():
    calls = []
    result = levenberg.fit(two_stages(calls), START, INTERVALS, pdp, TARGET, max_evaluations=40)
    assert result.converged
    assert result.widths != START
    assert abs(result.delay_error) <= 0.01
    # PDP at the start: 2 fJ times 55 ps
    assert result.objective < 0.99 * 2e-15 * 5.5e-11
    assert all(width % 5 == 0 for width in result.widths.values())


def test_a_step_under_the_grid_gives_a_zero_jacobian_and_stops_the_fit():
    with pytest.raises(FitError, match=r"zero Jacobian: a step of 0 nm in x from 1000 nm"):
        levenberg.fit(two_stages([]), START, INTERVALS, pdp, TARGET, max_evaluations=40, step_nm=2)


def test_a_flat_evaluation_gives_a_zero_jacobian_and_stops_the_fit():
    def flat(batch):
        return [{"delay": 5.5e-11, "energy": 2e-15} for _ in batch]
    with pytest.raises(FitError, match="zero Jacobian"):
        levenberg.fit(flat, START, INTERVALS, pdp, TARGET, max_evaluations=40)


def test_the_step_is_at_least_a_tenth_of_a_micron():
    assert levenberg.STEP_NM >= 100
    calls = []
    levenberg.fit(two_stages(calls), START, INTERVALS, pdp, TARGET, max_evaluations=2)
    # the first Jacobian: each width moved from the start by the step alone
    moved = [widths for widths in calls if widths != START]
    assert moved[:2] == [{"x": 1100, "y": 1000}, {"x": 1000, "y": 1100}]


def test_the_evaluation_limit_is_a_count_and_a_fit_that_reaches_it_is_not_converged():
    calls = []
    result = levenberg.fit(two_stages(calls), START, INTERVALS, pdp, TARGET, max_evaluations=2)
    assert not result.converged
    assert result.reason == "not converged within 2 evaluations"
    assert result.evaluations == 2


@pytest.mark.parametrize("limit", [0, 2.5, "60 s", None, True])
def test_an_evaluation_limit_that_is_not_a_positive_count_fails(limit):
    with pytest.raises(FitError, match="is not a positive count"):
        levenberg.fit(two_stages([]), START, INTERVALS, pdp, TARGET, max_evaluations=limit)


def test_a_fit_whose_delay_ends_past_the_tolerance_is_not_converged():
    # with almost no weight on the delay the fit shrinks both widths and leaves the target
    result = levenberg.fit(two_stages([]), START, INTERVALS, pdp, TARGET, max_evaluations=40, weight=1e-3)
    assert not result.converged
    assert result.delay_error > 0.01
    assert result.reason.startswith("the delay ends +")


def test_a_start_on_a_bound_moves_one_grid_step_inside():
    calls = []
    levenberg.fit(two_stages(calls), {"x": 420, "y": 2000}, INTERVALS, pdp, 2.6e-11, max_evaluations=1)
    assert calls[0] == {"x": 425, "y": 1995}


def test_a_measurement_that_ngspice_garbled_fails_the_fit_with_the_deck_name():
    def garbled(batch):
        parse("delay.sp", "arc1 = 1.2e-10\narc2 = garbage\n", ["arc1", "arc2"])
    with pytest.raises(SimulationError, match=r"^delay.sp: measurement arc2 = 'garbage' is not a number$"):
        levenberg.fit(garbled, START, INTERVALS, pdp, TARGET, max_evaluations=4)


def test_a_missing_measurement_fails_the_fit_with_the_deck_name():
    def missing(batch):
        parse("delay.sp", "arc1 = 1.2e-10\n", ["arc1", "supply"])
    with pytest.raises(SimulationError, match=r"^delay.sp: no value for supply"):
        levenberg.fit(missing, START, INTERVALS, pdp, TARGET, max_evaluations=4)


def test_an_evaluation_without_a_delay_fails():
    with pytest.raises(FitError, match="gave delay None"):
        levenberg.fit(lambda batch: [{"energy": 1e-15} for _ in batch], START, INTERVALS, pdp, TARGET,
                      max_evaluations=4)


def test_a_fit_of_more_widths_than_residuals_runs_on_padded_residuals():
    # three widths, two residuals: MINPACK needs three rows, and the zero row changes nothing
    def three_stages(batch):
        results = []
        for widths in batch:
            x, y, z = (widths[name] / 1000 for name in "xyz")
            results.append({"delay": (1 / x + y / x + z / y + 4 / z) * 1e-11, "energy": (x + y + z) * 1e-15})
        return results
    intervals = {name: Interval(420, 2000) for name in "xyz"}
    start = {"x": 1000, "y": 1000, "z": 1000}
    target = three_stages([start])[0]["delay"]
    result = levenberg.fit(three_stages, start, intervals, pdp, target, max_evaluations=40)
    assert result.converged and result.widths != start
    assert result.objective < pdp(start, three_stages([start])[0])
