import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sarto.library import cell_name, load_cells

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("sarto", "cells", "tech", "sizes", "signoff", "lib", "tools", "Makefile")
CELLS = list(load_cells())
VIEWS = {"mag": "mag", "lef": "lef", "cdl": "cdl", "verilog": "v", "gds": "gds"}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
OLD = "old view, made before this run\n"


# A COPY OF THE TREE

@pytest.fixture
def tree(tmp_path):
    """The sources in a copy outside git, sharing the project's venvs."""
    repo = tmp_path / "repo"
    repo.mkdir()
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, repo / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, repo / name)
    for venv in (".venv", ".venv-hdl21"):
        (repo / venv).symlink_to(ROOT / venv)
    return repo


def environment(repo, path=None):
    extra = {"PYTHONPATH": str(repo), "OMP_NUM_THREADS": "1"}
    if path:
        extra["PATH"] = f"{path}:{os.environ['PATH']}"
    return dict(os.environ, **extra)


def run(repo, *command):
    return subprocess.run(command, cwd=repo, capture_output=True, text=True, env=environment(repo),
                          stdin=subprocess.DEVNULL)


def build(repo, template, *cells):
    return run(repo, ".venv/bin/python", "-m", "sarto.build", "--template", template, "--jobs", "2", *cells)


def make(repo, *targets):
    return run(repo, "make", "-o", ".venv/.sarto-setup", "JOBS=2", *targets)


def views(repo, template):
    return run(repo, ".venv/bin/python", "-m", "sarto.views.copy", "--template", template)


def plant_old_build(repo, template):
    """Views of every cell, a clean record and Liberty, as a good earlier build leaves them."""
    base = repo / "build" / template
    for folder, suffix in VIEWS.items():
        (base / folder).mkdir(parents=True)
        for cell in CELLS:
            (base / folder / f"{cell_name(template, cell)}.{suffix}").write_text(OLD)
    (base / "report").mkdir()
    (base / "report" / "build.md").write_text("| old report |\n")
    rows = "".join(f'[[cell]]\nname = "{cell_name(template, cell)}"\ndrc_errors = 0\n' for cell in CELLS)
    (base / "report" / "build.toml").write_text(
        f'template = "{template}"\ndate = "2026-01-01 00:00 UTC"\ncommit = "0123456789ab"\n'
        f'uncommitted_changes = false\ncells = {CELLS!r}\n'.replace("'", '"') + rows)
    plant_liberty(repo, template)


def plant_liberty(repo, template):
    folder = repo / "build" / template / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (folder / f"sarto_{template}__{corner}.lib").write_text(OLD)


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def left_views(repo, template):
    base = repo / "build" / template
    return sorted(path.relative_to(base).as_posix() for folder in (*VIEWS, "report", "lib", "tlef")
                  for path in (base / folder).glob("*"))


# A FAILED BUILD

def test_a_garbled_stick_line_stops_make_lib_and_leaves_no_view_of_the_template(tree):
    plant_old_build(tree, "s")
    stick = tree / "cells" / "xor2_4.stick"
    line = len(stick.read_text().splitlines()) + 1
    with open(stick, "a") as handle:
        handle.write("wire nand li1 p:1\n")

    result = make(tree, "lib-s")

    assert result.returncode != 0
    assert f"cells/xor2_4.stick:{line}: expected 'wire NET" in result.stderr
    assert left_views(tree, "s") == []
    assert (tree / "build" / "s.failed" / "mag").is_dir()
    refused = views(tree, "s")
    assert refused.returncode != 0
    assert "build/s/report/build.toml: no build record" in refused.stderr


def test_a_missing_template_stops_make_lib_naming_the_file(tree):
    (tree / "tech" / "templates" / "t.toml").unlink()

    result = make(tree, "lib-t")

    assert result.returncode != 0
    assert "tech/templates/t.toml: template not found" in result.stderr


def test_a_cell_added_to_the_cell_table_is_built_and_a_missing_source_named(tree):
    with open(tree / "cells" / "cells.toml", "a") as handle:
        handle.write('\n[nand2_1]\nports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]\n'
                     'inputs = ["A", "B"]\noutputs = { Y = "~(A & B)" }\n')

    result = build(tree, "s")

    assert result.returncode != 0
    assert "nand2_1" in result.stderr
    assert left_views(tree, "s") == []


# A BUILD OF SOME CELLS

