from . import BuildError

GRID_NM = 5


def nm(value_um, where="value"):
    """Convert um to integer nm on the 5 nm manufacturing grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise BuildError(f"{where}: expected a number, got {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise BuildError(f"{where}: {value_um} um is off the 5 nm grid")
    return value
