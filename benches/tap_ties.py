import os
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_bench  # noqa: E402
from layout_bench import BenchError  # noqa: E402

DEFAULT_MAG = "build/s/mag/sarto_s__tap.mag"
DEFAULT_TECH = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"

FIGURES = {                   # figure name: Magic contact type
    "nwell_tie_ohm": "nsubdiffcont",
    "substrate_tie_ohm": "psubdiffcont",
}
CUT_NM = 170                  # licon cut, licon.1
UNIT_NM = Fraction(10)        # Magic unit of the sky130 techs at magscale 1 1
NON_PAINT = {"labels", "properties", "checkpaint", "error_p", "error_s", "error_ps", "comment"}




# LAYOUT

def read_mag(mag_path):
    """Rectangles of every paint layer in a flat .mag, in nm."""
    try:
        with open(mag_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {mag_path}: {error.strerror}") from error
    if not lines or lines[0].strip() != "magic":
        raise BenchError(f"{mag_path}: not a Magic layout (no 'magic' header)")

    unit = None
    scale = Fraction(1)
    section = None
    ended = False
    rects = {}
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        where = f"{mag_path}:{number}"
        if not line or ended:
            continue
        words = line.split()

        if line.startswith("<<"):
            if len(words) != 3 or words[2] != ">>":
                raise BenchError(f"{where}: garbled section header '{line}'")
            section = words[1]
            ended = section == "end"
            continue

        if section is None:
            if words[0] == "tech":
                if len(words) != 2 or not words[1].startswith("sky130"):
                    raise BenchError(f"{where}: expected a sky130 tech, found '{line}'")
                unit = UNIT_NM
            elif words[0] == "magscale":
                try:
                    scale = Fraction(int(words[1]), int(words[2]))
                except (IndexError, ValueError, ZeroDivisionError):
                    raise BenchError(f"{where}: garbled magscale '{line}'") from None
            continue

        # Contacts inside subcells would be missed, so only flat layouts are read.
        if words[0] == "use":
            raise BenchError(f"{where}: the layout has subcells; flatten it first")
        if section in NON_PAINT:
            continue
        if words[0] == "tri":
            continue
        if words[0] != "rect" or len(words) != 5:
            raise BenchError(f"{where}: garbled line in << {section} >>: '{line}'")
        try:
            x1, y1, x2, y2 = (int(word) for word in words[1:])
        except ValueError:
            raise BenchError(f"{where}: garbled rect '{line}'") from None
        if x2 <= x1 or y2 <= y1:
            raise BenchError(f"{where}: empty or inverted rect '{line}'")
        rects.setdefault(section, []).append((number, (x1, y1, x2, y2)))

    if unit is None:
        raise BenchError(f"{mag_path}: no 'tech' line")
    if not ended:
        raise BenchError(f"{mag_path}: no '<< end >>' line, the file is truncated")
    step = unit * scale
    return {layer: [(number, tuple(coordinate * step for coordinate in box)) for number, box in boxes]
            for layer, boxes in rects.items()}


def count_contacts(mag_path):
    """Number of tap contact cuts of each kind in the layout."""
    rects = read_mag(mag_path)
    counts = {}
    for layer in FIGURES.values():
        cuts = rects.get(layer, [])

        # A rect larger than one cut is refused rather than counted: Magic's
        # squares-grid output places its cuts on a grid, and a guessed count
        # could report more contacts than the GDS holds.
        for number, (x1, y1, x2, y2) in cuts:
            if x2 - x1 != CUT_NM or y2 - y1 != CUT_NM:
                raise BenchError(f"{mag_path}:{number}: {layer} rect is {float(x2 - x1):g} x {float(y2 - y1):g} nm, "
                                 f"not one {CUT_NM} nm cut")

        # Touching cuts merge into one contact region in Magic.
        for index, (number, first) in enumerate(cuts):
            for other, second in cuts[index + 1:]:
                if first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]:
                    raise BenchError(f"{mag_path}:{number}: {layer} cut touches the one on line {other}")
        counts[layer] = len(cuts)
    return counts


# TECH FILE

