import math
from decimal import ROUND_HALF_UP, Decimal

from .. import ROOT, read_toml
from ..units import GRID_NM

LEAST_WIDTH_NM = 420            # least finger width with a model bin at L = 0.15 um


class SizesError(ValueError):
    pass


def path(template, cell):
    return ROOT / "sizes" / template / f"{cell}.toml"


def name(template, cell):
    return path(template, cell).relative_to(ROOT).as_posix()


def snap_nm(width_um):
    """Finger width in um to whole nanometres on the 5 nm grid."""
    steps = (Decimal(str(width_um)) * 1000 / GRID_NM).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return int(steps) * GRID_NM


def load_nm(template, cell):
    """Return {device: (finger width in nm, finger count)} from sizes/<template>/<cell>.toml."""
    file = path(template, cell)
    shown = name(template, cell)
    table = read_toml(file, "sizes file", SizesError, shown=shown)

    sizes = {}
    for device, entry in table.items():
        where = f"{shown}: [{device}]"
        if not isinstance(entry, dict):
            raise SizesError(f"{shown}: {device} must be a table with w and fingers")
        if set(entry) != {"w", "fingers"}:
            raise SizesError(f"{where} must hold exactly w and fingers, not {', '.join(sorted(entry)) or 'nothing'}")

        width, fingers = entry["w"], entry["fingers"]
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
            raise SizesError(f"{where} w = {width!r} is not a width in um")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizesError(f"{where} fingers = {fingers!r} is not a positive whole number")

        width_nm = snap_nm(width)
        if width_nm < LEAST_WIDTH_NM:
            raise SizesError(f"{where} w = {width} um is under the least finger width of 0.42 um")
        sizes[device] = (width_nm, fingers)
    return sizes


def load(template, cell):
    """Return {device: (finger width in um, finger count)}, widths snapped to 5 nm."""
    return {device: (width_nm / 1000, fingers) for device, (width_nm, fingers) in load_nm(template, cell).items()}
