import shutil

import pytest

from sarto import ROOT
from sarto.access.checker import Grid, Via, access_points, blockers, read_lef
from sarto.layout import magic
from sarto.library import cell_name


def probe_errors(template, cell, pin_name, tmp_path):
    """Magic's errors once an mcon and a met1 pad are drawn at every counted point of a pin.

    Each point is drawn in a copy of its own, so an error belongs to that point alone."""
    name = cell_name(template, cell)
    macro = read_lef(ROOT / "lib" / f"sarto_{template}" / "lef" / f"{name}.lef")[0]
    pin = macro.pins[pin_name]
    grid, via = Grid.from_template(template), Via.from_rules()
    others = blockers(macro, pin)
    text = (ROOT / "build" / template / "mag" / f"{name}.mag").read_text()
    tap = ROOT / "build" / template / "mag" / f"{cell_name(template, 'tap')}.mag"
    errors = {}
    for number, (x, y) in enumerate(access_points(macro, pin, grid, via)):
        pad = next(pad for pad in via.pads_at(x, y)
                   if all(pad.square_distance(shape) >= via.spacing for shape in others))
        cut = via.cut_at(x, y)
        extra = ["<< viali >>", f"rect {cut.x0 // 5} {cut.y0 // 5} {cut.x1 // 5} {cut.y1 // 5}",
                 "<< metal1 >>", f"rect {pad.x0 // 5} {pad.y0 // 5} {pad.x1 // 5} {pad.y1 // 5}"]
        folder = tmp_path / f"point{number}"
        folder.mkdir()
        probed = text.replace("<< labels >>", "\n".join(extra) + "\n<< labels >>")
        (folder / f"{name}.mag").write_text(probed)
        shutil.copy(tap, folder / tap.name)
        result = magic.run(folder / f"{name}.mag", folder / "run", tap_path=folder / tap.name)
        errors[(x, y)] = result["drc_errors"]
    return errors


# A probe's lone pad is under m1.6, which the count accepts because the router's wire adds the
# area (doc/pin_access.rst), so that error alone does not refuse a point.
ACCEPTED = "(met1.6)"
OWN_MCONS_ON_S = pytest.mark.xfail(strict=True, reason="listed miss: the checker reads the LEF, which "
                                   "carries no mcon, so it counts a point one track from the pin's own "
                                   "mcon (ct.2): B of xor2_4 and xnor2_4 on S")


@pytest.mark.parametrize("cell", ["xor2_4", "xnor2_4"])
@pytest.mark.parametrize("template", [pytest.param("s", marks=OWN_MCONS_ON_S), "t"])
def test_counted_points_hold_ct_2_to_the_pins_own_mcons(template, cell, tmp_path):
    errors = probe_errors(template, cell, "B", tmp_path)
    refused = {point: [error for error in found if ACCEPTED not in error] for point, found in errors.items()}
    assert {point: found for point, found in refused.items() if found} == {}