def tech_sections(tech_path):
    try:
        with open(tech_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read tech file {tech_path}: {error.strerror}") from error
    sections = {}
    current = None
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if current is None:
            current = sections.setdefault(line.split()[0], [])
        elif line == "end":
            current = None
        else:
            current.append((number, line.split()))
    return sections


def contact_ohms(tech_path, variant=None):
    """Per-cut resistance of each tap contact type in the first extract style, in ohm."""
    sections = tech_sections(tech_path)
    for needed in ("types", "extract"):
        if needed not in sections:
            raise BenchError(f"{tech_path}: no '{needed}' section")

    # Contact names with their short aliases (nsubdiffcont is nsc)
    names = {}
    for _, words in sections["types"]:
        if len(words) == 2:
            for layer in FIGURES.values():
                if layer in words[1].split(","):
                    names[layer] = set(words[1].split(","))
    for layer in FIGURES.values():
        if layer not in names:
            raise BenchError(f"{tech_path}: type {layer} is not declared")

    # Magic loads the first style with its first variant unless told otherwise.
    lines = sections["extract"]
    starts = [index for index, (_, words) in enumerate(lines) if words[0] == "style"]
    if not starts:
        raise BenchError(f"{tech_path}: the extract section has no style")
    first = starts[0]
    end = starts[1] if len(starts) > 1 else len(lines)
    style = lines[first][1]
    style_variants = style[style.index("variants") + 1].split(",") if "variants" in style else ["()"]
    wanted = f"({variant})" if variant is not None else style_variants[0]
    if wanted not in style_variants:
        raise BenchError(f"{tech_path}: extract style {style[1]} has no variant {wanted}")

    ohms = {layer: {} for layer in FIGURES.values()}
    active = True
    for number, words in lines[first + 1:end]:
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = wanted in listed or "*" in listed
            continue
        if words[0] != "contact" or not active:
            continue
        types = set(words[1].split(",")) if len(words) > 1 else set()
        for layer, aliases in names.items():
            if not types & aliases:
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                milliohm = float(words[2])
            except ValueError:
                raise BenchError(f"{tech_path}:{number}: cannot read '{' '.join(words)}'") from None
            ohms[layer][number] = milliohm / 1000

    result = {}
    for layer, found in ohms.items():
        values = set(found.values())
        if not values:
            raise BenchError(f"{tech_path}: no contact resistance for {layer} in extract style {style[1]}{wanted}")
        if len(values) > 1:
            raise BenchError(f"{tech_path}: lines {sorted(found)} give {layer} different resistances")
        result[layer] = values.pop()
    return result


# FIGURES

def tie_resistance(counts, ohms):
    """Parallel resistance of the tap contacts of each kind, by figure name."""
    figures = {}
    for figure, layer in FIGURES.items():
        if counts.get(layer, 0) == 0:
            raise BenchError(f"the tap has no {layer} contacts, so {figure} is open")
        figures[figure] = ohms[layer] / counts[layer]
    return figures


# The figures need no corners: they come from the drawn contacts and the tech
# file's fixed per-contact values, and no simulation takes part. The tech file
# also has high and low resistance variants (280 and 95 ohm per n-tap contact),
# which the limits, set against the kit's tap at typical values, do not use.
NO_CORNERS_REASON = ("drawn-layout figure: tap contacts in parallel at the tech file's fixed "
                     "per-contact resistance (typical extract variant), no simulation")


def main():
    parser = layout_bench.parser("Well and substrate tie resistance of a tap cell.")
    parser.add_argument("--mag", default=DEFAULT_MAG, help=f"tap layout (default {DEFAULT_MAG})")
    parser.add_argument("--tech", help="Magic tech file (default: sky130A.tech under $PDK_ROOT)")
    parser.add_argument("--variant", help="extract style variant such as hrhc (default: the style's first)")
    arguments = parser.parse_args()

    tech_path = arguments.tech
    if tech_path is None and not arguments.no_corners_reason:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set and no --tech given", file=sys.stderr)
            return 2
        tech_path = os.path.expandvars(DEFAULT_TECH)

    def measure():
        return tie_resistance(count_contacts(arguments.mag), contact_ohms(tech_path, arguments.variant))

    return layout_bench.run(arguments, arguments.mag, measure, NO_CORNERS_REASON)


if __name__ == "__main__":
    sys.exit(main())
