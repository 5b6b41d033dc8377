"""Output stage count of a path, after the lecture "Optimizing the Stages for a General Circuit"."""

import math

BEST_STAGE_EFFORT = 3.59            # root of 1 + f (1 - ln f) = 0 with p_inv = 1
STAGE_EFFORT_RANGE = (2.4, 6.0)     # within 15 % of the least delay


class StageError(ValueError):
    pass


def best_stage_count(path_effort):
    """N-hat = ln F / ln 3.59, the stage count of least delay as a real number."""
    if not math.isfinite(path_effort) or path_effort <= 1:
        raise StageError(f"path effort {path_effort!r} must be a finite number above 1")
    return math.log(path_effort) / math.log(BEST_STAGE_EFFORT)


def delay_ratio(stage_ratio):
    """Delay of N stages over that of N-hat stages, as a function of N / N-hat.

    This is the lecture's curve for a path of inverters with p_inv = 1:
    (x / 4.59) (1 + 3.59^(1/x))."""
    if not math.isfinite(stage_ratio) or stage_ratio <= 0:
        raise StageError(f"stage ratio {stage_ratio!r} must be a positive number")
    return stage_ratio / (1 + BEST_STAGE_EFFORT) * (1 + BEST_STAGE_EFFORT ** (1 / stage_ratio))


def stage_effort(path_effort, stages):
    if stages < 1:
        raise StageError(f"stage count {stages} must be at least 1")
    return path_effort ** (1 / stages)


def choose(path_effort):
    """The whole stage count for a path effort F.

    Among the whole counts whose stage effort lies within 2.4 to 6, the one of least delay
    ratio is taken. Where none does, the count of least delay ratio is taken and flagged.
    Returns (N-hat, N, stage effort, within range)."""
    best = best_stage_count(path_effort)
    low, high = STAGE_EFFORT_RANGE
    candidates = range(1, math.ceil(best) + 2)
    within = [count for count in candidates if low <= stage_effort(path_effort, count) <= high]
    pool = within or list(candidates)
    count = min(pool, key=lambda stages: delay_ratio(stages / best))
    return best, count, stage_effort(path_effort, count), bool(within)
