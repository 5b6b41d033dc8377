import argparse
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, BuildError, provenance
from .layout import magic, rules as rule_table, stick, template as template_table
from .layout.draw import draw
from .layout.mag import write_mag
from .library import CELLS_SHOWN, cell_name, load_cell, load_cells
from .netlists import hdl, netlist
from .sizing import sizes as size_table
from .views import lef, site_lef, verilog

BUILD = ROOT / "build"
TAP = "tap"
VIEW_FOLDERS = ("mag", "cdl", "lef", "tlef", "gds", "verilog", "report", "run")
# Made from the views by later steps, so a new build clears them with the views
DERIVED_FOLDERS = ("lib", "characterise")
RECORD = "build.toml"


def folders(template, base=None):
    base = BUILD / template if base is None else base
    return {name: base / name for name in VIEW_FOLDERS}


def staging_folder(template):
    return BUILD / f"{template}.partial"


def failed_folder(template):
    return BUILD / f"{template}.failed"


def record_path(template):
    return folders(template)["report"] / RECORD


def table_cells():
    """Every cell of the cell table, in its order: the cells that a template's build makes."""
    return list(load_cells())


def layout(template_name, cell, drop=(), sizes=None, mag_dir=None, stick_file=None, ports=None):
    """Stick to .mag; returns the drawn layout.

    By default the widths come from the sizes file and the .mag goes to the template's build
    folder; the sizer passes its own widths ({device: (nm, fingers)}), folder and stick."""
    template = template_table.load(template_name)
    rules = rule_table.load()
    if sizes is None:
        sizes = size_table.load_nm(template_name, cell)
    parsed = stick.parse(stick_file or stick.stick_path(cell), sizes)
    drawn = draw(parsed, template, rules, sizes, drop, ports)
    folder = folders(template_name)["mag"] if mag_dir is None else mag_dir
    write_mag(folder / f"{cell_name(template.name, parsed.cell)}.mag", template, drawn)
    return drawn


def views(template_name, cell, base):
    """Magic run, then the CDL and Verilog of one cell into the folders under base; returns its
    name, Magic's result and the netlist mode."""
    paths = folders(template_name, base)
    name = cell_name(template_name, cell)
    mag = paths["mag"] / f"{name}.mag"
    tap = paths["mag"] / f"{cell_name(template_name, TAP)}.mag"
    result = magic.run(mag, paths["run"] / cell, tap_path=tap if cell != TAP else None)
    shutil.copy(result["gds"], paths["gds"] / f"{name}.gds")
    lef.write(result["lef"], paths["lef"] / f"{name}.lef")

    text, mode = netlist.write_cdl(template_name, cell)
    (paths["cdl"] / f"{name}.cdl").write_text(text)

    model = verilog.render(load_cell(cell), template_name, CELLS_SHOWN)
    (paths["verilog"] / f"{name}.v").write_text(model)
    return name, result, mode


# VIEWS IN PLACE

def clear(template_name):
    """Removes every view of the template and what later steps made from them."""
    base = BUILD / template_name
    for name in (*VIEW_FOLDERS, *DERIVED_FOLDERS):
        shutil.rmtree(base / name, ignore_errors=True)


def put_in_place(template_name, staging):
    clear(template_name)
    base = BUILD / template_name
    base.mkdir(parents=True, exist_ok=True)
    for name, path in folders(template_name, staging).items():
        path.rename(base / name)
    shutil.rmtree(staging)


def keep_failed(template_name, staging):
    """Clears the template's views, because they are not this run's, and keeps the failed run
    apart, where no later step reads it."""
    clear(template_name)
    failed = failed_folder(template_name)
    shutil.rmtree(failed, ignore_errors=True)
    if staging.exists():
        staging.rename(failed)
    return failed


# RECORD AND REPORT

def toml_string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def render_record(template_name, cells, stamp, rows):
    lines = [f"# Written by sarto.build: the run that made build/{template_name}/. make views reads it.",
             f"template = {toml_string(template_name)}",
             f"command = {toml_string('python -m sarto.build --template ' + template_name + ' ' + ' '.join(cells))}",
             f"date = {toml_string(stamp['date'])}",
             f"commit = {toml_string(stamp['commit'])}",
             f"uncommitted_changes = {'true' if stamp['uncommitted_changes'] else 'false'}",
             f"cells = [{', '.join(toml_string(cell) for cell in cells)}]", ""]
    for row in rows:
        lines += ["[[cell]]", f"name = {toml_string(row['name'])}", f"drc_errors = {row['drc_count']}"]
        if row["drc_count"]:
            lines.append(f"first_drc_error = {toml_string(row['first_error'])}")
        lines.append("")
    return "\n".join(lines)


def render_report(template_name, stamp, mode, detail, rows):
    lines = [f"# Build report, template {template_name}", "",
             f"Built by `python -m sarto.build --template {template_name}` {provenance.describe(stamp)}.", "",
             f"Netlists were written in {mode} mode ({detail}).", "",
             "| cell | width (um) | area (um2) | netlist mode | Magic DRC errors between taps |",
             "| --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['width']:.2f} | {row['width'] * row['height']:.4f} | "
                     f"{row['mode']} | {row['drc_count']} |")
    return "\n".join(lines) + "\n"


# BUILD

def build(template_name, cells, jobs):
    """Builds the cells into a staging folder, and puts them in place of the template's views only
    when every cell is built; a cell with Magic DRC errors still leaves every view in place, with
    the errors in the record, and raises."""
    stamp = provenance.run_stamp()
    staging = staging_folder(template_name)
    shutil.rmtree(staging, ignore_errors=True)
    paths = folders(template_name, staging)
    for path in paths.values():
        path.mkdir(parents=True)

    try:
        template = template_table.load(template_name)
        if template.own_site is not None:
            (paths["tlef"] / f"{template.site}.tlef").write_text(site_lef.render(template))

        # taps first: every other cell is checked between two of them
        ordered = sorted(cells, key=lambda cell: cell != TAP)
        drawn = {cell: layout(template_name, cell, mag_dir=paths["mag"]) for cell in ordered}

        mode, detail = hdl.choose("auto")
        rows = []
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {cell: pool.submit(views, template_name, cell, staging) for cell in ordered}
            for cell in ordered:
                name, result, cell_mode = futures[cell].result()
                errors = result["drc_errors"]
                rows.append({"name": name, "width": drawn[cell]["width"] / 1000,
                             "height": drawn[cell]["height"] / 1000, "mode": cell_mode,
                             "drc_count": result["drc_count"], "first_error": errors[0] if errors else "?"})
    except BaseException:
        failed = keep_failed(template_name, staging)
        print(f"sarto.build: template {template_name} has no views now; the failed run is in "
              f"{failed.relative_to(ROOT)}", file=sys.stderr)
        raise

    report = render_report(template_name, stamp, mode, detail, rows)
    (paths["report"] / "build.md").write_text(report)
    (paths["report"] / RECORD).write_text(render_record(template_name, ordered, stamp, rows))
    put_in_place(template_name, staging)
    print(report)

    failed = [f"{row['name']}: {row['drc_count']} Magic DRC errors, first: {row['first_error']}"
              for row in rows if row["drc_count"]]
    if failed:
        raise BuildError("\n".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.build",
                                     description="Build cells of one template from their sources.")
    parser.add_argument("--template", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell of the cell table)")
    args = parser.parse_args(argv)
    try:
        build(args.template, args.cells or table_cells(), args.jobs)
    except (BuildError, size_table.SizesError, netlist.NetlistError, verilog.ModelError,
            hdl.CellError) as error:
        for line in str(error).splitlines():
            print(f"sarto.build: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
