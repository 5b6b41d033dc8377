import importlib.util
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tap_ties.py"
CASES = ROOT / "tests" / "cases" / "tap_ties"

spec = importlib.util.spec_from_file_location("tap_ties", BENCH)
tap_ties = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_ties)


@pytest.fixture
def tech():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return os.path.expandvars(tap_ties.DEFAULT_TECH)


def netlist_for(mag, folder):
    """The extracted netlist that sign-off would hand the bench for this layout."""
    path = Path(folder) / f"{Path(mag).stem}.spice"
    path.write_text(f"* {Path(mag).stem}\n.subckt {Path(mag).stem} VGND VPWR\n.ends\n")
    return path


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    with tempfile.TemporaryDirectory() as folder:
        if netlist is None and "--mag" in arguments:
            netlist = netlist_for(arguments[arguments.index("--mag") + 1], folder)
        if netlist is not None:
            environment["SIGNOFF_NETLIST"] = str(netlist)
        return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True,
                              text=True, cwd=ROOT, env=environment)


def test_tech_contact_values(tech):
    assert tap_ties.contact_ohms(tech) == {"nsubdiffcont": 185.0, "psubdiffcont": 585.0}


def test_two_n_one_p_against_hand_sum(tech):
    result = run("--mag", str(CASES / "two_n_one_p.mag"), "--tech", tech)
    assert result.returncode == 0, result.stderr
    nwell = 1 / (1 / 185 + 1 / 185)
    substrate = 585
    assert result.stdout.splitlines() == [f"nwell_tie_ohm = {nwell:g}", f"substrate_tie_ohm = {substrate:g}"]
    assert nwell == 92.5


def test_one_n_contact_is_printed_past_limit(tech):
    result = run("--mag", str(CASES / "one_n_one_p.mag"), "--tech", tech)
    assert result.returncode == 0, result.stderr
    assert "nwell_tie_ohm = 185" in result.stdout.splitlines()


@pytest.mark.parametrize("case, message", [
    ("missing.mag", "cannot read"),
    ("garbled_rect.mag", "garbled"),
    ("no_p.mag", "no psubdiffcont contacts"),
    ("wide_contact.mag", "not one 170 nm cut"),
])
def test_bad_layout_fails(tech, case, message):
    result = run("--mag", str(CASES / case), "--tech", tech)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_tech_without_contact_lines_fails(tmp_path):
    broken = tmp_path / "broken.tech"
    broken.write_text("types\n active nsubdiffcont,nsc\n active psubdiffcont,psc\nend\n\n"
                      "extract\n style ngspice variants (),(si)\n contact ndc 185000\nend\n")
    with pytest.raises(tap_ties.BenchError, match="no contact resistance for nsubdiffcont"):
        tap_ties.contact_ohms(broken)


def test_no_corners_reason():
    result = run("--no-corners-reason")
    assert result.returncode == 0
    assert "no simulation" in result.stdout


def test_netlist_of_another_cell_fails(tech, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt sarto_s__tie VGND VNB VPB VPWR HI LO\n.ends\n")
    result = run("--mag", str(CASES / "two_n_one_p.mag"), "--tech", tech, netlist=other)
    assert result.returncode != 0
    assert "no subcircuit two_n_one_p" in result.stderr


def test_missing_netlist_fails(tech, tmp_path):
    result = run("--mag", str(CASES / "two_n_one_p.mag"), "--tech", tech,
                 netlist=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr
