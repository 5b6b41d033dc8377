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


def dry_run(*arguments):
    # Under make check the test runs inside make, whose settings would reach the dry run.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "-o", ".venv/.sarto-setup", *arguments],
                            cwd=ROOT, capture_output=True, text=True, check=True, env=environment)
    return [line for line in result.stdout.splitlines() if line.strip()]


def test_a_block_run_empties_its_folder_before_anything_else():
    commands = dry_run("block-t")
    assert commands[0] == "rm -rf build/block/t"
    assert commands[1] == "mkdir -p build/block/t"


def test_a_block_run_in_another_folder_writes_nothing_into_the_default_one():
    commands = dry_run("block-hd", "BLOCK_FOLDER=build/study/hd-80", "BLOCK_UTILISATION=80")
    assert commands[:2] == ["rm -rf build/study/hd-80/hd", "mkdir -p build/study/hd-80/hd"]
    assert "UTILISATION=80 " in " ".join(commands)
    assert "build/block" not in " ".join(commands)


def test_the_kit_block_sits_on_the_site_and_rails_of_s():
    assert makefile_setting("SITE_hd") == makefile_setting("SITE_s")
    assert makefile_setting("RAIL_WIDTH_hd") == makefile_setting("RAIL_WIDTH_s")
    assert makefile_setting("SITE_LEF_hd") == ""
