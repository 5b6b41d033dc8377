import math

from . import BuildError

GRID_NM = 5                     # manufacturing grid


def nm(value_um, where="value"):
    """Convert um to integer nm on the 5 nm manufacturing grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise BuildError(f"{where}: expected a number, got {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or not on_grid(value):
        raise BuildError(f"{where}: {value_um} um is off the 5 nm grid")
    return value


def on_grid(value_nm):
    return value_nm % GRID_NM == 0


def snap_down(value_nm):
    """The grid point at or below value_nm."""
    return math.floor(value_nm / GRID_NM) * GRID_NM


def snap_up(value_nm):
    """The grid point at or above value_nm."""
    return math.ceil(value_nm / GRID_NM) * GRID_NM


def snap_nearest(value_nm):
    """The nearest grid point; a value halfway between two goes up."""
    return math.floor(value_nm / GRID_NM + 0.5) * GRID_NM
