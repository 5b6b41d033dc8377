import os
import re
import subprocess

import pytest

from sarto import ROOT
from sarto.layout import template as row_template


def makefile_setting(name):
    found = re.findall(rf"^{re.escape(name)} :=[ \t]*(.*)$", (ROOT / "Makefile").read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{name} is set {len(found)} times in the Makefile"
    return found[0].strip()


@pytest.mark.parametrize("name", ["s", "t"])
def test_the_block_takes_the_site_and_rail_width_of_its_template(name):
    template = row_template.load(name)

    assert makefile_setting(f"SITE_{name}") == template.site
    assert round(float(makefile_setting(f"RAIL_WIDTH_{name}")) * 1000) == template.rail_met1_width


def test_the_t_block_reads_the_site_lef_that_the_build_writes():
    assert makefile_setting("SITE_LEF_t") == "build/t/tlef/sarto_t.tlef"
    assert makefile_setting("SITE_LEF_s") == ""


def test_a_block_run_empties_its_folder_before_anything_else():
    # Under make check the test runs inside make, whose settings would reach the dry run.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    dry_run = subprocess.run(["make", "--no-print-directory", "-n", "-o", ".venv/.sarto-setup", "block-t"],
                             cwd=ROOT, capture_output=True, text=True, check=True, env=environment)
    commands = [line for line in dry_run.stdout.splitlines() if line.strip()]
    assert commands[0] == "rm -rf build/block/t"
    assert commands[1] == "mkdir -p build/block/t"