def test_a_build_of_some_cells_leaves_only_their_views_and_make_views_refuses_it(tree):
    plant_old_build(tree, "s")
    committed = snapshot(tree / "lib")

    result = build(tree, "s", "tap", "inv_4")

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tree / "build" / "s" / "lef").glob("*")) == \
        ["sarto_s__inv_4.lef", "sarto_s__tap.lef"]
    assert OLD not in {path.read_text() for path in (tree / "build" / "s" / "mag").glob("*")}
    assert not (tree / "build" / "s" / "lib").exists()
    report = (tree / "build" / "s" / "report" / "build.md").read_text()
    assert [line.split(" | ")[0] for line in report.splitlines() if line.startswith("| sarto_s__")] == \
        ["| sarto_s__tap", "| sarto_s__inv_4"]

    refused = views(tree, "s")
    assert refused.returncode != 0
    assert "the build holds tap, inv_4, and the cell table has" in refused.stderr
    assert snapshot(tree / "lib") == committed


# MAGIC DRC ERRORS

def test_magic_drc_errors_stop_make_naming_the_cell_and_its_first_error(tree):
    # nwell 0.115 um from the N band, under the 0.34 um of diff/tap.9, in an order that the
    # template loader accepts
    template = tree / "tech" / "templates" / "s.toml"
    text = template.read_text()
    assert "nwell = [1.305, 2.91]" in text
    template.write_text(text.replace("nwell = [1.305, 2.91]", "nwell = [1.0, 2.91]"))
    committed = snapshot(tree / "lib")

    result = make(tree, "layout-s")

    assert result.returncode != 0
    first = [line for line in result.stderr.splitlines() if "Magic DRC errors, first: " in line]
    assert first and first[0].startswith("sarto.build: sarto_s__")
    record = tomllib.loads((tree / "build" / "s" / "report" / "build.toml").read_text())
    assert record["cells"] == sorted(CELLS, key=lambda cell: cell != "tap")
    assert any(row["drc_errors"] > 0 for row in record["cell"])

    refused = make(tree, "views", "TEMPLATES=s")
    assert refused.returncode != 0
    assert snapshot(tree / "lib") == committed
    plant_liberty(tree, "s")
    refused = views(tree, "s")
    assert refused.returncode != 0
    assert "Magic DRC errors, first: " in refused.stderr
    assert snapshot(tree / "lib") == committed


# MAKE VIEWS

def test_make_views_copies_a_complete_clean_build_with_its_record_and_nothing_else(tree):
    (tree / "lib" / "sarto_s" / "lef" / "sarto_s__gone.lef").write_text(OLD)

    assert build(tree, "s").returncode == 0
    refused = views(tree, "s")
    assert refused.returncode != 0
    assert "build/s/lib/sarto_s__tt_025C_1v80.lib: missing" in refused.stderr
    assert "build/s/lib/sarto_s__ss_100C_1v60.lib: missing" in refused.stderr

    plant_liberty(tree, "s")
    result = views(tree, "s")

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tree / "lib" / "sarto_s" / "lef").glob("*")) == \
        sorted(f"{cell_name('s', cell)}.lef" for cell in CELLS)
    assert (tree / "lib" / "sarto_s" / "lib" / "sarto_s__tt_025C_1v80.lib").read_text() == OLD
    assert (tree / "lib" / "sarto_s" / "build.toml").read_text() == \
        (tree / "build" / "s" / "report" / "build.toml").read_text()


def test_make_views_refuses_a_garbled_build_record(tree):
    plant_old_build(tree, "s")
    (tree / "build" / "s" / "report" / "build.toml").write_text("cells = [\n")

    result = views(tree, "s")

    assert result.returncode != 0
    assert "build/s/report/build.toml: garbled build record" in result.stderr


# THE RUN THAT MADE THE VIEWS

def test_build_report_and_record_name_the_run_that_made_them(tree):
    assert build(tree, "s", "tap").returncode == 0

    report = (tree / "build" / "s" / "report" / "build.md").read_text()
    record = tomllib.loads((tree / "build" / "s" / "report" / "build.toml").read_text())
    assert f"Built by `python -m sarto.build --template s` on {record['date']}, in a tree outside git." in report
    assert record["commit"] == "not a git work tree" and record["uncommitted_changes"] is True


# ONE CELL LIST

@pytest.mark.parametrize("template", ["s", "t"])
def test_each_signoff_configuration_lists_every_cell_of_the_cell_table(template):
    config = tomllib.loads((ROOT / "signoff" / f"sarto_{template}.toml").read_text())

    assert config["library"]["cells"] == [cell_name(template, cell) for cell in CELLS]
