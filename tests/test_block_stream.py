import os
import subprocess

import pytest

from sarto import ROOT

CASES = ROOT / "tests" / "cases" / "block"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# A stand-in GDS of one cell: a met1 box, written by KLayout.
WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell(sys.argv[1])
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 460, 480))
layout.write(sys.argv[2])
"""

# The top cell's children, and its texts on the met2 label layer.
READ_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
print(top.name)
print(" ".join(sorted(layout.cell(index).name for index in top.each_child_cell())))
print(" ".join(shape.text.string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()))
print(layout.cell("sarto_t__inv_4").bbox())
"""


@pytest.fixture(scope="module")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a Python with the klayout module) is not set"
    return python


@pytest.fixture(scope="module")
def tech_lef():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return os.path.join(os.environ["PDK_ROOT"], TECH_LEF)


def cell_gds(python, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    subprocess.run([python, "-c", WRITE_GDS, name, str(path)], check=True)
    return path


def stream(python, tech_lef, tmp_path, gds, tech=None):
    out = tmp_path / "final.gds"
    result = subprocess.run(
        [python, str(ROOT / "block" / "stream.py"), "--def", str(CASES / "routed.def"), "--top", "syndrome",
         "--tech-lef", tech or tech_lef, "--lef", str(ROOT / "lib" / "sarto_t" / "tlef" / "sarto_t.tlef"),
         str(ROOT / "lib" / "sarto_t" / "lef" / "sarto_t__inv_4.lef"), "--gds", *map(str, gds),
         "--map", str(ROOT / "block" / "sky130_def.map"), "--out", str(out)],
        capture_output=True, text=True, cwd=tmp_path)
    return result, out


def test_the_stream_holds_the_cell_gds_the_via_and_the_pin_label(klayout_python, tech_lef, tmp_path):
    result, out = stream(klayout_python, tech_lef, tmp_path, [cell_gds(klayout_python, tmp_path, "sarto_t__inv_4")])
    assert result.returncode == 0, result.stderr

    read = subprocess.run([klayout_python, "-c", READ_GDS, str(out)], capture_output=True, text=True, check=True)
    top, children, labels, cell_box = read.stdout.splitlines()
    assert top == "syndrome"
    assert children.split() == ["VIA_M1M2_PR", "sarto_t__inv_4"]
    assert labels == "data[0]"
    assert cell_box == "(0,0;460,480)"


def test_a_placed_cell_with_no_gds_stops_the_stream(klayout_python, tech_lef, tmp_path):
    result, out = stream(klayout_python, tech_lef, tmp_path, [cell_gds(klayout_python, tmp_path, "sarto_t__xor2_4")])

    assert result.returncode == 1
    assert "nothing is drawn in the placed cells or vias sarto_t__inv_4" in result.stderr
    assert not out.exists()


def test_a_missing_technology_lef_stops_the_stream(klayout_python, tech_lef, tmp_path):
    result, out = stream(klayout_python, tech_lef, tmp_path, [cell_gds(klayout_python, tmp_path, "sarto_t__inv_4")],
                         tech=str(tmp_path / "nokit.tlef"))

    assert result.returncode == 1
    assert "nokit.tlef not found" in result.stderr
    assert not out.exists()
