from dataclasses import dataclass, field

from .. import BuildError
from ..units import snap_down
from .rules import Rules
from .stick import Stick
from .template import Template

RAIL_NETS = {"n": "VGND", "p": "VPWR"}


@dataclass
class Island:
    row: str
    first: int                    # column indices
    last: int
    y0: int
    y1: int
    ident: str = ""


@dataclass
class Shape:
    layer: str                    # diff, tap, gate, poly, licon, polycont, li1, mcon, met1
    net: str                      # net name, island or poly group for spacing exemptions
    left: int                     # column index of the left anchor
    left_offset: int
    right: int
    right_offset: int
    y0: int
    y1: int
    line: int = 0                 # stick line, for messages
    island: Island | None = None  # diffusion island of a gate or contact
    kind: str = ""                # magic layer or role
    tracks: list[int] = field(default_factory=list)           # wire: y of each slot it meets
    slot: tuple[str, int] | None = None                       # horizontal wire: its band slot
    ends: list[tuple[str, int]] = field(default_factory=list)  # vertical wire: its two slots
    gate_islands: list[Island] = field(default_factory=list)  # poly stripe: islands it gates

    def interacts(self, other, spacing):
        return self.y0 < other.y1 + spacing and other.y0 < self.y1 + spacing


@dataclass(eq=False)
class CellShapes:
    """Every shape of one cell, in x relative to its columns and in y from the template."""
    stick: Stick
    template: Template
    rules: Rules
    sizes: dict                   # device -> (finger width in nm, finger count)
    shapes: list[Shape] = field(default_factory=list)
    islands: list[Island] = field(default_factory=list)
    wires: list[Shape] = field(default_factory=list)
    contacts: dict = field(default_factory=dict)     # gate column -> (rows, net) of its poly contacts
    strapped: dict = field(default_factory=dict)     # uncontacted gate column -> contacted neighbour

    def derive(self):
        self.build_islands()
        self.wire_shapes()
        self.gate_shapes()
        self.strip_shapes()
        self.met1_drops()
        return self

    # HELPERS

    def where(self, line):
        return self.stick.where(line)

    def column(self, label, line):
        return self.stick.column_index(label, line)

    def add(self, shape):
        self.shapes.append(shape)
        return shape

    def at(self, layer, net, column, half, y0, y1, **extra):
        return self.add(Shape(layer, net, column, -half, column, half, y0, y1, **extra))

    @staticmethod
    def covers(shape, index):
        return shape.left <= index <= shape.right

    # DIFFUSION

    def build_islands(self):
        columns = self.stick.columns
        for row in ("n", "p"):
            index = 0
            while index < len(columns):
                entry = getattr(columns[index], row)
                if entry is None or columns[index].kind == "tap":
                    index += 1
                    continue
                first = index
                while index + 1 < len(columns) and getattr(columns[index + 1], row) is not None \
                        and columns[index + 1].kind != "tap" \
                        and not (columns[index].kind == "strip" and columns[index + 1].kind == "strip"):
                    index += 1
                last = index
                index += 1
                self._island(row, first, last)

    def _island(self, row, first, last):
        columns = self.stick.columns
        where = self.where(columns[first].line)
        if columns[first].kind != "strip" or columns[last].kind != "strip":
            raise BuildError(f"{where}: a diffusion in the {row} row must begin and end with a strip")
        widths = set()
        for index in range(first, last + 1):
            column = columns[index]
            expected = "strip" if (index - first) % 2 == 0 else "gate"
            if column.kind != expected:
                raise BuildError(f"{self.where(column.line)}: strips and gates must alternate "
                                 f"in the {row} row")
            if column.kind == "gate":
                finger = getattr(column, row)
                widths.add(self.sizes[finger.device][0])
        if len(widths) > 1:
            raise BuildError(f"{where}: fingers of one diffusion in the {row} row differ in width")
        if not widths:
            raise BuildError(f"{where}: a diffusion in the {row} row holds no gate")
        width = widths.pop()
        low, high = self.template.bands[row]
        if width > high - low:
            raise BuildError(f"{where}: a {width / 1000:.3f} um finger does not fit the "
                             f"{row} band of template {self.template.name}")
        y0, y1 = (low, low + width) if row == "n" else (high - width, high)
        island = Island(row, first, last, y0, y1, f"{row}{len(self.islands)}")
        self.islands.append(island)

        # the diffusion is anchored on its end strips: contact plus enclosure
        reach = self.rules.licon_size // 2 + self.rules.diff_licon_enclosure
        self.add(Shape("diff", island.ident, first, -reach, last, reach, y0, y1,
                       line=columns[first].line, island=island))

    def island_at(self, row, index):
        for island in self.islands:
            if island.row == row and island.first <= index <= island.last:
                return island
        return None

    # WIRES

    def wire_shapes(self):
        """Horizontal and vertical wires, kept in wires for the gate and strip passes."""
        half = {"li1": self.rules.li_width // 2,
                "met1": self.rules.met1_width // 2}
        for wire in self.stick.wires:
            width = reach = half[wire.layer]
            if wire.vertical:
                index = self.column(wire.column, wire.line)
                ys = [self.template.slot_y(band, slot, self.where(wire.line)) for band, slot in wire.slots]
                shape = self.at(wire.layer, wire.net, index, width, min(ys) - reach, max(ys) + reach,
                                line=wire.line, kind="vertical", tracks=ys, ends=list(wire.slots))
            else:
                first = self.column(wire.start, wire.line)
                last = self.column(wire.end, wire.line)
                y = self.template.slot_y(*wire.slot, self.where(wire.line))
                shape = self.add(Shape(wire.layer, wire.net, first, -reach, last, reach,
                                       y - width, y + width, line=wire.line, kind="horizontal",
                                       tracks=[y], slot=wire.slot))
            self.wires.append(shape)

    # GATES

    def gate_shapes(self):
        columns = self.stick.columns
        gates = {}
        for index, column in enumerate(columns):
            if column.kind != "gate":
                continue
            where = self.where(column.line)
            nets = {finger.net for finger in (column.p, column.n) if finger is not None}
            if len(nets) > 1:
                raise BuildError(f"{where}: P and N gates of one column must share a net "
                                 f"(split poly is not supported)")
            net = nets.pop()
            gates[index] = net

            rows = set()
            for wire in self.wires:
                if wire.net != net:
                    continue
                if wire.kind == "horizontal" and wire.slot[0] == "mid" and self.covers(wire, index):
                    rows.add(wire.tracks[0])
                elif wire.kind == "vertical" and wire.left == index:
                    rows.update(y for (band, _), y in zip(wire.ends, wire.tracks) if band == "mid")
            if rows:
                self.contacts[index] = (tuple(sorted(rows)), net)

        # a gate with no wire of its own hangs on the strap of its contacted neighbour
        order = sorted(gates)
        for position, index in enumerate(order):
            if index in self.contacts:
                continue
            net = gates[index]
            neighbour = None
            for step in (-1, 1):
                probe = position + step
                while 0 <= probe < len(order) and gates[order[probe]] == net \
                        and order[probe] not in self.contacts:
                    probe += step
                if 0 <= probe < len(order) and gates[order[probe]] == net \
                        and order[probe] in self.contacts:
                    neighbour = order[probe]
                    break
            if neighbour is None:
                raise BuildError(f"{self.where(columns[index].line)}: gate {columns[index].label} "
                                 f"has no wire of net {net} on a mid slot and no contacted "
                                 f"neighbour of that net")
            self.strapped[index] = neighbour

        for index, net in gates.items():
            self._gate(index, columns[index], net)
        self._straps()

    def _gate(self, index, column, net):
        rules = self.rules
        where = self.where(column.line)
        contact = rules.licon_size // 2
        pad_x = contact + rules.poly_licon_enclosure
        pad_y = contact + rules.poly_licon_enclosure_end
        group = f"poly:{net}:{index}"
        if index in self.contacts:
            rows = self.contacts[index][0]
            for y in rows:
                self.at("polycont", net, index, contact, y - contact, y + contact,
                        line=column.line, kind="polycont")
                self.at("licon", net, index, contact, y - contact, y + contact, line=column.line)
                self.at("li1", net, index, contact + rules.li_licon_enclosure_end,
                        y - contact, y + contact, line=column.line, kind="pad")
            # one mcon a gate: mcons on neighbouring rows would sit under ct.2, and the poly
            # pad joins the rows anyway
            for y in rows:
                via = self.met1_over(net, index, y)
                if via is not None:
                    self.mcon(net, index, y, via)
                    break
            # one pad over every row, because pads on neighbouring rows would sit 0.01 um apart
            self.at("poly", group, index, pad_x, rows[0] - pad_y, rows[-1] + pad_y, line=column.line,
                    kind="pad")
        else:
            rows = self.contacts[self.strapped[index]][0]

        # stripe from endcap to endcap, or to the pad rows
        half = rules.gate_length // 2
        bottom, top = rows[0] - pad_y, rows[-1] + pad_y
        islands = []
        for row in ("n", "p"):
            if getattr(column, row) is None:
                continue
            island = self.island_at(row, index)
            if island is None:
                raise BuildError(f"{where}: gate {column.label} has no diffusion in the {row} row")
            islands.append(island)
            self.at("gate", net, index, half, island.y0, island.y1, line=column.line,
                    island=island, kind="sc" + ("nmos" if row == "n" else "pmoshvt"))
            bottom = min(bottom, island.y0 - rules.poly_endcap)
            top = max(top, island.y1 + rules.poly_endcap)
        self.at("poly", group, index, half, bottom, top, line=column.line, kind="stripe",
                gate_islands=islands)

    def mcon(self, net, index, y, wire):
        """An mcon centred on (column, y), with a met1 pad that meets m1.4 across the wire
        and m1.5 along it."""
        rules = self.rules
        half = rules.mcon_size // 2
        self.at("mcon", net, index, half, y - half, y + half, line=wire.line)
        across = half + rules.met1_mcon_enclosure
        along = half + rules.met1_mcon_enclosure_end
        if wire.kind == "vertical":
            self.at("met1", net, index, across, y - along, y + along, line=wire.line, kind="pad")
        else:
            self.at("met1", net, index, along, y - across, y + across, line=wire.line, kind="pad")

    def met1_drops(self):
        """An mcon where a met1 wire crosses an li1 wire of its net; a met1 wire that then
        meets no li1 of its net stops the build, because it would float."""
        vias = {(shape.net, shape.left, (shape.y0 + shape.y1) // 2)
                for shape in self.shapes if shape.layer == "mcon"}
        reach = self.rules.mcon_size + self.rules.mcon_spacing
        for metal in (wire for wire in self.wires if wire.layer == "met1"):
            for local in (wire for wire in self.wires if wire.layer == "li1" and wire.net == metal.net):
                if metal.kind == local.kind:
                    continue
                vertical, horizontal = (metal, local) if metal.kind == "vertical" else (local, metal)
                index, y = vertical.left, horizontal.tracks[0]
                if not self.touch(vertical, horizontal) or (metal.net, index, y) in vias:
                    continue
                near = [other for net, column, other in vias
                        if net == metal.net and column == index and abs(other - y) < reach]
                if near and y in self.contacts.get(index, ((), None))[0]:
                    continue          # on a contacted gate, whose poly pad joins its rows
                if near:
                    raise BuildError(f"{self.where(metal.line)}: met1 wire of {metal.net} would drop "
                                     f"two mcons under {self.rules.names['mcon_spacing']} at "
                                     f"{self.stick.columns[index].label}")
                self.mcon(metal.net, index, y, metal)
                vias.add((metal.net, index, y))

        # every run of joined met1 wires needs an mcon somewhere
        metals = [wire for wire in self.wires if wire.layer == "met1"]
        runs = {id(wire): {id(wire)} for wire in metals}
        for first in metals:
            for second in metals:
                if first.net == second.net and runs[id(first)] is not runs[id(second)] \
                        and self.touch(first, second):
                    joined = runs[id(first)] | runs[id(second)]
                    for key in joined:
                        runs[key] = joined
        for metal in metals:
            run = [wire for wire in metals if id(wire) in runs[id(metal)]]
            if not any(net == metal.net and self.reaches(wire, index, y)
                       for net, index, y in vias for wire in run):
                raise BuildError(f"{self.where(metal.line)}: met1 wire of {metal.net} meets no li1 "
                                 f"of its net, so it would float")

    def touch(self, first, second):
        """True when two wires meet on the grid of columns and tracks."""
        if first.kind == second.kind == "vertical":
            return first.left == second.left and min(first.tracks) <= max(second.tracks) \
                and min(second.tracks) <= max(first.tracks)
        if first.kind == second.kind == "horizontal":
            return first.tracks == second.tracks and first.left <= second.right and second.left <= first.right
        vertical, horizontal = (first, second) if first.kind == "vertical" else (second, first)
        return self.reaches(vertical, vertical.left, horizontal.tracks[0]) and self.covers(horizontal, vertical.left)

    def reaches(self, wire, index, y):
        """True when the point (column index, y) lies on the wire's track line."""
        if wire.kind == "vertical":
            return wire.left == index and min(wire.tracks) <= y <= max(wire.tracks)
        return wire.tracks[0] == y and self.covers(wire, index)

    def met1_over(self, net, index, y):
        """The met1 wire of net that reaches the point (column index, y), if any."""
        for wire in self.wires:
            if wire.net != net or wire.layer != "met1":
                continue
            if wire.kind == "horizontal" and wire.tracks[0] == y and self.covers(wire, index):
                return wire
            if wire.kind == "vertical" and wire.left == index and min(wire.tracks) <= y <= max(wire.tracks):
                return wire
        return None

    def _straps(self):
        """Join neighbouring pads of one net on the same rows, and strapped gates, into one poly."""
        rules = self.rules
        half = rules.gate_length // 2
        pad_x = rules.licon_size // 2 + rules.poly_licon_enclosure
        pad_y = rules.licon_size // 2 + rules.poly_licon_enclosure_end
        ordered = sorted(self.contacts.items())
        joins = []
        for (left, (rows_left, net_left)), (right, (rows_right, net_right)) in zip(ordered, ordered[1:]):
            if rows_left == rows_right and net_left == net_right:
                joins.append((left, right, -pad_x, pad_x, rows_left))
        for index, neighbour in self.strapped.items():
            rows = self.contacts[neighbour][0]
            if index < neighbour:
                joins.append((index, neighbour, -half, pad_x, rows))
            else:
                joins.append((neighbour, index, -pad_x, half, rows))

        groups = {}
        for shape in self.shapes:
            if shape.layer == "poly":
                groups[shape.left] = shape.net
        for left, right, left_offset, right_offset, rows in joins:
            group = groups[left]
            self.add(Shape("poly", group, left, left_offset, right, right_offset,
                           rows[0] - pad_y, rows[-1] + pad_y, kind="strap"))
            old = groups[right]
            for shape in self.shapes:
                if shape.layer == "poly" and shape.net == old:
                    shape.net = group
            for index, name in groups.items():
                if name == old:
                    groups[index] = group

    # STRIPS

    def strip_shapes(self):
        rules, template = self.rules, self.template
        columns = self.stick.columns
        contact = rules.licon_size // 2
        li_half = rules.li_width // 2
        for index, column in enumerate(columns):
            if column.kind == "gate":
                continue
            for row in ("n", "p"):
                net = getattr(column, row)
                if net is None:
                    continue
                if column.kind == "tap":
                    band = template.tap_bands["ptap" if row == "n" else "ntap"]
                    enclosure = rules.tap_licon_enclosure_end
                    diffusion = band
                    half = max(contact, snap_down((template.site_width - rules.diff_spacing) // 2))
                    self.at("tap", net, index, half, band[0], band[1], line=column.line,
                            kind="nsubdiff" if row == "p" else "psubdiff")
                else:
                    island = self.island_at(row, index)
                    enclosure = rules.diff_licon_enclosure_end
                    diffusion = (island.y0, island.y1)
                self._strip(index, column, row, net, diffusion, enclosure, li_half)

    def _strip(self, index, column, row, net, diffusion, enclosure, li_half):
        rules, template = self.rules, self.template
        where = self.where(column.line)
        spacing = rules.li_spacing
        contact = rules.licon_size // 2
        extension = rules.li_licon_enclosure_end

        # what the bar must reach
        targets = []
        if RAIL_NETS[row] == net:
            targets.append(0 if row == "n" else template.height)
        own_bands = {row, "mid"}
        for wire in self.wires:
            if wire.net != net:
                continue
            if wire.kind == "horizontal" and self.covers(wire, index) and wire.slot[0] in own_bands:
                if wire.layer == "li1":
                    targets.extend((wire.y0, wire.y1))
                else:
                    targets.extend((wire.tracks[0] - contact, wire.tracks[0] + contact))
            elif wire.kind == "vertical" and wire.left == index:
                near = self.nearest_track(wire, diffusion)
                if wire.layer == "li1":
                    targets.append(near)
                else:
                    targets.extend((near - contact, near + contact))
        if not targets:
            return                # an uncontacted series node

        # foreign li1 crossing this column
        foreign = [shape for shape in self.shapes
                   if shape.layer == "li1" and shape.net != net and self.covers(shape, index)
                   and shape.kind in ("horizontal", "vertical")]
        low, high = -10**9, 10**9
        rail = template.rail_li1_width // 2
        if net != RAIL_NETS["n"]:
            low = rail + spacing
        if net != RAIL_NETS["p"]:
            high = template.height - rail - spacing
        for shape in foreign:
            if shape.y1 <= min(targets) and shape.y1 + spacing > low:
                low = shape.y1 + spacing
            elif shape.y0 >= max(targets) and shape.y0 - spacing < high:
                high = shape.y0 - spacing
            elif not (shape.y1 + spacing <= min(targets) or shape.y0 - spacing >= max(targets)):
                raise BuildError(f"{where}: {net} at {column.label} must cross "
                                 f"{shape.net} (stick line {shape.line})")

        # contacts, evenly placed in the room left
        zone_low = max(diffusion[0] + enclosure, low + extension)
        zone_high = min(diffusion[1] - enclosure, high - extension)
        pitch = rules.licon_size + rules.licon_spacing
        count = (zone_high - zone_low + rules.licon_spacing) // pitch if zone_high > zone_low else 0
        if count < 1:
            raise BuildError(f"{where}: no room for a contact on {net} at {column.label} "
                             f"in the {row} row")
        used = count * rules.licon_size + (count - 1) * rules.licon_spacing
        start = zone_low + snap_down((zone_high - zone_low - used) // 2)
        ys = [start + k * pitch for k in range(count)]
        layer = "ndiffc" if row == "n" else "pdiffc"
        if column.kind == "tap":
            layer = "psubdiffcont" if row == "n" else "nsubdiffcont"
        island = None if column.kind == "tap" else self.island_at(row, index)
        for y in ys:
            self.at("licon", net, index, contact, y, y + rules.licon_size, line=column.line,
                    kind=layer, island=island)

        bar_low = min([ys[0] - extension] + targets)
        bar_high = max([ys[-1] + rules.licon_size + extension] + targets)
        if bar_low < low or bar_high > high:
            raise BuildError(f"{where}: {net} at {column.label} cannot reach its wire "
                             f"without crossing another net")
        self.at("li1", net, index, li_half, bar_low, bar_high, line=column.line, kind="bar")

        # met1 wires of this net take an mcon on the bar: a horizontal one where it crosses,
        # a vertical one at this column at its end nearest the diffusion
        for wire in self.wires:
            if wire.net != net or wire.layer != "met1":
                continue
            if wire.kind == "horizontal" and self.covers(wire, index) and wire.slot[0] in {row, "mid"}:
                self.mcon(net, index, wire.tracks[0], wire)
            elif wire.kind == "vertical" and wire.left == index:
                self.mcon(net, index, self.nearest_track(wire, diffusion), wire)

    @staticmethod
    def nearest_track(wire, diffusion):
        """The end track of a vertical wire nearest the middle of a diffusion."""
        return min(wire.tracks, key=lambda y: abs(y - sum(diffusion) / 2))


def derive(stick, template, rules, sizes):
    """Every shape of a stick on a template, before compaction in x."""
    return CellShapes(stick, template, rules, sizes).derive()
