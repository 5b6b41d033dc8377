import math

from .. import BuildError
from ..library import load_cell
from .compactor import compact
from .mag import CONTACTS, DEVICES, DIFFUSIONS, ORDER

PORT_CLASS = {
    "VPWR": "power bidirectional",
    "VGND": "ground bidirectional",
    "VPB": "power bidirectional",
    "VNB": "ground bidirectional",
}


def subtract(rect, holes):
    """Pieces of rect outside every hole, as non-overlapping rectangles."""
    pieces = [rect]
    for hx0, hy0, hx1, hy1 in holes:
        next_pieces = []
        for x0, y0, x1, y1 in pieces:
            if hx0 >= x1 or hx1 <= x0 or hy0 >= y1 or hy1 <= y0:
                next_pieces.append((x0, y0, x1, y1))
                continue
            if y0 < hy0:
                next_pieces.append((x0, y0, x1, hy0))
            if hy1 < y1:
                next_pieces.append((x0, hy1, x1, y1))
            middle0, middle1 = max(y0, hy0), min(y1, hy1)
            if x0 < hx0:
                next_pieces.append((x0, middle0, hx0, middle1))
            if hx1 < x1:
                next_pieces.append((hx1, middle0, x1, middle1))
        pieces = next_pieces
    return pieces


def bridges(pieces, spacing):
    """Fillers for the gaps under spacing between shapes of one net, given as (net, rect).

    The compactor exempts one net's shapes from spacing, so two of them can face each other
    across a slot that no rule allows. The filler spans the slot where the two shapes face,
    and no other net can lie there, because it would be within spacing of both."""
    candidates = []
    for number, (net, first) in enumerate(pieces):
        for other, second in pieces[number + 1:]:
            if other != net:
                continue
            low_y, high_y = max(first[1], second[1]), min(first[3], second[3])
            low_x, high_x = max(first[0], second[0]), min(first[2], second[2])
            if high_y > low_y:
                left, right = sorted((first, second))
                if 0 < right[0] - left[2] < spacing:
                    candidates.append((net, (left[2], low_y, right[0], high_y)))
            if high_x > low_x:
                lower, upper = sorted((first, second), key=lambda rect: rect[1])
                if 0 < upper[1] - lower[3] < spacing:
                    candidates.append((net, (low_x, lower[3], high_x, upper[1])))

    # a slot that other shapes of the net already fill needs nothing
    return [rect for net, rect in candidates
            if subtract(rect, [other for name, other in pieces if name == net])]


def check_pins(stick, ports):
    """Every signal port has a pin line, and every pin line is on a signal port.

    The supply ports take their labels on the rails and wells, so they have no pin lines."""
    signals = [port for port in ports if port not in PORT_CLASS]
    for pin in stick.pins:
        if pin.net in PORT_CLASS:
            raise BuildError(f"{stick.where(pin.line)}: pin {pin.net} is a supply port, which is "
                             f"labelled on its rail or well and takes no pin line")
        if pin.net not in signals:
            raise BuildError(f"{stick.where(pin.line)}: pin {pin.net} is not a port of {stick.cell} "
                             f"(its signal ports are {', '.join(signals) or 'none'})")
    named = {pin.net for pin in stick.pins}
    for port in signals:
        if port not in named:
            raise BuildError(f"{stick.path}: port {port} has no pin line")


