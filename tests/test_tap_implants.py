import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tap_implants.py"
MAKE_GDS = ROOT / "tests" / "cases" / "tap_implants" / "make_gds.py"


@pytest.fixture
def python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a Python with the klayout module) is not set"
    return python


def case(python, kind, folder):
    gds = Path(folder) / "case_tap.gds"
    subprocess.run([python, str(MAKE_GDS), kind, str(gds)], check=True)
    netlist = Path(folder) / "case_tap.spice"
    netlist.write_text(".subckt case_tap VGND VPWR\n.ends\n")
    return gds, netlist


def run(python, gds, netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([python, str(BENCH), "--gds", str(gds)], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_tap_bands_give_no_wrong_implant(python, tmp_path):
    result = run(python, *case(python, "tap", tmp_path))
    assert figures(result) == {"wrong_implant_um2": 0, "both_implants_um2": 0, "no_implant_um2": 0}


def test_logic_bands_over_a_tap_are_caught(python, tmp_path):
    # hand sum: each whole tap lies under the wrong band, and under its grown implant too
    well_tap = 0.190 * 0.885
    substrate_tap = 0.190 * 0.535
    values = figures(run(python, *case(python, "logic", tmp_path)))
    assert values["wrong_implant_um2"] == pytest.approx(well_tap + substrate_tap, abs=1e-6)
    assert values["both_implants_um2"] == pytest.approx(well_tap + substrate_tap, abs=1e-6)


def test_five_nanometres_of_wrong_implant_are_caught(python, tmp_path):
    values = figures(run(python, *case(python, "edge", tmp_path)))
    assert values["wrong_implant_um2"] == pytest.approx(0.190 * 0.005, abs=1e-9)
    assert values["both_implants_um2"] == 0
    assert values["no_implant_um2"] == 0


def test_missing_gds_fails(python, tmp_path):
    netlist = tmp_path / "case_tap.spice"
    netlist.write_text(".subckt case_tap VGND VPWR\n.ends\n")
    result = run(python, tmp_path / "case_tap.gds", netlist)
    assert result.returncode != 0 and "no such GDS" in result.stderr


def test_tap_without_a_well_tap_fails(python, tmp_path):
    result = run(python, *case(python, "no_well_tap", tmp_path))
    assert result.returncode != 0 and "needs a well tap" in result.stderr


def test_netlist_of_another_cell_fails(python, tmp_path):
    gds, _ = case(python, "tap", tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt sarto_s__tie VGND VNB VPB VPWR HI LO\n.ends\n")
    result = run(python, gds, other)
    assert result.returncode != 0 and "no subcircuit case_tap" in result.stderr
