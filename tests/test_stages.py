import math

import pytest

from sarto.sizing.stages import StageError, best_stage_count, choose, delay_ratio, stage_effort


# STAGE COUNT

def test_path_effort_of_64_asks_for_about_three_and_a_quarter_stages():
    # ln 64 / ln 3.59 = 4.159 / 1.278
    assert abs(best_stage_count(64) - 3.25) < 0.01


def test_stage_effort_is_the_root_of_path_effort_over_the_stage_count():
    assert stage_effort(64, 3) == pytest.approx(4.0)
    assert stage_effort(64, 2) == pytest.approx(8.0)


# DELAY RATIO

@pytest.mark.parametrize("stage_ratio, ratio", [
    (0.5, 1.51),
    (2.0, 1.26),
    (0.652, 1.15),
    (1.68, 1.15),
])
def test_delay_ratio_follows_the_lecture_curve(stage_ratio, ratio):
    assert abs(delay_ratio(stage_ratio) - ratio) < 0.005


def test_delay_ratio_is_one_at_the_best_stage_count():
    assert delay_ratio(1.0) == pytest.approx(1.0)


# CHOICE

def test_path_effort_of_64_takes_three_stages_of_effort_four():
    best, stages, effort, within = choose(64)
    assert abs(best - 3.25) < 0.01
    assert stages == 3
    assert effort == pytest.approx(4.0)
    assert within


def test_path_effort_below_the_range_with_one_stage_is_flagged():
    best, stages, effort, within = choose(2.0)
    assert stages == 1
    assert effort == pytest.approx(2.0)
    assert not within


# BAD INPUT

@pytest.mark.parametrize("path_effort", [1, 0, -8, math.inf, math.nan])
def test_path_effort_that_is_not_finite_and_above_one_fails(path_effort):
    with pytest.raises(StageError, match="path effort"):
        best_stage_count(path_effort)
    with pytest.raises(StageError, match="path effort"):
        choose(path_effort)


@pytest.mark.parametrize("stage_ratio", [0, -0.5])
def test_delay_ratio_of_a_stage_ratio_that_is_not_positive_fails(stage_ratio):
    with pytest.raises(StageError, match="stage ratio"):
        delay_ratio(stage_ratio)


def test_stage_effort_over_no_stages_fails():
    with pytest.raises(StageError, match="stage count"):
        stage_effort(64, 0)
