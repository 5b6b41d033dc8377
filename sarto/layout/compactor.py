import math

import networkx as nx

from .. import BuildError
from ..units import snap_up
from .shapes import derive


class Compactor:
    """Builds the x constraint graph of one cell on one template and solves it."""

    SPACING = {
        ("diff", "diff"): "diff_spacing",
        ("diff", "tap"): "diff_spacing",
        ("tap", "tap"): "diff_spacing",
        ("poly", "poly"): "poly_spacing",
        ("poly", "diff"): "poly_diff_spacing",
        ("gate", "licon"): "licon_gate_spacing",
        ("licon", "licon"): "licon_spacing",
        ("polycont", "diff"): "polycont_diff_spacing",
        ("li1", "li1"): "li_spacing",
        ("mcon", "mcon"): "mcon_spacing",
        ("met1", "met1"): "met1_spacing",
    }
    EDGE = {"diff": "diff_spacing", "tap": "diff_spacing", "poly": "poly_spacing",
            "licon": "licon_spacing", "li1": "li_spacing", "mcon": "mcon_spacing",
            "met1": "met1_spacing"}

    def __init__(self, stick, template, rules, cell_shapes, drop=()):
        self.stick = stick
        self.template = template
        self.rules = rules
        self.drop = set(drop)
        self.shapes = cell_shapes.shapes
        self.wires = cell_shapes.wires
        self.islands = cell_shapes.islands
        self.graph = nx.DiGraph()
        self.grid_columns = set()     # columns of pins that sit on the access grid

    def where(self, line):
        return self.stick.where(line)

    # CONSTRAINTS

    def exempt(self, a, b):
        if a.layer == b.layer and a.net == b.net:
            return True
        if a.layer == "poly" and b.layer == "diff":
            return b.island in a.gate_islands
        if a.layer == "gate" and b.layer == "licon":
            return b.island is not a.island
        return False

    def constrain(self, left, right, weight, why):
        if left == right:
            if weight > 0:
                raise BuildError(why)
            return
        if left > right:
            raise BuildError(why)
        current = self.graph.get_edge_data(left, right)
        if current is None or current["weight"] < weight:
            self.graph.add_edge(left, right, weight=weight, why=why)

    def build_graph(self):
        count = len(self.stick.columns)
        self.graph.add_nodes_from(range(-1, count + 1))
        for index in range(-1, count):
            self.constrain(index, index + 1, 0, "column order")

        for key, rule in self.SPACING.items():
            if key in self.drop or rule in self.drop:
                continue
            spacing = self.rules[rule]
            first = [s for s in self.shapes if s.layer == key[0]]
            second = [s for s in self.shapes if s.layer == key[1]]
            for a in first:
                for b in second:
                    if a is b or (key[0] == key[1] and id(a) > id(b)):
                        continue
                    if self.exempt(a, b) or self.exempt(b, a) or not a.interacts(b, spacing):
                        continue
                    self._separate(a, b, spacing, rule)

        # diffusion past the end gates of each island, which an end strip without contacts
        # would not give
        rules = self.rules
        reach = rules.licon_size // 2 + rules.diff_licon_enclosure
        extension = rules.gate_length // 2 + rules.diff_gate_extension - reach
        for island in self.islands:
            why = f"{rules.names['diff_gate_extension']} at the end of {island.ident}"
            self.constrain(island.first, island.first + 1, extension, why)
            self.constrain(island.last - 1, island.last, extension, why)

        for shape in self.shapes:
            rule = self.EDGE.get(shape.layer)
            if rule is None:
                continue
            half = snap_up(-(-self.rules[rule] // 2))
            self.constrain(-1, shape.left, half - shape.left_offset, "left edge")
            self.constrain(shape.right, count, half + shape.right_offset, "right edge")

    def _separate(self, a, b, spacing, rule):
        if a.right < b.left or (a.right == b.left and a.left < b.left):
            pair = (a, b)
        elif b.right < a.left or (b.right == a.left and b.left < a.left):
            pair = (b, a)
        elif a.left == b.left == a.right == b.right:
            gap_ab = b.left_offset - a.right_offset
            gap_ba = a.left_offset - b.right_offset
            if gap_ab >= spacing or gap_ba >= spacing:
                return
            raise BuildError(f"{self.where(a.line)}: {a.layer} of {a.net} and {b.layer} of {b.net} "
                             f"(stick line {b.line}) share a column closer than "
                             f"{self.rules.names[rule]}")
        else:
            raise BuildError(f"{self.where(a.line)}: {a.layer} of {a.net} crosses {b.layer} "
                             f"of {b.net} (stick line {b.line})")
        left, right = pair
        weight = spacing + left.right_offset - right.left_offset
        if left.right == right.left and weight > 0:
            raise BuildError(f"{self.where(left.line)}: {left.layer} of {left.net} crosses "
                             f"{right.layer} of {right.net} (stick line {right.line}) at "
                             f"{self.stick.columns[left.right].label}")
        self.constrain(left.right, right.left, weight,
                       f"{self.rules.names[rule]} between {left.net} and {right.net}")

    # SOLUTION

    def pin_segments(self):
        segments = {}
        self.grid_columns = set()
        for pin in self.stick.pins:
            if pin.column is not None:
                self.grid_columns.add(self.stick.column_index(pin.column, pin.line))
                continue
            match = [w for w in self.wires if w.net == pin.net and w.layer == "li1"
                     and w.kind == "horizontal" and w.slot == pin.slot]
            if not match:
                raise BuildError(f"{self.where(pin.line)}: pin {pin.net} has no li1 wire on "
                                 f"{pin.slot[0]}:{pin.slot[1]}")
            segment = max(match, key=lambda w: w.right - w.left)
            segments.setdefault(segment.right, []).append((pin, segment))
        return segments

    def solve(self):
        count = len(self.stick.columns)
        segments = self.pin_segments()
        pitch = self.template.site_width
        offset = self.template.grid_x_offset
        half = self.rules.mcon_size // 2

        x = {}
        for node in nx.topological_sort(self.graph):
            value = 0
            for before in self.graph.predecessors(node):
                value = max(value, x[before] + self.graph.edges[before, node]["weight"])
            for pin, segment in segments.get(node, ()):
                left = value if segment.left == node else x[segment.left]
                left_edge = left + segment.left_offset
                first = offset + pitch * math.ceil((left_edge + half - offset) / pitch)
                if segment.left == segment.right and \
                        value + segment.right_offset < first + pitch + half:
                    raise BuildError(f"{self.where(pin.line)}: pin {pin.net} spans one column "
                                     f"and has fewer than two access points")
                value = max(value, first + pitch + half - segment.right_offset)
            if node in self.grid_columns:
                value = offset + pitch * math.ceil((value - offset) / pitch)
            x[node] = value
        width = -(-x[count] // pitch) * pitch
        return [x[index] for index in range(count)], width


def compact(stick, template, rules, sizes, drop=()):
    """Shapes of a stick on a template, placed in x; returns (compactor, column x, cell width)."""
    compactor = Compactor(stick, template, rules, derive(stick, template, rules, sizes), drop)
    compactor.build_graph()
    column_x, width = compactor.solve()
    return compactor, column_x, width
