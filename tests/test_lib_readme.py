import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sarto import ROOT

LIB = ROOT / "lib"
README = LIB / "README.md"
TEMPLATES = ["s", "t"]

MISSING = re.compile(r"\b(unknown|undefined|missing)\b.*\b(site|layer)\b"
                     r"|\b(site|layer)\b.*\bnot (found|defined)\b", re.IGNORECASE)

# Masters with their sites, and the Liberty libraries
REPORT = """
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set site [$master getSite]
        puts "master [$master getName] [expr {$site eq "NULL" ? "none" : [$site getName]}]"
    }
}
foreach library [get_libs *] { puts "liberty [get_name $library]" }
"""


def tcl_block(text: str, template: str) -> str:
    for block in re.findall(r"^```tcl\n(.*?)^```", text, re.DOTALL | re.MULTILINE):
        if f"lib/sarto_{template}/" in block:
            return block
    raise LookupError(f"lib/README.md: no Tcl block reads lib/sarto_{template}/")


def script(block: str, root: Path) -> str:
    text, count = re.subn(r"^set sarto .*$", f"set sarto {{{root}}}", block, flags=re.MULTILINE)
    if count != 1:
        raise LookupError(f"lib/README.md: the Tcl block sets 'sarto' {count} times, not once")
    return text + REPORT


def move_before(block: str, moved: str, anchor: str) -> str:
    lines = block.splitlines()
    line = next(line for line in lines if moved in line)
    lines.remove(line)
    lines.insert(next(index for index, other in enumerate(lines) if anchor in other), line)
    return "\n".join(lines) + "\n"


def problems(lines: list[str]) -> list[str]:
    return [line for line in lines if "[ERROR" in line or ("WARNING" in line and MISSING.search(line))]


def run_openroad(text: str, directory: Path, name: str) -> tuple[int, list[str]]:
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = directory / f"{name}.tcl"
    path.write_text(text)
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(path)], cwd=directory,
                            capture_output=True, text=True)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def masters(lines: list[str]) -> dict[str, str]:
    return dict(line.split()[1:3] for line in lines if line.startswith("master "))


def liberty(lines: list[str]) -> set[str]:
    return {line.split()[1] for line in lines if line.startswith("liberty ")}


def table_folders(text: str) -> list[str]:
    rows = [line for line in text.splitlines() if line.startswith("|")]
    if not rows or "folder" not in rows[0]:
        raise LookupError("lib/README.md: no table of folders")
    return [name for row in rows[2:] for name in re.findall(r"`([^`]+/)`", row.split("|")[1])]


# READ ORDER

@pytest.mark.parametrize("template", TEMPLATES)
def test_readme_read_order_loads_every_view_without_error_or_missing_site(template, tmp_path):
    block = tcl_block(README.read_text(), template)
    code, lines = run_openroad(script(block, ROOT), tmp_path, template)
    assert code == 0, "\n".join(lines)
    assert problems(lines) == []

    site = tomllib.loads((ROOT / "tech" / "templates" / f"{template}.toml").read_text())["site"]
    cells = {path.stem for path in (LIB / f"sarto_{template}" / "lef").glob("*.lef")}
    assert masters(lines) == {cell: site for cell in cells}
    corners = {path.stem for path in (LIB / f"sarto_{template}" / "lib").glob("*.lib")}
    assert liberty(lines) == corners


@pytest.mark.parametrize("template", TEMPLATES)
def test_readme_blocks_name_no_path_of_this_machine(template):
    block = tcl_block(README.read_text(), template)
    assert "$::env(PDK_ROOT)" in block
    assert os.environ["PDK_ROOT"] not in block
    assert str(ROOT) not in block


def test_cell_lefs_ahead_of_the_tech_lef_are_refused(tmp_path):
    block = tcl_block(README.read_text(), "s")
    wrong = move_before(block, "/lef/*.lef", "techlef/")
    code, lines = run_openroad(script(wrong, ROOT), tmp_path, "s_wrong")
    assert code != 0
    assert any("[ERROR ODB-0292]" in line for line in lines)
    assert any("undefined layer" in line for line in problems(lines))


def test_t_cells_ahead_of_their_site_lef_are_left_without_a_site(tmp_path):
    block = tcl_block(README.read_text(), "t")
    wrong = move_before(block, "/lef/*.lef", "tlef/sarto_t.tlef")
    _, lines = run_openroad(script(wrong, ROOT), tmp_path, "t_wrong")
    assert any("unknown site sarto_t" in line for line in problems(lines))
    assert set(masters(lines).values()) == {"none"}


def test_readme_without_a_tcl_block_fails():
    with pytest.raises(LookupError, match=r"README\.md: no Tcl block reads lib/sarto_t/"):
        tcl_block("# Cell libraries\n\n```sh\nls lib/sarto_t/\n```\n", "t")


def test_readme_block_without_the_sarto_line_fails():
    with pytest.raises(LookupError, match="sets 'sarto' 0 times"):
        script("read_lef $::env(PDK_ROOT)/x.tlef\n", ROOT)


@pytest.mark.parametrize("line, flagged", [
    ("[WARNING ODB-0186] macro sarto_t__inv_4 references unknown site sarto_t", True),
    ("[WARNING ODB-0176] error: undefined layer (li1) referenced", True),
    ("[WARNING ODB-0209] VIA: undefined layer (mcon) in VIA (L1M1_PR)", True),
    ("[ERROR ODB-0292] LEF data from nokit.tlef is discarded due to errors", True),
    ("[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete", False),
    ("[INFO ODB-0227] LEF file: sky130_fd_sc_hd__nom.tlef, created 14 layers, 25 vias", False),
])
def test_output_check_flags_errors_and_missing_sites_or_layers_only(line, flagged):
    assert bool(problems([line])) == flagged


# FOLDERS

def test_every_folder_in_the_readme_table_exists():
    folders = table_folders(README.read_text())
    assert folders
    assert [name for name in folders if not (LIB / name).is_dir()] == []


def test_every_view_folder_is_in_the_readme_table():
    folders = {f"{path.parent.name}/{path.name}/" for path in LIB.glob("sarto_*/*") if path.is_dir()}
    assert folders - set(table_folders(README.read_text())) == set()


def test_readme_table_naming_a_folder_that_is_not_there_is_caught():
    text = "| folder | holds |\n| --- | --- |\n| `sarto_s/lef/`, `sarto_s/gds/` | views |\n"
    assert [name for name in table_folders(text) if not (LIB / name).is_dir()] == ["sarto_s/gds/"]


def test_readme_without_a_table_fails():
    with pytest.raises(LookupError, match=r"README\.md: no table of folders"):
        table_folders("# Cell libraries\n\nNo table here.\n")
