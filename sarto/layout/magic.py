import re
import shutil
import subprocess
from pathlib import Path

from .. import BuildError, kit_file
from .mag import write_row

SCRIPT = """\
locking disable
gds readonly false
drc euclidean on
load {drc_cell}
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "SARTO_DRC_COUNT $count"
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "SARTO_DRC_WHY $why :: $box" }}
}}
load {cell}
select top cell
gds write {gds}
extract path {run_dir}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {run_dir} -o {spice}
lef write {lef}
puts "SARTO_DONE"
quit -noprompt
"""


def magicrc():
    return kit_file("libs.tech/magic/sky130A.magicrc", "Magic start-up file")


def run(mag_path, run_dir, tap_path=None):
    """DRC between taps, GDS, extraction with capacitance and LEF of one cell, in its own folder.

    Resistance extraction is left to sign-off's pex, because Magic's extresist crashes on
    a broken layout and on cells with no MOS."""
    if shutil.which("magic") is None:
        raise BuildError("magic is not on PATH")
    mag_path = Path(mag_path).resolve()
    if not mag_path.is_file():
        raise BuildError(f"{mag_path}: no such layout")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cell = mag_path.stem
    outputs = {
        "gds": run_dir / f"{cell}.gds",
        "spice": run_dir / f"{cell}.spice",
        "lef": run_dir / f"{cell}.lef",
    }
    # each run reads its own copies, because Magic opens a file that another
    # process holds as read-only, and then writes its LEF without a header
    shutil.copy(mag_path, run_dir / mag_path.name)
    drc_cell = cell
    if tap_path is not None and Path(tap_path).resolve() != mag_path:
        shutil.copy(tap_path, run_dir / Path(tap_path).name)
        drc_cell = write_row(run_dir / mag_path.name, run_dir / Path(tap_path).name, run_dir)
    script = SCRIPT.format(cell=cell, drc_cell=drc_cell, run_dir=run_dir, **outputs)
    (run_dir / "run.tcl").write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(run_dir / "run.tcl")],
        cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (run_dir / "magic.log").write_text(log)

    count = re.search(r"^SARTO_DRC_COUNT (\d+)$", log, re.M)
    if result.returncode != 0 or "SARTO_DONE" not in log or count is None:
        raise BuildError(f"{cell}: Magic did not finish (see {run_dir / 'magic.log'})")
    for name, path in outputs.items():
        if not path.exists():
            raise BuildError(f"{cell}: Magic wrote no {name} (see {run_dir / 'magic.log'})")
    errors = re.findall(r"^SARTO_DRC_WHY (.*)$", log, re.M)
    return {"drc_count": int(count.group(1)), "drc_errors": errors, **outputs}
