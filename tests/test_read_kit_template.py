import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "read_kit_template.py"
TEMPLATE = ROOT / "tech" / "templates" / "s.toml"


@pytest.fixture
def klayout_python():
    # The script needs KLayout's Python and the kit, so a missing one fails the test.
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE (a Python with the klayout module) is not set"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return os.environ["PYTHON_EXE"]


def run(python, *arguments):
    return subprocess.run([python, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_template_matches_kit(klayout_python):
    result = run(klayout_python, "--check", str(TEMPLATE))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def test_changed_band_is_named(klayout_python, tmp_path):
    text = TEMPLATE.read_text()
    assert text.count("psdm = [1.355, 2.91]") == 1
    changed = tmp_path / "s.toml"
    changed.write_text(text.replace("psdm = [1.355, 2.91]", "psdm = [1.36, 2.91]"))

    result = run(klayout_python, "--check", str(changed))
    assert result.returncode != 0
    assert "differs from the kit at bands.psdm" in result.stdout


def test_missing_gds_fails(klayout_python, tmp_path):
    result = run(klayout_python, "--gds", str(tmp_path / "none.gds"), "--check", str(TEMPLATE))
    assert result.returncode != 0
    assert "not found" in result.stderr