def draw(stick, template, rules, sizes, drop=(), ports=None):
    """Compact a stick on a template and return the cell's drawn layout.

    ports is (ports, inputs, outputs) for a cell outside cells/cells.toml."""
    if ports is None:
        cell = load_cell(stick.cell)
        ports = (cell.ports, cell.inputs, cell.outputs)
    ports, inputs, outputs = ports
    check_pins(stick, ports)

    compactor, column_x, width = compact(stick, template, rules, sizes, drop)
    height = template.height
    layers = {name: [] for name in ORDER}

    def span(shape):
        return (column_x[shape.left] + shape.left_offset, shape.y0,
                column_x[shape.right] + shape.right_offset, shape.y1)

    bridged = {"locali": [], "metal1": [], "poly": []}
    for shape in compactor.shapes:
        rect = span(shape)
        layer = {"li1": "locali", "met1": "metal1", "poly": "poly"}.get(shape.layer)
        if layer is not None:
            bridged[layer].append((shape.net, rect))
        if shape.layer == "diff":
            layers["ndiff" if shape.island.row == "n" else "pdiff"].append(rect)
        elif shape.layer == "tap":
            layers[shape.kind].append(rect)
        elif shape.layer == "gate":
            layers[shape.kind].append(rect)
        elif shape.layer == "poly":
            layers["poly"].append(rect)
        elif shape.layer == "polycont":
            layers["polycont"].append(rect)
        elif shape.layer == "licon" and shape.kind:
            layers[shape.kind].append(rect)
        elif shape.layer == "li1":
            layers["locali"].append(rect)
        elif shape.layer == "mcon":
            layers["viali"].append(rect)
        elif shape.layer == "met1":
            layers["metal1"].append(rect)

    # slots under spacing between shapes of one net
    for layer, rule in (("locali", "li_spacing"), ("metal1", "met1_spacing"), ("poly", "poly_spacing")):
        layers[layer].extend(bridges(bridged[layer], rules[rule]))

    # rails and their mcons, one per site
    li_half = template.rail_li1_width // 2
    m1_half = template.rail_met1_width // 2
    via_half = rules.mcon_size // 2
    for y in (0, height):
        layers["locali"].append((0, y - li_half, width, y + li_half))
        layers["metal1"].append((0, y - m1_half, width, y + m1_half))
        for site in range(width // template.site_width):
            x = template.grid_x_offset + site * template.site_width
            layers["viali"].append((x - via_half, y - via_half, x + via_half, y + via_half))

    # wells
    nwell = template.bands["nwell"]
    layers["nwell"].append((-template.nwell_side, nwell[0], width + template.nwell_side, nwell[1]))
    label_x0 = template.grid_x_offset - via_half
    label_x1 = template.grid_x_offset + via_half
    if not stick.is_tap:
        pwell = template.bands["pwell"]
        layers["pwell"].append((0, pwell[0], width, pwell[1]))
        layers["pwell"].append((label_x0, -via_half, label_x1, pwell[0]))

    # active plane: contacts over devices over diffusion over poly
    final = {}
    contacts = [r for name in CONTACTS for r in layers[name]]
    devices = [r for name in DEVICES for r in layers[name]]
    diffusions = [r for name in DIFFUSIONS for r in layers[name]]
    for name in CONTACTS:
        final[name] = layers[name]
    for name in DEVICES:
        final[name] = [p for r in layers[name] for p in subtract(r, contacts)]
    for name in DIFFUSIONS:
        final[name] = [p for r in layers[name] for p in subtract(r, contacts + devices)]
    final["poly"] = [p for r in layers["poly"] for p in subtract(r, contacts + devices + diffusions)]
    final["viali"] = layers["viali"]
    final["locali"] = [p for r in layers["locali"] for p in subtract(r, layers["viali"])]
    final["metal1"] = [p for r in layers["metal1"] for p in subtract(r, layers["viali"])]
    final["nwell"] = layers["nwell"]
    final["pwell"] = layers["pwell"]

    # labels
    labels = []
    pin_rects = {}
    for pin in stick.pins:
        y = template.slot_y(*pin.slot, stick.where(pin.line))
        if pin.column is not None:
            gx = column_x[stick.column_index(pin.column, pin.line)]
        else:
            segment = next(w for w in compactor.wires if w.net == pin.net and w.layer == "li1"
                           and w.kind == "horizontal" and w.slot == pin.slot)
            x0 = span(segment)[0]
            pitch, offset = template.site_width, template.grid_x_offset
            gx = offset + pitch * math.ceil((x0 + via_half - offset) / pitch)
        pin_rects[pin.net] = (gx - via_half, y - via_half, gx + via_half, y + via_half)
    for number, port in enumerate(ports, start=1):
        if port in PORT_CLASS:
            y = height if port in ("VPWR", "VPB") else 0
            layer = {"VPWR": "metal1", "VGND": "metal1", "VPB": "nwell", "VNB": "pwell"}[port]
            rect = (label_x0, y - via_half, label_x1, y + via_half)
            extra = " abutment" if layer == "metal1" else ""
            labels.append((layer, rect, port, number, PORT_CLASS[port] + extra))
            continue
        direction = "input" if port in inputs else "output"
        labels.append(("locali", pin_rects[port], port, number, f"signal {direction}"))

    return {
        "cell": stick.cell,
        "width": width,
        "height": height,
        "layers": final,
        "labels": labels,
        "column_x": column_x,
        "compactor": compactor,
        "is_tap": stick.is_tap,
    }
