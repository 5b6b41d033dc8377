import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from .. import ROOT, BuildError
from ..build import BUILD, RECORD, record_path, table_cells
from ..characterisation.characterise import CharacterisationError, corners
from ..layout import template as template_table
from ..library import CellTableError, cell_name

LIBRARY = ROOT / "lib"


class ViewsError(BuildError):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def read_record(template_name):
    path = record_path(template_name)
    try:
        record = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ViewsError(f"{shown(path)}: no build record, so build/{template_name} holds no complete "
                         f"build; run make lib-{template_name}") from None
    except tomllib.TOMLDecodeError as error:
        raise ViewsError(f"{shown(path)}: garbled build record ({error})") from None
    cells = record.get("cells")
    rows = record.get("cell")
    if not isinstance(cells, list) or not isinstance(rows, list) or \
            not all(isinstance(row, dict) and isinstance(row.get("name"), str) and
                    isinstance(row.get("drc_errors"), int) for row in rows):
        raise ViewsError(f"{shown(path)}: garbled build record (cells, or a [[cell]] without name "
                         f"and drc_errors)")
    return path, record


def expected_files(template_name, cells):
    """Each committed view folder and the built files it takes, in the cell table's order."""
    base = BUILD / template_name
    names = [cell_name(template_name, cell) for cell in cells]
    files = {"cdl": [base / "cdl" / f"{name}.cdl" for name in names],
             "lef": [base / "lef" / f"{name}.lef" for name in names],
             "verilog": [base / "verilog" / f"{name}.v" for name in names]}
    config = ROOT / "signoff" / f"sarto_{template_name}.toml"
    files["lib"] = [base / "lib" / f"sarto_{template_name}__{corner.name}.lib" for corner in corners(config)]
    template = template_table.load(template_name)
    if template.own_site is not None:
        files["tlef"] = [base / "tlef" / f"{template.site}.tlef"]
    return files


def refusals(template_name):
    """What keeps a template's build out of lib/: an empty list when every view may be copied."""
    path, record = read_record(template_name)
    wanted = table_cells()
    if sorted(record["cells"]) != sorted(wanted):
        return [f"{shown(path)}: the build holds {', '.join(record['cells'])}, and the cell table "
                f"has {', '.join(wanted)}; run make lib-{template_name}"]
    found = [f"{shown(path)}: {row['name']} has {row['drc_errors']} Magic DRC errors, first: "
             f"{row.get('first_drc_error', '?')}" for row in record["cell"] if row["drc_errors"]]
    for files in expected_files(template_name, wanted).values():
        found += [f"{shown(file)}: missing; run make lib-{template_name}" for file in files if not file.is_file()]
    return found


def copy(template_name):
    target = LIBRARY / f"sarto_{template_name}"
    for view, files in expected_files(template_name, table_cells()).items():
        folder = target / view
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for file in files:
            shutil.copy(file, folder / file.name)
    shutil.copy(record_path(template_name), target / RECORD)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.views.copy",
                                     description="Copy each template's built views over lib/, after "
                                                 "checking that one complete, clean build made them.")
    parser.add_argument("--template", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = [line for name in arguments.template for line in refusals(name)]
        if found:
            for line in found:
                print(f"sarto.views.copy: {line}", file=sys.stderr)
            print("sarto.views.copy: nothing copied", file=sys.stderr)
            return 1
        for name in arguments.template:
            copy(name)
            print(f"sarto.views.copy: copied build/{name} to lib/sarto_{name}")
    except (BuildError, CellTableError, CharacterisationError, OSError) as error:
        print(f"sarto.views.copy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
