import argparse
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, BuildError, hdl, magic, netlist, rules as rule_table, site_lef, sizes as size_table
from . import stick
from . import template as template_table, verilog
from .draw import draw
from .library import CELLS_SHOWN, cell_name, load_cell
from .mag import write_mag

BUILD = ROOT / "build"
TAP = "tap"


def folders(template):
    base = BUILD / template
    return {name: base / name for name in ("mag", "cdl", "lef", "tlef", "gds", "verilog", "report", "run")}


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


def views(template_name, cell):
    """Magic run, then the CDL and Verilog of one cell; returns its name, Magic's result and
    the netlist mode."""
    paths = folders(template_name)
    name = cell_name(template_name, cell)
    mag = paths["mag"] / f"{name}.mag"
    tap = paths["mag"] / f"{cell_name(template_name, TAP)}.mag"
    result = magic.run(mag, paths["run"] / cell, tap_path=tap if cell != TAP else None)
    shutil.copy(result["gds"], paths["gds"] / f"{name}.gds")
    shutil.copy(result["lef"], paths["lef"] / f"{name}.lef")

    text, mode = netlist.write_cdl(template_name, cell)
    (paths["cdl"] / f"{name}.cdl").write_text(text)

    model = verilog.render(load_cell(cell), template_name, CELLS_SHOWN)
    (paths["verilog"] / f"{name}.v").write_text(model)
    return name, result, mode


def build(template_name, cells, jobs):
    paths = folders(template_name)
    for path in paths.values():
        path.mkdir(parents=True, exist_ok=True)

    template = template_table.load(template_name)
    if template.own_site is not None:
        (paths["tlef"] / f"{template.site}.tlef").write_text(site_lef.render(template))

    # taps first: every other cell is checked between two of them
    ordered = sorted(cells, key=lambda cell: cell != TAP)
    drawn = {cell: layout(template_name, cell) for cell in ordered}

    mode, detail = hdl.choose("auto")
    lines = [f"# Build report, template {template_name}", "",
             f"Netlists were written in {mode} mode ({detail}).", "",
             "| cell | width (um) | area (um2) | netlist mode | Magic DRC errors between taps |",
             "| --- | --- | --- | --- | --- |"]
    failed = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(views, template_name, cell) for cell in ordered}
        for cell in ordered:
            name, result, mode = futures[cell].result()
            width = drawn[cell]["width"] / 1000
            height = drawn[cell]["height"] / 1000
            lines.append(f"| {name} | {width:.2f} | {width * height:.4f} | {mode} | "
                         f"{result['drc_count']} |")
            if result["drc_count"]:
                failed.append(f"{name}: {result['drc_count']} Magic DRC errors, first: "
                              f"{result['drc_errors'][0] if result['drc_errors'] else '?'}")
    report = "\n".join(lines) + "\n"
    (paths["report"] / "build.md").write_text(report)
    print(report)
    # sign-off judges DRC; the build only says what Magic found
    for line in failed:
        print(f"sarto.build: warning: {line}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarto.build",
                                     description="Build cells of one template from their sources.")
    parser.add_argument("--template", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        build(args.template, args.cells, args.jobs)
    except (BuildError, size_table.SizesError, netlist.NetlistError, verilog.ModelError,
            hdl.CellError) as error:
        print(f"sarto.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
